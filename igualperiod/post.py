"""Figures that the top and start-up benches print after ngspice, read from their run folders."""

import os
import sys
from pathlib import Path

from igualperiod import benchio, host

PACKETS = 32                # MODE 01 and 10
SKIP = 8

# Last disturbance of each start-up variant: the supply ramp, an RSTN pulse or a stall.
STARTUP_EVENT_S = {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0, 4: 152.5e-6, 5: 171.5e-6, 6: 60e-6}


def top(folder):
    deck = benchio.deck_params(folder / "run.sp")
    times, levels = benchio.after_reset(*benchio.read_edge_dump(folder / "out_edges.txt"))
    benchio.write_record(folder / "out_record.txt", times, levels, 0.5 * deck["vlogic"])
    record = host.read_record(folder / "out_record.txt")
    result = host.decode(record.times, n_packets=PACKETS, skip=SKIP, from_reset=True)

    error = abs(result.m - deck["rth_ratio"]) * 100
    return {
        "t_off_us": result.t_off * 1e6,
        "t_ref_us": result.t_ref * 1e6,
        "t_x_us": result.t_x * 1e6,
        "m": result.m,
        "ratio_error_fs_pct": error,
    }


def startup(folder):
    variant = int(benchio.deck_params(folder / "run.sp")["variant"])
    event = STARTUP_EVENT_S[variant]
    times, _ = benchio.read_edge_dump(folder / "out_edges.txt")
    after = times[times > event]
    settled = benchio.settle_time(after)
    return {"settle_us": (settled - event) * 1e6, "edges_after": after.size}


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
