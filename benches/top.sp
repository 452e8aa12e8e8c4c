igualperiod top: a whole cycle of phases after the start-up offset phase, MODE 01

.param rth_ratio=0.55
.param rref=4k
.param mode1=0 mode0=1
.param code=16

* The run stops once the last phase asked for is complete, with 8 % margin over
* the packet times seen at tt: 1.4 us of delays, 2 us a pedestal unit and 4 us for
* the full-scale packet. The current scales as 1/R_t, so the charge parts follow
* the corner's rppd sheet resistance. The trim asks for fewer phases.
* The first offset phase opens with the start-up and is still settling at the
* corners, so the decoder takes the offset packet time from the fourth phase, the
* offset phase that follows the thermistor phase as it does in the product.
.param phases=4
.param kres={rsh_rppd/260}
.param tped={2u*(1 + mode1*(1 - mode0))}
.param toff={1.4u + tped*kres}
.param tref={1.4u + (tped + 4u)*kres}
.param tx={1.4u + (tped + 4u*rth_ratio)*kres}
.csparam tstop={50u + 16*1.08*(toff + (phases>1)*tref + (phases>2)*tx + (phases>3)*toff)}
.include $ROOT/cells/igualperiod.spice
.model igp_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* SUPPLIES
* Every node starts at 0 V. The logic supply ramps first, in 2 us, and VDD follows
* from 2 to 7 us, so the shifters' pull-downs already hold when VDD rises.
VDD vdd 0 PWL(0 0 2u 0 7u {vdd})
VDDL vddl 0 PWL(0 0 2u {vlogic})

* REFERENCE
* A bandgap with 2 kohm of output resistance and its pin capacitance.
VBGS vbgs 0 PWL(0 0 2u 0 7u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p

* SENSE STRING
* R_ref beside the chip and R_th on the board, with a Kelvin trace to each sense
* pin and 5 pF of pin and board capacitance on every pin.
RREF exc_b mid_b {rref}
RTH mid_b 0 {rth_ratio*rref}
REXC exc exc_b 0.2
RREFP refp exc_b 0.2
RREFN refn mid_b 0.2
RNTCP ntcp mid_b 0.2
RNTCN ntcn 0 0.2
CEXC exc 0 5p
CREFP refp 0 5p
CREFN refn 0 5p
CNTCP ntcp 0 5p
CNTCN ntcn 0 5p

* LOGIC PINS
* RSTN is released at 50 us, 43 us after VDD: the preset of the hold capacitors
* from the replicas takes up to about 25 us at slow_cold. MODE (1.2 V) and TRIM (VDD) are static,
* each through 1 kohm of trace from the controller.
VRST rsts 0 PWL(0 0 50u 0 50.002u {vlogic})
RRST rsts rstn 1k
VM1 m1s 0 PWL(0 0 2u {mode1*vlogic})
RM1 m1s mode1 1k
VM0 m0s 0 PWL(0 0 2u {mode0*vlogic})
RM0 m0s mode0 1k
VT4 t4s 0 PWL(0 0 2u 0 7u {floor(code/16)*vdd})
VT3 t3s 0 PWL(0 0 2u 0 7u {(floor(code/8)-2*floor(code/16))*vdd})
VT2 t2s 0 PWL(0 0 2u 0 7u {(floor(code/4)-2*floor(code/8))*vdd})
VT1 t1s 0 PWL(0 0 2u 0 7u {(floor(code/2)-2*floor(code/4))*vdd})
VT0 t0s 0 PWL(0 0 2u 0 7u {(code-2*floor(code/2))*vdd})
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k

* HOST INPUT
COUT out 0 5p

XDUT vdd 0 vddl vbg exc refp refn ntcp ntcn out rstn trim4 trim3 trim2 trim1 trim0
+ mode1 mode0 igualperiod

* Second-order gear with KLU. Trapezoidal integration stopped with a time step too
* small at slow_cold, 30 to 60 ns before a comparator edge, while gear ran through
* at a cost of about 27 % more CPU and moved M by about 1e-5.
.option method=gear maxord=2 reltol=1e-4 klu
.control
save v(out) v(vdd) v(vddl) i(vdd) i(vddl) v(xdut.cmph) v(xdut.xcmp.raw) v(xdut.xsel.bpa) v(xdut.vint)
tran 20n $&tstop 0 100n uic

* thresholds from the supplies, since .param values do not reach the control block
let vhl = 0.5*v(vddl)[length(v(vddl))-1]
let vhh = 0.5*v(vdd)[length(v(vdd))-1]

* CMP AT THE RELEASE
* OUT is low while RSTN is low, so its first edge does not tell which way CMP
* starts. The trim needs it to count the first offset phase.
meas tran cmp_release find v(xdut.cmph) at=50u
let cmp_high = cmp_release gt vhh
echo "cmp_high_at_release = $&cmp_high"

* OUT EDGES
* Each edge time and the level after it go to out_edges.txt for the host decoder.
shell rm -f out_edges.txt
let k = 1
let last = 0
while k <= 400
  meas tran te when v(out)=$&vhl cross=$&k
  if te > last
    meas tran lv find v(out) at=te+5n
    print te lv >> out_edges.txt
    let last = te
  else
    break
  end
  let k = k + 1
end
let nedges = k - 1
echo "out_edges = $&nedges"

* COMPARATOR AND SELECTOR EDGES
* Pedestal unit A steps at every selector transition in every phase. Both edge
* lists go to files, and the post script counts the comparator edges of each step.
* The lists stop 5 us before the end, so no edge is cut off from its step.
let tcount = tstop - 5u
shell rm -f cmp_edges.txt raw_edges.txt step_edges.txt
let k = 1
while k <= 400
  meas tran tc when v(xdut.cmph)=$&vhh cross=$&k from=55u to=$&tcount
  if tc > 0
    print tc >> cmp_edges.txt
  else
    break
  end
  let tc = 0
  let k = k + 1
end
let k = 1
while k <= 2000
  meas tran tr when v(xdut.xcmp.raw)=$&vhh cross=$&k from=55u to=$&tcount
  if tr > 0
    print tr >> raw_edges.txt
  else
    break
  end
  let tr = 0
  let k = k + 1
end
let k = 1
while k <= 400
  meas tran ts when v(xdut.xsel.bpa)=0.6 cross=$&k from=55u to=$&tcount
  if ts > 0
    print ts >> step_edges.txt
  else
    break
  end
  let ts = 0
  let k = k + 1
end

* SUPPLY CURRENT
* Averaged from the release of RSTN to the end, whole packets in every phase.
meas tran ivdd avg i(vdd) from=55u to=$&tstop
meas tran ivddl avg i(vddl) from=55u to=$&tstop
let idd = -ivdd*1e6
let iddl = -ivddl*1e6
echo "idd_ua = $&idd"
echo "iddl_ua = $&iddl"
.endc
.end
