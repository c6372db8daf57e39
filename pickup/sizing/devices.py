"""Drain current of the four transistors from the committed tables, at any node voltages."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from ..capacitance import NUMBER


class DeviceError(ValueError):
    pass


TABLES = Path(__file__).parent.parent / "tables"
CORNERS = ("tt_27", "ss_-20", "ff_85")
# table name: (model, L, finger W), in um. The switch cells' fingers are 2 um wide. The design review's per-um
# figures were taken on single 1 um devices, which carry more current per um, so those two have tables too.
PARTS = {
    "nfet_01v8_lvt_l0p35": ("nfet_01v8_lvt", 0.35, 2.0),
    "nfet_01v8_l0p35": ("nfet_01v8", 0.35, 2.0),
    "pfet_01v8_lvt_l0p35": ("pfet_01v8_lvt", 0.35, 2.0),
    "pfet_01v8_lvt_l0p5": ("pfet_01v8_lvt", 0.5, 2.0),
    "pfet_01v8_l0p35": ("pfet_01v8", 0.35, 2.0),
    "pfet_01v8_lvt_l0p5_w1": ("pfet_01v8_lvt", 0.5, 1.0),
    "pfet_01v8_l0p35_w1": ("pfet_01v8", 0.35, 1.0),
}
GATE_STEP = 0.05
GATES = tuple(round(-0.6 + GATE_STEP * index, 2) for index in range(53))
DRAINS = (0.0, 0.02, 0.05) + tuple(round(0.1 * index, 1) for index in range(1, 21))
# an nfet's body is VSS under a source that may sit at VIN; every pfet here has its well on its source
BODIES = {"nfet": (0.0, 0.3, 0.6), "pfet": (0.0,)}
CAPACITANCES = ("gate_on", "gate_off", "drain")
GATE_ON = 1.0     # V, the gate's bias for gate_on
DRAIN_OFF = 0.5   # V, the drain's bias for drain
_DRAINS = numpy.array(DRAINS)
# below this a current is taken as zero in the log interpolation
FLOOR = 1e-30


def path_of(part, folder=TABLES):
    return Path(folder) / f"iv_{part}.txt"


def number(text, where):
    if not NUMBER.match(text):
        raise DeviceError(f"{where}: '{text}' is not a number")
    return float(text)


def bodies_of(part):
    return BODIES[part[:4]]


@dataclass(frozen=True)
class Table:
    """A/um against vsb, vds and vgs, each a magnitude from the source in the device's own sense."""
    path: Path
    bodies: tuple
    currents: dict       # corner -> array [body, drain, gate]
    capacitances: dict   # corner -> {name: F/um}
    flat: dict = None    # corner -> log of currents, floored, flattened body, drain, gate

    def __post_init__(self):
        if self.flat is None:
            object.__setattr__(self, "flat", {corner: numpy.log(numpy.maximum(grid, FLOOR)).ravel()
                                              for corner, grid in self.currents.items()})

    def column(self, corner):
        if corner not in self.currents:
            raise DeviceError(f"{self.path} has no column '{corner}'; it has {', '.join(self.currents)}")
        return self.currents[corner]

    def capacitance(self, name, corner):
        """F/um of one of CAPACITANCES."""
        self.column(corner)
        if name not in CAPACITANCES:
            raise DeviceError(f"no capacitance '{name}'; the table holds {', '.join(CAPACITANCES)}")
        return self.capacitances[corner][name]

    def forward(self, corner, vgs, vds, vsb):
        """A/um with vds at or above 0; voltages outside the grid are held at its edge."""
        self.column(corner)
        flat = self.flat[corner]
        vgs, vds, vsb = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        if not (numpy.isfinite(vgs).all() and numpy.isfinite(vds).all() and numpy.isfinite(vsb).all()):
            raise DeviceError(f"{self.path}: a terminal voltage is not a number")
        gates, drains = len(GATES), len(DRAINS)
        gate_position = (numpy.minimum(numpy.maximum(vgs, GATES[0]), GATES[-1]) - GATES[0]) / GATE_STEP
        gate_index = numpy.minimum(gate_position.astype(int), gates - 2)
        gate_fraction = gate_position - gate_index
        drain = numpy.minimum(numpy.maximum(vds, DRAINS[0]), DRAINS[-1])
        drain_index = numpy.minimum(numpy.searchsorted(_DRAINS, drain, side="right") - 1, drains - 2)
        drain_fraction = (drain - _DRAINS[drain_index]) / (_DRAINS[drain_index + 1] - _DRAINS[drain_index])
        base = drain_index * gates + gate_index
        if len(self.bodies) > 1:
            bodies = numpy.array(self.bodies)
            body = numpy.minimum(numpy.maximum(vsb, bodies[0]), bodies[-1])
            body_index = numpy.minimum(numpy.searchsorted(bodies, body, side="right") - 1, len(bodies) - 2)
            body_fraction = (body - bodies[body_index]) / (bodies[body_index + 1] - bodies[body_index])
            base = base + body_index * (drains * gates)

        # exponential in gate and body, straight in drain
        def at(offset):
            index = base + offset
            value = flat[index] + gate_fraction * (flat[index + 1] - flat[index])
            if len(self.bodies) > 1:
                upper = index + drains * gates
                value = value + body_fraction * (flat[upper] + gate_fraction * (flat[upper + 1] - flat[upper]) - value)
            return numpy.exp(value)

        # the first drain point is 0 V, where no current flows
        low = numpy.where(drain_index == 0, 0.0, at(0))
        return low + drain_fraction * (at(gates) - low)


