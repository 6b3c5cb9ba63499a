"""Command bench of the model: block simulations at the corner, the model, and a short transistor run."""

import dataclasses
import json
import math
import os
import sys

import numpy as np

from benches import convert_measure

from . import errors, noise, oscillator, plate, spice, stretch, transistor
from .netlist import couplings, subckt_lines
from .period import half_period

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASUREMENT = 0.1            # s
SEGMENT_PERIODS = range(1, 17)   # legal P of the sequencer
CYCLES_MAX = 255                 # legal K
# The datasheet's P, one for every corner, since the host cannot know its corner. Noise is flat from
# P = 6 to 8; P = 8 is the best at tt and ff_hot and within 0.2% of the best at ss_cold. The bench fails
# when this P is more than SETTING_MARGIN noisier than the corner's own best.
SEGMENT_SETTING = 8
SETTING_MARGIN = 1.02
# P and K are sized for this mean period of a full-scale cycle at the slowest corner, so that every
# corner picks them from the same table. The bench fails when its own estimate of that period is
# longer (it gives 131.5 to 134 us at the three corners).
SLOWEST_PERIOD = 135e-6
MEASUREMENT_TIMES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # the kit's cap_cmim corners
SLOWEST_CURRENT_MARGIN = 1.05
AVDD_MAX = 3.6
RAMP_OVERSHOOT = 0.1         # V past each threshold in the ramp deck
# The pump's current takes some 30 us to reach its full value after the reset (ss_cold), which costs
# the first half of the ramp deck about 0.08 V. Its first half is made this much longer.
RAMP_STARTUP = 10e-6
PHASE_OF_NET = {"s_in": "signal", "s_ref": "reference"}
READOUT_INPUT = 50e-3         # V, the thermopile of the readout deck


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def base_values(env):
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
            "DIR": env["SIGNOFF_DIR"]}


def coupling_lines(readout_text):
    """Deck lines that drive each net coupled to vg at the top level, and the runs that measure them."""
    lines, runs, phases = [], [], {}
    for instance, net, model, parameters in couplings(readout_text):
        lines.append(f"vk_{net} k_{net} 0 dc 0 ac 0")
        lines.append(f"{instance} k_{net} vg_k {model} {parameters}")
        runs += [f"alter vk_{net} acmag = 1", "ac lin 1 10k 10k",
                 "let coupling = imag(i(vvg_k))/omega", f'echo "result couple_{net} = $&coupling"',
                 f"alter vk_{net} acmag = 0"]
        if net.endswith("_b"):
            raise spice.SimulationError(f"{instance}: a complement line couples to vg; the model has no sign for it")
        phases[net] = PHASE_OF_NET.get(net, "both")
    return "\n".join(lines), "\n".join(runs), phases


def ota_noise_sum(netlist_text):
    """ngspice lines that add up the output noise of every OTA device in the loop deck."""
    lines = []
    for line in subckt_lines(netlist_text, "ota"):
        words = line.split()
        models = [word for word in words if word.startswith("sg13_hv_")]
        if words[0].lower().startswith("x") and models:
            lines.append(f"let ota = ota + onoise_n.xint.xota.{words[0].lower()}.n{models[0]}^2")
    if not lines:
        raise spice.SimulationError("no OTA devices found in the cell netlist")
    return "\n  ".join(lines)


def comparator_ramp(slope, start, low=1.05, high=1.35):
    """PWL of vin: a hold, up and down at the full rate, then up and down at half of it."""
    points, time = [(0.0, low), (start, low)], start
    for rate in (slope, slope / 2):
        time += (high - low) / rate
        points.append((time, high))
        time += (high - low) / rate
        points.append((time, low))
    points.append((time + 5e-6, low))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points), time + 5e-6


def comparator_thresholds(v_up_fast, v_down_fast, v_up_slow, v_down_slow, slope_fast, slope_slow):
    """(h, delay_up, delay_down) from the thresholds seen at two ramp rates: V(S) = V0 +/- S*td."""
    delay_up = (v_up_fast - v_up_slow) / (slope_fast - slope_slow)
    delay_down = (v_down_slow - v_down_fast) / (slope_fast - slope_slow)
    if delay_up <= 0 or delay_down <= 0:
        raise spice.SimulationError("the comparator's thresholds do not move out with the ramp rate")
    up = v_up_slow - slope_slow * delay_up
    down = v_down_slow + slope_slow * delay_down
    if up <= down:
        raise spice.SimulationError("no hysteresis")
    return (up - down) / 2, delay_up, delay_down


