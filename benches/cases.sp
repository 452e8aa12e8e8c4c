igualperiod cases: the top circuit in MODE 01 with a board fault, a filter or a forced stall

* case 0: the top deck's board       case 1: 100 pF across the thermistor alone
* case 2: 100 pF on every sense pin   case 3: thermistor open
* case 4: reference resistor open     case 5: thermistor shorted
* case 6: reference resistor shorted  case 7: forced stall of every copy cell at tstall
.param case=0
.param rth_ratio=0.55
.param rref=4k
.param mode1=0 mode0=1
.param code=16
.param tstall=150u

* An open element puts the mirror's compliance across the other sense pair, about
* 15 times full scale, so those runs get a fixed stop of 2.2 ms. A stall adds the
* watchdog time and one more whole cycle.
.param kres={rsh_rppd/260}
.param tped={2u*(1 + mode1*(1 - mode0))}
.param toff={1.4u + tped*kres}
.param tref={1.4u + (tped + 4u)*kres}
.param tx={1.4u + (tped + 4u*rth_ratio)*kres}
.param tcycle={16*1.08*(toff + tref + tx)}
.param topen={(case == 3 || case == 4) ? 2.2m : 0}
.param tforced={(case == 7) ? tstall + 250u + tcycle : 0}
.csparam tstop={max(50u + tcycle, max(topen, tforced))}
.include $ROOT/cells/igualperiod.spice
.model igp_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* SUPPLIES
VDD vdd 0 PWL(0 0 2u 0 7u {vdd})
VDDL vddl 0 PWL(0 0 2u {vlogic})

* REFERENCE
VBGS vbgs 0 PWL(0 0 2u 0 7u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p

* SENSE STRING
* A shorted element is a 0.2 ohm wire, as the Kelvin traces, and an open one is
* left out, so its nodes keep only the pin and board capacitance.
.if (case != 4)
RREF exc_b mid_b {(case == 6) ? 0.2 : rref}
.endif
.if (case != 3)
RTH mid_b 0 {(case == 5) ? 0.2 : rth_ratio*rref}
.endif
.if (case == 1)
CTH mid_b 0 100p                $ filter across the thermistor alone
.endif
REXC exc exc_b 0.2
RREFP refp exc_b 0.2
RREFN refn mid_b 0.2
RNTCP ntcp mid_b 0.2
RNTCN ntcn 0 0.2
CEXC exc 0 5p
CREFP refp 0 {(case == 2) ? 100p : 5p}
CREFN refn 0 {(case == 2) ? 100p : 5p}
CNTCP ntcp 0 {(case == 2) ? 100p : 5p}
CNTCN ntcn 0 {(case == 2) ? 100p : 5p}

* LOGIC PINS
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

* FORCED STALL
* Kit switches empty the three hold capacitors for 2 us, as a supply disturbance
* could. Neither current direction can then end the sub-period, so only the
* watchdog restarts the loop, and its preset restores the hold nodes.
.if (case == 7)
VSTN stn 0 PWL(0 0 {tstall} 0 {tstall + 10n} {vdd} {tstall + 2u} {vdd} {tstall + 2.01u} 0)
VSTP stp 0 PWL(0 0 2u 0 7u {vdd} {tstall} {vdd} {tstall + 10n} 0 {tstall + 2u} 0 {tstall + 2.01u} {vdd})
RSTN1 stn stng 1k
RSTP1 stp stpg 1k
XST1 xdut.xsrc.g1 stng 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XST2 xdut.xsrc.g2 stpg vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XST3 xdut.xsrc.g3 stpg vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.endif

* HOST INPUT
COUT out 0 5p

XDUT vdd 0 vddl vbg exc refp refn ntcp ntcn out rstn trim4 trim3 trim2 trim1 trim0
+ mode1 mode0 igualperiod

.option method=gear maxord=2 reltol=1e-4 klu
.control
save v(out) v(vdd) v(vddl) v(xdut.cmph) v(xdut.xcmp.raw) v(xdut.xsel.bpa) v(xdut.wdh) v(xdut.vint)
tran 20n $&tstop 0 100n uic

let vhl = 0.5*v(vddl)[length(v(vddl))-1]
let vhh = 0.5*v(vdd)[length(v(vdd))-1]
let tcount = tstop - 5u

* OUT EDGES
shell rm -f out_edges.txt
let k = 1
let last = 0
while k <= 800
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
let nout = k - 1
echo "out_edges = $&nout"

* COMPARATOR, SELECTOR AND WATCHDOG EDGES
shell rm -f cmp_edges.txt raw_edges.txt step_edges.txt restart_edges.txt
let tc = 0
let tr = 0
let ts = 0
let tw = 0
let k = 1
while k <= 800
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
while k <= 4000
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
while k <= 800
  meas tran ts when v(xdut.xsel.bpa)=0.6 cross=$&k from=55u to=$&tcount
  if ts > 0
    print ts >> step_edges.txt
  else
    break
  end
  let ts = 0
  let k = k + 1
end
let k = 1
while k <= 20
  meas tran tw when v(xdut.wdh)=$&vhh rise=$&k from=55u
  if tw > 0
    print tw >> restart_edges.txt
  else
    break
  end
  let tw = 0
  let k = k + 1
end
let nrestart = k - 1
echo "restarts = $&nrestart"
.endc
.end
