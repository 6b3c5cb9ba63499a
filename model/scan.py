"""Scan of the second charge budget: the model at the three corners' own parameters, scaled lever by
lever, each point held against every bound at every corner and at the fast crossing."""

import argparse
import dataclasses
import itertools
import json
import math
import sys

import numpy as np

from . import bench, noise, oscillator, plate

CORNERS = ("tt", "ss_cold", "ff_hot")
CASES = CORNERS + ("crossing",)
VCM = 1.2
SWING = (0.45, 1.95)          # the OTA's output range at ss_cold
SETTLING_TAUS = 12.0
SETTLING_MARGIN = 1.03        # the crossing is an estimate from ff_hot
WRONG_WAY_MARGIN = 1.25       # 2h over the wrong-way step
H_MIN = 30e-3
KAPPA_MAX = 0.3
STARTUP_PERIODS = 2.5
CROSSING_AVDD = 3.0           # ff, 3.0 V, 85 C, bcs caps: ff_hot's parameters at 3.0 V
BUDGET_MARGIN = 1.02          # the slowest-period budget over the slowest estimate
WHITE_BAND = 1e3              # Hz, the pump's flicker lies below it
READY_FAST = 100e-6           # s, iref to the first true crossing with faster references

GRID = {
    "coff": [round(x, 2) for x in np.arange(0.5, 1.61, 0.05)],
    "cint": [0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0],
    "h": [0.75, 0.8, 0.9, 1.0],
    "cs": [round(x, 2) for x in np.arange(1.0, 1.81, 0.1)],
    "pump_area": [1.0],
}


class ScanError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    """Factors on today's sizes: Coff, Cint, the hysteresis, Cs with Ich, the pump devices' W*L."""
    coff: float = 1.0
    cint: float = 1.0
    h: float = 1.0
    cs: float = 1.0
    pump_area: float = 1.0


@dataclasses.dataclass
class Corner:
    name: str
    cap_corner: str
    parameters: oscillator.Parameters
    spectra: oscillator.Spectra
    wrong_way: float            # V, vint's wrong-way step measured at the corner's avdd


