"""Run folders and figures of the datasheet records against known answers."""

import numpy
import pytest

from scripts import tail_setting
from scripts.enc_sweep import block_shares, fit_slope, worst_corner
from scripts.figures import BadInput
from scripts.records import deck_parameter, run_folder, run_values, spice_number
from scripts.tail_setting import choose_setting, local_slope, signed_residual

SHARES = """reading noise_spectra.raw
359 devices, 2291 e in quadrature, onoise_total 2290 e, onoise_spectrum 2291 e
largest devices:
       641 e  q.xdut.xpreamp.x177.qnpn13g2
by block, depth 1:
      2102 e  xpreamp
       700 e  xtail
        18 e  bench
by block, depth 2:
      2102 e  xpreamp
"""


def test_spice_numbers():
    assert spice_number("25p") == pytest.approx(25e-12)
    assert spice_number("0.0") == 0
    assert spice_number("1.5e-12") == pytest.approx(1.5e-12)
    assert spice_number("2Meg") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("10uA") == pytest.approx(10e-6)
    with pytest.raises(BadInput):
        spice_number("p25")
    with pytest.raises(BadInput):
        spice_number("")


def test_the_last_assignment_of_a_parameter_wins():
    deck = "\n".join([
        ".param cstrip=25p",
        ".param qtest = 10f",
        ".param cstrip = 150p",
        "cdet in 0 {cstrip}",
        ".param vdd=3.3",
        ".param cstrip=50p",
        ".param signoff_spare0=0 signoff_spare1=0",
    ])
    assert deck_parameter(deck, "cstrip") == pytest.approx(50e-12)
    assert deck_parameter(deck, "vdd") == pytest.approx(3.3)
    # A name that ends another is not the parameter itself
    assert deck_parameter(".param xcstrip=1p\n.param cstrip=2p", "cstrip") == pytest.approx(2e-12)


def test_a_missing_or_computed_parameter_fails():
    with pytest.raises(BadInput):
        deck_parameter(".param vdd=3.3\ncdet in 0 150p", "cstrip")
    with pytest.raises(BadInput):
        deck_parameter(".param cstrip = {2*cunit}", "cstrip")


def test_run_folder_and_values(tmp_path):
    folder = tmp_path / "spec" / "enc" / "tt_cstrip_25p"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt\n")
    (folder / "run.log").write_text("enc_e = 1648.2\nuv_per_ke = 784.24\n")
    (folder / "post.log").write_text("tail_peak_mv = 198.1\n")
    assert run_folder(tmp_path) == folder
    values = run_values(folder)
    assert values["enc_e"] == pytest.approx(1648.2)
    assert values["tail_peak_mv"] == pytest.approx(198.1)

    # Two runs in one folder are refused, and so is a folder with none
    (tmp_path / "spec" / "enc" / "fast_hot").mkdir()
    (tmp_path / "spec" / "enc" / "fast_hot" / "run.sp").write_text("* run at fast_hot\n")
    with pytest.raises(BadInput):
        run_folder(tmp_path)
    with pytest.raises(BadInput):
        run_folder(tmp_path / "empty")
    with pytest.raises(BadInput):
        run_values(tmp_path / "spec" / "enc" / "fast_hot")


def test_block_shares():
    assert block_shares(SHARES) == {"xpreamp": 2102, "xtail": 700, "bench": 18}
    with pytest.raises(BadInput):
        block_shares("by block, depth 2:\n  2102 e  xpreamp\n")
    with pytest.raises(BadInput):
        block_shares("by block, depth 1:\n  2102 e  xpreamp\n  lots of noise\n")


def test_slope_of_a_known_line():
    capacitances = numpy.arange(0, 201, 25)
    enc = 1500 + 12.5 * capacitances
    # A flat start below the fit's range must not bend the slope
    enc[:2] = 1700
    slope, intercept = fit_slope(capacitances, enc)
    assert slope == pytest.approx(12.5)
    assert intercept == pytest.approx(1500)
    steeper, _ = fit_slope(capacitances, 1500 + 25 * capacitances)
    assert steeper == pytest.approx(2 * slope)


def test_slope_refuses_bad_input():
    with pytest.raises(BadInput):
        fit_slope([0, 25, 50, 75], [1, 2, 3, 4])
    with pytest.raises(BadInput):
        fit_slope([50, 100, 150], [1, 2])
    with pytest.raises(BadInput):
        fit_slope([50, 100, 150, 200], [1, float("nan"), 3, 4])


