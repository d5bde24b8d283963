"""Pulse figures of the pulse shapes record against known answers."""

import numpy
import pytest

from scripts.figures import BadInput
from scripts.pulse_shapes import EDGE, pulse_figures, shapes

START = 1e-6


def triangle(time, corners_ns, levels, height=0.3):
    """0.8 V with a piecewise straight pulse through the given corners after START + EDGE."""
    shifted = (time - START - EDGE) * 1e9
    return 0.8 + height * numpy.interp(shifted, [0] + corners_ns, [0] + levels, left=0, right=levels[-1])


def test_figures_of_a_triangle():
    time = numpy.arange(8000) * 0.5e-9
    found = pulse_figures(time, triangle(time, [100, 500], [1, 0]), START, time[-1])
    assert found["peak_mv"] == pytest.approx(300, abs=1e-6)
    assert found["tpeak_ns"] == pytest.approx(100, abs=0.01)
    # Half height at 50 ns on the rise and at 300 ns on the fall
    assert found["fwhm_ns"] == pytest.approx(250, abs=0.01)
    # 1 percent of the peak is left at 100 + 0.99 * 400 ns
    assert found["back_1pct_ns"] == pytest.approx(496, abs=0.01)
    assert found["undershoot_pct"] == 0


def test_an_undershoot_sets_the_return():
    time = numpy.arange(8000) * 0.5e-9
    found = pulse_figures(time, triangle(time, [100, 500, 600, 800], [1, 0, -0.02, 0]), START, time[-1])
    # The undershoot of 2 percent climbs back through 1 percent halfway from 600 to 800 ns
    assert found["back_1pct_ns"] == pytest.approx(700, abs=0.01)
    assert found["undershoot_pct"] == pytest.approx(2, abs=1e-6)
    # A wider pulse of the same peak has the wider half width
    wide = pulse_figures(time, triangle(time, [100, 900], [1, 0]), START, time[-1])
    assert wide["fwhm_ns"] == pytest.approx(450, abs=0.01)


def test_bad_pulses_fail():
    time = numpy.arange(8000) * 0.5e-9
    with pytest.raises(BadInput):
        pulse_figures(time, numpy.full_like(time, 0.8), START, time[-1])
    # A tail that never returns within 1 percent
    with pytest.raises(BadInput):
        pulse_figures(time, triangle(time, [100, 500], [1, 0.05]), START, time[-1])
    # No record before the pulse
    with pytest.raises(BadInput):
        pulse_figures(time, triangle(time, [100, 500], [1, 0]), 0.0, time[-1])


def test_a_run_folder_without_its_wave_or_markers_fails(tmp_path):
    (tmp_path / "run.log").write_text("delta_start = 8e-05\nchamber_start = 8.6e-05\n")
    with pytest.raises(BadInput):
        shapes(tmp_path)
    (tmp_path / "run.log").write_text("nothing printed\n")
    with pytest.raises(BadInput):
        shapes(tmp_path)
