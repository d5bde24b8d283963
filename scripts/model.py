"""Parameters of the channel model from block runs, and the model against the transistors.

Run by the sign-off's model bench once for each corner and range, in $SIGNOFF_DIR. The block runs
include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every block is the netlist that the sign-off
simulates at that corner (the extracted preamplifier, the other blocks as schematics).
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from .figures import BadInput, need, read_values
from .pileup import pileup_figures, printed, read_record

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = ["klostrip_preamp.sv", "klostrip_tailcancel.sv", "klostrip_integrator.sv",
           "klostrip_trackhold.sv", "klostrip_channel.sv", "klostrip_bench.sv"]

# Bench settings, as in benches/setup.inc and benches/enc.sp
VTAIL_FRAC = 0.45
VTAIL_SWEEP = [0.30, 0.375, 0.45, 0.525, 0.60]
C_INJECT = 1e-12
C_STRIP = 150e-12
ELECTRON = 1.602176634e-19

# Fit band: below it the replica filter and above it the loop's own poles add terms the model leaves out
FIT_LOW = 20e3
FIT_HIGH = 20e6
NOISE_LOW = 10e3
NOISE_HIGH = 30e6

SPICE_OPTIONS = ".options reltol=1e-4 method=gear rshunt=1e12"
# The operating point needs no hints here: at every corner it finds the sampling switch on with
# its boost capacitor charged (the enc bench's hints stalled it at fast_hot in the low range), and
# the block run checks the switch's gate drive
SWITCH_VGS_MIN = 1.5

AC_NODES = ["inj", "in", "xdut.pout", "xdut.pref", "xdut.tail_p", "xdut.tail_n",
            "xdut.int_p", "xdut.int_n", "shp"]


def full_scale(range_hi):
    return 0.75 if range_hi else 0.8


def half_scale_charge(range_hi):
    """The pulse bench's charge: half of full scale."""
    return 75e-15 if range_hi else 200e-15


def full_scale_charge(range_hi):
    return 150e-15 if range_hi else 400e-15


def channel_subcircuit():
    """The channel's own subcircuit, without the includes that would bring the schematics back."""
    text = (ROOT / "circuits" / "channel.spice").read_text()
    found = re.search(r"(?ms)^\.subckt channel\b.*?^\.ends\b[^\n]*$", text)
    if not found:
        raise BadInput("circuits/channel.spice holds no .subckt channel")
    return found.group(0)


def fixture(header, netlist, range_hi, vdd, extra):
    """Deck head shared by the block runs: the corner, the cells, the channel and its pins."""
    return f"""Klostrip model block run
.include {header}
.include {netlist}
{channel_subcircuit()}
{SPICE_OPTIONS}
.param vtail_frac = {VTAIL_FRAC}
.param rng = {range_hi}

vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {{rng*{vdd}}}
vtailpin vtail 0 {{vtail_frac*{vdd}}}
vtrim0   trim0 0 0
vtrim1   trim1 0 0
vtrim2   trim2 0 {vdd}
cdet     in 0 {C_STRIP}
cout     out 0 50p
xdut     in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd 0 channel
{extra}
"""


# Start the nominal operating point with the sampling switch on, as in track after power-up, because
# the boost path's floating nodes otherwise settle at DC levels that leave the switch off at slow_cold
# in the low range. The other runs start from that operating point and take no hints of their own,
# beside the hold of the boost path below that every small-signal run carries. With the trimmed
# channel the nominal operating point at fast_hot in the low range converged only with gmin at 1e-10
# (1e-11 and 1e-12 failed).
def switch_hints(vdd):
    """Operating point hints that start the sampling switch on, and the raised gmin."""
    return f""".options gmin=1e-10
.nodeset v(xdut.xhold.gate)={vdd + 0.5:g} v(xdut.xhold.boost_top)={vdd + 0.5:g} v(xdut.xhold.gate_x)={vdd - 0.6:g}
.nodeset v(xdut.xhold.boost_bot)=0.8 v(xdut.xhold.pass_g)=0.8 v(xdut.xhold.held)=0.8"""