def test_worst_corner_in_either_order():
    assert worst_corner({"tt": 2290, "slow_cold": 2400, "fast_hot": 2528}) == "fast_hot"
    assert worst_corner({"fast_hot": 2290, "slow_cold": 2400, "tt": 2528}) == "tt"
    with pytest.raises(BadInput):
        worst_corner({})


def chamber_pulse(time, start, height, leftover):
    """A pulse that peaks 100 ns after start, falls by 300 ns and then stays at leftover times its height."""
    shifted = numpy.clip(time - start, 0, None)
    shape = numpy.interp(shifted, [0, 100e-9, 300e-9, 1], [0, 1, leftover, leftover])
    return 0.8 + height * shape


def test_signed_residual_keeps_its_sign():
    time = numpy.arange(0, 5e-6, 1e-9)
    assert signed_residual(time, chamber_pulse(time, 1e-6, 0.2, 0.03), 1e-6) == pytest.approx(3.0, abs=1e-6)
    assert signed_residual(time, chamber_pulse(time, 1e-6, 0.2, -0.03), 1e-6) == pytest.approx(-3.0, abs=1e-6)
    # The residual is a share of the peak, so the pulse's height does not change it
    assert signed_residual(time, chamber_pulse(time, 1e-6, 0.5, 0.03), 1e-6) == pytest.approx(3.0, abs=1e-6)


def test_signed_residual_refuses_a_short_record():
    time = numpy.arange(0, 1.5e-6, 1e-9)
    with pytest.raises(BadInput):
        signed_residual(time, chamber_pulse(time, 1e-6, 0.2, 0.04), 1e-6)
    with pytest.raises(BadInput):
        signed_residual(time, numpy.full_like(time, 0.8), 0.5e-6)


def test_setting_of_the_smallest_worst_residual():
    assert choose_setting({0.40: 2.1, 0.45: 0.8, 0.50: 1.3}) == 0.45
    assert choose_setting({0.40: 0.8, 0.45: 2.1, 0.50: 1.3}) == 0.40
    # A setting that lacks a corner is not judged
    assert choose_setting({0.40: None, 0.45: 2.1, 0.50: 1.3}) == 0.50
    with pytest.raises(BadInput):
        choose_setting({0.40: None, 0.45: float("nan")})


def test_worst_over_corners_takes_the_largest():
    points = {}
    for fraction in tail_setting.FRACTIONS:
        for corner, range_hi, _ in tail_setting.CASES:
            points[(corner, range_hi, fraction)] = {"resid_pct": 1.0}
    points[("slow_cold", 1, 0.45)] = {"resid_pct": 3.0}
    points[("fast_hot", 1, 0.5)] = None
    # The low range at tt is not one of the three corners that choose the setting
    points[("tt", 0, 0.3)] = {"resid_pct": 9.0}
    worst = tail_setting.worst_over_corners(points)
    assert worst[0.45] == 3.0
    assert worst[0.5] is None
    assert worst[0.3] == 1.0


def test_local_slope_of_a_known_line():
    volts = numpy.linspace(0.99, 1.98, 13)
    residual = 40 * (volts - 1.485)
    assert local_slope(volts, residual, 1.485, 0.165) == pytest.approx(40)
    # Far points with another slope must not count
    bent = residual.copy()
    bent[volts > 1.7] += 50 * (volts[volts > 1.7] - 1.7)
    assert local_slope(volts, bent, 1.485, 0.165) == pytest.approx(40)
    with pytest.raises(BadInput):
        local_slope(volts, residual, 5.0, 0.1)


def test_interpolated_best_between_the_steps():
    fractions = [0.40, 0.45, 0.50]
    # One corner falls and the other rises, so the worst is smallest where their lines cross
    setting, worst = tail_setting.interpolated_best(fractions, {"slow": [2.0, 1.0, 0.0], "fast": [0.0, 0.0, 2.0]})
    # 1 - 20 x meets 40 x at x = 1/60 above 0.45, on the fine grid of 0.0025
    assert setting == pytest.approx(0.45 + 1 / 60, abs=0.0025)
    assert worst == pytest.approx(2 / 3, abs=0.05)
    swapped, _ = tail_setting.interpolated_best(fractions, {"fast": [0.0, 1.0, 2.0], "slow": [2.0, 0.0, 0.0]})
    assert swapped == pytest.approx(0.40 + 1 / 30, abs=0.0025)
    with pytest.raises(BadInput):
        tail_setting.interpolated_best(fractions, {"slow": [2.0, float("nan"), 0.0]})
    with pytest.raises(BadInput):
        tail_setting.interpolated_best([0.45, 0.40], {"slow": [1.0, 2.0]})
    assert tail_setting.refine_setting(0.4631) == pytest.approx(0.4625)
