import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from igualperiod import benchio, host, model, trimbench

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RTH_RATIO = 0.55            # the corner's transistor comparison, as the top bench's rows
SHORT_PACKETS = 16          # MODE 01
WORKERS = 2

# Cell files that the decks include for a run by hand. The command's netlist holds the
# listed cells, so these lines are dropped.
CELL_INCLUDE = re.compile(r"(?im)^\.include\s+\S*cells/(?!igualperiod\.spice)\w+\.spice\s*$")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6}


class BenchError(RuntimeError):
    pass


# DECKS

def deck_text(path, header, netlist, title=None, overrides=""):
    """A bench deck with the corner's header and netlist, its own cell includes dropped."""
    lines = Path(path).read_text().split("\n", 1)
    body = CELL_INCLUDE.sub("", lines[1])
    body = body.replace("$ROOT/build/rtl/sequencer.vvp", f"./{trimbench.SEQUENCER_LINK}")
    body = body.replace("$ROOT", str(ROOT))
    if overrides:
        body = re.sub(r"(?m)^\.end\s*$", overrides + ".end", body)
    return f"{title or lines[0]}\n.include {header}\n.include {netlist}\n{body}"


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def deck_param(path, name):
    """A .param of a bench deck, with SPICE suffixes."""
    values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", Path(path).read_text())
    if len(values) != 1:
        raise BenchError(f"{path}: {len(values)} values of .param {name}, one expected")
    return spice_number(values[0])


def printed(log, names, where):
    """The one value that a deck printed under each name."""
    values = {}
    for name in names:
        found = [match.group(2) for match in map(benchio.PRINT_LINE.match, log.splitlines())
                 if match and match.group(1).lower() == name.lower()]
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} values of {name}, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{where}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(value):
            raise BenchError(f"{where}: {name} = {found[0]!r} is not finite")
        values[name] = value
    return values


