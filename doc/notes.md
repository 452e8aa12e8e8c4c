# Design notes

Failures met while building igualperiod, each with its cause and fix. Figures are
from the schematic at tt unless a note says otherwise.

## Comparator

- **Raw output inverted.** The second stage pulls NX low while INP is above INN, and
  two inverters followed it, so RAW was high below the window. Found in the
  comparator bench (the first accepted edge came on the falling ramp). RAW is now
  taken after one inverter.
- **Hysteresis that ngspice cannot integrate.** Cross-coupled loads at 1.15 of the
  diodes' width gave 11.6 mV of hysteresis in the comparator bench, but in the whole
  circuit every run stopped with a time step too small at a comparator edge, where
  the latched load regenerates through a fold. A hysteresis current switched by RAW
  failed the same way in the comparator bench. The first stage now has no
  hysteresis (cross-coupled loads at 0.5, gain only), and chatter at a crossing is
  held off by the blanking window and the re-arm rule. The plan's 10 mV window is
  therefore not met. It only adds C_int*V_hys to every packet, which cancels in M.
- **Time step too small at the first edge.** The arming latch's set and clear paths
  briefly fight, and the inner nodes of the stacked devices float, so ngspice stopped
  at the first accepted edge. Each logic node now carries its wire load, and every
  deck with the comparator runs trapezoidal integration with `trtol=1`.
- **Bias node dragged below ground.** A bench current sink on IBIAS pulled the pin
  negative while the supply ramped, and the run stopped. The benches feed IBIAS from
  an NMOS mirror, as the bias converter does.

### Second cut

- **Hysteresis current twice too strong.** Sized for weak inversion (75 nA), it gave
  22 mV, because the pair runs near moderate inversion. 40 nA gives 9.9 mV.
- **Raw hold defeated the re-arm rule.** RAW was forced to agree with OUT until BLANK
  fell, so ARM set at once and a long kick was accepted (2 false edges). A second
  threshold on the blanking ramp (WAIT, about 0.3 us after BLANK) now ends the
  blanking of OUT after the raw hold.
- **Raw hold too late at slow_cold.** The BLANK inverter with a 0.3/16 um PMOS rose
  in about 25 ns, so the pedestal kick flipped RAW back at every other step in the
  whole circuit. The PMOS is now 0.3/6 um and the NMOS 0.3/1.5 um, and the bench
  kicks about 3 ns after the edge so that it would catch this.
- **Crowbar current on the blanking ramp.** Short inverters drew 9 to 16 uA during
  each ramp. Long devices brought the bench's dense-edge figure at tt from 7.5 to
  4.8 uA.
- **Weak RAWN lost to the latch keeper.** No edges at all and 23 uA drawn. RAWN stays
  a strong inverter.
- **Clamp loop through the open latch.** A raw clamp closed by OUT alone stopped
  ngspice at slow crossings of a trip point. It now needs OUT and its delayed copy
  OUTD to agree.
- **Staircase measurement of the trip points.** Parking INP at a trip point for
  microseconds stopped ngspice under trap, xmu and gear alike. The bench now reads
  the trip points on two ramps (2 and 0.5 mV/us) and removes the delay part as
  2*w_slow - w_fast.
- **Bench bias line with a few fF.** Every fast_hot run stopped at the bias node.
  1 pF now stands for the converter's other mirror gates on that line.

## Benches

- **Operating point of the whole circuit.** The latches make the DC solution
  ill-posed, and the transient's initial point failed although a plain `op`
  converged. Every deck with logic starts from 0 V with `uic` and ramps the supplies
  in 5 us, which is also the power-up the circuit must survive.
- **Parameters in the control block.** Brace expressions are not evaluated inside
  `.control`, so the first top run had no stop time. Thresholds now come from the
  supply waveforms and the stop time from `.csparam`.
- **Whole-circuit run time.** With about 680 devices a time step of the top deck cost
  about 29 ms, and KLU saved 13 %. The bias converter's mirror ratios were built from
  separate unit devices (50 for I_exc). Each group is now one device with a finger
  per unit, which keeps the unit layout and the area-scaled mismatch, and removed 60
  devices with no change in the converter's figures.

## Sequencer in the loop

- **Parity stuck, so M3 never calibrated.** The input bridge reports a comparator edge
  as unknown for a few tens of ps between its two thresholds, and Verilog counts 0->x
  and x->1 as two rising edges, so the parity register toggled twice per cycle. CAL2
  came in every down slot and M1, fed by an uncalibrated M3, carried a fraction of
  its current. The d_cosim wrapper now reads an unknown input as 0. A single bridge
  threshold was tried first and made a slowly ramping input chatter at power-up.
- **Sequencer silently absent.** A copy of a run folder without signoff's link to the
  compiled sequencer ran with every d_cosim output at 0, and ngspice printed only
  "Unable to open input file". Debug copies now keep the link.

## Sequencer in gates

