igualperiod sequencer in gates: OUT edges at every phase boundary and a watchdog restart

* The routed sequencer from the stock flow, with its extracted wire loads, built
* by make gates. It runs in MODE 01 from its own input buffers, with an up shifter
* on every control. OUT drives two copies of the top level's OUT buffer, one into
* a light host input of 100 fF and one into the 5 pF of the whole-circuit decks,
* so that one run serves both. The second buffer adds its input, about 4 fF, to
* OUT's own wire.
.param mode1=0 mode0=1
.include $ROOT/build/gates/sequencer.spice
.include $ROOT/cells/ls_up.spice

* CMP half-period, long enough for OUT to settle into 5 pF at slow_cold. RSTN is
* released before the first rising edge. The restart comes after the first
* falling edge, where both of OUT's registers are high, and a whole cycle of
* phases and the first edges of the next offset phase follow it, so the record
* holds each boundary of MODE 01 (offset to reference, reference to thermistor,
* thermistor to offset) once. A run costs about 8 CPU minutes.
.param half=200n
.param trel=250n
.param tcmp={trel + 150n}
.param trestart={tcmp + 2*half - 5n}
.csparam tstop={tcmp + 53.5*half}

* SUPPLIES
* On from the start: the run begins at an operating point with RSTN low, which
* clears every register. Supply ramps stopped with a time step too small at the
* input buffers while VDDL was low (20 ns at slow_cold, 2 us at 0.9 us, and 100 ns
* at reltol 1e-3 at 36 ns).
VDD vdd 0 {vdd}
VDDL vddl 0 {vlogic}

* CONTROL SOURCES
* The restart lasts 33 ns, and the comparator's forced rising edge reaches the
* sequencer 5 ns into it, within the 30.9 to 35.7 ns and 2.8 to 12.5 ns that the
* comparator and the down shifters give over the corners (flow constraints). The
* second rising edge of CMP stands for the forced one.
VCMP cmps 0 PULSE(0 {vlogic} {tcmp} 100p 100p {half - 100p} {2*half})
VRST rstns 0 PWL(0 0 {trel} 0 {trel + 0.2n} {vlogic})
VWD wds 0 PWL(0 0 {trestart} 0 {trestart + 0.2n} {vlogic} {trestart + 33n} {vlogic} {trestart + 33.2n} 0)
VM1 m1s 0 {mode1*vlogic}
VM0 m0s 0 {mode0*vlogic}
XBCMP cmp cmps vddl 0 sg13g2_buf_1                      $ the down shifter's output stage
XBWD restart wds vddl 0 sg13g2_buf_1                    $ as XBCMP
XBRST rstn rstns vddl 0 sg13g2_buf_1                    $ the macro's input buffers
XBM1 mode1 m1s vddl 0 sg13g2_buf_1
XBM0 mode0 m0s vddl 0 sg13g2_buf_1
XW1 cmp 0 cparasitic C=10f
XW2 restart 0 cparasitic C=10f

* SEQUENCER
* Ports: cmp restart rstn mode[1] mode[0], the controls, out, VDD, VSS.
XSEQ cmp restart rstn mode1 mode0 refp refn ntcp ntcn oa ob cal1 del1 cal2 del2 cal3 pre
+ out vddl 0 sequencer
XBOUT1 pin1 out vddl 0 sg13g2_buf_4                     $ drives the pin and the host's input
XBOUT2 pin2 out vddl 0 sg13g2_buf_4
XW3 pin1 0 cparasitic C=20f
XW4 pin2 0 cparasitic C=20f
CLIGHT pin1 0 100f
CHEAVY pin2 0 5p

* CONTROL LOADS
* Each control drives a 30 fF route to the analog edge and its up shifter.
XUREFP refp hrefp vddl vdd 0 ls_up
XUREFN refn hrefn vddl vdd 0 ls_up
XUNTCP ntcp hntcp vddl vdd 0 ls_up
XUNTCN ntcn hntcn vddl vdd 0 ls_up
XUOA oa hoa vddl vdd 0 ls_up
XUOB ob hob vddl vdd 0 ls_up
XUCAL1 cal1 hcal1 vddl vdd 0 ls_up
XUDEL1 del1 hdel1 vddl vdd 0 ls_up
XUCAL2 cal2 hcal2 vddl vdd 0 ls_up
XUDEL2 del2 hdel2 vddl vdd 0 ls_up
XUCAL3 cal3 hcal3 vddl vdd 0 ls_up
XUPRE pre hpre vddl vdd 0 ls_up
XR1 refp 0 cparasitic C=30f
XR2 refn 0 cparasitic C=30f
XR3 ntcp 0 cparasitic C=30f
XR4 ntcn 0 cparasitic C=30f
XR5 oa 0 cparasitic C=30f
XR6 ob 0 cparasitic C=30f
XR7 cal1 0 cparasitic C=30f
XR8 del1 0 cparasitic C=30f
XR9 cal2 0 cparasitic C=30f
XR10 del2 0 cparasitic C=30f
XR11 cal3 0 cparasitic C=30f
XR12 pre 0 cparasitic C=30f

* A 1e12 ohm shunt on every node and steps of at most 5 ns. Without the shunt gear
* and trap both stopped with a time step too small at a register's output, and with
* 20 ns steps slow_cold stopped at the breakpoint that starts a CMP edge. reltol
* 1e-3 stopped at slow_cold at 12.4 us, with a time step too small in a buffer of
* the phase register, and with 10 ns steps at tt at 4.4 us. 3e-4 takes half the
* CPU time of 1e-4 and finds the same OUT edges at the three corners, and at tt
* the old mux's pulse of 0.22 ns (0.21 ns at 1e-4).
.option method=gear maxord=2 reltol=3e-4 rshunt=1e12 klu
.control
save v(pin1) v(pin2) v(vddl) v(cmp) v(rstn) v(restart)
tran 0.1n $&tstop 0 5n
rusage all
let vhl = 0.5*v(vddl)[length(v(vddl))-1]

* EDGE DUMPS
* Each crossing of VDDL/2 and the level 5 ns after it, for the post script. A
* pulse at OUT shows as two crossings.
foreach signal pin1 pin2 cmp rstn restart
  set file = "edges_{$signal}.txt"
  shell rm -f $file
  let k = 1
  let last = 0
  while k <= 400
    meas tran te when v($signal)=$&vhl cross=$&k
    if te > last
      meas tran lv find v($signal) at=te+5n
      print te lv >> $file
      let last = te
    else
      break
    end
    let k = k + 1
  end
end
.endc
.end
