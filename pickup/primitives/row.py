"""One row of fingers from a single generated device, with shared diffusion, rails below and gate buses above."""

from dataclasses import dataclass

from .. import tech
from ..draw import Box, DrawError

RAIL_WIDTH = 300
RAIL_SPACE = 200
# from the bottom of the diffusion to the top of the first rail
RAIL_GAP = 300
GATE_BUS_HEIGHT = 340
# from the top of the gate pads to the first met2 gate bus
BUS_GAP = 300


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
    buses: dict      # gate net -> its bus, met1 for a lone gate net and met2 for several
    fingers: list    # (gate net, gate pad) of each active finger, left to right
    content: Box


def draw(canvas, path, geometry, plan, rails, buses=None, widths=None, span=None):
    """Places the device and wires it; rails and buses list the contact and gate nets, nearest the row first.

    A lone gate net gets a met1 bus over its pads. Several get met2 buses above the pads, each pad reaching its own
    bus through a met1 stub. widths sets a rail's width, and span = (x0, x1) runs the rails and met2 buses wider than
    the row."""
    fingers = len(geometry.gates)
    if len(plan.contacts) != fingers + 1 or len(plan.gates) != fingers:
        raise DrawError(f"plan for {len(plan.gates)} fingers on a device of {fingers}")
    for net in set(plan.contacts):
        if net not in rails:
            raise DrawError(f"contact net {net} has no rail")
    widths = widths or {}
    left, right = geometry.contacts[0].x0, geometry.contacts[-1].x1
    if span is not None:
        if span[0] > left or span[1] < right:
            raise DrawError(f"span {span} is narrower than the row, {left} to {right}")
        left, right = span
    canvas.place(path)

    # dummy fingers at the ends, gate tied to their own outer contact
    dummies = set()
    for finger, outer in ((0, 0), (fingers - 1, fingers)):
        net = plan.gates[finger]
        if net == plan.contacts[finger] == plan.contacts[finger + 1]:
            dummies.add(finger)
            strip, pad = geometry.contacts[outer], geometry.gates[finger]
            canvas.box("met1", Box(strip.x0, strip.y0, strip.x1, pad.y1))
            low, high = (strip.x1, pad.x0) if outer == 0 else (pad.x1, strip.x0)
            canvas.box("met1", Box(low, pad.y0, high, pad.y1))

    active = [finger for finger in range(fingers) if finger not in dummies]
    gate_nets = {plan.gates[finger] for finger in active}
    buses = list(buses) if buses is not None else sorted(gate_nets)
    if set(buses) != gate_nets or len(buses) != len(gate_nets):
        raise DrawError(f"gate nets {sorted(gate_nets)} need one bus each, the plan gives {buses}")
    via_height = tech.CUT_RULES["via1"]["size"] + 2 * tech.CUT_RULES["via1"]["below"][1]
    bus_boxes = {}
    if len(buses) == 1:
        first, last = geometry.gates[active[0]], geometry.gates[active[-1]]
        bus_boxes[buses[0]] = canvas.box("met1", Box(first.x0, first.y0, last.x1, first.y0 + GATE_BUS_HEIGHT))
    else:
        bottom = max(pad.y1 for pad in geometry.gates) + BUS_GAP
        for index, net in enumerate(buses):
            y0 = bottom + index * (RAIL_WIDTH + RAIL_SPACE)
            bus_boxes[net] = canvas.box("met2", Box(left, y0, right, y0 + RAIL_WIDTH))
        stub = tech.CUT_RULES["via1"]["size"] + 2 * tech.CUT_RULES["via1"]["below"][0]
        for finger in active:
            pad, bus = geometry.gates[finger], bus_boxes[plan.gates[finger]]
            x, y = tech.snap_down(pad.center[0]), tech.snap_down(bus.center[1])
            canvas.box("met1", Box(x - stub // 2, pad.y0, x + stub // 2, y))
            canvas.via("met1", "met2", x, y)

    # rails below, in the order given
    top = geometry.diffusion.y0 - RAIL_GAP
    boxes = {}
    for net in rails:
        width = widths.get(net, RAIL_WIDTH)
        boxes[net] = canvas.box("met2", Box(left, top - width, right, top))
        top -= width + RAIL_SPACE

    for contact, net in zip(geometry.contacts, plan.contacts):
        rail = boxes[net]
        x, y = tech.snap_down((contact.x0 + contact.x1) // 2), tech.snap_down((rail.y0 + rail.y1) // 2)
        canvas.box("met1", Box(contact.x0, y - via_height // 2, contact.x1, contact.y0))
        canvas.via("met1", "met2", x, y)

    # a gate net with a rail (a diode-connected device) drops to it over each of its contacts
    gate_net = buses[0]
    if len(buses) == 1 and gate_net in boxes:
        rail, bus = boxes[gate_net], bus_boxes[gate_net]
        y = tech.snap_down(bus.y1 - via_height // 2)
        for contact, net in zip(geometry.contacts, plan.contacts):
            if net == gate_net:
                x = tech.snap_down((contact.x0 + contact.x1) // 2)
                canvas.via("met1", "met2", x, y)
                canvas.wire("met2", [(x, y), (x, (rail.y0 + rail.y1) // 2)], RAIL_WIDTH)

    content = canvas.bbox()
    return Routed(boxes, bus_boxes, [(plan.gates[finger], geometry.gates[finger]) for finger in active], content)
