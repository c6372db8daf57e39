"""capm.10: a layer under a capm either covers it completely or is absent."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
# the kit's FEOL deck names these six layers in capm.10
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


class RuleError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(layout, cell):
    """Each edge of a listed layer inside a capm, as (layer, edge in um); and how many capms were checked."""
    capm = region(layout, cell, CAPM)
    found = []
    if capm.is_empty():
        return found, 0
    outline = capm.edges()
    for name, layer in LAYERS.items():
        inside = (capm & region(layout, cell, layer)).edges() - outline
        for edge in inside.merged().each():
            found.append((name, edge.to_dtype(layout.dbu)))
    return found, capm.count()


def place(edge):
    return f"({edge.p1.x:g}, {edge.p1.y:g}) to ({edge.p2.x:g}, {edge.p2.y:g}) um"


def check(paths, most=20):
    """Prints each cell's result; returns the number of cells that break the rule or could not be read."""
    failed = 0
    for path in paths:
        try:
            layout, cell = read(path)
        except RuleError as error:
            print(f"FAIL  {error}")
            failed += 1
            continue
        found, capms = violations(layout, cell)
        if not capms:
            print(f"pass  {cell.name}: no capm, nothing checked")
            continue
        if not found:
            print(f"pass  {cell.name}: {capms} capm clean")
            continue
        failed += 1
        counts = {}
        for name, _ in found:
            counts[name] = counts.get(name, 0) + 1
        summary = ", ".join(f"{count} {name}" for name, count in counts.items())
        print(f"FAIL  {cell.name}: capm.10, {summary} edges inside {capms} capm")
        for name, edge in found[:most]:
            print(f"      {cell.name} {name} edge {place(edge)}")
        if len(found) > most:
            print(f"      and {len(found) - most} more")
    return failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="capm.10 on each GDS given")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(arguments)
    failed = check(options.gds)
    print(f"capm.10: {len(options.gds) - failed} of {len(options.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
