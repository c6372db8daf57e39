"""Checks every generated cell must pass before signoff sees it."""

import klayout.db as db

from . import tech


def off_grid(layout, cell):
    """Shapes anywhere under cell with a vertex off the grid, as (layer, shape) text."""
    found = []
    grid = tech.GRID
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            transformed = shape.polygon.transformed(iterator.trans()) if shape.polygon else None
            if transformed is not None:
                points = list(transformed.each_point_hull())
                for hole in range(transformed.holes()):
                    points += list(transformed.each_point_hole(hole))
            elif shape.is_text():
                points = [iterator.trans() * shape.text.trans.disp.to_p()]
            else:
                points = []
            if any(point.x % grid or point.y % grid for point in points):
                found.append(f"{info.layer}/{info.datatype} {shape}")
            iterator.next()
    return found


def small_metal(layout, cell):
    """Merged metal pieces under the least area, such as a generator's lone gate contact (m1.6)."""
    found = []
    for metal in tech.METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(metal)))).merged()
        for polygon in region.each():
            if polygon.area() < tech.AREA[metal]:
                found.append(f"{metal} at {polygon.bbox()} is {polygon.area()} nm2, under {tech.AREA[metal]}")
    return found


def port_problems(layout, cell, ports):
    """Each port needs one label in the top cell, on a metal's label layer, over that metal."""
    problems = []
    metals = {tech.layer(metal)[0]: metal for metal in tech.METALS}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            if info.layer not in metals or info.datatype != tech.LABEL_DATATYPE:
                problems.append(f"label {shape.text.string} on {info.layer}/{info.datatype} is not on metal")
                continue
            labels.setdefault(shape.text.string, []).append((metals[info.layer], shape.text.trans.disp.to_p()))
    for port in ports:
        found = labels.get(port, [])
        if len(found) != 1:
            problems.append(f"port {port} has {len(found)} labels")
            continue
        metal, point = found[0]
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(metal))))
        if not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
            problems.append(f"label {port} at {point} has no {metal} under it")
    for name in labels:
        if name not in ports:
            problems.append(f"label {name} is not a port of {cell.name}")
    return problems


def ring_problems(region, what, count=1):
    """Each closed ring merges into exactly one polygon with exactly one hole."""
    polygons = list(region.merged().each())
    if len(polygons) != count:
        return [f"{what} is {len(polygons)} pieces, the cell has {count} ring{'s' if count > 1 else ''}"]
    found = []
    for polygon in polygons:
        if polygon.holes() != 1:
            found.append(f"{what} at {polygon.bbox()} has {polygon.holes()} holes, a closed ring has one")
    return found


CONDUCTORS = ["tap", "licon", "li", "mcon", "met1", "via1", "met2"]


def connect(layout, cell, conductors, labelled=("li", "met1", "met2")):
    """Nets of a stack of conductors, each joined to the next, named by the labels on the labelled metals."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in conductors}
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions[conductors[-1]])
    for metal in labelled:
        labels = l2n.make_text_layer(layout.layer(*tech.layer(metal, tech.LABEL_DATATYPE)), metal + "_label")
        l2n.connect(regions[metal], labels)
    l2n.extract_netlist()
    return l2n, regions, l2n.netlist().circuit_by_name(cell.name)


def tap_net_problems(layout, cell, bodies):
    """Each guard ring's tap is one net, through its contacts and metal, and the body ports name those nets."""
    if not bodies:
        return ["no body port is named"]
    l2n, regions, circuit = connect(layout, cell, CONDUCTORS)
    tap = regions["tap"]
    names = sorted(net.name for net in circuit.each_net() if not l2n.shapes_of_net(net, tap, True).is_empty())
    if len(names) != len(bodies):
        return [f"the tap is on {len(names)} nets, the cell has {len(bodies)} body ports"]
    if names != sorted(bodies):
        return [f"the tap's nets are {', '.join(repr(name) for name in names)}, "
                f"not the body ports {', '.join(sorted(bodies))}"]
    return []
