"""Output impedance of a switched-capacitor converter from its charge multipliers, after Seeman and Sanders."""

import math
from dataclasses import dataclass


class ImpedanceError(ValueError):
    pass


# ideal open-circuit gain of the rectifier against VIN, by what the input switches connect the flying nodes to
REFERENCES = {"vin": 4, "ground": 3}


@dataclass(frozen=True)
class Capacitor:
    name: str
    farads: float
    multiplier: float   # charge it carries in each phase over the output charge of one period


@dataclass(frozen=True)
class Switch:
    name: str
    ohms: float
    multiplier: float   # charge it carries while on over the output charge of one period
    duty: float         # fraction of the period it is on


def positive(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ImpedanceError(f"{what} is {value}; it must be a positive number")


def slow(capacitors, frequency):
    """R_SSL = sum(a^2 / (C f))."""
    positive(frequency, "the frequency")
    if not capacitors:
        raise ImpedanceError("no capacitor in the charge path")
    for capacitor in capacitors:
        positive(capacitor.farads, f"{capacitor.name}'s capacitance")
    return sum(capacitor.multiplier ** 2 / (capacitor.farads * frequency) for capacitor in capacitors)


def fast(switches):
    """R_FSL = sum(a^2 R / D), D being the fraction of the period each switch conducts."""
    if not switches:
        raise ImpedanceError("no switch in the charge path")
    for switch in switches:
        positive(switch.ohms, f"{switch.name}'s on-resistance")
        if not 0 < switch.duty <= 1:
            raise ImpedanceError(f"{switch.name}'s duty is {switch.duty}; it must lie in (0, 1]")
    return sum(switch.multiplier ** 2 * switch.ohms / switch.duty for switch in switches)


def output(capacitors, switches, frequency):
    """R_out from both limits, and each limit."""
    ssl, fsl = slow(capacitors, frequency), fast(switches)
    return math.hypot(ssl, fsl), ssl, fsl


def division(flying, node, bootstrap=None, phase=0.0):
    """The fraction of the driver's swing that reaches a flying node.

    The phase node divides between its bootstrap capacitor and its load, the flying capacitor in series with the
    node's parasitic plus the phase node's own parasitic, and the flying node divides between the flying
    capacitor and its parasitic. bootstrap None is an ideal phase source."""
    positive(flying, "the flying capacitance")
    if node < 0 or phase < 0:
        raise ImpedanceError("a parasitic capacitance must not be negative")
    at_node = flying / (flying + node)
    if bootstrap is None:
        return at_node
    positive(bootstrap, "the bootstrap capacitance")
    load = flying * node / (flying + node) + phase
    return at_node * bootstrap / (bootstrap + load)


def open_circuit(reference, vin, swing, ratio):
    """The flying node's level after a transfer with no load: its rail plus the divided swing."""
    if reference not in REFERENCES:
        raise ImpedanceError(f"unknown reference '{reference}'; the references are {', '.join(REFERENCES)}")
    rail = vin if reference == "vin" else 0.0
    return rail + swing * ratio


def rectifier(stages, flying, bootstrap, input_ohms, output_ohms, frequency, duty=0.5):
    """R_out, R_SSL and R_FSL of N cells, each of two flying capacitors fed through their own bootstrap
    capacitors, with an input and an output switch on every flying node. Each capacitor and switch carries one
    of the 2N packets of a period. bootstrap None leaves the bootstrap capacitors out."""
    if not (isinstance(stages, int) and stages >= 1):
        raise ImpedanceError(f"{stages} stages; the count must be a whole number from 1")
    share = 1 / (2 * stages)
    capacitors = [Capacitor(f"flying {index}", flying, share) for index in range(2 * stages)]
    if bootstrap is not None:
        capacitors += [Capacitor(f"bootstrap {index}", bootstrap, share) for index in range(2 * stages)]
    switches = [Switch(f"input {index}", input_ohms, share, duty) for index in range(2 * stages)]
    switches += [Switch(f"output {index}", output_ohms, share, duty) for index in range(2 * stages)]
    return output(capacitors, switches, frequency)
