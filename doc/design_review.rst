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
       rows ``blanking_window`` and ``long_kick`` (``comparator``). Runs at M = 3
       are not built yet.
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
       ``make startup-cases``, outside CI because of their CPU time; they have not
       been run yet. The logic bench (row ``logic_bench``) checks the slot after
       reset against CMP.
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
       corner. The rerun with the delay shortened is not built yet.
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
     - ``tests/test_host.py``. Top runs with each resistor open or shorted are not
       built yet.
   * - R7
     - The ratio budget summed to 0.101 % and had no line for the current source.
     - minor
     - I_exc = 50 uA with R_ref = 4 kohm, and a slot-length line in the budget.
     - ``ratio_error`` at every corner. The model sweep of M is not built yet.
   * - R8
     - The resolution budget missed the crossing, excitation and hold-capacitor
       terms.
     - minor
     - Degenerated copy cells, and the model carries the three terms.
     - Not covered yet: the model is not built.
   * - S1
     - A filter capacitor across the thermistor alone holds the average voltage,
       so the thermistor phase reads 0.3 % low while the reference phase settles.
     - serious
     - The sense pins must carry at most about 100 pF each, so that C_s settles
       within a packet.
     - Not covered yet: a top variant with the capacitor fitted is not built.
   * - S2
     - A very cold or open thermistor makes a packet whose kick outlasts the
       blanking window, so the comparator accepts a false edge.
     - serious
     - After each edge the comparator re-arms only once its raw output has been
       seen at the new level, with the watchdog as backup.
     - Row ``long_kick`` (``comparator``, a 1.5 us kick 300 mV past the far
       threshold). Top runs at M = 10 and with each element open are not built yet.
   * - S3
     - The watchdog restart has no path to the sequencer, so nothing is preset
       and the phase count continues.
     - serious
     - RESTART goes from the comparator through ls_down to the sequencer, which
       presets every hold capacitor and starts a new offset phase.
     - The circuit path is built (comparator, ls_down, sequencer), and the logic
       bench checks that a restart presets and starts an offset phase. The
       restart pulse (about 7 us) is shorter than the preset needs at slow_cold
       (up to about 25 us), so a restart can leave the preset incomplete; a
       stronger preset path is not built yet.
       ``startup`` variant 6 (forced stall) exercises it, through
       ``make startup-cases``, not yet run. The host's discarding of that frame is
       not built yet.
