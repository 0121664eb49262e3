#!/usr/bin/env python3
"""kontra-rail model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, coded_values, error_pct, largest_difference_uv, read_waveform, recovered_fallbacks, undershoot_mv  # noqa: E402

DECKS = ROOT / "model" / "decks"
SOURCES = [ROOT / "model" / "kontra_rail.sv", ROOT / "model" / "kontra_rail_tb.sv"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
D2_STEP = 0.05
STAGE_POINTS = 401
OUTPUT_STEP = 0.1


class BenchError(Exception):
    """A simulation, compile or reading that failed."""


def environment():
    """Read what signoff sets for this corner."""
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set, so there is no corner to run")


def top_cell():
    """Take the top cell's subcircuit alone, so that signoff's netlist supplies the blocks."""
    lines, inside = [], False
    for line in (ROOT / "ip" / "kontra_rail.spice").read_text().splitlines():
        if line.lower().startswith(".subckt kontra_rail"):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            return "\n".join(lines) + "\n"
    raise BenchError("ip/kontra_rail.spice holds no complete kontra_rail subcircuit")


def simulate(corner, deck, extra=None):
    """Run one deck in its own folder and return the folder and its printed figures."""
    folder = corner["folder"] / deck
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / f"{deck}.sp").write_text(text)
    (folder / "header.spice").write_text(f".include {corner['header']}\n")
    (folder / "cells.spice").write_text(f".include {corner['netlist']}\n")
    (folder / "top.spice").write_text(top_cell())
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    for name, content in (extra or {}).items():
        (folder / name).write_text(content)
    print(f"model: running {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    try:
        recovered_fallbacks(result.stdout, result.stderr)
    except MeasureError as error:
        raise BenchError(f"{deck}: {error}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return folder, output, figures


def figure(figures, deck, name):
    """Take one printed figure, refusing a missing one."""
    if name not in figures:
        raise BenchError(f"{deck}: {name} not printed")
    return figures[name]


def read_columns(path, count):
    """Read a wrdata file of count columns."""
    rows = []
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"{path.name} was not written")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != count:
            raise BenchError(f"{path.name}:{number}: expected {count} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: unreadable number")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path.name}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


def characterise(corner):
    """Run the block decks and return the model's parameter lines."""

    # first stage against fb
    folder, _, figures = simulate(corner, "amp_dc")
    v_rep = figure(figures, "amp_dc", "replica_level")
    rows = read_columns(folder / "amp_dc.txt", 2)
    if len(rows) != STAGE_POINTS or any(abs(row[0] - (1.1 + index * 0.0005)) > 1e-6 for index, row in enumerate(rows)):
        raise BenchError(f"amp_dc: {len(rows)} points off the fb grid of 1.1 V to 1.3 V in 0.5 mV")

    # order the sweep by vref less fb, the first stage's input
    stage = [row[1] for row in reversed(rows)]
    vref_less_fb_first = 1.2 - 1.3
    d2_low, d2_high = min(stage), max(stage)
    middle = STAGE_POINTS // 2
    a1 = (stage[middle + 1] - stage[middle - 1]) / (2 * 0.0005)

    # driver and pass stage on a grid of d2 and the output
    d2_first = math.floor(d2_low / D2_STEP) * D2_STEP
    d2_last = math.ceil(d2_high / D2_STEP) * D2_STEP
    grid = (f".csparam d2_first={d2_first:.4f}\n.csparam d2_last={d2_last:.4f}\n"
            f".csparam out_last={corner['vdd']:.4f}\n")
    folder, _, _ = simulate(corner, "drive_dc", {"range.spice": grid})
    rows = read_columns(folder / "drive_dc.txt", 2)
    d2_points = round((d2_last - d2_first) / D2_STEP) + 1
    output_points = round(corner["vdd"] / OUTPUT_STEP) + 1
    if abs((output_points - 1) * OUTPUT_STEP - corner["vdd"]) > 1e-9:
        raise BenchError(f"the supply {corner['vdd']:g} V is not a whole number of {OUTPUT_STEP:g} V headroom steps")
    if len(rows) != d2_points * output_points:
        raise BenchError(f"drive_dc: {len(rows)} points, expected {d2_points} by {output_points}")
    for index, row in enumerate(rows):
        if abs(row[0] - (d2_first + (index % d2_points) * D2_STEP)) > 1e-6:
            raise BenchError(f"drive_dc: point {index} lies at d2 {row[0]:g}, off the grid")
    by_output = [[rows[j * d2_points + i][1] for i in range(d2_points)] for j in range(output_points)]
    by_headroom = list(reversed(by_output))

    # current cap: the pass current with d2 at the top of its swing
    share = (d2_high - d2_first) / D2_STEP
    column = min(int(share), d2_points - 2)
    cap = [row[column] + (share - column) * (row[column + 1] - row[column]) for row in by_headroom]

    # first-stage pole at 1 mA, a load that even a faulted cap carries
    _, _, figures = simulate(corner, "first_stage_ac")
    pole = figure(figures, "first_stage_ac", "d2_pole_hz")
    tau_d2 = 1 / (2 * math.pi * pole)

    # divider at the 16 codes, and the discharge path
    _, output, _ = simulate(corner, "divider_codes")
    ratios = [2 / 3 + ppm * 1e-6 for ppm in coded_values(output, "divider", "ratio_ppm")]
    resistances = coded_values(output, "divider", "resistance")
    _, _, figures = simulate(corner, "discharge")
    r_dis = figure(figures, "discharge", "discharge_resistance")

    lines = [f"# kontra-rail model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, from the block runs beside this file"]
    lines += [f"tau_d2 {tau_d2:.9e}", f"r_dis {r_dis:.9e}",
              f"stage_first {vref_less_fb_first:.9e}", f"stage_step {0.0005:.9e}", f"stage_points {STAGE_POINTS}"]
    lines += [f"stage {value:.9e}" for value in stage]
    lines += [f"beta {ratio:.9e}" for ratio in ratios]
    lines += [f"r_div {resistance:.9e}" for resistance in resistances]
    lines += [f"drive_d2_first {d2_first:.9e}", f"drive_d2_step {D2_STEP:.9e}", f"drive_d2_points {d2_points}",
              f"drive_headroom_step {OUTPUT_STEP:.9e}", f"drive_headroom_points {output_points}"]
    lines += [f"drive {value:.9e}" for row in by_headroom for value in row]
    lines += [f"current_cap {value:.9e}" for value in cap]
    lines.append("end 0")
    summary = {"model_a1": a1, "model_d2_pole_hz": pole, "model_v_rep_v": v_rep,
               "model_current_cap_ma": cap[round((corner["vdd"] - 1.8) / OUTPUT_STEP)] * 1e3}
    return "\n".join(lines) + "\n", summary