def load(path):
    """One corner from a model.json of the model bench."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ScanError(f"{path}: {error}") from None
    for key in ("corner", "cap_corner", "parameters", "spectra", "measured"):
        if key not in document:
            raise ScanError(f"{path}: no {key}; run the model bench of this version")
    try:
        parameters = oscillator.Parameters(**document["parameters"])
        spectra = oscillator.Spectra(**{key: np.asarray(value, float) for key, value in document["spectra"].items()})
        wrong_way = float(document["measured"]["plate"]["wrong_way"])
    except (TypeError, KeyError, ValueError) as error:
        raise ScanError(f"{path}: {error}") from None
    if document["cap_corner"] not in bench.CAP_FACTOR:
        raise ScanError(f"{path}: unknown capacitor corner {document['cap_corner']}")
    return Corner(document["corner"], document["cap_corner"], parameters, spectra, wrong_way)


def beta(parameters):
    """Feedback factor of the integrator with the plate on vcm, Cint over everything on vg."""
    return parameters.c_int / parameters.c_vg


def scaled(parameters, spectra, point, avdd=None):
    """Parameters and spectra of a point at one corner, at avdd if given.

    Cs grows with the plate and vg, Ich and the pump's noise with it (its devices widened at the same
    current density). Coff and Cint move vg. The OTA's vint noise follows the noise gain 1/beta and
    its response beta. The plate's time constant follows Cs + Cp, and what the kick leaves follows the
    kick over that time constant. The pump's flicker falls with its devices' area."""
    p = parameters
    supply = avdd or p.avdd
    c_off = p.q_offset / p.avdd
    kick_before = plate.floating_kick(p.q_offset, p.c_vg, p.c_s, p.c_plate)
    c_s = p.c_s * point.cs
    c_plate = p.c_plate + c_s - p.c_s
    c_int = p.c_int * point.cint
    c_vg = p.c_vg + (c_s - p.c_s) + (c_int - p.c_int) + c_off * (point.coff - 1)
    q_offset = c_off * point.coff * supply
    tau_factor = c_plate / p.c_plate
    kick_after = plate.floating_kick(q_offset, c_vg, c_s, c_plate)
    gain = (beta(p) / (c_int / c_vg)) ** 2
    left = dict(p.plate_left)
    left["signal"] = p.plate_left["signal"] * kick_after / kick_before / tau_factor
    q = dataclasses.replace(
        p, avdd=supply, c_s=c_s, c_plate=c_plate, c_int=c_int, c_vg=c_vg, q_offset=q_offset, h=p.h * point.h,
        i_sink=p.i_sink * point.cs, i_source=p.i_source * point.cs,
        tau_integrator=p.tau_integrator * math.sqrt(gain),
        plate_tau={key: value * tau_factor for key, value in p.plate_tau.items()}, plate_left=left)

    def pump(density, current):
        white = noise.kappa(spectra.pump_frequency, density, current) * 2 * noise.CHARGE * current
        excess = np.maximum(density - white, 0.0)
        low = spectra.pump_frequency < WHITE_BAND
        return point.cs * (density - np.where(low, excess * (1 - 1 / point.pump_area), 0.0))

    s = dataclasses.replace(spectra, pump_sink=pump(spectra.pump_sink, p.i_sink),
                            pump_source=pump(spectra.pump_source, p.i_source), vint_ota=spectra.vint_ota * gain)
    return q, s


def wrong_way_at(corner, point, avdd=bench.AVDD_MAX):
    """The measured wrong-way step moved to the point and to avdd by the capacitive estimate."""
    p = corner.parameters
    q, _ = scaled(p, corner.spectra, point, avdd)
    before = plate.wrong_way_step(p.q_offset, p.c_vg, p.c_s, p.c_plate, p.c_int, p.c_load)
    after = plate.wrong_way_step(q.q_offset, q.c_vg, q.c_s, q.c_plate, q.c_int, q.c_load)
    return corner.wrong_way * after / before


def pick(corners, name):
    found = [corner for corner in corners if corner.name == name]
    if len(found) != 1:
        raise ScanError(f"{len(found)} corners named {name}, one needed")
    return found[0]


def at_case(corners, point, case):
    """Parameters of the point at a corner, or at the crossing."""
    if case == "crossing":
        corner = pick(corners, "ff_hot")
        return scaled(corner.parameters, corner.spectra, point, CROSSING_AVDD)[0]
    corner = pick(corners, case)
    return scaled(corner.parameters, corner.spectra, point)[0]


def ready_times(corners, startup):
    """t_ready of each case from today's start-up in periods, which counts 1 + t_ready/Toff."""
    missing = [case for case in CASES if case not in startup]
    if missing:
        raise ScanError(f"no start-up periods for {', '.join(missing)}")
    ready = {}
    for case in CASES:
        if not 1 < startup[case] < 10:
            raise ScanError(f"start-up of {startup[case]} periods at {case}")
        ready[case] = (startup[case] - 1) * oscillator.period(at_case(corners, Point(), case), "offset", 0.0)
    return ready


