from pathlib import Path

import numpy as np
import pytest

from igualperiod import pattern
from igualperiod.host import RecordError, classify, decode, main, read_record

CASES = Path(__file__).parent / "cases"

N_BENCH = 32
T_OFF = 2.5e-6
T_REF = 6.5e-6
T_X = 4.1e-6
M = (T_X - T_OFF) / (T_REF - T_OFF)      # 0.4
DELTA_TRIMMED = 4.0e-6


# SEQUENCER MODEL

def out_record(periods, n_packets=N_BENCH, phases=7, first_phase=0, toggle=1):
    """OUT edges of the sequencer and the start time of every phase.

    periods(phase, packet) gives the packet time. The default toggle state matches
    the RTL after reset, where OUT has no edge at either offset boundary.
    """
    time = 0.0
    out = None
    times, levels, starts = [], [], []
    for count in range(phases):
        phase = (first_phase + count) % 3
        starts.append(time)
        for packet in range(n_packets):
            cmp = 1 - packet % 2
            toggle ^= cmp
            level = cmp if phase == 0 else toggle
            if level != out:
                times.append(time)
                levels.append(level)
                out = level
            time += periods(phase, packet)
    return np.array(times), np.array(levels), starts


def steady(t_off=T_OFF, t_ref=T_REF, t_x=T_X):
    return lambda phase, packet: (t_off, t_ref, t_x)[phase]


def first_edge_after(times, start):
    return int(np.searchsorted(times, start - 1e-15))


def write_record(path, times, levels):
    lines = [f"{float(time)!r} {level}" for time, level in zip(times, levels)]
    path.write_text("# OUT edges\n" + "\n".join(lines) + "\n")
    return path


def check_reading(reading, t_off=T_OFF, t_ref=T_REF, t_x=T_X):
    assert reading.t_off == pytest.approx(t_off, abs=1e-12)
    assert reading.t_ref == pytest.approx(t_ref, abs=1e-12)
    assert reading.t_x == pytest.approx(t_x, abs=1e-12)
    assert reading.m == pytest.approx((t_x - t_off) / (t_ref - t_off), rel=1e-9, abs=1e-9)


# KNOWN ANSWERS

def test_steady_record():
    times, _, starts = out_record(steady())
    reading = decode(times, N_BENCH)
    check_reading(reading)
    assert reading.m == pytest.approx(0.4, abs=1e-9)
    assert reading.status == "ok"

    # The first whole offset phase is the second one, at phase index 3.
    assert reading.offset_edge == first_edge_after(times, starts[3])
    assert reading.reference_edge == first_edge_after(times, starts[4])
    assert reading.thermistor_edge == first_edge_after(times, starts[5])


@pytest.mark.parametrize("first_phase, offset_index", [(1, 2), (2, 1)])
def test_rotated_phase_order(first_phase, offset_index):
    times, _, starts = out_record(steady(), first_phase=first_phase)
    reading = decode(times, N_BENCH)
    check_reading(reading)
    assert reading.offset_edge == first_edge_after(times, starts[offset_index])


@pytest.mark.parametrize("n_packets, toggle", [(32, 1), (32, 0), (30, 1), (30, 0), (16, 1), (16, 0)])
def test_boundaries_with_and_without_edges(n_packets, toggle):
    # An odd count of cycles a phase moves the odd half-period from one offset
    # boundary to the other, from cycle to cycle.
    times, _, starts = out_record(steady(), n_packets=n_packets, phases=10, toggle=toggle)
    for first in (0, 3):
        reading = decode(times[first_edge_after(times, starts[first] + 1e-9):], n_packets)
        check_reading(reading)

    reading = decode(times, n_packets)
    assert reading.offset_edge == first_edge_after(times, starts[3])
    assert reading.reference_edge == first_edge_after(times, starts[4])
    assert reading.thermistor_edge == first_edge_after(times, starts[5])


@pytest.mark.parametrize("n_packets, toggle", [(32, 1), (32, 0), (30, 1), (30, 0), (16, 1), (16, 0)])
def test_disturbed_packets_are_skipped(n_packets, toggle):
    def periods(phase, packet):
        scale = 1.2 if packet < 8 else 1.0
        return scale * (T_OFF, T_REF, T_X)[phase]

    times, _, _ = out_record(periods, n_packets=n_packets, phases=10, toggle=toggle)
    check_reading(decode(times, n_packets, skip=8))
    assert abs(decode(times, n_packets, skip=6).m - M) > 1e-3


