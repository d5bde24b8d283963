"""Linearity fit over the six charges of the linearity bench."""

import os
import sys
from pathlib import Path

from .figures import BadInput, need, nonlinearity, numbered, read_values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_values((folder / "run.log").read_text() if (folder / "run.log").exists() else "")
        charges, amplitudes = numbered(values, "lin_q"), numbered(values, "lin_a")
        (full_scale,) = need(values, "lin_fs")
        print(f"fitting {len(charges)} pulses against a full scale of {full_scale * 1e3:.0f} mV")
        percent, slope = nonlinearity(charges, amplitudes, full_scale)
    except BadInput as error:
        print(f"error: linearity: {error}")
        return 1
    print(f"lin_gain_mv_fc = {slope * 1e3:.5g}")
    print(f"nonlin_pct = {percent:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
