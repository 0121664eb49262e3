"""kontra-rail model figures"""

import math
import re


class MeasureError(Exception):
    """A figure that cannot be given from its input."""


def read_waveform(path):
    """Read two columns of time and value, refusing anything else."""
    times, values = [], []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected time and value, read {line.strip()!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in {line.strip()!r}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, values


def check_window(times, start, stop):
    """Refuse a window that holds no time or runs past the record."""
    if stop <= start:
        raise MeasureError(f"window from {start:g} to {stop:g} is empty")
    if start < times[0] or stop > times[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record {times[0]:g} to {times[-1]:g}")


def level_at(times, values, moment):
    """Value at a moment, linear between samples and held past the record's ends."""
    if moment <= times[0]:
        return values[0]
    if moment >= times[-1]:
        return values[-1]
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    share = (moment - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def average(times, values, start, stop):
    """Time-weighted average over [start, stop], linear between samples."""
    check_window(times, start, stop)
    area = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right <= left:
            continue
        span = times[index + 1] - times[index]
        at_left = values[index] + (values[index + 1] - values[index]) * (left - times[index]) / span
        at_right = values[index] + (values[index + 1] - values[index]) * (right - times[index]) / span
        area += (at_left + at_right) / 2 * (right - left)
    return area / (stop - start)


def lowest(times, values, start, stop):
    """Least value over [start, stop], counting the window's interpolated ends."""
    check_window(times, start, stop)
    floor = math.inf
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right < left:
            continue
        span = times[index + 1] - times[index]
        for moment in (left, right):
            if span > 0:
                level = values[index] + (values[index + 1] - values[index]) * (moment - times[index]) / span
            else:
                level = values[index]
            floor = min(floor, level)
    return floor


def undershoot_mv(times, values, start, step, stop, level_low, level_high):
    """Average before the step less the least value after it, in mV."""
    before = average(times, values, start, step)
    if not level_low <= before <= level_high:
        raise MeasureError(f"level {before:g} before the step lies outside {level_low:g} to {level_high:g}")
    return (before - lowest(times, values, step, stop)) * 1e3


def error_pct(model, reference):
    """Absolute difference of the model from the reference, in % of the reference."""
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise MeasureError("a figure to compare is not finite")
    if reference <= 0:
        raise MeasureError(f"reference {reference:g} is not positive, so no relative error is given")
    return abs(model - reference) / reference * 100


def largest_difference_uv(model, reference, count=16):
    """Largest absolute difference between two lists of outputs in V, in uV."""
    if len(model) != count or len(reference) != count:
        raise MeasureError(f"expected {count} outputs from each, read {len(model)} and {len(reference)}")
    if not all(math.isfinite(value) for value in list(model) + list(reference)):
        raise MeasureError("an output to compare is not finite")
    return max(abs(a - b) for a, b in zip(model, reference)) * 1e6


def coded_values(text, word, name, count=16):
    """Read 'word code index K name value' lines for codes 0 to count - 1, once each."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:3] != [word, "code", "index"] or words[4:5] != [name]:
            continue
        if len(words) != 6:
            raise MeasureError(f"unreadable line {line.strip()!r}")
        try:
            index, value = int(words[3]), float(words[5])
        except ValueError:
            raise MeasureError(f"unreadable number in {line.strip()!r}")
        if index in found:
            raise MeasureError(f"code index {index} is given twice")
        if not math.isfinite(value):
            raise MeasureError(f"code index {index} is not finite")
        found[index] = value
    if sorted(found) != list(range(count)):
        raise MeasureError(f"read code indices {sorted(found)}, expected 0 to {count - 1}")
    return [found[index] for index in range(count)]


def recovered_fallbacks(stdout, stderr):
    """Count operating points that converged only on a later stepping method; refuse any failure.

    A stepping failure counts as recovered only when a later method of the same point completes.
    """
    for line in stdout.splitlines():
        if re.search(r"\berror\b|failed|aborted|timestep too small", line, re.I):
            raise MeasureError(f"simulation failed: {line.strip()}")
    standing, recovered = [], 0
    for line in stderr.splitlines():
        if re.search(r"starting dynamic gmin stepping", line, re.I) and standing:
            break
        if re.search(r"stepping failed", line, re.I):
            standing.append(line.strip())
        elif re.search(r"stepping completed", line, re.I):
            recovered += 1 if standing else 0
            standing = []
        elif re.search(r"\berror\b|failed|aborted|timestep too small", line, re.I):
            raise MeasureError(f"simulation failed: {line.strip()}")
    if standing:
        raise MeasureError(f"simulation failed: {'; '.join(standing)}")
    return recovered

