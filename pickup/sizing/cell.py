"""Time-domain model of one rectifier cell, its switches read from the device tables."""

from dataclasses import dataclass, field

import numpy

from .devices import Transistor

GATINGS = ("cross", "coupled", "neighbour")
REFERENCES = ("vin", "ground")
# an implicit step of the flying node needs the switches' slope, taken over this step in volts
PROBE = 1e-3
# a settling test starts only after this many periods, since the first can agree by chance
SETTLED_AFTER = 3
# steps on each edge, where the gates race the flying node
EDGE_STEPS = 40
# at most this many Newton iterations a step, two as a rule
NEWTON = 5
# the largest last Newton correction, in V, of a resolved run; Newton converges quadratically here, so a last
# correction of this size leaves well under a millivolt
RESOLUTION = 10e-3


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    """One cell's sizes and surroundings. Capacitances in F, widths in um, times in s."""
    flying: object                      # farads(volts) of one flying capacitor, volts being X minus the phase
    node: float                         # each flying node's parasitic to VSS, switches' junctions included
    phase: float = 0.0                  # each phase node's parasitic to VSS, gate-coupling loads included
    bootstrap: float = None             # None is an ideal phase source
    input_device: str = "nfet_01v8_lvt_l0p35"
    input_width: float = 8.0
    output_device: str = "pfet_01v8_l0p35"
    output_width: float = 20.0
    gating: str = "coupled"
    input_ratio: float = 0.9            # coupled swing over phase swing at an input switch's gate
    output_ratio: float = 0.9           # the same at an output switch's gate
    reference: str = "vin"
    stages: int = 4
    frequency: float = 2e6
    edge: float = 10e-9
    high: float = 2.0                   # the driver's levels before any sag, in units of VIN
    low: float = -1.0
    # With stage, the phase is a ring stage's output: high and low are its rails' precharge levels, in units of
    # VIN, and each edge joins the phase to the next rail while the core node kicks it by core times VIN.
    stage: bool = False
    core: float = 1.0

    def __post_init__(self):
        if self.gating not in GATINGS:
            raise CellError(f"unknown gating '{self.gating}'; the gatings are {', '.join(GATINGS)}")
        if self.reference not in REFERENCES:
            raise CellError(f"unknown reference '{self.reference}'; the references are {', '.join(REFERENCES)}")
        # sizes may be arrays over a batch of cells
        for name in ("input_width", "output_width", "node"):
            values = numpy.asarray(getattr(self, name), dtype=float)
            if not (numpy.all(numpy.isfinite(values)) and numpy.all(values > 0)):
                raise CellError(f"{name} is {getattr(self, name)}; it must be positive")
        if not numpy.all(numpy.asarray(self.phase) >= 0):
            raise CellError(f"phase is {self.phase}; a parasitic must not be negative")
        if self.bootstrap is not None and not numpy.all(numpy.asarray(self.bootstrap) > 0):
            raise CellError(f"bootstrap is {self.bootstrap}; it must be positive")
        if self.stage and (self.bootstrap is None or not self.high > self.low or not self.core > 0):
            raise CellError("a stage's phase needs its bootstrap capacitor, a high rail above the low one and a "
                            "positive core swing")
        for name in ("input_ratio", "output_ratio"):
            values = numpy.asarray(getattr(self, name), dtype=float)
            if not (numpy.all(values > 0) and numpy.all(values <= 1)):
                raise CellError(f"{name} is {getattr(self, name)}; a coupling ratio lies in (0, 1]")
        if not (self.frequency > 0 and self.edge > 0 and isinstance(self.stages, int) and self.stages >= 1):
            raise CellError("the frequency and edge must be positive and the stages a whole number from 1")
        if self.edge >= 0.5 / self.frequency:
            raise CellError(f"an edge of {self.edge:g} s does not fit in half of a {1 / self.frequency:g} s period")

    @property
    def period(self):
        return 1 / self.frequency


@dataclass
class Run:
    """Figures of a run, each an array over the batch."""
    delivered: numpy.ndarray = None     # C into VOUT per period, both nodes
    drawn: numpy.ndarray = None         # C from the input rail per period
    returned_input: numpy.ndarray = None     # C back into the rail while the phase rises
    returned_output: numpy.ndarray = None    # C back out of VOUT while the phase falls
    leak_input: numpy.ndarray = None    # mean A back into the rail while the input switch should be off
    leak_output: numpy.ndarray = None   # mean A out of VOUT while the output switch should be off
    lowest_ever: numpy.ndarray = None   # V, lowest flying node over the whole run, each input switch's n+ too
    phase_range: tuple = None           # V, least and greatest of the first phase over the last period
    flying_range: tuple = None          # V, least and greatest X minus phase
    input_gate_range: tuple = None      # V, least and greatest input gate minus its coupling phase
    output_gate_range: tuple = None     # V, least and greatest output gate minus its coupling phase
    stress: numpy.ndarray = None        # V, largest voltage across any two terminals of a switch
    vout: numpy.ndarray = None          # V at the end
    periods: int = 0
    settled: bool = True
    resolved: numpy.ndarray = None      # whether every step's last Newton correction stayed within RESOLUTION
    trace: dict = field(default_factory=dict)


