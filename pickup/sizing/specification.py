"""The limits the sizing works to, read from the project's copy of the locked specification."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "pump.limits.toml"
NOMINAL = 1.0            # V, the regulated output
# project goals of the plan (Device voltages, Nodes below ground), not rows of the specification
STRESS = 1.98            # V, largest voltage across any two terminals of a device
JUNCTION = -0.3          # V, lowest voltage on a net with an n-type junction to the substrate


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    lowest_output: float     # V
    highest_output: float    # V
    ripple: float            # V peak to peak
    load: float              # A
    inputs: tuple            # V, the output row's input voltages


def amperes(text, where):
    units = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    try:
        if text and text[-1] in units:
            return float(text[:-1]) * units[text[-1]]
        return float(text)
    except ValueError:
        raise SpecificationError(f"{where}: '{text}' is not a current") from None


def read(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"{path} is missing; copy the locked specification first")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name in ("output", "ripple"):
        if name not in rows:
            raise SpecificationError(f"{path} has no '{name}' row")
    output, ripple = rows["output"], rows["ripple"]
    if output.get("unit") != "%" or not isinstance(output.get("max"), (int, float)):
        raise SpecificationError(f"{path}: the output row must give its max in %")
    if ripple.get("unit") != "mV" or not isinstance(ripple.get("max"), (int, float)):
        raise SpecificationError(f"{path}: the ripple row must give its max in mV")
    at = output.get("at", {})
    loads = [amperes(value, f"{path} output row") for value in at.get("iload", [])]
    inputs = at.get("vdd", [])
    if not loads or not inputs:
        raise SpecificationError(f"{path}: the output row names no input voltages or loads")
    deviation = output["max"] / 100
    return Limits(NOMINAL * (1 - deviation), NOMINAL * (1 + deviation), ripple["max"] * 1e-3, max(loads),
                  tuple(sorted(float(value) for value in inputs)))
