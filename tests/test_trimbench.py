import pytest

from igualperiod import trim, trimbench


# TRIM FLOW

def fake_flow(monkeypatch, tmp_path, untrimmed_na, confirmed_na, direct_na, temp="105"):
    calls = []

    def measure(base, label, header, netlist, temp, code, c_s=None):
        calls.append((label, temp, code))
        i_int = (untrimmed_na if label == "trim_27c" else confirmed_na) * 1e-9
        return trim.Measurement(i_int=i_int, c_s=10e-12, c_o=10e-12 / 12)

    def direct(folder, header, netlist, temp, code):
        calls.append(("direct", temp, code))
        return direct_na * 1e-9

    monkeypatch.setattr(trimbench, "measure", measure)
    monkeypatch.setattr(trimbench, "direct_iint", direct)
    for name, value in (("SIGNOFF_HEADER", "header.sp"), ("SIGNOFF_NETLIST", "cells.sp"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", temp)):
        monkeypatch.setenv(name, value)
    return calls


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.strip().splitlines())}


def test_final_figure_is_the_direct_current_at_the_corner(monkeypatch, tmp_path, capsys):
    calls = fake_flow(monkeypatch, tmp_path, untrimmed_na=540, confirmed_na=501, direct_na=515)
    assert trimbench.main() == 0
    printed = figures(capsys.readouterr().out)

    # 540 nA at code 16 asks for code 24, which every later step uses.
    assert printed["code"] == 24
    assert printed["iint_untrimmed_na"] == pytest.approx(540)
    assert printed["iint_confirm_error_pct"] == pytest.approx(0.2)
    assert printed["iint_na"] == pytest.approx(515)
    assert printed["iint_error_pct"] == pytest.approx(3.0)
    assert calls == [("trim_27c", 27.0, 16), ("confirm_27c", 27.0, 24), ("direct", 105.0, 24)]


@pytest.mark.parametrize("direct_na, error", [(470, 6.0), (530, 6.0)])
def test_error_of_either_sign_is_reported(monkeypatch, tmp_path, capsys, direct_na, error):
    fake_flow(monkeypatch, tmp_path, untrimmed_na=500, confirmed_na=500, direct_na=direct_na)
    trimbench.main()
    assert figures(capsys.readouterr().out)["iint_error_pct"] == pytest.approx(error)


@pytest.mark.parametrize("untrimmed_na", [800, 330])
def test_clamped_code_fails(monkeypatch, tmp_path, capsys, untrimmed_na):
    fake_flow(monkeypatch, tmp_path, untrimmed_na=untrimmed_na, confirmed_na=500, direct_na=500)
    with pytest.raises(trim.TrimError, match="clamped"):
        trimbench.main()
    assert capsys.readouterr().out == ""


# DECK OUTPUT

def test_printed_value_is_read():
    assert trimbench.printed_value("x = 1\niint_na = 498.25\n", "iint_na", "run") == 498.25


@pytest.mark.parametrize("log, message", [
    ("idd_ua = 3\n", "0 values"),
    ("iint_na = 498\niint_na = 499\n", "2 values"),
    ("iint_na = lots\n", "not a number"),
    ("iint_na = -498\n", "must be positive"),
])
def test_missing_or_garbled_value_fails(log, message):
    with pytest.raises(RuntimeError, match=message):
        trimbench.printed_value(log, "iint_na", "run")


@pytest.mark.parametrize("text, level", [("0", False), ("1", True)])
def test_printed_level_is_read(text, level):
    log = f"cmp_high_at_release = {text}\nidd_ua = 81\n"
    assert trimbench.printed_level(log, "cmp_high_at_release", "run") is level


@pytest.mark.parametrize("log, message", [
    ("idd_ua = 81\n", "0 values"),
    ("cmp_high_at_release = 0.5\n", "neither 0 nor 1"),
    ("cmp_high_at_release = high\n", "not a number"),
    ("cmp_high_at_release = 1\ncmp_high_at_release = 0\n", "2 values"),
])
def test_missing_or_garbled_level_fails(log, message):
    with pytest.raises(RuntimeError, match=message):
        trimbench.printed_level(log, "cmp_high_at_release", "run")


def test_isrc_deck_takes_the_code_and_temperature():
    text = trimbench.isrc_deck_text("header.sp", "cells.sp", -40.0, 23)
    lines = text.splitlines()
    assert lines[1:3] == [".include header.sp", ".include cells.sp"]
    end = lines.index(".end")
    assert lines[end - 2:end] == [".temp -40.0", ".param code=23"]