def driver(cell, vin, time, delay=0.0):
    """The phase driver's ideal level at time, rising at delay and falling half a period later."""
    period = cell.period
    high, low = cell.high * vin, cell.low * vin
    where = numpy.mod(time - delay, period)
    half = period / 2
    rising = numpy.clip(where / cell.edge, 0, 1)
    falling = numpy.clip((where - half) / cell.edge, 0, 1)
    return numpy.where(where < half, low + (high - low) * rising, high - (high - low) * falling)


def grid(cell, steps):
    """One period's time points: EDGE_STEPS on each edge, as many again over up to two edge times after it, where
    the nodes settle fastest, and the rest of each half in steps of at most a period over steps."""
    half = cell.period / 2
    tail = min(2 * cell.edge, (half - cell.edge) / 2)
    points = []
    for start in (0.0, half):
        points.append(start + numpy.linspace(0, cell.edge, EDGE_STEPS + 1)[:-1])
        points.append(start + cell.edge + numpy.linspace(0, tail, EDGE_STEPS + 1)[:-1])
        rest = half - cell.edge - tail
        count = max(1, int(numpy.ceil(rest / (cell.period / steps))))
        points.append(start + cell.edge + tail + numpy.linspace(0, rest, count + 1)[:-1])
    return numpy.concatenate(points + [[cell.period]])


def windows(cell, where):
    """For each node, whether its phase is rising, falling, resting high or resting low at each time."""
    half = cell.period / 2
    first = where < cell.edge
    second = (where >= half) & (where < half + cell.edge)
    high_first = (where >= cell.edge) & (where < half)
    high_second = where >= half + cell.edge
    return {"rising": (first, second), "falling": (second, first),
            "high": (high_first, high_second), "low": (high_second, high_first)}


