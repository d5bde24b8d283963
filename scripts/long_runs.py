"""Figures of the long runs, their make target, their plots and their table."""

import os
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, read_values, read_wave
from scripts.records import list_table, run_all, run_table, write_tables
from scripts.vce_probes import channel_words

CONFIG = "records/klostrip_long_runs.toml"
OUT = Path("build/long_runs")
FULL_SCALE_LOW = 0.8
SETTLE_BAND = 0.001 * FULL_SCALE_LOW

# Runs: name, bench, corner, settings, words for the doc
RUNS = [
    ("range_change", "range_change", "slow_cold", "", "Range change to low, 400 fC at 20, 50 and 200 us, slow_cold"),
    ("overload_tt", "overload", "tt", "range_hi=1", "1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt"),
    ("overload_slow_cold", "overload", "slow_cold", "range_hi=1",
     "1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold"),
    ("long_track", "long_track", "fast_hot", "range_hi=0", "1 ms of track, then full scale held, low range, fast_hot"),
]


def pulse_height(time_s, shp, start, quiet=200e-9, window=1e-6):
    """Peak of shp within window after start, less its mean over quiet before it."""
    before = (time_s >= start - quiet) & (time_s < start - 10e-9)
    after = (time_s >= start) & (time_s <= start + window)
    if before.sum() < 2 or after.sum() < 5:
        raise BadInput(f"too few points around {start * 1e6:.3f} us")
    return float(shp[after].max() - shp[before].mean())


def range_change(folder):
    """Settling of the baseline after the range change, and the 400 fC pulses against the latest one."""
    values = read_values((folder / "run.log").read_text())
    if "tchange" not in values:
        raise BadInput("the run printed no tchange")
    change = values["tchange"]
    time_s, shp = read_wave(folder / "range_change_shp.txt")
    starts = [change + delay for delay in (20e-6, 50e-6, 200e-6)]

    # Leave out each pulse and its tail, then find the last baseline point outside the band
    final = shp[(time_s > starts[2] - 5e-6) & (time_s < starts[2] - 10e-9)].mean()
    quiet = time_s > change
    for start in starts:
        quiet &= ~((time_s > start - 10e-9) & (time_s < start + 6e-6))
    outside = quiet & (numpy.abs(shp - final) > SETTLE_BAND)
    if not quiet[time_s > starts[2] - 5e-6].any():
        raise BadInput("no baseline before the last pulse")

    # Settled from the first quiet point after the last one outside the band, so that a
    # crossing hidden under a pulse counts at the end of that pulse
    settle_us = 0.0
    if outside.any():
        last = numpy.flatnonzero(outside)[-1]
        later = numpy.flatnonzero(quiet[last + 1:])
        if not later.size:
            raise BadInput("the baseline never settled within the band")
        settle_us = (time_s[last + 1 + later[0]] - change) * 1e6
    print(f"settle_us = {settle_us:.3f}")
    print(f"baseline_final_v = {final:.6f}")

    heights = [pulse_height(time_s, shp, start) for start in starts]
    for delay, height in zip((20, 50, 200), heights):
        print(f"height_{delay}us_mv = {height * 1e3:.3f}")
        print(f"error_{delay}us_pct_fs = {(height - heights[2]) / FULL_SCALE_LOW * 100:.4f}")
    for delay in (20, 50):
        before = (time_s > change + delay * 1e-6 - 200e-9) & (time_s < change + delay * 1e-6 - 10e-9)
        print(f"baseline_{delay}us_mv = {(shp[before].mean() - final) * 1e3:.3f}")


def overload(folder):
    """The 75 fC hits after the overload against the reference hit before it."""
    values = read_values((folder / "run.log").read_text())
    if "t0" not in values or "tover" not in values:
        raise BadInput("the run printed no t0 or tover")
    time_s, shp = read_wave(folder / "overload_shp.txt")
    reference = pulse_height(time_s, shp, values["t0"])
    print(f"reference_mv = {reference * 1e3:.3f}")
    rest = shp[(time_s >= values["tover"] - 200e-9) & (time_s < values["tover"] - 10e-9)].mean()
    for delay in (2, 5, 20):
        start = values["tover"] + delay * 1e-6
        height = pulse_height(time_s, shp, start)
        before = shp[(time_s >= start - 200e-9) & (time_s < start - 10e-9)].mean()
        print(f"height_{delay}us_mv = {height * 1e3:.3f}")
        print(f"error_{delay}us_pct = {(height - reference) / reference * 100:.3f}")
        print(f"baseline_{delay}us_mv = {(before - rest) * 1e3:.3f}")