def bounds(corners, point, ready):
    """Every bound of the point: {name: (value, limit, met, where)}, each at its worst case. ready holds
    t_ready at each case."""
    results = {}
    ss_cold, ff_hot = pick(corners, "ss_cold"), pick(corners, "ff_hot")

    # settling at ss_cold and at the crossing
    settling = []
    for label, corner, avdd in (("ss_cold", ss_cold, None), ("crossing", ff_hot, CROSSING_AVDD)):
        q, _ = scaled(corner.parameters, corner.spectra, point, avdd)
        settling.append((bench.shortest_half(q) / q.plate_tau["signal"], label))
    value, where = min(settling)
    results["settling_taus"] = (value, SETTLING_TAUS * SETTLING_MARGIN, value >= SETTLING_TAUS * SETTLING_MARGIN, where)

    # swing at ss_cold and 3.6 V
    q, _ = scaled(ss_cold.parameters, ss_cold.spectra, point, bench.AVDD_MAX)
    step = (q.q_offset + q.c_s * q.v_ref) / q.c_int
    reach = q.h + step + wrong_way_at(ss_cold, point)
    results["swing_v"] = (reach, min(VCM - SWING[0], SWING[1] - VCM), reach <= min(VCM - SWING[0], SWING[1] - VCM),
                          "ss_cold")

    # hysteresis against the wrong-way step at 3.6 V, and its own floor
    margins, floors = [], []
    for corner in corners:
        q, _ = scaled(corner.parameters, corner.spectra, point)
        margins.append((2 * q.h / wrong_way_at(corner, point), corner.name))
        floors.append((q.h, corner.name))
    value, where = min(margins)
    results["wrong_way_ratio"] = (value, WRONG_WAY_MARGIN, value >= WRONG_WAY_MARGIN, where)
    value, where = min(floors)
    results["h_v"] = (value, H_MIN, value >= H_MIN, where)

    # start-up at every corner and the crossing
    startup, offsets = [], []
    for case in CASES:
        period = oscillator.period(at_case(corners, point, case), "offset", 0.0)
        startup.append((1 + ready[case] / period, case))
        offsets.append((period, case))
    value, where = max(startup)
    results["startup_periods"] = (value, STARTUP_PERIODS, value <= STARTUP_PERIODS, where)
    shortest, where = min(offsets)
    results["offset_period_min_s"] = (shortest, None, True, where)

    # kappa of the charge current
    kappas = []
    for corner in corners:
        q, s = scaled(corner.parameters, corner.spectra, point)
        kappas += [(noise.kappa(s.pump_frequency, s.pump_sink, q.i_sink), corner.name),
                   (noise.kappa(s.pump_frequency, s.pump_source, q.i_source), corner.name)]
    value, where = max(kappas)
    results["kappa"] = (value, KAPPA_MAX, value <= KAPPA_MAX, where)
    return results


def slowest_period(corners, point):
    """Longest of the corners' estimates of the slowest case's mean period."""
    periods = []
    for corner in corners:
        q, _ = scaled(corner.parameters, corner.spectra, point)
        periods.append(bench.mean_period(bench.slowest_parameters(q, corner.cap_corner)))
    return max(periods)


def budget(corners, point):
    """Slowest-period budget of the point, its slowest estimate with a margin, in whole microseconds."""
    return math.ceil(slowest_period(corners, point) * BUDGET_MARGIN * 1e6) * 1e-6


def noise_at(corners, point, periods, period_budget):
    """{corner: terms} of a measurement of P periods a segment, K from the budget."""
    cycles = bench.cycles_within(periods, period=period_budget)
    results = {}
    for corner in corners:
        q, s = scaled(corner.parameters, corner.spectra, point)
        terms, worst_input = oscillator.worst_noise(q, s, periods, cycles)
        results[corner.name] = dict(terms, worst_input=worst_input)
    return cycles, results


def worst_total(results):
    return max(terms["total"] for terms in results.values())


def binding(found):
    """The bound with the least room, as a fraction of its limit."""
    room = {}
    for name, (value, limit, _, where) in found.items():
        if limit is None:
            continue
        upper = name in ("swing_v", "startup_periods", "kappa")
        room[f"{name} at {where}"] = (limit - value) / limit if upper else (value - limit) / limit
    return min(room, key=room.get)