# Hold the sampling switch's gate and the boost capacitor's top plate through 1 G at the level they
# keep in track. The boost capacitor's charge has no DC path, so a bare operating point may put the
# switch off (0.87 V of gate drive at slow_cold with the trimmed channel), and hints alone no longer
# move it. The resistors' noise current (4 fA/rtHz) lands on the switch's gate, not on shp.
def small_signal_pins(vdd):
    """Pins of the small-signal runs and the DC sweep, with the hold of the charged boost path."""
    return f"""vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 dc 0 ac 1
rinj     inj_src inj 50
cinj     inj in 1p
iin      0 in dc 0
rhold_top xdut.xhold.boost_top hold_level 1g
rhold_gate xdut.xhold.gate hold_level 1g
vhold hold_level 0 {vdd + 0.5:g}"""
AC_WRITE = " ".join(f"real(v({node})) imag(v({node}))" for node in AC_NODES)


def small_signal_deck(header, netlist, range_hi, vdd):
    """Operating point at the tail setting, AC and noise.

    Every node voltage of the operating point is printed, so that the other tail settings can
    start from it.
    """
    return fixture(header, netlist, range_hi, vdd, small_signal_pins(vdd)) + switch_hints(vdd) + f"""
.control
set wr_singlescale
op
echo operating point follows
print all
echo operating point ends
let shp_base = v(shp)
let switch_vgs = v(xdut.xhold.gate) - v(shp)
print shp_base switch_vgs
ac dec 20 1k 1g
wrdata ac_{VTAIL_SWEEP.index(VTAIL_FRAC)}.txt {AC_WRITE}
noise v(shp) vinj dec 20 1k 1g 1
print onoise_total
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def sweep_deck(header, netlist, range_hi, vdd, index, nodesets):
    """AC at another tail setting, started from the operating point of the nominal one.

    Started from nothing, the operating point fails at some settings at fast_hot in the low range.
    """
    deck = fixture(header, netlist, range_hi, vdd, small_signal_pins(vdd))
    deck = deck.replace(f".param vtail_frac = {VTAIL_FRAC}", f".param vtail_frac = {VTAIL_SWEEP[index]}")
    return deck + f"""{nodesets}
.control
set wr_singlescale
op
let switch_vgs = v(xdut.xhold.gate) - v(shp)
print switch_vgs
ac dec 20 1k 1g
wrdata ac_{index}.txt {AC_WRITE}
.endc
.end
"""


def dc_deck(header, netlist, range_hi, vdd, nodesets):
    """DC sweep of the input current for the static limits, started from the nominal operating point.

    The boost path is held as in the other small-signal runs: left to itself it came up with the
    switch off, which moved the shp baseline by 14 to 53 mV through the boost path. The sweep
    allows 200 iterations a step, because with every block extracted the default 50 stalled at
    6 uA in the low range at tt, on the bias block's cascode diode.
    """
    return fixture(header, netlist, range_hi, vdd, small_signal_pins(vdd)) + f"""{nodesets}
