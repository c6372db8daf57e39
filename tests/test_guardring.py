import klayout.db as db
import pytest

from pickup import cells, checks, netlist, tech
from pickup.draw import Box, Canvas, DrawError
from pickup.netlist import NetlistError
from pickup.primitives import guardring

from conftest import NETLISTS


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


@pytest.mark.parametrize("case", ["guardring_ptap_w4_h4", "guardring_ntap_w2p5_h1"])
def test_closed_ring_on_its_port(case, tmp_path):
    path, = cells.build([case], NETLISTS, tmp_path / "devices", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for name in ("tap", "li", "met1"):
        polygons = list(region(layout, top, name).merged().each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, name
    port = netlist.read(NETLISTS / f"{case}.spice", case).ports[0]
    assert checks.tap_net_problems(layout, top, [port]) == []
    nwell = region(layout, top, "nwell")
    assert nwell.is_empty() == case.startswith("guardring_ptap")


def test_size_from_name():
    cell = guardring.from_netlist(netlist.read(NETLISTS / "guardring_ntap_w2p5_h1.spice", "guardring_ntap_w2p5_h1"))
    assert (cell.kind, cell.width, cell.height, cell.body) == ("ntap", 2.5, 1.0, "WELL")


def test_ring_cell_holds_no_device():
    with pytest.raises(NetlistError, match="one port and no devices"):
        guardring.from_netlist(netlist.read(NETLISTS / "guardring_ptap_w4_h4_device.spice", "guardring_ptap_w4_h4"))


def test_unknown_kind():
    with pytest.raises(DrawError, match="not one of ptap, ntap"):
        guardring.guardring(Canvas("ring"), Box(0, 0, 1000, 1000), "nokit")


def ring(kind="ptap"):
    canvas = Canvas("ring")
    drawn = guardring.guardring(canvas, Box(0, 0, 2000, 1000), kind)
    canvas.port("B", "met1", drawn.top)
    return canvas, drawn


def test_contacts_along_the_whole_ring():
    canvas, drawn = ring()
    licon = region(canvas.layout, canvas.cell, "licon")
    sides = [Box(drawn.tap.x0, drawn.inner.y1, drawn.tap.x1, drawn.tap.y1),
             Box(drawn.tap.x0, drawn.tap.y0, drawn.tap.x1, drawn.inner.y0),
             Box(drawn.tap.x0, drawn.inner.y0, drawn.inner.x0, drawn.inner.y1),
             Box(drawn.inner.x1, drawn.inner.y0, drawn.tap.x1, drawn.inner.y1)]
    pitch = tech.CUT_RULES["licon"]["size"] + tech.CUT_RULES["licon"]["space"]
    for side in sides:
        inside = licon & db.Region(side.to_db())
        length = max(side.width, side.height)
        assert inside.count() >= length // pitch - 2


def test_gap_of_one_grid_step_is_open():
    canvas, drawn = ring()
    tap = region(canvas.layout, canvas.cell, "tap")
    x = drawn.tap.x0 + 1000
    cut = db.Region(db.Box(x, drawn.inner.y1, x + tech.GRID, drawn.tap.y1))
    assert checks.ring_problems(tap, "tap") == []
    found = checks.ring_problems(tap - cut, "tap")
    assert len(found) == 1 and found[0].endswith("has 0 holes, a closed ring has one")


def test_two_rings_are_two_pieces():
    canvas, drawn = ring()
    tap = region(canvas.layout, canvas.cell, "tap")
    assert checks.ring_problems(tap + tap.moved(10000, 0), "tap") == ["tap is 2 pieces, the cell has 1 ring"]
    assert checks.ring_problems(tap + tap.moved(10000, 0), "tap", 2) == []
    assert checks.ring_problems(tap, "tap", 2) == ["tap is 1 pieces, the cell has 2 rings"]


def test_ring_without_contacts_is_not_on_its_port():
    canvas, drawn = ring()
    canvas.cell.shapes(canvas.index("mcon")).clear()
    assert checks.tap_net_problems(canvas.layout, canvas.cell, ["B"]) == ["the tap's nets are '', not the body ports B"]
    assert checks.tap_net_problems(canvas.layout, canvas.cell, []) == ["no body port is named"]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_reach_is_the_drawn_outline(kind):
    content = Box(0, 0, 2000, 1000)
    drawn = guardring.guardring(Canvas("ring"), content, kind)
    assert (content.x0 - drawn.outline.x0, drawn.outline.x1 - content.x1) == (guardring.reach(kind),) * 2
