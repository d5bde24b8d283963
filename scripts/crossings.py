"""Run each block's shortest bench at the crossings of the ranges and write doc/crossings.rst."""

import argparse
import datetime
import subprocess
import sys
import time
from pathlib import Path

from scripts.vce_probes import netlist_words

CONFIG = "crossings/klostrip_crossings.toml"
NOTES = Path("crossings/analysis.rst")
DOC = Path("doc/crossings.rst")
OUT = Path("build/crossings")

# Crossings beyond the three corners: name, words for the table, corner, settings
CROSSINGS = [
    ("slow_cold_3v6", "ss, wcs passives and bipolars, -20 C, 3.6 V", "slow_cold", "vdd=3.6"),
    ("slow_hot_3v0", "ss, wcs passives and bipolars, 85 C, 3.0 V", "slow_cold", "temp=85"),
    ("fast_hot_3v0", "ff, bcs passives and bipolars, 85 C, 3.0 V", "fast_hot", "vdd=3.0"),
    ("fast_cold_3v6", "ff, bcs passives and bipolars, -20 C, 3.6 V", "fast_hot", "temp=-20"),
    ("fast_devices_slow_passives", "ff and hbt bcs, res and cap wcs, 85 C, 3.0 V",
     "fast_devices_slow_passives", "vdd=3.0"),
    ("slow_devices_fast_passives", "ss and hbt wcs, res and cap bcs, -20 C, 3.0 V",
     "slow_devices_fast_passives", "vdd=3.0"),
]

# Shortest bench that judges each block
BENCHES = [
    ("pulse", "shaper gain and peaking time"),
    ("loop", "preamplifier loop"),
    ("tail", "tail-cancellation stage"),
    ("hold", "track-and-hold"),
    ("vce", "device limits at 3.6 V"),
    ("channel", "whole channel from power-up"),
]


def run_one(crossing, corner, settings, bench, jobs):
    """Run one bench at one crossing; return (folder, seconds, exit code)."""
    folder = OUT / crossing / bench
    # The device-limit rows set their own 3.6 V supply, so pass only the temperature to the vce bench.
    if bench == "vce":
        settings = ",".join(item for item in settings.split(",") if not item.startswith("vdd="))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    if settings:
        command += ["--at", settings]
    print(f"running {bench} at {crossing}: {' '.join(command)}", flush=True)
    started = time.monotonic()
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{folder}.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    print(f"  {bench} at {crossing}: exit {done.returncode} after {seconds:.0f} s", flush=True)
    (folder.parent / f"{bench}.seconds").write_text(f"{seconds:.0f} {done.returncode}\n")
    return folder, seconds, done.returncode


def read_table(folder):
    """Return the rows of signoff's spec/table.md in the run folder, as lists of cells."""
    table = folder / "spec" / "table.md"
    if not table.exists():
        return None
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            rows.append(cells)
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def cell(text):
    return text.replace("|", "/") if text else " "


def write_doc():
    stamp_file = OUT / "stamp"
    stamp = stamp_file.read_text().split("\n")[:3] if stamp_file.exists() else ["no recorded run", "unknown", "?"]
    when, made_at, jobs = (stamp + ["?", "?"])[:3]
    lines = []
    misses = 0
    for crossing, words, corner, settings in CROSSINGS:
        for bench, block in BENCHES:
            folder = OUT / crossing / bench
            timing = folder.parent / f"{bench}.seconds"
            seconds, code = (timing.read_text().split() + ["?", "?"])[:2] if timing.exists() else ("?", "not run")
            rows = read_table(folder)
            if not rows:
                misses += 1
                lines.append((words, block, "no figure", "", "", "", f"failed to run (exit {code}, see {folder}.log)"))
                continue
            for about, limit, worst, unit, where, _, _, status in (row[:8] for row in rows):
                if not status.startswith("met"):
                    misses += 1
                lines.append((words, block, about, limit, f"{worst} {unit}".strip(), where, status))

    text = [
        "Crossings",
        "=========",
        "",
        "The three corners of the sign-off (tt, slow_cold and fast_hot) hold process, passives, supply and temperature "
        "together. Each block's shortest bench was also run once at the crossings of the specification's ranges below, "
        "outside CI, so that a block which stops working between the corners is seen. The crossings are corners of "
        "``crossings/klostrip_crossings.toml``, which includes the locked limits, adds the crossing corners and repeats the "
        "project's own rows, so that every figure is judged against the same row as in the sign-off.",
        "",
        f"The table comes from ``make crossings JOBS={jobs}`` started on {when} (commit {made_at}), "
        f"{netlist_words(CONFIG)}. "
        "Each status is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, "
        "and power is judged at typical only, so it is not run here.",
        "",
        "To rerun all of it, use ``make crossings`` (``JOBS=2`` by default). "
        "To rewrite this page from the runs under ``build/crossings``, use ``python3 -m scripts.crossings --write-only``.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Block",
        "     - Row",
        "     - Limit",
        "     - Worst",
        "     - Where",
        "     - Status",
    ]
    for row in lines:
        text.append(f"   * - {cell(row[0])}")
        text += [f"     - {cell(value)}" for value in row[1:]]
    total = sum(int(path.read_text().split()[0]) for path in OUT.glob("*/*.seconds"))
    text += ["", f"{misses} of {len(lines)} rows missed or gave no figure. The benches took {total / 60:.0f} minutes in all.", ""]
    if NOTES.exists():
        text += [NOTES.read_text().rstrip(), ""]
    DOC.write_text("\n".join(text))
    print(f"wrote {DOC}: {misses} of {len(lines)} rows missed or gave no figure")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--write-only", action="store_true")
    parser.add_argument("--only", help="run only these crossings, comma-separated")
    parser.add_argument("--benches", help="run only these benches, comma-separated")
    arguments = parser.parse_args()

    if not arguments.write_only:
        OUT.mkdir(parents=True, exist_ok=True)
        if arguments.only or arguments.benches:
            print("note: a partial run keeps the stamp of the last full run")
        else:
            started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            (OUT / "stamp").write_text(f"{started}\n{commit()}\n{arguments.jobs}\n")
        wanted = set(arguments.only.split(",")) if arguments.only else None
        for crossing, _, corner, settings in CROSSINGS:
            if wanted and crossing not in wanted:
                continue
            for bench, _ in BENCHES:
                if arguments.benches and bench not in arguments.benches.split(","):
                    continue
                run_one(crossing, corner, settings, bench, arguments.jobs)
    write_doc()
    # A miss is a result, not a failure of the run, so the target succeeds once the page is written.
    return 0


if __name__ == "__main__":
    sys.exit(main())
