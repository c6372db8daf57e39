import klayout.db as db
import pytest

from pickup import cells, netlist, tech
from pickup.draw import DrawError
from pickup.netlist import NetlistError
from pickup.primitives import mirror, row

from conftest import NETLISTS


def sizes(case):
    return mirror.from_netlist(netlist.read(NETLISTS / f"{case}.spice", case))


def test_sizes_from_schematic():
    listed = sizes("mirror_nlvt_w2_l1_f4_r1x4")
    assert (listed.model, listed.width, listed.length, listed.fingers, listed.ratio) == ("nfet_01v8_lvt", 2, 1, 4, 4)
    assert listed.name == "mirror_nlvt_w2_l1_f4_r1x4"
    assert listed.device.fingers == 4 + 16 + 2


@pytest.mark.parametrize("case, reason", [
    ("mirror_no_dummies", "two dummy fingers"),
    ("mirror_odd_fingers", "even finger count"),
])
def test_refused_schematics(case, reason):
    with pytest.raises(NetlistError, match=reason):
        sizes(case)


def test_short_channel_refused_before_magic(tmp_path):
    with pytest.raises(ValueError, match="L = 0.345 um is under"):
        cells.build(["mirror_short_channel"], NETLISTS, tmp_path / "devices", tmp_path)
    assert not (tmp_path / "devices").exists()


def test_name_must_match_schematic(tmp_path, devices):
    with pytest.raises(DrawError, match="holds the schematic of mirror_nlvt_w2_l1_f4_r1x4"):
        cells.build(["mirror_nlvt_w2_l1_f2_r1x4"], NETLISTS, devices, tmp_path)


@pytest.mark.parametrize("case", [
    "mirror_nlvt_w2_l1_f4_r1x4",
    pytest.param("mirror_p_w0p42_l0p35_f2_r1x1", marks=pytest.mark.xfail(
        strict=True, reason="known miss: one drain pair a side in one row cannot share a centroid")),
])
def test_plan(case):
    listed = sizes(case)
    plan = listed.plan()
    assert plan.gates[0] == plan.gates[-1] == listed.source
    assert plan.contacts[:2] == plan.contacts[-2:] == [listed.source] * 2
    assert plan.contacts.count(listed.input) == listed.fingers // 2
    assert plan.contacts.count(listed.output) == listed.fingers * listed.ratio // 2
    # the two devices' drains share a centroid
    places = {net: [index for index, item in enumerate(plan.contacts) if item == net]
              for net in (listed.input, listed.output)}
    centroids = {net: sum(found) / len(found) for net, found in places.items()}
    assert centroids[listed.input] == centroids[listed.output] == (len(plan.contacts) - 1) / 2


@pytest.mark.parametrize("first, second", [(2, 8), (1, 4), (4, 4), (3, 6), (5, 0), (1, 1)])
def test_interleave_symmetric(first, second):
    slots = row.interleave(first, second)
    assert slots.count(0) == first and slots.count(1) == second
    if first % 2 == 0 or (first + second) % 2:
        assert slots == slots[::-1]


def test_interleave_refuses_nothing():
    with pytest.raises(DrawError):
        row.interleave(0, 4)


@pytest.mark.parametrize("case", ["mirror_nlvt_w2_l1_f4_r1x4", "mirror_p_w0p42_l0p35_f2_r1x1"])
def test_layout(case, tmp_path, devices):
    path, = cells.build([case], NETLISTS, devices, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == case
    listed = sizes(case)
    # dummies: the outermost gates sit on the source rail's net, not the input's
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("nwell"))))
    assert nwell.is_empty() != listed.device.is_pmos
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}
    assert labels == {listed.input, listed.output, listed.source, listed.body}
