import math

import numpy
import pytest

from pickup.ring import bench, currents, measure
from pickup.ring.currents import CurrentsError

CORNERS = bench.corners()
GOOD = "ngspice says hello\nfigure ring_mean -4.4e-05\nfigure switches_mean -4.3e-07\nfigure delivered_mean 4.2e-07\n"


def test_reads_the_figure_lines():
    assert currents.figure_lines(GOOD, "run") == {"ring_mean": -4.4e-5, "switches_mean": -4.3e-7,
                                                  "delivered_mean": 4.2e-7}


@pytest.mark.parametrize("output, reason", [
    (GOOD.replace("figure delivered_mean 4.2e-07\n", ""), "no figure delivered_mean"),
    (GOOD + "figure ring_mean -4.4e-05\n", "printed twice"),
    (GOOD.replace("4.2e-07", "nan"), "not a number"),
    (GOOD.replace("4.2e-07", "1.0.2"), "not a number"),
    (GOOD.replace("figure delivered_mean 4.2e-07", "figure delivered_mean"), "not 'figure NAME VALUE'"),
    (GOOD + "figure vout_mean 1.0\n", "not a figure of this deck"),
])
def test_refuses_a_missing_duplicated_or_garbled_figure(output, reason):
    with pytest.raises(CurrentsError, match=reason):
        currents.figure_lines(output, "run")


def wrdata(path, rows, names=currents.COLUMNS):
    path.write_text(" " + " ".join(names) + "\n" + "".join(" " + " ".join(row) + "\n" for row in rows))
    return path


def rows(count=120):
    return [[f"{index * 1e-9:.6e}"] + ["1.0e-01"] * (len(currents.COLUMNS) - 1) for index in range(count)]


def test_reads_the_wave_file(tmp_path):
    waves = currents.read(wrdata(tmp_path / "currents.txt", rows()))
    assert list(waves) == list(currents.COLUMNS)
    assert waves["time"][-1] == pytest.approx(119e-9)


@pytest.mark.parametrize("change, reason", [
    (lambda table: table[5].__setitem__(3, "abc"), "abc"),
    (lambda table: table[5].__setitem__(3, "nan"), "not finite"),
    (lambda table: table[7].pop(), "columns"),
    (lambda table: table[9].__setitem__(0, table[8][0]), "time does not increase"),
])
def test_refuses_a_garbled_wave_file(tmp_path, change, reason):
    table = rows()
    change(table)
    with pytest.raises(CurrentsError, match=reason):
        currents.read(wrdata(tmp_path / "currents.txt", table))


def test_refuses_a_wave_file_with_other_columns(tmp_path):
    names = currents.COLUMNS[:-1] + ("i(vbogus)",)
    with pytest.raises(CurrentsError, match="the columns are"):
        currents.read(wrdata(tmp_path / "currents.txt", rows(), names))


def made_up(vdl):
    """A delivered current that falls a decade every 115 mV of VDL, as a ring's might."""
    return currents.Figures(vdl=vdl, ring=20e-6, switches=1e-6, delivered=10e-6 * math.exp(-vdl / 0.05),
                            vdl_current=0.0, vin=0.5, complete=True)


def counted(function):
    calls = []

    def evaluate(vdl):
        calls.append(vdl)
        return function(vdl)
    return evaluate, calls


def test_bisection_finds_a_target_just_inside_the_bracket():
    target = made_up(0.0).delivered * (1 - 1e-3)
    evaluate, calls = counted(made_up)
    outcome = currents.bisect(evaluate, 0.0, 0.8, target, 10)
    assert outcome.reached
    assert len(calls) == 2 + 10
    assert outcome.figures.vdl == pytest.approx(-0.05 * math.log(1 - 1e-3), abs=0.8 / 2 ** 10)
    assert outcome.figures.delivered == pytest.approx(target, rel=0.02)
    low, high = outcome.bracket
    assert made_up(low).delivered >= target >= made_up(high).delivered


def test_bisection_finds_a_target_just_inside_the_top_of_the_bracket():
    target = made_up(0.8).delivered * (1 + 1e-3)
    outcome = currents.bisect(made_up, 0.0, 0.8, target, 10)
    assert outcome.reached
    assert outcome.figures.vdl == pytest.approx(0.8, abs=0.8 / 2 ** 10)


def test_bisection_says_so_when_even_the_fastest_ring_is_short():
    target = made_up(0.0).delivered * (1 + 1e-3)
    evaluate, calls = counted(made_up)
    outcome = currents.bisect(evaluate, 0.0, 0.8, target, 10)
    assert not outcome.reached
    assert calls == [0.0]
    assert outcome.figures.vdl == 0.0
    assert "under the target at VDL = 0 V" in outcome.note
    assert "target not reached" in currents.note(outcome)


