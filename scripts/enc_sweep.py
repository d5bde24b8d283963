"""ENC against strip capacitance, its make target and doc/enc_sweep.rst."""

import math
import re
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, need
from scripts.records import CONFIG, deck_parameter, list_table, read_stamp, rewritten_note, run_all, run_folder, run_values
from scripts.vce_probes import netlist_words

DOC = Path("doc/enc_sweep.rst")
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
    axes.set_title("ENC, high range, extracted preamplifier and schematic shaper", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PICTURE, dpi=100)
    pyplot.close(figure)
    print(f"wrote {PICTURE}")


def write_doc():
    started, made_at, jobs, minutes = read_stamp(OUT)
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
                share_rows.append([corner, str(capacitance)] + ["no figure"] * len(BLOCKS))
                continue
            share_rows.append([corner, str(capacitance)]
                              + [f"{point['shares'].get(block, 0):.0f}" for block in BLOCKS])
    slope_rows = [[corner + (" (worst)" if corner == worst else ""), f"{slopes[corner][0]:.2f}",
                   f"{slopes[corner][1]:.0f}"] for corner in slopes]

    gain_rise = {corner: (points[corner][CAPACITANCES_PF[-1]]["uv_per_ke"] / points[corner][CAPACITANCES_PF[0]]["uv_per_ke"]
                          - 1) * 100 for corner in CORNERS
                 if points[corner][CAPACITANCES_PF[0]] and points[corner][CAPACITANCES_PF[-1]]}
    text = [
        "ENC against strip capacitance",
        "=============================",
        "",
        ".. Generated by scripts/enc_sweep.py from the runs under build/enc_sweep. Do not edit.",
        "",
        "The channel is specified for 150 pF of strip capacitance. This page gives the equivalent noise charge "
        "(ENC) of the high range at 100 ns peaking against the capacitance on ``in``, from "
        f"{CAPACITANCES_PF[0]} to {CAPACITANCES_PF[-1]} pF in steps of {CAPACITANCES_PF[1] - CAPACITANCES_PF[0]} pF, "
        "at the corners tt, slow_cold and fast_hot. Use it to judge the noise with strips shorter or longer "
        "than the specified ones.",
        "",
        "Each point is the sign-off's ``enc`` bench with its strip capacitance (the parameter ``cstrip``) set. "
        "The ENC is the integrated output noise of ``.noise`` at ``shp`` divided by the gain per electron, "
        "which is measured at every point from a 10 fC pulse through the same bench. The track-and-hold is in "
        "track, and the kT/C noise of its hold capacitor is not included. Mismatch is left out. "
        f"Every figure comes from runs {netlist_words(CONFIG)}. The preamplifier is Magic's extracted netlist "
        "with the fingers of each MOS joined again (``make extract``).",
        "",
        "ENC",
        "---",
        "",
        "ENC in electrons rms, high range:",
        "",
    ]
    text += list_table(["Strip capacitance (pF)"] + CORNERS, enc_rows)
    text += [
        f"The worst corner at {LIMIT_PF} pF is {worst} with {at_limit[worst]:.0f} e, against the specification's "
        f"limit of {LIMIT_E} e. The slopes below are straight lines fitted from {FIT_PF[0]} to {FIT_PF[1]} pF "
        "at tt and at the worst corner. The curves flatten below 50 pF, so the lines do not hold there. "
        "Note that the preamplifier's loop stability is shown at 150 pF only (the ``loop`` bench), and this page "
        "does not show that the loop stays stable on a much smaller strip capacitance.",
        "",
    ]
    text += list_table(["Corner", "Slope (e/pF)", "Line at 0 pF (e)"], slope_rows)
    text += [".. image:: enc_vs_strip.png", ""]
    bench_most = max((point["shares"].get("bench", 0) for corner in CORNERS for point in points[corner].values()
                      if point), default=0)
    rise_words = ", ".join(f"{rise:+.1f} percent at {corner}" for corner, rise in gain_rise.items())
    text += [
        "Gain per electron",
        "-----------------",
        "",
        "Gain per electron at ``shp`` in uV per 1000 e, from the bench's 10 fC pulse at each point. "
        f"From {CAPACITANCES_PF[0]} to {CAPACITANCES_PF[-1]} pF it changes by {rise_words}, and each ENC "
        "is divided by the gain of its own point.",
        "",
    ]
    text += list_table(["Strip capacitance (pF)"] + CORNERS, gain_rows)
    text += [
        "Shares of the blocks",
        "--------------------",
        "",
        "The bench's post script integrates each device's noise spectrum and sums the devices of each block "
        "in quadrature. The shares below are in electrons. Together with the bench's own sources "
        f"(at most {bench_most:.0f} e) "
        "they add up in quadrature to the ENC of their point within 1 percent, which the post script checks.",
        "",
    ]
    text += list_table(["Corner", "pF", "Preamplifier", "Tail stage", "First integrator", "Second integrator",
                        "Track-and-hold", "Bias"], share_rows)
    text += [
        "Run",
        "---",
        "",
        f"The figures and the plot come from ``make enc_sweep JOBS={jobs}`` started on {started} "
        f"(commit {made_at}), which took {minutes} minutes. It runs ``signoff sim {CONFIG} enc --corner CORNER "
        "--samples 0 --at cstrip=VALUE`` for each corner and capacitance, checks in each run's deck that "
        "``cstrip`` reached it, and writes this page and ``enc_vs_strip.png`` with ``scripts/enc_sweep.py``. "
        "To rewrite them from the runs under ``build/enc_sweep``, use ``python3 -m scripts.enc_sweep doc``."
        + rewritten_note(made_at),
        "",
    ]
    if missing:
        text += [f"{len(missing)} of {len(CORNERS) * len(CAPACITANCES_PF)} points gave no figure:", ""]
        text += [f"* {line}" for line in missing] + [""]
    else:
        text += [f"Every one of the {len(CORNERS) * len(CAPACITANCES_PF)} points gave its figures.", ""]
    DOC.write_text("\n".join(text))
    print(f"wrote {DOC}")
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
