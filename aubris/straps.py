"""Strap and contact resistance of the drawn sense bank."""

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# Keep the solver on one thread, because the cores are shared with simulations
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

R_UNIT = 3000.0
MSB_BUDGET = 0.030
BRANCHES = 8

# Unit current at full scale: vref's 0.15 V across a unit
UNIT_AMPS = 0.15 / R_UNIT

# GDS layers, as the PDK's KLayout and Magic layer maps give them
CONDUCTORS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
DRAWN, LABEL_TYPES = 20, (5, 16, 20)
CUTS = {
    "licon": ((66, 44), None, "li1"),
    "mcon": ((67, 44), "li1", "met1"),
    "via": ((68, 44), "met1", "met2"),
    "via2": ((69, 44), "met2", "met3"),
    "via3": ((70, 44), "met3", "met4"),
}
POLY, POLY_RESISTOR, DIFF, TAP = (66, 20), (66, 13), (65, 20), (65, 44)

# Net tie marker: Magic extracts met3 under met3.res as res_generic_m3
TIES = {"met3": (70, 13)}

# Nominal sheet resistance in Ohm/sq and cut resistance in Ohm, from SkyWater
# SKY130 PDK documentation, Parasitic Layout Extraction, Resistance Values
SHEET = {"li1": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT = {"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "licon_ndiff": 185.0, "licon_pdiff": 585.0}

# The kit's res_high_po model already holds the heads: its rhead (345.8 Ohm um
# over the width, about 220 Ohm at w 1.41) sits in series with the body, and
# the Parasitic Extraction Table of the same documentation lists licon, mcon,
# poly and li as modelled for the precision poly resistor, with only the vias
# and metal above left to extraction. So the licon on a head (152 Ohm a cut)
# is never added, and the li1 and mcon over a head are joined to the unit's
# terminal without resistance. Straps start at the met1 over the head, or
# where li1 leaves it.

# Cuts of one array farther apart than this along the array become separate
# nodes, so a row of cuts stitching two straps is not lumped at its middle
CHUNK = 2.0
SAME = 1e-6


class StrapError(ValueError):
    """The drawn geometry or the extracted netlist cannot give the network."""


def say(text):
    print(text, flush=True)


@dataclass
class Unit:
    branch: int
    index: int
    centre: tuple
    top: int
    bottom: int


@dataclass
class Tie:
    layer: str
    box: tuple
    sides: dict


@dataclass
class Network:
    resistors: list
    units: list
    source: dict
    body: dict
    ports: dict
    nets: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)


class Joins:
    def __init__(self):
        self.parent = []

    def new(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


class Index:
    """Rectangles of one layer, found by the points they cover."""

    def __init__(self, boxes, pitch=10.0):
        self.boxes = np.asarray(boxes, dtype=float).reshape(-1, 4)
        self.pitch = pitch
        self.cells = defaultdict(list)
        for number, (x0, y0, x1, y1) in enumerate(self.boxes):
            for i in range(int(np.floor(x0 / pitch)), int(np.floor(x1 / pitch)) + 1):
                for j in range(int(np.floor(y0 / pitch)), int(np.floor(y1 / pitch)) + 1):
                    self.cells[i, j].append(number)

    def at(self, x, y):
        near = self.cells.get((int(np.floor(x / self.pitch)), int(np.floor(y / self.pitch))), [])
        return [n for n in near if self.boxes[n, 0] - SAME <= x <= self.boxes[n, 2] + SAME
                and self.boxes[n, 1] - SAME <= y <= self.boxes[n, 3] + SAME]

    def touching(self):
        seen = set()
        for members in self.cells.values():
            for a in range(len(members)):
                for b in range(a + 1, len(members)):
                    pair = (min(members[a], members[b]), max(members[a], members[b]))
                    if pair in seen:
                        continue
                    seen.add(pair)
                    first, second = self.boxes[pair[0]], self.boxes[pair[1]]
                    x0, y0 = max(first[0], second[0]), max(first[1], second[1])
                    x1, y1 = min(first[2], second[2]), min(first[3], second[3])
                    if x1 >= x0 - SAME and y1 >= y0 - SAME and (x1 - x0 > SAME or y1 - y0 > SAME):
                        yield pair, (x0, y0, x1, y1)


def boxes_of(cell, layer, datatype):
    found = []
    for polygon in cell.get_polygons(layer=layer, datatype=datatype):
        points = np.round(polygon.points, 4)
        x0, y0 = points.min(axis=0)
        x1, y1 = points.max(axis=0)
        if len(points) != 4 or not all(
            (p[0] in (x0, x1)) and (p[1] in (y0, y1)) for p in points
        ):
            raise StrapError(f"layer {layer}/{datatype}: a shape near ({x0:.3f}, {y0:.3f}) is not a rectangle")
        found.append((x0, y0, x1, y1))
    return found


def read_layout(path, cell_name=None):
    import gdstk

    path = Path(path)
    if not path.exists():
        raise StrapError(f"{path}: missing")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise StrapError(f"{path}: unreadable ({error})") from error
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise StrapError(f"{path}: {len(tops)} candidate top cells, name one")
    return tops[0]


def build(cell, lane=None, whole=()):
    """Resistor network of every strap, cut and unit head, from the drawn rectangles.

    A rectangle is a line along its longer side, with its ports joined across
    its width, unless lane (um) is given: a wider rectangle is then split into
    lanes of at most that width, joined across at every port. A rectangle
    labelled with a name in whole is taken as its port without resistance.
    A rectangle exactly under a net tie marker is a tie: it carries no
    segment, and its two abutting sides are kept as nodes of their own nets.
    """
    joins = Joins()
    resistors = []

    # Read rectangles
    metal = {name: Index(boxes_of(cell, number, DRAWN)) for name, number in CONDUCTORS.items()}
    poly = Index(boxes_of(cell, *POLY))
    bodies = Index(boxes_of(cell, *POLY_RESISTOR))
    diff = Index(boxes_of(cell, *DIFF))
    tap = Index(boxes_of(cell, *TAP))
    say(f"read {sum(len(i.boxes) for i in metal.values())} strap rectangles and {len(bodies.boxes)} resistor bodies")

    # Find the net ties
    ties = {}
    for layer, marker in TIES.items():
        for x0, y0, x1, y1 in boxes_of(cell, *marker):
            under = metal[layer].at(0.5 * (x0 + x1), 0.5 * (y0 + y1))
            exact = [n for n in under if np.allclose(metal[layer].boxes[n], (x0, y0, x1, y1), atol=SAME)]
            if len(exact) != 1:
                raise StrapError(f"net tie marker at ({x0:.2f}, {y0:.2f}) covers {len(exact)} {layer} rectangles "
                                 "exactly, not one")
            ties[layer, exact[0]] = (x0, y0, x1, y1)
    if ties:
        say(f"found {len(ties)} net ties")

    # Find the units and their heads
    heads = []
    for number, (x0, y0, x1, y1) in enumerate(bodies.boxes):
        owners = poly.at(0.5 * (x0 + x1), 0.5 * (y0 + y1))
        if len(owners) != 1:
            raise StrapError(f"resistor body at ({x0:.2f}, {y0:.2f}) lies on {len(owners)} poly shapes")
        px0, py0, px1, py1 = poly.boxes[owners[0]]
        if (y1 - y0) >= (x1 - x0):
            zones = [(px0, py0, px1, y0), (px0, y1, px1, py1)]
        else:
            zones = [(px0, py0, x0, py1), (x1, py0, px1, py1)]
        for zone in zones:
            if min(zone[2] - zone[0], zone[3] - zone[1]) <= 0:
                raise StrapError(f"resistor body at ({x0:.2f}, {y0:.2f}) has no poly head at one end")
        heads.append([number, zones, [None, None]])
    head_of = {}
    head_boxes = Index([zone for _, zones, _ in heads for zone in zones])

    ports = defaultdict(list)

    def port(layer, box, x, y, extent=None):
        node = joins.new()
        ports[layer, box].append((x, y, node, extent or (x, y, x, y)))
        return node

    # Group cuts into arrays joining one pair of shapes
    source_cuts = []
    body_cuts = []
    for cut, ((layer, datatype), lower, upper) in CUTS.items():
        groups = defaultdict(list)
        for x0, y0, x1, y1 in boxes_of(cell, layer, datatype):
            x, y = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
            above = metal[upper].at(x, y)
            if not above:
                continue
            below = metal[lower].at(x, y) if lower else []
            if any((upper, n) in ties for n in above) or any((lower, n) in ties for n in below):
                raise StrapError(f"a {cut} cut at ({x:.2f}, {y:.2f}) lands on a net tie")
            if lower is None:
                zone = head_boxes.at(x, y)
                if zone:
                    key = ("head", zone[0])
                elif diff.at(x, y):
                    key = ("diff", diff.at(x, y)[0])
                elif tap.at(x, y):
                    key = ("tap", tap.at(x, y)[0])
                else:
                    continue
            else:
                if not below:
                    continue
                key = (lower, below[0])
            groups[key, above[0]].append((x, y, 0.5 * (x1 - x0), 0.5 * (y1 - y0)))
        for ((kind, below), above), points in groups.items():
            for chunk in chunks(points):
                chunk = np.asarray(chunk)
                x, y = np.mean(chunk[:, :2], axis=0)
                extent = (*np.min(chunk[:, :2] - chunk[:, 2:], axis=0), *np.max(chunk[:, :2] + chunk[:, 2:], axis=0))
                top = port(upper, above, x, y, extent)
                if kind == "head":
                    unit, end = divmod(below, 2)
                    if heads[unit][2][end] is None:
                        heads[unit][2][end] = top
                    joins.join(heads[unit][2][end], top)
                    continue
                if kind == "diff":
                    node = joins.new()
                    resistors.append((node, top, CUT["licon_ndiff"] / len(chunk), "contact"))
                    source_cuts.append((node, len(chunk)))
                    continue
                if kind == "tap":
                    node = joins.new()
                    resistors.append((node, top, CUT["licon_pdiff"] / len(chunk), "contact"))
                    body_cuts.append((node, len(chunk)))
                    continue
                bottom = port(kind, below, x, y, extent)
                zone = head_boxes.at(x, y)
                if cut == "mcon" and zone:
                    head_of.setdefault(zone[0], []).extend([bottom, top])
                else:
                    resistors.append((bottom, top, CUT[cut] / len(chunk), "contact"))

    # Join shapes of one layer where they overlap or abut
    for layer, index in metal.items():
        for (first, second), overlap in index.touching():
            x, y = 0.5 * (overlap[0] + overlap[2]), 0.5 * (overlap[1] + overlap[3])
            tied = (layer, first) in ties or (layer, second) in ties
            if tied and min(overlap[2] - overlap[0], overlap[3] - overlap[1]) > SAME:
                raise StrapError(f"{layer} at ({x:.2f}, {y:.2f}) runs under a net tie marker")
            node = port(layer, first, x, y, overlap)
            ports[layer, second].append((x, y, node, overlap))

    # Attach labels
    # Every label of a port is the port itself, so several vss labels are
    # joined without resistance, as the level above must join them. A label
    # lands across its strap's width, as a strap from above would.
    labels = defaultdict(list)
    ideal = set()
    for label in cell.get_labels():
        layer = next((name for name, number in CONDUCTORS.items() if number == label.layer), None)
        if layer is None or label.texttype not in LABEL_TYPES:
            continue
        x, y = label.origin
        under = metal[layer].at(x, y)
        if not under:
            raise StrapError(f"label {label.text} at ({x:.2f}, {y:.2f}) is on no {layer} shape")
        if any((layer, n) in ties for n in under):
            raise StrapError(f"label {label.text} at ({x:.2f}, {y:.2f}) is on a net tie")
        x0, y0, x1, y1 = metal[layer].boxes[under[0]]
        line = (x, y0, x, y1) if (x1 - x0) >= (y1 - y0) else (x0, y, x1, y)
        labels[label.text.strip().lower()].append(port(layer, under[0], x, y, line))
        if label.text.strip().lower() in whole:
            ideal.add((layer, under[0]))

    # Cut each rectangle into segments between its ports
    tie_sides = {}
    for (layer, box), found in ports.items():
        if (layer, box) in ties:
            tie_sides[layer, box] = sides(joins, ties[layer, box], found)
            continue
        if (layer, box) in ideal:
            for item in found[1:]:
                joins.join(found[0][2], item[2])
            continue
        resistors.extend(segments(joins, layer, metal[layer].boxes[box], found, lane))

    # Join the li1 and mcon over each head to the unit's terminal
    for number, found in ports.items():
        layer, box = number
        if layer != "li1":
            continue
        for x, y, node, _ in found:
            zone = head_boxes.at(x, y)
            if zone:
                head_of.setdefault(zone[0], []).append(node)
    for zone, nodes in head_of.items():
        unit, end = divmod(zone, 2)
        if heads[unit][2][end] is None:
            raise StrapError(f"resistor head {zone} carries li1 but no licon")
        for node in nodes:
            joins.join(heads[unit][2][end], node)

    # Find nets and name them by their labels
    roots = {}
    graph = defaultdict(set)
    for a, b, _, _ in resistors:
        a, b = joins.find(a), joins.find(b)
        graph[a].add(b)
        graph[b].add(a)
    net_of = {}
    for start in list(graph) + [joins.find(n) for nodes in labels.values() for n in nodes]:
        if start in net_of:
            continue
        net_of[start] = start
        stack = [start]
        while stack:
            node = stack.pop()
            for other in graph[node]:
                if other not in net_of:
                    net_of[other] = start
                    stack.append(other)
    for text, nodes in labels.items():
        for node in nodes:
            net = net_of[joins.find(node)]
            if roots.get(net, text) != text:
                raise StrapError(f"labels {roots[net]} and {text} are shorted")
            roots[net] = text

    def net_name(node):
        node = joins.find(node)
        return roots.get(net_of.get(node, node))

    # Name each tie's sides by their nets
    found_ties = []
    for key, box in ties.items():
        if key not in tie_sides:
            raise StrapError(f"net tie at ({box[0]:.2f}, {box[1]:.2f}) touches no {key[0]}")
        names = [net_name(node) for node in tie_sides[key]]
        if None in names or names[0] == names[1]:
            raise StrapError(f"net tie at ({box[0]:.2f}, {box[1]:.2f}) joins {names[0]} and {names[1]}, "
                             "not two labelled nets")
        found_ties.append(Tie(key[0], box, dict(zip(names, tie_sides[key]))))

    # Sort units into branches by the nets of their heads
    units = []
    for number, _, ends in heads:
        x0, y0, x1, y1 = bodies.boxes[number]
        if None in ends:
            raise StrapError(f"resistor at ({x0:.2f}, {y0:.2f}) has a head with no contact to li1")
        on = [net_name(end) for end in ends]
        if on == ["vss", "vss"]:
            continue
        if "vss" not in on:
            raise StrapError(f"resistor at ({x0:.2f}, {y0:.2f}) joins {on[0]} and {on[1]}, not vss")
        top = ends[1 - on.index("vss")]
        found = re.fullmatch(r"tap(\d)", on[1 - on.index("vss")] or "")
        if not found:
            raise StrapError(f"resistor at ({x0:.2f}, {y0:.2f}) joins vss to an unlabelled collector")
        units.append(Unit(int(found.group(1)), 0, (0.5 * (x0 + x1), 0.5 * (y0 + y1)), top, ends[on.index("vss")]))
    counts = defaultdict(int)
    for unit in sorted(units, key=lambda u: (u.branch, u.centre[1], u.centre[0])):
        unit.index = counts[unit.branch]
        counts[unit.branch] += 1
    for branch, count in counts.items():
        if count != 2 ** branch:
            raise StrapError(f"branch {branch} has {count} units, not {2 ** branch}")

    # Join each branch's source contacts and body ties to one node of the branch
    source, body = {}, {}
    for cuts, where in ((source_cuts, source), (body_cuts, body)):
        for node, count in cuts:
            found = re.fullmatch(r"tap(\d)", net_name(node) or "")
            if found:
                branch = int(found.group(1))
                if branch in where:
                    joins.join(where[branch], node)
                else:
                    where[branch] = node
    for branch in counts:
        if branch not in source:
            raise StrapError(f"branch {branch}: no source contact on its collector")

    # Collapse joined nodes
    merged = [(joins.find(a), joins.find(b), value, kind) for a, b, value, kind in resistors]
    merged = [item for item in merged if item[0] != item[1]]
    for unit in units:
        unit.top, unit.bottom = joins.find(unit.top), joins.find(unit.bottom)
    network = Network(
        resistors=merged,
        units=sorted(units, key=lambda u: (u.branch, u.index)),
        source={b: joins.find(n) for b, n in source.items()},
        body={b: joins.find(n) for b, n in body.items()},
        ports={text: sorted({joins.find(n) for n in nodes}) for text, nodes in labels.items()},
        ties=[Tie(t.layer, t.box, {net: joins.find(n) for net, n in t.sides.items()}) for t in found_ties],
    )
    network.nets = {node: net_name(node) for a, b, _, _ in merged for node in (a, b)}
    if "vss" not in network.ports:
        raise StrapError("no vss label")
    before = len(network.resistors)
    reduce(network)
    say(f"network of {before} resistors folded to {len(network.resistors)}")
    return network


def sides(joins, box, found):
    """The nodes of a tie's two abutting sides, which must face each other."""
    x0, y0, x1, y1 = box
    edges = defaultdict(list)
    for _, _, node, (e0, f0, e1, f1) in found:
        for name, hit in (("left", max(e1, x0) - min(e0, x0) < SAME), ("right", max(e1, x1) - min(e0, x1) < SAME),
                          ("bottom", max(f1, y0) - min(f0, y0) < SAME), ("top", max(f1, y1) - min(f0, y1) < SAME)):
            if hit:
                edges[name].append(node)
                break
        else:
            raise StrapError(f"net tie at ({x0:.2f}, {y0:.2f}) is joined away from its sides")
    if set(edges) not in ({"left", "right"}, {"bottom", "top"}):
        joined = ", ".join(sorted(edges)) or "none"
        raise StrapError(f"net tie at ({x0:.2f}, {y0:.2f}) is joined on its sides {joined}, not on two facing ones")
    for nodes in edges.values():
        for node in nodes[1:]:
            joins.join(nodes[0], node)
    return [edges[name][0] for name in sorted(edges)]


def segments(joins, layer, box, found, lane=None):
    x0, y0, x1, y1 = box
    along = 0 if (x1 - x0) >= (y1 - y0) else 1
    across = 1 - along
    width = (y1 - y0) if along == 0 else (x1 - x0)
    start, end = (x0, x1) if along == 0 else (y0, y1)
    count = max(1, int(np.ceil(width / lane - SAME))) if lane else 1
    pitch = width / count

    # Place each port on its lane at its position along the rectangle
    found = sorted(found, key=lambda item: item[along])
    positions = []
    for item in found:
        if not positions or item[along] - positions[-1] > SAME:
            positions.append(item[along])
    grid = [[joins.new() for _ in positions] for _ in range(count)]
    step = 0
    for item in found:
        while item[along] - positions[step] > SAME:
            step += 1
        low, high = item[3][across], item[3][across + 2]
        first = min(count - 1, max(0, int((low - box[across]) / pitch)))
        last = min(count - 1, max(first, int((high - box[across]) / pitch)))
        for band in range(first, last + 1):
            joins.join(item[2], grid[band][step])

    # Join positions along each lane, and lanes across at each position
    made = []
    for band in range(count):
        for k in range(1, len(positions)):
            made.append((grid[band][k - 1], grid[band][k], SHEET[layer] * (positions[k] - positions[k - 1]) / pitch, layer))
    for k, here in enumerate(positions):
        low = positions[k - 1] if k else start
        high = positions[k + 1] if k + 1 < len(positions) else end
        span = 0.5 * (high - low) if 0 < k < len(positions) - 1 else 0.5 * (high - low) + 0.5 * abs(
            (end - here) if k + 1 == len(positions) else (here - start))
        span = max(span, SAME)
        for band in range(1, count):
            made.append((grid[band - 1][k], grid[band][k], SHEET[layer] * pitch / span, layer))
    return made


def chunks(points):
    points = np.asarray(points)
    along = int(np.ptp(points[:, 1]) > np.ptp(points[:, 0]))
    points = points[np.argsort(points[:, along], kind="stable")]
    start, chunk = points[0, along], []
    for point in points:
        if point[along] - start > CHUNK:
            yield chunk
            start, chunk = point[along], []
        chunk.append(point)
    yield chunk


def reduce(network):
    """Fold away inner nodes, keeping every terminal, while the resistor count does not grow.

    A folded node becomes the mesh of its neighbours (the star-mesh
    transform), so the network between the terminals is exact.
    """
    keep = {u.top for u in network.units} | {u.bottom for u in network.units}
    keep |= set(network.source.values()) | set(network.body.values())
    keep |= {node for nodes in network.ports.values() for node in nodes}
    keep |= {node for tie in network.ties for node in tie.sides.values()}
    wanted = {network.nets.get(node) for node in keep} - {None}
    wanted = {net for net in wanted if net == "vss" or re.fullmatch(r"tap\d", net)}
    wanted |= {net for tie in network.ties for net in tie.sides}
    links = defaultdict(dict)
    for a, b, value, _ in network.resistors:
        if network.nets.get(a) not in wanted:
            continue
        conductance = 1.0 / value
        links[a][b] = links[a].get(b, 0.0) + conductance
        links[b][a] = links[b].get(a, 0.0) + conductance
    queue = [node for node in links if node not in keep]
    while queue:
        node = queue.pop()
        if node in keep or node not in links:
            continue
        near = links[node]
        if len(near) > 3:
            pairs = list(near)
            fill = sum(1 for k, a in enumerate(pairs) for b in pairs[k + 1:] if b not in links[a])
            if fill > len(near):
                continue
        total = sum(near.values())
        pairs = list(near.items())
        for k, (a, ga) in enumerate(pairs):
            for b, gb in pairs[k + 1:]:
                links[a][b] = links[a].get(b, 0.0) + ga * gb / total
                links[b][a] = links[a][b]
        for other in near:
            del links[other][node]
            queue.append(other)
        del links[node]
    network.resistors = [(a, b, 1.0 / g, "strap") for a in links for b, g in links[a].items() if a < b]
    return network


def add_conductance(matrix, where, a, b, conductance):
    """Stamp a conductance between two nodes into a nodal matrix; nodes not in where are ground."""
    for first, second in ((a, b), (b, a)):
        if first in where:
            matrix[where[first], where[first]] += conductance
            if second in where:
                matrix[where[first], where[second]] -= conductance


def solve(network, branch, r_unit=R_UNIT):
    """Added resistance of one branch alone, split into its collector and vss parts."""
    units = [u for u in network.units if u.branch == branch]
    if len(units) != 2 ** branch:
        raise StrapError(f"branch {branch}: {len(units)} units found, not {2 ** branch}")
    nets = {f"tap{branch}", "vss"}
    nodes = sorted({n for a, b, _, _ in network.resistors for n in (a, b) if network.nets.get(n) in nets}
                   | {u.top for u in units} | {u.bottom for u in units} | {network.source[branch]})
    ground = set(network.ports["vss"])
    tap = network.ports.get(f"tap{branch}")
    if not tap:
        raise StrapError(f"no tap{branch} label")
    free = [n for n in nodes if n not in ground]
    where = {n: k for k, n in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))

    links = defaultdict(set)

    def stamp(a, b, conductance):
        links[a].add(b)
        links[b].add(a)
        add_conductance(matrix, where, a, b, conductance)

    for a, b, value, _ in network.resistors:
        if a in where or b in where:
            if network.nets.get(a) in nets or network.nets.get(b) in nets:
                stamp(a, b, 1.0 / value)
    for unit in units:
        stamp(unit.top, unit.bottom, 1.0 / r_unit)
    # Check that every node reaches the vss port
    reached, stack = set(ground), list(ground)
    while stack:
        node = stack.pop()
        for other in links.get(node, ()):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    if set(nodes) - reached:
        raise StrapError(f"branch {branch}: {len(set(nodes) - reached)} nodes do not reach the vss port")

    current = np.zeros(len(free))
    current[where[network.source[branch]]] = 1.0
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError as error:
        raise StrapError(f"branch {branch}: singular network ({error})") from error

    def at(node):
        return 0.0 if node in ground else voltage[where[node]]

    top = np.mean([at(u.top) for u in units])
    bottom = np.mean([at(u.bottom) for u in units])
    return {"collector": at(tap[0]) - top, "ground": bottom, "added": at(tap[0]) - top + bottom}


def ports(network, r_unit=R_UNIT, branches=range(BRANCHES), kelvin=False):
    """Resistance matrix of the bank between its NMOS sources and tap labels, with the units in.

    The first ports are the sources of the branches in order and the next ones their tap labels. With
    kelvin, one more port comes last: the vss side of the net tie to vss_sense. Entry (p, q) is the
    voltage at p for 1 A into q, so the branches' shared vss strap shows between them. The second result
    holds, for each unit in branch and index order, the voltage across it for 1 A into each port, so a
    unit's conductance moves entry (p, q) by minus the product of its row's p and q values.
    """
    branches = list(branches)
    units = sorted((u for u in network.units if u.branch in branches), key=lambda u: (u.branch, u.index))
    resistances = np.broadcast_to(np.asarray(r_unit, dtype=float), (len(units),))
    nets = {"vss"} | {f"tap{b}" for b in branches}
    ground = set(network.ports["vss"])
    nodes = sorted({n for a, b, _, _ in network.resistors for n in (a, b) if network.nets.get(n) in nets}
                   | {u.top for u in units} | {u.bottom for u in units}
                   | {network.source[b] for b in branches if b in network.source})
    where = {n: k for k, n in enumerate(n for n in nodes if n not in ground)}
    matrix = np.zeros((len(where), len(where)))

    for a, b, value, _ in network.resistors:
        if network.nets.get(a) in nets or network.nets.get(b) in nets:
            add_conductance(matrix, where, a, b, 1.0 / value)
    for unit, resistance in zip(units, resistances):
        add_conductance(matrix, where, unit.top, unit.bottom, 1.0 / resistance)

    # Solve for 1 A into each port
    terminals = []
    for branch in branches:
        if branch not in network.source:
            raise StrapError(f"branch {branch}: no source contact")
        terminals.append(network.source[branch])
    for branch in branches:
        tap = network.ports.get(f"tap{branch}")
        if not tap:
            raise StrapError(f"no tap{branch} label")
        terminals.append(tap[0])
    if kelvin:
        tie = next((t for t in network.ties if set(t.sides) == {"vss", "vss_sense"}), None)
        if tie is None:
            raise StrapError("no net tie between vss and vss_sense")
        terminals.append(tie.sides["vss"])
    if any(node not in where for node in terminals):
        raise StrapError("a source, tap or Kelvin node lies on the vss port")
    injected = np.zeros((len(where), len(terminals)))
    for column, node in enumerate(terminals):
        injected[where[node], column] = 1.0
    try:
        voltage = np.linalg.solve(matrix, injected)
    except np.linalg.LinAlgError as error:
        raise StrapError(f"singular bank network ({error})") from error

    def at(node):
        return np.zeros(len(terminals)) if node in ground else voltage[where[node]]

    resistance = np.array([at(node) for node in terminals])
    across = np.array([at(u.top) - at(u.bottom) for u in units])
    return resistance, across


def kelvin(network, currents, r_unit=R_UNIT):
    """Potential of each net tie's vss side, and the units' current-weighted mean vss head.

    currents holds the amperes fed into each branch's source. A tie carries no
    current, so the net beyond it reads the potential of its vss side.
    """
    branches = sorted(currents)
    units = [u for u in network.units if u.branch in branches]
    nets = {"vss"} | {f"tap{b}" for b in branches}
    ground = set(network.ports["vss"])
    missing = [b for b in branches if b not in network.source]
    if missing:
        raise StrapError(f"branch {missing[0]}: no source contact")
    nodes = sorted({n for a, b, _, _ in network.resistors for n in (a, b) if network.nets.get(n) in nets}
                   | {u.top for u in units} | {u.bottom for u in units} | {network.source[b] for b in branches})
    where = {n: k for k, n in enumerate(n for n in nodes if n not in ground)}
    matrix = np.zeros((len(where), len(where)))
    for a, b, value, _ in network.resistors:
        if network.nets.get(a) in nets or network.nets.get(b) in nets:
            add_conductance(matrix, where, a, b, 1.0 / value)
    for unit in units:
        add_conductance(matrix, where, unit.top, unit.bottom, 1.0 / r_unit)
    injected = np.zeros(len(where))
    for branch in branches:
        injected[where[network.source[branch]]] += currents[branch]
    try:
        voltage = np.linalg.solve(matrix, injected)
    except np.linalg.LinAlgError as error:
        raise StrapError(f"singular bank network ({error})") from error

    def at(node):
        return 0.0 if node in ground else voltage[where[node]]

    sense = {}
    for tie in network.ties:
        if "vss" in tie.sides:
            sense.update({net: at(tie.sides["vss"]) for net in tie.sides if net != "vss"})
    flows = np.array([(at(u.top) - at(u.bottom)) / r_unit for u in units])
    heads = float(flows @ np.array([at(u.bottom) for u in units]) / flows.sum())
    return sense, heads


def error_lsb(branch, added):
    """Current change at code 2^i in LSB, for the branch's added resistance."""
    weight = 2.0 ** branch
    return -weight * weight * added / (R_UNIT + weight * added)


def budget(branch):
    return MSB_BUDGET * 2.0 ** (7 - branch)


def report(network, branches, check=None):
    """Print each branch's figures, and beside them the added resistance of a finer network."""
    say(f"{'branch':>6} {'units':>5} {'collector':>10} {'ground':>9} {'added':>9} {'lanes':>9} "
        f"{'budget':>8} {'error':>9} {'R':>5}")
    say(f"{'':>6} {'':>5} {'mOhm':>10} {'mOhm':>9} {'mOhm':>9} {'mOhm':>9} {'mOhm':>8} {'LSB':>9} {'':>5}")
    figures = {}
    for branch in branches:
        parts = solve(network, branch)
        added = parts["added"]
        finer = solve(check, branch)["added"] if check else float("nan")
        count = sum(1 for a, b, _, _ in network.resistors if network.nets.get(a) == f"tap{branch}")
        flag = "" if max(abs(added), abs(finer) if check else 0) <= budget(branch) else "  over budget"
        say(f"{branch:>6} {2 ** branch:>5} {1e3 * parts['collector']:>10.3f} {1e3 * parts['ground']:>9.3f} "
            f"{1e3 * added:>9.3f} {1e3 * finer:>9.3f} {1e3 * budget(branch):>8.1f} "
            f"{error_lsb(branch, added):>9.5f} {count:>5}{flag}")
        figures[branch] = dict(parts, error=error_lsb(branch, added), resistors=count, lanes=finer)
    ground = sum(1 for a, b, _, _ in network.resistors if network.nets.get(a) == "vss")
    say(f"vss network: {ground} resistors")

    # Kelvin returns with every branch at its full-scale current
    if network.ties:
        sense, heads = kelvin(network, {b: UNIT_AMPS * 2 ** b for b in branches})
        for net, volts in sense.items():
            say(f"{net} at full scale: {1e6 * volts:.1f} uV, the units' mean vss head {1e6 * heads:.1f} uV")
    return figures


def read_netlist(path):
    """Ports and element lines of the one .subckt in an extracted netlist."""
    path = Path(path)
    if not path.exists():
        raise StrapError(f"{path}: missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StrapError(f"{path}: not one flat .subckt")
    header = lines[starts[0]].split()
    if len(header) < 3:
        raise StrapError(f"{path}: .subckt without ports")
    title = lines[0] if lines and lines[0].startswith("*") else f"* {header[1]}"
    return title, header[1], header[2:], lines[starts[0] + 1:ends[0]]


def terminals(tokens):
    """Split a device line into its name, its nodes and the rest."""
    model = next((k for k, word in enumerate(tokens) if k > 0 and word.startswith("sky130_fd_pr__")), None)
    if model is None:
        raise StrapError(f"device {tokens[0]}: no kit model named")
    return tokens[0], tokens[1:model], tokens[model:]


def node_names(network):
    names = {}
    for text, nodes in network.ports.items():
        for node in nodes:
            names.setdefault(node, text)
    for branch, node in network.source.items():
        names.setdefault(node, f"source{branch}")
    for branch, node in network.body.items():
        names.setdefault(node, f"body{branch}")
    for unit in network.units:
        names.setdefault(unit.top, f"unit{unit.branch}_{unit.index}_top")
        names.setdefault(unit.bottom, f"unit{unit.branch}_{unit.index}_bottom")
    for number, tie in enumerate(network.ties):
        for net, node in tie.sides.items():
            names.setdefault(node, f"tie{number}_{net}")
    counts = defaultdict(int)
    for a, b, _, _ in network.resistors:
        for node in (a, b):
            if node not in names:
                net = network.nets.get(node) or "net"
                names[node] = f"{net}_{counts[net]}"
                counts[net] += 1
    return names


def merge_fingers(lines):
    """Write each set of transistor fingers on the same four nets with the same geometry as one device of m fingers.

    A finger's drain and source may be swapped, with their areas and perimeters. The merged device
    keeps the name of its first finger and gives the count as m, and as mult, which scales the kit's
    mismatch as for that many fingers.
    """
    groups, order, kept = {}, [], []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0].upper() != "X" or len(tokens) < 6 or "fet" not in tokens[5]:
            kept.append(line)
            continue
        name, drain, gate, source, body, model = tokens[:6]
        values = dict(token.split("=", 1) for token in tokens[6:])
        if set(values) - {"ad", "as", "pd", "ps", "w", "l"}:
            raise StrapError(f"{name}: cannot merge a device with {' '.join(sorted(set(values) - {'ad', 'as', 'pd', 'ps', 'w', 'l'}))}")
        forward = (drain, source, values.get("ad"), values.get("as"), values.get("pd"), values.get("ps"))
        reverse = (source, drain, values.get("as"), values.get("ad"), values.get("ps"), values.get("pd"))
        side = min(forward, reverse, key=lambda entry: tuple(str(field) for field in entry))
        key = (side, gate, body, model, values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = [name, 0, side, gate, body, model, values]
            order.append(key)
            kept.append(key)
        groups[key][1] += 1
    merged = []
    for entry in kept:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        name, count, side, gate, body, model, values = groups[entry]
        geometry = [f"{field}={value}" for field, value in zip(("ad", "as", "pd", "ps"), side[2:]) if value is not None]
        geometry += [f"{field}={values[field]}" for field in ("w", "l") if field in values]
        fingers = [f"m={count}", f"mult={count}"] if count > 1 else []
        merged.append(" ".join([name, side[0], gate, side[1], body, model, *geometry, *fingers]))
    return merged


def rewrite(network, extracted, out):
    """Write Magic's netlist again with every unit head and source on its own node of the network."""
    title, name, ports, body = read_netlist(extracted)
    for needed in ["vss"] + [f"tap{b}" for b in {u.branch for u in network.units}]:
        if needed not in ports:
            raise StrapError(f"{extracted}: port {needed} missing")
    names = node_names(network)
    drawn = defaultdict(list)
    for unit in network.units:
        drawn[unit.branch].append(unit)

    # Extracted units of one branch are alike (same model, l and nets), and
    # Magic numbers its devices in no positional order, so the branch's units
    # are given to its drawn positions in the order read. The mapping relies
    # on each unit lying between tap<i> and vss in Magic's netlist, and on the
    # counts agreeing.
    taken = defaultdict(int)
    fingers = defaultdict(int)
    dummies = 0
    written = []
    ties = {frozenset(tie.sides): tie for tie in network.ties}
    tied = set()
    for line in body:
        tokens = line.split()
        # Put each net tie between the network's nodes at its two sides
        generic = any(word.startswith("sky130_fd_pr__res_generic_m") for word in tokens)
        if tokens and tokens[0][0].upper() == "R" and generic:
            device, nodes, rest = terminals(tokens)
            tie = ties.get(frozenset(nodes))
            if len(nodes) != 2 or tie is None:
                raise StrapError(f"{extracted}: {device} joins {' and '.join(nodes)}, which no drawn net tie joins")
            if frozenset(nodes) in tied:
                raise StrapError(f"{extracted}: {device} is a second tie between {' and '.join(nodes)}")
            tied.add(frozenset(nodes))
            written.append(" ".join([device, *(names[tie.sides[n]] for n in nodes), *rest]))
            continue
        if not tokens or not tokens[0][0].upper() == "X":
            written.append(line)
            continue
        device, nodes, rest = terminals(tokens)
        model = rest[0]
        if "res_high_po" in model:
            heads = nodes[:2]
            if heads == ["vss", "vss"]:
                written.append(" ".join([f"XD{dummies}", *nodes, *rest]))
                dummies += 1
                continue
            branches = [int(n[3:]) for n in heads if re.fullmatch(r"tap\d", n)]
            if len(branches) != 1 or "vss" not in heads:
                raise StrapError(f"{extracted}: {device} joins {heads[0]} and {heads[1]}")
            branch = branches[0]
            if taken[branch] >= len(drawn[branch]):
                raise StrapError(f"{extracted}: more units on tap{branch} than drawn ({len(drawn[branch])})")
            unit = drawn[branch][taken[branch]]
            taken[branch] += 1
            nodes = [names[unit.top] if n == f"tap{branch}" else names[unit.bottom] if n == "vss" else n
                     for n in heads] + nodes[2:]
            # Name each unit as the schematic does, so a bench can probe it
            device = f"XR{branch}_{unit.index}"
        elif "fet" in model and len(nodes) == 4:
            for position in (0, 2):
                found = re.fullmatch(r"tap(\d)", nodes[position])
                if found and int(found.group(1)) in network.source:
                    nodes[position] = names[network.source[int(found.group(1))]]
            found = re.fullmatch(r"tap(\d)", nodes[3])
            if found and int(found.group(1)) in network.source:
                branch = int(found.group(1))
                nodes[3] = names[network.body.get(branch, network.source[branch])]
                device = f"XM{branch}_{fingers[branch]}"
                fingers[branch] += 1
        written.append(" ".join([device, *nodes, *rest]))
    for branch, units in drawn.items():
        if taken[branch] != len(units):
            raise StrapError(f"{extracted}: {taken[branch]} units on tap{branch}, {len(units)} drawn")
    for key, tie in ties.items():
        if key not in tied:
            raise StrapError(f"{extracted}: no net tie between {' and '.join(sorted(key))}, which is drawn")

    # Merge parallel fingers
    written = merge_fingers(written)

    # Add the network
    added = [f"Rstrap{k} {names[a]} {names[b]} {value:.9g}" for k, (a, b, value, _) in enumerate(network.resistors)]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([
        title,
        f"* with strap and contact resistance from the drawn geometry ({len(added)} resistors)",
        f".subckt {name} {' '.join(ports)}",
        *written,
        "* Strap and contact network",
        *added,
        f".ends {name}",
        "",
    ]))
    return len(added)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aubris.straps", description=__doc__)
    parser.add_argument("gds", help="drawn sense bank")
    parser.add_argument("--cell", default="sense_bank")
    parser.add_argument("--extracted", help="Magic's capacitance-only netlist of the cell")
    parser.add_argument("--out", help="netlist to write with the network added")
    parser.add_argument("--lane", type=float, help="split straps wider than this (um) into lanes")
    parser.add_argument("--whole", nargs="*", default=[], metavar="PORT",
                        help="take every rectangle labelled PORT as the port itself, without resistance")
    parser.add_argument("--check-lane", type=float, default=1.0,
                        help="lane width (um) of the finer network printed beside the figures, 0 for none")
    options = parser.parse_args(argv)
    if bool(options.extracted) != bool(options.out):
        parser.error("--extracted and --out go together")
    try:
        say(f"reading {options.gds}")
        network = build(read_layout(options.gds, options.cell), options.lane, set(options.whole))
        missing = [b for b in range(BRANCHES) if b not in network.source]
        if missing:
            raise StrapError(f"no branch {', '.join(map(str, missing))} in the drawn bank")
        check = None
        if options.check_lane:
            say(f"building the finer network with {options.check_lane} um lanes")
            check = build(read_layout(options.gds, options.cell), options.check_lane, set(options.whole))
        report(network, range(BRANCHES), check)
        if options.out:
            count = rewrite(network, options.extracted, options.out)
            say(f"wrote {options.out} with {count} resistors added")
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
