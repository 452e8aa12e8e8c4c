import numpy as np
import pytest

from igualperiod import pattern, post
from igualperiod.host import RecordError

RELEASE = 150e-9
FIRST_RISE = 300e-9
HALF = 200e-9
RESTART = FIRST_RISE + 2 * HALF - 5e-9
RESTART_LENGTH = 33e-9
DELAY = 1.5e-9              # CMP edge to OUT crossing


# PATTERN

def test_short_mode_edges_from_reset():
    sequencer = pattern.Sequencer(mode=1)
    rising, falling, boundaries = [], [], []
    for count in range(1, 34):
        edge, boundary = sequencer.rising()
        rising.append(edge)
        if boundary:
            boundaries.append(count)
        falling.append(sequencer.falling())

    # The first offset phase holds seven cycles after the release, every later one eight.
    assert boundaries == [8, 16, 24, 32]
    assert [count for count, edge in enumerate(rising, start=1) if not edge] == [8, 24, 32]
    assert [count for count, edge in enumerate(falling, start=1) if edge] == [
        *range(1, 8), *range(24, 32)]


def test_product_mode_boundary():
    sequencer = pattern.Sequencer(mode=3)
    edges = [sequencer.rising() for _ in range(32768)]
    assert all(edge and not boundary for edge, boundary in edges[:-1])
    assert edges[-1] == (False, True)
    assert sequencer.phase == pattern.REFERENCE


def test_reset_starts_an_offset_phase():
    sequencer = pattern.Sequencer(mode=2)
    for _ in range(10):
        sequencer.rising()
    assert sequencer.phase == pattern.REFERENCE
    assert not sequencer.falling()
    sequencer.reset()
    assert sequencer.phase == pattern.OFFSET
    assert sequencer.falling()


def test_unknown_mode():
    with pytest.raises(ValueError, match="MODE 4"):
        pattern.Sequencer(mode=4)


# RECORDS
# The RTL's registers, written out here on their own: OUT is the XOR of one
# register toggled at rising edges and one toggled at falling edges.

def control_record(last_rise=34):
    cmp = []
    for count in range(last_rise):
        rise = FIRST_RISE + 2 * count * HALF
        cmp += [(rise, True), (rise + HALF, False)]
    rstn = [(RELEASE, True)]
    restart = [(RESTART, True), (RESTART + RESTART_LENGTH, False)]
    return cmp, rstn, restart


def rtl_crossings(cmp, rstn, restart, last_cycle=7):
    changes = sorted([(t, "cmp", up) for t, up in cmp] + [(t, "rstn", up) for t, up in rstn]
                     + [(t, "restart", up) for t, up in restart])
    level = {"rstn": False, "restart": False}
    phase = cycles = out_rise = out_fall = out = 0
    crossings = []
    for time, name, up in changes:
        if name != "cmp":
            level[name] = up
        running = level["rstn"] and not level["restart"]
        if not running:
            phase = cycles = out_rise = out_fall = 0
        elif name == "cmp" and up:
            at_last = cycles == last_cycle
            if not (at_last and phase in (0, 2)):
                out_rise ^= 1
            cycles, phase = (0, (phase + 1) % 3) if at_last else (cycles + 1, phase)
        elif name == "cmp":
            if phase == 0:
                out_fall ^= 1
        if out_rise ^ out_fall != out:
            out ^= 1
            crossings.append(time + DELAY)
    return np.array(crossings)


def events(cmp, rstn, restart):
    split = [(np.array([t for t, _ in edges]), np.array([up for _, up in edges]))
             for edges in (cmp, rstn, restart)]
    return post.control_events(*split)


def boundary_rises(cmp, count):
    """Times of the rising edges that end a phase, from the release on."""
    rises = [t for t, up in cmp if up]
    return [rises[index] for index in (1 + 8 * k for k in range(1, count + 1))]


def test_clean_record():
    record = control_record()
    judged = post.judge_out(events(*record), rtl_crossings(*record), mode=1)
    assert judged == {"errors": 0, "boundary_errors": 0, "boundaries": [2, 1, 1]}


def test_pulse_at_each_boundary():
    record = control_record()
    crossings = list(rtl_crossings(*record))
    for rise in boundary_rises(record[0], 4):
        crossings += [rise + 0.24e-9, rise + 0.51e-9]
    judged = post.judge_out(events(*record), np.sort(crossings), mode=1)
    assert judged["errors"] == 8
    assert judged["boundary_errors"] == 8


def test_missing_edge():
    record = control_record()
    crossings = np.delete(rtl_crossings(*record), 10)
    judged = post.judge_out(events(*record), crossings, mode=1)
    assert judged["errors"] == 1
    assert judged["boundary_errors"] == 0


