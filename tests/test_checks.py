import klayout.db as db
import pytest

from pickup import cells, checks, magic, tech
from pickup.draw import Box, Canvas, DrawError
from pickup.magic import Device

from conftest import NETLISTS


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    path, = cells.build(["mirror_nlvt_w2_l1_f4_r1x4"], NETLISTS, folder / "devices", folder)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_built_cell_on_grid_and_labelled(built):
    layout, top = built
    assert checks.off_grid(layout, top) == []
    assert checks.port_problems(layout, top, ["IN", "OUT", "S", "B"]) == []


def test_built_cell_has_no_small_metal(built):
    assert checks.small_metal(*built) == []


def test_metal_area_at_and_just_under_the_limit():
    canvas = Canvas("cell")
    canvas.box("met1", Box(0, 0, 415, 200))
    assert checks.small_metal(canvas.layout, canvas.cell) == []
    canvas.box("met1", Box(1000, 0, 1410, 200))
    assert checks.small_metal(canvas.layout, canvas.cell) == ["met1 at (1000,0;1410,200) is 82000 nm2, under 83000"]


def test_lone_gate_contact_is_small(devices):
    device = Device("nfet_01v8", 0.42, 0.35, 1)
    path = magic.generate([device], devices)[device]
    layout = db.Layout()
    layout.read(str(path))
    assert any(item.startswith("met1") for item in checks.small_metal(layout, layout.top_cell()))


def test_one_nm_off_grid(built):
    layout = built[0].dup()
    copy = layout.top_cell()
    copy.shapes(layout.layer(*tech.layer("met2"))).insert(db.Box(0, 0, 301, 300))
    found = checks.off_grid(layout, copy)
    assert len(found) == 1 and found[0].startswith("69/20")


def test_label_off_grid():
    canvas = Canvas("cell")
    canvas.box("met1", Box(0, 0, 500, 500))
    canvas.cell.shapes(canvas.index("met1", tech.LABEL_DATATYPE)).insert(db.Text("A", db.Trans(db.Vector(102, 100))))
    assert len(checks.off_grid(canvas.layout, canvas.cell)) == 1


def labelled(x):
    canvas = Canvas("cell")
    canvas.box("met1", Box(0, 0, 500, 500))
    canvas.label("met1", "A", x, 250)
    return canvas


def test_label_on_the_metal_edge_and_one_step_past():
    canvas = labelled(500)
    assert checks.port_problems(canvas.layout, canvas.cell, ["A"]) == []
    canvas = labelled(505)
    assert checks.port_problems(canvas.layout, canvas.cell, ["A"]) == ["label A at 505,250 has no met1 under it"]


def test_label_problems():
    canvas = labelled(250)
    canvas.cell.shapes(canvas.index("poly", tech.LABEL_DATATYPE)).insert(db.Text("B", db.Trans(db.Vector(0, 0))))
    canvas.label("met1", "C", 100, 100)
    canvas.label("met1", "A", 200, 200)
    assert checks.port_problems(canvas.layout, canvas.cell, ["A", "D"]) == [
        "label B on 66/5 is not on metal",
        "port A has 2 labels",
        "port D has 0 labels",
        "label C is not a port of cell",
    ]


@pytest.mark.parametrize("box", [Box(0, 0, 101, 100), Box(3, 0, 100, 100)])
def test_canvas_refuses_off_grid(box):
    with pytest.raises(DrawError, match="not on the 5 nm grid"):
        Canvas("cell").box("met1", box)


def test_port_must_be_on_metal():
    with pytest.raises(DrawError, match="must be on metal"):
        Canvas("cell").port("A", "poly", Box(0, 0, 100, 100))


def test_via_stack_meets_enclosure_and_area():
    canvas = Canvas("cell")
    pads = canvas.via("li", "met2", 1000, 1000)
    via = tech.CUT_RULES["via1"]
    assert pads["met1"].width >= via["size"] + 2 * via["below"][0]
    assert pads["met2"].height >= via["size"] + 2 * via["above"][1]
    for metal, pad in pads.items():
        assert pad.width * pad.height >= tech.AREA[metal]
    with pytest.raises(DrawError, match="no via from met2 up to li"):
        canvas.via("met2", "li", 0, 0)


def test_wire_closes_its_corners():
    canvas = Canvas("cell")
    canvas.wire("met2", [(0, 0), (1000, 0), (1000, 2000)], 300)
    merged = list(db.Region(canvas.cell.begin_shapes_rec(canvas.index("met2"))).merged().each())
    assert len(merged) == 1 and merged[0].bbox() == db.Box(-150, -150, 1150, 2150)


@pytest.mark.parametrize("points, width, reason", [
    ([(0, 0), (1000, 0)], 305, "edges off the grid"),
    ([(0, 0), (1000, 10)], 300, "not Manhattan"),
    ([(0, 0)], 300, "two points"),
])
def test_wire_refused(points, width, reason):
    with pytest.raises(DrawError, match=reason):
        Canvas("cell").wire("met1", points, width)
