"""Trim code search."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from scripts.figures import NUMBER, BadInput
from scripts.records import commit, list_table, write_tables
from scripts.vce_probes import netlist_words

TABLE = Path("records/trim_codes.csv")
OUT = Path("build/trim_search")
CONFIG = "signoff/klostrip.toml"
CROSSINGS = "records/klostrip_crossings.toml"

# Corner, its configuration, and its process and passives in words
CORNERS = [
    ("tt", CONFIG, "tt, typical passives and bipolars"),
    ("slow_cold", CONFIG, "ss, wcs passives and bipolars"),
    ("fast_hot", CONFIG, "ff, bcs passives and bipolars"),
    ("fast_devices_slow_passives", CROSSINGS, "ff and hbt bcs, res and cap wcs"),
    ("slow_devices_fast_passives", CROSSINGS, "ss and hbt wcs, res and cap bcs"),
]
CODES = list(range(8))
UNIT_CODE = 4
TARGET_NS = 100.0
TEMP = 27
VDD = 3.3
FIELDS = ["corner", "code", "scale", "tpeak_high_ns", "tpeak_low_ns", "commit"]
NOT_RUN = "not run"
WRITER = "# Written by scripts/trim_search.py from the runs under build/trim_search. Do not edit."


def scale(code):
    return 0.76 + 0.06 * code


def distance(figures):
    """Larger distance of the two ranges' peaking times from the target, in ns."""
    return max(abs(figures["tpeak_high_ns"] - TARGET_NS), abs(figures["tpeak_low_ns"] - TARGET_NS))


# Printed table of signoff sim

def read_printed(text, bench="pulse"):
    """Return {(corner, range_hi, code): {figure: value}} from the lines that signoff sim prints for each run.

    A run line reads "pulse tt range_hi=1 trim_code=3.0 temp=27 vdd=3.3: base=0.8054, tpeak_ns=96.1".
    Each run must be at 27 C and 3.3 V where it names them.
    """
    runs = {}
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        head, colon, tail = line[len(bench) + 1:].partition(": ")
        words = head.split()
        if not colon or not words:
            raise BadInput(f"unread run line: {line[:80]!r}")
        corner, settings = words[0], {}
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not re.fullmatch(NUMBER, value):
                raise BadInput(f"unread setting {word!r} in: {line[:80]!r}")
            settings[name] = float(value)
        for name, wanted in (("temp", TEMP), ("vdd", VDD)):
            if name in settings and not math.isclose(settings[name], wanted):
                raise BadInput(f"a run at {name}={settings[name]:g}, not {wanted:g}: {line[:80]!r}")
        if "range_hi" not in settings or "trim_code" not in settings:
            raise BadInput(f"a run without range_hi and trim_code: {line[:80]!r}")
        range_hi, code = settings["range_hi"], settings["trim_code"]
        if range_hi not in (0, 1) or code not in CODES:
            raise BadInput(f"range_hi={range_hi:g} trim_code={code:g} is no range and code: {line[:80]!r}")
        figures = {}
        for pair in tail.split(","):
            found = re.fullmatch(rf"\s*(\w+)=({NUMBER})\s*", pair)
            if found:
                figures[found.group(1).lower()] = float(found.group(2))
        key = (corner, int(range_hi), int(code))
        if key in runs:
            raise BadInput(f"the run at {corner} range_hi={key[1]} trim_code={key[2]} is printed twice")
        runs[key] = figures
    return runs


def code_figures(runs, corner):
    """Return {code: figures} of one corner, each with both ranges' peaking times and gains where printed."""
    found = {}
    for code in CODES:
        figures = {}
        for range_hi, suffix in ((1, "high"), (0, "low")):
            run = runs.get((corner, range_hi, code), {})
            for name, figure in (("tpeak_ns", "tpeak"), ("gain_mv_fc", "gain")):
                value = run.get(name)
                if value is not None and math.isfinite(value):
                    figures[f"{figure}_{suffix}_" + ("ns" if figure == "tpeak" else "mv_fc")] = value
        found[code] = figures
    return found


def choose_code(figures):
    """Return the code whose larger peaking distance from 100 ns over the two ranges is smallest.

    Every code must have both peaking times. A tie goes to the code nearer the unit code, then to the lower one.
    """
    for code in CODES:
        for name in ("tpeak_high_ns", "tpeak_low_ns"):
            if name not in figures.get(code, {}):
                raise BadInput(f"code {code} has no {name}")
    return min(CODES, key=lambda code: (distance(figures[code]), abs(code - UNIT_CODE), code))


# Table of chosen codes

