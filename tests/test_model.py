"""Parameter extraction of the channel model, and the model against its own equations."""

import math

import numpy
import pytest

from scripts import model, pileup
from scripts.figures import BadInput

FREQUENCY = numpy.logspace(3, 9, 121)
S = 2j * math.pi * FREQUENCY


def test_single_exponential_decay_is_recovered():
    # A charge step that decays with 100 ns, as the preamplifier's feedback makes it
    measured = model.preamp_response(S, 100e3, 100e-9, 6e-9, 1e-9, 500e-9, 500e-9)
    fitted, worst = model.fit(FREQUENCY, measured, model.preamp_response,
                              {"rf": 80e3, "tau_f": model.first_guess_pole(FREQUENCY, measured), "tau_r": 5e-9,
                               "tau_r2": 1.5e-9, "tau_zero": 400e-9, "tau_pole": 420e-9})
    assert fitted["rf"] == pytest.approx(100e3, rel=1e-3)
    assert fitted["tau_f"] == pytest.approx(100e-9, rel=1e-3)
    assert worst < 1e-3


def test_doublet_of_the_loop_gain_is_recovered():
    measured = model.preamp_response(S, 100e3, 100e-9, 5.5e-9, 0.6e-9, 700e-9, 730e-9)
    fitted, worst = model.fit(FREQUENCY, measured, model.preamp_response,
                              {"rf": 90e3, "tau_f": 90e-9, "tau_r": 5e-9, "tau_r2": 1e-9,
                               "tau_zero": 500e-9, "tau_pole": 530e-9})
    assert fitted["tau_zero"] / fitted["tau_pole"] == pytest.approx(700 / 730, rel=1e-3)
    assert fitted["rf"] / fitted["tau_f"] == pytest.approx(1e12, rel=1e-3)
    assert worst < 1e-3


def test_pole_pair_is_recovered():
    measured = model.integrator_response(S, gain=1.6, tau=40e-9, tau_out=3e-9)
    fitted, worst = model.fit(FREQUENCY, measured, model.integrator_response,
                              {"gain": 1.0, "tau": model.first_guess_pole(FREQUENCY, measured), "tau_out": 1e-9})
    assert fitted["gain"] == pytest.approx(1.6, rel=1e-3)
    assert fitted["tau"] == pytest.approx(40e-9, rel=1e-3)
    assert fitted["tau_out"] == pytest.approx(3e-9, rel=1e-2)
    assert worst < 1e-3


def tail_sweep(weights):
    return [model.tail_response(S, 2.1, 104e-9, 60e-9, 500e-9, weight, 3.5e-9) for weight in weights]


@pytest.mark.parametrize("weights", [[0.36, 0.50, 0.64], [0.64, 0.50, 0.36]])
def test_tail_weights_are_recovered_in_either_order(weights):
    common, fitted, worst = model.fit_tail(FREQUENCY, tail_sweep(weights))
    assert fitted == pytest.approx(weights, abs=1e-4)
    assert common["tau_b"] == pytest.approx(500e-9, rel=1e-3)
    assert common["tau_zero"] == pytest.approx(104e-9, rel=1e-3)
    assert worst < 1e-3


@pytest.mark.parametrize("flip", [False, True])
def test_worst_fit_error_is_found_wherever_it_lies(flip):
    measured = model.integrator_response(S, gain=2.0, tau=40e-9, tau_out=1e-9)
    band = numpy.nonzero((FREQUENCY >= model.FIT_LOW) & (FREQUENCY <= model.FIT_HIGH))[0]
    measured = measured.copy()
    measured[band[-3] if flip else band[2]] *= 1.05
    _, worst = model.fit(FREQUENCY, measured, model.integrator_response,
                         {"gain": 2.0, "tau": 40e-9, "tau_out": 1e-9})
    assert 0.03 < worst < 0.06


def test_noise_densities_are_recovered():
    channel = model.preamp_response(S, 100e3, 100e-9, 5e-9, 1e-9, 500e-9, 520e-9) * 20
    current, voltage = 1.1e-12, 0.6e-9
    referred = numpy.sqrt(current ** 2 + (2 * math.pi * FREQUENCY * (model.C_STRIP + model.C_INJECT) * voltage) ** 2)
    found_current, found_voltage = model.noise_densities(FREQUENCY, referred * numpy.abs(channel), channel)
    assert found_current == pytest.approx(current, rel=1e-6)
    assert found_voltage == pytest.approx(voltage, rel=1e-6)


