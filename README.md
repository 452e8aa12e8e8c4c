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

Every figure below comes from run C, the whole of `.ci/run` (pytest, then `signoff
run` on each configuration) on commit 9cf4406 in a clean clone with an empty HOME on
2026-12-22. The circuit of that commit is the one here: later commits changed only
comments, the pending list and documents. In the whole-circuit rows every block is a
schematic with junction areas and estimated wire loads, except the isrc core, which
is the extracted layout (capacitance only). The isrc rows are on the extracted core
alone. Pending rows are those of `signoff/pending`.

| row | limit | figure (tt / slow_cold / fast_hot) | source | state |
|---|---|---|---|---|
| function_tt: ratio error at 110 mV | 1 % FS | 0.070 % | schematic, extracted isrc core | met |
| function: the same, every corner | 1 % FS | 0.070 / 0.195 / 0.118 % | schematic, extracted isrc core | met |
| ratio_error at 20 mV | 0.1 % FS | 0.138 / 0.366 / 0.209 % | schematic, extracted isrc core | pending |
| ratio_error at 110 mV | 0.1 % FS | 0.070 / 0.195 / 0.118 % | schematic, extracted isrc core | pending |
| ratio_error at 200 mV | 0.1 % FS | 0.0001 / 0.022 / 0.034 % | schematic, extracted isrc core | pending |
| ratio_error_stretch | 0.025 % FS | 0.366 % worst | schematic, extracted isrc core | stretch, missed |
| resolution | 5 uV rms | not built | model | pending |
| ota_noise_10k | 30 nV/rtHz | 17.9 to 26.2 over the corners | schematic | met |
| ota_noise_10 | 300 nV/rtHz | 195.6 to 266.8 over the corners | schematic | met |
| isrc_mismatch | 500 ppm | 641 / 1,505 / 2,188 ppm | extracted isrc core | pending |
| isrc_mismatch_mc | 500 ppm | no value: 9 of the 30 samples stopped on a time step of 1.25e-19 s | extracted isrc core | pending |
| iint_trim | 5 % | 0.27 / 0.89 / 0.74 % | schematic, extracted isrc core | met |
| pm_integrator | 55 degree | 74.2 to 74.7 over the corners | schematic | met |
| pm_bias | 55 degree | 85.5 to 86.6 over the corners | schematic | met |
| supply_current | 100 uA | 81.4 uA | schematic, extracted isrc core | met |
| startup | 1000 us | 55.0 / 79.5 / 89.9 us | schematic, extracted isrc core | met |
| model_agreement | 200 ppm FS | not built | model and transistors | pending |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | met |
| flow rows | | not built | | pending |
| one_edge_per_step (project) | exactly 1 | 1 at every corner | schematic, extracted isrc core | met |
| first_phase_settled (project) | 8 packets | 1 / 8 / 11 | schematic, extracted isrc core | pending |
| blanking_window (project) | 0.8 to 1.8 us | 1.154 to 1.188 over the corners | schematic | met |
| long_kick (project) | 0 false edges | 0 | schematic | met |
| hysteresis (project) | 5 to 20 mV | 9.71 to 10.20 over the corners | schematic | met |
| raw_hold (project) | exactly 1 | 1 at every corner | schematic | met |
| hold_switch_first (project) | 3 ns | 5.7 to 7.9 over the corners | extracted isrc core | met |
| slot_spread (project) | 100 ppm | 484 / 903 / 966 ppm | extracted isrc core | pending |
| pm_vpark (project) | 55 degree | 90.9 to 91.0 over the corners | schematic | met |
| restart_preset (project) | 5 us | 2.68 to 3.81 over the corners | extracted isrc core | met |
| isrc: DRC, LVS, extraction | 0 errors, match | 0 errors, LVS match, both planted faults caught | drawn isrc core | met |

Supply current at tt is the top run's average on VDD from the release of RSTN, with
the 50 uA excitation included.

Run time: run C took 40 minutes on 8 cores (signoff's spec group 2,281 s). It exited
1 because first_phase_settled was not yet in `signoff/pending`. The CI run of commit
58129e8, with that row pending, passed in 2,875 s (48 minutes).

## Status

Every block is on transistors, and the isrc core is drawn, extracted and simulated
back in the whole circuit at the three corners. The function rows hold at every
corner. The ratio error is over its limit at the corners, because the held current
still moves 480 to 970 ppm with the slot length, and the source's up/down mismatch
is over its limit for the same reason. Both stand in `signoff/pending` with their
best figures and the three attempts made on the source. The design failures met so
far are in `doc/notes.md`, and the design review's findings in
`doc/design_review.rst`.

## Setting up and running

The project needs ngspice 45 with XSPICE and its Icarus bridge (d_cosim, ivlng),
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy, and
`signoff`, the project's sign-off tool. `signoff` judges every row of the
specification over the corners; only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends in `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

The whole circuit at the typical corner, three phases in MODE 01, decoded as the host
does (prints the three mean packet times and M):

    python3 -m pip install -e ".[test]" && make sim

The tests (pytest, then `signoff run` on `signoff/igualperiod.toml`, whole):

    make test

`make bench BENCH=isrc CORNER=slow_cold` runs one bench at one corner while designing.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `igualperiod.spice` is the top level |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| igualperiod/ | host decoder, trim, bench readers (Python) |
| layout/ | KLayout Python script that draws the isrc core from the kit's PCells, and its plot |
| crossings/ | corner crossings for the blocks' short benches, run outside CI by `make crossings` |
| tests/ | pytest, with cases written here in tests/cases and planted faults in tests/faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, design notes, datasheet |
