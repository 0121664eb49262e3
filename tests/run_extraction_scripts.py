#!/usr/bin/env python3
"""Extraction script tests"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
FOLD = ROOT / "layout" / "fold_fingers.py"
JUNCTION = ROOT / "layout" / "well_junction.py"
CASES = ROOT / "tests" / "cases"
KNOWN_MISSES = ROOT / "tests" / "known_misses.txt"
EXPECT = re.compile(r"^\*\s*expect\s+(.*)$")
SUMMARY = re.compile(r"(\d+) transistors written as (\d+) lines")
WELL = re.compile(r"n-well of ([\d.]+) um2 and ([\d.]+) um, ([\d.]+) fF")
TOLERANCE = 1e-3
SIDES = ("ad", "as", "pd", "ps")


def near(value, target):
    return abs(value - target) <= TOLERANCE * max(abs(target), 1e-30)


def expectations(text):
    return [EXPECT.match(line)[1].split() for line in text.splitlines() if EXPECT.match(line)]


def parse_device(words):
    """Return nodes, model and parameters of a transistor line."""
    names = [word for word in words if "=" not in word]
    parameters = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
    parameters.setdefault("m", 1.0)
    return names[-5:-1], names[-1], parameters


def same_device(expected, found):
    """Compare two transistors, either way round in drain and source."""
    (nodes, model, wanted), (other, other_model, parameters) = expected, found
    if model.lower() != other_model.lower() or nodes[1] != other[1] or nodes[3] != other[3]:
        return False
    for key in ("w", "l", "m", "mult"):
        if not near(parameters.get(key, 1.0), wanted.get(key, 1.0)):
            return False
    straight = [nodes[0], nodes[2]] == [other[0], other[2]]
    crossed = [nodes[0], nodes[2]] == [other[2], other[0]]
    if straight and all(near(parameters[key], wanted[key]) for key in SIDES):
        return True
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    return crossed and all(near(parameters[swap[key]], wanted[key]) for key in SIDES)


def outcome(wanted, run, output):
    """Judge a case that expects a refusal, or a run that failed; None when the figures must be read."""
    if [["refused"]] == wanted:
        faults = [] if run.returncode != 0 else ["a refusal was expected, the script wrote a netlist"]
        if output.exists():
            faults.append("a refusal left an output behind")
        return faults
    if run.returncode != 0:
        return [f"script failed: {run.stderr.strip()}"]
    return None


def judge_fold(case, folder):
    """Return a list of faults; empty when the case passes."""
    wanted = expectations(case.read_text())
    output = folder / "folded.spice"
    run = subprocess.run([sys.executable, str(FOLD), str(case), str(output)], capture_output=True, text=True)
    early = outcome(wanted, run, output)
    if early is not None:
        return early

    faults = []
    summary = SUMMARY.search(run.stdout)
    lines = output.read_text().splitlines()
    devices = [parse_device(line.split()) for line in lines
               if line[:1] in "xX" and "fet" in line]
    for words in wanted:
        if words[0] == "devices":
            if not summary or (int(summary[1]), int(summary[2])) != (int(words[1]), int(words[2])):
                faults.append(f"expected {words[1]} transistors in {words[2]} lines, script said {run.stdout.strip()}")
            if len(devices) != int(words[2]):
                faults.append(f"expected {words[2]} transistor lines, found {len(devices)}")
        elif words[0] == "line":
            expected = parse_device(words[1:])
            match = next((device for device in devices if same_device(expected, device)), None)
            if match:
                devices.remove(match)
            else:
                faults.append(f"no line {' '.join(words[1:])}")
        elif words[0] == "kept":
            if " ".join(words[1:]) not in lines:
                faults.append(f"line not kept: {' '.join(words[1:])}")
        else:
            faults.append(f"unreadable expectation: {' '.join(words)}")
    return faults


def write_case(case, folder):
    """Draw the case's boxes into a GDS and write its netlist; return both paths."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("well_case")
    nwell = layout.layer(64, 20)
    nets = []
    for line in case.read_text().splitlines():
        words = line.split()
        if words[:1] == ["box"]:
            x0, y0, x1, y1 = (round(float(word) * 1000) for word in words[1:5])
            cell.shapes(nwell).insert(db.Box(x0, y0, x1, y1))
        elif words[:1] == ["netlist"]:
            nets = words[1:]
    gds = folder / "well_case.gds"
    layout.write(str(gds))
    netlist = folder / "well_case.spice"
    body = [f"Cw{index} {net} gnd 1e-15" for index, net in enumerate(nets) if net != "gnd"]
    netlist.write_text("\n".join([".subckt well_case vin gnd"] + body + [".ends well_case", ""]))
    return gds, netlist


def judge_junction(case, folder):
    """Return a list of faults; empty when the case passes."""
    wanted = expectations(case.read_text())
    gds, netlist = write_case(case, folder)
    output = folder / "junction.spice"
    run = subprocess.run([sys.executable, str(JUNCTION), str(gds), "well_case", "vw", str(netlist), str(output)],
                         capture_output=True, text=True)
    early = outcome(wanted, run, output)
    if early is not None:
        return early

    faults = []
    summary = WELL.search(run.stdout)
    added = [line.split() for line in output.read_text().splitlines() if line.startswith("Cwell")]
    if not summary or len(added) != 1:
        return [f"expected one added capacitor and a summary, got {run.stdout.strip()}"]
    for words in wanted:
        if words[0] in ("area", "perimeter"):
            value = float(summary[1] if words[0] == "area" else summary[2])
            if not near(value, float(words[1])):
                faults.append(f"{words[0]} {value:g}, expected {words[1]}")
        elif words[0] == "net":
            if set(added[0][1:3]) != {words[1], "gnd"}:
                faults.append(f"capacitor on {added[0][1:3]}, expected {words[1]} to gnd")
        else:
            faults.append(f"unreadable expectation: {' '.join(words)}")

    # Hold the value to the kit's ps2nw area and sidewall figures at tt (0.0900 fF/um2, 0.576 fF/um)
    area, perimeter = float(summary[1]), float(summary[2])
    expected_ff = area * 0.0900 + perimeter * 0.576
    if not abs(float(added[0][3]) * 1e15 - expected_ff) <= 0.01 * expected_ff:
        faults.append(f"capacitor {float(added[0][3]) * 1e15:.4g} fF, expected about {expected_ff:.4g} fF")
    return faults


def main():
    misses = {}
    if KNOWN_MISSES.exists():
        for line in KNOWN_MISSES.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                misses[name] = reason.strip()

    failed, listed, passed = [], [], 0
    judges = {"fold": judge_fold, "junction": judge_junction}
    cases = sorted(CASES.glob("fold_*.spice")) + sorted(CASES.glob("junction_*.txt"))
    if not cases:
        print("no extraction script cases found")
        return 1
    for case in cases:
        with tempfile.TemporaryDirectory() as scratch:
            faults = judges[case.name.split("_")[0]](case, Path(scratch))
        if not faults:
            passed += 1
            print(f"pass  {case.name}")
        elif case.stem in misses:
            listed.append(case.stem)
            print(f"miss  {case.name} (listed: {misses[case.stem]})")
        else:
            failed.append(case.name)
            print(f"FAIL  {case.name}")
            for fault in faults:
                print(f"      {fault}")
    print(f"extraction scripts: {passed} passed, {len(listed)} listed misses, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