.options itl2=200
.control
set wr_singlescale
dc iin 0 8u 0.05u
wrdata dc.txt v(xdut.pref)-v(xdut.pout) v(xdut.int_p)-v(xdut.int_n) v(shp)
.endc
.end
"""


def check_switch(log, where):
    """Fail unless the sampling switch is on, so that the hold capacitor loads shp as in track."""
    values = read_values(log) if isinstance(log, str) else log
    (switch_vgs,) = need(values, "switch_vgs")
    if switch_vgs < SWITCH_VGS_MIN:
        raise BadInput(f"the sampling switch has {switch_vgs:.2f} V of gate drive in {where}, "
                       "so the hold capacitor is off shp")


def operating_point(log):
    """The node voltages that the nominal run printed, as .nodeset lines."""
    section = re.search(r"operating point follows\n(.*?)operating point ends", log, re.S)
    if not section:
        raise BadInput("the nominal block run printed no operating point")
    nodes = [(name, value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", section.group(1))
             if "#" not in name and "[" not in name and "(" not in name and name != "hold_level"]
    if len(nodes) < 20:
        raise BadInput(f"the operating point lists {len(nodes)} nodes, too few for the channel")
    return "\n".join(f".nodeset v({name})={value}" for name, value in nodes)


def pulse_deck(header, netlist, range_hi, vdd, charge, nodesets):
    """The comparison pulse from the settled point, then a strobe on the baseline for the pedestal.

    The run starts from the nominal operating point held by .ic, because a fresh operating point
    can find the boost capacitor empty, which leaves the hold capacitor off shp.

    The follower charges the 50 pF on out for about 2 us after the strobe, so the held level is
    read 3.5 us later and the droop over the 5 us after that.
    """
    extra = f"""vstrobe  strobe_src 0 pwl(0 0 1.5u 0 1.502u {vdd})
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 200n 0 201n {charge / C_INJECT})
rinj     inj_src inj 50
cinj     inj in 1p"""
    return fixture(header, netlist, range_hi, vdd, extra) + nodesets.replace(".nodeset", ".ic") + """
.control
save v(shp) v(out) v(xdut.xhold.gate)
tran 0.5n 10u 0 2n
meas tran gate_start find v(xdut.xhold.gate) at=10n
meas tran shp_start find v(shp) at=10n
let switch_vgs = gate_start - shp_start
meas tran base avg v(shp) from=100n to=195n
meas tran top max v(shp) from=200n to=1.4u
meas tran top_at max_at v(shp) from=200n to=1.4u
meas tran shp_strobe find v(shp) at=1.5u
meas tran out_held find v(out) at=5u
meas tran out_late find v(out) at=10u
let peak_v = top - base
let peak_ns = (top_at - 200.5n) * 1e9
let pedestal_v = out_held - shp_strobe
let droop_v_s = (out_late - out_held) / 5u
print base peak_v peak_ns pedestal_v droop_v_s switch_vgs
.endc
.end
"""


def run_spice(deck, folder, name):
    """Run one ngspice deck in folder and return its log; a simulator failure raises."""
    path = folder / f"{name}.sp"
    # One thread a run, set in the deck as the sign-off's own runs set it
    if deck.count("\n.control\n") != 1:
        raise BadInput(f"the deck {name}.sp needs one control block")
    path.write_text(deck.replace("\n.control\n", "\n.control\nset num_threads=1\n"))
    print(f"running ngspice on {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b", log):
        raise BadInput(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
    return log


def read_sweep(path, columns):
    """Read a wrdata file of a sweep: a scale column and columns - 1 finite values, 20 rows or more."""
    path = Path(path)
    if not path.exists():
        raise BadInput(f"{path} is missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    if table.shape[1] != columns or table.shape[0] < 20:
        raise BadInput(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                       f"not {columns} columns of a sweep")
    if not numpy.all(numpy.isfinite(table)):
        raise BadInput(f"{path} holds values that are not finite")
    return table


def read_columns(path, complex_pairs):
    """Read a wrdata file with one scale column and complex_pairs (re, im) pairs."""
    table = read_sweep(path, 1 + 2 * complex_pairs)
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def block_responses(frequency, nodes):
    """Each block's transfer from the node voltages of one AC run."""
    value = dict(zip(AC_NODES, nodes.T))
    current = (value["inj"] - value["in"]) * 2j * math.pi * frequency * C_INJECT
    pre = value["xdut.pref"] - value["xdut.pout"]
    tail = value["xdut.tail_p"] - value["xdut.tail_n"]
    integrated = value["xdut.int_p"] - value["xdut.int_n"]
    return {
        "current": current,
        "preamp": pre / current,
        "tail": tail / pre,
        "integrator": integrated / tail,
        "integrator_se": value["shp"] / integrated,
        "channel": value["shp"] / current,
    }


