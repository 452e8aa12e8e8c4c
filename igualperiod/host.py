import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

# CLASSES AND LIMITS
SHORT_LIMIT = 1.5           # offset half-period is one packet, every other at least two
TURN_PACKETS = 4            # the copy cells' slot pattern repeats every four packets
SPREAD = 0.25               # largest distance of a half-period from its phase's median
REFERENCE_LOW = 0.8         # valid reference window against its trimmed value
REFERENCE_HIGH = 1.25
SHORT_THERMISTOR = 0.02     # M below this with a valid reference
OPEN_THERMISTOR = 4.0       # T_x - T_off beyond M = 3 of the trimmed reference
SHORT_REFERENCE = 0.02      # T_ref - T_off below this share of its trimmed value
WATCHDOG_GAP_S = 150e-6     # shortest watchdog time is 162 us at the corners


class RecordError(ValueError):
    pass


class RecordTooShort(RecordError):
    pass


class Record(NamedTuple):
    times: np.ndarray       # s
    start_level: int        # OUT before the first edge


@dataclass(frozen=True)
class Reading:
    t_off: float            # mean packet times, s
    t_ref: float
    t_x: float
    m: float
    status: str
    offset_edge: int        # first edge at or after each phase boundary
    reference_edge: int
    thermistor_edge: int
    restarts: int = 0       # watchdog restarts passed over before the decoded cycle


# RECORD

def read_record(path):
    """Edge times of OUT and its level before the first edge."""
    times = []
    levels = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue

        time, level = parse_edge(content, f"{path}:{number}")
        if times and time <= times[-1]:
            raise RecordError(f"{path}:{number}: time {time!r} does not follow {times[-1]!r}")
        if levels and level == levels[-1]:
            raise RecordError(f"{path}:{number}: level {level} repeats the previous edge")
        times.append(time)
        levels.append(level)

    if not times:
        raise RecordError(f"{path}: no edges")
    return Record(np.array(times), 1 - levels[0])


def parse_edge(content, where):
    fields = content.split()
    if len(fields) != 2:
        raise RecordError(f"{where}: expected 'time level', found {content!r}")
    try:
        time = float(fields[0])
    except ValueError:
        raise RecordError(f"{where}: time {fields[0]!r} is not a number") from None
    if not math.isfinite(time):
        raise RecordError(f"{where}: time {fields[0]!r} is not finite")
    if fields[1] not in ("0", "1"):
        raise RecordError(f"{where}: level {fields[1]!r} is neither 0 nor 1")
    return time, int(fields[1])


# DECODER

def decode(times, n_packets, skip=8, window_s=None, delta_trimmed=None, from_reset=False,
           late_offset=False):
    """Mean packet times, M and status of the first whole cycle in an OUT record.

    With from_reset, the record starts at the release of RSTN and its first offset phase
    is used. That phase opens with the start-up rather than a boundary, so its length is
    not checked and only its averaged packets are held to the spread.

    A watchdog restart clears the sequencer as RSTN does, so the cycle in which it
    occurs is discarded and the record after it is decoded as one from reset.

    With late_offset, T_off comes from the offset phase that follows the thermistor
    phase, as in a running product, rather than from the one before the reference.
    """
    check_arguments(n_packets, skip, window_s)
    half = half_periods(times)
    short = half < SHORT_LIMIT * np.percentile(half, 10)

    gaps = restart_gaps(half, short, n_packets)
    firsts = [0] + [gap + 1 for gap in gaps]
    ends = gaps + [half.size]
    for restarts, (first, end) in enumerate(zip(firsts, ends)):
        try:
            reading = decode_cycle(half[first:end], short[first:end], n_packets, skip,
                                   window_s, delta_trimmed, from_reset or restarts > 0,
                                   late_offset)
        except RecordTooShort:
            continue
        return replace(
            reading,
            offset_edge=reading.offset_edge + first,
            reference_edge=reading.reference_edge + first,
            thermistor_edge=reading.thermistor_edge + first,
            restarts=restarts,
        )

    outside = f" outside its {len(gaps)} watchdog restarts" if gaps else ""
    raise RecordTooShort(f"record too short to hold one full cycle of three phases{outside}")


def restart_gaps(half, short, n_packets):
    """Half-periods that hold a watchdog restart.

    A restart leaves OUT without an edge for at least the watchdog time and then starts
    an offset phase out of turn, whose first half-period can hold the preset. An open
    element's half-period can be as long, but it ends a whole phase pair of n_packets
    half-periods, so it is not taken.
    """
    gaps = []
    for index in np.flatnonzero(half >= WATCHDOG_GAP_S):
        after = index + 1
        if after < half.size and not short[after] and half[after] < WATCHDOG_GAP_S:
            after += 1
        if after >= half.size or not short[after]:
            continue
        offset_before = np.flatnonzero(short[:index])
        if offset_before.size and after - offset_before[-1] - 1 == n_packets:
            continue
        gaps.append(int(index))
    return gaps


