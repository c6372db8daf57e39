from dataclasses import replace
from fractions import Fraction

import klayout.db as db
import pytest

from pickup import cells, checks, magic, netlist, tech
from pickup.draw import DrawError
from pickup.netlist import NetlistError
from pickup.primitives import caparray
from pickup.primitives.caparray import Array, Capacitor
from rules import capm

from conftest import NETLISTS

FLYING = "caparray_plvt_w5_l5_c8x8"
VARACTOR = "caparray_varlvt_w10_l10_c49"
PAIRS = [(4, 4), (8, 8), (12, 12), (4, 12), (6, 4), (16, 16)]
SINGLES = [4, 6, 9, 16, 49]


def pair(first, second, part="mim", finger=None, below_ground=()):
    capacitors = (Capacitor("XA", "PA", first), Capacitor("XB", "PB", second))
    return Array(part, 2, 2, capacitors, finger, frozenset(below_ground))


def region_nets(drawn, layers):
    """Net names of the shapes on each layer, through metal and the vias that sit outside capm and cap2m."""
    layout, cell = drawn.canvas.layout, drawn.canvas.cell
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name)

    metals = [layer(name) for name in ("met1", "met2", "met3", "met4", "met5")]
    capm, cap2m = layer("capm"), layer("cap2m")
    # a via over a MIM's dielectric is the MIM's top contact, not a wire to the plate below
    vias = [layer("via1"), layer("via2"), layer("via3") - capm, layer("via4") - cap2m]
    for index, via in enumerate(vias):
        if index >= 2:
            l2n.register(via, f"free{index}")
        l2n.connect(metals[index])
        l2n.connect(via)
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    l2n.connect(metals[-1])
    for index, name in enumerate(("met1", "met2")):
        labels = l2n.make_text_layer(layout.layer(*tech.layer(name, tech.LABEL_DATATYPE)), name + "_label")
        l2n.connect(metals[index], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = {}
    for name in layers:
        region = metals[["met1", "met2", "met3", "met4", "met5"].index(name)]
        found[name] = sorted({net.name or "?" for net in circuit.each_net()
                              if not l2n.shapes_of_net(net, region, True).is_empty()})
    return found


def single(units, top="T"):
    return Array("mim", 2, 2, (Capacitor(top, "B", units),))


def units_by_net(drawn):
    """Each capm's centre, keyed by the net of the met3 plate under it."""
    layout, cell = drawn.canvas.layout, drawn.canvas.cell
    conductors = ["met1", "via1", "met2", "via2", "met3"]
    l2n, regions, circuit = checks.connect(layout, cell, conductors, labelled=("met1", "met2"))
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("capm")))).merged()
    found = {}
    for net in circuit.each_net():
        plate = l2n.shapes_of_net(net, regions["met3"], True)
        for polygon in capm.interacting(plate).each():
            box = polygon.bbox()
            found.setdefault(net.name, []).append((box.center().x, box.center().y))
    return found


def centroid(points):
    return (Fraction(sum(x for x, _ in points), len(points)), Fraction(sum(y for _, y in points), len(points)))


def every_arrangement(array):
    for columns in caparray.arrangements(array.counts):
        yield columns, caparray.draw(array, columns=columns)


@pytest.mark.parametrize("part", ["mim", "stack"])
@pytest.mark.parametrize("counts", PAIRS)
def test_pair_centroids_meet_at_the_centre(counts, part):
    array = pair(*counts, part=part)
    for columns, drawn in every_arrangement(array):
        found = units_by_net(drawn)
        every = [point for points in found.values() for point in points]
        centre = centroid(every)
        for bottom, count in (("PA", counts[0]), ("PB", counts[1])):
            assert len(found[bottom]) == count, (columns, bottom)
            assert centroid(found[bottom]) == centre, (columns, bottom)


@pytest.mark.parametrize("units", SINGLES)
def test_single_centroid_meets_the_centre(units):
    array = single(units)
    for columns, drawn in every_arrangement(array):
        found = units_by_net(drawn)
        every = [point for points in found.values() for point in points]
        assert len(found["B"]) == units
        assert centroid(found["B"]) == centroid(every)


