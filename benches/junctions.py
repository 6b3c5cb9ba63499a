"""Junction areas of every MOS device in the netlist that the benches simulate.

The kit's MOS wrappers compute the source and drain areas from w and ng when as and ad are 0 or
absent, and take them as given otherwise (an extraction gives them). A device with as or ad given as
0 next to a non-zero one, or a negative or non-numeric area, would leave its junctions out, so the
leakage of power-down at 85 C would read low."""

import os
import re
import sys

MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class JunctionError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise JunctionError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def instances(text):
    """(name, parameters) of every MOS instance, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if MOS.match(word)]
        if not models:
            continue
        parameters = {}
        for word in words[words.index(models[0]) + 1:]:
            if "=" not in word:
                raise JunctionError(f"{words[0]}: cannot read '{word}'")
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
        found.append((words[0], parameters))
    return found


def missing(text):
    """Names of MOS instances whose junction areas the wrapper would not compute and that do not give
    them either."""
    bad = []
    for name, parameters in instances(text):
        if "w" not in parameters or "l" not in parameters:
            raise JunctionError(f"{name}: no w or l")
        areas = [value(parameters.get(key, "0")) for key in ("as", "ad")]
        if any(area < 0 for area in areas) or (min(areas) == 0 < max(areas)):
            bad.append(name)
    return bad


def main(path):
    with open(path) as handle:
        text = handle.read()
    found = instances(text)
    if not found:
        raise JunctionError(f"{path}: no MOS device")
    bad = missing(text)
    for name in bad:
        print(f"no junction areas: {name}")
    print(f"mos_devices = {len(found)}")
    print(f"devices_without_junctions = {len(bad)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"])
    except (JunctionError, OSError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
