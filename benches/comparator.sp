comparator: hysteresis, delay, blanking, raw hold, kicks and the watchdog

* SUPPLIES AND BIAS
VDD vdd 0 PWL(0 0 5u {vdd})                         $ power-up ramp, every node from 0 V
VL vl 0 PWL(0 0 5u {vlogic})
* bias converter's NMOS mirror, fed 1 uA by the bench from its own supply, so
* i(vdd) is the comparator's current alone
* CNBD stands for the gates of the converter's other mirror outputs on the same
* line. Without it the line was left with a few fF, and every run at fast_hot
* stopped with a time step too small at that node.
VREF vref 0 PWL(0 0 5u {vdd})
IREF vref nbd 1u
XMBD nbd nbd 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBO ibias nbd 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CNBD nbd 0 1p
VBG bg 0 PWL(0 0 5u 1.2)
RBG bg inn 2k

* INTEGRATOR OUTPUT
* Ramps across the window at 2 and at 0.5 mV/us find the trip points and the
* delay on them. Then come three groups of 50 mV/us crossings: with the pedestal
* kick alone, with the M = 3 kick added, and one kick held 1.8 us, well past the
* blanking window. The input is quiet after that for the watchdog.
VSIG sig 0 PWL(0u 1.15 5u 1.15 49u 1.15 50u 1.18 70u 1.22 90u 1.18 170u 1.22 250u 1.18
+ 251u 1.14 550u 1.14 552.4u 1.26 554.8u 1.14 557.2u 1.26 559.6u 1.14 570u 1.14 572.4u 1.26
+ 574.8u 1.14 577.2u 1.26 579.6u 1.14 580u 1.14 582.4u 1.26 582.45u 0.9 584.2u 0.9 584.4u 1.35
+ 589.4u 1.1)
RSIG sig inp 20k                                    $ 200 ns with 10 pF, the OTA's slewing recovery
CSIG inp 0 4.3p

* PACKET KICKS
* Each OUT edge comes back through the down shifter, a 1 ns delay and a logic
* inverter, and kicks INP toward the new threshold: 84 mV through CK1 (the
* pedestal), and 600 mV through CK2 (the pedestal and the packet at M = 3) once EN
* rises at 562 us. The real loop takes about 20 ns, so the bench kicks sooner.
RKD o1 kd 2k
CKD kd 0 0.5p
XKI1 k1 kd vl 0 sg13g2_inv_1
CK1 k1 inp 0.7p
VEN en 0 PWL(0 0 562u 0 562.01u {vlogic})
XKI2 k2 kd en vl 0 sg13g2_nand2_2
CK2 k2 inp 5p

XDUT inp inn ibias out restart vdd 0 comparator

* LOADS
XLD1 out o1 vl vdd 0 ls_down
XLD2 restart o2 vl vdd 0 ls_down

* Trapezoidal integration with a tight truncation tolerance, slightly damped. The
* undamped rule rang on the stiff logic nodes and stopped with a time step too
* small at slow crossings of a trip point; xmu=0.4 passed them with as many points.
.option method=trap reltol=1e-4 trtol=1 xmu=0.4
.control
save v(inp) v(out) v(restart) v(xdut.blank) v(xdut.wait) v(xdut.raw) v(vdd) i(vdd)
tran 20n 850u 0 200n uic
rusage all
let vhh = 0.5*v(vdd)[length(v(vdd))-1]

* HYSTERESIS
* INP at the OUT edge, read before the kick arrives. The slow-input stage sweeps
* NX at a rate set by the overdrive, so the delay adds k*sqrt(slope) to each trip
* point; the reading at a quarter of the slope removes it as 2*w_slow - w_fast.
* A staircase, which parks INP at a trip point for microseconds, stopped ngspice
* there with trap and with gear.
meas tran vuf find v(inp) when v(out)=$&vhh rise=1 from=49u to=90u
meas tran vdf find v(inp) when v(out)=$&vhh fall=1 from=49u to=90u
meas tran vus find v(inp) when v(out)=$&vhh rise=1 from=90u to=250u
meas tran vds find v(inp) when v(out)=$&vhh fall=1 from=90u to=250u
let vup = 2*vus - vuf
let vdn = 2*vds - vdf
let w_fast = (vuf - vdf)*1000
let w_slow = (vus - vds)*1000
let hyst = (vup - vdn)*1000
let delay_part = w_slow - hyst
let centre = ((vup + vdn)/2 - 1.2)*1000
echo "w_fast_mv = $&w_fast"
echo "w_slow_mv = $&w_slow"
echo "hyst_mv = $&hyst"
echo "delay_part_mv = $&delay_part"
echo "centre_mv = $&centre"

* DELAY
* From INP crossing the trip point found above to the OUT edge, at 50 mV/us.
meas tran tcu when v(inp)=$&vup rise=1 from=549u
meas tran teu when v(out)=$&vhh rise=1 from=549u
meas tran tcd when v(inp)=$&vdn fall=1 from=552.4u
meas tran ted when v(out)=$&vhh fall=1 from=552.4u
let tpd_up = (teu - tcu)*1e9
let tpd_dn = (ted - tcd)*1e9
echo "tpd_up_ns = $&tpd_up"
echo "tpd_dn_ns = $&tpd_dn"

* Blanking of OUT (WAIT) and the raw hold (BLANK), after the first edge
meas tran tbl when v(xdut.wait)=$&vhh fall=1 from=549u
meas tran thl when v(xdut.blank)=$&vhh fall=1 from=549u
let tb = (tbl - teu)*1e6
let th = (thl - teu)*1e6
echo "t_blank_us = $&tb"
echo "t_hold_us = $&th"

* EDGES IN THE KICK GROUPS
* Four real OUT edges with the pedestal kick, four with the M = 3 kick and two
* around the long kick. In the first two groups every kick ends inside the raw
* hold, so RAW must cross exactly once for each OUT edge.
let nout = 0
let k = 1
while k <= 40
  meas tran tc when v(out)=$&vhh cross=$&k from=549u to=595u
  if tc > 0
    let nout = k
  else
    break
  end
  let tc = 0
  let k = k + 1
end
let nstep = 0
let k = 1
while k <= 40
  meas tran tc when v(out)=$&vhh cross=$&k from=549u to=580u
  if tc > 0
    let nstep = k
  else
    break
  end
  let tc = 0
  let k = k + 1
end
let nraw = 0
let k = 1
while k <= 40
  meas tran tc when v(xdut.raw)=$&vhh cross=$&k from=549u to=580u
  if tc > 0
    let nraw = k
  else
    break
  end
  let tc = 0
  let k = k + 1
end
let false = nout - 10
let raw_per_edge = nraw/nstep
echo "out_edges = $&nout"
echo "false_edges = $&false"
echo "raw_per_edge = $&raw_per_edge"

* WATCHDOG
meas tran tlast when v(out)=$&vhh fall=1 from=584u
meas tran twd when v(restart)=$&vhh rise=1 from=590u
meas tran twdf when v(restart)=$&vhh fall=1 from=590u
let wd = (twd - tlast)*1e6
let rs = (twdf - twd)*1e6
echo "t_wd_us = $&wd"
echo "restart_us = $&rs"

* SUPPLY CURRENT
* Quiescent before the first edge, and over the pedestal-kick group with its edges.
meas tran iq avg i(vdd) from=20u to=48u
meas tran iact avg i(vdd) from=550u to=559.6u
let idd = -iq*1e6
let idd_active = -iact*1e6
echo "idd_ua = $&idd"
echo "idd_active_ua = $&idd_active"
.endc
.end
