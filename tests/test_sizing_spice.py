import math
import re

import pytest

from pickup.sizing import spice
from pickup.tables.generate import SimulationError

from conftest import CASES

SIZING = CASES / "sizing"
TRANSFER = ["charge", "end"]
CROSS_CELL = spice.settings({"gating": "cross"}, 1)


def read(case):
    return (SIZING / case).read_text()


@pytest.mark.parametrize("case, names, corner, expected", [
    ("transfer.txt", TRANSFER, "ss_-20", {"charge": 1.87894e-13, "end": 1.31497}),
    ("reverse.txt", ["current"], "ff_85", {"current": 4.62754e-07}),
    ("recharge.txt", ["charge"], "ff_85", {"charge": 1.44413e-12}),
])
def test_parses_figures(case, names, corner, expected):
    assert spice.figures(read(case), names, corner, case) == expected


def test_parses_every_figure_of_a_cell():
    found = spice.figures(read("cell.txt"), spice.printed(CROSS_CELL), "tt_27", "cell.txt")
    assert len(found) == 3 + 2 * 2 + 4 * 3
    assert found["stress:xcell1.output1:drain"] == 1.31545


@pytest.mark.parametrize("case, names, corner, reason", [
    ("transfer_missing_end.txt", TRANSFER, "ss_-20", "no figure for end"),
    ("transfer_empty_end.txt", TRANSFER, "ss_-20", "'figure end' is not 'figure NAME VALUE'"),
    ("transfer_nan.txt", TRANSFER, "ss_-20", "'nan' is not a number"),
    ("transfer_unit.txt", TRANSFER, "ss_-20", "is not 'figure NAME VALUE'"),
    ("transfer_garbled.txt", TRANSFER, "ss_-20", "'1.31.497' is not a number"),
    ("transfer_twice.txt", TRANSFER, "ss_-20", "charge is printed twice"),
    ("transfer.txt", TRANSFER, "ff_85", "is not an analysis at 85 C"),
    ("reverse_wrong_temperature.txt", ["current"], "ff_85", "is not an analysis at 85 C"),
    ("reverse_extra.txt", ["current"], "ff_85", "voltage is not a figure of this deck"),
    ("reverse_no_analysis.txt", ["current"], "ff_85", "no analysis ran"),
    ("recharge_missing_charge.txt", ["charge"], "ff_85", "no figure for charge"),
    ("cell_missing_stress.txt", spice.printed(CROSS_CELL), "tt_27", r"no figure for stress:xcell1\.output2:body"),
])
def test_refuses_garbled_output(case, names, corner, reason):
    with pytest.raises(SimulationError, match=reason):
        spice.figures(read(case), names, corner, case)


