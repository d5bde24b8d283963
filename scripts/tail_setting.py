"""Tail residual against the tail setting, its make target and doc/tail_setting.rst."""

import datetime
import math
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, need, read_wave, tail_figures
from scripts.records import CONFIG, commit, deck_parameter, list_table, read_stamp, rewritten_note, run_all, run_folder, run_values
from scripts.vce_probes import netlist_words

DOC = Path("doc/tail_setting.rst")
PICTURE = Path("doc/tail_residual_vs_vtail.png")
OUT = Path("build/tail_setting")
FRACTIONS = [round(0.30 + 0.025 * step, 3) for step in range(13)]
# Corner, range_hi and the supply that vtail_frac scales
CASES = [("tt", 1, 3.3), ("slow_cold", 1, 3.0), ("fast_hot", 1, 3.6), ("tt", 0, 3.3)]
CHOSEN_FROM = ["tt", "slow_cold", "fast_hot"]
SETTLE = 600e-9
LIMIT_PCT = 5.0
PRESENT = 0.45
# One run at tt took 85 s on one core before the sweep was sized
SECONDS_PER_RUN = 85
BUDGET_MINUTES = 90


def case_name(corner, range_hi):
    return f"{corner} {'high' if range_hi else 'low'}"


def run_name(corner, range_hi, fraction):
    return f"{corner}_{'high' if range_hi else 'low'}_{fraction:.3f}"


def refine_name(corner):
    return f"{corner}_high_refine"


def signed_residual(time, value, start, settle=SETTLE):
    """Return shp less its baseline at settle after the peak, in percent of the peak height, with its sign."""
    found = tail_figures(time, value, start, settle)
    moment = found["peak_s"] + settle
    level = float(numpy.interp(moment, time, value))
    return (level - found["baseline_v"]) / found["height_v"] * 100


def choose_setting(worst):
    """Return the setting of the smallest worst residual from {setting: worst residual}."""
    judged = {setting: value for setting, value in worst.items() if value is not None and math.isfinite(value)}
    if not judged:
        raise BadInput("no setting has a residual at every corner")
    return min(judged, key=lambda setting: (judged[setting], setting))


def interpolated_best(fractions, residuals):
    """Return (setting, worst residual) of the smallest worst residual on straight lines between the settings.

    residuals is {corner: [residual at each setting]}, with every corner at every setting.
    """
    fractions = numpy.asarray(fractions, float)
    if fractions.size < 2 or numpy.any(numpy.diff(fractions) <= 0):
        raise BadInput("the settings must rise, two or more of them")
    curves = []
    for corner, values in residuals.items():
        values = numpy.asarray(values, float)
        if values.shape != fractions.shape or not numpy.all(numpy.isfinite(values)):
            raise BadInput(f"{corner} lacks a residual at some setting")
        curves.append(values)
    if not curves:
        raise BadInput("no corner to judge")
    fine = numpy.linspace(fractions[0], fractions[-1], 20 * (fractions.size - 1) + 1)
    worst = numpy.max([numpy.interp(fine, fractions, values) for values in curves], axis=0)
    best = int(numpy.argmin(worst))
    return float(fine[best]), float(worst[best])


def local_slope(volts, residuals, centre, half_width):
    """Return the slope of the residual in percent per volt, fitted within half_width of centre."""
    volts, residuals = numpy.asarray(volts, float), numpy.asarray(residuals, float)
    near = numpy.abs(volts - centre) <= half_width + 1e-12
    if near.sum() < 2 or numpy.ptp(volts[near]) <= 0:
        raise BadInput(f"fewer than two settings within {half_width:g} V of {centre:g} V")
    slope, _ = numpy.polyfit(volts[near], residuals[near], 1)
    return float(slope)


