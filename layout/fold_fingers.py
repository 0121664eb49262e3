#!/usr/bin/env python3
"""Parallel finger folding"""

import os
import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")
MARKER = "* parallel fingers folded into one line each with m, by layout/fold_fingers.py"


class Refused(Exception):
    pass


def logical_lines(lines):
    """Join SPICE continuation lines, keeping the index of each line's first piece."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
            joined[-1][2].append(index)
        else:
            joined.append([index, line.strip(), [index]])
    return joined


def read_mosfet(text):
    """Return name, drain, gate, source, bulk, model and parameters of one transistor line."""
    words = text.split()
    names = [word for word in words if "=" not in word]
    if len(names) != 6 or not MOSFET.fullmatch(names[5]):
        raise Refused(f"cannot read transistor line: {text}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise Refused(f"cannot read transistor line: {text}")
        key, value = word.lower().split("=", 1)
        number = NUMBER.fullmatch(value)
        if not number:
            raise Refused(f"cannot read {key} of transistor line: {text}")
        parameters[key] = float(number[1]) * SUFFIX.get(number[2] or "", 1.0)
    for key in ("w", "l") + JUNCTIONS:
        if key not in parameters:
            raise Refused(f"no {key} on transistor line: {text}")
    if parameters.get("m", 1.0) != 1.0 or parameters.get("mult", 1.0) != 1.0:
        raise Refused(f"transistor line already has m or mult: {text}")
    return names[0], names[1], names[2], names[3], names[4], names[5], parameters


def fold(lines):
    """Return the netlist with parallel fingers folded, and the counts before and after."""
    logical = logical_lines(lines)
    starts = [item for item in logical if item[1].lower().startswith(".subckt")]
    ends = [item for item in logical if item[1].lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0][0] < starts[0][0]:
        raise Refused("expected exactly one .subckt with its .ends")

    # Group the transistors by model, size, gate, bulk and the pair of diffusion nets
    groups, order, used = {}, [], set()
    for index, text, pieces in logical:
        if index <= starts[0][0] or index >= ends[0][0] or not MOSFET.search(text) or text.startswith("*"):
            continue
        name, drain, gate, source, bulk, model, parameters = read_mosfet(text)
        first, second = sorted((drain, source))
        swapped = first != drain
        key = (model.lower(), parameters["w"], parameters["l"], gate, bulk, first, second)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, swapped, parameters))
        used.update(pieces)

    # Write each group as one line, with the junctions averaged on the first net's side
    folded = []
    for key in order:
        model, width, length, gate, bulk, first, second = key
        members = groups[key]
        count = len(members)
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for _, swapped, parameters in members:
            sums["ad"] += parameters["as" if swapped else "ad"]
            sums["as"] += parameters["ad" if swapped else "as"]
            sums["pd"] += parameters["ps" if swapped else "pd"]
            sums["ps"] += parameters["pd" if swapped else "ps"]
        junctions = " ".join(f"{key}={sums[key] / count:.6g}" for key in JUNCTIONS)
        # Give mult as well, so the kit's mismatch is that of the average of the drawn fingers
        size = f"w={width:g} l={length:g}" + (f" m={count} mult={count}" if count > 1 else "")
        folded.append(f"{members[0][0]} {first} {gate} {second} {bulk} {model} {junctions} {size}\n")

    body = [line for index, line in enumerate(lines) if index not in used]
    insert = next(index for index, line in enumerate(body) if line.strip().lower().startswith(".subckt"))
    while insert + 1 < len(body) and body[insert + 1].startswith("+"):
        insert += 1
    result = body[:insert + 1] + [MARKER + "\n"] + folded + body[insert + 1:]
    return result, sum(len(members) for members in groups.values()), len(order)


def main():
    if len(sys.argv) != 3:
        print("usage: fold_fingers.py EXTRACTED.spice OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = sys.argv[1], sys.argv[2]
    if os.path.realpath(source) == os.path.realpath(target):
        print("fold_fingers: the output would overwrite the extracted netlist", file=sys.stderr)
        return 2

    # Remove a stale output first, so that a refusal never leaves one behind
    if os.path.exists(target):
        os.remove(target)
    try:
        with open(source) as netlist:
            lines = netlist.readlines()
        result, before, after = fold(lines)
    except (OSError, Refused) as error:
        print(f"fold_fingers: {error}", file=sys.stderr)
        return 1
    if not before:
        print("fold_fingers: no transistor in the netlist", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as netlist:
        netlist.writelines(result)
    print(f"fold_fingers: {before} transistors written as {after} lines to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