def test_bisection_says_so_when_the_slowest_ring_still_delivers_too_much():
    target = made_up(0.8).delivered * (1 - 1e-3)
    outcome = currents.bisect(made_up, 0.0, 0.8, target, 10)
    assert not outcome.reached
    assert outcome.figures.vdl == 0.8
    assert "over the target at VDL = 0.8 V" in outcome.note


def test_deck_takes_two_vin_sources_and_moves_vdl(tmp_path):
    plan = currents.SEARCHES[0]
    netlist = tmp_path / "ring.spice"
    text = currents.deck(currents.Run(plan, 0.25, 20e-6), *CORNERS["tt"], netlist=netlist)
    assert "@" not in text.replace("$PDK_ROOT", "")
    assert "Vin vin 0 pwl(0 0 1e-07 0.5)\n" in text
    assert "Vin_switches vin_switches 0 pwl(0 0 1e-07 0.5)\n" in text
    assert "Vdl vdl 0 pwl(0 0 1e-05 0 1.5e-05 0.25)\n" in text
    assert "Xcell1 p1 n1 vin_switches vout cell\n" in text
    assert f".include {netlist}\n" in text
    assert "tran 2e-09 3.5e-05 0 2e-09" in text


def square(time, period, delay):
    return numpy.where(numpy.mod(time - delay, period) < period / 2, 0.8, -0.2)


def test_windowed_means_of_made_up_waves():
    # 2 MHz phases and a VIN current of 10 uA plus a 100 ns triangle of 40 uA at each rise of P1
    period, moved = 500e-9, currents.HOLD + currents.MOVE
    time = numpy.arange(0, moved + 40e-6, 1e-9)
    offset = numpy.mod(time, period)
    spike = numpy.where(offset < 100e-9, 40e-6 * (1 - numpy.abs(offset - 50e-9) / 50e-9), 0.0)
    waves = {"time": time, "v(p1)": square(time, period, 0), "v(n1)": square(time, period, period / 2),
             "v(p2)": square(time, period, period / 4), "v(n2)": square(time, period, 3 * period / 4),
             "i(vin)": -(10e-6 + spike), "i(vin_switches)": numpy.full_like(time, -3e-6),
             "i(vout)": numpy.full_like(time, 2e-6), "i(vdl)": numpy.full_like(time, -1e-9)}
    found = currents.figures(waves, 0.5, 0.3, moved)
    assert found.complete
    assert found.frequency == pytest.approx(2e6, rel=1e-3)
    assert found.ring == pytest.approx(10e-6 + 40e-6 * 50e-9 / period, rel=1e-3)
    assert found.switches == pytest.approx(3e-6)
    assert found.delivered == pytest.approx(2e-6)
    assert found.drift == pytest.approx(0.0, abs=1e-12)
    assert found.vdl_current == pytest.approx(1e-9)
    assert found.phase1 == pytest.approx(180, abs=1) and found.phase2 == pytest.approx(180, abs=1)
    assert found.window >= currents.PERIODS * period * 0.999
    assert found.efficiency == pytest.approx(1.0 * 2e-6 / (0.5 * (14e-6 + 3e-6)), rel=1e-3)


def test_a_ring_too_slow_for_its_window_is_not_complete():
    moved = currents.HOLD + currents.MOVE
    time = numpy.arange(0, moved + 20e-6, 1e-9)
    period = 2e-6
    waves = {name: numpy.full_like(time, -1e-6) for name in currents.COLUMNS}
    waves["time"] = time
    for index, name in enumerate(measure.PHASES):
        waves[f"v({name})"] = square(time, period, index * period / 4)
    found = currents.figures(waves, 0.6, 0.5, moved)
    assert not found.complete
    assert math.isnan(found.frequency)
    assert found.delivered == pytest.approx(-1e-6)


