"""Records of the channel model: agreement at every corner, linearity sweep and pile-up, as a plot and tables."""

import json
import subprocess
import sys
from pathlib import Path

import numpy

from scripts.figures import BadInput, need, nonlinearity, numbered, read_values
from scripts.model import full_scale, full_scale_charge
from scripts.records import list_table, read_stamp, run_all, run_folder, run_table, run_values, write_tables

CONFIG = "signoff/klostrip.toml"
OUT = Path("build/model_records")
PICTURE = Path("doc/model_linearity.png")
CORNERS = ["tt", "slow_cold", "fast_hot"]
RANGES = [(1, "high"), (0, "low")]
# Steps of the sweep from zero to twice full scale, so that 30 lie up to full scale
STEPS = 60

PILEUP_FIGURES = ["pileup_shift_pct", "pileup_clean_level_pct", "pileup_mean_level_pct", "pileup_campbell_pct",
                  "pileup_fraction_pct", "pileup_clean_held_spread_pct", "pileup_held_shift_pct",
                  "pileup_held_spread_pct"]
PILEUP_FORMATS = [".4f", "+.4f", ".2f", ".2f", ".1f", ".3f", ".2f", ".2f"]
PULSE_FIGURES = ["pileup_isolated_v", "pileup_peak_ns", "pileup_area_ns", "pileup_late_area_ns", "pileup_return_ns"]
PULSE_FORMATS = [".4f", ".0f", ".1f", "+.2f", ".0f"]

RUNS = [(f"model_{corner}", "model", corner, []) for corner in CORNERS] + [
    (f"linearity_{name}", "linearity", "tt", [f"range_hi={range_hi}"]) for range_hi, name in RANGES]


def model_folder(corner, range_hi=None):
    """The run folder of the model bench at a corner, for a range or for the pile-up run."""
    base = OUT / f"model_{corner}" / "spec" / "model"
    folder = base / (corner if range_hi is None else f"{corner}_range_hi_{range_hi}")
    if not (folder / "command.log").exists():
        raise BadInput(f"{folder} holds no command.log, so the model bench did not run there")
    return folder


def model_record(folder):
    path = folder / "model_record.json"
    if not path.exists():
        raise BadInput(f"{path} is missing, so the model bench failed there (see its command.log)")
    return json.loads(path.read_text())


def sweep(folder, range_hi):
    """Run the model's linearity sweep in a model bench folder and return (charges, amplitudes)."""
    binary = folder / "klostrip_model.vvp"
    if not binary.exists():
        raise BadInput(f"{binary} is missing")
    charge = 2 * full_scale_charge(range_hi)
    print(f"running the model's sweep in {folder}", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary), "+linearity", f"+charge={charge:g}", f"+count={STEPS}"],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "$finish called" not in output or "FATAL" in output.upper():
        raise BadInput(f"the model's sweep failed in {folder}: {output.strip()[-300:]}")
    values = read_values(output)
    charges = [values[f"lin_q_{k}"] for k in range(STEPS + 1) if f"lin_q_{k}" in values]
    amplitudes = [values[f"lin_a_{k}"] for k in range(STEPS + 1) if f"lin_a_{k}" in values]
    if len(charges) != STEPS + 1 or len(amplitudes) != STEPS + 1:
        raise BadInput(f"the model's sweep printed {len(charges)} charges, not {STEPS + 1}")
    return numpy.array(charges), numpy.array(amplitudes)


def transistor_points(range_hi, name):
    """The six charges (printed in fC) and peaks of the linearity bench in one range."""
    values = run_values(run_folder(OUT / f"linearity_{name}"))
    return numpy.array(numbered(values, "lin_q")) * 1e-15, numpy.array(numbered(values, "lin_a"))


