"""Tail residual and undershoot of the tail bench."""

import os
import sys
from pathlib import Path

from .figures import BadInput, need, read_values, read_wave, tail_figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_values((folder / "run.log").read_text() if (folder / "run.log").exists() else "")
        (start,) = need(values, "tail_start")
        time, shp = read_wave(folder / "tail_shp.txt")
        print(f"reading {len(time)} points of shp from {time[0] * 1e6:.3g} to {time[-1] * 1e6:.3g} us")
        found = tail_figures(time, shp, start)
    except BadInput as error:
        print(f"error: tail: {error}")
        return 1
    print(f"tail_peak_mv = {found['height_v'] * 1e3:.5g}")
    print(f"undershoot_pct = {found['undershoot_pct']:.5g}")
    print(f"resid_pct = {found['resid_pct']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
