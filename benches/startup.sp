igualperiod startup: from the supply ramp to a settled offset-phase period

* variant 0: RSTN released at 50 us, 43 us after VDD (the row)
* variant 1: VINT starts at VDD          variant 2: VINT starts at VSS
* variant 3: RSTN high before the ramp   variant 4: RSTN pulse in an up sub-period
* variant 5: RSTN pulse in a down sub-period
* variant 6: a forced stall of every copy cell, which the watchdog must end
.param variant=0
.param rth_ratio=0.55
.param rref=4k
.csparam tstop={160u + (variant==3)*400u + (variant==4)*140u + (variant==5)*160u + (variant==6)*400u}
.include $ROOT/cells/igualperiod.spice
.model igp_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* SUPPLIES
* Every node starts at 0 V. The logic supply ramps first, in 2 us, and VDD follows
* from 2 to 7 us, so the shifters' pull-downs already hold when VDD rises.
VDD vdd 0 PWL(0 0 2u 0 7u {vdd})
VDDL vddl 0 PWL(0 0 2u {vlogic})

* REFERENCE
VBGS vbgs 0 PWL(0 0 2u 0 7u 1.2)
RBG vbgs vbg 2k
CBG vbg 0 2p

* SENSE STRING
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

* RESET
* The controller's RSTN line for each variant. Pulses of 2 us come at 150.5 us
* and 152.5 us, one of which falls in an up and the other in a down sub-period
* of the 2 us offset-phase packets; the run reports which it hit.
VRST rsts 0 PWL(0 0
+ 5u {(variant==3)*vlogic}
+ 50u {(variant==3)*vlogic}
+ 50.002u {vlogic}
+ 150.5u {vlogic} 150.502u {(variant!=4)*vlogic} 152.5u {(variant!=4)*vlogic} 152.502u {vlogic}
+ 170.5u {vlogic} 170.502u {(variant!=5)*vlogic} 171.5u {(variant!=5)*vlogic} 171.502u {vlogic})
RRST rsts rstn 1k

* MODE 00 keeps the offset phase for 65,536 packets.
VM1 m1s 0 0
RM1 m1s mode1 1k
VM0 m0s 0 0
RM0 m0s mode0 1k
VT4 t4s 0 PWL(0 0 2u 0 7u {vdd})
RT4 t4s trim4 1k
VT3 t3s 0 0
RT3 t3s trim3 1k
VT2 t2s 0 0
RT2 t2s trim2 1k
VT1 t1s 0 0
RT1 t1s trim1 1k
VT0 t0s 0 0
RT0 t0s trim0 1k

* FORCED STALL
* Variant 6 empties the three hold capacitors for 2 us at 60 us, as a supply
* disturbance could. Neither current direction can then end the sub-period, so
* only the watchdog can restart the loop. The other variants leave the hold nodes
* untouched.
.if (variant == 6)
VSTN stn 0 PWL(0 0 60u 0 60.01u {vdd} 62u {vdd} 62.01u 0)
VSTP stp 0 PWL(0 0 2u 0 7u {vdd} 60u {vdd} 60.01u 0 62u 0 62.01u {vdd})
XST1 xdut.xsrc.g1 stn 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XST2 xdut.xsrc.g2 stp vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XST3 xdut.xsrc.g3 stp vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.endif

COUT out 0 5p

XDUT vdd 0 vddl vbg exc refp refn ntcp ntcn out rstn trim4 trim3 trim2 trim1 trim0
+ mode1 mode0 igualperiod

.ic v(xdut.vint)={(variant==1)*vdd}
* Second-order gear with KLU. Trapezoidal integration stopped with a time step too
* small at slow_cold, 30 to 60 ns before a comparator edge, while gear ran through
* at a cost of about 27 % more CPU and moved M by about 1e-5.
.option method=gear maxord=2 reltol=1e-4 klu
.control
save v(out) v(vddl) v(xdut.cmph)
tran 20n $&tstop 0 100n uic
let vhl = 0.5*v(vddl)[length(v(vddl))-1]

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
.endc
.end
