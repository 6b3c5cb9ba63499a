"""Known-answer tests of the plate's kick and settling fits, the count on both clock edges and the
settling term that starts from the kick."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import errors, noise, oscillator, plate  # noqa: E402
from model.period import half_period  # noqa: E402
from model.spice import SimulationError  # noqa: E402

TAU = 2.5e-6


def kicked_tail(amplitude, tau=TAU, kick=-0.2, swing=0.3e-6, stop=60e-6, points=6000):
    """A distance that the kick holds at kick for swing, then settles as amplitude*exp(-t/tau)."""
    time = np.linspace(0.0, stop, points)
    distance = np.where(time < swing, kick, amplitude * np.exp(-time / tau))
    return time, distance


@pytest.mark.parametrize("amplitude", [0.078, -0.078])
def test_tail_fit_of_a_known_exponential(amplitude):
    time, distance = kicked_tail(amplitude, kick=-math.copysign(0.2, amplitude))
    tau, start = plate.tail_fit(time, distance, 0.0, 57e-6)
    assert tau == pytest.approx(TAU, rel=1e-6)
    assert start == pytest.approx(amplitude, rel=1e-6)


def test_tail_fit_reads_the_amplitude_at_its_own_start():
    time, distance = kicked_tail(0.078)
    _, start = plate.tail_fit(time + 1e-3, distance, 1e-3 - 1e-6, 1e-3 + 57e-6)
    assert start == pytest.approx(0.078 * math.exp(1e-6 / TAU), rel=1e-6)


def test_tail_fit_fails_without_a_settling_tail():
    time = np.linspace(0.0, 60e-6, 600)
    with pytest.raises(SimulationError, match="does not fall"):
        plate.tail_fit(time, np.full(600, 0.05), 0.0, 57e-6)
    with pytest.raises(SimulationError, match="too few points"):
        plate.tail_fit(time, 0.05 * np.exp(-time / TAU), 10e-6, 10.05e-6)
    with pytest.raises(SimulationError, match="points in the settling tail"):
        plate.tail_fit(time[::100], 0.05 * np.exp(-time[::100] / 0.3e-6), 0.0, 57e-6)


@pytest.mark.parametrize("size", [0.25, -0.29])
def test_kick_is_the_largest_step_before_the_switch_closes(size):
    time = np.linspace(-1e-6, 1e-6, 2001)
    wave = np.where(time < 0, 0.05, np.where(time < 40e-9, 0.05 + size, 0.05 + 0.3 * size))
    wave[(time > 0.5e-6)] = 0.05 + 2 * size        # after the switch, not a kick
    assert plate.kick(time, wave, 0.0, 45e-9) == pytest.approx(size)


def test_floating_kick_on_hand_numbers():
    # 2 pC onto 6.67 pF and Cs = 20 pF in series with 0.15 pF, the plate following by 20/20.15
    c_float = 6.67e-12 + 20e-12 * 0.15e-12 / 20.15e-12
    expected = 2e-12 / c_float * 20e-12 / 20.15e-12
    assert plate.floating_kick(2e-12, 26.67e-12, 20e-12, 20.15e-12) == pytest.approx(expected)
    assert plate.floating_kick(1e-12, 26.67e-12, 20e-12, 20.15e-12) == pytest.approx(expected / 2)
    with pytest.raises(ValueError):
        plate.floating_kick(2e-12, 26.67e-12, 20e-12, 19e-12)


def test_wrong_way_step_divides_vg_between_cint_and_the_load():
    vg = plate.floating_kick(2e-12, 26.67e-12, 20e-12, 20.15e-12) * 20.15 / 20
    assert plate.wrong_way_step(2e-12, 26.67e-12, 20e-12, 20.15e-12, 6e-12, 64e-12) == pytest.approx(vg * 6 / 70)


def test_vg_share_from_a_known_time_constant():
    r_total, c_s, c_plate = 100.6e3, 20e-12, 20.15e-12
    tau = r_total * (c_plate + 0.25 * c_s)
    assert plate.vg_share(tau, r_total, c_s, c_plate) == pytest.approx(0.25)
    assert plate.vg_share(0.9 * r_total * c_plate, r_total, c_s, c_plate) == 0.0


def square(edges_at, high_for, time):
    """1.2 V while time lies in any [edge, edge + high_for)."""
    level = np.zeros(time.size)
    for edge in edges_at:
        level[(time >= edge) & (time < edge + high_for)] = 1.2
    return level


def readout_wave(step=0.05, left=0.028, tau=TAU, kick=0.25, period=100e-6, periods=8):
    """A readout run of known answers: osc high for the first half of each period, the plate on inp
    from period 4 on, kicked at every edge and settling with tau from step + left on inp and from
    left/5 on vcm."""
    time = np.arange(0.0, periods * period + 20e-6, 5e-9)
    rise = 10e-6 + period * np.arange(periods)
    fall = rise + period / 2
    osc = square(rise, period / 2, time)
    s_in, s_cm = np.zeros(time.size), np.zeros(time.size)
    wave = np.zeros(time.size)
    for k, (up, down) in enumerate(zip(rise, fall)):
        signal = k >= 4
        after = up + period
        high = (time >= up) & (time < down)
        low = (time >= down) & (time < after)
        source = step if signal else 0.0
        t_high, t_low = time[high] - up, time[low] - down
        wave[high] = np.where(t_high < 40e-9, kick,
                              source - ((step + left) if signal else left / 5) * np.exp(-t_high / (tau if signal else 0.6e-6)))
        wave[low] = np.where(t_low < 40e-9, -kick, (left / 5) * np.exp(-t_low / 0.6e-6))
        if signal:
            s_in[(time >= up + 40e-9) & (time < down)] = 3.3
            s_cm[(time >= down + 40e-9) & (time < after)] = 3.3
        else:
            s_cm[high | low] = 3.3
    return {"time": time, "osc": osc, "plate": wave, "vg": 0 * time, "vint": 1.2 + 0 * time, "s_in": s_in,
            "s_cm": s_cm, "dvdd": np.full(time.size, 1.2)}


def test_settling_of_a_known_readout_wave():
    found = plate.settling(readout_wave(), 4, 8, 2, 0.05)
    assert found["tau_signal"] == pytest.approx(TAU, rel=1e-3)
    assert found["start_signal"] == pytest.approx(0.078, rel=1e-3)
    # the edge is interpolated between two 5 ns samples, worth 0.4% over 0.6 us
    assert found["tau_vcm"] == pytest.approx(0.6e-6, rel=1e-3)
    assert found["start_vcm"] == pytest.approx(0.028 / 5, rel=5e-3)
    # from the level before each edge: 0 before a rise, the 50 mV of the input before a fall
    assert found["kick_rise"] == pytest.approx(0.25) and found["kick_fall"] == pytest.approx(-0.30)


def test_settling_fails_on_a_wrong_step_or_too_few_edges():
    with pytest.raises(SimulationError, match="not by the 25 mV"):
        plate.settling(readout_wave(), 4, 8, 2, 0.025)
    with pytest.raises(SimulationError, match="osc rising edges"):
        plate.settling(readout_wave(periods=5), 4, 8, 2, 0.05)
    flat = readout_wave()
    flat["s_in"] = np.zeros(flat["time"].size)
    with pytest.raises(SimulationError, match="never came up"):
        plate.settling(flat, 4, 8, 2, 0.05)


def test_count_on_both_edges_halves_the_step():
    one = noise.count_step_variance(10e6, 1)
    assert one == pytest.approx(1 / 12 * 1e-14)
    assert noise.count_step_variance(10e6, 2, 0.5) == pytest.approx(one / 4)
    cycle = noise.cycle_halves({phase: (50e-6, 50e-6) for phase in oscillator.PHASES}, 2)
    weights = noise.phase_weights(1.0)
    single = noise.quantisation(10e6, cycle, weights, 2, 3, edges=1)
    double = noise.quantisation(10e6, cycle, weights, 2, 3, edges=2, duty=0.5)
    assert math.sqrt(double) == pytest.approx(math.sqrt(single) / 2)


def test_duty_cycle_of_45_55_costs_3_percent_either_way():
    even = noise.count_step_variance(10e6, 2, 0.5)
    assert noise.count_step_variance(10e6, 2, 0.45) / even == pytest.approx(1.03)
    assert noise.count_step_variance(10e6, 2, 0.55) / even == pytest.approx(1.03)
    for edges, duty in ((3, 0.5), (2, 0.0), (2, 1.2)):
        with pytest.raises(ValueError):
            noise.count_step_variance(10e6, edges, duty)


def settled(**changes):
    values = dict(avdd=3.3, temperature=300.0, c_s=20e-12, c_plate=20.15e-12, c_int=6e-12, q_offset=1.98e-12,
                  c_load=64e-12, i_sink=50e-9, i_source=50e-9, h=0.04, delay=1e-6, r_on=600.0,
                  tau_integrator=1e-9, slew_rate=1e9, c_vg=26.7e-12,
                  plate_tau={"signal": 1e-12, "reference": 1e-12, "offset": 1e-12},
                  plate_left={"signal": 0.0, "reference": 0.0, "offset": 0.0})
    values.update(changes)
    return oscillator.Parameters(**values)


def test_settling_term_starts_from_the_kick():
    p = settled()
    assert oscillator.plate_start(p, "signal", 0.05) == 0.05
    kicked = settled(plate_left={"signal": 0.028, "reference": 0.004, "offset": 0.002})
    assert oscillator.plate_start(kicked, "signal", 0.05) == pytest.approx(0.078)
    assert oscillator.plate_start(kicked, "signal", -0.002) == pytest.approx(0.026)
    # on the 1 kOhm paths the step is long gone, only vg's recovery is left
    assert oscillator.plate_start(kicked, "reference", 0.05) == pytest.approx(0.004)


def test_settling_term_shortens_the_high_half_by_its_charge():
    v, tau, share = 0.05, 5e-6, 0.25
    left = {"signal": 0.028, "reference": 0.0, "offset": 0.0}
    slow = settled(plate_tau={"signal": tau, "reference": 1e-12, "offset": 1e-12}, plate_left=left, vg_share=share)
    fast = settled(plate_left=left, vg_share=share)
    t_guess = half_period(1.98e-12, 20e-12, v, 6e-12, 0.04, 50e-9, 1e-6)
    expected = (20e-12 + share * 26.7e-12) * (v + 0.028) * math.exp(-t_guess / tau) / 50e-9
    high_slow, low_slow = oscillator.halves(slow, "signal", v)
    high_fast, low_fast = oscillator.halves(fast, "signal", v)
    assert high_fast - high_slow == pytest.approx(expected, rel=1e-6)
    assert low_fast == pytest.approx(low_slow)


def test_missing_plate_fits_fail():
    with pytest.raises(ValueError, match="every phase"):
        oscillator.halves(settled(plate_tau={"signal": 1e-6}), "signal", 0.05)


def test_sampler_settling_is_still_exponential():
    assert errors.sampler_settling(0.078, 12 * TAU, TAU) == pytest.approx(0.078 * math.exp(-12))
