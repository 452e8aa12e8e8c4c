isrc: up and down integration current against delivery and calibration length
* The drawn core's configuration lists the core alone, so the deck brings the cells
* around it. Where they are listed, signoff drops these copies.
.include $ROOT/cells/isrc_control.spice
.include $ROOT/cells/vpark.spice
.include $ROOT/cells/vi_converter.spice
.include $ROOT/cells/integrator_ota.spice

* SLOT PLAN
* Four blocks of (up, down) slot lengths: (a, a), (b, a), (b, b), (a, b). M2 calibrates
* in the down slots and delivers in the up slots, M1 calibrates in the up slots and
* delivers in the down slots. A cycle is up, down-even, up, down-odd. The first block
* runs 44 cycles, so every cell has calibrated at least 40 times before any charge is
* taken, and each later block settles for at least one cycle before its last two.
.param code=16
.param ta=1.9u
.param tb=15u
.param tpre=30u
.param n1=44
.param n2=4
.param n3=3
.param n4=4
.param t1={tpre}
.param t2={t1 + n1*2*(ta + ta)}
.param t3={t2 + n2*2*(tb + ta)}
.param t4={t3 + n3*2*(tb + tb)}
.param tend={t4 + n4*2*(ta + tb)}
.param tedge=1n
.csparam ta={ta}
.csparam tb={tb}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam n1={n1}
.csparam n2={n2}
.csparam n3={n3}
.csparam n4={n4}
.csparam tend={tend}

