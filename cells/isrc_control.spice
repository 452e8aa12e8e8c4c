.subckt isrc_control IREF IBIAS VPARK VG CAL1 DEL1 CAL2 DEL2 CAL3 PRE D1 D2 D3 VCN
+ SW1 DU1 SW2 DU2 SW3 DU3 NPR PRESETP PRESETN VDD VSS

* BIAS
* IBIAS is also the gate line of the PMOS cascodes and of the VPARK buffer's tail.
XMB0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 1 uA, VSG 1.2 V
XCB0 IBIAS VDD cap_cmim w=25.82u l=25.82u                                                         $ 1 pF against switching kicks
XMB1 VCN IBIAS VDD VDD sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ 0.25 uA
XMNB VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ NMOS cascode gate
XCNB VCN VSS cap_cmim w=25.82u l=25.82u                                                           $ 1 pF
XMB2 D1R IBIAS VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ 0.5 uA into the NMOS replica

* REPLICAS
* I_ref flows into the PMOS replica whenever no cell calibrates, so the IREF line
* waits at the calibration potential. The NMOS replica gives M1's drain its
* calibration potential before M1's hold switch closes.
XRRP VDD SRP VSS rppd w=0.5u l=23.69u b=15                                                              $ as the cells
XMRP XRP GRP SRP VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ copy of M2
XMRPC GRP IBIAS XRP VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u               $ wide cascode, drain on the gate, so that it restores the line quickly
XRRN S1R VSS VSS rppd w=0.5u l=23.69u b=15                                                        $ as the cells
XMRN X1R D1R S1R VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ copy of M1
XMRNC D1R VCN X1R VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u               $ wide cascode, so that the replica can pull D1 down quickly

* I_REF STEERING
* The replica leaves the line when a hold switch closes and returns as soon as it
* opens. While a drain is pre-charged, its cell already pours its held current into
* the line, so the auxiliary sink takes the same current away and the replica stays
* at its own working point.
XMSR1 GRP DU2 SR1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ replica feed, off while M2's hold switch is closed
XMSR2 SR1 DU3 IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ the same for M3
XMAX1 IREF CAL2 AX2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u             $ auxiliary sink, on while M2 pre-charges
XMAX2 AX2 SW2 AX VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ series half, off once the hold switch closes
XMAX3 IREF CAL3 AX3 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u             $ the same for M3
XMAX4 AX3 SW3 AX VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ series half, as XMAX2
XMAXM AX VCN VSS VSS sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ about I_ref

* CONTROL COPIES
* N*: inverted. *D: RC-delayed by about 6 ns, for a path that must open after its
* hold switch. *H: about 150 ns, for a hold switch that must close after its drain
* has reached the calibration potential. DEL*D: about 5 ns, for a delivery that
* closes as the path opens, so the drain never floats between the two.
XIC2 CAL2 NC2 VDD VSS isrc_control_inv                                                            $ inverted copies of the slot controls
XIC3 CAL3 NC3 VDD VSS isrc_control_inv
XIC1 CAL1 NC1 VDD VSS isrc_control_inv
XID2 DEL2 ND2 VDD VSS isrc_control_inv
XID1 DEL1 ND1 VDD VSS isrc_control_inv
XIPR PRE NPR VDD VSS isrc_control_inv
XIH1 CAL1H NC1H VDD VSS isrc_control_inv
XRC2 NC2 NC2D VSS rppd w=0.5u l=172u                                                              $ 90 kohm
XCC2 NC2D VSS cap_cmim w=8.2u l=8.2u                                                              $ 100 fF
XRC3 NC3 NC3D VSS rppd w=0.5u l=172u                                                              $ 90 kohm, as XRC2
XCC3 NC3D VSS cap_cmim w=8.2u l=8.2u                                                              $ 100 fF
XRC1 NC1 NC1D VSS rppd w=0.5u l=172u                                                              $ 90 kohm
XCC1 NC1D VSS cap_cmim w=8.2u l=8.2u                                                              $ 100 fF
XRP1 CAL1 CAL1D VSS rppd w=0.5u l=172u                                                            $ 90 kohm, delays the hand-over from M3 to M1
XCP1 CAL1D VSS cap_cmim w=8.2u l=8.2u                                                             $ 100 fF
* A drain arrives 1.2 to 1.6 V away from its calibration potential, and only a
* replica brings it there, so every hold switch waits about 150 ns.
XRH2 CAL2 CAL2H VSS rppd w=0.5u l=846u                                                            $ 440 kohm
XCH2 CAL2H VSS cap_cmim w=18.26u l=18.26u                                                         $ 500 fF
XRH3 CAL3 CAL3H VSS rppd w=0.5u l=846u                                                            $ 440 kohm, as XRH2
XCH3 CAL3H VSS cap_cmim w=18.26u l=18.26u                                                         $ 500 fF
XRH1 CAL1 CAL1H VSS rppd w=0.5u l=846u                                                            $ 440 kohm
XCH1 CAL1H VSS cap_cmim w=18.26u l=18.26u                                                         $ 500 fF
XRD2 DEL2 DEL2D VSS rppd w=0.5u l=134u                                                            $ 70 kohm
XCD2 DEL2D VSS cap_cmim w=8.2u l=8.2u                                                             $ 100 fF
XRD1 DEL1 DEL1D VSS rppd w=0.5u l=134u                                                            $ 70 kohm, as XRD2
XCD1 DEL1D VSS cap_cmim w=8.2u l=8.2u                                                             $ 100 fF