def test_window():
    # Packets past the window are changed, so a reading that uses them is wrong.
    last = {0: 8 + 12, 1: 8 + 4, 2: 8 + 6}

    def periods(phase, packet):
        scale = 1.1 if packet >= last[phase] else 1.0
        return scale * (T_OFF, T_REF, T_X)[phase]

    times, _, _ = out_record(periods)
    check_reading(decode(times, N_BENCH, window_s=31e-6))
    assert abs(decode(times, N_BENCH).t_off - T_OFF) > 1e-9


def test_window_longer_than_phase():
    times, _, _ = out_record(steady())
    with pytest.raises(RecordError, match="window"):
        decode(times, N_BENCH, window_s=1e-3)


def test_product_phase_length():
    times, _, _ = out_record(steady(), n_packets=65536, phases=5, first_phase=2)
    check_reading(decode(times, 65536, window_s=100e-3))


# RECORD FILES

def test_record_file_and_swapped_polarity(tmp_path):
    times, levels, _ = out_record(steady())
    for name, written in (("out.txt", levels), ("inverted.txt", 1 - levels)):
        record = read_record(write_record(tmp_path / name, times, written))
        assert record.start_level == 1 - written[0]
        assert np.array_equal(record.times, times)
        check_reading(decode(record.times, N_BENCH))


def test_repeated_level(tmp_path):
    times, levels, _ = out_record(steady())
    levels[5] = levels[4]
    with pytest.raises(RecordError, match=r":7: level \d repeats"):
        read_record(write_record(tmp_path / "out.txt", times, levels))


def test_time_going_back(tmp_path):
    times, levels, _ = out_record(steady())
    times[5] = times[4]
    with pytest.raises(RecordError, match=":7: time .* does not follow"):
        read_record(write_record(tmp_path / "out.txt", times, levels))


def test_garbled_record():
    with pytest.raises(RecordError, match=r"garbled_record.txt:4: time 'five' is not a number"):
        read_record(CASES / "garbled_record.txt")