def decode_cycle(half, short, n_packets, skip, window_s, delta_trimmed, from_reset,
                 late_offset=False):
    offset_start = first_short(short) if from_reset else first_offset_start(short)
    offset_end = run_end(short, offset_start)
    thermistor_start = offset_end + n_packets // 2

    # The half-periods on either side of the offset run can each hold one offset
    # packet when OUT has no edge at the boundary, so they are not averaged. The
    # first thermistor half-period holds the packet in which the plate steps from
    # REFP to NTCN, larger than any other, so neither boundary half-period is held
    # to its phase's spread.
    offset = half[offset_start:offset_end]
    reference = half[offset_end:thermistor_start]
    thermistor = half[thermistor_start:offset_end + n_packets - 1]
    check_spread(reference[1:], offset_end + 1)
    check_spread(thermistor[1:], thermistor_start + 1)
    check_long_run(short, offset_end, n_packets)

    if from_reset:
        check_spread(offset[skip:], offset_start + skip)
        hidden_before, hidden_after = 0, holds_offset_packet(reference, offset)
    else:
        check_spread(offset, offset_start)
        hidden_before, hidden_after = hidden_offset_packets(
            half[offset_start - 1], offset, reference, thermistor, n_packets, offset_start)

    # Averaging
    skip_pairs = -(-skip // 2)
    t_off = mean_packet(offset[max(skip - hidden_before, 0):], 1, window_s, "offset")
    t_ref = mean_packet(reference[max(skip_pairs, hidden_after):], 2, window_s, "reference")
    t_x = mean_packet(thermistor[skip_pairs:], 2, window_s, "thermistor")
    if late_offset:
        t_off, offset_start = late_offset_packet(half, short, offset_end, n_packets, skip,
                                                 window_s)

    m = ratio(t_x - t_off, t_ref - t_off)
    return Reading(
        t_off=t_off,
        t_ref=t_ref,
        t_x=t_x,
        m=m,
        status=classify(t_off, t_ref, t_x, m, delta_trimmed),
        offset_edge=int(offset_start),
        reference_edge=int(offset_end + hidden_after),
        thermistor_edge=int(thermistor_start),
    )


def check_arguments(n_packets, skip, window_s):
    if n_packets < 2 or n_packets % 2:
        raise ValueError(f"n_packets {n_packets} must be even and at least 2")
    if skip < 0 or skip + 2 >= n_packets:
        raise ValueError(f"skip {skip} leaves no packet of a {n_packets}-packet phase")
    if window_s is not None and not window_s > 0:
        raise ValueError(f"window {window_s} s must be positive")


def half_periods(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3:
        raise RecordTooShort("record too short to hold one full cycle of three phases")
    half = np.diff(times)
    if not np.all(half > 0):
        index = int(np.argmax(half <= 0)) + 1
        raise RecordError(f"edge {index} does not follow edge {index - 1} in time")
    return half


def first_offset_start(short):
    # Offset starts are drops from a long half-period into the offset class. A record
    # that opens inside an offset phase has no complete one there, so index 0 is never taken.
    starts = np.flatnonzero(short[1:] & ~short[:-1]) + 1
    if starts.size == 0:
        raise RecordTooShort("record too short to hold one full cycle of three phases")
    return int(starts[0])


def first_short(short):
    starts = np.flatnonzero(short)
    if starts.size == 0:
        raise RecordTooShort("record too short to hold one full cycle of three phases")
    return int(starts[0])


def run_end(mask, start):
    changes = np.flatnonzero(mask[start:] != mask[start])
    return start + int(changes[0]) if changes.size else mask.size


def check_long_run(short, offset_end, n_packets):
    if offset_end == short.size:
        raise RecordTooShort("record too short to hold one full cycle of three phases")
    long_end = run_end(short, offset_end)
    count = long_end - offset_end

    # A record may stop before the last thermistor half-period closes, one packet
    # into the next offset phase. That half-period is never averaged.
    at_end = long_end == short.size
    if count == n_packets or (at_end and count == n_packets - 1):
        return
    if at_end and count < n_packets:
        raise RecordTooShort("record too short to hold one full cycle of three phases")
    raise RecordError(
        f"reference and thermistor phases from edge {offset_end} hold {count} "
        f"half-periods, {n_packets} expected: missing or extra edge")


def check_spread(half, first_index):
    if half.size == 0:
        return
    median = np.median(half)
    outside = np.flatnonzero(np.abs(half - median) > SPREAD * median)
    if outside.size:
        index = first_index + int(outside[0])
        share = half[outside[0]] / median
        raise RecordError(
            f"half-period from edge {index} is {share:.2f} of its phase's median: "
            f"missing or extra edge")


def hidden_offset_packets(before, offset, reference, thermistor, n_packets, offset_start):
    """Offset packets held by the long half-periods just before and just after the offset run."""
    missing = n_packets - offset.size
    if missing not in (0, 1, 2):
        raise RecordError(
            f"offset phase from edge {offset_start} holds {offset.size} half-periods, "
            f"{n_packets - 2} to {n_packets} expected: missing or extra edge")
    if missing != 1:
        return missing // 2, missing // 2

    # The half-period that holds the odd packet exceeds its phase's median by about T_off.
    excess_before = before - np.median(thermistor)
    excess_after = reference[0] - np.median(reference[1:])
    return (1, 0) if excess_before > excess_after else (0, 1)


def late_offset_packet(half, short, offset_end, n_packets, skip, window_s):
    """Mean packet of the offset phase after the thermistor phase, and its first edge."""
    start = offset_end + n_packets
    if start >= short.size or not short[start]:
        raise RecordError(f"no offset phase after the thermistor phase at edge {start}")
    late = half[start:run_end(short, start)]
    check_spread(late, start)

    # The last thermistor half-period holds the first offset packet when OUT has no
    # edge at the boundary.
    excess = half[start - 1] - np.median(half[start - n_packets // 2 + 1:start - 1])
    hidden = int(excess > 0.5 * np.median(late))
    return mean_packet(late[max(skip - hidden, 0):], 1, window_s, "offset"), start


def holds_offset_packet(reference, offset):
    excess = reference[0] - np.median(reference[1:])
    return int(excess > 0.5 * np.median(offset))


def mean_packet(half, packets_each, window_s, phase):
    if window_s is not None:
        ends = np.cumsum(half)
        if ends.size == 0 or ends[-1] < window_s:
            raise RecordError(f"{phase} phase is shorter than the {window_s} s window")
        half = half[:np.searchsorted(ends, window_s, side="right")]
    else:
        # Only whole turns of the copy cells' slot pattern are averaged, so the
        # difference between M2's and M3's held currents cancels in a short phase too.
        per_turn = TURN_PACKETS // packets_each
        half = half[half.size % per_turn:]
    if half.size == 0:
        raise RecordError(f"{phase} phase holds no packet after the skip")
    return float(half.sum()) / (packets_each * half.size)


def ratio(numerator, denominator):
    return numerator / denominator if denominator != 0 else math.nan


# FAULTS

def classify(t_off, t_ref, t_x, m, delta_trimmed):
    if delta_trimmed is not None:
        share = (t_ref - t_off) / delta_trimmed
        span = (t_x - t_off) / delta_trimmed
        if share < REFERENCE_LOW:
            if span > OPEN_THERMISTOR:
                return "open_thermistor"

            # A shorted reference leaves the excitation flowing through the thermistor,
            # so the thermistor keeps its trimmed scale while the reference reads as offset.
            if abs(share) < SHORT_REFERENCE and span >= SHORT_THERMISTOR:
                return "short_reference"
            return "invalid_reference"
        if share > REFERENCE_HIGH:
            return "open_reference"
    if math.isnan(m):
        return "invalid_reference"
    if m < SHORT_THERMISTOR:
        return "short_thermistor"
    return "ok"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m igualperiod.host",
        description="Decodes an OUT record as the host does and prints its figures.")
    parser.add_argument("path", help="a record of 'time level' lines, or with --run a deck's run folder")
    parser.add_argument("--run", action="store_true",
                        help="read the edge dumps of a whole-circuit run, from the release of RSTN")
    parser.add_argument("--packets", type=int, default=16)
    parser.add_argument("--skip", type=int, default=8)
    parser.add_argument("--trimmed-span-us", type=float,
                        help="trimmed T_ref - T_off, which turns on the fault classes")
    parser.add_argument("--from-reset", action="store_true",
                        help="the record starts at the release of RSTN (always so with --run)")
    args = parser.parse_args(argv)
    delta_trimmed = None if args.trimmed_span_us is None else args.trimmed_span_us * 1e-6

    failures = 0
    try:
        if args.run:
            # The bench modules import this one, so they are imported only here.
            from igualperiod import benchio
            times, deck = benchio.run_record(Path(args.path))
        else:
            times, deck = read_record(args.path).times, None
        reading = decode(times, args.packets, args.skip, delta_trimmed=delta_trimmed,
                         from_reset=args.from_reset or args.run)
    except (RecordError, OSError, KeyError) as problem:
        print(f"host: {problem}", file=sys.stderr)
        failures += 1
    else:
        print(f"t_off_us = {reading.t_off * 1e6:.6f}")
        print(f"t_ref_us = {reading.t_ref * 1e6:.6f}")
        print(f"t_x_us = {reading.t_x * 1e6:.6f}")
        print(f"m = {reading.m:.7f}")
        print(f"status = {reading.status}")
        print(f"restarts_discarded = {reading.restarts}")
        print(f"cycle_from_us = {times[reading.offset_edge] * 1e6:.3f}")
        if deck is not None and reading.status == "ok":
            print(f"ratio_error_fs_pct = {abs(reading.m - deck['rth_ratio']) * 100:.4f}")

    if args.run:
        from igualperiod import post
        try:
            worst, raw = post.edges_per_step(Path(args.path))
        except RecordError as problem:
            print(f"host: {problem}", file=sys.stderr)
            failures += 1
        else:
            print(f"cmp_edges_per_step = {worst}")
            print(f"raw_edges_per_step = {raw:.4f}")
    return 1 if failures else 0


if __name__ == "__main__":
    # Run through the package's module, so that benchio and post raise this module's
    # RecordError rather than a copy made for __main__.
    from igualperiod.host import main as package_main
    sys.exit(package_main())