def ramp_schedule(i_sink, i_source, c_int, q_offset, v_up, v_down, vcm=1.2, release=40e-6,
                  overshoot=RAMP_OVERSHOOT, startup=RAMP_STARTUP):
    """Deck values of the ramp deck: a sink half from the reset, a source half and a sink half, each
    running overshoot past the threshold that would end it, so that vint falls through v_down in
    the second half and rises through v_up in the third, a whole half after the dump that began it.
    The first half is startup longer. A pump that is at full current at once takes vint that much
    further in it, so the later halves run on by the same distance, and the crossings keep a whole
    overshoot of margin either way."""
    jump = q_offset / c_int
    sink, source = i_sink / c_int, i_source / c_int
    if min(jump, sink, source) <= 0 or v_up <= v_down:
        raise spice.SimulationError("the ramp deck needs positive currents, dump and hysteresis")
    first = release + startup + (v_up + overshoot - (vcm - jump)) / sink
    excess = startup * sink
    second = first + (v_up + overshoot + excess + jump - (v_down - overshoot)) / source
    stop = second + (v_up + overshoot + excess - (v_down - overshoot - jump)) / sink
    edge = 20e-9
    cmp = [(0.0, 0), (first, 0), (first + edge, 1), (second, 1), (second + edge, 0), (stop, 0)]
    return {"RELEASE": f"{release:.9g}", "RELEASE_END": f"{release + edge:.9g}",
            "CMP": " ".join(f"{t:.9g} {'{vdd}' if high else 0}" for t, high in cmp),
            "AFTER_FIRST": f"{first:.9g}", "AFTER_SECOND": f"{second:.9g}", "TSTOP": f"{stop:.9g}",
            "V_UP": f"{v_up:.6g}", "V_DOWN": f"{v_down:.6g}"}


def virtual_ground_errors(error_bottom, error_top):
    """(e_bottom, e_top) after checking their signs: the OTA needs vg above vcm on the falling ramp
    and below it on the rising one, so anything else is a swapped edge or a broken loop."""
    if not error_bottom > 0 > error_top:
        raise spice.SimulationError(f"vg is {error_bottom * 1e3:.3f} mV off vcm on the falling ramp and "
                                    f"{error_top * 1e3:.3f} mV on the rising one; expected above, then below")
    return error_bottom, error_top


def settling_tau(frequency, gain):
    """Time constant of vint's response to a dump, 1/(2*pi*f3dB) of its gain against an ideal integrator."""
    gain = np.asarray(gain) / gain[0]
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise spice.SimulationError("the integrator's response never falls 3 dB")
    k = below[0]
    share = (gain[k - 1] - 1 / math.sqrt(2)) / (gain[k - 1] - gain[k])
    f3 = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    return 1 / (2 * math.pi * f3)