# Transfer functions of the model, s = j 2 pi f

def preamp_response(s, rf, tau_f, tau_r, tau_r2, tau_zero, tau_pole):
    return rf * (1 + s * tau_zero) / ((1 + s * tau_pole) * (1 + s * tau_f) * (1 + s * tau_r) * (1 + s * tau_r2))


def tail_response(s, gain, tau_zero, tau_pole, tau_b, weight, tau_out):
    return gain * ((1 + s * tau_zero) / (1 + s * tau_pole) - weight / (1 + s * tau_b)) / (1 + s * tau_out)


def integrator_response(s, gain, tau, tau_out):
    return gain / ((1 + s * tau) * (1 + s * tau_out))


def fit(frequency, measured, response, start, low=None, high=None):
    """Least-squares fit of a response to complex data by relative error over the fit band.

    start maps each parameter to its first guess; parameters named tau_* and rf stay positive.
    Returns the fitted parameters and the largest relative error over the band.
    """
    from scipy.optimize import least_squares

    low, high = low or FIT_LOW, high or FIT_HIGH
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 10:
        raise BadInput(f"only {band.sum()} points between {low:g} and {high:g} Hz")
    s = 2j * math.pi * frequency[band]
    target = measured[band]
    if not numpy.all(numpy.isfinite(target)) or numpy.any(target == 0):
        raise BadInput("the measured response is zero or not finite in the fit band")
    names = list(start)
    positive = [name.startswith("tau") or name == "rf" for name in names]

    def unpack(x):
        return {name: (math.exp(value) if keep else value) for name, value, keep in zip(names, x, positive)}

    def residual(x):
        error = response(s, **unpack(x)) / target - 1
        return numpy.concatenate([error.real, error.imag])

    x0 = [math.log(start[name]) if keep else start[name] for name, keep in zip(names, positive)]
    result = least_squares(residual, x0, method="lm", max_nfev=4000)
    if not result.success:
        raise BadInput(f"the fit of {response.__name__} did not converge: {result.message}")
    parameters = unpack(result.x)
    worst = float(numpy.max(numpy.abs(response(s, **parameters) / target - 1)))
    return parameters, worst


def first_guess_pole(frequency, measured):
    """Time constant of the -3 dB point below the response's low-frequency level."""
    level = abs(measured[0])
    below = numpy.nonzero(numpy.abs(measured) < level / math.sqrt(2))[0]
    if not len(below):
        raise BadInput("the response never falls 3 dB, so it has no pole in the sweep")
    return 1 / (2 * math.pi * frequency[below[0]])