def scan(corners, ready, grid=None, periods_first=6, keep=8, log=None):
    """Best points under every bound with t_ready of each case in ready: every grid point is bounded, the
    feasible ones ranked at P = periods_first, and the best few swept over P at every corner."""
    grid = grid or GRID
    feasible = []
    for values in itertools.product(*grid.values()):
        point = Point(**dict(zip(grid.keys(), values)))
        found = bounds(corners, point, ready)
        if all(met for _, _, met, _ in found.values()):
            feasible.append((point, found))
    if log:
        log(f"{len(feasible)} of {math.prod(len(v) for v in grid.values())} points meet every bound with t_ready "
            + ", ".join(f"{value * 1e6:.0f}" for value in ready.values()) + " us")
    if not feasible:
        return []
    # ff_hot is the noisiest corner (85 C, bcs caps), so it alone ranks the feasible points
    hottest = [pick(corners, "ff_hot")]
    ranked = []
    for point, found in feasible:
        period_budget = budget(corners, point)
        _, results = noise_at(hottest, point, periods_first, period_budget)
        ranked.append((worst_total(results), point, found, period_budget))
    ranked.sort(key=lambda item: item[0])
    best = []
    for _, point, found, period_budget in ranked[:keep]:
        sweep = {}
        for periods in bench.SEGMENT_PERIODS:
            cycles, results = noise_at(corners, point, periods, period_budget)
            sweep[periods] = (worst_total(results), cycles, results)
        periods = min(sweep, key=lambda key: (sweep[key][0], key))
        total, cycles, results = sweep[periods]
        best.append({"point": point, "bounds": found, "periods": periods, "cycles": cycles, "noise": results,
                     "worst": total, "budget": period_budget, "binding": binding(found)})
    best.sort(key=lambda item: item["worst"])
    return best


def predicted(corners, point, periods, period_budget):
    """Every figure of the point at each corner: noise terms, nonlinearity, periods and settling."""
    cycles = bench.cycles_within(periods, period=period_budget)
    table = {}
    for corner in corners:
        q, s = scaled(corner.parameters, corner.spectra, point)
        terms, worst_input = oscillator.worst_noise(q, s, periods, cycles)
        _, deviation = oscillator.transfer(q)
        _, cycle_time = oscillator.cycle_of(q, periods, q.v_ref)
        table[corner.name] = {
            "terms_uv": {key: value * 1e6 for key, value in terms.items()}, "worst_input_mv": worst_input * 1e3,
            "nonlinearity_ppm": oscillator.worst(deviation),
            "offset_period_us": oscillator.period(q, "offset", 0.0) * 1e6,
            "full_scale_period_us": oscillator.period(q, "signal", q.v_ref) * 1e6,
            "half_period_taus": bench.shortest_half(q) / q.plate_tau["signal"],
            "tau_signal_us": q.plate_tau["signal"] * 1e6, "measurement_ms": cycles * cycle_time * 1e3,
            "h_mv": q.h * 1e3, "ich_na": q.i_charge * 1e9}
    return cycles, table


def sizes(corners, point):
    """Today's sizes at tt moved to the point."""
    p = pick(corners, "tt").parameters
    return {"coff_pf": p.q_offset / p.avdd * point.coff * 1e12, "cint_pf": p.c_int * point.cint * 1e12,
            "cs_pf": p.c_s * point.cs * 1e12, "ich_na": p.i_charge * point.cs * 1e9, "h_mv": p.h * point.h * 1e3,
            "cl_pf": p.c_load * 1e12, "pump_area": point.pump_area}


def print_table(label, best):
    print(f"\n{label}")
    header = (f"{'Coff':>5} {'Cint':>5} {'h':>5} {'Cs,Ich':>6} {'pump':>5} {'P':>3} {'K':>4} "
              + " ".join(f"{name:>8}" for name in CORNERS) + f" {'Toff min':>9} {'t_ready max':>11}  binding")
    print(header)
    for row in best:
        point, found = row["point"], row["bounds"]
        shortest = found["offset_period_min_s"][0]
        print(f"{point.coff:5.2f} {point.cint:5.2f} {point.h:5.2f} {point.cs:6.2f} {point.pump_area:5.1f} "
              f"{row['periods']:3d} {row['cycles']:4d} "
              + " ".join(f"{row['noise'][name]['total'] * 1e6:8.3f}" for name in CORNERS)
              + f" {shortest * 1e6:9.2f} {(STARTUP_PERIODS - 1) * shortest * 1e6:11.2f}  {row['binding']}")


