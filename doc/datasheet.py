"""Writes doc/datasheet.md and its curves from a finished sign-off run (make datasheet)."""

import argparse
import csv
import datetime
import json
import os
import re
import string
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CYCLE = re.compile(r"^cycle (\d+): +(-?[\d.]+) mV in, +(-?[\d.]+) mV out, "
                   r"periods ([\d.]+), ([\d.]+) and ([\d.]+) us$")


class DatasheetError(Exception):
    pass


# inputs of a sign-off run

def read_json(path):
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: no such file, so the sign-off run is missing or incomplete")
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: unreadable ({error})") from None


def read_values(path):
    """Rows of signoff's values.csv as {row: [(where, value, netlist)]}."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} has no number ({line['value']})") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def corner_of(where):
    """The corner of a values.csv place, such as 'tt sample 3' or 'ss_cold dvdd=1.08 vdd=3.6'."""
    return where.split()[0]


def worst(values, spec):
    """The worst of several values against a row's limit: the largest for a max, the smallest for a min."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no value")
    if "max" in spec:
        return max(values)
    if "min" in spec:
        return min(values)
    raise DatasheetError(f"row {spec['name']} has no limit")


def read_cycles(path):
    """Converted inputs of the convert bench's post log: (in mV, out mV, offset, reference and signal
    periods in us) for each cycle. The converted value is taken from the full-precision figure lines
    (vx_in_mv, vx_out_mv), the periods from the cycle lines."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: no such file")
    periods = []
    figures = {"vx_in_mv": [], "vx_out_mv": []}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("cycle"):
                match = CYCLE.match(line)
                if not match:
                    raise DatasheetError(f"{path}: unparsed cycle line: {line}")
                periods.append(tuple(float(group) for group in match.groups()[3:]))
            name = line.split("=")[0].strip()
            if name in figures:
                try:
                    figures[name].append(float(line.split("=")[1]))
                except (IndexError, ValueError):
                    raise DatasheetError(f"{path}: unparsed figure line: {line}") from None
    if not periods:
        raise DatasheetError(f"{path}: no cycle lines")
    if not len(figures["vx_in_mv"]) == len(figures["vx_out_mv"]) == len(periods):
        raise DatasheetError(f"{path}: {len(periods)} cycle lines but {len(figures['vx_in_mv'])} inputs and "
                             f"{len(figures['vx_out_mv'])} outputs")
    return [(vin, vout) + period for vin, vout, period in zip(figures["vx_in_mv"], figures["vx_out_mv"], periods)]


def read_figures(path, names):
    """Figures printed as 'name = number' in a bench's log."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
            if match and match.group(1) in names:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: unparsed figure line: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {' '.join(missing)}")
    return figures


def read_columns(path, names):
    """Named columns of a wrdata table, read as the benches' own measurements read them."""
    try:
        return read_table(path, names)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


# tables

def unit_text(unit):
    if unit.startswith("u"):
        unit = "µ" + unit[1:]
    return unit.replace("Ohm", "Ω").replace("uVrms", "µVrms")


def limit_text(spec):
    unit = unit_text(spec.get("unit", ""))
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g} {unit}".strip())
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g} {unit}".strip())
    return ", ".join(parts)


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def source_of(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model, parameters from block simulations at the corner"
    if bench == "sequencer":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed sequencer, OpenROAD"
    if bench == "rules":
        return "drawn core (GDS)"
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"configured"}:
        return "extracted blocks"
    if "schematic" in netlists:
        return "transistors, some blocks from their schematic"
    raise DatasheetError(f"{spec['name']}: no source for netlists {sorted(netlists)}")


def row_cells(spec, rows, corners):
    """Figures of a row at each corner, the worst where a corner has several (samples, cases)."""
    cells = []
    for corner in corners:
        here = [value for where, value, _ in rows if corner_of(where) == corner]
        cells.append(number(worst(here, spec)) if here else "")
    return cells


