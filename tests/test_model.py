import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from igualperiod import host, model, modelbench

CASES = Path(__file__).parent / "cases"
BASE = model.read_parameters(CASES / "model_parameters.txt")

# Deterministic terms off, and a loop fast enough to settle, so that one term shows alone.
CLEAN = model.with_changes(BASE, mismatch_ppm=0.0, slot_up_ppm=0.0, slot_down_ppm=0.0,
                           droop_ppm_per_us=0.0, q0_up_fc=0.0, q0_down_fc=0.0,
                           ota_ugf_mhz=1e6)
SHORT = 4096                # packets a phase, for records of many cycles
WINDOW = 10e-3
CYCLES = 100
M = 0.55


def nominal_times(params, rth_ratio=M):
    voltages, _ = model.phase_voltages(params, rth_ratio)
    return model.nominal_time(params, voltages, 1)


def reading_noise(params, sigma_of_phase, rth_ratio=M, window=WINDOW):
    """Input-referred noise of V_ref*M from each phase's own noise on its mean packet time."""
    t_off, t_ref, t_x = nominal_times(params, rth_ratio)
    counts = [window / t for t in (t_off, t_ref, t_x)]
    s_off, s_ref, s_x = (sigma_of_phase(count) for count in counts)
    v_ref = params.i_exc_ua * 1e-6 * model.R_REF
    spread = math.sqrt(s_x**2 + (1 - rth_ratio) ** 2 * s_off**2 + rth_ratio**2 * s_ref**2)
    return v_ref / (t_ref - t_off) * spread


def short_resolution(params, terms, cycles=CYCLES):
    return model.resolution(params, M, n_packets=SHORT, window_s=WINDOW, cycles=cycles,
                            terms=terms)


# KNOWN ANSWERS

def test_ktc_of_the_sampling_capacitor():
    assert model.ktc_rms(10e-12, 26.85) == pytest.approx(20.35e-6, rel=0.01)


def test_hold_capacitor_through_a_degenerated_cell():
    # 28.8 uV on 5 pF at 300 K, times g_m/I of 7.5 /V
    params = model.with_changes(BASE, temp_c=26.85, c_hold_pf=5.0, copy_gm_over_i_per_v=7.5)
    assert model.hold_current_noise(params) == pytest.approx(2.158e-4, rel=0.01)


def test_white_density_of_a_sequence():
    rng = np.random.default_rng(1)
    samples = model.coloured_sequence(rng, 200_000, 4e-6, (20e-9) ** 2, 0.0)
    assert np.std(samples) == pytest.approx(20e-9 / math.sqrt(2 * 4e-6), rel=0.02)


def test_flicker_power_per_decade():
    # 1/f of 1e-12 V^2 at 1 Hz holds 1e-12 ln(10) in every decade.
    rng = np.random.default_rng(2)
    samples = model.coloured_sequence(rng, 1_000_000, 1e-4, 0.0, 1e-12)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * 1e-4 / samples.size
    frequency = np.fft.rfftfreq(samples.size, 1e-4)
    decade = (frequency >= 10) & (frequency < 100)
    power = spectrum[decade].sum() * (frequency[1] - frequency[0])
    assert power == pytest.approx(1e-12 * math.log(10), rel=0.1)


def test_white_ota_noise_through_n_packets():
    # Each crossing's level counts twice with the ramp's sign, so a phase of N packets
    # holds 2 C_int sigma/sqrt(N) of charge noise.
    params = model.with_changes(CLEAN, ota_corner_hz=0.0, ota_ugf_mhz=BASE.ota_ugf_mhz)
    ng = 1 + (params.c_s_pf + 2 * params.c_o_pf) / params.c_int_pf
    sigma = params.ota_white_nv * 1e-9 * ng * math.sqrt(0.5 * math.pi * params.ota_ugf_mhz * 1e6)
    c_ratio = model.effective_c_int(params) / (params.c_s_pf * 1e-12)
    i_int = params.i_int_na * 1e-9
    c_s = params.c_s_pf * 1e-12
    expected = reading_noise(
        params, lambda count: 2 * c_ratio * c_s * sigma / (i_int * math.sqrt(count)))
    found = short_resolution(params, model.Terms.only("ota_noise")).resolution_uv * 1e-6
    assert found == pytest.approx(expected, rel=0.25)


