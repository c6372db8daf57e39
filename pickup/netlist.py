"""Device sizes from a netlisted xschem schematic."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tech


class NetlistError(ValueError):
    pass


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict

    @property
    def device(self):
        """The kit model without its library prefix, or None for a subcircuit of ours."""
        return self.model[len(tech.KIT_PREFIX):] if self.model.startswith(tech.KIT_PREFIX) else None


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    below_ground: set = field(default_factory=set)   # nets the schematic marks as swinging below VSS


# a schematic's code block marks nets that swing below ground with this comment
MARK = re.compile(r"^\*\s*below_ground\b(.*)$", re.IGNORECASE)


def lines_of(text, path):
    """Joins continuation lines and drops comments, keeping each line's number for errors."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or (line.startswith("*") and not MARK.match(line)):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def parse(text, path="netlist"):
    subcircuits = {}
    current = None
    for number, line in lines_of(text, path):
        where = f"{path}:{number}"
        mark = MARK.match(line)
        if mark:
            nets = mark.group(1).split()
            if current is None or not nets:
                raise NetlistError(f"{where}: a below_ground mark needs nets, inside a .subckt")
            current.below_ground.update(nets)
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(tokens[1], tokens[2:])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise NetlistError(f"{where}: '{tokens[0]}' has no place in a cell's netlist")
        elif current is None:
            raise NetlistError(f"{where}: '{tokens[0]}' outside any .subckt")
        elif keyword[0] == "x":
            current.instances.append(instance(tokens, where))
        else:
            # a bare R, C, L, V or I is an ideal element, which no signed-off cell may hold
            raise NetlistError(f"{where}: '{tokens[0]}' is not a subcircuit instance")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    for subcircuit in subcircuits.values():
        unknown = subcircuit.below_ground - set(subcircuit.ports) - {net for item in subcircuit.instances for net in item.nets}
        if unknown:
            raise NetlistError(f"{path}: {subcircuit.name} marks {', '.join(sorted(unknown))} below ground, "
                               f"and no port or device has that net")
    return subcircuits


def instance(tokens, where):
    names = [token for token in tokens[1:] if "=" not in token]
    assignments = [token for token in tokens[1:] if "=" in token]
    if len(names) < 2 or tokens[1:len(names) + 1] != names:
        raise NetlistError(f"{where}: '{' '.join(tokens)}' needs nets, then a model, then parameters")
    parameters = {}
    for assignment in assignments:
        key, _, text = assignment.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: '{assignment}' is not name=value")
        try:
            parameters[key.lower()] = value(text)
        except NetlistError as error:
            raise NetlistError(f"{where}: {key}: {error}") from None
    return Instance(tokens[0], tuple(names[:-1]), names[-1], parameters)


def read(path, cell):
    """The subcircuit named cell in a netlist file; a missing file or cell is an error."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; 'make netlist' writes it from the cell's schematic")
    subcircuits = parse(path.read_text(), path)
    if cell not in subcircuits:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    return subcircuits[cell]


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float     # total, um
    length: float
    fingers: int

    @property
    def finger_width(self):
        return self.width / self.fingers


def transistors(subcircuit):
    """The kit transistors of a subcircuit, with W, L and nf; anything else is an error."""
    found = []
    for item in subcircuit.instances:
        if item.device is None or item.device not in tech.MODELS:
            raise NetlistError(f"{subcircuit.name}: {item.name} is a {item.model}, not a transistor the specification allows")
        if len(item.nets) != 4:
            raise NetlistError(f"{subcircuit.name}: {item.name} has {len(item.nets)} terminals, a transistor has 4")
        for key in ("w", "l"):
            if key not in item.parameters:
                raise NetlistError(f"{subcircuit.name}: {item.name} has no {key.upper()}")
        fingers = item.parameters.get("nf", 1.0)
        multiplier = item.parameters.get("m", 1.0)
        if fingers != int(fingers) or fingers < 1:
            raise NetlistError(f"{subcircuit.name}: {item.name} has nf={fingers}")
        if multiplier != 1:
            raise NetlistError(f"{subcircuit.name}: {item.name} has m={multiplier}; draw fingers with nf instead")
        found.append(Transistor(item.name, item.device, *item.nets, item.parameters["w"], item.parameters["l"], int(fingers)))
    return found


def dummies(devices):
    """Devices with drain, gate and source on one net, and the rest."""
    shorted = [item for item in devices if item.drain == item.gate == item.source]
    return shorted, [item for item in devices if item not in shorted]


def alike(devices, reference, where):
    """Every device must have the reference's model, L, finger width and body."""
    for item in devices:
        if (item.model, item.length) != (reference.model, reference.length):
            raise NetlistError(f"{where}: {item.name} is not a {reference.model} of L {reference.length}")
        if abs(item.finger_width - reference.finger_width) > 1e-6:
            raise NetlistError(f"{where}: {item.name} has fingers of {item.finger_width} um, "
                               f"{reference.name} of {reference.finger_width} um")
        if item.body != reference.body:
            raise NetlistError(f"{where}: {item.name} has body {item.body}, not {reference.body}")
