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
  now sit on VDD (191 nV/rtHz).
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
