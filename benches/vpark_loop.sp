vpark: loop gain of the park buffer with the parked copy cells as its load

* SUPPLY AND REFERENCE
VDD vdd 0 dc {vdd}
VBGS vbgs 0 dc 1.2
RBG vbgs vbg 2k
CBG vbg 0 2p

* BIAS CONVERTER AT CODE 16
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k
XVI vbg trim4 trim3 trim2 trim1 trim0 exc iref ibota ibcmp ibisrc vdd 0 vi_converter
RREF exc refn 4k
RNTC refn 0 4k
XMBO ibota ibota vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ OTA bias load
XMBC ibcmp ibcmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ comparator bias load

* CURRENT SOURCE IN PRESET
* Every drain is parked, so M2 and M3 push 1 uA into VPARK and M1 takes 0.5 uA back:
* the same net load as one parked PMOS cell in a down sub-period.
RPRE vdd pre 1k
XCORE d1 d2 d3 ibisrc vcn sw1 du1 sw2 du2 sw3 du3 pre npr presetp presetn vdd 0 isrc
XCTL iref ibisrc vpark vg 0 0 0 0 0 pre d1 d2 d3 vcn sw1 du1 sw2 du2 sw3 du3
+ npr presetp presetn vdd 0 isrc_control
RVG vbg vg 1k                                        $ summing node at VCM
XWPARK vpark 0 cparasitic C=20f

* BUFFER, LOOP OPENED AT ITS INVERTING INPUT
* The input is a gate, so a voltage injection alone gives the loop gain.
XDUT vbg fb vpark ibisrc vdd 0 vpark
VPROBE vpark fb dc 0 ac 1

* KLU: the sparse solver found no operating point for this network.
.option klu

.control
save vpark fb vbg iref
op
print v(vpark) v(vbg) v(vpark)-v(vbg)
ac dec 20 1 1g
let loop = -v(vpark)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac a0_db find loop_db at=1
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "a0_db = $&a0_db"
.endc
.end
