"""The least-area design point that meets the specification in the model, and the studies it rests on."""

import itertools
from dataclasses import replace
import math

import numpy

from . import capacitors, design, specification
from .cell import GATINGS, simulate
from .design import CORNERS, WORST, Group, Sizes

# the plan's first cut (Frequency, Rectifier): 1.25 pF flying and 3.75 pF bootstrap units, W 8 and 20 um switches
REFERENCE = dict(flying_units=14, bootstrap_units=42, output_coupling_units=4, input_coupling_units=4,
                 input_width=8, output_width=20)
STAGES = (2, 4, 6)
FLYING_UNITS = tuple(range(6, 32, 2))
BOOTSTRAP_RATIOS = (2, 3)
INPUT_WIDTHS = (8, 16, 32)
OUTPUT_WIDTHS = (10, 20, 40)
OUTPUT_COUPLING_UNITS = (4, 8)
INPUT_COUPLING_UNITS = (2, 3, 4)
REFERENCES = ("vin", "ground")
FLYING_KINDS = ("stack", "plvt")
INPUT_DEVICES = ("nfet_01v8_lvt_l0p35", "nfet_01v8_l0p35")
OUTPUT_DEVICES = ("pfet_01v8_l0p35", "pfet_01v8_lvt_l0p5")
# start-up from 0 V: periods run, and the corners and inputs of the second review's case 2
START_PERIODS = 6
START_POINTS = (("ss_-20", 0.45), ("ss_-20", 0.6), ("ff_85", 0.45), ("ff_85", 0.6))
# the plan's area budget for what part 1 does not size (ring devices 3,500 um2, amplifier block 1,700 um2),
# its compensation capacitor (5 pF) and its allowance for wiring and spacing (40%)
PLACEHOLDERS = 3500.0 + 1700.0
COMPENSATION = 5e-12
WIRING = 0.40


class SearchError(ValueError):
    pass


def start(group, sizes, corner, vin, stages, output_units, load):
    """A start from every node at 0 V with the phases at full swing: the run's lowest node and stress.
    output_units may be an array over the batch."""
    # the start from rest keeps the driver's phases, since the stage table holds only settled levels
    cell = design.cell_of(replace(group, stage_phases=False), sizes, corner)
    share = numpy.asarray(output_units, dtype=float) * float(capacitors.Bank("nlvt", 1).farads(1.0, corner)) / stages
    return simulate(cell, corner, vin, numpy.zeros(len(sizes)), START_PERIODS, design.STEPS, load=load / stages,
                    output_share=share, start=0.0, rest=True)


def gating_study(limits, sizes=None, stages=4, output_units=49):
    """For each gating at the same sizes: the lowest flying node from 0 V at each start point, and the output and
    output impedance at the worst corner and 5 uA."""
    sizes = Sizes.of(**REFERENCE) if sizes is None else sizes
    rows = []
    for gating in GATINGS:
        group = Group(gating=gating, stages=stages)
        lowest = {}
        stress = {}
        for corner, vin in START_POINTS:
            run = start(group, sizes, corner, vin, stages, output_units, limits.load)
            lowest[f"{corner} {vin:g}"] = float(run.lowest_ever[0])
            stress[f"{corner} {vin:g}"] = float(run.stress[0])
        vout, resistance = design.output(group, sizes, WORST, limits.inputs[0], limits.load, stages)
        rows.append({"gating": gating, "lowest": lowest, "start_stress": stress, "vout": float(vout[0]),
                     "r_out": float(resistance[0])})
    return rows


def choose_gating(rows, junction=specification.JUNCTION):
    """The gating with the least output impedance whose lowest node stays at or above the junction goal."""
    allowed = [row for row in rows if judge(min(row["lowest"].values()), junction, "min")[2]]
    if not allowed:
        raise SearchError("no gating keeps its flying nodes at or above "
                          f"{junction} V from a 0 V start; the lowest are " +
                          ", ".join(f"{row['gating']} {min(row['lowest'].values()):.3f} V" for row in rows))
    return min(allowed, key=lambda row: row["r_out"])["gating"]


def grid(gating="coupled"):
    """Every combination of the swept sizes, as Sizes over a batch. Cross gating has no input coupling."""
    inputs = INPUT_COUPLING_UNITS if gating != "cross" else INPUT_COUPLING_UNITS[:1]
    combinations = list(itertools.product(FLYING_UNITS, BOOTSTRAP_RATIOS, OUTPUT_COUPLING_UNITS, inputs,
                                          INPUT_WIDTHS, OUTPUT_WIDTHS))
    columns = [numpy.array(column, dtype=float) for column in zip(*combinations)]
    return Sizes.of(flying_units=columns[0], bootstrap_units=columns[0] * columns[1],
                    output_coupling_units=columns[2], input_coupling_units=columns[3],
                    input_width=columns[4], output_width=columns[5])


