import numpy as np
import pytest

from igualperiod import benchio, trimbench
from igualperiod.host import RecordError


# EDGE DUMPS

def write_dump(path, pairs):
    lines = []
    for time, level in pairs:
        lines.append(f"te = {time:.10e}")
        lines.append(f"lv = {level:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_edge_dump_reads_times_and_levels(tmp_path):
    dump = tmp_path / "out_edges.txt"
    write_dump(dump, [(1.25e-6, 1.2), (3.75e-6, 0.0), (6.5e-6, 1.2)])
    times, levels = benchio.read_edge_dump(dump)
    assert times == pytest.approx([1.25e-6, 3.75e-6, 6.5e-6], abs=1e-18)
    assert levels == pytest.approx([1.2, 0.0, 1.2])


def test_record_levels_follow_the_threshold(tmp_path):
    record = tmp_path / "record.txt"
    benchio.write_record(record, [1e-6, 2e-6], [1.19, 0.01], 0.6)
    assert record.read_text().split() == ["1.000000000000e-06", "1", "2.000000000000e-06", "0"]


def test_edges_before_the_reset_release_are_dropped():
    times, levels = benchio.after_reset([2.5e-6, 51e-6, 54e-6], [1.2, 0.0, 1.2])
    assert list(times) == [51e-6, 54e-6]
    assert list(levels) == [0.0, 1.2]
    with pytest.raises(RecordError, match="no edge after"):
        benchio.after_reset([2.5e-6, 10e-6], [1.2, 0.0])


@pytest.mark.parametrize("text, message", [
    ("te = 1e-6\n", "no level"),
    ("lv = 1.2\n", "without an edge time"),
    ("te = 1e-6\nte = 2e-6\n", "without its level"),
    ("te = abc\nlv = 1.2\n", "not a number"),
    ("edge 1e-6 1\n", "not a 'name = value' line"),
    ("te = 1e-6\nlv = nan\n", "not finite"),
    ("", "no edges"),
])
def test_garbled_dump_fails(tmp_path, text, message):
    dump = tmp_path / "out_edges.txt"
    dump.write_text(text)
    with pytest.raises(RecordError, match=message):
        benchio.read_edge_dump(dump)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(RecordError, match="no edge dump"):
        benchio.read_edge_dump(tmp_path / "absent.txt")


# SETTLING

def test_settle_time_is_the_edge_after_the_last_wide_half_period():
    halves = [5e-6, 4e-6, 3e-6] + [2e-6] * 20
    times = np.concatenate([[10e-6], 10e-6 + np.cumsum(halves)])
    assert benchio.settle_time(times) == pytest.approx(22e-6, abs=1e-15)


def test_settle_time_of_a_settled_record_is_its_first_edge():
    times = 5e-6 + 2e-6 * np.arange(30)
    assert benchio.settle_time(times) == pytest.approx(5e-6)


def test_settle_time_sees_a_late_disturbance_in_either_direction():
    for disturbed in (2.2e-6, 1.8e-6):
        halves = [2e-6] * 10 + [disturbed] + [2e-6] * 12
        times = np.concatenate([[0.0], np.cumsum(halves)])
        assert benchio.settle_time(times) == pytest.approx(times[11], abs=1e-15)


def test_up_down_asymmetry_is_not_unsettled():
    halves = [2.06e-6, 2.0e-6] * 15
    times = np.concatenate([[3e-6], 3e-6 + np.cumsum(halves)])
    assert benchio.settle_time(times) == pytest.approx(3e-6)


def test_copy_cell_pattern_is_not_unsettled():
    # Pairs of packets differ by 1.7 %, whole turns of four not at all.
    halves = [2.9e-6, 3.1e-6, 3.0e-6, 3.0e-6] * 8
    times = np.concatenate([[3e-6], 3e-6 + np.cumsum(halves)])
    assert benchio.settle_time(times) == pytest.approx(3e-6)


def test_a_turn_off_by_more_than_the_tolerance_is_unsettled():
    halves = [3.0e-6] * 30
    halves[12] = 3.2e-6
    times = np.concatenate([[0.0], np.cumsum(halves)])
    assert benchio.settle_time(times) == pytest.approx(times[13], abs=1e-15)


def test_unsettled_or_short_record_fails():
    with pytest.raises(RecordError, match="not settled"):
        benchio.settle_time(np.cumsum(np.linspace(1e-6, 3e-6, 30)))
    with pytest.raises(RecordError, match="too few"):
        benchio.settle_time(np.arange(5) * 1e-6)


# DECK PARAMETERS

def test_later_parameter_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param rth_ratio=0.55\n.param vdd=3.3\nR1 a b 1k\n.param rth_ratio=0.1 vlogic=1.08\n")
    params = benchio.deck_params(deck)
    assert params["rth_ratio"] == pytest.approx(0.1)
    assert params["vlogic"] == pytest.approx(1.08)
    assert params["vdd"] == pytest.approx(3.3)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RecordError, match="no run deck"):
        benchio.deck_params(tmp_path / "run.sp")


