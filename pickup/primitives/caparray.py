"""Common-centroid arrays of MIM units, with a MOS part under each unit if asked, inside a ring of dummy units."""

import re
from dataclasses import dataclass

from .. import netlist, tech
from ..draw import Box, Canvas, DrawError, cut_positions
from ..magic import Device, number_name
from . import guardring

# the MOS part under each unit; a stack has cap_mim_m3_2 over each used unit instead
PARTS = {"mim": None, "stack": None, "nlvt": "nfet_01v8_lvt", "plvt": "pfet_01v8_lvt", "varlvt": "cap_var_lvt"}
NAME = re.compile(r"^caparray_(mim|stack|nlvt|plvt|varlvt)_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)_c(\d+(?:x\d+)*)$")
# the ring, the dummies, an nfet part's diffusion and a varactor's well sit on this port
BODY = "VSS"

# metal1 strip along the bottom of each row, over the row's tap
STRIP = 290
# met2 strip along the top of each row, joining the bottom plate to the gates
BOTTOM_STRIP = 370
# from a used unit's capm to its end dummy's, where two bottom plates meet
END_GAP = 2 * tech.PLATE_OVER_CAPM + tech.PLATE_SPACE
# the end dummy's plate reaches this far outward, to hold the via3 that ties its plates together
DUMMY_MARGIN = 450
# an end dummy's tie sits this far above its top plate's lower edge, with met2 this far past its via2
TIE_HEIGHT = 400
TIE_OVER_VIA2 = 85
# trunks: their width and their room from the rows
TRUNK = 500
TRUNK_SPACE = 300
# a stack's trunk holds the via4's met4 pad, with its met3 pad a plate spacing clear of the end dummy's plate
STACK_TRUNK = 1200
STACK_TRUNK_SPACE = tech.PLATE_SPACE + 400 - STACK_TRUNK // 2
# the generators' lvtn: inside the diffusion's ends, past its sides
LVTN_INSIDE = 110
LVTN_OVER = 180
VARACTOR_WELL_OVER_POLY = 150   # varac.5
TAP_TO_DIFFUSION = tech.DIFFTAP_SPACE
# from the top of an nfet's poly to the next row's tap
POLY_TO_TAP = 270
# from the top of a pfet's n-well to the next row's n-tap
WELL_TO_TAP = tech.NWELL_SPACE + tech.NWELL_OVER_NTAP
# capm.10: the MOS part's diffusion and poly reach this far past every capm edge, its contacts and pads lie outside
MOS_OVER_CAPM = 50
# between two fingers' poly: a transistor's shared source or drain contact, or two varactors' shared tap contact
FINGER_GAP = {"nlvt": 290, "plvt": 290, "varlvt": 680}
# how far the generator's device reaches above its diffusion: the gate pad, and a pfet's n-well over it
GATE_ABOVE = {"nlvt": 460, "plvt": 505, "varlvt": 460}


@dataclass(frozen=True)
class Capacitor:
    top: str       # MIM top plate, met4
    bottom: str    # MIM bottom plate, met3, and the MOS part's gate
    units: int


