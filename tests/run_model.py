#!/usr/bin/env python3
"""Model tests"""

import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
from measure import MeasureError, average, coded_values, error_pct, largest_difference_uv, level_at, read_waveform, recovered_fallbacks, undershoot_mv  # noqa: E402
from run_measures import KNOWN_MISSES  # noqa: E402

SOURCES = [ROOT / "model" / "kontra_rail.sv", ROOT / "model" / "kontra_rail_tb.sv"]
PARAMETERS = CASES / "model_parameters.txt"

# figures of the typed parameters: A1 50, beta 2/3, V_rep 1.5 V, drive doubling every 0.1 V from 1 mA at 1.5 V
A1, BETA, V_REP, VREF, ESR, C_OUT = 50.0, 0.666666667, 1.5, 1.2, 0.3, 1e-6


def drive(level):
    return 1e-3 * 2 ** ((level - V_REP) / 0.1)


def regulated(load, share=1.0, vin=None):
    """Output at which the typed drive, scaled by share of the headroom, meets the load."""
    low, high = 0.0, 2.0
    for _ in range(100):
        middle = (low + high) / 2
        level = min(max(V_REP + A1 * (VREF - BETA * middle), 0.5), 2.0)
        scale = share if vin is None else min(vin - middle, 1.0)
        if drive(level) * scale > load:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def expectations(path):
    """Read '# expect NAME VALUE TOL' or '# expect refused' from a case file."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["#", "expect"]:
            found.append(words[2:])
    if len(found) != 1 or not (found[0] == ["refused"] or len(found[0]) == 3):
        raise ValueError(f"{path.name}: one expectation line expected")
    return found[0]


def strip_comments(path, folder):
    data = folder / path.name
    data.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("#")))
    return data


def judge(name, expected, compute):
    """Compare one computed figure with its expectation; return a fault or None."""
    try:
        value = compute()
    except MeasureError as error:
        if expected == ["refused"]:
            return None
        return f"refused: {error}"
    if expected == ["refused"]:
        return f"expected a refusal, got {value:g}"
    target, tolerance = float(expected[1]), float(expected[2])
    if abs(value - target) > tolerance:
        return f"{expected[0]} = {value:.9g}, expected {target:g} +/- {tolerance:g}"
    return None


def measurement_cases(folder):
    """Yield (name, fault) for every measurement case."""
    for path in sorted(CASES.glob("model_undershoot_*.txt")):
        expected = expectations(path)

        def compute(path=path):
            times, values = read_waveform(strip_comments(path, folder))
            return undershoot_mv(times, values, 80e-6, 100e-6, 200e-6, 1.7, 1.9)
        yield path.stem, judge(path.stem, expected, compute)

    for path in sorted(CASES.glob("model_difference_*.txt")):
        expected = expectations(path)

        def compute(path=path):
            rows = [line.split() for line in strip_comments(path, folder).read_text().splitlines()]
            return largest_difference_uv([float(row[0]) for row in rows], [float(row[1]) for row in rows])
        yield path.stem, judge(path.stem, expected, compute)

    for path in sorted(CASES.glob("model_codes_*.txt")):
        expected = expectations(path)

        def compute(path=path):
            read = [line.split()[2:] for line in path.read_text().splitlines() if line.startswith("# read ")]
            word, name = read[0] if read else ("output", "offset_uv")
            values = coded_values(strip_comments(path, folder).read_text(), word, name)
            return values[int(expected[0].split("_")[1])] if expected != ["refused"] else values[0]
        yield path.stem, judge(path.stem, expected, compute)

    for path in sorted(CASES.glob("model_log_*.txt")):
        expected = expectations(path)

        def compute(path=path):
            lines = strip_comments(path, folder).read_text().splitlines()
            stdout = "".join(line[4:] + "\n" for line in lines if line.startswith("out "))
            stderr = "".join(line[4:] + "\n" for line in lines if line.startswith("err "))
            return recovered_fallbacks(stdout, stderr)
        yield path.stem, judge(path.stem, expected, compute)

    for number, line in enumerate((CASES / "model_comparisons.txt").read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        expected = ["refused"] if words[3:] == ["refused"] else ["error_pct"] + words[3:5]
        yield f"model_comparisons:{number}", judge(words[0], expected, lambda w=words: error_pct(float(w[1]), float(w[2])))


def build(simulator, folder):
    """Compile the model and its testbench; return the command that runs it."""
    print(f"building the model in {simulator}", flush=True)
    if simulator == "icarus":
        binary = folder / "kontra_rail.vvp"
        command = ["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES]
        run = ["vvp", "-n", str(binary)]
    else:
        command = ["verilator", "--binary", "--timing", "-Wall", "-j", "1", "--top-module", "kontra_rail_tb",
                   "--Mdir", str(folder / "verilator"), "-o", "kontra_rail_tb"] + [str(source) for source in SOURCES]
        run = [str(folder / "verilator" / "kontra_rail_tb")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        raise RuntimeError(f"{simulator} build exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return run


def variant(folder, name, change):
    """Write the typed parameters with some lines changed."""
    lines = PARAMETERS.read_text().splitlines()
    lines = change(lines)
    path = folder / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace(lines, key, values):
    """Replace the values of every line named key, in order."""
    out, index = [], 0
    for line in lines:
        if line.split()[:1] == [key]:
            out.append(f"{key} {values[index]!r}")
            index += 1
        else:
            out.append(line)
    return out


def simulate(run, folder, parameters, scenario, **plusargs):
    """Run one scenario; return the exit code and the written record."""
    output = folder / f"{parameters.stem}_{scenario}.txt"
    if output.exists():
        output.unlink()
    arguments = [f"+parameters={parameters}", f"+scenario={scenario}", f"+output={output}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(run + arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    failed = result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower()
    if failed:
        return 1, None
    return 0, read_waveform(output)


def at(record, moment):
    """Value of a record at a moment, linear between samples."""
    return level_at(*record, moment)


def crossing(record, level):
    """First time a record rises through level."""
    times, values = record
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the record never rises through {level:g}")


def model_cases(run, folder):
    """Yield (name, fault) for every model case in one simulator."""

    def expect(name, value, target, tolerance):
        if abs(value - target) > tolerance:
            return name, f"{value:.9g}, expected {target:.9g} +/- {tolerance:g}"
        return name, None

    def steady(name, parameters, scenario, **plusargs):
        code, record = simulate(run, folder, parameters, scenario, **plusargs)
        if code != 0:
            raise MeasureError(f"{name}: the model run failed")
        return record

    cases = []
    try:
        # regulation at two loads
        record = steady("hold_1ma", PARAMETERS, "hold", load=1e-3)
        cases.append(expect("model_hold_1ma", at(record, 49e-6), regulated(1e-3), 50e-6))
        record = steady("hold_4ma", PARAMETERS, "hold", load=4e-3)
        cases.append(expect("model_hold_4ma", at(record, 49e-6), regulated(4e-3), 50e-6))

        # static drop of the load step, and an undershoot no smaller
        record = steady("load_step", PARAMETERS, "load_step")
        drop = (average(*record, 80e-6, 100e-6) - average(*record, 180e-6, 200e-6)) * 1e3
        cases.append(expect("model_load_step_drop", drop, (regulated(0.1e-3) - regulated(10e-3)) * 1e3, 0.05))
        under = undershoot_mv(*record, 80e-6, 100e-6, 200e-6, 1.7, 1.9)
        cases.append(("model_load_step_undershoot", None if under >= drop - 0.01 else f"{under:g} below the drop {drop:g}"))

        # current cap at 5 mA: the output falls at 5 mV/us under 10 mA
        capped = variant(folder, "capped", lambda lines: replace(lines, "current_cap", [5e-3] * 3))
        record = steady("capped", capped, "load_step")
        slope = (at(record, 190e-6) - at(record, 150e-6)) / 40e-6 * 1e-3
        cases.append(expect("model_cap_slope", slope, -(10e-3 - 5e-3) / C_OUT * 1e-3, 0.02))

        # start-up from a 20 mA cap, 0.9 V reached 45 us after enable
        startup = variant(folder, "startup", lambda lines: replace(lines, "current_cap", [20e-3] * 3))
        record = steady("startup", startup, "startup")
        cases.append(expect("model_startup_crossing", crossing(record, 0.9), 10e-6 + 0.9 * C_OUT / 20e-3, 0.3e-6))

        # discharge through 100 Ohm after enable falls at 20 us
        record = steady("disable", PARAMETERS, "disable", load=1e-3)
        level = regulated(1e-3) * 100 / (100 + ESR) * math.exp(-100e-6 / ((100 + ESR) * C_OUT))
        cases.append(expect("model_discharge", at(record, 120e-6), level, level * 2e-3))

        # the 16 codes in order, 10 mV apart
        spread = [VREF / (1.8 + 0.01 * (index - 8)) for index in range(16)]
        trimmed = variant(folder, "trimmed", lambda lines: replace(lines, "beta", spread))
        codes, outputs = steady("trim", trimmed, "trim")
        worst = max(abs(outputs[index] - (1.8 + 0.01 * (index - 8))) for index in range(16))
        cases.append(expect("model_trim_codes", worst, 0.0, 100e-6))

        # pins read as the datasheet's Gray code: open pins are code 0, 0100 is +7, 1100 is -8
        for pins, code in (("0000", 0), ("0001", 1), ("0100", 7), ("1000", -1), ("1100", -8), ("1111", -6)):
            record = steady(f"pins_{pins}", trimmed, "hold", pins=pins)
            cases.append(expect(f"model_pins_{pins}", at(record, 49e-6), 1.8 + 0.01 * code, 100e-6))

        # dropout: no drive at zero headroom, 2.0 V in
        def starve(lines):
            out, index = [], 0
            for line in lines:
                if line.split()[:1] == ["drive"]:
                    out.append("drive 0" if index < 11 else line)
                    index += 1
                else:
                    out.append(line)
            return out
        starved = variant(folder, "starved", starve)
        record = steady("dropout", starved, "hold", load=1e-3, vin=2.0)
        cases.append(expect("model_dropout", at(record, 49e-6), regulated(1e-3, vin=2.0), 100e-6))
    except MeasureError as error:
        cases.append(("model_runs", str(error)))

    # parameter files that must be refused
    refusals = {
        "model_refuses_wrong_name": lambda lines: [line.replace("tau_d2 ", "tau ", 1) for line in lines],
        "model_refuses_missing_end": lambda lines: lines[:-1],
        "model_refuses_garbled_value": lambda lines: [line.replace("tau_d2 1e-8", "tau_d2 fast", 1) for line in lines],
        "model_refuses_one_point": lambda lines: [line.replace("drive_d2_points 11", "drive_d2_points 1", 1) for line in lines],
        "model_refuses_short_table": lambda lines: [line for index, line in enumerate(lines) if index != 60],
    }
    for name, change in refusals.items():
        code, _ = simulate(run, folder, variant(folder, name, change), "hold")
        cases.append((name, None if code != 0 else "the model ran"))
    code, _ = simulate(run, folder, folder / "no_such_file.txt", "hold")
    cases.append(("model_refuses_missing_file", None if code != 0 else "the model ran"))
    code, _ = simulate(run, folder, PARAMETERS, "no_such_scenario")
    cases.append(("model_refuses_unknown_scenario", None if code != 0 else "the model ran"))
    return cases


def main():
    misses = set()
    if KNOWN_MISSES.exists():
        misses = {line.split()[0] for line in KNOWN_MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    passed = failed = listed = 0

    def report(name, fault):
        nonlocal passed, failed, listed
        if fault is None:
            passed += 1
            print(f"pass  {name}", flush=True)
        elif name in misses:
            listed += 1
            print(f"miss  {name} (listed): {fault}", flush=True)
        else:
            failed += 1
            print(f"FAIL  {name}: {fault}", flush=True)

    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary)
        for name, fault in measurement_cases(folder):
            report(name, fault)
        for simulator in ("icarus", "verilator"):
            work = folder / simulator
            work.mkdir()
            try:
                run = build(simulator, work)
            except (RuntimeError, subprocess.TimeoutExpired) as error:
                report(f"{simulator}_build", str(error))
                continue
            for name, fault in model_cases(run, work):
                report(f"{simulator}:{name}", fault)
    print(f"{listed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
