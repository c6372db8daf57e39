"""The ring stage's boosted levels under the rectifier's packet, and the stage table measured to set them."""

import argparse
import math
import os
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy

from .. import netlist as netlists
from ..capacitance import NUMBER
from ..ring import bench
from ..tables.generate import Deck, SimulationError, library, ngspice
from . import devices as tables
from . import spice

ROOT, NETLIST, POINT = bench.ROOT, bench.NETLIST, bench.POINT
DECK = ROOT / "benches" / "ring_stage.sp"
TABLE = ROOT / "design" / "stage.toml"
COMMAND = "build/venv/bin/python -m pickup.sizing.stage"
# the design point's capacitors and the device tables are given at one temperature a process
SIZING_CORNER = bench.FARADS
# and the stage table's corner that stands for each
STAGE_CORNER = {"tt_27": "tt", "ss_-20": "ss_cold", "ff_85": "ff_hot"}
INPUTS = (0.45, 0.6)
FREQUENCY = 2e6          # Hz, the design point's
PERIODS = 24             # run length, in periods of the drive
WINDOW = 6               # periods measured at the end of the run
STEP = 1e-9              # s, largest time step
RAMP = 100e-9            # s, VIN's ramp from 0 V
DRIVE_EDGE = 10e-9       # s, the first stage's ideal input edges
VOUT = 1.0
# a stage's swing below this fraction of VIN is no oscillation, and the run gives no figures
LEAST_SWING = 0.2
COLUMNS = ("v(p1)", "v(n1)", "v(p2)", "v(n2)", "v(x2.ap)", "v(x2.an)", "v(x2.hp)", "v(x2.hn)", "v(x2.lp)",
           "v(x2.ln)", "v(xcell2.x1)", "v(xcell2.x2)", "i(vstage)", "i(vrectifier)", "i(vmeasured)")
# every figure a table entry must hold
FIELDS = ("vin", "frequency", "high", "low", "peak_high", "peak_low", "precharge_high", "precharge_low", "core",
          "packet", "parasitic", "bootstrap", "rise", "fall", "current", "delivered")


class StageError(ValueError):
    pass


# swing model

def swing(vin, bootstrap, parasitic, packet, precharge_high=None, precharge_low=0.0, core=None):
    """High and low level of a phase in steady state.

    Each half's rail is precharged (H to precharge_high, L to precharge_low) and kicked by its core node's swing
    core through bootstrap, and then shares its charge with the phase, which carries parasitic to AC ground and
    passes packet into the rectifier on each edge. With the plan's values (VIN, 0 and VIN) the swing is
    (3 VIN Cb - 2 q) / (Cb + 2 Cp) about VIN/2."""
    precharge_high = vin if precharge_high is None else precharge_high
    core = vin if core is None else core
    values = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (
        vin, bootstrap, parasitic, packet, precharge_high, precharge_low, core)))
    vin, bootstrap, parasitic, packet, precharge_high, precharge_low, core = values
    if not (numpy.all(numpy.isfinite(numpy.stack(values)))):
        raise StageError("a swing input is not a number")
    if numpy.any(bootstrap <= 0) or numpy.any(parasitic < 0):
        raise StageError(f"bootstrap {bootstrap} must be positive and parasitic {parasitic} not negative")
    span = (bootstrap * (precharge_high - precharge_low + 2 * core) - 2 * packet) / (bootstrap + 2 * parasitic)
    middle = (precharge_high + precharge_low) / 2
    return middle + span / 2, middle - span / 2


# the phase's load

