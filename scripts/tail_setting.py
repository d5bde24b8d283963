"""Tail residual against the tail setting, its make target, its plot and its tables."""

import datetime
import math
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, need, read_wave, tail_figures
from scripts.records import CONFIG, commit, deck_parameter, list_table, read_stamp, run_all, run_folder, run_table, run_values, write_tables
from scripts.vce_probes import channel_words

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
    axes.set_title(f"Tail residual against vtail, chamber input, {channel_words()}", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PICTURE, dpi=100)
    pyplot.close(figure)
    print(f"wrote {PICTURE}")


def write_doc():
    """Write the plot and doc/tables/tail_setting.rst; return the number of runs without figures."""
    started, made_at, _, _ = read_stamp(OUT)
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

    summary = [["Chosen vtail_frac", f"{chosen:g}"],
               ["vtail at tt, slow_cold and fast_hot (V)",
                f"{chosen * 3.3:.3f}, {chosen * 3.0:.3f}, {chosen * 3.6:.3f}"],
               ["Worst residual over the three corners, high range (% of peak)", f"{worst[chosen]:.2f}"],
               [f"Worst residual at the benches' setting {PRESENT:g} (% of peak)",
                f"{worst[PRESENT]:.2f}" if worst.get(PRESENT) is not None else "no figure"]]
    estimate = grid_estimate(points)
    refine = read_refine()
    if estimate is None:
        summary.append(["Setting between the steps", "not estimated, a run is missing"])
    else:
        summary.append(["Setting between the steps, from straight lines (worst residual, %)",
                        f"{estimate[0]:.3f} ({estimate[1]:.2f})"])
        if refine is None:
            summary.append(["Check runs at that setting", "not run"])
        else:
            summary.append([f"Check runs at {refine[0]:g}, residual (%)", ", ".join(
                f"{corner} {point['resid_pct']:.2f}" if point else f"{corner} no figure"
                for corner, point in refine[1].items())])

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
    tables = [
        list_table(["Item", "Value"], summary, "Chosen setting"),
        list_table(["Corner and range", "vtail (V)", "Residual (% of peak)", "At 600 ns, signed (%)",
                    "Undershoot (%)", "Change per 10 mV of vtail (% of peak)"], at_chosen, "At the chosen setting"),
        list_table(["vtail_frac", "vtail at tt (V)", "Worst", "tt", "slow_cold", "fast_hot"], worst_rows,
                   "Worst residual over the three corners, high range (% of peak)"),
    ]
    for corner, range_hi, supply in CASES:
        rows = [[f"{fraction:.3f}", f"{fraction * supply:.3f}", cell(points[(corner, range_hi, fraction)], "resid_pct"),
                 cell(points[(corner, range_hi, fraction)], "at_600_pct"),
                 cell(points[(corner, range_hi, fraction)], "undershoot_pct"),
                 cell(points[(corner, range_hi, fraction)], "peak_mv", 1)] for fraction in FRACTIONS]
        tables.append(list_table(["vtail_frac", "vtail (V)", "Residual (%)", "At 600 ns, signed (%)",
                                  "Undershoot (%)", "Peak (mV)"], rows,
                                 f"Sweep, {case_name(corner, range_hi)} range, vdd {supply:g} V"))

    refine_file = OUT / "refine_minutes"
    refine_stamp = OUT / "refine_stamp"
    more = []
    if refine_stamp.exists():
        when, at = (refine_stamp.read_text().split("\n") + ["?", "?"])[:2]
        minutes = refine_file.read_text().strip() if refine_file.exists() else "?"
        more = [["Check runs", f"started {when}, commit {at}, {minutes} minutes"]]
    command = f"signoff sim {CONFIG} tail --corner CORNER --samples 0 --at range_hi=R --at vtail_frac=F"
    tables.append(run_table(command, OUT, CONFIG, missing, len(FRACTIONS) * len(CASES), more))
    write_tables("tail_setting", "scripts/tail_setting.py", OUT, tables)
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
