import klayout.db as db
import pytest

from pickup import cells, checks, netlist, tech
from pickup.draw import DrawError
from pickup.netlist import NetlistError
from pickup.primitives import switch

from conftest import NETLISTS

OUTPUT_SWITCH = "switch_plvt_w2p5_l0p5_f8_i1000"
GATE = "switch_tg_n_p_w1_l0p35_f2_i100"


def sizes(case):
    return switch.from_netlist(netlist.read(NETLISTS / f"{case}.spice", case))


def built(case, folder, devices):
    path, = cells.build([case], NETLISTS, devices, folder)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_sizes_from_schematic_and_current_from_name():
    listed = sizes(OUTPUT_SWITCH)
    assert (listed.models, listed.width, listed.length, listed.fingers) == (("pfet_01v8_lvt",), 2.5, 0.5, 8)
    assert (listed.current, listed.terminals, listed.gates, listed.bodies) == (1000, ("S", "D"), ("G",), ("B",))
    assert listed.name == OUTPUT_SWITCH
    gate = sizes(GATE)
    assert gate.models == ("nfet_01v8", "pfet_01v8") and gate.gates == ("GN", "GP") and gate.bodies == ("BN", "BP")
    assert gate.name == GATE


def test_least_strap_by_hand():
    # 1000 uA at 2.8 mA/um is 0.357 um, which the 5 nm grid makes 360 nm
    assert switch.least_strap(1000) == 360
    assert switch.least_strap(840) == 300
    assert switch.least_strap(841) == 305


def wide(strap, current=1000, fingers=8):
    return switch.Switch(("pfet_01v8_lvt",), 2.5, 0.5, fingers, current, ("S", "D"), ("G",), ("B",), strap)


def test_strap_at_its_least_is_drawn():
    assert wide(360).problems() == []
    assert wide(0).strap_width == 360


def test_strap_one_grid_step_too_narrow_is_refused():
    with pytest.raises(DrawError, match="a 355 nm strap carries 994 uA, the switch carries 1000 uA and needs 360 nm"):
        switch.draw(wide(355), [None], [None])


def test_strap_never_under_a_rail():
    assert wide(0, current=10).strap_width == 300
    assert wide(300, current=10).problems() == []
    assert wide(295, current=10).problems() == ["a 295 nm strap cannot hold its via1 pads, a rail is 300 nm"]


def test_contact_current_at_and_just_over_a_via():
    # two fingers: the middle contact carries both fingers' current
    assert wide(0, current=290, fingers=2).problems() == []
    found = wide(0, current=291, fingers=2).problems()
    assert found == ["each contact's via1 would carry 291 uA, over 290 uA; give the switch more fingers"]
    assert wide(0, current=290, fingers=1).problems() == []
    assert len(wide(0, current=291, fingers=1).problems()) == 1


@pytest.mark.parametrize("case, error, reason", [
    ("switch_garbled", NetlistError, "'half' is not a number"),
    ("switch_tg_n_p_w1_l0p35_f2_i50", NetlistError, "one NMOS and one PMOS"),
    ("switch_tg_n_p_w1_l0p35_f2_i20", NetlistError, "not in parallel"),
    ("switch_n_w1_l0p35_f2_i10", NetlistError, "a switch has 1 device, found 2"),
    ("diffpair_plvt_w2_l2_f4", NetlistError, "is not switch_"),
])
def test_refused_schematics(case, error, reason, tmp_path):
    with pytest.raises(error, match=reason):
        if case.startswith("switch"):
            cells.build([case], NETLISTS, tmp_path / "devices", tmp_path)
        else:
            switch.from_netlist(netlist.read(NETLISTS / f"{case}.spice", case))
    assert not (tmp_path / "devices").exists()


def test_name_must_match_schematic(tmp_path, devices):
    with pytest.raises(DrawError, match=f"holds the schematic of {OUTPUT_SWITCH}"):
        cells.build(["switch_plvt_w2_l0p5_f8_i1000"], NETLISTS, devices, tmp_path)


def test_output_switch_straps(tmp_path, devices):
    layout, top = built(OUTPUT_SWITCH, tmp_path, devices)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("met2")))).merged()
    # the two straps, each one piece at least as wide as the current asks
    assert metal.count() == 2
    for polygon in metal.each():
        assert polygon.bbox().height() >= 360
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("nwell"))))
    assert not nwell.is_empty()


def test_transmission_gate_rings_and_straps(tmp_path, devices):
    layout, top = built(GATE, tmp_path, devices)
    assert checks.tap_net_problems(layout, top, ["BN", "BP"]) == []
    tap = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("tap"))))
    assert checks.ring_problems(tap, "tap", 2) == []
    # each strap runs unbroken from the NMOS to the PMOS
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("met2")))).merged()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff")))).merged()
    centres = sorted(polygon.bbox().center().x for polygon in diffusion.each())
    assert metal.count() == 2 and len(centres) == 2
    for polygon in metal.each():
        assert polygon.bbox().left < centres[0] and polygon.bbox().right > centres[1]
    # only the PMOS sits in a well
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("nwell")))).merged()
    assert nwell.count() == 1 and diffusion.interacting(nwell).count() == 1
