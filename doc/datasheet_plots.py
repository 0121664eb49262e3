#!/usr/bin/env python3
"""Datasheet curves. This script writes every doc/curve_*.png that doc/datasheet.md shows."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, level_at, read_waveform  # noqa: E402

DOC = ROOT / "doc"
CONFIG = "signoff/kontra_rail.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
RUNS_FOLDER = ROOT / "build" / "datasheet"
PARALLEL_RUNS = 3
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NOISE_TOTAL = "onoise_spectrum"
MOS_NOISE = re.compile(r"^onoise\.m\.(.+)\.m[^.]+(\.[^.]+)?$")
COLOURS = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    name: str
    bench: str
    corner: str
    at: dict = field(default_factory=dict)

    @property
    def folder(self):
        return RUNS_FOLDER / self.name

    def command(self):
        words = [SIGNOFF, "sim", CONFIG, self.bench, "--corner", self.corner, "-j", "1", "--out", str(self.folder)]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        return words

    def described(self):
        at = "".join(f" --at {name}={value}" for name, value in self.at.items())
        return f"signoff sim {CONFIG} {self.bench} --corner {self.corner}{at}"

    def run_folder(self):
        """Return the run folder of this run's corner and conditions. signoff sim also runs the
        conditions that other rows of the bench name, each in a folder of its own."""
        parent = self.folder / "spec" / self.bench
        names = sorted(path.name for path in parent.glob("*") if path.is_dir())
        try:
            return parent / pick_run_folder(names, self.corner, self.at)
        except DatasheetError as error:
            raise DatasheetError(f"{self.name}: {error} under {parent}") from None


def pick_run_folder(names, corner, at):
    """Return the one folder name that is the corner followed by exactly the conditions in at,
    as signoff names them (corner_key_value_..., values compared as numbers)."""
    wanted = {key: spice_number(str(value)) for key, value in at.items()}
    found = []
    for name in names:
        if name != corner and not name.startswith(corner + "_"):
            continue
        words = name[len(corner):].lstrip("_").split("_") if name != corner else []
        if len(words) % 2:
            continue
        try:
            conditions = {words[index]: spice_number(words[index + 1]) for index in range(0, len(words), 2)}
        except DatasheetError:
            continue
        if conditions.keys() == wanted.keys() and all(
                math.isclose(conditions[key], wanted[key], rel_tol=1e-9, abs_tol=1e-15) for key in wanted):
            found.append(name)
    if len(found) != 1:
        conditions = " ".join(f"{key}={value}" for key, value in at.items()) or "no conditions"
        raise DatasheetError(f"{len(found)} run folders of corner {corner} with {conditions} among {len(names)}")
    return found[0]


RUNS = [
    Run("load_step_tt", "load_step", "tt"),
    Run("startup_tt", "startup", "tt"),
    Run("startup_slow", "startup", "slow"),
    Run("startup_fast", "startup", "fast"),
    Run("loop_10ua", "loop", "tt", {"iload": "1e-5", "esr": "0.1", "temp": "27"}),
    Run("loop_10ma", "loop", "tt", {"iload": "1e-2", "esr": "0.1", "temp": "27"}),
    Run("psrr_tt", "psrr", "tt", {"vdd": "3.3"}),
    Run("psrr_slow", "psrr", "slow", {"vdd": "3.3"}),
    Run("psrr_fast", "psrr", "fast", {"vdd": "3.3"}),
    Run("input_sweep_tt", "input_sweep", "tt"),
    Run("input_sweep_slow", "input_sweep", "slow"),
    Run("input_sweep_fast", "input_sweep", "fast"),
    Run("trim_tt", "trim", "tt"),
    Run("noise_tt", "noise", "tt"),
    Run("model_tt", "model", "tt"),
    Run("vin_dip_tt", "vin_dip", "tt"),
    Run("vin_dip_slow", "vin_dip", "slow"),
    Run("vin_dip_fast", "vin_dip", "fast"),
]


# Waveform files and printed figures

def spice_number(text):
    """Return the value of a SPICE number such as 10m, 1e-5 or 2meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise DatasheetError(f"cannot read number: {text}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def source_pwl(deck, name):
    """Return the (time, value) points of the PWL source NAME in a deck's text."""
    pattern = re.compile(rf"^{re.escape(name)}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", re.I | re.M)
    matches = pattern.findall(deck)
    if len(matches) != 1:
        raise DatasheetError(f"expected one PWL source {name} in the deck, found {len(matches)}")
    values = [spice_number(word) for word in matches[0].split()]
    if len(values) < 4 or len(values) % 2:
        raise DatasheetError(f"PWL source {name} has {len(values)} numbers, not time and value pairs")
    points = list(zip(values[0::2], values[1::2]))
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise DatasheetError(f"PWL source {name} goes back in time")
    return points


@dataclass
class Waves:
    path: Path
    names: list
    columns: list

    def vector(self, name):
        """Return a real vector, the first column under its name."""
        indices = [index for index, each in enumerate(self.names) if each == name]
        if not indices:
            raise DatasheetError(f"{self.path}: no vector {name}")
        return self.columns[indices[0]]

    def complex_vector(self, name):
        """Return a complex vector, which wrdata writes as two columns under one name."""
        indices = [index for index, each in enumerate(self.names) if each == name]
        if len(indices) != 2 or indices[1] != indices[0] + 1:
            raise DatasheetError(f"{self.path}: no complex vector {name}")
        real, imaginary = self.columns[indices[0]], self.columns[indices[1]]
        return [complex(a, b) for a, b in zip(real, imaginary)]


def read_waves(path):
    """Read a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: holds no data")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            values = [float(each) for each in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line.strip()}") from None
        for column, value in zip(columns, values):
            column.append(value)
    return Waves(path, names, columns)


def printed_figures(log):
    """Return every figure that a run printed as name = value, each with its list of values."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def figure(figures, name, run):
    if name not in figures:
        raise DatasheetError(f"{run.name}: the bench printed no {name}")
    return figures[name]


# Noise

def noise_leaves(names):
    """Return the device noise vectors that have no finer parts of their own."""
    sources = [name for name in names if name.startswith(("onoise.", "onoise_")) and name != NOISE_TOTAL]
    prefixes = set()
    for name in sources:
        for index, character in enumerate(name):
            if character in "._" and index > len("onoise_"):
                prefixes.add(name[:index])
    return [name for name in dict.fromkeys(sources) if name not in prefixes]


def noise_shortfall(waves):
    """Compare ngspice's total output noise with the sum of the device parts that are numbers.

    A part that the kit's model makes negative comes out as nan, and ngspice still subtracts it
    from the total. Returns the frequencies, the total, the sum of the finite parts, the total's
    shortfall against that sum in %, and the devices with a nan part.
    """
    frequency = waves.vector("frequency")
    total = waves.vector(NOISE_TOTAL)
    leaves = noise_leaves(waves.names)
    if not leaves:
        raise DatasheetError(f"{waves.path}: no device noise vectors beside the total")
    finite, shortfall, unknown = [], [], set()
    for index, (hertz, density) in enumerate(zip(frequency, total)):
        if not math.isfinite(density) or density <= 0:
            raise DatasheetError(f"{waves.path}: total noise {density} at {hertz:g} Hz")
        power = 0.0
        for name in leaves:
            part = waves.vector(name)[index]
            if math.isfinite(part):
                power += part * part
            else:
                unknown.add(name)
        finite.append(math.sqrt(power))
        shortfall.append((1 - density / finite[-1]) * 100 if power > 0 else math.nan)
    return frequency, total, finite, shortfall, sorted({device_name(name) for name in unknown})


def device_name(vector):
    """Name the device of a noise vector, as onoise.m.xdut.xbias.xmen.msky130_fd_pr__nfet_g5v0d10v5.id gives xdut.xbias.xmen."""
    match = MOS_NOISE.match(vector)
    return match[1] if match else re.sub(r"^onoise_(r\.)?", "", vector).rsplit("_", 1)[0]


def worst_shortfall(frequency, shortfall):
    """Return the largest shortfall in % and its frequency."""
    index = max(range(len(shortfall)), key=lambda each: shortfall[each])
    return shortfall[index], frequency[index]


# Runs

def corners():
    """Read every corner of the configuration and the files that it includes."""
    found, pending = {}, [ROOT / CONFIG]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for corner in data.get("corner", []):
            found[corner["name"]] = corner
    return found


def label(run, table, swept=False):
    if run.corner not in table:
        raise DatasheetError(f"{run.name}: no corner {run.corner} in {CONFIG}")
    corner = table[run.corner]
    vdd = run.at.get("vdd", corner["vdd"])
    temp = run.at.get("temp", corner["temp"])
    words = [] if corner["process"] == run.corner else [corner["process"]]
    words += [] if swept else [f"{float(vdd):g} V"]
    words += [f"{float(temp):g} C"]
    return f"{run.corner} ({', '.join(words)})"


def simulate(run):
    """Run one bench at one corner and return its output, or raise with what went wrong."""
    print(f"start {run.name}: {run.described()}", flush=True)
    began = time.monotonic()
    result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - began
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise DatasheetError(f"{run.name} failed with exit {result.returncode} after {seconds:.0f} s:\n{tail}")
    print(f"done  {run.name} in {seconds:.0f} s", flush=True)
    return result.stdout


def simulate_all(runs):
    failures = []
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [(run, pool.submit(simulate, run)) for run in runs]
        for run, future in futures:
            try:
                future.result()
            except (DatasheetError, OSError) as error:
                failures.append(str(error))
    if failures:
        raise DatasheetError("\n".join(failures))


def results(run, waves_name=None):
    """Return the figures that a run printed and its waveform file."""
    folder = run.run_folder()
    log = (folder / "run.log").read_text()
    waves = read_waves(folder / waves_name) if waves_name else None
    return printed_figures(log), waves, folder


# Plots

def figure_canvas(pyplot, rows=1):
    canvas, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.2), dpi=100, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", linewidth=0.4, alpha=0.6)
        axis.tick_params(labelsize=8)
    return canvas, list(axes[:, 0])


