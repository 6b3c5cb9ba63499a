"""Known-answer tests of the bench measurements."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from convert_measure import COLUMNS as CONVERT_COLUMNS, SEGMENT_CODES, measure  # noqa: E402
from measure import MeasureError, crossings, mean_over, read_table  # noqa: E402
from startup_measure import COLUMNS as STARTUP_COLUMNS, figures as startup_figures, startup_periods  # noqa: E402

DVDD = 1.2
EDGE = 2e-9
VREF = 0.05


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def square(time, rises, falls):
    """A 0 to DVDD logic signal with EDGE-long ramps at the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += DVDD * np.clip((time - rise) / EDGE, 0, 1) - DVDD * np.clip((time - fall) / EDGE, 0, 1)
    return value


def conversion(path, inputs, periods=2, offset=100e-6, gain=800e-6 / VREF, bias=(0, 0, 0),
               select_delay=5e-9, supply=100e-6, taus=(2e-6, 2e-6, 2e-6), kick=0.0):
    """Ideal oscillator: each period lasts offset + gain * V, half high, selects after each fall.
    The plate settles onto the input with time constant taus[cycle] while osc is high in the
    signal segments, and sits at 0 otherwise. A kick, decaying ten times faster, rides on the start."""
    lengths, codes, cycle_inputs = [], [], []
    for cycle, vx in enumerate(inputs):
        for segment in range(6):
            code = SEGMENT_CODES[segment]
            volts = vx + bias[cycle] if code == (0, 1) else VREF if code == (1, 0) else 0.0
            for _ in range(periods):
                lengths.append(offset + gain * volts)
                codes.append(code)
                cycle_inputs.append(vx)
    start = 20e-6
    rises = start + np.concatenate(([0.0], np.cumsum(lengths)))
    falls = rises[:-1] + np.array(lengths) / 2
    marks = np.sort(np.concatenate((rises, rises + EDGE, falls, falls + EDGE, falls + select_delay,
                                    falls + select_delay + EDGE)))
    settling = np.concatenate([rise + np.linspace(0, 40e-6, 400) for rise in rises[:-1]])
    time = np.unique(np.concatenate((np.linspace(0, rises[-1] + offset, 4000), marks, settling)))

    # selects follow each segment, changed just after the fall that ends it
    select_ref = np.zeros_like(time)
    select_x = np.zeros_like(time)
    vx_wave = np.full_like(time, inputs[0])
    for k in range(len(lengths)):
        begin = falls[k - 1] + select_delay if k else 0.0
        stop = falls[k] + select_delay
        inside = (time >= begin) & (time < stop)
        select_ref[inside] = DVDD * codes[k][0]
        select_x[inside] = DVDD * codes[k][1]
        vx_wave[inside] = cycle_inputs[k]
    plate = np.zeros_like(time)
    for k in range(len(lengths)):
        if codes[k] == (0, 1):
            high = (time >= rises[k]) & (time < falls[k])
            tau = taus[k // (6 * periods)]
            since = time[high] - rises[k]
            plate[high] = cycle_inputs[k] * (1 - np.exp(-since / tau)) + kick * np.exp(-since / (tau / 10))
            plate[high & (time < rises[k] + EDGE)] = 0.0
    write_table(path, {
        "time": time, "osc": square(time, rises, np.append(falls, rises[-1] + offset / 2)), "sel_ref": select_ref, "sel_x": select_x,
        "rst_n": square(time, [10e-6], [1.0]), "dvdd": np.full_like(time, DVDD), "vx": vx_wave,
        "vref": np.full_like(time, VREF), "iavdd": np.full_like(time, supply), "plate": plate})


def figures(folder, periods=2, cycles=3):
    result = {}
    for name, number in measure(str(folder), periods, cycles):
        result.setdefault(name, []).append(number)
    return result


def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * np.pi * time)
    assert crossings(time, value, 0.0, rising=False) == pytest.approx([0.5], abs=1e-3)
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([1 / 12], abs=2e-3)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 12], abs=2e-3)


def test_mean_over_is_time_weighted():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 2.0, 2.0, 2.0])
    assert mean_over(time, value, 0.0, 4.0) == pytest.approx((1.0 + 6.0) / 4)
    with pytest.raises(MeasureError):
        mean_over(time, value, 0.0, 5.0)


