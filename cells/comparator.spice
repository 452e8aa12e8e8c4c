.subckt comparator INP INN IBIAS OUT RESTART VDD VSS

* BIAS
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 1 uA diode, long L for mirror accuracy
XMT TAIL IBIAS VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ 1 uA tail
XMBL VB IBIAS VDD VDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 0.25 uA blanking ramp
XMWC VW IBIAS VDD VDD sg13_hv_pmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ about 10 nA watchdog ramp, W/L 1/100 of the diode
XMDP NDD IBIAS VDD VDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 0.25 uA for the watchdog discharge
XMDN NDD NDD VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ diode, mirrored 1:1 by XM75

* FIRST STAGE
* PMOS pair in weak inversion into diode loads, with cross-coupled NMOS at half the
* diodes' width for gain only. A latched load regenerates through a fold that
* ngspice cannot integrate in the whole circuit, so the hysteresis comes from a
* small current steered by OUTD instead. OUTD moves 20 ns after an accepted edge,
* once the edge pulse has closed the latch, so the hysteresis never closes a loop
* through the decision.
XM1 NA INP TAIL VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u          $ large pair for 100 uV rms, 20 fF on INP
XM2 NB INN TAIL VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u                   $ as XM1, matched pair
XM3 NA NA VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ diode load, long L for matching, 1:1 into XM7
XM4 NB NB VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ as XM3
XM5 NA NB VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ positive feedback below one, gain only
XM6 NB NA VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ as XM5

* HYSTERESIS
* I_h into the side that holds the present decision: NB while OUT is high, NA while
* it is low. The pair runs near moderate inversion, so the window of
* 2*n*UT*atanh(I_h/I_tail) moves little with temperature.
XMH HS IBIAS VDD VDD sg13_hv_pmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u            $ I_h about 40 nA for 10 mV at 27 C
XMHA NA OUTD HS VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ switch for I_h, small at minimum L
XMHB NB OUTDB HS VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ as XMHA

* SECOND STAGE
XM7 NC NA VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ copies the INP side
XM8 NX NB VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ copies the INN side
XM9 NC NC VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ diode for the 0.5 uA of XM7, long L for matching
XM10 NX NC VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ as XM9, matched mirror

* RAW OUTPUT
* NX moves at a fraction of a uA, so the first inverter is long and narrow to keep
* its crowbar current small. RAW is high while INP is above the window.
XM11 RAW NX VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                     $ long and narrow against crowbar current
XM12 RAW NX VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                     $ as XM11
XM13 RAWN RAW VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum inverter, still strong against the latch keeper
XM14 RAWN RAW VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ twice the NMOS for balanced edges

* RAW HOLD
* While blanking, NX is clamped to OUT's level, so the packet kick that follows
* every edge never reaches RAW and the raw output crosses once a step. The clamp
* closes only where OUT and OUTD agree, once the edge pulse has closed the latch.
* Closed by OUT alone, it made a loop from OUT back to NX through the open latch,
* and ngspice stopped at slow crossings of the trip point.
XMK1 NX BLANK K1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ outruns the 0.5 uA of the second stage
XMK2 K1 OUT K3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ as XMK1, in series
XMK5 K3 OUTD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ as XMK1
XMK3 NX BLANKB K2 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ outruns the 0.5 uA that XM8 sinks
XMK4 K2 OUT K4 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ as XMK3
XMK6 K4 OUTD VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ as XMK3

* OUTPUT LATCH
* Transparent while armed. The feedback inverter is weak, so the pass gate
* overrides it.
XM20 RAWN ARM LN VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ pass gate, overrides the weak keeper
XM21 RAWN ARMB LN VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ as XM20, PMOS half of the pass gate
XM22 OUTI LN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ minimum inverter
XM23 OUTI LN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ twice the NMOS for balanced edges
XM24 LN OUTI VSS VSS sg13_hv_nmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u               $ weak keeper
XM25 LN OUTI VDD VDD sg13_hv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u                    $ as XM24
XM26 OUTB OUTI VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ minimum inverter
XM27 OUTB OUTI VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice the NMOS
XM28 OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ drives the down shifter and its wire
XM29 OUT OUTB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ twice the NMOS for balanced edges

* EDGE PULSE
* OUTD follows OUT about 20 ns late. Wherever the two differ, the stacks below
* empty the blanking and watchdog capacitors and disarm the latch.
XM30 OD1 OUT VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ minimum inverter
XM31 OD1 OUT VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ twice the NMOS
XM32 OUTD OD1 VSS VSS sg13_hv_nmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u               $ starved pair, 20 ns into C1
XM33 OUTD OD1 VDD VDD sg13_hv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u                   $ as XM32
XC1 OUTD VSS cap_cmim w=5u l=5u                                                                    $ 40 fF
XM34 OUTDB OUTD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum inverter
XM35 OUTDB OUTD VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ twice the NMOS