def save(pyplot, canvas, name, runs):
    path = DOC / name
    canvas.tight_layout()
    about = "; ".join(run.described() for run in runs)
    metadata = {
        "Software": "doc/datasheet_plots.py",
        "Description": f"Written by doc/datasheet_plots.py (make datasheet) from {about}, "
                       "extracted error amplifier with the other blocks as schematic",
    }
    canvas.savefig(path, dpi=100, metadata=metadata)
    pyplot.close(canvas)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_load_step(pyplot, table):
    run = RUNS_BY_NAME["load_step_tt"]
    figures, waves, folder = results(run, "load_step_waves.txt")
    step = source_pwl((folder / "run.sp").read_text(), "iload")
    time_us = [value * 1e6 for value in waves.vector("time")]
    vout = waves.vector("v(vout)")
    undershoot = figure(figures, "undershoot_mv", run)[0]

    canvas, (upper, lower) = figure_canvas(pyplot, 2)
    upper.plot(time_us, vout, color=COLOURS["tt"], linewidth=1)
    upper.set_ylabel("vout (V)", fontsize=9)
    upper.set_title(f"Load step 0.1 to 10 mA in 1 us, {label(run, table)}, undershoot {undershoot:.1f} mV", fontsize=9)
    end = time_us[-1] * 1e-6
    points = step + [(end, step[-1][1])] if step[-1][0] < end else step
    lower.plot([t * 1e6 for t, _ in points], [value * 1e3 for _, value in points], color="black", linewidth=1)
    lower.set_ylabel("load (mA)", fontsize=9)
    lower.set_xlabel("time (us)", fontsize=9)
    lower.set_xlim(80, 200)
    save(pyplot, canvas, "curve_load_step.png", [run])


