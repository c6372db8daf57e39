import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy
import pytest

from pickup.sizing import real, stage
from pickup.sizing.cell import Cell, CellError, simulate

ENTRY = """[[entry]]
corner = "tt"
vin = 0.45
frequency = 2e+06
high = 0.68
low = -0.2
peak_high = 0.7
peak_low = -0.23
precharge_high = 0.53
precharge_low = 0.0
core = 0.37
packet = 7.2e-13
parasitic = 3.0e-13
bootstrap = 4.1e-12
rise = 5e-09
fall = 1.8e-08
current = 1.1e-05
delivered = 2.9e-06
"""


# swing model against the plan's formula by hand

def test_swing_of_the_plan_at_one_point():
    # (3 * 0.45 * 4 pF - 2 * 0.7 pC) / (4 pF + 2 * 0.3 pF) = 4.0 / 4.6 V about VIN / 2
    high, low = stage.swing(0.45, 4e-12, 0.3e-12, 0.7e-12)
    assert high == pytest.approx(0.225 + 2.0 / 4.6, abs=1e-9)
    assert low == pytest.approx(0.225 - 2.0 / 4.6, abs=1e-9)


def test_swing_unloaded_is_two_vin_and_minus_vin():
    high, low = stage.swing(0.5, 3e-12, 0.0, 0.0)
    assert (high, low) == (pytest.approx(1.0), pytest.approx(-0.5))


@pytest.mark.parametrize("arguments", [(0.45, 0.0, 3e-13, 7e-13), (0.45, 4e-12, -1e-15, 7e-13),
                                       (0.45, 4e-12, 3e-13, math.nan)])
def test_swing_refuses_a_bad_input(arguments):
    with pytest.raises(stage.StageError):
        stage.swing(*arguments)


def test_fitted_rails_give_back_the_measured_levels():
    entry = stage.load_table_text(ENTRY)[("tt", 0.45)]
    high, low = entry.model()
    assert (float(high), float(low)) == (pytest.approx(0.68), pytest.approx(-0.2))


# the packet model's stage phase against the same formula, with no switch conducting

def test_cell_stage_levels_match_charge_sharing_with_switches_off():
    flying, node, phase, bootstrap, vin = 2e-12, 0.5e-12, 0.3e-12, 4e-12, 0.45
    cell = Cell(flying=lambda volts: flying + 0 * volts, node=node, phase=phase, bootstrap=bootstrap,
                input_width=1e-9, output_width=1e-9, stages=2, frequency=2e6, edge=10e-9, stage=True,
                high=1.0, low=0.0)
    run = simulate(cell, "tt_27", vin, 1.8, 6, 200)
    # the flying capacitor in series with its node is one more load on the phase
    series = flying * node / (flying + node)
    expected = 3 * vin * bootstrap / (bootstrap + 2 * phase + 2 * series)
    low, high = run.phase_range
    assert float(high[0] - low[0]) == pytest.approx(expected, rel=0.01)
    assert float(high[0] + low[0]) == pytest.approx(vin, abs=0.01)


def test_cell_refuses_a_stage_without_its_bootstrap_or_from_rest():
    with pytest.raises(CellError, match="bootstrap"):
        Cell(flying=lambda volts: 1e-12 + 0 * volts, node=1e-13, stage=True, high=1.0, low=0.0)
    cell = Cell(flying=lambda volts: 1e-12 + 0 * volts, node=1e-13, bootstrap=4e-12, stage=True, high=1.0, low=0.0)
    with pytest.raises(CellError, match="settled"):
        simulate(cell, "tt_27", 0.45, 1.0, 2, 50, rest=True)


# the swing model against ngspice: one stage between two others, each with the design point's cell

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    corners = stage.corners()
    with ThreadPoolExecutor(2) as pool:
        return dict(zip((1.0, 1.3), pool.map(lambda vout: stage.simulate("tt", 0.45, corners, folder, vout=vout),
                                             (1.0, 1.3))))


