#!/usr/bin/env python3
# Error amplifier layout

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
HVI = (75, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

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

# RL stripes
STRIPES = 10
STRIPE_LENGTH = 50000
STRIPE_WIDTH = 350
STRIPE_PITCH = 1000
HEAD = 2400


class Group:
    """Transistors on islands of diffusion, each island a list [sd, gate, sd, gate, ..., sd]."""

    def __init__(self, name, kind, width, length, islands):
        self.name = name
        self.kind = kind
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

    def __init__(self, name, well, top, bottom, groups):
        self.name = name
        self.well = well
        self.top = top
        self.bottom = bottom
        self.groups = groups
        self.height_devices = max(group.width for group in groups)

    def width(self):
        devices = sum(group.extent() + 2 * ISLAND_GAP for group in self.groups)
        return 2 * (RING_WIDTH + RING_MARGIN) + devices


def contact_rows(y0, y1):
    """Centres of a column of contacts inside y0..y1."""
    usable = y1 - y0 - 2 * CONTACT_END
    count = (usable - CONTACT) // CONTACT_PITCH + 1
    span = (count - 1) * CONTACT_PITCH
    start = (y0 + y1) // 2 - span // 2
    start -= start % 5
    return [start + index * CONTACT_PITCH for index in range(count)]


class Amplifier:
    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.links = []
        self.spines = {}
        self.right = 0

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
            group_left = x
            for island in group.islands:
                x = self.draw_island(group, island, x, diff_bottom, connect, side_of)
                x += ISLAND_GAP

            # Mark natives alone, so the thick-oxide NMOS beside them keep their threshold
            if group.kind == "native":
                c.box(LVTN, group_left - 200, diff_bottom - 900, x - ISLAND_GAP + 200, diff_bottom + group.width + 900)
            x += ISLAND_GAP
        devices_right = x

        # Keep each track's reach until the spines are placed
        for (net, y), xs in connections.items():
            self.tracks.setdefault(net, []).append((min(xs) - 200, max(xs) + 200, y))
        ring_top = max(list(top_track.values()) + [diff_bottom + band.height_devices]) + RING_MARGIN
        ring_right = devices_right + RING_MARGIN
        self.draw_ring(x_left, y_bottom, ring_right, ring_top, band.well)
        self.right = max(self.right, ring_right + RING_WIDTH)

        # Tie the ring to its rail at the bottom right corner
        corner_x = ring_right + RING_WIDTH // 2
        corner_y = y_bottom + RING_WIDTH // 2
        c.square(MCON, corner_x, corner_y, 85)
        self.tracks.setdefault("vin" if band.well else "gnd", []).append((corner_x - 200, corner_x + 200, corner_y))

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
        c = self.canvas
        implant = NSDM if well else PSDM
        w = RING_WIDTH
        sides = [(x0, y0, x1 + w, y0 + w), (x0, y1, x1 + w, y1 + w),
                 (x0, y0, x0 + w, y1 + w), (x1, y0, x1 + w, y1 + w)]
        for side in sides:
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
        if well:
            c.box(NWELL, x0 - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE, x1 + w + WELL_ENCLOSURE, y1 + w + WELL_ENCLOSURE)

    # Draw RL as stripes joined at alternate ends
    def draw_resistor(self, x_left, y_top):
        c = self.canvas
        ring = RING_WIDTH
        first = x_left + ring + RING_MARGIN + 200 + 635
        mark_top = y_top - ring - RING_MARGIN - 200 - HEAD
        mark_bottom = mark_top - STRIPE_LENGTH
        centres = [first + index * STRIPE_PITCH for index in range(STRIPES)]
        half = STRIPE_WIDTH // 2
        for xc in centres:
            c.box(POLY, xc - half, mark_bottom - HEAD, xc + half, mark_top + HEAD)
            c.box(POLY_RESISTOR, xc - half, mark_bottom, xc + half, mark_top)
            for edge, direction in ((mark_top, 1), (mark_bottom, -1)):
                c.box(LICON, xc - 95, edge + direction * 300, xc + 95, edge + direction * 2300)
                c.box(LI, xc - 95, edge + direction * 220, xc + 95, edge + direction * 2380)
        left = centres[0] - 635
        right = centres[-1] + 635
        c.box(RPM, left, mark_bottom - HEAD - 200, right, mark_top + HEAD + 200)
        c.box(PSDM, left, mark_bottom - HEAD - 200, right, mark_top + HEAD + 200)
        c.box(NPC, left, mark_bottom - HEAD - 200, right, mark_top + HEAD + 200)

        # Join neighbours, bottom first
        for index in range(STRIPES - 1):
            edge, direction = (mark_bottom, -1) if index % 2 == 0 else (mark_top, 1)
            y0 = edge + direction * 220
            y1 = edge + direction * 2380
            c.box(LI, centres[index] - 95, y0, centres[index + 1] + 95, y1)

        # Bring both ends out at the top
        ends = {"d2": (centres[0], mark_top + 800), "vrep": (centres[-1], mark_top + 1800)}
        for net, (xc, yc) in ends.items():
            self.lift(xc, yc)
            self.links.append((net, xc + 250, yc))

        # Ring to ground, tied at the bottom left corner
        x1 = right + RING_MARGIN + 200
        y0 = mark_bottom - HEAD - 200 - RING_MARGIN - 200 - ring
        self.draw_ring(x_left, y0, x1, y_top - ring, False)
        corner_x = x_left + ring // 2
        corner_y = y0 + ring // 2
        self.lift(corner_x, corner_y)
        self.links.append(("gnd", corner_x + 250, corner_y))

    def lift(self, x, y):
        """Stack contacts from li1 up to met3."""
        c = self.canvas
        c.square(MCON, x, y, 85)
        c.box(MET1, x - 150, y - 250, x + 150, y + 250)
        c.square(VIA, x, y, 75)
        c.box(MET2, x - 150, y - 250, x + 150, y + 250)
        c.square(VIA2, x, y, 100)

    # Join every net's tracks on a vertical met2 spine
    def spine_nets(self):
        shared = {net for net, tracks in self.tracks.items() if len(tracks) > 1}
        nets = shared | set(PORTS) | set(RESISTOR_NETS)
        unknown = nets - set(SPINE_ORDER)
        if unknown:
            raise ValueError(f"no spine place for {sorted(unknown)}")
        return [net for net in SPINE_ORDER if net in nets]

    def draw_spines(self, nets, x_first, ports):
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
            for link_net, end, y in self.links:
                if link_net == net:
                    c.box(MET3, x - 250, y - 165, end, y + 165)
                    c.square(VIA2, x, y, 100)
                    ys.append(y)
            if not ys:
                raise ValueError(f"port {net} joins nothing")
            c.box(MET2, x - SPINE_WIDTH // 2, min(ys) - 300, x + SPINE_WIDTH // 2, max(ys) + 300)
            if net in ports:
                c.label(MET2_LABEL, net, x, (min(ys) + max(ys)) // 2)
        return x_first + len(nets) * SPINE_PITCH


# Floorplan, from the top of the cell down
PORTS = ["vin", "gnd", "vref", "fb", "ib", "en_i", "en_b", "pg"]
RESISTOR_NETS = ["d2", "vrep", "gnd"]
SPINE_ORDER = ["d2", "ls", "d1", "lt", "vrep", "cg", "c1", "c2", "fb", "vref", "tail", "rm", "pb", "cs",
               "pg", "ib", "en_i", "en_b", "vin", "gnd"]

DUMMY_P = ["vin", "vin", "vin"]
DUMMY_N = ["gnd", "gnd", "gnd"]
PAIR_A = ["tail", "vref", "c1"]
PAIR_B = ["tail", "fb", "c2"]


def floorplan():
    mirror = ["d1", "d1", "vin", "d1", "d2", "d1", "vin", "d1", "d1"]
    pmos_bias = ["pb", "pb", "vin", "pb", "vrep", "pb", "vin", "pb", "vrep", "pb", "vin", "pb", "vrep", "pb", "vin", "pb", "cg"]
    mnp = ["gnd", "ib", "pb"]
    mln = ["gnd", "ib", "ls", "ib", "gnd", "ib", "ls"]
    mb = ["gnd", "ib", "ib", "ib", "gnd", "ib", "ib", "ib", "gnd"]
    mld = ["lt", "ib", "gnd", "ib", "lt", "ib", "gnd"]
    mt = ["gnd"] + ["ib", "tail", "ib", "gnd"] * 14
    mlim = ["gnd"] + ["ib", "cs", "ib", "gnd"] * 12
    return [
        Band("pmos", True, ["d2", "pb", "d1", "vrep", "cg", "en_i"], ["vin"], [
            Group("pmos_bias", "p", 2000, 4000, [DUMMY_P, pmos_bias, DUMMY_P]),
            Group("mpe", "p", 1000, 500, [["vin", "en_i", "pb"]]),
            Group("m3_m4", "p", 10000, 4000, [DUMMY_P, mirror, DUMMY_P]),
        ]),
        Band("cascodes", False, ["d2", "cg", "d1"], ["c1", "c2", "tail"], [
            Group("mcb", "n", 1000, 6000, [["tail", "cg", "cg"]]),
            Group("mc1_mc2", "n", 10000, 1000, [["c1", "cg", "d1"], ["c2", "cg", "d2"]]),
        ]),
        Band("shifters", False, ["d2", "vrep", "d1", "pg"], ["ls", "lt", "rm", "cs", "gnd"], [
            Group("mrc", "n", 9000, 1000, [["gnd", "rm", "rm"]]),
            Group("mrs", "native", 4000, 8000, [["rm", "vrep", "vrep"]]),
            Group("mlt_mls", "native", 2000, 8000, [["lt", "d1", "d1"], ["ls", "d2", "d2"]]),
            Group("mcs", "n", 10000, 1000, [["cs", "ls", "pg"]]),
        ]),
        Band("bias", False, ["ib", "tail", "ls", "lt", "pb"], ["gnd", "en_b"], [
            Group("men", "n", 1000, 500, [["gnd", "en_b", "ib"]]),
            Group("nmos_bias", "n", 1500, 2000, [DUMMY_N, mt, mnp, mld, mb, mln, DUMMY_N]),
        ]),
        Band("pair_upper", False, ["c1", "c2", "vref", "fb"], ["tail", "gnd"], [
            Group("m1_m2_upper", "n", 10000, 1000,
                  [DUMMY_N, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_A, PAIR_B, PAIR_B, PAIR_A, DUMMY_N]),
        ]),
        Band("pair_lower", False, ["c1", "c2", "vref", "fb"], ["tail", "gnd"], [
            Group("m1_m2_lower", "n", 10000, 1000,
                  [DUMMY_N, PAIR_B, PAIR_A, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_A, PAIR_B, DUMMY_N]),
        ]),
        Band("limit", False, ["cs"], ["gnd", "ib"], [
            Group("mlim", "n", 20000, 2000, [mlim]),
        ]),
    ]


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/error_amp.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("error_amp")
    canvas = Canvas(layout, cell)
    amplifier = Amplifier(canvas)

    # Stack the bands from MLIM up to the n-well, flush against the spines
    bands = floorplan()
    widest = max(band.width() for band in bands)
    tops = {}
    y = 0
    for band in reversed(bands):
        if band.well:
            y += WELL_GAP + WELL_ENCLOSURE
        tops[band.name] = amplifier.draw_band(band, widest - band.width(), y)
        y = tops[band.name] + BAND_GAP

    # Place the spines, then RL beside them
    nets = amplifier.spine_nets()
    x_spines = amplifier.right + 800
    x_resistor = x_spines + len(nets) * SPINE_PITCH + 300
    amplifier.draw_resistor(x_resistor, tops["cascodes"])
    amplifier.draw_spines(nets, x_spines, PORTS)

    # Mark the whole cell as thick oxide
    box = cell.bbox()
    canvas.box(HVI, box.left - 600, box.bottom - 600, box.right + 600, box.top + 600)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = cell.bbox()
    print(f"error_amp: {box.width() / 1000:.1f} um by {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2, written to {output}")


if __name__ == "__main__":
    main()