def test_edge_on_the_wrong_direction():
    # An edge of the reference phase moved from its rising CMP edge to the falling one.
    record = control_record()
    crossings = rtl_crossings(*record)
    rise = [t for t, up in record[0] if up][14]
    index = int(np.argmin(np.abs(crossings - rise - DELAY)))
    crossings[index] += HALF
    judged = post.judge_out(events(*record), crossings, mode=1)
    assert judged["errors"] == 2


def test_restart_may_move_out_once():
    record = control_record()
    crossings = rtl_crossings(*record)

    # OUT following the forced CMP edge during the restart, as a mux of CMP would.
    one = np.sort(np.append(crossings, RESTART + 5e-9 + DELAY))
    assert post.judge_out(events(*record), one, mode=1)["errors"] == 0

    pulse = np.sort(np.append(crossings, [RESTART + 1e-9, RESTART + 6e-9]))
    assert post.judge_out(events(*record), pulse, mode=1)["errors"] == 1


def test_product_mode_has_no_boundary_here():
    cmp, rstn, restart = control_record()
    crossings = rtl_crossings(cmp, rstn, restart, last_cycle=32767)
    judged = post.judge_out(events(cmp, rstn, restart), crossings, mode=0)
    assert judged == {"errors": 0, "boundary_errors": 0, "boundaries": [0, 0, 0]}

    # The short mode's pattern is not the product's.
    assert post.judge_out(events(cmp, rstn, restart), crossings, mode=1)["errors"] > 0


def test_never_released():
    cmp, _, restart = control_record()
    with pytest.raises(RecordError, match="never released"):
        post.judge_out(events(cmp, [], restart), np.array([1e-6]), mode=1)


# RUN FOLDER

def write_dump(path, edges, vlogic=1.2):
    lines = []
    for time, up in edges:
        lines += [f"te = {time:.12e}", f"lv = {vlogic * up:.4e}"]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, record=None, light=None, heavy=None):
    record = control_record() if record is None else record
    folder.joinpath("run.sp").write_text(
        "igualperiod gates\n.param mode1=0 mode0=1\n.param vlogic=1.2\n.end\n")
    for name, edges in zip(("cmp", "rstn", "restart"), record):
        write_dump(folder / f"edges_{name}.txt", edges)
    crossings = rtl_crossings(*record)
    for pin, times in (("pin1", light), ("pin2", heavy)):
        times = crossings if times is None else times
        write_dump(folder / f"edges_{pin}.txt", [(t, k % 2 == 0) for k, t in enumerate(times)])
    return folder


def test_folder_figures(tmp_path):
    figures = post.gates(write_folder(tmp_path))
    assert figures["out_edge_errors"] == 0
    assert figures["boundaries"] == 4

    # Two edges before the restart, then 15 in each offset phase, 8 in the reference
    # phase and 7 in the thermistor phase.
    assert figures["out_edges_100ff"] == figures["out_edges_5pf"] == 47


@pytest.mark.parametrize("light_pulse", [True, False])
def test_errors_of_either_load_count(tmp_path, light_pulse):
    record = control_record()
    crossings = rtl_crossings(*record)
    rise = boundary_rises(record[0], 1)[0]
    pulsed = np.sort(np.append(crossings, [rise + 0.3e-9, rise + 0.6e-9]))
    light, heavy = (pulsed, crossings) if light_pulse else (crossings, pulsed)
    figures = post.gates(write_folder(tmp_path, light=light, heavy=heavy))
    assert figures["out_edge_errors"] == 2
    assert figures["boundary_errors_100ff"] == (2 if light_pulse else 0)
    assert figures["boundary_errors_5pf"] == (0 if light_pulse else 2)


def test_record_too_short(tmp_path):
    record = control_record(last_rise=25)
    with pytest.raises(RecordError, match="fewer than 1 of each"):
        post.gates(write_folder(tmp_path, record=record))


def test_missing_dump(tmp_path):
    write_folder(tmp_path).joinpath("edges_pin2.txt").unlink()
    with pytest.raises(RecordError, match="edges_pin2.txt: no edge dump"):
        post.gates(tmp_path)


def test_garbled_dump(tmp_path):
    path = write_folder(tmp_path) / "edges_cmp.txt"
    lines = path.read_text().splitlines()
    lines[7] = "te = 1.2e-6 x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="edges_cmp.txt:8"):
        post.gates(tmp_path)


def test_control_edges_that_repeat(tmp_path):
    cmp, rstn, restart = control_record()
    cmp[5] = (cmp[5][0], cmp[4][1])
    with pytest.raises(RecordError, match="edge 5 goes the same way"):
        post.gates(write_folder(tmp_path, record=(cmp, rstn, restart)))


def test_main_fails_on_a_broken_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "gates"]) == 1
    assert "gates:" in capsys.readouterr().err