def report(corners, chosen, ready):
    """The chosen point's figures as name = number, and its terms at each corner."""
    point = chosen["point"]
    cycles, table = predicted(corners, point, chosen["periods"], chosen["budget"])
    figures = [(f"{key}", value) for key, value in sizes(corners, point).items()]
    figures += [("segment_periods", chosen["periods"]), ("cycles", cycles),
                ("slowest_period_budget_us", chosen["budget"] * 1e6),
                ("slowest_period_us", slowest_period(corners, point) * 1e6)]
    figures += [(f"t_ready_{case}_us", ready[case] * 1e6) for case in CASES]
    figures.append(("t_ready_max_us", (STARTUP_PERIODS - 1) * chosen["bounds"]["offset_period_min_s"][0] * 1e6))
    for name, (value, limit, _, where) in chosen["bounds"].items():
        if limit is not None:
            figures.append((f"{name}_{where}", value))
    for corner in CORNERS:
        for key, value in table[corner].items():
            if key == "terms_uv":
                figures += [(f"{corner}_noise_{term}_uv", number) for term, number in value.items()]
            else:
                figures.append((f"{corner}_{key}", value))
    print()
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def startup_value(text):
    """Start-up periods from a number, or the worst startup row of a signoff values.csv (the supply
    pairings of the startup bench included)."""
    try:
        return float(text)
    except ValueError:
        pass
    try:
        with open(text) as handle:
            rows = [line.split(",") for line in handle.read().splitlines()[1:]]
        values = [float(row[2]) for row in rows if row and row[0].startswith("startup")]
    except (OSError, IndexError, ValueError) as error:
        raise ScanError(f"{text}: {error}") from None
    if not values:
        raise ScanError(f"{text}: no startup row")
    return max(values)


def parse_startup(items):
    startup = {}
    for item in items:
        case, _, value = item.partition("=")
        if case not in CASES or not value:
            raise ScanError(f"--startup {item}: expected CASE=PERIODS or CASE=values.csv, CASE one of {', '.join(CASES)}")
        startup[case] = startup_value(value)
    return startup


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("models", nargs=3, help="model.json of tt, ss_cold and ff_hot")
    parser.add_argument("--startup", nargs="+", required=True,
                        help="today's start-up in periods at tt, ss_cold, ff_hot and the crossing, as CASE=PERIODS "
                             "or CASE=values.csv of a startup run")
    parser.add_argument("--keep", type=int, default=8, help="best points swept over P and printed")
    parser.add_argument("--pump-area", type=float, nargs="+", default=GRID["pump_area"],
                        help="factors on the pump devices' W*L to scan; larger gates slow the pump's references")
    arguments = parser.parse_args(argv)
    try:
        corners = [load(path) for path in arguments.models]
        if sorted(corner.name for corner in corners) != sorted(CORNERS):
            raise ScanError(f"corners {', '.join(c.name for c in corners)}; tt, ss_cold and ff_hot needed")
        today = ready_times(corners, parse_startup(arguments.startup))
        fast = {case: min(value, READY_FAST) for case, value in today.items()}
        found = bounds(corners, Point(), today)
        print("today's sizes: " + ", ".join(f"{name} {value:.4g}" + ("" if met else " (missed)")
                                            for name, (value, _, met, _) in found.items()))
        print("t_ready today: " + ", ".join(f"{case} {value * 1e6:.1f} us" for case, value in today.items()))
        chosen = None
        for label, ready in (("references as today", today), (f"references within {READY_FAST * 1e6:g} us", fast)):
            best = scan(corners, ready, dict(GRID, pump_area=arguments.pump_area), keep=arguments.keep, log=print)
            if best:
                print_table(f"best points, {label}", best)
                if chosen is None or best[0]["worst"] < chosen[0]["worst"]:
                    chosen = (best[0], ready)
            else:
                print(f"no point meets every bound with the {label}")
        if chosen is None:
            raise ScanError("no point meets every bound")
        report(corners, *chosen)
    except (ScanError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