* BLANKING ONE-SHOT
* 0.25 uA into 200 fF. BLANK ends the raw hold at the lower threshold, and WAIT
* ends the blanking of OUT about 0.3 us later at mid-supply, so RAW is free and
* settled before the latch is re-armed. VDD and the MIM spread move the same way
* at the corners, so the windows stay near 0.9 and 1.2 us. VB passes both
* thresholds slowly, so every inverter on it and on BLANK is long against crowbar
* current.
XC2 VB VSS cap_cmim w=11u l=11u                                                                    $ 180 fF
XM40 VB OUT B1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ short stack, empties VB within the edge pulse
XM41 B1 OUTDB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ as XM40
XM42 VB OUTB B2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ as XM40, after a falling edge
XM43 B2 OUTD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ as XM40
XM44 BLANK VB VSS VSS sg13_hv_nmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u                 $ weaker PMOS sets the lower threshold
XM45 BLANK VB VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.1p ad=0.1p ps=1.28u pd=1.28u                   $ weak, W/L a quarter of XM44's
XM48 WAIT VB VSS VSS sg13_hv_nmos w=0.3u l=6u as=0.1p ad=0.1p ps=1.28u pd=1.28u                    $ mid-supply threshold
XM49 WAIT VB VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.1p ad=0.1p ps=1.28u pd=1.28u                    $ as XM48
XM46 BLANKB BLANK VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u               $ long, since BLANK falls slowly
XM47 BLANKB BLANK VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u               $ as XM46

* ARMING
* ARM is set once WAIT has fallen and the raw output agrees with OUT, so a kick
* that outlasts the raw hold is waited out instead of accepted. A restart sets it
* too. The edge pulse clears it, and wins over the set path.
XM50 ARMB ARM VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                $ weak keeper pair
XM51 ARMB ARM VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                   $ as XM50
XM52 ARM ARMB VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                   $ as XM50, closes the keeper loop
XM53 ARM ARMB VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                   $ as XM50
XM54 ARM WAIT A1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ set stack, three in series still beat the keeper
XM55 A1 RAW A2 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ as XM54
XM56 A2 OUT VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ as XM54
XM57 A1 RAWN A3 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ as XM54
XM58 A3 OUTB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ as XM54
XM59 ARM RESTARTB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ restart set, as XM54
XM60 ARM OUT C1N VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ strong clear
XM61 C1N OUTDB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ as XM60
XM62 ARM OUTB C2N VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ as XM60
XM63 C2N OUTD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ as XM60

* WATCHDOG
* 10 nA into 1 pF crosses the Schmitt trigger's upper threshold after about
* 200 us without an edge. RESTART then drains the capacitor at 0.25 uA down to
* the lower threshold, which sets a pulse of a few us, and the ramp starts again.
XC3 VW VSS cap_cmim w=25u l=25u                                                                    $ 0.94 pF
XM70 VW OUT W1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ as XM40, empties VW
XM71 W1 OUTDB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ as XM70
XM72 VW OUTB W2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ as XM70
XM73 W2 OUTD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ as XM70
XM74 VW RESTART W3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ switch only, XM75 sets the current
XM75 W3 NDD VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ 0.25 uA drain

* Schmitt trigger, long devices against crowbar current on the slow ramp
XM80 SX VW S1 VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u                       $ input stack, narrow and long
XM81 S1 VW VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u                      $ as XM80
XM82 S1 SX VDD VSS sg13_hv_nmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u                   $ feedback sets the upper threshold
XM83 SX VW S2 VDD sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u                       $ as XM80
XM84 S2 VW VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u                      $ as XM80
XM85 S2 SX VSS VDD sg13_hv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u                      $ as XM82, sets the lower threshold
XM86 RESTART SX VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum inverter
XM87 RESTART SX VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ twice the NMOS
XM88 RESTARTB RESTART VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum inverter
XM89 RESTARTB RESTART VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS

* WIRE LOADS
* Every logic node and every node between stacked devices carries its wire, which
* also keeps the stacks' inner nodes from floating in simulation.
XW1 INP VSS cparasitic C=5f
XW2 NX VSS cparasitic C=3f
XW26 NA VSS cparasitic C=10f                                                                       $ the latch's own nodes: their wire also
XW27 NB VSS cparasitic C=10f                                                                       $ keeps the regeneration resolvable in time
XW28 NC VSS cparasitic C=5f
XW3 VB VSS cparasitic C=20f                                                                        $ part of the blanking time
XW4 OUT VSS cparasitic C=5f
XW5 ARM VSS cparasitic C=3f
XW6 ARMB VSS cparasitic C=3f
XW7 A1 VSS cparasitic C=3f
XW8 A2 VSS cparasitic C=3f
XW9 A3 VSS cparasitic C=3f
XW10 C1N VSS cparasitic C=3f
XW11 C2N VSS cparasitic C=3f
XW12 LN VSS cparasitic C=3f
XW13 OUTI VSS cparasitic C=3f
XW14 BLANK VSS cparasitic C=3f
XW15 BLANKB VSS cparasitic C=3f
XW16 RAW VSS cparasitic C=3f
XW17 RAWN VSS cparasitic C=3f
XW18 SX VSS cparasitic C=3f
XW19 S1 VSS cparasitic C=3f
XW20 S2 VSS cparasitic C=3f
XW21 W1 VSS cparasitic C=3f
XW22 W2 VSS cparasitic C=3f
XW23 W3 VSS cparasitic C=3f
XW24 B1 VSS cparasitic C=3f
XW25 B2 VSS cparasitic C=3f
XW29 HS VSS cparasitic C=3f
XW30 K1 VSS cparasitic C=3f
XW31 K2 VSS cparasitic C=3f
XW32 WAIT VSS cparasitic C=3f
XW33 K3 VSS cparasitic C=3f
XW34 K4 VSS cparasitic C=3f
.ends comparator
