model: copy cell M2 transconductance, hold time constant and droop
* Every cell is preset, then M2 calibrates from I_ref for 25 us. A 10 nA step on the
* I_ref line halfway through shows the cell's diode impedance 1/g_m and its hold
* time constant C_h/g_m. M2 then holds and delivers into VG for 240 us, where the held
* current drifts with the leakage into its hold node.
.include $ROOT/cells/isrc_control.spice
.include $ROOT/cells/vpark.spice
.include $ROOT/cells/vi_converter.spice

.param tpre=30u
.param tcal=32u
.param thold=57u
.param tstep=44u
.param istep=10n
.param tedge=1n
.csparam tstep={tstep}
.csparam thold={thold}
.csparam istep={istep}

* SUPPLIES AND REFERENCE
VDD vdd 0 PWL(0 0 5u {vdd})
VBGS vbgs 0 PWL(0 0 5u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p                                         $ pin and bus

* BIAS CONVERTER
* Mid trim code, every bit through 1 kohm. I_ref reaches its line through an ammeter,
* and the bench adds its test step there.
VT4 t4s 0 PWL(0 0 5u {vdd})
RT4 t4s trim4 1k
XVI vbg trim4 0 0 0 0 exc irefc ibota ibcmp ibisrc vdd 0 vi_converter
VIREF iref irefc dc 0
ISTEP iref 0 PWL(0 0 {tstep} 0 {tstep+tedge} {istep})
XWREF iref 0 cparasitic C=20f
RREF exc refn 4k                                     $ reference resistor
RNTC refn 0 4k                                       $ thermistor at its reference value
CEXC exc 0 20p
XMBC ibcmp ibcmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ comparator bias load
XMBO ibota ibota vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ OTA bias load

* SLOT CONTROLS
* Each through 1 kohm and 20 fF, as from a level shifter
VPRE pre_s 0 PWL(0 0 5u {vdd} {tpre} {vdd} {tpre+tedge} 0)
VCAL2 cal2_s 0 PWL(0 0 {tcal} 0 {tcal+tedge} {vdd} {thold} {vdd} {thold+tedge} 0)
VDEL2 del2_s 0 PWL(0 0 {thold+1u} 0 {thold+1u+tedge} {vdd})
VLOW low 0 0
RPRE pre_s pre 1k
RCAL2 cal2_s cal2 1k
RDEL2 del2_s del2 1k
CPRE pre 0 20f
CCAL2 cal2 0 20f
CDEL2 del2 0 20f

* CURRENT SOURCE
* VG is held at VBG by the bench, through the ammeter that reads the held current.
XCORE d1 d2 d3 ibisrc vcn sw1 du1 sw2 du2 sw3 du3 pre npr presetp presetn vdd 0 isrc
XCTL iref ibisrc vpark vg low low cal2 del2 low pre d1 d2 d3 vcn sw1 du1 sw2 du2 sw3 du3
+ npr presetp presetn vdd 0 isrc_control
XPARK vbg vpark vpark ibisrc vdd 0 vpark
XWPARK vpark 0 cparasitic C=20f
VG vg 0 PWL(0 0 5u 1.2)

* A tight tolerance, because the drift to be read is a few hundred ppm at the hottest
* corner and nothing at the typical one.
.option method=gear maxord=2 reltol=1e-6 abstol=1e-15
.control
save i(vg) i(viref) v(iref)
tran 10n 300u 0 200n uic

* DIODE IMPEDANCE OF THE CALIBRATING CELL
* The step settles as 1 - exp(-t/tau), tau = C_h/g_m, and leaves 1/g_m times the step.
let tbefore = tstep - 10n
let tsettled = thold - 100n
meas tran vbefore find v(iref) at=$&tbefore
meas tran vafter find v(iref) at=$&tsettled
meas tran iref_a find i(viref) at=$&tbefore
let vtau = vbefore + 0.632*(vafter - vbefore)
meas tran ttau when v(iref)=$&vtau cross=1 from=$&tstep
let tau_us = (ttau - tstep)*1e6
let gm_over_i = istep/abs(vafter - vbefore)/abs(iref_a)
let iref_na = abs(iref_a)*1e9
echo "iref_na = $&iref_na"
echo "gm_over_i = $&gm_over_i"
echo "tau_us = $&tau_us"

* DROOP
* Held current into VG in two windows, 150 us apart
meas tran ifirst avg i(vg) from=80u to=130u
meas tran ilast avg i(vg) from=230u to=280u
let held_na = 1e9*abs(ifirst)
let droop = (abs(ilast) - abs(ifirst))/abs(ifirst)/150*1e6
echo "held_na = $&held_na"
echo "droop_ppm_per_us = $&droop"
.endc

.end
