"""The ring's current from VIN at its working frequency, with the design point's rectifier as its load."""

import argparse
import math
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import tech
from ..capacitance import NUMBER
from ..sizing import spice
from ..tables.generate import Deck, SimulationError, ngspice
from . import bench, measure

ROOT = bench.ROOT
DECK = ROOT / "benches" / "ring_currents.sp"
NETLIST = bench.NETLIST
POINT = bench.POINT
TABLE = ROOT / "doc" / "ring_currents.md"
COMMAND = "build/venv/bin/python -m pickup.ring.currents"
WORKERS = 4
VOUT = 1.0           # V, held by the deck's source
RAMP = 100e-9        # s, VIN's fast ramp, as the bench's
HOLD = 10e-6         # s, VDL at 0 V while the ring starts
MOVE = 5e-6          # s, VDL's ramp from 0 V to the run's value
# s, the largest time step, the ring bench's. For the first stage near 55 MHz the delivered current at 2 ns was 5 to
# 10% off that at 0.5 ns; the second stage runs under 11 MHz, and one sweep point runs again at a quarter of it.
STEP = 2e-9
# The cells' gate and well nodes take about 4 us to settle after VDL has moved, with the ring at 54 MHz, so the
# window opens after a time as well as after a count of periods.
SETTLE = 10e-6
SETTLE_PERIODS = 2
PERIODS = 12         # periods in the measuring window, and again in the window after it for the drift
# Each run is first this long after VDL has moved, and longer while its window does not fit. The longest holds
# the windows for a ring down to about 50 kHz; a slower ring's means serve the bisection only.
LENGTHS = (20e-6, 100e-6, 500e-6)
MIDPOINTS = 10       # bisection runs after the bracket's two ends
HEADROOM = 0.3       # V, the bracket's top above VIN
# ngspice's means and the file's must agree to this fraction of the current's mean magnitude
AGREEMENT = 1e-3
COLUMNS = ("time", "v(p1)", "v(n1)", "v(p2)", "v(n2)", "i(vin)", "i(vin_switches)", "i(vout)", "i(vdl)")
FIGURES = ("ring_mean", "switches_mean", "delivered_mean")


class CurrentsError(ValueError):
    pass


@dataclass(frozen=True)
class Search:
    name: str
    corner: str
    vin: float
    target: float        # A, delivered into the VOUT source

    @property
    def top(self):
        return self.vin + HEADROOM


SEARCHES = (
    Search("efficiency_tt", "tt", 0.5, 5e-6),
)

# VDL over its range, at the ring bench's step, up to where the ring nearly stops; the ring bench runs it stopped
SWEEPS = (
    (Search("sweep_tt", "tt", 0.5, 5e-6), (0.1, 0.2, 0.3, 0.4)),
    (Search("sweep_ff_hot", "ff_hot", 0.6, 0.275e-6), (0.2, 0.35, 0.5, 0.65)),
)
SWEEP_STEP = STEP
# one sweep point again at a four times finer step, the fastest, whose short run holds its windows
STEP_CHECK = (1, 0)


@dataclass(frozen=True)
class Run:
    search: Search
    vdl: float
    length: float = LENGTHS[0]   # s, after VDL has moved
    step: float = STEP

    @property
    def name(self):
        return f"{self.search.name}_vdl{self.vdl:.6f}_{self.length * 1e6:g}us_step{self.step * 1e12:g}ps"

    @property
    def moved(self):
        return HOLD + MOVE

    @property
    def stop(self):
        return self.moved + self.length


@dataclass(frozen=True)
class Figures:
    vdl: float
    ring: float          # A, drawn from VIN by the ring
    switches: float      # A, drawn from VIN by the cells' input switches
    delivered: float     # A, into the VOUT source
    vdl_current: float   # A, into VDL from its source
    vin: float
    complete: bool       # the windows hold their periods; if not, the means are over the run after SETTLE
    frequency: float = math.nan
    drift: float = math.nan    # A, the delivered current over the next window less that over the window
    phase1: float = math.nan
    phase2: float = math.nan
    lowest_high: float = math.nan
    highest_low: float = math.nan
    window: float = math.nan   # s

    @property
    def efficiency(self):
        return efficiency(self.vin, self.ring, self.switches, self.delivered)


def efficiency(vin, ring, switches, delivered):
    return VOUT * delivered / (vin * (ring + switches))


