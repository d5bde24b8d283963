"""Run each block's shortest bench at the crossings of the ranges and write their tables."""

import argparse
import math
import re
import sys
from pathlib import Path

from scripts.records import list_table, run_all, run_table, write_tables
from scripts.trim_search import CODES, UNIT_CODE, code_figures, corner_code, read_printed, scale

CONFIG = "records/klostrip_crossings.toml"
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


def trim_tables():
    """Tables of the crossings at their codes and of every code at tt, the number of crossings outside, and the
    record runs that gave no figure."""
    bounds = {}
    for bench, name in BOUNDS:
        values = [(figure(OUT / f"corner_{corner}" / f"{bench}.log", bench, name), corner) for corner in SIGNOFF_CORNERS]
        values = [item for item in values if item[0] is not None]
        bounds[name] = max(values) if len(values) == len(SIGNOFF_CORNERS) else None
    bound_rows = []
    for (bench, name), unit, digits in zip(BOUNDS, ("e", "% of peak", "mW"), (0, 2, 2)):
        if bounds[name] is None:
            bound_rows.append([bench, "no figure", ""])
        else:
            bound_rows.append([bench, f"{bounds[name][0]:.{digits}f} {unit}", bounds[name][1]])
    tables = [list_table(["Bench", "Worst at the unit code", "Corner"], bound_rows,
                         "Bounds from the sign-off corners at the unit code")]

    heads = ["Crossing", "Code (scale)", "Peaking untrimmed, high / low (ns)", "Peaking at the code, high / low (ns)",
             "Gain at the code, high / low (mV/fC)", "ENC (e)", "Tail residual (%)", "Power (mW)", "Within"]
    rows = []
    outside = 0
    unmeasured = []
    for crossing, words, corner, _ in CROSSINGS:
        folder = OUT / crossing
        try:
            code = corner_code(CODE_TABLE, corner)
        except Exception as problem:
            rows.append([words, cell(str(problem))] + [" "] * (len(heads) - 2))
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
        for value, run in ((unit_high, "pulse_unit"), (enc, "enc"), (power, "power")):
            if value is None:
                unmeasured.append(f"{run} at {crossing} (no figure)")
        misses = []
        if high is None or low is None or not all(80 <= value <= 120 for value in (high, low)):
            misses.append("peaking")
        for value, name in ((enc, "enc_e"), (tail, "resid_pct"), (power, "power_mw")):
            if value is None or bounds[name] is None or value > bounds[name][0]:
                misses.append(name.split("_")[0])
        outside += bool(misses)
        rows.append([cell(words), f"{code} ({scale(code):.2f})", f"{shown(unit_high, 1)} / {shown(unit_low, 1)}",
                     f"{shown(high, 1)} / {shown(low, 1)}", f"{shown(gain_high, 2)} / {shown(gain_low, 2)}",
                     shown(enc, 0), shown(tail, 2), shown(power, 2), "yes" if not misses else "no: " + ", ".join(misses)])
    tables.append(list_table(heads, rows, f"Crossings at their trim code ({outside} of {len(CROSSINGS)} outside)"))

    if not SEARCH_LOG.exists():
        tables.append([f"No trim search has run here ({SEARCH_LOG} is missing), so the table of every code is not given.", ""])
        return tables, outside, unmeasured
    codes = code_figures(read_printed(SEARCH_LOG.read_text()), "tt")
    unit = codes.get(UNIT_CODE, {})
    code_rows = []
    for code in CODES:
        values = codes.get(code, {})
        ratios = [values.get(name) / unit[name] if values.get(name) and unit.get(name) else None
                  for name in ("gain_high_mv_fc", "gain_low_mv_fc")]
        code_rows.append([str(code), f"{scale(code):.2f}",
                          f"{shown(values.get('tpeak_high_ns'), 1)} / {shown(values.get('tpeak_low_ns'), 1)}",
                          f"{shown(values.get('gain_high_mv_fc'), 3)} / {shown(values.get('gain_low_mv_fc'), 3)}",
                          f"{shown(ratios[0], 4)} / {shown(ratios[1], 4)}"])
    tables.append(list_table(["Code", "Scale", "Peaking, high / low (ns)", "Gain, high / low (mV/fC)",
                              "Gain against the unit code, high / low"], code_rows,
                             "Every code at tt, 27 C, 3.3 V, from the trim search"))
    return tables, outside, unmeasured