def read_point(corner, range_hi, fraction, name=None):
    """Return the figures of one run, after checking that its deck carries the setting and the range."""
    folder = run_folder(OUT / (name or run_name(corner, range_hi, fraction)))
    if not folder.name.startswith(f"{corner}_"):
        raise BadInput(f"{folder} is not a run at {corner}")
    deck = (folder / "run.sp").read_text()
    for name, wanted in (("vtail_frac", fraction), ("range_hi", range_hi)):
        reached = deck_parameter(deck, name)
        if not math.isclose(reached, wanted, abs_tol=1e-9):
            raise BadInput(f"{folder}/run.sp sets {name} to {reached:g}, not {wanted:g}")
    values = run_values(folder)
    start, residual, undershoot, peak_mv = need(values, "tail_start", "resid_pct", "undershoot_pct", "tail_peak_mv")
    time, shp = read_wave(folder / "tail_shp.txt")
    return {"resid_pct": residual, "undershoot_pct": undershoot, "peak_mv": peak_mv,
            "at_600_pct": signed_residual(time, shp, start)}


def collect():
    points, missing = {}, []
    for corner, range_hi, _ in CASES:
        for fraction in FRACTIONS:
            try:
                points[(corner, range_hi, fraction)] = read_point(corner, range_hi, fraction)
            except BadInput as problem:
                points[(corner, range_hi, fraction)] = None
                missing.append(f"{case_name(corner, range_hi)} at vtail_frac {fraction:.3f}: {problem}")
    return points, missing


def grid_estimate(points):
    """Return (setting, worst residual) between the steps of the grid, or None when a run is missing."""
    try:
        return interpolated_best(FRACTIONS, {corner: [points[(corner, 1, fraction)]["resid_pct"]
                                                      for fraction in FRACTIONS] for corner in CHOSEN_FROM})
    except (BadInput, TypeError):
        return None


def refine_setting(estimate):
    """Round an estimated setting to the 0.0025 step of the check runs."""
    return round(round(estimate / 0.0025) * 0.0025, 4)


def read_refine():
    """Return (setting, {corner: figures or None}) of the check runs, or None if there are none."""
    folders = [OUT / refine_name(corner) for corner in CHOSEN_FROM]
    if not any(folder.exists() for folder in folders):
        return None
    setting, found = None, {}
    for corner in CHOSEN_FROM:
        try:
            folder = run_folder(OUT / refine_name(corner))
            reached = deck_parameter((folder / "run.sp").read_text(), "vtail_frac")
            if setting is not None and not math.isclose(reached, setting):
                raise BadInput(f"{folder} ran at vtail_frac {reached:g}, the others at {setting:g}")
            setting = reached
            found[corner] = read_point(corner, 1, reached, refine_name(corner))
        except BadInput as problem:
            print(f"error: no figure for the check run at {corner}: {problem}")
            found[corner] = None
    return setting, found


def worst_over_corners(points):
    worst = {}
    for fraction in FRACTIONS:
        found = [points[(corner, 1, fraction)] for corner in CHOSEN_FROM]
        worst[fraction] = None if None in found else max(point["resid_pct"] for point in found)
    return worst


