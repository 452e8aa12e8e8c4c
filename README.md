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

Every figure below is from the schematic (no block is drawn yet). Run A is `make test`
(pytest, then `signoff run` whole) on a clean clone of this design on 2026-12-21; its
top figures were decoded from that run's OUT records by the host decoder of this
commit, which stopped rejecting the boundary half-period that the decoder of the run
itself rejected, and its start-up figures were judged on full periods by this
commit's bench script. Run B is `signoff sim signoff/igualperiod.toml trim` at each corner on
the same day, after the trim bench's sequencer path was mended. Model rows are not
built. Pending rows are those of `signoff/pending`.

| row | limit | figure | corners | source | run | state |
|---|---|---|---|---|---|---|
| function_tt: ratio error at 110 mV | 1 % FS | 0.030 % | tt | schematic | A | met |
| function: the same, every corner | 1 % FS | 0.030 % tt, 0.031 % fast_hot; slow_cold stops with a time step too small at 644 us (0.021 % from the record up to there) | all | schematic | A | pending |
| ratio_error at 20, 110, 200 mV | 0.1 % FS | 0.0006 / 0.030 / 0.080 % tt, 0.003 / 0.031 / 0.085 % fast_hot, 0.008 % slow_cold at 20 mV; slow_cold at 110 and 200 mV stop with a time step too small (644 and 147 us) | all | schematic | A | pending |
| ratio_error_stretch | 0.025 % FS | 0.085 % worst | all | schematic | A | stretch, missed |
| resolution | 5 uV rms | not built | | model | | pending |
| ota_noise_10k | 30 nV/rtHz | 21.1 tt, 16.7 slow_cold, 26.5 fast_hot | all | schematic | A | met |
| ota_noise_10 | 300 nV/rtHz | 191 tt, 163 slow_cold, 226 fast_hot | all | schematic | A | met |
| isrc_mismatch | 500 ppm | 16,800 tt, 16,900 slow_cold, 20,900 fast_hot (1.9 us slots); 1,800 to 3,800 on 15 us slots | all | schematic | A | pending |
| isrc_mismatch_mc | 500 ppm | 15,600 to 18,000 over 30 samples | tt | schematic | A | pending |
| iint_trim | 5 % | 0.16 % tt (code 16), 0.84 % slow_cold (code 7), 0.90 % fast_hot (code 27); confirmation at 27 C within 0.55 % | all | schematic | B | met |
| pm_integrator | 55 degree | 74.7 tt, 74.7 slow_cold, 74.2 fast_hot | all | schematic | A | met |
| pm_bias | 55 degree | 86.0 tt, 86.4 slow_cold, 85.5 fast_hot (worst of codes 0 and 31) | all | schematic | A | met |
| supply_current | 100 uA | 77.3 uA | tt | schematic | A | met |
| startup | 1000 us | 54.7 us tt, 65.4 slow_cold, 60.2 fast_hot, from the start of the supply ramp with RSTN released at 50 us | all | schematic | A | met |
| model_agreement | 200 ppm FS | not built | | model | | pending |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL in Icarus | A | met |
| flow rows | | not built | | | | pending |
| one_edge_per_step (project) | exactly 1 | 1 at tt and fast_hot (also at 20 and 200 mV); slow_cold stops as above | all | schematic | A | pending |
| blanking_window (project) | 0.8 to 1.8 us | 0.897 tt, 0.894 slow_cold, 0.882 fast_hot | all | schematic | A | met |
| long_kick (project) | 0 false edges | 0 | all | schematic | A | met |
| hold_switch_first (project) | 3 ns | 4.6 tt, 5.4 slow_cold, 3.8 fast_hot | all | schematic | A | met |

Supply current at tt from the top run: 77.3 uA on VDD with the 50 uA excitation
(converter 7.0, integrator about 12.3, comparator 4.1, current source 3.2 uA in their
own benches), and under 1 uA on VDDL.

Run time: the whole of .ci/run on commit 9cf4406, in a clean clone with an empty
HOME on 8 cores, took 40 minutes (signoff's spec group 2,281 s). It exited 1 because
first_phase_settled was not yet in signoff/pending; the CI run of the commit that adds
it was started and had not finished when this was written. The results table above
still holds the first cut's figures from run A; the corner figures of the redesigned
source are in signoff/pending and doc/notes.md.

## Status

This is the first cut of the whole circuit on transistors. Every block is a
schematic with junction areas and estimated wire loads; nothing is drawn yet. What
stands open, with its reason and best figure, is listed in `signoff/pending`, and
the design failures met so far are in `doc/notes.md`. The two largest gaps are the
current source's up/down mismatch and the run time of the whole-circuit decks.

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
| tests/ | pytest, with cases written here in tests/cases |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, design notes, datasheet |
