import math
import subprocess
import sys

import numpy
import pytest

from pickup.ring import measure
from pickup.ring.measure import MeasureError

PERIOD = 500e-9
RISE = 10e-9
FALL = 20e-9
VIN = 0.45
HIGH = 0.8
LOW = -0.2
CURRENT = 5e-6
# a 10 ns triangle of 40 uA at each rise of p1, where the steps are shortest
SPIKE = 40e-6
AVERAGE = CURRENT + SPIKE * RISE / 2 / PERIOD
SETTLE = 30e-6
NAMES = ["time", "v(p1)", "v(n1)", "v(p2)", "v(n2)", "i(vin)"]
TYPES = ["time", "voltage", "voltage", "voltage", "voltage", "current"]


def trapezoid(time, delay, rise, fall):
    """0 to 1 and back once a period, rising from delay."""
    offset = numpy.mod(time - delay, PERIOD)
    half = PERIOD / 2
    return numpy.select([offset < rise, offset < half, offset < half + fall],
                        [offset / rise, 1.0, 1 - (offset - half) / fall], 0.0)


def ring(end=60e-6, begin=0.0, growth=20e-6, phase1=180.0, phase2=180.0, highs=None, lows=None, rise=RISE,
         fall=FALL):
    """Ideal phases: p2 a quarter period after p1, each n phase degrees after its p."""
    highs = {name: HIGH for name in measure.PHASES} | (highs or {})
    lows = {name: LOW for name in measure.PHASES} | (lows or {})
    delays = {"p1": 0.0, "n1": phase1 / 360 * PERIOD, "p2": PERIOD / 4, "n2": PERIOD / 4 + phase2 / 360 * PERIOD}

    # every corner of every wave, and uneven steps between them
    corners = [0.0, rise, RISE / 2, PERIOD / 2, PERIOD / 2 + fall]
    periods = numpy.arange(round(end / PERIOD) + 1) * PERIOD
    times = [periods[:, None] + numpy.mod(numpy.add.outer(list(delays.values()), corners), PERIOD).ravel()]
    times.append(periods[:, None] + numpy.random.default_rng(1).uniform(0, PERIOD, (len(periods), 8)))
    times.append(numpy.array([[begin, begin + growth]]))
    time = numpy.unique(numpy.concatenate([part.ravel() for part in times]))
    time = time[time <= end]
    time = time[numpy.diff(time, prepend=-1.0) > 1e-15]

    envelope = numpy.clip((time - begin) / growth, 0, 1)
    waves = {"time": time}
    for name in measure.PHASES:
        middle, swing = (highs[name] + lows[name]) / 2, highs[name] - lows[name]
        waves[f"v({name})"] = middle + swing * envelope * (trapezoid(time, delays[name], rise, fall) - 0.5)
    spike = numpy.clip(1 - numpy.abs(numpy.mod(time, PERIOD) - RISE / 2) / (RISE / 2), 0, None)
    waves["i(vin)"] = -(CURRENT + SPIKE * spike)
    return waves


def still(levels, end=60e-6, noise=0.0):
    """Phases resting at their levels, with a little noise if asked."""
    time = numpy.linspace(0, end, 2000)
    waves = {"time": time, "i(vin)": numpy.full(len(time), -CURRENT)}
    rng = numpy.random.default_rng(2)
    for name in measure.PHASES:
        waves[f"v({name})"] = levels[name] + noise * rng.standard_normal(len(time))
    return waves


RESTING = dict.fromkeys(measure.PHASES, 0.2)
APART = {"p1": HIGH, "n1": LOW, "p2": HIGH, "n2": LOW}


