"""Writes design/margin.toml, the output margin the design point keeps at the worst corner."""

import argparse
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

from . import design, devices, point, search, spice
from .design import WORST, Group, Sizes

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "design" / "margin.toml"
POINT = ROOT / "design" / "pump.toml"
COMMAND = "build/venv/bin/python -m pickup.sizing.margin"
VIN = 0.45
LOAD = 5e-6
OUTPUT_CAPACITOR = 50e-12
PERIODS = 40
WINDOW = 10
SEEDS = tuple(range(1, 9))
# the model's VOUT points around the no-load level
OPEN_POINTS = (1.2, 1.35, 1.5, 1.6, 1.7, 1.8, 1.9)
ROUNDING = 0.005
FIELDS = ("flying_units", "bootstrap_units", "output_coupling_units", "input_coupling_units", "input_width",
          "output_width")
FIGURES = ("model_no_load", "ngspice_no_load", "model_full_load", "ngspice_full_load", "model_droop",
           "ngspice_droop", "droop_ratio", "output_error", "ngspice_seconds", "ngspice_periods")


def parameters(group, sizes, load, corner=WORST):
    """The ngspice rectifier's parameters for the model's cell with ideal phases: the same capacitors, with the
    plates' parasitics on the flying node; ngspice adds the switches' own junctions and gates."""
    node_plates = float(sizes.flying_units[0] * design.plate(group.flying_kind, "top", corner))
    return {"vin": VIN, "f": group.frequency, "edge": group.edge,
            "cf": float(design.constant(group.flying_kind, sizes.flying_units[0], corner)),
            "cx": node_plates,
            "cgo": float(design.constant(group.output_coupling_kind, sizes.output_coupling_units[0], corner)),
            "cgi": float(design.constant(group.input_coupling_kind, sizes.input_coupling_units[0], corner)),
            "input_width": float(sizes.input_width[0]), "output_width": float(sizes.output_width[0]),
            "input_device": devices.PARTS[group.input_device][0],
            "output_device": devices.PARTS[group.output_device][0],
            "gating": group.gating, "cout": OUTPUT_CAPACITOR, "iload": load, "cells": group.stages}


def model(group, sizes, load, corner=WORST):
    points = OPEN_POINTS if load == 0 else design.POINTS
    vout, resistance = design.output(group, sizes, corner, VIN, load, group.stages, points=points)
    return float(vout[0])


def compare(group, sizes, corner=WORST, log=print):
    """The model's and ngspice's VOUT at no load and at the full load, and the droop of each."""
    found = {}
    for load in (0.0, LOAD):
        predicted = model(group, sizes, load, corner)
        began = time.time()
        simulated = spice.rectifier(corner, parameters(group, sizes, load, corner), periods=PERIODS,
                                    window_periods=WINDOW, vout_start=predicted)
        found[load] = (predicted, simulated["vout_mean"], simulated["vout_peak_to_peak"], time.time() - began)
        log(f"load {load:g} A: model {predicted:.4f} V, ngspice {simulated['vout_mean']:.4f} V")
    model_droop = found[0.0][0] - found[LOAD][0]
    spice_droop = found[0.0][1] - found[LOAD][1]
    return {"model_no_load": found[0.0][0], "ngspice_no_load": found[0.0][1],
            "model_full_load": found[LOAD][0], "ngspice_full_load": found[LOAD][1],
            "model_droop": model_droop, "ngspice_droop": spice_droop, "droop_ratio": model_droop / spice_droop,
            "output_error": found[LOAD][0] - found[LOAD][1],
            # wall time of the full-load ngspice run over PERIODS periods, the library's loading included
            "ngspice_seconds": found[LOAD][3], "ngspice_periods": float(PERIODS)}


def spread(group, sizes, corner=WORST, workers=4, log=print):
    """VOUT at the full load over fixed-seed mismatch samples of the same ngspice run."""
    start = model(group, sizes, LOAD, corner)
    values = parameters(group, sizes, LOAD, corner)

    def sample(seed):
        result = spice.rectifier(corner, values, periods=PERIODS, window_periods=WINDOW, vout_start=start,
                                 mismatch=seed)
        log(f"seed {seed}: {result['vout_mean']:.4f} V")
        return result["vout_mean"]

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(sample, SEEDS))


