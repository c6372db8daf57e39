import math

import numpy
import pytest

from pickup.sizing import design, search, specification
from pickup.sizing.design import DesignError, Group, Sizes
from pickup.sizing.search import SearchError

LIMITS = specification.read()
MARGIN = 0.02
TARGET = LIMITS.lowest_output + MARGIN


def test_output_just_under_the_required_level_is_rejected():
    assert search.judge(TARGET - 0.001, TARGET, "min")[2] is False
    assert search.judge(TARGET, TARGET, "min")[2] is True
    assert search.judge(TARGET + 0.001, TARGET, "min")[2] is True


def test_gate_just_over_the_stress_limit_is_rejected():
    assert search.judge(specification.STRESS + 0.010, specification.STRESS, "max")[2] is False
    assert search.judge(specification.STRESS - 0.010, specification.STRESS, "max")[2] is True


def test_a_missing_figure_never_passes():
    assert search.judge(float("nan"), TARGET, "min")[2] is False
    with pytest.raises(SearchError):
        search.judge(1.0, TARGET, "least")
    with pytest.raises(SearchError):
        search.judge(1.0, float("nan"), "min")


def sizes_of(*flying):
    count = len(flying)
    return Sizes.of(flying_units=list(flying), bootstrap_units=[2 * units for units in flying],
                    output_coupling_units=[4] * count, input_coupling_units=[2] * count,
                    input_width=[8] * count, output_width=[20] * count)


def test_ranked_keeps_only_candidates_at_the_required_level():
    sizes = sizes_of(8, 10)
    found = {(Group(), 4): (numpy.array([TARGET - 0.001, TARGET + 0.001]), numpy.array([1e5, 1e5]),
                            numpy.array([True, True]), numpy.array([49, 49]))}
    rows = search.ranked(found, LIMITS, MARGIN, 5, sizes)
    assert [row[3] for row in rows] == [1]


@pytest.mark.parametrize("order", [(6, 12), (12, 6)])
def test_ranked_puts_the_least_area_first_in_either_order(order):
    sizes = sizes_of(*order)
    found = {(Group(), 4): (numpy.array([TARGET + 0.05, TARGET + 0.05]), numpy.array([1e5, 1e5]),
                            numpy.array([True, True]), numpy.array([49, 49]))}
    rows = search.ranked(found, LIMITS, MARGIN, 5, sizes)
    assert [int(sizes.flying_units[row[3]]) for row in rows] == [6, 12]
    assert rows[0][0] < rows[1][0]


def gating_rows(first, second):
    return [{"gating": "cross", "lowest": {"ss_-20 0.45": first}, "r_out": 4e4},
            {"gating": "coupled", "lowest": {"ss_-20 0.45": second}, "r_out": 5e4}]


def test_gating_just_under_the_junction_goal_is_refused():
    rows = gating_rows(specification.JUNCTION - 0.001, specification.JUNCTION + 0.001)
    assert search.choose_gating(rows) == "coupled"
    assert search.choose_gating(rows[::-1]) == "coupled"


def test_gating_with_less_output_impedance_wins_in_either_order():
    rows = gating_rows(0.0, 0.0)
    assert search.choose_gating(rows) == "cross"
    assert search.choose_gating(rows[::-1]) == "cross"


def test_no_gating_allowed_fails():
    with pytest.raises(SearchError, match="no gating"):
        search.choose_gating(gating_rows(-0.5, -0.4))


def test_crossing_of_a_straight_line():
    # 10 uA at 0.8 V falling by 1 uA per 20 mV: 5 uA at 0.9 V, 50 kOhm
    points = (0.8, 0.88, 0.94, 1.0)
    currents = numpy.array([[10e-6 - (point - 0.8) / 0.02 * 1e-6 for point in points]])
    vout, resistance = design.crossing(points, currents, 5e-6)
    assert vout[0] == pytest.approx(0.9)
    assert resistance[0] == pytest.approx(20e3)


def test_crossing_below_the_first_point_fails_any_limit():
    vout, resistance = design.crossing((0.8, 1.0), numpy.array([[1e-6, 0.5e-6]]), 5e-6)
    assert vout[0] < LIMITS.lowest_output and math.isinf(resistance[0])


@pytest.mark.parametrize("points, currents", [
    ((1.0, 0.8), [[1e-6, 2e-6]]),
    ((0.8,), [[1e-6]]),
    ((0.8, 1.0), [[1e-6, 2e-6, 3e-6]]),
])
def test_crossing_refuses_garbled_input(points, currents):
    with pytest.raises(DesignError):
        design.crossing(points, numpy.array(currents), 5e-6)


def test_coupling_takes_the_lesser_layout():
    pair = search.capacitors.area("mim", [4, 4])
    single = 2 * search.capacitors.area("mim", [4])
    assert search.coupling_area("mim", 4) == pytest.approx(min(pair, single))
    # two units make no pair arrangement, only two arrays of one capacitor
    assert search.coupling_area("mim", 2) == pytest.approx(2 * search.capacitors.area("mim", [2]))


def test_crossing_without_a_figure_gives_none():
    vout, resistance = design.crossing((0.8, 1.0), numpy.array([[1e-6, float("nan")], [8e-6, 2e-6]]), 5e-6)
    assert math.isnan(vout[0]) and math.isnan(resistance[0])
    assert vout[1] == pytest.approx(0.9)
    assert search.judge(vout[0], TARGET, "min")[2] is False


def test_ranked_leaves_out_a_candidate_without_an_output_capacitor():
    sizes = sizes_of(8, 10)
    found = {(Group(), 4): (numpy.array([TARGET + 0.05, TARGET + 0.05]), numpy.array([1e5, 1e5]),
                            numpy.array([True, True]), numpy.array([0, 49]))}
    assert [row[3] for row in search.ranked(found, LIMITS, MARGIN, 5, sizes)] == [1]


@pytest.mark.parametrize("order", [(36, 64), (64, 36)])
def test_ranked_counts_the_output_capacitor_in_either_order(order):
    sizes = sizes_of(8, 8)
    found = {(Group(), 4): (numpy.array([TARGET + 0.05, TARGET + 0.05]), numpy.array([1e5, 1e5]),
                            numpy.array([True, True]), numpy.array(order))}
    rows = search.ranked(found, LIMITS, MARGIN, 5, sizes)
    assert [order[row[3]] for row in rows] == [36, 64]


def test_ranked_leaves_out_a_candidate_short_at_another_corner():
    sizes = sizes_of(8, 10)
    found = {(Group(), 4): (numpy.array([TARGET + 0.05, TARGET + 0.05]), numpy.array([1e5, 1e5]),
                            numpy.array([False, True]), numpy.array([49, 49]))}
    assert [row[3] for row in search.ranked(found, LIMITS, MARGIN, 5, sizes)] == [1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ripple_units_take_the_largest_packet_in_either_order(order):
    packets = [("ss_-20", numpy.array([1e-12, 2e-12])), ("ff_85", numpy.array([3e-12, 1e-12]))]
    packets = [packets[index] for index in order]
    units = search.ripple_units(packets, LIMITS)
    each = [float(search.capacitors.Bank("nlvt", 1).farads(1.0, corner)) for corner in ("ss_-20", "ff_85")]
    assert units[0] >= 3e-12 / (LIMITS.ripple * each[1])
    assert units[1] >= 2e-12 / (LIMITS.ripple * each[0])


def test_ripple_units_without_a_packet_fail():
    units = search.ripple_units([("tt_27", numpy.array([float("nan"), -1e-13, 1e-12]))], LIMITS)
    assert list(units[:2]) == [0, 0] and units[2] >= 2
