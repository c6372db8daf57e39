"""Writes design/arrays.toml, the measured capacitor arrays that the sizing reads, from a signoff run's logs."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from .. import netlist
from ..primitives import caparray

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "design" / "arrays.toml"
RUN = ROOT / "build" / "signoff" / "pump"
NETLISTS = ROOT / "build" / "netlist"
COMMAND = "build/venv/bin/python -m pickup.sizing.arrays"
# signoff's corner names and the device tables' names for them
CORNERS = {"tt": "tt_27", "ss_cold": "ss_-20", "ff_hot": "ff_85"}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
# kind: cell, bench, capacitance figure in pF, units it covers, its C(V) table volts (gate minus the other
# terminal), and the figures in fF of its two plates' parasitics to VSS
KINDS = {
    "mim": ("caparray_mim_w5_l5_c16", "mim_array_ac", "mim_c_pf", 16, None, "mim_top_vss_ff", "mim_bottom_vss_ff"),
    "stack": ("caparray_stack_w5_l5_c16", "mim_stack_ac", "stack_c_pf", 16, None,
              "stack_top_vss_ff", "stack_bottom_vss_ff"),
    "plvt": ("caparray_plvt_w5_l5_c8x8", "flying_pair_ac", "fly_c1_pf", 8, -1.0, "fly_x1_vss_ff", "fly_p1_vss_ff"),
    "nlvt": ("caparray_nlvt_w10_l10_c49", "output_cap_ac", "cout_pf", 49, 1.0, None, None),
}


class ArraysError(ValueError):
    pass


def figures(path):
    if not path.is_file():
        raise ArraysError(f"{path} is missing; run 'signoff run signoff/pump.toml' first")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise ArraysError(f"{path}: {name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ArraysError(f"{path}: {name} = {value} is not a number") from None
    return found


def needed(found, name, path):
    if name not in found or not math.isfinite(found[name]) or found[name] <= 0:
        raise ArraysError(f"{path} has no positive figure {name}")
    return found[name]


def margin(columns, rows, pitch, area):
    """The border beyond one ring of dummy units that makes the outline's area the drawn one, in um."""
    width, height = (columns + 2) * pitch[0], (rows + 2) * pitch[1]
    # (width + 2m)(height + 2m) = area
    value = (-(width + height) + math.sqrt((width + height) ** 2 - 4 * (width * height - area))) / 4
    if not value > 0:
        raise ArraysError(f"a drawn area of {area} um2 leaves no border around {columns} by {rows} units")
    return value


def measure(run=RUN, netlists=NETLISTS):
    report = run / "report.json"
    if not report.is_file():
        raise ArraysError(f"{report} is missing; run 'signoff run signoff/pump.toml' first")
    areas = json.loads(report.read_text()).get("figures", {})
    kinds = {}
    for kind, (cell, bench, name, units, bias, top, bottom) in KINDS.items():
        array = caparray.from_netlist(netlist.read(netlists / f"{cell}.spice", cell))
        columns = caparray.choose_columns(array)
        rows = sum(array.counts) // columns
        pitch = tuple(value / 1000 for value in caparray.unit_pitch(array))
        area = areas.get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)) or area <= 0:
            raise ArraysError(f"{report} has no area for {cell}")
        entry = {"cell": cell, "units": units, "columns": columns, "rows": rows, "pitch_um": list(pitch),
                 "area_um2": round(area, 2), "margin_um": round(margin(columns, rows, pitch, area), 4),
                 "capm_um": [array.width, array.length]}
        if array.finger is not None:
            entry["gate_um2"] = round(array.finger[0] * array.finger[1], 4)
            entry["bias_v"] = bias
        farads, top_parasitic, bottom_parasitic = {}, {}, {}
        for corner, table_corner in CORNERS.items():
            log = run / "spec" / bench / corner / "run.log"
            found = figures(log)
            farads[table_corner] = needed(found, name, log) * 1e-12 / units
            if top:
                top_parasitic[table_corner] = needed(found, top, log) * 1e-15 / units
                bottom_parasitic[table_corner] = needed(found, bottom, log) * 1e-15 / units
        entry["unit_farads"] = farads
        if top:
            entry["top_parasitic_farads"] = top_parasitic
            entry["bottom_parasitic_farads"] = bottom_parasitic
        kinds[kind] = entry
    kinds["switches"] = switches(areas, report)
    return kinds


# switch cells whose drawn area per um of width, guard ring included, the sizing takes: cell, total W in um
SWITCHES = {"nfet_um2_per_um": ("switch_nlvt_w2_l0p35_f4_i500", 8.0),
            "pfet_um2_per_um": ("switch_plvt_w2p5_l0p5_f8_i1000", 20.0),
            "small_device_um2": ("switch_tg_n_p_w1_l0p35_f2_i100", 2.0)}


def switches(areas, report):
    entry = {}
    for key, (cell, divisor) in SWITCHES.items():
        area = areas.get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)) or area <= 0:
            raise ArraysError(f"{report} has no area for {cell}")
        entry[key] = round(area / divisor, 4)
        entry[key.replace("_um2_per_um", "_cell").replace("_um2", "_cell")] = cell
    return entry


def value_text(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f'"{key}" = {value_text(item)}' for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def text(kinds, commit):
    lines = [
        "# Generated by pickup/sizing/arrays.py from the logs of 'signoff run signoff/pump.toml' at commit "
        f"{commit}. Do not edit by hand.",
        f"# Regenerate with: {COMMAND}",
        "# unit_farads is one used unit's capacitance at each corner, at the bench's bias (bias_v, gate minus the",
        "# other terminal, for a MOS part). margin_um is the border beyond one ring of dummy units that gives the",
        "# drawn area. Parasitics are per used unit, to VSS. [switches] gives the switch cells' drawn area per um",
        "# of width and a small device's area (half of the transmission gate's two devices of 2 um).",
    ]
    for kind, entry in kinds.items():
        lines.append("")
        lines.append(f"[{kind}]")
        for key, value in entry.items():
            lines.append(f"{key} = {value_text(value)}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pickup.sizing.arrays", description=__doc__)
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(arguments)
    try:
        kinds = measure()
    except (ArraysError, caparray.DrawError, netlist.NetlistError) as error:
        sys.exit(f"error: {error}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    Path(arguments.out).write_text(text(kinds, commit))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
