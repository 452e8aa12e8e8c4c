import numpy as np
import pytest

from igualperiod import post
from igualperiod.host import RecordError

T_OFF = 2.5e-6
T_REF = 6.5e-6
RELEASE = 50e-6


# RUN FOLDER

def out_edges(t_x, n_packets=16, phases=4):
    """OUT of the sequencer from the release of RSTN: edge times and levels."""
    time = RELEASE + 1.3e-6
    toggle = 1
    out = None
    times, levels = [], []
    for phase in range(phases):
        for packet in range(n_packets):
            cmp = 1 - packet % 2
            toggle ^= cmp
            level = cmp if phase % 3 == 0 else toggle
            if level != out:
                times.append(time)
                levels.append(level)
                out = level
            time += (T_OFF, T_REF, t_x)[phase % 3]
    return times, levels


def write_folder(folder, rth_ratio, t_x, steps=None, accepted=None):
    folder.joinpath("run.sp").write_text(
        f"igualperiod top\n.param rth_ratio={rth_ratio}\n.param vlogic=1.2\n.end\n")
    times, levels = out_edges(t_x)
    lines = []
    for time, level in zip(times, levels):
        lines += [f"te = {time:.12e}", f"lv = {1.2 * level:.4e}"]
    folder.joinpath("out_edges.txt").write_text("\n".join(lines) + "\n")

    steps = np.arange(56e-6, 200e-6, 3e-6) if steps is None else steps
    accepted = steps - 4e-9 if accepted is None else accepted
    folder.joinpath("step_edges.txt").write_text("".join(f"ts = {t:.12e}\n" for t in steps))
    folder.joinpath("cmp_edges.txt").write_text("".join(f"tc = {t:.12e}\n" for t in accepted))
    raw = np.sort(np.concatenate([accepted, accepted[::2] + 20e-9]))
    folder.joinpath("raw_edges.txt").write_text("".join(f"tr = {t:.12e}\n" for t in raw))
    return folder


# RATIO ERROR

@pytest.mark.parametrize("m", [0.5545, 0.5455])
def test_ratio_error_in_percent_of_full_scale(tmp_path, m):
    t_x = T_OFF + m * (T_REF - T_OFF)
    figures = post.top(write_folder(tmp_path, 0.55, t_x))
    assert figures["m"] == pytest.approx(m, abs=1e-9)
    assert figures["ratio_error_fs_pct"] == pytest.approx(0.45, abs=1e-6)
    assert figures["t_off_us"] == pytest.approx(2.5, abs=1e-9)
    assert figures["t_ref_us"] == pytest.approx(6.5, abs=1e-9)


def test_exact_ratio_reads_zero(tmp_path):
    t_x = T_OFF + 0.1 * (T_REF - T_OFF)
    figures = post.top(write_folder(tmp_path, 0.1, t_x))
    assert figures["ratio_error_fs_pct"] == pytest.approx(0.0, abs=1e-7)


# EDGES PER STEP

def test_one_edge_before_each_step():
    steps = np.arange(1.0, 6.0) * 1e-6
    assert post.worst_edges_per_step(steps - 5e-9, steps) == 1


@pytest.mark.parametrize("edges, worst", [
    ([0.9, 1.9, 2.5, 2.9, 3.9, 4.9], 2),       # a double edge in one step
    ([0.9, 1.9, 3.9, 4.9], 0),                 # a missed edge
])
def test_worst_step_is_reported(edges, worst):
    steps = np.arange(1.0, 6.0) * 1e-6
    assert post.worst_edges_per_step(np.array(edges) * 1e-6, steps) == worst


@pytest.mark.parametrize("edges", [
    [0.9, 1.5, 1.9, 3.9, 4.9],                 # double, then missed
    [0.9, 1.9, 3.9, 4.5, 4.9],                 # missed, then double
])
def test_double_and_missed_edge_do_not_cancel(edges):
    steps = np.arange(1.0, 6.0) * 1e-6
    assert post.worst_edges_per_step(np.array(edges) * 1e-6, steps) != 1


def test_too_few_steps_fail():
    with pytest.raises(RecordError, match="too few"):
        post.worst_edges_per_step([0.9e-6], [1e-6])


def test_top_figures_from_a_folder(tmp_path):
    figures = post.top(write_folder(tmp_path, 0.55, T_OFF + 0.55 * (T_REF - T_OFF)))
    assert figures["cmp_edges_per_step"] == 1
    assert figures["raw_edges_per_step"] == pytest.approx(1.5, abs=0.05)


# MISSING OR GARBLED FILES

@pytest.mark.parametrize("name", ["out_edges.txt", "step_edges.txt", "cmp_edges.txt", "run.sp"])
def test_missing_file_fails(tmp_path, name, monkeypatch, capsys):
    write_folder(tmp_path, 0.55, T_OFF + 0.55 * (T_REF - T_OFF))
    tmp_path.joinpath(name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "top"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_step_list_fails(tmp_path, monkeypatch):
    write_folder(tmp_path, 0.55, T_OFF + 0.55 * (T_REF - T_OFF))
    tmp_path.joinpath("step_edges.txt").write_text("ts = 5.6e-05\nts = soon\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "top"]) == 1


def test_unknown_bench_is_refused():
    assert post.main(["post", "flow"]) == 2


# START-UP

def write_startup(folder, halves, variant=0):
    folder.joinpath("run.sp").write_text(f"igualperiod startup\n.param variant={variant}\n.end\n")
    times = RELEASE + 1e-6 + np.concatenate([[0.0], np.cumsum(halves)])
    lines = []
    for number, time in enumerate(times):
        lines += [f"te = {time:.12e}", f"lv = {1.2 * (number % 2 == 0):.4e}"]
    folder.joinpath("out_edges.txt").write_text("\n".join(lines) + "\n")
    return times


def test_startup_counts_the_packets_before_settling(tmp_path):
    halves = [4.0e-6, 3.6e-6, 3.3e-6] + [3.0e-6] * 30
    times = write_startup(tmp_path, halves)
    figures = post.startup(tmp_path)
    assert figures["settle_packets"] == 4
    assert figures["settle_us"] == pytest.approx(times[3] * 1e6, abs=1e-6)


def test_settled_record_needs_no_packet(tmp_path):
    write_startup(tmp_path, [3.0e-6] * 30)
    assert post.startup(tmp_path)["settle_packets"] == 1


@pytest.mark.parametrize("late, packets", [(5, 7), (10, 12)])
def test_late_disturbance_moves_the_count(tmp_path, late, packets):
    halves = [3.0e-6] * 30
    halves[late] = 3.3e-6
    write_startup(tmp_path, halves)
    assert post.startup(tmp_path)["settle_packets"] == packets


def test_startup_without_edges_fails(tmp_path, monkeypatch):
    tmp_path.joinpath("run.sp").write_text("igualperiod startup\n.param variant=0\n.end\n")
    tmp_path.joinpath("out_edges.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1