# TRIM PACKET TIMES

def reset_record(t_off, t_ref, n_packets=16, cmp_high=False, start=30e-6):
    """OUT from the reset as the sequencer makes it: one packet a half-period in the
    offset phase, the boundary, two packets a half-period in the reference phase,
    and the first half-periods of the thermistor phase at rth_ratio 0.1."""
    offset = n_packets - 2 if cmp_high else n_packets - 3
    t_x = t_off + 0.1 * (t_ref - t_off)
    halves = ([t_off] * offset + [2 * t_off + t_ref] + [2 * t_ref] * (n_packets // 2 - 1)
              + [t_ref + t_x] + [2 * t_x] * 3)
    return np.concatenate([[start], start + np.cumsum(halves)])


@pytest.mark.parametrize("cmp_high", [False, True])
def test_packet_times_from_reset(cmp_high):
    times = reset_record(2.6e-6, 6.6e-6, cmp_high=cmp_high)
    t_off, t_ref = trimbench.packet_times(times, 16, cmp_high=cmp_high)
    assert t_off == pytest.approx(2.6e-6, rel=1e-12)
    assert t_ref == pytest.approx(6.6e-6, rel=1e-12)


def test_packet_times_keep_their_order():
    short, long = trimbench.packet_times(reset_record(4.6e-6, 8.6e-6), 16)
    assert (short, long) == pytest.approx((4.6e-6, 8.6e-6), rel=1e-12)
    t_off, t_ref = trimbench.packet_times(reset_record(2.0e-6, 9.0e-6), 16)
    assert (t_off, t_ref) == pytest.approx((2.0e-6, 9.0e-6), rel=1e-12)


def test_disturbed_first_packets_are_skipped():
    times = reset_record(2.6e-6, 6.6e-6)
    halves = np.diff(times)
    halves[:8] *= 1.1
    times = np.concatenate([[times[0]], times[0] + np.cumsum(halves)])
    t_off, _ = trimbench.packet_times(times, 16)
    assert t_off == pytest.approx(2.6e-6, rel=1e-12)


def test_offset_only_record():
    # The offset-only decks can stop before the first reference edge.
    times = reset_record(4.6e-6, 8.6e-6)[:14]
    t_off, t_ref = trimbench.packet_times(times, 16, with_reference=False)
    assert t_off == pytest.approx(4.6e-6, rel=1e-12)
    assert t_ref is None


def test_short_offset_phase_fails():
    with pytest.raises(RecordError, match="offset phase holds 5 half-periods, 13 expected"):
        trimbench.packet_times(reset_record(2.6e-6, 6.6e-6, n_packets=8), 16)


@pytest.mark.parametrize("cmp_high, found, expected", [(True, 13, 14), (False, 14, 13)])
def test_wrong_start_level_fails(cmp_high, found, expected):
    times = reset_record(2.6e-6, 6.6e-6, cmp_high=not cmp_high)
    with pytest.raises(RecordError, match=f"{found} half-periods, {expected} expected"):
        trimbench.packet_times(times, 16, cmp_high=cmp_high)


@pytest.mark.parametrize("edge", [5, 12, 17, 19])
def test_missing_edge_fails(edge):
    # One edge removed inside the offset phase (5, 12) or the reference phase (17, 19).
    times = np.delete(reset_record(2.6e-6, 6.6e-6), edge)
    with pytest.raises(RecordError, match="missing or extra edge"):
        trimbench.packet_times(times, 16)


@pytest.mark.parametrize("edge", [10, 17])
def test_extra_edge_fails(edge):
    times = reset_record(2.6e-6, 6.6e-6)
    extra = 0.5 * (times[edge] + times[edge + 1])
    with pytest.raises(RecordError, match="missing or extra edge"):
        trimbench.packet_times(np.insert(times, edge + 1, extra), 16)


# EDGE LISTS

def test_edge_list_reads_its_own_name(tmp_path):
    path = tmp_path / "cmp_edges.txt"
    path.write_text("tc = 5.6e-05\ntc = 5.9e-05\n")
    assert benchio.read_times(path, "tc") == pytest.approx([5.6e-5, 5.9e-5], abs=1e-18)


@pytest.mark.parametrize("text, message", [
    ("ts = 5.6e-05\n", "not a 'tc = value' line"),
    ("tc = nan\n", "not finite"),
    ("tc = fast\n", "not a number"),
    ("", "no edges"),
])
def test_garbled_edge_list_fails(tmp_path, text, message):
    path = tmp_path / "cmp_edges.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        benchio.read_times(path, "tc")


def test_missing_edge_list_fails(tmp_path):
    with pytest.raises(RecordError, match="no edge list"):
        benchio.read_times(tmp_path / "cmp_edges.txt", "tc")
