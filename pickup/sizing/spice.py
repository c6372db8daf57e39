"""Transistor-level runs of the rectifier that the sizing model is checked against."""

import tempfile
from pathlib import Path

from ..tables.generate import Deck, SimulationError, known, library, ngspice, number
from . import devices

DECKS = Path(__file__).parent / "decks"
NFETS = ("nfet_01v8_lvt", "nfet_01v8")
PFETS = ("pfet_01v8_lvt", "pfet_01v8")
GATINGS = ("cross", "coupled", "neighbour")
LENGTH = 0.35   # um, every switch, clamp and well selector of the cell
FINGER = 2.0    # um, the switches' finger width in the layout
DIFFUSION = 0.29   # um, a contacted diffusion's length, as xschem's symbols take it
# high and low follow vin, at 2*vin and -vin, unless given
DEFAULTS = {
    "vin": 0.45,
    "f": 2e6,
    "edge": 10e-9,
    "high": 0.9,
    "low": -0.45,
    "cf": 1.25e-12,
    "cx": 0.05e-12,
    "cgo": 0.2e-12,
    "cgi": 0.2e-12,
    "input_width": 8.0,
    "output_width": 20.0,
    "input_device": "nfet_01v8_lvt",
    "output_device": "pfet_01v8",
    "gating": "coupled",
    "cout": 50e-12,
    "iload": 0.0,
    "cells": 1,
}


def text(value):
    return value if isinstance(value, str) else f"{value:.9g}"


def positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise SimulationError(f"{name} must be above 0, not {value}")


def fingers(width):
    """The layout's finger count for a switch of width um."""
    # round takes a half to the even count: 5 um is 2 fingers and 7 um is 4
    return max(1, round(width / FINGER))


def geometry(width, count):
    """w, nf and the junctions' areas and perimeters of count fingers, by xschem's formulas."""
    finger = width / count
    drains, sources = (count + 1) // 2, (count + 2) // 2
    return (f"w={text(width)} nf={count} ad={text(drains * finger * DIFFUSION)} "
            f"as={text(sources * finger * DIFFUSION)} pd={text(2 * drains * (finger + DIFFUSION))} "
            f"ps={text(2 * sources * (finger + DIFFUSION))}")


def deck(name, corner, mismatch=None, **fields):
    """A deck's text; with mismatch, a seed, the corner's mismatch section draws each device's own deviation."""
    section, _, temperature = corner.partition("_")
    if mismatch is not None:
        if not (isinstance(mismatch, int) and not isinstance(mismatch, bool) and mismatch >= 1):
            raise SimulationError(f"a mismatch seed is a whole number from 1, not {mismatch!r}")
        section = f"{section}_mm"
        fields["mismatch"] = f".option seed={mismatch}"
    else:
        fields["mismatch"] = "* no mismatch"
    path = DECKS / f"{name}.sp"
    values = {key: text(value) for key, value in fields.items()}
    try:
        return Deck(path.read_text()).substitute(section=section, temperature=temperature, **values)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} has a field spice.py does not fill in: {error}") from None


def run(name, netlist, corner):
    """ngspice's printout of one deck, run in a folder of its own."""
    library()
    with tempfile.TemporaryDirectory(prefix=f"{name}_") as folder:
        path = Path(folder) / f"{name}.sp"
        path.write_text(netlist)
        return ngspice(path, f"on {name} at {corner}")