* HOLD SWITCH CONTROLS
* A hold switch closes only when both the control and its slow copy are up, and
* opens with the control alone. Each dummy is driven by the complement.
XNS2 CAL2 CAL2H SW2 VDD VSS isrc_control_nand                                                     $ closes on CAL2 and its slow copy, opens on CAL2
XIS2 SW2 DU2 VDD VSS isrc_control_inv                                                             $ dummy drive, the complement
XNS3 CAL3 CAL3H SW3 VDD VSS isrc_control_nand                                                     $ as XNS2
XIS3 SW3 DU3 VDD VSS isrc_control_inv                                                             $ as XIS2
XNS1 CAL1 CAL1H DU1 VDD VSS isrc_control_nand                                                     $ NMOS switch, so the NAND drives the dummy
XIS1 DU1 SW1 VDD VSS isrc_control_inv                                                             $ and its complement the switch

* CELL M2
XMP2A D2 NC2 IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ path: parallel pair, opens late
XMP2B D2 NC2D IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ delayed half of the pair
XMD2A D2 DEL2D DM2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ delivery: series pair, closes late, slow half beside the drain
XMD2B DM2 DEL2 VG VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ fast half on VG
XMK2A D2 NC2 K2A VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ park while idle
XMK2B K2A NC2D K2B VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u              $ three in series: parked only while neither path nor delivery is on
XMK2C K2B ND2 VPARK VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u             $ ties to VPARK

* CELL M3
XMP3A D3 NC3 IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ path as for M2
XMP3B D3 NC3D IREF VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ delayed half
XMT3A D3 CAL1D D1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ into M1: closes after M3 holds, opens after M1 holds
XMT3B D3 CAL1D D1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ parallel half, as XMT3A
XMK3A D3 NC3 K3A VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ park while idle, four in series because M3 also hands over to M1
XMK3B K3A NC3D K3B VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u              $ series park
XMK3C K3B NC1 K3C VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u               $ series park, off while M1 calibrates
XMK3D K3C NC1D VPARK VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u            $ ties to VPARK

* CELL M1
* M3 and M1 carry about the same current, so nothing moves D1 from its delivery
* potential to its calibration potential. The NMOS replica pulls it there until
* the hold switch closes. Each series pair on a drain has its slow half beside the
* drain, so no control edge reaches a drain while its hold switch is still closed.
XMPC1A D1 NC1H PC1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u              $ pre-charge from the NMOS replica
XMPC1B PC1 CAL1 D1R VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u             $ fast half on the replica side
XMD1A D1 DEL1D DM1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ delivery as for M2, slow half beside the drain
XMD1B DM1 DEL1 VG VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ fast half on VG
XMK1A D1 NC1 K1A VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u                $ parked only in reset
XMK1B K1A NC1D K1B VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u              $ series park
XMK1C K1B ND1 VPARK VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u             $ ties to VPARK

