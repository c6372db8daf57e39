"""Capacitance per um2 of a capacitor array, from a bench's printed values, the array's GDS and its netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from pickup import netlist  # noqa: E402
from pickup.primitives import caparray  # noqa: E402

# fF/um2 at tt and 27 C from the probe "capacitance per area of an nfet gate in inversion, the MOS varactor and the
# MIM capacitor", which times a 1 uA charge from 0.6 V to 1.1 V on W = L = 10 um parts. cap_mim_m3_2's figure comes
# from our own benches/mim_stack_density.sp, timed the same way.
PROBE = {"mim": 2.06, "mim2": 2.06, "nfet_01v8_lvt": 7.37, "cap_var_lvt": 8.15}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class DensityError(ValueError):
    pass


def figures(text, names):
    """The value printed under each name, which must appear exactly once as a plain number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise DensityError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise DensityError(f"{name} = {value} is not a number") from None
            if found[name] != found[name] or found[name] in (float("inf"), float("-inf")):
                raise DensityError(f"{name} = {value} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise DensityError(f"{', '.join(missing)} not printed")
    return found


def area_um2(gds, cell):
    """The drawn area: the bounding box of the cell, ring and dummies included."""
    if not Path(gds).is_file():
        raise DensityError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DensityError(f"{gds} is unreadable: {error}") from None
    if not layout.has_cell(cell):
        raise DensityError(f"{gds} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.area() <= 0:
        raise DensityError(f"{cell} in {gds} is empty")
    return box.area()


def unit_area_um2(array):
    """The used units' share of a large array: their count times one unit's pitch along and across the rows."""
    pitch_x, pitch_y = caparray.unit_pitch(array)
    return sum(array.counts) * pitch_x * pitch_y / 1e6


def hand_pf(array):
    """Every used unit's drawn capm area and gate area times the probe's densities."""
    if array.part == "plvt":
        raise DensityError("the probe gives no pfet density, so a pfet array has no hand figure")
    unit = array.width * array.length * PROBE["mim"]
    if array.upper is not None:
        unit += array.upper[0] * array.upper[1] * PROBE["mim2"]
    if array.part in ("nlvt", "varlvt"):
        unit += array.finger[0] * array.finger[1] * PROBE[array.model]
    return sum(array.counts) * unit / 1000


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("prefix", help="names the printed figures: PREFIX_density, PREFIX_unit_density, "
                                       "PREFIX_hand_ratio")
    parser.add_argument("capacitances", nargs="+", help="figures in pF whose sum is the array's capacitance")
    parser.add_argument("--hand", action="store_true", help="also print the ratio to the hand figure")
    parser.add_argument("--log", help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--netlist", help="default: build/netlist/CELL.spice")
    options = parser.parse_args(arguments)
    try:
        log = options.log
        if log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise DensityError("SIGNOFF_DIR is not set and no --log is given")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not Path(log).is_file():
            raise DensityError(f"{log} is missing")
        values = figures(Path(log).read_text(), options.capacitances)
        for name, value in values.items():
            if value <= 0:
                raise DensityError(f"{name} = {value} pF; a capacitance must be positive")
        total_pf = sum(values.values())
        area = area_um2(options.gds or ROOT / "build/gds" / f"{options.cell}.gds", options.cell)
        printed = [f"{options.prefix}_area_um2 = {area:.1f}", f"{options.prefix}_density = {total_pf * 1000 / area:.4f}"]
        path = options.netlist or ROOT / "build/netlist" / f"{options.cell}.spice"
        array = caparray.from_netlist(netlist.read(path, options.cell))
        printed.append(f"{options.prefix}_unit_density = {total_pf * 1000 / unit_area_um2(array):.4f}")
        if options.hand:
            printed.append(f"{options.prefix}_hand_ratio = {total_pf / hand_pf(array):.4f}")
        print("\n".join(printed))
    except (DensityError, netlist.NetlistError, caparray.DrawError) as error:
        sys.exit(f"capacitor_density: {error}")


if __name__ == "__main__":
    main()