def figures(output, names, corner, where):
    """The deck's 'figure NAME VALUE' lines, one for each of names and no others."""
    temperature = float(corner.partition("_")[2])
    found = {}
    analyses = 0
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("Doing analysis at TEMP"):
            analyses += 1
            if len(fields) < 6 or number(fields[5], where) != temperature:
                raise SimulationError(f"{where}: '{line}' is not an analysis at {temperature:g} C")
        if not fields or fields[0] != "figure":
            continue
        if len(fields) != 3:
            raise SimulationError(f"{where}: '{line}' is not 'figure NAME VALUE'")
        name = fields[1]
        if name not in names:
            raise SimulationError(f"{where}: {name} is not a figure of this deck")
        if name in found:
            raise SimulationError(f"{where}: {name} is printed twice")
        found[name] = number(fields[2], where)
    if not analyses:
        raise SimulationError(f"{where}: no analysis ran")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no figure for {', '.join(missing[:4])}"
                              + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def transfer(corner, device, width, length, capacitance, start, vout, gate, duration):
    """One packet from a capacitor at start volts through a pfet into VOUT: coulombs and the end voltage."""
    known(corner, devices.CORNERS, "corner")
    known(device, PFETS, "output device")
    positive(width=width, length=length, capacitance=capacitance, duration=duration)
    netlist = deck("transfer", corner, device=device, geometry=geometry(width, fingers(width)), length=length,
                   capacitance=capacitance, start=start, vout=vout, gate=gate, duration=duration,
                   step=duration / 1000)
    where = f"transfer through {device} W {width:g} um at {corner}"
    return figures(run("transfer", netlist, corner), ["charge", "end"], corner, where)


def reverse(corner, device, width, length, gate, node, vout, body):
    """Amperes from VOUT through a pfet of one finger into the flying node, at one DC bias."""
    known(corner, devices.CORNERS, "corner")
    known(device, PFETS, "output device")
    positive(width=width, length=length)
    netlist = deck("reverse", corner, device=device, geometry=geometry(width, 1), length=length, gate=gate,
                   node=node, vout=vout, body=body)
    where = f"reverse current of {device} W {width:g} um at {corner}"
    return figures(run("reverse", netlist, corner), ["current"], corner, where)["current"]


def recharge(corner, device, width, length, gate, vin, vout, duration):
    """Coulombs out of VOUT into a flying node held at vin over one recharge half-cycle, through an output
    switch of the layout's fingers with its gate held and its body on VOUT."""
    known(corner, devices.CORNERS, "corner")
    known(device, PFETS, "output device")
    positive(width=width, length=length, duration=duration)
    netlist = deck("recharge", corner, device=device, geometry=geometry(width, fingers(width)), length=length,
                   gate=gate, vin=vin, vout=vout, duration=duration, step=duration / 200)
    where = f"recharge through {device} W {width:g} um at {corner}"
    return figures(run("recharge", netlist, corner), ["charge"], corner, where)["charge"]


def settings(parameters, cells):
    """DEFAULTS with parameters over them, checked."""
    parameters = dict(parameters or {})
    unknown = sorted(set(parameters) - set(DEFAULTS))
    if unknown:
        raise SimulationError(f"unknown parameters {', '.join(unknown)}; the parameters are {', '.join(DEFAULTS)}")
    values = dict(DEFAULTS, cells=cells, high=None, low=None)
    values.update(parameters)
    if values["high"] is None:
        values["high"] = 2 * values["vin"]
    if values["low"] is None:
        values["low"] = -values["vin"]
    known(values["gating"], GATINGS, "gating")
    known(values["input_device"], NFETS, "input device")
    known(values["output_device"], PFETS, "output device")
    if not isinstance(values["cells"], int) or values["cells"] < 1:
        raise SimulationError(f"cells must be a whole number of at least 1, not {values['cells']}")
    positive(**{name: values[name] for name in ("vin", "f", "edge", "cf", "cx", "cgo", "cgi", "input_width",
                                                "output_width", "cout")})
    if values["iload"] < 0:
        raise SimulationError(f"iload must be 0 or more, not {values['iload']}")
    if values["high"] <= values["low"]:
        raise SimulationError(f"high ({values['high']} V) must be above low ({values['low']} V)")
    if values["edge"] >= 0.5 / values["f"]:
        raise SimulationError(f"an edge of {values['edge']} s does not fit in half a period at {values['f']} Hz")
    return values