def run_long(jobs, names=()):
    """Run every long run, or the named ones, jobs of them at a time, each on one core."""
    if names:
        print("note: a partial run keeps the stamp of the last full run")
    # Start the longest first, so that the others fill the other cores
    order = sorted((run for run in RUNS if not names or run[0] in names), key=lambda run: run[0] != "long_track")
    runs = [(name, bench, corner, [settings] if settings else []) for name, bench, corner, settings, _ in order]
    OUT.mkdir(parents=True, exist_ok=True)
    return run_all(runs, OUT, jobs, stage="partial_minutes" if names else "minutes", config=CONFIG)


def figures_of(name):
    """Return ({figure: value}, run folder) of one long run, from its ngspice log and post output."""
    runs = sorted((OUT / name / "spec").glob("*/*/run.log"))
    if not runs:
        return None, None
    text = runs[0].read_text()
    post = runs[0].parent / "post.log"
    if post.exists():
        text += post.read_text()
    return read_values(text), runs[0].parent


def plot(name, folder, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    wave = {"range_change": "range_change_shp.txt", "overload_tt": "overload_shp.txt",
            "overload_slow_cold": "overload_shp.txt"}[name]
    time_s, shp = read_wave(folder / wave)
    figure, axes = pyplot.subplots(figsize=(7, 3))
    axes.plot(time_s * 1e6, shp, linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("shp (V)")
    if name == "range_change":
        late = time_s > 75e-6
        axes.set_xlim(75, time_s[-1] * 1e6)
        level = numpy.median(shp[late])
        axes.set_ylim(level - 0.02, level + 0.02)
        axes.set_title(f"Baseline after the range change, slow_cold ({channel_words(CONFIG)}); pulses clipped",
                       fontsize=9)
    else:
        axes.set_xlim(time_s[-1] * 1e6 - 36, time_s[-1] * 1e6)
        axes.set_title(f"Overload and 75 fC hits, {name.split('_', 1)[1]} ({channel_words(CONFIG)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    pyplot.close(figure)
    print(f"wrote {picture}")


def write_doc():
    """Write the plots and doc/tables/long_runs.rst; return the number of runs without figures."""
    rows, missing = [], []
    for name, bench, corner, settings, words in RUNS:
        values, folder = figures_of(name)
        seconds = (OUT / f"{name}.seconds").read_text().split()[0] if (OUT / f"{name}.seconds").exists() else "?"
        if not values:
            missing.append(f"{name}, see build/long_runs/{name}.log")
            rows.append([words, "no figure", "the run failed", seconds])
            continue
        shown = {key: value for key, value in values.items()
                 if key.endswith(("_us", "_mv", "_pct", "_pct_fs")) and not key.startswith(("first", "from", "upto"))}
        if not shown:
            missing.append(f"{name} printed none of its figures")
            rows.append([words, "no figure", "the run printed none of its figures", seconds])
        for key, value in shown.items():
            rows.append([words, f"``{key}``", f"{value:.4g}", seconds])
        if name != "long_track":
            plot(name, folder, Path("doc") / f"long_run_{name}.png")
    tables = [list_table(["Run", "Figure", "Value", "Run time (s)"], rows, "Figures of the long runs")]
    command = f"signoff sim {CONFIG} BENCH --corner CORNER --samples 0 [--at SETTING]"
    tables.append(run_table(command, OUT, CONFIG, missing, len(RUNS)))
    write_tables("long_runs", "scripts/long_runs.py", OUT, tables)
    return len(missing)


def main(arguments):
    if not arguments:
        print("usage: long_runs range_change|overload|run [JOBS [NAME...]]|doc")
        return 2
    action = arguments[0]
    try:
        if action in ("range_change", "overload"):
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            print(f"reading {folder}")
            {"range_change": range_change, "overload": overload}[action](folder)
        elif action == "run":
            failed = run_long(int(arguments[1]) if len(arguments) > 1 else 2, arguments[2:])
            return 1 if write_doc() or failed else 0
        elif action == "doc":
            return 1 if write_doc() else 0
        else:
            print(f"error: unknown action {action}")
            return 2
    except BadInput as problem:
        print(f"error: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