def figure_lines(output, where):
    """The deck's 'figure NAME VALUE' lines, each of FIGURES exactly once."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "figure":
            continue
        if len(fields) != 3:
            raise CurrentsError(f"{where}: '{line}' is not 'figure NAME VALUE'")
        name, value = fields[1:]
        if name not in FIGURES:
            raise CurrentsError(f"{where}: {name} is not a figure of this deck")
        if name in found:
            raise CurrentsError(f"{where}: {name} is printed twice")
        if not NUMBER.match(value):
            raise CurrentsError(f"{where}: {name} is '{value}', not a number")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CurrentsError(f"{where}: no figure {', '.join(missing)}")
    return found


def read(path):
    """The waves of the deck's wrdata file, keyed by COLUMNS."""
    path = Path(path)
    try:
        with path.open() as file:
            names = file.readline().split()
            if names != list(COLUMNS):
                raise CurrentsError(f"{path}: the columns are {' '.join(names) or 'none'}, not {' '.join(COLUMNS)}")
            values = numpy.loadtxt(file, dtype=float, ndmin=2)
    except OSError as error:
        raise CurrentsError(f"{path}: cannot be read: {error}") from None
    except ValueError as error:
        raise CurrentsError(f"{path}: {error}") from None
    if values.shape[1] != len(COLUMNS) or len(values) < measure.LEAST_POINTS:
        raise CurrentsError(f"{path}: {values.shape[0]} rows of {values.shape[1]} values")
    if not numpy.isfinite(values).all():
        raise CurrentsError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise CurrentsError(f"{path}: time does not increase")
    return {name: values[:, index] for index, name in enumerate(COLUMNS)}


def mean(time, wave, begin, end):
    """The trapezoidal mean of wave from begin to end, with both ends interpolated."""
    if not time[0] <= begin < end <= time[-1]:
        raise CurrentsError(f"the span {begin:g} s to {end:g} s is not inside the run")
    inside = (time > begin) & (time < end)
    span = numpy.concatenate(([begin], time[inside], [end]))
    values = numpy.concatenate(([numpy.interp(begin, time, wave)], wave[inside], [numpy.interp(end, time, wave)]))
    return float(numpy.trapezoid(values, span) / (end - begin))


def figures(waves, vin, vdl, moved):
    """Currents, frequency, phases and levels over the window after VDL has moved."""
    time = waves["time"]
    stop = time[-1]
    if stop <= moved + SETTLE:
        raise CurrentsError(f"the run ends at {stop:g} s, before VDL has moved and settled")
    after = time >= moved
    rising = {name: measure.middles(time[after], waves[f"v({name})"][after]) for name in measure.PHASES}
    first = rising["p1"]
    opening = max(SETTLE_PERIODS, int(numpy.searchsorted(first, moved + SETTLE)))
    if len(first) > opening + 2 * PERIODS:
        begin, end, complete = float(first[opening]), float(first[opening + PERIODS]), True
    else:
        begin, end, complete = moved + SETTLE, stop, False

    def current(name, sign=1.0):
        return sign * mean(time, waves[name], begin, end)

    found = dict(vdl=vdl, vin=vin, complete=complete, ring=current("i(vin)", -1.0),
                 switches=current("i(vin_switches)", -1.0), delivered=current("i(vout)"),
                 vdl_current=current("i(vdl)", -1.0))
    if complete:
        window = (time >= begin) & (time <= end)
        frequency = PERIODS / (end - begin)
        inside = {name: crossings[(crossings >= begin) & (crossings <= end)] for name, crossings in rising.items()}
        later = mean(time, waves["i(vout)"], end, float(first[opening + 2 * PERIODS]))
        found.update(frequency=frequency, window=end - begin, drift=later - found["delivered"],
                     phase1=measure.phase(inside["p1"], inside["n1"], frequency),
                     phase2=measure.phase(inside["p2"], inside["n2"], frequency),
                     lowest_high=min(float(waves[f"v({name})"][window].max()) for name in measure.PHASES),
                     highest_low=max(float(waves[f"v({name})"][window].min()) for name in measure.PHASES))
    return Figures(**found)


def agree(waves, printed, moved, where):
    """ngspice's own means after VDL has moved against the same means from the file."""
    time = waves["time"]
    for name, column in (("ring_mean", "i(vin)"), ("switches_mean", "i(vin_switches)"),
                         ("delivered_mean", "i(vout)")):
        ours = mean(time, waves[column], moved, time[-1])
        theirs = printed[name]
        # a mean near zero is the small difference of large flows in and out, so the tolerance follows those
        scale = mean(time, numpy.abs(waves[column]), moved, time[-1])
        if abs(ours - theirs) > AGREEMENT * scale:
            raise CurrentsError(f"{where}: {name} is {theirs:.6g} A from ngspice and {ours:.6g} A from the file")