def simulate(env, cpu):
    """Every block simulation, the parameters and spectra they give, and the transistor periods."""
    folder = env["SIGNOFF_DIR"]
    values = base_values(env)
    with open(os.path.join(ROOT, "spice", "readout.sp")) as handle:
        lines, runs, phases = coupling_lines(handle.read())
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist_text = handle.read()

    caps, cpu["caps"] = spice.run("caps", dict(values, COUPLINGS=lines, COUPLING_RUNS=runs), folder,
                                  ["cint", "cl_total", "coff", "cvg_network", "cvg_sampler", "cs", "cs_high",
                                   "cplate_total", "ron", "leak_vg", "leak_plate", "leak_plate_high", "cgate_n",
                                   "cgate_p"]
                                  + [f"couple_{net}" for net in phases])
    pump, cpu["pump"] = spice.run("pump", values, folder,
                                  ["ich_sink", "ich_source", "dump_fall", "dump_rise", "osc_high"])
    if pump["dump_fall"] * pump["dump_rise"] >= 0:
        raise spice.SimulationError("the two osc_hv edges dump charge of the same sign")

    slope = 0.5 * (pump["ich_sink"] + pump["ich_source"]) / caps["cint"]
    ramp, stop = comparator_ramp(slope, 30e-6)
    comparator, cpu["comparator"] = spice.run(
        "comparator", dict(values, RAMP=ramp, TSTOP=f"{stop:.9g}", TMAX="20n", TSTART="25u"), folder,
        ["v_up_fast", "v_down_fast", "v_up_slow", "v_down_slow"])
    h, delay_up, delay_down = comparator_thresholds(comparator["v_up_fast"], comparator["v_down_fast"],
                                                    comparator["v_up_slow"], comparator["v_down_slow"],
                                                    slope, slope / 2)

    ramp_values = ramp_schedule(pump["ich_sink"], pump["ich_source"], caps["cint"],
                                0.5 * (abs(pump["dump_fall"]) + abs(pump["dump_rise"])),
                                comparator["v_up_fast"], comparator["v_down_fast"])
    ramp, cpu["ramp"] = spice.run("ramp", dict(values, **ramp_values), folder, ["vg_error_bottom", "vg_error_top"])
    error_bottom, error_top = virtual_ground_errors(ramp["vg_error_bottom"], ramp["vg_error_top"])

    loop, cpu["loop"] = spice.run("loop", dict(values, CINT=caps["cint"], OTA_SUM=ota_noise_sum(netlist_text)),
                                  folder, ["ota_current", "offset_vcm", "offset_inp", "slew_sink", "slew_source"])
    if min(loop["slew_sink"], loop["slew_source"]) <= 0:
        raise spice.SimulationError(f"the OTA's output current at 0.2 V off balance has the wrong sign: sink "
                                    f"{loop['slew_sink']:g} A, source {loop['slew_source']:g} A")
    taus, ota_density = [], []
    for position in ("vcm", "inp"):
        response = spice.read_columns(os.path.join(folder, f"loop_response_{position}.txt"), ["frequency", "gain"])
        taus.append(settling_tau(response["frequency"], response["gain"]))
        spectrum = spice.read_columns(os.path.join(folder, f"loop_noise_{position}.txt"), ["frequency", "total", "ota"])
        ota_density.append(spectrum["ota"])
    pump_spectra = [spice.read_columns(os.path.join(folder, f"pump_noise_{side}.txt"), ["frequency", "density"])
                    for side in ("sink", "source")]
    comparator_spectrum = spice.read_columns(os.path.join(folder, "comparator_noise.txt"), ["frequency", "density"])

    _, cpu["readout"] = spice.run("readout", dict(values, SWITCH_AT=transistor.SWITCH_AT,
                                                  STOP_AT=transistor.STOP_AT, SWITCH_BITS="q1 q2",
                                                  STOP_BITS="q1 q3", TSTOP="4m"), folder, [])
    t_offset, t_signal = transistor.periods(os.path.join(folder, "readout_osc.txt"))
    wave = spice.read_columns(os.path.join(folder, "readout_plate.txt"),
                              ["time", "osc", "plate", "vg", "vint", "s_in", "s_cm", "dvdd"])
    settled = plate.settling(wave, transistor.SWITCH_AT, transistor.STOP_AT, transistor.STEADY_FROM, READOUT_INPUT)
    settled["tau_signal_convert"] = convert_tau(wave, transistor.SWITCH_AT, transistor.STOP_AT)
    r_signal = 100e3 + caps["ron"]

    avdd = pump["osc_high"]
    parameters = oscillator.Parameters(
        avdd=avdd, temperature=float(env["SIGNOFF_TEMP"]) + 273.15,
        c_s=caps["cs"], c_plate=caps["cplate_total"], c_int=caps["cint"],
        q_offset=0.5 * (abs(pump["dump_fall"]) + abs(pump["dump_rise"])),
        c_load=caps["cl_total"] - caps["cint"], i_sink=pump["ich_sink"], i_source=pump["ich_source"],
        h=h, delay=delay_up + delay_down, r_on=caps["ron"], tau_integrator=max(taus),
        slew_rate=min(loop["slew_sink"], loop["slew_source"]) / caps["cl_total"],
        couplings={phase: sum(caps[f"couple_{net}"] for net, where in phases.items() if where in (phase, "both"))
                   for phase in ("reference", "signal")},
        c_gate_n=caps["cgate_n"], c_gate_p=caps["cgate_p"],
        cs_coefficient=(caps["cs_high"] - caps["cs"]) / caps["cs"] / 0.05,
        leak_plate=caps["leak_plate"], leak_plate_slope=(caps["leak_plate_high"] - caps["leak_plate"]) / 0.05,
        leak_vg=caps["leak_vg"],
        c_vg=caps["cvg_network"] + caps["cvg_sampler"] + sum(caps[f"couple_{net}"] for net in phases),
        vg_error_bottom=error_bottom, vg_error_top=error_top,
        plate_tau={"signal": settled["tau_signal"], "reference": settled["tau_vcm"], "offset": settled["tau_vcm"]},
        plate_left={"signal": settled["start_signal"] - READOUT_INPUT, "reference": settled["start_vcm"],
                    "offset": settled["start_vcm"]},
        vg_share=plate.vg_share(settled["tau_signal"], r_signal, caps["cs"], caps["cplate_total"]))
    spectra = oscillator.Spectra(
        pump_frequency=pump_spectra[0]["frequency"], pump_sink=pump_spectra[0]["density"],
        pump_source=pump_spectra[1]["density"], vint_frequency=spectrum["frequency"],
        vint_ota=0.5 * (ota_density[0] + ota_density[1]),
        comparator_frequency=comparator_spectrum["frequency"], comparator_input=comparator_spectrum["density"])
    measured = {"caps": caps, "pump": pump, "comparator": comparator, "ramp": ramp, "loop": loop,
                "comparator_slope_v_per_s": slope, "h_v": h, "delay_up_s": delay_up, "delay_down_s": delay_down,
                "tau_integrator_vcm_s": taus[0], "tau_integrator_inp_s": taus[1], "plate": settled}
    return parameters, spectra, measured, (t_offset, t_signal)


