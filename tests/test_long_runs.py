"""The long runs' figures must come out right on waveforms with known answers."""

import numpy
import pytest

from scripts.figures import BadInput, read_values
from scripts.long_runs import overload, range_change


def write_wave(folder, name, time_s, value):
    numpy.savetxt(folder / name, numpy.column_stack([time_s, value]))


def add_pulse(time_s, value, start, height):
    rise = (time_s >= start) & (time_s < start + 100e-9)
    fall = (time_s >= start + 100e-9) & (time_s < start + 1e-6)
    value[rise] += height * (time_s[rise] - start) / 100e-9
    value[fall] += height * (1 - (time_s[fall] - start - 100e-9) / 0.9e-6)


def test_range_change_settle_and_heights(tmp_path, capsys):
    change = 80e-6
    time_s = numpy.arange(0, change + 203e-6, 10e-9)
    shp = numpy.full_like(time_s, 0.85)
    after = time_s > change
    shp[after] += 0.01 * numpy.exp(-(time_s[after] - change) / 4e-6)
    for delay, height in ((20e-6, 0.396), (50e-6, 0.398), (200e-6, 0.4)):
        add_pulse(time_s, shp, change + delay, height)
    write_wave(tmp_path, "range_change_shp.txt", time_s, shp)
    (tmp_path / "run.log").write_text(f"tchange = {change}\n")

    range_change(tmp_path)
    values = read_values(capsys.readouterr().out)
    print(values)
    # 10 mV decaying with 4 us crosses 0.8 mV at 4 us times ln(12.5)
    assert values["settle_us"] == pytest.approx(4 * numpy.log(12.5), abs=0.05)
    assert values["height_200us_mv"] == pytest.approx(400, abs=0.5)
    assert values["error_20us_pct_fs"] == pytest.approx(-0.5, abs=0.1)


def test_settling_under_a_pulse_counts_at_its_end(tmp_path, capsys):
    change = 80e-6
    time_s = numpy.arange(0, change + 203e-6, 10e-9)
    shp = numpy.full_like(time_s, 0.85)
    after = time_s > change
    shp[after] += 0.01 * numpy.exp(-(time_s[after] - change) / 9e-6)
    for delay in (20e-6, 50e-6, 200e-6):
        add_pulse(time_s, shp, change + delay, 0.4)
    write_wave(tmp_path, "range_change_shp.txt", time_s, shp)
    (tmp_path / "run.log").write_text(f"tchange = {change}\n")

    range_change(tmp_path)
    values = read_values(capsys.readouterr().out)
    # The crossing at 22.7 us lies under the 20 us pulse, whose window ends at 26 us
    assert values["settle_us"] == pytest.approx(26.0, abs=0.05)


def test_overload_heights_against_the_reference(tmp_path, capsys):
    start, over = 80e-6, 90e-6
    time_s = numpy.arange(0, over + 23e-6, 5e-9)
    shp = numpy.full_like(time_s, 0.8)
    add_pulse(time_s, shp, start, 0.375)
    add_pulse(time_s, shp, over + 2e-6, 0.3)
    add_pulse(time_s, shp, over + 5e-6, 0.36)
    add_pulse(time_s, shp, over + 20e-6, 0.375)
    write_wave(tmp_path, "overload_shp.txt", time_s, shp)
    (tmp_path / "run.log").write_text(f"t0 = {start}\ntover = {over}\n")

    overload(tmp_path)
    values = read_values(capsys.readouterr().out)
    assert values["reference_mv"] == pytest.approx(375, abs=0.5)
    assert values["error_2us_pct"] == pytest.approx(-20, abs=0.2)
    assert values["error_20us_pct"] == pytest.approx(0, abs=0.2)


def test_missing_wave_fails(tmp_path):
    (tmp_path / "run.log").write_text("tchange = 8e-05\n")
    with pytest.raises(BadInput):
        range_change(tmp_path)


def test_missing_markers_fail(tmp_path):
    (tmp_path / "run.log").write_text("nothing printed\n")
    with pytest.raises(BadInput):
        overload(tmp_path)
