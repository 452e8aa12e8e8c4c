isrc_preset: hold capacitors to their working point within the restart pulse

* The watchdog's restart pulse lasts about 7 us. PRE is held here for 20 us so that
* the settling time itself is measured, and the row keeps it well inside 7 us.
.param tstart=40u
.param tpulse=20u
.csparam tstart={tstart}
.csparam tpulse={tpulse}

* SUPPLY AND REFERENCE
VDD vdd 0 PWL(0 0 5u {vdd})
VIDD vdd vdd_src 0
VBGS vbgs 0 PWL(0 0 5u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p

* BIAS CONVERTER AT CODE 16
VT1 thi 0 PWL(0 0 5u {vdd})
RT4 thi trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k
XVI vbg trim4 trim3 trim2 trim1 trim0 exc iref ibota ibcmp ibisrc vdd 0 vi_converter
RREF exc refn 4k
RNTC refn 0 4k
XMBO ibota ibota vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ OTA bias load
XMBC ibcmp ibcmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ comparator bias load

* CONTROLS
* Every slot control stays low. The hold capacitors start where the supply ramp leaves
* them, M2 and M3 at VDD and M1 at VSS, which is the farthest from the working point.
VPRE pre_s 0 PULSE(0 {vdd} {tstart} 1n 1n {tpulse} 1)
RPRE pre_s pre 1k
CPRE pre 0 20f
RLOW lows 0 1k
CLOW lows 0 20f

* CURRENT SOURCE
XCORE d1 d2 d3 ibisrc vcn sw1 du1 sw2 du2 sw3 du3 pre npr presetp presetn vdd_src 0 isrc
XCTL iref ibisrc vpark vg lows lows lows lows lows pre d1 d2 d3 vcn sw1 du1 sw2 du2 sw3 du3
+ npr presetp presetn vdd_src 0 isrc_control
XPARK vbg vpark vpark ibisrc vdd_src 0 vpark
XWPARK vpark 0 cparasitic C=20f
RVG vbg vg 1k                                        $ summing node at VCM

.option method=gear reltol=1e-4
.control
save v(xcore.g1) v(xcore.g2) v(xcore.g3) v(presetp) v(presetn) v(pre)
let tstop = tstart + tpulse
tran 5n $&tstop 0 50n uic
rusage all

* SETTLING
* Each hold node against its preset level at the end of the pulse, within 1 mV
* (0.75 % of the current).
let tref = tstop - 10n
meas tran vp find v(presetp) at=$&tref
meas tran vn find v(presetn) at=$&tref
let e1 = abs(v(xcore.g1) - vn)
let e2 = abs(v(xcore.g2) - vp)
let e3 = abs(v(xcore.g3) - vp)
meas tran g1start find v(xcore.g1) at=$&tstart
meas tran g2start find v(xcore.g2) at=$&tstart
meas tran t1 when e1=1m cross=last from=$&tstart to=$&tstop
meas tran t2 when e2=1m cross=last from=$&tstart to=$&tstop
meas tran t3 when e3=1m cross=last from=$&tstart to=$&tstop
let tlast = t1
if t2 > tlast
  let tlast = t2
end
if t3 > tlast
  let tlast = t3
end
let preset = (tlast - tstart)*1e6
echo "preset_us = $&preset"
.endc
.end
