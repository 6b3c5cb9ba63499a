#!/usr/bin/env python3
"""Merges the parallel fingers of a Magic-extracted netlist into one multi-finger device each.

Magic extracts every finger of the drawn core as its own transistor, which makes the whole-circuit
transient about 1.75 times slower than the schematic. Fingers with the same drain and source (in
either order), gate, bulk, model, width and length are one device with ng fingers, the summed width
and the summed junction areas and perimeters. Capacitors and every other line pass unchanged.
"""

import re
import sys

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MODELS:
        return None
    drain, gate, source, bulk, model = words[1:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word} in: {line}")
        key, text = word.split("=", 1)
        parameters[key] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    numbers = {key: value(parameters[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
    numbers["ng"] = int(parameters.get("ng", "1"))
    if drain > source:
        drain, source = source, drain
        numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
        numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
    width = round(numbers["w"] / numbers["ng"] * 1e9)
    key = (drain, gate, source, bulk, model, width, round(numbers["l"] * 1e9))
    return key, numbers


def merge(lines):
    groups = {}
    kept = []
    header = None
    for line in lines:
        if line.startswith(("X", "x")):
            device = parse_device(line)
            if device is not None:
                key, numbers = device
                groups.setdefault(key, []).append(numbers)
                continue
        if line.lower().startswith(".subckt"):
            if header is not None:
                raise NetlistError("more than one subcircuit")
            header = len(kept)
        kept.append(line)
    if header is None:
        raise NetlistError("no subcircuit")
    if not groups:
        raise NetlistError("no transistor")

    merged = []
    for number, (key, fingers) in enumerate(groups.items()):
        drain, gate, source, bulk, model = key[:5]
        total = {name: sum(finger[name] for finger in fingers) for name in ("w", "ad", "as", "pd", "ps", "ng")}
        merged.append(f"XM{number} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} "
                      f"l={fingers[0]['l']:.6g} ng={total['ng']} ad={total['ad']:.6g} as={total['as']:.6g} "
                      f"pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")
    return kept[:header + 1] + merged + kept[header + 1:]


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED")
        return 2
    try:
        with open(arguments[0]) as handle:
            lines = handle.read().splitlines()
        result = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}")
        return 1
    with open(arguments[1], "w") as handle:
        handle.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
