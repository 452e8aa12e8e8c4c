isrc: up and down integration current into the integrator, short and long slots

.param tpre=20u
.param tshort=1.9u
.param nshort=160
.param tlong=15u
.param nlong=8
.param tb={tpre + nshort*tshort}
.param tedge=1n
.csparam tpre={tpre}
.csparam tshort={tshort}
.csparam nshort={nshort}
.csparam tlong={tlong}
.csparam nlong={nlong}
.csparam tb={tb}
.csparam tstop={tb + nlong*tlong}

* SUPPLIES
VDD vdd 0 PWL(0 0 5u {vdd})
VIDD vdd vdd_src 0                                  $ ammeter of the cell's own supply
VBGS vbgs 0 PWL(0 0 5u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p

* BIAS
* NMOS mirror drains as in the bias converter, fed by the bench.
IREFB vdd nref 0.5u
XMRD nref nref 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRO iref nref 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBB vdd nbias 1u
XMBD nbias nbias 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBO ibias nbias 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IOB vdd nota 2u
XMOD nota nota 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOO ibota nota 0 0 sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SLOT CONTROLS
* Slots alternate up, down-even, up, down-odd. The short train runs from the end of
* the preset, the long one after it; each source is the sum of the two trains.
VPRE pre_s 0 PWL(0 0 5u {vdd} {tpre} {vdd} {tpre+tedge} 0)
VUS up_m 0 PULSE(0 {vdd} {tpre} {tedge} {tedge} {tshort-tedge} {2*tshort} {nshort/2})
VUL up_s up_m PULSE(0 {vdd} {tb} {tedge} {tedge} {tlong-tedge} {2*tlong} {nlong/2})
VDS dn_m 0 PULSE(0 {vdd} {tpre+tshort} {tedge} {tedge} {tshort-tedge} {2*tshort} {nshort/2})
VDL dn_s dn_m PULSE(0 {vdd} {tb+tlong} {tedge} {tedge} {tlong-tedge} {2*tlong} {nlong/2})
VES ev_m 0 PULSE(0 {vdd} {tpre+tshort} {tedge} {tedge} {tshort-tedge} {4*tshort} {nshort/4})
VEL ev_s ev_m PULSE(0 {vdd} {tb+tlong} {tedge} {tedge} {tlong-tedge} {4*tlong} {nlong/4})
VOS od_m 0 PULSE(0 {vdd} {tpre+3*tshort} {tedge} {tedge} {tshort-tedge} {4*tshort} {nshort/4})
VOL od_s od_m PULSE(0 {vdd} {tb+3*tlong} {tedge} {tedge} {tlong-tedge} {4*tlong} {nlong/4})

* Each control reaches its pin through 1 kohm and 20 fF, as from a level shifter.
RPRE pre_s pre 1k
RCAL1 up_s cal1 1k
RDEL2 up_s del2 1k
RDEL1 dn_s del1 1k
RCAL2 ev_s cal2 1k
RCAL3 od_s cal3 1k
CPRE pre 0 20f
CCAL1 cal1 0 20f
CDEL2 del2 0 20f
CDEL1 del1 0 20f
CCAL2 cal2 0 20f
CCAL3 cal3 0 20f

* DEVICE AND INTEGRATOR
XDUT iref ibias vbg vgs cal1 del1 cal2 del2 cal3 pre vdd_src 0 isrc
VAM vgs vg 0                                        $ ammeter into the summing node
XOTA vbg vg vint ibota vdd 0 integrator_ota
XCINT vg vint cap_cmim w=81.65u l=81.65u
XCS vg 0 cap_cmim w=81.65u l=81.65u                 $ C_s with its bottom plate on a quiet pin
CCMP vint 0 30f
* The integrator has no DC feedback. 1 Mohm across C_int keeps VINT inside its
* range over a net mismatch; the ammeter does not see its current.
RDC vg vint 1meg

.option method=trap reltol=1e-4
.control
save i(vam) i(vidd) v(cal1) v(cal2) v(xdut.nc2) v(xdut.nc2d) v(xdut.cal1d) v(xdut.nc3) v(xdut.nc3d) v(vdd)
tran 2n $&tstop 0 20n uic
let vh = 0.5*v(vdd)[length(v(vdd))-1]

* DELIVERED CURRENT
* Charge of the last four up and four down slots of each train, over the slot time.
let k = 0
let upslot = 1
let qup = 0
let qdn = 0
while k < 8
  let ta = tb - (8 - k)*tshort
  let tz = ta + tshort
  meas tran qs integ i(vam) from=$&ta to=$&tz
  if upslot = 1
    let qup = qup + qs
  else
    let qdn = qdn - qs
  end
  let upslot = 1 - upslot
  let k = k + 1
end
let iup = qup/(4*tshort)
let idn = qdn/(4*tshort)
let mis_short = abs(iup - idn)/(0.5*(iup + idn))*1e6
let iint = 0.5*(iup + idn)*1e9
echo "mismatch_ppm = $&mis_short"
echo "iint_na = $&iint"

let k = 0
let upslot = 1
let qup = 0
let qdn = 0
while k < 4
  let ta = tb + (nlong - 4 + k)*tlong
  let tz = ta + tlong
  meas tran ql integ i(vam) from=$&ta to=$&tz
  if upslot = 1
    let qup = qup + ql
  else
    let qdn = qdn - ql
  end
  let upslot = 1 - upslot
  let k = k + 1
end
let iupl = qup/(2*tlong)
let idnl = qdn/(2*tlong)
let mis_long = abs(iupl - idnl)/(0.5*(iupl + idnl))*1e6
let iintl = 0.5*(iupl + idnl)*1e9
echo "mismatch_ppm = $&mis_long"
echo "iint_long_na = $&iintl"
let drift = (iintl - iint)/iint*1e6
echo "slot_drift_ppm = $&drift"

* HOLD BEFORE PATH
* M2 and M3: the hold switch opens with NC rising, the path with NC and NCD both
* high. M1: the hold opens with CAL1 falling, its path (M3 into M1) with CAL1D.
let tfrom = tb - 8*tshort
meas tran th2 when v(xdut.nc2)=$&vh rise=1 from=$&tfrom
meas tran tp2 when v(xdut.nc2d)=$&vh rise=1 from=$&tfrom
meas tran th3 when v(xdut.nc3)=$&vh rise=1 from=$&tfrom
meas tran tp3 when v(xdut.nc3d)=$&vh rise=1 from=$&tfrom
meas tran th1 when v(cal1)=$&vh fall=1 from=$&tfrom
meas tran tp1 when v(xdut.cal1d)=$&vh fall=1 from=$&tfrom
let lead = tp2 - th2
if tp3 - th3 < lead
  let lead = tp3 - th3
end
if tp1 - th1 < lead
  let lead = tp1 - th1
end
let lead = lead*1e9
echo "hold_lead_ns = $&lead"

meas tran iavg avg i(vidd) from=$&tb to=$&tstop
let idd = abs(iavg)*1e6
echo "idd_ua = $&idd"
.endc
.end
