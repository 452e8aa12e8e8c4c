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

RESULTS_TABLE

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