def fake_ngspice(folder, monkeypatch, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_error_on_stderr_fails_despite_exit_0(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'figure current 1e-6'\necho 'Error: no such vector current' >&2\nexit 0")
    with pytest.raises(SimulationError, match="ngspice exited 0 .*no such vector"):
        spice.reverse("ff_85", "pfet_01v8", 1, 0.35, 1.0, 0.45, 1.0, 1.0)


def test_gmin_stepping_notes_pass(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Doing analysis at TEMP = 85.000000'\necho 'figure current 1e-6'\n"
                 "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                 "echo 'Note: Dynamic gmin stepping completed' >&2\nexit 0")
    assert spice.reverse("ff_85", "pfet_01v8", 1, 0.35, 1.0, 0.45, 1.0, 1.0) == pytest.approx(1e-6)


def test_failed_gmin_stepping_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Doing analysis at TEMP = 85.000000'\necho 'figure current 1e-6'\n"
                 "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                 "echo 'Warning: Dynamic gmin stepping failed' >&2\nexit 0")
    with pytest.raises(SimulationError, match="gmin stepping failed"):
        spice.reverse("ff_85", "pfet_01v8", 1, 0.35, 1.0, 0.45, 1.0, 1.0)


def test_exit_status_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Doing analysis at TEMP = 85.000000'\necho 'figure current 1e-6'\nexit 1")
    with pytest.raises(SimulationError, match="ngspice exited 1"):
        spice.reverse("ff_85", "pfet_01v8", 1, 0.35, 1.0, 0.45, 1.0, 1.0)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on the PATH"):
        spice.reverse("ff_85", "pfet_01v8", 1, 0.35, 1.0, 0.45, 1.0, 1.0)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="sky130.lib.spice is missing"):
        spice.cell("tt_27", periods=1)


@pytest.mark.parametrize("call, reason", [
    (lambda: spice.transfer("ss_cold", "pfet_01v8", 20, 0.35, 1e-12, 1.6, 0.95, 0.45, 1e-7), "unknown corner"),
    (lambda: spice.transfer("ss_-20", "nfet_01v8", 20, 0.35, 1e-12, 1.6, 0.95, 0.45, 1e-7), "unknown output device"),
    (lambda: spice.reverse("ff_85", "pfet_01v8", 0, 0.35, 1.0, 0.45, 1.0, 1.0), "width must be above 0"),
    (lambda: spice.recharge("ff_85", "pfet_01v8_lvt", -1, 0.5, 0.81, 0.45, 1.0, 250e-9), "width must be above 0"),
    (lambda: spice.recharge("ff_85", "pfet_01v8_lvt", 20, 0.5, 0.81, 0.45, 1.0, 0.0), "duration must be above 0"),
    (lambda: spice.recharge("ff_85", "nfet_01v8_lvt", 20, 0.5, 0.81, 0.45, 1.0, 250e-9), "unknown output device"),
    (lambda: spice.recharge("ff_hot", "pfet_01v8_lvt", 20, 0.5, 0.81, 0.45, 1.0, 250e-9), "unknown corner"),
    (lambda: spice.cell("tt_27", {"vdd": 1.8}), "unknown parameters vdd"),
    (lambda: spice.cell("tt_27", {"gating": "diode"}), "unknown gating"),
    (lambda: spice.cell("tt_27", {"cells": 0}), "cells must be a whole number"),
    (lambda: spice.cell("tt_27", {"edge": 300e-9}), "does not fit in half a period"),
    (lambda: spice.rectifier("tt_27", periods=4, window_periods=5), "longer than the run"),
])
def test_refuses_bad_arguments(call, reason):
    with pytest.raises(SimulationError, match=reason):
        call()


def test_levels_follow_input_unless_given():
    values = spice.settings({"vin": 0.6}, 1)
    assert (values["high"], values["low"]) == (1.2, -0.6)
    values = spice.settings({"vin": 0.6, "high": 1.0}, 1)
    assert (values["high"], values["low"]) == (1.0, -0.6)
    assert spice.settings(None, 4)["cells"] == 4


def test_neighbour_gating_wraps_to_the_first_cell_exchanged():
    lines = spice.phases(spice.settings({"gating": "neighbour", "cells": 3}, 1)).splitlines()
    cells = [line for line in lines if line.startswith("xcell")]
    assert cells == ["xcell1 p1 pb1 p2 pb2 vin vout cell_coupled",
                     "xcell2 p2 pb2 p3 pb3 vin vout cell_coupled",
                     "xcell3 p3 pb3 pb1 p1 vin vout cell_coupled"]
    delays = [line.split("td=")[1] for line in lines if line.startswith("vphase")]
    # a sixth of a period apart at 2 MHz
    assert delays == ["0", "0", "8.33333333e-08", "8.33333333e-08", "1.66666667e-07", "1.66666667e-07"]


@pytest.mark.parametrize("width, count", [(0.5, 1), (2.99, 1), (3.01, 2), (5, 2), (7, 4), (8, 4), (20, 10),
                                          (21.01, 11)])
def test_fingers_are_about_2_um(width, count):
    assert spice.fingers(width) == count


@pytest.mark.parametrize("width, count, expected", [
    (1.0, 1, "w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"),
    # one more source strip than drain strips: the outer two are sources
    (8.0, 4, "w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74"),
    (20.0, 10, "w=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48"),
    (6.0, 3, "w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16"),
])
def test_geometry_follows_xschem(width, count, expected):
    assert spice.geometry(width, count) == expected


def phase_sources(text):
    return {line.split()[1]: line.split(None, 3)[3] for line in text.splitlines() if line.startswith("vphase")}


def test_phases_from_rest_hold_0_volts_until_their_first_edge():
    values = spice.settings({"gating": "cross", "cells": 2}, 1)
    found = phase_sources(spice.phases(values, rest=True))
    assert found["p1"] == "pwl(0 0 1e-08 0.9 2.5e-07 0.9 2.6e-07 -0.45 5e-07 -0.45 5.1e-07 0.9) r=1e-08 td=0"
    assert found["pb1"] == "pwl(0 0 1e-08 -0.45 2.5e-07 -0.45 2.6e-07 0.9 5e-07 0.9 5.1e-07 -0.45) r=1e-08 td=0"
    # the second cell a quarter of a period on
    assert found["p2"].startswith("pwl(0 0 1e-08 0.9 ") and found["p2"].endswith(" td=1.25e-07")
    assert found["pb2"].startswith("pwl(0 0 1e-08 -0.45 ") and found["pb2"].endswith(" td=1.25e-07")


def test_phases_from_a_charged_start_run_the_square_wave_at_once():
    values = spice.settings({"gating": "cross", "cells": 2}, 1)
    found = phase_sources(spice.phases(values))
    assert found["p2"] == ("pwl(0 -0.45 1e-08 0.9 2.5e-07 0.9 2.6e-07 -0.45 5e-07 -0.45 5.1e-07 0.9) "
                           "r=1e-08 td=1.25e-07")
    assert found["pb2"] == ("pwl(0 0.9 1e-08 -0.45 2.5e-07 -0.45 2.6e-07 0.9 5e-07 0.9 5.1e-07 -0.45) "
                            "r=1e-08 td=1.25e-07")


def starts(text):
    return {name: float(volts) for name, volts in re.findall(r"v\(([\w.]+)\)=(\S+)", text)}


@pytest.mark.parametrize("gating", ["cross", "coupled"])
def test_start_from_rest_holds_every_cell_node_at_0_volts(gating):
    values = spice.settings({"gating": gating, "cells": 2}, 1)
    found = starts(spice.initial(values, None))
    assert found.pop("vin") == 0.45
    assert found.pop("p1") == found.pop("pb1") == found.pop("p2") == found.pop("pb2") == 0.0
    assert len(found) == 2 * 2 * (4 if gating == "coupled" else 3) + 1
    assert set(found.values()) == {0.0}


def test_charged_start_boosts_the_second_node():
    values = spice.settings({"gating": "coupled"}, 1)
    found = starts(spice.initial(values, 1.2))
    assert (found["p1"], found["pb1"], found["vout"]) == (-0.45, 0.9, 1.2)
    assert found["xcell1.x1"] == 0.45
    assert found["xcell1.x2"] == pytest.approx(0.45 + 1.35 * 1.25 / 1.3)
    # each well on the higher of its node and VOUT, VOUT on side 1 and the node on side 2
    assert found["xcell1.w1"] == 1.2 and found["xcell1.w2"] == found["xcell1.x2"]
    assert found["xcell1.gi1"] == found["xcell1.gi2"] == 0.45


@pytest.mark.parametrize("vout_start", [None, 1.2])
def test_decks_have_every_field_filled_in(vout_start):
    values = spice.settings({"cells": 2, "gating": "coupled"}, 1)
    text = spice.rectifier_deck("ss_-20", values, 2e-9, 2e-6, 1e-6, vout_start)
    assert "@" not in text
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp -20\n" in text
    assert ".option method=gear wnflag=1\n" in text
    assert "sky130_fd_pr__pfet_01v8 w=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 l=0.35" in text
    assert "sky130_fd_pr__nfet_01v8_lvt w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 l=0.35" in text
    assert text.count("w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.35") == 6
    # every node that a measure reads has a starting value
    started = set(re.findall(r"v\(([\w.]+)\)=", text))
    measured = set(re.findall(r"v\(([\w.]+)\)", spice.measures(values, 1e-6)))
    assert measured <= started


@pytest.mark.parametrize("name, fields", [
    ("transfer", {"capacitance": 1e-12, "start": 1.6, "vout": 0.95, "gate": 0.45, "duration": 1e-7, "step": 1e-10}),
    ("recharge", {"gate": 0.81, "vin": 0.45, "vout": 1.0, "duration": 1e-7, "step": 1e-9}),
])
def test_single_switch_decks_bin_by_finger(name, fields):
    text = spice.deck(name, "ff_85", device="pfet_01v8_lvt", geometry=spice.geometry(20, 10), length=0.5, **fields)
    assert "@" not in text
    assert "wnflag=1" in text
    assert "sky130_fd_pr__pfet_01v8_lvt w=20 nf=10 " in text


@pytest.mark.simulator
def test_transfer_runs():
    found = spice.transfer("ss_-20", "pfet_01v8", 5, 0.35, 0.63e-12, 1.6, 0.95, 0.45, 50e-9)
    assert 0.95 < found["end"] < 1.6
    # the capacitor's share, plus a little from the switch's own capacitance
    assert 0.63e-12 * (1.6 - found["end"]) <= found["charge"] < 1.2 * 0.63e-12 * (1.6 - found["end"])


@pytest.mark.simulator
def test_reverse_runs():
    # design review item 11: about 0.46 uA per um
    current = spice.reverse("ff_85", "pfet_01v8_lvt", 1, 0.5, 0.81, 0.45, 1.0, 1.0)
    assert 0.40e-6 < current < 0.52e-6


@pytest.mark.simulator
def test_recharge_runs():
    # 20 um in ten fingers gated at 0.81 V passes about 0.29 uA/um, under the 0.46 uA/um of a single 1 um device
    charge = spice.recharge("ff_85", "pfet_01v8_lvt", 20, 0.5, 0.81, 0.45, 1.0, 250e-9)
    assert 20 * 0.25e-6 * 250e-9 < charge < 20 * 0.33e-6 * 250e-9


@pytest.mark.simulator
def test_cell_runs():
    found = spice.cell("tt_27", {"gating": "cross"}, periods=2)
    assert set(found) == {"lowest_x", "vout_end", "vout_mean_last", "highest_gate_stress"}
    assert all(math.isfinite(value) for value in found.values())
    assert 0 < found["vout_mean_last"] < found["vout_end"] < 1.35
    assert found["lowest_x"] < 0 < found["highest_gate_stress"] < 1.8


@pytest.mark.simulator
def test_rectifier_runs():
    found = spice.rectifier("tt_27", {"cells": 2, "iload": 5e-6}, periods=3, window_periods=1, vout_start=1.2)
    assert set(found) == {"vout_mean", "vout_peak_to_peak", "lowest_x", "vout_end", "highest_gate_stress"}
    assert 1.0 < found["vout_mean"] < 1.8
    assert 0 < found["vout_peak_to_peak"] < 0.1
    assert 0 < found["lowest_x"] < 0.45
