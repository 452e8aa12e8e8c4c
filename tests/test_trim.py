import subprocess
import sys
from pathlib import Path

import pytest

from igualperiod.trim import (TrimError, compute_code, confirm, iint_from_cs, main, measure_iint,
                              read_periods, trim_scale)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

C_INT = 10e-12
V_HYS = 10e-3
Q_SW = 50e-15
C_S = 10e-12
V_BG = 1.2
R_REF = 4e3
RATIO = 100
I_TARGET = 500e-9


# PERIOD MODEL

def packet_time(charge, i_int, t_d, v_hys):
    return (charge + C_INT * v_hys + Q_SW) / i_int + 2 * t_d


def packet_times(i_int, t_d=100e-9, v_hys=V_HYS, c_s=C_S, c_o=None):
    """Packet times that the tester sees in MODE 01 and MODE 10."""
    c_o = c_s / 12 if c_o is None else c_o
    v_ref = RATIO * i_int * R_REF
    return {
        "t_off1": packet_time(c_o * V_BG, i_int, t_d, v_hys),
        "t_off2": packet_time(2 * c_o * V_BG, i_int, t_d, v_hys),
        "t_ref1": packet_time(c_s * v_ref + c_o * V_BG, i_int, t_d, v_hys),
    }


def measure(periods):
    return measure_iint(periods["t_off1"], periods["t_off2"], periods["t_ref1"], R_REF, V_BG)


SPREADS = {
    "delay 50 ns": {"t_d": 50e-9},
    "delay 250 ns": {"t_d": 250e-9},
    "hysteresis +30 %": {"v_hys": 1.3 * V_HYS},
    "hysteresis -30 %": {"v_hys": 0.7 * V_HYS},
    "C_s +10 %": {"c_s": 1.1 * C_S},
    "C_s -10 %": {"c_s": 0.9 * C_S},
    "C_o/C_s 0.2 % off": {"c_o": 1.002 * C_S / 12},
}

CURRENTS = [(1.07, 23), (1.0, 16), (0.93, 9)]


# MEASUREMENT AND CODE

@pytest.mark.parametrize("spread", SPREADS.values(), ids=SPREADS.keys())
@pytest.mark.parametrize("scale, code", CURRENTS)
def test_current_and_code(spread, scale, code):
    i_true = scale * I_TARGET
    measurement = measure(packet_times(i_true, **spread))
    assert measurement.i_int == pytest.approx(i_true, rel=0.005)
    assert compute_code(measurement.i_int).code == code


@pytest.mark.parametrize("c_s", [0.9 * C_S, 1.1 * C_S])
def test_capacitors(c_s):
    measurement = measure(packet_times(I_TARGET, c_s=c_s))
    assert measurement.c_s == pytest.approx(c_s, rel=1e-9)
    assert measurement.c_o == pytest.approx(c_s / 12, rel=1e-9)


def test_swapped_offset_periods():
    periods = packet_times(I_TARGET)
    with pytest.raises(TrimError, match="t_off2 .* must exceed t_off1"):
        measure_iint(periods["t_off2"], periods["t_off1"], periods["t_ref1"], R_REF, V_BG)


def test_swapped_offset_and_reference():
    periods = packet_times(I_TARGET)
    with pytest.raises(TrimError, match="must exceed t_off1"):
        measure_iint(periods["t_ref1"], periods["t_off2"], periods["t_off1"], R_REF, V_BG)


def test_swapped_doubled_offset_and_reference():
    periods = packet_times(I_TARGET)
    with pytest.raises(TrimError, match="C_s of 5.00 pF"):
        measure_iint(periods["t_off1"], periods["t_ref1"], periods["t_off2"], R_REF, V_BG)


def test_nonpositive_period():
    with pytest.raises(TrimError, match="t_off1"):
        measure_iint(0.0, 4e-6, 6e-6, R_REF, V_BG)


