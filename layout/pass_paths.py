#!/usr/bin/env python3
# Pass stage path resistance

import argparse
import heapq
import math
import os
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
METALS = {
    "li1": ((67, 20), (67, 5)),
    "met1": ((68, 20), (68, 5)),
    "met2": ((69, 20), (69, 5)),
    "met3": ((70, 20), (70, 5)),
    "met4": ((71, 20), (71, 5)),
}
CUTS = {
    "mcon": ((67, 44), "li1", "met1"),
    "via": ((68, 44), "met1", "met2"),
    "via2": ((69, 44), "met2", "met3"),
    "via3": ((70, 44), "met3", "met4"),
}
PATHS = ("vin", "vout")
LOAD_MA = 10.0
LIMIT_MA = 80.0
TILE_UM = 0.5
ARRAY_GAP_UM = 0.4
CARRIED = 0.01
UNNAMED_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "NOISETABLE", "CORRECTIONTABLE", "BEGINEXT")
NAMED_BLOCKS = ("SITE", "VIA", "VIARULE", "NONDEFAULTRULE", "MACRO", "ARRAY")
DEFAULT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


class Refused(Exception):
    pass


# Technology LEF

def read_lef(path):
    """Return {layer: {"type", "rpersq", "resistance", "current"}} from a technology LEF."""
    try:
        with open(path) as lef:
            text = lef.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"cannot read the LEF {path}: {error}")

    layers, current, skipping = {}, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        words = line.replace(";", " ; ").split()
        if not words:
            continue

        # step over the blocks that are not layers, some of which name layers inside
        if skipping is not None:
            if words[0] == "END" and words[1:2] == [skipping]:
                skipping = None
            continue
        if current is None:
            if words[0] == "LAYER" and len(words) >= 2:
                current = words[1]
                layers[current] = {}
            elif words[0] in UNNAMED_BLOCKS:
                skipping = words[0]
            elif words[0] in NAMED_BLOCKS and len(words) >= 2:
                skipping = words[1]
            continue
        if words[0] == "END":
            if len(words) < 2 or words[1] != current:
                raise Refused(f"LEF {path} line {number}: END {' '.join(words[1:2])} inside layer {current}")
            current = None
            continue
        if words[0] == "LAYER":
            raise Refused(f"LEF {path} line {number}: layer {words[1] if len(words) > 1 else ''} opens inside layer {current}")
        entry = layers[current]
        if words[0] == "TYPE" and len(words) >= 2:
            entry["type"] = words[1]
        elif words[:2] == ["RESISTANCE", "RPERSQ"]:
            entry["rpersq"] = lef_number(words, 2, path, number)
        elif words[0] == "RESISTANCE":
            entry["resistance"] = lef_number(words, 1, path, number)
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            if len(words) > 2 and words[2] in ("WIDTH", "CUTAREA"):
                raise Refused(f"LEF {path} line {number}: a DCCURRENTDENSITY table for {current} is not read")
            entry["current"] = lef_number(words, 2, path, number)
    if current is not None:
        raise Refused(f"LEF {path} ends inside layer {current}")
    if skipping is not None:
        raise Refused(f"LEF {path} ends inside block {skipping}")
    if not layers:
        raise Refused(f"LEF {path} holds no LAYER")
    return layers


def lef_number(words, index, path, number):
    try:
        value = float(words[index])
        if words[index + 1] != ";" or not math.isfinite(value) or value <= 0:
            raise ValueError
    except (IndexError, ValueError):
        raise Refused(f"LEF {path} line {number}: cannot read {' '.join(words)}")
    return value


# Layout and nets