def test_ideal_conversion_reads_exactly(tmp_path):
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05])
    result = figures(tmp_path)
    assert result["error_pct_fs"][0] == pytest.approx(0.0, abs=1e-4)
    assert result["vx_out_mv"] == pytest.approx([-2.0, 25.0, 50.0], abs=1e-3)
    assert result["period_off_us"][0] == pytest.approx(100.0, rel=1e-6)
    assert result["period_fs_us"][0] == pytest.approx(900.0, rel=1e-6)
    assert result["period_step_us"][0] == pytest.approx(800.0, rel=1e-6)
    assert result["supply_ua"][0] == pytest.approx(100.0, rel=1e-9)
    assert result["select_changes_high"][0] == 0
    assert result["tau_s_us"][0] == pytest.approx(2.0, rel=0.01)
    assert result["half_period_min_us"][0] == pytest.approx(34.0, rel=1e-3)


def test_settling_takes_the_slowest_cycle_in_either_order(tmp_path):
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05], taus=(1e-6, 2e-6, 4e-6))
    result = figures(tmp_path)
    assert result["tau_s_us"][0] == pytest.approx(4.0, rel=0.01)
    conversion(tmp_path / "convert.txt", [-0.002, 0.05, 0.025], taus=(1e-6, 4e-6, 2e-6))
    result = figures(tmp_path)
    assert result["tau_s_us"][0] == pytest.approx(4.0, rel=0.01)
    assert result["half_period_taus"][0] == pytest.approx(result["half_period_min_us"][0] / 4.0, rel=0.01)


def test_settling_ignores_the_kick_at_the_edge(tmp_path):
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05], kick=0.25)
    assert figures(tmp_path)["tau_s_us"][0] == pytest.approx(2.0, rel=0.02)


def test_plate_that_never_moves_fails(tmp_path):
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05], taus=(2e-6, 1.0, 2e-6))
    with pytest.raises(MeasureError, match="not the 25 mV step"):
        figures(tmp_path)


def test_error_is_the_worst_cycle_in_either_order(tmp_path):
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05], bias=(0.00025, 0.0, 0.0006))
    assert figures(tmp_path)["error_pct_fs"][0] == pytest.approx(1.2, rel=1e-3)
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05], bias=(0.0006, 0.0, 0.00025))
    assert figures(tmp_path)["error_pct_fs"][0] == pytest.approx(1.2, rel=1e-3)


def test_negative_input_error_has_its_size(tmp_path):
    conversion(tmp_path / "convert.txt", [-0.002, 0.025, 0.05], bias=(-0.001, 0.0, 0.0))
    result = figures(tmp_path)
    assert result["vx_out_mv"][0] == pytest.approx(-3.0, abs=1e-3)
    assert result["error_pct_fs"][0] == pytest.approx(2.0, rel=1e-3)


def test_select_change_while_osc_high_is_counted(tmp_path):
    conversion(tmp_path / "convert.txt", [0.0, 0.025, 0.05], select_delay=-10e-6)
    assert figures(tmp_path)["select_changes_high"][0] == 6 * 3


def test_too_few_cycles_fails(tmp_path):
    conversion(tmp_path / "convert.txt", [0.0, 0.025])
    with pytest.raises(MeasureError, match="needed"):
        figures(tmp_path, cycles=3)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path)
    path = tmp_path / "convert.txt"
    conversion(path, [0.0, 0.025, 0.05])
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        figures(tmp_path)
    path.write_text("time osc\n0 0\n1 1\n")
    with pytest.raises(MeasureError, match="no column"):
        read_table(str(path), CONVERT_COLUMNS)


def oscillator(path, periods, power_up=(0.0, 0.0, 0.0), stop=None, pd_fall=None):
    """An osc signal with the given successive period lengths after a 5 us first crossing.
    With pd_fall, pd is high from time zero until then and the first crossing follows its fall."""
    last = max(power_up + ((pd_fall,) if pd_fall else ())) + 1e-6
    rises = last + 5e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises[:-1] + np.array(periods) / 2
    stop = stop or rises[-1] + 10e-6
    time = np.unique(np.concatenate((np.linspace(0, stop, 5000), rises, rises + EDGE, falls, falls + EDGE)))
    ramp = [np.clip((time - when) / 1e-6, 0, 1) for when in power_up]
    columns = {"time": time, "osc": square(time, rises, np.append(falls, stop + 1)), "avdd": 3.3 * ramp[0],
               "dvdd": DVDD * ramp[1], "iref": 1e-6 * ramp[2]}
    if pd_fall is not None:
        columns["pd"] = DVDD * (1 - np.clip((time - pd_fall) / 1e-6, 0, 1))
    write_table(path, columns)
    return last