def earlier(path):
    """The comparisons of a margin file written before, or none."""
    if not path.is_file():
        return []
    try:
        entries = tomllib.loads(path.read_text()).get("comparison", [])
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"error: {path}: {error}")
    for entry in entries:
        missing = [key for key in ("on", "commit", "stages", "sizes") + FIGURES if key not in entry]
        if missing:
            sys.exit(f"error: {path}: a comparison has no {', '.join(missing)}")
    return entries


def text(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(text(item) for item in value) + "]"
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pickup.sizing.margin", description=__doc__)
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(arguments)
    started = time.time()
    # the plan's sizes, and the last design point's once there is one
    studied = [("the plan's sizes", Group(gating="coupled", ideal_phases=True), Sizes.of(**search.REFERENCE))]
    if POINT.is_file():
        group, sizes = point.chosen(POINT)
        studied.append(("the design point in design/pump.toml", replace(group, ideal_phases=True), sizes))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    try:
        comparisons = [dict(compare(group, sizes), commit=commit) for _, group, sizes in studied]
        samples = spread(*studied[-1][1:], workers=arguments.workers)
    except spice.SimulationError as error:
        sys.exit(f"error: {error}")
    sampled = studied[-1][0]
    # Earlier design points' comparisons stay, so that the margin never forgets an error the search has
    # already run into. Each keeps the commit it was measured at.
    current = {tuple(f"{float(getattr(sizes, field)[0]):g}" for field in FIELDS) for _, _, sizes in studied}
    for entry in earlier(Path(arguments.out)):
        if tuple(entry["sizes"]) not in current and entry["on"] != studied[0][0]:
            studied.append(("an earlier design point", None, None))
            comparisons.append(entry)
    sigma = float(numpy.std(samples, ddof=1))
    errors = [abs(comparison["output_error"]) for comparison in comparisons]
    error = max(errors)
    volts = math.ceil((error + 3 * sigma) / ROUNDING - 1e-9) * ROUNDING
    measured = ", ".join(f"{value * 1e3:.1f} mV on {name}" for value, (name, _, _) in zip(errors, studied))
    reason = (f"With ideal phases, the model's VOUT at {WORST}, {VIN:g} V and {LOAD:g} A differs from ngspice's by "
              f"{measured}. {len(SEEDS)} mismatch samples of the same run on {sampled} spread by "
              f"{sigma * 1e3:.1f} mV (one standard deviation). The margin is the largest error plus three "
              f"deviations, rounded up to {ROUNDING * 1e3:g} mV.")
    lines = [f"# Generated by pickup/sizing/margin.py at commit {commit} in {time.time() - started:.0f} s. "
             "Do not edit by hand.",
             f"# Regenerate with: {COMMAND}",
             "", "[margin]", f"volts = {volts:.3f}", f"reason = {text(reason)}"]
    for (name, group, sizes), comparison in zip(studied, comparisons):
        lines += ["", "[[comparison]]", f"on = {text(name)}", f"commit = {text(comparison['commit'])}",
                  f"corner = \"{WORST}\"", f"vin = {VIN}", f"load = {LOAD:g}"]
        if group is not None:
            lines += [f"stages = {group.stages}",
                      "sizes = " + text([f"{float(getattr(sizes, field)[0]):g}" for field in FIELDS])]
        else:
            lines += [f"stages = {comparison['stages']}", "sizes = " + text(list(comparison["sizes"]))]
        lines += [f"{key} = {text(float(comparison[key]))}" for key in FIGURES]
    lines += ["", "[mismatch]", f"on = {text(sampled)}", f"section = \"{WORST.split('_')[0]}_mm\"",
              "seeds = " + text(list(SEEDS)), "vout = " + text([round(value, 5) for value in samples]),
              f"sigma = {sigma:.6g}"]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