def write_codes(path, rows):
    """Write the chosen codes, one row a corner; a peaking time of None is written as not run."""
    def number(value):
        return NOT_RUN if value is None else f"{value:.2f}"

    lines = [WRITER, ",".join(FIELDS)]
    for row in rows:
        lines.append(",".join([row["corner"], str(row["code"]), f"{scale(row['code']):.2f}",
                               number(row["tpeak_high_ns"]), number(row["tpeak_low_ns"]), row["commit"]]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    """Return {corner: row} of the table; a garbled row, a repeated corner or an empty field fails."""
    path = Path(path)
    if not path.exists():
        raise BadInput(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != FIELDS:
        raise BadInput(f"{path} does not start with the header {','.join(FIELDS)}")
    rows = {}
    for number, cells in enumerate(csv.reader(lines[1:]), 2):
        where = f"{path}, row {number}"
        if len(cells) != len(FIELDS):
            raise BadInput(f"{where}: {len(cells)} fields, not {len(FIELDS)}")
        row = dict(zip(FIELDS, (cell.strip() for cell in cells)))
        empty = [name for name, value in row.items() if not value]
        if empty:
            raise BadInput(f"{where}: no {empty[0]}")
        if not re.fullmatch(r"\d", row["code"]) or int(row["code"]) not in CODES:
            raise BadInput(f"{where}: code {row['code']!r} is not 0 to 7")
        row["code"] = int(row["code"])
        if not re.fullmatch(NUMBER, row["scale"]) or not math.isclose(float(row["scale"]), scale(row["code"]),
                                                                      abs_tol=0.005):
            raise BadInput(f"{where}: scale {row['scale']} does not belong to code {row['code']}")
        row["scale"] = float(row["scale"])
        for name in ("tpeak_high_ns", "tpeak_low_ns"):
            if row[name] == NOT_RUN:
                row[name] = None
            elif re.fullmatch(NUMBER, row[name]):
                row[name] = float(row[name])
            else:
                raise BadInput(f"{where}: {name} {row[name]!r} is not a number")
        if row["corner"] in rows:
            raise BadInput(f"{where}: {row['corner']} is listed twice")
        rows[row["corner"]] = row
    return rows


def corner_code(path, corner):
    """Return the chosen code of one corner; a corner missing from the table fails."""
    rows = read_codes(path)
    if corner not in rows:
        raise BadInput(f"{path} gives no code for {corner}")
    return rows[corner]["code"]


# Runs

def search_command(corner, config, jobs, schematic):
    command = ["signoff", "sim", config, "pulse", "--corner", corner, "--samples", "0",
               "--at", "range_hi=1,0", "--at", "trim_code=" + ",".join(str(code) for code in CODES),
               "--at", f"temp={TEMP}", "--at", f"vdd={VDD}", "-j", str(jobs), "--out", str(OUT / corner)]
    return command + (["--schematic"] if schematic else [])


def run_corner(corner, config, jobs, schematic):
    """Run the pulse bench at every code and range of one corner; keep its printed output and stamp."""
    command = search_command(corner, config, jobs, schematic)
    print(f"running {corner}: {' '.join(command)}", flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    made_at = commit()
    begun = time.monotonic()
    with open(OUT / f"{corner}.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            print(f"  {corner}: {line.rstrip()[:120]}", flush=True)
        code = process.wait()
    minutes = (time.monotonic() - begun) / 60
    print(f"  {corner}: exit {code} after {minutes:.1f} minutes", flush=True)
    invocation = " ".join(["python3 -m scripts.trim_search"] + sys.argv[1:])
    (OUT / f"{corner}.stamp").write_text("\n".join([started, made_at, f"{minutes:.1f}", str(code),
                                                    " ".join(command), invocation]) + "\n")


def read_stamp(corner):
    """Return the start, commit, minutes, exit code and commands of a corner's last run, or None."""
    path = OUT / f"{corner}.stamp"
    if not path.exists():
        return None
    started, made_at, minutes, code, command, invocation = (path.read_text().split("\n") + [""] * 6)[:6]
    return {"started": started, "commit": made_at, "minutes": minutes, "exit": code, "command": command,
            "invocation": invocation}


def corner_results():
    """Return {corner: (figures, chosen code or None, problem or None)} of every corner run under build."""
    results = {}
    for corner, _, _ in CORNERS:
        log = OUT / f"{corner}.log"
        if not log.exists():
            continue
        try:
            figures = code_figures(read_printed(log.read_text()), corner)
        except BadInput as problem:
            results[corner] = ({}, None, str(problem))
            continue
        try:
            results[corner] = (figures, choose_code(figures), None)
        except BadInput as problem:
            results[corner] = (figures, None, str(problem))
    return results


def table_rows(results, previous):
    """Rows of the table: searched corners from their runs, others kept from the table or at the unit code."""
    rows = []
    for corner, _, _ in CORNERS:
        figures, chosen, _ = results.get(corner, ({}, None, None))
        stamp = read_stamp(corner)
        if chosen is not None:
            rows.append({"corner": corner, "code": chosen, "tpeak_high_ns": figures[chosen]["tpeak_high_ns"],
                         "tpeak_low_ns": figures[chosen]["tpeak_low_ns"],
                         "commit": stamp["commit"] if stamp else "unknown"})
        elif corner in previous:
            rows.append(previous[corner])
        else:
            rows.append({"corner": corner, "code": UNIT_CODE, "tpeak_high_ns": None, "tpeak_low_ns": None,
                         "commit": NOT_RUN})
    return rows


def netlists(schematic, config):
    return "on the schematics with estimated wire loads" if schematic else netlist_words(config)


def write_doc(results, rows):
    """Write doc/tables/trim_search.rst: the chosen codes, every code at each corner and the runs."""
    def value(figures, name, digits):
        return f"{figures[name]:.{digits}f}" if name in figures else "no figure"

    def peaking(number):
        return "not run" if number is None else f"{number:.2f}"

    words = {corner: described for corner, _, described in CORNERS}
    text = list_table(["Corner", "Process and passives", "Code", "Scale", "Peaking, high (ns)", "Peaking, low (ns)",
                        "Commit"],
                       [[row["corner"], words[row["corner"]], str(row["code"]), f"{scale(row['code']):.2f}",
                         peaking(row["tpeak_high_ns"]), peaking(row["tpeak_low_ns"]), row["commit"]] for row in rows],
                       "Chosen codes")
    for corner, _, described in CORNERS:
        if corner not in results:
            text += list_table(["Corner", "Result"], [[corner, f"not run ({described})"]], f"Every code, {corner}")
            continue
        figures, chosen, problem = results[corner]
        title = f"Every code, {corner} ({described})" + (f", no choice: {problem}" if problem else
                                                          f", code {chosen} chosen, "
                                                          f"{distance(figures[chosen]):.2f} ns from 100 ns at most")
        if figures:
            text += list_table(["Code", "Scale", "Peaking, high (ns)", "Peaking, low (ns)", "Gain, high (mV/fC)",
                                "Gain, low (mV/fC)"],
                               [[str(code) + (" (chosen)" if code == chosen else ""), f"{scale(code):.2f}",
                                 value(figures[code], "tpeak_high_ns", 2), value(figures[code], "tpeak_low_ns", 2),
                                 value(figures[code], "gain_high_mv_fc", 3), value(figures[code], "gain_low_mv_fc", 3)]
                                for code in CODES], title)
        else:
            text += list_table(["Corner", "Result"], [[corner, "no figures"]], title)
    stamped = [(corner, config, read_stamp(corner)) for corner, config, _ in CORNERS if read_stamp(corner)]
    text += list_table(["Corner", "Started", "Commit", "Minutes", "Exit", "Netlists", "Command"],
                       [[corner, stamp["started"], stamp["commit"], stamp["minutes"], stamp["exit"],
                         netlists("--schematic" in stamp["command"], config).removeprefix("on "),
                         f"``{stamp['invocation']}`` ran ``{stamp['command']}``"]
                        for corner, config, stamp in stamped], "Runs")
    write_tables("trim_search", "scripts/trim_search.py", OUT, [text])


def write_records():
    """Write the table and the page from the runs under build; return the number of corners without a choice."""
    results = corner_results()
    for corner, (_, chosen, problem) in results.items():
        print(f"{corner}: " + (f"code {chosen}" if problem is None else f"error: {problem}"), flush=True)
    previous = read_codes(TABLE) if TABLE.exists() else {}
    rows = table_rows(results, previous)
    write_codes(TABLE, rows)
    print(f"wrote {TABLE}")
    write_doc(results, rows)
    return sum(problem is not None for _, _, problem in results.values())


def main():
    parser = argparse.ArgumentParser(prog="python3 -m scripts.trim_search")
    parser.add_argument("action", choices=["run", "write"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corners", help="only these corners, with commas between them")
    parser.add_argument("--schematic", action="store_true", help="simulate every block from its schematic")
    arguments = parser.parse_args()

    known = [corner for corner, _, _ in CORNERS]
    wanted = arguments.corners.split(",") if arguments.corners else known
    unknown = [corner for corner in wanted if corner not in known]
    if unknown:
        print(f"error: no corner {', '.join(unknown)}; the corners are {', '.join(known)}")
        return 2
    try:
        if arguments.action == "run":
            for corner, config, _ in CORNERS:
                if corner in wanted:
                    run_corner(corner, config, arguments.jobs, arguments.schematic)
        return 1 if write_records() else 0
    except BadInput as problem:
        print(f"error: {problem}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
