"""Each device's share of the ENC from the integrated noise that the enc bench writes."""

import math
import os
import re
import sys
from pathlib import Path

from .figures import NUMBER, BadInput, need, read_values

SHOWN = 15


def device_totals(text):
    """Return {device: output noise in V rms} from the onoise_total_DEVICE lines, leaving out their parts."""
    found = {name: float(value) for name, value in re.findall(rf"(?m)^\s*onoise_total_(\S+)\s*=\s*({NUMBER})\s*$", text)}
    if not found:
        raise BadInput("the noise file lists no device")
    # A part of a device's noise is named as the device plus a suffix, so a name that extends another is a part.
    return {name: value for name, value in found.items()
            if not any(name != other and name.startswith(other + "_") for other in found)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log, shares = folder / "run.log", folder / "noise_shares.txt"
        if not shares.exists():
            raise BadInput(f"{shares} is missing")
        (uv_per_ke,) = need(read_values(log.read_text() if log.exists() else ""), "uv_per_ke")
        volts_per_e = uv_per_ke * 1e-9
        totals = device_totals(shares.read_text())
    except BadInput as error:
        print(f"error: noise shares: {error}")
        return 1
    electrons = sorted(((value / volts_per_e, name) for name, value in totals.items()), reverse=True)
    quadrature = math.sqrt(sum(share ** 2 for share, _ in electrons))
    print(f"noise shares of {len(electrons)} devices, {quadrature:.0f} e in quadrature:")
    for share, name in electrons[:SHOWN]:
        print(f"  {share:8.0f} e  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
