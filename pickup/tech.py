"""SKY130 layers and the design rules our generators draw to.

Rule names and values are those of the kit's periphery rules, as the KLayout deck
(libs.tech/klayout/drc/sky130A_mr.drc) and Magic's tech file (libs.tech/magic/sky130A.tech) state them.
Lengths are in nm, the database unit of every layout we write.
"""

import os
from pathlib import Path

DBU_UM = 0.001
GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3",
        ("met4", "met5"): "via4"}

# cut size, cut spacing, enclosure below (all sides, one of two adjacent sides) and above
CUT_RULES = {
    "licon": {"size": 170, "space": 170},                                         # licon.1, licon.2
    "mcon": {"size": 170, "space": 190, "below": (0, 0), "above": (30, 60)},      # ct.1, ct.2, ct.4, m1.4, m1.5
    "via1": {"size": 150, "space": 170, "below": (55, 85), "above": (55, 85)},    # via.1a, via.2, via.4a, via.5a, m2.4, m2.5
    "via2": {"size": 200, "space": 200, "below": (40, 85), "above": (65, 65)},    # via2.1a, via2.2, via2.4, via2.5, m3.4
    "via3": {"size": 200, "space": 200, "below": (60, 90), "above": (65, 65)},    # via3.1, via3.2, via3.4, via3.5, m4.3
    "via4": {"size": 800, "space": 800, "below": (190, 190), "above": (310, 310)},  # via4.1, via4.2, via4.4, m5.3
}

# width, spacing and least area of each conductor
WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}  # li.1, m1.1 to m4.1, m5.1
SPACE = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}  # li.3, m1.2 to m4.2, m5.2
AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000,
        "met5": 4000000}                                                          # li.6, m1.6 to m3.6, m4.4a, m5.4 (nm2)
# average current per um of met1 or met2 width, and per via1 cut, at Tj 90 C
# (DCCURRENTDENSITY in the kit's technology LEF for sky130_fd_sc_hd)
STRAP_CURRENT_UA_PER_UM = 2800
VIA1_CURRENT_UA = 290
# metal wider than 3 um needs more room to its neighbours
WIDE_METAL = 3000
WIDE_SPACE = {"met1": 280, "met2": 280}                                             # m1.3ab, m2.3ab

# diffusion, taps, implants and wells
DIFFTAP_SPACE = 270        # difftap.3
TAP_WIDTH = 150            # difftap.1
TAP_CONTACT_END = 120      # licon.7, tap over its contact in one direction
IMPLANT_OVER_TAP = 125     # nsd.5b, psd.5b
NWELL_OVER_NTAP = 180      # difftap.10
NWELL_OVER_PDIFF = 180     # difftap.8
NDIFF_TO_NWELL = 340       # difftap.9
PTAP_TO_NWELL = 130        # difftap.11
NWELL_WIDTH = 840          # nwell.1
NWELL_SPACE = 1270         # nwell.2a
LATCHUP_TAP_DISTANCE = 15000  # LU.2, LU.3

# MIM capacitor (cap_mim_m3_1): capm over a met3 bottom plate, met4 top plate through via3
CAPM_WIDTH = 1000          # capm.1
CAPM_SPACE = 840           # capm.2a
PLATE_SPACE = 1200         # capm.2b, between bottom plates, and from a bottom plate to other met3
PLATE_OVER_CAPM = 140      # capm.3
VIA3_FROM_CAPM = 140       # capm.4 inside, capm.5 outside
# cap_mim_m3_2 stacked over it: cap2m over a met4 bottom plate, met5 top plate through via4
MET4_OVER_CAP2M = 140      # cap2m.3
VIA4_IN_CAP2M = 200        # cap2m.4
VIA3_FROM_CAP2M = 100      # Magic keeps via3 80 nm clear of cap2m

# devices the specification allows
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
# the MOS varactor, a capacitor part under a MIM
VARACTORS = ("cap_var_lvt",)
MIN_LENGTH_UM = 0.35       # the specification's shortest channel
MIN_WIDTH_UM = 0.42        # the generators' wmin, the kit's narrowest finger
KIT_PREFIX = "sky130_fd_pr__"


def layer(name, datatype=None):
    number, default = LAYERS[name]
    return number, default if datatype is None else datatype


def on_grid(value):
    return value % GRID == 0


def snap_down(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -((-value) // GRID) * GRID


def nm(um):
    """Micrometres to integer nm; a value off the 5 nm grid is an error, never rounded away."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or not on_grid(value):
        raise ValueError(f"{um} um is not on the {GRID} nm grid")
    return value


class KitError(ValueError):
    pass


def kit_file(relative):
    """A file of the sky130A kit under $PDK_ROOT; a missing root or file is an error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path
