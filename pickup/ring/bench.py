"""The ring bench: starts and full-speed runs of the ring with the design point's rectifier as its load."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..capacitance import NUMBER
from ..sizing import spice
from . import measure

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ring.sp"
NETLIST = ROOT / "build" / "netlist" / "ring.spice"
POINT = ROOT / "design" / "pump.toml"
CORNERS = ROOT / "signoff" / "pump_full.limits.toml"
TABLE = ROOT / "doc" / "ring_bench.md"
ATTEMPTS = ROOT / "benches" / "ring_attempts"
ATTEMPTS_TABLE = ROOT / "doc" / "ring_attempts.md"
# the short form's corners, where each attempt is started
ATTEMPT_CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "build/venv/bin/python -m pickup.ring.bench"
# the design point's capacitors are given at one temperature a process; a MIM's value follows the process
FARADS = {"tt": "tt_27", "ss": "ss_-20", "ff": "ff_85"}
STEP = 2e-9          # s, largest time step, a fifth of the design point's 10 ns edge
WINDOW = 20e-6       # s, the measuring window at the end of every run
FAST_RAMP, SLOW_RAMP = 100e-9, 100e-6
# a start run lasts WINDOW past the ramp and the start limit's tenth of the 2 ms row
START_STOP = {FAST_RAMP: 120e-6, SLOW_RAMP: 220e-6}
SPEED_STOP = 60e-6


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    vin: float
    ramp: float
    stop: float
    vdl: float = 0.0

    @property
    def name(self):
        return f"{self.corner}_vin{self.vin:g}_ramp{self.ramp * 1e9:g}ns_vdl{self.vdl:g}"


def corners(path=CORNERS):
    """{name: (process, temperature)} of the full specification's corners."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = (corner["process"], float(corner["temp"]))
        except KeyError as error:
            raise BenchError(f"{path}: a corner without {error}") from None
    if not found:
        raise BenchError(f"{path} lists no corners")
    return found


