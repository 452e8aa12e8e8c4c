# igualperiod datasheet

igualperiod converts the ratio of a battery thermistor to a reference resistor into
the period of a square wave. One excitation current of 50 uA flows through the
reference resistor and the thermistor in series, and a charge-balancing modulator
measures the voltage across each of them, and its own offset, in three phases of N_p
packets. The host times OUT and forms M = (T_x - T_off)/(T_ref - T_off), which equals
R_th/R_ref. The scale of the converter (sampling capacitor, integration current,
delay, hysteresis, pedestal) cancels in M, so neither a clock nor a precision
reference is needed.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply | analog supply and ground |
| VDDL | 1.08 to 1.32 V | supply | logic supply of the sequencer and the shifters' low side |
| VBG | 1.2 V | input | reference from the PMIC's bandgap, no precision needed, up to 2 kohm source resistance |
| EXC | VDD | output | excitation current, 50 uA into the series string |
| REFP, REFN | VDD | input | Kelvin sense of the reference resistor |
| NTCP, NTCN | VDD | input | Kelvin sense of the thermistor |
| OUT | VDDL | output | period-modulated output to the host timer, low while RSTN is low and during a watchdog restart |
| RSTN | VDDL | input | reset, active low. It presets the current source and starts an offset phase. It must stay low for at least 40 us after VDD is up, which the first preset needs at slow_cold, and for at least 5 us at any later reset |
| MODE<1:0> | VDDL | input | 00 and 11 product (N_p = 65,536), 01 short phases (N_p = 16), 10 short phases with the pedestal doubled for the trim. MODE may change only while RSTN is low |
| TRIM<4:0> | VDD | input | static trim code of the integration current, from the PMIC's trim register |

REFN and NTCP are both wired to the mid node of the string on the board.

## Operation

Every accepted comparator edge closes one packet. In the reference phase the bottom
plate of C_s steps between REFP and REFN, in the thermistor phase between NTCP and
NTCN, and in the offset phase between REFN and NTCP. OUT toggles at every packet in
the offset phase and at every second packet in the other two, so the host finds the
offset phase by its shorter half-period and counts N_p packets from there. OUT has no
edge at the rising comparator edges that open and close an offset phase. It changes
only at comparator edges and at most once at each, because it is the XOR of two
registers, one toggled by rising and one by falling edges. The host skips eight
packets after each boundary and, in the product, averages over exactly 100 ms.

A watchdog in the comparator restarts the loop after about 200 us without an edge
(162 to 205 us over the corners, comparator bench). The restart presets the hold
capacitors for about 7 us and starts a new offset phase, so the host must discard
the frame in which it occurs. OUT goes low at the restart if it was high. At power-up RSTN must stay low for at least 40 us
after VDD, which the preset of the hold capacitors needs at slow_cold.

## Trim

The integration current is trimmed once, at 27 C. The tester runs MODE 01 and MODE
10 at code 16 with its precision R_ref, and computes

    C_s   = (T_ref - T_off) / (100 * R_ref)
    I_int = (C_s / 12) * V_BG / (T_off,2 - T_off,1)

then the code from R_t = R0 * (0.84 + 0.01 * code) and a confirmation run
(`python3 -m igualperiod.trim`).

## Host decoding

The copy cells calibrate in alternate down slots, so the offset packets repeat with a
period of four (3.245, 3.305, 3.275 and 3.275 us at tt in the whole circuit, from
`signoff sim signoff/igualperiod.toml top --corner tt` on commit 0d74490). The host averages whole
turns of four packets, which in the product's 100 ms windows happens by itself. The
first offset phase after RSTN or a watchdog restart opens with the start-up and is
still settling at the corners (the offset packet rises by 7 % over its first 14
packets at slow_cold in the startup bench on commit a0664cf), so the host takes T_off from an offset phase that follows a
thermistor phase. A frame cut by a watchdog restart is found by its gap of more than
150 us and discarded.

The reference is valid when T_ref - T_off lies within 0.8 to 1.25 of its trimmed
value. The host classes the elements as follows.

| reading | class |
|---|---|
| T_ref - T_off below the window, T_x - T_off beyond M = 4 | open thermistor |
| T_ref - T_off below 0.02 of its trimmed value, thermistor span normal | shorted reference |
| T_ref - T_off below the window otherwise | invalid reference |
| T_ref - T_off above the window | open reference |
| valid reference, M below 0.02 | shorted thermistor |

## Application limits

