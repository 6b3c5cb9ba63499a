"""Runs benches/bias_loops.sp with the bias block's loops broken by probes at the gates they drive."""

import os
import subprocess
import sys

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "bias_loops.sp")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Each loop is broken at the gate of the one device that the driving net feeds and whose drain
# closes the loop. A drawn block has no probes of its own, so the same cut serves the schematic
# and the extraction.
#        probe  driving net  drain    gate node
PROBES = [("p", "vbp_ref", "d_p", "rp_gate"),
          ("n", "vbn_ref", "d_n", "rn_gate"),
          ("c", "vcn", "iref", "inc_gate")]


class ProbeError(Exception):
    pass


def joined(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed(text, cell="bias", probes=PROBES):
    """The netlist with each probe's device gate moved to its own node, a zero volt source from the
    driving net to that node and a zero current source into it."""
    lines = joined(text)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ProbeError(f"{len(starts)} definitions of .subckt {cell}")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ProbeError(f".subckt {cell} has no .ends")

    added = []
    for name, driver, drain, gate in probes:
        hits = []
        for k in range(start + 1, end):
            words = lines[k].split()
            if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in MOS:
                if words[2] == driver and drain in (words[1], words[3]):
                    hits.append(k)
        if len(hits) != 1:
            raise ProbeError(f"{len(hits)} devices in {cell} with the gate on {driver} and a drain on {drain}")
        words = lines[hits[0]].split()
        words[2] = gate
        lines[hits[0]] = " ".join(words)
        added += [f"vloop_{name} {driver} {gate} 0", f"iloop_{name} avss {gate} 0"]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ProbeError(f"not set: {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = probed(handle.read())
    with open(os.path.join(folder, "cells_probed.spice"), "w") as handle:
        handle.write(cells)
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, "bias_loops.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include cells_probed.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    if done.returncode:
        raise ProbeError(f"ngspice exited with {done.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
