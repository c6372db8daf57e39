"""Figures and checks of the ring oscillator's transient, from the testbench's ASCII raw file."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from ..capacitance import NUMBER

PHASES = ("p1", "n1", "p2", "n2")
VARIABLES = (("time", "time"), ("v(p1)", "voltage"), ("v(n1)", "voltage"), ("v(p2)", "voltage"),
             ("v(n2)", "voltage"), ("i(vin)", "current"))
# the start path's p-well, written by the bench for a ring that has one
WELL = ("v(xring.pw)", "voltage")
# the p-well counts as released below this
RELEASED = 0.05
HEADER = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")
LEAST_POINTS = 100
# a period's swing that counts as started, as a fraction of the settled swing
STARTED = 0.9
LIMITS = {
    "start": 200e-6,                  # s, a tenth of the specification's 2 ms start-up
    "anti_phase_1": (160.0, 200.0),   # degrees, inclusive
    "anti_phase_2": (160.0, 200.0),
    "boost_high": 1.1,                # times vin, the lowest high level at least
    "boost_low": -0.1,                # times vin, the highest low level at most
}


class MeasureError(ValueError):
    pass


def count(text, what, where):
    if not text.isdigit():
        raise MeasureError(f"{where}: the {what} '{text}' is not a whole number")
    return int(text)


def header(lines, where):
    """The header's variable and point counts."""
    if len(lines) < len(HEADER):
        raise MeasureError(f"{where}: the header is cut short")
    values = {}
    for line, key in zip(lines, HEADER):
        name, colon, value = line.partition(":")
        if name != key or not colon:
            raise MeasureError(f"{where}: '{line}' is not the header's '{key}:' line")
        values[key] = value.strip()
    if values["Flags"] != "real":
        raise MeasureError(f"{where}: the flags are '{values['Flags']}', not 'real'")
    return count(values["No. Variables"], "variable count", where), count(values["No. Points"], "point count", where)


def variables(lines, variable_count, where, expected=VARIABLES):
    """The listed variables' names, held to expected."""
    listed = []
    for index, line in enumerate(lines):
        if line.strip() == "Values:":
            break
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(index):
            raise MeasureError(f"{where}: '{line.strip()}' is not variable {index}'s 'INDEX NAME TYPE' line")
        listed.append((fields[1], fields[2]))
    else:
        raise MeasureError(f"{where}: no 'Values:' line")
    if len(listed) != variable_count:
        raise MeasureError(f"{where}: the header says {variable_count} variables and lists {len(listed)}")
    if tuple(listed) != tuple(expected):
        raise MeasureError(f"{where}: the variables are {', '.join(name for name, _ in listed)}, not "
                           f"{', '.join(name for name, _ in expected)} with their types")
    return [name for name, _ in listed]


def number(text, where):
    if not NUMBER.match(text):
        raise MeasureError(f"{where}: '{text}' is not a number")
    return float(text)


