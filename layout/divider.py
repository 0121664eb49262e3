#!/usr/bin/env python3
# Feedback divider layout

import sys
from pathlib import Path

import klayout.db as db

import canvas

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
HVI = (75, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# The string of ip/divider.py, counted from vout
UPPER, TAPS, LOWER = 92, 15, 193
THIRD_BELOW_TAP15 = 93

# Dimensions in nm, on the 5 nm grid
STRIPE_WIDTH = 1000
MARK = 2520
HEAD = 2400
STRIPE_PITCH = 1800
ROW_GAP = 1000
COLUMNS = 48
HALF_ROWS = 3
INNER = 600
OUTER = 2000
RESISTOR_MARGIN = 400
RING_WIDTH = 500
RING_MARGIN = 1200
SIDE_OFFSET = 900
SIDE_PITCH = 800
SIDE_GAP = 1500
TRACK_PITCH = 650
TRACK_WIDTH = 300
CHANNEL_OFFSET = 1200

# Switch tree
SWITCH_W = 2000
SWITCH_L = 900
SOURCE_DRAIN = 340
CONTACT = 170
CONTACT_PITCH = 340
CONTACT_END = 100
ISLAND_GAP = 600
STRAP_GAP = 900
STRAP_WIDTH = 500
POLY_CONTACT_OFFSET = 500
POLY_HEAD = 165
GATE_EXTENSION = 200
TRACK_OFFSET = 1100
DROP_PITCH = 700

# Feed-forward capacitor
CAP_SIDE = 22000
CAP_PLATE_MARGIN = 300
CAP_VIA_MARGIN = 400
CAP_VIA_PITCH = 1000
CAP_CLEARANCE = 2500


def gray(value):
    return value ^ (value >> 1)


# Leaf p of the tree, the pins {t3, t2, t1, t0} read as a number, holds tap u with Gray(u) = p XOR 1100
TAP_AT_LEAF = {gray(u) ^ 0b1100: u for u in range(16)}
LEAF_OF_TAP = {tap: leaf for leaf, tap in TAP_AT_LEAF.items()}


def snap(value):
    return int(round(value / 5.0)) * 5


class Canvas(canvas.Canvas):
    # Wires of a given width between two points on one axis
    def hwire(self, layer, x0, x1, y, width=TRACK_WIDTH):
        self.box(layer, min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2)

    def vwire(self, layer, x, y0, y1, width=TRACK_WIDTH):
        self.box(layer, x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2)

    # Stack cuts and pads from one conductor up to another (0 li1, 1 met1, 2 met2, 3 met3, 4 met4)
    def stack(self, x, y, bottom, top):
        for level in range(bottom, top):
            if level == 0:
                self.square(MCON, x, y, 85)
            elif level == 1:
                self.square(VIA, x, y, 75)
            elif level == 2:
                self.square(VIA2, x, y, 100)
            else:
                self.square(VIA3, x, y, 100)
        for level in range(max(bottom, 1), top + 1):
            layer = {1: MET1, 2: MET2, 3: MET3, 4: MET4}[level]
            if level >= 3:
                self.box(layer, x - 165, y - 400, x + 165, y + 400)
            else:
                self.box(layer, x - 150, y - 250, x + 150, y + 250)


def draw_ring(c, x0, y0, x1, y1):
    """p-tap ring whose inner edge is x0, y0, x1, y1; returns the centre line of each side."""
    w = RING_WIDTH
    sides = {"bottom": (x0 - w, y0 - w, x1 + w, y0), "top": (x0 - w, y1, x1 + w, y1 + w),
             "left": (x0 - w, y0 - w, x0, y1 + w), "right": (x1, y0 - w, x1 + w, y1 + w)}
    for side in sides.values():
        c.box(TAP, *side)
        c.box(PSDM, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
        middle_x = (side[0] + side[2]) // 2
        middle_y = (side[1] + side[3]) // 2
        if side[2] - side[0] > side[3] - side[1]:
            c.box(LI, side[0] + 85, middle_y - 85, side[2] - 85, middle_y + 85)
            for xc in range(side[0] + 1000, side[2] - 900, 680):
                c.square(LICON, xc, middle_y, 85)
        else:
            c.box(LI, middle_x - 85, side[1] + 85, middle_x + 85, side[3] - 85)
            for yc in range(side[1] + 1000, side[3] - 900, 680):
                c.square(LICON, middle_x, yc, 85)
    return {"left": x0 - w // 2, "right": x1 + w // 2, "bottom": y0 - w // 2, "top": y1 + w // 2}


class Unit:
    def __init__(self, row, column, string):
        self.row = row
        self.column = column
        self.string = string
        self.entry = None
        self.exit = None


class Array:
    """The 300 units in rows of stripes, with dummies, links and side tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.units = {}
        self.side_links = []
        self.links_drawn = []
        self.tap_heads = {}

    # Assign every place of the array to a string
    def assign(self):
        rows = 2 * HALF_ROWS + 1
        centre_row = HALF_ROWS

        # The lower string is odd, so one of its units stands beside tap15 in the centre row
        first_tap = COLUMNS // 2 - 8
        self.tap_columns = [first_tap + index for index in range(TAPS)]
        self.lone_column = first_tap + TAPS

        # Fill the top half and copy it turned by 180 degrees into the bottom half, so each string's
        # centroid is the array's centre. Spread the upper units evenly among the lower ones.
        pairs = (UPPER + LOWER - 1) // 2
        upper_pairs = UPPER // 2
        fillers = HALF_ROWS * COLUMNS - pairs
        places = [(row, column) for row in range(HALF_ROWS) for column in range(COLUMNS)]
        filler_places = [(0, 0), (1, COLUMNS - 1)][:fillers]
        if fillers != len(filler_places):
            raise ValueError("the top half does not fit the string")
        places = [place for place in places if place not in filler_places]
        for index, place in enumerate(places):
            string = "U" if (index + 1) * upper_pairs // pairs > index * upper_pairs // pairs else "L"
            self.units[place] = Unit(*place, string)
            mirrored = (rows - 1 - place[0], COLUMNS - 1 - place[1])
            self.units[mirrored] = Unit(*mirrored, string)
        for column in self.tap_columns:
            self.units[(centre_row, column)] = Unit(centre_row, column, "T")
        self.units[(centre_row, self.lone_column)] = Unit(centre_row, self.lone_column, "L")

        counts = {string: sum(1 for unit in self.units.values() if unit.string == string) for string in "ULT"}
        if counts != {"U": UPPER, "L": LOWER, "T": TAPS}:
            raise ValueError(f"string counts {counts}")
        self.rows = rows

    # Order each string from its top end to its bottom end. Both strings end at the centre row,
    # so each runs through one half, jumps once along a side to the far row of the other half and
    # comes back; a metal jump adds no resistance to the ratio.
    def chains(self):
        def row_units(string, row, direction):
            columns = sorted(unit.column for unit in self.units.values() if unit.row == row and unit.string == string)
            if direction < 0:
                columns.reverse()
            return [self.units[(row, column)] for column in columns]

        upper_rows = [(0, 1), (1, -1), (2, 1), (6, -1), (5, 1), (4, -1)]
        lower_rows = [(4, -1), (5, 1), (6, -1), (2, 1), (1, -1), (0, 1)]
        self.direction = {}
        upper = []
        for row, direction in upper_rows:
            units = row_units("U", row, direction)
            for unit in units:
                self.direction[id(unit)] = direction
            upper += units
        lone = self.units[(HALF_ROWS, self.lone_column)]
        self.direction[id(lone)] = 1
        lower = [lone]
        for row, direction in lower_rows:
            units = row_units("L", row, direction)
            for unit in units:
                self.direction[id(unit)] = direction
            lower += units
        if len(upper) != UPPER or len(lower) != LOWER:
            raise ValueError("a unit is left out of its chain")
        self.upper = upper
        self.lower = lower

        # Give each unit its entry and exit head, facing the previous row at a row change
        upper[0].entry = "top"
        lone.entry = "top"
        for chain in (upper, lower):
            for index, unit in enumerate(chain):
                if index and unit.entry is None:
                    previous = chain[index - 1]
                    if previous.row == unit.row:
                        unit.entry = previous.exit
                    else:
                        unit.entry = "top" if previous.row < unit.row else "bottom"
                unit.exit = "bottom" if unit.entry == "top" else "top"

    # Place the rows from the top of the array down, with the tap channels around the centre row
    def place_rows(self):
        stripe = MARK + 2 * HEAD
        self.mark_centre = {HALF_ROWS: 0}
        channel = MARK // 2 + HEAD + CHANNEL_OFFSET + 7 * TRACK_PITCH + TRACK_WIDTH // 2 + ROW_GAP
        for step in range(1, HALF_ROWS + 2):
            offset = channel + stripe // 2 + (step - 1) * (stripe + ROW_GAP)
            self.mark_centre[HALF_ROWS - step] = offset
            self.mark_centre[HALF_ROWS + step] = -offset
        self.channel = {"top": [MARK // 2 + HEAD + CHANNEL_OFFSET + index * TRACK_PITCH for index in range(8)]}
        self.channel["bottom"] = [-y for y in self.channel["top"]]

    def x(self, column):
        return column * STRIPE_PITCH

    def edge(self, row, side):
        return self.mark_centre[row] + (MARK // 2 if side == "top" else -MARK // 2)

    def head_y(self, row, side, depth):
        sign = 1 if side == "top" else -1
        return self.edge(row, side) + sign * depth

    def track_y(self, unit, side):
        return self.head_y(unit.row, side, INNER if unit.string == "U" else OUTER)

    # Draw one stripe with its two contact heads
    def draw_stripe(self, row, column):
        c = self.canvas
        xc = self.x(column)
        half = STRIPE_WIDTH // 2
        top = self.edge(row, "top")
        bottom = self.edge(row, "bottom")
        c.box(POLY, xc - half, bottom - HEAD, xc + half, top + HEAD)
        c.box(POLY_RESISTOR, xc - half, bottom, xc + half, top)
        for edge, sign in ((top, 1), (bottom, -1)):
            c.box(LICON, xc - 95, edge + sign * 300, xc + 95, edge + sign * 2300)
            c.box(LI, xc - 175, edge + sign * 220, xc + 175, edge + sign * 2380)

    def draw(self):
        c = self.canvas
        self.assign()
        self.chains()
        self.place_rows()

        # Stripes, real and dummy, and the implants over them
        dummy_rows = [-1, self.rows]
        self.mark_centre[-1] = self.mark_centre[0] + MARK + 2 * HEAD + ROW_GAP
        self.mark_centre[self.rows] = -self.mark_centre[-1]
        all_rows = list(range(-1, self.rows + 1))
        for row in all_rows:
            for column in range(-1, COLUMNS + 1):
                self.draw_stripe(row, column)
        left = self.x(-1) - STRIPE_WIDTH // 2 - RESISTOR_MARGIN
        right = self.x(COLUMNS) + STRIPE_WIDTH // 2 + RESISTOR_MARGIN
        bottom = self.edge(self.rows, "bottom") - HEAD - RESISTOR_MARGIN
        top = self.edge(-1, "top") + HEAD + RESISTOR_MARGIN
        for layer in (RPM, PSDM, NPC):
            c.box(layer, left, bottom, right, top)

        # Ring to ground
        margin = RING_MARGIN - RESISTOR_MARGIN
        self.ring = draw_ring(c, left - margin, bottom - margin, right + margin, top + margin)
        self.ring_outer = (left - margin - RING_WIDTH, bottom - margin - RING_WIDTH,
                           right + margin + RING_WIDTH, top + margin + RING_WIDTH)

        # Tie the dummies to the ring in li1
        for row in all_rows:
            dummies = [column for column in range(-1, COLUMNS + 1) if (row, column) not in self.units]
            left_run = [column for column in dummies if all(k in dummies for k in range(-1, column + 1))]
            right_run = [column for column in dummies if all(k in dummies for k in range(column, COLUMNS + 1))]
            if len(left_run) + len(right_run) < len(dummies) and row not in dummy_rows:
                raise ValueError(f"a dummy in row {row} cannot reach the ring")
            for side in ("top", "bottom"):
                y = self.head_y(row, side, 1300)
                if left_run:
                    c.box(LI, self.ring["left"] - 85, y - 175, self.x(max(left_run)) + 175, y + 175)
                if right_run:
                    c.box(LI, self.x(min(right_run)) - 175, y - 175, self.ring["right"] + 85, y + 175)

        # Join the tap string in li1, tap0 at the bottom of its first unit
        centre = HALF_ROWS
        for index in range(TAPS):
            column = self.tap_columns[index]
            side = "top" if index % 2 == 0 else "bottom"
            y = self.head_y(centre, side, 1300)
            c.box(LI, self.x(column) - 175, y - 175, self.x(column + 1) + 175, y + 175)
        for tap in range(TAPS + 1):
            column = self.tap_columns[min(tap, TAPS - 1)]
            side = "top" if tap % 2 else "bottom"
            self.tap_heads[tap] = (self.x(column), self.head_y(centre, side, INNER), side)

        # Link each string along the rows and note its row changes
        for chain in (self.upper, self.lower):
            for first, second in zip(chain, chain[1:]):
                if first.row == second.row:
                    self.link(first, second)
                else:
                    self.side_links.append(self.row_change(first, second))

    def head_stack(self, unit, side):
        x = self.x(unit.column)
        y = self.track_y(unit, side)
        self.canvas.stack(x, y, 0, 2 if unit.string == "U" else 1)
        return x, y

    def link(self, first, second):
        x0, y = self.head_stack(first, first.exit)
        x1, _ = self.head_stack(second, second.entry)
        layer = MET2 if first.string == "U" else MET1
        self.canvas.hwire(layer, x0, x1, y)
        self.links_drawn.append((first, second, (x0 + x1) // 2, y))

    def side_of(self, unit):
        return "right" if self.direction[id(unit)] > 0 else "left"

    def row_change(self, first, second):
        side = self.side_of(first)
        ends = []
        for unit, head in ((first, first.exit), (second, second.entry)):
            x, y = self.head_stack(unit, head)
            ends.append((unit.string, x, y))
        return {"side": side, "ends": ends, "string": first.string}

    def side_x(self, side, track):
        if side == "left":
            return self.ring_outer[0] - SIDE_OFFSET - track * SIDE_PITCH
        return self.ring_outer[2] + SIDE_OFFSET + track * SIDE_PITCH

    # Pack the row changes onto vertical met3 tracks beside the ring
    def draw_side_links(self, extra):
        c = self.canvas
        links = self.side_links + extra
        used = {"left": [], "right": []}
        for link in sorted(links, key=lambda item: min(end[2] for end in item["ends"])):
            low = min(end[2] for end in link["ends"])
            high = max(end[2] for end in link["ends"])
            tracks = used[link["side"]]
            for track, spans in enumerate(tracks):
                if all(high + SIDE_GAP < span[0] or low - SIDE_GAP > span[1] for span in spans):
                    spans.append((low, high))
                    break
            else:
                tracks.append([(low, high)])
                track = len(tracks) - 1
            x = self.side_x(link["side"], track)
            for string, x_end, y in link["ends"]:
                if string == "U" or string == "T":
                    c.hwire(MET2, x_end, x, y)
                    c.stack(x, y, 2, 3)
                else:
                    c.hwire(MET1, x_end, x, y)
                    c.stack(x, y, 1, 3)
            c.vwire(MET3, x, low, high, 330)
        self.side_tracks = {side: len(tracks) for side, tracks in used.items()}


class Tree:
    """The native switches in one row, each island a shared drain between two children."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.top_tracks = {}
        self.columns = {}

    def islands(self):
        leaf_islands = {f"a{g}": ([f"tap{TAP_AT_LEAF[2 * g]}", "t0_b", f"pair{g}", "t0", f"tap{TAP_AT_LEAF[2 * g + 1]}"])
                        for g in range(8)}
        pair_islands = {f"b{g}": [f"pair{2 * g}", "t1_b", f"quad{g}", "t1", f"pair{2 * g + 1}"] for g in range(4)}
        quad_islands = {f"c{g}": [f"quad{2 * g}", "t2_b", f"half{g}", "t2", f"quad{2 * g + 1}"] for g in range(2)}
        root = {"d": ["half0", "t3_b", "fb", "t3", "half1"]}
        every = {**leaf_islands, **pair_islands, **quad_islands, **root}

        # Each parent beside its children, the root at the end nearest the capacitor
        order = ["strap", "a0", "b0", "a1", "c0", "strap", "a2", "b1", "a3", "a4", "strap",
                 "b2", "a5", "c1", "a6", "strap", "b3", "a7", "d", "strap"]
        return [(name, every.get(name)) for name in order]

    def draw(self, x_left, top_taps, bottom_taps, gate_top):
        """Draw the row from x_left, with the diffusion centred on y = 0."""
        c = self.canvas
        diff_bottom = -SWITCH_W // 2
        diff_top = SWITCH_W // 2
        self.gate_top = gate_top
        x = x_left
        gate_columns = {}
        sd_columns = {}
        leaf_columns = {}
        strap_columns = []
        group_left = None
        groups = []
        for name, island in self.islands():
            if name == "strap":
                if group_left is not None:
                    groups.append((group_left, x - ISLAND_GAP))
                    x += STRAP_GAP - ISLAND_GAP
                c.box(TAP, x, diff_bottom - 900, x + STRAP_WIDTH, diff_top + 900)
                c.box(PSDM, x - 125, diff_bottom - 1025, x + STRAP_WIDTH + 125, diff_top + 1025)
                middle = x + STRAP_WIDTH // 2
                for y in range(diff_bottom - 680, diff_top + 700, 680):
                    c.square(LICON, middle, y, 85)
                strap_columns.append(middle)
                c.box(LI, middle - 85, diff_bottom - 765, middle + 85, diff_top + 765)
                x += STRAP_WIDTH + STRAP_GAP
                group_left = x
                continue
            width = 3 * SOURCE_DRAIN + 2 * SWITCH_L
            c.box(DIFF, x, diff_bottom, x + width, diff_top)
            rows = contact_rows(diff_bottom, diff_top)
            for position, net in enumerate(island):
                if position % 2 == 0:
                    centre = x + SOURCE_DRAIN // 2 + (position // 2) * (SOURCE_DRAIN + SWITCH_L)
                    for y in rows:
                        c.square(LICON, centre, y, CONTACT // 2)
                    c.box(LI, centre - 85, rows[0] - 165, centre + 85, rows[-1] + 165)
                    if net.startswith("tap"):
                        leaf_columns[net] = centre
                    else:
                        sd_columns.setdefault(net, []).append(centre)
                else:
                    gate_left = x + SOURCE_DRAIN + (position // 2) * (SOURCE_DRAIN + SWITCH_L)
                    centre = gate_left + SWITCH_L // 2
                    centre -= centre % 5
                    head = diff_bottom - POLY_CONTACT_OFFSET
                    c.box(POLY, gate_left, head - POLY_HEAD, gate_left + SWITCH_L, diff_top + GATE_EXTENSION)
                    c.square(LICON, centre, head, CONTACT // 2)
                    gate_columns.setdefault(net, []).append(centre)
            c.box(NPC, x, diff_bottom - POLY_CONTACT_OFFSET - 185, x + width, diff_bottom - POLY_CONTACT_OFFSET + 185)
            x += width + ISLAND_GAP
        self.right = x - STRAP_GAP

        # Mark the natives and their implant group by group, clear of the straps
        for start, end in groups:
            c.box(LVTN, start - 200, diff_bottom - 900, end + 200, diff_top + 900)
            c.box(NSDM, start - 200, diff_bottom - 900, end + 200, diff_top + 900)

        # Bring each leaf to its tap wire, above or below the row
        for net, centre in leaf_columns.items():
            tap = int(net[3:])
            y = top_taps.get(tap, bottom_taps.get(tap))
            if tap in top_taps:
                c.box(LI, centre - 85, diff_top - 200, centre + 85, y + 85)
            else:
                c.box(LI, centre - 85, y - 85, centre + 85, diff_bottom + 200)
            c.stack(centre, y, 0, 2)
        self.leaf_columns = leaf_columns

        # Pack the inner nets onto met1 tracks above the row; fb runs on to its own stack
        self.fb_x = self.right + 1200
        spans = {net: (min(xs) - 200, max(xs) + 200) for net, xs in sd_columns.items()}
        spans["fb"] = (spans["fb"][0], self.fb_x + 200)
        tracks = []
        assigned = {}
        for net in sorted(spans, key=lambda item: spans[item][0]):
            low, high = spans[net]
            for index, used in enumerate(tracks):
                if all(high + 600 < a or low - 600 > b for a, b in used):
                    used.append((low, high))
                    assigned[net] = index
                    break
            else:
                tracks.append([(low, high)])
                assigned[net] = len(tracks) - 1
        self.sd_track_count = len(tracks)
        for net, index in assigned.items():
            y = diff_top + TRACK_OFFSET + index * TRACK_PITCH
            low, high = spans[net]
            c.box(MET1, low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
            for centre in sd_columns[net]:
                c.box(LI, centre - 85, diff_top - 200, centre + 85, y + 85)
                c.square(MCON, centre, y, 85)
            if net == "fb":
                self.fb_y = y
        self.sd_top = diff_top + TRACK_OFFSET + (len(tracks) - 1) * TRACK_PITCH + TRACK_WIDTH // 2

        # Gates and straps on met1 tracks below the bottom tap wires, each dropped on met2 to the bottom edge
        nets = ["gnd", "t0_b", "t0", "t1_b", "t1", "t2_b", "t2", "t3_b", "t3"]
        gate_columns["gnd"] = strap_columns
        self.drops = {}
        for index, net in enumerate(nets):
            y = gate_top - index * TRACK_PITCH
            drop = self.fb_x + 1200 + index * DROP_PITCH
            xs = gate_columns[net]
            c.box(MET1, min(xs) - 200, y - TRACK_WIDTH // 2, drop + 150, y + TRACK_WIDTH // 2)
            for centre in xs:
                start = diff_bottom - POLY_CONTACT_OFFSET + 85 + 80 if net != "gnd" else diff_bottom - 765
                c.box(LI, centre - 85, y - 85, centre + 85, start)
                c.square(MCON, centre, y, 85)
            c.stack(drop, y, 1, 2)
            self.drops[net] = (drop, y)
        self.gate_bottom = gate_top - (len(nets) - 1) * TRACK_PITCH - TRACK_WIDTH // 2


def contact_rows(y0, y1):
    """Centres of a column of contacts inside y0..y1."""
    usable = y1 - y0 - 2 * CONTACT_END
    count = (usable - CONTACT) // CONTACT_PITCH + 1
    span = (count - 1) * CONTACT_PITCH
    start = (y0 + y1) // 2 - span // 2
    start -= start % 5
    return [start + index * CONTACT_PITCH for index in range(count)]


def draw_capacitor(c, x_left, y_centre):
    """MIM with its top plate (capm, via3 to met4) and its bottom plate on met3; returns capm's box."""
    half = CAP_SIDE // 2
    x0, y0, x1, y1 = x_left, y_centre - half, x_left + CAP_SIDE, y_centre + half
    c.box(CAPM, x0, y0, x1, y1)
    margin = CAP_PLATE_MARGIN
    c.box(MET3, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    for xv in range(x0 + CAP_VIA_MARGIN + 100, x1 - CAP_VIA_MARGIN, CAP_VIA_PITCH):
        for yv in range(y0 + CAP_VIA_MARGIN + 100, y1 - CAP_VIA_MARGIN, CAP_VIA_PITCH):
            c.square(VIA3, xv, yv, 100)
    c.box(MET4, x0 + 200, y0 + 200, x1 - 200, y1 - 200)
    return (x0, y0, x1, y1)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/divider.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("divider")
    c = Canvas(layout, cell)

    # Edges: vout leaves on the left, toward the pass stage; fb stays inside, mid-height on the
    # right, where the amplifier sits; third, gnd and the trim lines leave at the bottom, toward
    # bias and control. The top edge is left to pg, and vout's met3 runs along it between pg and fb.
    array = Array(c)
    array.draw()

    # Tap wires: the rightmost head takes the track nearest the centre row, so no riser crosses a wire
    top_taps, bottom_taps = {}, {}
    for side, taps in (("top", top_taps), ("bottom", bottom_taps)):
        heads = sorted((tap for tap, head in array.tap_heads.items() if head[2] == side),
                       key=lambda tap: -array.tap_heads[tap][0])
        for index, tap in enumerate(heads):
            taps[tap] = array.channel[side][index]

    # The upper string's last unit joins tap0, the lower string's first leaves the centre row
    last = array.upper[-1]
    x_last, y_last = array.head_stack(last, last.exit)
    tap0_y = bottom_taps[0]
    extra = [{"side": "left", "string": "U", "ends": [("U", x_last, y_last), ("T", array.x(-1), tap0_y)]}]
    array.draw_side_links(extra)
    if max(array.side_tracks.values()) > 6:
        raise ValueError("more side tracks than the floorplan leaves room for")

    # Place the tree beside the array's right side tracks
    tree = Tree(c)
    tree_left = array.side_x("right", array.side_tracks["right"]) + 1200
    gate_top = array.channel["bottom"][-1] - 1000
    tree.draw(tree_left, top_taps, bottom_taps, gate_top)
    if tree.sd_top + 350 > array.channel["top"][0] - TRACK_WIDTH // 2:
        raise ValueError("the tree's tracks reach the tap channel")

    # Run each tap wire on met2 from its head to its leaf
    for tap, (x_head, y_head, side) in array.tap_heads.items():
        y = (top_taps if side == "top" else bottom_taps)[tap]
        c.stack(x_head, y_head, 0, 2)
        c.vwire(MET2, x_head, y_head, y)
        x_end = tree.leaf_columns[f"tap{tap}"]
        x_start = x_head
        if tap == 0:
            x_start = array.side_x("left", 0) - 2 * SIDE_PITCH
        c.hwire(MET2, x_start, x_end, y)

    # Tie the lower string's end to the ring
    end = array.lower[-1]
    x_end, y_end = array.head_stack(end, end.exit)
    c.hwire(MET1, x_end, array.ring["right"], y_end)
    c.square(MCON, array.ring["right"], y_end, 85)

    # Bring third down to the bottom edge on met3 from the link that holds it
    pin_y = array.ring_outer[1] - 2500
    third_link = [item for item in array.links_drawn
                  if item[0] is array.lower[THIRD_BELOW_TAP15 - 1] and item[1] is array.lower[THIRD_BELOW_TAP15]]
    if not third_link:
        raise ValueError("third falls on a row change")
    _, _, x_third, y_third = third_link[0]
    x_third = snap(x_third)
    c.stack(x_third, y_third, 1, 3)
    c.vwire(MET3, x_third, y_third, pin_y, 330)
    c.stack(x_third, pin_y, 2, 3)
    c.label(MET2_LABEL, "third", x_third, pin_y)

    # Ground: a met1 bus under the ring's bottom side, joined to the tree's strap track
    bus_y = array.ring["bottom"]
    drop_x, drop_y = tree.drops["gnd"]
    c.hwire(MET1, array.ring["left"], drop_x, bus_y)
    for xc in range(array.ring["left"] + 1000, array.ring["right"] - 900, 1360):
        c.square(MCON, xc, bus_y, 85)
    c.vwire(MET2, drop_x, drop_y, bus_y)
    c.stack(drop_x, bus_y, 1, 2)
    gnd_x = array.x(-1)
    c.stack(gnd_x, bus_y, 1, 2)
    c.vwire(MET2, gnd_x, bus_y, pin_y)
    c.label(MET2_LABEL, "gnd", gnd_x, pin_y)

    # Trim lines to the bottom edge
    for net, (x_drop, y_drop) in tree.drops.items():
        if net == "gnd":
            continue
        c.vwire(MET2, x_drop, y_drop, pin_y)
        c.label(MET2_LABEL, net, x_drop, pin_y)

    # Feed-forward capacitor under the tree's root end, left of the trim lines; fb climbs to met4 at
    # its own stack and comes down to the top plate
    fb_x, fb_y = tree.fb_x, tree.fb_y
    cap_right = tree.drops["gnd"][0] - CAP_CLEARANCE
    cap_top = tree.gate_bottom - 2000
    plates = draw_capacitor(c, cap_right - CAP_SIDE, cap_top - CAP_SIDE // 2)
    c.stack(fb_x, fb_y, 1, 4)
    c.vwire(MET4, fb_x, fb_y, plates[3] - 1000, 800)
    c.hwire(MET4, fb_x, plates[2] - 1000, plates[3] - 1000, 800)
    c.label(MET2_LABEL, "fb", fb_x, fb_y)

    # vout: from the first unit out to the left edge, then on met3 along the top and down the right
    # edge to the bottom plate
    first = array.upper[0]
    x_first, y_first = array.head_stack(first, first.entry)
    vout_x = array.side_x("left", array.side_tracks["left"]) - SIDE_PITCH
    c.hwire(MET2, x_first, vout_x, y_first)
    c.stack(vout_x, y_first, 2, 3)
    c.label(MET2_LABEL, "vout", vout_x, y_first)
    bus = array.ring_outer[3] + 2000
    c.vwire(MET3, vout_x, y_first, bus, 1000)
    edge_x = tree.drops["t3"][0] + 1500
    plate_y = (plates[1] + plates[3]) // 2
    c.hwire(MET3, vout_x, edge_x, bus, 1000)
    c.vwire(MET3, edge_x, bus, plate_y, 1000)
    c.hwire(MET3, edge_x, plates[2], plate_y, 1000)

    # Mark the whole cell as thick oxide
    box = cell.bbox()
    c.box(HVI, box.left - 600, box.bottom - 600, box.right + 600, box.top + 600)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))

    # Report the centroids of the two strings in stripe pitches from the array's centre
    for name, string, count in (("upper", "U", UPPER), ("lower", "L", LOWER)):
        units = [unit for unit in array.units.values() if unit.string == string]
        column = sum(unit.column for unit in units) / count - (COLUMNS - 1) / 2
        row = sum(unit.row for unit in units) / count - HALF_ROWS
        print(f"divider: {name} string centroid {column:+.3f} columns, {row:+.3f} rows from the centre")
    box = cell.bbox()
    print(f"divider: {box.width() / 1000:.1f} um by {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2, written to {output}")


if __name__ == "__main__":
    main()
