import os
import sys
from pathlib import Path

import numpy as np

from igualperiod import benchio, host, pattern

PACKETS = 16                # MODE 01 and 10
SKIP = 8

# Last disturbance of each start-up variant: the supply ramp, an RSTN pulse or a stall.
STARTUP_EVENT_S = {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0, 4: 152.5e-6, 5: 171.5e-6, 6: 60e-6}


# TOP

def top(folder):
    times, deck = benchio.run_record(folder)
    result = host.decode(times, n_packets=PACKETS, skip=SKIP, from_reset=True,
                         late_offset=True)
    worst, raw_per_step = edges_per_step(folder)
    return {
        "t_off_us": result.t_off * 1e6,
        "t_ref_us": result.t_ref * 1e6,
        "t_x_us": result.t_x * 1e6,
        "m": result.m,
        "ratio_error_fs_pct": ratio_error_fs_pct(result.m, deck["rth_ratio"]),
        "cmp_edges_per_step": worst,
        "raw_edges_per_step": raw_per_step,
    }


def edges_per_step(folder):
    """Worst accepted comparator edges per selector step, and raw crossings per step."""
    steps = benchio.read_times(folder / "step_edges.txt", "ts")
    accepted = benchio.read_times(folder / "cmp_edges.txt", "tc")
    raw = benchio.read_times(folder / "raw_edges.txt", "tr")
    return worst_edges_per_step(accepted, steps), raw.size / (steps.size - 1)


def ratio_error_fs_pct(m, rth_ratio):
    """Ratio error in percent of full scale, which is M = 1 (200 mV against the reference)."""
    return abs(m - rth_ratio) * 100


