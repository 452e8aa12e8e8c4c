from pathlib import Path

import pytest

from igualperiod.routed import NetlistError, main, read_cdl, read_spef_caps, write_spice

CASES = Path(__file__).parent / "cases"
CDL = CASES / "routed_small.cdl"
PORTS = ["z", "a", "q[0]", "VDD", "VSS"]

# The parasitics of routed_small.cdl in the form of the flow's SPEF, written here
# and not extracted.
SPEF_TEXT = """\
*SPEF "ieee 1481-1999"
*DESIGN "small"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 n\\[1\\]
*2 q[0]
*3 clk

*PORTS
a I
q[0] O
z O

*D_NET *1 0.0012
*CONN
*I *4:Y O *D sg13g2_inv_1
*END

*D_NET *2 0.0025
*END

*D_NET *3 0.004
*END

*D_NET a 0.0003
*END

*D_NET z 0.05
*END
"""

EXPECTED = """\
* small as routed by the stock OpenROAD flow, written by igualperiod.routed from
* its CDL netlist and SPEF. Every net carries its extracted capacitance to VSS.
.subckt small z a q_0_ VDD VSS
X_1_ n_1_ a VDD VSS sg13g2_inv_1
Xq_0___DFF_PN0_ q_0_ clk n_1_ VDD VSS sg13g2_dfrbpq_1
Xload _unconnected_0 clk VDD VSS sg13g2_buf_1
X_2_ z q_0_ VDD VSS sg13g2_buf_2
XWIRE1 n_1_ VSS cparasitic C=1.2000f
XWIRE2 a VSS cparasitic C=0.3000f
XWIRE3 q_0_ VSS cparasitic C=2.5000f
XWIRE4 clk VSS cparasitic C=4.0000f
XWIRE5 z VSS cparasitic C=50.0000f
.ends small
"""


def small_spef(tmp_path):
    path = tmp_path / "small.spef"
    path.write_text(SPEF_TEXT)
    return path


def converted(tmp_path, cdl=CDL, spef=None, ports=PORTS):
    spef = spef or small_spef(tmp_path)
    name, cdl_ports, instances = read_cdl(cdl)
    output = tmp_path / "small.spice"
    write_spice(name, cdl_ports, instances, read_spef_caps(spef), ports, output)
    return output.read_text()


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


# KNOWN ANSWER

def test_small_netlist(tmp_path):
    assert converted(tmp_path) == EXPECTED


def test_cdl_reading():
    name, ports, instances = read_cdl(CDL)
    assert name == "small"
    assert ports == ["a", "q[0]", "z", "VDD", "VSS"]
    assert instances[1] == ("Xq\\[0\\]$_DFF_PN0_", ["q[0]", "clk", "n\\[1\\]", "VDD", "VSS"],
                            "sg13g2_dfrbpq_1")


@pytest.mark.parametrize("unit, farads", [("1 PF", 2.5e-15), ("1 FF", 2.5e-18), ("10 FF", 2.5e-17)])
def test_capacitance_unit(tmp_path, unit, farads):
    caps = read_spef_caps(edited(tmp_path, small_spef(tmp_path), "*C_UNIT 1 PF", f"*C_UNIT {unit}"))
    assert caps["q[0]"] == pytest.approx(farads, rel=1e-12)
    assert caps["z"] == pytest.approx(20 * farads, rel=1e-12)


def test_port_order_follows_the_deck(tmp_path):
    text = converted(tmp_path, ports=["VSS", "VDD", "q[0]", "a", "z"])
    assert ".subckt small VSS VDD q_0_ a z\n" in text


def test_command_line(tmp_path, capsys):
    output = tmp_path / "small.spice"
    assert main([str(CDL), str(small_spef(tmp_path)), str(output), "--ports", " ".join(PORTS)]) == 0
    assert output.read_text() == EXPECTED
    assert "4 instances" in capsys.readouterr().out


# BROKEN INPUTS

@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *2 0.0025", "*D_NET *2 0.0o25", "not a number"),
    ("*D_NET *2 0.0025", "*D_NET *2 -0.0025", "not a capacitance"),
    ("*D_NET *2 0.0025", "*D_NET *9 0.0025", "not in the name map"),
    ("*D_NET *2 0.0025", "*D_NET *2", "expected"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PFX", "capacitance unit"),
    ("*C_UNIT 1 PF\n", "", "before \\*C_UNIT"),
    ("*D_NET *3 0.004", "*D_NET *2 0.004", "appears twice"),
])
def test_garbled_spef(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_spef_caps(edited(tmp_path, small_spef(tmp_path), old, new))


def test_spef_net_missing_from_netlist(tmp_path):
    spef = edited(tmp_path, small_spef(tmp_path), "*3 clk", "*3 clock")
    with pytest.raises(NetlistError, match="netlist lacks: clock"):
        converted(tmp_path, spef=spef)


def test_net_without_capacitance(tmp_path):
    spef = edited(tmp_path, small_spef(tmp_path), "*D_NET *3 0.004\n*END\n", "")
    with pytest.raises(NetlistError, match="no capacitance for clk"):
        converted(tmp_path, spef=spef)


@pytest.mark.parametrize("old, new, message", [
    (".ENDS small", "", "no whole subcircuit"),
    (".SUBCKT small a q[0] z", "X_0_ a b VDD VSS sg13g2_inv_1\n.SUBCKT small a q[0] z",
     "outside the subcircuit"),
    ("X_2_ z q[0] VDD VSS sg13g2_buf_2", "X_2_ sg13g2_buf_2", "without nets or cell"),
    ("X_2_ z q[0] VDD VSS sg13g2_buf_2", "M_2_ z q[0] VDD VSS sg13g2_buf_2", "unexpected line"),
    (".ENDS small", ".ENDS small\n.SUBCKT other a\n.ENDS other", "a second subcircuit"),
])
def test_garbled_cdl(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_cdl(edited(tmp_path, CDL, old, new))


def test_ports_that_are_not_the_netlists(tmp_path):
    with pytest.raises(NetlistError, match="are not the netlist's"):
        converted(tmp_path, ports=["z", "a", "VDD", "VSS"])


def test_names_that_collide(tmp_path):
    cdl = edited(tmp_path, CDL, "Xload _unconnected_0 clk", "Xload n_1_ clk")
    with pytest.raises(NetlistError, match="both become n_1_"):
        converted(tmp_path, cdl=cdl)


def test_missing_files(tmp_path, capsys):
    with pytest.raises(NetlistError, match="no CDL netlist"):
        read_cdl(tmp_path / "absent.cdl")
    with pytest.raises(NetlistError, match="no SPEF file"):
        read_spef_caps(tmp_path / "absent.spef")
    assert main([str(tmp_path / "absent.cdl"), str(small_spef(tmp_path)), str(tmp_path / "out.spice"),
                 "--ports", " ".join(PORTS)]) == 1
    assert "no CDL netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