def fit_tail(frequency, sweeps):
    """Joint fit of pair A and pair B over the tail settings: shared poles and zero, one weight each."""
    from scipy.optimize import least_squares

    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    s = 2j * math.pi * frequency[band]
    targets = [response[band] for response in sweeps]
    middle = targets[len(targets) // 2]
    sign = 1.0 if middle[numpy.argmin(abs(frequency[band] - 5e6))].real > 0 else -1.0
    gain0 = sign * abs(middle[numpy.argmin(abs(frequency[band] - 5e6))]) * 60 / 105
    weights0 = [1 - (target[0] / gain0).real for target in targets]

    def residual(x):
        gain, taus, weights = x[0], numpy.exp(x[1:5]), x[5:]
        errors = []
        for target, weight in zip(targets, weights):
            error = tail_response(s, gain, *taus[:3], weight, taus[3]) / target - 1
            errors += [error.real, error.imag]
        return numpy.concatenate(errors)

    x0 = [gain0, *numpy.log([105e-9, 60e-9, 505e-9, 5e-9]), *weights0]
    result = least_squares(residual, x0, method="lm", max_nfev=8000)
    if not result.success:
        raise BadInput(f"the tail fit did not converge: {result.message}")
    gain, taus, weights = result.x[0], numpy.exp(result.x[1:5]), result.x[5:]
    worst = max(float(numpy.max(numpy.abs(tail_response(s, gain, *taus[:3], weight, taus[3]) / target - 1)))
                for target, weight in zip(targets, weights))
    common = {"gain": float(gain), "tau_zero": float(taus[0]), "tau_pole": float(taus[1]),
              "tau_b": float(taus[2]), "tau_out": float(taus[3])}
    return common, [float(weight) for weight in weights], worst


def noise_densities(frequency, output_density, channel):
    """Parallel current and series voltage noise at the input from the output spectrum.

    The output spectrum referred to the input through the channel's transimpedance is
    i_n^2 + (2 pi f C e_n)^2, fitted by least squares in relative terms over the shaper's band.
    """
    band = (frequency >= NOISE_LOW) & (frequency <= NOISE_HIGH)
    if band.sum() < 10:
        raise BadInput("too few noise points in the shaper's band")
    referred = (output_density[band] / numpy.abs(channel[band])) ** 2
    squared = (2 * math.pi * frequency[band] * (C_STRIP + C_INJECT)) ** 2
    design = numpy.stack([numpy.ones_like(squared), squared], axis=1) / referred[:, None]
    (current_power, voltage_power), *_ = numpy.linalg.lstsq(design, numpy.ones_like(referred), rcond=None)
    if not current_power > 0 or not voltage_power > 0:
        raise BadInput(f"the noise fit gave a negative power ({current_power:g}, {voltage_power:g})")
    return math.sqrt(current_power), math.sqrt(voltage_power)


def dc_limits(path, base, full_scale):
    """The preamplifier's largest excursion and the output stage's static curve from the DC sweep.

    The curve pairs the excursion that the second integrator would give at its gain at rest with
    the excursion that shp really makes, up to the end of the sweep. It must reach 1.1 times full
    scale.
    """
    table = read_sweep(path, 4)
    pre, integrated, shp = table[:, 1] - table[0, 1], table[:, 2] - table[0, 2], table[:, 3] - table[0, 3]
    if abs(table[0, 3] - base) > 0.01:
        raise BadInput(f"the DC sweep starts shp at {table[0, 3]:.3f} V, not at the baseline {base:.3f} V")
    slope = (shp[2] - shp[0]) / (integrated[2] - integrated[0])
    linear = slope * integrated
    rising = numpy.nonzero(numpy.diff(linear) <= 0)[0]
    end = rising[0] + 1 if len(rising) else len(linear)
    if shp[:end].max() < 1.1 * full_scale:
        raise BadInput(f"the DC sweep reaches {shp[:end].max():.3f} V at shp, short of 1.1 times full scale")
    return float(pre.max()), numpy.stack([linear[:end], shp[:end]], axis=1)


def write_parameters(folder, parameters):
    """The model's parameter file for this corner, as SystemVerilog constants."""
    lines = ["// Generated by scripts/model.py from the block runs of this corner; do not edit"]
    for name, value in parameters.items():
        if isinstance(value, str):
            lines.append(f'localparam {name} = "{value}";')
        elif isinstance(value, int):
            lines.append(f"localparam integer {name} = {value};")
        else:
            lines.append(f"localparam real {name} = {value:.9g};")
    (folder / "klostrip_params.svh").write_text("\n".join(lines) + "\n")


def write_curve(folder, curve):
    """The output stage's static curve for the model, one pair of excursions a line."""
    path = folder / "klostrip_shp_curve.txt"
    path.write_text("".join(f"{linear:.6e} {real:.6e}\n" for linear, real in curve))
    return path


def run_model(folder, *arguments):
    """Compile the model with this corner's parameters and run its bench; return its figures."""
    binary = folder / "klostrip_model.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                       *[str(MODEL / name) for name in SOURCES]]
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BadInput("iverilog is not on PATH") from None
    if result.returncode != 0:
        raise BadInput(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")
    print(f"running the model: {' '.join(arguments)}", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "$finish called" not in output:
        raise BadInput(f"the model bench failed: {output.strip()[-400:]}")
    return read_values(output), output


def extract(folder, header, netlist, range_hi, vdd):
    """Block runs at this corner and the model's parameters from them."""
    log = run_spice(small_signal_deck(header, netlist, range_hi, vdd), folder, "blocks")
    values = read_values(log)
    shp_base, onoise_total = need(values, "shp_base", "onoise_total")
    check_switch(values, "the nominal operating point")
    nodesets = operating_point(log)
    for index, frac in enumerate(VTAIL_SWEEP):
        if frac != VTAIL_FRAC:
            check_switch(run_spice(sweep_deck(header, netlist, range_hi, vdd, index, nodesets), folder,
                                   f"blocks_{index}"), f"vtail_frac {frac}")
    run_spice(dc_deck(header, netlist, range_hi, vdd, nodesets), folder, "blocks_dc")

    charge = half_scale_charge(range_hi)
    pulse = read_values(run_spice(pulse_deck(header, netlist, range_hi, vdd, charge, nodesets), folder, "pulse"))
    peak_v, peak_ns, pedestal_v, droop = need(pulse, "peak_v", "peak_ns", "pedestal_v", "droop_v_s")
    check_switch(pulse, "the pulse")

    responses = []
    for index in range(len(VTAIL_SWEEP)):
        frequency, nodes = read_columns(folder / f"ac_{index}.txt", len(AC_NODES))
        responses.append(block_responses(frequency, nodes))
    nominal = responses[VTAIL_SWEEP.index(VTAIL_FRAC)]

    # Preamplifier: charge gain and decay
    pre = nominal["preamp"]
    sign = 1.0 if pre[0].real > 0 else -1.0
    tau_f0 = first_guess_pole(frequency, pre)
    preamp, preamp_err = fit(frequency, sign * pre, preamp_response,
                             {"rf": abs(pre[0]), "tau_f": tau_f0, "tau_r": 5e-9, "tau_r2": 1e-9,
                              "tau_zero": 5e-7, "tau_pole": 5.3e-7})
    if sign < 0:
        raise BadInput("pref - pout falls for a positive charge; the preamplifier's sign is not the design's")

    # Tail stage: weight against vtail
    tail, weights, tail_err = fit_tail(frequency, [response["tail"] for response in responses])

    # Integrators
    fits = {}
    for block in ("integrator", "integrator_se"):
        measured = nominal[block]
        fits[block], fits[block + "_err"] = fit(
            frequency, measured, integrator_response,
            {"gain": measured[0].real, "tau": first_guess_pole(frequency, measured), "tau_out": 2e-9})

    # Noise at the input, from the output spectrum and the channel's transimpedance
    noise = read_sweep(folder / "noise.txt", 2)
    noise_frequency, noise_values = noise[:, 0], noise[:, 1]
    current_noise, voltage_noise = noise_densities(noise_frequency, noise_values,
                                                   numpy.interp(noise_frequency, frequency, nominal["channel"].real)
                                                   + 1j * numpy.interp(noise_frequency, frequency,
                                                                       nominal["channel"].imag))

    clamp, curve = dc_limits(folder / "dc.txt", shp_base, full_scale(range_hi))

    parameters = {
        "PRE_RF": preamp["rf"], "PRE_TAU_F": preamp["tau_f"], "PRE_TAU_R": preamp["tau_r"],
        "PRE_TAU_R2": preamp["tau_r2"], "PRE_TAU_ZERO": preamp["tau_zero"], "PRE_TAU_POLE": preamp["tau_pole"],
        "PRE_CLAMP": clamp,
        "NOISE_I": current_noise, "NOISE_E": voltage_noise, "C_IN": C_STRIP + C_INJECT, "SEED": 1,
        "TAIL_GAIN": tail["gain"], "TAIL_TAU_ZERO": tail["tau_zero"], "TAIL_TAU_POLE": tail["tau_pole"],
        "TAIL_TAU_B": tail["tau_b"], "TAIL_WEIGHT": weights[VTAIL_SWEEP.index(VTAIL_FRAC)],
        "TAIL_TAU_OUT": tail["tau_out"],
        "INT1_GAIN": fits["integrator"]["gain"], "INT1_TAU": fits["integrator"]["tau"],
        "INT1_TAU_OUT": fits["integrator"]["tau_out"],
        "INT2_GAIN": fits["integrator_se"]["gain"], "INT2_TAU": fits["integrator_se"]["tau"],
        "INT2_TAU_OUT": fits["integrator_se"]["tau_out"],
        "SHP_BASE": shp_base, "SHP_CURVE": str(write_curve(folder, curve)),
        "HOLD_PEDESTAL": pedestal_v, "HOLD_DROOP": droop, "HOLD_TAU_TRACK": 2e-9,
        "FULL_SCALE": full_scale(range_hi),
    }
    record = {
        "parameters": parameters,
        "fit_error": {"preamp": preamp_err, "tail": tail_err, "integrator": fits["integrator_err"],
                      "integrator_se": fits["integrator_se_err"]},
        "tail_weight": dict(zip(VTAIL_SWEEP, weights)),
        "transistor": {"charge": charge, "peak_v": peak_v, "peak_ns": peak_ns,
                       "enc_e": onoise_total / (peak_v / (charge / ELECTRON))},
    }
    return record


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: model: {missing} is not set; run this through signoff")
        return 1
    ranged = "SIGNOFF_RANGE_HI" in os.environ
    range_hi = int(float(os.environ.get("SIGNOFF_RANGE_HI", "1")))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model at {corner}, {'high' if range_hi else 'low'} range", flush=True)

    try:
        record = extract(folder, header, netlist, range_hi, vdd)
        parameters = record["parameters"]
        write_parameters(folder, parameters)
        for block, error in record["fit_error"].items():
            print(f"fit of {block}: largest error {error * 100:.2f} % over {FIT_LOW / 1e3:g} kHz "
                  f"to {FIT_HIGH / 1e6:g} MHz")
        for name, value in parameters.items():
            print(f"parameter {name} {value:.6g}" if not isinstance(value, str) else f"parameter {name} {value}")

        transistor = record["transistor"]
        if ranged:
            figures, _ = run_model(folder, "+pulse", f"+charge={transistor['charge']:g}")
            (model_peak,) = need(figures, "model_peak_v")
            error = (model_peak - transistor["peak_v"]) / transistor["peak_v"] * 100
            noise, _ = run_model(folder, "+noise", f"+charge={transistor['charge']:g}")
            record["model"] = {**figures, **noise}
            print(f"transistor_peak_v = {transistor['peak_v']:.6g}")
            print(f"transistor_peak_ns = {transistor['peak_ns']:.4g}")
            print(f"model_peak_v = {model_peak:.6g}")
            print(f"model_peak_ns = {figures['model_peak_ns']:.4g}")
            print(f"transistor_enc_e = {transistor['enc_e']:.5g}")
            print(f"model_enc_e = {noise['model_enc_e']:.5g}")
            print(f"peak_err_pct = {abs(error):.4g}")
        else:
            path = folder / "pileup_record.txt"
            figures, _ = run_model(folder, "+pileup", "+full", f"+charge={full_scale_charge(1):g}", "+hits=10000",
                                   f"+record={path}")
            isolated, peak_ns = need(figures, "pileup_isolated_v", "pileup_peak_ns")
            pileup = pileup_figures(read_record(path))
            record["model"] = {**figures, **pileup}
            print(f"pileup_isolated_v = {isolated:.5g}")
            print(f"pileup_peak_ns = {peak_ns:.4g}")
            print("\n".join(printed(pileup)))
        (folder / "model_record.json").write_text(json.dumps(record, indent=1))
    except BadInput as error:
        print(f"error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
