"""Writes design/pump.toml, the rectifier's design point, with every figure the sizing gives for it."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from collections import Counter
from dataclasses import replace
from pathlib import Path

import numpy

from . import capacitors, design, search, specification
from .capacitors import Bank
from .design import CORNERS, WORST

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "design" / "pump.toml"
MARGIN = ROOT / "design" / "margin.toml"
COMMAND = "build/venv/bin/python -m pickup.sizing.point"
# candidates of least area checked in full, in order, before the search gives up
CHECKED = 150
EDGES = (2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 94e-9)


class PointError(ValueError):
    pass


def margin(path=MARGIN):
    """The output margin at the worst corner, from design/margin.toml."""
    path = Path(path)
    if not path.is_file():
        raise PointError(f"{path} is missing; 'python -m pickup.sizing.margin' writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path}: {error}") from None
    value = data.get("margin", {}).get("volts")
    if not isinstance(value, float) or not 0 < value < 0.2:
        raise PointError(f"{path}: [margin] volts must be a number of volts between 0 and 0.2")
    return value, data


def chosen(path=OUTPUT):
    """The group and sizes of a written design point."""
    data = tomllib.loads(Path(path).read_text())
    settings = data["point"]
    group = design.Group(reference=settings["reference"], gating=settings["gating"],
                         flying_kind=settings["flying_kind"], input_device=settings["input_device"],
                         output_device=settings["output_device"], output_coupling_kind=settings["coupling_kind"],
                         input_coupling_kind=settings["coupling_kind"], stages=settings["stages"],
                         stage_phases=settings.get("phases", "driver") == "stage")
    names = ("flying_units", "bootstrap_units", "output_coupling_units", "input_coupling_units", "input_width",
             "output_width")
    return group, design.Sizes.of(**{name: data["sizes"][name] for name in names})


def choose(limits, margin_volts, workers, log, cache=None):
    log("gating study at the plan's sizes")
    rows = search.gating_study(limits)
    gatings = search.gatings(rows)
    kinds = search.flying_kinds(rows)
    chosen = search.groups(gatings, kinds)
    log(f"gatings {', '.join(gatings)}; flying capacitors {', '.join(kinds)}; sweeping {len(chosen)} groups")
    if cache is not None and Path(cache).is_file():
        import pickle
        log(f"reusing the sweep in {cache}")
        found = pickle.loads(Path(cache).read_bytes())
    else:
        found = search.sweep(chosen, limits, limits.lowest_output + margin_volts, workers)
        if cache is not None:
            import pickle
            Path(cache).parent.mkdir(parents=True, exist_ok=True)
            Path(cache).write_bytes(pickle.dumps(found))
    ranked = search.ranked(found, limits, margin_volts, CHECKED)
    if not ranked:
        raise PointError("no candidate meets the output row with the margin at the worst corner")
    # the output capacitor and the checks run in one batch for each group and stage count, batches in parallel
    batches = {}
    for _, group, stages, index, vout in ranked:
        batches.setdefault((group, stages), []).append(index)
    log(f"checking {len(ranked)} candidates in {len(batches)} batches")
    import multiprocessing
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        results = pool.starmap(check_batch, [(group, stages, indices, limits, margin_volts)
                                             for (group, stages), indices in batches.items()])
    full = [row for rows_of_batch in results for row in rows_of_batch]
    full.sort(key=lambda row: row[0])
    rejected = []
    for total, group, stages, index, units, checks in full:
        failed = [name for name, (_, _, passed) in checks.items() if not passed]
        if not failed:
            return rows, group.gating, group, stages, search.grid(group.gating).take([index]), units, checks, \
                rejected
        rejected.append({"area_um2": round(total), "gating": group.gating, "reference": group.reference,
                         "flying": group.flying_kind,
                         "input_device": group.input_device, "output_device": group.output_device,
                         "stages": stages, "failed": failed})
    counts = Counter(name for row in rejected for name in row["failed"])
    raise PointError(f"none of the {len(full)} candidates of least area passes every check; they fail "
                     + ", ".join(f"{name} ({count})" for name, count in counts.most_common(8)))


def check_batch(group, stages, indices, limits, margin_volts):
    sizes = search.grid(group.gating).take(indices)
    units = search.output_units(group, sizes, limits)
    totals = [part["total"] for part in search.areas(group, sizes, stages, units)]
    checks = search.verify(group, sizes, stages, units, limits, margin_volts)
    return [(totals[position], group, stages, index, int(units[position]), checks[position])
            for position, index in enumerate(indices)]


def capacitor_study(group, sizes, stages, units, limits):
    """Each capacitor's voltage range over the cycle at every corner and input, and the kind chosen for it."""
    ranges = {"flying": [], "output_coupling": [], "input_coupling": []}
    for corner in CORNERS:
        for vin in limits.inputs:
            for level in (limits.lowest_output, limits.highest_output):
                _, run = design.packets(group, sizes, corner, vin, points=(level,))
                ranges["flying"] += [float(run.flying_range[0][0]), float(run.flying_range[1][0])]
                ranges["output_coupling"] += [float(run.output_gate_range[0][0]), float(run.output_gate_range[1][0])]
                ranges["input_coupling"] += [float(run.input_gate_range[0][0]), float(run.input_gate_range[1][0])]
    lowest_node = min(float(run.lowest_ever[0]) for run in search.start_runs(group, sizes, stages, units,
                                                                              limits).values())
    high = max(limits.inputs)
    # the bootstrap capacitor spans the boosted output and the core inverter's: +VIN high, -VIN low
    ranges["bootstrap"] = [-high, high]
    # the output capacitor's C(V) matters in regulation; from 0 V it passes through depletion once
    ranges["output_capacitor"] = [limits.lowest_output, limits.highest_output]
    study = {}
    for role, values in ranges.items():
        low, high_value = min(values), max(values)
        study[role] = {"volts": [round(low, 3), round(high_value, 3)], "options": {}}
    # orientation of each MOS candidate, as table volts from the range and the node its well or diffusion sits on
    candidates = {
        # pfet: gate on the phase, well, source and drain on X; table volts are phase minus X
        "flying": {"plvt": (lambda v: -v, lowest_node)},
        # the input gate sits at or above its rail, so a pfet may put its well there with its gate on the phase
        "input_coupling": {"plvt": (lambda v: -v, min(limits.inputs) if group.reference == "vin" else 0.0)},
        # the output gate swings below VSS, so no MOS part may sit on it, and the phase goes below VSS too
        "output_coupling": {},
        "bootstrap": {},
        # nfet: gate on VOUT, source, drain and body on VSS
        "output_capacitor": {"nlvt": (lambda v: v, 0.0)},
    }
    needed = {
        "flying": float(Bank(group.flying_kind, int(sizes.flying_units[0])).charge_ratio(
            *[-value for value in study["flying"]["volts"]], WORST) if group.flying_kind == "plvt" else
            design.constant(group.flying_kind, sizes.flying_units[0], WORST)),
        "bootstrap": float(design.constant("stack", sizes.bootstrap_units[0], WORST)),
        "output_coupling": float(design.constant(group.output_coupling_kind, sizes.output_coupling_units[0], WORST)),
        "input_coupling": float(design.constant(group.input_coupling_kind, sizes.input_coupling_units[0], WORST)),
        "output_capacitor": float(Bank("nlvt", units).farads(specification.NOMINAL, WORST)),
    }
    for role, entry in study.items():
        low, high_value = entry["volts"]
        for kind in ("mim", "stack"):
            count = capacitors.units_for(kind, needed[role], WORST)
            entry["options"][kind] = {"allowed": True, "units": count,
                                      "farads_per_unit": float(Bank(kind, 1).farads(0.0, WORST))}
        for kind, (orient, well) in candidates[role].items():
            first, second = sorted((orient(low), orient(high_value)))
            bank = Bank(kind, 1)
            region = bank.one_region(first, second)
            per_unit = min(bank.charge_ratio(first, second, corner) for corner in CORNERS)
            allowed = bool(region and well >= 0.0)
            reason = ("in one high-capacitance region" if region else "crosses the knee of its C(V) curve") + (
                f", its well or diffusion node's lowest is {well:.3f} V")
            entry["options"][kind] = {"allowed": allowed, "units": capacitors.units_for(kind, needed[role], WORST,
                                                                                        orient(low)),
                                      "farads_per_unit": float(per_unit), "reason": reason}
        entry["needed_farads"] = needed[role]
    return study


