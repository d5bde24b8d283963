"""Run each block's shortest bench at the crossings of the ranges and write doc/crossings.rst."""

import argparse
import concurrent.futures
import datetime
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from scripts.trim_search import CODES, UNIT_CODE, code_figures, corner_code, read_printed, scale
from scripts.vce_probes import netlist_words

CONFIG = "crossings/klostrip_crossings.toml"
NOTES = Path("crossings/analysis.rst")
DOC = Path("doc/crossings.rst")
OUT = Path("build/crossings")
CODE_TABLE = Path("records/trim_codes.csv")
SEARCH_LOG = Path("build/trim_search/tt.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Crossings beyond the three corners: name, words for the table, corner, settings
CROSSINGS = [
    ("slow_cold_3v6", "ss, wcs passives and bipolars, -20 C, 3.6 V", "slow_cold", ["vdd=3.6"]),
    ("slow_hot_3v0", "ss, wcs passives and bipolars, 85 C, 3.0 V", "slow_cold", ["temp=85"]),
    ("fast_hot_3v0", "ff, bcs passives and bipolars, 85 C, 3.0 V", "fast_hot", ["vdd=3.0"]),
    ("fast_cold_3v6", "ff, bcs passives and bipolars, -20 C, 3.6 V", "fast_hot", ["temp=-20"]),
    ("fast_devices_slow_passives", "ff and hbt bcs, res and cap wcs, 85 C, 3.0 V",
     "fast_devices_slow_passives", ["vdd=3.0"]),
    ("slow_devices_fast_passives", "ss and hbt wcs, res and cap bcs, -20 C, 3.0 V",
     "slow_devices_fast_passives", ["vdd=3.0"]),
]

# Shortest bench that judges each block, each run at the code chosen for the crossing's process
BENCHES = [
    ("pulse", "shaper gain and peaking time"),
    ("loop", "preamplifier loop"),
    ("tail", "tail-cancellation stage"),
    ("hold", "track-and-hold"),
    ("vce", "device limits at 3.6 V"),
    ("channel", "whole channel from power-up"),
]

# Records at the chosen code beside the rows: the untrimmed pulse, ENC and power
RECORDS = [("pulse_unit", "pulse"), ("enc", "enc"), ("power", "power")]

# Unit-code runs at the sign-off corners, whose worst ENC, tail residual and power bound the crossings' at their code
BOUNDS = [("enc", "enc_e"), ("tail", "resid_pct"), ("power", "power_mw")]
SIGNOFF_CORNERS = ["tt", "slow_cold", "fast_hot"]


def run_one(crossing, corner, settings, bench, jobs, name=None):
    """Run one bench at one crossing; return (folder, seconds, exit code)."""
    folder = OUT / crossing / (name or bench)
    # The device-limit rows set their own 3.6 V supply, so pass only the temperature to the vce bench.
    if bench == "vce":
        settings = [item for item in settings if not item.startswith("vdd=")]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    for item in settings:
        command += ["--at", item]
    bench = name or bench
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


def printed_figures(log, bench):
    """Return {range_hi or None: {figure: value}} from the run lines that signoff sim printed into a log."""
    if not log.exists():
        return {}
    found = {}
    for line in log.read_text().splitlines():
        if not line.startswith(bench + " "):
            continue
        head, colon, tail = line.partition(": ")
        if not colon:
            continue
        settings = dict(word.split("=", 1) for word in head.split()[2:] if "=" in word)
        range_hi = int(float(settings["range_hi"])) if "range_hi" in settings else None
        for pair in tail.split(","):
            match = re.fullmatch(rf"\s*(\w+)=({NUMBER})\s*", pair)
            if match:
                found.setdefault(range_hi, {})[match.group(1).lower()] = float(match.group(2))
    return found


def figure(log, bench, name, range_hi=None, worst=max):
    """Return one printed figure, or the worst over both ranges where range_hi is None; None where missing."""
    runs = printed_figures(log, bench)
    if range_hi is not None:
        value = runs.get(range_hi, {}).get(name)
        return value if value is not None and math.isfinite(value) else None
    values = [run[name] for run in runs.values() if name in run and math.isfinite(run[name])]
    return worst(values) if values else None


def shown(value, digits):
    return "no figure" if value is None else f"{value:.{digits}f}"


def trim_section():
    """Lines of the page on the chosen codes: the crossings trimmed and untrimmed, and every code at tt."""
    bounds = {}
    for bench, name in BOUNDS:
        values = [(figure(OUT / f"corner_{corner}" / f"{bench}.log", bench, name), corner) for corner in SIGNOFF_CORNERS]
        values = [item for item in values if item[0] is not None]
        bounds[name] = max(values) if len(values) == len(SIGNOFF_CORNERS) else None
    lines = [
        "Time-constant trim",
        "------------------",
        "",
        "Each crossing runs at the trim code chosen for its process and passives at 27 C and 3.3 V "
        f"(``{CODE_TABLE}``, written by ``make trim_search``), held at the crossing's temperature and supply as a chip "
        "would hold it. The untrimmed peaking time is the pulse bench at the unit code 4. ENC (high range), the "
        "tail residual and the power (the larger of the two ranges) at the code are bounded by the worst unit-code "
        "value over the three sign-off corners, from the same run.",
        "",
    ]
    bound_words = []
    for (bench, name), unit, digits in zip(BOUNDS, ("e", "% of peak", "mW"), (0, 2, 2)):
        if bounds[name] is None:
            bound_words.append(f"{bench}: no figure")
        else:
            bound_words.append(f"{bench} {bounds[name][0]:.{digits}f} {unit} ({bounds[name][1]})")
    lines += ["The bounds are " + ", ".join(bound_words) + ".", ""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    heads = ["Crossing", "Code (scale)", "Peaking untrimmed, high / low (ns)", "Peaking at the code, high / low (ns)",
             "Gain at the code, high / low (mV/fC)", "ENC (e)", "Tail residual (%)", "Power (mW)", "Within"]
    lines.append(f"   * - {heads[0]}")
    lines += [f"     - {head}" for head in heads[1:]]
    outside = 0
    for crossing, words, corner, _ in CROSSINGS:
        folder = OUT / crossing
        try:
            code = corner_code(CODE_TABLE, corner)
        except Exception as problem:
            lines += [f"   * - {words}", f"     - {cell(str(problem))}"] + ["     - "] * (len(heads) - 2)
            outside += 1
            continue
        unit_high = figure(folder / "pulse_unit.log", "pulse", "tpeak_ns", 1)
        unit_low = figure(folder / "pulse_unit.log", "pulse", "tpeak_ns", 0)
        high = figure(folder / "pulse.log", "pulse", "tpeak_ns", 1)
        low = figure(folder / "pulse.log", "pulse", "tpeak_ns", 0)
        gain_high = figure(folder / "pulse.log", "pulse", "gain_mv_fc", 1)
        gain_low = figure(folder / "pulse.log", "pulse", "gain_mv_fc", 0)
        enc = figure(folder / "enc.log", "enc", "enc_e")
        tail = figure(folder / "tail.log", "tail", "resid_pct")
        power = figure(folder / "power.log", "power", "power_mw")
        misses = []
        if high is None or low is None or not all(80 <= value <= 120 for value in (high, low)):
            misses.append("peaking")
        for value, name in ((enc, "enc_e"), (tail, "resid_pct"), (power, "power_mw")):
            if value is None or bounds[name] is None or value > bounds[name][0]:
                misses.append(name.split("_")[0])
        outside += bool(misses)
        row = [words, f"{code} ({scale(code):.2f})", f"{shown(unit_high, 1)} / {shown(unit_low, 1)}",
               f"{shown(high, 1)} / {shown(low, 1)}", f"{shown(gain_high, 2)} / {shown(gain_low, 2)}",
               shown(enc, 0), shown(tail, 2), shown(power, 2), "yes" if not misses else "no: " + ", ".join(misses)]
        lines.append(f"   * - {cell(row[0])}")
        lines += [f"     - {cell(value)}" for value in row[1:]]
    lines += ["", f"{outside} of {len(CROSSINGS)} crossings miss the peaking window of 80 to 120 ns or a bound at their code, "
              "or gave no figure.", ""]

    lines += ["Every code at tt", "~~~~~~~~~~~~~~~~", ""]
    if not SEARCH_LOG.exists():
        lines += [f"No trim search has run here ({SEARCH_LOG} is missing), so the table of every code is not given.", ""]
        return lines, outside
    codes = code_figures(read_printed(SEARCH_LOG.read_text()), "tt")
    lines += ["From the trim search at tt (27 C, 3.3 V), whose page gives its commit.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Code", "     - Scale", "     - Peaking, high / low (ns)", "     - Gain, high / low (mV/fC)",
              "     - Gain against the unit code, high / low"]
    unit = codes.get(UNIT_CODE, {})
    for code in CODES:
        values = codes.get(code, {})
        ratios = [values.get(name) / unit[name] if values.get(name) and unit.get(name) else None
                  for name in ("gain_high_mv_fc", "gain_low_mv_fc")]
        lines += [f"   * - {code}", f"     - {scale(code):.2f}",
                  f"     - {shown(values.get('tpeak_high_ns'), 1)} / {shown(values.get('tpeak_low_ns'), 1)}",
                  f"     - {shown(values.get('gain_high_mv_fc'), 3)} / {shown(values.get('gain_low_mv_fc'), 3)}",
                  f"     - {shown(ratios[0], 4)} / {shown(ratios[1], 4)}"]
    lines.append("")
    return lines, outside


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def cell(text):
    return text.replace("|", "/") if text else " "


def write_doc():
    stamp_file = OUT / "stamp"
    stamp = stamp_file.read_text().split("\n")[:4] if stamp_file.exists() else ["no recorded run", "unknown", "?", "?"]
    when, made_at, jobs, parallel = (stamp + ["?", "?", "1"])[:4]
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
        f"The table comes from ``make crossings JOBS={jobs} PARALLEL={parallel}`` started on {when} (commit {made_at}), "
        f"{netlist_words(CONFIG)}. "
        "Each status is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, "
        "and the power row is judged at typical only, so power has no row here and is run at each crossing's code as a record "
        "(section Time-constant trim).",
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
    trim_lines, outside = trim_section()
    text += trim_lines
    if NOTES.exists():
        text += [NOTES.read_text().rstrip(), ""]
    DOC.write_text("\n".join(text))
    print(f"wrote {DOC}: {misses} of {len(lines)} rows missed or gave no figure, {outside} crossings outside at their code")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--parallel", type=int, default=1, help="benches run at once, each with --jobs runs")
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
            (OUT / "stamp").write_text(f"{started}\n{commit()}\n{arguments.jobs}\n{arguments.parallel}\n")
        wanted = set(arguments.only.split(",")) if arguments.only else None
        benches = set(arguments.benches.split(",")) if arguments.benches else None
        runs = []
        for crossing, _, corner, settings in CROSSINGS:
            if wanted and crossing not in wanted:
                continue
            trimmed = settings + [f"trim_code={corner_code(CODE_TABLE, corner)}"]
            for bench, _ in BENCHES:
                runs.append((crossing, corner, trimmed, bench, None))
            runs.append((crossing, corner, settings + [f"trim_code={UNIT_CODE}"], "pulse", "pulse_unit"))
            runs += [(crossing, corner, trimmed, bench, None) for name, bench in RECORDS if name != "pulse_unit"]
        if not wanted:
            for corner in SIGNOFF_CORNERS:
                runs += [(f"corner_{corner}", corner, [f"trim_code={UNIT_CODE}"], bench, None) for bench, _ in BOUNDS]
        runs = [run for run in runs if not benches or (run[4] or run[3]) in benches]
        print(f"{len(runs)} bench runs, {arguments.parallel} at once", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
            futures = [pool.submit(run_one, crossing, corner, settings, bench, arguments.jobs, name)
                       for crossing, corner, settings, bench, name in runs]
            for future in futures:
                future.result()
    write_doc()
    # A miss is a result, not a failure of the run, so the target succeeds once the page is written.
    return 0


if __name__ == "__main__":
    sys.exit(main())
