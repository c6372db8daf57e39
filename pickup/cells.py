"""From a cell's name and netlisted schematic to its layout."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import checks, magic, netlist, tech
from .primitives import caparray, diffpair, guardring, mirror, switch


class CellError(ValueError):
    pass


@dataclass
class Recipe:
    name: str
    ports: list
    bodies: list     # the nets of every tap
    devices: list = field(default_factory=list)
    draw: object = None   # paths of the devices -> Canvas
    rings: int = 0        # closed tap rings; 0 takes one a body
    strips: int = 0       # straight tap strips besides the rings


def recipe(cell, netlists):
    """What a cell needs drawn and how to draw it, from its netlist in the folder netlists."""
    kind = cell.split("_")[0]
    subcircuit = netlist.read(Path(netlists) / f"{cell}.spice", cell)
    if kind == "mirror":
        sizes = mirror.from_netlist(subcircuit)
        device = sizes.device

        def draw(paths):
            return mirror.draw(sizes, paths[device], magic.geometry(paths[device], device), cell)

        return Recipe(cell, subcircuit.ports, [sizes.body], [device], draw)
    if kind == "diffpair":
        pair = diffpair.from_netlist(subcircuit)
        device = pair.device

        def draw(paths):
            return diffpair.draw(pair, paths[device], magic.geometry(paths[device], device), cell).canvas

        return Recipe(cell, subcircuit.ports, [pair.body], [device], draw)
    if kind == "switch":
        sizes = switch.from_netlist(subcircuit)
        devices = sizes.devices

        def draw(paths):
            return switch.draw(sizes, [paths[device] for device in devices],
                               [magic.geometry(paths[device], device) for device in devices], cell)

        return Recipe(cell, subcircuit.ports, list(sizes.bodies), devices, draw)
    if kind == "caparray":
        array = caparray.from_netlist(subcircuit)
        columns = caparray.choose_columns(array)
        devices = array.devices(columns)

        def draw(paths):
            geometries = [magic.geometry(paths[device], device) for device in devices]
            return caparray.draw(array, [paths[device] for device in devices], geometries, cell, columns).canvas

        rows = sum(array.counts) // columns + 2
        tops = sorted({capacitor.top for capacitor in array.capacitors} - {caparray.BODY}) if array.part == "plvt" else []
        # a row's tap strip, and the varactors' n-tap: one piece under the used units, which share their contacts,
        # and one under each end dummy
        strips = rows * (1 + (3 if array.per_unit else 0)) if devices else 0
        return Recipe(cell, subcircuit.ports, [caparray.BODY] + tops, devices, draw, rings=1, strips=strips)
    if kind == "guardring":
        ring = guardring.from_netlist(subcircuit)
        return Recipe(cell, subcircuit.ports, [ring.body], [], lambda paths: guardring.draw(ring))
    raise CellError(f"{cell}: no generator draws '{kind}' cells")


def library_cells(config):
    """The cells that the signoff configuration lists for the library."""
    path = Path(config)
    if not path.is_file():
        raise CellError(f"{path} is missing")
    with path.open("rb") as handle:
        settings = tomllib.load(handle)
    cells = settings.get("library", {}).get("cells")
    if not cells:
        raise CellError(f"{path} lists no [library] cells")
    return list(cells)


def problems(canvas, ports, bodies, rings=0, strips=0):
    """What our own drawing rules find in a drawn cell: grid, metal area, port labels and closed guard rings."""
    layout, cell = canvas.layout, canvas.cell
    found = checks.off_grid(layout, cell) + checks.small_metal(layout, cell) + checks.port_problems(layout, cell, ports)
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("tap")))).merged()
    closed = db.Region([polygon for polygon in tap.each() if polygon.holes()])
    straight = tap.count() - closed.count()
    if straight != strips:
        found.append(f"the tap has {straight} pieces besides its rings, the cell has {strips} tap strips")
    found += checks.ring_problems(closed if strips else tap, "the guard rings' tap", rings or len(bodies))
    found += checks.tap_net_problems(layout, cell, bodies)
    return found


def build(cells, netlists, devices, out):
    recipes = [recipe(cell, netlists) for cell in cells]
    paths = magic.generate([device for item in recipes for device in item.devices], devices)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for item in recipes:
        canvas = item.draw(paths)
        found = problems(canvas, item.ports, item.bodies, item.rings, item.strips)
        if found:
            raise CellError(f"{item.name}: " + "; ".join(found))
        target = out / f"{item.name}.gds"
        canvas.write(target)
        written.append(target)
    return written
