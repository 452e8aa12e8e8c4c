import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# TRIM CONSTANTS
CODE_MIN = 0
CODE_MAX = 31
CODE_NOMINAL = 16
I_TARGET = 500e-9           # A
R_REF = 4e3                 # tester's precision resistor, ohm
V_BG = 1.2                  # V
MIRROR_RATIO = 100          # I_exc/I_int
PEDESTAL_UNITS = 12         # C_s/C_o
C_S_NOMINAL = 10e-12        # F
C_S_SPREAD = 0.25           # MIM spread with margin
PERIOD_NAMES = ("t_off1", "t_off2", "t_ref1")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    i_int: float            # A
    c_s: float              # F
    c_o: float


@dataclass(frozen=True)
class Code:
    code: int
    ideal: float            # unrounded, unclamped code
    clamped: bool


# MEASUREMENT

def measure_iint(t_off1, t_off2, t_ref1, r_ref, v_bg, ratio=MIRROR_RATIO, units=PEDESTAL_UNITS):
    """I_int from the MODE 01 and MODE 10 offset packets and the MODE 01 reference packet."""
    for name, value in (("t_off1", t_off1), ("t_off2", t_off2), ("t_ref1", t_ref1),
                        ("r_ref", r_ref), ("v_bg", v_bg), ("ratio", ratio), ("units", units)):
        if not (math.isfinite(value) and value > 0):
            raise TrimError(f"{name} = {value!r} must be positive")

    # Delay, hysteresis and switch charge are common to both offset packets, so they
    # cancel in the difference. A swapped pair would give a negative current.
    if t_off2 <= t_off1:
        raise TrimError(f"t_off2 ({t_off2!r} s) must exceed t_off1 ({t_off1!r} s), "
                        f"since MODE 10 doubles the pedestal")
    if t_ref1 <= t_off1:
        raise TrimError(f"t_ref1 ({t_ref1!r} s) must exceed t_off1 ({t_off1!r} s)")

    # A C_s far outside the MIM spread means that t_off2 and t_ref1 were swapped,
    # which would otherwise pass as a current four times too low.
    c_s = (t_ref1 - t_off1) / (ratio * r_ref)
    if abs(c_s / C_S_NOMINAL - 1) > C_S_SPREAD:
        raise TrimError(f"C_s of {c_s * 1e12:.2f} pF is more than {C_S_SPREAD:.0%} from "
                        f"{C_S_NOMINAL * 1e12:.0f} pF, so t_ref1 or r_ref is wrong")
    c_o = c_s / units
    i_int = c_o * v_bg / (t_off2 - t_off1)
    return Measurement(i_int=i_int, c_s=c_s, c_o=c_o)


def iint_from_cs(t_off1, t_off2, c_s, v_bg, units=PEDESTAL_UNITS):
    """I_int from the two offset packets with a C_s already measured at this code's trim."""
    for name, value in (("t_off1", t_off1), ("t_off2", t_off2), ("c_s", c_s), ("v_bg", v_bg)):
        if not (math.isfinite(value) and value > 0):
            raise TrimError(f"{name} = {value!r} must be positive")
    if t_off2 <= t_off1:
        raise TrimError(f"t_off2 ({t_off2!r} s) must exceed t_off1 ({t_off1!r} s), "
                        f"since MODE 10 doubles the pedestal")
    c_o = c_s / units
    return Measurement(i_int=c_o * v_bg / (t_off2 - t_off1), c_s=c_s, c_o=c_o)


def trim_scale(code):
    """R_t/R0 at a trim code."""
    return 0.84 + 0.01 * code


def compute_code(i_int, code_now=CODE_NOMINAL, i_target=I_TARGET):
    if not (math.isfinite(i_int) and i_int > 0):
        raise TrimError(f"i_int = {i_int!r} must be positive")
    if code_now not in range(CODE_MIN, CODE_MAX + 1):
        raise TrimError(f"code_now = {code_now!r} is outside {CODE_MIN} to {CODE_MAX}")

    # I_int goes as 1/R_t, so a high current asks for a higher code.
    ideal = (trim_scale(code_now) * i_int / i_target - 0.84) / 0.01
    nearest = math.floor(ideal + 0.5)
    code = min(max(nearest, CODE_MIN), CODE_MAX)
    return Code(code=code, ideal=ideal, clamped=code != nearest)


def error_pct(i_int, i_target=I_TARGET):
    return 100.0 * (i_int / i_target - 1.0)


def confirm(t_off1, t_off2, t_ref1, r_ref=R_REF, v_bg=V_BG, i_target=I_TARGET,
            ratio=MIRROR_RATIO, units=PEDESTAL_UNITS):
    """Error of I_int in % against its target, from periods measured at the new code."""
    measurement = measure_iint(t_off1, t_off2, t_ref1, r_ref, v_bg, ratio, units)
    return error_pct(measurement.i_int, i_target)


# PERIOD RECORD

def read_periods(path):
    """Packet times t_off1, t_off2 and t_ref1 (s) from lines 'name = value'."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue

        name, value = parse_assignment(content, f"{path}:{number}")
        if name in values:
            raise TrimError(f"{path}:{number}: {name} given twice")
        values[name] = value

    missing = [name for name in PERIOD_NAMES if name not in values]
    if missing:
        raise TrimError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name] for name in PERIOD_NAMES}


def parse_assignment(content, where):
    name, equals, text = content.partition("=")
    name = name.strip()
    text = text.strip()
    if not equals or not name or not text:
        raise TrimError(f"{where}: expected 'name = value', found {content!r}")
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: {name} = {text!r} is not finite")
    return name, value


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m igualperiod.trim",
        description="Trim code of the integration current from measured packet times.")
    parser.add_argument("periods", help="record of t_off1, t_off2 and t_ref1 in seconds")
    parser.add_argument("--code-now", type=int, default=CODE_NOMINAL,
                        help="trim code at which the periods were measured")
    parser.add_argument("--r-ref", type=float, default=R_REF, help="ohm")
    parser.add_argument("--v-bg", type=float, default=V_BG, help="V")
    parser.add_argument("--i-target", type=float, default=I_TARGET, help="A")
    arguments = parser.parse_args(argv)

    try:
        periods = read_periods(arguments.periods)
        measurement = measure_iint(periods["t_off1"], periods["t_off2"], periods["t_ref1"],
                                   arguments.r_ref, arguments.v_bg)
        code = compute_code(measurement.i_int, arguments.code_now, arguments.i_target)
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if code.clamped:
        print(f"trim: code {code.ideal:.1f} clamped to {code.code}", file=sys.stderr)
    print(f"code = {code.code}")
    print(f"iint_na = {measurement.i_int * 1e9:.4f}")
    print(f"iint_error_pct = {error_pct(measurement.i_int, arguments.i_target):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
