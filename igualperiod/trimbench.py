import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from igualperiod import benchio, host, trim

ROOT = Path(__file__).resolve().parent.parent
TOP_DECK = ROOT / "benches" / "top.sp"
ISRC_DECK = ROOT / "benches" / "isrc.sp"
SEQUENCER = ROOT / "build" / "rtl" / "sequencer.vvp"
SEQUENCER_LINK = "sequencer.vvp"
TRIM_TEMP = 27.0
RTH_RATIO = 0.1             # the tester's shortest thermistor phase
PACKETS = 16


# DECKS

def deck_text(header, netlist, temp, mode, code, phases):
    """The top deck with the corner's models, the trim's mode, code and temperature,
    run to the end of the given number of phases."""
    body = TOP_DECK.read_text().split("\n", 1)[1]
    # ngspice lowercases the model line, so the sequencer is reached through a link
    # with a lowercase name in the run folder, as signoff does for its own decks.
    body = body.replace("$ROOT/build/rtl/sequencer.vvp", f"./{SEQUENCER_LINK}")
    body = body.replace("$ROOT", str(ROOT))
    mode1, mode0 = {"01": (0, 1), "10": (1, 0)}[mode]
    overrides = (f".temp {temp}\n"
                 f".param rth_ratio={RTH_RATIO}\n"
                 f".param mode1={mode1} mode0={mode0}\n"
                 f".param code={code}\n"
                 f".param phases={phases}\n")
    body = re.sub(r"(?m)^\.end\s*$", overrides + ".end", body)
    return (f"igualperiod trim run: MODE {mode}, code {code}, {temp} C\n"
            f".include {header}\n.include {netlist}\n{body}")


def isrc_deck_text(header, netlist, temp, code):
    """The current source's own deck at the corner's models, a trim code and a temperature."""
    body = ISRC_DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    overrides = f".temp {temp}\n.param code={code}\n"
    body = re.sub(r"(?m)^\.end\s*$", overrides + ".end", body)
    return (f"igualperiod trim check: I_int at code {code}, {temp} C\n"
            f".include {header}\n.include {netlist}\n{body}")