def cell(text):
    return text.replace("|", "/") if text else " "


def write_doc():
    """Write doc/tables/crossings.rst; return the number of rows that missed or gave no figure."""
    rows = []
    misses = 0
    missing = []
    for crossing, words, corner, settings in CROSSINGS:
        for bench, block in BENCHES:
            folder = OUT / crossing / bench
            timing = folder.parent / f"{bench}.seconds"
            seconds, code = (timing.read_text().split() + ["?", "?"])[:2] if timing.exists() else ("?", "not run")
            found = read_table(folder)
            if not found:
                misses += 1
                missing.append(f"{bench} at {crossing} (exit {code})")
                rows.append([cell(words), block, "no figure", " ", " ", " ", f"failed to run (exit {code})"])
                continue
            if any(row[7].startswith("not measured") for row in found):
                missing.append(f"{bench} at {crossing} (a run gave no value)")
            for about, limit, worst, unit, where, _, _, status in (row[:8] for row in found):
                if not status.startswith("met"):
                    misses += 1
                rows.append([cell(value) for value in (words, block, about, limit, f"{worst} {unit}".strip(), where,
                                                       status)])
    total = sum(int(path.read_text().split()[0]) for path in OUT.glob("*/*.seconds"))
    tables = [list_table(["Crossing", "Block", "Row", "Limit", "Worst", "Where", "Status"], rows,
                         f"Rows at the crossings ({misses} of {len(rows)} missed or gave no figure)")]
    trim, outside, unmeasured = trim_tables()
    tables += trim
    missing += unmeasured
    command = f"python3 -m scripts.crossings -j J --parallel P, each run signoff sim {CONFIG} BENCH --corner CORNER --samples 0"
    runs = len(CROSSINGS) * (len(BENCHES) + len(RECORDS)) + len(SIGNOFF_CORNERS) * len(BOUNDS)
    tables.append(run_table(command, OUT, CONFIG, missing, runs,
                            [["Bench time, all runs (minutes)", f"{total / 60:.0f}"]]))
    write_tables("crossings", "scripts/crossings.py", OUT, tables)
    print(f"{misses} of {len(rows)} rows missed or gave no figure, {outside} crossings outside at their code")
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
        if arguments.only or arguments.benches:
            print("note: a partial run keeps the stamp of the last full run")
        wanted = set(arguments.only.split(",")) if arguments.only else None
        benches = set(arguments.benches.split(",")) if arguments.benches else None
        runs = []
        for crossing, _, corner, settings in CROSSINGS:
            if wanted and crossing not in wanted:
                continue
            trimmed = settings + [f"trim_code={corner_code(CODE_TABLE, corner)}"]
            for bench, _ in BENCHES:
                # The device-limit rows set their own 3.6 V supply, so the vce bench takes only the temperature
                given = [item for item in trimmed if not item.startswith("vdd=")] if bench == "vce" else trimmed
                runs.append((f"{crossing}/{bench}", bench, corner, given))
            runs.append((f"{crossing}/pulse_unit", "pulse", corner, settings + [f"trim_code={UNIT_CODE}"]))
            runs += [(f"{crossing}/{bench}", bench, corner, trimmed) for name, bench in RECORDS if name != "pulse_unit"]
        if not wanted:
            for corner in SIGNOFF_CORNERS:
                runs += [(f"corner_{corner}/{bench}", bench, corner, [f"trim_code={UNIT_CODE}"]) for bench, _ in BOUNDS]
        runs = [run for run in runs if not benches or run[0].split("/")[1] in benches]
        print(f"{len(runs)} bench runs, {arguments.parallel} at once", flush=True)
        OUT.mkdir(parents=True, exist_ok=True)
        stage = "minutes" if not (arguments.only or arguments.benches) else "partial_minutes"
        run_all(runs, OUT, arguments.parallel, stage=stage, config=CONFIG, run_jobs=arguments.jobs)
    write_doc()
    # A miss is a result, not a failure of the run, so the target succeeds once the page is written.
    return 0


if __name__ == "__main__":
    sys.exit(main())
