Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan, and it was fixed where they showed a failing case.
A second reading of the plan added cases S1 to S3. This table keeps each finding
with the test or run that covers it. "Not covered yet" means that no run in the
project exercises the case today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A packet of 1 to 7 pC kicks VINT past the far threshold before the OTA
       answers, and the comparator fires back, so the loop chatters.
     - serious
     - The comparator blanks its output for about 0.9 us after every accepted edge
       (analog one-shot from IBIAS_CMP), and re-arms only once its raw output has
       settled at the new level. The first stage has no hysteresis of its own
       (the latched load could not be simulated), so these two carry the whole
       defence against chatter.
     - Project row ``one_edge_per_step`` (``top`` at every corner and rth_ratio);
       rows ``blanking_window`` and ``long_kick`` (``comparator``). The review
       case at M = 3 (``make review-cases``, tt) gave exactly one accepted edge
       per step and 1.02 raw crossings per step.
   * - R2
     - Nothing starts the loop from a supply ramp with the hold capacitors at
       0 V, or after a stall or a reset in a down sub-period.
     - serious
     - The current direction follows CMP, RSTN presets every hold capacitor, and
       a watchdog one-shot restarts the loop after about 200 us without an edge.
       RSTN must stay low for 40 us after VDD for the preset to complete.
     - ``startup`` (row ``startup``) from the ramp at every corner. Its variants 1 to
       6 (VINT at either rail, RSTN before the ramp, RSTN pulses in an up and a down
       sub-period, a forced stall of every copy cell) are in the deck and run by
       ``make startup-cases``, outside CI because of their CPU time. All six were
       run once at tt and settled (``doc/notes.md``, start-up variants), variant 3
       only after the watchdog restarted the loop, 215 us after the ramp. They were
       not run at the other corners. The logic bench (row ``logic_bench``) checks
       the slot after reset against CMP.
   * - R3
     - The held current depends on the slot length when calibration disturbs the
       hold node, so I_int differs between phases.
     - serious
     - Every node of the current source stays at its working potential in every
       slot (replica diode for I_ref, parked idle drains, pre-biased M3 to M1
       node).
     - ``isrc`` at the shortest and the longest slot, from a converged state;
       ``ratio_error`` at fast_hot.
   * - R4
     - The hold switch and the input path open on the same edge, and 0.5 ns of
       skew costs up to 1.5e-3 of mismatch.
     - serious
     - Inside isrc the input path follows the hold-switch control through a local
       delay of at least 3 ns.
     - Project row ``hold_switch_first`` (``isrc``, ``hold_lead_ns``) at every
       corner, and the planted fault ``tests/faults/isrc_hold_with_path.patch``,
       which shortens M1's path delay so that its path opens with the hold
       switch, and which that row must catch.
   * - R5
     - The trim takes the whole offset period as pedestal and sets I_int 17 to
       31 % high.
     - serious
     - MODE 10 doubles the pedestal, so I_int = C_o*V_BG/(T_off,2 - T_off,1), and
       C_s comes from the reference phase against the tester's R_ref.
     - ``tests/test_trim.py`` (t_d of 50 and 250 ns, V_hys 30 % off, C_s at
       +-10 %, a garbled record); ``trim`` at every corner.
   * - R6
     - An open thermistor reads as a faulty reference.
     - minor
     - The host tests the reference window first and classifies the faults.
     - ``tests/test_host.py``, and the review cases with each element open or
       shorted (``make review-cases``, tt), which the host classed as
       open_thermistor, open_reference, short_thermistor and short_reference.
   * - R7
     - The ratio budget summed to 0.101 % and had no line for the current source.
     - minor
     - I_exc = 50 uA with R_ref = 4 kohm, and a slot-length line in the budget.
     - ``ratio_error`` at every corner, and the model's sweep of M from 0 to 3
       (``make model-sweeps``), recorded in ``doc/notes.md``.
   * - R8
     - The resolution budget missed the crossing, excitation and hold-capacitor
       terms.
     - minor
     - Degenerated copy cells, and the model carries the three terms.
     - The model carries the three terms, and ``resolution`` prints each term
       on its own (``model`` bench). The row is still missed, see
       ``signoff/pending``.
   * - S1
     - A filter capacitor across the thermistor alone holds the average voltage,
       so the thermistor phase reads 0.3 % low while the reference phase settles.
     - serious
     - The sense pins must carry at most about 100 pF each, so that C_s settles
       within a packet.
     - Review case ``filter_thermistor`` (``make review-cases``, tt): 100 pF
       across the thermistor alone moved M by 8.7e-6, and 100 pF on every sense
       pin by 1.4e-4, where the model gives 1.1e-4. Larger capacitors were not
       run.
   * - S2
     - A very cold or open thermistor makes a packet whose kick outlasts the
       blanking window, so the comparator accepts a false edge.
     - serious
     - After each edge the comparator re-arms only once its raw output has been
       seen at the new level, with the watchdog as backup.
     - Row ``long_kick`` (``comparator``, a 1.5 us kick 300 mV past the far
       threshold), and the review cases at M = 10 and with each element open
       (``make review-cases``, tt): one accepted edge per step in every run and no
       watchdog restart.
   * - S3
     - The watchdog restart has no path to the sequencer, so nothing is preset
       and the phase count continues.
     - serious
     - RESTART goes from the comparator through ls_down to the sequencer, which
       presets every hold capacitor and starts a new offset phase.
     - The circuit path is built (comparator, ls_down, sequencer), and the logic
       bench checks that a restart presets and starts an offset phase. Scaled
       replica legs now preset every hold capacitor within 2.7 to 3.8 us, inside
       the 7 us restart pulse (project row ``restart_preset``, ``isrc_preset``,
       at every corner). The review case ``stall`` (``make review-cases``, tt)
       forces a stall: the watchdog fired 191 us after the last edge, and the
       host discarded that frame and read M within 1.1e-5 of the run without a
       stall (``tests/test_host.py`` holds the same on synthetic records).

