"""Plot shp and out from a run of the channel bench."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from scripts.vce_probes import channel_words


def netlists():
    """Say which blocks the run took from their layout, and at which commit."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    return f"{channel_words()}, {head or 'no commit'}"


def main(folder, picture):
    found = sorted(Path(folder).rglob("channel_wave.txt"))
    if not found:
        print(f"error: no channel_wave.txt under {folder}")
        return 1
    print(f"plotting {found[0]}")
    data = numpy.loadtxt(found[0])
    if data.ndim != 2 or data.shape[1] < 4:
        print(f"error: {found[0]} does not hold time, shp, time, out")
        return 1
    time_us = data[:, 0] * 1e6
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5), sharex=False)
    axes[0].plot(time_us, data[:, 1], label="shp")
    axes[0].plot(time_us, data[:, 3], label="out")
    axes[0].set_ylabel("V")
    axes[0].set_title(f"Channel from power-up, 75 fC, high range, tt ({netlists()})")
    axes[0].legend(loc="upper left")
    # Zoom on the signal pulse, the largest excursion of shp in the last quarter of the record
    late = time_us > time_us[-1] * 0.75
    peak_us = time_us[late][numpy.argmax(data[late, 1])]
    window = (time_us > peak_us - 0.3) & (time_us < peak_us + 0.9)
    axes[1].plot(time_us[window], data[window, 1], label="shp")
    axes[1].plot(time_us[window], data[window, 3], label="out")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else print("usage: plot_channel FOLDER PICTURE") or 2)