def test_kt_c_of_the_sampling_capacitor_through_n_packets():
    sigma = model.ktc_rms(CLEAN.c_s_pf * 1e-12, CLEAN.temp_c)
    c_s = CLEAN.c_s_pf * 1e-12
    expected = reading_noise(
        CLEAN, lambda count: 2 * c_s * sigma / (CLEAN.i_int_na * 1e-9 * math.sqrt(count)))
    found = short_resolution(CLEAN, model.Terms.only("cs_ktc")).resolution_uv * 1e-6
    assert found == pytest.approx(expected, rel=0.25)


def test_timer_quantization():
    # Reciprocal counting: each window's two end edges are read to 1/16 MHz. Edges of a
    # noiseless record repeat from cycle to cycle, so the kT/C of C_s dithers them, and
    # its own share, from the same seed, is taken off.
    step = 1 / model.TIMER_HZ
    expected = reading_noise(CLEAN, lambda count: step / math.sqrt(6) / count)
    both = short_resolution(CLEAN, model.Terms.only("timer", "cs_ktc")).resolution_uv
    dither = short_resolution(CLEAN, model.Terms.only("cs_ktc")).resolution_uv
    found = math.sqrt(max(both**2 - dither**2, 0.0)) * 1e-6
    assert found == pytest.approx(expected, rel=0.3)


@pytest.mark.parametrize("hz, expected_uv", [(55.0, 40.9), (50.0, 0.0), (60.0, 0.0)])
def test_mains_over_the_window(hz, expected_uv):
    # A sine at f averaged over W keeps sin(pi f W)/(pi f W) of its amplitude, 1/(5.5 pi)
    # at 55 Hz in 100 ms; whole cycles at 50 and 60 Hz leave only the window's edge.
    terms = model.Terms.only(mains_v=1e-3, mains_hz=(hz,))
    found = model.resolution(CLEAN, M, cycles=40, terms=terms).resolution_uv
    if expected_uv:
        assert found == pytest.approx(expected_uv, rel=0.25)
    else:
        assert found < 1.0


def test_sense_pins_settle_within_a_packet():
    # 5 pF a pin against 4 kohm settles in tens of ns, against packets of microseconds.
    t_off, t_ref, t_x = nominal_times(CLEAN)
    assert abs(model.sense_settling(CLEAN, M, (0, 1), t_ref)) < 1e-9
    assert abs(model.sense_settling(CLEAN, M, (1, 2), t_x)) < 1e-9


def test_filtered_pins_load_like_a_switched_capacitor():
    # With the pins far slower than a packet, C_s moving C_s V_in every packet is a
    # resistor 2 T/C_s across the element, which takes R/(R + 2 T/C_s) of its voltage.
    c_s = CLEAN.c_s_pf * 1e-12
    for terminals, resistance, length in (((0, 1), model.R_REF, 7e-6),
                                          ((1, 2), M * model.R_REF, 5e-6)):
        expected = resistance * c_s / (2 * length + resistance * c_s)
        found = model.sense_settling(CLEAN, M, terminals, length, pin_pf=1e6)
        assert found == pytest.approx(expected, rel=0.01)


def test_settling_does_not_depend_on_which_terminal_comes_first():
    forward = model.sense_settling(CLEAN, M, (0, 1), 2e-6, pin_pf=100.0)
    backward = model.sense_settling(CLEAN, M, (1, 0), 2e-6, pin_pf=100.0)
    assert forward > 1e-4
    assert backward == pytest.approx(forward, rel=1e-9)


def test_shorted_thermistor_reads_zero():
    # R_th = 0 leaves only the board trace, and the thermistor phase moves no charge.
    assert model.sense_settling(CLEAN, 0.0, (1, 2), 4e-6) == 0.0
    reading = model.short_reading(CLEAN, 0.0, SHORT)
    assert abs(reading.m) < 1e-4


def test_clean_reading_carries_no_loading():
    assert abs(model.ratio_error_ppm(CLEAN, M, n_packets=SHORT, window_s=WINDOW)) < 20


def test_filter_capacitors_read_high_and_grow_with_capacitance():
    # The top of the string recovers more slowly than the middle, so M reads high.
    shifts = []
    for pin_pf in (100.0, 300.0):
        voltages, v_ref = model.phase_voltages(CLEAN, M, pin_pf=pin_pf)
        shifts.append(voltages[2] / voltages[1] - M)
    assert 0 < shifts[0] < shifts[1]