def read(path, corners=CORNERS, bodies=BODIES["nfet"]):
    """A table file, which must hold every point of the grid for each of corners."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path} is missing; 'python -m pickup.tables.generate_iv' writes the tables")
    header = None
    rows = []
    capacitances = {}
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{line_number}"
        fields = line.split()
        if header is None:
            if fields[:3] != ["vsb", "vgs", "vds"]:
                raise DeviceError(f"{where}: the header starts '{' '.join(fields[:3])}', not 'vsb vgs vds'")
            header = fields[3:]
            for name in header:
                if name not in CORNERS or header.count(name) > 1:
                    raise DeviceError(f"{where}: column '{name}' is unknown or repeated; "
                                      f"the corners are {', '.join(CORNERS)}")
            missing = [corner for corner in corners if corner not in header]
            if missing:
                raise DeviceError(f"{where}: no column for {', '.join(missing)}")
            continue
        if fields[0] == "capacitance":
            if len(fields) != len(header) + 2 or fields[1] not in CAPACITANCES or fields[1] in capacitances:
                raise DeviceError(f"{where}: not 'capacitance NAME' of a new name and one value a corner")
            values = [number(field, where) for field in fields[2:]]
            if min(values) <= 0:
                raise DeviceError(f"{where}: {fields[1]} must be a positive capacitance at every corner")
            capacitances[fields[1]] = dict(zip(header, values))
            continue
        if len(fields) != len(header) + 3:
            raise DeviceError(f"{where}: {len(fields)} fields, but the header names {len(header) + 3}")
        rows.append((where, [number(field, where) for field in fields]))
    if header is None or not rows:
        raise DeviceError(f"{path} has {'no header' if header is None else 'a header but no rows'}")
    # rows run gate fastest, then drain, then body
    expected = [(body, gate, drain) for body in bodies for drain in DRAINS for gate in GATES]
    if len(rows) != len(expected):
        raise DeviceError(f"{path} has {len(rows)} rows, not the grid's {len(expected)}")
    currents = {corner: numpy.empty((len(bodies), len(DRAINS), len(GATES))) for corner in header}
    for index, ((where, values), point) in enumerate(zip(rows, expected)):
        if max(abs(value - want) for value, want in zip(values[:3], point)) > 1e-6:
            raise DeviceError(f"{where}: vsb {values[0]}, vgs {values[1]}, vds {values[2]} is not the next "
                              f"point of the grid, vsb {point[0]}, vgs {point[1]}, vds {point[2]}")
        body, rest = divmod(index, len(DRAINS) * len(GATES))
        drain, gate = divmod(rest, len(GATES))
        for corner, value in zip(header, values[3:]):
            currents[corner][body, drain, gate] = value
    for corner, grid in currents.items():
        # a current against the drain voltage's sense, beyond gate leakage, means a garbled table
        if (grid[:, 1:, :] < -1e-12).any():
            raise DeviceError(f"{path}: {corner} holds a current below -1 pA/um with the drain above the source")
    missing = [name for name in CAPACITANCES if name not in capacitances]
    if missing:
        raise DeviceError(f"{path} has no capacitance line for {', '.join(missing)}")
    return Table(path, tuple(bodies), currents, {corner: {name: capacitances[name][corner] for name in CAPACITANCES}
                                  for corner in header})


_loaded = {}


def load(part, folder=TABLES):
    if part not in PARTS:
        raise DeviceError(f"unknown device '{part}'; the devices are {', '.join(PARTS)}")
    key = (part, str(folder))
    if key not in _loaded:
        _loaded[key] = read(path_of(part, folder), bodies=bodies_of(part))
    return _loaded[key]


@dataclass(frozen=True)
class Transistor:
    part: str
    width: float    # um
    folder: Path = TABLES

    @property
    def table(self):
        return load(self.part, self.folder)

    @property
    def polarity(self):
        return 1 if self.part.startswith("nfet") else -1

    def current(self, corner, gate, drain, source, body):
        """Amperes from the drain terminal to the source terminal at node voltages; either may be the higher."""
        gate, drain, source, body = numpy.broadcast_arrays(
            *(numpy.asarray(value, dtype=float) for value in (gate, drain, source, body)))
        polarity = self.polarity
        # the channel's source is the lower terminal of an nfet and the higher of a pfet
        swapped = polarity * (drain - source) < 0
        low = numpy.where(swapped, drain, source)
        high = numpy.where(swapped, source, drain)
        magnitude = self.table.forward(corner, polarity * (gate - low), polarity * (high - low),
                                       polarity * (low - body)) * self.width
        return numpy.where(swapped, -magnitude, magnitude) * polarity