@pytest.mark.parametrize("counts", PAIRS)
def test_dummy_ring_is_complete(counts):
    array = pair(*counts)
    for columns, drawn in every_arrangement(array):
        found = units_by_net(drawn)
        xs = sorted({x for points in found.values() for x, _ in points})
        ys = sorted({y for points in found.values() for _, y in points})
        rows = sum(counts) // columns
        assert (len(xs), len(ys)) == (columns + 2, rows + 2)
        used = {point for net in ("PA", "PB") for point in found[net]}
        grid = {(x, y) for x in xs for y in ys}
        border = {(x, y) for x, y in grid if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
        assert used == grid - border
        dummies = [point for net, points in found.items() if net not in ("PA", "PB") for point in points]
        assert sorted(dummies) == sorted(border)


def test_stack_plates_reach_their_nets():
    found = region_nets(caparray.draw(pair(8, 8, part="stack")), ["met4", "met5"])
    # the dummy units carry no cap2m, so met5 is on the bottom plates alone
    assert found["met5"] == ["PA", "PB"]
    # met4 is the top plates, and the pads at the trunks where met5 goes down to the bottom nets
    assert found["met4"] == ["PA", "PB", "VSS", "XA", "XB"]


def test_stack_sizes_from_schematic():
    stack = caparray.from_netlist(netlist.read(NETLISTS / "caparray_stack_w5_l5_c16.spice", "caparray_stack_w5_l5_c16"))
    # cap2m: 0.14 um inside the capm at the sides and top, and above a via3 row 0.44 um from the capm's bottom
    assert stack.upper == (5 - 0.28, 5 - 0.14 - 0.44)
    assert stack.capacitors == (Capacitor("T", "B", 16),)


def test_rows_are_palindromes():
    assert caparray.draw(pair(8, 8), columns=4).rows == [0, 1, 1, 0]
    assert caparray.order([2, 2]) == [0, 1, 1, 0]
    assert caparray.order([4, 2]) == [0, 1, 0, 0, 1, 0]
    assert caparray.order([2, 1]) == [0, 1, 0]
    assert caparray.order([1, 2]) == [1, 0, 1]
    with pytest.raises(DrawError, match="odd row count"):
        caparray.order([1, 3])


def test_arrangements():
    assert caparray.arrangements([8, 8]) == [2, 4]
    assert caparray.arrangements([49]) == [7, 49]
    # 3 rows and 5 rows would both need the middle
    assert caparray.arrangements([6, 10]) == []
    assert caparray.arrangements([6, 4]) == [2]
    assert caparray.arrangements([3, 5]) == []


@pytest.mark.parametrize("counts, reason", [
    ((3, 5), "leave no row width"),
    ((6, 10), "leave no row width"),
    ((1, 1), "leave no row width"),
])
def test_refused_counts(counts, reason):
    with pytest.raises(DrawError, match=reason):
        pair(*counts)


def test_refused_columns():
    with pytest.raises(DrawError, match="do not keep every capacitor"):
        caparray.draw(pair(8, 8), columns=8)


def test_two_capacitors_share_only_vss():
    finger = (2.1, 2.55)
    shared = (Capacitor("VSS", "B1", 4), Capacitor("VSS", "B2", 4))
    assert Array("nlvt", 2, 2, shared, finger).counts == [4, 4]
    with pytest.raises(DrawError, match="two capacitors share a net"):
        Array("mim", 2, 2, (Capacitor("T", "B1", 4), Capacitor("T", "B2", 4)))


def test_three_capacitors_refused():
    capacitors = tuple(Capacitor(f"X{index}", f"P{index}", 4) for index in range(3))
    with pytest.raises(DrawError, match="one or two capacitors, not 3"):
        Array("mim", 2, 2, capacitors)


def test_pair_wiring_is_equal():
    drawn = caparray.draw(pair(8, 8))
    layout, cell = drawn.canvas.layout, drawn.canvas.cell
    conductors = ["met1", "via1", "met2", "via2", "met3"]
    l2n, regions, circuit = checks.connect(layout, cell, conductors, labelled=("met1", "met2"))
    areas = {}
    for net in circuit.each_net():
        areas[net.name] = {name: l2n.shapes_of_net(net, regions[name], True).area() for name in ("met1", "met2")}
    assert areas["XA"] == areas["XB"]
    assert areas["PA"] == areas["PB"]


def test_below_ground_refused_under_a_pfet():
    finger = (3.9, 5.55)
    with pytest.raises(DrawError, match="XA, which the schematic marks as going below ground"):
        pair(8, 8, "plvt", finger, below_ground={"XA"})
    # the phases drive only gates and MIM plates, which may go below ground
    assert pair(8, 8, "plvt", finger, below_ground={"PA", "PB"}).part == "plvt"
    # a MIM alone may have both plates below ground
    assert pair(8, 8, below_ground={"XA", "PA"}).part == "mim"


def test_nfet_part_needs_its_top_plate_on_the_substrate():
    with pytest.raises(DrawError, match="top plate must be VSS, not T"):
        Array("nlvt", 2, 2, (Capacitor("T", "B", 4),), (1, 2.55))
    with pytest.raises(DrawError, match="VSS, which the schematic marks as going below ground"):
        Array("nlvt", 2, 2, (Capacitor("VSS", "B", 4),), (1, 2.55), frozenset({"VSS"}))


def test_varactor_part_needs_its_well_on_vss():
    with pytest.raises(DrawError, match="n-well sits at VSS, so its capacitor's top plate must be VSS, not T"):
        Array("varlvt", 2, 2, (Capacitor("T", "B", 4),), (1, 1.6))
    varactor = caparray.from_netlist(netlist.read(NETLISTS / f"{VARACTOR}.spice", VARACTOR))
    assert (varactor.finger, varactor.capacitors) == ((10.18, 10.16), (Capacitor("VSS", "VOUT", 49),))
    assert varactor.devices(7) == [magic.Device("cap_var_lvt", 10.18, 10.16, 1)]


def test_shorted_or_grounded_capacitor_refused():
    with pytest.raises(DrawError, match="shorted"):
        single(4, top="B")
    with pytest.raises(DrawError, match="bottom plate on VSS"):
        Array("mim", 2, 2, (Capacitor("T", "VSS", 4),))


def test_sizes_from_schematic():
    array = caparray.from_netlist(netlist.read(NETLISTS / f"{FLYING}.spice", FLYING))
    assert (array.part, array.width, array.length, array.finger) == ("plvt", 5, 5, (5.1, 5.55))
    assert array.capacitors == (Capacitor("X1", "P1", 8), Capacitor("X2", "P2", 8))
    assert array.below_ground == {"P1", "P2"}
    assert array.name == FLYING


@pytest.mark.parametrize("case, cell, reason", [
    ("caparray_well_below_ground", FLYING, "X1, which the schematic marks as going below ground"),
    ("caparray_gate_on_top", FLYING, "gate on P1 and its drain, source and body on X1"),
    ("caparray_few_fingers", FLYING, "4 fingers for 8 units"),
    ("caparray_wrong_unit", "caparray_mim_w5_l5_c16", "not a unit of the name's size"),
    ("caparray_no_ring_port", "caparray_mim_w5_l5_c16", "are not the plates and VSS"),
    ("caparray_mark_unknown", "caparray_mim_w5_l5_c16", "marks Q below ground"),
    ("caparray_varactor_swapped", VARACTOR, "gate on VOUT and its well and substrate on VSS"),
    ("caparray_varactor_few", VARACTOR, "m=48 for 49 units"),
    ("caparray_stack_turned", "caparray_stack_w5_l5_c16", "must be W=4.72 L=4.42"),
    ("caparray_stack_swapped", "caparray_stack_w5_l5_c16", "top plate on B and its bottom plate on T"),
])
def test_refused_schematics(case, cell, reason):
    with pytest.raises((NetlistError, DrawError), match=reason):
        caparray.from_netlist(netlist.read(NETLISTS / f"{case}.spice", cell))


def test_mark_outside_a_subcircuit_refused():
    with pytest.raises(NetlistError, match="inside a .subckt"):
        netlist.parse("* below_ground P1\n.subckt a P1 VSS\n.ends\n")
    with pytest.raises(NetlistError, match="needs nets"):
        netlist.parse(".subckt a P1 VSS\n* below_ground\n.ends\n")


def mos_array(part, finger, devices, width=5, length=5):
    model = caparray.PARTS[part]
    top = "X" if part == "plvt" else "VSS"
    array = Array(part, width, length, (Capacitor(top, "P", 4),), finger)
    columns = caparray.choose_columns(array)
    items = array.devices(columns)
    paths = magic.generate(items, devices)
    return array, [paths[item] for item in items], [magic.geometry(paths[item], item) for item in items], model


def suggestion(refused):
    return float(str(refused.value).split("at least " if "at least" in str(refused.value) else "at most ")[1]
                 .split(" um")[0])


@pytest.mark.parametrize("part", ["nlvt", "plvt", "varlvt"])
def test_too_narrow_a_part_refused(part):
    top = "X" if part == "plvt" else "VSS"
    with pytest.raises(DrawError, match="uncovered; make it at least 5.1 um wide") as refused:
        Array(part, 5, 5, (Capacitor(top, "P", 4),), (5.095, 5.55))
    assert Array(part, 5, 5, (Capacitor(top, "P", 4),), (suggestion(refused), 5.55)).finger == (5.1, 5.55)


@pytest.mark.parametrize("part, least", [("nlvt", 5.55), ("plvt", 5.55), ("varlvt", 5.16)])
def test_too_short_a_part_refused(part, least):
    # a shorter part would put the contacts between its fingers under a capm
    top = "X" if part == "plvt" else "VSS"
    with pytest.raises(DrawError, match=f"lengthen L to at least {least:g} um") as refused:
        Array(part, 5, 5, (Capacitor(top, "P", 4),), (5.1, round(least - 0.01, 2)))
    assert suggestion(refused) == least
    assert Array(part, 5, 5, (Capacitor(top, "P", 4),), (5.1, least)).finger == (5.1, least)


def test_a_wider_part_widens_the_row_pitch():
    narrow = Array("plvt", 5, 5, (Capacitor("X", "P", 4),), (5.1, 5.55))
    wide = Array("plvt", 5, 5, (Capacitor("X", "P", 4),), (5.6, 5.55))
    assert caparray.unit_pitch(wide)[1] - caparray.unit_pitch(narrow)[1] == 500
    assert caparray.unit_pitch(narrow)[0] == caparray.unit_pitch(wide)[0] == 5840


def test_a_longer_part_widens_the_unit_pitch():
    assert caparray.unit_pitch(Array("nlvt", 5, 5, (Capacitor("VSS", "P", 4),), (5.1, 5.6)))[0] == 5890
    assert caparray.unit_pitch(Array("varlvt", 5, 5, (Capacitor("VSS", "P", 4),), (5.1, 5.2)))[0] == 5880


def test_varactors_too_close_to_the_end_dummies_refused_and_the_suggestion_drawn(devices):
    def attempt(length):
        trial = Array("varlvt", 5, 5, (Capacitor("VSS", "P", 4),), (5.1, length))
        items = trial.devices(caparray.choose_columns(trial))
        paths = magic.generate(items, devices)
        return caparray.draw(trial, [paths[item] for item in items],
                             [magic.geometry(paths[item], item) for item in items])

    with pytest.raises(DrawError, match="shorten L to at most") as refused:
        attempt(5.3)
    assert suggestion(refused) == 5.24
    attempt(5.24)
    with pytest.raises(DrawError, match="shorten L"):
        attempt(5.25)


def test_too_long_a_part_refused_and_its_suggestion_drawn(devices):
    array, paths, geometries, _ = mos_array("nlvt", (5.1, 5.8), devices)
    with pytest.raises(DrawError, match="shorten L to at most") as refused:
        caparray.draw(array, paths, geometries)
    assert suggestion(refused) == 5.63
    array, paths, geometries, _ = mos_array("nlvt", (5.1, 5.63), devices)
    caparray.draw(array, paths, geometries)
    array, paths, geometries, _ = mos_array("nlvt", (5.1, 5.64), devices)
    with pytest.raises(DrawError, match="shorten L"):
        caparray.draw(array, paths, geometries)


def test_length_off_the_generators_step_refused():
    with pytest.raises(DrawError, match="give L in steps of 10 nm"):
        Array("nlvt", 5, 5, (Capacitor("VSS", "P", 4),), (5.1, 5.565))


def test_build_check_counts_the_rows_tap_strips(devices):
    array, paths, geometries, _ = mos_array("nlvt", (5.1, 5.55), devices)
    drawn = caparray.draw(array, paths, geometries)
    rows = sum(array.counts) // drawn.columns + 2
    ports = ["P", "VSS"]
    assert cells.problems(drawn.canvas, ports, ["VSS"], rings=1, strips=rows) == []
    for wrong in (rows - 1, rows + 1):
        found = cells.problems(drawn.canvas, ports, ["VSS"], rings=1, strips=wrong)
        assert found == [f"the tap has {rows} pieces besides its rings, the cell has {wrong} tap strips"]


@pytest.mark.parametrize("part, finger", [("nlvt", (5.1, 5.55)), ("plvt", (5.1, 5.55)), ("varlvt", (5.1, 5.16)),
                                          ("nlvt", (5.6, 5.63)), ("plvt", (6, 5.6)), ("varlvt", (5.5, 5.24))])
def test_mos_part_covers_every_capm(devices, part, finger):
    array, paths, geometries, _ = mos_array(part, finger, devices)
    drawn = caparray.draw(array, paths, geometries)
    units = (drawn.columns + 2) * (4 // drawn.columns + 2)
    assert capm.violations(drawn.canvas.layout, drawn.canvas.cell) == ([], units)


@pytest.mark.parametrize("part", ["mim", "stack"])
def test_mim_arrays_meet_capm_10(part):
    drawn = caparray.draw(pair(8, 8, part=part))
    assert capm.violations(drawn.canvas.layout, drawn.canvas.cell)[0] == []


def test_a_generator_that_draws_otherwise_is_refused(devices):
    array, paths, geometries, _ = mos_array("nlvt", (5.1, 5.55), devices)
    taller = [replace(item, bbox=item.bbox.grown(0, 5)) for item in geometries]
    with pytest.raises(DrawError, match="reaches 465 nm above it, where the row expects 5100 nm and 460 nm"):
        caparray.draw(array, paths, taller)
    row = geometries[0]
    stretched = replace(row, contacts=row.contacts[:1] + [box.moved(5, 0) for box in row.contacts[1:]])
    with pytest.raises(DrawError, match="steps 5845 nm from contact to contact, the units 5840 nm"):
        caparray.draw(array, paths, [stretched] + geometries[1:])
