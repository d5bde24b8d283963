"""Runs and run folders of the datasheet records."""

import concurrent.futures
import datetime
import re
import subprocess
import time
from pathlib import Path

from scripts.figures import NUMBER, BadInput, read_values

CONFIG = "records/klostrip_records.toml"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    """Return the value of a SPICE number such as 25p, 3.3, 1e-12 or 2meg; units after the scale are ignored."""
    found = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise BadInput(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def deck_parameter(deck, name):
    """Return the value of the last .param assignment of name in a deck, which is the one ngspice keeps."""
    value = None
    for line in deck.splitlines():
        if not line.lower().lstrip().startswith(".param"):
            continue
        for found in re.finditer(rf"(?i)(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)", line):
            value = found.group(1)
    if value is None:
        raise BadInput(f"the deck sets no parameter {name}")
    if value.startswith("{"):
        raise BadInput(f"the last assignment of {name} is an expression, {value}")
    return spice_number(value)


def run_folder(out):
    """Return the one run folder of a signoff sim out folder (out/spec/BENCH/RUN)."""
    folders = sorted(path.parent for path in Path(out).glob("spec/*/*/run.sp"))
    if len(folders) != 1:
        raise BadInput(f"{out} holds {len(folders)} runs, not one")
    return folders[0]


def run_values(folder):
    """Return {figure: value} of a run folder, from its ngspice log and its post script's log."""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise BadInput(f"{log} is missing")
    text = log.read_text()
    post = Path(folder) / "post.log"
    if post.exists():
        text += "\n" + post.read_text()
    return read_values(text)


def list_table(header, rows):
    """Return the lines of an RST list-table with a header row."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return text + [""]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def write_stamp(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (out / "stamp").write_text(f"{started}\n{commit()}\n{jobs}\n")


def read_stamp(out):
    """Return (start, commit, jobs, minutes) of the last full run under out."""
    stamp = out / "stamp"
    if not stamp.exists():
        raise BadInput(f"{stamp} is missing, so no full run is recorded")
    started, made_at, jobs = (stamp.read_text().split("\n") + ["?", "?", "?"])[:3]
    total = out / "minutes"
    minutes = total.read_text().strip() if total.exists() else "?"
    return started, made_at, jobs, minutes


def rewritten_note(made_at):
    """Say at which commit a page was rewritten, when that is not the commit of its runs."""
    now = commit()
    if now.split()[0] == made_at.split()[0] and "uncommitted" not in now:
        return ""
    return f" This page was written again from the same runs at commit {now}."


def run_one(name, bench, corner, settings, out, config=CONFIG):
    """Run one bench at one corner and setting with signoff sim on one core; return its exit code."""
    folder = out / name
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    print(f"running {name}: {' '.join(command)}", flush=True)
    begun = time.monotonic()
    with open(out / f"{name}.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - begun
    (out / f"{name}.seconds").write_text(f"{seconds:.0f} {done.returncode}\n")
    print(f"  {name}: exit {done.returncode} after {seconds:.0f} s", flush=True)
    return done.returncode


def run_all(runs, out, jobs, stage="minutes", config=CONFIG):
    """Run (name, bench, corner, settings) entries, jobs at a time, and record their time in out/stage.

    The first stage of a record writes its stamp, and a later stage adds only its own time.
    """
    if stage == "minutes":
        write_stamp(out, jobs)
    begun = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = [future.result() for future in [pool.submit(run_one, *run, out, config) for run in runs]]
    minutes = (time.monotonic() - begun) / 60
    (out / stage).write_text(f"{minutes:.1f}\n")
    failed = sum(code != 0 for code in codes)
    print(f"{len(runs)} runs in {minutes:.1f} minutes, {failed} failed", flush=True)
    return failed
