"""The subcircuits of a folder of hand-written SPICE files, as the scripts that count or probe them read them."""

from pathlib import Path


def read_instances(folder):
    """Return {name: (ports, [instance words])} for every .subckt in the folder's .spice files.

    Names and words are lower case, and an instance keeps its parameters (w=, l=) as words. Continuation
    lines are refused, because a folded instance line would lose a device or a parameter unseen.
    """
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise ValueError(f"no .spice files in {folder}")
    found = {}
    for path in paths:
        name, ports, body = None, [], []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].startswith("+"):
                raise ValueError(f"{path.name}: continuation line in {name or 'the top level'}: {line[:60]}")
            if words[0].lower() == ".subckt":
                if name:
                    raise ValueError(f"{path.name}: .subckt {words[1]} inside {name}")
                name, ports, body = words[1].lower(), [word.lower() for word in words[2:]], []
            elif words[0].lower() == ".ends" and name:
                found[name] = (ports, body)
                name = None
            elif name and words[0][0].lower() == "x":
                body.append([word.lower() for word in words])
        if name:
            raise ValueError(f"{path.name}: no .ends for {name}")
    return found
