import os
import sys
from pathlib import Path

import numpy as np

from igualperiod import benchio, host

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


BENCHES = {"top": top, "startup": startup}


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