- Each sense pin may carry about 100 pF. C_s draws its charge from the pins in a
  spike at each step, and with 5 pF a pin the string has settled long before the
  plate leaves, so the pins do not load the string as a switched-capacitor resistor
  would. With 100 pF across the thermistor alone M moved by 8.7e-6, and with 100 pF
  on every sense pin by 1.4e-4 (whole circuit on the schematic with the extracted
  isrc core, `make review-cases` at tt). The model's settling of the two string nodes
  gives +1.1e-4 for the second case. Larger filter capacitors were not simulated.
- VBG may have up to 2 kohm of source resistance. No current that switches with the
  comparator flows through it, because idle copy cells park on the VPARK buffer.
- RSTN must stay low for 40 us after VDD and for 5 us at any later reset, and MODE
  changes only while RSTN is low. The sequencer's timing of the release of RSTN and
  RESTART rests on these (flow bench, recovery and removal).
- Inputs up to M = 3 keep the loop monotonic and unclipped. At M = 3 the whole
  circuit (schematic, extracted isrc core) reads 0.025 % of reading low, and at
  M = 10 0.46 % low with one comparator edge per step (`make review-cases` at tt,
  decoded by the host that averages whole turns).
- OUT drives up to 5 pF, the load of every whole-circuit bench. The gates bench runs
  the routed sequencer with OUT into 100 fF and into 5 pF, and OUT crosses VDDL/2
  only where its pattern does at every CMP edge, phase boundary and restart
  (out_edges, run I).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so
the resolution is an estimate. The model (`igualperiod/model.py`) takes the OTA's and
comparator's input noise from .noise, kT/C of C_s and of the 5 pF hold capacitors
through the degenerated copy cells, the relative noise of I_ref and I_exc from .noise
of the bias converter, and 16 MHz timer quantization, and it simulates product
phases of 65,536 packets read in 100 ms windows with 1 mV of 50 and 60 Hz on the
thermistor wires. At tt the model bench gives 27.3 uV rms per reading (run I)
against the specification's 5 uV. Almost all of it is 1/f noise of the converter's own I_ref
mirror and of its core mirror, which reaches T_off through the pedestal, because the
pedestal charge follows VBG and not I_int. Without that term the model gives 1.6 uV
(`make model-sweeps CORNER=tt` on commit c9ecc4b). A converter whose I_ref branch and mirror units have 56 to 64 and 16 times
the area, built of stacks of parts the kit draws, met the row at 4.64 to 4.90 uV in
the CI run of commit c37815f, but it stopped one of the trim's current-source runs and
was withdrawn (design notes, second quiet converter). The resolution row stands open.

## Results

The figures come from run I, the whole of `.ci/run` on commit 3cf5a45 in a clean
clone on 2026-12-24. Run H, the same on commit 0e23b02, gave the same figures. In the whole-circuit rows every block is a schematic with
junction areas and estimated wire loads, and the isrc core is the extracted layout
(capacitance only). Model rows come from the model with parameters from that corner's
block simulations. Rows marked pending are open, with their reasons in
`signoff/pending`. The README holds the same table.

