# igualperiod

igualperiod is a hard macro for a battery-management PMIC on IHP SG13G2. It reads a
battery thermistor ratiometrically against a reference resistor and hands the host a
period-modulated square wave OUT, which a 16 MHz timer capture reads. It needs no
clock line and no precision reference. It runs from 3.0 to 3.6 V over -40 to 105 C,
and its sequencer sits on the chip's 1.2 V logic supply.

The core is a first-order charge-balancing relaxation modulator. A 10 pF sampling
capacitor C_s moves its bottom plate between the two ends of the element being
measured at every comparator edge, and an integration current of 500 nA ramps the
integrator back across the packet and the comparator's hysteresis. Three phases of
N_p packets each (offset, reference resistor, thermistor) give the host
M = (T_x - T_off)/(T_ref - T_off), in which C_s, I_int, the pedestal, delay and
hysteresis cancel. The integration current comes from a switched-current dynamic
mirror of three copy cells, so its up and down values match without relying on
device matching (Low-Cost Smart Sensor Interfacing, section 6.3.4).

```
VBG ──► vi_converter ──┬─ I_exc 50 uA ──► EXC ─► R_ref 4 kohm ─► R_th ─► VSS   (off chip)
  (OTA, hv follower,   ├─ I_ref 500 nA ─► isrc ──────────┐
   5-bit rppd trim)    └─ bias ─► OTA, comparator, isrc ▼
REFP REFN NTCP NTCN ──► selector (TGs, C_s, 2 x C_o) ──► VG ─► integrator_ota ─► VINT ─► comparator
                             ▲                          ▲      (C_int VG-VINT)      (blanking, re-arm, watchdog)
                             └──── ls_up ◄── sequencer (1.2 V, d_cosim) ◄── ls_down ◄──┘
                                                 └──► OUT (1.2 V) to the host timer
```

## Results

Every figure below comes from run I, the whole of `.ci/run` (pytest, then `signoff
run` on each configuration) on commit 3cf5a45 in a clean clone with an empty HOME on
2026-12-24, which ended in SIGNOFF OPEN with exit 0. Run H, the same on commit
0e23b02 with the slower gates bench, gave the same figures. In the whole-circuit rows every
block is a schematic with junction areas and estimated wire loads, except the isrc
core, which is the extracted layout (capacitance only). Model rows come from the
model with its parameters from that corner's block simulations. Pending rows are
those of `signoff/pending`. The datasheet holds the same table.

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

Supply current at tt is the top run's average on VDD from the release of RSTN, with
the 50 uA excitation included. The planted fault that is to move a model figure is
not entered yet, because the resolution row misses without it (`signoff/pending`).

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

At 200 mV the thermistor equals the reference resistor, and at tt and slow_cold the
two phases' mean packets came out equal within the record's 10 ps.

Run time: run I took 79 minutes on 8 cores (signoff's spec group 4,215 s), over the
aim of 60 minutes. Its whole-circuit decks ran slower than run H's (about 18 against
16 minutes for each top run), and the gates bench's three runs (826, 748 and 493 CPU
s) start after the benches of the specification's rows, because signoff starts the
benches in the order of the rows that judge them. Run H, with gates runs of 753 to
1,008 CPU s, took 72 minutes, and run F (commit 5a07589), before the gates bench, 54. The
whole-circuit decks run four phases, and the model check adds one whole-circuit run
at each corner.

## Status

Every block is on transistors, the isrc core is drawn, extracted and simulated back
in the whole circuit at the three corners, and the sequencer goes through the stock
OpenROAD flow. The ratio error is within 0.0094 % of full scale at every corner, inside
the stretch limit, and the model of errors and noise agrees with the transistors
within 72 ppm of full scale. Open, with their best figures in `signoff/pending`:

- the current source's up/down mismatch and its slot-length spread (three attempts
  recorded), and the mismatch run, whose samples stop numerically.
- the resolution, which the model puts at 27 uV rms because of 1/f noise in the
  converter's I_ref and core mirrors (35 uV with 512 readings in place of 32). Two quieter converters met it in the model, but
  each made one of the current source's decks stop on a time step of 1.25e-19 s, so
  both were reverted (two attempts recorded), and the planted fault that is to move
  it waits for it.

The whole of CI takes 72 to 79 minutes (runs H and I), over the aim of 60 minutes
(Run time above).

The design failures met so far are in `doc/notes.md`, and the design review's
findings in `doc/design_review.rst`.

## Setting up and running

The project needs ngspice 45 with XSPICE and its Icarus bridge (d_cosim, ivlng),
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD, Yosys and the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Python 3.11 with numpy, and
`signoff`, the project's sign-off tool. `signoff` judges every row of the
specification over the corners; only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends in `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

The whole circuit at the typical corner in MODE 01, the start-up offset phase and a
whole cycle after it, decoded as the host does (prints the three mean packet times and M):

    python3 -m pip install -e ".[test]" && make sim

The tests (pytest, then `signoff run` on every configuration in `signoff/`, whole):

    make test

`make build` also takes the sequencer through the stock flow into `build/gates`,
whose routed netlist with its extracted wire loads the gates bench simulates.
`make bench BENCH=isrc CORNER=slow_cold` runs one bench at one corner while designing.
Outside CI, `make model-sweeps`, `make review-cases`, `make startup-cases` and
`make crossings` run the longer records and the design review's cases, and
`make flow` runs the sequencer's flow on its own.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `igualperiod.spice` is the top level |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| igualperiod/ | host decoder, trim, model of errors and noise, bench scripts (Python) |
| flow/ | configuration, constraints and script of the sequencer's stock OpenROAD flow, whose CDL and SPEF `igualperiod/routed.py` turns into the gates bench's netlist |
| layout/ | KLayout Python script that draws the isrc core from the kit's PCells, and its plot |
| crossings/ | corner crossings for the blocks' short benches, run outside CI by `make crossings` |
| tests/ | pytest, with cases written here in tests/cases and planted faults in tests/faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, design notes, datasheet |
