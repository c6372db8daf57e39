import pytest

from pickup import netlist
from pickup.netlist import NetlistError

from conftest import NETLISTS


def test_reads_xschem_form():
    mirror = netlist.read(NETLISTS / "mirror_nlvt_w2_l1_f4_r1x4.spice", "mirror_nlvt_w2_l1_f4_r1x4")
    assert mirror.ports == ["IN", "OUT", "S", "B"]
    devices = netlist.transistors(mirror)
    assert [(item.name, item.width, item.fingers) for item in devices][:2] == [("XM1", 8, 4), ("XM2", 32, 16)]
    assert devices[1].finger_width == 2


def test_continuation_lines():
    mirror = netlist.read(NETLISTS / "mirror_p_w0p42_l0p35_f2_r1x1.spice", "mirror_p_w0p42_l0p35_f2_r1x1")
    assert netlist.transistors(mirror)[0].fingers == 2


def test_missing(tmp_path):
    with pytest.raises(NetlistError, match="is missing; 'make netlist' writes it"):
        netlist.read(tmp_path / "mirror_nlvt_w2_l1_f4_r1x4.spice", "mirror_nlvt_w2_l1_f4_r1x4")


def test_wrong_cell():
    with pytest.raises(NetlistError, match="holds no .subckt mirror_other"):
        netlist.read(NETLISTS / "mirror_nlvt_w2_l1_f4_r1x4.spice", "mirror_other")


@pytest.mark.parametrize("case, reason", [
    ("garbled_parameter", r"garbled_parameter.spice:2: W: 'eight' is not a number"),
    ("garbled_no_ends", "has no .ends"),
    ("garbled_truncated", "has no .ends"),
    ("ideal_resistor", "'R1' is not a subcircuit instance"),
])
def test_garbled(case, reason):
    with pytest.raises(NetlistError, match=reason):
        netlist.read(NETLISTS / f"{case}.spice", case)


@pytest.mark.parametrize("text, reason", [
    ("XM1 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1\n", "outside any .subckt"),
    (".subckt a X\n.subckt b Y\n", "inside .subckt a"),
    (".ends\n", ".ends without .subckt"),
    ("+ W=1\n", "continuation with nothing before it"),
    (".subckt a X\n.include models\n.ends\n", "has no place"),
    (".subckt a X\nXM1 A B C W=1 D sky130_fd_pr__nfet_01v8\n.ends\n", "needs nets, then a model"),
    (".subckt a X\nXM1 A sky130_fd_pr__nfet_01v8 W=\n.ends\n", "is not name=value"),
])
def test_garbled_text(text, reason):
    with pytest.raises(NetlistError, match=reason):
        netlist.parse(text)


@pytest.mark.parametrize("text, reason", [
    ("XM1 A B C D sky130_fd_pr__nfet_01v8 L=1\n", "has no W"),
    ("XM1 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1.5\n", "nf=1.5"),
    ("XM1 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1 m=2\n", "m=2"),
    ("XM1 A B C sky130_fd_pr__nfet_01v8 W=1 L=1\n", "has 3 terminals"),
    ("XM1 A B C D sky130_fd_pr__nokit W=1 L=1\n", "not a transistor the specification allows"),
    ("XM1 A B C D mirror W=1 L=1\n", "not a transistor the specification allows"),
])
def test_bad_transistors(text, reason):
    subcircuit = netlist.parse(".subckt a A\n" + text + ".ends\n")["a"]
    with pytest.raises(NetlistError, match=reason):
        netlist.transistors(subcircuit)


@pytest.mark.parametrize("text, number", [("2", 2.0), ("0.35", 0.35), ("1u", 1e-6), ("3meg", 3e6), ("-1.5e-3", -1.5e-3)])
def test_values(text, number):
    assert netlist.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "1x", "u", "1..2", "--1"])
def test_bad_values(text):
    with pytest.raises(NetlistError):
        netlist.value(text)
