.subckt selector REFP REFN NTCP NTCN VBG VG S_REFP S_REFN S_NTCP S_NTCN S_OA S_OB VDD VSS

* SAMPLING CAPACITOR
* Twelve units of 0.833 pF make C_s = 10 pF, and each pedestal C_o is one more
* unit, so C_o/C_s = 1/12 is set by unit matching.
XCS1 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS2 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS3 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS4 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS5 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS6 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS7 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS8 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS9 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS10 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS11 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units
XCS12 VG BP cap_cmim w=23.57u l=23.57u   $ one of twelve 0.833 pF units

* PEDESTAL UNITS
XCOA VG BPA cap_cmim w=23.57u l=23.57u   $ C_o, one more unit, so C_o/C_s follows unit matching
XCOB VG BPB cap_cmim w=23.57u l=23.57u   $ as XCOA

* BOTTOM-PLATE SWITCHES
* NMOS carries the 0 to 0.5 V of a healthy string, PMOS takes over up to the
* compliance of an open thermistor. R_on about 400 ohm keeps R_on*C_s near 4 ns.
XTREFP REFP BP EREFP EREFPB VDD VSS selector_tg
XTREFN REFN BP EREFN EREFNB VDD VSS selector_tg
XTNTCP NTCP BP ENTCP ENTCPB VDD VSS selector_tg
XTNTCN NTCN BP ENTCN ENTCNB VDD VSS selector_tg
XTOAH VBG BPA EOAH EOAHB VDD VSS selector_tg
XTOBH VBG BPB EOBH EOBHB VDD VSS selector_tg
XMOAL BPA EOAL VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ C_o to VSS, 0.8 pF settles in 2 ns
XMOBL BPB EOBL VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as XMOAL

* BREAK-BEFORE-MAKE
* Every enable opens at once and closes only after its own slow inverter, so two
* switches on one plate are never on together when their controls swap.
XBREFP S_REFP EREFP EREFPB VDD VSS selector_bbm
XBREFN S_REFN EREFN EREFNB VDD VSS selector_bbm
XBNTCP S_NTCP ENTCP ENTCPB VDD VSS selector_bbm
XBNTCN S_NTCN ENTCN ENTCNB VDD VSS selector_bbm
XBOAH S_OA EOAH EOAHB VDD VSS selector_bbm
XBOBH S_OB EOBH EOBHB VDD VSS selector_bbm
XIOA S_OA S_OAB VDD VSS selector_inv
XIOB S_OB S_OBB VDD VSS selector_inv
XBOAL S_OAB EOAL EOALB VDD VSS selector_bbm
XBOBL S_OBB EOBL EOBLB VDD VSS selector_bbm

* WIRE LOADS
XW1 VG VSS cparasitic C=40f                                                       $ top-plate bus over the capacitor array
XW2 BP VSS cparasitic C=60f                                                       $ bottom-plate bus to four switches
XW3 BPA VSS cparasitic C=10f
XW4 BPB VSS cparasitic C=10f
.ends selector

.subckt selector_tg A B EN ENB VDD VSS
XMN A EN B VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ about 400 ohm at 3.0 V gate drive
XMP A ENB B VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ carries the pin above 1 V only
.ends selector_tg

.subckt selector_inv A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ twice the NMOS for balanced edges
.ends selector_inv

.subckt selector_bbm S EN ENB VDD VSS

* FAST AND SLOW COPIES
XMN1 SB S VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ fast inverse
XMP1 SB S VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the NMOS for balanced edges
XMN2 SD S VSS VSS sg13_hv_nmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u         $ starved pull-down, about 8 ns into C1
XMP2 SD S VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ fast pull-up, so SD rises without delay
XC1 SD VSS cap_cmim w=5u l=5u                                                        $ 40 fF sets the turn-on delay

* EN = S and delayed S
XMN3 EN SB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NOR, opens the switch as S falls
XMN4 EN SD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XMN3
XMP3 EN SB N1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ stacked pair, twice the width
XMP4 N1 SD VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as XMP3
XMN5 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives the TG's PMOS gate
XMP5 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ twice the NMOS for balanced edges
.ends selector_bbm