def plot_startup(pyplot, table):
    runs = [RUNS_BY_NAME[name] for name in ("startup_tt", "startup_slow", "startup_fast")]
    canvas, (upper, lower) = figure_canvas(pyplot, 2)
    for run in runs:
        figures, waves, folder = results(run, "startup_waves.txt")
        enable = source_pwl((folder / "run.sp").read_text(), "ven")
        rising = [t for (t, value), (_, before) in zip(enable[1:], enable) if value > before]
        if not rising:
            raise DatasheetError(f"{run.name}: the enable source never rises")
        rising = rising[0]
        time_us = [(value - rising) * 1e6 for value in waves.vector("time")]
        inrush = figure(figures, "inrush_ma", run)[0]
        softstart = figure(figures, "softstart_us", run)[0]
        colour = COLOURS[run.corner]
        upper.plot(time_us, waves.vector("v(vout_open)"), color=colour, linewidth=1, label=label(run, table))
        lower.plot(time_us, [value * 1e3 for value in waves.vector("i(vsense_open)")], color=colour, linewidth=1,
                   label=f"peak {inrush:.1f} mA, soft start {softstart:.0f} us")
    upper.set_ylabel("vout (V)", fontsize=9)
    upper.set_title("Start-up after enable, no load", fontsize=9)
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylabel("input current (mA)", fontsize=9)
    lower.set_xlabel("time after enable (us)", fontsize=9)
    lower.legend(fontsize=7, loc="upper right")
    lower.set_xlim(-5, 120)
    save(pyplot, canvas, "curve_startup.png", runs)


