"""One row of fingers from a single generated device, with shared diffusion, rails below and a gate bus above."""

from dataclasses import dataclass

from .. import tech
from ..draw import Box, DrawError

RAIL_WIDTH = 300
RAIL_SPACE = 200
# from the bottom of the diffusion to the top of the first rail
RAIL_GAP = 300
GATE_BUS_HEIGHT = 340


def interleave(first, second):
    """Slots for two devices' units in one row, mirror-symmetric where the counts allow.

    Returns a list of 0 and 1, first's units spread evenly among second's."""
    if first < 1 or second < 0:
        raise DrawError(f"cannot interleave {first} and {second} units")
    total = first + second
    slots = set()
    for index in range(first // 2):
        slot = int((index + 0.5) * total / first)
        slots.update((slot, total - 1 - slot))
    if first % 2:
        # with an even row an odd count has no exact middle; the unit goes left of centre
        slots.add((total - 1) // 2)
    if len(slots) != first:
        raise DrawError(f"no placement of {first} units among {total}")
    return [0 if slot in slots else 1 for slot in range(total)]


@dataclass
class Plan:
    contacts: list   # net of each source/drain contact, left to right
    gates: list      # net of each finger's gate


@dataclass
class Routed:
    rails: dict      # net -> met2 rail
    gate_bus: Box
    content: Box


def draw(canvas, path, geometry, plan, rails):
    """Places the device and wires it; each contact net must have a rail, dummy gates go to the outer contacts."""
    fingers = len(geometry.gates)
    if len(plan.contacts) != fingers + 1 or len(plan.gates) != fingers:
        raise DrawError(f"plan for {len(plan.gates)} fingers on a device of {fingers}")
    for net in set(plan.contacts):
        if net not in rails:
            raise DrawError(f"contact net {net} has no rail")
    canvas.place(path)

    # dummy fingers at the ends, gate tied to their own outer contact
    dummies = set()
    for finger, outer in ((0, 0), (fingers - 1, fingers)):
        net = plan.gates[finger]
        if net == plan.contacts[finger] == plan.contacts[finger + 1]:
            dummies.add(finger)
            strip, pad = geometry.contacts[outer], geometry.gates[finger]
            canvas.box("met1", Box(strip.x0, strip.y0, strip.x1, pad.y1))
            left, right = (strip.x1, pad.x0) if outer == 0 else (pad.x1, strip.x0)
            canvas.box("met1", Box(left, pad.y0, right, pad.y1))

    active = [finger for finger in range(fingers) if finger not in dummies]
    gate_nets = {plan.gates[finger] for finger in active}
    if len(gate_nets) != 1:
        raise DrawError(f"one gate bus serves one net, the plan has {sorted(gate_nets)}")
    gate_net = gate_nets.pop()
    first, last = geometry.gates[active[0]], geometry.gates[active[-1]]
    bus = canvas.box("met1", Box(first.x0, first.y0, last.x1, first.y0 + GATE_BUS_HEIGHT))

    # rails below, in the order given
    span = Box(geometry.contacts[0].x0, 0, geometry.contacts[-1].x1, 0)
    top = geometry.diffusion.y0 - RAIL_GAP
    boxes = {}
    for index, net in enumerate(rails):
        y1 = top - index * (RAIL_WIDTH + RAIL_SPACE)
        boxes[net] = canvas.box("met2", Box(span.x0, y1 - RAIL_WIDTH, span.x1, y1))

    via_height = tech.CUT_RULES["via1"]["size"] + 2 * tech.CUT_RULES["via1"]["below"][1]
    for contact, net in zip(geometry.contacts, plan.contacts):
        rail = boxes[net]
        x, y = tech.snap_down((contact.x0 + contact.x1) // 2), tech.snap_down((rail.y0 + rail.y1) // 2)
        canvas.box("met1", Box(contact.x0, y - via_height // 2, contact.x1, contact.y0))
        canvas.via("met1", "met2", x, y)

    # a gate net with a rail (a diode-connected device) drops to it over each of its contacts
    if gate_net in boxes:
        rail = boxes[gate_net]
        y = tech.snap_down(bus.y1 - via_height // 2)
        for contact, net in zip(geometry.contacts, plan.contacts):
            if net == gate_net:
                x = tech.snap_down((contact.x0 + contact.x1) // 2)
                canvas.via("met1", "met2", x, y)
                canvas.wire("met2", [(x, y), (x, (rail.y0 + rail.y1) // 2)], RAIL_WIDTH)

    content = canvas.bbox()
    return Routed(boxes, bus, content)
