import importlib.util
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES

ROOT = Path(__file__).parent.parent
DENSITY = CASES / "density"
PAIR = "caparray_plvt_w5_l5_c4x4"
OUTPUT = "caparray_nlvt_w10_l10_c4"
MIM = "caparray_mim_w5_l5_c16"

# benches/ is no package
spec = importlib.util.spec_from_file_location("capacitor_density", ROOT / "benches/capacitor_density.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def drawn(folder, cell, width=100, height=50):
    """A GDS holding cell, with one box of width by height um, or none."""
    layout = db.Layout()
    top = layout.create_cell(cell)
    if width:
        top.shapes(layout.layer(71, 20)).insert(db.DBox(10, 20, 10 + width, 20 + height))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def arguments(cell, prefix, names, log, gds, hand=False):
    found = [cell, prefix, *names, "--log", str(log), "--gds", str(gds), "--netlist", str(DENSITY / f"{cell}.spice")]
    return found + ["--hand"] if hand else found


def printed(capsys, *given, hand=False):
    bench.main(arguments(*given, hand=hand))
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def refused(given, reason):
    with pytest.raises(SystemExit, match=reason) as refusal:
        bench.main(given)
    assert isinstance(refusal.value.code, str) and refusal.value.code.startswith("capacitor_density: ")


def test_density_of_two_capacitances(tmp_path, capsys):
    found = printed(capsys, PAIR, "fly", ["fly_c1_pf", "fly_c2_pf"], DENSITY / "flying_pair.log", drawn(tmp_path, PAIR))
    # 1.23456 pF + 1.19753 pF is 2432.09 fF, over 100 um by 50 um is 0.486418 fF/um2. Eight units of 5 um capm
    # over a pfet 5.1 um wide step 5.84 um along a row and 7.615 um between rows (0.56 um of tap below the
    # diffusion, 0.505 um of gate pad and well above it, 1.45 um to the next row's tap), 355.767 um2, which
    # gives 6.83608 fF/um2.
    assert found == {"fly_area_um2": 5000.0, "fly_density": pytest.approx(0.4864, abs=5e-5),
                     "fly_unit_density": pytest.approx(6.8361, abs=5e-5)}


@pytest.mark.parametrize("case, names, reason", [
    ("flying_pair", ["fly_c1_pf", "fly_c3_pf"], "fly_c3_pf not printed"),
    ("printed_twice", ["fly_c1_pf", "fly_c2_pf"], "fly_c2_pf is printed twice"),
    ("not_a_number", ["fly_c1_pf", "fly_c2_pf"], "fly_c2_pf = abc is not a number"),
    ("not_finite", ["fly_c1_pf", "fly_c2_pf"], "fly_c2_pf = nan is not a finite number"),
    ("zero_total", ["fly_c1_pf", "fly_c2_pf"], "fly_c1_pf = 0.0 pF; a capacitance must be positive"),
    ("negative_total", ["fly_c1_pf", "fly_c2_pf"], "fly_c1_pf = -2.5 pF; a capacitance must be positive"),
])
def test_refused_logs(case, names, reason, tmp_path):
    refused(arguments(PAIR, "fly", names, DENSITY / f"{case}.log", drawn(tmp_path, PAIR)), reason)


def test_missing_log(tmp_path):
    refused(arguments(PAIR, "fly", ["fly_c1_pf"], tmp_path / "run.log", drawn(tmp_path, PAIR)), "run.log is missing")


def test_missing_gds(tmp_path):
    gds = tmp_path / f"{PAIR}.gds"
    refused(arguments(PAIR, "fly", ["fly_c1_pf"], DENSITY / "flying_pair.log", gds), f"{PAIR}.gds is missing")


def test_gds_without_the_cell(tmp_path):
    gds = drawn(tmp_path, "caparray_mim_w5_l5_c4")
    refused(arguments(PAIR, "fly", ["fly_c1_pf"], DENSITY / "flying_pair.log", gds), f"holds no cell {PAIR}")


def test_empty_cell(tmp_path):
    gds = drawn(tmp_path, PAIR, width=0)
    refused(arguments(PAIR, "fly", ["fly_c1_pf"], DENSITY / "flying_pair.log", gds), f"{PAIR} in .* is empty")


def test_truncated_gds(tmp_path):
    gds = drawn(tmp_path, PAIR)
    # a write cut short, as an interrupted build leaves it
    gds.write_bytes(gds.read_bytes()[:80])
    refused(arguments(PAIR, "fly", ["fly_c1_pf"], DENSITY / "flying_pair.log", gds), f"{PAIR}.gds is unreadable")


def test_hand_ratio_of_nfet_array(tmp_path, capsys):
    # a unit: 10 um by 10 um of capm at 2.06 fF/um2, and a gate 10.1 um wide and 10.55 um long at 7.37 fF/um2
    hand_pf = 4 * (10 * 10 * 2.06 + 10.1 * 10.55 * 7.37) / 1000
    found = printed(capsys, OUTPUT, "cout", ["cout_pf"], DENSITY / "output_cap.log", drawn(tmp_path, OUTPUT), hand=True)
    assert hand_pf == pytest.approx(3.96524)
    assert found["cout_hand_ratio"] == pytest.approx(3.812 / hand_pf, abs=5e-5)
    assert found["cout_density"] == pytest.approx(3812 / 5000, abs=5e-5)


@pytest.mark.parametrize("factor", [0.5, 2])
def test_hand_ratio_shows_a_factor_of_two(factor, tmp_path, capsys):
    hand_pf = 4 * (10 * 10 * 2.06 + 10.1 * 10.55 * 7.37) / 1000
    log = tmp_path / "run.log"
    log.write_text(f"cout_pf = {factor * hand_pf:e}\n")
    found = printed(capsys, OUTPUT, "cout", ["cout_pf"], log, drawn(tmp_path, OUTPUT), hand=True)
    assert found["cout_hand_ratio"] == pytest.approx(factor, abs=1e-4)


def test_hand_windows_refuse_a_factor_of_two():
    specs = tomllib.loads((ROOT / "signoff/library.toml").read_text())["spec"]
    windows = [(item["min"], item["max"]) for item in specs if item.get("figure", "").endswith("_hand_ratio")]
    assert windows
    for low, high in windows:
        assert 0.5 < low < 1 < high < 2


def test_hand_ratio_of_mim_array(tmp_path, capsys):
    # 16 units of 5 um by 5 um of capm at 2.06 fF/um2
    hand_pf = 16 * 5 * 5 * 2.06 / 1000
    found = printed(capsys, MIM, "mim", ["mim_c_pf"], DENSITY / "mim_array.log", drawn(tmp_path, MIM), hand=True)
    assert hand_pf == pytest.approx(0.824)
    assert found["mim_hand_ratio"] == pytest.approx(0.8012 / hand_pf, abs=5e-5)


def test_hand_ratio_of_stack(tmp_path, capsys):
    # 16 units of a 5 um by 5 um capm and a 4.72 um by 4.42 um cap2m over it, both at 2.06 fF/um2
    hand_pf = 16 * (5 * 5 + 4.72 * 4.42) * 2.06 / 1000
    stack = "caparray_stack_w5_l5_c16"
    found = printed(capsys, stack, "mim", ["mim_c_pf"], DENSITY / "mim_array.log", drawn(tmp_path, stack), hand=True)
    assert hand_pf == pytest.approx(1.51162, abs=1e-5)
    assert found["mim_hand_ratio"] == pytest.approx(0.8012 / hand_pf, abs=5e-5)


@pytest.mark.parametrize("cell, log, names, reason", [
    (PAIR, "flying_pair", ["fly_c1_pf", "fly_c2_pf"], "the probe gives no pfet density"),
    ("caparray_mim_w5_l5_c1", "mim_array", ["mim_c_pf"], r"unit counts \[1\] leave no row width of at least 2"),
    ("caparray_mim_w5_l5_c3x3", "mim_array", ["mim_c_pf"], r"unit counts \[3, 3\] leave no row width"),
])
def test_refused_hand_figures(cell, log, names, reason, tmp_path):
    refused(arguments(cell, "fly", names, DENSITY / f"{log}.log", drawn(tmp_path, cell), hand=True), reason)


def test_hand_ratio_without_netlist(tmp_path):
    given = arguments(MIM, "mim", ["mim_c_pf"], DENSITY / "mim_array.log", drawn(tmp_path, MIM))
    refused(given + ["--hand", "--netlist", str(tmp_path / f"{MIM}.spice")], f"{MIM}.spice is missing")