def read_table(path):
    """Frequency and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no table")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"{path}: {problem}") from None
    if table.shape[0] < 10 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise BenchError(f"{path}: not a table of at least 10 finite rows")
    return table[:, 0], table[:, 1]


def run(folder, text):
    try:
        return trimbench.run_deck(folder, text)
    except RuntimeError as problem:
        raise BenchError(str(problem)) from None


# BLOCK SIMULATIONS
# Each block deck runs in its own folder, and its reader takes the figures and tables
# that the model needs from the folder and the log.

def read_ota_noise(folder, log):
    values = printed(log, ["exc_ua", "cs_pf", "co_pf", "cint_pf"], folder)
    tables = {name: read_table(folder / f"model_{name}_noise.txt")
              for name in ("ota", "ratio", "iref", "exc")}
    return values, tables


def read_ota_loop(folder, log):
    return printed(log, ["ugf_mhz", "a0_db", "pm_deg", "gm_us"], folder)


def read_comparator(folder, log):
    return printed(log, ["tpd_up_ns", "tpd_dn_ns", "hyst_mv"], folder)


def read_comparator_noise(folder, log):
    printed(log, ["cmp_gain"], folder)
    return read_table(folder / "model_comparator_noise.txt")


def read_isrc(folder, log):
    values = printed(log, ["iupa", "iupb", "idna", "idnb", "q0_up_fc", "q0_down_fc",
                           "mismatch_ppm"], folder)
    values["ta"] = deck_param(BENCHES / "isrc.sp", "ta")
    values["tb"] = deck_param(BENCHES / "isrc.sp", "tb")
    return values


def read_copy_cell(folder, log):
    return printed(log, ["gm_over_i", "tau_us", "droop_ppm_per_us", "iref_na"], folder)


BLOCKS = {                  # longest first, so that the short runs fill the second core
    "isrc": ("isrc.sp", read_isrc),
    "comparator": ("comparator.sp", read_comparator),
    "copy_cell": ("model_copy_cell.sp", read_copy_cell),
    "ota_noise": ("model_ota_noise.sp", read_ota_noise),
    "ota_loop": ("ota_loop.sp", read_ota_loop),
    "comparator_noise": ("model_comparator_noise.sp", read_comparator_noise),
}


def block_run(name, base, header, netlist):
    deck, reader = BLOCKS[name]
    folder = base / name
    log = run(folder, deck_text(BENCHES / deck, header, netlist))
    return reader(folder, log)


def read_block(name, base):
    """The figures of a block run that is already in its folder."""
    folder = base / name
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{folder}: no run log")
    return BLOCKS[name][1](folder, log.read_text())


def block_runs(base, header, netlist, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(block_run, name, base, header, netlist)
                   for name in BLOCKS}
        return {name: future.result() for name, future in futures.items()}


# PARAMETERS FROM THE RUNS

def fit_white_and_flicker(frequency, density, low=1.0, high=1e5):
    """White density and 1/f corner of S(f) = S_w^2 (1 + f_c/f), by least squares on S."""
    white, flicker = fit_power(frequency, density, low, high)
    if white <= 0:
        raise BenchError(f"noise table has no white floor (white {white:.3g})")
    return float(np.sqrt(white)), float(flicker / white)


def fit_power(frequency, density, low=1.0, high=1e5):
    """White and 1/f parts of S(f) = white + flicker/f, by least squares on S."""
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 5:
        raise BenchError(f"fewer than 5 noise points between {low:g} and {high:g} Hz")
    power = density[keep] ** 2
    basis = np.column_stack([np.ones(power.size), 1.0 / frequency[keep]])
    # Relative weights, so that the white floor is not lost under the 1/f points.
    (white, flicker), *_ = np.linalg.lstsq(basis / power[:, None], np.ones(power.size),
                                           rcond=None)
    if not (white >= 0 and flicker >= 0 and white + flicker > 0):
        raise BenchError(f"noise table does not fit white and 1/f noise "
                         f"(white {white:.3g}, 1/f {flicker:.3g})")
    return float(white), float(flicker)


def split_bias_noise(iref, exc, ratio):
    """The core's and each mirror's own part, from I_ref, I_exc and I_exc/I_ref.

    I_ref = core + r and I_exc = core + x, so I_exc/I_ref = x - r and the core's power
    is (S_iref + S_exc - S_ratio)/2. Each argument is a (white, flicker) pair.
    """
    parts = {}
    for index, kind in enumerate(("white", "flicker")):
        core = 0.5 * (iref[index] + exc[index] - ratio[index])
        own_iref, own_exc = iref[index] - core, exc[index] - core
        largest = max(iref[index], exc[index], ratio[index])
        for name, value in (("core", core), ("iref", own_iref), ("exc", own_exc)):
            if value < -0.05 * largest:
                raise BenchError(f"bias noise tables do not split: {name} {kind} "
                                 f"power {value:.3g} against {largest:.3g}")
            parts[name, kind] = max(value, 0.0)
    return parts


def parameters(runs, temp_c):
    noise_values, tables = runs["ota_noise"]
    ota_white, ota_corner = fit_white_and_flicker(*tables["ota"])
    bias = split_bias_noise(*(fit_power(*tables[name]) for name in ("iref", "exc", "ratio")))
    cmp_white, cmp_corner = fit_white_and_flicker(*runs["comparator_noise"], high=1e6)

    isrc = runs["isrc"]
    i_up_long, i_down_long = isrc["iupb"], isrc["idnb"]
    i_int = 0.5 * (i_up_long + i_down_long)
    loop = runs["ota_loop"]
    comparator = runs["comparator"]
    cell = runs["copy_cell"]
    return model.Parameters(
        temp_c=temp_c,
        c_s_pf=noise_values["cs_pf"],
        c_o_pf=noise_values["co_pf"],
        c_int_pf=noise_values["cint_pf"],
        c_hold_pf=cell["gm_over_i"] * cell["iref_na"] * cell["tau_us"] * 1e-3,  # g_m tau
        i_int_na=i_int * 1e9,
        i_exc_ua=noise_values["exc_ua"],
        mismatch_ppm=(i_up_long - i_down_long) / i_int * 1e6,
        slot_up_ppm=(isrc["iupa"] - i_up_long) / i_int * 1e6,
        slot_down_ppm=(isrc["idna"] - i_down_long) / i_int * 1e6,
        slot_short_us=isrc["ta"] * 1e6,
        slot_long_us=isrc["tb"] * 1e6,
        q0_up_fc=isrc["q0_up_fc"],
        q0_down_fc=isrc["q0_down_fc"],
        copy_tau_us=cell["tau_us"],
        copy_gm_over_i_per_v=cell["gm_over_i"],
        droop_ppm_per_us=cell["droop_ppm_per_us"],
        ota_white_nv=ota_white * 1e9,
        ota_corner_hz=ota_corner,
        ota_ugf_mhz=loop["ugf_mhz"],
        ota_a0_db=loop["a0_db"],
        ota_gm_us=loop["gm_us"],
        cmp_delay_ns=0.5 * (comparator["tpd_up_ns"] + comparator["tpd_dn_ns"]),
        cmp_hyst_mv=comparator["hyst_mv"],
        cmp_white_nv=cmp_white * 1e9,
        cmp_corner_hz=cmp_corner,
        core_white_ppb=np.sqrt(bias["core", "white"]) * 1e9,
        core_1hz_ppm=np.sqrt(bias["core", "flicker"]) * 1e6,
        iref_white_ppb=np.sqrt(bias["iref", "white"]) * 1e9,
        iref_1hz_ppm=np.sqrt(bias["iref", "flicker"]) * 1e6,
        exc_white_ppb=np.sqrt(bias["exc", "white"]) * 1e9,
        exc_1hz_ppm=np.sqrt(bias["exc", "flicker"]) * 1e6,
    )


# COMMANDS

def environment():
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def main_model():
    header, netlist, base, temp_c = environment()
    params = parameters(block_runs(base, header, netlist), temp_c)
    model.write_parameters(base / "model_parameters.txt", params)
    resolution = model.resolution(params, RTH_RATIO)
    figures = {"resolution_uv": resolution.resolution_uv,
               "phase_noise_uv": resolution.phase_noise_uv,
               "resolution_phases": resolution.phases}
    for term in model.NOISE_TERMS:
        alone = model.resolution(params, RTH_RATIO, terms=model.Terms.only(term))
        figures[f"noise_{term}_uv"] = alone.resolution_uv
    mains = model.Terms.only(mains_v=model.MAINS_V)
    figures["noise_mains_uv"] = model.resolution(params, RTH_RATIO, terms=mains).resolution_uv
    figures["ratio_error_ppm"] = model.ratio_error_ppm(params, RTH_RATIO)
    figures["hold_leak_fa"] = model.hold_leakage(params) * 1e15
    print_figures({**figures, **params.figures()})
    return 0


def transistor_reading(folder, header, netlist):
    """M of the whole circuit at the corner, 16-packet short mode, decoded by the host."""
    overrides = (f".param rth_ratio={RTH_RATIO}\n"
                 f".param mode1=0 mode0=1\n.param phases=4\n")
    title = f"igualperiod model check: whole circuit at rth_ratio {RTH_RATIO}, MODE 01"
    run(folder, deck_text(trimbench.TOP_DECK, header, netlist, title, overrides))
    times, levels = benchio.after_reset(*benchio.read_edge_dump(folder / "out_edges.txt"))
    benchio.write_record(folder / "out_record.txt", times, levels,
                         0.5 * float(os.environ["SIGNOFF_VLOGIC"]))
    record = host.read_record(folder / "out_record.txt")
    return host.decode(record.times, n_packets=SHORT_PACKETS, skip=8, from_reset=True,
                       late_offset=True)


def agreement_ppm(m_model, m_transistor, rth_ratio=RTH_RATIO):
    """Difference of the two ratio errors in ppm of full scale (M = 1)."""
    return abs((m_model - rth_ratio) - (m_transistor - rth_ratio)) * 1e6


def main_check():
    header, netlist, base, temp_c = environment()

    # The whole circuit takes one core for its whole run, the blocks share the other.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        whole = pool.submit(transistor_reading, base / "whole", header, netlist)
        runs = block_runs(base, header, netlist, workers=1)
        transistor = whole.result()

    params = parameters(runs, temp_c)
    model.write_parameters(base / "model_parameters.txt", params)
    reading = model.short_reading(params, RTH_RATIO, SHORT_PACKETS)
    print_figures({
        "agree_ppm": agreement_ppm(reading.m, transistor.m),
        "m_model": reading.m,
        "m_transistor": transistor.m,
        "error_model_ppm": (reading.m - RTH_RATIO) * 1e6,
        "error_transistor_ppm": (transistor.m - RTH_RATIO) * 1e6,
        "t_off_model_us": reading.t_off * 1e6,
        "t_off_transistor_us": transistor.t_off * 1e6,
        "t_ref_model_us": reading.t_ref * 1e6,
        "t_ref_transistor_us": transistor.t_ref * 1e6,
        "t_x_model_us": reading.t_x * 1e6,
        "t_x_transistor_us": transistor.t_x * 1e6,
    })
    return 0


# SWEEPS
# Long records outside CI, from a parameter file that the model bench wrote. Every point
# is written, failures too, and the command fails if any point does.
LINEARITY_M = np.round(np.arange(0.0, 3.0001, 0.05), 2)
RATIO_LIMIT_PPM = 1000          # the ratio error row, 0.1 % of full scale
MAINS_TEST_HZ = (45.0, 50.0, 55.0, 60.0, 65.0)
WINDOWS_MS = (10, 20, 50, 100, 140)
RESOLUTION_LIMIT_UV = 5.0


def sweep_point(function, *args):
    try:
        return function(*args), None
    except (host.RecordError, model.ParameterError) as problem:
        return None, str(problem)


def linearity(params):
    """Ratio error over M = 0 to 3: within the ratio error row up to full scale, and
    monotonic above it, where no row applies."""
    rows = []
    previous = None
    for m in LINEARITY_M:
        error, problem = sweep_point(model.ratio_error_ppm, params, float(m))
        if problem:
            rows.append(f"{m:5.2f}  {'-':>10}  failed: {problem}")
            previous = None
            continue
        reading = m + error * 1e-6
        if m <= 1.0:
            state = "ok" if abs(error) <= RATIO_LIMIT_PPM else f"over {RATIO_LIMIT_PPM} ppm"
        else:
            state = "ok" if previous is not None and reading > previous else "not monotonic"
        previous = reading
        rows.append(f"{m:5.2f}  {error:10.1f}  {state}")
    return "m  ratio_error_ppm_fs  state (limit up to M = 1, monotonic above)", rows


def mains_rejection(params):
    rows = []
    for hz in MAINS_TEST_HZ:
        terms = model.Terms.only(mains_v=model.MAINS_V, mains_hz=(hz,))
        found, problem = sweep_point(model.resolution, params, RTH_RATIO, model.PRODUCT_PACKETS,
                                     model.WINDOW_S, model.RESOLUTION_CYCLES, terms)
        if problem:
            rows.append(f"{hz:5.1f}  {'-':>10}  {'-':>8}  failed: {problem}")
            continue
        amplitude = model.MAINS_V / np.sqrt(2) * 1e6
        rejection = 20 * np.log10(amplitude / found.resolution_uv)
        rows.append(f"{hz:5.1f}  {found.resolution_uv:10.3f}  {rejection:8.1f}  ok")
    return (f"hz  residual_uv_rms  rejection_db  state  "
            f"({model.MAINS_V * 1e3:g} mV peak on the thermistor wires, rth_ratio {RTH_RATIO})",
            rows)


def resolution_against_window(params):
    """Resolution with every term, without the mains, and without the bias noise too.

    Only windows of whole 50 and 60 Hz cycles reject the mains.
    """
    rows = []
    quiet = model.Terms(mains_v=0.0)
    modulator = model.Terms.only(*(term for term in model.NOISE_TERMS if term != "bias_noise"))
    for window_ms in WINDOWS_MS:
        found = []
        for terms in (model.Terms(), quiet, modulator):
            result, problem = sweep_point(model.resolution, params, RTH_RATIO,
                                          model.PRODUCT_PACKETS, window_ms * 1e-3,
                                          model.RESOLUTION_CYCLES, terms)
            if problem:
                break
            found.append(result.resolution_uv)
        if problem:
            rows.append(f"{window_ms:5d}  failed: {problem}")
            continue
        state = "ok"
        if window_ms == 100 and found[0] > RESOLUTION_LIMIT_UV:
            state = f"over {RESOLUTION_LIMIT_UV:g} uV"
        rows.append(f"{window_ms:5d}  {found[0]:10.3f}  {found[1]:10.3f}  {found[2]:10.3f}  {state}")
    return ("window_ms  resolution_uv  without_mains_uv  without_mains_and_bias_noise_uv  "
            "state (limit at 100 ms)", rows)


def main_sweeps(parameter_path, out_dir):
    params = model.read_parameters(parameter_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    failed = False
    for name, sweep in (("linearity", linearity), ("mains", mains_rejection),
                        ("resolution", resolution_against_window)):
        heading, rows = sweep(params)
        text = "\n".join([f"# {heading}", *rows]) + "\n"
        (out_dir / f"{name}.txt").write_text(text)
        print(f"{name} ({out_dir / name}.txt)\n{text}")
        failed = failed or any(not row.rstrip().endswith("ok") for row in rows)
    return 1 if failed else 0


COMMANDS = {"model": main_model, "check": main_check, "sweeps": main_sweeps}


def main(argv):
    command = argv[1] if len(argv) > 1 else None
    arguments = argv[2:]
    if command not in COMMANDS or len(arguments) != (2 if command == "sweeps" else 0):
        print("usage: python3 -m igualperiod.modelbench {model|check|sweeps PARAMETERS FOLDER}",
              file=sys.stderr)
        return 2
    try:
        return COMMANDS[command](*arguments)
    except (BenchError, host.RecordError, model.ParameterError, KeyError) as problem:
        print(f"{command} bench: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
