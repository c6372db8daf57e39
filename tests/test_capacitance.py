import subprocess
import sys
from pathlib import Path

import pytest

from pickup import capacitance
from pickup.capacitance import CapacitanceError
from pickup.tables import generate
from pickup.tables.generate import SimulationError

from conftest import CASES

TABLES = CASES / "capacitance"
ROOT = Path(__file__).parent.parent


def mean(table, low, high, corner):
    """Average fF/um2 from low to high volts, as charge over voltage."""
    steps = round((high - low) / 0.01)
    values = [table.density(low + (high - low) * index / steps, corner) for index in range(steps + 1)]
    return (sum(values) - (values[0] + values[-1]) / 2) / steps


def test_interpolates_between_rows():
    table = capacitance.read(TABLES / "rising.txt")
    # 0.2 V is 0.4 of the way from the 0 V row to the 0.5 V row
    assert table.density(0.2, "tt_27") == pytest.approx(2.8)
    assert table.density(0.2, "ss_-20") == pytest.approx(2.52)
    assert table.density(-1.2, "ff_85") == 1.1
    assert table.density(1.8, "ff_85") == 8.8


@pytest.mark.parametrize("case, low, high, least, greatest", [
    ("rising", 0.2, 0.75, 2.8, 5.0),
    ("rising", 0.2, 1.0, 2.8, 6.0),
    ("falling", 0.2, 0.75, 3.0, 5.2),
    ("falling", -1.2, 1.8, 1.0, 8.0),
    ("valley", -0.6, 0.9, 2.0, 4.5),
])
def test_least_and_greatest_either_order(case, low, high, least, greatest):
    table = capacitance.read(TABLES / f"{case}.txt")
    for ends in ((low, high), (high, low)):
        assert table.least(*ends, "tt_27") == pytest.approx(least)
        assert table.greatest(*ends, "tt_27") == pytest.approx(greatest)


@pytest.mark.parametrize("voltage", [-1.2001, 1.8001, float("nan")])
def test_refuses_voltage_outside(voltage):
    table = capacitance.read(TABLES / "rising.txt")
    with pytest.raises(CapacitanceError, match="is outside"):
        table.density(voltage, "tt_27")
    with pytest.raises(CapacitanceError, match="is outside"):
        table.least(0.0, voltage, "tt_27")
    with pytest.raises(CapacitanceError, match="is outside"):
        table.greatest(voltage, 0.0, "tt_27")


def test_refuses_unknown_corner():
    table = capacitance.read(TABLES / "rising.txt")
    with pytest.raises(CapacitanceError, match="has no column 'tt_125'"):
        table.density(0.0, "tt_125")


def test_missing_file(tmp_path):
    with pytest.raises(CapacitanceError, match="cv_nfet_01v8_lvt.txt is missing"):
        capacitance.load("nfet_01v8_lvt", tmp_path)


@pytest.mark.parametrize("case, reason", [
    ("missing_column", "no column for ff_85"),
    ("unknown_column", "unknown column 'ff_125'"),
    ("repeated_column", "column 'tt_27' appears twice"),
    ("no_header", "the header's first column is '-1.20', not 'volts'"),
    ("header_only", "a header but no rows"),
    ("not_a_number", r"not_a_number.txt:3: '2.2O' is not a number"),
    ("not_finite", "'nan' is not a number"),
    ("short_row", "3 fields, but the header names 4"),
    ("long_row", "5 fields, but the header names 4"),
    ("repeated_volts", "0.5 V after 0.5 V"),
    ("unsorted_volts", "0.0 V after 0.5 V"),
    ("narrow_low", "runs from -1.15 V to 1.8 V"),
    ("narrow_high", "runs from -1.2 V to 1.75 V"),
    ("zero_capacitance", "ss_-20 is 0.0 fF/um2"),
    ("negative_capacitance", "tt_27 is -2.0 fF/um2"),
])
def test_garbled(case, reason):
    with pytest.raises(CapacitanceError, match=reason):
        capacitance.read(TABLES / f"{case}.txt")


@pytest.mark.parametrize("part", capacitance.PARTS)
def test_committed_tables_load(part):
    table = capacitance.load(part)
    assert len(table.volts) == len(generate.VOLTS)
    assert list(table.densities) == list(capacitance.CORNERS)