def test_slot_figures_are_the_held_currents_at_both_lengths():
    i_int = BASE.i_int_na * 1e-9
    short, long = BASE.slot_short_us * 1e-6, BASE.slot_long_us * 1e-6
    up_long = i_int * (1 + 0.5 * BASE.mismatch_ppm * 1e-6)
    down_long = i_int * (1 - 0.5 * BASE.mismatch_ppm * 1e-6)
    assert model.held_current(BASE, 1, long) == pytest.approx(up_long, rel=1e-9)
    assert model.held_current(BASE, 1, short) == pytest.approx(
        up_long * (1 + BASE.slot_up_ppm * 1e-6), rel=1e-9)
    assert model.held_current(BASE, -1, short) == pytest.approx(
        down_long * (1 + BASE.slot_down_ppm * 1e-6), rel=1e-9)


def test_slot_length_bends_the_ratio():
    # Each phase calibrates on slots as long as its own packets, so its current, and
    # with it the ramp part of its packet time, follows held_current at that length.
    bent = model.with_changes(CLEAN, slot_up_ppm=-3000.0, slot_down_ppm=-3000.0)
    delay = model.loop_time(bent)
    times = nominal_times(bent)
    i_int = bent.i_int_na * 1e-9
    scaled = [(t - delay) * i_int / model.held_current(bent, 1, t) + delay for t in times]
    m_bent = (scaled[2] - scaled[0]) / (scaled[1] - scaled[0])
    m_straight = (times[2] - times[0]) / (times[1] - times[0])
    expected = (m_bent - m_straight) * 1e6

    straight = model.ratio_error_ppm(CLEAN, M, n_packets=SHORT, window_s=WINDOW)
    found = model.ratio_error_ppm(bent, M, n_packets=SHORT, window_s=WINDOW) - straight
    assert abs(expected) > 10
    assert found == pytest.approx(expected, rel=0.15)


def test_reversal_of_vg():
    # 2 (10 + 10 + 2*0.83) pF / 82 uS
    assert model.reversal_time(BASE) == pytest.approx(2 * 21.70e-12 / 81.94e-6, rel=1e-3)


def test_settling_left_at_the_crossing():
    tau = 1 / (2 * math.pi * BASE.ota_ugf_mhz * 1e6)
    c_in = BASE.c_s_pf + 2 * BASE.c_o_pf
    left = model.settling_charge(BASE, 1e-12, tau)
    assert left == pytest.approx(1e-12 * (1 + BASE.c_int_pf / c_in) / math.e, rel=1e-9)


def test_every_packet_is_spared_its_own_residual_and_the_one_before():
    # A kick is T_sub - t_d old at its crossing: one comparator delay after the last one.
    tau = 1 / (2 * math.pi * BASE.ota_ugf_mhz * 1e6)
    delay = BASE.cmp_delay_ns * 1e-9
    charges = np.array([1e-12, 2e-12, 0.5e-12])
    nominal = np.array([delay + tau, delay + 2 * tau, delay + 3 * tau])
    gain = 1 + BASE.c_int_pf / (BASE.c_s_pf + 2 * BASE.c_o_pf)
    own = gain * charges * np.exp(-np.array([1.0, 2.0, 3.0]))
    expected = own + np.array([0.0, own[0], own[1]])
    assert model.unsettled_charge(BASE, charges, nominal) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("mismatch_ppm", [2000.0, -2000.0])
def test_current_mismatch_sign(mismatch_ppm):
    # OUT follows CMP in the offset phase, so its half-periods are the up and the down
    # packets in turn. A larger up current makes the up half-periods shorter.
    params = model.with_changes(CLEAN, mismatch_ppm=mismatch_ppm)
    record = model.simulate(params, M, n_packets=64, cycles=2, terms=model.Terms.silent())
    half = np.diff(record.times)
    starts = record.edge_packet[:-1]
    inside = (starts % 64 >= 8) & (starts % 64 < 56)
    offset = (record.phase[starts] == 0) & inside
    up = record.direction[starts] > 0
    ratio = half[offset & up].mean() / half[offset & ~up].mean() - 1

    t_off = nominal_times(params)[0]
    ramp_share = 1 - model.loop_time(params) / t_off
    assert ratio == pytest.approx(-mismatch_ppm * 1e-6 * ramp_share, rel=0.1)