def test_missing_record(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        read_record(tmp_path / "absent.txt")


def test_empty_record(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# no edges\n\n")
    with pytest.raises(RecordError, match="no edges"):
        read_record(path)


# MISSING AND EXTRA EDGES

def phase_middle(times, starts, phase_index):
    middle = 0.5 * (starts[phase_index] + starts[phase_index + 1])
    return first_edge_after(times, middle)


@pytest.mark.parametrize("phase_index", [3, 4, 5])
def test_missing_edge(phase_index):
    times, _, starts = out_record(steady())
    index = phase_middle(times, starts, phase_index)
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(np.delete(times, index), N_BENCH)


@pytest.mark.parametrize("phase_index", [3, 4, 5])
def test_extra_edge(phase_index):
    times, _, starts = out_record(steady())
    index = phase_middle(times, starts, phase_index)
    extra = 0.5 * (times[index] + times[index + 1])
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(np.insert(times, index + 1, extra), N_BENCH)


def test_missing_edge_in_skipped_packets():
    times, _, starts = out_record(steady())
    index = first_edge_after(times, starts[4]) + 1
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(np.delete(times, index), N_BENCH)


def test_too_short():
    times, _, starts = out_record(steady())
    with pytest.raises(RecordError, match="too short"):
        decode(times[times < starts[5] + 5e-6], N_BENCH)


def test_no_offset_phase():
    with pytest.raises(RecordError, match="too short"):
        decode(np.arange(200) * 5e-6, N_BENCH)


# FAULTS

@pytest.mark.parametrize("t_ref, t_x, status", [
    (T_REF, T_X, "ok"),
    (T_OFF + 0.1e-6, 80e-6, "open_thermistor"),
    (60e-6, T_OFF, "open_reference"),
    (T_REF, T_OFF + 0.01 * DELTA_TRIMMED, "short_thermistor"),
    (T_OFF + 0.1e-6, T_X, "invalid_reference"),
])
def test_fault_records(t_ref, t_x, status):
    times, _, _ = out_record(steady(t_ref=t_ref, t_x=t_x))
    reading = decode(times, N_BENCH, delta_trimmed=DELTA_TRIMMED)
    check_reading(reading, t_ref=t_ref, t_x=t_x)
    assert reading.status == status


@pytest.mark.parametrize("share, x_span, status", [
    (0.79, 1.0, "invalid_reference"),
    (0.81, 1.0, "ok"),
    (1.24, 1.0, "ok"),
    (1.26, 1.0, "open_reference"),
    (0.79, 3.9, "invalid_reference"),
    (0.79, 4.1, "open_thermistor"),
    (1.0, 4.1, "ok"),
    (1.26, 4.1, "open_reference"),
    (1.0, 0.021, "ok"),
    (1.0, 0.019, "short_thermistor"),
])
def test_fault_thresholds(share, x_span, status):
    t_ref = T_OFF + share * DELTA_TRIMMED
    t_x = T_OFF + x_span * DELTA_TRIMMED
    m = (t_x - T_OFF) / (t_ref - T_OFF)
    assert classify(T_OFF, t_ref, t_x, m, DELTA_TRIMMED) == status


def test_equal_reference_and_offset_without_trimmed_value():
    assert classify(T_OFF, T_OFF, T_X, float("nan"), None) == "invalid_reference"


def test_no_skip():
    times, _, _ = out_record(steady())
    check_reading(decode(times, N_BENCH, skip=0))


def test_no_validity_test_without_trimmed_value():
    times, _, _ = out_record(steady(t_ref=60e-6, t_x=T_X))
    assert decode(times, N_BENCH).status == "ok"


# RECORDS FROM RESET

def reset_record(periods=steady()):
    """Three phases from RSTN, with a slow first crossing and no edge at the end."""
    times, _, starts = out_record(periods, phases=4)
    times = times[1:][times[1:] < starts[3]]
    return np.concatenate(([times[0] - 20e-6], times)), starts


def test_record_from_reset():
    times, starts = reset_record()
    reading = decode(times, N_BENCH, from_reset=True)
    check_reading(reading)
    assert reading.reference_edge == first_edge_after(times, starts[1])
    assert reading.thermistor_edge == first_edge_after(times, starts[2])


def test_start_up_packets_are_skipped():
    def periods(phase, packet):
        scale = 1.3 if phase == 0 and packet < 8 else 1.0
        return scale * (T_OFF, T_REF, T_X)[phase]

    times, _ = reset_record(periods)
    check_reading(decode(times, N_BENCH, from_reset=True))
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(times, N_BENCH)


def test_record_from_reset_with_missing_edge():
    times, starts = reset_record()
    index = first_edge_after(times, 0.5 * (starts[2] + starts[3]))
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(np.delete(times, index), N_BENCH, from_reset=True)


def test_large_first_thermistor_packet_is_tolerated():
    # The first thermistor packet steps the plate from REFP to NTCN, so it carries the
    # reference and the thermistor voltage together; the host skips it.
    def periods(phase, packet):
        if phase == 2 and packet == 0:
            return T_OFF + (T_REF - T_OFF) + (T_X - T_OFF)
        return (T_OFF, T_REF, T_X)[phase]

    times, _, _ = out_record(periods)
    check_reading(decode(times, N_BENCH))


def test_wide_thermistor_half_period_inside_the_phase_still_fails():
    def periods(phase, packet):
        if phase == 2 and packet == 12:
            return 3 * T_X
        return (T_OFF, T_REF, T_X)[phase]

    times, _, _ = out_record(periods)
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(times, N_BENCH)


# WATCHDOG RESTARTS

WATCHDOG_S = 185e-6
PRESET_S = 7e-6
FIRST_CROSSING_S = 1.5e-6
DISTURBED = 1.3


def sequencer_record(total_packets, stalls=(), periods=steady()):
    """OUT edges of the sequencer in MODE 01 from RSTN, with watchdog restarts.

    Each packet numbered in stalls never ends. After WATCHDOG_S the restart clears the
    sequencer and OUT goes low, and CMP next changes PRESET_S + FIRST_CROSSING_S
    later. Every packet of the cycle in which the stall falls is DISTURBED times
    longer, so a reading that used one of them is wrong. Returns the edge times and
    levels, and the time at which each offset phase starts.
    """
    def run(disturbed):
        sequencer = pattern.Sequencer(mode=1)
        cmp = out = 0
        time = 0.0
        times, levels, offset_starts = [], [], [0.0]
        cycle_start = 0
        stalled_cycles = []
        packet = 0

        def emit(level):
            nonlocal out
            if level != out:
                times.append(time)
                levels.append(level)
                out = level

        for count in range(total_packets):
            cmp ^= 1
            if cmp:
                edge, boundary = sequencer.rising()
                if boundary:
                    packet = 0
                    if sequencer.phase == pattern.OFFSET:
                        offset_starts.append(time)
                        cycle_start = count
            else:
                edge = sequencer.falling()
            emit(out ^ edge)

            if count in stalls:
                time += WATCHDOG_S
                sequencer.reset()
                packet = 0
                emit(0)
                time += PRESET_S + FIRST_CROSSING_S
                offset_starts.append(time)
                stalled_cycles.append(range(cycle_start, count))
                cycle_start = count + 1
                continue

            scale = DISTURBED if any(count in cycle for cycle in disturbed) else 1.0
            time += scale * periods(sequencer.phase, packet)
            packet += 1
        return np.array(times), np.array(levels), offset_starts, stalled_cycles

    return run(run(())[3])[:3]


# Packets counted from RSTN in 16-packet phases: the first offset phase ends after
# 14, since the first rising edge already counts a cycle, and every later phase holds 16.
N_SHORT = 16
CYCLE = 3 * N_SHORT


def packet_at(cycle, phase, packet):
    start = 0 if (cycle, phase) == (0, 0) else CYCLE * cycle + N_SHORT * phase - 2
    return start + packet


def test_sequencer_model_without_restart():
    times, _, offset_starts = sequencer_record(CYCLE * 3)
    reading = decode(times, N_SHORT, from_reset=True)
    check_reading(reading)
    assert reading.restarts == 0
    assert times[reading.offset_edge] == pytest.approx(offset_starts[0], abs=1e-12)


@pytest.mark.parametrize("phase, packet", [(1, 5), (1, 6), (2, 3), (2, 10), (2, 15)])
def test_restart_in_the_middle(phase, packet):
    without, _, _ = sequencer_record(CYCLE * 4)
    times, _, offset_starts = sequencer_record(CYCLE * 4, stalls=[packet_at(1, phase, packet)])

    # The first cycle is whole and comes before the restart.
    reading = decode(times, N_SHORT, from_reset=True)
    check_reading(reading)
    assert reading.m == pytest.approx(decode(without, N_SHORT, from_reset=True).m, abs=1e-12)
    assert reading.restarts == 0

    # From the second offset phase on, the stalled cycle is the first one.
    second = first_edge_after(times, offset_starts[1])
    reading = decode(times[second:], N_SHORT)
    check_reading(reading)
    assert reading.restarts == 1
    assert times[second + reading.offset_edge] >= offset_starts[2]


@pytest.mark.parametrize("phase, packet", [(0, 2), (0, 9), (1, 0), (1, 7), (2, 4), (2, 11)])
def test_restart_in_the_first_cycle(phase, packet):
    times, _, offset_starts = sequencer_record(CYCLE * 2, stalls=[packet_at(0, phase, packet)])
    reading = decode(times, N_SHORT, from_reset=True)
    check_reading(reading)
    assert reading.restarts == 1
    restart = offset_starts[1]
    assert restart <= times[reading.offset_edge] < restart + 2 * T_OFF


def test_restart_in_the_last_cycle():
    times, _, offset_starts = sequencer_record(2 * CYCLE + 20, stalls=[packet_at(1, 1, 3)])
    reading = decode(times, N_SHORT, from_reset=True)
    check_reading(reading)
    assert reading.restarts == 0
    assert times[reading.offset_edge] == pytest.approx(offset_starts[0], abs=1e-12)


def test_two_restarts():
    # The second stall falls in the offset phase that the first restart started.
    first = packet_at(0, 1, 4)
    times, _, offset_starts = sequencer_record(first + 10 + 3 * CYCLE, stalls=[first, first + 10])
    reading = decode(times, N_SHORT, from_reset=True)
    check_reading(reading)
    assert reading.restarts == 2
    assert times[reading.offset_edge] >= offset_starts[2]


def test_restart_without_a_whole_cycle_after_it():
    times, _, _ = sequencer_record(14 + 30, stalls=[packet_at(0, 1, 6)])
    with pytest.raises(RecordError, match="too short .* watchdog restart"):
        decode(times, N_SHORT, from_reset=True)


def test_missing_edge_after_restart():
    times, _, offset_starts = sequencer_record(CYCLE * 2, stalls=[packet_at(0, 1, 6)])
    index = first_edge_after(times, offset_starts[1] + 20e-6 + 5 * T_OFF)
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(np.delete(times, index), N_SHORT, from_reset=True)


def test_short_gap_is_not_a_restart():
    # A gap under the watchdog time followed by an offset run is a broken record.
    times, _, offset_starts = sequencer_record(CYCLE * 2, stalls=[packet_at(0, 1, 6)])
    gap = int(np.argmax(np.diff(times)))
    shortened = np.concatenate((times[:gap + 1], times[gap + 1:] - 100e-6))
    with pytest.raises(RecordError, match="missing or extra edge"):
        decode(shortened, N_SHORT, from_reset=True)


def test_open_thermistor_is_not_a_restart():
    # Two 90 us packets make each thermistor half-period longer than a watchdog gap.
    times, _, _ = out_record(steady(t_ref=T_OFF + 0.1e-6, t_x=90e-6))
    reading = decode(times, N_BENCH, delta_trimmed=DELTA_TRIMMED)
    check_reading(reading, t_ref=T_OFF + 0.1e-6, t_x=90e-6)
    assert reading.status == "open_thermistor"
    assert reading.restarts == 0


@pytest.mark.parametrize("name, restarts", [
    ("host_restart_middle.txt", 0),
    ("host_restart_first.txt", 1),
    ("host_restart_last.txt", 0),
])
def test_restart_record_files(name, restarts):
    record = read_record(CASES / name)
    reading = decode(record.times, N_SHORT, from_reset=True)
    check_reading(reading)
    assert reading.m == pytest.approx(0.4, abs=1e-9)
    assert reading.restarts == restarts


def test_restart_record_file_too_short():
    record = read_record(CASES / "host_restart_short.txt")
    with pytest.raises(RecordError, match="too short .* 1 watchdog restart"):
        decode(record.times, N_SHORT, from_reset=True)


def test_restart_record_file_garbled():
    with pytest.raises(RecordError, match=r"host_restart_garbled.txt:44: expected 'time level'"):
        read_record(CASES / "host_restart_garbled.txt")


# SHORTED REFERENCE

@pytest.mark.parametrize("share, x_span, status", [
    (0.01, 1.0, "short_reference"),
    (-0.01, 1.0, "short_reference"),
    (0.03, 1.0, "invalid_reference"),
    (0.01, 0.01, "invalid_reference"),
    (0.01, 3.9, "short_reference"),
    (0.01, 4.1, "open_thermistor"),
    (1.0, 0.01, "short_thermistor"),
])
def test_short_reference_thresholds(share, x_span, status):
    t_ref = T_OFF + share * DELTA_TRIMMED
    t_x = T_OFF + x_span * DELTA_TRIMMED
    m = (t_x - T_OFF) / (t_ref - T_OFF)
    assert classify(T_OFF, t_ref, t_x, m, DELTA_TRIMMED) == status


def test_short_reference_record():
    t_ref = T_OFF + 0.005 * DELTA_TRIMMED
    times, _, _ = out_record(steady(t_ref=t_ref))
    reading = decode(times, N_BENCH, delta_trimmed=DELTA_TRIMMED)
    check_reading(reading, t_ref=t_ref)
    assert reading.status == "short_reference"


# COMMAND LINE

def test_command_line_record(capsys):
    assert main([str(CASES / "host_restart_first.txt"), "--packets", "16", "--from-reset",
                 "--trimmed-span-us", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["m"]) == pytest.approx(0.4, abs=1e-6)
    assert float(printed["t_off_us"]) == pytest.approx(2.5, abs=1e-5)
    assert printed["status"] == "ok"
    assert printed["restarts_discarded"] == "1"


def test_command_line_garbled_record(capsys):
    assert main([str(CASES / "host_restart_garbled.txt"), "--packets", "16"]) == 1
    assert "host_restart_garbled.txt:44" in capsys.readouterr().err


def test_command_line_run_folder_without_dumps(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("title\n.param vlogic=1.2 rth_ratio=0.55\n.end\n")
    assert main([str(tmp_path), "--run"]) == 1
    error = capsys.readouterr().err
    assert "out_edges.txt" in error and "step_edges.txt" in error


def test_command_line_run_folder(tmp_path, capsys):
    # Edge dumps as the cases deck writes them, from the known record with a restart.
    record = read_record(CASES / "host_restart_first.txt")
    release = 50e-6
    times = record.times + release + 1e-6
    levels = (np.arange(times.size) + 1 - record.start_level) % 2
    dump = "".join(f"te = {float(t)!r}\nlv = {1.2 * int(level)}\n" for t, level in zip(times, levels))
    (tmp_path / "out_edges.txt").write_text("te = 1e-05\nlv = 1.2\n" + dump)
    (tmp_path / "run.sp").write_text("title\n.param vlogic=1.2 rth_ratio=0.4\n.end\n")
    steps = np.arange(1, 41) * 5e-6 + release
    (tmp_path / "step_edges.txt").write_text("".join(f"ts = {float(t)!r}\n" for t in steps))
    (tmp_path / "cmp_edges.txt").write_text("".join(f"tc = {float(t) - 2e-9!r}\n" for t in steps[1:]))
    (tmp_path / "raw_edges.txt").write_text("".join(f"tr = {float(t) - 3e-9!r}\n" for t in steps[1:]))
    assert main([str(tmp_path), "--run", "--packets", "16"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["m"]) == pytest.approx(0.4, abs=1e-6)
    assert float(printed["ratio_error_fs_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert printed["restarts_discarded"] == "1"
    assert printed["cmp_edges_per_step"] == "1"
    assert float(printed["raw_edges_per_step"]) == pytest.approx(1.0, abs=1e-9)


# WHOLE TURNS AND THE LATE OFFSET PHASE

PATTERN = np.array([3.245e-6, 3.305e-6, 3.275e-6, 3.275e-6])   # one turn of the copy cells
T_REF_PAIR = 14.573e-6
T_X_PAIR = 7.353e-6


def record_from_reset(first_offset):
    """Half-periods of a 16-packet record from RSTN: the start-up offset phase, the
    reference and thermistor phases, and the offset phase after them."""
    offset = np.resize(PATTERN, 16)
    reference, thermistor = T_REF_PAIR / 2, T_X_PAIR / 2
    halves = list(first_offset)
    halves += [2 * PATTERN[0] + reference] + [T_REF_PAIR] * 7
    halves += [reference + thermistor] + [T_X_PAIR] * 6 + [T_X_PAIR + offset[0]]
    halves += list(offset[1:])
    return np.concatenate([[50e-6], 50e-6 + np.cumsum(halves)])


def test_offset_mean_takes_whole_turns_of_the_pattern():
    times = record_from_reset(np.resize(PATTERN, 13))
    reading = decode(times, N_SHORT, from_reset=True)
    assert reading.t_off == pytest.approx(PATTERN.mean(), rel=1e-9)


def test_late_offset_phase_gives_the_exact_ratio():
    t_off = PATTERN.mean()
    expected = (T_X_PAIR / 2 - t_off) / (T_REF_PAIR / 2 - t_off)
    for drift in (0.95, 1.05):
        unsettled = np.resize(PATTERN, 13) * np.linspace(drift, 1, 13)
        times = record_from_reset(unsettled)
        late = decode(times, N_SHORT, from_reset=True, late_offset=True)
        assert late.t_off == pytest.approx(t_off, rel=1e-9)
        assert late.m == pytest.approx(expected, abs=1e-9)
        early = decode(times, N_SHORT, from_reset=True)
        assert abs(early.m - expected) > 1e-4


def test_late_offset_phase_missing_or_cut_fails():
    times = record_from_reset(np.resize(PATTERN, 13))
    with pytest.raises(RecordError, match="offset"):
        decode(times[:-12], N_SHORT, from_reset=True, late_offset=True)
