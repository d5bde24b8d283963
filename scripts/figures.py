"""Channel figures from ngspice logs and waveform files."""

import math
import re
from pathlib import Path

import numpy

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BadInput(Exception):
    """The simulator output is missing, garbled or cannot give the figure."""


def read_values(text):
    """Return {name: value} for every 'name = number' line; a name printed twice keeps its last value."""
    values = {}
    for name, number in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        values[name.lower()] = float(number)
    return values


def numbered(values, prefix):
    """Return the values named prefix1, prefix2, ... in order of their number."""
    found = sorted((int(name[len(prefix):]), value) for name, value in values.items()
                   if name.startswith(prefix) and name[len(prefix):].isdigit())
    if not found:
        raise BadInput(f"no values named {prefix}1, {prefix}2, ...")
    if [index for index, _ in found] != list(range(1, len(found) + 1)):
        raise BadInput(f"the values named {prefix}N are not numbered 1 to {len(found)}")
    return [value for _, value in found]


def read_wave(path):
    """Read a two-column file written by ngspice's wrdata and return (time, value) arrays."""
    path = Path(path)
    if not path.exists():
        raise BadInput(f"{path} is missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(words[0]), float(words[1])])
        except (ValueError, IndexError):
            raise BadInput(f"{path}:{line_number}: not two numbers: {line.strip()[:60]!r}") from None
    if len(rows) < 10:
        raise BadInput(f"{path} holds {len(rows)} points, too few for a waveform")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise BadInput(f"{path} holds non-finite values or time that runs backwards")
    return data[:, 0], data[:, 1]


def nonlinearity(charges, amplitudes, full_scale):
    """Largest deviation from the least-squares straight line, in percent of full scale."""
    charges, amplitudes = numpy.asarray(charges, float), numpy.asarray(amplitudes, float)
    if len(charges) != len(amplitudes) or len(charges) < 3:
        raise BadInput(f"{len(charges)} charges and {len(amplitudes)} amplitudes: a fit needs three or more pairs")
    if not full_scale > 0 or not numpy.all(numpy.isfinite(amplitudes)):
        raise BadInput("full scale must be positive and every amplitude finite")
    slope, offset = numpy.polyfit(charges, amplitudes, 1)
    if not slope > 0:
        raise BadInput(f"the fitted gain {slope:g} is not positive, so the pulses were not measured")
    deviation = amplitudes - (slope * charges + offset)
    return float(numpy.max(numpy.abs(deviation)) / full_scale * 100), float(slope)


def tail_figures(time, value, start, settle=600e-9, quiet=200e-9):
    """Residual and undershoot of a positive pulse that begins after start, in percent of its height.

    The baseline is the mean over the quiet time just before start, so that a power-up earlier in
    the record does not count. The residual is the largest distance from the baseline from settle
    after the peak to the end of the record; the undershoot is the deepest dip below it after the peak.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    before = (time < start) & (time >= start - quiet)
    if before.sum() < 3:
        raise BadInput("the record holds too little before the pulse to give a baseline")
    baseline = float(numpy.mean(value[before]))
    after = time >= start
    peak_index = numpy.flatnonzero(after)[numpy.argmax(value[after])]
    height = value[peak_index] - baseline
    if not height > 1e-4:
        raise BadInput("the pulse does not rise 0.1 mV above its baseline")
    late = time >= time[peak_index] + settle
    if late.sum() < 3 or time[-1] < time[peak_index] + settle + 1e-6:
        raise BadInput("the record ends less than 1 us after the residual window opens")
    residual = float(numpy.max(numpy.abs(value[late] - baseline)) / height * 100)
    undershoot = float(max(0.0, baseline - numpy.min(value[peak_index:])) / height * 100)
    return {"resid_pct": residual, "undershoot_pct": undershoot, "height_v": float(height),
            "peak_s": float(time[peak_index]), "baseline_v": baseline}


def need(values, *names):
    """Return the named values, or fail on the first that is absent or not finite."""
    found = []
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise BadInput(f"the log gives no value for {name}")
        found.append(values[name])
    return found
