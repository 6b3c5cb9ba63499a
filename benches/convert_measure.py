"""Three-signal conversion figures from the convert bench's waveforms."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, edges_inside, level_at, main, mean_over, read_table, run_dir  # noqa: E402

# (sel_ref, sel_x) of the six segments of a cycle
SEGMENT_CODES = [(0, 0), (1, 0), (0, 1), (0, 1), (1, 0), (0, 0)]
OFFSET, REFERENCE, SIGNAL = (0, 0), (1, 0), (0, 1)
COLUMNS = ["time", "osc", "sel_ref", "sel_x", "rst_n", "dvdd", "vx", "vref", "iavdd", "plate"]
# signal steps smaller than this leave too little to fit a settling time constant to
SETTLING_STEP = 10e-3


def settling_tau(time, value, start, stop, step):
    """Time constant of the approach to the value near stop, fitted on the tail between 30% and 2%
    of the input step. The value is taken a little before stop, clear of the edge. The tail starts
    once the error stays under 30% of the step, which leaves out the kick that the offset dump gives
    vg, and through Cs the floating plate, at the edge. The plate must first sit a step away."""
    end = start + 0.95 * (stop - start)
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"too few points between {start:g} and {stop:g} s")
    final = level_at(time, value, end)
    t = time[inside]
    error = np.abs(value[inside] - final)
    if error[0] < 0.5 * abs(step):
        raise MeasureError(f"the plate starts {error[0] * 1e3:.3g} mV from its end at {start:g} s, "
                           f"not the {abs(step) * 1e3:.3g} mV step")
    above = np.nonzero(error >= 0.3 * abs(step))[0]
    tail = np.arange(above[-1] + 1, t.size)
    tail = tail[error[tail] > 0.02 * abs(step)]
    if tail.size < 3 or np.any(np.diff(tail) != 1):
        raise MeasureError(f"the plate does not settle steadily after {start:g} s")
    slope = np.polyfit(t[tail], np.log(error[tail]), 1)[0]
    if slope >= 0:
        raise MeasureError(f"the step at {start:g} s does not settle")
    return -1 / slope


def measure(folder, periods, cycles):
    wave = read_table(os.path.join(folder, "convert.txt"), COLUMNS)
    time = wave["time"]
    threshold = float(np.median(wave["dvdd"])) / 2

    rise = crossings(time, wave["osc"], threshold, rising=True)
    fall = crossings(time, wave["osc"], threshold, rising=False)
    release = crossings(time, wave["rst_n"], threshold, rising=True)
    if release.size == 0:
        raise MeasureError("rst_n was never released")
    early = int(np.count_nonzero(rise < release[-1]))
    if early:
        raise MeasureError(f"osc rose {early} times while rst_n was low")

    needed = cycles * 6 * periods
    if rise.size < needed + 1:
        raise MeasureError(f"only {max(rise.size - 1, 0)} osc periods, {needed} needed for {cycles} cycles")
    rise = rise[: needed + 1]
    fall_after = np.array([fall[np.searchsorted(fall, when)] if np.searchsorted(fall, when) < fall.size
                           else np.nan for when in rise[:-1]])
    if np.any(np.isnan(fall_after)) or np.any(fall_after > rise[1:]):
        raise MeasureError("osc has a period without a falling edge")

    # selects may move only while osc is low
    select_edges = np.concatenate([crossings(time, wave[name], threshold, rising)
                                   for name in ("sel_ref", "sel_x") for rising in (True, False)])
    changes_high = edges_inside(select_edges, rise[:-1], fall_after)

    middle = (rise[:-1] + fall_after) / 2
    code = list(zip((level_at(time, wave["sel_ref"], middle) > threshold).astype(int),
                    (level_at(time, wave["sel_x"], middle) > threshold).astype(int)))
    length = np.diff(rise)

    figures = []
    errors, offsets, references, taus = [], [], [], []
    for cycle in range(cycles):
        mean = {}
        for target in (OFFSET, REFERENCE, SIGNAL):
            chosen = [k for k in range(cycle * 6 * periods, (cycle + 1) * 6 * periods)
                      if SEGMENT_CODES[(k // periods) % 6] == target]
            wrong = [k for k in chosen if code[k] != target]
            if wrong:
                raise MeasureError(f"period {wrong[0]} ran with selects {code[wrong[0]]}, expected {target}")
            mean[target] = float(np.mean(length[chosen]))
            if target == SIGNAL:
                vx = level_at(time, wave["vx"], middle[chosen])
                vref = level_at(time, wave["vref"], middle[chosen])
                if abs(float(np.mean(vx))) >= SETTLING_STEP:
                    taus += [settling_tau(time, wave["plate"], rise[k], fall_after[k], float(np.mean(vx)))
                             for k in chosen]
        if np.ptp(vx) > 1e-6 or np.ptp(vref) > 1e-6:
            raise MeasureError(f"the input moved during the signal segments of cycle {cycle + 1}")
        vx_true, vref_true = float(np.mean(vx)), float(np.mean(vref))
        span = mean[REFERENCE] - mean[OFFSET]
        if span <= 0:
            raise MeasureError(f"reference period not longer than offset period in cycle {cycle + 1}")
        vx_read = vref_true * (mean[SIGNAL] - mean[OFFSET]) / span
        errors.append(abs(vx_read - vx_true) / vref_true * 100)
        offsets.append(mean[OFFSET])
        references.append(mean[REFERENCE])
        figures += [("vx_in_mv", vx_true * 1e3), ("vx_out_mv", vx_read * 1e3)]
        print(f"cycle {cycle + 1}: {vx_true * 1e3:8.3f} mV in, {vx_read * 1e3:8.3f} mV out, "
              f"periods {mean[OFFSET] * 1e6:.2f}, {mean[REFERENCE] * 1e6:.2f} and {mean[SIGNAL] * 1e6:.2f} us")

    if not taus:
        raise MeasureError(f"no signal step of {SETTLING_STEP * 1e3:g} mV or more to measure the sampler settling on")
    half_high = float(np.min(fall_after - rise[:-1]))

    supply = mean_over(time, wave["iavdd"], rise[0], rise[-1])
    figures += [
        ("error_pct_fs", max(errors)),
        ("supply_ua", abs(supply) * 1e6),
        ("period_off_us", float(np.mean(offsets)) * 1e6),
        ("period_fs_us", float(np.mean(references)) * 1e6),
        ("period_step_us", (float(np.mean(references)) - float(np.mean(offsets))) * 1e6),
        ("select_changes_high", changes_high),
        ("tau_s_us", max(taus) * 1e6),
        ("half_period_min_us", half_high * 1e6),
        ("half_period_taus", half_high / max(taus)),
    ]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--periods", type=int, required=True, help="periods a segment")
    parser.add_argument("--cycles", type=int, default=3, help="cycles of six segments to use")
    arguments = parser.parse_args()
    main(lambda: measure(run_dir(), arguments.periods, arguments.cycles))
