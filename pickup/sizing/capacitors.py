"""Capacitor banks from the measured arrays and the C(V) tables: capacitance against voltage, area and choice."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import capacitance
from ..primitives import caparray

ARRAYS = Path(__file__).resolve().parents[2] / "design" / "arrays.toml"
KINDS = ("mim", "stack", "plvt", "nlvt")
MOS = {"plvt": "pfet_01v8_lvt", "nlvt": "nfet_01v8_lvt"}
# A MOS part stays in one high-capacitance region when its least capacitance over the voltage range is at least
# this fraction of its greatest, at every corner. A range across the knee of the C(V) curve falls well below it.
REGION = 0.5


class CapacitorError(ValueError):
    pass


def positive(value, where):
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
        raise CapacitorError(f"{where} is {value!r}; it must be a positive number")
    return float(value)


def read(path=ARRAYS):
    path = Path(path)
    if not path.is_file():
        raise CapacitorError(f"{path} is missing; 'python -m pickup.sizing.arrays' writes it from a signoff run")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CapacitorError(f"{path}: {error}") from None
    for kind in KINDS:
        entry = data.get(kind)
        if not isinstance(entry, dict):
            raise CapacitorError(f"{path} has no [{kind}] table")
        for key in ("units", "columns", "rows", "area_um2", "margin_um"):
            positive(entry.get(key), f"{path} [{kind}] {key}")
        pitch = entry.get("pitch_um")
        if not (isinstance(pitch, list) and len(pitch) == 2):
            raise CapacitorError(f"{path} [{kind}] pitch_um must be two numbers")
        for value in pitch:
            positive(value, f"{path} [{kind}] pitch_um")
        farads = entry.get("unit_farads")
        if not isinstance(farads, dict):
            raise CapacitorError(f"{path} [{kind}] has no unit_farads")
        for corner in capacitance.CORNERS:
            positive(farads.get(corner), f"{path} [{kind}] unit_farads at {corner}")
        if kind in MOS:
            positive(entry.get("gate_um2"), f"{path} [{kind}] gate_um2")
            if not isinstance(entry.get("bias_v"), (int, float)):
                raise CapacitorError(f"{path} [{kind}] has no bias_v")
    return data


_read = {}


def arrays(path=ARRAYS):
    key = str(path)
    if key not in _read:
        _read[key] = read(path)
    return _read[key]


@dataclass(frozen=True)
class Bank:
    """Units of one kind in parallel; volts is the MOS part's gate minus its other terminal."""
    kind: str
    units: int
    path: Path = ARRAYS

    def __post_init__(self):
        if self.kind not in KINDS:
            raise CapacitorError(f"unknown kind '{self.kind}'; the kinds are {', '.join(KINDS)}")
        if not (isinstance(self.units, int) and self.units >= 1):
            raise CapacitorError(f"{self.units} units; a bank holds a whole number from 1")

    @property
    def entry(self):
        return arrays(self.path)[self.kind]

    def fixed(self, corner):
        """The part that does not move with voltage: the MIM, and for a MOS unit its wiring, in F a unit."""
        entry = self.entry
        if self.kind not in MOS:
            return entry["unit_farads"][corner]
        table = capacitance.load(MOS[self.kind])
        return entry["unit_farads"][corner] - entry["gate_um2"] * table.density(entry["bias_v"], corner) * 1e-15

    def farads(self, volts, corner):
        """Small-signal F of the bank at volts (a float or an array)."""
        fixed = self.fixed(corner)
        if self.kind not in MOS:
            return self.units * fixed + numpy.zeros_like(numpy.asarray(volts, dtype=float))
        table = capacitance.load(MOS[self.kind])
        values = numpy.asarray(volts, dtype=float)
        if not numpy.all(numpy.isfinite(values)):
            raise CapacitorError(f"a voltage across the {self.kind} bank is not a number")
        # A flying capacitor reaches a little past the table's -1.2 V at VIN 0.6 V, where the pfet is deep in
        # inversion and its curve has flattened, so the table's end rows hold beyond it.
        densities = numpy.interp(values, table.volts, table.column(corner))
        return self.units * (fixed + self.entry["gate_um2"] * densities * 1e-15)

    def charge_ratio(self, first, second, corner):
        """Charge over voltage from first to second volts, in F."""
        if first == second:
            return self.farads(first, corner)
        steps = 60
        total = 0.0
        for index in range(steps):
            volts = first + (second - first) * (index + 0.5) / steps
            total += float(self.farads(volts, corner))
        return total / steps

    def one_region(self, first, second, corners=capacitance.CORNERS):
        """Whether the bank's capacitance from first to second volts stays within REGION of its greatest."""
        if self.kind not in MOS:
            return True
        table = capacitance.load(MOS[self.kind])
        # beyond the table the density holds its last row, as in farads
        first, second = (min(max(value, table.volts[0]), table.volts[-1]) for value in (first, second))
        for corner in corners:
            unit = lambda density: self.fixed(corner) + self.entry["gate_um2"] * density * 1e-15  # noqa: E731
            if unit(table.least(first, second, corner)) < REGION * unit(table.greatest(first, second, corner)):
                return False
        return True


def units_for(kind, farads, corner, volts=None, path=ARRAYS):
    """The fewest units of a kind whose capacitance at volts reaches farads at a corner."""
    positive(farads, "the capacitance wanted")
    single = Bank(kind, 1, path)
    each = float(single.farads(0.0 if volts is None else volts, corner))
    return max(1, math.ceil(farads / each - 1e-9))


def area(kind, counts, path=ARRAYS):
    """Drawn area in um2 of an array of one or two capacitors of these unit counts, ring and dummies included."""
    if not 1 <= len(counts) <= 2 or any(not (isinstance(count, int) and count >= 1) for count in counts):
        raise CapacitorError(f"unit counts {counts}: an array holds one or two capacitors of at least 1 unit")
    entry = arrays(path)[kind]
    pitch_x, pitch_y = entry["pitch_um"]
    found = caparray.arrangements(list(counts))
    if not found:
        raise CapacitorError(f"unit counts {list(counts)} have no symmetric arrangement")
    total = sum(counts)

    def outline(columns):
        width = (columns + 2) * pitch_x + 2 * entry["margin_um"]
        height = (total // columns + 2) * pitch_y + 2 * entry["margin_um"]
        return width, height

    def squareness(columns):
        width, height = outline(columns)
        return (max(width, height) / min(width, height), columns)

    width, height = outline(min(found, key=squareness))
    return width * height


def symmetric(count, pair=True):
    """The least unit count from count up that an array of two equal capacitors (or one) can arrange."""
    value = max(count, 2)
    while not caparray.arrangements([value, value] if pair else [value]):
        value += 1
    return value


def compact(kind, count, path=ARRAYS):
    """The unit count from count up to a quarter more whose single-capacitor array has the least area."""
    if not (isinstance(count, int) and count >= 2):
        raise CapacitorError(f"{count} units; a single-capacitor array needs a whole number from 2")
    options = [value for value in range(count, count + count // 4 + 3) if caparray.arrangements([value])]
    return min(options, key=lambda value: (area(kind, [value], path), value))