* SUPPLIES AND REFERENCE
VDD vdd 0 PWL(0 0 5u {vdd})
VIDD vdd vdd_src 0                                   $ ammeter of the current source's own supply
VBGS vbgs 0 PWL(0 0 5u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p                                         $ pin and bus

* BIAS CONVERTER
* The trim code is static, each bit through 1 kohm. The trim bench sets the code
* that it found.
VT4 t4s 0 PWL(0 0 5u {floor(code/16)*vdd})
VT3 t3s 0 PWL(0 0 5u {(floor(code/8)-2*floor(code/16))*vdd})
VT2 t2s 0 PWL(0 0 5u {(floor(code/4)-2*floor(code/8))*vdd})
VT1 t1s 0 PWL(0 0 5u {(floor(code/2)-2*floor(code/4))*vdd})
VT0 t0s 0 PWL(0 0 5u {(code-2*floor(code/2))*vdd})
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k
XVI vbg trim4 trim3 trim2 trim1 trim0 exc iref ibota ibcmp ibisrc vdd 0 vi_converter
XWREF iref 0 cparasitic C=20f
RREF exc refn 4k                                     $ reference resistor
RNTC refn 0 4k                                       $ thermistor at its reference value
CEXC exc 0 20p                                       $ pad and filter
XMBC ibcmp ibcmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ comparator bias load

* SLOT CONTROLS
* Each control is the sum of one pulse train per block.
VUP1 up_1 0 PULSE(0 {vdd} {t1} {tedge} {tedge} {ta-tedge} {ta+ta} {2*n1})
VUP2 up_2 up_1 PULSE(0 {vdd} {t2} {tedge} {tedge} {tb-tedge} {tb+ta} {2*n2})
VUP3 up_3 up_2 PULSE(0 {vdd} {t3} {tedge} {tedge} {tb-tedge} {tb+tb} {2*n3})
VUP4 up_s up_3 PULSE(0 {vdd} {t4} {tedge} {tedge} {ta-tedge} {ta+tb} {2*n4})
VDN1 dn_1 0 PULSE(0 {vdd} {t1+ta} {tedge} {tedge} {ta-tedge} {ta+ta} {2*n1})
VDN2 dn_2 dn_1 PULSE(0 {vdd} {t2+tb} {tedge} {tedge} {ta-tedge} {tb+ta} {2*n2})
VDN3 dn_3 dn_2 PULSE(0 {vdd} {t3+tb} {tedge} {tedge} {tb-tedge} {tb+tb} {2*n3})
VDN4 dn_s dn_3 PULSE(0 {vdd} {t4+ta} {tedge} {tedge} {tb-tedge} {ta+tb} {2*n4})
VEV1 ev_1 0 PULSE(0 {vdd} {t1+ta} {tedge} {tedge} {ta-tedge} {2*(ta+ta)} {n1})
VEV2 ev_2 ev_1 PULSE(0 {vdd} {t2+tb} {tedge} {tedge} {ta-tedge} {2*(tb+ta)} {n2})
VEV3 ev_3 ev_2 PULSE(0 {vdd} {t3+tb} {tedge} {tedge} {tb-tedge} {2*(tb+tb)} {n3})
VEV4 ev_s ev_3 PULSE(0 {vdd} {t4+ta} {tedge} {tedge} {tb-tedge} {2*(ta+tb)} {n4})
VOD1 od_1 0 PULSE(0 {vdd} {t1+3*ta} {tedge} {tedge} {ta-tedge} {2*(ta+ta)} {n1})
VOD2 od_2 od_1 PULSE(0 {vdd} {t2+2*tb+ta} {tedge} {tedge} {ta-tedge} {2*(tb+ta)} {n2})
VOD3 od_3 od_2 PULSE(0 {vdd} {t3+3*tb} {tedge} {tedge} {tb-tedge} {2*(tb+tb)} {n3})
VOD4 od_s od_3 PULSE(0 {vdd} {t4+2*ta+tb} {tedge} {tedge} {tb-tedge} {2*(ta+tb)} {n4})
VPRE pre_s 0 PWL(0 0 5u {vdd} {tpre} {vdd} {tpre+tedge} 0)

* Each control reaches its pin through 1 kohm and 20 fF, as from a level shifter.
RPRE pre_s pre 1k
RCAL1 up_s cal1 1k
RDEL2 up_s del2 1k
RDEL1 dn_s del1 1k
RCAL2 ev_s cal2 1k
RCAL3 od_s cal3 1k
RSREFP dn_s srefp 1k
RSREFN up_s srefn 1k
RSOA dn_s soa 1k
CPRE pre 0 20f
CCAL1 cal1 0 20f
CDEL2 del2 0 20f
CDEL1 del1 0 20f
CCAL2 cal2 0 20f
CCAL3 cal3 0 20f
CSREFP srefp 0 20f
CSREFN srefn 0 20f
CSOA soa 0 20f

* CURRENT SOURCE
XCORE d1 d2 d3 ibisrc vcn sw1 du1 sw2 du2 sw3 du3 pre npr presetp presetn vdd_src 0 isrc
XCTL iref ibisrc vpark vgs cal1 del1 cal2 del2 cal3 pre d1 d2 d3 vcn sw1 du1 sw2 du2 sw3 du3
+ npr presetp presetn vdd_src 0 isrc_control
XPARK vbg vpark vpark ibisrc vdd_src 0 vpark
XWPARK vpark 0 cparasitic C=20f
VAM vgs vg 0                                         $ ammeter into the summing node

* PACKETS AND INTEGRATOR
* Reference-phase packets as the selector makes them: the C_s plate moves from REFP to
* REFN as the current goes up and back as it goes down, and the pedestal unit steps
* between VBG and VSS.
XCS vg bp cap_cmim w=81.65u l=81.65u                  $ C_s 10 pF
XCO vg bpa cap_cmim w=23.57u l=23.57u                 $ C_o 0.83 pF
XSP exc srefp bp 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN refn srefn bp 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSOH vbg soa bpa 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSOL bpa srefn 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWBP bp 0 cparasitic C=60f
XWBPA bpa 0 cparasitic C=10f
XOTA vbg vg vint ibota vdd 0 integrator_ota
XCINT vg vint cap_cmim w=81.65u l=81.65u
XWVG vg 0 cparasitic C=30f
XWINT vint 0 cparasitic C=30f
CCMP vint 0 30f                                      $ comparator input
* Unequal up and down slots leave a net charge every cycle, and the integrator has no
* DC feedback. 500 kohm across C_int holds VINT near VG; the ammeter does not see it.
RDC vg vint 500k

* trtol=3: with the defaults, Newton failed (time step too small) 100 to 150 ns after
* some slot edges, where the integrator recovers from its packet and a hold switch
* closes. No KLU: on the extracted core it made a 7 minute run last over 30.
.option method=trap reltol=1e-4 trtol=3
.control
save i(vam) i(vidd) v(sw1) v(sw2) v(sw3) v(xctl.nc2d) v(xctl.nc3d) v(xctl.cal1d) v(vdd)
tran 5n $&tend 0 100n uic
rusage all
let vh = 0.5*v(vdd)[length(v(vdd))-1]

* CHARGE PER SLOT
* The last two cycles of each block, from control edge to control edge.
let qup = vector(4)
let qdn = vector(4)
let tblock = vector(4)
let tupblock = vector(4)
let tdnblock = vector(4)
let nblock = vector(4)
let tblock[0] = t1
let tblock[1] = t2
let tblock[2] = t3
let tblock[3] = t4
let tupblock[0] = ta
let tupblock[1] = tb
let tupblock[2] = tb
let tupblock[3] = ta
let tdnblock[0] = ta
let tdnblock[1] = ta
let tdnblock[2] = tb
let tdnblock[3] = tb
let nblock[0] = n1
let nblock[1] = n2
let nblock[2] = n3
let nblock[3] = n4
let k = 0
while k < 4
  let tu = tupblock[k]
  let td = tdnblock[k]
  let period = 2*(tu + td)
  let sumup = 0
  let sumdn = 0
  let j = nblock[k] - 2
  while j < nblock[k]
    let tc = tblock[k] + j*period
    let ta0 = tc
    let tz0 = tc + tu
    meas tran q1 integ i(vam) from=$&ta0 to=$&tz0
    let ta0 = tc + tu
    let tz0 = tc + tu + td
    meas tran q2 integ i(vam) from=$&ta0 to=$&tz0
    let ta0 = tc + tu + td
    let tz0 = tc + 2*tu + td
    meas tran q3 integ i(vam) from=$&ta0 to=$&tz0
    let ta0 = tc + 2*tu + td
    let tz0 = tc + period
    meas tran q4 integ i(vam) from=$&ta0 to=$&tz0
    let sumup = sumup + q1 + q3
    let sumdn = sumdn - q2 - q4
    let j = j + 1
  end
  let qup[k] = sumup/4
  let qdn[k] = sumdn/4
  let k = k + 1
end

* FIT AGAINST DELIVERY LENGTH
* Up current at calibration length a from blocks 1 and 2, at b from 4 and 3. Down
* current at calibration length a from blocks 1 and 4, at b from 2 and 3.
let span = tb - ta
let iupa = (qup[1] - qup[0])/span
let iupb = (qup[2] - qup[3])/span
let idna = (qdn[3] - qdn[0])/span
let idnb = (qdn[2] - qdn[1])/span
let q0upa = qup[0] - iupa*ta
let q0upb = qup[3] - iupb*ta
let q0dna = qdn[0] - idna*ta
let q0dnb = qdn[1] - idnb*ta
let imean = 0.25*(iupa + iupb + idna + idnb)
let misa = (iupa - idna)/(0.5*(iupa + idna))*1e6
let misb = (iupb - idnb)/(0.5*(iupb + idnb))*1e6
let spreadup = (iupa - iupb)/imean*1e6
let spreaddn = (idna - idnb)/imean*1e6
print iupa iupb idna idnb misa misb spreadup spreaddn q0upa q0upb q0dna q0dnb
let mismatch = abs(misa)
if abs(misb) > mismatch
  let mismatch = abs(misb)
end
let spread = abs(spreadup)
if abs(spreaddn) > spread
  let spread = abs(spreaddn)
end
let q0up = 0.5*(q0upa + q0upb)*1e15
let q0dn = 0.5*(q0dna + q0dnb)*1e15
let iint = imean*1e9
echo "mismatch_ppm = $&mismatch"
echo "slot_spread_ppm = $&spread"
echo "q0_up_fc = $&q0up"
echo "q0_down_fc = $&q0dn"
echo "iint_na = $&iint"

* HOLD BEFORE PATH
* M2 and M3: the hold switch opens as SW rises, the path as NCD rises. M1: the hold
* switch opens as SW1 falls, its path from M3 as CAL1D falls.
let tfrom = t2 - 4*(ta + ta)
meas tran th2 when v(sw2)=$&vh rise=1 from=$&tfrom
meas tran tp2 when v(xctl.nc2d)=$&vh rise=1 from=$&tfrom
meas tran th3 when v(sw3)=$&vh rise=1 from=$&tfrom
meas tran tp3 when v(xctl.nc3d)=$&vh rise=1 from=$&tfrom
meas tran th1 when v(sw1)=$&vh fall=1 from=$&tfrom
meas tran tp1 when v(xctl.cal1d)=$&vh fall=1 from=$&tfrom
let lead = tp2 - th2
if tp3 - th3 < lead
  let lead = tp3 - th3
end
if tp1 - th1 < lead
  let lead = tp1 - th1
end
let lead = lead*1e9
echo "hold_lead_ns = $&lead"

let tfrom = t1 + 4*(ta + ta)
meas tran iavg avg i(vidd) from=$&tfrom to=$&tend
let idd = abs(iavg)*1e6
echo "idd_ua = $&idd"
.endc
.end
