"""Pile-up figures of the channel model."""

import math
from pathlib import Path

import numpy

from .figures import BadInput

# Two microseconds after a chamber hit only its slow tail is left, so a hit with no other in the
# window before it finds the baseline plus, on average, the rate times the tail's area beyond it
WINDOW = 2e-6
RETURN_BAND = 1e-4
HEADER = ("full_scale", "rate", "isolated_v", "peak_ns")
MIN_CLEAN = 10


def read_record(path):
    """Read the model's pile-up record: its header values, the isolated pulse, the hits and the held steps."""
    path = Path(path)
    if not path.exists():
        raise BadInput(f"{path} is missing, so the model wrote no pile-up record")
    header, rows = {}, {"pulse": [], "hit": [], "held": []}
    widths = {"pulse": 2, "hit": 2, "held": 3}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind, fields = words[0], words[1:]
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path}:{number}: a value is not finite")
        if kind in HEADER and len(values) == 1:
            header[kind] = values[0]
        elif kind in rows and len(values) == widths[kind]:
            rows[kind].append(values)
        else:
            raise BadInput(f"{path}:{number}: unknown line {line.strip()[:60]!r}")

    missing = [name for name in HEADER if name not in header]
    if missing:
        raise BadInput(f"{path} gives no {', '.join(missing)}")
    if not header["full_scale"] > 0 or not header["rate"] > 0 or not header["isolated_v"] > 0:
        raise BadInput(f"{path} gives a full scale, rate or isolated peak that is not positive")
    if len(rows["hit"]) < 2 * MIN_CLEAN:
        raise BadInput(f"{path} holds {len(rows['hit'])} hits, too few for the figures")
    if len(rows["pulse"]) < 10:
        raise BadInput(f"{path} holds {len(rows['pulse'])} points of the isolated pulse, too few")
    record = dict(header)
    record["pulse"] = numpy.array(rows["pulse"])
    record["hit"] = numpy.array(rows["hit"])
    record["held"] = numpy.array(rows["held"]).reshape(-1, 3)
    for kind in ("pulse", "hit"):
        if numpy.any(numpy.diff(record[kind][:, 0]) <= 0):
            raise BadInput(f"{path}: the times of the {kind} lines do not rise")
    return record


def pulse_figures(record, window=WINDOW):
    """Area of the isolated hit's response over its peak, its part beyond the window, and its return time."""
    time, level = record["pulse"][:, 0], record["pulse"][:, 1]
    peak = record["isolated_v"]
    if time[-1] - time[0] < 2 * window:
        raise BadInput(f"the isolated pulse is recorded for {(time[-1] - time[0]) * 1e6:.2f} us, "
                       f"less than twice the {window * 1e6:g} us window")
    band = RETURN_BAND * record["full_scale"]
    outside = numpy.nonzero(numpy.abs(level) > band)[0]
    if not len(outside):
        raise BadInput("the isolated pulse never leaves the baseline")
    if outside[-1] == len(level) - 1:
        raise BadInput("the isolated pulse is not back at the baseline by the end of its record")
    area = numpy.trapezoid if hasattr(numpy, "trapezoid") else numpy.trapz
    late = time >= time[0] + window
    return {
        "area_ns": float(area(level, time)) / peak * 1e9,
        "late_area_ns": float(area(level[late], time[late])) / peak * 1e9,
        "return_ns": float(time[outside[-1] + 1] - time[0]) * 1e9,
    }


def pileup_figures(record, window=WINDOW):
    """Figures of a pile-up record, in percent of full scale.

    A hit is in pile-up when another hit arrived in the window before it. The baseline shift is the
    size of the mean level that the hits outside pile-up find.
    """
    scale = 100.0 / record["full_scale"]
    times, levels = record["hit"][:, 0], record["hit"][:, 1]

    # Split the hits at the window
    gaps = numpy.diff(times, prepend=-numpy.inf)
    piled = gaps < window
    clean = ~piled
    if clean.sum() < MIN_CLEAN:
        raise BadInput(f"only {int(clean.sum())} hits lie outside pile-up, too few for the baseline shift")
    clean_level = float(numpy.mean(levels[clean])) * scale

    # Match each held step to its hit
    held = record["held"]
    if not len(held):
        raise BadInput("the record holds no held steps")
    index = numpy.searchsorted(times, held[:, 0])
    index = numpy.minimum(index, len(times) - 1)
    nearest = numpy.where(numpy.abs(times[index - 1] - held[:, 0]) < numpy.abs(times[index] - held[:, 0]),
                          index - 1, index)
    if numpy.any(numpy.abs(times[nearest] - held[:, 0]) > 0.5e-9) or numpy.any(held[:, 1] < held[:, 0]):
        raise BadInput("a held step belongs to no hit of the record, or its strobe comes before its hit")
    following = numpy.append(times[1:], numpy.inf)[nearest]

    # A held hit is clean when none came in the window before it or between it and its strobe
    clean_held = clean[nearest] & (following > held[:, 1])
    if clean_held.sum() < MIN_CLEAN:
        raise BadInput(f"only {int(clean_held.sum())} held hits lie outside pile-up")
    steps = held[:, 2] - record["isolated_v"]

    figures = {
        "pileup_shift_pct": abs(clean_level),
        "pileup_clean_level_pct": clean_level,
        "pileup_mean_level_pct": float(numpy.mean(levels)) * scale,
        "pileup_fraction_pct": float(numpy.mean(piled)) * 100.0,
        "pileup_clean_hits": int(clean.sum()),
        "pileup_held_shift_pct": float(numpy.mean(steps)) * scale,
        "pileup_held_spread_pct": float(numpy.std(steps)) * scale,
        "pileup_clean_held_shift_pct": float(numpy.mean(steps[clean_held])) * scale,
        "pileup_clean_held_spread_pct": float(numpy.std(steps[clean_held])) * scale,
        "pileup_held": len(held),
        "pileup_clean_held": int(clean_held.sum()),
    }
    pulse = pulse_figures(record, window)
    figures["pileup_area_ns"] = pulse["area_ns"]
    figures["pileup_late_area_ns"] = pulse["late_area_ns"]
    figures["pileup_return_ns"] = pulse["return_ns"]
    figures["pileup_campbell_pct"] = record["rate"] * pulse["area_ns"] * 1e-9 * record["isolated_v"] * scale
    return figures


FORMATS = {"pileup_clean_hits": "{:d}", "pileup_held": "{:d}", "pileup_clean_held": "{:d}",
           "pileup_area_ns": "{:.5g}", "pileup_late_area_ns": "{:.3g}", "pileup_return_ns": "{:.5g}"}


def printed(figures):
    """The figures as 'name = value' lines."""
    return [f"{name} = {FORMATS.get(name, '{:.4g}').format(value)}" for name, value in figures.items()]
