"""Capacitance per um2 of the MOS capacitor parts against the voltage across them, from the committed C(V) tables."""

import bisect
import re
from dataclasses import dataclass
from pathlib import Path


class CapacitanceError(ValueError):
    pass


TABLES = Path(__file__).parent / "tables"
PARTS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "cap_var_lvt")
# a corner's name is the model section and the temperature in C
CORNERS = ("tt_27", "ss_-20", "ff_85")
# every table covers at least this, gate minus the other terminal
LOWEST = -1.2
HIGHEST = 1.8
# plain decimals only, so nan and inf are refused
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?$", re.IGNORECASE)


def path_of(part, folder=TABLES):
    return Path(folder) / f"cv_{part}.txt"


def load(part, folder=TABLES):
    """The C(V) table of one part, with a column for every corner."""
    return read(path_of(part, folder))


@dataclass(frozen=True)
class Table:
    path: Path
    volts: tuple
    densities: dict   # corner -> fF/um2 at each of volts

    def column(self, corner):
        if corner not in self.densities:
            raise CapacitanceError(f"{self.path} has no column '{corner}'; it has {', '.join(self.densities)}")
        return self.densities[corner]

    def refuse_outside(self, voltage):
        if not self.volts[0] <= voltage <= self.volts[-1]:
            raise CapacitanceError(f"{voltage} V is outside {self.path}, which runs from "
                                   f"{self.volts[0]} V to {self.volts[-1]} V")

    def density(self, voltage, corner):
        """fF/um2 at a voltage, linear between rows."""
        column = self.column(corner)
        self.refuse_outside(voltage)
        upper = bisect.bisect_left(self.volts, voltage)
        if self.volts[upper] == voltage:
            return column[upper]
        lower = upper - 1
        fraction = (voltage - self.volts[lower]) / (self.volts[upper] - self.volts[lower])
        return column[lower] + fraction * (column[upper] - column[lower])

    def candidates(self, first, second, corner):
        # The curve is straight between rows, so its extremes lie at the ends or on a row between them.
        low, high = sorted((first, second))
        column = self.column(corner)
        between = [value for volts, value in zip(self.volts, column) if low < volts < high]
        return [self.density(low, corner), self.density(high, corner)] + between

    def least(self, first, second, corner):
        """The lowest fF/um2 anywhere from first to second volts, in either order."""
        return min(self.candidates(first, second, corner))

    def greatest(self, first, second, corner):
        """The highest fF/um2 anywhere from first to second volts, in either order."""
        return max(self.candidates(first, second, corner))


def number(text, where):
    if not NUMBER.match(text):
        raise CapacitanceError(f"{where}: '{text}' is not a number")
    return float(text)


def header_of(fields, corners, where):
    if fields[0] != "volts":
        raise CapacitanceError(f"{where}: the header's first column is '{fields[0]}', not 'volts'")
    names = fields[1:]
    for name in names:
        if name not in CORNERS:
            raise CapacitanceError(f"{where}: unknown column '{name}'; the corners are {', '.join(CORNERS)}")
        if names.count(name) > 1:
            raise CapacitanceError(f"{where}: column '{name}' appears twice")
    missing = [corner for corner in corners if corner not in names]
    if missing:
        raise CapacitanceError(f"{where}: no column for {', '.join(missing)}")
    return names


def read(path, corners=CORNERS):
    """A table file, which must hold a column for each of corners and cover LOWEST to HIGHEST."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} is missing; 'python -m pickup.tables.generate' writes the tables")
    header = None
    volts, rows = [], []
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{line_number}"
        fields = line.split()
        if header is None:
            header = header_of(fields, corners, where)
            continue
        if len(fields) != len(header) + 1:
            raise CapacitanceError(f"{where}: {len(fields)} fields, but the header names {len(header) + 1}")
        values = [number(field, where) for field in fields]
        if volts and values[0] <= volts[-1]:
            raise CapacitanceError(f"{where}: {values[0]} V after {volts[-1]} V; the voltages must rise strictly")
        for name, value in zip(header, values[1:]):
            if value <= 0:
                raise CapacitanceError(f"{where}: {name} is {value} fF/um2; a capacitance must be positive")
        volts.append(values[0])
        rows.append(values[1:])
    if header is None or not rows:
        raise CapacitanceError(f"{path} has {'no header' if header is None else 'a header but no rows'}")
    if volts[0] > LOWEST or volts[-1] < HIGHEST:
        raise CapacitanceError(f"{path} runs from {volts[0]} V to {volts[-1]} V; "
                               f"a table must cover {LOWEST} V to {HIGHEST} V")
    densities = {name: tuple(row[index] for row in rows) for index, name in enumerate(header)}
    return Table(path, tuple(volts), densities)
