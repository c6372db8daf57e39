"""Switches: one NMOS or PMOS, or a transmission gate, with straps sized for their current."""

import math
import re
from dataclasses import dataclass

from .. import netlist, tech
from ..draw import Box, Canvas, DrawError
from ..magic import Device, number_name
from . import guardring, row
from .mirror import CODES

NAME = re.compile(r"^switch_(?:(tg)_)?(n|nlvt|p|plvt)(?:_(p|plvt))?_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)_f(\d+)_i(\d+(?:p\d+)?)$")
# from the NMOS ring's implant to the PMOS ring's n-well in a transmission gate
RING_GAP = 400


def least_strap(current):
    """The narrowest met2 strap, in nm on the grid, that carries current uA."""
    return tech.snap_up(math.ceil(current * 1000 / tech.STRAP_CURRENT_UA_PER_UM))


@dataclass(frozen=True)
class Switch:
    models: tuple      # one model, or the NMOS and the PMOS of a transmission gate
    width: float       # one finger, um
    length: float
    fingers: int       # of each device
    current: float     # uA, the largest the switch carries
    terminals: tuple   # the two channel nets
    gates: tuple       # one a device
    bodies: tuple      # one a device
    strap: int = 0     # nm; 0 takes the least the current allows, and never under a rail's width

    @property
    def is_gate(self):
        return len(self.models) == 2

    @property
    def name(self):
        codes = "_".join(CODES[model] for model in self.models)
        return (f"switch_{'tg_' if self.is_gate else ''}{codes}_w{number_name(self.width)}"
                f"_l{number_name(self.length)}_f{self.fingers}_i{number_name(self.current)}")

    @property
    def devices(self):
        return [Device(model, self.width, self.length, self.fingers) for model in self.models]

    @property
    def strap_width(self):
        return self.strap or max(row.RAIL_WIDTH, least_strap(self.current))

    def problems(self):
        """What the current asks of the straps and of each contact's via1."""
        found = []
        least = least_strap(self.current)
        if self.strap_width < row.RAIL_WIDTH:
            found.append(f"a {self.strap_width} nm strap cannot hold its via1 pads, a rail is {row.RAIL_WIDTH} nm")
        if self.strap_width < least:
            found.append(f"a {self.strap_width} nm strap carries {self.strap_width * tech.STRAP_CURRENT_UA_PER_UM / 1000:g} uA, "
                         f"the switch carries {self.current:g} uA and needs {least} nm")
        # a contact between two fingers carries two fingers' share
        share = self.current * min(2, self.fingers) / self.fingers
        if share > tech.VIA1_CURRENT_UA:
            found.append(f"each contact's via1 would carry {share:g} uA, over {tech.VIA1_CURRENT_UA} uA; "
                         f"give the switch more fingers")
        return found

    def plan(self, gate):
        contacts = [self.terminals[index % 2] for index in range(self.fingers + 1)]
        return row.Plan(contacts, [gate] * self.fingers)


def from_netlist(subcircuit):
    """The switch a schematic describes; its current comes from the cell's name, as no schematic carries it."""
    where = subcircuit.name
    match = NAME.match(where)
    if not match:
        raise netlist.NetlistError(f"'{where}' is not switch_[tg_]DEVICE[_DEVICE]_wW_lL_fF_iCURRENT")
    devices = netlist.transistors(subcircuit)
    gate = match.group(1) is not None
    if len(devices) != (2 if gate else 1):
        raise netlist.NetlistError(f"{where}: a {'transmission gate' if gate else 'switch'} has "
                                   f"{2 if gate else 1} device{'s' if gate else ''}, found {len(devices)}")
    if gate:
        devices.sort(key=lambda item: item.model.startswith("pfet"))
        if [item.model.startswith("pfet") for item in devices] != [False, True]:
            raise netlist.NetlistError(f"{where}: a transmission gate is one NMOS and one PMOS")
    reference = devices[0]
    for item in devices:
        if (item.length, item.fingers) != (reference.length, reference.fingers) or \
                abs(item.finger_width - reference.finger_width) > 1e-6:
            raise netlist.NetlistError(f"{where}: {item.name} is not sized as {reference.name}")
        if {item.drain, item.source} != {reference.drain, reference.source}:
            raise netlist.NetlistError(f"{where}: {item.name} is not in parallel with {reference.name}")
    terminals = (reference.source, reference.drain)
    gates = tuple(item.gate for item in devices)
    bodies = tuple(item.body for item in devices)
    nets = {*terminals, *gates, *bodies}
    if len(nets) != 2 + 2 * len(devices) or set(subcircuit.ports) != nets:
        raise netlist.NetlistError(f"{where}: ports {subcircuit.ports} are not the switch's {len(nets)} nets")
    current = float(match.group(7).replace("p", "."))
    if current <= 0:
        raise netlist.NetlistError(f"{where}: a switch carries some current, not {current} uA")
    return Switch(tuple(item.model for item in devices), round(reference.finger_width, 3), reference.length,
                  reference.fingers, current, terminals, gates, bodies)


def draw(switch, paths, geometries, name=None):
    """Each device in its own ring, the transmission gate's PMOS to the right of its NMOS on the same straps."""
    if name is not None and name != switch.name:
        raise DrawError(f"cell {name} holds the schematic of {switch.name}")
    found = switch.problems()
    if found:
        raise DrawError(f"{switch.name}: " + "; ".join(found))
    canvas = Canvas(switch.name)
    widths = {net: switch.strap_width for net in switch.terminals}
    rails, x = None, 0
    for index, (device, path, geometry) in enumerate(zip(switch.devices, paths, geometries)):
        gate = switch.gates[index]
        child = canvas.child(f"{switch.name}_{device.model}")
        routed = row.draw(child, path, geometry, switch.plan(gate), list(switch.terminals), widths=widths)
        # rails of both devices at one height
        y = rails[switch.terminals[0]].y1 - routed.rails[switch.terminals[0]].y1 if rails else 0
        kind = "ntap" if device.is_pmos else "ptap"
        if rails:
            x += RING_GAP - (routed.content.x0 - guardring.reach(kind))
        trans = canvas.instance(child, x, y)
        ring = guardring.guardring(canvas, routed.content.transformed(trans), kind)
        placed = {net: box.transformed(trans) for net, box in routed.rails.items()}
        if rails:
            for net, box in placed.items():
                canvas.box("met2", Box(rails[net].x1, box.y0, box.x0, box.y1))
        else:
            rails = placed
        canvas.port(gate, "met1", routed.buses[gate].transformed(trans))
        canvas.port(switch.bodies[index], "met1", ring.top)
        x = ring.outline.x1
    for net in switch.terminals:
        canvas.port(net, "met2", rails[net])
    return canvas
