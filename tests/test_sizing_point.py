import tomllib
from dataclasses import replace

import pytest

from pickup.sizing import margin, point, specification
from pickup.sizing.design import WORST
from pickup.sizing.point import PointError

LIMITS = specification.read()
POINT = tomllib.loads(point.OUTPUT.read_text())
MARGIN, _ = point.margin()


def chosen():
    return point.chosen()


def test_the_committed_point_meets_its_checks():
    assert POINT["margin"]["volts"] == MARGIN
    assert all(check["passed"] for check in POINT["checks"].values())
    assert POINT["output"]["worst"] >= LIMITS.lowest_output + MARGIN


@pytest.mark.xfail(reason="miss: the least-area point that meets the output, ripple and stress limits estimates "
                          "59,100 um2 with the plan's 40% wiring allowance, over the area row's 50,000 um2",
                   strict=True, raises=AssertionError)
def test_the_committed_point_fits_the_area_row():
    limit = next(row["max"] for row in tomllib.loads(specification.LIMITS.read_text())["spec"]
                 if row["name"] == "area")
    assert POINT["area"]["total"] <= limit


def test_half_flying_cap_shift_agrees_with_the_slow_switching_limit():
    # Halving one of the 2N flying capacitors doubles its term a^2/(C f) of R_SSL, a being 1/(2N), so R_SSL
    # grows by a^2/(C f) and the output at 5 uA falls by that times the load.
    group, sizes = chosen()
    stages = group.stages
    flying = POINT["farads"][WORST]["flying"]
    hand = LIMITS.load * (1 / (2 * stages)) ** 2 / (flying * group.frequency)
    shift = POINT["fault"]["shift"]
    assert shift < 0
    assert 0.5 < -shift / hand < 2


@pytest.mark.simulator
def test_droop_against_an_ngspice_transient_at_the_worst_point():
    # item 7: the rectifier on ideal phases at ss/-20 C, VIN 0.45 V and 2 MHz, no load and 5 uA
    group, sizes = chosen()
    found = margin.compare(replace(group, ideal_phases=True), sizes, log=lambda message: None)
    assert 0.8 < found["droop_ratio"] < 1.25
    assert abs(found["output_error"]) < 0.1
    recorded = POINT["transient"]
    assert found["ngspice_full_load"] == pytest.approx(recorded["ngspice_full_load"], abs=0.002)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[margin\nvolts = 0.04\n", "margin.toml"),
    ("[margin]\nvolts = 0.5\n", "between 0 and 0.2"),
    ("[margin]\nvolts = \"0.04\"\n", "between 0 and 0.2"),
    ("[other]\nvolts = 0.04\n", "between 0 and 0.2"),
])
def test_margin_file_must_be_whole(tmp_path, text, message):
    path = tmp_path / "margin.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PointError, match=message):
        point.margin(path)