def worst_edges_per_step(edges, steps):
    """The count of edges between two selector steps that lies farthest from one.

    Each accepted comparator edge comes a few ns before the selector step that it
    causes, so the edges of a step are those after the previous step, up to and
    including this one. The edges before the first counted step are not judged.
    """
    edges = np.asarray(edges, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if steps.size < 2:
        raise host.RecordError(f"only {steps.size} selector steps, too few to count edges")
    if np.any(np.diff(steps) <= 0) or np.any(np.diff(edges) <= 0):
        raise host.RecordError("edge times do not increase")

    counts = np.diff(np.searchsorted(edges, steps, side="right"))
    distance = np.abs(counts - 1)
    return int(counts[np.argmax(distance)])


# START-UP

def startup(folder):
    variant = int(benchio.deck_params(folder / "run.sp")["variant"])
    event = STARTUP_EVENT_S[variant]
    times, _ = benchio.read_edge_dump(folder / "out_edges.txt")
    after = times[times > event]
    settled = benchio.settle_time(after)
    return {
        "settle_us": (settled - event) * 1e6,
        "edges_after": after.size,
        "settle_packets": packets_to_settle(times, settled, max(event, benchio.RESET_RELEASE_S)),
    }


def packets_to_settle(times, settled, start):
    """Offset-phase packets from the release of the loop up to the settled edge.

    OUT follows every packet in the offset phase, so each edge closes one packet.
    """
    times = np.asarray(times, dtype=float)
    if settled < start:
        return 0
    return int(np.count_nonzero((times > start) & (times <= settled)))


# GATES
MERGE_S = 50e-9             # events this close share one window: a restart and its forced edge
MIN_BOUNDARIES = 1          # of each kind, or the record is too short
GATE_LOADS = {"pin1": "100ff", "pin2": "5pf"}


def gates(folder):
    deck = benchio.deck_params(folder / "run.sp")
    threshold = 0.5 * deck["vlogic"]
    mode = 2 * int(deck["mode1"]) + int(deck["mode0"])
    events = control_events(
        edge_dump(folder / "edges_cmp.txt", threshold),
        edge_dump(folder / "edges_rstn.txt", threshold),
        edge_dump(folder / "edges_restart.txt", threshold))

    figures = {"out_edge_errors": 0}
    for pin, load in GATE_LOADS.items():
        crossings, _ = benchio.read_edge_dump(folder / f"edges_{pin}.txt")
        judged = judge_out(events, crossings, mode)
        if min(judged["boundaries"]) < MIN_BOUNDARIES:
            raise host.RecordError(
                f"the record passes {judged['boundaries']} boundaries out of the offset, "
                f"reference and thermistor phases, fewer than {MIN_BOUNDARIES} of each")
        figures["out_edge_errors"] += judged["errors"]
        figures[f"edge_errors_{load}"] = judged["errors"]
        figures[f"boundary_errors_{load}"] = judged["boundary_errors"]
        figures[f"out_edges_{load}"] = crossings.size
    figures["boundaries"] = sum(judged["boundaries"])
    return figures


def edge_dump(path, threshold):
    """Edge times of a logic signal and whether each one rises."""
    times, levels = benchio.read_edge_dump(path)
    rising = levels > threshold
    if np.any(rising[1:] == rising[:-1]):
        index = int(np.argmax(rising[1:] == rising[:-1])) + 1
        raise host.RecordError(f"{path}: edge {index} goes the same way as the one before")
    return times, rising


def control_events(cmp, rstn, restart):
    """Comparator edges and changes of the sequencer's reset, in time order.

    Each event is (time, kind) with kind rise or fall for CMP, hold when the loop is
    reset (RSTN low or RESTART high) and release when it runs again. RSTN starts low
    and RESTART low.
    """
    changes = [(time, "rstn", up) for time, up in zip(*rstn)]
    changes += [(time, "restart", up) for time, up in zip(*restart)]
    level = {"rstn": False, "restart": False}
    running = False
    events = []
    for time, name, up in sorted(changes):
        level[name] = up
        now = level["rstn"] and not level["restart"]
        if now != running:
            events.append((time, "release" if now else "hold"))
            running = now
    events += [(time, "rise" if up else "fall") for time, up in zip(*cmp)]
    return sorted(events)


def judge_out(events, crossings, mode):
    """OUT crossings against the pattern, window by window from the first release.

    A window opens at an event and holds every event within MERGE_S of its start.
    Each window must hold exactly the edges that the pattern puts there. A reset may
    add one edge, since OUT goes low then.
    """
    releases = [time for time, kind in events if kind == "release"]
    if not releases:
        raise host.RecordError("the sequencer is never released from reset")
    events = [event for event in events if event[0] >= releases[0]]
    crossings = np.asarray(crossings, dtype=float)

    windows = []
    for time, kind in events:
        if not windows or time - windows[-1]["start"] > MERGE_S:
            windows.append({"start": time, "events": [], "expected": 0, "reset": False,
                            "boundary": None})
        windows[-1]["events"].append(kind)

    sequencer = pattern.Sequencer(mode)
    running = False
    boundaries = [0, 0, 0]
    for window in windows:
        for kind in window["events"]:
            if kind == "release":
                running = True
            elif kind == "hold":
                running = False
                sequencer.reset()
                window["reset"] = True
            elif running and kind == "rise":
                ending = sequencer.phase
                edge, boundary = sequencer.rising()
                window["expected"] += edge
                if boundary:
                    window["boundary"] = ending
                    boundaries[ending] += 1
            elif running and kind == "fall":
                window["expected"] += sequencer.falling()

    starts = np.array([window["start"] for window in windows])
    counts = np.diff(np.searchsorted(crossings, np.append(starts, np.inf)))
    errors = boundary_errors = 0
    for window, count in zip(windows, counts):
        allowed = (window["expected"], window["expected"] + 1) if window["reset"] else (window["expected"],)
        error = min(abs(int(count) - value) for value in allowed)
        errors += error
        if window["boundary"] is not None:
            boundary_errors += error
    return {"errors": errors, "boundary_errors": boundary_errors, "boundaries": boundaries}


BENCHES = {"top": top, "startup": startup, "gates": gates}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m igualperiod.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (host.RecordError, KeyError) as problem:
        print(f"{argv[1]}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