def performance_table(specs, values, statuses, run):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Source | Status |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        rows = values.get(spec["name"], [])
        netlists = {netlist for _, _, netlist in rows}
        cells = row_cells(spec, rows, CORNERS) if rows else ["", "", ""]
        note = []
        if spec.get("samples"):
            note.append(f"{spec['samples']} mismatch samples")
        if spec.get("at"):
            note.append(", ".join(f"{key} {value}" for key, value in spec["at"].items()))
        name = spec["name"] + (f" ({'; '.join(note)})" if note else "")
        if spec.get("stretch"):
            name += ", stretch"
        status = statuses.get((run, spec["name"]), "printed only" if spec.get("stretch") else "not run")
        lines.append(f"| {name} | {limit_text(spec)} | {' | '.join(cells)} | "
                     f"{source_of(spec, netlists)} | {status} |")
    return "\n".join(lines)


def spec_statuses(report, run):
    statuses = {}
    for item in report["checks"]["spec"]["items"]:
        text = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        if item.get("pending"):
            text = "pending"
        statuses[(run, item["name"])] = text
    return statuses


def load_specs(config):
    """Rows of a configuration and of the files it includes, in order."""
    specs = []
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        specs += load_specs(data["include"])
    specs += data.get("spec", [])
    return specs


# the model

NOISE_TERMS = [("kt_c", "kT/C sampling, source included"), ("ota", "OTA at the crossings"),
               ("comparator", "comparator"), ("pump_white", "charge current, white"),
               ("pump_flicker", "charge current, flicker"), ("quantisation", "count quantisation, both clock edges")]


def load_models(build):
    models = {}
    for corner in CORNERS:
        model = read_json(os.path.join(build, "readout", "spec", "model", corner, "model.json"))
        for key in ("parameters", "segment_periods", "cycles", "noise_uv", "inputs_v", "deviation_ppm",
                    "model_period_s", "transistor_period_s", "noise_by_measurement_time_uv",
                    "measurement_slowest_s"):
            if key not in model:
                raise DatasheetError(f"the model's output at {corner} has no {key}")
        models[corner] = model
    return models


def segment_choice(models):
    """P and K, which every corner's model must have chosen alike."""
    choices = {(model["segment_periods"], model["cycles"]) for model in models.values()}
    if len(choices) != 1:
        raise DatasheetError(f"the corners chose different P and K: {sorted(choices)}")
    return choices.pop()


