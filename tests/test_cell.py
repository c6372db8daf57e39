import numpy
import pytest

from pickup.sizing import impedance
from pickup.sizing import cell as cell_module
from pickup.sizing.cell import Cell, CellError, grid, simulate

FLYING = 1e-12


def constant(farads):
    return lambda volts: farads + 0 * volts


def strong(**changes):
    """Switches fully driven, an ideal phase and a clock slow against the switches: the slow-switching limit."""
    values = dict(flying=constant(FLYING), node=1e-15, input_width=4.0, output_width=10.0,
                  input_device="nfet_01v8_lvt_l0p35", output_device="pfet_01v8_l0p35",
                  input_ratio=1.0, output_ratio=1.0, stages=1, frequency=1e6, edge=10e-9)
    values.update(changes)
    return Cell(**values)


def test_slow_switching_limit_agrees_with_seeman_and_sanders():
    # One cell is a doubler on each node: each flying capacitor carries the whole packet of its node, so the
    # cell's output impedance is R_SSL = sum(a^2/(C f)) over its two capacitors with a = 1/2: 1/(2 C f).
    cell = strong()
    points = numpy.array([1.20, 1.25])
    run = simulate(cell, "tt_27", 0.45, points, 4, steps=400)
    currents = run.delivered * cell.frequency
    measured = (points[1] - points[0]) / (currents[0] - currents[1])
    expected = impedance.slow([impedance.Capacitor("one", FLYING, 0.5), impedance.Capacitor("two", FLYING, 0.5)],
                              cell.frequency)
    assert run.resolved.all()
    assert measured == pytest.approx(expected, rel=0.1)


def test_ground_reference_delivers_a_third_less_headroom():
    vin_run = simulate(strong(), "tt_27", 0.45, 1.0, 4, steps=400)
    ground_run = simulate(strong(reference="ground"), "tt_27", 0.45, 1.0, 4, steps=400)
    # headroom over 1.0 V: 0.8 V against 0.35 V
    assert ground_run.delivered[0] < 0.6 * vin_run.delivered[0]


@pytest.mark.parametrize("corner, widths", [("ss_-20", (8.0, 20.0)), ("ff_85", (32.0, 40.0))])
def test_finer_steps_agree(monkeypatch, corner, widths):
    cell = strong(input_ratio=0.8, output_ratio=0.8, frequency=2e6, edge=10e-9, output_device="pfet_01v8_l0p35",
                  input_width=widths[0], output_width=widths[1])
    coarse = simulate(cell, corner, 0.45, 1.0, 4, steps=200)
    monkeypatch.setattr(cell_module, "EDGE_STEPS", 4 * cell_module.EDGE_STEPS)
    fine = simulate(cell, corner, 0.45, 1.0, 4, steps=800)
    assert coarse.resolved.all() and fine.resolved.all()
    assert coarse.delivered[0] == pytest.approx(fine.delivered[0], rel=0.05)


def test_settling_stops_early_or_says_it_did_not_settle():
    cell = strong()
    settled = simulate(cell, "tt_27", 0.45, 1.2, 12, steps=1000, settle=0.01)
    assert settled.settled and settled.periods < 12
    unsettled = simulate(cell, "tt_27", 0.45, 1.2, 2, steps=1000, settle=1e-9)
    assert not unsettled.settled


@pytest.mark.parametrize("changes, message", [
    (dict(gating="sideways"), "unknown gating"),
    (dict(reference="nokit"), "unknown reference"),
    (dict(input_width=0.0), "input_width"),
    (dict(node=float("nan")), "node"),
    (dict(input_ratio=1.01), "coupling ratio"),
    (dict(output_ratio=0.0), "coupling ratio"),
    (dict(edge=0.25e-6, frequency=2e6), "does not fit"),
    (dict(bootstrap=-1e-12), "bootstrap"),
])
def test_refuses_bad_cells(changes, message):
    with pytest.raises(CellError, match=message):
        strong(**changes)


def test_a_step_longer_than_the_switches_time_constant_is_unresolved(monkeypatch):
    # with only one step on each edge, 400 um of output switch fully on empties a 1 pF node far within it
    monkeypatch.setattr(cell_module, "EDGE_STEPS", 1)
    run = simulate(strong(output_width=400.0, input_width=200.0), "tt_27", 0.45, 1.2, 1, steps=20)
    assert not run.resolved.any()


def test_grid_resolves_each_edge():
    cell = strong(frequency=2e6, edge=10e-9)
    times = grid(cell, 100)
    assert times[0] == 0 and times[-1] == pytest.approx(cell.period)
    assert numpy.all(numpy.diff(times) > 0)
    for start in (0.0, cell.period / 2):
        on_edge = (times >= start) & (times < start + cell.edge)
        assert on_edge.sum() == cell_module.EDGE_STEPS


def test_refuses_too_few_steps():
    with pytest.raises(CellError, match="steps"):
        simulate(strong(), "tt_27", 0.45, 1.0, 1, steps=10)