def plot_loop(pyplot, table):
    runs = [RUNS_BY_NAME["loop_10ua"], RUNS_BY_NAME["loop_10ma"]]
    canvas, (upper, lower) = figure_canvas(pyplot, 2)
    for run, colour in zip(runs, ("#1f77b4", "#ff7f0e")):
        figures, waves, _ = results(run, "loop_waves.txt")
        hertz = waves.vector("frequency")
        gain = waves.complex_vector("loop_gain")
        margin = figure(figures, "pm_deg", run)[0]
        crossover = figure(figures, "ugf_hz", run)[0]
        phase = [math.degrees(cmath.phase(value)) for value in gain]
        for index in range(1, len(phase)):
            while phase[index] - phase[index - 1] > 180:
                phase[index] -= 360
            while phase[index] - phase[index - 1] < -180:
                phase[index] += 360
        current = spice_number(run.at["iload"])
        load = f"{current * 1e3:g} mA" if current >= 1e-3 else f"{current * 1e6:g} uA"
        upper.semilogx(hertz, [20 * math.log10(abs(value)) for value in gain], color=colour, linewidth=1,
                       label=f"{load}: margin {margin:.1f} deg at {crossover / 1e3:.3g} kHz")
        lower.semilogx(hertz, phase, color=colour, linewidth=1)
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)", fontsize=9)
    upper.set_title(f"Loop gain, {label(runs[0], table)}, ESR 0.1 Ohm", fontsize=9)
    upper.legend(fontsize=7, loc="upper right")
    upper.set_ylim(-60, 80)
    lower.axhline(-180, color="black", linewidth=0.6)
    lower.set_ylabel("phase (deg)", fontsize=9)
    lower.set_xlabel("frequency (Hz)", fontsize=9)
    lower.set_xlim(0.01, 1e8)
    save(pyplot, canvas, "curve_loop.png", runs)


