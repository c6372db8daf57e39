"""Continuous tap rings, contacted along their whole length, with metal1 over them."""

import re
from dataclasses import dataclass

from .. import tech
from ..draw import Box, Canvas, DrawError
from ..magic import number_name
from ..netlist import NetlistError

KINDS = ("ptap", "ntap")
RING_WIDTH = 290
# from the enclosed content's outermost shape (implant or well) to the tap
CLEARANCE = 150


@dataclass
class Ring:
    tap: Box        # outer edge of the tap
    inner: Box      # inner edge of the tap
    outline: Box    # outermost shape: implant, or n-well for an n-tap ring

    @property
    def top(self):
        """The ring's top side, where its port goes."""
        return Box(self.tap.x0, self.inner.y1, self.tap.x1, self.tap.y1)


def cut_row(canvas, cut, area, along_x):
    """One row of cuts down the middle of a strip, from end to end."""
    size = tech.CUT_RULES[cut]["size"]
    if along_x:
        middle = (area.y0 + area.y1) // 2
        strip = Box(area.x0, tech.snap_down(middle - size // 2), area.x1, tech.snap_down(middle - size // 2) + size)
    else:
        middle = (area.x0 + area.x1) // 2
        strip = Box(tech.snap_down(middle - size // 2), area.y0, tech.snap_down(middle - size // 2) + size, area.y1)
    return canvas.cuts(cut, strip)


def reach(kind, clearance=CLEARANCE, width=RING_WIDTH):
    """How far a ring's outermost shape lies outside the content it encloses."""
    return tech.snap_up(clearance) + width + (tech.NWELL_OVER_NTAP if kind == "ntap" else tech.IMPLANT_OVER_TAP)


def guardring(canvas, content, kind, clearance=CLEARANCE, width=RING_WIDTH):
    """Draws a ring around content; the n-tap ring's n-well also covers everything inside it."""
    if kind not in KINDS:
        raise DrawError(f"guard ring kind '{kind}' is not one of {', '.join(KINDS)}")
    if width < tech.CUT_RULES["licon"]["size"] + 2 * 60:
        raise DrawError(f"a ring {width} nm wide cannot hold its contacts")
    inner = content.grown(tech.snap_up(clearance))
    tap = inner.grown(width)
    canvas.ring("tap", tap, inner)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.ring(implant, tap.grown(tech.IMPLANT_OVER_TAP), inner.grown(-tech.IMPLANT_OVER_TAP))
    canvas.ring("li", tap, inner)
    canvas.ring("met1", tap, inner)
    outline = tap.grown(tech.IMPLANT_OVER_TAP)
    if kind == "ntap":
        outline = tap.grown(tech.NWELL_OVER_NTAP)
        canvas.box("nwell", outline)
    contacts(canvas, tap, inner, width)
    return Ring(tap, inner, outline)


def contacts(canvas, tap, inner, width):
    # top and bottom rows reach into the corners, the side rows fill between them
    for cut, end in (("licon", tech.CUT_RULES["licon"]["space"]), ("mcon", tech.CUT_RULES["mcon"]["space"])):
        margin = (width - tech.CUT_RULES[cut]["size"]) // 2
        # licon.7 wants the tap 0.12 um past a contact in one direction, which a corner contact lacks
        corner = tech.TAP_CONTACT_END if cut == "licon" else margin
        for row in (Box(tap.x0, inner.y1, tap.x1, tap.y1), Box(tap.x0, tap.y0, tap.x1, inner.y0)):
            cut_row(canvas, cut, Box(row.x0 + corner, row.y0, row.x1 - corner, row.y1), along_x=True)
        for column in (Box(tap.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, tap.x1, inner.y1)):
            cut_row(canvas, cut, Box(column.x0, column.y0 + end - margin, column.x1, column.y1 - end + margin),
                    along_x=False)


NAME = re.compile(r"^guardring_(ptap|ntap)_w(\d+(?:p\d+)?)_h(\d+(?:p\d+)?)$")


@dataclass(frozen=True)
class Cell:
    """A ring alone around an empty box, as a cell of its own."""
    kind: str
    width: float
    height: float
    body: str

    @property
    def name(self):
        return f"guardring_{self.kind}_w{number_name(self.width)}_h{number_name(self.height)}"


def from_netlist(subcircuit):
    match = NAME.match(subcircuit.name)
    if not match:
        raise DrawError(f"'{subcircuit.name}' is not guardring_KIND_wW_hH")
    if subcircuit.instances or len(subcircuit.ports) != 1:
        raise NetlistError(f"{subcircuit.name}: a guard ring cell has one port and no devices")
    kind, width, height = match.groups()
    return Cell(kind, float(width.replace("p", ".")), float(height.replace("p", ".")), subcircuit.ports[0])


def draw(cell):
    canvas = Canvas(cell.name)
    ring = guardring(canvas, Box(0, 0, tech.nm(cell.width), tech.nm(cell.height)), cell.kind, clearance=0)
    canvas.port(cell.body, "met1", ring.top)
    return canvas