def convert_tau(wave, switch_at, stop_at):
    """The plate's time constant on the inp path by the convert bench's own fit, mean over the signal
    halves of the readout deck. Each fit starts where the inp switch closes: that fit checks the
    plate's first point against the step, and at the osc edge itself the kick is still on its way."""
    time = wave["time"]
    threshold = float(np.max(wave["dvdd"])) / 2
    high, _ = plate.signal_halves(transistor.edges(time, wave["osc"], threshold, True),
                                  transistor.edges(time, wave["osc"], threshold, False), switch_at, stop_at)
    closed = transistor.edges(time, wave["s_in"], float(np.max(wave["s_in"])) / 2, True)
    try:
        return float(np.mean([convert_measure.settling_tau(time, wave["plate"], plate.first_after(closed, start),
                                                           stop, READOUT_INPUT) for start, stop in high]))
    except convert_measure.MeasureError as error:
        raise spice.SimulationError(f"convert bench's settling fit: {error}") from None


def cycles_for(cycle_time, scale, limit):
    """Cycles that fit in limit seconds when a cycle lasts cycle_time*scale."""
    return max(1, int(math.floor(limit / (cycle_time * scale))))


def slowest_parameters(parameters, cap_kind):
    """The corner's parameters at the slowest conditions: every MIM at wcs, avdd at its top (the
    offset dump grows with it) and a charge current 5% low."""
    p = parameters
    scale = CAP_FACTOR["wcs"] / CAP_FACTOR[cap_kind]
    return dataclasses.replace(
        p, c_s=p.c_s * scale, c_plate=p.c_plate * scale, c_int=p.c_int * scale, c_load=p.c_load * scale,
        c_vg=p.c_vg * scale, q_offset=p.q_offset * scale * AVDD_MAX / p.avdd, avdd=AVDD_MAX,
        i_sink=p.i_sink / SLOWEST_CURRENT_MARGIN, i_source=p.i_source / SLOWEST_CURRENT_MARGIN)


def mean_period(parameters):
    """Mean period of a cycle at full scale, where the signal phase is longest."""
    _, cycle_time = oscillator.cycle_of(parameters, 1, parameters.v_ref)
    return cycle_time / len(noise.SEQUENCE)