def plot_psrr(pyplot, table):
    runs = [RUNS_BY_NAME[name] for name in ("psrr_tt", "psrr_slow", "psrr_fast")]
    canvas, (axis,) = figure_canvas(pyplot)
    for run in runs:
        figures, waves, _ = results(run, "psrr_waves.txt")
        hertz = waves.vector("frequency")
        rejection = [20 * math.log10(abs(supply) / abs(output))
                     for supply, output in zip(waves.complex_vector("v(vin)"), waves.complex_vector("v(vout)"))]
        at_10k = figure(figures, "psrr_10k_db", run)[0]
        axis.semilogx(hertz, rejection, color=COLOURS[run.corner], linewidth=1,
                      label=f"{label(run, table)}: {at_10k:.1f} dB at 10 kHz")
    axis.set_ylabel("supply rejection (dB)", fontsize=9)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_title("Supply rejection at 3.3 V in and 10 mA, 0.1 Ohm ESR", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    save(pyplot, canvas, "curve_psrr.png", runs)


def plot_input_sweep(pyplot, table):
    runs = [RUNS_BY_NAME[name] for name in ("input_sweep_tt", "input_sweep_slow", "input_sweep_fast")]
    canvas, (axis,) = figure_canvas(pyplot)
    for run in runs:
        figures, waves, _ = results(run, "input_sweep_waves.txt")
        knee = figure(figures, "vin_at_1v764_v", run)[0]
        axis.plot(waves.vector("v-sweep"), waves.vector("v(vout)"), color=COLOURS[run.corner], linewidth=1,
                  label=f"{label(run, table, swept=True)}: 1.764 V reached at {knee:.3f} V in")
    axis.axhline(1.764, color="black", linewidth=0.6, linestyle="--")
    axis.axvline(2.1, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("input (V)", fontsize=9)
    axis.set_ylabel("vout (V)", fontsize=9)
    axis.set_title("Output against input at 10 mA", fontsize=9)
    axis.set_xlim(1.8, 3.6)
    axis.set_ylim(1.6, 1.82)
    axis.legend(fontsize=7, loc="lower right")
    save(pyplot, canvas, "curve_input_sweep.png", runs)


def plot_trim(pyplot, table):
    run = RUNS_BY_NAME["trim_tt"]
    figures, waves, _ = results(run, "trim_codes.txt")
    codes = waves.vector("code")
    vout = waves.vector("vout")
    if len(codes) != 16:
        raise DatasheetError(f"{run.name}: {len(codes)} trim codes, expected 16")
    smallest = figure(figures, "trim_step_min_pct", run)[0]
    largest = figure(figures, "trim_step_max_pct", run)[0]
    canvas, (axis,) = figure_canvas(pyplot)
    axis.plot(codes, vout, marker="o", markersize=3, color=COLOURS["tt"], linewidth=1)
    axis.set_xticks(range(-8, 8))
    axis.set_xlabel("trim code (trim3..trim0 in Gray code)", fontsize=9)
    axis.set_ylabel("vout (V)", fontsize=9)
    axis.set_title(f"Output against trim code at 1 mA, {label(run, table)}, "
                   f"steps {smallest:.2f} to {largest:.2f} %", fontsize=9)
    save(pyplot, canvas, "curve_trim.png", [run])


def plot_noise(pyplot, table):
    run = RUNS_BY_NAME["noise_tt"]
    figures, waves, folder = results(run, "noise_waves.txt")
    log = (folder / "run.log").read_text()
    if "KLU" in log or "Using SPARSE" not in log:
        raise DatasheetError(f"{run.name}: the run did not use the SPARSE solver, and KLU breaks .noise")
    frequency, total, finite, shortfall, devices = noise_shortfall(waves)
    worst, worst_hz = worst_shortfall(frequency, shortfall)
    at_10k = shortfall[min(range(len(frequency)), key=lambda index: abs(math.log10(frequency[index] / 1e4)))]
    integrated = figure(figures, "output_noise_10hz_10mhz_uv", run)[0]
    print(f"noise: {integrated:.1f} uV rms from 10 Hz to 10 MHz", flush=True)
    print(f"noise: nan parts in {len(devices)} devices: {', '.join(devices)}", flush=True)
    print(f"noise: the total lies {at_10k:.2f} % below the sum of the finite parts at 10 kHz, "
          f"at most {worst:.2f} % at {worst_hz:.3g} Hz", flush=True)
    canvas, (axis,) = figure_canvas(pyplot)
    axis.loglog(frequency, [value * 1e9 for value in total], color=COLOURS["tt"], linewidth=1,
                label=f"ngspice total, {integrated:.1f} uV rms from 10 Hz to 10 MHz")
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("output noise (nV/rtHz)", fontsize=9)
    axis.set_title(f"Output noise density at 10 mA, {label(run, table)}, noiseless reference", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    save(pyplot, canvas, "curve_noise.png", [run])


def record(path):
    """Read a time and value record with the model bench's own reader."""
    try:
        return read_waveform(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def plot_model(pyplot, table):
    run = RUNS_BY_NAME["model_tt"]
    folder = run.run_folder()
    figures = printed_figures((folder / "command.log").read_text())
    model_error = figure(figures, "undershoot_error_pct", run)[0]
    trim_difference = figure(figures, "trim_difference_uv", run)[0]
    canvas, (upper, lower) = figure_canvas(pyplot, 2)
    transistor_time, transistor_vout = record(folder / "load_step" / "load_step.txt")
    model_time, model_vout = record(folder / "model_load_step.txt")
    for time_s, vout, name, colour, style in ((transistor_time, transistor_vout, "transistors", COLOURS["tt"], "-"),
                                              (model_time, model_vout, "model in Icarus", "black", "--")):
        upper.plot([value * 1e6 for value in time_s], vout, color=colour, linestyle=style, linewidth=1, label=name)
    upper.set_ylabel("vout (V)", fontsize=9)
    upper.set_title(f"Model against transistors, {label(run, table)}: undershoot differs by {model_error:.2f} %", fontsize=9)
    upper.legend(fontsize=7, loc="upper right")
    upper.set_xlim(80, 200)
    lower.set_xlabel("time (us)", fontsize=9)
    lower.set_ylabel("model less transistors (uV)", fontsize=9)
    lower.plot([value * 1e6 for value in transistor_time],
               [(level_at(model_time, model_vout, moment) - value) * 1e6
                for moment, value in zip(transistor_time, transistor_vout)], color="black", linewidth=1,
               label=f"largest difference at the 16 trim codes {trim_difference:.0f} uV")
    lower.legend(fontsize=7, loc="upper right")
    save(pyplot, canvas, "curve_model.png", [run])


def plot_vin_dip(pyplot, table):
    runs = [RUNS_BY_NAME[name] for name in ("vin_dip_tt", "vin_dip_slow", "vin_dip_fast")]
    canvas, (upper, lower) = figure_canvas(pyplot, 2)
    for run in runs:
        figures, waves, folder = results(run, "vin_dip_waves.txt")
        load = spice_number(re.search(r"^rload\s+\S+\s+\S+\s+(\S+)", (folder / "run.sp").read_text(), re.M)[1])
        peak = figure(figures, "input_current_ma", run)[0]
        lowest = figure(figures, "vout_lowest_v", run)[0]
        time_us = [value * 1e6 for value in waves.vector("time")]
        vout = waves.vector("v(vout)")
        above_load = [(current - level / load) * 1e3 for current, level in zip(waves.vector("i(vsense)"), vout)]
        colour = COLOURS[run.corner]
        upper.plot(time_us, vout, color=colour, linewidth=1, label=f"{label(run, table, swept=True)}, lowest {lowest:.3f} V")
        lower.plot(time_us, above_load, color=colour, linewidth=1, label=f"peak {peak:.1f} mA")
    upper.plot(time_us, waves.vector("v(vin)"), color="black", linewidth=0.8, linestyle="--", label="vin")
    upper.set_ylabel("voltage (V)", fontsize=9)
    upper.set_ylim(1.6, 3.4)
    upper.set_title("Dip of vin from 3.3 V to 1.8 V with en high, soft start asleep, 10 mA", fontsize=9)
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylabel("input current above load (mA)", fontsize=9)
    lower.set_xlabel("time (us)", fontsize=9)
    lower.legend(fontsize=7, loc="upper right")
    lower.set_xlim(290, 370)
    save(pyplot, canvas, "curve_vin_dip.png", runs)


RUNS_BY_NAME = {run.name: run for run in RUNS}
PLOTS = [plot_load_step, plot_startup, plot_loop, plot_psrr, plot_input_sweep, plot_trim, plot_noise, plot_model,
         plot_vin_dip]


def main():
    parser = argparse.ArgumentParser(description="Run the datasheet's benches and draw its curves into doc/.")
    parser.add_argument("--plots-only", action="store_true", help="draw from the runs already in build/datasheet")
    options = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("datasheet_plots: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        table = corners()
        if not options.plots_only:
            print(f"datasheet_plots: {len(RUNS)} runs, {PARALLEL_RUNS} at a time, into {RUNS_FOLDER.relative_to(ROOT)}", flush=True)
            simulate_all(RUNS)
        for plot in PLOTS:
            plot(pyplot, table)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print("datasheet_plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
