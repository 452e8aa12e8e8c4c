.subckt ls_up A Y VDDL VDD VSS

* INPUT INVERTER ON VDDL
XMN0 AB A VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ hv gate takes the 1.2 V input
XMP0 AB A VDDL VDDL sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 2x the NMOS for a balanced edge at 1.08 V

* CROSS-COUPLED PAIR
* The pull-downs see only vlogic on their gates, so they are five times the
* pull-ups' drive at slow_cold and 1.08 V to win the fight.
XMN1 XB A VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ wide, so it overpowers XMP1 at 1.08 V and -40 C
XMN2 X AB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ as XMN1
XMP1 XB X VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u   $ weak, long L sets the fight
XMP2 X XB VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u                      $ as XMP1

* OUTPUT BUFFER
* X falls as soon as A falls and rises only when the slow pull-up has won, so Y
* follows X through two inverters and the off edge of a switch control leads its
* on edge by about 2 ns.
XMN3 YB X VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
XMP3 YB X VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ twice the NMOS
XMN4 Y YB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ drives a TG or a local gate, about 20 fF
XMP4 Y YB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ twice the NMOS

* WIRE LOADS
XW1 X VSS cparasitic C=2f
XW2 XB VSS cparasitic C=2f
XW4 YB VSS cparasitic C=2f
XW3 Y VSS cparasitic C=10f                                                           $ route to the block it drives
.ends ls_up