Review of the first cut
-----------------------

The landed first cut was read and run at its review (V1 to V9), and the revised
plan was read by a reviewer who had no part in it (V10 to V13). The fixes below
were built in the second cut. "Covered by" names the row, bench or test that now
exercises each case, and says plainly where a case is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The idle PMOS copy cell parked on VBG, and its 0.5 uA through the
       reference's 2 kohm stepped VBG by 1.0 mV in every down sub-period, so the
       two ends of each element were sampled at different excitation and M read
       low by 8.4e-4 times M.
     - serious
     - Idle cells park on VPARK, a unity-gain buffer of VBG of about 1 uA
       (cell ``vpark``). No current that switches with CMP flows through the VBG
       pin.
     - ``ratio_error`` at rth_ratio 0.1, 0.55 and 1.0 at every corner (``top``),
       and project row ``pm_vpark`` (``vpark_loop``) at every corner.
   * - V2
     - The held current depended on the slot length (down current 523.9 nA on
       1.9 us slots against 506.9 nA on 15 us), because each calibration started
       with a kick of several fC on the hold node.
     - serious
     - Disturbance-free calibration. Each hold switch closes about 150 ns
       after its slot starts, once its drain has been pre-charged from its own
       replica feed (PMOS replica through the IREF line, NMOS replica into D1),
       and an auxiliary sink takes the cell's own current away during that
       window. No fixed-length calibration and no calibration amplifier is used.
       The residual spread is 492 to 1,066 ppm on the schematic, so this stays
       open.
     - Project row ``slot_spread`` (``isrc``, the spread of the fitted current
       over calibration lengths of 1.9 to 15 us, at most 100 ppm) at every
       corner.
   * - V3
     - A steady mismatch of +2,445 ppm on 15 us slots from the hold switches'
       opening steps, the floating replica gate and M1 calibrating 0.3 to 0.6 V
       below its delivery potential.
     - serious
     - One hold switch per cell with its own dummy sized by simulation at tt,
       the replica gate held by its wide cascode, the slow half of every series
       pair next to the drain, and a longer M1 cascode. The mismatch is 443 ppm
       at tt but 1,494 and 1,711 ppm at fast_hot and slow_cold on the schematic,
       because the dummies were sized at tt, so the rows stay open.
     - ``isrc_mismatch`` at every corner and ``isrc_mismatch_mc`` over 30
       samples, on the extracted core.
   * - V4
     - The isrc bench divided each slot's charge by its length, so a fixed charge
       per slot read as current, and VG saw no packets.
     - serious
     - The bench varies the up and down slot lengths separately, fits charge
       against delivery length at each calibration length, and reports the worst
       mismatch of the fitted currents with Q0 beside it. IREF comes from the
       converter, and C_s and C_o step from the real VBG source.
     - ``isrc`` (``mismatch_ppm``, ``q0_up_fc``, ``q0_down_fc``,
       ``slot_spread_ppm``).
   * - V5
     - The comparator had no hysteresis, and its 1.95 mV window at slow_cold was
       delay on the ramp.
     - serious
     - A 40 nA current steered into one side of the first stage by OUTD, the
       edge pulse's delayed copy of OUT, gives 9.7 to 10.2 mV. It follows the
       accepted output, which changes once a step, so it cannot fold back into
       a decision in progress.
     - Project row ``hysteresis`` (``comparator``, 5 to 20 mV) at every corner.
   * - V6
     - Trapezoidal integration failed at an ordinary comparator edge at
       slow_cold, so two top runs stopped.
     - serious
     - The comparator was mended (V5, V10), and trap still stopped at slow_cold
       30 to 60 ns before a comparator edge. The whole-circuit decks now run
       second-order gear with KLU, chosen by measurement (27 % more CPU than trap
       at tt, M moved by 1.2e-5). The cause of the trap stop is not understood.
     - Every ``top`` run at every corner and rth_ratio must finish for
       ``ratio_error`` and ``function`` to be measured.
   * - V7
     - A 617 us top run took 18.6 CPU minutes, 94 % of its points at logic
       events.
     - serious
     - The short modes hold 16 packets, the raw comparator output is held while
       blanking (V10), and the trim's final figure comes from the current
       source's own deck instead of two more whole-circuit runs.
     - The CI time recorded in the README.
   * - V8
     - The trim bench accepted a record with one edge removed, post.py had no
       tests, and one_edge_per_step was a mean.
     - serious
     - The trim's packet times follow the host's count and spread rules, a
       clamped code fails the bench, the top deck's post script reports the step
       whose edge count lies farthest from one, and every figure of post.py has a
       known-answer test.
     - ``tests/test_benchio.py`` (missing and extra edges),
       ``tests/test_trimbench.py`` (clamped code, final figure at the corner),
       ``tests/test_post.py`` (ratio error, worst step in both orders, missing
       and garbled files).
   * - V9
     - ota_noise fed IBIAS from an ideal source, and the OTA's fold sinks kept
       only 9 mV of saturation margin at fast_hot.
     - minor
     - The noise bench takes IBIAS from the converter's mirror. The fold headroom
       is not changed in this cut, because A0 is 86 dB at fast_hot with the output
       at 0.6 V, above the plan's 80 dB.
     - ``ota_noise_10k`` and ``ota_noise_10`` at every corner. The fold headroom
       is open.
   * - V10
     - The pedestal kicks VINT 68 to 85 mV toward the new threshold, so the raw
       output crosses three times a packet whatever the hysteresis.
     - serious
     - The raw output is held at OUT's level while blanking.
     - ``raw_edges_per_step`` printed by ``top``. It is not a row.
   * - V11
     - A fit of charge against slot length over equal up and down slots books a
       calibration-length dependence as Q0.
     - serious
     - The isrc bench fits against delivery length at each calibration length
       separately and reports the worst.
     - ``isrc`` (see V4).
   * - V12
     - A fixed-length calibration leaves the kick's error, and the trim, which
       takes C_s assuming I_int = I_exc/100, cannot see a gain error of the copy
       cells.
     - serious
     - No fixed-length calibration is used. The trim bench's final figure is the
       current that the source delivers, measured in its own deck at the trimmed
       code and the corner. The first offset phase after RSTN must settle within
       the host's skip.
     - ``iint_trim`` at every corner, and project row ``first_phase_settled``
       (``startup``, at most 8 packets).
   * - V13
     - A calibration amplifier makes a loop with two integrators and needs a zero.
     - serious
     - No calibration amplifier is used, so this loop is not built. The VPARK
       buffer has its own stability bench.
     - Project row ``pm_vpark`` (``vpark_loop``) at every corner.
   * - OUT pulse
     - OUT, a mux of CMP and a register, pulsed 0.14 to 0.37 ns into 100 fF
       at an offset boundary (``gates``, every corner).
     - minor
     - OUT is the XOR of a rising-edge and a falling-edge register.
     - Project row ``out_edges`` at every corner, and ``logic_bench``.
