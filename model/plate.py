"""The plate in the running loop: its kick at each osc edge and its settling after it."""

import math

import numpy as np

from .spice import SimulationError
from .transistor import edges

# the level before an edge is read this long before it, clear of the osc_hv edge that leads osc
BEFORE_EDGE = 50e-9
# the tail's fit runs from 30% down to 2% of its largest distance, as the convert bench's does
TAIL_HIGH = 0.3
TAIL_LOW = 0.02
TAIL_POINTS = 5
# the level a half settles to is read at this fraction of it, clear of the next edge
END_FRACTION = 0.95


def floating_kick(q_offset, c_vg, c_s, c_plate):
    """Plate step while it floats at an osc edge: Coff*avdd lands on vg with Cs in series with the
    plate's own capacitance, and the plate follows vg by Cs/(Cs + Cp)."""
    c_own = c_plate - c_s
    c_float = c_vg - c_s + c_s * c_own / c_plate
    if c_float <= 0 or c_own < 0:
        raise ValueError("the capacitances on vg and the plate do not add up")
    return q_offset / c_float * c_s / c_plate


def wrong_way_step(q_offset, c_vg, c_s, c_plate, c_int, c_load):
    """vint's first step after a dump, before the OTA answers: vg's floating step through Cint
    against the load on vint. It points away from the step that the dump then gives vint."""
    vg_step = floating_kick(q_offset, c_vg, c_s, c_plate) * c_plate / c_s
    return vg_step * c_int / (c_int + c_load)


def vg_share(tau, r_total, c_s, c_plate):
    """Share g of the plate's distance that vg carries while the plate settles.

    The OTA needs an input to follow the plate's current, so vg stays g*u off its end value while the
    plate is u from its own, and the plate settles with tau = R*(Cs + Cp + g*Cs). The crossing then
    misses (Cs + g*C_vg)*u of charge."""
    return max(0.0, tau / (r_total * c_s) - c_plate / c_s)


def tail_fit(time, distance, start, stop):
    """(tau, amplitude at start) of a distance that settles as A*exp(-(t - start)/tau).

    The fit takes the tail after the distance last changes sign (the kick swings the plate through
    its end value, and vg's recovery pulls it back), from 30% to 2% of the largest distance there."""
    time, distance = np.asarray(time, float), np.asarray(distance, float)
    inside = np.nonzero((time > start) & (time < stop))[0]
    if inside.size < TAIL_POINTS:
        raise SimulationError(f"too few points between {start:g} and {stop:g} s")
    t, u = time[inside], distance[inside]
    floor = TAIL_LOW * TAIL_HIGH * float(np.max(np.abs(u)))
    large = np.nonzero(np.abs(u) > floor)[0]
    flips = [k for k in range(1, large.size) if np.sign(u[large[k]]) != np.sign(u[large[k - 1]])]
    first = large[flips[-1]] if flips else 0
    t, u = t[first:], u[first:]
    scale = float(np.max(np.abs(u)))
    above = np.nonzero(np.abs(u) >= TAIL_HIGH * scale)[0]
    below = np.nonzero((np.arange(u.size) > above[-1]) & (np.abs(u) <= TAIL_LOW * scale))[0]
    if below.size == 0:
        raise SimulationError(f"the distance does not fall to {TAIL_LOW:.0%} of {scale:.3g} V by {stop:g} s")
    tail = np.arange(above[-1] + 1, below[0])
    if tail.size < TAIL_POINTS:
        raise SimulationError(f"{tail.size} points in the settling tail after {start:g} s")
    slope, intercept = np.polyfit(t[tail] - start, np.log(np.abs(u[tail])), 1)
    if slope >= 0:
        raise SimulationError(f"the plate does not settle after {start:g} s")
    return -1 / slope, math.copysign(math.exp(intercept), u[tail[0]])


def half_settling(time, plate, start, stop):
    """(tau, amplitude at start, end level) of the plate in one half, distance taken to the level near
    its end."""
    end = start + END_FRACTION * (stop - start)
    final = float(np.interp(end, time, plate))
    tau, amplitude = tail_fit(time, final - np.asarray(plate), start, end)
    return tau, amplitude, final


def kick(time, plate, edge, closed):
    """Largest step of the plate from its level before edge until its switch has closed."""
    before = float(np.interp(edge - BEFORE_EDGE, time, plate))
    inside = (time >= edge - BEFORE_EDGE) & (time <= closed)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"no points between the edge at {edge:g} s and the switch at {closed:g} s")
    step = np.asarray(plate)[inside] - before
    return float(step[np.argmax(np.abs(step))])


