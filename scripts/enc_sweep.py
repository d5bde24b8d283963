"""ENC against strip capacitance, its make target, its plot and its tables."""

import math
import re
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, need
from scripts.records import CONFIG, deck_parameter, list_table, read_stamp, run_all, run_folder, run_table, run_values, write_tables
from scripts.vce_probes import channel_words

PICTURE = Path("doc/enc_vs_strip.png")
OUT = Path("build/enc_sweep")
CAPACITANCES_PF = list(range(0, 201, 25))
CORNERS = ["tt", "slow_cold", "fast_hot"]
FIT_PF = (50, 200)
LIMIT_E = 4500
LIMIT_PF = 150
BLOCKS = ["xpreamp", "xtail", "xint1", "xint2", "xhold", "xbias"]


def run_name(corner, capacitance_pf):
    return f"{corner}_{capacitance_pf}pf"


def block_shares(post):
    """Return {block: electrons} from the depth-1 block table that scripts.noise_shares prints."""
    section = re.search(r"(?ms)^by block, depth 1:\n(.*?)(?=^\S|\Z)", post)
    if not section:
        raise BadInput("the noise shares give no block table")
    shares = {}
    for line in section.group(1).splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\d+)\s+e\s+(\S+)\s*", line)
        if not found:
            raise BadInput(f"unread line in the block table: {line.strip()[:60]!r}")
        shares[found.group(2)] = float(found.group(1))
    if not shares:
        raise BadInput("the block table is empty")
    return shares


def fit_slope(capacitances_pf, enc_e, low=FIT_PF[0], high=FIT_PF[1]):
    """Return (slope in e/pF, ENC at 0 pF) of the straight line fitted from low to high pF."""
    capacitances_pf, enc_e = numpy.asarray(capacitances_pf, float), numpy.asarray(enc_e, float)
    if capacitances_pf.shape != enc_e.shape:
        raise BadInput(f"{capacitances_pf.size} capacitances against {enc_e.size} ENC values")
    inside = (capacitances_pf >= low) & (capacitances_pf <= high)
    if inside.sum() < 3:
        raise BadInput(f"only {inside.sum()} points between {low} and {high} pF, a fit needs three")
    if not numpy.all(numpy.isfinite(enc_e[inside])):
        raise BadInput("an ENC value in the fit is not finite")
    slope, intercept = numpy.polyfit(capacitances_pf[inside], enc_e[inside], 1)
    return float(slope), float(intercept)


def worst_corner(enc_at_limit):
    """Return the corner of the largest ENC from {corner: ENC at the limit's capacitance}."""
    if not enc_at_limit:
        raise BadInput("no corner gives an ENC at the limit's capacitance")
    return max(enc_at_limit, key=lambda corner: enc_at_limit[corner])


def read_point(corner, capacitance_pf):
    """Return the figures of one run, after checking that its deck carries the capacitance and corner."""
    folder = run_folder(OUT / run_name(corner, capacitance_pf))
    deck = (folder / "run.sp").read_text()
    reached = deck_parameter(deck, "cstrip")
    if not math.isclose(reached, capacitance_pf * 1e-12, rel_tol=1e-6, abs_tol=1e-18):
        raise BadInput(f"{folder}/run.sp sets cstrip to {reached:g}, not {capacitance_pf} pF")
    if not folder.name.startswith(f"{corner}_"):
        raise BadInput(f"{folder} is not a run at {corner}")
    values = run_values(folder)
    enc_e, uv_per_ke, noise_uv = need(values, "enc_e", "uv_per_ke", "noise_uv")
    post = folder / "post.log"
    shares = block_shares(post.read_text()) if post.exists() else {}
    return {"enc_e": enc_e, "uv_per_ke": uv_per_ke, "noise_uv": noise_uv, "shares": shares}


def collect():
    """Return {corner: {pF: figures or None}} and the list of points that gave no figure."""
    points, missing = {}, []
    for corner in CORNERS:
        points[corner] = {}
        for capacitance_pf in CAPACITANCES_PF:
            try:
                points[corner][capacitance_pf] = read_point(corner, capacitance_pf)
            except BadInput as problem:
                points[corner][capacitance_pf] = None
                missing.append(f"{corner} at {capacitance_pf} pF: {problem}")
    return points, missing