def square(start, first, second, period, edge, delay):
    """A source from start to first over its first edge at delay, then a square wave between first and second."""
    half = period / 2
    points = [(0, start), (edge, first), (half, first), (half + edge, second), (period, second),
              (period + edge, first)]
    # r repeats the wave from the end of the first edge, td holds start until delay
    return ("pwl(" + " ".join(f"{text(time)} {text(volts)}" for time, volts in points)
            + f") r={text(edge)} td={text(delay)}")


def phases(values, rest=False):
    """The phase sources and cell instances, cell k delayed by (k - 1)/(2N) of a period. At rest every phase
    holds 0 V until its cell's first edge, which takes it to its first level."""
    count, period, edge = values["cells"], 1 / values["f"], values["edge"]
    low, high = values["low"], values["high"]
    lines = []
    for index in range(1, count + 1):
        delay = (index - 1) * period / (2 * count)
        if values["gating"] != "neighbour":
            inputs = f"p{index} pb{index}"
        elif index < count:
            inputs = f"p{index + 1} pb{index + 1}"
        else:
            # the first cell half a period on, which is its own phases exchanged
            inputs = "pb1 p1"
        kind = "cell_cross" if values["gating"] == "cross" else "cell_coupled"
        lines += [f"* cell {index}",
                  f"vphase{index} p{index} 0 {square(0.0 if rest else low, high, low, period, edge, delay)}",
                  f"vphase_bar{index} pb{index} 0 {square(0.0 if rest else high, low, high, period, edge, delay)}",
                  f"xcell{index} p{index} pb{index} {inputs} vin vout {kind}"]
    return "\n".join(lines)


def switches(values):
    """Each switch's gate against its drain, source and body, as node names; None is VSS."""
    found = {}
    for index in range(1, values["cells"] + 1):
        cell = f"xcell{index}"
        for side, other in ((1, 2), (2, 1)):
            node = f"{cell}.x{side}"
            gate = f"{cell}.x{other}" if values["gating"] == "cross" else f"{cell}.gi{side}"
            found[f"{cell}.input{side}"] = (gate, ("vin", node, None))
            found[f"{cell}.output{side}"] = (f"{cell}.go{side}", (node, "vout", f"{cell}.w{side}"))
    return found


def flying(values):
    return [f"xcell{index}.x{side}" for index in range(1, values["cells"] + 1) for side in (1, 2)]


def initial(values, vout_start):
    """.ic lines: every node of the cells at 0 V, or VOUT at vout_start with the flying capacitors charged
    from VIN. VIN is on from the start either way."""
    vin, low, high = values["vin"], values["low"], values["high"]
    # uic takes each capacitor's start from its nodes' .ic values, so the sources' nodes are listed too
    lines = [f".ic v(vin)={text(vin)} v(vout)={text(vout_start or 0.0)}"]
    # from a charged start every phase is low at t = 0 and its complement high, so the second node is boosted
    boosted = vin + (high - low) * values["cf"] / (values["cf"] + values["cx"])
    for index in range(1, values["cells"] + 1):
        cell = f"xcell{index}"
        sides = [f"{cell}.{name}{side}" for side in (1, 2)
                 for name in ("x", "go", "w") + (("gi",) if values["gating"] != "cross" else ())]
        if vout_start is None:
            nodes = dict.fromkeys([f"p{index}", f"pb{index}"] + sides, 0.0)
        else:
            nodes = {f"p{index}": low, f"pb{index}": high}
            for side, flying_node in ((1, vin), (2, boosted)):
                nodes.update({f"{cell}.x{side}": flying_node, f"{cell}.go{side}": vout_start,
                              f"{cell}.w{side}": max(flying_node, vout_start)})
                if values["gating"] != "cross":
                    nodes[f"{cell}.gi{side}"] = vin
        lines.append(".ic " + " ".join(f"v({name})={text(volts)}" for name, volts in nodes.items()))
    return "\n".join(lines)