@cache
def stage_devices(path=NETLIST):
    """The ring stage's transistors, read from the netlisted schematic; its ideal capacitors are left out."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"{path} is missing; run make netlist")
    text = "\n".join(line for line in path.read_text().splitlines() if not line.upper().startswith("C"))
    try:
        cells = netlists.parse(text, path)
        if "ring_stage" not in cells:
            raise StageError(f"{path} holds no .subckt ring_stage")
        return tuple(netlists.transistors(cells["ring_stage"]))
    except netlists.NetlistError as error:
        raise StageError(str(error)) from None


def part_of(device):
    name = f"{device.model}_l{device.length:g}".replace(".", "p")
    return name


def capacitance(device, name, corner):
    """F per um of width of one of the device's capacitances. A length the tables lack takes the table of the
    same device at the longest length below it, the gate scaled by the length ratio."""
    try:
        return tables.load(part_of(device)).capacitance(name, corner)
    except tables.DeviceError:
        pass
    shorter = sorted((length for length in (0.35, 0.5) if length < device.length), reverse=True)
    for length in shorter:
        try:
            table = tables.load(f"{device.model}_l{length:g}".replace(".", "p"))
        except tables.DeviceError:
            continue
        value = table.capacitance(name, corner)
        return value * device.length / length if name.startswith("gate") else value
    return tables.load(part_of(device)).capacitance(name, corner)


def device_load(corner, devices=None):
    """F that the ring's stages put on one phase: the next stage's gates on one input, and this stage's drains
    and gates on the output."""
    devices = stage_devices() if devices is None else devices
    try:
        gates = sum(item.width * sum(capacitance(item, name, corner) for name in ("gate_on", "gate_off")) / 2
                    for item in devices if item.gate in ("INP", "OUTP"))
        drains = sum(item.width * capacitance(item, "drain", corner)
                     for item in devices if "OUTP" in (item.drain, item.source))
    except tables.DeviceError as error:
        raise StageError(str(error)) from None
    if not gates or not drains:
        raise StageError("the stage has no gate on INP or no drain on OUTP")
    return gates + drains


def point(path=POINT):
    try:
        return bench.design_point(path)
    except bench.BenchError as error:
        raise StageError(str(error)) from None


def phase_load(corner, devices=None, path=POINT):
    """F on a phase besides its flying capacitor and bootstrap rail: the rectifier's share, as the sizing counts
    it, and the stages' devices."""
    _, _, _, ratios = point(path)
    if corner not in ratios:
        raise StageError(f"{path} has no parasitics at {corner}")
    return ratios[corner]["phase_parasitic"] + device_load(corner, devices)


# bench

def corners():
    try:
        return bench.corners()
    except bench.BenchError as error:
        raise StageError(str(error)) from None


def deck(process, temperature, vin, frequency=FREQUENCY, netlist=NETLIST, path=POINT, vout=VOUT):
    try:
        values = bench.cell_fields(process, temperature, path, netlist)
    except bench.BenchError as error:
        raise StageError(str(error)) from None
    _, _, farads, ratios = point(path)
    key = SIZING_CORNER[process]
    # the point's phase parasitic already counts the gate couplings' series load, which the cell draws itself
    values["phase"] -= (farads[key]["output_coupling"] * (1 - ratios[key]["output_ratio"])
                        + farads[key]["input_coupling"] * (1 - ratios[key]["input_ratio"]))
    period = 1 / frequency
    values.update(vin=vin, ramp=RAMP, low=-vin, high=2 * vin, delay=2 * RAMP, edge=DRIVE_EDGE,
                  width=period / 2 - DRIVE_EDGE, period=period, vout=vout, step=STEP,
                  stop=2 * RAMP + PERIODS * period)
    try:
        return Deck(DECK.read_text()).substitute({name: spice.text(value) for name, value in values.items()})
    except (KeyError, ValueError) as error:
        raise StageError(f"{DECK} has a field stage.py does not fill in: {error}") from None