def deck(run, process, temperature, point=POINT, netlist=NETLIST):
    """The deck text of one run, with the ring bench's cell fields."""
    try:
        values = bench.cell_fields(process, temperature, point, netlist)
    except bench.BenchError as error:
        raise CurrentsError(str(error)) from None
    values.update(vin=run.search.vin, ramp=RAMP, hold=HOLD, moved=run.moved, vdl=run.vdl, step=run.step, stop=run.stop)
    try:
        return Deck(DECK.read_text()).substitute({key: spice.text(value) for key, value in values.items()})
    except (KeyError, ValueError) as error:
        raise CurrentsError(f"{DECK} has a field currents.py does not fill in: {error}") from None


class Runner:
    """Runs decks in folders of their own under one folder, at most `workers` ngspice processes at once."""

    def __init__(self, folder, workers, table, point=POINT, netlist=NETLIST, keep=False):
        self.folder = Path(folder)
        self.slots = threading.BoundedSemaphore(workers)
        self.table = table
        self.point = point
        self.netlist = Path(netlist).resolve()
        self.keep = keep
        self.runs = 0
        self.lock = threading.Lock()

    def waves(self, run):
        """The waves of one run and ngspice's own means, checked against each other."""
        if run.search.corner not in self.table:
            raise CurrentsError(f"unknown corner '{run.search.corner}'; the corners are {', '.join(self.table)}")
        process, temperature = self.table[run.search.corner]
        folder = self.folder / run.name
        folder.mkdir(parents=True, exist_ok=False)
        path = folder / "ring_currents.sp"
        path.write_text(deck(run, process, temperature, self.point, self.netlist))
        with self.slots:
            output = ngspice(path, f"on {run.name}")
        with self.lock:
            self.runs += 1
        printed = figure_lines(output, run.name)
        waves = read(folder / "currents.txt")
        agree(waves, printed, run.moved, run.name)
        if not self.keep:
            (folder / "currents.txt").unlink()
        return waves, printed

    def __call__(self, search, vdl, step=STEP):
        """Figures at one VDL from the shortest run whose windows fit."""
        for length in LENGTHS:
            run = Run(search, vdl, length, step)
            found = figures(self.waves(run)[0], search.vin, vdl, run.moved)
            if found.complete:
                break
        return found


@dataclass(frozen=True)
class Outcome:
    figures: Figures
    reached: bool
    note: str
    bracket: tuple


def bisect(evaluate, low, high, target, midpoints):
    """The VDL at which the delivered current crosses target, from `midpoints` halvings of low to high.

    evaluate(vdl) gives Figures; the delivered current falls as VDL rises. A target outside the bracket gives
    the end's figures with reached False."""
    at_low = evaluate(low)
    if at_low.delivered < target:
        return Outcome(at_low, False, f"under the target at VDL = {low:g} V", (low, low))
    at_high = evaluate(high)
    if at_high.delivered > target:
        return Outcome(at_high, False, f"over the target at VDL = {high:g} V", (high, high))
    notes = []
    for _ in range(midpoints):
        middle = evaluate((at_low.vdl + at_high.vdl) / 2)
        if not at_high.delivered <= middle.delivered <= at_low.delivered:
            notes.append(f"not monotonic at VDL = {middle.vdl:.4f} V")
        if middle.delivered >= target:
            at_low = middle
        else:
            at_high = middle
    nearer = min((at_low, at_high), key=lambda found: abs(found.delivered - target))
    return Outcome(nearer, True, ", ".join(notes), (at_low.vdl, at_high.vdl))


def search(runner, plan):
    return bisect(lambda vdl: runner(plan, vdl), 0.0, plan.top, plan.target, MIDPOINTS)


def note(outcome):
    notes = [] if outcome.reached else [f"target not reached, {outcome.note}"]
    if outcome.reached and outcome.note:
        notes.append(outcome.note)
    if not outcome.figures.complete:
        notes.append(f"fewer than {2 * PERIODS} periods in {LENGTHS[-1] * 1e6:g} us after settling, "
                     "means over that run")
    return ", ".join(notes) or "none"


def row(plan, outcome):
    found = outcome.figures
    frequency = f"{found.frequency / 1e6:.3f}" if found.complete else "none"
    phases = f"{found.phase1:.0f} / {found.phase2:.0f}" if found.complete else "none"
    drift = f"{found.drift * 1e9:.1f}" if found.complete else "none"
    levels = f"{found.lowest_high:.3f} | {found.highest_low:.3f}" if found.complete else "none | none"
    return (f"| {plan.corner} | {found.vdl:.4f} | {frequency} "
            f"| {found.ring * 1e6:.3f} | {found.switches * 1e6:.3f} | {found.delivered * 1e6:.3f} | {drift} "
            f"| {found.efficiency * 100:.2f} | {found.vdl_current * 1e9:.1f} | {phases} | {levels} | {note(outcome)} |")