def read_layout(path):
    if not os.path.isfile(path):
        raise Refused(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"cannot read the GDS {path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat_region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def labels(layout, top, name):
    """Return (metal, DPoint) for every label of name on a metal's label layer."""
    found = []
    for metal, (_, label) in METALS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        for shape in shapes.each():
            if shape.shape().text_string == name:
                point = shape.trans() * shape.shape().text_pos
                found.append((metal, db.DPoint(point.x * layout.dbu, point.y * layout.dbu)))
    return found


def extract(layout, top):
    """Build the connectivity from diffusion to met4 and return the netlist and its layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    diff = l2n.make_layer(layout.layer(*DIFF), "diff")
    poly = l2n.make_layer(layout.layer(*POLY), "poly")
    contact = diff - poly
    l2n.register(contact, "contact")
    licon = l2n.make_layer(layout.layer(*LICON), "licon")
    regions = {"contact": contact, "licon": licon}
    for metal, (drawing, _) in METALS.items():
        regions[metal] = l2n.make_layer(layout.layer(*drawing), metal)
    for cut, (pair, _, _) in CUTS.items():
        regions[cut] = l2n.make_layer(layout.layer(*pair), cut)

    # connect the stack
    for name in ["contact", "li1"] + list(METALS)[1:]:
        l2n.connect(regions[name])
    l2n.connect(contact, licon)
    l2n.connect(licon, regions["li1"])
    for cut, (_, below, above) in CUTS.items():
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    l2n.extract_netlist()
    return l2n, regions


def find_net(l2n, regions, layout, top, name):
    found = labels(layout, top, name)
    if not found:
        raise Refused(f"no {name} label on a metal label layer (67/5 to 71/5)")
    nets = []
    for metal, point in found:
        net = l2n.probe_net(regions[metal], point)
        if net is None:
            raise Refused(f"the {name} label at ({point.x:g}, {point.y:g}) um is not on {metal}")
        nets.append(net)
    if len({net.cluster_id for net in nets}) != 1:
        raise Refused(f"the {name} labels are on metal that is not connected")
    return nets[0], found


# Fingers and their current

def fingers(layout, top, contacts):
    """Return the MP gates, each as (gate polygon, width um), between the vin and vout contacts."""
    gates = (flat_region(layout, top, DIFF) & flat_region(layout, top, POLY)).merged()
    found = []
    vin_edges, vout_edges = contacts["vin"].edges(), contacts["vout"].edges()
    for gate in gates.each():
        edges = db.Edges(gate)
        source = (edges & vin_edges).length()
        drain = (edges & vout_edges).length()
        if source and drain:
            found.append((gate, min(source, drain) * layout.dbu))
    return found


def injections(gates, contact, licons, dbu, current):
    """Return [(x, y, amps)] at the licons of one path, for the path's current in amps."""
    total = sum(width for _, width in gates)
    points = []
    for column in contact.each():
        column_region = db.Region(column)
        share = 0.0
        for gate, width in gates:
            if (db.Edges(gate) & column_region.edges()).length():
                share += width / total
        if not share:
            continue
        on_column = licons & column_region
        if on_column.is_empty():
            box = column.bbox()
            raise Refused(f"a contact column at ({box.center().x * dbu:g}, {box.center().y * dbu:g}) um carries fingers and has no licon")
        count = on_column.count()
        for cut in on_column.each():
            centre = cut.bbox().center()
            points.append((centre.x * dbu, centre.y * dbu, current * share / count))
    return points


# Tiles

# Model, in the order that the current meets it:
# - Every finger of MP (a gate between a vin and a vout diffusion) carries the path's current in
#   proportion to its width. The current of a diffusion column is the sum of the fingers beside it,
#   and it enters the li1 over the column spread evenly over the column's licons. The diffusion and
#   licon are the device's own (licon has no resistance in the technology LEF).
# - li1, met1, met2, met3 and met4 are cut into tiles of at most TILE_UM a side. Neighbouring tiles
#   are joined by the sheet resistance times the distance between their centres over the shared
#   edge, so a strap is exact in squares and a column fed evenly drops I R / 2 at its far end.
# - Each cut (mcon, via, via2, via3) is one resistor of the LEF's value between the tiles under and
#   over its centre.
# - The current leaves at every vin or vout label, across the whole strap at the label's position,
#   where the macro's own wiring takes it over.
# Left out: licon and the diffusion, the current of MD and of the well selector, current crowding
# within a tile, temperature (the LEF's values are taken as they are), and self-heating. A drop is
# the worst over the contact columns, from the finger farthest from the label; vin's and vout's
# worst fingers need not be the same one, so their sum is an upper bound.


class Rectangle:
    def __init__(self, index, metal, x0, y0, x1, y1):
        self.index, self.metal = index, metal
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1
        self.xs = self.ys = None
        self.nodes = None
        self.sinks = []

    def cut_by_sink(self, axis, value, low, high):
        return any(sink_axis == axis and sink_value == value and high > sink_low and low < sink_high
                   for sink_axis, sink_value, sink_low, sink_high in self.sinks)

    def tile(self, forced_x, forced_y, first):
        self.xs = divide(self.x0, self.x1, forced_x)
        self.ys = divide(self.y0, self.y1, forced_y)
        columns, rows = len(self.xs) - 1, len(self.ys) - 1
        self.nodes = [[first + i * rows + j for j in range(rows)] for i in range(columns)]
        return first + columns * rows

    def locate(self, x, y):
        i = min(max(bisect(self.xs, x), 0), len(self.xs) - 2)
        j = min(max(bisect(self.ys, y), 0), len(self.ys) - 2)
        return self.nodes[i][j]


def bisect(edges, value):
    low, high = 0, len(edges) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if edges[middle] <= value:
            low = middle
        else:
            high = middle
    return low


def divide(start, end, forced):
    """Cut [start, end] at the forced coordinates and into pieces of at most TILE_UM."""
    stops = sorted({start, end} | {value for value in forced if start < value < end})
    edges = [start]
    for low, high in zip(stops, stops[1:]):
        pieces = max(1, math.ceil((high - low) / TILE_UM - 1e-9))
        edges += [low + (high - low) * k / pieces for k in range(1, pieces)] + [high]
    return edges


def rectangles(region, metal, dbu, first_index):
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise Refused(f"{metal} at ({box.left * dbu:g}, {box.bottom * dbu:g}) um is not rectilinear")
            found.append(Rectangle(first_index + len(found), metal, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


class Grid:
    """Find the rectangle of a metal under a point."""

    def __init__(self, pieces, bucket=5.0):
        self.bucket, self.cells = bucket, {}
        for piece in pieces:
            for i in range(int(piece.x0 // bucket), int(piece.x1 // bucket) + 1):
                for j in range(int(piece.y0 // bucket), int(piece.y1 // bucket) + 1):
                    self.cells.setdefault((i, j), []).append(piece)

    def find(self, x, y):
        for piece in self.cells.get((int(x // self.bucket), int(y // self.bucket)), []):
            if piece.x0 <= x <= piece.x1 and piece.y0 <= y <= piece.y1:
                return piece
        return None


def sink_line(region, point, dbu):
    """Return the axis and coordinate of the cross-section through a label, and its extent."""
    x, y = round(point.x / dbu), round(point.y / dbu)
    big = 10 ** 9
    across = {}
    for axis, probe in (("x", db.Box(-big, y, big, y + 1)), ("y", db.Box(x, -big, x + 1, big))):
        pieces = (region & db.Region(probe)).merged()
        run = next((piece.bbox() for piece in pieces.each() if piece.bbox().left <= x <= piece.bbox().right
                    and piece.bbox().bottom <= y <= piece.bbox().top), None)
        across[axis] = run
    horizontal, vertical = across["x"], across["y"]
    if horizontal is None or vertical is None:
        raise Refused(f"no metal under the label at ({point.x:g}, {point.y:g}) um")
    # A strap that runs along x is crossed by the line x = label's x over its vertical extent.
    if horizontal.width() >= vertical.height():
        return "x", point.x, vertical.bottom * dbu, vertical.top * dbu
    return "y", point.y, horizontal.left * dbu, horizontal.right * dbu


class Network:
    def __init__(self):
        self.edges = []          # (a, b, conductance, keys)
        self.ground = {}         # node -> (conductance, keys)
        self.current = {}
        self.notes = []

    def add(self, a, b, conductance, keys=()):
        self.edges.append((a, b, conductance, keys))


def build(path, l2n, regions, net, found_labels, lef, dbu, points):
    """Tile the path's metals, join them with their cuts, and return the network and its parts."""
    pieces, shapes = {}, {}
    for metal in METALS:
        shapes[metal] = l2n.shapes_of_net(net, regions[metal], True)
        if shapes[metal].is_empty():
            continue
        if lef.get(metal, {}).get("rpersq") is None:
            raise Refused(f"{metal} carries {path} and has no RESISTANCE RPERSQ in the LEF")
    cut_shapes = {}
    for cut in CUTS:
        cut_shapes[cut] = l2n.shapes_of_net(net, regions[cut], True)
        if not cut_shapes[cut].is_empty() and lef.get(cut, {}).get("resistance") is None:
            raise Refused(f"{cut} carries {path} and has no RESISTANCE in the LEF")

    # cut every metal into rectangles and find the label lines
    lines = sorted({(metal,) + sink_line(shapes[metal], point, dbu) for metal, point in found_labels})
    index = 0
    for metal in METALS:
        pieces[metal] = rectangles(shapes[metal], metal, dbu, index)
        index += len(pieces[metal])

    # tile every rectangle
    count = 0
    for metal in METALS:
        for piece in pieces[metal]:
            for m, axis, value, low, high in lines:
                span = (piece.y0, piece.y1) if axis == "x" else (piece.x0, piece.x1)
                reach = (piece.x0, piece.x1) if axis == "x" else (piece.y0, piece.y1)
                if m == metal and high > span[0] and low < span[1] and reach[0] <= value <= reach[1]:
                    piece.sinks.append((axis, value, low, high))
            count = piece.tile([s[1] for s in piece.sinks if s[0] == "x"], [s[1] for s in piece.sinks if s[0] == "y"], count)
    network = Network()
    network.size = count

    # join tiles inside each rectangle and across touching rectangles
    for metal in METALS:
        sheet = lef.get(metal, {}).get("rpersq")
        for piece in pieces[metal]:
            join_inside(network, piece, sheet)
        join_touching(network, pieces[metal], sheet)

    # join the metals through their cuts
    grids = {metal: Grid(pieces[metal]) for metal in METALS}
    cuts = {}
    for cut, (_, below, above) in CUTS.items():
        resistance = lef.get(cut, {}).get("resistance")
        placed, loose = [], 0
        for shape in cut_shapes[cut].each():
            box = shape.bbox()
            x, y = box.center().x * dbu, box.center().y * dbu
            lower, upper = grids[below].find(x, y), grids[above].find(x, y)
            if lower is None or upper is None:
                loose += 1
                continue
            placed.append((x, y, box.width() * dbu, box.height() * dbu))
            network.add(lower.locate(x, y), upper.locate(x, y), 1.0 / resistance, (("cut", cut, len(placed) - 1),))
        cuts[cut] = placed
        if loose:
            network.notes.append(f"{loose} {cut} cuts have their centre off {below} or {above} and are left out")

    # let the current out at the labels
    for metal in METALS:
        sheet = lef.get(metal, {}).get("rpersq")
        for piece in pieces[metal]:
            for axis, value, low, high in piece.sinks:
                ground_line(network, piece, axis, value, low, high, sheet)

    # put the fingers' current into the li1 over each licon
    for x, y, amps in points:
        piece = grids["li1"].find(x, y)
        if piece is None:
            raise Refused(f"{path}: a licon at ({x:g}, {y:g}) um has no li1 over it")
        node = piece.locate(x, y)
        network.current[node] = network.current.get(node, 0.0) + amps
    return network, pieces, shapes, cuts


def ground_line(network, piece, axis, value, low, high, sheet):
    """Tie the tiles on both sides of a label's line to it, each through its half tile."""
    edges = piece.xs if axis == "x" else piece.ys
    span = piece.ys if axis == "x" else piece.xs
    position = edges.index(value)
    for side in (position - 1, position):
        if side < 0 or side >= len(edges) - 1:
            continue
        for k in range(len(span) - 1):
            if span[k + 1] <= low or span[k] >= high:
                continue
            node = piece.nodes[side][k] if axis == "x" else piece.nodes[k][side]
            distance = abs((edges[side] + edges[side + 1]) / 2 - value)
            conductance = (span[k + 1] - span[k]) / distance / sheet
            held, keys = network.ground.get(node, (0.0, ()))
            network.ground[node] = (held + conductance, keys + (("line", piece.index, axis, value, side - position),))


def join_inside(network, piece, sheet):
    xs, ys = piece.xs, piece.ys
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            if i + 1 < len(xs) - 1 and not piece.cut_by_sink("x", xs[i + 1], ys[j], ys[j + 1]):
                length = (xs[i + 2] - xs[i]) / 2
                network.add(piece.nodes[i][j], piece.nodes[i + 1][j], (ys[j + 1] - ys[j]) / length / sheet,
                            (("line", piece.index, "x", xs[i + 1], 0),))
            if j + 1 < len(ys) - 1 and not piece.cut_by_sink("y", ys[j + 1], xs[i], xs[i + 1]):
                length = (ys[j + 2] - ys[j]) / 2
                network.add(piece.nodes[i][j], piece.nodes[i][j + 1], (xs[i + 1] - xs[i]) / length / sheet,
                            (("line", piece.index, "y", ys[j + 1], 0),))


def join_touching(network, pieces, sheet):
    """Join the edge tiles of rectangles that share a side."""
    for axis in ("x", "y"):
        starts, ends = {}, {}
        for piece in pieces:
            low, high = (piece.x0, piece.x1) if axis == "x" else (piece.y0, piece.y1)
            starts.setdefault(low, []).append(piece)
            ends.setdefault(high, []).append(piece)
        for coordinate, before in ends.items():
            after = starts.get(coordinate)
            if not after:
                continue
            for first in before:
                for second in after:
                    join_pair(network, first, second, axis, coordinate, sheet)


def join_pair(network, first, second, axis, coordinate, sheet):
    if axis == "x":
        first_span, second_span = first.ys, second.ys
        first_depth = first.xs[-1] - first.xs[-2]
        second_depth = second.xs[1] - second.xs[0]
    else:
        first_span, second_span = first.xs, second.xs
        first_depth = first.ys[-1] - first.ys[-2]
        second_depth = second.ys[1] - second.ys[0]
    if first_span[-1] <= second_span[0] or second_span[-1] <= first_span[0]:
        return
    for k in range(len(first_span) - 1):
        for m in range(len(second_span) - 1):
            overlap = min(first_span[k + 1], second_span[m + 1]) - max(first_span[k], second_span[m])
            if overlap <= 0:
                continue
            low = max(first_span[k], second_span[m])
            if first.cut_by_sink(axis, coordinate, low, low + overlap):
                continue
            a = first.nodes[-1][k] if axis == "x" else first.nodes[k][-1]
            b = second.nodes[0][m] if axis == "x" else second.nodes[m][0]
            network.add(a, b, overlap / ((first_depth + second_depth) / 2) / sheet,
                        (("line", first.index, axis, coordinate, 0), ("line", second.index, axis, coordinate, 0)))


# Solver

def solve(network):
    """Return node voltages for the injected currents, with the label lines at 0 V.

    Nodes are eliminated in order of fewest neighbours, which keeps the fill small on straps and
    grids. A node with no path to a label gets NaN.
    """
    size = network.size
    neighbours = [dict() for _ in range(size)]
    for a, b, conductance, _ in network.edges:
        if a == b:
            continue
        neighbours[a][b] = neighbours[a].get(b, 0.0) + conductance
        neighbours[b][a] = neighbours[b].get(a, 0.0) + conductance
    ground = [0.0] * size
    for node, (conductance, _) in network.ground.items():
        ground[node] += conductance
    current = [0.0] * size
    for node, amps in network.current.items():
        current[node] += amps

    heap = [(len(neighbours[node]), node) for node in range(size)]
    heapq.heapify(heap)
    done = bytearray(size)
    record = []
    while heap:
        degree, node = heapq.heappop(heap)
        if done[node] or degree != len(neighbours[node]):
            continue
        done[node] = 1
        links = list(neighbours[node].items())
        total = ground[node] + sum(conductance for _, conductance in links)
        record.append((node, total, links, current[node]))
        for other, conductance in links:
            del neighbours[other][node]
        if total > 0:
            for position, (other, conductance) in enumerate(links):
                share = conductance / total
                ground[other] += share * ground[node]
                current[other] += share * current[node]
                row = neighbours[other]
                for third, third_conductance in links[position + 1:]:
                    added = conductance * third_conductance / total
                    row[third] = row.get(third, 0.0) + added
                    neighbours[third][other] = neighbours[third].get(other, 0.0) + added
        for other, _ in links:
            heapq.heappush(heap, (len(neighbours[other]), other))

    voltage = [0.0] * size
    for node, total, links, amps in reversed(record):
        if total <= 0:
            voltage[node] = math.nan
        else:
            voltage[node] = (amps + sum(conductance * voltage[other] for other, conductance in links)) / total
    return voltage


# Figures

def narrowest(region, dbu):
    """Return the narrowest width of a region in um, from a projection width check."""
    merged = region.merged()
    limit = 1000
    while limit <= 10 ** 7:
        pairs = merged.width_check(limit, False, db.Region.Projection)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each()) * dbu
        limit *= 4
    return min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in merged.each()) * dbu


def arrays(placed):
    """Group the cuts of one layer into arrays, cuts no more than ARRAY_GAP_UM apart."""
    parent = list(range(len(placed)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    bucket = 2.0
    cells = {}
    for index, (x, y, _, _) in enumerate(placed):
        cells.setdefault((int(x // bucket), int(y // bucket)), []).append(index)
    for (i, j), members in cells.items():
        nearby = [other for di in (-1, 0, 1) for dj in (-1, 0, 1) for other in cells.get((i + di, j + dj), [])]
        for index in members:
            x, y, width, height = placed[index]
            for other in nearby:
                if other <= index:
                    continue
                ox, oy, owidth, oheight = placed[other]
                gap_x = abs(x - ox) - (width + owidth) / 2
                gap_y = abs(y - oy) - (height + oheight) / 2
                if max(gap_x, gap_y) <= ARRAY_GAP_UM + 1e-9:
                    parent[root(other)] = root(index)
    groups = {}
    for index in range(len(placed)):
        groups.setdefault(root(index), []).append(index)
    return list(groups.values())


def analyse(path, l2n, regions, layout, top, lef, net, found_labels, gates, contacts):
    dbu = layout.dbu
    licons = l2n.shapes_of_net(net, regions["licon"], True)
    points = injections(gates, contacts[path], licons, dbu, 1.0)
    if not points:
        raise Refused(f"{path}: the labelled metal reaches no finger of the pass device")
    network, pieces, shapes, cuts = build(path, l2n, regions, net, found_labels, lef, dbu, points)
    voltage = solve(network)

    injected = [node for node in network.current]
    drops = [voltage[node] for node in injected]
    if any(math.isnan(value) for value in drops):
        raise Refused(f"{path}: some fingers reach the label only through diffusion, licon or a cut left out, which have no resistance here")
    worst = max(drops)
    mean = sum(voltage[node] * amps for node, amps in network.current.items())

    # currents through every cross-section line and every cut, at 1 A
    lines, cut_current = {}, {}
    for a, b, conductance, keys in network.edges:
        flow = abs(conductance * (voltage[a] - voltage[b]))
        if math.isnan(flow):
            flow = 0.0
        for key in keys:
            if key[0] == "cut":
                cut_current[key[1:]] = flow
            else:
                lines[key[1:]] = lines.get(key[1:], 0.0) + flow
    for node, (conductance, keys) in network.ground.items():
        for key in keys:
            flow = abs(conductance * voltage[node])
            lines[key[1:]] = lines.get(key[1:], 0.0) + (0.0 if math.isnan(flow) else flow)

    # Keep the pieces and cuts that carry at least 1 % of one licon's current. Dead ends, idle
    # branches and the loops between parallel cuts carry orders of magnitude less.
    carrying = CARRIED * min(amps for _, _, amps in points)
    every = [piece for metal in METALS for piece in pieces[metal]]
    carried = {}
    for (index, _, _, _), amps in lines.items():
        carried[index] = max(carried.get(index, 0.0), amps)

    figures, where, notes = {}, {}, list(network.notes)
    for metal in METALS:
        used = [every[index] for index, amps in carried.items() if amps > carrying and every[index].metal == metal]
        if not used:
            continue
        region = db.Region()
        for piece in used:
            region.insert(db.Box(round(piece.x0 / dbu), round(piece.y0 / dbu), round(piece.x1 / dbu), round(piece.y1 / dbu)))
        figures[f"{metal}_narrowest_um"] = narrowest(region, dbu)
        limit = lef.get(metal, {}).get("current")
        if limit is None:
            notes.append(f"{metal} has no DCCURRENTDENSITY in the LEF, so its use is not given")
            continue
        # A strap's use is the current across each cross-section over the strap's width there
        use, place = 0.0, None
        for (index, axis, value, _), amps in lines.items():
            piece = every[index]
            if piece.metal != metal:
                continue
            width = (piece.y1 - piece.y0) if axis == "x" else (piece.x1 - piece.x0)
            ratio = amps * LIMIT_MA / (width * limit)
            if ratio > use:
                use = ratio
                place = (value, (piece.y0 + piece.y1) / 2) if axis == "x" else ((piece.x0 + piece.x1) / 2, value)
        figures[f"{metal}_em_use"] = use
        where[metal] = place
    for cut in CUTS:
        placed = [(cuts[cut][index], cut_current[(cut, index)]) for index in range(len(cuts[cut]))
                  if cut_current[(cut, index)] > carrying]
        if not placed:
            continue
        figures[f"{cut}_count"] = len(placed)

        # The kit gives a cut's DCCURRENTDENSITY in mA a cut, as its own comment says, and a
        # group's current is taken as shared evenly by its cuts. The single worst cut is printed too.
        limit = lef.get(cut, {}).get("current")
        if limit is None:
            notes.append(f"{cut} has no DCCURRENTDENSITY in the LEF, so its use is not given")
            continue
        use, place, single = 0.0, None, 0.0
        for group in arrays([position for position, _ in placed]):
            flows = [placed[index][1] for index in group]
            ratio = sum(flows) * LIMIT_MA / (len(group) * limit)
            single = max(single, max(flows) * LIMIT_MA / limit)
            if ratio > use:
                use = ratio
                place = (sum(placed[i][0][0] for i in group) / len(group), sum(placed[i][0][1] for i in group) / len(group), len(group))
        figures[f"{cut}_em_use"] = use
        figures[f"{cut}_single_em_use"] = single
        where[cut] = place
    figures["licon_count"] = len(points)
    figures["resistance_mohm"] = worst * 1e3
    figures["mean_resistance_mohm"] = mean * 1e3
    figures["drop_10ma_mv"] = worst * LOAD_MA
    figures["drop_80ma_mv"] = worst * LIMIT_MA
    figures["mean_drop_10ma_mv"] = mean * LOAD_MA

    # take the worst of each kind of piece, and give none where no piece has a limit
    kinds = {"column": ["met1"], "strap": ["met2", "met3", "met4"], "cut": list(CUTS)}
    for kind, members in kinds.items():
        uses = [figures[f"{member}_em_use"] for member in members if f"{member}_em_use" in figures]
        if uses:
            figures[f"{kind}_em_use"] = max(uses)
    return figures, where, notes, network.size


def main():
    parser = argparse.ArgumentParser(description="vin and vout path resistance of the pass stage, from its drawing")
    parser.add_argument("gds", nargs="?", default="build/gds/pass_stage.gds")
    parser.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), DEFAULT_LEF))
    arguments = parser.parse_args()

    try:
        # read the technology and the drawing
        lef = read_lef(arguments.lef)
        layout, top = read_layout(arguments.gds)
        print(f"pass_paths: {arguments.gds}, cell {top.name}, LEF {arguments.lef}")
        l2n, regions = extract(layout, top)

        # find both nets and the fingers between them
        nets, found, contacts = {}, {}, {}
        for path in PATHS:
            nets[path], found[path] = find_net(l2n, regions, layout, top, path)
            contacts[path] = l2n.shapes_of_net(nets[path], regions["contact"], True).merged()
            if contacts[path].is_empty():
                raise Refused(f"the metal labelled {path} reaches no finger of the pass device")
        if nets["vin"].cluster_id == nets["vout"].cluster_id:
            raise Refused("vin and vout are one net")
        gates = fingers(layout, top, contacts)
        if not gates:
            raise Refused("no finger of the pass device lies between vin and vout")
        print(f"pass_paths: {len(gates)} fingers between vin and vout")

        # solve each path
        results = {}
        for path in PATHS:
            figures, where, notes, size = analyse(path, l2n, regions, layout, top, lef, nets[path], found[path], gates, contacts)
            print(f"pass_paths: {path} solved on {size} tiles")
            for note in notes:
                print(f"pass_paths: {path}: {note}")
            results[path] = (figures, where)
    except Refused as error:
        print(f"pass_paths: {error}", file=sys.stderr)
        return 1

    # print the figures, then where each worst piece lies
    print(f"fingers = {len(gates)}")
    for path in PATHS:
        figures, where = results[path]
        for name, value in figures.items():
            print(f"{path}_{name} = {value:.6g}")
    print(f"drop_10ma_mv = {results['vin'][0]['drop_10ma_mv'] + results['vout'][0]['drop_10ma_mv']:.6g}")
    print(f"drop_80ma_mv = {results['vin'][0]['drop_80ma_mv'] + results['vout'][0]['drop_80ma_mv']:.6g}")
    for kind in ("column", "cut", "strap"):
        uses = [results[path][0][f"{kind}_em_use"] for path in PATHS if f"{kind}_em_use" in results[path][0]]
        if uses:
            print(f"{kind}_em_use = {max(uses):.6g}")
    for path in PATHS:
        for part, place in results[path][1].items():
            if place is None:
                continue
            if part in CUTS:
                print(f"pass_paths: {path} worst {part} array, {place[2]} cuts, near ({place[0]:.2f}, {place[1]:.2f}) um")
            else:
                print(f"pass_paths: {path} worst {part} cross-section at ({place[0]:.2f}, {place[1]:.2f}) um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
