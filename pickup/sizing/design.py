"""The rectifier's sizes as arrays over a batch of candidates, and their cells, outputs and parasitics."""

from dataclasses import dataclass, fields, replace

import numpy

from . import capacitors, impedance, stage
from .capacitors import Bank
from .cell import Cell, simulate
from .devices import Transistor, load

CORNERS = ("tt_27", "ss_-20", "ff_85")
WORST = "ss_-20"
# The ring must reach this at ss/-20 C and VIN 0.45 V with its boosted load (part 2); the rectifier is sized at it.
FREQUENCY = 2e6
EDGE = 10e-9
CLAMP = 1.0              # um, each device of a gate clamp and of an output switch's well selector
CLAMP_INPUT = "nfet_01v8_lvt_l0p35"
CLAMP_OUTPUT = "pfet_01v8_lvt_l0p35"
# the VOUT points at which a candidate's packet is simulated; the output at a load is interpolated between them
POINTS = (0.80, 0.88, 0.94, 1.00, 1.10, 1.30, 1.60)
PERIODS = 4
STEPS = 200


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """What a batch of candidates shares."""
    reference: str = "vin"
    gating: str = "coupled"
    flying_kind: str = "stack"
    input_device: str = "nfet_01v8_lvt_l0p35"
    output_device: str = "pfet_01v8_l0p35"
    output_coupling_kind: str = "mim"
    input_coupling_kind: str = "mim"
    ideal_phases: bool = False
    # the ring stage's measured phases (design/stage.toml) rather than a driver from -VIN to 2 VIN
    stage_phases: bool = True
    frequency: float = FREQUENCY
    edge: float = EDGE
    stages: int = 4


@dataclass(frozen=True)
class Sizes:
    """Arrays over the batch: unit counts of the flying, bootstrap and gate-coupling capacitors, and widths."""
    flying_units: numpy.ndarray
    bootstrap_units: numpy.ndarray
    output_coupling_units: numpy.ndarray
    input_coupling_units: numpy.ndarray
    input_width: numpy.ndarray
    output_width: numpy.ndarray

    @classmethod
    def of(cls, **values):
        arrays = numpy.broadcast_arrays(*(numpy.atleast_1d(numpy.asarray(values[field.name], dtype=float))
                                          for field in fields(cls)))
        return cls(*(array.copy() for array in arrays))

    def __len__(self):
        return len(self.flying_units)

    def take(self, index):
        return Sizes(*(getattr(self, field.name)[index] for field in fields(self)))

    def repeat(self, count):
        return Sizes(*(numpy.repeat(getattr(self, field.name), count) for field in fields(self)))


def gate_average(part, corner):
    table = load(part)
    return (table.capacitance("gate_on", corner) + table.capacitance("gate_off", corner)) / 2


def drain(part, corner):
    return load(part).capacitance("drain", corner)


def constant(kind, units, corner):
    """F of a bank of a kind without a MOS part."""
    return units * float(Bank(kind, 1).farads(0.0, corner))


def plate(kind, side, corner):
    return capacitors.arrays()[kind][f"{side}_parasitic_farads"][corner]


def gate_load(part, corner):
    """A gate's effective capacitance per um against its coupling capacitor. At the edge that turns a switch on,
    its flying node moves against its gate by about the same swing, so the half of the channel on that node
    counts twice (Miller)."""
    return gate_average(part, corner) + load(part).capacitance("gate_on", corner) / 2


