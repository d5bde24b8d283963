"""Figures of the long runs, their make target and doc/long_runs.rst."""

import concurrent.futures
import datetime
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy

from scripts.figures import BadInput, read_values, read_wave
from scripts.vce_probes import netlist_words

CONFIG = "long_runs/klostrip_long_runs.toml"
NOTES = Path("long_runs/analysis.rst")
DOC = Path("doc/long_runs.rst")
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


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def run_one(name, bench, corner, settings):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(OUT / name)]
    if settings:
        command += ["--at", settings]
    print(f"running {name}: {' '.join(command)}", flush=True)
    begun = time.monotonic()
    with open(OUT / f"{name}.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - begun
    (OUT / f"{name}.seconds").write_text(f"{seconds:.0f} {done.returncode}\n")
    print(f"  {name}: exit {done.returncode} after {seconds:.0f} s", flush=True)


def run_all(jobs, names=()):
    """Run every long run, or the named ones, jobs of them at a time, each on one core."""
    OUT.mkdir(parents=True, exist_ok=True)
    if names:
        print("note: a partial run keeps the stamp of the last full run")
    else:
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        (OUT / "stamp").write_text(f"{started}\n{commit()}\n")
    # Start the longest first, so that the others fill the second core
    order = sorted((run for run in RUNS if not names or run[0] in names), key=lambda run: run[0] != "long_track")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run_one, *run[:4]) for run in order]:
            future.result()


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
        axes.set_title("Baseline after the range change, slow_cold (schematic); pulses clipped")
    else:
        axes.set_xlim(time_s[-1] * 1e6 - 36, time_s[-1] * 1e6)
        axes.set_title(f"Overload and 75 fC hits, {name.split('_', 1)[1]} (schematic)")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    pyplot.close(figure)
    print(f"wrote {picture}")


def write_doc():
    stamp = (OUT / "stamp").read_text().split("\n") if (OUT / "stamp").exists() else ["no recorded run", "unknown"]
    rows = []
    for name, bench, corner, settings, words in RUNS:
        values, folder = figures_of(name)
        seconds = (OUT / f"{name}.seconds").read_text().split()[0] if (OUT / f"{name}.seconds").exists() else "?"
        if not values:
            rows.append((words, "no figure", f"the run failed, see build/long_runs/{name}.log", seconds))
            continue
        shown = {key: value for key, value in values.items()
                 if key.endswith(("_us", "_mv", "_pct", "_pct_fs")) and not key.startswith(("first", "from", "upto"))}
        if not shown:
            rows.append((words, "no figure", "the run printed none of its figures", seconds))
        for key, value in shown.items():
            rows.append((words, key, f"{value:.4g}", seconds))
        if name != "long_track":
            plot(name, folder, Path("doc") / f"long_run_{name}.png")

    text = [
        "Long runs",
        "=========",
        "",
        "These runs are too long for CI. Each is a plain ngspice deck in ``benches/`` that ``signoff sim`` runs "
        "through ``long_runs/klostrip_long_runs.toml``, so that the corners and models are the sign-off's own. "
        f"Every figure comes from runs {netlist_words(CONFIG)}.",
        "",
        f"The figures come from ``make long_runs`` started on {stamp[0]} (commit {stamp[1]}). "
        "To rerun them, use ``make long_runs`` (``JOBS=2`` by default). "
        "To rewrite this page from the runs under ``build/long_runs``, use ``python3 -m scripts.long_runs doc``.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Run",
        "     - Figure",
        "     - Value",
        "     - Run time (s)",
    ]
    for words, key, value, seconds in rows:
        text += [f"   * - {words}", f"     - ``{key}``", f"     - {value}", f"     - {seconds}"]
    text.append("")
    if NOTES.exists():
        text += [NOTES.read_text().rstrip(), ""]
    DOC.write_text("\n".join(text))
    print(f"wrote {DOC} with {len(rows)} figures")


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
            run_all(int(arguments[1]) if len(arguments) > 1 else 2, arguments[2:])
            write_doc()
        elif action == "doc":
            write_doc()
        else:
            print(f"error: unknown action {action}")
            return 2
    except BadInput as problem:
        print(f"error: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
