"""Writes the C(V) tables beside this file from cv.sp, one ngspice run a corner."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path
from string import Template

from .. import capacitance, tech

FOLDER = Path(__file__).parent
DECK = FOLDER / "cv.sp"
COMMAND = "build/venv/bin/python -m pickup.tables.generate"
WIDTH = 10.0    # um
LENGTH = 10.0
# the same grid as the deck's loop, -1.2 V to 1.8 V in 0.05 V steps
VOLTS = [(5 * index - 120) / 100 for index in range(61)]
# largest difference allowed between 100 kHz and 1 MHz, as a fraction
QUASI_STATIC = 0.005
CONNECTIONS = {
    "nfet_01v8_lvt": "the gate against drain, source and body tied",
    "pfet_01v8_lvt": "the gate against drain, source and well tied",
    "cap_var_lvt": "the gate (c0) against the n-well (c1), with the substrate (b) on the well",
}


class SimulationError(ValueError):
    pass


class Deck(Template):
    delimiter = "@"   # ngspice's control language uses $


def known(name, names, kind):
    if name not in names:
        raise SimulationError(f"unknown {kind} '{name}'; the {kind}s are {', '.join(names)}")


def library():
    try:
        return tech.kit_file("libs.tech/combined/sky130.lib.spice")
    except tech.KitError as error:
        raise SimulationError(str(error)) from None


def deck(corner):
    section, _, temperature = corner.partition("_")
    try:
        return Deck(DECK.read_text()).substitute(section=section, temperature=temperature, width=WIDTH, length=LENGTH)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{DECK} has a field the generator does not fill in: {error}") from None


def number(text, where):
    if not capacitance.NUMBER.match(text):
        raise SimulationError(f"{where}: '{text}' is not a number")
    return float(text)


BENIGN = {"Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"}


def ngspice(path, what):
    """ngspice's printout of the deck at path, run in its folder, with the log kept beside it."""
    path = Path(path)
    # -n keeps a user's .spiceinit out of the run, and one thread runs it, should ngspice be built with OpenMP
    command = ["ngspice", "-b", "-n", path.name]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=path.parent, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    # ngspice reports an error in its control section on stderr and still exits 0. It also writes the notes of a
    # gmin stepping that found the operating point there, which are no error.
    remarks = [line for line in result.stderr.splitlines() if line.strip() and line.strip() not in BENIGN]
    if result.returncode != 0 or remarks:
        problem = ("\n".join(remarks) or result.stdout.strip()).splitlines()[-5:]
        raise SimulationError(f"ngspice exited {result.returncode} {what}: " + " / ".join(problem))
    return result.stdout


def parse(output, corner, where):
    """Farads at 1 MHz of each part at each of VOLTS, from the deck's 'cv' lines."""
    temperature = float(corner.partition("_")[2])
    found = {part: [] for part in capacitance.PARTS}
    analyses = 0
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("Doing analysis at TEMP"):
            analyses += 1
            if number(fields[5], where) != temperature:
                raise SimulationError(f"{where}: ngspice ran at {fields[5]} C, not {temperature:g} C")
        if not fields or fields[0] != "cv":
            continue
        if len(fields) != 5 or fields[1] not in found:
            raise SimulationError(f"{where}: '{line}' is not 'cv PART VOLTS FARADS FARADS'")
        part = fields[1]
        bias, slow, fast = (number(field, where) for field in fields[2:])
        rows = found[part]
        if len(rows) == len(VOLTS) or abs(bias - VOLTS[len(rows)]) > 1e-9:
            raise SimulationError(f"{where}: {part} at {bias} V is not the next point of the sweep")
        if fast <= 0 or abs(slow - fast) > QUASI_STATIC * fast:
            raise SimulationError(f"{where}: {part} at {bias} V has {slow:.4g} F at 100 kHz and {fast:.4g} F at 1 MHz")
        rows.append(fast)
    if analyses != len(VOLTS):
        raise SimulationError(f"{where}: {analyses} analyses, not one at each of the sweep's {len(VOLTS)} points")
    for part, rows in found.items():
        if len(rows) != len(VOLTS):
            raise SimulationError(f"{where}: {part} has {len(rows)} of the sweep's {len(VOLTS)} points")
    return found


def simulate(corner, folder):
    """fF/um2 of each part at each of VOLTS, at one corner."""
    known(corner, capacitance.CORNERS, "corner")
    library()
    folder = Path(folder)
    path = folder / f"cv_{corner}.sp"
    path.write_text(deck(corner))
    farads = parse(ngspice(path, f"at {corner}"), corner, f"ngspice at {corner}")
    return {part: [value * 1e15 / (WIDTH * LENGTH) for value in values] for part, values in farads.items()}


def text(part, densities, command):
    """A table file, densities being {corner: fF/um2 at each of VOLTS}."""
    corners = list(densities)
    lines = [
        "# Generated by pickup/tables/generate.py from pickup/tables/cv.sp. Do not edit by hand.",
        f"# Regenerate with: {command}",
        f"# {part}, W = {WIDTH:g} um, L = {LENGTH:g} um, {CONNECTIONS[part]}.",
        "# volts is the gate minus the other terminal. Each corner's column is the small-signal",
        "# capacitance at 1 MHz per um2 of drawn gate area (W*L), in fF/um2.",
        f"{'volts':>6}" + "".join(f"{corner:>9}" for corner in corners),
    ]
    for index, volts in enumerate(VOLTS):
        lines.append(f"{volts:6.2f}" + "".join(f"{densities[corner][index]:9.4f}" for corner in corners))
    return "\n".join(lines) + "\n"


def generate(parts, corners, out):
    """Runs each corner once and writes one table a part; returns the paths."""
    for part in parts:
        known(part, capacitance.PARTS, "part")
    for corner in corners:
        known(corner, capacitance.CORNERS, "corner")
    command = COMMAND
    if list(parts) != list(capacitance.PARTS):
        command += " --parts " + " ".join(parts)
    if list(corners) != list(capacitance.CORNERS):
        command += " --corners " + " ".join(corners)
    results = {}
    with tempfile.TemporaryDirectory(prefix="cv_") as folder:
        for corner in corners:
            results[corner] = simulate(corner, folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for part in parts:
        path = capacitance.path_of(part, out)
        path.write_text(text(part, {corner: results[corner][part] for corner in corners}, command))
        # reading it back holds the written table to the loader's rules
        try:
            capacitance.read(path, corners)
        except capacitance.CapacitanceError as error:
            raise SimulationError(str(error)) from None
        paths.append(path)
    return paths


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pickup.tables.generate",
                                     description="Writes the C(V) tables of the MOS capacitor parts.")
    parser.add_argument("--parts", nargs="+", default=list(capacitance.PARTS))
    parser.add_argument("--corners", nargs="+", default=list(capacitance.CORNERS))
    parser.add_argument("--out", default=str(FOLDER))
    arguments = parser.parse_args(arguments)
    try:
        for path in generate(arguments.parts, arguments.corners, arguments.out):
            print(f"wrote {path}")
    except SimulationError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