def cycles_within(periods, limit=MEASUREMENT, period=SLOWEST_PERIOD):
    """K for P: the most cycles of six segments of P periods that fit in limit, at most CYCLES_MAX."""
    count = int(math.floor(limit / (len(noise.SEQUENCE) * periods * period) * (1 + 1e-12)))
    if count < 1:
        raise ValueError(f"not one cycle of P = {periods} fits in {limit * 1e3:g} ms")
    return min(CYCLES_MAX, count)


def choose_segment_periods(totals):
    """P with the lowest total noise, from {P: total}; the smaller P takes a tie."""
    if not totals:
        raise ValueError("no noise figures to choose P from")
    return min(totals, key=lambda periods: (totals[periods], periods))


def check_setting(totals, setting, margin=SETTING_MARGIN):
    """The best P of {P: total}, after checking that the set P is no more than margin noisier."""
    best = choose_segment_periods(totals)
    if setting not in totals:
        raise ValueError(f"no noise figure for the set P = {setting}")
    if totals[setting] > margin * totals[best]:
        raise ValueError(f"the set P = {setting} gives {totals[setting] * 1e6:.3f} uV, more than {margin:g} times "
                         f"the {totals[best] * 1e6:.3f} uV of P = {best}")
    return best


def shortest_half(parameters):
    """Shortest high half of a measurement, the plate on its source: the signal phase at the lowest
    input, the reference or the offset phase."""
    p = parameters
    return min(oscillator.halves(p, phase, v)[0]
               for phase, v in (("offset", 0.0), ("reference", p.v_ref), ("signal", float(oscillator.INPUTS[0]))))


def evaluate(parameters, spectra, transistor_periods, cap_kind):
    """Every figure and table of the model at this corner."""
    p = parameters
    readings, deviation = oscillator.transfer(p)
    t_offset, t_signal = transistor_periods
    model_offset = oscillator.period(p, "offset", 0.0)
    model_signal = oscillator.period(p, "signal", p.v_ref)
    period_errors = [(model_offset - t_offset) / t_offset * 100, (model_signal - t_signal) / t_signal * 100]

    slowest_period = mean_period(slowest_parameters(p, cap_kind))
    if slowest_period > SLOWEST_PERIOD:
        raise spice.SimulationError(f"the slowest corner's mean period, {slowest_period * 1e6:.2f} us, is longer "
                                    f"than the {SLOWEST_PERIOD * 1e6:g} us that P and K are sized for")

    # P from its noise within 100 ms, K from the period budget
    by_segment = {}
    for periods in SEGMENT_PERIODS:
        count = cycles_within(periods)
        found, worst_input = oscillator.worst_noise(p, spectra, periods, count)
        by_segment[periods] = {"cycles": count, "terms": found, "worst_input": worst_input}
    try:
        best_periods = check_setting({key: value["terms"]["total"] for key, value in by_segment.items()},
                                     SEGMENT_SETTING)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    periods = SEGMENT_SETTING
    cycles, terms, worst_input = (by_segment[periods][key] for key in ("cycles", "terms", "worst_input"))
    _, cycle_time = oscillator.cycle_of(p, periods, p.v_ref)

    # what the stretch row would take, each option with K at its own slowest period
    def option_cycles(option):
        slower = mean_period(slowest_parameters(option, cap_kind)) / slowest_period
        return cycles_within(periods, period=SLOWEST_PERIOD * slower)
    stretch_options = stretch.options(p, spectra, periods, option_cycles)

    by_time = {}
    for duration in MEASUREMENT_TIMES:
        count = cycles_for(cycle_time, 1.0, duration)
        by_time[duration] = {name: value * 1e6 for name, value in
                             oscillator.worst_noise(p, spectra, periods, count)[0].items()}
    shortest = shortest_half(p)
    full_scale = oscillator.halves(p, "signal", p.v_ref)[0]
    residual = errors.sampler_settling(oscillator.plate_start(p, "signal", p.v_ref), full_scale,
                                       p.plate_tau["signal"]) * (1 + p.vg_share * p.c_vg / p.c_s)
    return {
        "half_period_min": shortest, "half_period_taus": shortest / p.plate_tau["signal"],
        "settling_residual": residual,
        "readings": readings, "deviation_ppm": deviation,
        "nonlinearity_ppm": oscillator.worst(deviation),
        "gain_offset_error_pct": oscillator.worst([(r - v) / p.v_ref * 100 for r, v in zip(readings, oscillator.INPUTS)]),
        "model_offset_period": model_offset, "model_signal_period": model_signal,
        "period_errors_pct": period_errors, "period_error_pct": oscillator.worst(period_errors),
        "periods": periods, "best_periods": best_periods, "cycles": cycles, "cycle_time": cycle_time, "slowest_period": slowest_period,
        "measurement_time": cycles * cycle_time,
        "measurement_time_slowest": cycles * periods * len(noise.SEQUENCE) * slowest_period,
        "terms": terms, "worst_input": worst_input,
        "by_segment": by_segment, "by_time": by_time, "stretch": stretch_options,
        "model_periods": [oscillator.period(p, "signal", v) for v in oscillator.INPUTS],
    }