def overlap_study(group, sizes, limits):
    """Charge returned through a switch still on through its node's opposite edge, against edge time."""
    rows = []
    for corner in (WORST, "ff_85"):
        for vin in limits.inputs:
            for edge in EDGES:
                # the stage table fixes the edge, so the sweep runs on the driver's phases
                edged = replace(group, edge=edge, stage_phases=False)
                steps = max(design.STEPS, int(4 / (edge * group.frequency)) // 2 * 2 + 2)
                _, run = design.packets(edged, sizes, corner, vin, points=(specification.NOMINAL,), steps=steps)
                delivered = float(run.delivered[0])
                returned = float(run.returned_input[0] + run.returned_output[0])
                rows.append({"corner": corner, "vin": vin, "edge_ns": round(edge * 1e9, 1),
                             "delivered_pc": round(delivered * 1e12, 4), "returned_pc": round(returned * 1e12, 4),
                             "returned_fraction": round(returned / delivered, 4) if delivered > 0 else None})
    return rows


def leakage_study(group, sizes, stages, limits):
    """Reverse current of the switches while they should be off, at VOUT 1.0 V, in A for the whole rectifier."""
    rows = []
    for corner in CORNERS:
        for vin in limits.inputs:
            _, run = design.packets(group, sizes, corner, vin, points=(specification.NOMINAL,))
            rows.append({"corner": corner, "vin": vin,
                         "output_switches_a": float(run.leak_output[0]) * 2 * stages,
                         "input_switches_a": float(run.leak_input[0]) * 2 * stages})
    return rows


def device_study(group, sizes, stages, limits):
    """VOUT at 5 uA at the chosen sizes with each input and output device, at the worst and the leakiest corner."""
    rows = []
    for input_device in search.INPUT_DEVICES:
        for output_device in search.OUTPUT_DEVICES:
            other = replace(group, input_device=input_device, output_device=output_device)
            row = {"input_device": input_device, "output_device": output_device}
            for corner in (WORST, "ff_85"):
                vout, _ = design.output(other, sizes, corner, limits.inputs[0], limits.load, stages)
                row[f"vout_{corner}"] = round(float(vout[0]), 4)
            rows.append(row)
    return rows


def transient(group, sizes, stages):
    """The core's droop at the worst point against an ngspice transient of the rectifier on ideal phases."""
    from . import margin as margins
    ideal = replace(group, ideal_phases=True, stages=stages)
    found = margins.compare(ideal, sizes, log=lambda message: None)
    return {key: float(value) for key, value in found.items()}


def text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, numpy.integer)):
        return str(int(value))
    if isinstance(value, (float, numpy.floating)):
        return f"{float(value):.6g}" if numpy.isfinite(value) else '"inf"'
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f'"{key}" = {text(item)}' for key, item in value.items()) + " }"
    if value is None:
        return '"none"'
    raise PointError(f"cannot write {value!r}")


