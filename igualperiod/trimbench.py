"""Production trim on the transistors: measure at 27 C, set the code, confirm, then measure at the corner."""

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
SEQUENCER = ROOT / "build" / "rtl" / "sequencer.vvp"
SEQUENCER_LINK = "sequencer.vvp"
TRIM_TEMP = 27.0
RTH_RATIO = 0.1             # the tester's shortest thermistor phase
PACKETS = 32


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


def simulate(folder, header, netlist, temp, mode, code, phases):
    """Runs one deck in its own folder and returns its offset and reference packet times."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / SEQUENCER_LINK
    if not link.exists():
        link.symlink_to(SEQUENCER)
    (folder / "run.sp").write_text(deck_text(header, netlist, temp, mode, code, phases))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    # A sequencer that Icarus could not load leaves every digital output at 0 with
    # only a warning, so that is a failure too.
    failures = [line for line in (folder / "run.log").read_text().splitlines()
                if ("Error" in line and "measure" not in line and "meas tran" not in line)
                or "Unable to open input file" in line
                or "mismatched XSPICE/co-simulator" in line]
    if failures:
        raise RuntimeError(f"ngspice reported errors in {folder}: {failures[0]}")

    times, levels = benchio.after_reset(*benchio.read_edge_dump(folder / "out_edges.txt"))
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    benchio.write_record(folder / "out_record.txt", times, levels, 0.5 * vlogic)
    record = host.read_record(folder / "out_record.txt")
    return packet_times(record.times, PACKETS, with_reference=(phases > 1))


def packet_times(times, n_packets, skip=8, with_reference=True):
    """Mean offset and reference packet times of a record that starts at the reset.

    The offset phase holds one packet a half-period of OUT and the reference phase
    two. The half-period at the boundary can hold an odd packet, so neither phase
    averages the half-periods next to it.
    """
    half = np.diff(times)
    if half.size < n_packets // 2:
        raise host.RecordError(f"only {half.size} half-periods, too few for one offset phase")
    long = half > host.SHORT_LIMIT * np.percentile(half[:n_packets // 2], 10)
    first_long = int(np.argmax(long)) if long.any() else half.size
    if first_long < n_packets // 2:
        raise host.RecordError(f"the offset phase ends after {first_long} half-periods")

    t_off = half[skip:first_long - 1].mean()
    if not with_reference:
        return t_off, None
    reference = half[first_long + 1:first_long + n_packets // 2 - 1]
    if reference.size < n_packets // 4:
        raise host.RecordError(f"only {reference.size} reference half-periods")
    t_ref = reference[skip // 2:].mean() / 2
    return t_off, t_ref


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

    untrimmed = measure(base, "trim_27c", header, netlist, TRIM_TEMP, trim.CODE_NOMINAL)
    code = trim.compute_code(untrimmed.i_int)
    confirmed = measure(base, "confirm_27c", header, netlist, TRIM_TEMP, code.code,
                        untrimmed.c_s)
    if corner_temp == TRIM_TEMP:
        at_corner = confirmed
    else:
        at_corner = measure(base, "corner", header, netlist, corner_temp, code.code,
                            untrimmed.c_s)

    print(f"code = {code.code}")
    print(f"code_clamped = {int(code.clamped)}")
    print(f"iint_untrimmed_na = {untrimmed.i_int * 1e9:.4f}")
    print(f"cs_pf = {untrimmed.c_s * 1e12:.4f}")
    print(f"iint_confirm_error_pct = {abs(trim.error_pct(confirmed.i_int)):.4f}")
    print(f"iint_na = {at_corner.i_int * 1e9:.4f}")
    print(f"iint_error_pct = {abs(trim.error_pct(at_corner.i_int)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, host.RecordError, trim.TrimError, KeyError) as problem:
        print(f"trim bench: {problem}", file=sys.stderr)
        sys.exit(1)
