"""A lone rppd must make thermal noise in .noise, or every ENC figure reads low."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from scripts.figures import read_values

BOLTZMANN = 1.380649e-23
CASE = Path(__file__).parent / "cases" / "rppd_noise.sp"


def test_rppd_gives_4ktr(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert kit.is_dir(), f"no IHP SG13G2 ngspice folder at {kit}"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    deck = tmp_path / "rppd_noise.sp"
    deck.write_text(CASE.read_text().replace("MODELS", str(kit / "models")))
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout[-2000:]
    values = read_values(done.stdout)
    assert "density" in values and "resistance" in values, done.stdout[-2000:]
    resistance, density = values["resistance"], values["density"]
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    print(f"rppd of {resistance:.0f} ohm: {density * 1e9:.3f} nV/rtHz, 4kTR gives {expected * 1e9:.3f}")
    assert 9e3 < resistance < 11e3
    assert density == pytest.approx(expected, rel=0.02)