- **OUT pulsed at an offset boundary.** OUT was a mux of CMP and a register clocked
  by CMP, selected by the phase register. At the rising edge that opens or closes an
  offset phase, CMP and the registers reach the mux at different times, so OUT can
  move twice. The whole-circuit decks run the RTL with no delay and load OUT with
  5 pF, so none of them saw it. The gates bench (the routed sequencer on the kit's
  cells) showed it on the sequencer of commit 8668de3 with that commit's flow
  settings: at the rising edge that opens the offset phase after the thermistor
  phase the 100 fF output crossed VDDL/2 twice, 0.21, 0.37 and 0.14 ns apart at tt,
  slow_cold and fast_hot (the tt and fast_hot runs with steps of up to 20 ns), and
  the 5 pF output did not cross. The edges that close an offset phase showed no
  pulse on this routed netlist. OUT is now the XOR of two registers, one toggled by
  rising and one by falling CMP edges, so exactly one XOR input moves at any edge,
  and OUT is low while the loop is reset, where it followed CMP before. The edges
  are where they were, so the host decoder is unchanged. The logic bench now also
  counts OUT's changes within one CMP edge's time step, which finds the mux in the
  RTL.
- **Trim counted the first offset phase by OUT's level.** The trim bench took the
  level of OUT's first edge for CMP's level at the release, which sets the count of
  offset half-periods (13 or 14 in MODE 01). With OUT low in reset its first edge
  always rises, so at slow_cold, where CMP starts high, the trim refused its record
  as holding an extra edge (the whole CI run of commit ba66b21). The top deck now
  prints CMP's level at the release, and the trim counts by it: iint_trim 0.27, 0.89
  and 0.74 % at tt, slow_cold and fast_hot in the whole CI run of commit 0e23b02.
