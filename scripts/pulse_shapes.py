"""Pulse shapes at shp, their make target, doc/pulse_shapes.png and their table."""

import os
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, need, read_values, read_wave
from scripts.records import CONFIG, deck_parameter, list_table, read_stamp, run_all, run_folder, run_table, run_values, write_tables
from scripts.vce_probes import channel_words

PICTURE = Path("doc/pulse_shapes.png")
OUT = Path("build/pulse_shapes")
WAVE = "pulse_shapes_shp.txt"
RANGES = [(1, "high", "75 fC"), (0, "low", "200 fC")]
INPUTS = [("delta", "delta charge"), ("chamber", "chamber current")]
FIGURES = ["peak_mv", "tpeak_ns", "fwhm_ns", "back_1pct_ns", "undershoot_pct"]
# The sources step in 1 ns, so times count from the middle of the edge
EDGE = 0.5e-9
QUIET = 200e-9
BAND = 0.01


def crossing(time, value, level, first, last):
    """Return the interpolated time at which value crosses level between the indices first and last."""
    segment = value[first:last + 1] - level
    flips = numpy.flatnonzero(numpy.sign(segment[:-1]) != numpy.sign(segment[1:]))
    if not flips.size:
        raise BadInput(f"no crossing of {level:g} between {time[first] * 1e9:.1f} and {time[last] * 1e9:.1f} ns")
    index = first + flips[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def pulse_figures(time, value, start, end):
    """Peak, peaking time, width at half maximum, return within 1 percent and undershoot of a pulse.

    The pulse lies between start and end, and its baseline is the mean over the 200 ns before start.
    Times are from the middle of the input's edge, and the return is the last time that shp lies more
    than 1 percent of the peak from the baseline.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    before = (time >= start - QUIET) & (time < start)
    if before.sum() < 3:
        raise BadInput(f"too little record before {start * 1e6:.3f} us for a baseline")
    baseline = float(value[before].mean())
    inside = numpy.flatnonzero((time >= start) & (time < end))
    if inside.size < 10:
        raise BadInput(f"too little record between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    pulse = value - baseline
    top = inside[numpy.argmax(pulse[inside])]
    height = float(pulse[top])
    if not height > 1e-4:
        raise BadInput("the pulse does not rise 0.1 mV above its baseline")
    rising = crossing(time, pulse, height / 2, inside[0], top)
    falling = crossing(time, pulse, height / 2, top, inside[-1])
    outside = numpy.flatnonzero(numpy.abs(pulse[top:inside[-1] + 1]) > BAND * height)
    last = top + outside[-1]
    if last >= inside[-1]:
        raise BadInput("the pulse is not back within 1 percent of its peak by the end of its window")
    back = crossing(time, numpy.abs(pulse), BAND * height, last, last + 1)
    undershoot = max(0.0, -float(pulse[top:inside[-1] + 1].min())) / height * 100
    origin = start + EDGE
    return {"peak_mv": height * 1e3, "tpeak_ns": (time[top] - origin) * 1e9, "fwhm_ns": (falling - rising) * 1e9,
            "back_1pct_ns": (back - origin) * 1e9, "undershoot_pct": undershoot, "baseline_v": baseline}


def shapes(folder):
    """Return {input: figures} of one run folder from its log and wave."""
    values = read_values((folder / "run.log").read_text() if (folder / "run.log").exists() else "")
    delta_start, chamber_start = need(values, "delta_start", "chamber_start")
    time, shp = read_wave(folder / WAVE)
    return {"delta": pulse_figures(time, shp, delta_start, chamber_start - 10e-9),
            "chamber": pulse_figures(time, shp, chamber_start, time[-1] + 1e-12)}


def print_figures():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / WAVE}")
    for name, found in shapes(folder).items():
        for figure in FIGURES:
            print(f"{name}_{figure} = {found[figure]:.5g}")


def read_range(range_hi):
    """Return (run folder, {input: {figure: value}}) of one range, after checking its deck's range."""
    folder = run_folder(OUT / f"tt_{'high' if range_hi else 'low'}")
    if not folder.name.startswith("tt_"):
        raise BadInput(f"{folder} is not a run at tt")
    reached = deck_parameter((folder / "run.sp").read_text(), "range_hi")
    if reached != range_hi:
        raise BadInput(f"{folder}/run.sp sets range_hi to {reached:g}, not {range_hi}")
    values = run_values(folder)
    figures = {name: dict(zip(FIGURES, need(values, *(f"{name}_{figure}" for figure in FIGURES))))
               for name, _ in INPUTS}
    return folder, figures


def plot(found, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, panels = pyplot.subplots(1, 2, figsize=(8, 4), sharey=False)
    for axes, (range_hi, words, charge) in zip(panels, RANGES):
        if range_hi not in found:
            axes.text(0.5, 0.5, "no run", ha="center", transform=axes.transAxes)
            continue
        folder, figures = found[range_hi]
        values = read_values((folder / "run.log").read_text())
        time, shp = read_wave(folder / WAVE)
        for name, label in INPUTS:
            start = values[f"{name}_start"]
            window = (time >= start - QUIET) & (time <= start + 1.5e-6)
            baseline = shp[(time >= start - QUIET) & (time < start)].mean()
            line, = axes.plot((time[window] - start - EDGE) * 1e9, (shp[window] - baseline) * 1e3, linewidth=1.1,
                              label=f"{label}, {charge}")
            peak_ns, peak_mv = figures[name]["tpeak_ns"], figures[name]["peak_mv"]
            axes.plot([peak_ns], [peak_mv], marker="v", color=line.get_color(), linestyle="none")
            axes.annotate(f"{peak_ns:.1f} ns", (peak_ns, peak_mv), textcoords="offset points", xytext=(8, 4),
                          fontsize=8, color=line.get_color())
        axes.axhline(0, color="gray", linewidth=0.5)
        axes.set_xlim(-100, 1000)
        axes.set_xlabel("time from the input (ns)")
        axes.set_ylabel("shp less baseline (mV)")
        axes.set_title(f"{words} range, tt", fontsize=10)
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=8, loc="upper right")
    figure.suptitle(f"Pulse shapes at shp, {channel_words()}", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PICTURE, dpi=100)
    pyplot.close(figure)
    print(f"wrote {PICTURE}")


def write_doc():
    """Write the plot and doc/tables/pulse_shapes.rst; return the number of ranges without figures."""
    started, made_at, _, _ = read_stamp(OUT)
    found, missing = {}, []
    for range_hi, words, _ in RANGES:
        try:
            found[range_hi] = read_range(range_hi)
        except BadInput as problem:
            missing.append(f"{words} range: {problem}")
            print(f"error: no figures for the {words} range: {problem}")
    plot(found, f"make pulse_shapes, {started}, commit {made_at}, scripts/pulse_shapes.py")

    rows = []
    for range_hi, words, charge in RANGES:
        for name, label in INPUTS:
            if range_hi not in found:
                rows.append([words, f"{label}, {charge}"] + ["no figure"] * len(FIGURES))
                continue
            figures = found[range_hi][1][name]
            rows.append([words, f"{label}, {charge}", f"{figures['peak_mv']:.1f}", f"{figures['tpeak_ns']:.1f}",
                         f"{figures['fwhm_ns']:.1f}", f"{figures['back_1pct_ns']:.0f}",
                         f"{figures['undershoot_pct']:.1f}"])
    shapes = list_table(["Range", "Input", "Peak (mV)", "Peaking time (ns)", "Width at half maximum (ns)",
                         "Back within 1 % of the peak (ns)", "Undershoot (% of peak)"], rows, "Pulse shapes at tt")
    command = f"signoff sim {CONFIG} pulse_shapes --corner tt --samples 0 --at range_hi=R"
    write_tables("pulse_shapes", "scripts/pulse_shapes.py", OUT,
                 [shapes, run_table(command, OUT, CONFIG, missing, len(RANGES))])
    return len(missing)


def main(arguments):
    action = arguments[0] if arguments else ""
    try:
        if action == "figures":
            print_figures()
            return 0
        if action == "run":
            jobs = int(arguments[1]) if len(arguments) > 1 else 2
            runs = [(f"tt_{words}", "pulse_shapes", "tt", [f"range_hi={range_hi}"]) for range_hi, words, _ in RANGES]
            OUT.mkdir(parents=True, exist_ok=True)
            run_all(runs, OUT, jobs)
            return 1 if write_doc() else 0
        if action == "doc":
            return 1 if write_doc() else 0
    except BadInput as problem:
        print(f"error: pulse shapes: {problem}")
        return 1
    print("usage: pulse_shapes figures | run [JOBS] | doc")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