@pytest.mark.parametrize("droop", [-10.0, 10.0])
def test_droop_between_the_two_up_packets(droop):
    # M2 holds through two up packets, two packets apart, so a falling current makes
    # the second one longer.
    params = model.with_changes(CLEAN, droop_ppm_per_us=droop)
    record = model.simulate(params, M, n_packets=64, cycles=1, terms=model.Terms.silent())
    offset = record.durations[8:60]
    position = np.arange(8, 60) % 4
    change = offset[position == 0].mean() / offset[position == 2].mean() - 1

    t_off = nominal_times(params)[0]
    ramp_share = 1 - model.loop_time(params) / t_off
    assert change == pytest.approx(-droop * 1e-6 * 2 * t_off * 1e6 * ramp_share, rel=0.1)


def test_hold_leakage_from_droop():
    # 1 pA into 5 pF is 0.2 V/s; through g_m = C_h/tau that is -1 ppm/us of 500 nA.
    params = model.with_changes(BASE, copy_tau_us=2.0, droop_ppm_per_us=-1.0, i_int_na=500.0)
    assert model.hold_leakage(params) == pytest.approx(1e-12, rel=1e-9)


# HOST READINGS

def test_product_record_reads_as_the_host():
    record = model.simulate(CLEAN, M, cycles=3, terms=model.Terms.silent())
    reading = model.cycle_readings(record, model.PRODUCT_PACKETS)[0]
    assert reading.status == "ok"
    assert reading.t_off == pytest.approx(nominal_times(CLEAN)[0], rel=1e-6)
    assert abs(reading.m - M) < 2e-3


def test_record_without_a_whole_cycle_fails():
    record = model.simulate(CLEAN, M, n_packets=64, cycles=1, terms=model.Terms.silent())
    with pytest.raises(host.RecordError):
        model.cycle_readings(record, 64, window_s=None)


def test_unknown_noise_term_fails():
    with pytest.raises(ValueError, match="no noise term"):
        model.Terms.only("ota")


# PARAMETER FILES

def test_parameter_file_round_trip(tmp_path):
    model.write_parameters(tmp_path / "p.txt", BASE)
    assert model.read_parameters(tmp_path / "p.txt") == BASE


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError, match="no parameter file"):
        model.read_parameters(tmp_path / "absent.txt")


def test_garbled_parameter_file():
    with pytest.raises(model.ParameterError, match=r"garbled.txt:21: '0.67O' is not a number"):
        model.read_parameters(CASES / "model_parameters_garbled.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ota_a0_db = 95.15\n", ""), "missing ota_a0_db"),
    (lambda text: text + "ota_a0_db = 90\n", "ota_a0_db given twice"),
    (lambda text: text + "gain = 3\n", "not a model parameter line"),
    (lambda text: text.replace("temp_c = 27", "temp_c 27"), "not a model parameter line"),
    (lambda text: text.replace("temp_c = 27", "temp_c = nan"), "not finite"),
])
def test_incomplete_or_foreign_parameter_file(tmp_path, change, message):
    path = tmp_path / "p.txt"
    path.write_text(change((CASES / "model_parameters.txt").read_text()))
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(path)


# BENCH READERS

def test_bias_noise_split():
    parts = modelbench.split_bias_noise((5.0, 50.0), (3.0, 20.0), (6.0, 60.0))
    assert parts["core", "white"] == pytest.approx(1.0)
    assert parts["core", "flicker"] == pytest.approx(5.0)
    assert parts["iref", "flicker"] == pytest.approx(45.0)
    assert parts["exc", "white"] == pytest.approx(2.0)


def test_bias_noise_that_does_not_split_fails():
    with pytest.raises(modelbench.BenchError, match="do not split"):
        modelbench.split_bias_noise((1.0, 1.0), (1.0, 1.0), (6.0, 1.0))


def test_white_and_flicker_fit():
    frequency = np.logspace(0, 5, 51)
    density = np.sqrt((20e-9) ** 2 * (1 + 1500 / frequency))
    white, corner = modelbench.fit_white_and_flicker(frequency, density)
    assert white == pytest.approx(20e-9, rel=1e-6)
    assert corner == pytest.approx(1500, rel=1e-6)


def test_printed_values():
    log = "noise1.x = 3\ncmp_gain = 5.94\nugf_mhz = 0.67\n"
    assert modelbench.printed(log, ["cmp_gain", "ugf_mhz"], "run") == {
        "cmp_gain": 5.94, "ugf_mhz": 0.67}


