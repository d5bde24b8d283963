"""Each device's share of the ENC, integrated from the spectra that the enc bench writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy

from .figures import BadInput, need, read_values

SHOWN = 15
# The shares must add up in quadrature to ngspice's own integrated total
TOLERANCE = 0.01


def read_raw(text):
    """Return (names, values) from an ASCII rawfile, values as an array of points by variables."""
    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise BadInput("the noise file has no Values section")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    if not count or not points:
        raise BadInput("the noise file does not give its number of variables and points")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"(?m)^\t(\d+)\t([^\t\n]+)\t", header.partition("\nVariables:\n")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise BadInput(f"the noise file lists {len(names)} variables, not 0 to {count - 1}")
    words = body.split()
    if len(words) != points * (count + 1):
        raise BadInput(f"the noise file holds {len(words)} numbers, not {points} points of {count} variables")
    try:
        table = numpy.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BadInput("the noise file holds a value that is not a number") from None
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise BadInput("the noise file's points are not numbered in order")
    return [name for _, name in names], table[:, 1:]


def integrate(frequency, density):
    """Return the rms value of a noise density in V/rtHz over the frequency points."""
    power = numpy.square(density)
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) * numpy.diff(frequency)) / 2))


def device_shares(names, values):
    """Return ({device: rms output noise}, rms of onoise_spectrum), leaving out the parts of each device."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BadInput("the noise file has no frequency or onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    if len(frequency) < 10 or numpy.any(numpy.diff(frequency) <= 0) or not numpy.all(numpy.isfinite(values)):
        raise BadInput("the noise file's frequencies do not rise or its values are not finite")
    devices = {name[len("onoise_"):]: index for index, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not devices:
        raise BadInput("the noise file lists no device")
    # A part of a device's noise is named as the device plus a suffix, so a name that extends another is a part.
    shares = {name: integrate(frequency, values[:, index]) for name, index in devices.items()
              if not any(name != other and name.startswith(other + "_") for other in devices)}
    return shares, integrate(frequency, values[:, names.index("onoise_spectrum")])


def block_of(device, depth):
    """Return the subcircuit path of a device below the channel, to the given depth (xpreamp.xstage).

    A kit device is named TYPE.PATH.INSTANCE.MODEL, so its subcircuit is PATH.
    """
    path = device.split(".")[1:-2]
    if path[:1] == ["xdut"]:
        path = path[1:]
    return ".".join(path[:depth]) or "bench"


def grouped(shares, depth):
    """Return [(rms, block)] of the shares summed in quadrature by block, largest first."""
    blocks = {}
    for device, value in shares.items():
        block = block_of(device, depth)
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    return sorted(((math.sqrt(value), block) for block, value in blocks.items()), reverse=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log, spectra = folder / "run.log", folder / "noise_spectra.raw"
        if not spectra.exists():
            raise BadInput(f"{spectra} is missing")
        uv_per_ke, noise_uv = need(read_values(log.read_text() if log.exists() else ""), "uv_per_ke", "noise_uv")
        print(f"reading {spectra.name}")
        shares, spectrum_total = device_shares(*read_raw(spectra.read_text()))
    except BadInput as error:
        print(f"error: noise shares: {error}")
        return 1

    # Check the sum against ngspice's total
    volts_per_e = uv_per_ke * 1e-9
    quadrature = math.sqrt(sum(value ** 2 for value in shares.values()))
    total = noise_uv * 1e-6
    print(f"{len(shares)} devices, {quadrature / volts_per_e:.0f} e in quadrature, "
          f"onoise_total {total / volts_per_e:.0f} e, onoise_spectrum {spectrum_total / volts_per_e:.0f} e")
    if abs(quadrature / total - 1) > TOLERANCE:
        print(f"error: noise shares: the shares add up to {quadrature * 1e6:.2f} uV against {noise_uv:.2f} uV")
        return 1

    # Print the largest devices and the blocks
    print("largest devices:")
    for value, name in sorted(((value, name) for name, value in shares.items()), reverse=True)[:SHOWN]:
        print(f"  {value / volts_per_e:8.0f} e  {name}")
    for depth in (1, 2):
        print(f"by block, depth {depth}:")
        for value, block in grouped(shares, depth):
            if value / volts_per_e >= 1:
                print(f"  {value / volts_per_e:8.0f} e  {block}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