| row | limit | figure (tt / slow_cold / fast_hot) | source | state |
|---|---|---|---|---|
| function_tt: ratio error at 110 mV | 1 % FS | 0.0002 % | schematic, extracted isrc core | met |
| function: the same, every corner | 1 % FS | 0.0002 / 0.0022 / 0.0094 % | schematic, extracted isrc core | met |
| ratio_error at 20 mV | 0.1 % FS | 0.0002 / 0.0003 / 0.0022 % | schematic, extracted isrc core | met |
| ratio_error at 110 mV | 0.1 % FS | 0.0002 / 0.0022 / 0.0094 % | schematic, extracted isrc core | met |
| ratio_error at 200 mV | 0.1 % FS | under 0.0001 / under 0.0001 / 0.0024 % | schematic, extracted isrc core | met |
| ratio_error_stretch | 0.025 % FS | 0.0094 % worst | schematic, extracted isrc core | stretch, met |
| resolution | 5 uV rms | 27.3 / 26.7 / 27.0 uV | model | pending |
| resolution_stretch | 2 uV rms | 27.3 uV worst | model | stretch, missed |
| ota_noise_10k | 30 nV/rtHz | 21.8 / 17.9 / 26.2 | schematic | met |
| ota_noise_10 | 300 nV/rtHz | 228.6 / 195.6 / 266.8 | schematic | met |
| isrc_mismatch | 500 ppm | 641 / 1,505 / 2,188 ppm | extracted isrc core | pending |
| isrc_mismatch_mc | 500 ppm | no value: 9 of the 30 samples stopped on a time step of 1.25e-19 s | extracted isrc core | pending |
| iint_trim | 5 % | 0.27 / 0.89 / 0.74 % | schematic, extracted isrc core | met |
| pm_integrator | 55 degree | 74.7 / 74.7 / 74.2 | schematic | met |
| pm_bias | 55 degree | 86.0 / 86.4 / 85.5 (worst of codes 0 and 31) | schematic | met |
| supply_current | 100 uA | 81.5 uA | schematic, extracted isrc core | met |
| startup | 1000 us | 55.0 / 79.5 / 66.5 us | schematic, extracted isrc core | met |
| model_agreement | 200 ppm FS | 5.3 / 17.7 / 72.0 ppm | model and transistors | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | met |
| flow_violations | 0 | 0 | routed sequencer, stock OpenROAD flow | met |
| flow setup and hold slack, slow corner | 0 ns | 0.388 and 0.271 ns | routed sequencer, 5 % derate | met |
| flow setup and hold slack, fast corner | 0 ns | 1.327 and 0.113 ns | routed sequencer, 5 % derate | met |
| one_edge_per_step (project) | exactly 1 | 1 at every corner | schematic, extracted isrc core | met |
| first_phase_settled (project) | 8 packets | 1 / 8 / 3 | schematic, extracted isrc core | met |
| blanking_window (project) | 0.8 to 1.8 us | 1.178 / 1.188 / 1.154 | schematic | met |
| long_kick (project) | 0 false edges | 0 | schematic | met |
| hysteresis (project) | 5 to 20 mV | 9.87 / 9.71 / 10.20 | schematic | met |
| raw_hold (project) | exactly 1 | 1 at every corner | schematic | met |
| hold_switch_first (project) | 3 ns | 6.7 / 7.9 / 5.7 | extracted isrc core | met |
| slot_spread (project) | 100 ppm | 484 / 903 / 966 ppm | extracted isrc core | pending |
| pm_vpark (project) | 55 degree | 90.9 / 91.0 / 90.9 | schematic | met |
| restart_preset (project) | 5 us | 3.52 / 2.68 / 3.81 | extracted isrc core | met |
| out_edges (project) | 0 | 0 / 0 / 0 | routed sequencer in gates with its wire loads, OUT into 100 fF and 5 pF | met |
| isrc: DRC, LVS, extraction | 0 errors, match | 0 errors, LVS match | drawn isrc core | met |
| planted faults | caught | sequencer parity, OUT from a mux of CMP, hold switch with its path, dummy on the wrong node: all caught | | met |

Convergence: at fast_hot and rth_ratio 0.55, the worst point of the ratio-error
rows, a top run at reltol 2.5e-5 with steps of at most 50 ns (the deck has 1e-4 and
100 ns) read 0.0085 % of full scale against 0.0094 % (`signoff sim
signoff/igualperiod.toml top --corner fast_hot --at rth_ratio=0.55` on commit 0e23b02
with those two options changed). The 9 ppm is under a tenth of the margin of
ratio_error_stretch (156 ppm) and of model_agreement (128 ppm). The other corners
were not rerun this way. The resolution figure is the spread of 32 readings and
reads low: from the tt parameters of run H the model gives 26.1 to 40.6 uV over four
seeds and 35.2 uV at 512 readings, so the row misses by more than its figure.
ota_noise comes from .noise, a linear analysis with no time step or seed.

The isrc core measures 190.00 x 112.82 um (21,436 um2), drawn from the kit's PCells
by `layout/isrc.py`.

![isrc core layout](isrc_layout.png)

## Curves

The curves are drawn by `make plots` from `make model-sweeps CORNER=tt` (the model
with parameters from the tt block simulations, on commit c9ecc4b) and from the
values of run F, the whole of `.ci/run` on commit 5a07589 on 2026-12-23.

![ratio error against M](ratio_error.png)

The model's line stays within 7 ppm of full scale from M = 0 to 1. The transistor
points are the magnitudes that the ratio_error row judges, from run F. At rth_ratio
0.55 the model and the transistors agree within 5.3, 17.7 and 72.0 ppm at tt,
slow_cold and fast_hot (model_agreement, run I).

![resolution against the phase window](resolution.png)

With every term the model estimate sits near 30 uV at every window, set by the bias
mirrors' 1/f noise. Without that term it falls below 5 uV from a 20 ms window on.