def groups(gatings, kinds=FLYING_KINDS):
    return [Group(reference=reference, gating=gating, flying_kind=kind, input_device=input_device,
                  output_device=output_device)
            for gating in gatings for reference in REFERENCES for kind in kinds
            for input_device in INPUT_DEVICES for output_device in OUTPUT_DEVICES]


def flying_kinds(rows):
    """The flying capacitor's kinds worth sweeping: a pfet part puts its n-well on the flying node, so it needs
    some gating whose lowest node from 0 V stays at or above VSS."""
    lowest = max(min(row["lowest"].values()) for row in rows)
    return tuple(kind for kind in FLYING_KINDS if kind != "plvt" or lowest >= 0.0)


def gatings(rows):
    """The gatings worth sweeping: those that deliver 5 uA at the worst point on the plan's sizes."""
    return tuple(row["gating"] for row in rows if math.isfinite(row["r_out"]))


def worst_charges(arguments):
    """A cell's charge a period at each VOUT point at the worst corner and lowest input, at the required VOUT at
    the other corners and the lowest input, and its no-load packet at VOUT 1.0 V and the highest input, where
    the packets are largest, at each corner."""
    group, limits, target = arguments
    sizes = grid(group.gating)
    charges, _ = design.packets(group, sizes, WORST, limits.inputs[0])
    at_target = {corner: design.packets(group, sizes, corner, limits.inputs[0], points=(target,))[0][:, 0]
                 for corner in CORNERS if corner != WORST}
    packets = {corner: design.packets(group, sizes, corner, limits.inputs[-1],
                                      points=(specification.NOMINAL,))[0][:, 0] / 2 for corner in CORNERS}
    return charges, at_target, packets


def sweep(chosen, limits, target, workers=4):
    """For every group, candidate and stage count: VOUT and R_out at the worst corner, the lowest input and the
    full load, whether the other corners reach the required VOUT at that load, and the output capacitor's units
    for the ripple limit: {(group, stages): (outputs, resistances, others, units)}."""
    import multiprocessing
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        results = pool.map(worst_charges, [(group, limits, target) for group in chosen])
    found = {}
    for group, (charges, at_target, packets) in zip(chosen, results):
        units = ripple_units(packets.items(), limits)
        for stages in STAGES:
            outputs, resistances = design.crossing(design.POINTS, stages * group.frequency * charges, limits.load)
            others = numpy.all([stages * group.frequency * numpy.nan_to_num(charge, nan=-1.0) >= limits.load
                                for charge in at_target.values()], axis=0)
            found[(group, stages)] = (outputs, resistances, others, units)
    return found


def coupling_area(kind, units):
    """One cell's two gate-coupling capacitors: one array of the pair, or two arrays of one, whichever is less."""
    options = []
    if capacitors.caparray.arrangements([units, units]):
        options.append(capacitors.area(kind, [units, units]))
    if capacitors.caparray.arrangements([units]):
        options.append(2 * capacitors.area(kind, [units]))
    if not options:
        raise SearchError(f"{units} units of {kind} have no arrangement alone or as a pair")
    return min(options)


def compensation_units():
    return capacitors.compact("stack", capacitors.units_for("stack", COMPENSATION, WORST))


def areas(group, sizes, stages, output_units):
    """Drawn area by part, in um2, for each candidate."""
    switches = capacitors.arrays()["switches"]
    compensation = capacitors.area("stack", [compensation_units()])
    found = []
    counts = numpy.broadcast_to(numpy.asarray(0 if output_units is None else output_units), (len(sizes),))
    for index in range(len(sizes)):
        flying = int(sizes.flying_units[index])
        bootstrap = int(sizes.bootstrap_units[index])
        part = {
            "flying": stages * capacitors.area(group.flying_kind, [flying, flying]),
            "bootstrap": stages * capacitors.area("stack", [bootstrap, bootstrap]),
            "output_coupling": stages * coupling_area(group.output_coupling_kind,
                                                      int(sizes.output_coupling_units[index])),
            "input_coupling": 0.0 if group.gating == "cross" else stages * coupling_area(
                group.input_coupling_kind, int(sizes.input_coupling_units[index])),
            "output_capacitor": capacitors.area("nlvt", [int(counts[index])]) if counts[index] else 0.0,
            "compensation": compensation,
            "switches": 2 * stages * (sizes.input_width[index] * switches["nfet_um2_per_um"]
                                      + sizes.output_width[index] * switches["pfet_um2_per_um"]),
            # each cell's two gate clamps of two devices each, and its two well selectors of two
            "small_devices": stages * (8 if group.gating != "cross" else 6) * switches["small_device_um2"],
            "placeholders": PLACEHOLDERS,
        }
        part["wiring"] = WIRING * sum(part.values())
        part["total"] = sum(part.values())
        found.append(part)
    return found