def parameter_table(models):
    rows = [("Cs", "pF", lambda p: p["c_s"] * 1e12), ("Cint", "pF", lambda p: p["c_int"] * 1e12),
            ("Offset charge Coff·avdd", "pC", lambda p: p["q_offset"] * 1e12),
            ("Load on vint", "pF", lambda p: p["c_load"] * 1e12),
            ("Ich, sink", "nA", lambda p: p["i_sink"] * 1e9), ("Ich, source", "nA", lambda p: p["i_source"] * 1e9),
            ("Hysteresis h at zero ramp rate", "mV", lambda p: p["h"] * 1e3), ("Delay per half", "µs", lambda p: p["delay"] * 1e6),
            ("Sampler switch Ron", "kΩ", lambda p: p["r_on"] * 1e-3),
            ("Integrator time constant", "µs", lambda p: p["tau_integrator"] * 1e6)]
    lines = ["| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, unit, pick in rows:
        cells = [number(pick(models[corner]["parameters"])) for corner in CORNERS]
        lines.append(f"| {name} ({unit}) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def noise_table(models):
    lines = ["| Term | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, name in NOISE_TERMS + [("total", "**total**")]:
        cells = []
        for corner in CORNERS:
            terms = models[corner]["noise_uv"]
            if key not in terms:
                raise DatasheetError(f"the model's noise at {corner} has no term {key}")
            cells.append(f"{terms[key]:.2f}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def period_table(models):
    lines = ["| Period | Source | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for key, name in (("offset", "offset"), ("signal_50mv", "signal at 50 mV")):
        for source, label in (("model_period_check_s", "model"), ("transistor_period_s", "transistors")):
            cells = [f"{models[corner][source][key] * 1e6:.2f} µs" for corner in CORNERS]
            lines.append(f"| {name} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# curves

def plot_conversion(cycles, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        inputs = np.array([cycle[0] for cycle in cycles[corner]])
        error = np.array([cycle[1] - cycle[0] for cycle in cycles[corner]]) * 1e3
        axes.plot(inputs, error, "o-", color=CORNER_COLOURS[corner], label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("input Vx (mV)")
    axes.set_ylabel("converted minus input (µV)")
    axes.set_title("Converted error before calibration, transistors (convert)")
    axes.legend()
    finish(figure, path)


def plot_loop(build, path):
    import matplotlib.pyplot as plt
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for corner in CORNERS:
        for position, style in (("vcm", "-"), ("inp", "--")):
            table = read_columns(os.path.join(build, "readout", "spec", "loop", corner, f"loop_{position}.txt"),
                                 ["frequency", "loop_db", "loop_deg"])
            label = f"{corner}, plate on {position}"
            gain.semilogx(table["frequency"], table["loop_db"], style, color=CORNER_COLOURS[corner], label=label)
            phase.semilogx(table["frequency"], table["loop_deg"], style, color=CORNER_COLOURS[corner])
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Integrator loop gain, extracted OTA (loop)")
    gain.legend(fontsize=7, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(figure, path)


def plot_startup(build, path):
    import matplotlib.pyplot as plt
    table = read_columns(os.path.join(build, "readout", "spec", "startup", "tt", "startup_together.txt"),
                         ["time", "osc", "avdd", "dvdd", "iref", "vint"])
    figure, axes = plt.subplots(figsize=(6, 3.4))
    time = table["time"] * 1e6
    axes.plot(time, table["avdd"], color="grey", label="avdd")
    axes.plot(time, table["vint"], color="tab:blue", label="vint")
    axes.plot(time, table["osc"], color="tab:orange", label="osc")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("V")
    axes.set_title("Power-up, supplies and iref together, tt (startup)")
    axes.legend(fontsize=8)
    finish(figure, path)


def plot_nonlinearity(models, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        model = models[corner]
        axes.plot(np.array(model["inputs_v"]) * 1e3, model["deviation_ppm"], ".-",
                  color=CORNER_COLOURS[corner], label=corner)
    axes.set_xlabel("input Vx (mV)")
    axes.set_ylabel("deviation (ppm of full scale)")
    axes.set_title("Nonlinearity after two-point calibration (model)")
    axes.legend()
    finish(figure, path)


def plot_noise_time(models, corner, path):
    import matplotlib.pyplot as plt
    table = models[corner]["noise_by_measurement_time_uv"]
    times = sorted(table, key=float)
    seconds = np.array([float(time) for time in times])
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for key, name in NOISE_TERMS + [("total", "total")]:
        axes.loglog(seconds * 1e3, [table[time][key] for time in times], "-" if key != "total" else "k-",
                    linewidth=1 if key != "total" else 2, label=name)
    axes.axhline(5, color="grey", linestyle=":", linewidth=1)
    axes.axvline(100, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("measurement time (ms)")
    axes.set_ylabel("input-referred noise (µVrms)")
    axes.set_title(f"Noise by term, {corner}, worse end of the range (model, estimate)")
    axes.legend(fontsize=7)
    finish(figure, path)


def plot_period(models, cycles, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        model = models[corner]
        colour = CORNER_COLOURS[corner]
        axes.plot(np.array(model["inputs_v"]) * 1e3, np.array(model["model_period_s"]) * 1e6, "-",
                  color=colour, label=f"{corner}, model")
        short = model["transistor_period_s"]
        axes.plot([0, 50], [short["offset"] * 1e6, short["signal_50mv"] * 1e6], "s", color=colour,
                  markerfacecolor="none", label=f"{corner}, transistors (model bench)")
        signal = [(cycle[0], cycle[4]) for cycle in cycles[corner]]
        axes.plot([vin for vin, _ in signal], [period for _, period in signal], "x", color=colour)
    axes.set_xlabel("input Vx (mV)")
    axes.set_ylabel("signal period (µs)")
    axes.set_title("Period against input: model lines, transistors marked (x: convert)")
    axes.legend(fontsize=7)
    finish(figure, path)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    import matplotlib.pyplot as plt
    plt.close(figure)


# the document

def describe_run(build):
    """Commit and time of the sign-off run that the datasheet reads."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(build, "readout", "report.json")),
                                            datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "-C", build, "describe", "--always"], check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "-C", build, "status", "--porcelain"], check=True,
                                capture_output=True, text=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return f"`make signoff` outside git, finished {stamp:%Y-%m-%d %H:%M} UTC"
    # the datasheet's own outputs do not make the run's tree dirty
    changed = [line[3:] for line in status if not is_output(line[3:])]
    if changed:
        commit += "-dirty"
    return f"`make signoff` at commit {commit}, finished {stamp:%Y-%m-%d %H:%M} UTC"


def is_output(path):
    name = os.path.basename(path)
    return path.startswith("doc/") and (name == "datasheet.md" or (name.startswith("curve_") and name.endswith(".png")))


def build_datasheet(build, out):
    import matplotlib
    matplotlib.use("Agg")

    readout_report = read_json(os.path.join(build, "readout", "report.json"))
    core_report = read_json(os.path.join(build, "core", "report.json"))
    values = {"readout": read_values(os.path.join(build, "readout", "spec", "values.csv")),
              "core": read_values(os.path.join(build, "core", "spec", "values.csv"))}
    statuses = spec_statuses(readout_report, "readout")
    statuses.update(spec_statuses(core_report, "core"))

    readout_specs = load_specs("signoff/readout.toml")
    core_specs = load_specs("signoff/core.toml")

    cycles = {corner: read_cycles(os.path.join(build, "readout", "spec", "convert", corner, "post.log"))
              for corner in CORNERS}
    plot_conversion(cycles, os.path.join(out, "curve_conversion.png"))
    plot_loop(build, os.path.join(out, "curve_loop_gain.png"))
    plot_startup(build, os.path.join(out, "curve_startup.png"))

    models = load_models(build)
    periods, repeats = segment_choice(models)
    noisiest = max(CORNERS, key=lambda corner: models[corner]["noise_uv"]["total"])
    plot_nonlinearity(models, os.path.join(out, "curve_nonlinearity.png"))
    plot_noise_time(models, noisiest, os.path.join(out, "curve_noise.png"))
    plot_period(models, cycles, os.path.join(out, "curve_period.png"))
    fields = {
        "run": describe_run(build),
        "readout_verdict": "SIGNOFF " + readout_report["verdict"],
        "core_verdict": "SIGNOFF " + core_report["verdict"],
        "readout_table": performance_table(readout_specs, values["readout"], statuses, "readout"),
        "core_table": performance_table(core_specs, values["core"], statuses, "core"),
        "cell_table": cell_table(core_report),
        "cell_pictures": cell_pictures(core_report),
        "conversion_table": conversion_table(cycles),
        "startup_text": startup_text(readout_specs, values["readout"]),
        "segment_text": segment_text(models, periods, repeats),
        "segment_p": str(periods),
        "parameter_table": parameter_table(models),
        "noise_table": noise_table(models),
        "period_table": period_table(models),
        "noisiest": noisiest,
        "noise_worst": f"{models[noisiest]['noise_uv']['total']:.2f}",
        "stretch_text": stretch_text(models[noisiest], noisiest),
        "pending_text": pending_text(statuses),
        "cycles_k": str(repeats),
        "margin_text": margin_text(values["readout"]),
        "largest_term": largest_term(models[noisiest]),
        "flow_text": flow_text(build),
        "logic_pins": "",
        "power_down_text": power_down_text(values["readout"], models),
    }
    with open(os.path.join(ROOT, "doc", "datasheet.md.in")) as handle:
        template = string.Template(handle.read())
    try:
        text = template.substitute(fields)
    except KeyError as error:
        raise DatasheetError(f"the template names {error}, which the generator does not fill") from None
    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write(text)


# MIM area of Cs (four 60.5 µm squares) and Cint (one 54.7 µm square), from spice/sampler.sp and
# spice/integrator_network.sp
SAMPLER_MIM_UM2 = 4 * 60.5 ** 2 + 54.7 ** 2


def stretch_text(model, corner):
    options = model.get("stretch_options")
    if not options:
        raise DatasheetError(f"the model's output at {corner} has no stretch_options")
    built = next((option for option in options if option["option"] == "as built"), None)
    if built is None:
        raise DatasheetError(f"the model's stretch options at {corner} have no 'as built' entry")
    lines = ["| Change | K | Noise in 100 ms |", "|---|---|---|"]
    for option in options:
        lines.append(f"| {option['option']} | {option['cycles']} | {option['noise_uv']:.2f} µVrms |")
    verdict = "is met" if built["noise_uv"] <= 2 else f"is not met ({built['noise_uv']:.2f} µVrms)"
    reaching = [option["option"] for option in options if option["noise_uv"] <= 2]
    first = (f"The first change in the table that reaches 2 µVrms is: {reaching[0]}." if reaching
             else "None of these changes reaches 2 µVrms.")
    return (f"The 2 µVrms stretch row {verdict}. The model at {corner}, with P = {model['segment_periods']} "
            f"and K fitted to 100 ms for each change, shows what it would take:\n\n" + "\n".join(lines) +
            f"\n\n{first} Every factor on Cs and Cint adds about {SAMPLER_MIM_UM2 / 1e6:.3f} mm² of MIM and "
            f"lengthens the period unless Ich grows with it, so fewer periods fit in 100 ms. Halving the "
            f"charge current's noise (its κ) or a faster count clock acts on one term alone. The OTA and "
            f"comparator terms hardly move, because their noise enters as Cint·vn and is referred to the "
            f"input through Cs, and the two grow together. A 40 MHz count clock is outside the "
            f"specification's 10 MHz bench clock.")


def flow_text(build):
    figures = read_figures(os.path.join(build, "readout", "spec", "flow", "tt", "command.log"),
                           ["routing_violations", "setup_slack_ns", "hold_slack_ns", "cells",
                            "cell_area_um2", "die_area_um2"])
    return (f"The kit's stock OpenROAD flow places and routes the logic in {figures['die_area_um2']:.0f} µm² "
            f"({figures['cells']:.0f} cells, {figures['cell_area_um2']:.0f} µm² of cells) with "
            f"{figures['routing_violations']:.0f} routing violations. Timed at the slow (1.08 V, 125 °C) and "
            f"fast (1.32 V, -40 °C) corners with a 5% derate, its worst setup slack is "
            f"{figures['setup_slack_ns']:.2f} ns and its worst hold slack {figures['hold_slack_ns']:.3f} ns "
            f"(flow bench).")


def pending_text(statuses):
    pending = sorted(name for (_, name), status in statuses.items() if status == "pending")
    if not pending:
        return "No row is pending."
    return f"The rows {', '.join(pending)} are pending, each listed in `signoff/pending` with its reason."


def margin_text(values):
    rows = values.get("phase_margin", [])
    if not rows:
        raise DatasheetError("the phase_margin row has no value")
    margins = [value for _, value, _ in rows]
    return (f"The phase margin, the lower of the two plate positions, is {min(margins):.1f} to "
            f"{max(margins):.1f}° over the three corners (loop bench).")


def largest_term(model):
    terms = model["noise_uv"]
    key, name = max(NOISE_TERMS, key=lambda term: terms[term[0]])
    return f"{name} ({terms[key]:.2f} µVrms)"


def segment_text(models, periods, repeats):
    slowest = max(model["measurement_slowest_s"] for model in models.values())
    return (f"The host sets P = {periods} and K = {repeats}, so a measurement of {6 * periods * repeats} "
            f"periods ({2 * periods * repeats} a phase) takes {slowest * 1e3:.1f} ms at the slowest corner "
            f"(every MIM at wcs, avdd 3.6 V and a charge current 5% low).")


def startup_text(specs, values):
    spec = next(spec for spec in specs if spec["name"] == "startup")
    rows = values.get("startup", [])
    if not rows:
        raise DatasheetError("the startup row has no value")
    numbers = [value for _, value, _ in rows]
    corners = sorted({corner_of(where) for where, _, _ in rows}, key=CORNERS.index)
    return (f"{min(numbers):.2f} to {worst(numbers, spec):.2f} periods after the last of its supplies and iref "
            f"arrives, over four cases (all together, iref 200 µs late, dvdd 200 µs late, and a wake after "
            f"2 ms of power-down) at "
            f"{', '.join(corners)} (startup bench, transistors).")


def row_values(values, name):
    rows = values.get(name, [])
    if not rows:
        raise DatasheetError(f"the {name} row has no value")
    return {corner_of(where): value for where, value, _ in rows}


def drawn_cells(core_report):
    """Names of the drawn cells, in the order of the core sign-off's LVS."""
    items = core_report.get("checks", {}).get("lvs", {}).get("items", [])
    names = [item["name"] for item in items]
    if not names:
        raise DatasheetError("the core sign-off has no LVS items")
    return names


def cell_table(core_report):
    figures = core_report.get("figures", {})
    statuses = {check: {item["name"]: item["status"] for item in core_report["checks"].get(check, {}).get("items", [])}
                for check in ("drc", "lvs")}
    lines = ["| Cell | Area | Wiring capacitance | DRC | LVS |", "|---|---|---|---|---|"]
    total = 0.0
    for name in drawn_cells(core_report):
        area, wiring = figures.get(f"{name}.area_um2"), figures.get(f"{name}.wiring_fF")
        if area is None or wiring is None:
            raise DatasheetError(f"the core sign-off has no area or wiring figure for {name}")
        total += area
        drc = "0 errors" if statuses["drc"].get(name) == "pass" else "not clean"
        lvs = "match" if statuses["lvs"].get(name) == "pass" else "no match"
        lines.append(f"| {name} | {area:.0f} µm² | {wiring:.0f} fF | {drc} | {lvs} |")
    lines.append(f"| all cells | {total:.0f} µm² | | | |")
    return "\n".join(lines)


def cell_pictures(core_report):
    names = [name for name in drawn_cells(core_report) if name not in ("ota", "comparator")]
    return "\n\n".join(f"![{name} layout]({name}_layout.png)" for name in names)


def power_down_text(values, models):
    """Power-down current by corner, wake, and the energy of one measurement with its wake-up at tt."""
    current = row_values(values, "pd_current")
    lost = row_values(values, "dvdd_loss_current")
    wake = row_values(values, "wake")
    supply = row_values(values, "supply_current")["tt"] * 1e-6
    model = models["tt"]
    avdd = model["parameters"]["avdd"]
    measurement = model["measurement_s"]
    wake_time = wake["tt"] * model["model_period_check_s"]["offset"]
    lines = ["| Corner | avdd current, pd high | avdd current, dvdd lost | Wake |", "|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in current or corner not in lost or corner not in wake:
            raise DatasheetError(f"power-down figures missing at {corner}")
        lines.append(f"| {corner} | {current[corner]:.1f} nA | {lost[corner]:.1f} nA | {wake[corner]:.2f} periods |")
    energy = avdd * supply * measurement
    wake_energy = avdd * supply * wake_time
    return ("\n".join(lines) + f"\n\nThe currents are read from a transient with iref still flowing into its "
            f"clamp (power_down bench), and wake is a case of the startup bench. At tt one measurement of "
            f"{measurement * 1e3:.1f} ms at {supply * 1e6:.1f} µA from {avdd:.1f} V takes {energy * 1e6:.1f} µJ, "
            f"and the wake-up before it, {wake['tt']:.2f} offset periods or {wake_time * 1e6:.0f} µs, "
            f"{wake_energy * 1e9:.0f} nJ more. Between measurements the readout draws "
            f"{current['tt']:.0f} nA from avdd.")


def conversion_table(cycles):
    lines = ["| Input | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    inputs = [cycle[0] for cycle in cycles[CORNERS[0]]]
    for index, vx in enumerate(inputs):
        cells = []
        for corner in CORNERS:
            vin, vout = cycles[corner][index][:2]
            if vin != vx:
                raise DatasheetError(f"{corner} converted {vin} mV where {CORNERS[0]} converted {vx} mV")
            cells.append(f"{vout:.3f} mV")
        lines.append(f"| {vx:g} mV | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder holding the readout and core sign-off runs")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    try:
        build_datasheet(arguments.build, arguments.out)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