def run_deck(folder, text):
    """Runs one deck in its own folder and returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / SEQUENCER_LINK
    if not link.exists():
        link.symlink_to(SEQUENCER)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    # A sequencer that Icarus could not load leaves every digital output at 0 with
    # only a warning, so that is a failure too.
    text = (folder / "run.log").read_text()
    failures = [line for line in text.splitlines()
                if ("Error" in line and "measure" not in line and "meas tran" not in line)
                or "Unable to open input file" in line
                or "mismatched XSPICE/co-simulator" in line]
    if failures:
        raise RuntimeError(f"ngspice reported errors in {folder}: {failures[0]}")
    return text


def simulate(folder, header, netlist, temp, mode, code, phases):
    """Offset and reference packet times of one whole-circuit run."""
    log = run_deck(folder, deck_text(header, netlist, temp, mode, code, phases))
    cmp_high = printed_level(log, "cmp_high_at_release", folder)
    times, levels = benchio.after_reset(*benchio.read_edge_dump(folder / "out_edges.txt"))
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    benchio.write_record(folder / "out_record.txt", times, levels, 0.5 * vlogic)
    record = host.read_record(folder / "out_record.txt")
    return packet_times(record.times, PACKETS, with_reference=(phases > 1), cmp_high=cmp_high)


def direct_iint(folder, header, netlist, temp, code):
    """I_int as the current source delivers it into the summing node, from its own deck."""
    log = run_deck(folder, isrc_deck_text(header, netlist, temp, code))
    return printed_value(log, "iint_na", folder) * 1e-9


def printed_value(log, name, where):
    """The one positive value that a deck printed under a name."""
    value = printed_number(log, name, where)
    if not value > 0:
        raise RuntimeError(f"{where}: {name} = {value!r} must be positive")
    return value


def printed_level(log, name, where):
    """The one logic level, 0 or 1, that a deck printed under a name."""
    value = printed_number(log, name, where)
    if value not in (0, 1):
        raise RuntimeError(f"{where}: {name} = {value!r} is neither 0 nor 1")
    return bool(value)


def printed_number(log, name, where):
    values = [match.group(2) for match in map(benchio.PRINT_LINE.match, log.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise RuntimeError(f"{where}: {len(values)} values of {name}, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise RuntimeError(f"{where}: {name} = {values[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise RuntimeError(f"{where}: {name} = {values[0]!r} is not finite")
    return value


def packet_times(times, n_packets, skip=8, with_reference=True, cmp_high=False):
    """Mean offset and reference packet times of a record that starts at the reset.

    OUT has an edge at every CMP edge in the offset phase, one packet a half-period,
    and at every rising CMP edge in the reference phase, two packets a half-period.
    The phase ends at the rising edge that closes its last cycle, where OUT has no
    edge, so the half-period at the boundary holds packets of both phases and is
    never averaged. CMP high at the release adds a falling edge, and one half-period,
    to the offset phase. Counts and spreads are held to the host decoder's rules, so
    a missing or extra edge fails.
    """
    half = host.half_periods(times)
    if half.size < n_packets // 2:
        raise host.RecordError(f"only {half.size} half-periods, too few for one offset phase")
    short = half < host.SHORT_LIMIT * np.median(half[:n_packets // 2])
    if not short[0]:
        raise host.RecordError("the record does not open with the offset phase")

    expected = n_packets - 2 if cmp_high else n_packets - 3
    offset_end = host.run_end(short, 0)
    if offset_end != expected:
        raise host.RecordError(
            f"the offset phase holds {offset_end} half-periods, {expected} expected: "
            f"missing or extra edge")
    offset = half[skip:offset_end - 1]
    host.check_spread(offset, skip)
    t_off = offset.mean()
    if not with_reference:
        return t_off, None

    # The last reference half-period can end at the next boundary, so it is left out too.
    reference = half[offset_end + 1:offset_end + n_packets // 2 - 1]
    if reference.size < n_packets // 2 - 2:
        raise host.RecordError(f"only {reference.size} reference half-periods")
    if np.any(short[offset_end:offset_end + n_packets // 2]):
        raise host.RecordError(
            f"a short half-period inside the reference phase from edge {offset_end}: "
            f"missing or extra edge")
    host.check_spread(reference, offset_end + 1)
    averaged = reference[skip // 2:]
    return t_off, averaged.mean() / 2


def measure(base, label, header, netlist, temp, code, c_s=None):
    """MODE 01 and MODE 10 side by side, then I_int from the two offset packets.

    Without c_s, MODE 01 also runs its reference phase, from which C_s follows
    (the trim's first step). With it, both runs stop after the offset phase.
    """
    phases = {"01": 1 if c_s else 2, "10": 1}
    runs = {mode: base / f"{label}_mode{mode}" for mode in ("01", "10")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {mode: pool.submit(simulate, folder, header, netlist, temp, mode, code,
                                     phases[mode])
                   for mode, folder in runs.items()}
        (t_off1, t_ref1), (t_off2, _) = futures["01"].result(), futures["10"].result()
    if c_s is None:
        return trim.measure_iint(t_off1, t_off2, t_ref1, trim.R_REF, trim.V_BG)
    return trim.iint_from_cs(t_off1, t_off2, c_s, trim.V_BG)


# TRIM FLOW

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = Path(os.environ["SIGNOFF_DIR"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    # TRIM AT 27 C
    untrimmed = measure(base, "trim_27c", header, netlist, TRIM_TEMP, trim.CODE_NOMINAL)
    code = trim.compute_code(untrimmed.i_int)
    if code.clamped:
        raise trim.TrimError(f"code {code.ideal:.1f} is outside the trim range, "
                             f"clamped to {code.code}")
    confirmed = measure(base, "confirm_27c", header, netlist, TRIM_TEMP, code.code,
                        untrimmed.c_s)

    # I_INT AT THE CORNER
    # The trim takes C_s from the reference phase assuming I_int = I_exc/100, so it
    # cannot see a gain error of the copy cells. The final figure is therefore the
    # current that the source delivers, measured at the trimmed code.
    at_corner = direct_iint(base / "direct_corner", header, netlist, corner_temp, code.code)

    print(f"code = {code.code}")
    print(f"iint_untrimmed_na = {untrimmed.i_int * 1e9:.4f}")
    print(f"cs_pf = {untrimmed.c_s * 1e12:.4f}")
    print(f"iint_confirm_error_pct = {abs(trim.error_pct(confirmed.i_int)):.4f}")
    print(f"iint_na = {at_corner * 1e9:.4f}")
    print(f"iint_error_pct = {abs(trim.error_pct(at_corner)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, host.RecordError, trim.TrimError, KeyError) as problem:
        print(f"trim bench: {problem}", file=sys.stderr)
        sys.exit(1)