@pytest.mark.xfail(strict=True, reason="miss:sizing:stage_model_second_stage in signoff/pending: on the second stage the swing, the fitted rails and the packet part from the stage bench at tt by more than the tests allow")
def test_plan_formula_gives_the_simulated_swing_at_tt(measured):
    found = measured[1.0]
    high, low = stage.swing(found["vin"], found["bootstrap"], found["parasitic"], found["packet"])
    assert float(high - low) == pytest.approx(found["high"] - found["low"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="miss:sizing:stage_model_second_stage in signoff/pending: on the second stage the swing, the fitted rails and the packet part from the stage bench at tt by more than the tests allow")
def test_fitted_model_predicts_the_swing_at_a_lighter_packet(measured):
    fitted = stage.Entry(corner="tt", **{name: measured[1.0][name] for name in stage.FIELDS})
    lighter = measured[1.3]
    assert lighter["packet"] < 0.7 * fitted.packet
    high, low = fitted.model(lighter["packet"])
    assert float(high) == pytest.approx(lighter["high"], abs=0.02)
    assert float(low) == pytest.approx(lighter["low"], abs=0.02)


@pytest.mark.xfail(strict=True, reason="miss:sizing:stage_model_second_stage in signoff/pending: on the second stage the swing, the fitted rails and the packet part from the stage bench at tt by more than the tests allow")
def test_delivered_current_is_the_packets_over_time(measured):
    # each of the cell's two sides passes one packet a period, less what its input switch gives back to VIN on the
    # rising edge, about 15% at tt
    found = measured[1.0]
    assert found["delivered"] == pytest.approx(2 * found["packet"] * found["frequency"], rel=0.25)


# the stage table

def test_reads_the_committed_table():
    table = stage.load_table()
    assert {corner for corner, _ in table} == set(stage.corners())
    assert {vin for _, vin in table} == set(stage.INPUTS)


def test_refuses_a_missing_table(tmp_path):
    with pytest.raises(stage.StageError, match="No such file"):
        stage.load_table(tmp_path / "none.toml")


@pytest.mark.parametrize("text, reason", [
    ("", "holds no"),
    ("[[entry]\ncorner = 1\n", "Expected"),
    (ENTRY.replace("packet = 7.2e-13\n", ""), "has no packet"),
    (ENTRY.replace("high = 0.68", "high = nan"), "finite"),
    (ENTRY.replace("high = 0.68", 'high = "0.68"'), "finite"),
    (ENTRY.replace("high = 0.68", "high = -0.3"), "not a running stage"),
    (ENTRY + ENTRY, "appears twice"),
])
def test_refuses_a_garbled_table(tmp_path, text, reason):
    path = tmp_path / "stage.toml"
    path.write_text(text)
    with pytest.raises(stage.StageError, match=reason):
        stage.load_table(path)


def test_entry_not_in_the_table_fails():
    table = stage.load_table_text(ENTRY)
    with pytest.raises(stage.StageError, match="no entry at ss_cold"):
        stage.entry(table, "ss_cold", 0.45)


# the bench's raw data

def waves(swing, points=2000, periods=8):
    time = numpy.linspace(0, periods / 2e6, points)
    square = numpy.sign(numpy.sin(2 * numpy.pi * 2e6 * time + 0.1))
    # the stage's phase inverts its input a tenth of a period later
    later = numpy.sign(numpy.sin(2 * numpy.pi * 2e6 * time + 0.1 - 0.2 * numpy.pi))
    found = {name: numpy.zeros(points) for name in stage.COLUMNS}
    found["time"] = time
    found["v(p1)"] = 0.225 + 0.45 * square
    found["v(p2)"] = 0.225 - swing / 2 * later
    return found


def test_a_stage_just_over_the_least_swing_is_measured():
    found = stage.figures(waves(stage.LEAST_SWING * 0.45 * 1.01), 0.45, 2e6, 2e-12)
    assert found["high"] - found["low"] == pytest.approx(stage.LEAST_SWING * 0.45 * 1.01, rel=0.01)


def test_a_stage_just_under_the_least_swing_is_not_running():
    with pytest.raises(stage.StageError, match="not running"):
        stage.figures(waves(stage.LEAST_SWING * 0.45 * 0.99), 0.45, 2e6, 2e-12)


def test_read_refuses_a_wrong_header_or_a_garbled_line(tmp_path):
    path = tmp_path / "stage.data"
    header = " ".join(("time", *stage.COLUMNS))
    row = " ".join(["1e-9"] + ["0.1"] * len(stage.COLUMNS))
    path.write_text(header.replace("v(p2)", "v(q2)") + "\n" + row + "\n")
    with pytest.raises(stage.StageError, match="header"):
        stage.read(path)
    path.write_text(header + "\n" + row.replace("0.1", "x", 1) + "\n")
    with pytest.raises(stage.StageError, match="numbers"):
        stage.read(path)
    with pytest.raises(stage.StageError, match="cannot be read"):
        stage.read(tmp_path / "none.data")


# the design point on the stage's phases

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lowest_output_in_either_order(order):
    outputs = dict(zip(order, (0.61, 0.95)))
    assert real.lowest(outputs) == (order[0], 0.61)


def test_output_just_under_the_requirement_fails_and_just_over_passes():
    assert not real.judge(1.024, 1.025)
    assert real.judge(1.026, 1.025)
    with pytest.raises(real.RealError):
        real.judge(math.nan, 1.025)


@pytest.mark.xfail(strict=True, reason="miss:sizing:real_phases_first_stage in signoff/pending: the committed "
                                       "figure was made with the first stage's device load on the phase, and the "
                                       "load now comes from the second stage's schematic")
def test_committed_worst_point_follows_from_the_committed_table():
    written = tomllib.loads(real.OUTPUT.read_text())
    group, sizes = real.chosen(real.POINT)
    entry = stage.entry(stage.load_table(), "ss_cold", 0.45)
    values, _ = real.currents(group, sizes, "ss_-20", entry, 2e6)
    vout, _ = real.output(real.POINTS, values)
    assert vout == pytest.approx(written["worst"]["vout_at_2mhz"], abs=1e-3)
    assert written["worst"]["passed"] is False


def test_model_current_follows_ngspice_at_the_fitted_point():
    check = tomllib.loads(real.OUTPUT.read_text())["check"]
    fitted = check["vout_points"].index(1.0)
    assert check["model_currents"][fitted] == pytest.approx(check["ngspice_currents"][fitted], rel=0.25)


@pytest.mark.xfail(strict=True, reason="miss:sizing:stage_model_ss_cold: below VOUT 0.9 V the stage's core node "
                                       "no longer completes its swing at ss_cold and the model stays optimistic")
def test_model_current_follows_ngspice_at_every_check_point():
    check = tomllib.loads(real.OUTPUT.read_text())["check"]
    for model, simulated in zip(check["model_currents"], check["ngspice_currents"]):
        assert model == pytest.approx(simulated, rel=0.25)


def test_a_drive_with_too_few_crossings_fails():
    found = waves(0.8, periods=3)
    with pytest.raises(stage.StageError, match="crosses its middle"):
        stage.figures(found, 0.45, 2e6, 2e-12)


def test_a_cell_on_the_stage_phases_needs_one_vin():
    group, sizes = real.chosen(real.POINT)
    with pytest.raises(real.design.DesignError, match="one VIN"):
        real.design.cell_of(replace(group, stage_phases=True), sizes, "ss_-20")
    cell = real.design.cell_of(replace(group, stage_phases=True), sizes, "ss_-20", vin=0.45)
    assert cell.stage and cell.edge == stage.entry(stage.committed(), "ss_cold", 0.45).edge


def test_an_unknown_sizing_corner_has_no_stage_corner():
    with pytest.raises(stage.StageError, match="no stage corner"):
        stage.corner_of("nokit_27")


def test_capacitance_of_a_length_the_tables_lack():
    from pickup.netlist import Transistor
    from pickup.sizing import devices
    long = Transistor("XM_long", "pfet_01v8_lvt", "D", "G", "S", "B", 10.0, 1.0, 1)
    table = devices.load("pfet_01v8_lvt_l0p5")
    # the gate follows the length from the longest table below it, the drain does not
    assert stage.capacitance(long, "gate_on", "tt_27") == pytest.approx(2 * table.capacitance("gate_on", "tt_27"))
    assert stage.capacitance(long, "drain", "tt_27") == pytest.approx(table.capacitance("drain", "tt_27"))
    listed = Transistor("XM_listed", "pfet_01v8_lvt", "D", "G", "S", "B", 10.0, 0.5, 1)
    assert stage.capacitance(listed, "gate_on", "tt_27") == pytest.approx(table.capacitance("gate_on", "tt_27"))
    unknown = Transistor("XM_unknown", "nokit_fet", "D", "G", "S", "B", 10.0, 1.0, 1)
    with pytest.raises(devices.DeviceError):
        stage.capacitance(unknown, "gate_on", "tt_27")