@pytest.mark.parametrize("corner", capacitance.CORNERS)
def test_committed_tables_high_where_expected(corner):
    nfet, pfet, varactor = (capacitance.load(part) for part in capacitance.PARTS)
    assert nfet.density(1.0, corner) > 3 * nfet.least(-0.5, 0.5, corner)
    assert pfet.density(-1.0, corner) > 3 * pfet.least(-0.5, 0.5, corner)
    assert varactor.density(1.0, corner) > 8 * varactor.density(-1.0, corner)


def test_nfet_against_charge_timing():
    # 7.37 fF/um2 from the probe "capacitance per area of an nfet gate in inversion, the MOS varactor
    # and the MIM capacitor, tt 27 C", which timed a 1 uA current charging the gate from 0.6 V to 1.1 V.
    table = capacitance.load("nfet_01v8_lvt")
    assert mean(table, 0.6, 1.1, "tt_27") == pytest.approx(7.37, rel=0.05)


def test_varactor_against_charge_timing():
    # 8.15 fF/um2 from the same probe, timing the varactor's gate from 0.6 V to 1.1 V at 1 uA.
    # That figure reads about 0.5% high, from the drop across the well's bias-dependent resistance.
    table = capacitance.load("cap_var_lvt")
    assert mean(table, 0.6, 1.1, "tt_27") == pytest.approx(8.15, rel=0.05)


def test_committed_table_is_current(tmp_path):
    command = [sys.executable, "-m", "pickup.tables.generate", "--parts", "nfet_01v8_lvt",
               "--corners", "tt_27", "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fresh = capacitance.read(capacitance.path_of("nfet_01v8_lvt", tmp_path), corners=("tt_27",))
    committed = capacitance.load("nfet_01v8_lvt")
    assert fresh.volts == committed.volts
    for volts, new, old in zip(fresh.volts, fresh.column("tt_27"), committed.column("tt_27")):
        assert abs(new - old) <= 1e-4, f"{volts} V: {new} fF/um2 now, {old} committed"


def simulator_output(rows=None):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] * len(generate.VOLTS)
    for volts in generate.VOLTS:
        for part in capacitance.PARTS:
            lines.append(f"cv {part} {volts:g} 7.0E-13 7.0E-13")
    return "\n".join(lines if rows is None else rows(lines)) + "\n"


def test_parses_simulator_output():
    found = generate.parse(simulator_output(), "tt_27", "test")
    assert all(len(found[part]) == len(generate.VOLTS) for part in capacitance.PARTS)


@pytest.mark.parametrize("rows, reason", [
    (lambda lines: lines[:-1], "cap_var_lvt has 60 of the sweep's 61 points"),
    (lambda lines: lines[:-3] + lines[-6:-3], "is not the next point"),
    (lambda lines: lines + ["cv nfet_01v8_lvt 1.8 7.0E-13"], "is not 'cv PART VOLTS FARADS FARADS'"),
    (lambda lines: lines + ["cv nfet_01v8 1.8 7.0E-13 7.0E-13"], "is not 'cv PART VOLTS FARADS FARADS'"),
    (lambda lines: [line.replace("7.0E-13 7.0E-13", "7.0E-13 nan") for line in lines], "'nan' is not a number"),
    (lambda lines: [line.replace("7.0E-13 7.0E-13", "7.0E-13 7.1E-13") for line in lines], "at 100 kHz"),
    (lambda lines: [line.replace("7.0E-13 7.0E-13", "-7.0E-13 -7.0E-13") for line in lines], "at 100 kHz"),
    (lambda lines: [line.replace("TEMP = 27", "TEMP = 85") for line in lines], "ran at 85.000000 C"),
    (lambda lines: lines[1:], "60 analyses"),
])
def test_refuses_garbled_simulator_output(rows, reason):
    with pytest.raises(SimulationError, match=reason):
        generate.parse(simulator_output(rows), "tt_27", "test")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on the PATH"):
        generate.simulate("tt_27", tmp_path)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="sky130.lib.spice is missing"):
        generate.simulate("tt_27", tmp_path)
