import klayout.db as db
import pytest

from pickup import cells, checks, magic, netlist, tech
from pickup.draw import DrawError
from pickup.netlist import NetlistError
from pickup.primitives import diffpair

from conftest import NETLISTS

LISTED = "diffpair_plvt_w2_l2_f4"
ACCEPTED = range(4, diffpair.MAX_FINGERS + 1, 4)


def sizes(case):
    return diffpair.from_netlist(netlist.read(NETLISTS / f"{case}.spice", case))


def small_pair(fingers):
    return diffpair.Pair("nfet_01v8", 0.42, 0.35, fingers, ("INA", "INB"), ("DA", "DB"), "TAIL", "B")


def drawn(pair, devices):
    device = pair.device
    path = magic.generate([device], devices)[device]
    return diffpair.draw(pair, path, magic.geometry(path, device))


def moments(fingers, net):
    pads = [pad for name, pad in fingers if name == net]
    xs = [pad.x0 + pad.x1 for pad in pads]
    ys = [pad.y0 + pad.y1 for pad in pads]
    # twice the centre of each pad, so sums stay whole numbers of nm
    return (sum(xs), sum(ys), sum(x * x for x in xs), sum(y * y for y in ys), sum(x * y for x, y in zip(xs, ys)))


def test_sizes_from_schematic():
    pair = sizes(LISTED)
    assert (pair.model, pair.width, pair.length, pair.fingers) == ("pfet_01v8_lvt", 2, 2, 4)
    assert (pair.gates, pair.drains, pair.tail, pair.body) == (("INA", "INB"), ("DA", "DB"), "TAIL", "B")
    assert pair.name == LISTED
    assert pair.device.fingers == 4 + 2


@pytest.mark.parametrize("case, reason", [
    ("diffpair_odd_fingers", "4 to 32 fingers a side in steps of 4, not 3"),
    ("diffpair_six_fingers", "4 to 32 fingers a side in steps of 4, not 6"),
    ("diffpair_too_many_fingers", "4 to 32 fingers a side in steps of 4, not 36"),
    ("diffpair_no_dummies", "four dummy fingers"),
    ("diffpair_unequal_sides", "XM1 has 4 fingers, XM2 8"),
    ("diffpair_two_tails", "do not share a tail"),
])
def test_refused_schematics(case, reason):
    with pytest.raises(NetlistError, match=reason):
        sizes(case)


@pytest.mark.parametrize("fingers", [2, 3, 6, 36])
def test_refused_finger_counts(fingers):
    with pytest.raises(DrawError, match=f"in steps of 4, not {fingers}"):
        small_pair(fingers)


def test_garbled_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="has no .ends"):
        cells.build(["diffpair_garbled"], NETLISTS, tmp_path / "devices", tmp_path)
    assert not (tmp_path / "devices").exists()


def test_name_must_match_schematic(tmp_path, devices):
    with pytest.raises(DrawError, match=f"holds the schematic of {LISTED}"):
        cells.build(["diffpair_plvt_w2_l2_f8"], NETLISTS, devices, tmp_path)


@pytest.mark.parametrize("units", [fingers // 2 for fingers in ACCEPTED])
def test_each_row_holds_as_many_a_as_b(units):
    first, second = diffpair.pattern(units)
    assert first.count("A") == first.count("B") == second.count("A") == units // 2
    assert all(one != other for one, other in zip(first, second))


def test_rows_and_dummies():
    pair = small_pair(8)
    plans = pair.plans()
    assert len(plans) == 2
    for plan in plans:
        assert plan.gates[0] == plan.gates[-1] == pair.tail
        assert plan.contacts[:2] == plan.contacts[-2:] == [pair.tail] * 2
        assert len(plan.gates) == pair.device.fingers
    # one gate a pair of fingers: ABBA over BAAB
    assert [plan.gates[1:-1:2] for plan in plans] == [["INA", "INB", "INB", "INA"], ["INB", "INA", "INA", "INB"]]


@pytest.mark.parametrize("fingers", ACCEPTED)
def test_centroids_coincide(fingers, devices):
    pair = small_pair(fingers)
    result = drawn(pair, devices)
    assert len(result.fingers) == 2 * fingers == 2 * (pair.device.fingers - 2)
    first, second = moments(result.fingers, "INA"), moments(result.fingers, "INB")
    count = fingers
    for axis in range(2):
        # sums of twice the centre: within the grid means within 2 * GRID * count
        assert abs(first[axis] - second[axis]) <= 2 * tech.GRID * count, (fingers, axis)


@pytest.mark.parametrize("fingers", [count for count in ACCEPTED if count % 8 == 0])
def test_second_moments_cancel_at_multiples_of_eight(fingers, devices):
    first, second = (moments(drawn(small_pair(fingers), devices).fingers, net) for net in ("INA", "INB"))
    assert first[2:] == second[2:]


def test_second_moment_left_at_four(devices):
    # one pair a side a row: the cross term x * y is the one gradient term left
    first, second = (moments(drawn(small_pair(4), devices).fingers, net) for net in ("INA", "INB"))
    assert first[2:4] == second[2:4] and first[4] != second[4]


def per_net(layout, cell):
    """Metal area and via count of each labelled net, through li, met1, met2 and met3."""
    l2n, regions, circuit = checks.connect(layout, cell, ["li", "mcon", "met1", "via1", "met2", "via2", "met3"],
                                           ("met1", "met2"))
    found = {}
    for net in circuit.each_net():
        if net.name:
            shapes = {name: l2n.shapes_of_net(net, region, True) for name, region in regions.items()}
            found[net.name] = {name: shape.area() if name.startswith("met") else shape.count()
                               for name, shape in shapes.items()}
    return found


def test_equal_wiring_and_vias_to_each_side(tmp_path, devices):
    path, = cells.build([LISTED], NETLISTS, devices, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    found = per_net(layout, layout.top_cell())
    assert set(found) == {"INA", "INB", "DA", "DB", "TAIL", "B"}
    assert found["DA"] == found["DB"]
    assert found["INA"] == found["INB"]
    # a drain contact each pair of fingers, a gate stub each finger, two links each net
    assert (found["DA"]["via1"], found["DA"]["via2"], found["INA"]["via1"], found["INA"]["via2"]) == (2, 2, 4, 2)


def test_pmos_pair_sits_in_its_well(tmp_path, devices):
    path, = cells.build([LISTED], NETLISTS, devices, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("nwell")))).merged()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
    assert nwell.count() == 1 and (diffusion - nwell).is_empty()
