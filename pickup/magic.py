"""Transistors from Magic's sky130 generators, one Magic process a build."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech
from .draw import Box


class DeviceError(ValueError):
    pass


def number_name(value):
    """0.35 -> 0p35, 2.0 -> 2, for names that carry sizes."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


@dataclass(frozen=True)
class Device:
    model: str
    width: float   # of one finger, um
    length: float  # um
    fingers: int = 1

    def __post_init__(self):
        if self.model not in tech.MODELS + tech.VARACTORS:
            allowed = ", ".join(tech.MODELS + tech.VARACTORS)
            raise DeviceError(f"model '{self.model}' is not allowed; the specification allows {allowed}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise DeviceError(f"{self.model}: {self.fingers} fingers; a device needs a whole number of at least 1")
        if self.length < tech.MIN_LENGTH_UM - 1e-9:
            raise DeviceError(f"{self.model}: L = {self.length} um is under the specification's {tech.MIN_LENGTH_UM} um")
        if self.width < tech.MIN_WIDTH_UM - 1e-9:
            raise DeviceError(f"{self.model}: W = {self.width} um a finger is under the kit's {tech.MIN_WIDTH_UM} um")
        for what, value in (("W", self.width), ("L", self.length)):
            try:
                tech.nm(value)
            except ValueError as error:
                raise DeviceError(f"{self.model}: {what} {error}") from None

    @property
    def name(self):
        return f"{self.model}_w{number_name(self.width)}_l{number_name(self.length)}_nf{self.fingers}"

    @property
    def is_pmos(self):
        return self.model.startswith("pfet")

    @property
    def is_varactor(self):
        return self.model in tech.VARACTORS


def script(devices, folder):
    lines = ["drc off"]
    for device in devices:
        generator = f"sky130::{tech.KIT_PREFIX}{device.model}"
        lines += [
            f"load {device.name}",
            f"set parameters [{generator}_defaults]",
            f"dict set parameters w {device.width}",
            f"dict set parameters l {device.length}",
            f"dict set parameters nf {device.fingers}",
            # our guard rings replace the generator's; one gate contact a finger, on top
            "dict set parameters guard 0",
            "dict set parameters topc 1",
            "dict set parameters botc 0",
            # no metal1 shield over a varactor's gate, which would come too close to its gate pad
            *(["dict set parameters gshield 0"] if device.is_varactor else []),
            f"{generator}_draw $parameters",
            f"gds write {Path(folder) / (device.name + '.gds')}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magicrc():
    try:
        return tech.kit_file("libs.tech/magic/sky130A.magicrc")
    except tech.KitError as error:
        raise DeviceError(str(error)) from None


def generate(devices, folder):
    """Draws each device not yet in folder, all in one Magic process, and returns the GDS paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    unique = sorted(set(devices), key=lambda device: device.name)
    paths = {device: folder / f"{device.name}.gds" for device in unique}
    missing = [device for device in unique if not paths[device].is_file()]
    if missing:
        tcl = folder / "devices.tcl"
        tcl.write_text(script(missing, folder))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)]
        # stdin closed, so a Tcl error ends Magic instead of leaving it at its prompt
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (folder / "magic.log").write_text(result.stdout + result.stderr)
        absent = [device.name for device in missing if not paths[device].is_file()]
        if result.returncode != 0 or absent:
            raise DeviceError(f"Magic exited {result.returncode} and did not write {', '.join(absent) or 'nothing'}; "
                              f"see {folder / 'magic.log'}")
    return paths


@dataclass
class Geometry:
    """Where the generator put a device's contacts and gate pads, in the device's own nm."""
    bbox: Box
    diffusion: Box
    contacts: list   # met1 strip over each source or drain, left to right
    gates: list      # met1 pad over each finger's gate contact, left to right


def geometry(path, device):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metal = layout.layer(*tech.layer("met1"))
    # a varactor's channel is n-tap in its n-well
    diffusion_layer = layout.layer(*tech.layer("tap" if device.is_varactor else "diff"))
    diffusion = Box.from_db(db.Region(top.begin_shapes_rec(diffusion_layer)).bbox())
    contacts, gates = [], []
    for polygon in db.Region(top.begin_shapes_rec(metal)).merged().each():
        box = Box.from_db(polygon.bbox())
        if box.y0 >= diffusion.y1:
            gates.append(box)
        elif box.y1 <= diffusion.y1 + tech.GRID * 10 and box.y0 >= diffusion.y0 - tech.GRID * 10:
            contacts.append(box)
        else:
            raise DeviceError(f"{device.name}: metal1 at {box} is neither a contact nor a gate pad")
    contacts.sort(key=lambda box: box.x0)
    gates.sort(key=lambda box: box.x0)
    if len(contacts) != device.fingers + 1 or len(gates) != device.fingers:
        raise DeviceError(f"{device.name}: the generator drew {len(contacts)} contacts and {len(gates)} gate pads, "
                          f"expected {device.fingers + 1} and {device.fingers}")
    return Geometry(Box.from_db(top.bbox()), diffusion, contacts, gates)