def test_negative_noise_power_fails():
    channel = numpy.ones_like(FREQUENCY)
    falling = 1e-9 / (1 + FREQUENCY / 1e5)
    with pytest.raises(BadInput):
        model.noise_densities(FREQUENCY, falling, channel)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BadInput, match="missing"):
        model.read_columns(tmp_path / "ac_0.txt", len(model.AC_NODES))


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "ac_0.txt"
    rows = ["1e3 " + " ".join(["0.5"] * 2 * len(model.AC_NODES))] * 30
    rows[7] = "1e3 0.5 nan-ish"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(BadInput):
        model.read_columns(path, len(model.AC_NODES))


def test_short_dc_sweep_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("0 0.0 0.8\n1e-7 0.01 0.81\n")
    with pytest.raises(BadInput):
        model.dc_limits(path, 0.8, 0.75)


def test_output_curve_is_recovered(tmp_path):
    current = numpy.linspace(0, 4e-6, 81)
    pre = numpy.minimum(current * 100e3, 0.24)
    integrated = 2.0 * pre
    linear = 2.5 * integrated
    shp = 0.8 + linear * (1 + 0.05 * linear - 0.02 * linear ** 2)
    path = tmp_path / "dc.txt"
    numpy.savetxt(path, numpy.stack([current, pre, integrated, shp], axis=1))
    clamp, curve = model.dc_limits(path, 0.8, 0.75)
    assert clamp == pytest.approx(0.24, rel=1e-6)
    # The curve ends where the preamplifier clamps and the linear excursion stops rising
    assert curve[-1, 0] == pytest.approx(1.2, rel=5e-3)
    assert curve[:, 1] == pytest.approx(curve[:, 0] * (1 + 0.05 * curve[:, 0] - 0.02 * curve[:, 0] ** 2),
                                        rel=3e-3, abs=1e-6)


def test_model_follows_its_output_curve(tmp_path):
    curve = numpy.array([[0.0, 0.0], [0.2, 0.21], [0.4, 0.42], [2.0, 0.5]])
    parameters = dict(PARAMETERS, SHP_CURVE=str(model.write_curve(tmp_path, curve)))
    model.write_parameters(tmp_path, parameters)
    charge = 75e-15
    figures, _ = model.run_model(tmp_path, "+pulse", f"+charge={charge:g}")
    linear = equation_peak(PARAMETERS, charge)
    assert figures["model_peak_v"] == pytest.approx(numpy.interp(linear, curve[:, 0], curve[:, 1]), rel=0.005)


def test_falling_output_curve_fails(tmp_path):
    curve = numpy.array([[0.0, 0.0], [0.3, 0.3], [0.2, 0.25]])
    parameters = dict(PARAMETERS, SHP_CURVE=str(model.write_curve(tmp_path, curve)))
    model.write_parameters(tmp_path, parameters)
    with pytest.raises(BadInput, match="rise"):
        model.run_model(tmp_path, "+pulse", "+charge=75e-15")


def test_fit_without_band_fails():
    narrow = numpy.logspace(8.5, 9, 5)
    with pytest.raises(BadInput, match="points"):
        model.fit(narrow, numpy.ones(5, complex), model.integrator_response,
                  {"gain": 1.0, "tau": 1e-8, "tau_out": 1e-9})


PARAMETERS = {
    "PRE_RF": 100e3, "PRE_TAU_F": 100e-9, "PRE_TAU_R": 5e-9, "PRE_TAU_R2": 1e-9,
    "PRE_TAU_ZERO": 500e-9, "PRE_TAU_POLE": 525e-9, "PRE_CLAMP": 10.0,
    "NOISE_I": 0.0, "NOISE_E": 0.0, "C_IN": 151e-12, "SEED": 1,
    "TAIL_GAIN": 2.1, "TAIL_TAU_ZERO": 104e-9, "TAIL_TAU_POLE": 60e-9, "TAIL_TAU_B": 500e-9,
    "TAIL_WEIGHT": 0.5, "TAIL_TAU_OUT": 3.5e-9,
    "INT1_GAIN": 1.6, "INT1_TAU": 40e-9, "INT1_TAU_OUT": 1e-9,
    "INT2_GAIN": 2.7, "INT2_TAU": 40e-9, "INT2_TAU_OUT": 1.5e-9,
    "SHP_BASE": 0.8, "SHP_CURVE": "", "HOLD_PEDESTAL": 0.87, "HOLD_DROOP": -1.0,
    "HOLD_TAU_TRACK": 2e-9, "FULL_SCALE": 0.75,
}


