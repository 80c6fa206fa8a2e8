#!/usr/bin/env python3
# ==================================================================================================
# well_spacing.py: n-well spacing between different nets (NW.b1)
# ==================================================================================================
# Usage: python3 tools/well_spacing.py GDS CELL [--netlist EXTRACTED.spice]
import argparse
import itertools
import json
import math
import os
import sys

import klayout.db as db

# --------------------------------------------------------------------------------------------------
# Layers and rule
# --------------------------------------------------------------------------------------------------
# The kit's numbers, as in layout/kit.py, which needs KLAYOUT_PATH at import and so is not used here.
LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "nSDblock": (7, 21),
    "Metal1":   (8, 0),
    "Metal2":   (10, 0),
    "pSD":      (14, 0),
    "Via1":     (19, 0),
    "Via2":     (29, 0),
    "Metal3":   (30, 0),
    "NWell":    (31, 0),
    "Via3":     (49, 0),
    "Metal4":   (50, 0),
}
PINS = {
    "M1pin": ((8, 2),  "Metal1"),
    "M2pin": ((10, 2), "Metal2"),
    "M3pin": ((30, 2), "Metal3"),
    "M4pin": ((50, 2), "Metal4"),
}

# From the n-tap up to the last labelled metal, as the kit's LVS connects them
CHAIN = ["ntap", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class WellError(Exception):
    pass


def rule_um():
    """NW.b1, the least p-well between n-wells on different nets, from the kit's rule values."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), RULES)
    try:
        with open(path) as handle:
            return float(json.load(handle)["drc_rules"]["NW_b1"])
    except (OSError, ValueError, KeyError) as error:
        raise WellError(f"no NW_b1 in {path}: {error}")


# --------------------------------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------------------------------
def read(path, name):
    if not os.path.isfile(path):
        raise WellError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WellError(f"{path} is no readable layout: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise WellError(f"{path} holds no cell {name}")
    return layout, cell


def port_labels(layout, cell):
    """[(text, drawn metal, point in um)] of the texts on pin layers in the cell's own level."""
    found = []
    for pin, (numbers, metal) in PINS.items():
        index = layout.find_layer(*numbers)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                place = shape.dtext.trans.disp
                found.append((shape.text_string, metal, db.DPoint(place.x, place.y)))
    return found


# --------------------------------------------------------------------------------------------------
# Connectivity
# --------------------------------------------------------------------------------------------------
def extract(layout, cell):
    """The flattened cell's nets from each n-well through its n-taps up to Metal4."""
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    region = {name: l2n.make_layer(layout.layer(*numbers), name) for name, numbers in LAYERS.items()}

    # An n-tap as the kit's LVS derives it: n+ Activ (no pSD) inside NWell, off the gates
    ntap = ((region["Activ"] - region["pSD"] - region["nSDblock"]) & region["NWell"]) - region["GatPoly"]
    l2n.register(ntap, "ntap")
    region["ntap"] = ntap

    for name in ["NWell", "GatPoly", *CHAIN]:
        l2n.connect(region[name])
    l2n.connect(region["NWell"], ntap)
    l2n.connect(region["GatPoly"], region["Cont"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(region[lower], region[upper])
    l2n.extract_netlist()
    return l2n, region


def wells_by_net(layout, cell, path):
    """{port name: merged n-wells}; a well with no n-tap, a tap net with no port label and a well
    joined to two port names are errors."""
    labels = port_labels(layout, cell)
    l2n, region = extract(layout, cell)

    # Port names of each net
    names = {}
    for text, metal, point in labels:
        net = l2n.probe_net(region[metal], point)
        if net is None:
            raise WellError(f"the label {text} at {point} lies on no {metal}")
        names.setdefault(net.cluster_id, set()).add(text)

    # Wells of each net
    circuit = l2n.netlist().circuit_by_name(cell.name)
    wells = {}
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, region["NWell"], True)
        if shapes.is_empty():
            continue
        taps = l2n.shapes_of_net(net, region["ntap"], True)
        for polygon in shapes.merged().each():
            if db.Region(polygon).interacting(taps).is_empty():
                raise WellError(f"the n-well at {box_um(polygon.bbox(), layout.dbu)} in {path} has no n-tap")
        found = sorted(names.get(net.cluster_id, ()))
        where = box_um(shapes.bbox(), layout.dbu)
        if not found:
            raise WellError(f"the n-well at {where} in {path} is tapped by a net with no port label")
        if len(found) > 1:
            raise WellError(f"the n-well at {where} in {path} joins the ports {' and '.join(found)}")
        wells.setdefault(found[0], db.Region()).insert(shapes)
    return {name: region.merged() for name, region in wells.items()}


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


# --------------------------------------------------------------------------------------------------
# Spacing
# --------------------------------------------------------------------------------------------------
def point_to_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def nearest(first, second, limit):
    """(distance in dbu, edge pair) of the closest edges of two regions that are nearer than `limit`
    dbu, or None. KLayout's EdgePair.distance is rounded to whole units, which would lift 1.7996 um
    to 1.800; the distance is taken here in floating point from the reported edges."""
    best = None
    for pair in first.separation_check(second, limit).each():
        a, b = pair.first, pair.second
        distance = min(point_to_edge(a.p1, b), point_to_edge(a.p2, b), point_to_edge(b.p1, a), point_to_edge(b.p2, a))
        if best is None or distance < best[0]:
            best = (distance, pair)
    return best


def spacing(wells, rule):
    """(least distance, its nets and edge pair, [pairs nearer than the rule]) between the wells of
    different nets, distances in dbu."""
    if len(wells) < 2:
        raise WellError(f"n-wells on {len(wells)} net(s) only: no two nets to hold apart")
    extent = db.Region()
    for region in wells.values():
        extent.insert(region)
    reach = 2 * (extent.bbox().width() + extent.bbox().height())

    least, pairs = None, []
    for (name_a, region_a), (name_b, region_b) in itertools.combinations(sorted(wells.items()), 2):
        # Least distance, the search widened until the two nets meet
        limit, found = rule, None
        while found is None and limit <= 2 * reach:
            found = nearest(region_a, region_b, limit)
            limit *= 2
        if found is None:
            raise WellError(f"no distance found between the wells of {name_a} and {name_b}")
        if least is None or found[0] < least[0]:
            least = (found[0], name_a, name_b, found[1])

        # Each pair of wells nearer than the rule
        for polygon_a in region_a.each():
            near = polygon_a.bbox().enlarged(rule, rule)
            for polygon_b in region_b.each():
                if not near.touches(polygon_b.bbox()):
                    continue
                close = nearest(db.Region(polygon_a), db.Region(polygon_b), rule)
                if close is not None:
                    pairs.append((close[0], name_a, polygon_a, name_b, polygon_b))
    pairs.sort(key=lambda pair: pair[0])
    return least, pairs


# --------------------------------------------------------------------------------------------------
# Extracted netlist
# --------------------------------------------------------------------------------------------------
def pmos_bodies(path, name):
    """(ports of the subcircuit NAME, {body net of each PMOS in it}) of a flat SPICE netlist."""
    try:
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise WellError(f"no netlist {path}: {error}")
    ports, bodies, inside = None, set(), False
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif first.startswith(".ends"):
            inside = False
        elif inside and first[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and "pmos" in nodes[-1].lower():
                bodies.add(nodes[3])
    if ports is None:
        raise WellError(f"{path} holds no subcircuit {name}")
    if not bodies:
        raise WellError(f"the subcircuit {name} in {path} holds no PMOS to compare the wells with")
    return ports, bodies


def agree(wells, path, name):
    """The well nets must be ports of the extracted cell and exactly its PMOS bodies."""
    ports, bodies = pmos_bodies(path, name)
    if missing := sorted(set(wells) - set(ports)):
        raise WellError(f"the wells' nets {', '.join(missing)} are no ports of {name} in {path}")
    if sorted(wells) != sorted(bodies):
        raise WellError(f"the PMOS bodies in {path} are on {', '.join(sorted(bodies))}, the wells on "
                        f"{', '.join(sorted(wells))}")
    return f"netlist: the PMOS bodies of {name} in {path} are on the wells' nets, {', '.join(sorted(bodies))}"


# --------------------------------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------------------------------
def measure(path, name, netlist=None):
    """Lines of the report; the figures last, as 'name = number' in um, floored to the unit."""
    rule = rule_um()
    layout, cell = read(path, name)
    dbu = layout.dbu
    wells = wells_by_net(layout, cell, path)
    compared = agree(wells, netlist, name) if netlist is not None else None
    least, pairs = spacing(wells, round(rule / dbu))
    decimals = max(3, math.ceil(-math.log10(dbu) - 1e-9))

    def um(distance):
        return f"{math.floor(distance + 1e-6) * dbu:.{decimals}f}"

    counts = ", ".join(f"{net} {region.count()}" for net, region in sorted(wells.items()))
    lines = [f"well_spacing: {name} in {path}, n-wells by net: {counts}; NW.b1 is {rule:.3f} um"]
    distance, name_a, name_b, pair = least
    lines.append(f"nearest: {name_a} and {name_b}, {um(distance)} um, edges {pair.to_dtype(dbu)}")
    if compared:
        lines.append(compared)
    for distance, name_a, polygon_a, name_b, polygon_b in pairs:
        lines.append(f"NW.b1 pair: {name_a} well {box_um(polygon_a.bbox(), dbu)} and {name_b} well "
                     f"{box_um(polygon_b.bbox(), dbu)}, {um(distance)} um")
    lines.append(f"nw_apart_um = {um(least[0])}")
    lines.append(f"nw_b1_pairs = {len(pairs)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least spacing between n-wells of different nets.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="the cell's extracted netlist, whose PMOS bodies must be the wells' nets")
    args = parser.parse_args(argv)
    try:
        lines = measure(args.gds, args.cell, args.netlist)
    except WellError as error:
        print(f"well_spacing: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