def loads(group, sizes, corner):
    """Each node's parasitic, the phase's, and the two gate-coupling ratios, as arrays over the batch."""
    output_coupling = constant(group.output_coupling_kind, sizes.output_coupling_units, corner)
    input_coupling = constant(group.input_coupling_kind, sizes.input_coupling_units, corner)
    # each gate also carries its clamp pair: one device's gate and the other's drain, whose gate moves against it
    output_gate = (sizes.output_width * gate_load(group.output_device, corner)
                   + CLAMP * (gate_load(CLAMP_OUTPUT, corner) + drain(CLAMP_OUTPUT, corner))
                   + sizes.output_coupling_units * plate(group.output_coupling_kind, "top", corner))
    input_gate = (sizes.input_width * gate_load(group.input_device, corner)
                  + CLAMP * (gate_load(CLAMP_INPUT, corner) + drain(CLAMP_INPUT, corner))
                  + sizes.input_coupling_units * plate(group.input_coupling_kind, "top", corner))
    output_ratio = output_coupling / (output_coupling + output_gate)
    input_ratio = input_coupling / (input_coupling + input_gate)
    node = (sizes.flying_units * plate(group.flying_kind, "top", corner)
            + sizes.input_width * drain(group.input_device, corner)
            + sizes.output_width * drain(group.output_device, corner)
            + 2 * CLAMP * drain(group.output_device, corner))
    if group.gating == "cross":
        node = node + sizes.input_width * gate_average(group.input_device, corner)
    # the phase drives its flying capacitor's lower plate, the other node's coupling capacitors and its bootstrap's
    phase = (sizes.flying_units * plate(group.flying_kind, "bottom", corner)
             + output_coupling * output_gate / (output_coupling + output_gate)
             + sizes.output_coupling_units * plate(group.output_coupling_kind, "bottom", corner)
             + sizes.bootstrap_units * plate("stack", "top", corner))
    if group.gating != "cross":
        phase = phase + (input_coupling * input_gate / (input_coupling + input_gate)
                         + sizes.input_coupling_units * plate(group.input_coupling_kind, "bottom", corner))
    return node, phase, output_ratio, input_ratio


def flying_of(group, sizes, corner, halved=False):
    """farads(X minus phase) over the batch; a pfet part has its gate on the phase."""
    unit = Bank(group.flying_kind, 1)
    units = numpy.asarray(sizes.flying_units, dtype=float)
    scale = numpy.array([[0.5], [1.0]]) if halved else 1.0
    if group.flying_kind == "plvt":
        return lambda volts: unit.farads(-volts, corner) * units * scale
    farads = float(unit.farads(0.0, corner))
    return lambda volts: farads * units * scale + 0 * volts


def cell_of(group, sizes, corner, halved=False, vin=None):
    """The batch's cell. With the stage's phases it needs VIN, whose stage table entry gives the rails and edge."""
    node, phase, output_ratio, input_ratio = loads(group, sizes, corner)
    bootstrap = None if group.ideal_phases else constant("stack", sizes.bootstrap_units, corner)
    cell = Cell(flying=flying_of(group, sizes, corner, halved), node=node, phase=phase, bootstrap=bootstrap,
                input_device=group.input_device, input_width=sizes.input_width,
                output_device=group.output_device, output_width=sizes.output_width, gating=group.gating,
                input_ratio=input_ratio, output_ratio=output_ratio, reference=group.reference,
                stages=group.stages, frequency=group.frequency, edge=group.edge)
    if group.ideal_phases or not group.stage_phases:
        return cell
    if vin is None or numpy.ndim(vin) != 0:
        raise DesignError("a cell on the stage's phases needs one VIN")
    return on_stage(cell, corner, stage.entry(stage.committed(), stage.corner_of(corner), float(vin)))


def on_stage(cell, corner, entry):
    """The cell with its phases from a stage table entry: the fitted rails, a full VIN kick, the measured edge,
    and the stages' devices on each phase."""
    high, low = entry.rails()
    return replace(cell, phase=cell.phase + stage.device_load(corner), stage=True, high=high / entry.vin,
                   low=low / entry.vin, core=1.0, edge=entry.edge)


def packets(group, sizes, corner, vin, points=POINTS, halved=False, periods=PERIODS, steps=STEPS):
    """Charge one cell delivers a period at each held VOUT point, shape (candidates, points), and the run."""
    count = len(sizes)
    repeated = sizes.repeat(len(points))
    vout = numpy.tile(numpy.asarray(points, dtype=float), count)
    run = simulate(cell_of(group, repeated, corner, halved, vin), corner, vin, vout, periods, steps)
    # a candidate whose switches outrun the step has no figure, which fails every limit
    charges = numpy.where(run.resolved, run.delivered, numpy.nan).reshape(count, len(points))
    return charges, run


