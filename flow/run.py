#!/usr/bin/env python3
"""Stock OpenROAD flow of the sequencer on ihp-sg13g2, then sign-off timing at its slow and fast corners."""

import os
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, FLOW)
from reports import FlowError, metrics, most_unchecked, routing_violations, worst_slacks  # noqa: E402

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 20
STA_MINUTES = 5


def run(command, log, env=None, cwd=None, minutes=5):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                timeout=60 * minutes)
    if result.returncode:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(folder, exist_ok=True)

    # a fresh run, so that make rebuilds every step
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(folder, part), ignore_errors=True)

    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         f"DESIGN_CONFIG={FLOW}/config.mk", f"FLOW_DIR={FLOW}", f"SOURCE_DIR={ROOT}/rtl", f"WORK_HOME={folder}"],
        os.path.join(folder, "flow.log"), cwd=folder, minutes=FLOW_MINUTES)

    results = os.path.join(folder, "results", "ihp-sg13g2", "sequencer", "base")
    logs = os.path.join(folder, "logs", "ihp-sg13g2", "sequencer", "base")
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")

    # each corner in its own openroad run
    reports = []
    unchecked = []
    for corner, liberty in LIBERTY.items():
        slacks = os.path.join(folder, f"slack_{corner}.txt")
        counts = os.path.join(folder, f"unchecked_{corner}.txt")
        env = dict(os.environ, FLOW_RESULTS=results, FLOW_LIBERTY=os.path.join(platform, "lib", liberty),
                   FLOW_CORNER=corner, FLOW_SDC=os.path.join(FLOW, "constraint.sdc"), FLOW_SLACKS=slacks,
                   FLOW_UNCHECKED=counts)
        for path in (slacks, counts):
            if os.path.exists(path):
                os.remove(path)
        run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "sta.tcl")],
            os.path.join(folder, f"sta_{corner}.log"), env=env, cwd=folder, minutes=STA_MINUTES)
        reports.append(read(slacks))
        unchecked.append(read(counts))

    violations = routing_violations(read(os.path.join(logs, "5_2_route.json")))
    setup, hold = worst_slacks(reports)
    unclocked, unconstrained = most_unchecked(unchecked)
    design = metrics(read(os.path.join(logs, "6_report.json")),
                     ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                      "finish__design__die__area"])

    print(f"routing_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"unclocked_pins = {unclocked}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"cells = {int(design['finish__design__instance__count__stdcell'])}")
    print(f"cell_area_um2 = {design['finish__design__instance__area__stdcell']:.1f}")
    print(f"die_area_um2 = {design['finish__design__die__area']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
