"""The design point's output on the ring stage's phases in place of ideal ones, with no new search."""

import argparse
import math
import os
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

from ..ring import bench
from . import design, stage
from .cell import simulate
from .point import chosen, text, key

ROOT, POINT = bench.ROOT, bench.POINT
OUTPUT = ROOT / "design" / "real_phases.toml"
COMMAND = "build/venv/bin/python -m pickup.sizing.real"
INPUTS = (0.45, 0.6)
LOAD = 5e-6
ROW = 0.92
WORST = ("ss_-20", 0.45)
POINTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.6)
PERIODS = 8
STEPS = 200
# The ring's full-speed frequency at the worst point from the ring bench (doc/ring_bench.md, commit c08c875),
# where the ring runs boosted but out of anti-phase. The loop cannot take it above this.
RING_FREQUENCY = 1.113e6
# VOUT points of the transistor-level check at the worst point
CHECK_POINTS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)


class RealError(ValueError):
    pass


def currents(group, sizes, corner, entry, frequency, points=POINTS):
    """The pump's output current at each held VOUT point, and the first phase's range at each."""
    count = len(points)
    driven = design.cell_of(replace(group, frequency=frequency, stage_phases=False), sizes.repeat(count), corner)
    cell = design.on_stage(driven, corner, entry)
    run = simulate(cell, corner, entry.vin, numpy.asarray(points, dtype=float), PERIODS, STEPS)
    if not numpy.all(run.resolved):
        raise RealError(f"the packet model did not resolve at {corner}, {entry.vin:g} V, {frequency:g} Hz")
    return group.stages * frequency * run.delivered, run.phase_range


def output(points, values, load=LOAD):
    """VOUT where the current falls to the load, and R_out there; below the first point it is the first less 1 V."""
    found, resistance = design.crossing(points, numpy.asarray(values, dtype=float)[None, :], load)
    return float(found[0]), float(resistance[0])


def lowest(outputs):
    """The name and VOUT of the least output among {name: VOUT}."""
    if not outputs:
        raise RealError("no outputs to choose from")
    name = min(outputs, key=lambda item: outputs[item])
    return name, outputs[name]


def required(path=POINT):
    try:
        return float(tomllib.loads(Path(path).read_text())["margin"]["required_output"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RealError(f"{path}: {error}") from None


def judge(vout, limit):
    if not math.isfinite(vout):
        raise RealError(f"VOUT {vout} is not a number")
    return vout >= limit


def build(workers, table_path=stage.TABLE):
    group, sizes = chosen(POINT)
    table = stage.load_table(table_path)
    limit = required()
    document = {"point": {"design_point": str(POINT.relative_to(ROOT)), "stage_table": "design/stage.toml",
                          "load": LOAD, "row": ROW, "required_output": limit}}
    jobs = [(corner, vin, design.FREQUENCY) for corner in stage.STAGE_CORNER for vin in INPUTS]
    jobs.append((*WORST, RING_FREQUENCY))

    def model(job):
        corner, vin, frequency = job
        entry = stage.entry(table, stage.corner_of(corner), vin)
        values, (lows, highs) = currents(group, sizes, corner, entry, frequency)
        vout, resistance = output(POINTS, values)
        collapsed = vout < POINTS[0]
        return {"corner": corner, "vin": vin, "frequency": frequency, "edge": entry.edge,
                "vout": "collapses" if collapsed else vout, "r_out": resistance, "collapsed": collapsed,
                "currents": [float(value) for value in values],
                "high_at_1v": float(numpy.interp(1.0, POINTS, highs)),
                "low_at_1v": float(numpy.interp(1.0, POINTS, lows))}

    def check(vout):
        with tempfile.TemporaryDirectory(prefix="real_") as folder:
            return stage.simulate(stage.corner_of(WORST[0]), WORST[1], stage.corners(), folder, vout=vout)

    with ThreadPoolExecutor(workers) as pool:
        modelled = list(pool.map(model, jobs))
        checks = list(pool.map(check, CHECK_POINTS))
    checked = [group.stages * found["delivered"] for found in checks]
    document["output"] = modelled
    outputs = {f"{row['corner']} {row['vin']:g} V {row['frequency'] / 1e6:g} MHz":
               -math.inf if row["collapsed"] else row["vout"] for row in modelled}
    name, least = lowest(outputs)
    worst_row = next(row for row in modelled if (row["corner"], row["vin"], row["frequency"])
                     == (*WORST, design.FREQUENCY))
    ring_row = modelled[-1]
    worst_entry = stage.entry(table, stage.corner_of(WORST[0]), WORST[1])
    model_at_checks, _ = currents(group, sizes, WORST[0], worst_entry, design.FREQUENCY, CHECK_POINTS)
    transistor_vout, _ = output(CHECK_POINTS, checked)
    passed = all(not row["collapsed"] and judge(row["vout"], limit) for row in (worst_row, ring_row))
    document["worst"] = {
        "point": f"{WORST[0]} {WORST[1]:g} V {LOAD * 1e6:g} uA",
        "vout_at_2mhz": worst_row["vout"], "vout_at_ring_frequency": ring_row["vout"],
        "ring_frequency": RING_FREQUENCY, "least_of_all": name, "required_output": limit, "row": ROW,
        "passed": passed}
    # the transistor-level cell never reaches the load between the points if its output is below the first
    document["check"] = {"vout_points": list(CHECK_POINTS), "ngspice_currents": checked,
                         "model_currents": [float(value) for value in model_at_checks],
                         "ngspice_most_current": max(checked),
                         "ngspice_core": [found["core"] for found in checks],
                         "ngspice_high": [found["high"] for found in checks],
                         "ngspice_low": [found["low"] for found in checks],
                         "ngspice_vout": "collapses" if transistor_vout < CHECK_POINTS[0] else transistor_vout}
    swings = []
    for entry in table.values():
        plan_high, plan_low = entry.model(plan=True)
        swings.append({"corner": entry.corner, "vin": entry.vin, "high": entry.high, "low": entry.low,
                       "plan_high": float(plan_high), "plan_low": float(plan_low),
                       "swing": entry.high - entry.low, "plan_swing": float(plan_high - plan_low),
                       "packet": entry.packet, "edge": entry.edge})
    document["swing"] = swings
    return document


def write(document, path, seconds):
    lines = [f"# Generated by pickup/sizing/real.py at commit {bench.commit()} in {seconds:.0f} s. "
             "Do not edit by hand.", f"# Regenerate with: {COMMAND}",
             "# VOUT in V, currents in A, R_out in Ohm, frequencies in Hz, times in s."]
    for section, value in document.items():
        lines.append("")
        rows = value if isinstance(value, list) else [value]
        for row in rows:
            lines.append(f"[[{section}]]" if isinstance(value, list) else f"[{section}]")
            lines += [f"{key(name)} = {text(item)}" for name, item in row.items()]
            if isinstance(value, list):
                lines.append("")
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--table", default=str(stage.TABLE))
    options = parser.parse_args(arguments)
    began = time.monotonic()
    document = build(options.workers, options.table)
    write(document, options.out, time.monotonic() - began)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    sys.exit(main())