def test_startup_counts_steady_periods(tmp_path):
    path = tmp_path / "startup_case.txt"
    powered = oscillator(path, [150e-6, 104e-6] + [100e-6] * 6, power_up=(0.0, 0.0, 200e-6))
    expected = (5e-6 + 150e-6 + 104e-6 + 100e-6) / 100e-6
    assert startup_periods(str(path)) == pytest.approx(expected, rel=1e-3)
    assert powered == pytest.approx(201e-6)


def test_startup_takes_the_last_supply(tmp_path):
    path = tmp_path / "startup_case.txt"
    oscillator(path, [100e-6] * 7, power_up=(300e-6, 0.0, 0.0))
    assert startup_periods(str(path)) == pytest.approx((5e-6 + 100e-6) / 100e-6, rel=1e-3)


def test_startup_fails_without_oscillation(tmp_path):
    path = tmp_path / "startup_case.txt"
    oscillator(path, [100e-6] * 3)
    with pytest.raises(MeasureError, match="rising edges"):
        startup_periods(str(path))
    oscillator(path, [100e-6] * 6 + [110e-6])
    with pytest.raises(MeasureError, match="too short"):
        startup_periods(str(path))
    with pytest.raises(MeasureError, match="no such file"):
        startup_periods(str(tmp_path / "missing.txt"))
    assert STARTUP_COLUMNS[0] == "time"


def test_wake_counts_from_the_fall_of_pd(tmp_path):
    path = tmp_path / "startup_wake.txt"
    oscillator(path, [150e-6, 104e-6] + [100e-6] * 6, pd_fall=300e-6)
    # pd crosses half of dvdd halfway down its 1 us ramp, 5.5 us before the first crossing
    expected = (5.5e-6 + 150e-6 + 104e-6 + 100e-6) / 100e-6
    assert startup_periods(str(path), wake=True) == pytest.approx(expected, rel=1e-3)
    # the same table read as a power-up counts from the supplies, 300 us earlier
    assert startup_periods(str(path)) > expected + 2


def test_wake_takes_the_supplies_when_pd_falls_first(tmp_path):
    path = tmp_path / "startup_wake.txt"
    oscillator(path, [100e-6] * 7, power_up=(200e-6, 0.0, 0.0), pd_fall=50e-6)
    assert startup_periods(str(path), wake=True) == pytest.approx((5e-6 + 100e-6) / 100e-6, rel=1e-3)


def test_wake_fails_without_a_fall_of_pd(tmp_path):
    path = tmp_path / "startup_wake.txt"
    oscillator(path, [100e-6] * 7)
    with pytest.raises(MeasureError, match="no column pd"):
        startup_periods(str(path), wake=True)
    columns = read_table(str(path), STARTUP_COLUMNS)
    columns["pd"] = np.full_like(columns["time"], DVDD)
    write_table(path, columns)
    with pytest.raises(MeasureError, match="pd never fell"):
        startup_periods(str(path), wake=True)


def test_periods_is_the_worst_case_and_wake_is_printed_alone(tmp_path):
    oscillator(tmp_path / "startup_together.txt", [160e-6] + [100e-6] * 6)
    oscillator(tmp_path / "startup_wake.txt", [120e-6] + [100e-6] * 6, pd_fall=100e-6)
    found = startup_figures(str(tmp_path), ["together"], "wake")
    periods = [value for name, value in found if name == "periods"]
    wake = [value for name, value in found if name == "wake_periods"]
    # the supplies settle at 0.99 us, pd crosses at 100.5 us
    together = (6e-6 + 260e-6 - 0.99e-6) / 100e-6
    woken = (106e-6 + 220e-6 - 100.5e-6) / 100e-6
    assert periods == pytest.approx([together, woken], rel=1e-3)
    assert wake == pytest.approx([woken], rel=1e-3)
    assert startup_figures(str(tmp_path), ["together"], None) == found[:1]
    with pytest.raises(MeasureError, match="no such file"):
        startup_figures(str(tmp_path), ["together", "iref_late"], "wake")


def test_repeated_time_point_is_accepted_but_backwards_time_fails(tmp_path):
    path = tmp_path / "convert.txt"
    conversion(path, [-0.002, 0.025, 0.05])
    lines = path.read_text().splitlines()
    lines.insert(20, lines[20])
    path.write_text("\n".join(lines) + "\n")
    assert figures(tmp_path)["error_pct_fs"][0] == pytest.approx(0.0, abs=1e-4)
    lines[30], lines[31] = lines[31], lines[30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="backwards"):
        figures(tmp_path)
