"""Area of cap_cmim in the channel, block by block, from the subcircuits in circuits/."""

import re
import sys

from .subcircuits import read_instances

LIMIT_UM2 = 10000.0
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def length_um(text):
    """Return a length in um from a SPICE value such as 25.8u or 400n."""
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u|n|m)?", text.lower())
    if not found:
        raise ValueError(f"cannot read the length {text!r}")
    return float(found.group(1)) * SCALE[found.group(2) or ""]


def read_subcircuits(folder):
    """Return {name: {"mim": um2 of its own cap_cmim, "instances": [subcircuit names]}}."""
    found = {}
    for name, (_, body) in read_instances(folder).items():
        found[name] = {"mim": 0.0, "instances": []}
        for words in body:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1]
            line = " ".join(words)
            if model == "cap_cmim":
                if "w" not in params or "l" not in params:
                    raise ValueError(f"cap_cmim without w and l in {name}: {line[:60]}")
                if "m" in params:
                    raise ValueError(f"cap_cmim with m in {name}: {line[:60]}")
                found[name]["mim"] += length_um(params["w"]) * length_um(params["l"])
            else:
                found[name]["instances"].append(model)
    return found


def total_mim(subcircuits, name):
    """Return the cap_cmim area under one subcircuit, every instance counted."""
    cell = subcircuits[name]
    return cell["mim"] + sum(total_mim(subcircuits, child) for child in cell["instances"] if child in subcircuits)


def block_areas(subcircuits, top="channel"):
    """Return [(block, um2)] for each instance line of the top subcircuit, and the top's own area last."""
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top}")
    rows = [(child, total_mim(subcircuits, child)) for child in subcircuits[top]["instances"] if child in subcircuits]
    return rows + [(top, total_mim(subcircuits, top))]


def main(folder="circuits"):
    print(f"reading cap_cmim of {folder}/*.spice")
    rows = block_areas(read_subcircuits(folder))
    for block, area in rows:
        print(f"{block:16s} {area:9.0f} um2")
    total = rows[-1][1]
    print(f"mim_area_um2 = {total:.0f}")
    if total >= LIMIT_UM2:
        print(f"error: the channel holds {total:.0f} um2 of cap_cmim, not below {LIMIT_UM2:.0f}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