def equation_peak(parameters, charge):
    """Peak of the product of the block responses for a delta charge, by inverse FFT."""
    step = 0.1e-9
    count = 2 ** 17
    frequency = numpy.fft.rfftfreq(count, step)
    s = 2j * math.pi * frequency
    p = parameters
    response = (model.preamp_response(s, p["PRE_RF"], p["PRE_TAU_F"], p["PRE_TAU_R"], p["PRE_TAU_R2"],
                                      p["PRE_TAU_ZERO"], p["PRE_TAU_POLE"])
                * model.tail_response(s, p["TAIL_GAIN"], p["TAIL_TAU_ZERO"], p["TAIL_TAU_POLE"],
                                      p["TAIL_TAU_B"], p["TAIL_WEIGHT"], p["TAIL_TAU_OUT"])
                * model.integrator_response(s, p["INT1_GAIN"], p["INT1_TAU"], p["INT1_TAU_OUT"])
                * model.integrator_response(s, p["INT2_GAIN"], p["INT2_TAU"], p["INT2_TAU_OUT"]))
    return float(numpy.max(numpy.fft.irfft(response * charge / step, count)))


def test_model_follows_its_equations(tmp_path):
    model.write_parameters(tmp_path, PARAMETERS)
    charge = 75e-15
    figures, _ = model.run_model(tmp_path, "+pulse", f"+charge={charge:g}")
    expected = equation_peak(PARAMETERS, charge)
    print(f"model peak {figures['model_peak_v']:.5f} V, equations {expected:.5f} V")
    assert figures["model_peak_v"] == pytest.approx(expected, rel=0.005)
    assert abs(figures["model_hold_err_pct"]) < 0.2


def test_model_bench_fails_on_a_missing_charge(tmp_path):
    model.write_parameters(tmp_path, PARAMETERS)
    with pytest.raises(BadInput, match="charge"):
        model.run_model(tmp_path, "+pulse")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    model.write_parameters(tmp_path, PARAMETERS)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadInput, match="iverilog"):
        model.run_model(tmp_path, "+pulse", "+charge=75e-15")


def chamber_area_ns(parameters):
    """Area of the chain's response to a chamber hit over its peak, by inverse FFT of the block responses."""
    step = 0.5e-9
    count = 2 ** 16
    s = 2j * math.pi * numpy.fft.rfftfreq(count, step)
    p = parameters
    chamber = 0.5 / (1 + s * 10e-9) + 0.5 / (1 + s * 1e-6)
    response = (chamber
                * model.preamp_response(s, p["PRE_RF"], p["PRE_TAU_F"], p["PRE_TAU_R"], p["PRE_TAU_R2"],
                                        p["PRE_TAU_ZERO"], p["PRE_TAU_POLE"])
                * model.tail_response(s, p["TAIL_GAIN"], p["TAIL_TAU_ZERO"], p["TAIL_TAU_POLE"],
                                      p["TAIL_TAU_B"], p["TAIL_WEIGHT"], p["TAIL_TAU_OUT"])
                * model.integrator_response(s, p["INT1_GAIN"], p["INT1_TAU"], p["INT1_TAU_OUT"])
                * model.integrator_response(s, p["INT2_GAIN"], p["INT2_TAU"], p["INT2_TAU_OUT"]))
    wave = numpy.fft.irfft(response / step, count)
    return float(wave.sum() * step / wave.max() * 1e9)


def test_model_writes_a_pileup_record(tmp_path):
    model.write_parameters(tmp_path, PARAMETERS)
    path = tmp_path / "pileup_record.txt"
    figures, _ = model.run_model(tmp_path, "+pileup", "+full", "+charge=150e-15", "+hits=100", f"+record={path}")
    record = pileup.read_record(path)
    found = pileup.pileup_figures(record)
    print(f"model pile-up over 100 hits: {found}")
    assert figures["pileup_isolated_v"] == pytest.approx(0.75, rel=0.005)
    assert len(record["hit"]) == 100
    assert found["pileup_shift_pct"] < 0.05
    assert 0 < found["pileup_fraction_pct"] < 50
    assert found["pileup_area_ns"] == pytest.approx(chamber_area_ns(PARAMETERS), rel=0.01)


def test_model_bench_fails_without_a_pileup_record(tmp_path):
    model.write_parameters(tmp_path, PARAMETERS)
    with pytest.raises(BadInput, match="record"):
        model.run_model(tmp_path, "+pileup", "+charge=150e-15", "+hits=100")