def report(env, parameters, spectra, measured, transistor_periods, result, cpu):
    """Figures on stdout and model.json in the run folder."""
    terms = result["terms"]
    settled = measured["plate"]
    figures = [
        ("nonlinearity_ppm", result["nonlinearity_ppm"]),
        ("noise_uv", terms["total"] * 1e6),
        ("period_error_pct", result["period_error_pct"]),
        ("period_error_offset_pct", abs(result["period_errors_pct"][0])),
        ("period_error_signal_pct", abs(result["period_errors_pct"][1])),
        ("period_offset_us", result["model_offset_period"] * 1e6),
        ("period_signal_us", result["model_signal_period"] * 1e6),
        ("transistor_offset_us", transistor_periods[0] * 1e6),
        ("transistor_signal_us", transistor_periods[1] * 1e6),
        ("gain_offset_error_pct", result["gain_offset_error_pct"]),
        ("segment_periods", result["periods"]),
        ("cycles", result["cycles"]),
        ("best_segment_periods", result["best_periods"]),
        ("best_segment_noise_uv", result["by_segment"][result["best_periods"]]["terms"]["total"] * 1e6),
        ("measurement_ms", result["measurement_time"] * 1e3),
        ("measurement_slowest_ms", result["measurement_time_slowest"] * 1e3),
        ("slowest_period_us", result["slowest_period"] * 1e6),
        ("worst_input_mv", result["worst_input"] * 1e3),
    ] + [(f"noise_{name}_uv", value * 1e6) for name, value in terms.items() if name != "total"] + [
        ("cs_pf", parameters.c_s * 1e12), ("cint_pf", parameters.c_int * 1e12),
        ("coff_pf", parameters.q_offset / parameters.avdd * 1e12), ("cl_pf", parameters.c_load * 1e12),
        ("cplate_pf", (parameters.c_plate - parameters.c_s) * 1e12),
        ("ich_sink_na", parameters.i_sink * 1e9), ("ich_source_na", parameters.i_source * 1e9),
        ("tau_signal_us", parameters.plate_tau["signal"] * 1e6),
        ("tau_signal_convert_fit_us", settled["tau_signal_convert"] * 1e6),
        ("tau_fit_ratio", parameters.plate_tau["signal"] / settled["tau_signal_convert"]),
        ("tau_signal_over_rc", parameters.plate_tau["signal"]
         / errors.sampler_time_constant(parameters.r_source, parameters.r_on, parameters.c_s, parameters.c_plate - parameters.c_s)),
        ("tau_vcm_us", parameters.plate_tau["offset"] * 1e6),
        ("half_period_min_us", result["half_period_min"] * 1e6),
        ("half_period_taus", result["half_period_taus"]),
        ("kick_rise_mv", settled["kick_rise"] * 1e3), ("kick_fall_mv", settled["kick_fall"] * 1e3),
        ("kick_offset_mv", settled["kick_offset"] * 1e3),
        ("kick_estimate_mv", plate.floating_kick(parameters.q_offset, parameters.c_vg, parameters.c_s,
                                                 parameters.c_plate) * 1e3),
        ("kick_left_mv", parameters.plate_left["signal"] * 1e3),
        ("plate_start_vcm_mv", parameters.plate_left["offset"] * 1e3),
        ("vg_share", parameters.vg_share),
        ("settling_residual_uv", result["settling_residual"] * 1e6),
        ("wrong_way_mv", settled["wrong_way"] * 1e3),
        ("wrong_way_estimate_mv", plate.wrong_way_step(parameters.q_offset, parameters.c_vg, parameters.c_s,
                                                       parameters.c_plate, parameters.c_int, parameters.c_load) * 1e3),
        ("quantisation_step_ns", 1e9 / (parameters.clock * parameters.clock_edges)),
        ("h_mv", parameters.h * 1e3), ("delay_us", parameters.delay * 1e6), ("ron_kohm", parameters.r_on / 1e3),
        ("tau_integrator_ns", parameters.tau_integrator * 1e9),
        ("slew_v_per_us", parameters.slew_rate * 1e-6),
        ("slew_sink_ua", measured["loop"]["slew_sink"] * 1e6),
        ("slew_source_ua", measured["loop"]["slew_source"] * 1e6),
        ("cvg_pf", parameters.c_vg * 1e12),
        ("vg_error_bottom_mv", parameters.vg_error_bottom * 1e3), ("vg_error_top_mv", parameters.vg_error_top * 1e3),
        ("q_virtual_ground_fc", errors.virtual_ground_charge(parameters.c_vg, parameters.vg_error_bottom,
                                                             parameters.vg_error_top) * 1e15),
    ] + [(f"cpu_{name}_s", value) for name, value in cpu.items()]
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    document = {
        "generated_by": "python3 -m model.bench (signoff command bench model)",
        "corner": env["SIGNOFF_CORNER"], "cap_corner": os.environ.get("SIGNOFF_CAP", "typ"),
        "parameters": {key: value for key, value in vars(parameters).items()},
        "spectra": {key: [float(x) for x in value] for key, value in vars(spectra).items()},
        "measured": measured,
        "segment_periods": result["periods"], "cycles": result["cycles"], "best_segment_periods": result["best_periods"],
        "slowest_period_s": result["slowest_period"], "slowest_period_budget_s": SLOWEST_PERIOD,
        "measurement_s": result["measurement_time"], "measurement_slowest_s": result["measurement_time_slowest"],
        "half_period_min_s": result["half_period_min"], "half_period_taus": result["half_period_taus"],
        "noise_uv": {name: value * 1e6 for name, value in terms.items()},
        "noise_worst_input_v": result["worst_input"],
        "noise_per_phase_uv": {name: value * 1e6 / math.sqrt(2) for name, value in terms.items()},
        "noise_by_measurement_time_uv": {f"{key:g}": value for key, value in result["by_time"].items()},
        "noise_by_segment_periods": {
            str(key): {"cycles": value["cycles"], "worst_input_v": value["worst_input"],
                       "terms_uv": {name: figure * 1e6 for name, figure in value["terms"].items()}}
            for key, value in result["by_segment"].items()},
        "stretch_options": result["stretch"],
        "inputs_v": list(oscillator.INPUTS),
        "readings_v": result["readings"], "deviation_ppm": result["deviation_ppm"],
        "nonlinearity_ppm": result["nonlinearity_ppm"],
        "model_period_s": result["model_periods"],
        "transistor_period_s": {"offset": transistor_periods[0], "signal_50mv": transistor_periods[1]},
        "model_period_check_s": {"offset": result["model_offset_period"], "signal_50mv": result["model_signal_period"]},
        "period_error_pct": result["period_errors_pct"],
        "cpu_s": cpu,
    }
    with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as handle:
        json.dump(document, handle, indent=1, default=float)


def main():
    cpu = {}
    try:
        env = environment()
        parameters, spectra, measured, transistor_periods = simulate(env, cpu)
        cap_kind = os.environ.get("SIGNOFF_CAP", "typ")
        if cap_kind not in CAP_FACTOR:
            raise spice.SimulationError(f"unknown capacitor corner {cap_kind}")
        result = evaluate(parameters, spectra, transistor_periods, cap_kind)
        report(env, parameters, spectra, measured, transistor_periods, result, cpu)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