def read(path):
    """wrdata's columns with one time scale and a header of names, each held to COLUMNS."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise StageError(f"{path}: cannot be read: {error}") from None
    if not lines or lines[0] != ["time", *COLUMNS]:
        raise StageError(f"{path}: the header is not 'time {' '.join(COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS) + 1 or not all(NUMBER.match(field) for field in fields):
            raise StageError(f"{path}:{number}: not {len(COLUMNS) + 1} numbers")
        rows.append([float(field) for field in fields])
    values = numpy.array(rows)
    if len(values) < 100 or numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise StageError(f"{path}: {len(values)} points, or time that does not increase")
    return {name: values[:, index] for index, name in enumerate(("time", *COLUMNS))}


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one sense, interpolated."""
    above = wave >= level
    where = numpy.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - wave[where]) / (wave[where + 1] - wave[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def at(time, wave, moments):
    return numpy.interp(moments, time, wave)


def edge(time, wave, rising):
    """Mean 10-90% time of the wave's edges in one sense."""
    low, high = wave.min(), wave.max()
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    starts = crossings(time, wave, ten if rising else ninety, rising)
    ends = crossings(time, wave, ninety if rising else ten, rising)
    spans = [ends[ends > moment][0] - moment for moment in starts if numpy.any(ends > moment)]
    if not spans:
        raise StageError("the phase has no complete edge in the window")
    return float(numpy.mean(spans))


def figures(waves, vin, frequency, flying):
    """The measured stage's figures over the last WINDOW periods. Its input is p1 and its phases p2 and n2."""
    time = waves["time"]
    window = time >= time[-1] - WINDOW / frequency
    time = time[window]
    wave = {name: values[window] for name, values in waves.items()}
    drive, phase = wave["v(p1)"], wave["v(p2)"]
    if phase.max() - phase.min() < LEAST_SWING * vin or drive.max() - drive.min() < LEAST_SWING * vin:
        raise StageError(f"the stage swings {phase.max() - phase.min():.3f} V; it is not running")
    middle = (drive.max() + drive.min()) / 2
    # p2 follows AP, which rises when p1 falls; at each of p1's crossings p2 still sits at its settled level
    falls = crossings(time, drive, middle, False)
    rises = crossings(time, drive, middle, True)
    falls, rises = falls[falls < time[-1] - 0.1 / frequency], rises[rises < time[-1] - 0.1 / frequency]
    if len(falls) < WINDOW - 2 or len(rises) < WINDOW - 2:
        raise StageError(f"the drive crosses its middle {len(falls)} and {len(rises)} times in {WINDOW} periods")
    found = {"vin": vin, "frequency": frequency}
    found["high"] = float(numpy.mean(at(time, phase, rises)))
    found["low"] = float(numpy.mean(at(time, phase, falls)))
    found["peak_high"], found["peak_low"] = float(phase.max()), float(phase.min())
    found["precharge_high"] = float(numpy.mean(at(time, wave["v(x2.hp)"], falls)))
    found["precharge_low"] = float(numpy.mean(at(time, wave["v(x2.lp)"], rises)))
    found["core"] = float(numpy.mean(at(time, wave["v(x2.ap)"], rises)) - numpy.mean(at(time, wave["v(x2.ap)"], falls)))
    # the packet is the flying capacitor's charge change over one high half of its phase
    across = phase - wave["v(xcell2.x1)"]
    packet = []
    for moment in falls:
        following = rises[rises > moment]
        if len(following):
            packet.append(flying * (at(time, across, following[0]) - at(time, across, moment)))
    found["packet"] = float(numpy.mean(packet))
    found["rise"] = edge(time, phase, True)
    found["fall"] = edge(time, phase, False)
    span = time[-1] - time[0]
    found["current"] = float(-numpy.trapezoid(wave["i(vstage)"], time) / span)
    # a source's current flows in at its positive node, so a cell that delivers makes it positive
    found["delivered"] = float(numpy.trapezoid(wave["i(vmeasured)"], time) / span)
    return found


def simulate(corner, vin, table, folder, netlist=NETLIST, frequency=FREQUENCY, vout=VOUT):
    if corner not in table:
        raise StageError(f"unknown corner '{corner}'; the corners are {', '.join(table)}")
    process, temperature = table[corner]
    library()
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StageError(f"{netlist} is missing; run make netlist")
    key = SIZING_CORNER[process]
    _, _, farads, _ = point()
    path = Path(folder) / f"{corner}_vin{vin:g}_vout{vout:g}" / "stage.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(process, temperature, vin, frequency, netlist, vout=vout))
    try:
        ngspice(path, f"on {corner} at {vin:g} V")
    except SimulationError as error:
        raise StageError(str(error)) from None
    found = figures(read(path.parent / "stage.data"), vin, frequency, farads[key]["flying"])
    found["bootstrap"] = farads[key]["bootstrap"]
    found["parasitic"] = phase_load(key)
    return found


# the table

@dataclass(frozen=True)
class Entry:
    corner: str
    vin: float
    frequency: float
    high: float
    low: float
    peak_high: float
    peak_low: float
    precharge_high: float
    precharge_low: float
    core: float
    packet: float
    parasitic: float
    bootstrap: float
    rise: float
    fall: float
    current: float
    delivered: float

    @property
    def edge(self):
        """s, the linear edge whose 10-90% time is the mean of the measured rise and fall."""
        return (self.rise + self.fall) / 2 / 0.8

    def rails(self):
        """H and L precharge levels that, with a full VIN kick, give the measured levels at the measured packet.
        They stand for what the stage loses to incomplete precharge and to its core node's slow swing."""
        kick = (self.high - self.low) * (self.bootstrap + 2 * self.parasitic) + 2 * self.packet
        across = kick / self.bootstrap - 2 * self.vin
        middle = (self.high + self.low) / 2
        return middle + across / 2, middle - across / 2

    def model(self, packet=None, plan=False):
        """The swing model's levels at a packet (this entry's by default), with the plan's rails or the fitted."""
        packet = self.packet if packet is None else packet
        if plan:
            return swing(self.vin, self.bootstrap, self.parasitic, packet)
        high, low = self.rails()
        return swing(self.vin, self.bootstrap, self.parasitic, packet, high, low)


def load_table(path=TABLE):
    """{(corner, vin): Entry} from the committed stage table; a missing or garbled table is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StageError(f"{path}: {error}") from None
    return load_table_text(text, path)


def load_table_text(text, path="stage table"):
    try:
        values = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StageError(f"{path}: {error}") from None
    entries = values.get("entry")
    if not isinstance(entries, list) or not entries:
        raise StageError(f"{path} holds no [[entry]]")
    found = {}
    for index, item in enumerate(entries):
        missing = [name for name in ("corner", *FIELDS) if name not in item]
        if missing:
            raise StageError(f"{path}: entry {index} has no {', '.join(missing)}")
        numbers = {name: item[name] for name in FIELDS}
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers.values()):
            raise StageError(f"{path}: entry {index} holds a figure that is not a finite number")
        entry = Entry(corner=str(item["corner"]), **{name: float(value) for name, value in numbers.items()})
        if not (entry.high > entry.low and entry.rise > 0 and entry.fall > 0 and entry.bootstrap > 0
                and entry.parasitic > 0 and entry.frequency > 0):
            raise StageError(f"{path}: entry {index} ({entry.corner}, {entry.vin:g} V) is not a running stage")
        key = (entry.corner, round(entry.vin, 6))
        if key in found:
            raise StageError(f"{path}: {entry.corner} at {entry.vin:g} V appears twice")
        found[key] = entry
    return found


@cache
def committed():
    return load_table(TABLE)


def corner_of(corner):
    if corner not in STAGE_CORNER:
        raise StageError(f"no stage corner stands for '{corner}'; the sizing corners are {', '.join(STAGE_CORNER)}")
    return STAGE_CORNER[corner]


def entry(table, corner, vin):
    try:
        return table[(corner, round(float(vin), 6))]
    except KeyError:
        raise StageError(f"the stage table has no entry at {corner}, {vin:g} V") from None


def write(results, seconds, out=TABLE):
    lines = [f"# Generated by pickup/sizing/stage.py at commit {bench.commit()} in {seconds:.0f} s. Do not edit by hand.",
             f"# Regenerate with: {COMMAND}",
             "# One ring stage between two others, each driving a design-point rectifier cell, VOUT held at 1.0 V,",
             "# driven at the design point's frequency. Levels, precharges and core swing in V, packet in C,",
             "# parasitic and bootstrap in F, times in s, current in A.", ""]
    for (corner, vin), found in results:
        lines.append("[[entry]]")
        lines.append(f'corner = "{corner}"')
        lines += [f"{name} = {found[name]:.6g}" for name in FIELDS]
        lines.append("")
    Path(out).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--only", help="corner name to run alone")
    options = parser.parse_args(arguments)
    began = time.monotonic()
    table = corners()
    jobs = [(corner, vin) for corner in table for vin in INPUTS if options.only in (None, corner)]
    if not jobs:
        parser.error(f"no corner '{options.only}'")
    with tempfile.TemporaryDirectory(prefix="stage_") as folder, ThreadPoolExecutor(options.workers) as pool:
        results = list(zip(jobs, pool.map(lambda job: simulate(*job, table, folder), jobs)))
    write(results, time.monotonic() - began, options.out)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    sys.exit(main())
