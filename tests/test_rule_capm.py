"""capm.10 script on small drawn cells."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import rules.capm as capm

ROOT = Path(__file__).parent.parent
UNIT = (0, 0, 10000, 10000)
AROUND = (-100, -100, 10100, 10100)
POLY = capm.LAYERS["poly"]


def gds(path, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in [(capm.CAPM, UNIT)] + shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def found(path):
    return capm.violations(*capm.read(path))


def places(path):
    return [(name, capm.place(edge)) for name, edge in found(path)[0]]


def test_layers_past_the_capm_pass(tmp_path, capsys):
    path = gds(tmp_path / "unit.gds", [(layer, AROUND) for layer in capm.LAYERS.values()])
    assert found(path) == ([], 1)
    assert capm.check([path]) == 0
    assert capsys.readouterr().out == "pass  top: 1 capm clean\n"


@pytest.mark.parametrize("right, expected", [
    (9995, [("poly", "(9.995, 10) to (9.995, 0) um")]),
    (10000, []),
    (10005, []),
])
def test_poly_edge_at_the_capm_edge(tmp_path, right, expected):
    assert places(gds(tmp_path / "poly.gds", [(POLY, (-100, -100, right, 10100))])) == expected


def test_met1_piece_inside_fails(tmp_path):
    path = gds(tmp_path / "met1.gds", [(capm.LAYERS["met1"], (4000, 4000, 6000, 6000))])
    assert [name for name, _ in found(path)[0]] == ["met1"] * 4


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_diff_short_on_one_side_fails(tmp_path, side):
    box = list(AROUND)
    index = ["left", "bottom", "right", "top"].index(side)
    box[index] = UNIT[index] + (5 if index < 2 else -5)
    path = gds(tmp_path / "diff.gds", [(capm.LAYERS["diff"], tuple(box))])
    (name, edge), = found(path)[0]
    assert name == "diff"
    assert edge.length() == pytest.approx(10)


@pytest.mark.parametrize("name", list(capm.LAYERS))
def test_each_layer_with_an_edge_inside_fails(tmp_path, capsys, name):
    path = gds(tmp_path / "half.gds", [(capm.LAYERS[name], (-100, -100, 5000, 10100))])
    assert places(path) == [(name, "(5, 10) to (5, 0) um")]
    assert capm.check([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"FAIL  top: capm.10, 1 {name} edges inside 1 capm"
    assert lines[1] == f"      top {name} edge (5, 10) to (5, 0) um"


def test_no_capm_checks_nothing(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*POLY)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    assert capm.main([str(tmp_path / "bare.gds")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "pass  bare: no capm, nothing checked", "capm.10: 1 of 1 cells pass"]


@pytest.mark.parametrize("kind, reason", [
    ("missing", "no such file"),
    ("text", "unreadable"),
    ("two tops", "2 top cells, one expected"),
])
def test_bad_file_fails(tmp_path, capsys, kind, reason):
    path = tmp_path / "bad.gds"
    if kind == "text":
        path.write_text("not a stream\n")
    if kind == "two tops":
        layout = db.Layout()
        layout.create_cell("one")
        layout.create_cell("two")
        layout.write(str(path))
    assert capm.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"FAIL  {path}: {reason}")
    assert lines[1] == "capm.10: 0 of 1 cells pass"


@pytest.mark.parametrize("order", [1, -1])
def test_one_clean_one_failing_exits_1(tmp_path, order):
    clean = gds(tmp_path / "clean.gds", [(POLY, AROUND)], "clean")
    failing = gds(tmp_path / "failing.gds", [(POLY, (-100, -100, 5000, 10100))], "failing")
    paths = [str(clean), str(failing)][::order]
    run = subprocess.run([sys.executable, "rules/capm.py", *paths], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert "pass  clean: 1 capm clean" in lines
    assert "FAIL  failing: capm.10, 1 poly edges inside 1 capm" in lines
    assert lines[-1] == "capm.10: 1 of 2 cells pass"


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, plate, gate = (layout.create_cell(name) for name in ("top", "plate", "gate"))
    plate.shapes(layout.layer(*capm.CAPM)).insert(db.Box(*UNIT))
    gate.shapes(layout.layer(*POLY)).insert(db.Box(0, 0, 5100, 10200))
    top.insert(db.CellInstArray(plate.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(gate.cell_index(), db.Trans(-100, -100)))
    layout.write(str(tmp_path / "tree.gds"))
    assert places(tmp_path / "tree.gds") == [("poly", "(5, 10) to (5, 0) um")]


def test_pin_and_label_datatypes_ignored(tmp_path):
    # the script finds each layer by layer and datatype, so only 68/20 is met1
    path = gds(tmp_path / "pins.gds", [((68, 16), (4000, 4000, 6000, 6000)), ((68, 5), (-100, -100, 5000, 10100))])
    layout, top = capm.read(path)
    top.shapes(layout.layer(68, 5)).insert(db.Text("OUT", db.Trans(5000, 5000)))
    assert capm.violations(layout, top) == ([], 1)