def ripple_units(packets, limits):
    """The fewest units of the output capacitor that hold the largest of (corner, packets) within the ripple
    limit, for each candidate. A packet the model could not resolve, or no positive packet at all, leaves its
    candidate 0 units, which fails the ripple check."""
    counts = None
    for corner, packet in packets:
        unit = float(capacitors.Bank("nlvt", 1).farads(specification.NOMINAL, corner))
        count = numpy.where(numpy.isfinite(packet), numpy.ceil(packet / (limits.ripple * unit) - 1e-9), -1)
        counts = count if counts is None else numpy.where((counts < 0) | (count < 0), -1,
                                                          numpy.maximum(counts, count))
    return numpy.array([capacitors.compact("nlvt", max(int(count), 2)) if count > 0 else 0 for count in counts])


def output_units(group, sizes, limits):
    """ripple_units over every corner and input, with VOUT at its nominal 1.0 V."""
    # each of a cell's two nodes delivers one packet a period
    return ripple_units(((corner, design.packets(group, sizes, corner, vin, points=(specification.NOMINAL,))[0]
                          [:, 0] / 2) for corner in CORNERS for vin in limits.inputs), limits)


def ranked(found, limits, margin, count, sizes=None):
    """The count candidates of least area, output capacitor included, whose VOUT at the full load meets the
    output row plus the margin at every corner: [(area, group, stages, index, vout at the worst corner)]."""
    rows = []
    for (group, stages), (outputs, _, others, units) in found.items():
        candidates = grid(group.gating) if sizes is None else sizes
        meeting = [index for index, value in enumerate(outputs)
                   if judge(value, limits.lowest_output + margin, "min")[2] and others[index] and units[index] > 0]
        if not len(meeting):
            continue
        parts = areas(group, candidates.take(meeting), stages, numpy.asarray(units)[meeting])
        for position, part in zip(meeting, parts):
            rows.append((part["total"], group, stages, int(position), float(outputs[position])))
    rows.sort(key=lambda row: row[0])
    return rows[:count]


def start_runs(group, sizes, stages, units, limits):
    """Starts from 0 V at the case-2 points: {point: run}."""
    return {f"{corner} {vin:g}": start(group, sizes, corner, vin, stages, units, limits.load)
            for corner, vin in START_POINTS}


def judge(figure, limit, sense):
    """(figure, limit, passed) for a figure that must be at least ('min') or at most ('max') its limit."""
    figure = float(figure)
    if sense not in ("min", "max") or not math.isfinite(limit):
        raise SearchError(f"a limit needs a finite value and the sense min or max, not {limit} and {sense}")
    if math.isnan(figure):
        return figure, limit, False
    return figure, limit, figure >= limit if sense == "min" else figure <= limit


def verify(group, sizes, stages, units, limits, margin):
    """Every check of each candidate in the batch: [{check: (figure, limit, passed)}]. The cheap checks run
    first, and a candidate that fails one is not run through the rest."""
    count = len(sizes)
    checks = [{} for _ in range(count)]
    alive = numpy.arange(count)

    def record(name, figures, limit, sense):
        for position, index in enumerate(alive):
            checks[index][name] = judge(figures[position], limit, sense)

    def survivors():
        return numpy.array([index for index in alive if all(passed for _, _, passed in checks[index].values())],
                           dtype=int)

    # an output capacitor of no units means a packet the model could not resolve
    record("output capacitor sized for the ripple", numpy.asarray(units), 1, "min")
    alive = survivors()
    for corner in CORNERS:
        for level in (limits.lowest_output, limits.highest_output):
            if not len(alive):
                break
            _, run = design.packets(group, sizes.take(alive), corner, limits.inputs[-1], points=(level,))
            record(f"stress {corner} {limits.inputs[-1]:g} V at {level:g} V", run.stress, specification.STRESS,
                   "max")
    alive = survivors()
    target = limits.lowest_output + margin
    for corner in CORNERS:
        if len(alive):
            vout, _ = design.output(group, sizes.take(alive), corner, limits.inputs[0], limits.load, stages)
            record(f"output {corner} {limits.inputs[0]:g} V", vout, target, "min")
    alive = survivors()
    # a pfet flying capacitor's n-well sits on the flying node, which may then never go below VSS
    floor = 0.0 if group.flying_kind == "plvt" else specification.JUNCTION
    if len(alive):
        for point, run in start_runs(group, sizes.take(alive), stages, numpy.asarray(units)[alive],
                                     limits).items():
            record(f"lowest node from 0 V {point}", run.lowest_ever, floor, "min")
            record(f"stress from 0 V {point}", run.stress, specification.STRESS, "max")
    return checks
