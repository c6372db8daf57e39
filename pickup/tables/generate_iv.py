"""Writes the drain-current tables beside this file from iv.sp, one ngspice run a device and corner."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from ..sizing import devices
from .generate import Deck, SimulationError, known, library, number

FOLDER = Path(__file__).parent
DECK = FOLDER / "iv.sp"
COMMAND = "build/venv/bin/python -m pickup.tables.generate_iv"
def sign(model):
    return 1 if model.startswith("nfet") else -1


def deck(model, length, width, corner):
    section, _, temperature = corner.partition("_")
    polarity = sign(model)
    gate_from, gate_to = devices.GATES[0], devices.GATES[-1]
    try:
        return Deck(DECK.read_text()).substitute(
            section=section, temperature=temperature, model=model, width=width, length=length, sign=polarity,
            drains=" ".join(f"{value:g}" for value in devices.DRAINS),
            bodies=" ".join(f"{value:g}" for value in devices.BODIES[model[:4]]),
            gate_from=f"{polarity * gate_from:g}", gate_to=f"{polarity * gate_to:g}",
            gate_step=f"{polarity * devices.GATE_STEP:g}", gate_on=devices.GATE_ON, drain_off=devices.DRAIN_OFF)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{DECK} has a field the generator does not fill in: {error}") from None


def parse(output, corner, width, bodies, where):
    """A/um at each body, drain and gate voltage of the grid, from the deck's 'iv' lines, and F/um of each of
    devices.CAPACITANCES from its 'capacitance' lines."""
    temperature = float(corner.partition("_")[2])
    expected = [(body, drain) for body in bodies for drain in devices.DRAINS]
    found = []
    capacitances = {}
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("Doing analysis at TEMP") and number(fields[5], where) != temperature:
            raise SimulationError(f"{where}: ngspice ran at {fields[5]} C, not {temperature:g} C")
        if fields and fields[0] == "capacitance":
            if len(fields) != 3 or fields[1] not in devices.CAPACITANCES or fields[1] in capacitances:
                raise SimulationError(f"{where}: '{line}' is not 'capacitance NAME FARADS' of a new name")
            farads = number(fields[2], where) / width
            if farads <= 0:
                raise SimulationError(f"{where}: {fields[1]} is {farads} F/um; a capacitance must be positive")
            capacitances[fields[1]] = farads
            continue
        if not fields or fields[0] != "iv":
            continue
        if len(fields) != 3 + len(devices.GATES):
            raise SimulationError(f"{where}: '{line[:60]}...' has {len(fields) - 3} currents, "
                                  f"not one at each of the {len(devices.GATES)} gate voltages")
        body, drain = number(fields[1], where), number(fields[2], where)
        if len(found) == len(expected) or max(abs(body - expected[len(found)][0]),
                                               abs(drain - expected[len(found)][1])) > 1e-9:
            raise SimulationError(f"{where}: body {body} V, drain {drain} V is not the next point of the grid")
        found.append([number(field, where) / width for field in fields[3:]])
    if len(found) != len(expected):
        raise SimulationError(f"{where}: {len(found)} of the grid's {len(expected)} sweeps")
    missing = [name for name in devices.CAPACITANCES if name not in capacitances]
    if missing:
        raise SimulationError(f"{where}: no capacitance line for {', '.join(missing)}")
    return found, capacitances


def simulate(model, length, width, corner, folder):
    known(corner, devices.CORNERS, "corner")
    library()
    folder = Path(folder)
    name = f"iv_{model}_l{length:g}_w{width:g}_{corner}"
    path = folder / f"{name}.sp"
    path.write_text(deck(model, length, width, corner))
    # -n keeps a user's .spiceinit out of the run, and one thread runs it
    command = ["ngspice", "-b", "-n", path.name]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # ngspice reports an error in its control section on stderr and still exits 0
    if result.returncode != 0 or result.stderr.strip():
        problem = (result.stderr.strip() or result.stdout.strip()).splitlines()[-5:]
        raise SimulationError(f"ngspice exited {result.returncode} for {model} at {corner}: " + " / ".join(problem))
    return parse(result.stdout, corner, width, devices.BODIES[model[:4]], f"ngspice for {model} at {corner}")


def text(model, length, width, sweeps, command):
    """A table file, sweeps being {corner: ([A/um at each gate voltage] for each body and drain pair, {name: F/um})}."""
    corners = list(sweeps)
    sense = "the source minus the gate and the drain" if sign(model) < 0 else "the gate and the drain minus the source"
    lines = [
        "# Generated by pickup/tables/generate_iv.py from pickup/tables/iv.sp. Do not edit by hand.",
        f"# Regenerate with: {command}",
        f"# {model}, W = {width:g} um, L = {length:g} um. Each corner's column is the drain current in A/um,",
        "# positive from drain to source for an nfet and from source to drain for a pfet. vgs and vds are",
        f"# {sense}, and vsb is the body's reverse bias against the source.",
        f"{'vsb':>5}{'vgs':>6}{'vds':>6}" + "".join(f" {corner:>10}" for corner in corners),
    ]
    pairs = [(body, drain) for body in devices.BODIES[model[:4]] for drain in devices.DRAINS]
    for index, (body, drain) in enumerate(pairs):
        for gate_index, gate in enumerate(devices.GATES):
            values = "".join(f" {sweeps[corner][0][index][gate_index]:10.3e}" for corner in corners)
            lines.append(f"{body:5.2f}{gate:6.2f}{drain:6.2f}{values}")
    lines.append(f"# Capacitance in F/um at 1 MHz: the gate with vgs {devices.GATE_ON:g} V and 0 V, and the drain with "
                 f"vds {devices.DRAIN_OFF:g} V and vgs 0 V,")
    lines.append("# each against the other terminals held at the source.")
    for name in devices.CAPACITANCES:
        values = "".join(f" {sweeps[corner][1][name]:10.3e}" for corner in corners)
        lines.append(f"capacitance {name}{values}")
    return "\n".join(lines) + "\n"


def generate(parts, corners, out):
    """Runs each device at each corner once and writes one table a device; returns the paths."""
    for part in parts:
        known(part, devices.PARTS, "device")
    for corner in corners:
        known(corner, devices.CORNERS, "corner")
    command = COMMAND
    if list(parts) != list(devices.PARTS):
        command += " --parts " + " ".join(parts)
    if list(corners) != list(devices.CORNERS):
        command += " --corners " + " ".join(corners)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    with tempfile.TemporaryDirectory(prefix="iv_") as folder:
        for part in parts:
            model, length, width = devices.PARTS[part]
            sweeps = {corner: simulate(model, length, width, corner, folder) for corner in corners}
            path = devices.path_of(part, out)
            path.write_text(text(model, length, width, sweeps, command))
            # reading it back holds the written table to the loader's rules
            try:
                devices.read(path, corners, devices.bodies_of(part))
            except devices.DeviceError as error:
                raise SimulationError(str(error)) from None
            paths.append(path)
    return paths


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pickup.tables.generate_iv",
                                     description="Writes the drain-current tables of the four transistors.")
    parser.add_argument("--parts", nargs="+", default=list(devices.PARTS))
    parser.add_argument("--corners", nargs="+", default=list(devices.CORNERS))
    parser.add_argument("--out", default=str(FOLDER))
    arguments = parser.parse_args(arguments)
    try:
        for path in generate(arguments.parts, arguments.corners, arguments.out):
            print(f"wrote {path}")
    except SimulationError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
