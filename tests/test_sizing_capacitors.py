import re
import tomllib

import pytest

from pickup.sizing import arrays, capacitors
from pickup.sizing.arrays import ArraysError
from pickup.sizing.capacitors import ARRAYS, Bank, CapacitorError

from conftest import CASES

MEASURED = tomllib.loads(ARRAYS.read_text())
COUNTS = {"mim": [16], "stack": [16], "plvt": [8, 8], "nlvt": [49]}
DENSITY = CASES / "density"


@pytest.mark.parametrize("kind", capacitors.KINDS)
def test_area_of_measured_arrays(kind):
    assert capacitors.area(kind, COUNTS[kind]) == pytest.approx(MEASURED[kind]["area_um2"], rel=1e-3)


@pytest.mark.parametrize("kind", capacitors.KINDS)
def test_twice_the_units_less_than_twice_the_area(kind):
    # the ring of dummies and the border grow with the side, not the area
    doubled = [2 * count for count in COUNTS[kind]]
    assert capacitors.area(kind, doubled) < 2 * capacitors.area(kind, COUNTS[kind])


@pytest.mark.parametrize("counts", [[1], [3, 5]])
def test_area_refuses_counts_with_no_arrangement(counts):
    with pytest.raises(CapacitorError, match="no symmetric arrangement"):
        capacitors.area("mim", counts)


@pytest.mark.parametrize("kind", ["plvt", "nlvt"])
@pytest.mark.parametrize("corner", capacitors.capacitance.CORNERS)
def test_bank_at_bench_bias(kind, corner):
    entry = MEASURED[kind]
    farads = Bank(kind, 3).farads(entry["bias_v"], corner)
    assert float(farads) == pytest.approx(3 * entry["unit_farads"][corner], rel=1e-9)


def test_one_region_either_order():
    bank = Bank("plvt", 4)
    # across the knee of the pfet's C(V) curve, and deep in inversion
    assert not bank.one_region(-0.9, 0.1)
    assert not bank.one_region(0.1, -0.9)
    assert bank.one_region(-1.2, -0.8)
    assert bank.one_region(-0.8, -1.2)


@pytest.mark.parametrize("kind, volts", [("mim", None), ("plvt", -1.0), ("nlvt", 1.0)])
def test_units_for_rounds_up(kind, volts):
    unit = MEASURED[kind]["unit_farads"]["tt_27"]
    assert capacitors.units_for(kind, 3 * unit, "tt_27", volts) == 3
    assert capacitors.units_for(kind, 3 * unit * (1 + 1e-6), "tt_27", volts) == 4


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("[nlvt]", "[nlvt_old]"), r"has no \[nlvt\] table"),
    (lambda text: re.sub(r'("ss_-20" = )[^,]+', r"\g<1>0.0", text, count=1), r"\[mim\] unit_farads at ss_-20 is 0.0"),
    (lambda text: re.sub(r'("ss_-20" = )[^,]+', r"\g<1>-1e-14", text, count=1), "at ss_-20 is -1e-14"),
    (lambda text: text.replace("units = 16", "units = 16 16", 1), r"arrays\.toml: "),
])
def test_refuses_garbled_arrays(tmp_path, change, reason):
    text = ARRAYS.read_text()
    assert change(text) != text
    path = tmp_path / "arrays.toml"
    path.write_text(change(text))
    with pytest.raises(CapacitorError, match=reason):
        capacitors.read(path)


def test_missing_arrays(tmp_path):
    with pytest.raises(CapacitorError, match="arrays.toml is missing"):
        capacitors.area("mim", [16], tmp_path / "arrays.toml")


def test_margin_of_measured_mim_array():
    # 0.9754 um, the margin_um of design/arrays.toml rounded to four places
    assert arrays.margin(4, 4, (5.84, 6.48), 1510.37) == pytest.approx(0.9755, abs=1e-4)


@pytest.mark.parametrize("area", [6 * 5.84 * 6 * 6.48, 1000.0])
def test_margin_refuses_small_area(area):
    with pytest.raises(ArraysError, match="leaves no border around 4 by 4 units"):
        arrays.margin(4, 4, (5.84, 6.48), area)


def test_figures_of_a_log():
    assert arrays.figures(DENSITY / "flying_pair.log")["fly_c2_pf"] == pytest.approx(1.19753)


@pytest.mark.parametrize("case, reason", [
    ("printed_twice", "fly_c2_pf is printed twice"),
    ("not_a_number", "fly_c2_pf = abc is not a number"),
    ("no_such_log", "no_such_log.log is missing"),
])
def test_figures_refuses(case, reason):
    with pytest.raises(ArraysError, match=reason):
        arrays.figures(DENSITY / f"{case}.log")