@pytest.mark.parametrize("scale, code, clamped", [
    (1.20, 31, True),
    (1.15, 31, False),
    (0.85, 1, False),
    (0.80, 0, True),
])
def test_code_limits(scale, code, clamped):
    result = compute_code(scale * I_TARGET)
    assert (result.code, result.clamped) == (code, clamped)


def test_code_from_another_code():
    # At code 26 the scale is 1.10, so 5 % low asks for 1.045, between codes 20 and 21.
    assert compute_code(0.95 * I_TARGET, code_now=26).ideal == pytest.approx(20.5, abs=1e-9)
    assert compute_code(0.96 * I_TARGET, code_now=26).code == 22
    assert compute_code(0.94 * I_TARGET, code_now=26).code == 19


# CONFIRMATION

@pytest.mark.parametrize("scale", [1.066, 0.934])
def test_confirmation(scale):
    code = compute_code(measure(packet_times(scale * I_TARGET)).i_int).code
    i_new = scale * I_TARGET * trim_scale(16) / trim_scale(code)
    expected = 100 * (i_new / I_TARGET - 1)
    assert confirm(**packet_times(i_new, t_d=250e-9)) == pytest.approx(expected, abs=1e-6)
    assert abs(expected) < 0.5
    assert (code, expected > 0) == ((23, False) if scale > 1 else (9, True))


# PERIOD RECORD AND COMMAND

def test_read_periods():
    periods = read_periods(CASES / "trim_periods.txt")
    assert periods == pytest.approx(packet_times(1.07 * I_TARGET), rel=1e-15)


def test_garbled_periods():
    with pytest.raises(TrimError, match=r"trim_garbled.txt:2: t_off2 = '4.2 us' is not a number"):
        read_periods(CASES / "trim_garbled.txt")


def test_missing_value():
    with pytest.raises(TrimError, match="no value for t_ref1"):
        read_periods(CASES / "trim_missing.txt")


def test_repeated_value(tmp_path):
    path = tmp_path / "periods.txt"
    path.write_text("t_off1 = 2e-6\nt_off1 = 2e-6\nt_off2 = 4e-6\nt_ref1 = 6e-6\n")
    with pytest.raises(TrimError, match=":2: t_off1 given twice"):
        read_periods(path)


def test_main(capsys):
    assert main([str(CASES / "trim_periods.txt")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["code"] == "23"
    assert float(lines["iint_na"]) == pytest.approx(535.0, abs=1e-3)
    assert float(lines["iint_error_pct"]) == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("name", ["trim_garbled.txt", "trim_missing.txt", "absent.txt"])
def test_main_fails(capsys, name):
    assert main([str(CASES / name)]) == 1
    assert name in capsys.readouterr().err


def test_module_command():
    result = subprocess.run(
        [sys.executable, "-m", "igualperiod.trim", str(CASES / "trim_periods.txt")],
        cwd=ROOT, capture_output=True, text=True, check=True)
    assert "code = 23" in result.stdout.splitlines()


# I_INT FROM A KNOWN C_S

def test_iint_from_cs_matches_the_full_measurement():
    c_s, c_o, v_bg, i_int, rest = 10.4e-12, 10.4e-12 / 12, 1.2, 487e-9, 0.61e-6
    t_off1 = c_o * v_bg / i_int + rest
    t_off2 = 2 * c_o * v_bg / i_int + rest
    measured = iint_from_cs(t_off1, t_off2, c_s, v_bg)
    assert measured.i_int == pytest.approx(i_int, rel=1e-12)
    assert measured.c_o == pytest.approx(c_o, rel=1e-12)


def test_iint_from_cs_refuses_swapped_or_bad_values():
    with pytest.raises(TrimError, match="must exceed"):
        iint_from_cs(4.6e-6, 2.6e-6, 10e-12, 1.2)
    with pytest.raises(TrimError, match="must be positive"):
        iint_from_cs(2.6e-6, 4.6e-6, float("nan"), 1.2)