def read(path, expected=VARIABLES):
    """The raw file's waves, keyed by variable name."""
    path = Path(path)
    where = str(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{where}: cannot be read: {error}") from None
    variable_count, point_count = header(lines, where)
    if len(lines) == len(HEADER) or lines[len(HEADER)].strip() != "Variables:":
        raise MeasureError(f"{where}: no 'Variables:' line after the header")
    names = variables(lines[len(HEADER) + 1:], variable_count, where, expected)
    if not point_count:
        raise MeasureError(f"{where}: the header says the file holds no points")

    # one point is an 'INDEX TIME' line and a line for each other variable
    rows = [line for line in lines[len(HEADER) + 2 + len(names):] if line.strip()]
    if len(rows) != point_count * len(names):
        raise MeasureError(f"{where}: {len(rows)} lines of values do not make the header's {point_count} points "
                           f"of {len(names)} variables")
    values = numpy.empty((point_count, len(names)))
    for point in range(point_count):
        block = rows[point * len(names):(point + 1) * len(names)]
        first = block[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise MeasureError(f"{where}: '{block[0].strip()}' is not point {point}'s 'INDEX TIME' line")
        fields = [first[1]]
        for line in block[1:]:
            parts = line.split()
            if len(parts) != 1:
                raise MeasureError(f"{where}: '{line.strip()}' in point {point} is not one value")
            fields.append(parts[0])
        values[point] = [number(field, f"{where} point {point}") for field in fields]

    time = values[:, 0]
    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        point = int(numpy.argmax(steps <= 0)) + 1
        raise MeasureError(f"{where}: time does not increase at point {point} ({time[point]!r} s)")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def at(time, wave, index, level):
    """Time at which the wave passes level between sample index and the next."""
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, wave, level, arm):
    """Times of the wave's upward crossings of level, each counted once the wave has been at or below arm since
    the last, and the index of the last sample at or below arm before each."""
    below = wave <= arm
    seen = numpy.cumsum(below)
    latest = numpy.maximum.accumulate(numpy.where(below, numpy.arange(len(wave)), -1))
    candidates = numpy.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    # seen never falls, so a candidate is armed exactly when a sample went below arm since the candidate before
    armed = numpy.diff(seen[candidates], prepend=0) > 0
    chosen = candidates[armed]
    return at(time, wave, chosen, level), latest[chosen]


def middles(time, wave):
    """Rising crossings of the wave's mid level."""
    low, high = wave.min(), wave.max()
    # A crossing counts again only after the wave has dropped a tenth of its swing below mid, so that
    # ripple on a slow edge is not counted twice.
    return crossings(time, wave, (low + high) / 2, low + 0.4 * (high - low))[0]


def edge(time, wave):
    """Mean 10-90% time of the complete rising edges, inf with none."""
    low, high = wave.min(), wave.max()
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    ends, starts = crossings(time, wave, ninety, ten)
    if not len(ends):
        return math.inf
    return float(numpy.mean(ends - at(time, wave, starts, ten)))


def phase(first, second, frequency):
    """Degrees from each crossing of first to the next of second, averaged, in [0, 360)."""
    if len(first) < 2 or len(second) < 2 or not frequency > 0:
        return 0.0
    following = numpy.searchsorted(second, first, side="left")
    paired = following < len(second)
    if not paired.any():
        return 0.0
    delay = numpy.mean(second[following[paired]] - first[paired])
    return float(delay * 360 * frequency % 360)


def extreme(wave, begins, pick):
    """pick (numpy.maximum or numpy.minimum) over wave[begins[i]:i + 1] at every i."""
    ends = numpy.arange(len(wave))
    orders = numpy.floor(numpy.log2(ends - begins + 1)).astype(int)
    # sparse table: tables[k][i] is the pick of wave[i:i + 2**k]
    tables = [wave]
    while len(tables) <= orders.max():
        previous, step = tables[-1], 2 ** (len(tables) - 1)
        tables.append(pick(previous[:-step], previous[step:]))
    result = numpy.empty(len(wave))
    for order in numpy.unique(orders):
        chosen = orders == order
        table = tables[order]
        result[chosen] = pick(table[begins[chosen]], table[ends[chosen] - 2 ** order + 1])
    return result


def start(waves, period, swings):
    """First sample time at which every phase's swing over the preceding period is STARTED of its settled one."""
    time = waves["time"]
    begins = numpy.searchsorted(time, time - period, side="left")
    started = time >= time[0] + period
    for name, swing in zip(PHASES, swings):
        wave = waves[f"v({name})"]
        spans = extreme(wave, begins, numpy.maximum) - extreme(wave, begins, numpy.minimum)
        started &= spans >= STARTED * swing
    if not started.any():
        return math.inf
    return float(time[numpy.argmax(started)])


def figures(waves, vin, settle):
    """The ring's figures over the window from settle to the end."""
    missing = [name for name, _ in VARIABLES if name not in waves]
    if missing:
        raise MeasureError(f"no wave for {', '.join(missing)}")
    time = waves["time"]
    window = time >= settle
    if window.sum() < LEAST_POINTS:
        raise MeasureError(f"{int(window.sum())} points from {settle:g} s to the end, at least {LEAST_POINTS} needed")
    time = time[window]

    # frequency from p1
    found = {}
    rising = {name: middles(time, waves[f"v({name})"][window]) for name in PHASES}
    first = rising["p1"]
    found["frequency"] = float((len(first) - 1) / (first[-1] - first[0])) if len(first) >= 3 else 0.0

    # levels and edges
    for name in PHASES:
        wave = waves[f"v({name})"][window]
        found[f"high_{name}"] = float(wave.max())
        found[f"low_{name}"] = float(wave.min())
        found[f"rise_{name}"] = edge(time, wave)
        found[f"fall_{name}"] = edge(time, -wave)

    # current drawn from VIN
    drawn = -waves["i(vin)"][window]
    found["current"] = float(numpy.trapezoid(drawn, time) / (time[-1] - time[0]))

    # phases and start-up
    found["phase1"] = phase(rising["p1"], rising["n1"], found["frequency"])
    found["phase2"] = phase(rising["p2"], rising["n2"], found["frequency"])
    gates = [passed for name, _, _, passed in judge(found, vin) if name != "start"]
    if all(gates) and found["frequency"] > 0:
        swings = [found[f"high_{name}"] - found[f"low_{name}"] for name in PHASES]
        found["start"] = start(waves, 1 / found["frequency"], swings)
    else:
        found["start"] = math.inf
    return found


def release(time, well):
    """Time from which the p-well stays below RELEASED to the end: 0 if it never rose above, inf if it ends above."""
    if len(time) != len(well) or not len(time):
        raise MeasureError("the p-well's wave does not match the time points")
    if well[-1] >= RELEASED:
        return math.inf
    above = numpy.flatnonzero(well >= RELEASED)
    if not len(above):
        return 0.0
    last = int(above[-1])
    return float(at(time, well, last, RELEASED))


def judge(found, vin):
    """(name, figure, limit, passed) of each check; a figure that is nan or missing fails."""
    def figure(name):
        return float(found.get(name, math.nan))

    results = []
    value = figure("start")
    results.append(("start", value, f"<={LIMITS['start']:g}", value <= LIMITS["start"]))
    for stage in (1, 2):
        name = f"anti_phase_{stage}"
        low, high = LIMITS[name]
        value = figure(f"phase{stage}")
        results.append((name, value, f"{low:g}..{high:g}", low <= value <= high))
    # numpy's min and max carry a nan through, where Python's depend on the order
    value = float(numpy.min([figure(f"high_{name}") for name in PHASES]))
    limit = LIMITS["boost_high"] * vin
    results.append(("boost_high", value, f">={limit:g}", value >= limit))
    value = float(numpy.max([figure(f"low_{name}") for name in PHASES]))
    limit = LIMITS["boost_low"] * vin
    results.append(("boost_low", value, f"<={limit:g}", value <= limit))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pickup.ring.measure", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--vin", type=float, required=True, help="V")
    parser.add_argument("--settle", type=float, required=True, help="s, the window's start")
    arguments = parser.parse_args(arguments)
    try:
        found = figures(read(arguments.raw), arguments.vin, arguments.settle)
    except MeasureError as error:
        sys.exit(f"error: {error}")
    for name, value in found.items():
        print(f"figure {name} {value!r}")
    results = judge(found, arguments.vin)
    for name, value, limit, passed in results:
        print(f"check {name} {value!r} {limit} {'pass' if passed else 'fail'}")
    if not all(passed for _, _, _, passed in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