def arrangements(counts):
    """Row widths that keep every capacitor in whole rows, symmetric about the array's middle row or rows."""
    found = []
    for columns in range(2, min(counts) + 1):
        if any(count % columns for count in counts):
            continue
        if sum((count // columns) % 2 for count in counts) > 1:
            continue
        found.append(columns)
    return found


def order(rows):
    """The capacitor of each used row, bottom to top: a palindrome, so each capacitor's centroid is the array's."""
    half = []
    for index, count in enumerate(rows):
        half += [((step + 0.5) / (count // 2), index) for step in range(count // 2)]
    half = [index for _, index in sorted(half)]
    middle = [index for index, count in enumerate(rows) if count % 2]
    if len(middle) > 1:
        raise DrawError(f"rows {rows}: two capacitors with an odd row count cannot share the middle")
    return half + middle + half[::-1]


@dataclass(frozen=True)
class Array:
    part: str              # a key of PARTS
    width: float           # capm of one unit, um
    length: float
    capacitors: tuple
    finger: tuple = None   # W and L of the MOS part under one unit, um
    below_ground: frozenset = frozenset()

    def __post_init__(self):
        if self.part not in PARTS:
            raise DrawError(f"part '{self.part}' is not one of {', '.join(PARTS)}")
        if not 1 <= len(self.capacitors) <= 2:
            raise DrawError(f"an array holds one or two capacitors, not {len(self.capacitors)}")
        for what, value in (("width", self.width), ("length", self.length)):
            if tech.nm(value) < tech.CAPM_WIDTH:
                raise DrawError(f"a unit's capm {what} of {value} um is under capm.1's {tech.CAPM_WIDTH / 1000} um")
        if (self.finger is None) != (self.model is None):
            raise DrawError(f"a {self.part} array {'needs' if self.finger is None else 'has no'} MOS part")
        nets = [net for capacitor in self.capacitors for net in (capacitor.top, capacitor.bottom) if net != BODY]
        for capacitor in self.capacitors:
            if capacitor.top == capacitor.bottom or BODY == capacitor.bottom:
                raise DrawError(f"a capacitor from {capacitor.top} to {capacitor.bottom} is shorted or has its "
                                f"bottom plate on {BODY}")
        if len(set(nets)) != len(nets) and len(self.capacitors) > 1:
            raise DrawError(f"two capacitors share a net among {', '.join(nets)}")
        self.refuse_below_ground()
        self.refuse_uncovered()
        if not arrangements(self.counts):
            raise DrawError(f"unit counts {self.counts} leave no row width of at least 2 that keeps each capacitor "
                            f"in whole rows about the middle")

    def refuse_below_ground(self):
        # a MOS part's diffusion or n-well on a net below VSS would forward-bias into the substrate
        if self.model is None:
            return
        for capacitor in self.capacitors:
            if self.part == "nlvt" and capacitor.top != BODY:
                raise DrawError(f"an nfet part's source, drain and body sit in the substrate, so its capacitor's top "
                                f"plate must be {BODY}, not {capacitor.top}")
            if self.part == "varlvt" and capacitor.top != BODY:
                raise DrawError(f"a varactor part's n-well sits at {BODY}, so its capacitor's top plate must be "
                                f"{BODY}, not {capacitor.top}")
            if capacitor.top in self.below_ground:
                raise DrawError(f"{self.model} part: its {'diffusion' if self.part == 'nlvt' else 'n-well'} "
                                f"would sit on {capacitor.top}, which the schematic marks as going below ground; "
                                f"use a MIM alone there")

    def refuse_uncovered(self):
        # capm.10: a layer under a capm covers it completely or is absent
        if self.finger is None:
            return
        finger_width, finger_length = (tech.nm(value) for value in self.finger)
        if finger_length % (2 * tech.GRID):
            raise DrawError(f"{self.name}: the generator steps a {self.finger[1]:g} um finger's contacts to the next "
                            f"{2 * tech.GRID} nm, off the units' pitch; give L in steps of {2 * tech.GRID} nm")
        least_width = tech.nm(self.length) + 2 * MOS_OVER_CAPM
        if finger_width < least_width:
            raise DrawError(f"{self.name}: a MOS part {self.finger[0]:g} um wide leaves part of the capm's "
                            f"{self.length:g} um uncovered; make it at least {least_width / 1000:g} um wide")
        # the contacts between fingers must fit the gap between two capms, which also takes the poly at least
        # 80 nm past each capm edge
        least_length = tech.nm(self.width) + tech.CAPM_SPACE - FINGER_GAP[self.part]
        if finger_length < least_length:
            raise DrawError(f"{self.name}: a MOS part {self.finger[1]:g} um long puts its contacts under the capm; "
                            f"lengthen L to at least {least_length / 1000:g} um")

    @property
    def model(self):
        return PARTS[self.part]

    @property
    def counts(self):
        return [capacitor.units for capacitor in self.capacitors]

    @property
    def name(self):
        counts = "x".join(str(count) for count in self.counts)
        return f"caparray_{self.part}_w{number_name(self.width)}_l{number_name(self.length)}_c{counts}"

    @property
    def upper(self):
        """The cap2m of a stacked unit, W and L in um, or None."""
        if self.part != "stack":
            return None
        cap2m, _ = upper_cap(tech.nm(self.width), tech.nm(self.length))
        return cap2m.width / 1000, cap2m.height / 1000

    @property
    def per_unit(self):
        # the varactor generator gives each finger a well of its own, so each unit gets its own device
        return self.part == "varlvt"

    def devices(self, columns):
        """The row's MOS part, one finger a unit, and the end dummy's; a varactor's one device serves both."""
        if self.finger is None:
            return []
        width, length = self.finger
        if self.per_unit:
            return [Device(self.model, width, length, 1)]
        return [Device(self.model, width, length, columns), Device(self.model, width, length, 1)]


def from_netlist(subcircuit):
    """The array a schematic describes: one MIM instance a capacitor, and one MOS instance under it if any."""
    where = subcircuit.name
    match = NAME.match(where)
    if not match:
        raise netlist.NetlistError(f"'{where}' is not caparray_PART_wW_lL_cCOUNTS")
    part = match.group(1)
    width, length = (float(group.replace("p", ".")) for group in match.group(2, 3))
    mims = [item for item in subcircuit.instances if item.device == "cap_mim_m3_1"]
    parts = [item for item in subcircuit.instances if item not in mims]
    capacitors, finger = [], None
    for mim in mims:
        for key in ("w", "l"):
            if key not in mim.parameters:
                raise netlist.NetlistError(f"{where}: {mim.name} has no {key.upper()}")
        if (mim.parameters["w"], mim.parameters["l"]) != (width, length):
            raise netlist.NetlistError(f"{where}: {mim.name} is not a unit of the name's size")
        units = mim.parameters.get("m", 1.0)
        if units != int(units) or len(mim.nets) != 2:
            raise netlist.NetlistError(f"{where}: {mim.name} needs two plates and a whole m")
        capacitors.append(Capacitor(mim.nets[0], mim.nets[1], int(units)))
    if part == "mim" and parts:
        raise netlist.NetlistError(f"{where}: a MIM-only array holds {', '.join(item.name for item in parts)}")
    if part == "stack":
        stacked(where, parts, capacitors, width, length)
    elif part == "varlvt":
        finger = varactors(where, parts, capacitors)
    elif part != "mim":
        transistors = netlist.transistors(subcircuit.__class__(where, subcircuit.ports, parts))
        if len(transistors) != len(capacitors):
            raise netlist.NetlistError(f"{where}: {len(capacitors)} capacitors need one MOS part each, "
                                       f"found {len(transistors)}")
        for capacitor, item in zip(capacitors, transistors):
            if item.model != PARTS[part]:
                raise netlist.NetlistError(f"{where}: {item.name} is a {item.model}, the name asks for {PARTS[part]}")
            lower = {item.drain, item.source, item.body}
            if item.gate != capacitor.bottom or lower != {capacitor.top}:
                raise netlist.NetlistError(f"{where}: {item.name} must have its gate on {capacitor.bottom} and its "
                                           f"drain, source and body on {capacitor.top}")
            if item.fingers != capacitor.units:
                raise netlist.NetlistError(f"{where}: {item.name} has {item.fingers} fingers for "
                                           f"{capacitor.units} units")
            size = (round(item.finger_width, 3), item.length)
            if finger not in (None, size):
                raise netlist.NetlistError(f"{where}: the MOS parts differ in size")
            finger = size
    array = Array(part, width, length, tuple(capacitors), finger, frozenset(subcircuit.below_ground))
    nets = {net for capacitor in capacitors for net in (capacitor.top, capacitor.bottom)} | {BODY}
    if set(subcircuit.ports) != nets:
        raise netlist.NetlistError(f"{where}: ports {subcircuit.ports} are not the plates and {BODY}")
    if array.name != where:
        raise netlist.NetlistError(f"{where}: the schematic describes {array.name}")
    return array


def stacked(where, parts, capacitors, width, length):
    """One cap_mim_m3_2 over each capacitor's units, its plates the other way round, sized as the generator draws it."""
    if len(parts) != len(capacitors):
        raise netlist.NetlistError(f"{where}: {len(capacitors)} capacitors need one cap_mim_m3_2 each, "
                                   f"found {len(parts)}")
    upper, _ = upper_cap(tech.nm(width), tech.nm(length))
    size = (upper.width / 1000, upper.height / 1000)
    for capacitor, item in zip(capacitors, parts):
        if item.device != "cap_mim_m3_2" or len(item.nets) != 2:
            raise netlist.NetlistError(f"{where}: {item.name} is a {item.model}, a stack needs cap_mim_m3_2")
        if item.nets != (capacitor.bottom, capacitor.top):
            raise netlist.NetlistError(f"{where}: {item.name} must have its top plate on {capacitor.bottom} and its "
                                       f"bottom plate on {capacitor.top}")
        if (item.parameters.get("w"), item.parameters.get("l")) != size:
            raise netlist.NetlistError(f"{where}: {item.name} must be W={size[0]:g} L={size[1]:g}, the cap2m that "
                                       f"fits over a unit of {width:g} um by {length:g} um")
        if item.parameters.get("m", 1.0) != capacitor.units:
            raise netlist.NetlistError(f"{where}: {item.name} has m={item.parameters.get('m', 1.0):g} for "
                                       f"{capacitor.units} units")


def varactors(where, parts, capacitors):
    """One cap_var_lvt instance under each capacitor: gate on the bottom plate, well and substrate on the top."""
    if len(parts) != len(capacitors):
        raise netlist.NetlistError(f"{where}: {len(capacitors)} capacitors need one varactor each, found {len(parts)}")
    finger = None
    for capacitor, item in zip(capacitors, parts):
        if item.device != PARTS["varlvt"] or len(item.nets) != 3:
            raise netlist.NetlistError(f"{where}: {item.name} is a {item.model}, the name asks for {PARTS['varlvt']}")
        for key in ("w", "l"):
            if key not in item.parameters:
                raise netlist.NetlistError(f"{where}: {item.name} has no {key.upper()}")
        gate, well, substrate = item.nets
        if gate != capacitor.bottom or {well, substrate} != {capacitor.top}:
            raise netlist.NetlistError(f"{where}: {item.name} must have its gate on {capacitor.bottom} and its well "
                                       f"and substrate on {capacitor.top}")
        if item.parameters.get("m", 1.0) != capacitor.units:
            raise netlist.NetlistError(f"{where}: {item.name} has m={item.parameters.get('m', 1.0):g} for "
                                       f"{capacitor.units} units")
        size = (item.parameters["w"], item.parameters["l"])
        if finger not in (None, size):
            raise netlist.NetlistError(f"{where}: the varactors differ in size")
        finger = size
    return finger


@dataclass
class Band:
    """Heights inside one row, from the bottom of its band, in nm."""
    pitch: int
    capm: int           # bottom of the capm
    strip: Box          # met1 strip, x to be set
    bottom: Box         # met2 strip, x to be set
    via2: int           # centre of the via2 that join the bottom strip to the plate
    diffusion: int = 0  # bottom of the MOS part's diffusion


def band(array, geometry):
    """Where a row's parts sit: the MOS part's diffusion covers the capm and its gate pads lie above it."""
    length = tech.nm(array.length)
    pitch = unit_pitch(array)[1]
    strip = Box(0, 0, 1, STRIP)
    via = tech.CUT_RULES["via2"]
    if geometry is None:
        # near the top of the plate, clear of the end dummies' ties at the bottom
        capm = END_GAP // 2
        middle = capm + length - via["size"] // 2
        bottom = Box(0, middle - BOTTOM_STRIP // 2, 1, middle - BOTTOM_STRIP // 2 + BOTTOM_STRIP)
        return Band(pitch, capm, strip, bottom, middle)
    above = geometry.bbox.y1 - geometry.diffusion.y1
    if above > GATE_ABOVE[array.part] or geometry.diffusion.height != tech.nm(array.finger[0]):
        raise DrawError(f"{array.name}: the generator's {array.model} is {geometry.diffusion.height} nm wide and "
                        f"reaches {above} nm above it, where the row expects {tech.nm(array.finger[0])} nm "
                        f"and {GATE_ABOVE[array.part]} nm")
    diffusion = STRIP + TAP_TO_DIFFUSION
    capm = diffusion + tech.snap_down((geometry.diffusion.height - length) // 2)
    lift = diffusion - geometry.diffusion.y0
    pads = [box.moved(0, lift) for box in geometry.gates]
    middle = tech.snap_down((pads[0].y0 + pads[0].y1) // 2)
    # the via2 sit just inside the plate's top edge, the gate pads' via1 above the capm, and the strip takes both
    via2 = capm + length + tech.PLATE_OVER_CAPM - via["above"][1] - via["size"] // 2
    bottom = Box(0, via2 - via["size"] // 2 - via["below"][0], 1, middle + BOTTOM_STRIP // 2)
    return Band(pitch, capm, strip, bottom, via2, diffusion)


def unit_cell(canvas, name, width, length, stacked=False):
    """capm with its via3 and met4 top plate; the bottom plate belongs to the row.

    Under a stack no via3 may sit below the cap2m, so the capm's via3 run in one row along its lower edge and the
    met4 plate covers the whole capm, to hold the cap2m above it."""
    unit = canvas.child(name)
    capm = Box(0, 0, width, length)
    unit.box("capm", capm)
    inside = capm.grown(-tech.VIA3_FROM_CAPM)
    if stacked:
        size = tech.CUT_RULES["via3"]["size"]
        unit.cuts("via3", Box(inside.x0, inside.y0, inside.x1, inside.y0 + size))
        unit.box("met4", capm)
        return unit, capm
    unit.cuts("via3", inside)
    cuts = [Box.from_db(shape.bbox()) for shape in unit.cell.shapes(unit.index("via3")).each()]
    top = outline(cuts).grown(tech.CUT_RULES["via3"]["above"][0])
    unit.box("met4", top)
    return unit, top


def outline(boxes):
    first = boxes[0]
    for box in boxes[1:]:
        first = first.union(box)
    return first


def upper_cap(width, length):
    """The cap2m over a stacked unit's capm at (0, 0), and the met5 top plate over its via4, in nm."""
    floor = tech.VIA3_FROM_CAPM + tech.CUT_RULES["via3"]["size"] + tech.VIA3_FROM_CAP2M
    cap2m = Box(tech.MET4_OVER_CAP2M, floor, width - tech.MET4_OVER_CAP2M, length - tech.MET4_OVER_CAP2M)
    if min(cap2m.width, cap2m.height) < tech.CAPM_WIDTH:
        raise DrawError(f"a unit of {width / 1000:g} um by {length / 1000:g} um leaves no room for a cap2m")
    cuts = via4_cuts(cap2m)
    if not cuts:
        raise DrawError(f"a cap2m of {cap2m.width} nm by {cap2m.height} nm holds no via4")
    return cap2m, outline(cuts).grown(tech.CUT_RULES["via4"]["above"][0])


def via4_cuts(cap2m):
    rules = tech.CUT_RULES["via4"]
    inside = cap2m.grown(-tech.VIA4_IN_CAP2M)
    xs = cut_positions(inside.x0, inside.x1, rules["size"], rules["space"])
    ys = cut_positions(inside.y0, inside.y1, rules["size"], rules["space"])
    return [Box(x, y, x + rules["size"], y + rules["size"]) for x in xs for y in ys]


def upper_cell(canvas, name, width, length):
    """cap2m with its via4 and met5 top plate, over a stacked unit's met4."""
    upper = canvas.child(name)
    cap2m, plate = upper_cap(width, length)
    upper.box("cap2m", cap2m)
    for box in via4_cuts(cap2m):
        upper.box("via4", box)
    upper.box("met5", plate)
    return upper, plate


@dataclass
class Drawn:
    canvas: Canvas
    columns: int
    rows: list          # capacitor index of each used row, bottom to top


def unit_pitch(array):
    """A used unit's step along a row and from row to row, in nm.

    Under a MOS part the step along a row is the part's finger pitch, and the step across rows holds its whole
    diffusion, its gate pads and the next row's tap."""
    width, length = tech.nm(array.width), tech.nm(array.length)
    if array.finger is None:
        return width + tech.CAPM_SPACE, length + END_GAP
    finger_width, finger_length = (tech.nm(value) for value in array.finger)
    clearance = WELL_TO_TAP if array.part == "plvt" else POLY_TO_TAP
    row = STRIP + TAP_TO_DIFFUSION + finger_width + GATE_ABOVE[array.part] + clearance
    return finger_length + FINGER_GAP[array.part], max(length + END_GAP, row)


def choose_columns(array):
    """The row width whose array is nearest square."""
    total = sum(array.counts)
    pitch_x, pitch_y = unit_pitch(array)

    def squareness(columns):
        width = columns * pitch_x + 2 * pitch_x
        height = (total // columns + 2) * pitch_y
        return (max(width, height) / min(width, height), columns)

    return min(arrangements(array.counts), key=squareness)


def draw(array, paths=None, geometries=None, name=None, columns=None):
    """The array's cell; paths and geometries are those of array.devices(columns), in that order."""
    if name is not None and name != array.name:
        raise DrawError(f"cell {name} holds the schematic of {array.name}")
    width, length = tech.nm(array.width), tech.nm(array.length)
    pitch_x = unit_pitch(array)[0]
    gap = pitch_x - width
    row_geometry = geometries[0] if geometries else None
    if (array.model is None) != (row_geometry is None):
        raise DrawError(f"{array.name}: the MOS part's geometry is {'missing' if row_geometry is None else 'extra'}")
    rows_band = band(array, row_geometry)
    columns = columns or choose_columns(array)
    if columns not in arrangements(array.counts):
        raise DrawError(f"{array.name}: {columns} units a row do not keep every capacitor about the middle")
    if row_geometry is not None and len(row_geometry.gates) != (1 if array.per_unit else columns):
        raise DrawError(f"{array.name}: the row's MOS part has {len(row_geometry.gates)} fingers for {columns} units")
    if row_geometry is not None:
        contacts = row_geometry.contacts
        step = contacts[-1].x0 - contacts[0].x0 if array.per_unit else contacts[1].x0 - contacts[0].x0
        if step != pitch_x:
            raise DrawError(f"{array.name}: the generator's {array.model} steps {step} nm from contact to contact, "
                            f"the units {pitch_x} nm")
    used = order([count // columns for count in array.counts])
    nets = [(BODY, BODY, None)] + [(array.capacitors[index].top, array.capacitors[index].bottom, index)
                                   for index in used] + [(BODY, BODY, None)]

    canvas = Canvas(array.name)
    stack = array.part == "stack"
    unit, top_plate = unit_cell(canvas, array.name + "_unit", width, length, stack)
    if stack:
        upper, upper_plate = upper_cell(canvas, array.name + "_upper", width, length)
    tie_top = rows_band.capm + top_plate.y0 + TIE_HEIGHT + tech.CUT_RULES["via2"]["size"] // 2 + TIE_OVER_VIA2
    if tie_top + tech.SPACE["met2"] > rows_band.bottom.y0:
        raise DrawError(f"{array.name}: a unit {array.length} um long leaves no room between the end dummies' ties "
                        f"and the bottom strip")
    span = (columns - 1) * pitch_x + width
    positions = [-END_GAP - width] + [column * pitch_x for column in range(columns)] + [span + END_GAP]
    centre = span // 2

    # MOS parts: (device, geometry, x shift) of the used units' device or devices and of the two end dummies
    placements = []
    if row_geometry is not None:
        end_geometry = geometries[-1]

        def shift(geometry, middle):
            return middle - (geometry.diffusion.x0 + geometry.diffusion.x1) // 2

        if array.per_unit:
            used_parts = [(0, row_geometry, shift(row_geometry, x + width // 2)) for x in positions[1:-1]]
        else:
            used_parts = [(0, row_geometry, shift(row_geometry, centre))]
        ends = [(len(geometries) - 1, end_geometry, shift(end_geometry, x + width // 2)) for x in (positions[0], positions[-1])]
        placements = [ends[0]] + used_parts + [ends[1]]
        diffusion_gaps(array, placements)
        row_x0 = min(positions[0] - DUMMY_MARGIN, end_geometry.bbox.x0 + ends[0][2])
        row_x1 = max(positions[-1] + width + DUMMY_MARGIN, end_geometry.bbox.x1 + ends[1][2])
    else:
        row_x0, row_x1 = positions[0] - DUMMY_MARGIN, positions[-1] + width + DUMMY_MARGIN
    row_x0, row_x1 = tech.snap_down(row_x0), tech.snap_up(row_x1)

    trunks = {}
    # a stack's trunk also takes each row's met5 down to met2 through a met3 island, which must keep clear of the plates
    trunk, space = (STACK_TRUNK, STACK_TRUNK_SPACE) if stack else (TRUNK, TRUNK_SPACE)
    sides = [(row_x0 - space - trunk, row_x0 - space), (row_x1 + space, row_x1 + space + trunk)]
    drops = {}
    for index in range(len(array.capacitors)):
        trunks[index] = Box(sides[index][0], 0, sides[index][1], 1)
    bands = []
    for row, (top, bottom, index) in enumerate(nets):
        base = row * rows_band.pitch
        capm_y = base + rows_band.capm
        for x in positions:
            canvas.instance(unit, x, capm_y)
        # bottom plates: the used units' in one piece, each end dummy's its own
        canvas.box("met3", Box(positions[1], capm_y, positions[columns] + width, capm_y + length)
                   .grown(tech.PLATE_OVER_CAPM))
        for x, outward in ((positions[0], -1), (positions[-1], 1)):
            plate = Box(x, capm_y, x + width, capm_y + length).grown(tech.PLATE_OVER_CAPM)
            plate = Box(x - DUMMY_MARGIN, plate.y0, plate.x1, plate.y1) if outward < 0 else \
                Box(plate.x0, plate.y0, x + width + DUMMY_MARGIN, plate.y1)
            canvas.box("met3", plate)
        # top plates, bridged unit to unit
        for left, right in zip(positions, positions[1:]):
            bridge(canvas, "met4", left, right, capm_y, top_plate)
        if stack and index is not None:
            drops.setdefault(index, []).append(upper_row(canvas, upper, upper_plate, positions[1:-1], capm_y,
                                                         trunks[index], index))
        strip = Box(row_x0, base + rows_band.strip.y0, row_x1, base + rows_band.strip.y1)
        bottom_strip = Box(row_x0, base + rows_band.bottom.y0, row_x1, base + rows_band.bottom.y1)
        # each end dummy ties its plates to the row's top net and down to the strip
        for x, outward in ((positions[0], -1), (positions[-1], 1)):
            tie(canvas, x, outward, width, capm_y, top_plate, strip)
        # the bottom plate to its strip between units; the plate and the strip are the via's pads
        for column in range(columns - 1):
            cut(canvas, "via2", positions[column + 1] + width + tech.snap_down(gap // 2), base + rows_band.via2)
        bands.append((index, strip, bottom_strip, base))
        if row_geometry is not None:
            mos_row(canvas, array, paths, placements, rows_band, base, strip)

    # strips reach their trunk on their capacitor's side, or the ring on a dummy row
    content = canvas.bbox()
    content = Box(min(content.x0, *(box.x0 for box in trunks.values())), content.y0,
                  max(content.x1, *(box.x1 for box in trunks.values())), content.y1)
    ring = guardring.guardring(canvas, content, "ptap")
    for index, strip, bottom_strip, base in bands:
        top = BODY if index is None else array.capacitors[index].top
        if index is None or top == BODY:
            canvas.box("met1", Box(ring.tap.x0, strip.y0, ring.tap.x1, strip.y1))
        if array.part == "nlvt":
            # one p implant from the ring across the row's tap, where two would come too close
            implant = Box(ring.tap.x0, strip.y0, ring.tap.x1, strip.y1).grown(0, tech.IMPLANT_OVER_TAP)
            canvas.box("psdm", implant if strip.y0 > content.y0 + tech.IMPLANT_OVER_TAP else
                       Box(implant.x0, ring.tap.y0, implant.x1, implant.y1))
        if index is None:
            canvas.box("met2", Box(ring.tap.x0, bottom_strip.y0, ring.tap.x1, bottom_strip.y1))
            for x in ((ring.tap.x0 + ring.inner.x0) // 2, (ring.tap.x1 + ring.inner.x1) // 2):
                canvas.via("met1", "met2", x, tech.snap_down((bottom_strip.y0 + bottom_strip.y1) // 2))
            continue
        trunk = trunks[index]
        reach = Box(min(trunk.x0, strip.x0), 0, max(trunk.x1, strip.x1), 1)
        if top != BODY:
            canvas.box("met1", Box(reach.x0, strip.y0, reach.x1, strip.y1))
        canvas.box("met2", Box(reach.x0, bottom_strip.y0, reach.x1, bottom_strip.y1))
        if top == BODY:
            canvas.box("met1", strip)
        canvas.box("met2", bottom_strip)
    # every trunk spans all used rows, so each capacitor carries the same wiring
    used_bands = [item for item in bands if item[0] is not None]
    low, high = used_bands[0], used_bands[-1]
    for index, capacitor in enumerate(array.capacitors):
        trunk = trunks[index]
        bottom_trunk = Box(trunk.x0, low[2].y0, trunk.x1, high[2].y1)
        for pad in drops.get(index, []):
            bottom_trunk = bottom_trunk.union(Box(trunk.x0, pad.y0, trunk.x1, pad.y1))
        canvas.box("met2", bottom_trunk)
        canvas.port(capacitor.bottom, "met2", bottom_trunk)
        if capacitor.top != BODY:
            top_trunk = Box(trunk.x0, low[1].y0, trunk.x1, high[1].y1)
            canvas.box("met1", top_trunk)
            canvas.port(capacitor.top, "met1", top_trunk)
    canvas.port(BODY, "met1", ring.top)
    return Drawn(canvas, columns, used)


def upper_row(canvas, upper, plate, positions, capm_y, trunk, index):
    """A row's cap_mim_m3_2 over its used units, their met5 bridged, and a met5 strip to the capacitor's trunk.

    Returns the met2 pad of the via stack that takes the met5 down to the trunk."""
    for x in positions:
        canvas.instance(upper, x, capm_y)
    for left, right in zip(positions, positions[1:]):
        bridge(canvas, "met5", left, right, capm_y, plate)
    middle = capm_y + tech.snap_down((plate.y0 + plate.y1) // 2)
    x = tech.snap_down((trunk.x0 + trunk.x1) // 2)
    reach = positions[0] + plate.x0 if index == 0 else positions[-1] + plate.x1
    # via4's own met5 pad is narrower than met5's least width, so the strip runs past it and a wide pad covers it
    rules = tech.CUT_RULES["via4"]
    width = tech.WIDTH["met5"]
    height = tech.snap_up(-(-tech.AREA["met5"] // width))
    far = x - width // 2 if index == 0 else x + width // 2
    canvas.box("met5", Box(min(far, reach), middle - width // 2, max(far, reach), middle + width // 2))
    canvas.box("met5", Box.around(x, middle, width, height))
    cut(canvas, "via4", x, middle)
    canvas.box("met4", Box.around(x, middle, rules["size"] + 2 * rules["below"][0], rules["size"] + 2 * rules["below"][0]))
    return canvas.via("met2", "met4", x, middle)["met2"]


def cut(canvas, name, x, y):
    size = tech.CUT_RULES[name]["size"]
    canvas.box(name, Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size))


def tie(canvas, x, outward, width, capm_y, top_plate, strip):
    """An end dummy's top plate to its own bottom plate outside the capm, and on down to the row's strip."""
    size = tech.CUT_RULES["via3"]["size"]
    edge = x if outward < 0 else x + width
    via_x = edge + outward * (tech.VIA3_FROM_CAPM + size // 2)
    via_y = capm_y + top_plate.y0 + TIE_HEIGHT
    cut(canvas, "via3", via_x, via_y)
    cut(canvas, "via2", via_x, via_y)
    plate_edge = x + (top_plate.x0 if outward < 0 else top_plate.x1)
    reach = via_x + outward * (size // 2 + tech.CUT_RULES["via3"]["above"][0])
    canvas.box("met4", Box(min(plate_edge, reach), via_y - TIE_HEIGHT, max(plate_edge, reach), via_y + TIE_HEIGHT))
    canvas.wire("met2", [(via_x, via_y + size // 2 + TIE_OVER_VIA2 - 150), (via_x, strip.center[1])], 300)
    canvas.via("met1", "met2", via_x, strip.center[1])


def bridge(canvas, layer, left, right, capm_y, plate):
    """A top plate to the next unit's, as tall as the plates.

    A lower bridge leaves two short pieces within 0.4 um of the plates' wide metal, which Magic's met4.5a refuses."""
    canvas.box(layer, Box(left + plate.x1, capm_y + plate.y0, right + plate.x0, capm_y + plate.y1))


def diffusion_gaps(array, placements):
    """Neighbouring devices' diffusions keep difftap.3 apart unless two varactors share a contact; the refusal
    says how short L must be."""
    shorter = 0
    for (_, left, left_shift), (_, right, right_shift) in zip(placements, placements[1:]):
        if left.contacts[-1].moved(left_shift, 0) == right.contacts[0].moved(right_shift, 0):
            continue
        gap = right.diffusion.x0 + right_shift - (left.diffusion.x1 + left_shift)
        if gap < tech.DIFFTAP_SPACE:
            # each device is centred on its unit, so each nm of L takes a nm off the gap; L goes in 10 nm steps
            step = 2 * tech.GRID
            shorter = max(shorter, -(-(tech.DIFFTAP_SPACE - gap) // step) * step)
    if shorter:
        raise DrawError(f"{array.name}: the MOS parts' diffusions come closer than {tech.DIFFTAP_SPACE} nm; "
                        f"shorten L to at most {(tech.nm(array.finger[1]) - shorter) / 1000:.3f} um")


def mos_row(canvas, array, paths, placements, rows_band, base, strip):
    """The row's MOS parts and its end dummies, their contacts down to the strip and their gates."""
    for index, (path, geometry, shift) in enumerate(placements):
        lift = base + rows_band.diffusion - geometry.diffusion.y0
        canvas.place(paths[path], shift, lift)
        contacts = [box.moved(shift, lift) for box in geometry.contacts]
        pads = [box.moved(shift, lift) for box in geometry.gates]
        for contact in contacts:
            canvas.box("met1", Box(contact.x0, strip.y1 - 10, contact.x1, contact.y0 + 10))
        if index in (0, len(placements) - 1):
            # an end dummy's gate joins its other terminal above the diffusion, clear of the capm, and each
            # contact's metal rises to it in the gap
            top = geometry.diffusion.y1 + lift
            for contact in contacts:
                canvas.box("met1", Box(contact.x0, contact.y1 - 10, contact.x1, top + 10))
            canvas.box("met1", Box(contacts[0].x0, top, contacts[-1].x1, pads[0].y1))
            continue
        for pad in pads:
            canvas.via("met1", "met2", tech.snap_down((pad.x0 + pad.x1) // 2), tech.snap_down((pad.y0 + pad.y1) // 2),
                       columns=2 if pad.width >= 700 else 1)
    # the row's tap, under its strip
    first, last = placements[0], placements[-1]
    diffusion_x0 = first[1].diffusion.x0 + first[2]
    diffusion_x1 = last[1].diffusion.x1 + last[2]
    # one implant and one threshold layer along the row, where the devices' own would leave narrow gaps
    diffusion_y0 = base + rows_band.diffusion
    diffusion_y1 = diffusion_y0 + first[1].diffusion.height
    canvas.box("psdm" if array.part == "plvt" else "nsdm",
               Box(diffusion_x0, diffusion_y0, diffusion_x1, diffusion_y1).grown(tech.IMPLANT_OVER_TAP))
    if array.part in ("nlvt", "plvt"):
        canvas.box("lvtn", Box(diffusion_x0 + LVTN_INSIDE, diffusion_y0 - LVTN_OVER, diffusion_x1 - LVTN_INSIDE,
                               diffusion_y1 + LVTN_OVER))
    tap = Box(tech.snap_down(diffusion_x0), strip.y0, tech.snap_up(diffusion_x1), strip.y1)
    canvas.box("tap", tap)
    canvas.box("li", tap)
    canvas.box("psdm" if array.part == "nlvt" else "nsdm", tap.grown(tech.IMPLANT_OVER_TAP))
    guardring.cut_row(canvas, "licon", Box(tap.x0 + tech.TAP_CONTACT_END, tap.y0, tap.x1 - tech.TAP_CONTACT_END, tap.y1),
                      along_x=True)
    guardring.cut_row(canvas, "mcon", tap.grown(-60, 0), along_x=True)
    well = Box(tech.snap_down(diffusion_x0 - tech.NWELL_OVER_PDIFF), tap.y0 - tech.NWELL_OVER_NTAP,
               tech.snap_up(diffusion_x1 + tech.NWELL_OVER_PDIFF), diffusion_y1 + tech.NWELL_OVER_PDIFF)
    if array.part == "plvt":
        canvas.box("nwell", well)
    if array.part == "varlvt":
        # every varactor's well is on VSS, so each row's well reaches the next row's and they merge; the well must
        # also pass the gate's poly by varac.5, which the generator's own well does not
        poly_top = max(geometry.bbox.y1 + base + rows_band.diffusion - geometry.diffusion.y0 for _, geometry, _ in placements)
        top = max(base + rows_band.pitch - tech.NWELL_OVER_NTAP, poly_top + VARACTOR_WELL_OVER_POLY)
        canvas.box("nwell", Box(well.x0, well.y0, well.x1, tech.snap_up(top)))
        # one n implant from the tap strip up over the varactors
        canvas.box("nsdm", Box(tap.x0, tap.y0, tap.x1, diffusion_y1).grown(tech.IMPLANT_OVER_TAP))
