#!/usr/bin/env python3
"""res_high_po edge capacitance"""

import os
import re
import sys

EDGE_F_PER_UM = 55e-18
MODEL = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?", re.I)
DEVICE = re.compile(r"[cdlmqrx]\S*(\s+\S+){2,}", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MARKER = "* edge capacitance of the res_high_po stripes, added by layout/edge_caps.py"


class Refused(Exception):
    pass


def logical_lines(lines):
    """Join SPICE continuation lines, keeping the index of each line's first piece."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([index, line.strip()])
    return joined


def stripe(text):
    """Return the end nodes, body node, length in um and multiplier of one res_high_po line."""
    words = text.split()
    names = [word for word in words if "=" not in word]
    if len(names) != 5 or not MODEL.fullmatch(names[4]):
        raise Refused(f"cannot read resistor line: {text}")
    parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
    length = parameters.get("l", "")
    count = parameters.get("m", "1")
    if not NUMBER.fullmatch(length) or float(length) <= 0:
        raise Refused(f"cannot read l of resistor line: {text}")
    if not NUMBER.fullmatch(count) or float(count) <= 0:
        raise Refused(f"cannot read m of resistor line: {text}")
    return names[1], names[2], names[3], float(length), float(count)


def add_edges(lines):
    """Return the netlist with edge capacitors before .ends, and the stripe count and total in F."""
    # find the one subcircuit
    starts = [index for index, text in logical_lines(lines) if text.lower().startswith(".subckt")]
    ends = [index for index, text in logical_lines(lines) if text.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise Refused("expected exactly one .subckt with its .ends")

    # add two capacitors for each stripe, from its ends to its body
    added, stripes, total = [], 0, 0.0
    for index, text in logical_lines(lines):
        if index <= starts[0] or index >= ends[0] or not text or text.startswith("*"):
            continue
        if not DEVICE.fullmatch(text):
            raise Refused(f"cannot read device line: {text}")
        if not MODEL.search(text):
            continue
        first, second, body, length, count = stripe(text)
        name = text.split()[0]
        capacitance = EDGE_F_PER_UM * length * count
        added.append(f"Cedge_{name}_1 {first} {body} {capacitance:.6g}\n")
        added.append(f"Cedge_{name}_2 {second} {body} {capacitance:.6g}\n")
        stripes += count
        total += 2 * capacitance
    if not stripes:
        raise Refused("no res_high_po in the netlist")
    return lines[:ends[0]] + [MARKER + "\n"] + added + lines[ends[0]:], stripes, total


def main():
    if len(sys.argv) != 3:
        print("usage: edge_caps.py EXTRACTED.spice OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = sys.argv[1], sys.argv[2]
    if os.path.realpath(source) == os.path.realpath(target):
        print("edge_caps: the output would overwrite the extracted netlist", file=sys.stderr)
        return 2

    # Remove a stale output first, so that a refusal never leaves one behind.
    if os.path.exists(target):
        os.remove(target)
    # read and extend the netlist
    try:
        with open(source) as netlist:
            lines = netlist.readlines()
        result, stripes, total = add_edges(lines)
    except (OSError, Refused) as error:
        print(f"edge_caps: {error}", file=sys.stderr)
        return 1

    # write the result
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as netlist:
        netlist.writelines(result)
    print(f"edge_caps: {stripes:g} stripes, {total * 1e15:.4g} fF added to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