def key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else f'"{name}"'


def write(document, path, commit, seconds):
    lines = [f"# Generated by pickup/sizing/point.py at commit {commit} in {seconds:.0f} s. Do not edit by hand.",
             f"# Regenerate with: {COMMAND}",
             "# Capacitances in F, widths in um, voltages in V, currents in A, areas in um2."]
    for section, value in document.items():
        lines.append("")
        if isinstance(value, list):
            for row in value:
                lines.append(f"[[{section}]]")
                lines += [f"{key(name)} = {text(item)}" for name, item in row.items()]
                lines.append("")
            continue
        lines.append(f"[{section}]")
        for name, item in value.items():
            lines.append(f"{key(name)} = {text(item)}")
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def build(workers=4, log=print, cache=None):
    started = time.time()
    limits = specification.read()
    margin_volts, margin_data = margin()
    rows, gating, group, stages, sizes, units, checks, rejected = choose(limits, margin_volts, workers, log, cache)
    log("design point found; characterising it")
    study = search.gating_study(limits, sizes, stages, units)
    try:
        rule = search.choose_gating(study)
    except search.SearchError:
        rule = "none"
    area = search.areas(group, sizes, stages, units)[0]
    load = limits.load
    outputs = {}
    for corner in CORNERS:
        for vin in limits.inputs:
            vout, resistance = design.output(group, sizes, corner, vin, load, stages)
            outputs[f"{corner} {vin:g}"] = {"vout": float(vout[0]), "r_out": float(resistance[0])}
    worst_vout = outputs[f"{WORST} {limits.inputs[0]:g}"]["vout"]
    halved, _ = design.output(group, sizes, WORST, limits.inputs[0], load, stages, halved=True)
    from .margin import OPEN_POINTS
    unloaded, _ = design.output(group, sizes, WORST, limits.inputs[0], 0.0, stages, points=OPEN_POINTS)
    linear = design.linear(group, sizes, WORST, limits.inputs[0], load, stages)[0]
    ripple = {}
    for corner in CORNERS:
        unit = float(Bank("nlvt", 1).farads(specification.NOMINAL, corner))
        for vin in limits.inputs:
            charges, _ = design.packets(group, sizes, corner, vin, points=(specification.NOMINAL,))
            ripple[f"{corner} {vin:g}"] = float(charges[0, 0] / 2 / (units * unit))
    document = {
        "point": {"reference": group.reference, "gating": gating, "stages": stages,
                  "frequency": group.frequency, "edge": group.edge, "flying_kind": group.flying_kind,
                  "input_device": group.input_device, "output_device": group.output_device,
                  "coupling_kind": group.output_coupling_kind,
                  "phases": "stage" if group.stage_phases and not group.ideal_phases else "driver"},
        "sizes": {"flying_units": int(sizes.flying_units[0]), "bootstrap_units": int(sizes.bootstrap_units[0]),
                  "output_coupling_units": int(sizes.output_coupling_units[0]),
                  "input_coupling_units": int(sizes.input_coupling_units[0]),
                  "input_width": float(sizes.input_width[0]), "output_width": float(sizes.output_width[0]),
                  "output_capacitor_units": units, "compensation_units": search.compensation_units()},
        "farads": {corner: {"flying": float(design.flying_of(group, sizes, corner)(numpy.array([[-0.9], [-0.9]]))[0, 0]),
                            "bootstrap": float(design.constant("stack", sizes.bootstrap_units[0], corner)),
                            "output_coupling": float(design.constant(group.output_coupling_kind,
                                                                     sizes.output_coupling_units[0], corner)),
                            "input_coupling": float(design.constant(group.input_coupling_kind,
                                                                    sizes.input_coupling_units[0], corner)),
                            "output_capacitor": float(Bank("nlvt", units).farads(specification.NOMINAL, corner))}
                   for corner in CORNERS},
        "ratios": {corner: dict(zip(("node_parasitic", "phase_parasitic", "output_ratio", "input_ratio"),
                                    (float(value[0]) for value in design.loads(group, sizes, corner))))
                   for corner in CORNERS},
        "area": {key: round(float(value), 1) for key, value in area.items()},
        "margin": {"volts": margin_volts, "required_output": limits.lowest_output + margin_volts,
                   "reason": margin_data.get("margin", {}).get("reason", "")},
        "output": {"worst": worst_vout, "worst_point": f"{WORST} {limits.inputs[0]:g} V {load:g} A",
                   "worst_no_load": float(unloaded[0]), "worst_droop": float(unloaded[0]) - worst_vout,
                   "headroom_over_row": worst_vout - limits.lowest_output, **{
                       key.replace(" ", "_"): value["vout"] for key, value in outputs.items()}},
        "output_impedance": {key.replace(" ", "_"): value["r_out"] for key, value in outputs.items()},
        "linear": linear,
        "fault": {"half_flying_cap_vout": float(halved[0]), "shift": float(halved[0]) - worst_vout,
                  "caught": bool(halved[0] < limits.lowest_output)},
        "ripple": ripple,
        "checks": {name: {"figure": figure, "limit": limit, "passed": passed}
                   for name, (figure, limit, passed) in checks.items()},
        "gating": [{"gating": row["gating"], "vout": row["vout"], "r_out": row["r_out"],
                    **{f"lowest {key}": value for key, value in row["lowest"].items()},
                    **{f"stress {key}": value for key, value in row["start_stress"].items()}} for row in study],
        "gating_choice": {"by_rule": rule, "at_design_point": gating},
        "gating_at_plan_sizes": [{"gating": row["gating"], "vout": row["vout"], "r_out": row["r_out"],
                                  **{f"lowest {key}": value for key, value in row["lowest"].items()}}
                                 for row in rows],
        "devices": device_study(group, sizes, stages, limits),
        "edges": overlap_study(group, sizes, limits),
        "leakage": leakage_study(group, sizes, stages, limits),
        "capacitors": [{"role": role, "volts": entry["volts"], "needed_farads": entry["needed_farads"],
                        **{f"{kind}": option for kind, option in entry["options"].items()}}
                       for role, entry in capacitor_study(group, sizes, stages, units, limits).items()],
        "transient": transient(group, sizes, stages),
        "rejected": rejected,
    }
    return document, time.time() - started


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pickup.sizing.point", description=__doc__)
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--workers", type=int, default=4)
    # while the checks are being worked on; a committed point comes from a run without it
    parser.add_argument("--sweep-cache", help="keep the sweep in this file, or reuse it if it is there")
    arguments = parser.parse_args(arguments)
    try:
        document, seconds = build(arguments.workers, lambda message: print(message, flush=True),
                                  arguments.sweep_cache)
    except (PointError, search.SearchError, capacitors.CapacitorError, specification.SpecificationError) as error:
        sys.exit(f"error: {error}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    write(document, arguments.out, commit, seconds)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
