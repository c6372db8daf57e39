"""Differential pair in two rows, common centroid, with a dummy finger at each end of each row."""

from dataclasses import dataclass

from .. import netlist
from ..draw import Canvas, DrawError
from ..magic import Device, number_name
from . import guardring, row
from .mirror import CODES

MAX_FINGERS = 32   # a side
# met3 links between the two rows' rails and buses, outside the rows
LINK_WIDTH = 340
LINK_SPACE = 300


def finger_problem(fingers):
    """A side's fingers form drain-sharing pairs, and each row holds half of each side's pairs."""
    if fingers % 4 or not 4 <= fingers <= MAX_FINGERS:
        return (f"a pair needs 4 to {MAX_FINGERS} fingers a side in steps of 4, not {fingers}; fingers pair up on "
                f"a shared drain and each of the two rows holds half of each side's pairs")
    return None


def pattern(units):
    """Each row's pairs of fingers as 'A' or 'B', for units pairs a side.

    The first row repeats ABBA, the second is its complement, so each row holds as many A pairs as B pairs and
    the two devices share a centroid in both directions."""
    first = ["ABBA"[index % 4] for index in range(units)]
    second = ["B" if unit == "A" else "A" for unit in first]
    return first, second


@dataclass(frozen=True)
class Pair:
    model: str
    width: float       # one finger, um
    length: float
    fingers: int       # a side
    gates: tuple       # A, B
    drains: tuple      # A, B
    tail: str
    body: str

    def __post_init__(self):
        problem = finger_problem(self.fingers)
        if problem:
            raise DrawError(problem)

    @property
    def name(self):
        return f"diffpair_{CODES[self.model]}_w{number_name(self.width)}_l{number_name(self.length)}_f{self.fingers}"

    @property
    def device(self):
        # one row: half of each side's fingers and a dummy at each end
        return Device(self.model, self.width, self.length, self.fingers + 2)

    def plans(self):
        """Each row's contact and gate nets, left to right."""
        plans = []
        for units in pattern(self.fingers // 2):
            contacts, gates = [self.tail, self.tail], [self.tail]
            for unit in units:
                side = "AB".index(unit)
                contacts += [self.drains[side], self.tail]
                gates += [self.gates[side]] * 2
            contacts.append(self.tail)
            gates.append(self.tail)
            plans.append(row.Plan(contacts, gates))
        return plans


def from_netlist(subcircuit):
    """The pair a schematic describes: two devices on one tail, and dummies shorted to the tail."""
    where = subcircuit.name
    devices = netlist.transistors(subcircuit)
    dummies, active = netlist.dummies(devices)
    if len(active) != 2:
        raise netlist.NetlistError(f"{where}: a pair has two active devices, found {len(active)}")
    first, second = active
    if first.source != second.source:
        raise netlist.NetlistError(f"{where}: {first.name} and {second.name} do not share a tail")
    netlist.alike(devices, first, where)
    if first.fingers != second.fingers:
        raise netlist.NetlistError(f"{where}: {first.name} has {first.fingers} fingers, {second.name} {second.fingers}")
    problem = finger_problem(first.fingers)
    if problem:
        raise netlist.NetlistError(f"{where}: {problem}")
    if sum(item.fingers for item in dummies) != 4 or any(item.source != first.source for item in dummies):
        raise netlist.NetlistError(f"{where}: a pair has four dummy fingers shorted to its tail {first.source}")
    nets = {first.gate, second.gate, first.drain, second.drain, first.source, first.body}
    if len(nets) != 6 or set(subcircuit.ports) != nets:
        raise netlist.NetlistError(f"{where}: ports {subcircuit.ports} are not the pair's six nets")
    return Pair(first.model, round(first.finger_width, 3), first.length, first.fingers,
                (first.gate, second.gate), (first.drain, second.drain), first.source, first.body)


@dataclass
class Drawn:
    canvas: Canvas
    fingers: list    # (gate net, gate pad) of each active finger, in the cell's coordinates


def draw(pair, path, geometry, name=None):
    """Two rows, the second mirrored above the first so that their gate buses face each other.

    Each side's drain and gate reach the near rail or bus in one row and the far one in the other, and the met3
    links that join the rows span the same height for both sides."""
    if name is not None and name != pair.name:
        raise DrawError(f"cell {name} holds the schematic of {pair.name}")
    canvas = Canvas(pair.name)
    gate_a, gate_b = pair.gates
    drain_a, drain_b = pair.drains
    orders = [([pair.tail, drain_a, drain_b], [gate_a, gate_b]),
              ([pair.tail, drain_b, drain_a], [gate_b, gate_a])]

    # link columns, inner first: gate, drain, tail on each side
    pitch = LINK_WIDTH + LINK_SPACE
    left, right = geometry.contacts[0].x0, geometry.contacts[-1].x1
    columns = {}
    for index, (on_left, on_right) in enumerate(((gate_a, gate_b), (drain_a, drain_b), (pair.tail, pair.tail))):
        offset = LINK_SPACE + LINK_WIDTH // 2 + index * pitch
        columns.setdefault(on_left, []).append(left - offset)
        columns.setdefault(on_right, []).append(right + offset)
    span = (left - 3 * pitch, right + 3 * pitch)

    routed = []
    for index, (plan, (rails, buses)) in enumerate(zip(pair.plans(), orders)):
        child = canvas.child(f"{pair.name}_row{index + 1}")
        routed.append((child, row.draw(child, path, geometry, plan, rails, buses, span=span)))

    # the second row mirrored, its buses a rail space above the first row's
    top = max(bus.y1 for bus in routed[0][1].buses.values())
    transforms = [canvas.instance(routed[0][0]),
                  canvas.instance(routed[1][0], 0, 2 * top + row.RAIL_SPACE, mirror=True)]
    placed = [{net: box.transformed(trans) for net, box in {**item.rails, **item.buses}.items()}
              for (child, item), trans in zip(routed, transforms)]

    for net, xs in columns.items():
        low, high = sorted(((placed[0][net].y0 + placed[0][net].y1) // 2, (placed[1][net].y0 + placed[1][net].y1) // 2))
        for x in xs:
            canvas.wire("met3", [(x, low), (x, high)], LINK_WIDTH)
            canvas.via("met2", "met3", x, low)
            canvas.via("met2", "met3", x, high)

    ring = guardring.guardring(canvas, canvas.bbox(), "ntap" if pair.device.is_pmos else "ptap")
    for net in (*pair.gates, *pair.drains, pair.tail):
        canvas.port(net, "met2", placed[0][net])
    canvas.port(pair.body, "met1", ring.top)
    fingers = [(net, pad.transformed(trans)) for (child, item), trans in zip(routed, transforms)
               for net, pad in item.fingers]
    return Drawn(canvas, fingers)