def write(path, waves, names=NAMES, types=TYPES, count=None):
    """An ASCII raw file as ngspice writes it."""
    time = waves["time"]
    lines = ["Title: * ring", "Date: Thu Jan  1 00:00:00  2026", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(time)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{time[point]:.15e}")
        lines += [f"\t{waves[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(tmp_path, waves, settle=SETTLE):
    return measure.figures(measure.read(write(tmp_path / "ring.raw", waves)), VIN, settle)


def verdicts(found, vin=VIN):
    return {name: (figure, passed) for name, figure, _, passed in measure.judge(found, vin)}


def test_reads_what_was_written(tmp_path):
    waves = ring(end=5e-6)
    found = measure.read(write(tmp_path / "ring.raw", waves))
    assert list(found) == NAMES
    for name in NAMES:
        assert numpy.allclose(found[name], waves[name], rtol=1e-12, atol=0)


def test_known_answers(tmp_path):
    found = measured(tmp_path, ring())
    assert found["frequency"] == pytest.approx(1 / PERIOD, rel=1e-9)
    for name in measure.PHASES:
        assert found[f"high_{name}"] == pytest.approx(HIGH, abs=1e-9)
        assert found[f"low_{name}"] == pytest.approx(LOW, abs=1e-9)
        assert found[f"rise_{name}"] == pytest.approx(0.8 * RISE, rel=1e-6)
        assert found[f"fall_{name}"] == pytest.approx(0.8 * FALL, rel=1e-6)
    # an average of the samples would give about twice the spike's share
    assert found["current"] == pytest.approx(AVERAGE, rel=1e-6)
    assert found["phase1"] == pytest.approx(180, abs=1e-6)
    assert found["phase2"] == pytest.approx(180, abs=1e-6)
    # the swing is 90% grown at 18 us, and a whole period must show it
    assert 18e-6 <= found["start"] <= 18e-6 + PERIOD
    assert all(passed for _, _, _, passed in measure.judge(found, VIN))


def test_window_needs_100_points(tmp_path):
    with pytest.raises(MeasureError, match="at least 100 needed"):
        measured(tmp_path, ring(end=40e-6), settle=39.9e-6)


@pytest.mark.parametrize("waves", [still(RESTING), still(RESTING, noise=1e-9), still(APART)],
                         ids=["resting", "noisy", "apart"])
def test_ring_at_rest_never_starts(tmp_path, waves):
    found = measured(tmp_path, waves)
    assert found["start"] == math.inf
    assert verdicts(found)["start"] == (math.inf, False)


def test_still_ring_has_no_frequency_or_edges(tmp_path):
    found = measured(tmp_path, still(RESTING))
    assert found["frequency"] == 0.0
    assert found["phase1"] == found["phase2"] == 0.0
    assert found["rise_p1"] == found["fall_n2"] == math.inf


def test_common_mode_oscillation_fails(tmp_path):
    found = measured(tmp_path, ring(phase1=0.0, phase2=0.0))
    assert found["frequency"] == pytest.approx(1 / PERIOD, rel=1e-9)
    assert found["start"] == math.inf
    result = verdicts(found)
    assert not result["start"][1]
    assert not result["anti_phase_1"][1]
    assert not result["anti_phase_2"][1]


@pytest.mark.parametrize("phase1, phase2", [(90.0, 270.0), (270.0, 90.0)])
def test_lag_and_lead(tmp_path, phase1, phase2):
    found = measured(tmp_path, ring(phase1=phase1, phase2=phase2))
    assert found["phase1"] == pytest.approx(phase1, abs=1e-6)
    assert found["phase2"] == pytest.approx(phase2, abs=1e-6)
    assert found["start"] == math.inf


@pytest.mark.parametrize("highs, lowest", [({"p1": 0.6, "n2": 0.7}, 0.6), ({"p1": 0.7, "n2": 0.6}, 0.6)])
def test_lowest_high_is_judged(tmp_path, highs, lowest):
    found = measured(tmp_path, ring(highs=highs))
    assert verdicts(found)["boost_high"] == (pytest.approx(lowest, abs=1e-9), True)


@pytest.mark.parametrize("lows, highest", [({"n1": -0.1, "p2": -0.15}, -0.1), ({"n1": -0.15, "p2": -0.1}, -0.1)])
def test_highest_low_is_judged(tmp_path, lows, highest):
    found = measured(tmp_path, ring(lows=lows))
    assert verdicts(found)["boost_low"] == (pytest.approx(highest, abs=1e-9), True)


@pytest.mark.parametrize("begin, passed", [(194e-6, True), (204e-6, False)])
def test_start_limit(tmp_path, begin, passed):
    # the swing grows over 1 us and is full at 195 us or 205 us
    found = measured(tmp_path, ring(end=begin + 40e-6, begin=begin, growth=1e-6), settle=begin + 10e-6)
    assert begin + 0.9e-6 <= found["start"] <= begin + 1e-6 + PERIOD
    assert verdicts(found)["start"][1] is passed


@pytest.mark.parametrize("stage, degrees, passed", [
    (1, 159.0, False), (1, 161.0, True), (1, 199.0, True), (1, 201.0, False),
    (2, 159.0, False), (2, 161.0, True), (2, 199.0, True), (2, 201.0, False),
])
def test_anti_phase_limit(tmp_path, stage, degrees, passed):
    found = measured(tmp_path, ring(**{f"phase{stage}": degrees}))
    figure, verdict = verdicts(found)[f"anti_phase_{stage}"]
    assert figure == pytest.approx(degrees, abs=1e-6)
    assert verdict is passed
    assert (found["start"] < math.inf) is passed


@pytest.mark.parametrize("name, high, passed", [
    ("p1", 1.1 * VIN - 0.001, False), ("p1", 1.1 * VIN + 0.001, True),
    ("n2", 1.1 * VIN - 0.001, False), ("n2", 1.1 * VIN + 0.001, True),
])
def test_boost_high_limit(tmp_path, name, high, passed):
    found = measured(tmp_path, ring(highs={name: high}))
    assert verdicts(found)["boost_high"] == (pytest.approx(high, abs=1e-9), passed)
    assert (found["start"] < math.inf) is passed


@pytest.mark.parametrize("name, low, passed", [
    ("n1", -0.1 * VIN + 0.001, False), ("n1", -0.1 * VIN - 0.001, True),
    ("p2", -0.1 * VIN + 0.001, False), ("p2", -0.1 * VIN - 0.001, True),
])
def test_boost_low_limit(tmp_path, name, low, passed):
    found = measured(tmp_path, ring(lows={name: low}))
    assert verdicts(found)["boost_low"] == (pytest.approx(low, abs=1e-9), passed)
    assert (found["start"] < math.inf) is passed


def test_limits_follow_vin(tmp_path):
    found = measured(tmp_path, ring())
    assert verdicts(found, vin=0.6)["boost_high"][1]
    assert not verdicts(found, vin=0.75)["boost_high"][1]
    assert not verdicts(found, vin=2.5)["boost_low"][1]


def test_limits_are_inclusive():
    found = {"start": 200e-6, "phase1": 160.0, "phase2": 200.0} | dict.fromkeys(
        [f"high_{name}" for name in measure.PHASES], 1.1 * VIN) | dict.fromkeys(
        [f"low_{name}" for name in measure.PHASES], -0.1 * VIN)
    assert all(passed for _, _, _, passed in measure.judge(found, VIN))


def test_missing_figure_fails():
    assert not any(passed for _, _, _, passed in measure.judge({}, VIN))


@pytest.mark.parametrize("name", ["start", "phase1", "phase2", "high_p2", "low_n1"])
def test_nan_fails(tmp_path, name):
    found = measured(tmp_path, ring()) | {name: math.nan}
    assert not all(passed for _, _, _, passed in measure.judge(found, VIN))


def garble(tmp_path, case):
    """A raw file broken in one way."""
    path = write(tmp_path / f"{case}.raw", ring(end=2e-6))
    text = path.read_text()
    lines = text.splitlines()
    if case == "missing":
        path.unlink()
    elif case == "truncated":
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif case == "garbled":
        path.write_text(text.replace(lines[40], "\t1.25.0e-01", 1))
    elif case == "not_finite":
        path.write_text(text.replace(lines[40], "\tnan", 1))
    elif case == "count":
        path.write_text(text.replace("No. Variables: 6", "No. Variables: 7"))
    elif case == "variables":
        write(path, ring(end=2e-6), NAMES[:-1], TYPES[:-1])
    elif case == "points":
        path.write_text(text.replace(f"No. Points: {len(ring(end=2e-6)['time'])}", "No. Points: 9999"))
    elif case == "flags":
        path.write_text(text.replace("Flags: real", "Flags: complex"))
    elif case == "header":
        path.write_text(text.replace("Plotname: Transient Analysis\n", ""))
    elif case == "backwards":
        waves = ring(end=2e-6)
        waves["time"][10] = waves["time"][9]
        write(path, waves)
    return path


GARBLED = [
    ("missing", "cannot be read"),
    ("truncated", "lines of values do not make the header's"),
    ("garbled", "'1.25.0e-01' is not a number"),
    ("not_finite", "'nan' is not a number"),
    ("count", "the header says 7 variables and lists 6"),
    ("variables", "the variables are time, v.p1., v.n1., v.p2., v.n2., not"),
    ("points", "the header's 9999 points"),
    ("flags", "the flags are 'complex'"),
    ("header", "is not the header's 'Plotname:' line"),
    ("backwards", "time does not increase at point 10"),
]


@pytest.mark.parametrize("case, reason", GARBLED)
def test_refuses_broken_files(tmp_path, case, reason):
    path = garble(tmp_path, case)
    with pytest.raises(MeasureError, match=reason) as error:
        measure.read(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("case", [case for case, _ in GARBLED])
def test_command_line_exits_1_on_broken_files(tmp_path, case):
    with pytest.raises(SystemExit) as leaving:
        measure.main([str(garble(tmp_path, case)), "--vin", "0.45", "--settle", "0"])
    assert leaving.value.code not in (0, None)


def test_command_line_exits_1_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pickup.ring.measure", str(tmp_path / "none.raw"), "--vin", "0.45",
                             "--settle", "30e-6"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.raw: cannot be read" in result.stderr
    assert "figure" not in result.stdout


def test_command_line_passes(tmp_path, capsys):
    path = write(tmp_path / "ring.raw", ring())
    measure.main([str(path), "--vin", "0.45", "--settle", "30e-6"])
    lines = capsys.readouterr().out.splitlines()
    figures = {line.split()[1]: float(line.split()[2]) for line in lines if line.startswith("figure ")}
    assert figures["frequency"] == pytest.approx(1 / PERIOD, rel=1e-9)
    assert [line.split()[1] for line in lines if line.startswith("check ")] == \
        ["start", "anti_phase_1", "anti_phase_2", "boost_high", "boost_low"]
    assert all(line.split()[-1] == "pass" for line in lines if line.startswith("check "))


def test_command_line_fails_a_check(tmp_path):
    path = write(tmp_path / "ring.raw", ring(phase1=0.0, phase2=0.0))
    result = subprocess.run([sys.executable, "-m", "pickup.ring.measure", str(path), "--vin", "0.45",
                             "--settle", "30e-6"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "figure start inf" in result.stdout
    assert "check anti_phase_1 0.0 160..200 fail" in result.stdout


def test_release_is_the_last_fall_through_the_limit():
    time = numpy.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    well = numpy.array([0.0, 0.3, 0.3, 0.0, 0.0])
    # the fall from 0.3 V to 0 V between 2 and 3 us passes 50 mV five sixths of the way
    assert measure.release(time, well) == pytest.approx(2e-6 + 1e-6 * (0.3 - 0.05) / 0.3)


def test_release_takes_the_last_of_two_falls():
    time = numpy.arange(6) * 1e-6
    well = numpy.array([0.3, 0.0, 0.3, 0.3, 0.0, 0.0])
    assert measure.release(time, well) > 3e-6


@pytest.mark.parametrize("end, released", [(measure.RELEASED - 1e-4, True), (measure.RELEASED, False)])
def test_release_limit(end, released):
    time = numpy.arange(4) * 1e-6
    well = numpy.array([0.3, 0.3, 0.3, end])
    assert math.isfinite(measure.release(time, well)) == released


def test_a_well_never_biased_releases_at_once():
    time = numpy.arange(4) * 1e-6
    assert measure.release(time, numpy.zeros(4)) == 0.0


def test_release_refuses_waves_that_do_not_match():
    with pytest.raises(measure.MeasureError, match="does not match"):
        measure.release(numpy.arange(4) * 1e-6, numpy.zeros(3))
    with pytest.raises(measure.MeasureError, match="does not match"):
        measure.release(numpy.array([]), numpy.array([]))


def test_reads_the_well_only_when_asked(tmp_path):
    waves = ring()
    waves["v(xring.pw)"] = numpy.zeros(len(waves["time"]))
    names = NAMES + ["v(xring.pw)"]
    write(tmp_path / "ring.raw", waves, names=names, types=TYPES + ["voltage"])
    assert "v(xring.pw)" in measure.read(tmp_path / "ring.raw", measure.VARIABLES + (measure.WELL,))
    with pytest.raises(measure.MeasureError, match="not time"):
        measure.read(tmp_path / "ring.raw")