* PRESET LEGS
* Scaled replicas at scaled currents (16 times for the two PMOS cells, 8 times for
* M1), on only while PRE is up, so the hold capacitors reach their working point
* within the watchdog's restart pulse.
* Between presets each leg's node is tied to its rail and its feed is off.
XRPP VDD SPP VSS rppd w=0.5u l=24.4u                                                              $ R/16
XMPP XPP PRESETP SPP VDD sg13_hv_pmos w=64u l=2u as=21.76p ad=21.76p ps=128.68u pd=128.68u         $ 16 x M2, for two hold capacitors
XMPPC PRESETP IBIAS XPP VDD sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u        $ 16 x its cascode
XMPS PS1 PRE VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ switch on the rail side, so the mirror gate is not kicked
XMPSM PRESETP VCN PS1 VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                    $ 8 uA sink, short for a small gate load on VCN
XMPU PRESETP PRE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ ties PRESETP to VDD between presets
XRPN SPN VSS VSS rppd w=0.5u l=48.75u                                                             $ R/8
XMPN XPN PRESETN SPN VSS sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u           $ 8 x M1
XMPNC PRESETN VCN XPN VSS sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u           $ 8 x M1's cascode
XMNS NS1 NPR VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ switch on the rail side, as XMPS
XMNSM PRESETN IBIAS NS1 VDD sg13_hv_pmos w=8.6u l=8u as=2.92p ad=2.92p ps=17.88u pd=17.88u               $ 4 uA source
XMPD PRESETN NPR VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ ties PRESETN to VSS between presets

* WIRE LOADS
* Every node between series devices carries its wire, so none floats.
XW1 VG VSS cparasitic C=10f
XW2 IREF VSS cparasitic C=20f                                                                     $ line to three cells
XW3 D1 VSS cparasitic C=10f                                                                       $ M3 to M1 route
XW4 D2 VSS cparasitic C=5f
XW5 D3 VSS cparasitic C=5f
XW6 DM2 VSS cparasitic C=2f
XW7 DM1 VSS cparasitic C=2f
XW8 K2A VSS cparasitic C=2f
XW9 K2B VSS cparasitic C=2f
XW10 K3A VSS cparasitic C=2f
XW11 K3B VSS cparasitic C=2f
XW12 K3C VSS cparasitic C=2f
XW13 K1A VSS cparasitic C=2f
XW14 K1B VSS cparasitic C=2f
XW15 SR1 VSS cparasitic C=2f
XW29 AX VSS cparasitic C=2f
XW30 AX2 VSS cparasitic C=1f
XW31 AX3 VSS cparasitic C=1f
XW16 PC1 VSS cparasitic C=1f
XW17 SW1 VSS cparasitic C=5f                                                                      $ hold controls to the core
XW18 SW2 VSS cparasitic C=5f
XW19 SW3 VSS cparasitic C=5f
XW20 DU1 VSS cparasitic C=5f
XW21 DU2 VSS cparasitic C=5f
XW22 DU3 VSS cparasitic C=5f
XW23 PRESETP VSS cparasitic C=10f
XW24 PRESETN VSS cparasitic C=10f
XW25 PS1 VSS cparasitic C=1f
XW26 NS1 VSS cparasitic C=1f
XW27 GRP VSS cparasitic C=2f
XW28 D1R VSS cparasitic C=2f
.ends isrc_control

.subckt isrc_control_inv A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ drives a few switch gates and an RC
XP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ twice the NMOS for balanced edges
.ends isrc_control_inv

.subckt isrc_control_nand A B Y VDD VSS
XNA Y A NM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ series pair at twice the inverter's width
XNB NM B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ as XNA
XPA Y A VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ parallel pair at the inverter's PMOS size
XPB Y B VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ as XPA
XW1 NM VSS cparasitic C=1f
.ends isrc_control_nand