HEADER = ("| Corner | VDL, V | Frequency, MHz | Ring from VIN, uA | Input switches from VIN, uA "
          "| Delivered, uA | Drift, nA | Efficiency, % | Into VDL, nA | Phase 1 / 2, deg | Lowest high, V "
          "| Highest low, V | Note |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def boosted(plan, found):
    """Whether a sweep point runs with every phase boosted and both stages in anti-phase, by the ring bench's
    limits."""
    if isinstance(found, str) or not found.complete or not found.frequency > 0:
        return False
    low, high = measure.LIMITS["anti_phase_1"]
    return (found.lowest_high >= measure.LIMITS["boost_high"] * plan.vin
            and found.highest_low <= measure.LIMITS["boost_low"] * plan.vin
            and low <= found.phase1 <= high and low <= found.phase2 <= high)


def slowest(swept):
    """{corner: (plan, step, found)} of the boosted sweep point at the least frequency, at the sweeps' own step."""
    chosen = {}
    for plan, step, found in swept:
        if step != SWEEP_STEP or not boosted(plan, found):
            continue
        if plan.corner not in chosen or found.frequency < chosen[plan.corner][2].frequency:
            chosen[plan.corner] = (plan, step, found)
    return chosen


def sweep_row(plan, step, found):
    if isinstance(found, str):
        return f"| {plan.corner} | {plan.vin:g} | failed: {found} |" + " |" * 8
    frequency = f"{found.frequency / 1e6:.3f}" if found.complete else "none"
    phases = f"{found.phase1:.0f} / {found.phase2:.0f}" if found.complete else "none"
    levels = f"{found.lowest_high:.3f} | {found.highest_low:.3f}" if found.complete else "none | none"
    return (f"| {plan.corner} | {plan.vin:g} | {found.vdl:.2f} | {step * 1e9:g} | {frequency} "
            f"| {found.ring * 1e6:.3f} | {found.switches * 1e6:.3f} | {found.delivered * 1e6:.3f} | {phases} | {levels} |")


SWEEP_HEADER = ("| Corner | VIN, V | VDL, V | Step, ns | Frequency, MHz | Ring from VIN, uA "
                "| Input switches from VIN, uA | Delivered, uA | Phase 1 / 2, deg | Lowest high, V | Highest low, V |\n"
                "|---|---|---|---|---|---|---|---|---|---|---|")


def failed_row(plan, error):
    return f"| {plan.corner} | failed: {error} |" + " |" * 11


def listed(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def text(results, seconds, workers, runs, netlist=NETLIST, swept=()):
    lines = [f"<!-- Generated by pickup/ring/currents.py at commit {bench.commit()} in {seconds:.0f} s. "
             "Do not edit by hand. -->",
             f"<!-- Regenerate with: {COMMAND} -->", "",
             "# Ring currents at the working frequency", "",
             "Each run drives the design point's two rectifier cells from the netlisted ring, with VOUT held at "
             "1.0 V by a source. The ring and the cells' input switches draw from two VIN sources of one voltage. "
             f"VIN ramps from 0 V in {RAMP * 1e9:g} ns and VDL holds 0 V for {HOLD * 1e6:g} us while the ring "
             f"starts, then moves to the run's value in {MOVE * 1e6:g} us. We find VDL by bisection on the current "
             f"delivered into the VOUT source, from 0 V to VIN + {HEADROOM:g} V in {MIDPOINTS} halvings after both "
             "ends, and give whichever end of the last bracket is nearer the target.", "",
             f"Every figure is a mean over {PERIODS} periods of P1, from the first rising edge that comes at least "
             f"{SETTLE * 1e6:g} us and {SETTLE_PERIODS} periods after VDL stops moving. The drift is the delivered "
             f"current over the next {PERIODS} periods less that over the window. The efficiency is 1.0 V times "
             "the delivered current over VIN times both VIN currents. The current into VDL is what its source "
             "gives the pull-down and the delay devices' gates.", "",
             f"The run took {seconds:.0f} s in {runs} ngspice runs, at most {workers} at once.", ""]
    if Path(netlist).resolve() != NETLIST:
        lines += [f"The ring is `{Path(netlist).resolve().relative_to(ROOT)}`, not the schematic's netlist.", ""]
    sections = (("efficiency", "Efficiency point", "VIN 0.5 V and 5 uA delivered."),)
    for prefix, title, sentence in sections:
        chosen = [(plan, result) for plan, result in results if plan.name.startswith(prefix)]
        if not chosen:
            continue
        short = [plan.corner for plan, result in chosen
                 if isinstance(result, Outcome) and not result.reached and result.figures.vdl == 0]
        if short:
            sentence += (f" At {listed(short)} the ring delivers less than that even at VDL = 0 V, so those "
                         "rows give the figures at VDL = 0 V.")
        lines += [f"## {title}", "", sentence, "", HEADER]
        lines += [row(plan, result) if isinstance(result, Outcome) else failed_row(plan, result)
                  for plan, result in chosen]
        lines.append("")
    if swept:
        lines += ["## Against VDL", "",
                  "The same runs at fixed VDL over its range, at the ring bench's step of "
                  f"{SWEEP_STEP * 1e9:g} ns, and one point again at a four times finer step. A row without a "
                  "frequency is a ring too slow or stopped for the windows, and its currents are means over the run "
                  f"from {SETTLE * 1e6:g} us after VDL has moved.", "", SWEEP_HEADER]
        lines += [sweep_row(plan, step, found) for plan, step, found in swept]
        lines.append("")
        least = slowest(swept)
        for plan, _ in SWEEPS:
            if plan.corner in least:
                _, _, found = least[plan.corner]
                lines.append(f"At {plan.corner} and {plan.vin:g} V the slowest point with every phase boosted and "
                             f"both stages in anti-phase is VDL {found.vdl:.2f} V, at {found.frequency / 1e6:.3f} MHz "
                             f"with {found.ring * 1e6:.3f} uA from VIN into the ring.")
            else:
                lines.append(f"At {plan.corner} and {plan.vin:g} V no sweep point runs with every phase boosted and "
                             "both stages in anti-phase.")
        lines.append("")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes at once")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--only", help="a search's name to run alone: " + ", ".join(plan.name for plan in SEARCHES))
    parser.add_argument("--netlist", default=str(NETLIST), help="a ring netlist other than the schematic's")
    parser.add_argument("--keep", help="a folder to keep the runs in, which must not exist")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    plans = [plan for plan in SEARCHES if options.only in (None, plan.name)]
    if not plans:
        parser.error(f"no search named '{options.only}'")
    began = time.monotonic()
    tech.kit_file("libs.tech/combined/sky130.lib.spice")
    netlist = Path(options.netlist).resolve()
    if not netlist.is_file():
        raise CurrentsError(f"{netlist} is missing; run make netlist")
    table = bench.corners()
    folder = Path(options.keep).resolve() if options.keep else Path(tempfile.mkdtemp(prefix="ring_currents_"))
    if options.keep:
        folder.mkdir(parents=True)
    try:
        # the design point is read once, so that an edit during the run cannot mix two points
        point = folder / "pump.toml"
        shutil.copyfile(POINT, point)
        runner = Runner(folder, options.workers, table, point, netlist, keep=bool(options.keep))

        def attempt(plan):
            try:
                return search(runner, plan)
            except (CurrentsError, SimulationError, measure.MeasureError, bench.BenchError) as error:
                return str(error)

        def measure_at(job):
            plan, vdl, step = job
            try:
                return runner(plan, vdl, step)
            except (CurrentsError, SimulationError, measure.MeasureError, bench.BenchError) as error:
                return str(error)

        points = [(plan, vdl, SWEEP_STEP) for plan, values in SWEEPS for vdl in values] if options.only is None else []
        if points:
            plan, values = SWEEPS[STEP_CHECK[0]]
            points.append((plan, values[STEP_CHECK[1]], SWEEP_STEP / 4))
        with ThreadPoolExecutor(len(plans) + len(points)) as pool:
            searched = pool.map(attempt, plans)
            measured = pool.map(measure_at, points)
            results = list(zip(plans, searched))
            swept = [(plan, step, found) for (plan, _, step), found in zip(points, measured)]
    finally:
        if not options.keep:
            shutil.rmtree(folder, ignore_errors=True)
    seconds = time.monotonic() - began
    Path(options.out).write_text(text(results, seconds, options.workers, runner.runs, netlist, swept))
    print(f"wrote {options.out} in {seconds:.0f} s from {runner.runs} runs")
    failures = [f"{plan.name}: {result}" for plan, result in results if not isinstance(result, Outcome)]
    failures += [f"{plan.name} at VDL {vdl:g} V: {found}" for (plan, _, found), (_, vdl, _) in zip(swept, points)
                 if isinstance(found, str)]
    if failures:
        sys.exit("failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
