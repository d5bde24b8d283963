"""Known answers for the noise shares integrated from the enc bench's spectra."""

import math

import numpy
import pytest

from scripts import noise_shares
from scripts.figures import BadInput
from scripts.noise_shares import device_shares, grouped, integrate, read_raw


def raw_text(columns):
    """Write an ASCII rawfile like ngspice's from {name: values}, the first being frequency."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def spectra():
    """Two devices with flat densities of 3 and 4 nV/rtHz up to 1 MHz, and a part of the first."""
    frequency = numpy.linspace(0, 1e6, 101)
    first, second = numpy.full(101, 3e-9), numpy.full(101, 4e-9)
    return {"frequency": frequency,
            "onoise_q.xdut.xpreamp.xstage.xq_in1.qnpn13g2": first,
            "onoise_q.xdut.xpreamp.xstage.xq_in1.qnpn13g2_ib": first / 2,
            "onoise_n.xdut.xtail.xr_l_p.nr1_body thermal noise": second / 2,
            "onoise_n.xdut.xtail.xr_l_p.nr1": second,
            "onoise_spectrum": numpy.hypot(first, second)}


def test_flat_density_integrates_to_density_times_root_bandwidth():
    frequency = numpy.logspace(3, 9, 241)
    assert integrate(frequency, numpy.full(241, 1e-9)) == pytest.approx(1e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_shares_leave_out_parts_and_add_up_to_the_total():
    shares, total = device_shares(*read_raw(raw_text(spectra())))
    assert shares == pytest.approx({"q.xdut.xpreamp.xstage.xq_in1.qnpn13g2": 3e-6,
                                    "n.xdut.xtail.xr_l_p.nr1": 4e-6}, rel=1e-9)
    assert total == pytest.approx(5e-6, rel=1e-9)


def test_blocks_sum_in_quadrature_largest_first():
    shares = {"q.xdut.xpreamp.xstage.xq_in1.qnpn13g2": 3.0, "q.xdut.xpreamp.xstage.xq_in2.qnpn13g2": 4.0,
              "n.xdut.xtail.xr_l_p.nr1": 6.0, "rstrobe": 1.0}
    assert grouped(shares, 1) == [(6.0, "xtail"), (5.0, "xpreamp"), (1.0, "bench")]
    assert grouped(shares, 2) == [(6.0, "xtail"), (5.0, "xpreamp.xstage"), (1.0, "bench")]
    # The same shares in the other order give the same answer
    assert grouped(dict(reversed(shares.items())), 1) == grouped(shares, 1)


def test_garbled_or_short_files_fail():
    text = raw_text(spectra())
    with pytest.raises(BadInput):
        read_raw(text.replace("Values:", "Numbers:"))
    with pytest.raises(BadInput):
        read_raw(text.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(BadInput):
        read_raw(text.replace("\t4.000000000000000e-09", "\tfour", 1))
    columns = spectra()
    del columns["onoise_spectrum"]
    with pytest.raises(BadInput):
        device_shares(*read_raw(raw_text(columns)))


def run_main(tmp_path, monkeypatch, noise_uv):
    (tmp_path / "noise_spectra.raw").write_text(raw_text(spectra()))
    (tmp_path / "run.log").write_text(f"uv_per_ke = 1.0e+02\nnoise_uv = {noise_uv}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return noise_shares.main()


def test_main_passes_when_the_shares_match_ngspice_total(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, 5.0) == 0
    assert "50 e in quadrature" in capsys.readouterr().out


def test_main_fails_when_the_shares_miss_the_total(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, 7.0) == 1


def test_main_fails_without_the_spectra(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("uv_per_ke = 1.0e+02\nnoise_uv = 5.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_shares.main() == 1