def test_figures_of_a_real_run_agree_with_a_second_calculation(tmp_path, monkeypatch):
    # one short run at tt with VDL at 0 V, where the ring starts in about 2.5 us, releases its start path near 5 us
    # and runs near 1.5 MHz, with the bench's coarser step, which is enough to hold the figures to their own second
    # calculation
    monkeypatch.setattr(currents, "HOLD", 8e-6)
    monkeypatch.setattr(currents, "MOVE", 1e-6)
    monkeypatch.setattr(currents, "SETTLE", 2e-6)
    plan = currents.SEARCHES[0]
    assert plan.corner == "tt" and plan.vin == 0.5
    run = currents.Run(plan, 0.0, 24e-6, 2e-9)
    runner = currents.Runner(tmp_path, 1, CORNERS)
    waves, printed = runner.waves(run)
    found = currents.figures(waves, plan.vin, 0.0, run.moved)
    assert found.complete
    # ngspice's own mean of the ring's current from the end of VDL's move, where the ring is already settled
    assert found.ring == pytest.approx(-printed["ring_mean"], rel=0.03)
    # the cells are still settling for a few microseconds after the move, so the delivered current is held loosely
    assert found.delivered == pytest.approx(printed["delivered_mean"], rel=0.15)
    assert found.ring > 0
    # the frequency from every rise of P1 after the move
    time = waves["time"]
    after = time >= run.moved
    rises = measure.middles(time[after], waves["v(p1)"][after])
    assert found.frequency == pytest.approx((len(rises) - 1) / (rises[-1] - rises[0]), rel=0.02)
    # the efficiency by hand
    assert found.efficiency == pytest.approx(1.0 * found.delivered / (0.5 * (found.ring + found.switches)))


def test_sweep_rows_of_a_slow_ring_and_of_a_failed_run():
    plan = currents.SWEEPS[1][0]
    slow = currents.Figures(vdl=0.55, ring=73e-6, switches=-6e-9, delivered=0.0, vdl_current=9e-9, vin=0.6,
                            complete=False)
    row = currents.sweep_row(plan, 2e-9, slow)
    assert "| 0.55 | 2 | none | 73.000 |" in row and row.count("|") == 12
    failed = currents.sweep_row(plan, 2e-9, "ngspice exited 1")
    assert "failed: ngspice exited 1" in failed and failed.count("|") == 12


def test_frequency_holds_at_a_four_times_finer_step(tmp_path, monkeypatch):
    # the step check's sweep point at the sweeps' step and at a quarter of it, each run short
    monkeypatch.setattr(currents, "HOLD", 8e-6)
    monkeypatch.setattr(currents, "MOVE", 1e-6)
    monkeypatch.setattr(currents, "SETTLE", 2e-6)
    plan, values = currents.SWEEPS[currents.STEP_CHECK[0]]
    vdl = values[currents.STEP_CHECK[1]]
    runner = currents.Runner(tmp_path, 2, CORNERS)
    found = {}
    for step in (currents.SWEEP_STEP, currents.SWEEP_STEP / 4):
        run = currents.Run(plan, vdl, 24e-6, step)
        found[step] = currents.figures(runner.waves(run)[0], plan.vin, vdl, run.moved)
        assert found[step].complete and found[step].frequency > 0
    assert found[currents.SWEEP_STEP].frequency == pytest.approx(found[currents.SWEEP_STEP / 4].frequency, rel=0.05)


def swept_point(vdl, frequency, high=0.6, low=-0.1, phase=180.0, complete=True):
    return currents.Figures(vdl=vdl, ring=1e-6, switches=0.0, delivered=0.0, vdl_current=0.0, vin=0.5,
                            complete=complete, frequency=frequency, phase1=phase, phase2=phase,
                            lowest_high=high, highest_low=low)


@pytest.mark.parametrize("high, low, phase, boosted", [
    (0.55, -0.05, 180.0, True),          # exactly at 1.1 VIN and -0.1 VIN
    (0.549, -0.05, 180.0, False),
    (0.55, -0.049, 180.0, False),
    (0.55, -0.05, 200.0, True),
    (0.55, -0.05, 200.1, False),
])
def test_boosted_point_follows_the_bench_limits(high, low, phase, boosted):
    plan = currents.SWEEPS[0][0]
    assert plan.vin == 0.5
    assert currents.boosted(plan, swept_point(0.2, 1e6, high, low, phase)) == boosted


def test_incomplete_stopped_or_failed_points_are_not_boosted():
    plan = currents.SWEEPS[0][0]
    assert not currents.boosted(plan, swept_point(0.2, 1e6, complete=False))
    assert not currents.boosted(plan, swept_point(0.2, 0.0))
    assert not currents.boosted(plan, "ngspice exited 1")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_boosted_point_in_either_order(order):
    plan = currents.SWEEPS[0][0]
    points = [swept_point(0.2, 2e6), swept_point(0.3, 0.5e6)]
    swept = [(plan, currents.SWEEP_STEP, points[index]) for index in order]
    # a slower point that is not boosted, and one at the finer step, are passed over
    swept.append((plan, currents.SWEEP_STEP, swept_point(0.4, 0.1e6, high=0.3)))
    swept.append((plan, currents.SWEEP_STEP / 4, swept_point(0.35, 0.2e6)))
    chosen = currents.slowest(swept)
    assert chosen[plan.corner][2].vdl == 0.3
