vi_converter bias loop, output currents and start-up

.option method=gear reltol=1e-4
.param code=16
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* SUPPLIES
* The converter has a supply of its own so that idd excludes the loads.
Vconv vddc 0 dc {vdd} pwl(0 0 10u {vdd})
Vload vddl 0 dc {vdd} pwl(0 0 10u {vdd})

* REFERENCE
* The AC source on VBG is the loop injection. The OTA subtracts vr from VBG, so
* VBG sits in series with the loop at the differential input.
Vref vbgsrc 0 dc 1.2 pwl(0 0 10u 1.2) ac 1
Rref vbgsrc vbg 2k

* TRIM CODE
Vt4 t4 0 dc {vdd*bit4} pwl(0 0 10u {vdd*bit4})
Vt3 t3 0 dc {vdd*bit3} pwl(0 0 10u {vdd*bit3})
Vt2 t2 0 dc {vdd*bit2} pwl(0 0 10u {vdd*bit2})
Vt1 t1 0 dc {vdd*bit1} pwl(0 0 10u {vdd*bit1})
Vt0 t0 0 dc {vdd*bit0} pwl(0 0 10u {vdd*bit0})
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

XDUT vbg trim4 trim3 trim2 trim1 trim0 iexc iref ibias_ota ibias_cmp ibias_isrc vddc 0 vi_converter

* EXCITATION STRING
Vmexc iexc exc 0
Rstring1 exc mid 4k
Rstring2 mid 0 4k
Cpin exc 0 20p

* IREF LOAD
* A long diode holds the pin at 1.5 to 2.2 V like the isrc input.
Vmref iref_d iref 0
XMR iref_d iref_d vddl vddl sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS LOADS
Vmota ota_d ibias_ota 0
XMBO ota_d ota_d vddl vddl sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmcmp cmp_d ibias_cmp 0
XMBC cmp_d cmp_d vddl vddl sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmisrc isrc_d ibias_isrc 0
XMBI isrc_d isrc_d vddl vddl sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vbg) v(xdut.vr) i(vmexc) i(vmref) i(vmota) i(vmcmp) i(vmisrc) i(vconv) i(vref)

* LOOP GAIN
* T = vr/(vbg - vr), from the closed loop with the injection at VBG.
alterparam code=0
reset
ac dec 40 1k 1g
let loop = v(xdut.vr)/(v(vbg)-v(xdut.vr))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
let pm = 180 + phase_ugf
let ugf_k = ugf/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
op
let iexc_code = i(vmexc)*1e6
echo "iexc_code0_ua = $&iexc_code"

alterparam code=31
reset
ac dec 40 1k 1g
let loop = v(xdut.vr)/(v(vbg)-v(xdut.vr))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
let pm = 180 + phase_ugf
let ugf_k = ugf/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
op
let iexc_code = i(vmexc)*1e6
echo "iexc_code31_ua = $&iexc_code"

* OPERATING POINT AT CODE 16
alterparam code=16
reset
op
let iexc_value = i(vmexc)*1e6
let iref_value = i(vmref)*1e9
let iota = i(vmota)*1e6
let icmp = i(vmcmp)*1e6
let iisrc = i(vmisrc)*1e6
let idd = -i(vconv)*1e6 - iexc_value
echo "iexc_ua = $&iexc_value"
echo "iref_na = $&iref_value"
echo "ibias_ota_ua = $&iota"
echo "ibias_cmp_ua = $&icmp"
echo "ibias_isrc_ua = $&iisrc"
echo "idd_ua = $&idd"
let startup = -i(vref)*1e9
echo "startup_na = $&startup"

* START-UP
tran 20n 150u uic
let ie = i(vmexc)
meas tran iexc_final avg ie from=140u to=150u
let error = abs(ie - iexc_final)/iexc_final - 0.01
meas tran start_time when error=0 cross=last
let start = start_time*1e6
echo "start_us = $&start"
rusage
.endc
.end
