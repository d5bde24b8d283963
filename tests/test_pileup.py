"""Pile-up figures of the channel model on records with known answers."""

import math
from pathlib import Path

import numpy
import pytest

from scripts import pileup
from scripts.figures import BadInput

CASES = Path(__file__).parent / "cases" / "pileup"
FULL_SCALE = 0.75
RATE = 100e3
TAU = 50e-9


def test_step_record_gives_its_step_and_pileup():
    figures = pileup.pileup_figures(pileup.read_record(CASES / "step.txt"))
    print(figures)
    assert figures["pileup_shift_pct"] == pytest.approx(0.8, abs=1e-9)
    assert figures["pileup_clean_level_pct"] == pytest.approx(0.8, abs=1e-9)
    assert figures["pileup_clean_hits"] == 15
    assert figures["pileup_fraction_pct"] == pytest.approx(25.0)
    assert figures["pileup_mean_level_pct"] == pytest.approx((0.006 + 1.37 / 20) / FULL_SCALE * 100)

    # The hit followed before its strobe and the piled one are left out of the clean held steps
    assert figures["pileup_clean_held"] == 14
    assert figures["pileup_clean_held_shift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pileup_clean_held_spread_pct"] == pytest.approx(0.2)
    steps = numpy.array([0.7515, 0.7485] * 7 + [0.95, 0.80]) - FULL_SCALE
    assert figures["pileup_held_shift_pct"] == pytest.approx(steps.mean() / FULL_SCALE * 100)
    assert figures["pileup_held_spread_pct"] == pytest.approx(steps.std() / FULL_SCALE * 100)


def test_step_record_gives_the_pulse_area_and_return():
    figures = pileup.pileup_figures(pileup.read_record(CASES / "step.txt"))
    assert figures["pileup_area_ns"] == pytest.approx(100.0 - 0.2 / 3, abs=1e-6)
    assert figures["pileup_late_area_ns"] == pytest.approx(-0.2 / 3, abs=1e-6)
    assert figures["pileup_return_ns"] == pytest.approx(3000.0)
    assert figures["pileup_campbell_pct"] == pytest.approx(1.0 - 0.2 / 300, abs=1e-6)


def test_negative_step_keeps_its_sign_in_the_level():
    record = pileup.read_record(CASES / "step.txt")
    record["hit"][:, 1] -= 0.012
    figures = pileup.pileup_figures(record)
    assert figures["pileup_clean_level_pct"] == pytest.approx(-0.8, abs=1e-9)
    assert figures["pileup_shift_pct"] == pytest.approx(0.8, abs=1e-9)


def shaped(time):
    """A CR-RC2 pulse that peaks at full scale 2 TAU after the hit."""
    time = numpy.maximum(time, 0.0)
    return FULL_SCALE * math.e ** 2 / 4 * (time / TAU) ** 2 * numpy.exp(-time / TAU)


def poisson_record(path, step, hits=20000, seed=3):
    """Write a record of Poisson hits of the CR-RC2 pulse on a baseline moved by step volts."""
    generator = numpy.random.default_rng(seed)
    times = 10e-6 + numpy.cumsum(numpy.round(generator.exponential(1 / RATE, hits) / 1e-9 + 1) * 1e-9)
    peak_time = 2 * TAU

    def level(at):
        earlier = times[numpy.searchsorted(times, at - 20e-6):numpy.searchsorted(times, at)]
        return step + float(shaped(at - earlier).sum())

    lines = [f"full_scale {FULL_SCALE}", f"rate {RATE:g}", f"isolated_v {FULL_SCALE}",
             f"peak_ns {peak_time * 1e9:g}"]
    lines += [f"pulse {t:.6e} {v:.6e}" for t, v in zip(numpy.arange(2001) * 5e-9, shaped(numpy.arange(2001) * 5e-9))]
    busy_until = 0.0
    for at in times:
        lines.append(f"hit {at:.10e} {level(at):.6e}")
        if at > busy_until:
            strobe = at + peak_time
            lines.append(f"held {at:.10e} {strobe:.10e} {level(strobe):.6e}")
            busy_until = strobe + 500e-9
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("step_pct", [0.6, -0.6])
def test_poisson_train_gives_its_step(tmp_path, step_pct):
    path = poisson_record(tmp_path / "step.txt", step_pct / 100 * FULL_SCALE)
    figures = pileup.pileup_figures(pileup.read_record(path))
    print(f"step {step_pct} % FS: {figures}")
    assert figures["pileup_clean_level_pct"] == pytest.approx(step_pct, abs=0.005)
    assert figures["pileup_shift_pct"] == pytest.approx(abs(step_pct), abs=0.005)


def test_poisson_train_without_shift_gives_zero_and_campbell_mean(tmp_path):
    figures = pileup.pileup_figures(pileup.read_record(poisson_record(tmp_path / "flat.txt", 0.0)))
    area = math.e ** 2 / 2 * TAU
    campbell = RATE * area * 100
    print(f"no step: {figures}, rate times area {campbell:.3f} % FS")
    assert figures["pileup_shift_pct"] < 0.005
    assert figures["pileup_area_ns"] == pytest.approx(area * 1e9, rel=1e-3)
    assert figures["pileup_campbell_pct"] == pytest.approx(campbell, rel=1e-3)
    assert figures["pileup_mean_level_pct"] == pytest.approx(campbell, abs=0.25)
    assert figures["pileup_fraction_pct"] == pytest.approx((1 - math.exp(-RATE * pileup.WINDOW)) * 100, abs=1.0)
    assert figures["pileup_clean_held_spread_pct"] < 0.01
    assert figures["pileup_held_spread_pct"] > 1.0


def test_missing_record_fails(tmp_path):
    with pytest.raises(BadInput, match="missing"):
        pileup.read_record(tmp_path / "pileup_record.txt")


def test_garbled_record_fails():
    with pytest.raises(BadInput, match="not a number"):
        pileup.read_record(CASES / "garbled.txt")


def test_record_without_rate_fails(tmp_path):
    path = tmp_path / "no_rate.txt"
    path.write_text("".join(line for line in (CASES / "step.txt").read_text().splitlines(True)
                            if not line.startswith("rate")))
    with pytest.raises(BadInput, match="rate"):
        pileup.read_record(path)


def test_held_step_of_no_hit_fails():
    record = pileup.read_record(CASES / "step.txt")
    record["held"][3, 0] += 0.3e-6
    with pytest.raises(BadInput, match="no hit"):
        pileup.pileup_figures(record)


def test_pulse_that_never_returns_fails():
    record = pileup.read_record(CASES / "step.txt")
    record["pulse"][-1, 1] = 0.01
    with pytest.raises(BadInput, match="not back"):
        pileup.pileup_figures(record)
