#!/usr/bin/env python3
"""Edge capacitance script tests"""

import re
import subprocess
import sys
from pathlib import Path

from run_measures import run_cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "edge_caps.py"
CASES = ROOT / "tests" / "cases"
EXPECT = re.compile(r"^\*\s*expect\s+(.*)$")
INPUT = re.compile(r"^\*\s*input\s+(\S+)\s*$")
SUMMARY = re.compile(r"([\d.]+) stripes, ([-+\d.eE]+) fF added")
TOLERANCE = 1e-3


def expectations(text):
    """Read the expected stripes, total and capacitors, or 'refused'."""
    expected = {"refused": False, "stripes": None, "total_ff": None, "caps": []}
    for line in text.splitlines():
        match = EXPECT.match(line)
        if not match:
            continue
        words = match[1].split()
        if words == ["refused"]:
            expected["refused"] = True
        elif len(words) == 2 and words[0] in ("stripes", "total_ff"):
            expected[words[0]] = float(words[1])
        elif len(words) == 4 and words[0] == "cap":
            expected["caps"].append((frozenset(words[1:3]), float(words[3])))
        else:
            raise ValueError(f"unreadable expectation: {line}")
    wants_figures = expected["stripes"] is not None or expected["caps"]
    if expected["refused"] == bool(wants_figures):
        raise ValueError("a case expects either figures or a refusal")
    return expected


def near(value, target):
    return abs(value - target) <= TOLERANCE * abs(target)


def added_block(source, output):
    """Return the lines that the script put in, or raise if it changed anything else."""
    ends = next(index for index, line in enumerate(source) if line.lower().startswith(".ends"))
    tail = len(source) - ends
    if output[:ends] != source[:ends] or output[-tail:] != source[ends:]:
        raise ValueError("the input's own lines were changed or the block is not just before .ends")
    return output[ends:-tail]


def check_caps(block, wanted):
    """Match the added capacitors against the wanted ones, in any order."""
    faults = []
    if not block or not block[0].startswith("*") or "edge_caps.py" not in block[0]:
        faults.append("no comment line naming edge_caps.py above the added lines")
    found = []
    for line in block[1:]:
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c"):
            faults.append(f"added line is not a capacitor: {line}")
            continue
        found.append((frozenset(words[1:3]), float(words[3]), line))
    for nodes, value in wanted:
        match = next((item for item in found if item[0] == nodes and near(item[1], value)), None)
        if match:
            found.remove(match)
        else:
            faults.append(f"no capacitor of {value:g} F between {' and '.join(sorted(nodes))}")
    faults += [f"unexpected capacitor: {item[2]}" for item in found]
    return faults


def judge(case, folder):
    """Return a list of faults; empty when the case passes."""
    text = case.read_text()
    expected = expectations(text)
    source = folder / "extracted.spice"
    source.write_text(text)
    for line in text.splitlines():
        match = INPUT.match(line)
        if match:
            source = folder / match[1]
    target = folder / "pex" / "out.spice"
    target.parent.mkdir()
    target.write_text("stale\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True, timeout=30)
    errors = [line for line in result.stderr.splitlines() if line.strip()]

    if expected["refused"]:
        faults = []
        if result.returncode == 0:
            faults.append("expected a refusal, got exit 0")
        if len(errors) != 1:
            faults.append(f"expected one line on stderr, got {len(errors)}")
        if target.exists():
            faults.append("an output file was left behind")
        return faults

    if result.returncode != 0:
        return [f"exit {result.returncode}: {' '.join(errors)}"]
    if not target.exists():
        return ["no output file written"]
    faults = []
    summary = SUMMARY.search(result.stdout)
    if not summary:
        faults.append(f"no summary printed: {result.stdout.strip()}")
    else:
        if expected["stripes"] is not None and float(summary[1]) != expected["stripes"]:
            faults.append(f"{summary[1]} stripes printed, expected {expected['stripes']:g}")
        if expected["total_ff"] is not None and not near(float(summary[2]), expected["total_ff"]):
            faults.append(f"{summary[2]} fF printed, expected {expected['total_ff']:g}")
    try:
        block = added_block(text.splitlines(), target.read_text().splitlines())
    except ValueError as error:
        return faults + [str(error)]
    return faults + check_caps(block, expected["caps"])


def main():
    return run_cases(sorted(CASES.glob("edge_caps_*.spice")), judge, "edge capacitance")


if __name__ == "__main__":
    sys.exit(main())
