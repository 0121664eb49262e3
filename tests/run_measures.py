#!/usr/bin/env python3
"""Measurement tests"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN_MISSES = ROOT / "tests" / "known_misses.txt"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
EXPECT = re.compile(r"^\*\s*expect\s+(.*)$")


def expectations(text):
    """Read the case's expected figures, or 'refused'."""
    figures, absent, refused = {}, set(), False
    for line in text.splitlines():
        match = EXPECT.match(line)
        if not match:
            continue
        words = match[1].split()
        if words == ["refused"]:
            refused = True
        elif len(words) == 2 and words[0] == "absent":
            absent.add(words[1])
        elif len(words) == 3:
            figures[words[0]] = (float(words[1]), float(words[2]))
        else:
            raise ValueError(f"unreadable expectation: {line}")
    if refused == bool(figures or absent):
        raise ValueError("a case expects either figures or a refusal")
    return figures, absent, refused


def simulate(case, folder):
    """Run one case in its own folder and return the exit code, the figures and the error lines."""
    deck = folder / case.name
    deck.write_text(case.read_text().replace("$ROOT", str(ROOT)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|failed", line, re.I)]
    return result.returncode, figures, errors


def judge(case, folder):
    """Return a list of faults; empty when the case passes."""
    expected, absent, refused = expectations(case.read_text())
    code, figures, errors = simulate(case, folder)
    if refused:
        if code != 0 or errors:
            return []
        return [f"expected a refusal, got exit 0 and {figures}"]
    faults = []
    if code != 0:
        faults.append(f"ngspice exited with {code}")
    faults += [f"error line: {line.strip()}" for line in errors]
    for name, (value, tolerance) in expected.items():
        if name not in figures:
            faults.append(f"{name} not printed")
        elif abs(figures[name] - value) > tolerance:
            faults.append(f"{name} = {figures[name]:g}, expected {value:g} +/- {tolerance:g}")
    faults += [f"{name} printed, expected none" for name in sorted(absent) if name in figures]
    return faults


def run_cases(cases, judge, what):
    """Judge every case in its own folder, print one line a case, and return the exit code."""
    misses = set()
    if KNOWN_MISSES.exists():
        misses = {line.split()[0] for line in KNOWN_MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    if not cases:
        print(f"no {what} cases found")
        return 1
    passed = failed = listed = 0
    with tempfile.TemporaryDirectory() as temporary:
        for case in cases:
            folder = Path(temporary) / case.stem
            folder.mkdir()
            faults = judge(case, folder)
            if not faults:
                passed += 1
                print(f"pass  {case.stem}")
            elif case.stem in misses:
                listed += 1
                print(f"miss  {case.stem} (listed): {'; '.join(faults)}")
            else:
                failed += 1
                print(f"FAIL  {case.stem}: {'; '.join(faults)}")
    print(f"{listed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def main():
    return run_cases(sorted(CASES.glob("*.sp")), judge, "measurement")


if __name__ == "__main__":
    sys.exit(main())