def simulate(cell, corner, vin, vout, periods, steps=1000, load=None, output_share=None, start=None,
             settle=None, trace=False, rest=False):
    """Runs one cell for whole periods from its phase's rising edge and tallies the last period.

    vin and vout are floats or arrays over a batch. With output_share (F) VOUT moves on that share of COUT and
    load (A) is this cell's share of the load, which fades below 0.1 V like the benches' sink; otherwise VOUT is
    held. start gives both flying nodes' first voltage; by default node 1 starts recharged at its rail and
    node 2 delivered at VOUT. With settle, the run stops once two periods running deliver charges within that
    fraction of each other; a run that never does is marked unsettled. With rest, the phases start at 0 V and
    the run's first edge takes each from there to its first level, as a ring that starts at full swing would."""
    vin, vout = numpy.broadcast_arrays(numpy.atleast_1d(numpy.asarray(vin, dtype=float)),
                                       numpy.atleast_1d(numpy.asarray(vout, dtype=float)))
    vin, vout = vin.copy(), vout.copy()
    if not (isinstance(periods, int) and periods >= 1 and isinstance(steps, int) and steps >= 20):
        raise CellError("periods must be a whole number from 1, and steps a whole number from 20")
    times = grid(cell, steps)
    half = int(numpy.searchsorted(times, cell.period / 2 - 1e-15))
    inputs = Transistor(cell.input_device, cell.input_width)
    outputs = Transistor(cell.output_device, cell.output_width)
    rail = vin if cell.reference == "vin" else numpy.zeros_like(vin)
    high, low = cell.high * vin, cell.low * vin
    if cell.stage and (rest or cell.gating == "neighbour"):
        raise CellError("a stage's phase starts from its settled levels and drives no neighbour gating")

    # one period of drive, node 1 on the phase and node 2 on its complement
    count_of_steps = len(times) - 1
    times = times[:, None]
    drive = numpy.stack([driver(cell, vin, times), driver(cell, vin, times, cell.period / 2)], axis=1)
    later = None
    if cell.gating == "neighbour":
        shift = cell.period / (2 * cell.stages)
        later = numpy.stack([driver(cell, vin, times, cell.period / 2 + shift), driver(cell, vin, times, shift)],
                            axis=1)
    marks = windows(cell, (times[:-1, 0] + times[1:, 0]) / 2)
    first = drive.copy()
    if rest:
        fraction = numpy.clip(times / cell.edge, 0, 1)
        opening = times[:, 0] < cell.edge
        first[opening, 0] = (high * fraction)[opening]
        first[opening, 1] = (low * fraction)[opening]
        first[0] = 0.0

    if start is None:
        x = numpy.stack([rail, vout]).astype(float)
    else:
        x = (numpy.zeros((2, len(vin))) + start).astype(float)
    phases = first[0].copy()
    if cell.stage:
        # the first period starts from the charge-sharing levels without a packet
        kick = cell.core * vin
        span = cell.bootstrap * (high - low + 2 * kick) / (cell.bootstrap + 2 * cell.phase)
        phases = numpy.stack([(high + low - span) / 2, (high + low + span) / 2])
        top, bottom = numpy.stack([phases[1], phases[1]]), numpy.stack([phases[0], phases[0]])
        moves = numpy.zeros_like(phases)
    sag = numpy.zeros_like(phases)
    lowest_ever = x.min(axis=0)
    unsettled_step = numpy.zeros_like(vin)
    history = []
    traces = {name: [] for name in ("time", "x1", "x2", "p1", "p2", "vout")} if trace else None
    settled = settle is None
    count = 0
    share = None if output_share is None else output_share
    sink = 0.0 if load is None else load

    for count in range(1, periods + 1):
        tally = {name: numpy.zeros_like(vin) for name in (
            "delivered", "drawn", "returned_input", "returned_output", "leak_input", "leak_output")}
        ranges = {name: [numpy.full_like(vin, numpy.inf), numpy.full_like(vin, -numpy.inf)]
                  for name in ("flying", "input_gate", "output_gate")}
        stress = numpy.zeros_like(vin)
        period_top, period_bottom = numpy.full_like(phases, -numpy.inf), numpy.full_like(phases, numpy.inf)
        for index in range(count_of_steps):
            step = times[index + 1, 0] - times[index, 0]
            # the bootstrap capacitors are recharged while their output rests, so their sag ends at each edge
            if cell.bootstrap is not None and not cell.stage and index in (0, half):
                coupling = cell.flying(x - phases)
                x = x + sag * coupling / (coupling + cell.node)
                phases = phases + sag
                sag = numpy.zeros_like(sag)
            if cell.stage:
                # each edge joins the phase to the other rail and kicks it, spread over the edge's steps
                if index in (0, half):
                    rising = numpy.array([index == 0, index != 0])[:, None]
                    moves = numpy.where(rising, high - phases + kick, low - phases - kick) / EDGE_STEPS
                on_edge = index < EDGE_STEPS or half <= index < half + EDGE_STEPS
                change = moves if on_edge else numpy.zeros_like(phases)
                peak, trough = top[::-1], bottom[::-1]
            else:
                levels = first if count == 1 else drive
                change = levels[index + 1] - levels[index]
                peak, trough = high, low
            # the gates follow the phases at mid-step, which keeps a coarse step on an edge honest
            middle = phases + change / 2
            output_gates = vout - cell.output_ratio * (peak - middle[::-1])
            if cell.gating == "cross":
                input_gates = x[::-1]
            elif cell.gating == "coupled":
                input_gates = rail + cell.input_ratio * (middle[::-1] - trough)
            else:
                input_gates = rail + cell.input_ratio * ((later[index] + later[index + 1]) / 2 - low)
            # From rest the coupling capacitors start empty. An output gate then follows its phase until the clamp
            # catches it at VOUT, late in the first period, and an input gate until the other gate's clamp device
            # turns on, by the end of the first half.
            if rest and count == 1:
                output_gates = numpy.minimum(cell.output_ratio * middle[::-1], vout)
                if cell.gating == "coupled" and index < half:
                    input_gates = cell.input_ratio * middle[::-1]

            flying = cell.flying(x - phases)
            if cell.bootstrap is None:
                capacitance = cell.node + flying
                push = flying * change
            else:
                around = cell.bootstrap + cell.phase + flying
                capacitance = cell.node + flying - flying ** 2 / around
                push = flying * cell.bootstrap * change / around
            # Newton on the implicit step, each node at its guess and a probe above it in one call a device
            dx = numpy.zeros_like(x)
            correction = numpy.full_like(x, numpy.inf)
            for iteration in range(NEWTON):
                # two iterations as a rule, more only while a correction is still large
                if iteration >= 2 and numpy.abs(correction).max() <= RESOLUTION:
                    break
                nodes = numpy.stack([x + dx, x + dx + PROBE])
                into_input = inputs.current(corner, input_gates, rail, nodes, 0.0)
                into_output = outputs.current(corner, output_gates, vout, nodes, numpy.maximum(nodes, vout))
                total = into_input[0] + into_output[0]
                slope = (into_input[1] + into_output[1] - total) / PROBE
                correction = (capacitance * dx - total * step - push) / (capacitance - slope * step)
                dx = dx - correction
            unsettled_step = numpy.maximum(unsettled_step, numpy.abs(correction).max(axis=0))
            if cell.bootstrap is None:
                dp = change
            else:
                dp = (cell.bootstrap * change + flying * dx) / around
            # the flows at the step's end, as the node's implicit step takes them, so no charge is made
            flow_input = (into_input[0] - (into_input[1] - into_input[0]) / PROBE * correction) * step
            flow_output = (into_output[0] - (into_output[1] - into_output[0]) / PROBE * correction) * step

            tally["delivered"] -= flow_output.sum(axis=0)
            tally["drawn"] += flow_input.sum(axis=0)
            for node in (0, 1):
                if marks["rising"][node][index]:
                    tally["returned_input"] += numpy.maximum(-flow_input[node], 0)
                elif marks["falling"][node][index]:
                    tally["returned_output"] += numpy.maximum(flow_output[node], 0)
                elif marks["high"][node][index]:
                    tally["leak_input"] += numpy.maximum(-flow_input[node], 0)
                else:
                    tally["leak_output"] += numpy.maximum(flow_output[node], 0)
            for name, values in (("flying", x - phases), ("input_gate", input_gates - phases[::-1]),
                                 ("output_gate", output_gates - phases[::-1])):
                ranges[name][0] = numpy.minimum(ranges[name][0], values.min(axis=0))
                ranges[name][1] = numpy.maximum(ranges[name][1], values.max(axis=0))
            # every pair of terminals of both switches
            body = numpy.maximum(x, vout)
            pairs = numpy.stack([input_gates - rail, input_gates - x, input_gates, rail - x, x, rail + 0 * x,
                                 output_gates - vout, output_gates - x, output_gates - body, vout - x, body - vout,
                                 body - x])
            stress = numpy.maximum(stress, numpy.abs(pairs).max(axis=(0, 1)))

            x = x + dx
            phases = phases + dp
            period_top, period_bottom = numpy.maximum(period_top, phases), numpy.minimum(period_bottom, phases)
            sag = sag + (change - dp)
            if share is not None:
                vout = vout - (flow_output.sum(axis=0) + sink * numpy.clip(vout / 0.1, 0, 1) * step) / share
            lowest_ever = numpy.minimum(lowest_ever, x.min(axis=0))
            if trace:
                for name, value in (("time", numpy.full_like(vin, (count - 1) * cell.period + times[index + 1, 0])),
                                    ("x1", x[0]), ("x2", x[1]), ("p1", phases[0]), ("p2", phases[1]),
                                    ("vout", vout)):
                    traces[name].append(value.copy())
        if cell.stage:
            top, bottom = period_top, period_bottom
        history.append(tally["delivered"])
        if settle is not None and len(history) >= SETTLED_AFTER:
            previous, last = history[-2], history[-1]
            if numpy.all(numpy.abs(last - previous) <= settle * numpy.maximum(numpy.abs(last), 1e-18)):
                settled = True
                break
    resting = 2 * (cell.period / 2 - cell.edge)
    run = Run(
        delivered=tally["delivered"], drawn=tally["drawn"],
        returned_input=tally["returned_input"], returned_output=tally["returned_output"],
        leak_input=tally["leak_input"] / resting, leak_output=tally["leak_output"] / resting,
        lowest_ever=lowest_ever, phase_range=(period_bottom[0], period_top[0]),
        flying_range=tuple(ranges["flying"]), input_gate_range=tuple(ranges["input_gate"]),
        output_gate_range=tuple(ranges["output_gate"]),
        stress=stress, vout=vout, periods=count, settled=settled,
        resolved=unsettled_step <= RESOLUTION)
    if trace:
        run.trace = {name: numpy.array(values) for name, values in traces.items()}
    return run


def transfer(corner, part, width, capacitance, start, vout, gate, duration, steps=2000):
    """One packet from a capacitor charged to start through an output switch into a held VOUT, with the gate
    held; the switch's body sits on the higher terminal. Returns the charge delivered and the node's last voltage."""
    switch = Transistor(part, width)
    node = numpy.asarray(start, dtype=float) * numpy.ones_like(numpy.asarray(width, dtype=float))
    step = duration / steps
    delivered = numpy.zeros_like(node)
    for _ in range(steps):
        into = switch.current(corner, gate, vout, numpy.stack([node, node + PROBE]),
                              numpy.maximum(numpy.stack([node, node + PROBE]), vout))
        slope = (into[1] - into[0]) / PROBE
        change = into[0] * step / (capacitance - slope * step)
        delivered -= capacitance * change
        node = node + change
    return delivered, node


def reverse(corner, part, width, gate, node, vout, body):
    """Amperes back out of VOUT into a node through a switch that should be off."""
    return Transistor(part, width).current(corner, gate, vout, node, body)
