.subckt integrator_ota INP INN OUT IBIAS VDD VSS

* BIAS
* IBIAS doubles as the gate line of the PMOS cascodes, RPC x 2 uA (0.6 V) below VBP.
XMPD VBP VBP VDD VDD sg13_hv_pmos w=8u l=6u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 2 uA diode, same L as its mirrors
XRPC VBP IBIAS VSS rppd w=0.5u l=577u   $ 0.6 V at 2 uA, sets the PMOS cascode gate
* tail, 6.5 uA
XMPT TAIL VBP VDD VDD sg13_hv_pmos w=25.5u l=6u ng=6
+ as=6.12p ad=4.845p ps=36.88u pd=27.78u   $ 6.5 uA tail, long for low 1/f
* replica feed, 0.25 uA
XMPB VBNC VBP VDD VDD sg13_hv_pmos w=0.92u l=6u ng=1
+ as=0.3128p ad=0.3128p ps=2.52u pd=2.52u   $ 0.25 uA replica feed, one narrow finger

* NMOS REPLICA
* RNB sets VBNC above VBN so that the fold sinks keep 0.15 to 0.2 V across them
XRNB VBNC VBN VSS rppd w=0.5u l=1788u   $ lifts VBNC above VBN at the replica feed
* MN3 at 1/7 of its current
XMN5 VBN VBNC ZR VSS sg13_hv_nmos w=2.86u l=2u ng=1
+ as=0.9724p ad=0.9724p ps=6.4u pd=6.4u   $ 0.25 uA, XMN3 at W/7
* MN1 at 1/20, RD1 x 20
XMN6 ZR VBN SR VSS sg13_hv_nmos w=4.8u l=4u ng=1
+ as=1.632p ad=1.632p ps=10.28u pd=10.28u   $ 0.25 uA, XMN1 at W/20
XRD6 SR VSS VSS rppd w=0.5u l=1923u   $ RD1 x 20, as XMN6 is MN1 at 1/20

* INPUT PAIR
* W/L 300 keeps the pair in weak inversion (gm near 65 uS at 105 C), 4800 um2 each for 1/f.
* The bulks sit on VDD: with the bulks on TAIL the gate-bulk capacitance carried tail noise
* into INN and the bias mirror showed up at the input.
XMP1 F1 INP TAIL VDD sg13_hv_pmos w=1200u l=4u ng=60
+ as=234p ad=228p ps=1263u pd=1223u   $ 3.25 uA, W/L 300 for weak inversion, 4800 um2 for 1/f
XMP2 F2 INN TAIL VDD sg13_hv_pmos w=1200u l=4u ng=60
+ as=234p ad=228p ps=1263u pd=1223u   $ as XMP1, matched pair

* FOLD
* 5 uA sinks, 0.25 V of rppd degeneration to cut their noise
XMN1 F1 VBN S1 VSS sg13_hv_nmos w=96u l=4u ng=8
+ as=21.84p ad=18.24p ps=123.6u pd=99.04u   $ 5 uA sink, wide to work on 0.15 to 0.2 V
XMN2 F2 VBN S2 VSS sg13_hv_nmos w=96u l=4u ng=8
+ as=21.84p ad=18.24p ps=123.6u pd=99.04u   $ as XMN1
XRD1 S1 VSS VSS rppd w=1u l=192.3u   $ 0.25 V at 5 uA
XRD2 S2 VSS VSS rppd w=1u l=192.3u   $ as XRD1
* cascodes, 1.75 uA in weak inversion for swing down to 0.6 V
XMN3 M VBNC F1 VSS sg13_hv_nmos w=20u l=2u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ 1.75 uA cascode, weak inversion for swing to 0.6 V
XMN4 OUT VBNC F2 VSS sg13_hv_nmos w=20u l=2u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ as XMN3

* FOLD CLAMPS
* The tail is larger than a sink, so a slewing pair starves one cascode and its fold node runs
* up toward TAIL. Each clamp catches the node 0.3 to 0.6 V above its working point, which
* shortens the recovery after a packet. The gate on the degeneration node keeps the clamp
* under 5 nA in normal operation. Each sits in its own n-well, tied to its source.
XMPC1 VSS S1 F1 F1 sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u   $ takes the 1.5 uA tail excess while slewing
XMPC2 VSS S2 F2 F2 sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u   $ as XMPC1

* MIRROR
* 0.1 V of degeneration, little enough that the mirror still delivers 5 uA while slewing
XRP3 VDD T3 VSS rppd w=0.5u l=109.6u   $ 0.1 V at 1.75 uA
XRP4 VDD T4 VSS rppd w=0.5u l=109.6u   $ as XRP3
* long channel for low gm and 1/f
XMP3 A3 M T3 VDD sg13_hv_pmos w=6u l=12u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ 1.75 uA mirror, long for low gm and 1/f
XMP4 A4 M T4 VDD sg13_hv_pmos w=6u l=12u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ as XMP3
XMP5 M IBIAS A3 VDD sg13_hv_pmos w=20u l=2u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u   $ 1.75 uA cascode, wide for output headroom
XMP6 OUT IBIAS A4 VDD sg13_hv_pmos w=20u l=2u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u   $ as XMP5

.ends integrator_ota
