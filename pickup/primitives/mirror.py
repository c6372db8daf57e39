"""Current mirror 1:N, interdigitated in one row with a dummy at each end and a common source rail."""

from dataclasses import dataclass

from .. import netlist
from ..draw import Canvas, DrawError
from ..magic import Device, number_name
from . import guardring, row

CODES = {"nfet_01v8": "n", "nfet_01v8_lvt": "nlvt", "pfet_01v8": "p", "pfet_01v8_lvt": "plvt"}


@dataclass(frozen=True)
class Mirror:
    model: str
    width: float       # one finger, um
    length: float
    fingers: int       # of the input device
    ratio: int
    input: str
    output: str
    source: str
    body: str

    @property
    def name(self):
        return (f"mirror_{CODES[self.model]}_w{number_name(self.width)}_l{number_name(self.length)}"
                f"_f{self.fingers}_r1x{self.ratio}")

    @property
    def device(self):
        # input and output fingers and the two dummies share one diffusion
        return Device(self.model, self.width, self.length, self.fingers * (1 + self.ratio) + 2)

    def plan(self):
        # fingers pair up on a shared drain, so the row interleaves pairs
        slots = row.interleave(self.fingers // 2, self.fingers * self.ratio // 2)
        drains = [self.input if slot == 0 else self.output for slot in slots]
        contacts = [self.source]
        gates = [self.source]
        for drain in drains:
            contacts += [self.source, drain]
            gates += [self.input, self.input]
        contacts += [self.source, self.source]
        gates.append(self.source)
        return row.Plan(contacts, gates)


def from_netlist(subcircuit):
    """The mirror a schematic describes: one diode-connected input, one output, dummies shorted to the source."""
    where = subcircuit.name
    devices = netlist.transistors(subcircuit)
    dummies, active = netlist.dummies(devices)
    inputs = [item for item in active if item.drain == item.gate]
    outputs = [item for item in active if item.drain != item.gate]
    if len(inputs) != 1 or len(outputs) != 1:
        raise netlist.NetlistError(f"{where}: a mirror has one diode-connected input and one output device, "
                                   f"found {len(inputs)} and {len(outputs)}")
    reference, output = inputs[0], outputs[0]
    if output.gate != reference.gate or output.source != reference.source:
        raise netlist.NetlistError(f"{where}: {output.name} does not share {reference.name}'s gate and source")
    netlist.alike(devices, reference, where)
    if sum(item.fingers for item in dummies) != 2 or any(item.source != reference.source for item in dummies):
        raise netlist.NetlistError(f"{where}: a mirror has two dummy fingers shorted to {reference.source}")
    if reference.fingers % 2 or output.fingers % reference.fingers:
        raise netlist.NetlistError(f"{where}: the input needs an even finger count and the output a multiple of it "
                                   f"({reference.fingers} and {output.fingers})")
    nets = {reference.drain, output.drain, reference.source, reference.body}
    if len(nets) != 4 or set(subcircuit.ports) != nets:
        raise netlist.NetlistError(f"{where}: ports {subcircuit.ports} are not the mirror's four nets")
    return Mirror(reference.model, round(reference.finger_width, 3), reference.length, reference.fingers,
                  output.fingers // reference.fingers, reference.drain, output.drain, reference.source, reference.body)


def draw(mirror, path, geometry, name=None):
    if name is not None and name != mirror.name:
        raise DrawError(f"cell {name} holds the schematic of {mirror.name}")
    canvas = Canvas(mirror.name)
    routed = row.draw(canvas, path, geometry, mirror.plan(), [mirror.input, mirror.output, mirror.source])
    ring = guardring.guardring(canvas, routed.content, "ntap" if mirror.device.is_pmos else "ptap")
    for net in (mirror.input, mirror.output, mirror.source):
        canvas.port(net, "met2", routed.rails[net])
    canvas.port(mirror.body, "met1", ring.top)
    return canvas