def design_point(path=POINT):
    try:
        point = tomllib.loads(Path(path).read_text())
        return point["point"], point["sizes"], point["farads"], point["ratios"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError(f"{path}: {error}") from None


def cell_fields(process, temperature, point=POINT, netlist=NETLIST):
    """The fields every deck with the design point's rectifier cells shares, for one process."""
    settings, sizes, farads, ratios = design_point(point)
    if process not in FARADS:
        raise BenchError(f"no design point capacitors for process '{process}'")
    key = FARADS[process]
    if key not in farads or key not in ratios:
        raise BenchError(f"{point} has no capacitors at {key}")
    if settings.get("gating") != "coupled" or settings.get("stages") != 2:
        raise BenchError(f"{point}: the bench draws two coupled-gating cells, the point has "
                         f"{settings.get('stages')} stages and {settings.get('gating')} gating")
    # an input or output device is named with its length, nfet_01v8_lvt_l0p35
    input_device, _, input_length = settings["input_device"].rpartition("_l")
    output_device, _, output_length = settings["output_device"].rpartition("_l")
    if input_length != output_length:
        raise BenchError("the bench draws both switches at one length")
    return dict(
        section=process, temperature=f"{temperature:g}", netlist=str(netlist),
        bootstrap=farads[key]["bootstrap"], flying=farads[key]["flying"], node=ratios[key]["node_parasitic"],
        phase=ratios[key]["phase_parasitic"], output_coupling=farads[key]["output_coupling"],
        input_coupling=farads[key]["input_coupling"], input_device=input_device, output_device=output_device,
        length=float(input_length.replace("p", ".")),
        input_geometry=spice.geometry(sizes["input_width"], spice.fingers(sizes["input_width"])),
        output_geometry=spice.geometry(sizes["output_width"], spice.fingers(sizes["output_width"])),
        single_geometry=spice.geometry(1.0, 1))


def start_path(netlist):
    """Whether the ring subcircuit of the netlist has the start path's p-well, net PW."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from None
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "ring"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return False
        elif inside and fields and not line.startswith("*") and "PW" in fields[1:]:
            return True
    return False


def deck(run, process, temperature, point=POINT, netlist=NETLIST):
    """The deck text of one run."""
    values = cell_fields(process, temperature, point, netlist)
    values.update(vin=run.vin, ramp=run.ramp, vdl=run.vdl, step=STEP, stop=run.stop, settle=run.stop - WINDOW,
                  well=" " + measure.WELL[0] if start_path(netlist) else "")
    try:
        return spice.Deck(DECK.read_text()).substitute({key: spice.text(value) for key, value in values.items()})
    except (KeyError, ValueError) as error:
        raise BenchError(f"{DECK} has a field bench.py does not fill in: {error}") from None


def vdl_current(output, where):
    found = [line.split() for line in output.splitlines() if line.startswith("figure vdl_current")]
    if len(found) != 1 or len(found[0]) != 3:
        raise BenchError(f"{where}: no single 'figure vdl_current VALUE' line")
    if not NUMBER.match(found[0][2]):
        raise BenchError(f"{where}: '{' '.join(found[0])}' is not a number")
    return float(found[0][2])


def simulate(run, table, folder, netlist=NETLIST):
    """Figures and checks of one run, in a folder of its own."""
    if run.corner not in table:
        raise BenchError(f"unknown corner '{run.corner}'; the corners are {', '.join(table)}")
    process, temperature = table[run.corner]
    tech.kit_file("libs.tech/combined/sky130.lib.spice")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing; run make netlist")
    path = Path(folder) / run.name / "ring.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(run, process, temperature, netlist=netlist))
    output = spice.ngspice(path, f"on {run.name}")
    well = start_path(netlist)
    waves = measure.read(path.parent / "ring.raw", measure.VARIABLES + ((measure.WELL,) if well else ()))
    found = measure.figures(waves, run.vin, run.stop - WINDOW)
    # the start path's release, nan for a ring without one
    found["release"] = measure.release(waves["time"], waves[measure.WELL[0]]) if well else math.nan
    # the source's current into VDL is what the pull-down and the delay devices' gates draw
    found["vdl_current"] = -vdl_current(output, run.name)
    return found, measure.judge(found, run.vin)


def plan(table, starts_only=False):
    if starts_only:
        return [Run(corner, 0.45, FAST_RAMP, START_STOP[FAST_RAMP]) for corner in table]
    runs = []
    for corner in table:
        runs += [Run(corner, 0.45, ramp, START_STOP[ramp]) for ramp in (FAST_RAMP, SLOW_RAMP)]
        runs += [Run(corner, vin, FAST_RAMP, SPEED_STOP) for vin in (0.5, 0.6)]
    runs += [Run("ss_cold", 0.4, ramp, START_STOP[ramp]) for ramp in (FAST_RAMP, SLOW_RAMP)]
    runs.append(Run("ff_hot", 0.6, FAST_RAMP, SPEED_STOP, vdl=0.8))
    return runs


def microseconds(value):
    return "no start" if value == float("inf") else f"{value * 1e6:.1f}"


def released(value):
    if math.isnan(value):
        return "no start path"
    if value == math.inf:
        return "held"
    return f"{value * 1e6:.1f}"


def nanoseconds(value):
    return "none" if value == float("inf") else f"{value * 1e9:.1f}"


def row(run, found, checks):
    phases = ("p1", "n1", "p2", "n2")
    failed = [name for name, _, _, passed in checks if not passed]
    return (f"| {run.corner} | {run.vin:g} | {run.ramp * 1e6:g} | {run.vdl:g} | {microseconds(found['start'])} "
            f"| {found['frequency'] / 1e6:.3f} "
            f"| {min(found['high_' + name] for name in phases):.3f} | {max(found['low_' + name] for name in phases):.3f} "
            f"| {nanoseconds(found['rise_p1'])} | {nanoseconds(found['fall_p1'])} "
            f"| {found['current'] * 1e6:.2f} | {found['phase1']:.0f} | {found['phase2']:.0f} "
            f"| {found['vdl_current'] * 1e9:.2f} | {released(found['release'])} "
            f"| {', '.join(failed) or 'none'} |")


HEADER = ("| Corner | VIN, V | Ramp, us | VDL, V | Start, us | Frequency, MHz | Lowest high, V | Highest low, V "
          "| Rise of P1, ns | Fall of P1, ns | Current from VIN, uA | Phase 1, deg | Phase 2, deg "
          "| Current into VDL, nA | Release, us | Checks failed |\n"
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    except FileNotFoundError:
        return "unknown"
    head = result.stdout.strip() or "unknown"
    return head + (" with uncommitted changes" if dirty.strip() else "")


def table_text(results, seconds, netlist=NETLIST):
    lines = [f"<!-- Generated by pickup/ring/bench.py at commit {commit()} in {seconds:.0f} s. Do not edit by hand. -->",
             f"<!-- Regenerate with: {COMMAND} -->", "",
             "# Ring bench", "",
             "Each run ramps VIN from 0 V and drives the design point's two rectifier cells with VOUT held at 1.0 V "
             f"and 5 uA drawn from it. Figures are taken over the last {WINDOW * 1e6:g} us of each run; the start is "
             "counted from the beginning of the ramp. A ring that does not start shows 'no start'.", "",
             HEADER]
    if Path(netlist).resolve() != NETLIST:
        lines[4:4] = [f"The ring is `{Path(netlist).resolve().relative_to(ROOT)}`, not the schematic's netlist.", ""]
    lines += [row(run, found, checks) for run, (found, checks) in results]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--only", help="corner name to run alone")
    parser.add_argument("--netlist", default=str(NETLIST), help="a ring netlist other than the schematic's")
    parser.add_argument("--starts-only", action="store_true", help="only the start at 0.45 V from a fast ramp")
    parser.add_argument("--attempts", nargs="?", const="", metavar="NAMES",
                        help=f"start each ring in {ATTEMPTS.relative_to(ROOT)}, or those named with commas, "
                             f"at {', '.join(ATTEMPT_CORNERS)}")
    options = parser.parse_args(arguments)
    began = time.monotonic()
    table = corners()
    if options.attempts is not None:
        out = ATTEMPTS_TABLE if options.out == str(TABLE) else Path(options.out).resolve()
        return attempts(table, options.workers, began, options.attempts.split(",") if options.attempts else None, out)
    runs = [run for run in plan(table, options.starts_only) if options.only in (None, run.corner)]
    if not runs:
        parser.error(f"no run at corner '{options.only}'")
    with tempfile.TemporaryDirectory(prefix="ring_") as folder, ThreadPoolExecutor(options.workers) as pool:
        results = list(zip(runs, pool.map(lambda run: simulate(run, table, folder, options.netlist), runs)))
    Path(options.out).write_text(table_text(results, time.monotonic() - began, options.netlist))
    print(f"wrote {options.out}")


def attempts(table, workers, began, names=None, out=ATTEMPTS_TABLE):
    netlists = sorted(ATTEMPTS.glob("attempt*.spice"), key=lambda path: int(path.stem.removeprefix("attempt")))
    if names is not None:
        unknown = sorted(set(names) - {path.stem for path in netlists})
        if unknown:
            raise BenchError(f"no attempt netlist {', '.join(unknown)} in {ATTEMPTS}")
        netlists = [path for path in netlists if path.stem in names]
    if not netlists:
        raise BenchError(f"no attempt netlists in {ATTEMPTS}")
    jobs = [(path, Run(corner, 0.45, FAST_RAMP, START_STOP[FAST_RAMP])) for path in netlists for corner in ATTEMPT_CORNERS]
    with tempfile.TemporaryDirectory(prefix="ring_") as folder, ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: simulate(job[1], table, Path(folder) / job[0].stem, job[0]), jobs))
    lines = [f"<!-- Generated by pickup/ring/bench.py at commit {commit()} in {time.monotonic() - began:.0f} s. "
             "Do not edit by hand. -->", f"<!-- Regenerate with: {COMMAND} --attempts{' ' + ','.join(names) if names else ''}"
             f"{' --out ' + str(out.relative_to(ROOT)) if out != ATTEMPTS_TABLE else ''} -->", "",
             "# Ring attempts", "",
             f"Each ring in `{ATTEMPTS.relative_to(ROOT)}` starts from 0 V with VIN ramped to 0.45 V in "
             f"{FAST_RAMP * 1e9:g} ns and runs for {START_STOP[FAST_RAMP] * 1e6:g} us, with the bench's load. Columns "
             "as in `doc/ring_bench.md`.", "",
             HEADER.replace("| Corner |", "| Ring | Corner |", 1).replace("|---|", "|---|---|", 1)]
    lines += [row(run, found, checks).replace("| ", f"| {path.stem} | ", 1)
              for (path, run), (found, checks) in zip(jobs, results)]
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
