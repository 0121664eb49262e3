#!/usr/bin/env python3
# Pass stage layout

import sys
from pathlib import Path

import klayout.db as db

from canvas import Canvas

NWELL = (64, 20)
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
MET3_LABEL = (70, 5)
HVI = (75, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# Dimensions in nm, on the 5 nm grid
CONTACT = 170
CONTACT_PITCH = 340
SOURCE_DRAIN = 340
CONTACT_END = 100
ISLAND_GAP = 400
GATE_EXTENSION = 200
POLY_CONTACT_OFFSET = 500
POLY_HEAD = 165
TRACK_OFFSET = 1100
TRACK_PITCH = 650
TRACK_WIDTH = 300
SPINE_PITCH = 700
SPINE_WIDTH = 300
RING_WIDTH = 500
RING_MARGIN = 700
BAND_GAP = 1000
WELL_ENCLOSURE = 400
WELL_GAP = 1500

# Pass array
ROWS = 7
FINGER_WIDTH = 10000
FINGER_LENGTH = 500
MIDDLE_ROW = 3
HALF_ROW = 21
ROW_PITCH = 12800
STRIP_TO_DIFF = 800
ARRAY_CONTACT_PITCH = 360
COLUMN_METAL = 290
BAR_MARGIN = 200
BAR_SPLIT = 250
VIAS_PER_COLUMN = 8
VIA_PITCH = 500
VIA2_PITCH = 600
STRAP_GAP = 1000
STRAP_DROP = 3000
STACKS = 2

# Resistors
HEAD = 2400
RESISTOR_LENGTH = 40000
SHIFT_STRIPES = 25
SHIFT_WIDTH = 350
DISCHARGE_WIDTH = 2850
STRIPE_PITCH = 1000
RPM_MARGIN = 460
SLOT_PITCH = 710


class Group:
    """Transistors on islands of diffusion, each island a list [sd, gate, sd, gate, ..., sd]."""

    def __init__(self, name, width, length, islands):
        self.name = name
        self.width = width
        self.length = length
        self.islands = islands

    def island_width(self, island):
        gates = len(island) // 2
        return SOURCE_DRAIN * (gates + 1) + self.length * gates

    def extent(self):
        return sum(self.island_width(island) for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1)


class Band:
    """A row of groups with its own tracks above and below, inside a tap ring."""

    def __init__(self, name, well, ring_net, top, bottom, groups):
        self.name = name
        self.well = well
        self.ring_net = ring_net
        self.top = top
        self.bottom = bottom
        self.groups = groups
        self.height_devices = max(group.width for group in groups)

    def width(self):
        devices = sum(group.extent() + 2 * ISLAND_GAP for group in self.groups)
        return 2 * (RING_WIDTH + RING_MARGIN) + devices


def contact_rows(y0, y1, pitch=CONTACT_PITCH):
    """Centres of a column of contacts inside y0..y1."""
    usable = y1 - y0 - 2 * CONTACT_END
    count = (usable - CONTACT) // pitch + 1
    span = (count - 1) * pitch
    start = (y0 + y1) // 2 - span // 2
    start -= start % 5
    return [start + index * pitch for index in range(count)]


def grid(low, high, pitch, count=None):
    """Centres at pitch, centred in low..high."""
    if count is None:
        count = (high - low) // pitch + 1
    start = (low + high) // 2 - (count - 1) * pitch // 2
    start -= start % 5
    return [start + index * pitch for index in range(count)]


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def island_of(columns, dummy_left=True, dummy_right=True):
    """Columns joined by pass gates, with a shorted dummy at either end."""
    island = [columns[0]]
    for net in columns[1:]:
        island += ["pg", net]
    if dummy_left:
        island = [columns[0], "dummy"] + island
    if dummy_right:
        island = island + ["dummy", columns[-1]]
    return island


class PassStage:
    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.links = []
        self.spines = {}
        self.right = 0
        self.band_tracks = {}
        self.counts = {"fingers": 0, "replica": 0, "dummies": 0, "mcon": 0, "via": 0, "via2": 0}
        self.row_via2 = {"vin": [], "vout": []}

    # Draw the pass array: rows of fingers between n-tap strips, and its met2 bars
    def draw_array(self, rows, x_left, y_bottom):
        c = self.canvas
        first = x_left + RING_WIDTH + RING_MARGIN
        widest = 0
        for row in rows:
            widest = max(widest, sum(self.pass_island_width(island) for island in row) + ISLAND_GAP * (len(row) - 1))
        ring_right = first + widest + RING_MARGIN
        ring_top = y_bottom + ROWS * ROW_PITCH
        self.array_box = (x_left, y_bottom, ring_right + RING_WIDTH, ring_top + RING_WIDTH)
        self.array_devices = (first, first + widest)
        split = first + widest // 2
        split -= split % 5
        self.straps = {"vin": (first, split - STRAP_GAP // 2), "vout": (split + STRAP_GAP // 2, first + widest)}

        self.draw_ladder(x_left, y_bottom, ring_right, ring_top)

        for number, row in enumerate(rows):
            strip_top = y_bottom + number * ROW_PITCH + RING_WIDTH
            diff_bottom = strip_top + STRIP_TO_DIFF
            diff_top = diff_bottom + FINGER_WIDTH
            head = diff_top + POLY_CONTACT_OFFSET
            x = first
            heads = []
            for island in row:
                x, island_heads = self.draw_pass_island(island, x, diff_bottom)
                heads += island_heads
                x += ISLAND_GAP

                # Join the island's gates on li1
                c.box(LI, island_heads[0] - 165, head - 165, island_heads[-1] + 165, head + 165)

            # Join the row's gates on met1 and take pg to its spine
            for xc in heads:
                c.square(MCON, xc, head, 85)
            self.counts["mcon"] += len(heads)
            self.tracks.setdefault("pg", []).append((heads[0] - 200, heads[0] + 200, head))

            # Collect vin on the upper bar and vout on the lower, each under its own met3 strap
            middle = (diff_bottom + diff_top) // 2
            bars = {"vin": (middle + BAR_SPLIT, diff_top - BAR_MARGIN), "vout": (diff_bottom + BAR_MARGIN, middle - BAR_SPLIT)}
            bar_right = x - ISLAND_GAP
            for net, (low, high) in bars.items():
                c.box(MET2, first, low, bar_right, high)
                strap_left, strap_right = self.straps[net]
                cuts = 0
                for yc in grid(low + 200, high - 200, VIA2_PITCH):
                    for xc in grid(strap_left + 200, min(strap_right, bar_right) - 200, VIA2_PITCH):
                        c.square(VIA2, xc, yc, 100)
                        cuts += 1
                self.row_via2[net].append(cuts)
                self.counts["via2"] += cuts

            # Cover the row with p implant up to the strips
            c.box(PSDM, x_left + RING_WIDTH + 200, strip_top + 200, ring_right - 200, strip_top + ROW_PITCH - RING_WIDTH - 200)

        c.box(NWELL, x_left - WELL_ENCLOSURE, y_bottom - WELL_ENCLOSURE,
              ring_right + RING_WIDTH + WELL_ENCLOSURE, ring_top + RING_WIDTH + WELL_ENCLOSURE)
        self.right = max(self.right, ring_right + RING_WIDTH)

        # Tie the ring to vw at the top right corner
        corner_x = ring_right + RING_WIDTH // 2
        corner_y = ring_top + RING_WIDTH // 2
        c.square(MCON, corner_x, corner_y, 85)
        self.tracks.setdefault("vw", []).append((corner_x - 200, corner_x + 200, corner_y))
        return ring_top + RING_WIDTH

    def pass_island_width(self, island):
        gates = len(island) // 2
        return SOURCE_DRAIN * (gates + 1) + FINGER_LENGTH * gates

    def draw_pass_island(self, island, x, diff_bottom):
        c = self.canvas
        width = self.pass_island_width(island)
        diff_top = diff_bottom + FINGER_WIDTH
        head = diff_top + POLY_CONTACT_OFFSET
        middle = (diff_bottom + diff_top) // 2
        c.box(DIFF, x, diff_bottom, x + width, diff_top)
        rows = contact_rows(diff_bottom, diff_top, ARRAY_CONTACT_PITCH)
        self.contact_rows = len(rows)
        via_rows = {"vin": grid(middle + BAR_SPLIT, diff_top - BAR_MARGIN, VIA_PITCH, VIAS_PER_COLUMN),
                    "vout": grid(diff_bottom + BAR_MARGIN, middle - BAR_SPLIT, VIA_PITCH, VIAS_PER_COLUMN)}
        heads = []
        for position, net in enumerate(island):
            if position % 2 == 0:
                centre = x + SOURCE_DRAIN // 2 + (position // 2) * (SOURCE_DRAIN + FINGER_LENGTH)

                # Strap every column on li1 and met1, a mcon on every contact row
                for y in rows:
                    c.square(LICON, centre, y, CONTACT // 2)
                    c.square(MCON, centre, y, 85)
                self.counts["mcon"] += len(rows)
                c.box(LI, centre - 85, rows[0] - 165, centre + 85, rows[-1] + 165)
                top = head + TRACK_WIDTH // 2 if net == "pg" else rows[-1] + 145
                c.box(MET1, centre - COLUMN_METAL // 2, rows[0] - 145, centre + COLUMN_METAL // 2, top)
                for y in via_rows.get(net, []):
                    c.square(VIA, centre, y, 75)
                    self.counts["via"] += 1
            else:
                gate_left = x + SOURCE_DRAIN + (position // 2) * (SOURCE_DRAIN + FINGER_LENGTH)
                centre = gate_left + FINGER_LENGTH // 2
                c.box(POLY, gate_left, diff_bottom - GATE_EXTENSION, gate_left + FINGER_LENGTH, head + POLY_HEAD)
                c.square(LICON, centre, head, CONTACT // 2)
                if net == "dummy":
                    # Short the dummy's gate to its outer column
                    outer = centre - 420 if position == 1 else centre + 420
                    c.box(LI, min(outer, centre) - 85, head - 165, max(outer, centre) + 85, head + 165)
                    c.box(LI, outer - 85, rows[-1], outer + 85, head + 165)
                    self.counts["dummies"] += 1
                else:
                    heads.append(centre)
                    if island[position + 1] == "pg":
                        self.counts["replica"] += 1
                    else:
                        self.counts["fingers"] += 1

        # Open the poly contacts of the whole island in one npc bar
        c.box(NPC, x, head - 185, x + width, head + 185)
        return x + width, heads

    def draw_ladder(self, x0, y0, x1, y1):
        """N-tap ring with a strip between every two rows of the array."""
        w = RING_WIDTH
        sides = [(x0, y0 + number * ROW_PITCH, x1 + w, y0 + number * ROW_PITCH + w) for number in range(ROWS + 1)]
        sides += [(x0, y0, x0 + w, y1 + w), (x1, y0, x1 + w, y1 + w)]
        for side in sides:
            self.draw_tap(side, NSDM)

    def draw_tap(self, side, implant):
        c = self.canvas
        c.box(TAP, *side)
        c.box(implant, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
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

    # Draw one band of devices with its tracks and ring
    def draw_band(self, band, x_left, y_bottom):
        c = self.canvas
        ring_inner_bottom = y_bottom + RING_WIDTH
        track_bottom = ring_inner_bottom + RING_MARGIN
        diff_bottom = track_bottom + TRACK_PITCH * max(len(band.bottom) - 1, 0) + TRACK_OFFSET
        top_track = {net: diff_bottom + band.height_devices + TRACK_OFFSET + TRACK_PITCH * index
                     for index, net in enumerate(band.top)}
        bottom_track = {net: diff_bottom - TRACK_OFFSET - TRACK_PITCH * index
                        for index, net in enumerate(band.bottom)}
        connections = {}

        def connect(net, x, side):
            tracks = top_track if side == "top" else bottom_track
            connections.setdefault((net, tracks[net]), []).append(x)
            return tracks[net]

        def side_of(net):
            if net in band.top:
                return "top"
            if net in band.bottom:
                return "bottom"
            raise ValueError(f"net {net} has no track in band {band.name}")

        x = x_left + RING_WIDTH + RING_MARGIN
        for group in band.groups:
            for island in group.islands:
                x = self.draw_island(group, island, x, diff_bottom, connect, side_of)
                x += ISLAND_GAP
            x += ISLAND_GAP
        devices_right = x

        # Keep each track's reach until the spines are placed
        for (net, y), xs in connections.items():
            self.tracks.setdefault(net, []).append((min(xs) - 200, max(xs) + 200, y))
            self.band_tracks[(band.name, net)] = y
        ring_top = max(list(top_track.values()) + [diff_bottom + band.height_devices]) + RING_MARGIN
        ring_right = devices_right + RING_MARGIN
        self.draw_ring(x_left, y_bottom, ring_right, ring_top, band.well)
        self.right = max(self.right, ring_right + RING_WIDTH)

        # Tie the ring to its net at the bottom right corner
        corner_x = ring_right + RING_WIDTH // 2
        corner_y = y_bottom + RING_WIDTH // 2
        c.square(MCON, corner_x, corner_y, 85)
        self.tracks.setdefault(band.ring_net, []).append((corner_x - 200, corner_x + 200, corner_y))

        # Cover the band with its implants
        inner = (x_left + RING_WIDTH + 200, ring_inner_bottom + 200, ring_right - 200, ring_top - 200)
        c.box(PSDM if band.well else NSDM, *inner)
        return ring_top + RING_WIDTH

    def draw_island(self, group, island, x, diff_bottom, connect, side_of):
        c = self.canvas
        width = group.island_width(island)
        diff_top = diff_bottom + group.width
        c.box(DIFF, x, diff_bottom, x + width, diff_top)
        rows = contact_rows(diff_bottom, diff_top)
        heads = set()
        for position, net in enumerate(island):
            if position % 2 == 0:
                centre = x + SOURCE_DRAIN // 2 + (position // 2) * (SOURCE_DRAIN + group.length)
                for y in rows:
                    c.square(LICON, centre, y, CONTACT // 2)
                side = side_of(net)
                track = connect(net, centre, side)
                if side == "top":
                    c.box(LI, centre - 85, rows[0] - 85 - 80, centre + 85, track + 85)
                else:
                    c.box(LI, centre - 85, track - 85, centre + 85, rows[-1] + 85 + 80)
                c.square(MCON, centre, track, 85)
            else:
                gate_left = x + SOURCE_DRAIN + (position // 2) * (SOURCE_DRAIN + group.length)
                gate_right = gate_left + group.length
                centre = (gate_left + gate_right) // 2
                centre -= centre % 5
                side = side_of(net)
                track = connect(net, centre, side)
                if side == "top":
                    head = diff_top + POLY_CONTACT_OFFSET
                    c.box(POLY, gate_left, diff_bottom - GATE_EXTENSION, gate_right, head + POLY_HEAD)
                    c.box(LI, centre - 85, head - 85 - 80, centre + 85, track + 85)
                else:
                    head = diff_bottom - POLY_CONTACT_OFFSET
                    c.box(POLY, gate_left, head - POLY_HEAD, gate_right, diff_top + GATE_EXTENSION)
                    c.box(LI, centre - 85, track - 85, centre + 85, head + 85 + 80)
                c.square(LICON, centre, head, CONTACT // 2)
                heads.add(head)
                c.square(MCON, centre, track, 85)

        # Open the poly contacts of the whole island in one npc bar a side
        for head in heads:
            c.box(NPC, x, head - 185, x + width, head + 185)
        return x + width

    def draw_ring(self, x0, y0, x1, y1, well):
        """Tap ring whose outer edge is x0, y0 and inner top-right corner x1, y1."""
        w = RING_WIDTH
        sides = [(x0, y0, x1 + w, y0 + w), (x0, y1, x1 + w, y1 + w),
                 (x0, y0, x0 + w, y1 + w), (x1, y0, x1 + w, y1 + w)]
        for side in sides:
            self.draw_tap(side, NSDM if well else PSDM)

    # Draw rsh as stripes joined at alternate ends and rdis as one wide stripe, in a ground ring
    def draw_resistors(self, x_left, y_bottom):
        c = self.canvas
        ring = RING_WIDTH
        implant_left = x_left + ring + RING_MARGIN + 200
        implant_bottom = y_bottom + ring + RING_MARGIN + 200
        mark_bottom = implant_bottom + 200 + HEAD
        mark_top = mark_bottom + RESISTOR_LENGTH
        discharge = implant_left + RPM_MARGIN + DISCHARGE_WIDTH // 2
        first = discharge + DISCHARGE_WIDTH // 2 + STRIPE_PITCH + SHIFT_WIDTH // 2
        centres = [first + index * STRIPE_PITCH for index in range(SHIFT_STRIPES)]
        implant_right = centres[-1] + SHIFT_WIDTH // 2 + RPM_MARGIN
        implant_top = mark_top + HEAD + 200

        # Bodies and heads
        self.draw_stripe(discharge, DISCHARGE_WIDTH, mark_bottom, mark_top)
        for xc in centres:
            self.draw_stripe(xc, SHIFT_WIDTH, mark_bottom, mark_top)
        for layer in (RPM, PSDM, NPC):
            c.box(layer, implant_left, implant_bottom, implant_right, implant_top)

        # Join neighbours of rsh, bottom first
        for index in range(SHIFT_STRIPES - 1):
            edge, direction = (mark_bottom, -1) if index % 2 == 0 else (mark_top, 1)
            c.box(LI, centres[index] - 95, edge + direction * 220, centres[index + 1] + 95, edge + direction * 2380)

        # Bring the ends out on met3, each at its own height
        last_edge = mark_bottom if SHIFT_STRIPES % 2 else mark_top
        last_direction = -1 if SHIFT_STRIPES % 2 else 1
        ends = [("vout", discharge, mark_top + 700), ("dis", discharge, mark_bottom - 700),
                ("shift", centres[0], mark_top + 1700),
                ("sink", centres[-1], last_edge + last_direction * 1700)]
        for net, xc, yc in ends:
            self.lift(xc, yc)
            self.links.append((net, xc, yc))

        # Ring to ground, tied at the bottom right corner
        x1 = implant_right + 200 + RING_MARGIN
        y1 = implant_top + 200 + RING_MARGIN
        self.draw_ring(x_left, y_bottom, x1, y1, False)
        corner_x = x1 + ring // 2
        corner_y = y_bottom + ring // 2
        self.lift(corner_x, corner_y)
        self.links.append(("gnd", corner_x, corner_y))
        self.right = max(self.right, x1 + ring)
        return y1 + ring

    def draw_stripe(self, xc, width, mark_bottom, mark_top):
        """One res_high_po body with a slotted contact head at each end."""
        c = self.canvas
        half = width // 2
        c.box(POLY, xc - half, mark_bottom - HEAD, xc + half, mark_top + HEAD)
        c.box(POLY_RESISTOR, xc - half, mark_bottom, xc + half, mark_top)
        slots = grid(xc - half + 80 + 95, xc + half - 80 - 95, SLOT_PITCH)
        for edge, direction in ((mark_top, 1), (mark_bottom, -1)):
            for slot in slots:
                c.box(LICON, slot - 95, edge + direction * 300, slot + 95, edge + direction * 2300)
            c.box(LI, slots[0] - 95, edge + direction * 220, slots[-1] + 95, edge + direction * 2380)

    def lift(self, x, y):
        """Stack contacts from li1 up to met3."""
        c = self.canvas
        c.square(MCON, x, y, 85)
        c.box(MET1, x - 150, y - 250, x + 150, y + 250)
        c.square(VIA, x, y, 75)
        c.box(MET2, x - 150, y - 250, x + 150, y + 250)
        c.square(VIA2, x, y, 100)

    def stack(self, x, y):
        """Stack vias from a met1 track up to met3."""
        c = self.canvas
        c.square(VIA, x, y, 75)
        c.box(MET2, x - 150, y - 250, x + 150, y + 250)
        c.square(VIA2, x, y, 100)

    # Take vin and vout down to the cell's bottom edge on met3
    def draw_straps(self, band, y_bottom):
        c = self.canvas
        for net in ("vin", "vout"):
            left, right = self.straps[net]
            y_track = self.band_tracks[(band, net)]
            c.box(MET3, left, y_bottom, right, y_track + 400)
            c.label(MET3_LABEL, net, (left + right) // 2, y_bottom + 1000)

            # Reach the band's own track from the strap
            spans = self.tracks[net]
            index = next(i for i, span in enumerate(spans) if span[2] == y_track)
            start, end, y = spans[index]
            xs = [left + 1000 + number * 1000 for number in range(STACKS)] if net == "vin" else \
                 [right - 1000 - number * 1000 for number in range(STACKS)]
            spans[index] = (min([start] + xs) - 200, max([end] + xs) + 200, y)
            for xc in xs:
                self.stack(xc, y)

    # Join every net's tracks on a vertical met2 spine
    def draw_spines(self, nets, x_first, ports, y_top):
        c = self.canvas
        for index, net in enumerate(nets):
            self.spines[net] = x_first + index * SPINE_PITCH
        for net, tracks in self.tracks.items():
            if net not in self.spines:
                for start, end, y in tracks:
                    c.box(MET1, start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)
        for net, x in self.spines.items():
            ys = []
            for start, _, y in self.tracks.get(net, []):
                c.box(MET1, start, y - TRACK_WIDTH // 2, x + 300, y + TRACK_WIDTH // 2)
                c.square(VIA, x, y, 75)
                ys.append(y)
            for link_net, xc, y in self.links:
                if link_net == net:
                    c.box(MET3, min(x, xc) - 250, y - 165, max(x, xc) + 250, y + 165)
                    c.square(VIA2, x, y, 100)
                    ys.append(y)
            if not ys:
                raise ValueError(f"net {net} joins nothing")
            if net in ports:
                ys.append(y_top)
                c.label(MET2_LABEL, net, x, y_top - 300)
            c.box(MET2, x - SPINE_WIDTH // 2, min(ys) - 300, x + SPINE_WIDTH // 2, max(ys) + 300)
        return x_first + len(nets) * SPINE_PITCH


# Floorplan, from the cell's bottom edge up.
# MP's rows carry vin on an upper met2 bar and vout on a lower one. Each bar drops through via2
# into its own met3 strap, vin over the left half of the array and vout over the right, and both
# straps run down to the bottom edge, where they are labelled. pg, gnd, en_i and en_b leave on
# met2 spines at the top edge.
PORTS = ["pg", "gnd", "en_i", "en_b"]
SPINE_ORDER = ["pg", "vw", "shift", "vout", "sink", "dis", "en_i", "en_b", "gnd"]


def array_rows():
    rows = []
    for number in range(ROWS):
        if number == MIDDLE_ROW:
            # MD shares its source column with an MP finger, then a dummy on pg ends the island
            replica = island_of(alternate("vout", "vin", HALF_ROW + 1), dummy_right=False) + ["pg", "pg", "dummy", "pg"]
            rows.append([replica, island_of(alternate("vin", "vout", HALF_ROW + 1))])
        else:
            rows.append([island_of(alternate("vin", "vout", 2 * HALF_ROW + 2))])
    return rows


def bands():
    return [
        Band("selector", True, "vw", ["pg", "vw", "shift", "en_i"], ["vin", "vout"], [
            Group("mwi_mwo", 4000, 1000, [["vin", "vout", "vw", "vin", "vout"]]),
            Group("mwt", 1000, 4000, [["vin", "pg", "vw"]]),
            Group("mrd", 2000, 1000, [["vin", "shift", "shift"]]),
            Group("mrs", 10000, 1000, [["vout"] + ["shift", "pg", "shift", "vout"] * 5]),
            Group("mrb", 10000, 500, [["vw", "vin", "pg", "vin", "vw"]]),
            Group("mpu", 1000, 1000, [["vw", "en_i", "pg"]]),
        ]),
        Band("switches", False, "gnd", ["sink", "dis"], ["gnd", "en_i", "en_b"], [
            Group("mre", 1000, 1000, [["sink", "en_i", "gnd"]]),
            Group("mdis", 4000, 500, [["dis", "en_b", "gnd"]]),
        ]),
    ]


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/pass_stage.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pass_stage")
    canvas = Canvas(layout, cell)
    stage = PassStage(canvas)

    # Stack the array, the selector in the same well, the switches and the resistors
    selector, switches = bands()
    top = stage.draw_array(array_rows(), 0, STRAP_DROP)
    selector_bottom = top + BAND_GAP
    top = stage.draw_band(selector, 0, selector_bottom)
    well_top = top + WELL_ENCLOSURE
    canvas.box(NWELL, -WELL_ENCLOSURE, stage.array_box[1] - WELL_ENCLOSURE, stage.right + WELL_ENCLOSURE, well_top)
    top = stage.draw_band(switches, 0, well_top + WELL_GAP + BAND_GAP)
    top = stage.draw_resistors(0, top + BAND_GAP)

    # Bring vin and vout down to the bottom edge, then place the spines
    stage.draw_straps("selector", 0)
    x_spines = stage.right + 800
    stage.draw_spines(SPINE_ORDER, x_spines, PORTS, top)

    # Mark the whole cell as thick oxide
    box = cell.bbox()
    canvas.box(HVI, box.left - 600, box.bottom - 600, box.right + 600, box.top + 600)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = cell.bbox()
    well = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    counts = stage.counts
    print(f"pass_stage: {box.width() / 1000:.1f} um by {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2, written to {output}")
    print(f"pass_stage: {counts['fingers']} pass fingers, {counts['replica']} replica, {counts['dummies']} dummies")
    print(f"pass_stage: n-well {well.area() / 1e6:.0f} um2, perimeter {well.perimeter() / 1000:.1f} um, "
          f"{well.count()} shape(s)")
    print(f"pass_stage: array cuts {counts['mcon']} mcon, {counts['via']} via, {counts['via2']} via2")
    print(f"pass_stage: every column {stage.contact_rows} licon and mcon on a {COLUMN_METAL / 1000:.2f} um met1 strap, "
          f"{VIAS_PER_COLUMN} via on each vin and vout column")
    for net in ("vin", "vout"):
        left, right = stage.straps[net]
        print(f"pass_stage: {net} via2 by row {stage.row_via2[net]}, met3 strap {(right - left) / 1000:.2f} um wide")


if __name__ == "__main__":
    main()
