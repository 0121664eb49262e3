#!/usr/bin/env python3
"""N-well junction capacitance"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"
MARKER = "* n-well junction to the substrate, added by layout/well_junction.py"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class Refused(Exception):
    pass


def kit_parameters(pdk_root):
    """Read ps2nw's zero-bias area and sidewall capacitance, in F/um2 and F/um, at tt."""
    ngspice = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice"
    model_file = ngspice / "parasitics" / f"{MODEL}.model.spice"
    corner_file = ngspice / "corners" / "tt" / "nonfet.spice"
    try:
        model_text = model_file.read_text()
        corner_text = corner_file.read_text()
    except OSError as error:
        raise Refused(f"cannot read the kit's junction model: {error}")

    values = {}
    for key, scale in (("cj", "1e-12"), ("cjsw", "1e-6")):
        match = re.search(rf"^\+\s*{key}\s*=\s*'{NUMBER}\*{scale}\*\s*{MODEL}__(\w+)'", model_text, re.M)
        if not match:
            raise Refused(f"no {key} in {model_file.name}")
        multiplier = re.search(rf"^\+\s*{MODEL}__{match[2]}\s*=\s*{NUMBER}", corner_text, re.M)
        if not multiplier:
            raise Refused(f"no {match[2]} in the tt corner's nonfet.spice")
        values[key] = float(match[1]) * float(multiplier[1])

    # The model gives F/m2 and F/m
    return values["cj"] * 1e-12, values["cjsw"] * 1e-6


def drawn_well(gds, cell_name):
    """Return the area in um2 and perimeter in um of the cell's one n-well."""
    if not os.path.isfile(gds):
        raise Refused(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Refused(f"cannot read {gds}: {error}")
    if not layout.has_cell(cell_name):
        raise Refused(f"no cell {cell_name} in {gds}")
    cell = layout.cell(cell_name)
    index = layout.find_layer(*NWELL)
    if index is None:
        raise Refused(f"no n-well layer in {gds}")
    wells = db.Region(cell.begin_shapes_rec(index)).merged()
    if wells.count() != 1:
        raise Refused(f"expected one n-well in {cell_name}, found {wells.count()}")
    unit = layout.dbu
    return wells.area() * unit * unit, wells.perimeter() * unit


def add_junction(lines, net, ground, area, perimeter, area_cap, side_cap):
    """Return the netlist with the junction's capacitor before .ends, and its value in F."""
    starts = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise Refused("expected exactly one .subckt with its .ends")
    nets = set()
    for line in lines[starts[0] + 1:ends[0]]:
        words = [word for word in line.split() if "=" not in word]
        if words and not line.startswith("*"):
            nets.update(words[1:])
    header = lines[starts[0]].split()[2:]
    for name in (net, ground):
        if name not in nets and name not in header:
            raise Refused(f"no net {name} in the netlist")
    capacitance = area * area_cap + perimeter * side_cap
    added = [f"{MARKER}\n",
             f"* {MODEL} at zero bias and tt, {area:.6g} um2 and {perimeter:.6g} um, as a capacitor\n",
             f"Cwell {ground} {net} {capacitance:.6g}\n"]
    return lines[:ends[0]] + added + lines[ends[0]:], capacitance


def main():
    parser = argparse.ArgumentParser(description="Add a drawn n-well's junction to an extracted netlist")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("net")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground", default="gnd")
    arguments = parser.parse_args()
    if os.path.realpath(arguments.source) == os.path.realpath(arguments.target):
        print("well_junction: the output would overwrite its input", file=sys.stderr)
        return 2

    # Remove a stale output first, so that a refusal never leaves one behind
    if os.path.exists(arguments.target):
        os.remove(arguments.target)
    try:
        area_cap, side_cap = kit_parameters(os.environ.get("PDK_ROOT", "/opt/pdk"))
        area, perimeter = drawn_well(arguments.gds, arguments.cell)
        with open(arguments.source) as netlist:
            lines = netlist.readlines()
        result, capacitance = add_junction(lines, arguments.net, arguments.ground, area, perimeter,
                                           area_cap, side_cap)
    except (OSError, Refused) as error:
        print(f"well_junction: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(arguments.target) or ".", exist_ok=True)
    with open(arguments.target, "w") as netlist:
        netlist.writelines(result)
    print(f"well_junction: n-well of {area:.1f} um2 and {perimeter:.1f} um, "
          f"{capacitance * 1e15:.1f} fF from {arguments.net} to {arguments.ground} added to {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
