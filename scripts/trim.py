"""Trim bench."""

import os
import re
import sys
from pathlib import Path

from scripts.figures import BadInput, need, read_values
from scripts.model import channel_subcircuit, run_spice
from scripts.trim_search import TABLE, UNIT_CODE, corner_code

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PULSE = BENCHES / "pulse.sp"


def set_parameter(text, name, value):
    """Set the one .param line of name in an include's text."""
    pattern = rf"(?m)^\.param\s+{re.escape(name)}\s*=.*$"
    if len(re.findall(pattern, text)) != 1:
        raise BadInput(f"benches/setup.inc does not set {name} on exactly one line")
    return re.sub(pattern, f".param {name} = {value}", text)


def pulse_deck(header, netlist, vdd, range_hi, code):
    """The pulse bench's deck at one code and range, on the sign-off's netlists for the corner.

    The sign-off's header sets the corner's models, temperature and options.
    """
    setup = (BENCHES / "setup.inc").read_text()
    for name, value in (("vdd", vdd), ("range_hi", range_hi), ("trim_code", code)):
        setup = set_parameter(setup, name, value)
    replaced = {
        "../circuits/channel.spice": f".include {header}\n.include {netlist}\n{channel_subcircuit()}",
        "setup.inc": setup,
        "steady.inc": (BENCHES / "steady.inc").read_text(),
        "steady_check.inc": (BENCHES / "steady_check.inc").read_text(),
    }
    lines = [f"Klostrip trim: pulse at code {code}, {'high' if range_hi else 'low'} range"]
    for line in PULSE.read_text().splitlines()[1:]:
        found = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if found:
            if found.group(1) not in replaced:
                raise BadInput(f"benches/pulse.sp includes {found.group(1)}, which the trim bench does not replace")
            lines.append(replaced[found.group(1)].rstrip())
        else:
            lines.append(line)
        # Keep ngspice on one thread, as the sign-off's own runs are
        if line.strip().lower() == ".control":
            lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def measure(folder, header, netlist, vdd, range_hi, code):
    """Run one pulse deck and return its peaking time and gain."""
    name = f"pulse_code{code}_{'high' if range_hi else 'low'}"
    log = run_spice(pulse_deck(header, netlist, vdd, range_hi, code), folder, name)
    tpeak_ns, gain_mv_fc = need(read_values(log), "tpeak_ns", "gain_mv_fc")
    print(f"{name}: {tpeak_ns:.2f} ns, {gain_mv_fc:.4f} mV/fC", flush=True)
    return tpeak_ns, gain_mv_fc


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"error: trim: {missing} is not set; run this through signoff")
        return 1

    try:
        code = corner_code(ROOT / TABLE, corner)
        print(f"trim at {corner}, {vdd:g} V, {temp:g} C: code {code} from {TABLE}", flush=True)
        tpeak_high, gain_high = measure(folder, header, netlist, vdd, 1, code)
        tpeak_low, _ = measure(folder, header, netlist, vdd, 0, code)
        # At the unit code the code's own high-range run is the unit run, so it is not repeated
        gain_unit = gain_high if code == UNIT_CODE else measure(folder, header, netlist, vdd, 1, UNIT_CODE)[1]
    except BadInput as problem:
        print(f"error: trim: {problem}")
        return 1

    print(f"code = {code}")
    print(f"tpeak_high_ns = {tpeak_high:.4f}")
    print(f"tpeak_low_ns = {tpeak_low:.4f}")
    print(f"gain_ratio = {gain_high / gain_unit:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