def plot(points, worst, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5))
    for corner in CORNERS:
        found = [(capacitance, point["enc_e"]) for capacitance, point in points[corner].items() if point]
        if found:
            axes.plot(*zip(*found), marker="o", markersize=4, linewidth=1.2,
                      label=corner + (" (worst at 150 pF)" if corner == worst else ""))
    axes.plot([LIMIT_PF], [LIMIT_E], marker="v", color="red", markersize=9, linestyle="none",
              label=f"limit {LIMIT_E} e at {LIMIT_PF} pF")
    axes.axhline(LIMIT_E, color="red", linewidth=0.8, linestyle=":")
    axes.set_xlabel("strip capacitance (pF)")
    axes.set_ylabel("ENC (electrons rms)")
    axes.set_xlim(0, 200)
    axes.set_ylim(0, LIMIT_E * 1.1)
    axes.grid(linewidth=0.3)
    axes.legend(loc="lower right", fontsize=9)
    axes.set_title(f"ENC, high range, {channel_words()}", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PICTURE, dpi=100)
    pyplot.close(figure)
    print(f"wrote {PICTURE}")


def write_doc():
    """Write the plot and doc/tables/enc_sweep.rst; return the number of points without figures."""
    started, made_at, _, _ = read_stamp(OUT)
    points, missing = collect()
    for line in missing:
        print(f"error: no figure for {line}")

    at_limit = {corner: points[corner][LIMIT_PF]["enc_e"] for corner in CORNERS if points[corner][LIMIT_PF]}
    worst = worst_corner(at_limit)
    slopes = {}
    for corner in dict.fromkeys(["tt", worst]):
        found = [(capacitance, point["enc_e"]) for capacitance, point in points[corner].items() if point]
        slopes[corner] = fit_slope(*zip(*found))
        print(f"{corner}: {slopes[corner][0]:.2f} e/pF from {FIT_PF[0]} to {FIT_PF[1]} pF")
    plot(points, worst, f"make enc_sweep, {started}, commit {made_at}, scripts/enc_sweep.py")

    def enc_cell(point):
        return f"{point['enc_e']:.0f}" if point else "no figure"

    def gain_cell(point):
        return f"{point['uv_per_ke']:.1f}" if point else "no figure"

    enc_rows = [[str(capacitance)] + [enc_cell(points[corner][capacitance]) for corner in CORNERS]
                for capacitance in CAPACITANCES_PF]
    gain_rows = [[str(capacitance)] + [gain_cell(points[corner][capacitance]) for corner in CORNERS]
                 for capacitance in CAPACITANCES_PF]
    share_rows = []
    for corner in CORNERS:
        for capacitance in CAPACITANCES_PF:
            point = points[corner][capacitance]
            if not point or not point["shares"]:
                share_rows.append([corner, str(capacitance)] + ["no figure"] * (len(BLOCKS) + 1))
                continue
            share_rows.append([corner, str(capacitance)]
                              + [f"{point['shares'].get(block, 0):.0f}" for block in BLOCKS + ["bench"]])
    slope_rows = [[corner + (f" (worst at {LIMIT_PF} pF)" if corner == worst else ""), f"{slopes[corner][0]:.2f}",
                   f"{slopes[corner][1]:.0f}"] for corner in slopes]
    tables = [
        list_table(["Strip capacitance (pF)"] + CORNERS, enc_rows, "ENC in electrons rms, high range"),
        list_table(["Corner", "Slope (e/pF)", "Line at 0 pF (e)"], slope_rows,
                   f"Straight lines fitted from {FIT_PF[0]} to {FIT_PF[1]} pF"),
        list_table(["Strip capacitance (pF)"] + CORNERS, gain_rows, "Gain per electron at shp (uV per 1000 e)"),
        list_table(["Corner", "pF", "Preamplifier", "Tail stage", "First integrator", "Second integrator",
                    "Track-and-hold", "Bias", "Bench sources"], share_rows, "Shares of the blocks in the ENC (e)"),
    ]
    command = f"signoff sim {CONFIG} enc --corner CORNER --samples 0 --at cstrip=VALUE"
    tables.append(run_table(command, OUT, CONFIG, missing, len(CORNERS) * len(CAPACITANCES_PF)))
    write_tables("enc_sweep", "scripts/enc_sweep.py", OUT, tables)
    return len(missing)


def main(arguments):
    action = arguments[0] if arguments else ""
    try:
        if action == "run":
            jobs = int(arguments[1]) if len(arguments) > 1 else 2
            runs = [(run_name(corner, capacitance), "enc", corner, [f"cstrip={capacitance}p"])
                    for corner in CORNERS for capacitance in CAPACITANCES_PF]
            OUT.mkdir(parents=True, exist_ok=True)
            run_all(runs, OUT, jobs)
            return 1 if write_doc() else 0
        if action == "doc":
            return 1 if write_doc() else 0
    except BadInput as problem:
        print(f"error: {problem}")
        return 1
    print("usage: enc_sweep run [JOBS] | doc")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