def run_model(corner, binary, parameters, scenario):
    """Run one scenario of the model in Icarus and return its output file."""
    output = corner["folder"] / f"model_{scenario}.txt"
    print(f"model: running the model's {scenario} in Icarus", flush=True)
    command = ["vvp", "-n", str(binary), f"+parameters={parameters}", f"+scenario={scenario}",
               f"+output={output}", f"+vin={corner['vdd']}"]
    result = subprocess.run(command, cwd=corner["folder"], capture_output=True, text=True, timeout=1800)
    (corner["folder"] / f"model_{scenario}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.I):
        raise BenchError(f"model {scenario}: vvp exited with {result.returncode}: {result.stdout.strip()[-300:]}")
    return output


def main():
    try:
        corner = environment()
        parameters_text, summary = characterise(corner)
        parameters = corner["folder"] / "model_parameters.txt"
        parameters.write_text(parameters_text)

        # transistors' load step and trim codes
        # The load step is a deck of its own, not benches/load_step.sp, because that bench
        # refuses an output that collapses after the step, which the current-cap fault must still read.
        folder, _, _ = simulate(corner, "load_step")
        times, values = read_waveform(folder / "load_step.txt")
        transistors = undershoot_mv(times, values, 80e-6, 100e-6, 200e-6, 1.7, 1.9)
        _, output, _ = simulate(corner, "trim_codes")
        transistor_codes = [1.8 + offset * 1e-6 for offset in coded_values(output, "output", "offset_uv")]

        # the model in Icarus
        binary = corner["folder"] / "kontra_rail.vvp"
        print("model: compiling the model in Icarus", flush=True)
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES],
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise BenchError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[-300:]}")
        times, values = read_waveform(run_model(corner, binary, parameters, "load_step"))
        model = undershoot_mv(times, values, 80e-6, 100e-6, 200e-6, 1.7, 1.9)
        indices, model_codes = read_waveform(run_model(corner, binary, parameters, "trim"))
        if indices != [float(index) for index in range(16)]:
            raise BenchError(f"model trim: read code indices {indices}, expected 0 to 15")
        undershoot_error = error_pct(model, transistors)
        trim_difference = largest_difference_uv(model_codes, transistor_codes)
    except (BenchError, MeasureError) as error:
        print(f"model: {error}")
        return 1

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    for index, (a, b) in enumerate(zip(model_codes, transistor_codes)):
        print(f"model: code {index - 8:+d} model {a:.7f} V transistors {b:.6f} V")
    print(f"model_undershoot_mv = {model:.6g}")
    print(f"undershoot_mv = {transistors:.6g}")
    print(f"undershoot_error_pct = {undershoot_error:.6g}")
    print(f"trim_difference_uv = {trim_difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
