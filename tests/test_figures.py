"""Known answers for the figures that the benches hand to Python."""

import numpy
import pytest

from scripts.figures import BadInput, nonlinearity, numbered, read_values, read_wave, tail_figures


def pulse(time, start, height, tau=33e-9):
    """A CR-RC3-like pulse, zero before start, with its peak at 3 tau after start."""
    shifted = numpy.clip(time - start, 0, None)
    shape = (shifted / (3 * tau)) ** 3 * numpy.exp(3 - shifted / tau)
    return height * shape


def test_nonlinearity_of_a_straight_line_is_zero():
    charges = numpy.array([25, 50, 75, 100, 125, 150])
    percent, slope = nonlinearity(charges, 0.005 * charges + 0.01, 0.75)
    assert percent == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(0.005)


def test_nonlinearity_of_a_known_bow():
    charges = numpy.array([25, 50, 75, 100, 125, 150], float)
    bow = 0.75 * 0.02 * ((charges - 87.5) / 62.5) ** 2
    percent, _ = nonlinearity(charges, 0.005 * charges + bow, 0.75)
    # A parabola's largest distance from its least-squares line sits at the ends.
    expected = numpy.max(numpy.abs(bow - numpy.polyval(numpy.polyfit(charges, bow, 1), charges))) / 0.75 * 100
    assert percent == pytest.approx(expected, rel=1e-9)
    assert 0.9 < percent < 1.3
    halved, _ = nonlinearity(charges, 0.005 * charges + bow, 1.5)
    assert halved == pytest.approx(percent / 2)


def test_nonlinearity_picks_the_worst_point_wherever_it_is():
    charges = numpy.arange(1.0, 7.0)
    first = 0.01 * charges
    first[0] += 0.003
    last = 0.01 * charges
    last[-1] += 0.003
    worst_first, _ = nonlinearity(charges, first, 0.06)
    worst_last, _ = nonlinearity(charges, last, 0.06)
    assert worst_first == pytest.approx(worst_last, rel=1e-6)
    # The bump of 5 percent of full scale is shared with the fit: 5/6 of it stays, less its tilt.
    assert worst_first == pytest.approx(2.3809524, rel=1e-6)


def test_nonlinearity_refuses_bad_input():
    with pytest.raises(BadInput):
        nonlinearity([1, 2], [1, 2], 1)
    with pytest.raises(BadInput):
        nonlinearity([1, 2, 3], [1, 2], 1)
    with pytest.raises(BadInput):
        nonlinearity([1, 2, 3], [3, 2, 1], 1)
    with pytest.raises(BadInput):
        nonlinearity([1, 2, 3], [1, float("nan"), 3], 1)


def test_tail_of_a_clean_pulse_is_small():
    time = numpy.linspace(0, 4e-6, 8001)
    found = tail_figures(time, 0.8 + pulse(time, 1e-6, 0.4), 1e-6)
    assert found["height_v"] == pytest.approx(0.4, rel=1e-3)
    assert found["peak_s"] == pytest.approx(1e-6 + 99e-9, abs=1e-9)
    assert found["resid_pct"] < 0.5
    assert found["undershoot_pct"] == pytest.approx(0, abs=1e-9)


def test_tail_reads_a_known_exponential_residual():
    time = numpy.linspace(0, 5e-6, 10001)
    slow = 0.04 * numpy.exp(-numpy.clip(time - 1.099e-6, 0, None) / 1e-6) * (time > 1.099e-6)
    found = tail_figures(time, 0.8 + pulse(time, 1e-6, 0.4) + slow, 1e-6)
    # The slow part adds 40 mV at the peak and has decayed over the 600 ns window.
    assert found["height_v"] == pytest.approx(0.44, rel=1e-3)
    assert found["resid_pct"] == pytest.approx(0.04 * numpy.exp(-0.6) / 0.44 * 100, rel=0.01)


def test_tail_sees_an_undershoot_and_its_sign():
    time = numpy.linspace(0, 5e-6, 10001)
    dip = -0.048 * numpy.exp(-numpy.clip(time - 1.6e-6, 0, None) / 505e-9) * (time > 1.6e-6)
    found = tail_figures(time, 0.8 + pulse(time, 1e-6, 0.4) + dip, 1e-6)
    assert found["undershoot_pct"] == pytest.approx(12, rel=0.05)
    flipped = tail_figures(time, 0.8 + pulse(time, 1e-6, 0.4) - dip, 1e-6)
    assert flipped["undershoot_pct"] < 0.5
    assert flipped["resid_pct"] == pytest.approx(found["resid_pct"], rel=0.02)


def test_tail_picks_the_largest_residual_in_either_order():
    time = numpy.linspace(0, 5e-6, 10001)
    base = 0.8 + pulse(time, 1e-6, 0.4)
    early = base + 0.02 * ((time > 1.8e-6) & (time < 1.9e-6))
    late = base + 0.02 * ((time > 4.0e-6) & (time < 4.1e-6))
    assert tail_figures(time, early, 1e-6)["resid_pct"] == pytest.approx(5, rel=0.02)
    assert tail_figures(time, late, 1e-6)["resid_pct"] == pytest.approx(5, rel=0.02)


def test_tail_baseline_ignores_what_came_before_the_quiet_time():
    time = numpy.linspace(0, 4e-6, 8001)
    power_up = 0.8 + pulse(time, 1e-6, 0.4) + 0.7 * (time < 0.5e-6)
    assert tail_figures(time, power_up, 1e-6)["baseline_v"] == pytest.approx(0.8, abs=1e-6)


def test_tail_refuses_records_that_cannot_give_it():
    time = numpy.linspace(0, 1.2e-6, 1001)
    with pytest.raises(BadInput):
        tail_figures(time, 0.8 + pulse(time, 1e-6, 0.4), 1e-6)
    time = numpy.linspace(0, 4e-6, 1001)
    with pytest.raises(BadInput):
        tail_figures(time, 0.8 - pulse(time, 1e-6, 0.4), 1e-6)
    with pytest.raises(BadInput):
        tail_figures(time, 0.8 + pulse(time, 0, 0.4), 0)


def test_read_values_and_numbering():
    values = read_values("lin_q1 = 2.5e+01\nlin_q2 = 5.0e+01\nnoise = 3\nlin_q3 = 7.5e+01\nbad = nan\n")
    assert numbered(values, "lin_q") == [25, 50, 75]
    with pytest.raises(BadInput):
        numbered(values, "lin_a")
    with pytest.raises(BadInput):
        numbered(read_values("lin_a1 = 1\nlin_a3 = 3\n"), "lin_a")


def test_read_wave_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(BadInput):
        read_wave(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{n}e-9 0.8\n" for n in range(20)) + "2e-8 volts\n")
    with pytest.raises(BadInput):
        read_wave(garbled)
    good = tmp_path / "good.txt"
    good.write_text("".join(f" {n}e-9  {0.8 + n * 1e-3}\n" for n in range(20)))
    time, value = read_wave(good)
    assert time[-1] == pytest.approx(19e-9) and value[-1] == pytest.approx(0.819)