def vint_wrong_way(time, vint, edge, rising, window=0.3e-6):
    """vint's largest step in the wrong way (up at a rising osc edge, down at a falling one) within
    window of the edge, from its level before it."""
    before = float(np.interp(edge - BEFORE_EDGE, time, vint))
    inside = (time >= edge - BEFORE_EDGE) & (time <= edge + window)
    step = (np.asarray(vint)[inside] - before) * (1 if rising else -1)
    if step.size < 2:
        raise SimulationError(f"no points after the edge at {edge:g} s")
    return max(0.0, float(np.max(step)))


def first_after(times, when):
    later = times[times > when]
    if later.size == 0:
        raise SimulationError(f"no switch edge after {when:g} s")
    return float(later[0])


def signal_halves(rise, fall, switch_at, stop_at):
    """(start, stop) of the high halves (plate on inp) and the low halves (plate on vcm) of the signal
    periods, rising edges switch_at to stop_at."""
    high = [(rise[k], fall[np.searchsorted(fall, rise[k])]) for k in range(switch_at, stop_at)
            if np.searchsorted(fall, rise[k]) < fall.size]
    low = [(stop, rise[np.searchsorted(rise, stop)]) for _, stop in high if np.searchsorted(rise, stop) < rise.size]
    if len(high) < 2 or len(low) < 2:
        raise SimulationError(f"{len(high)} high and {len(low)} low signal halves, two of each needed")
    return high, low


def settling(wave, switch_at, stop_at, offset_from, step):
    """Kick and settling of the plate in the whole-readout run.

    wave holds time, osc, plate, vg, vint, s_in, s_cm and dvdd. Signal periods run from rising edge
    switch_at to stop_at with the plate stepping by step; the offset periods from rising edge
    offset_from to switch_at. Returns a dict of the fits, each the mean over the halves."""
    time = wave["time"]
    threshold = float(np.max(wave["dvdd"])) / 2
    switch_threshold = float(np.max(wave["s_in"])) / 2
    if threshold < 0.4 or switch_threshold < 0.4:
        raise SimulationError("dvdd or the switch lines never came up")
    rise = edges(time, wave["osc"], threshold, True)
    fall = edges(time, wave["osc"], threshold, False)
    if rise.size <= stop_at - 1:
        raise SimulationError(f"{rise.size} osc rising edges, {stop_at} needed")
    in_closed = edges(time, wave["s_in"], switch_threshold, True)
    cm_closed = edges(time, wave["s_cm"], switch_threshold, True)
    high, low = signal_halves(rise, fall, switch_at, stop_at)

    found = {"tau_signal": [], "start_signal": [], "tau_vcm": [], "start_vcm": [], "level_signal": [],
             "kick_rise": [], "kick_fall": [], "kick_offset": [], "wrong_way": []}
    for start, stop in high:
        tau, amplitude, final = half_settling(time, wave["plate"], start, stop)
        found["tau_signal"].append(tau)
        found["start_signal"].append(amplitude)
        found["level_signal"].append(final - float(np.interp(start - BEFORE_EDGE, time, wave["plate"])))
        found["kick_rise"].append(kick(time, wave["plate"], start, first_after(in_closed, start)))
        found["wrong_way"].append(vint_wrong_way(time, wave["vint"], start, True))
    for start, stop in low:
        tau, amplitude, _ = half_settling(time, wave["plate"], start, stop)
        found["tau_vcm"].append(tau)
        # in the step's own direction, which is down in a low half
        found["start_vcm"].append(-amplitude)
        found["kick_fall"].append(kick(time, wave["plate"], start, first_after(cm_closed, start)))
        found["wrong_way"].append(vint_wrong_way(time, wave["vint"], start, False))
    for k in range(offset_from - 1, switch_at - 1):
        found["kick_offset"].append(kick(time, wave["plate"], rise[k], rise[k] + 0.2e-6))

    if min(found["tau_signal"]) <= 0 or np.ptp(found["tau_signal"]) > 0.02 * np.mean(found["tau_signal"]):
        raise SimulationError("the plate's time constant differs between signal halves: "
                              + ", ".join(f"{tau * 1e6:.3f}" for tau in found["tau_signal"]) + " us")
    result = {name: float(np.mean(values)) for name, values in found.items() if name != "wrong_way"}
    result["wrong_way"] = max(found["wrong_way"])
    result["step"] = step
    if abs(result["level_signal"] - step) > 0.05 * abs(step):
        raise SimulationError(f"the plate steps by {result['level_signal'] * 1e3:.2f} mV in the signal phase, "
                              f"not by the {step * 1e3:g} mV of its input")
    return result