def crossing(points, currents, load):
    """VOUT where the output current falls to load, and the output impedance there, for each candidate.

    currents has shape (candidates, points) and falls with VOUT. Below the first point the output is taken as the
    first point less one volt, which fails any limit, and above the last as the last point."""
    points = numpy.asarray(points, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if points.ndim != 1 or len(points) < 2 or numpy.any(numpy.diff(points) <= 0):
        raise DesignError(f"VOUT points {list(points)} must rise strictly, two at least")
    if currents.ndim != 2 or currents.shape[1] != len(points):
        raise DesignError(f"currents of shape {currents.shape} do not give a value at each of {len(points)} points")
    outputs = numpy.empty(len(currents))
    resistances = numpy.empty(len(currents))
    for index, row in enumerate(currents):
        # an unresolved run leaves the candidate without a figure
        if not numpy.all(numpy.isfinite(row)):
            outputs[index], resistances[index] = numpy.nan, numpy.nan
            continue
        above = numpy.nonzero(row >= load)[0]
        if len(above) == 0:
            outputs[index], resistances[index] = points[0] - 1.0, numpy.inf
            continue
        last = above[-1]
        if last == len(points) - 1:
            outputs[index] = points[-1]
            resistances[index] = (points[-1] - points[-2]) / max(row[-2] - row[-1], 1e-30)
            continue
        first, second = row[last], row[last + 1]
        fraction = (first - load) / (first - second)
        outputs[index] = points[last] + fraction * (points[last + 1] - points[last])
        resistances[index] = (points[last + 1] - points[last]) / max(first - second, 1e-30)
    return outputs, resistances


def output(group, sizes, corner, vin, load, stages, halved=False, points=POINTS):
    """VOUT at a load for N cells (one of them with a halved flying capacitor if asked), and R_out there."""
    frequency = group.frequency
    normal, _ = packets(group, sizes, corner, vin, points)
    total = stages * frequency * normal
    if halved:
        faulty, _ = packets(group, sizes, corner, vin, points, halved=True)
        total = (stages - 1) * frequency * normal + frequency * faulty
    return crossing(points, total, load)


def linear(group, sizes, corner, vin, load, stages):
    """The Seeman and Sanders estimate: R_SSL, R_FSL, R_out, the open-circuit voltage and VOUT at the load."""
    node, phase, output_ratio, input_ratio = loads(group, sizes, corner)
    swing = (2.0 - (-1.0)) * vin
    unit = Bank(group.flying_kind, 1)
    if group.flying_kind == "plvt":
        # charge over voltage across the flying capacitor's swing, from 2 VIN across to about VOUT - 2 VIN
        flying = numpy.array([unit.charge_ratio(-2 * vin, 2 * vin - 1.0, corner)]) * sizes.flying_units
    else:
        flying = float(unit.farads(0.0, corner)) * sizes.flying_units
    bootstrap = None if group.ideal_phases else constant("stack", sizes.bootstrap_units, corner)
    rail = vin if group.reference == "vin" else 0.0
    # on-resistance with 50 mV across, the gate at its coupled level
    across = 0.05
    outputs = Transistor(group.output_device, sizes.output_width)
    output_ohms = across / -outputs.current(corner, 1.0 - output_ratio * swing, 1.0, 1.0 + across, 1.0 + across)
    inputs = Transistor(group.input_device, sizes.input_width)
    if group.gating == "cross":
        input_gate = rail + swing * flying / (flying + node)
    else:
        input_gate = rail + input_ratio * swing
    input_ohms = across / inputs.current(corner, input_gate, rail, rail - across, 0.0)
    results = []
    for index in range(len(sizes)):
        boot = None if bootstrap is None else float(bootstrap[index])
        total, ssl, fsl = impedance.rectifier(stages, float(flying[index]), boot, float(input_ohms[index]),
                                              float(output_ohms[index]), group.frequency)
        ratio = impedance.division(float(flying[index]), float(node[index]), boot, float(phase[index]))
        level = impedance.open_circuit(group.reference, vin, swing, ratio)
        results.append({"r_ssl": ssl, "r_fsl": fsl, "r_out": total, "open_circuit": level,
                        "vout": level - load * total})
    return results
