"""Periods of the short transistor run of the whole readout."""

import numpy as np

from .spice import SimulationError, read_columns

# the counter raises sel_x after this many osc falling edges and stops the run after STOP_AT
SWITCH_AT = 6
STOP_AT = 10
STEADY_FROM = 3      # first rising edge of the offset periods that are used
STEADY_SPREAD = 0.005


def edges(time, value, threshold, rising):
    above = value > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def steady_mean(periods, name):
    mean = float(np.mean(periods))
    if np.ptp(periods) > STEADY_SPREAD * mean:
        raise SimulationError(f"{name} periods are not steady: " + ", ".join(f"{t * 1e6:.3f}" for t in periods) + " us")
    return mean


def periods(path):
    """Mean offset period (rising edges STEADY_FROM to SWITCH_AT) and mean signal period (rising
    edges SWITCH_AT + 1 to STOP_AT) of osc, after checking that sel_x rose while osc was low."""
    wave = read_columns(path, ["time", "osc", "sel_x", "dvdd"])
    time = wave["time"]
    threshold = float(np.max(wave["dvdd"])) / 2
    if threshold < 0.4:
        raise SimulationError(f"{path}: dvdd never came up")
    rise = edges(time, wave["osc"], threshold, True)
    fall = edges(time, wave["osc"], threshold, False)
    select = edges(time, wave["sel_x"], threshold, True)
    if rise.size < STOP_AT or fall.size < SWITCH_AT:
        raise SimulationError(f"{path}: {rise.size} osc rising edges, {STOP_AT} needed")
    if select.size != 1:
        raise SimulationError(f"{path}: sel_x rose {select.size} times, once expected")
    if not fall[SWITCH_AT - 1] < select[0] < rise[SWITCH_AT]:
        raise SimulationError(f"{path}: sel_x rose at {select[0] * 1e6:.3f} us, not while osc was low "
                              f"after its falling edge {SWITCH_AT}")
    offset = np.diff(rise[STEADY_FROM - 1:SWITCH_AT])
    signal = np.diff(rise[SWITCH_AT:STOP_AT])
    return steady_mean(offset, "offset"), steady_mean(signal, "signal")
