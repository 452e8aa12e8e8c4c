import math
import re
from pathlib import Path

import numpy as np

from igualperiod import host
from igualperiod.host import RecordError

PRINT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# RSTN rises at 50 us in the top deck; OUT edges before it belong to the power-up.
RESET_RELEASE_S = 50e-6

# Half-periods in one turn of the copy cells' slot pattern in the offset phase.
TURN = 4


# EDGE DUMPS

def read_edge_dump(path):
    """Edge times and levels from `print te lv >> file` lines, as a host record."""
    times, levels = [], []
    pending = None
    for where, name, value in printed_values(path, "no edge dump"):
        if name == "te":
            if pending is not None:
                raise RecordError(f"{where}: edge time without its level")
            pending = value
        elif name == "lv":
            if pending is None:
                raise RecordError(f"{where}: level without an edge time")
            times.append(pending)
            levels.append(value)
            pending = None
        else:
            raise RecordError(f"{where}: unexpected name {name!r}")

    if pending is not None:
        raise RecordError(f"{path}: last edge time has no level")
    if not times:
        raise RecordError(f"{path}: no edges")
    return np.array(times), np.array(levels)


def read_times(path, name):
    """Times from `print NAME >> file` lines, in the order written."""
    times = []
    for where, found, value in printed_values(path, "no edge list"):
        if found != name:
            raise RecordError(f"{where}: not a '{name} = value' line")
        times.append(value)
    if not times:
        raise RecordError(f"{path}: no edges")
    return np.array(times)


def printed_values(path, absent):
    """Place, name and finite value of every `name = number` line of a file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: {absent}")

    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        match = PRINT_LINE.match(line)
        if not match:
            raise RecordError(f"{where}: not a 'name = value' line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: {text!r} is not finite")
        yield where, name, value


def after_reset(times, levels, release=RESET_RELEASE_S):
    """The edges from the release of RSTN on."""
    keep = np.asarray(times) > release
    if not keep.any():
        raise RecordError(f"no edge after the release of RSTN at {release * 1e6:g} us")
    return np.asarray(times)[keep], np.asarray(levels)[keep]


def write_record(path, times, levels, threshold):
    """Writes the host's record format, one `time level` line an edge."""
    lines = [f"{t:.12e} {int(level > threshold)}" for t, level in zip(times, levels)]
    Path(path).write_text("\n".join(lines) + "\n")


# START-UP

def settle_time(times, tolerance=0.01, tail=8):
    """Time of the edge from which every whole turn stays within tolerance of the final one.

    A turn spans four half-periods. In the offset phase that is four packets, the
    copy cells' whole pattern of up and down slots, so neither the mismatch between
    the two directions nor that between M2 and M3 counts as unsettled. The final
    turn is the mean of the last `tail` turns, so the record must run well past settling.
    """
    times = np.asarray(times, dtype=float)
    if times.size < tail + TURN + 1:
        raise RecordError(f"only {times.size} edges, too few to judge settling")
    if np.any(np.diff(times) <= 0):
        raise RecordError("edge times do not increase")

    turns = times[TURN:] - times[:-TURN]
    final = turns[-tail:].mean()
    outside = np.abs(turns / final - 1) > tolerance
    if outside[-tail:].any():
        raise RecordError("the last periods are not settled, run longer")
    if not outside.any():
        return times[0]
    last_bad = np.nonzero(outside)[0][-1]
    return times[last_bad + 1]


def run_record(folder):
    """OUT edges of a whole-circuit run from the release of RSTN, and its deck's parameters."""
    deck = deck_params(folder / "run.sp")
    times, levels = after_reset(*read_edge_dump(folder / "out_edges.txt"))
    write_record(folder / "out_record.txt", times, levels, 0.5 * deck["vlogic"])
    return host.read_record(folder / "out_record.txt").times, deck


# DECK PARAMETERS

PARAM_ITEM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s{}]+)")


def deck_params(path):
    """Numeric .param values of a run deck; a later line wins, as in ngspice."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no run deck")
    params = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, text in PARAM_ITEM.findall(line[6:]):
            try:
                params[name.lower()] = float(text)
            except ValueError:
                continue
    return params
