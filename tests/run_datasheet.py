#!/usr/bin/env python3
"""Datasheet script tests"""

import re
import sys
from pathlib import Path

from run_measures import run_cases

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DIRECTIVE = re.compile(r"^\*\s*(call|expect)\s+(.*)$")

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_plots  # noqa: E402


def directives(text):
    """Split a case into its call, its expectations and the input that the call reads."""
    call, figures, refused, body = None, {}, False, []
    for line in text.splitlines():
        match = DIRECTIVE.match(line)
        if not match:
            if not line.startswith("*"):
                body.append(line)
            continue
        words = match[2].split()
        if match[1] == "call":
            call = words
        elif words == ["refused"]:
            refused = True
        elif len(words) == 3:
            figures[words[0]] = (float(words[1]), float(words[2]))
        else:
            raise ValueError(f"unreadable expectation: {line}")
    if not call or refused == bool(figures):
        raise ValueError("a case has one call and expects either figures or a refusal")
    return call, figures, refused, "\n".join(body) + "\n"


def figures_of(call, path):
    """Run the call on the input file and return what it found as named figures."""
    kind, arguments = call[0], call[1:]
    if kind == "noise":
        frequency, total, finite, shortfall, devices = datasheet_plots.noise_shortfall(datasheet_plots.read_waves(path))
        worst, worst_hz = datasheet_plots.worst_shortfall(frequency, shortfall)
        return {"worst_pct": worst, "worst_hz": worst_hz, "first_pct": shortfall[0],
                "first_finite": finite[0], "devices": len(devices)}
    if kind == "vector":
        values = datasheet_plots.read_waves(path).vector(arguments[0])
        return {"length": len(values), "first": values[0], "last": values[-1]}
    if kind == "complex":
        values = datasheet_plots.read_waves(path).complex_vector(arguments[0])
        return {"length": len(values), "first_real": values[0].real, "first_imag": values[0].imag}
    if kind == "pwl":
        points = datasheet_plots.source_pwl(path.read_text(), arguments[0])
        return {"points": len(points), "last_time": points[-1][0], "last_value": points[-1][1]}
    if kind == "columns":
        times, values = datasheet_plots.record(path)
        found = {"length": len(times), "first": values[0], "last": values[-1]}
        for moment in arguments:
            found[f"at_{moment}"] = datasheet_plots.level_at(times, values, float(moment))
        return found
    if kind == "number":
        return {"value": datasheet_plots.spice_number(arguments[0])}
    if kind == "folder":
        names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        at = dict(word.split("=", 1) for word in arguments[1:])
        return {"index": names.index(datasheet_plots.pick_run_folder(names, arguments[0], at))}
    raise ValueError(f"unknown call: {kind}")


def judge(case, folder):
    """Return a list of faults; empty when the case passes."""
    call, expected, refused, body = directives(case.read_text())
    path = folder / "input.txt"
    path.write_text(body)
    try:
        found = figures_of(call, path)
    except datasheet_plots.DatasheetError as error:
        return [] if refused else [f"refused: {error}"]
    if refused:
        return [f"expected a refusal, got {found}"]
    faults = []
    for name, (value, tolerance) in expected.items():
        if name not in found:
            faults.append(f"{name} not found")
        elif not abs(found[name] - value) <= tolerance:
            faults.append(f"{name} = {found[name]:g}, expected {value:g} +/- {tolerance:g}")
    return faults


def main():
    return run_cases(sorted(CASES.glob("datasheet_*.txt")), judge, "datasheet")


if __name__ == "__main__":
    sys.exit(main())