def plot(curves, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8, 6.5), dpi=100, sharex=False)
    for (range_hi, name), (charges, amplitudes) in curves.items():
        scale = full_scale_charge(range_hi)
        line, = top.plot(charges / scale, amplitudes * 1e3, label=f"model, {name} range")
        points_q, points_a = points[range_hi]
        top.plot(points_q / scale, points_a * 1e3, "o", color=line.get_color(),
                 label=f"transistors, {name} range")
        inside = charges <= scale * 1.0001
        slope, offset = numpy.polyfit(charges[inside], amplitudes[inside], 1)
        bottom.plot(charges[inside] / scale, (amplitudes[inside] - slope * charges[inside] - offset)
                    / full_scale(range_hi) * 100, color=line.get_color(), label=f"model, {name} range")
        deviation = points_a - numpy.polyval(numpy.polyfit(points_q, points_a, 1), points_q)
        bottom.plot(points_q / scale, deviation / full_scale(range_hi) * 100, "o", color=line.get_color(),
                    label=f"transistors, {name} range")
    top.set_ylabel("peak at shp (mV)")
    top.set_xlabel("charge / full-scale charge")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.axhline(1.0, color="grey", linestyle=":")
    bottom.axhline(-1.0, color="grey", linestyle=":")
    bottom.set_ylabel("deviation from the line (% FS)")
    bottom.set_xlabel("charge / full-scale charge, up to full scale")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8)
    top.set_title("Klostrip linearity at tt, model (make model_records) and transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE)
    pyplot.close(figure)
    print(f"wrote {PICTURE}")


def write():
    _, _, jobs, _ = read_stamp(OUT)
    agreement, parameters_rows, pileup_rows, pulse_rows = [], [], [], []
    for corner in CORNERS:
        for range_hi, name in RANGES:
            folder = model_folder(corner, range_hi)
            record = model_record(folder)
            values = read_values((folder / "command.log").read_text())
            error, model_enc = need(values, "peak_err_pct", "model_enc_e")
            transistor = record["transistor"]
            agreement.append([corner, name, f"{transistor['peak_v'] * 1e3:.1f}",
                              f"{record['model']['model_peak_v'] * 1e3:.1f}", f"{error:.2f}",
                              f"{transistor['enc_e']:.0f}", f"{model_enc:.0f}"])
            p = record["parameters"]
            parameters_rows.append([
                corner, name, f"{p['PRE_RF'] / p['PRE_TAU_F'] * 1e-12:.3f}", f"{p['PRE_TAU_F'] * 1e9:.1f}",
                f"{p['TAIL_WEIGHT']:.3f}", f"{p['TAIL_TAU_ZERO'] * 1e9:.0f} / {p['TAIL_TAU_POLE'] * 1e9:.0f}",
                f"{p['TAIL_TAU_B'] * 1e9:.0f}", f"{p['INT1_GAIN']:.3f} / {p['INT1_TAU'] * 1e9:.1f}",
                f"{p['INT2_GAIN']:.3f} / {p['INT2_TAU'] * 1e9:.1f}", f"{p['SHP_BASE']:.3f}",
                f"{p['HOLD_PEDESTAL'] * 1e3:.0f}", f"{p['PRE_CLAMP'] * 1e3:.0f}"])
        folder = model_folder(corner)
        values = read_values((folder / "command.log").read_text())
        pileup = need(values, *PILEUP_FIGURES)
        pileup_rows.append([corner, *(f"{value:{form}}" for value, form in zip(pileup, PILEUP_FORMATS))])
        pulse = need(values, *PULSE_FIGURES)
        pulse_rows.append([corner, *(f"{value:{form}}" for value, form in zip(pulse, PULSE_FORMATS))])

    weights = model_record(model_folder("tt", 1))["tail_weight"]

    curves, points, linearity_rows = {}, {}, []
    for range_hi, name in RANGES:
        charges, amplitudes = sweep(model_folder("tt", range_hi), range_hi)
        curves[(range_hi, name)] = (charges, amplitudes)
        points[range_hi] = transistor_points(range_hi, name)
        inside = charges <= full_scale_charge(range_hi) * 1.0001
        model_nonlin, model_gain = nonlinearity(charges[inside], amplitudes[inside], full_scale(range_hi))
        transistor_nonlin, transistor_gain = nonlinearity(*points[range_hi], full_scale(range_hi))
        at_points = numpy.interp(points[range_hi][0], charges, amplitudes)
        worst = float(numpy.max(numpy.abs(at_points - points[range_hi][1]) / full_scale(range_hi) * 100))
        top = amplitudes.max()
        clamp_at = charges[numpy.argmax(amplitudes >= 0.99 * top)] / full_scale_charge(range_hi)
        linearity_rows.append([name, f"{int(inside.sum())}", f"{model_gain * 1e-12:.3f}",
                               f"{transistor_gain * 1e-12:.3f}", f"{model_nonlin:.2f}", f"{transistor_nonlin:.2f}",
                               f"{worst:.2f}", f"{top * 1e3:.0f} mV from {clamp_at:.2f} FS"])
    plot(curves, points)

    weight_rows = [[f"{float(fraction):.3f}", f"{weight:.3f}"] for fraction, weight in weights.items()]
    tables = [
        list_table(["Corner", "Range", "Transistors (mV)", "Model (mV)", "peak_err_pct (%)", "ENC, .noise (e)",
                    "ENC, model (e)"], agreement, "Agreement of peak and ENC"),
        list_table(["Corner", "Range", "Charge gain (mV/fC)", "Decay (ns)", "Tail weight", "Pair A zero / pole (ns)",
                    "Pair B filter (ns)", "Integrator gain / tau (ns)", "Second integrator gain / tau (ns)",
                    "shp base (V)", "Pedestal (mV)", "Preamplifier clamp (mV)"], parameters_rows, "Parameters"),
        list_table(["vtail_frac", "Tail weight"], weight_rows, "Tail weight against the tail pin, tt, high range"),
        list_table(["Range", "Model points to full scale", "Model gain (mV/fC)", "Transistor gain (mV/fC)",
                    "Model nonlinearity (% FS)", "Transistor nonlinearity (% FS)",
                    "Model less transistors, worst of six (% FS)", "Model top"], linearity_rows, "Linearity at tt"),
        list_table(["Corner", "Baseline shift (% FS)", "Level outside pile-up, signed (% FS)", "Mean level (% FS)",
                    "Rate times area (% FS)", "Hits in pile-up (%)", "Held spread outside pile-up, rms (% FS)",
                    "Held shift, all hits (% FS)", "Held spread, all hits, rms (% FS)"], pileup_rows,
                   "Pile-up record"),
        list_table(["Corner", "Peak (V)", "Peak time (ns)", "Area over peak (ns)", "Area beyond 2 us (ns)",
                    "Return to 0.01 % FS (ns)"], pulse_rows, "Isolated full-scale hit of each record"),
    ]
    tables.append(run_table(f"python3 -m scripts.model_records run {jobs}", OUT, CONFIG, [], len(RUNS)))
    write_tables("model", "scripts/model_records.py", OUT, tables)


def main():
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["run"]:
            jobs = int(arguments[1]) if len(arguments) > 1 else 2
            OUT.mkdir(parents=True, exist_ok=True)
            failed = run_all(RUNS, OUT, jobs, config=CONFIG)
            if failed:
                print(f"error: {failed} runs failed; see {OUT}")
                return 1
        write()
    except BadInput as error:
        print(f"error: model records: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