@pytest.mark.parametrize("log, message", [
    ("ugf_mhz = 1\n", "0 values of cmp_gain"),
    ("cmp_gain = 1\ncmp_gain = 2\n", "2 values of cmp_gain"),
    ("cmp_gain = lots\n", "not a number"),
    ("cmp_gain = nan\n", "not finite"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(modelbench.BenchError, match=message):
        modelbench.printed(log, ["cmp_gain"], "run")


def test_missing_table_fails(tmp_path):
    with pytest.raises(modelbench.BenchError, match="no table"):
        modelbench.read_table(tmp_path / "model_ota_noise.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_ota_noise.txt"
    path.write_text("1 2e-7\n10 x\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_table(path)


def test_spice_numbers():
    assert modelbench.spice_number("1.9u") == pytest.approx(1.9e-6)
    assert modelbench.spice_number("15U") == pytest.approx(15e-6)
    assert modelbench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(modelbench.BenchError):
        modelbench.spice_number("{ta}")


def test_deck_text_drops_cell_includes():
    text = modelbench.deck_text(modelbench.BENCHES / "isrc.sp", "h.sp", "n.sp",
                                overrides=".param code=3\n")
    assert ".include h.sp\n.include n.sp\n" in text
    assert "cells/isrc_control.spice" not in text
    assert "$ROOT" not in text
    assert text.index(".param code=3") > text.index(".param code=16")

    top = modelbench.deck_text(modelbench.trimbench.TOP_DECK, "h.sp", "n.sp")
    assert "cells/igualperiod.spice" in top
    assert "./sequencer.vvp" in top


# COMMANDS

@pytest.mark.parametrize("m_model, m_transistor", [(0.5510, 0.5503), (0.5503, 0.5510)])
def test_agreement(m_model, m_transistor):
    assert modelbench.agreement_ppm(m_model, m_transistor) == pytest.approx(700, rel=1e-6)


def fake_check(monkeypatch, tmp_path, transistor):
    for name, value in (("SIGNOFF_HEADER", "h.sp"), ("SIGNOFF_NETLIST", "n.sp"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(modelbench, "block_runs", lambda *args, **kwargs: {})
    monkeypatch.setattr(modelbench, "parameters", lambda runs, temp_c: BASE)
    monkeypatch.setattr(modelbench, "transistor_reading", transistor)


def test_check_prints_the_agreement(monkeypatch, tmp_path, capsys):
    expected = model.short_reading(BASE, modelbench.RTH_RATIO, modelbench.SHORT_PACKETS)
    transistor = dataclasses.replace(expected, m=expected.m - 300e-6)
    fake_check(monkeypatch, tmp_path, lambda *args: transistor)
    assert modelbench.main(["modelbench", "check"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["agree_ppm"]) == pytest.approx(300, rel=1e-4)
    assert model.read_parameters(tmp_path / "model_parameters.txt") == BASE


def test_check_fails_when_the_whole_circuit_fails(monkeypatch, tmp_path, capsys):
    def failed(*args):
        raise modelbench.BenchError("ngspice failed in whole, see run.log")

    fake_check(monkeypatch, tmp_path, failed)
    assert modelbench.main(["modelbench", "check"]) == 1
    assert capsys.readouterr().out == ""


def test_unknown_command():
    assert modelbench.main(["modelbench", "sweep"]) == 2


# SWEEPS

def test_linearity_states(monkeypatch):
    # A point past the limit below full scale and a reading that falls above it
    errors = {0.5: 1500.0, 2.0: -60000.0}
    monkeypatch.setattr(modelbench, "LINEARITY_M", np.array([0.0, 0.5, 1.0, 1.95, 2.0, 2.05]))
    monkeypatch.setattr(model, "ratio_error_ppm", lambda params, m: errors.get(m, 0.0))
    _, rows = modelbench.linearity(BASE)
    states = [row.split(None, 2)[2] for row in rows]
    assert states == ["ok", "over 1000 ppm", "ok", "ok", "not monotonic", "ok"]


def test_sweeps_without_parameter_file(tmp_path, capsys):
    assert modelbench.main(["modelbench", "sweeps", str(tmp_path / "absent.txt"),
                            str(tmp_path / "out")]) == 1
    assert "no parameter file" in capsys.readouterr().err