def plot(points, chosen, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5))
    for corner, range_hi, supply in CASES:
        found = [(fraction * supply, points[(corner, range_hi, fraction)]["resid_pct"]) for fraction in FRACTIONS
                 if points[(corner, range_hi, fraction)]]
        if not found:
            continue
        line, = axes.plot(*zip(*found), marker="o", markersize=3, linewidth=1.2,
                          linestyle="-" if range_hi else "--", label=f"{case_name(corner, range_hi)} range")
        point = points[(corner, range_hi, chosen)]
        if point:
            axes.plot([chosen * supply], [point["resid_pct"]], marker="*", markersize=12, color=line.get_color(),
                      linestyle="none")
    axes.axhline(LIMIT_PCT, color="red", linewidth=1, linestyle=":", label=f"limit {LIMIT_PCT:g} % of peak")
    axes.axvline(chosen * 3.3, color="gray", linewidth=0.8, linestyle="-.",
                 label=f"chosen {chosen:g} vdd ({chosen * 3.3:.3f} V at tt, stars at each corner)")
    axes.set_xlabel("vtail (V)")
    axes.set_ylabel("residual from 600 ns after the peak (% of peak)")
    axes.set_ylim(0, 7)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    axes.set_title("Tail residual against vtail, chamber input, extracted preamplifier and schematic shaper",
                   fontsize=10)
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
    worst = worst_over_corners(points)
    chosen = choose_setting(worst)
    print(f"chosen vtail_frac {chosen:g}, worst residual {worst[chosen]:.3f} % of peak")
    plot(points, chosen, f"make tail_setting, {started}, commit {made_at}, scripts/tail_setting.py")

    # Slope of the signed residual at 600 ns near the chosen setting, over two settings each side
    slopes = {}
    for corner, range_hi, supply in CASES:
        found = [(fraction * supply, points[(corner, range_hi, fraction)]["at_600_pct"]) for fraction in FRACTIONS
                 if points[(corner, range_hi, fraction)]]
        try:
            slopes[(corner, range_hi)] = local_slope(*zip(*found), chosen * supply, 0.05 * supply + 1e-9) * 0.01
        except (BadInput, TypeError, ValueError):
            slopes[(corner, range_hi)] = None

    def cell(point, key, digits=2):
        return f"{point[key]:.{digits}f}" if point else "no figure"

    at_chosen = []
    for corner, range_hi, supply in CASES:
        point = points[(corner, range_hi, chosen)]
        slope = slopes[(corner, range_hi)]
        at_chosen.append([case_name(corner, range_hi), f"{chosen * supply:.3f}", cell(point, "resid_pct"),
                          cell(point, "at_600_pct"), cell(point, "undershoot_pct"),
                          f"{slope:+.3f}" if slope is not None else "no figure"])
    worst_rows = [[f"{fraction:.3f}", f"{fraction * 3.3:.3f}", f"{worst[fraction]:.2f}" if worst[fraction] is not None
                   else "no figure"] + [cell(points[(corner, 1, fraction)], "resid_pct") for corner in CHOSEN_FROM]
                  for fraction in FRACTIONS]
    sweep_rows = {}
    for corner, range_hi, supply in CASES:
        sweep_rows[(corner, range_hi)] = [
            [f"{fraction:.3f}", f"{fraction * supply:.3f}", cell(points[(corner, range_hi, fraction)], "resid_pct"),
             cell(points[(corner, range_hi, fraction)], "at_600_pct"),
             cell(points[(corner, range_hi, fraction)], "undershoot_pct"),
             cell(points[(corner, range_hi, fraction)], "peak_mv", 1)]
            for fraction in FRACTIONS]

    estimate = grid_estimate(points)
    refine = read_refine()
    if estimate is None:
        estimate_words = " A setting between the steps is not estimated, because a run is missing."
    else:
        estimate_words = (f" Straight lines between the steps put the smallest worst residual near "
                          f"{estimate[0]:.3f} ({estimate[1]:.2f} percent).")
        if refine is None:
            estimate_words += " No run has checked that estimate."
        elif None in refine[1].values():
            estimate_words += f" The check runs at {refine[0]:g} did not all give a figure."
        else:
            checked = {corner: point["resid_pct"] for corner, point in refine[1].items()}
            estimate_words += (f" Check runs at {refine[0]:g} gave " + ", ".join(
                f"{value:.2f} percent at {corner}" for corner, value in checked.items())
                + f", so a worst residual of {max(checked.values()):.2f} percent there.")
            if max(checked.values()) < worst[chosen]:
                estimate_words += (f" That setting lowers the worst residual by "
                                   f"{worst[chosen] - max(checked.values()):.2f} percent of the peak, which is small "
                                   "against the specification's 5 percent.")
    expected = len(FRACTIONS) * len(CASES) * SECONDS_PER_RUN / int(jobs) / 60 if jobs.isdigit() else float("nan")
    refine_file = OUT / "refine_minutes"
    refine_minutes = refine_file.read_text().strip() if refine_file.exists() else "?"
    refine_stamp = OUT / "refine_stamp"
    refine_when = (refine_stamp.read_text().split("\n") + ["?", "?"])[:2] if refine_stamp.exists() else None
    tt_slope = slopes[("tt", 1)]
    text = [
        "Setting the tail pin",
        "====================",
        "",
        ".. Generated by scripts/tail_setting.py from the runs under build/tail_setting. Do not edit.",
        "",
        "The tail-cancellation stage subtracts the output of pair B, whose inputs are low-passed at about "
        "500 ns, from that of pair A with a weight set by the voltage on ``vtail``. The weight sets a zero that "
        "cancels the slow ion tail of the chamber signal, so the right setting depends on the chamber's tail. "
        "``vtail`` is set as a fraction of vdd (``vtail_frac`` in the benches), and the setting is chosen once "
        "and held at every corner. The specification's tail row asks that ``shp`` return within 5 percent of "
        "its peak by 600 ns after the peak, for a current with 10 ns and 1 us time constants whose slow part "
        "has 1 percent of the fast part's amplitude.",
        "",
        "Procedure",
        "---------",
        "",
        "Set the tail pin for a chamber as follows.",
        "",
        "1. Measure the pulse at ``shp`` in track (``strobe`` low), in the range you will use, either from a "
        "chamber signal or from a pulser whose current has the chamber's tail (in the simulation, the stepped RC "
        "network of ``benches/tail.sp``, which you can give the chamber's two time constants and charge split).",
        "2. Take the baseline as the mean over the 200 ns before the pulse, and the residual as the largest "
        "distance of ``shp`` from the baseline from 600 ns after the peak on, in percent of the peak height. "
        "Note the undershoot, the deepest dip below the baseline after the peak, as well.",
        "3. Step ``vtail`` over 0.30 to 0.60 times vdd. A single chip at room temperature shows only its own "
        "shaping, but over process and temperature the shaping time moves by a factor of about 0.82 to 1.2, "
        "which is what the fast_hot and slow_cold corners give. Choose the setting with the smallest worst "
        "residual over tt, slow_cold and fast_hot, not the minimum at tt alone.",
        "4. Hold that fraction of vdd at every corner, and check the residual of the other range at it.",
        "",
        "For the specified chamber input, ``make tail_setting`` does steps 1 to 3 in simulation and writes "
        "this page.",
        "",
        "Result for the specified input",
        "------------------------------",
        "",
        f"The smallest worst residual over the three corners in the high range is {worst[chosen]:.2f} percent "
        f"of the peak, at ``vtail_frac`` = {chosen:g} ({chosen * 3.3:.3f} V at tt, {chosen * 3.0:.3f} V at "
        f"slow_cold, {chosen * 3.6:.3f} V at fast_hot), against the specification's 5 percent.",
        (f"This is the setting that the benches already use." if math.isclose(chosen, PRESENT)
         else f"The benches use {PRESENT:g}, which gives {worst[PRESENT]:.2f} percent."
         if worst.get(PRESENT) is not None else f"The benches use {PRESENT:g}, which gave no figure."),
        f"The grid steps by 0.025 of vdd ({0.025 * 3.3 * 1e3:.1f} mV at tt), so the setting is known to that step."
        + estimate_words,
        "",
        "At the chosen setting:",
        "",
    ]
    text += list_table(["Corner and range", "vtail (V)", "Residual (% of peak)", "At 600 ns, signed (%)",
                        "Undershoot (%)", "Change per 10 mV of vtail (% of peak)"], at_chosen)
    text += [
        "The signed value at 600 ns is ``shp`` less its baseline exactly 600 ns after the peak. It is positive "
        "where the tail is left over and negative in an undershoot. Its change per 10 mV of ``vtail`` is "
        "fitted over the settings within 0.05 of vdd of the chosen one"
        + (f", and at tt in the high range it is {tt_slope:+.3f} percent of the peak per 10 mV, "
           f"so a setting that is off by {0.025 * 3.3 * 1e3:.0f} mV (one step of the grid) moves the residual by about "
           f"{abs(tt_slope) * 8.25:.2f} percent of the peak." if tt_slope is not None else "."),
        "",
        ".. image:: tail_residual_vs_vtail.png",
        "",
        "Worst residual over the three corners, high range, in percent of the peak (vtail at tt):",
        "",
    ]
    text += list_table(["vtail_frac", "vtail at tt (V)", "Worst", "tt", "slow_cold", "fast_hot"], worst_rows)
    text += ["Sweeps", "------", ""]
    for corner, range_hi, supply in CASES:
        text += [f"{case_name(corner, range_hi).capitalize()} range, vdd {supply:g} V:", ""]
        text += list_table(["vtail_frac", "vtail (V)", "Residual (%)", "At 600 ns, signed (%)", "Undershoot (%)",
                            "Peak (mV)"], sweep_rows[(corner, range_hi)])
    text += [
        "Run",
        "---",
        "",
        f"The figures and the plot come from ``make tail_setting JOBS={jobs}`` started on {started} "
        f"(commit {made_at}). The grid took {minutes} minutes"
        + (f" and the check runs {refine_minutes} minutes. " if refine_when else ", and no check run was made. ")
        + "For each corner, range and setting it runs "
        f"``signoff sim {CONFIG} tail --corner CORNER --samples 0 --at range_hi=R --at vtail_frac=F``, whose post "
        "script (``scripts.tail``) prints the residual, undershoot and peak. The script checks in each run's deck "
        "that both settings reached it, reads the signed value at 600 ns from the run's ``shp``, and then runs "
        "the three corners once more at the estimated setting between the steps, rounded to 0.0025 "
        "(``python3 -m scripts.tail_setting refine`` runs these alone)"
        + (f", here started on {refine_when[0]} (commit {refine_when[1]}). " if refine_when else ". ")
        + "``scripts/tail_setting.py`` writes this page and ``tail_residual_vs_vtail.png``. "
        "To rewrite them from the runs under ``build/tail_setting``, use ``python3 -m scripts.tail_setting doc``."
        + rewritten_note(made_at),
        "",
        f"Every figure comes from runs {netlist_words(CONFIG)}. Mismatch is left out, so these are the "
        "nominal circuit's figures, while the sign-off's tail row adds 10 mismatch samples at each corner.",
        "",
        f"One tail run at tt took {SECONDS_PER_RUN} s on one core before the sweep was sized, so the "
        f"{len(FRACTIONS) * len(CASES)} runs of {len(FRACTIONS)} settings at {len(CASES)} corners and ranges were "
        f"expected to take about {expected:.0f} minutes at {jobs} jobs, and the grid was not thinned.",
        "",
    ]
    if missing:
        text += [f"{len(missing)} of {len(FRACTIONS) * len(CASES)} runs gave no figure:", ""]
        text += [f"* {line}" for line in missing] + [""]
    else:
        text += [f"Every one of the {len(FRACTIONS) * len(CASES)} runs gave its figures.", ""]
    DOC.write_text("\n".join(text))
    print(f"wrote {DOC}")
    return len(missing)