def measures(values, window):
    """Control lines that print the lowest of each flying node and the gate stress of each switch."""
    lines = []
    for node in flying(values):
        lines += [f"let lowest = vecmin(v({node}))",
                  f"echo figure lowest:{node} $&lowest",
                  f"meas tran window_lowest min v({node}) from={text(window)}",
                  f"echo figure window_lowest:{node} $&window_lowest"]
    for switch, (gate, others) in switches(values).items():
        for terminal, other in zip(("drain", "source", "body"), others):
            across = f"v({gate}) - v({other})" if other else f"v({gate})"
            lines += [f"let stress = vecmax(abs({across}))",
                      f"echo figure stress:{switch}:{terminal} $&stress"]
    return "\n".join(lines)


def printed(values):
    """The figures that the rectifier deck prints."""
    found = ["vout_end", "vout_mean", "vout_peak_to_peak"]
    found += [f"{kind}:{node}" for node in flying(values) for kind in ("lowest", "window_lowest")]
    found += [f"stress:{switch}:{terminal}" for switch in switches(values) for terminal in ("drain", "source", "body")]
    return found


def rectifier_deck(corner, values, step, stop, window, vout_start, mismatch=None):
    """The rectifier deck of one run, from rest unless vout_start is given."""
    fields = {name: values[name] for name in ("cf", "cx", "cgo", "cgi", "input_device", "output_device", "vin",
                                              "cout", "iload")}
    return deck("rectifier", corner, mismatch, length=LENGTH, step=step, stop=stop, window=window,
                input_geometry=geometry(values["input_width"], fingers(values["input_width"])),
                output_geometry=geometry(values["output_width"], fingers(values["output_width"])),
                single_geometry=geometry(1.0, 1), cells=phases(values, rest=vout_start is None),
                initial=initial(values, vout_start), figures=measures(values, window), **fields)


def simulate(corner, values, periods, step, window_periods, vout_start, mismatch=None):
    """Every figure of one run of the rectifier deck."""
    known(corner, devices.CORNERS, "corner")
    period = 1 / values["f"]
    step = values["edge"] / 5 if step is None else step
    positive(periods=periods, step=step, window_periods=window_periods)
    if window_periods > periods:
        raise SimulationError(f"a window of {window_periods} periods is longer than the run of {periods}")
    if vout_start is not None and vout_start < 0:
        raise SimulationError(f"vout_start must be 0 V or more, not {vout_start}")
    stop = periods * period
    window = max(0.0, stop - window_periods * period)
    netlist = rectifier_deck(corner, values, step, stop, window, vout_start, mismatch)
    where = f"{values['cells']} {values['gating']} cells at {corner}, VIN {values['vin']:g} V"
    return figures(run("rectifier", netlist, corner), printed(values), corner, where)


def worst(found, kind, pick):
    return pick(value for name, value in found.items() if name.startswith(kind + ":"))


def cell(corner, parameters=None, periods=20, step=None, vout_start=None):
    """A run of the cell from rest, every node and phase at 0 V (or VOUT at vout_start); step is the largest
    time step, edge/5 unless given."""
    values = settings(parameters, 1)
    found = simulate(corner, values, periods, step, 1, vout_start)
    return {"lowest_x": worst(found, "lowest", min),
            "vout_end": found["vout_end"],
            "vout_mean_last": found["vout_mean"],
            "highest_gate_stress": worst(found, "stress", max)}


def rectifier(corner, parameters=None, periods=40, step=None, window_periods=10, vout_start=None, mismatch=None):
    """A run of cells (4 unless parameters say) over the last window_periods periods: VOUT's mean and
    peak-to-peak and the lowest flying node. mismatch is a seed for the corner's mismatch section."""
    values = settings(parameters, 4)
    found = simulate(corner, values, periods, step, window_periods, vout_start, mismatch)
    return {"vout_mean": found["vout_mean"],
            "vout_peak_to_peak": found["vout_peak_to_peak"],
            "lowest_x": worst(found, "window_lowest", min),
            "vout_end": found["vout_end"],
            "highest_gate_stress": worst(found, "stress", max)}