- **Stock flow stopped in the resizer.** With the falling-edge register, timing-driven
  global placement stopped with RSZ-2008 ("wire step options empty"). Without it the
  control outputs missed their 2 ns at the slow corner (-0.42 to -0.55 ns), and the
  repair after global routing stopped with ODB-0445 on a clock net's non-default
  rule. CTS takes the gates that CMP drives for subtrees of the clock, and its
  latency balancing put 8 to 11 delay buffers in front of them. The flow now places
  by wire length and runs CTS with `-no_insertion_delay`, and the flow bench gives
  0.388 and 0.271 ns of setup and hold slack at the slow corner and 1.327 and
  0.113 ns at the fast one (`make gates`, whose flow is the flow bench's).
- **Gate-level runs stopped on a time step too small.** Gear and trapezoidal
  integration both stopped at a register's output in the 24th CMP cycle at tt, and a
  supply ramp of 20 ns stopped at CMP's input buffer at slow_cold. A 1e12 ohm shunt
  on every node and a 100 ns ramp carried tt and fast_hot through. Slow_cold still
  stopped exactly at the breakpoint that starts the 11th CMP edge, after a step of
  20 ns, with the shunt at 1e10 ohm, with gmin at 1e-10, with 1 ns input edges,
  with trapezoidal integration (at the 24th edge) and with first-order gear. Steps
  of at most 5 ns carried it through.
- **Gates runs made CI an hour and more.** At reltol 1e-4 each gates run took 750 to
  1,010 CPU s (about 20,000 points), and signoff, which starts the benches in the
  order of the rows that judge them, started them last, so the whole CI run of
  commit 0e23b02 took 72 minutes against 54 before. reltol 1e-3 stopped with a time
  step too small during the 100 ns supply ramp at tt (36 ns) and, started from an
  operating point, at slow_cold (12.4 us). The bench now starts from an operating
  point with the supplies on and RSTN low, runs at reltol 3e-4, and ends three
  half-periods after the thermistor-to-offset boundary instead of after a second
  offset phase, and out_edges is the first project row. At tt, slow_cold and
  fast_hot it took 472, 505 and 442 CPU s (`signoff sim signoff/igualperiod.toml
  gates`, eight runs sharing the cores) and found no stray edge, and on the old
  sequencer at tt it found the 0.22 ns pulse. In the whole CI run of commit 3cf5a45
  the three runs took 826, 748 and 493 CPU s and the whole run 79 minutes, with every
  whole-circuit deck slower than in the run before, so CI still takes over an hour.
- **Selector controls move twice at a boundary.** The selector controls are the same
  kind of function of CMP and the phase register, so at the rising edge that ends a
  phase s_refn and s_ntcp, or s_refn, or s_ntcp and s_ntcn, move twice in the RTL's
  function. This was read from the RTL, not simulated. The gates bench loads them
  with their up shifters but counts only OUT, and the plate's brief visit to the
  wrong terminal has not been judged.

## Whole circuit

- **Time step too small during power-up.** With VDD and VDDL ramping together, all
  twelve up shifters sat balanced near 1.3 V while neither pull-down could act, then
  regenerated at once. The decks ramp the logic supply first (0 to 2 us) and VDD
  after it (2 to 7 us).
- **Time step too small at comparator edges.** Every whole-circuit run stopped at a
  comparator edge, in the first stage's latched load (see the comparator notes). Gear,
  looser tolerances and rshunt did not help. The latch is gone, its nodes carry 10 fF
  of wire, and the decks run trapezoidal integration with `trtol=1`.
- **Reference kicked by the pedestal.** Each pedestal unit takes about 1 pC from VBG
  at every edge, through the reference's 2 kohm. The VBG bus carries 5 pF on chip.
- **Sub-picosecond steps.** About half of the time steps were under 1 ns, at the
  edges of the logic inside the analog cells and of the kit buffers driving the
  shifters. The buffer outputs now carry their 30 fF routes and the bridges have
  0.5 ns edges.
- **Up shifter's edges the wrong way round.** Y was the inverse of XB, so the on
  edge led the off edge by 2 ns. Y now follows X through two inverters, and the off
  edge leads by 0.8 to 1.3 ns at the three corners.
- **TRIM shifters.** TRIM<4:0> are static bits for the 3.3 V bias converter, so they
  are specified as VDD-domain inputs and their five shifters were removed.

- **Two slow_cold runs still stop.** In the whole sign-off run, the top deck at
  slow_cold stopped with a time step too small at 644 us (rth_ratio 0.55, after the
  three phases it needs) and at 147 us (rth_ratio 1.0). Every other corner and ratio
  finished. The cause is not found yet, so those rows stay open.
- **Sign-off run time.** A top run at tt takes about 40 minutes of CPU, and the whole
  sign-off run about 100 minutes on 8 cores. signoff ran the ten top decks first, and
  the trim, which runs three pairs of whole-circuit decks one after the other, would
  only have started after them, so the trim and start-up benches now come first in
  the configuration. The start-up deck stops at 160 us and the top deck's stop
  margin is 8 %. Speeding up the whole-circuit decks (fewer logic transitions per
  edge, fewer devices) is open.

- **Trapezoidal stop at slow_cold.** With the new comparator too, trap stopped with a
  time step too small 30 to 60 ns before a comparator edge at slow_cold (rth_ratio
  1.0 at 67.8 and 111.1 us, 0.55 at 84.3 us), while NX rose through the raw
  inverter's threshold and every other comparator node was static. Damping with
  xmu = 0.45 did not help. The whole-circuit decks now run second-order gear, which
  ran both cases through at 27 % more CPU (1446 against 1140 s at tt) and moved M
  by 1.2e-5. The cause of the trap stop is not understood.
- **Run cost.** Sixteen-packet short modes and the raw hold took a top run at tt from
  about 40 CPU minutes (32 packets) to 18 (trap) or 24 (gear). The raw output now
  crosses 1.02 times a step instead of 3.05.

## Host code and bench scripts

- **Boundary half-period taken for a missing edge.** The first thermistor packet
  steps the plate from REFP to NTCN, so it carries the reference and thermistor
  voltages together, and the decoder's 25 % spread test rejected every transistor
  record there. The test now leaves out the boundary half-period, which the host
  never averages, in the thermistor phase as it already did in the reference phase.
- **Start-up judged on half-periods.** The up and down sub-periods differ by the
  current source's mismatch (about 2 % at fast_hot), so single half-periods never
  settled within 1 %. The settling time now compares full periods.
- **Sequencer path lowercased.** ngspice lowercases the model line, so the trim
  bench's absolute path to the compiled sequencer failed in a folder with capitals,
  and d_cosim left every digital output at 0 with only a warning. The trim bench now
  links the sequencer into each run folder under a lowercase name, as signoff does,
  and fails on that warning.

- **Trim record classed by a percentile.** An extra edge in the first eight offset
  packets pulled the 10th percentile of the half-periods down to half a packet, so
  every real offset half-period was classed as long and the record was refused for
  the wrong reason. The trim classes the record against the median of its first
  half-periods, and holds the offset and reference runs to the host's counts.

- **Ratio error made by the decoder's averaging.** The offset packets repeat with a
  period of four (3.245, 3.305, 3.275 and 3.275 us at tt), because the two PMOS
  cells calibrate in alternate down slots and hold slightly different currents. In
  a record from reset the decoder averaged five offset packets, so T_off read 6 ns
  short and M read 0.00138 high at rth_ratio 0.1. That was the whole of the 0.138 %
  of full scale at tt in the CI run of commit 9cf4406. The decoder now averages
  whole turns of the pattern (four offset packets, two half-periods in the other
  phases). Redecoded, the records of `signoff sim signoff/igualperiod.toml top
  --corner C --at rth_ratio=0.1` on commit 0d74490 give 0.0028 % at tt, 0.0999 % at
  fast_hot and 0.219 % at slow_cold.
- **First offset phase after reset still settling.** At slow_cold the offset packet
  rises from 3.39 to 3.64 us over the first 14 packets after RSTN (same runs, and
  the startup bench), and at fast_hot it swings by 10 % for the first six packets,
  so the first offset phase is not a fair T_off. The cause of the slow rise at
  slow_cold was not traced. The top deck now runs a fourth phase and the decoder
  takes T_off from the offset phase that follows the thermistor phase, as the
  product's host does after every reset. With both changes, the four-phase runs
  `signoff sim signoff/igualperiod.toml top --corner C --at rth_ratio=R` read
  0.0014 % of full scale at slow_cold and 0.1 and 0.0002 % at tt and 0.55,
  decoded by the host of the commit that brings this note.
- **Start-up settling judged on packet pairs.** The settling time compared periods
  of two half-periods, which in the offset phase are two packets, and the copy-cell
  pattern moves such pairs by up to 0.9 % at fast_hot, close to the 1 % tolerance.
  settle_packets read 11 there. The settling time now compares whole turns of four
  packets: 3 packets at fast_hot and 8 at slow_cold (`signoff sim
  signoff/igualperiod.toml startup --corner C` with this change). Slow_cold sits at
  the host's skip of 8 because of the slow rise above.

## Current source

- **First design would not simulate.** A cell with three switched cascodes per copy
  device and cross-coupled NOR break-before-make (about 190 devices) stopped with a
  time step too small a few ns after control edges in every run, and its bench was
  estimated at 200 to 300 s of CPU. It was replaced by a first cut of about 55
  devices in which every order comes from RC delays and from series and parallel
  switch pairs, with no logic gates.
- **Delay cell polarity and shorted dummy** (first design). Three inversions around
  an RC gave an inverted delayed control, and a dummy with drain and source on one
  node gave NaN. The dummies now close their channel through one square of rppd.
- **Charge sharing at the start of calibration.** A drain node jumps by 0.45 to 1.2 V
  as its cell changes from delivery to calibration. Closing the hold switch at the
  same moment shares that node's 20 fF with the 5 pF hold capacitor, a few mV, and a
  1.9 us slot settles only 70 % of it back. The hold switch is now a series pair
  whose slow half closes 30 ns after the path, the replica holds the IREF line until
  then, and M1's drain is pre-charged from the NMOS replica in that window. The
  isrc bench at tt went from 27,600 to 16,800 ppm on 1.9 us slots and from 3,900 to
  3,400 ppm on 15 us slots. The held current still depends on the slot length
  (1.9 % higher on short slots), and the cause of that was not found in this cut,
  so the isrc_mismatch rows stayed open.

- **Preset too slow for a short reset.** The hold capacitors of M2 and M3 start at VDD,
  and only I_ref pulls them down to the replica's gate voltage, about 1 V on 10 pF at
  0.46 uA. With RSTN released 18 us after VDD, the start-up bench at slow_cold found
  M2 delivering 18 nA, and the first sub-period lasted until the watchdog. RSTN must
  now stay low for 40 us after VDD (the benches release it at 50 us). The watchdog's
  restart pulse (7 us) is still shorter than that, so a restart after a stall can
  leave the preset incomplete. A stronger preset path is the fix.

### Second cut

The source was split into a drawn core (isrc) and its control (isrc_control), and
idle cells park on the VPARK buffer. The notes below are from the isrc bench with
the fitted charge, at tt unless stated.

- **Reference stepped with CMP.** The idle PMOS cell was parked on VBG, and its
  0.5 uA through the reference's 2 kohm raised VBG by 1.0 mV in every down
  sub-period, so M read low by 8.4e-4 times M. Idle drains now park on VPARK, a 1 uA
  buffer of VBG with 2 pF on its output.
- **Preset legs 40 % strong.** The narrow 0.5 um VCN mirror set the wrong ratio, and
  VPARK rose 189 mV. The legs were sized again by simulation.
- **M3's drain charge dumped on D1 at M1's calibration start.** G1 took +7.4 mV and
  the down current read 1.4 % high on short slots. The hold switch now closes about
  150 ns after the slot starts, and the replicas have wide cascodes so that they
  pre-charge the drains within that window.
- **Slow IREF line recovery.** The steering switches followed a slow RC copy and
  had died before the hold switch closed. The steering now follows the hold control,
  and an auxiliary sink takes the cell's own current during the pre-charge.
- **Drain floating between path and delivery.** D2 rose 0.47 V in the 8 ns between
  the path opening and the delivery closing. The delivery delay is now about 5 ns.
- **Hand-over to M1 while M3 still held.** M3's hand-over closed while M3's hold
  switch was still closed, and G3 stepped -242 uV. The hand-over now runs on the
  delayed copy CAL1D alone.
- **Control edges on a drain before its hold switch opened.** D1 jumped 0.1 V. The
  slow half of every series pair now sits next to the drain.
- **Full-width dummies over-compensate.** G1 took +663 uV. The dummy sizes come from
  simulation at tt, so they are not matched at the other corners.
- **Crowbar current in gates with slow RC inputs.** The source's supply rose from 4.6
  to 8.7 uA. Long devices would mend it, but they brought back the Newton failures,
  so it is left open.
- **Bench cost.** The real converter, OTA and packets made each time point about five
  times dearer than in the first cut's bench. Four kit switches replace the selector
  cell in the bench (15 to 7.5 ms a point), and one run takes about 6.5 CPU minutes.
- **Time step too small near node vbg.** Newton failed 100 to 150 ns after some slot
  edges, where a hold switch closes while the integrator recovers from its packet.
  The failure moves with any change of circuit, options or mismatch sample. The
  bench runs trap with trtol = 3 and KLU, with which the three corners complete.

## Bias converter

- **Start-up latched in a second state.** The start-up kick was first drawn from the
  cascode gate, which dragged the follower drain down through R_c, and at slow_cold
  with a 1 ms ramp the loop stuck at I_exc = 206 uA. The kick now comes from the
  mirror gate through a weaker device.
- **Floating OTA tail.** The tail gate of the core OTA was on an unconnected net, so
  the operating point was singular. It now sits on the NMOS mirror gate.
- **IREF bench load below compliance.** Two stacked PMOS diodes held the IREF pin at
  0.6 V at slow_cold, the cascode went into triode and I_exc/I_ref read 106.6. A
  single diode holds the pin at 1.6 to 1.9 V, as the current source does.
- **Supplies at 0 V in op and ac.** PWL supply sources without a `dc` value gave 0 V
  in the ac analysis. Each now has its `dc` value.

## Integrator OTA

- **Tail noise at the input.** With the input pair's bulks on the tail, the gate-bulk
  capacitance carried tail and bias noise into INN (271 nV/rtHz at 10 Hz). The bulks
  now sit on VDD (191 nV/rtHz). The bench now takes its bias from the converter and
  gives 228.6 nV/rtHz at tt (`signoff sim signoff/igualperiod.toml ota_noise --corner
  tt` on commit 26413a8).
- **Slow recovery after a packet.** The tail (6.5 uA) is larger than a fold sink
  (5 uA), so a slewing pair starves one cascode and its fold node runs up to the
  tail. A PMOS clamp on each fold node catches it 0.3 to 0.6 V above its working
  point, and a 3 pC packet is absorbed within 0.8 us at the three corners.

## Current source, third attempt

- **Longer hold-switch wait stops the bench.** To let the pre-charge bring each
  drain to its calibration potential, the hold switches' slow copies were given 300
  and 450 ns (880 and 1,320 kohm) instead of 150 ns. Every isrc bench run at tt,
  slow_cold and fast_hot stopped between 30 and 220 us on a time step of 1.25e-19 s
  near vbg, with trap and with gear (maxord 2), so the attempt gave no figure and was
  not kept. The second cut with gear instead of trap gives 535 ppm at tt (641 with
  trap). isrc_mismatch, isrc_mismatch_mc and slot_spread stay open.
- **Mismatch run stops.** In the CI run of this design, 9 of the 30 isrc samples at tt
  stopped the same way near vbg, so isrc_mismatch_mc has no value yet.
- **First offset phase at fast_hot.** The offset period after RSTN settles after 1
  packet at tt, 8 at slow_cold and 11 at fast_hot (schematic), over the host's skip
  of 8. The cause was not traced; first_phase_settled stays open.

## Model

- **Resolution dominated by bias noise.** The model bench at tt gives 27.4 uV rms per
  reading (27.2 at fast_hot). Nearly all of it is 1/f noise of the converter's own
  I_ref mirror and of its core mirror. The core's noise cancels in C_s V_in/I_int,
  because I_exc carries it too, but not in the pedestal's C_o V_BG/I_int. A .noise
  run of the converter (0.5 to 2 Hz, relative noise of I_ref) ranks XMPR, XMNREF1,
  XMND and XMPC first, with 68, 53, 38 and 30 ppm rms. In the model, the I_ref
  mirror's own noise cut eightfold and the core's fourfold give 4.4 uV, which means
  about 64 and 16 times the gate area.
- **Quiet converter stops the current source's decks.** As a first attempt, the
  converter got an I_ref branch of its own (PMOS unit 24/32u, NMOS diode 32/64u,
  XMNREF1 16/64u, 64 times the area of their units) and PMOS mirror units of 12/16u
  (16 times). The model bench gave 4.56, 4.46 and 4.79 uV at tt, slow_cold and
  fast_hot (`signoff sim signoff/igualperiod.toml model --corner C` on that tree),
  and pm_bias stayed at 85.3 to 86.4 degrees. In the CI run of commit 720210a,
  though, the top deck at tt and rth_ratio 0.1, the isrc deck at fast_hot, the trim
  at tt and 13 of the 30 mismatch samples stopped on a time step of 1.25e-19 s near
  vbg, the same failure as in the earlier isrc attempts, so the change was reverted.
  The isrc decks' sensitivity to small changes of I_ref must be mended before the
  converter can be made quieter.
- **Sense loading in the model, not in the transistors.** The model's ratio error at
  tt and rth_ratio 0.55 was +449 ppm of full scale, nearly all from a sense-loading
  term in which C_s carries I_int/(2 I_exc) (1 - T_off/T_sub) of the element current
  past it, as a switched-capacitor resistor across the element. The whole circuit
  read -2.5 ppm, and +2.8 ppm with ideal sources on the sense nodes. The term holds
  only for a node that is filtered over many packets. With 5 pF on a pin the node
  settles through the string in tens of ns, and the plate leaves each terminal at
  its settled voltage at the end of a packet, so the charge that C_s draws in its
  spike is replaced before it counts. The model now follows the two string nodes
  through each packet (charge sharing at the step, then settling through R_ref and
  R_th), and only what is unsettled at the end of a packet reaches the summing node.
  With 5 pF a pin the term is below 1e-9. With 100 pF on every pin it gives +1.1e-4
  in M at tt, against +1.4e-4 in the transistors (review case S1). With 1 uF it
  gives the switched-capacitor figure of 0.28 % of V_ref.
- **Integrator settling counted too young.** The model took the age of each packet's
  kick at its crossing as T_sub - 2 t_d - t_rev, so at fast_hot, with a loop crossing
  at 0.59 MHz, the residual came to +486 ppm of full scale. A kick comes at an edge,
  one comparator delay after the previous crossing, so it is T_sub - t_d old at its
  own crossing. Its residual also leaves the next ramp short of its far threshold,
  so every packet is spared its own residual and that of the packet before. With
  both mended the model reads +2.8, +11.9 and -21.5 ppm at tt, slow_cold and
  fast_hot, against -2.5 and -88.5 ppm of the transistors at tt and fast_hot
  (`signoff sim signoff/igualperiod.toml model_check --corner C` on commit 26413a8,
  and the model recomputed from that run's parameter file). Without the settling
  term it would read -73.9 ppm at fast_hot, nearer still, so the single-pole
  estimate from the loop crossing still overstates the settling of the transistors.

### Quiet converter, second attempt (reverted)

- **Devices beyond what the kit draws.** The first quiet converter used NMOS of
  L = 64 um and PMOS of 16 and 32 um. The kit's PCells draw sg13_hv devices up to
  L = 10 um and 10 um a finger. Every long device is now a stack of 8 or 10 um parts
  in series with fingers of at most 10 um: PMOS units of two 12/8u halves, the I_ref
  branch's PMOS as four 24/8u parts, its NMOS diode as six 30/10u parts and the I_ref
  output as six 15/10u parts. The areas are 56 and 64 times those of the old units.
- **Decks complete.** With the stacks, the isrc deck ran to its end at tt, slow_cold
  and fast_hot on the nominal sample (mismatch 425, 1,754 and 1,859 ppm, slot spread
  322, 1,156 and 907 ppm), where the first attempt stopped at 11 us during the
  converter's start-up at fast_hot. vi_loop at tt gave 85.8 degrees and I_ref
  502 nA. The model bench gave resolution 4.86, 4.65 and 4.87 uV at tt, slow_cold
  and fast_hot (iref_1hz_ppm 10.1 at tt, against 69.9 before). Each figure is from
  `signoff sim signoff/igualperiod.toml BENCH --corner C` on that design (commit
  c37815f).
- **Mismatch samples still stop.** In the CI run of commit c37815f, 11 of the 30 isrc
  mismatch samples at tt stopped on a time step of 1.25e-19 s near vbg or iref,
  between 123 and 498 us, in the slot blocks (9 of 30 with the first converter).
- **Planted fault.** With XMNREF1's gates on m, the small diode of the NMOS side,
  instead of mr, I_ref stays at 0.5 uA and the model bench gave 13.4, 13.2 and
  13.3 uV at tt, slow_cold and fast_hot (`signoff sim` of the model bench on the
  patched design), so the fault moved resolution_uv past its limit at every corner.
- **Trim deck stopped, run too long.** In the CI run of commit c37815f the design met
  resolution (4.64 to 4.90 uV) and model_agreement, but the trim's direct isrc run at
  slow_cold and code 7 stopped on a time step of 1.25e-19 s near vbg at 635 us, 12 us
  before its end, and the whole run took 62 minutes. The larger converter made each
  whole-circuit run dearer (the top runs took 15 to 17 minutes and model_check 15 to
  18). A rerun of the stopped deck with every node saved stopped at the same time
  point, during a slow hold-switch control edge (SW2 falling while CAL2H rises through
  its 440 kohm and 500 fF), but the cause was not found. The converter was reverted
  to the first design with its fault entry, and resolution stays open with two
  recorded attempts.
- **Other cells beyond the PCells' range.** Several schematic-only cells still hold
  devices the kit would not draw as written: fingers of 12 to 200 um in the converter
  (XMCE, XMCC, XMF, XMS1, XMS2, XMCOTA) and in isrc_control's preset legs (16 to
  64 um), the OTA's input pair (20 um a finger) and fold sinks (12 um), and L of 12
  to 30 um in the OTA's mirror, two isrc_control devices and a comparator keeper. These still need to be split into fingers or
  stacks before they are drawn.

### Model sweeps

`make model-sweeps CORNER=tt` on commit c9ecc4b (model with the tt block
simulations), outside CI. The target exits 1 because the 100 ms resolution point is
over 5 uV. The first try on commit 5a07589 stopped at M = 0 with a division by zero,
because a shorted thermistor left the string's middle node without a resistance to
ground; the model now keeps the 0.2 ohm board trace there.

- Linearity: the model's ratio error is 6.4 ppm of full scale at M = 0.1, peaks at
  6.9 ppm near M = 0.15, is 2.8 ppm at 0.55 and 0 at 1.0. Above full scale the
  reading stays monotonic, 6.4 ppm at M = 2 and 22.0 ppm at M = 3. With the old
  sense-loading term (commit a0664cf) it peaked at 502 ppm near M = 0.35.
- Mains, 1 mV peak on the thermistor wires: 50 Hz leaves 0.021 uV (90.6 dB) and
  60 Hz 0.021 uV (90.4 dB) in a 100 ms window, against 35 to 51 uV at 45, 55 and
  65 Hz.
- Resolution against the window: 39.0, 34.1, 29.5, 33.3 and 33.8 uV rms without mains
  at 10, 20, 50, 100 and 140 ms, and 5.7, 4.0, 2.4, 1.6 and 1.3 uV without the bias
  noise as well.

## Review cases

The design review's open cases S1 to S3 and R1 at M = 3 were run once with
`make review-cases` at tt on 2026-12-22, outside CI. Each case is the top circuit in
MODE 01 (16-packet phases) from benches/cases.sp, with the drawn isrc core extracted
and every other block from its schematic, as in the CI top runs. The host decoder
read each OUT record from the release of RSTN against a trimmed reference span of
4 us. The results are in build/cases/summary.txt, one folder a case. A run took 11
to 24 minutes of one core, and every run finished.

Open elements are left out of the deck, so their nodes keep only the pin and board
capacitance, and shorted ones are a 0.2 ohm wire. The forced stall empties the three
hold capacitors for 2 us through kit switches, as a supply disturbance could. The
time resolution of the OUT record is 0.1 ns, which is about 1e-5 in M.

| case | run | M decoded | host status | accepted edges per step (worst) | raw crossings per step |
|---|---|---|---|---|---|
| rth_ratio 0.55, as top | base | 0.550693 | ok | 1 | 1.02 |
| S1, 100 pF across the thermistor | filter_thermistor | 0.550702 | ok | 1 | 1.02 |
| S1, 100 pF on every sense pin | filter_pins | 0.550831 | ok | 1 | 1.02 |
| S2 and R1, rth_ratio 3 | m3 | 2.99626 | ok | 1 | 1.02 |
| S2, rth_ratio 10 | m10 | 9.94070 | ok | 1 | 1.59 |
| S2, thermistor open | open_thermistor | T_x 68.19 us | open_thermistor | 1 | 1.64 |
| S2, reference open | open_reference | T_ref 68.54 us | open_reference | 1 | 1.79 |
| S2, thermistor shorted | short_thermistor | 0.00159 | short_thermistor | 1 | 1.02 |
| S2, reference shorted | short_reference | T_ref - T_off 6.4 ns | short_reference | 1 | 1.01 |
| S3, forced stall at 150 us | stall | 0.550704 | ok, 1 restart discarded | 1 | 1.01 |

The table was decoded by the host as it stood when the cases ran, which averaged
five offset packets of a period-four pattern (see Host code and bench scripts). The
same records decoded by the host that averages whole turns read: base 0.550010, 100 pF
on every sense pin 0.550148, 100 pF across the thermistor 0.550019, rth_ratio 3
2.99924 (0.025 % of reading low), rth_ratio 10 9.95409 (0.46 % low), thermistor
shorted 8.2e-5, reference shorted T_ref - T_off 0.3 ns, stall 0.550023 with one
restart discarded. The classes did not change. benches/cases.sp still runs three
phases and decodes the first offset phase, which is settled at tt.

### Start-up variants

`signoff sim signoff/igualperiod.toml startup --corner tt --at variant=N` for the
design review's six start-up variants, with settling judged on whole turns, on the
circuit of commit 26413a8 (before the second quiet converter):

- Variants 1 and 2 (VINT starting at VDD or at VSS) settled 92.0 and 55.0 us after
  the supply ramp began, 1 offset packet after RSTN.
- Variant 3 (RSTN already high before the supply ramp, against the datasheet's 40 us)
  gave only two OUT edges, both during the ramp, and none in the rest of the first
  160 us run. Run again to 560 us, the watchdog restarted the loop and it settled
  215.2 us after the supply ramp began, 1 offset packet after the restart.
- Variants 4 and 5 (a 2 us RSTN pulse in an up and in a down sub-period) settled
  2.8 and 15.2 us after the pulse, 1 and 5 offset packets after it.
- Variant 6 (a forced stall of every copy cell) was ended by the watchdog and
  settled 198.7 us after the stall, 1 offset packet after the restart.

### S1, filter capacitor across the thermistor

With 100 pF across the thermistor alone, M moved by 8.7e-6 against the base run,
which is within the record's resolution. The reading 0.3 % low of the failing case
does not appear at 100 pF, because R_th C is only 0.22 us at rth_ratio 0.55 against a
5.5 us packet. 100 pF on each of the four sense pins moved M by 1.4e-4 (0.014 % of
full scale), which is about a third of the sense-node loading budget. So the pin
capacitance, not a capacitor across the thermistor, is what the limit of about
100 pF per sense pin has to hold, and at tt that limit keeps the shift inside the
ratio budget. Larger capacitors were not run.

### S2, large inputs and open or shorted elements

- **Re-arm rule.** Every run accepted exactly one comparator edge per selector step,
  also where the kick outlasts the raw hold (1.6 to 1.8 raw crossings per step at
  rth_ratio 10 and with an open element). No case triggered the watchdog.
- **rth_ratio 3 and 10.** The loop kept one edge a step in both runs. M read
  2.99626 (0.12 % of reading low) and 9.9407 (0.59 % low). At rth_ratio 10 the
  offset packet also dropped from 3.269 to 3.228 us, because the mid node of the
  string sits at 2 V. The host reports both as ok, since the architecture's fault
  rule only looks at the reference window.
- **Open thermistor.** The excitation stops in both resistors, so the reference pair
  reads its offset (T_ref - T_off 6.1 ns, 0.0015 of the trimmed span) and the
  thermistor pair sees the mirror's compliance. Each thermistor packet took 68.2 us,
  16.2 times the trimmed span, and an OUT half-period (two packets) 136.4 us. The
  host classed it as open_thermistor, as the rule says.
- **Open reference.** Each reference packet took 68.5 us (16.3 times the trimmed
  span), the thermistor pair read its offset, and the host classed it as
  open_reference.
- **Shorted thermistor.** M read 0.00159 and the host classed it as
  short_thermistor.
- **Shorted reference.** T_ref - T_off fell to 6.4 ns, 0.0016 of the trimmed span,
  while the thermistor kept 0.553 of it (0.5507 of the base run's span). The rule of
  the architecture has no class for this. It can be told apart from an open
  thermistor because the excitation still flows through the thermistor, so the host
  now classes a reference span under 0.02 of its trimmed value with a thermistor span
  of 0.02 to 4 as short_reference. Both spans near zero stay invalid_reference,
  since no excitation and two shorted elements look the same.
- **Zero of a shorted element.** A shorted element reads 6.1 to 6.4 ns above the
  offset phase in all three runs, so a zero input in the reference or thermistor
  phase reads 0.16 % of full scale above the offset phase. This is close to the
  ratio error of 0.138 % at tt and rth_ratio 0.1 in signoff/pending.
- **First packet after RSTN.** The first OUT edge after RSTN comes one
  thermistor-sized packet late (5.0 us at rth_ratio 0.55, 14.9 us at 3, 43.1 us at
  10 and 69.1 us with an open thermistor). It is still under the watchdog time, and
  the host skips it.

### S3, watchdog restart

The hold capacitors were emptied at 150 us, in the first reference phase. OUT, high
since 140.6 us, went low at the watchdog's restart at 338.6 us, because the cleared
sequencer holds OUT low, so it showed a gap of 198.1 us ending in an edge at the
restart. The first crossing came 8.4 us after the restart, and a whole cycle
followed from 347.0 us. The host found the gap, discarded the interrupted cycle and
decoded the cycle after the restart with a ratio error of 0.0019 % of full scale,
against 0.0002 % without the stall (stall case of `make review-cases` and the top
bench, both at tt on commit ba66b21). The architecture's rule held.

The host takes a half-period of at least 150 us (the shortest watchdog time is 162 us
at the corners) as a restart when an offset run follows it directly or after one
shorter half-period, the preset. An open element's double packet can be as long,
but it closes a whole reference and thermistor run of N_p half-periods and so is
not taken. A restart with no whole cycle after it fails as too short.

### R1 at M = 3

At rth_ratio 3 every selector step had exactly one accepted comparator edge, with
1.02 raw crossings per step, so R1 holds at M = 3 at tt. The other corners were not
run.