def refine(jobs):
    """Run the three corners at the setting that the grid's straight lines give; return 1 if none is found."""
    points, _ = collect()
    estimate = grid_estimate(points)
    if estimate is None:
        print("error: a grid run is missing, so no setting between the steps is estimated")
        return 1
    setting = refine_setting(estimate[0])
    print(f"estimate {estimate[0]:.4f} ({estimate[1]:.3f} % of peak), check runs at {setting:g}")
    runs = [(refine_name(corner), "tail", corner, ["range_hi=1", f"vtail_frac={setting}"]) for corner in CHOSEN_FROM]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (OUT / "refine_stamp").write_text(f"{started}\n{commit()}\n")
    run_all(runs, OUT, jobs, stage="refine_minutes")
    return 0


def main(arguments):
    action = arguments[0] if arguments else ""
    try:
        if action == "run":
            jobs = int(arguments[1]) if len(arguments) > 1 else 2
            expected = len(FRACTIONS) * len(CASES) * SECONDS_PER_RUN / jobs / 60
            print(f"{len(FRACTIONS) * len(CASES)} tail runs, about {expected:.0f} minutes at {jobs} jobs")
            if expected > BUDGET_MINUTES:
                print(f"error: the sweep would take more than {BUDGET_MINUTES} minutes; thin FRACTIONS")
                return 1
            runs = [(run_name(corner, range_hi, fraction), "tail", corner,
                     [f"range_hi={range_hi}", f"vtail_frac={fraction}"])
                    for corner, range_hi, _ in CASES for fraction in FRACTIONS]
            OUT.mkdir(parents=True, exist_ok=True)
            run_all(runs, OUT, jobs)
            return refine(jobs) or (1 if write_doc() else 0)
        if action == "refine":
            return refine(int(arguments[1]) if len(arguments) > 1 else 2) or (1 if write_doc() else 0)
        if action == "doc":
            return 1 if write_doc() else 0
    except BadInput as problem:
        print(f"error: {problem}")
        return 1
    print("usage: tail_setting run [JOBS] | refine [JOBS] | doc")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
