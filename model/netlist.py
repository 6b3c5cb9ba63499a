"""Couplings to vg read from the top level, so that the caps deck can simulate them at the corner."""

import re


class NetlistError(Exception):
    pass


def subckt_lines(text, name):
    """Element lines of subcircuit name, continuations joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
            continue
        if inside and words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    return lines


QUIET = ("avdd", "avss", "dvdd", "vcm", "0")


def couplings(text, node="vg", top="readout"):
    """(instance, other net, model, parameters) of every capacitor instance between node and a net
    that switches (supplies and vcm left out)."""
    found = []
    for line in subckt_lines(text, top):
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 4:
            continue
        nets, model = words[1:3], words[3]
        if model not in ("cparasitic", "cap_cmim") or node not in nets:
            continue
        other = nets[1] if nets[0] == node else nets[0]
        if other == node or other in QUIET:
            continue
        parameters = " ".join(words[4:])
        if not re.search(r"\b(c|w)=", parameters):
            raise NetlistError(f"{words[0]}: no value in '{line}'")
        found.append((words[0], other, model, parameters))
    return found
