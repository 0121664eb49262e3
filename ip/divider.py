#!/usr/bin/env python3
"""Divider netlist writer"""
from pathlib import Path

UNIT_L = 2.52                     # um at w = 1 um, about 1.2 kOhm
TOP, TAPS, BOTTOM = 92, 15, 193   # units above tap0, between tap0 and tap15, below tap15
THIRD = 200                       # units above the node at a third of vout, the soft start's preset
SW_W, SW_L = 2.0, 0.9
CFF_SIDE = 22.0                  # um, about 1 pF
OUT = Path(__file__).with_name("divider.spice")

def junctions(w):
    return f"ad={0.29*w:.3g} as={0.29*w:.3g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}"

nodes = ["vout"]
count = TOP + TAPS + BOTTOM
for k in range(1, count):
    if TOP <= k <= TOP + TAPS:
        nodes.append(f"tap{k - TOP}")
    else:
        nodes.append("third" if k == THIRD else f"s{k}")
nodes.append("gnd")

out = ["* kontra-rail feedback divider, written by ip/divider.py",
       ".subckt divider vout gnd fb third t3 t2 t1 t0 t3_b t2_b t1_b t0_b", ""]

for k in range(count):
    if k == 0:
        out.append("* upper string")
    if k == TOP:
        out += ["", "* tap string",
                "* tapN is selected by code N - 8, so tap0 (nearest vout) gives the lowest output."]
    if k == TOP + TAPS:
        out += ["", "* lower string"]
    out.append(f"xr{k+1} {nodes[k]} {nodes[k+1]} gnd sky130_fd_pr__res_high_po w=1 l={UNIT_L} $ common unit, 0.5 % step")

# The taps sit on the tree's leaves in Gray order, so adjacent codes differ in one pin and open
# pins select code 0. Leaf p, the pins {t3, t2, t1, t0} read as a number, holds tap u, where
# Gray(u) = p XOR 1100 and u = code + 8.
def gray(u):
    return u ^ (u >> 1)

TAP_AT_LEAF = {gray(u) ^ 0b1100: u for u in range(16)}

sw = f"w={SW_W:g} l={SW_L:g} {junctions(SW_W)}"
levels = [("t0", "t0_b", "leaf", "pair", 8, "* select by trim0"),
          ("t1", "t1_b", "pair", "quad", 4, "* select by trim1"),
          ("t2", "t2_b", "quad", "half", 2, "* select by trim2"),
          ("t3", "t3_b", "half", "fb", 1, "* select by trim3")]
n = 0
for one, zero, child, parent, groups, label in levels:
    out += ["", label]
    for g in range(groups):
        dest = parent if groups == 1 else f"{parent}{g}"
        for bit, gate in ((0, zero), (1, one)):
            n += 1
            source = f"tap{TAP_AT_LEAF[2*g + bit]}" if child == "leaf" else f"{child}{2*g + bit}"
            out.append(f"xms{n} {dest} {gate} {source} gnd sky130_fd_pr__nfet_05v0_nvt {sw} $ shortest L, four in series stay near 20 kOhm at ss -40 C")

out += ["", "* feed-forward capacitor",
        "* Size it for about 2 x (0.3 pF input + tree + half the string's own capacitance), since the string's",
        "* capacitance to substrate acts on the tap about half as strongly as a capacitor at fb.",
        f"xcff fb vout sky130_fd_pr__cap_mim_m3_1 w={CFF_SIDE:g} l={CFF_SIDE:g} $ about 1 pF, flattest fb ratio up to 10 MHz"]

out.append(".ends")
open(OUT, "w").write("\n".join(out) + "\n")
print(f"wrote {OUT}: {count} units, {n} switches, C_ff side {CFF_SIDE:g} um")
