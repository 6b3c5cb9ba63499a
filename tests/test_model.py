"""Known-answer tests of the model's period, error and noise terms."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import errors, noise, oscillator  # noqa: E402
from model.bench import comparator_thresholds, cycles_for, settling_tau  # noqa: E402
from model.period import calibrate, half_period, three_signal  # noqa: E402
from model.spice import SimulationError  # noqa: E402

K_BOLTZMANN = 1.380649e-23


def even_cycle(periods, t_half=50e-6):
    return noise.cycle_halves({phase: (t_half, t_half) for phase in oscillator.PHASES}, periods)


def test_kt_c_of_20_pf_at_300_k():
    assert math.sqrt(noise.plate_variance(300.0, 100e3, 20e-12)) == pytest.approx(14.39e-6, rel=1e-3)
    # whatever the source resistance
    assert noise.plate_variance(300.0, 1e3, 20e-12) == pytest.approx(noise.plate_variance(300.0, 100e3, 20e-12))
    assert noise.plate_variance(300.0, 1e3, 10e-12) == pytest.approx(2 * noise.plate_variance(300.0, 1e3, 20e-12))


def test_kt_c_of_one_phase_follows_sqrt_2_over_n():
    periods, cycles, c_s, i_charge = 2, 10, 20e-12, 50e-9
    weights = {"signal": 1.0, "offset": 0.0, "reference": 0.0}
    variance = noise.kt_c(300.0, 100e3, c_s, c_s, i_charge, even_cycle(periods), weights, cycles)
    sigma = math.sqrt(K_BOLTZMANN * 300.0 / c_s)
    # 4P - 1 crossings inside the phase weigh 2, its two ends weigh 1
    expected = sigma * math.sqrt((16 * periods - 2) * cycles) / (4 * periods * cycles)
    assert noise.to_input(variance, i_charge, c_s, periods, cycles) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(sigma * math.sqrt(2 / (2 * periods * cycles)), rel=0.04)


def test_settling_is_exponential():
    tau = errors.sampler_time_constant(100e3, 700.0, 20e-12, 0.15e-12)
    assert tau == pytest.approx(100.7e3 * 20.15e-12)
    assert errors.sampler_settling(50e-3, 5 * tau, tau) == pytest.approx(50e-3 * math.exp(-5))
    assert errors.sampler_settling(-50e-3, 10 * tau, tau) == pytest.approx(-50e-3 * math.exp(-10))
    # a fast OTA settles linearly, a slow one slews first
    assert errors.integrator_settling(0.1, 2e-6, 0.2e-6, 1e9) == pytest.approx(0.1 * math.exp(-10))
    slewing = errors.integrator_settling(0.5, 5e-6, 0.2e-6, 0.25e6)   # linear range 50 mV, 1.8 us of slew
    assert slewing == pytest.approx(0.05 * math.exp(-(5e-6 - 1.8e-6) / 0.2e-6))
    assert errors.integrator_settling(-0.5, 5e-6, 0.2e-6, 0.25e6) == pytest.approx(-slewing)


def test_quantisation_of_known_boundaries():
    periods, cycles, clock = 2, 3, 10e6
    cycle = even_cycle(periods)
    # at full scale the boundaries weigh 1, 2, 0, 2, 1 and 0 (offset to offset)
    full = noise.quantisation(clock, cycle, noise.phase_weights(1.0), periods, cycles)
    assert full == pytest.approx(cycles * 10 / (12 * clock ** 2))
    zero = noise.quantisation(clock, cycle, noise.phase_weights(0.0), periods, cycles)
    assert zero == pytest.approx(cycles * 4 / (12 * clock ** 2))


def test_period_equation_on_hand_numbers():
    t = half_period(0.6e-12 * 3.3, 20e-12, 50e-3, 6e-12, 50e-3, 50e-9, 1e-6)
    assert t == pytest.approx(72.6e-6)
    assert half_period(0.6e-12 * 3.3, 20e-12, 0.0, 6e-12, 50e-3, 50e-9, 1e-6) == pytest.approx(52.6e-6)


def test_three_signal_ratio_cancels_gain_and_offset():
    for gain, offset in ((2.0e-3, 100e-6), (3.1e-3, -7e-6)):
        t_off, t_ref = offset, offset + gain * 50e-3
        assert three_signal(offset + gain * 12e-3, t_off, t_ref, 50e-3) == pytest.approx(12e-3)
        assert three_signal(offset - gain * 2e-3, t_off, t_ref, 50e-3) == pytest.approx(-2e-3)
    with pytest.raises(ValueError):
        three_signal(1.0, 2.0, 2.0, 50e-3)


def test_two_point_calibration_removes_a_line():
    inputs = [-2e-3, 10e-3, 50e-3]
    readings = [1.01 * v + 3e-6 for v in inputs]
    assert calibrate(inputs, readings, -2e-3, 50e-3) == pytest.approx(inputs)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert oscillator.worst([1.5, -2.5]) == 2.5
    assert oscillator.worst([-2.5, 1.5]) == 2.5


def test_worst_noise_picks_the_larger_total_in_either_order(monkeypatch):
    totals = {-2e-3: 3.0e-6, 50e-3: 4.0e-6}
    monkeypatch.setattr(oscillator, "noise_terms", lambda p, s, periods, cycles, v: {"total": totals[v]})
    for inputs in ((-2e-3, 50e-3), (50e-3, -2e-3)):
        terms, v = oscillator.worst_noise(None, None, 2, 10, inputs)
        assert v == 50e-3 and terms["total"] == 4.0e-6


def test_white_impulse_noise_adds_up_by_its_weights():
    frequency = np.logspace(0, 6, 121)
    density = np.full(frequency.size, 1e-12)
    items = [(10e-6, 2.0), (60e-6, -2.0), (110e-6, 1.0)]
    variance = noise.sequence_variance(frequency, density, items, 200e-6, 5, "impulse", 50e3)
    assert variance == pytest.approx(5 * 9 * 1e-12 * (1e6 - 1), rel=0.02)


def test_white_current_noise_integrates_over_each_interval():
    frequency = np.logspace(0, 6, 121)
    density = np.full(frequency.size, 1e-26)
    items = [(0.0, 50e-6, 1.0), (100e-6, 150e-6, -1.0)]
    variance = noise.sequence_variance(frequency, density, items, 200e-6, 20, "rectangle", 40e3)
    # one-sided S integrated over t: S*t/2 for each interval
    assert variance == pytest.approx(20 * 2 * 1e-26 * 50e-6 / 2, rel=0.03)


def test_flicker_grows_with_the_segment_length():
    frequency = np.logspace(0, 6, 121)
    density = 1e-22 / frequency
    results = []
    for periods in (2, 20):
        cycle = even_cycle(periods)
        cycles = cycles_for(cycle[-1][1], 1.0, 0.1)
        variance = noise.pump_excess(frequency, density, 0.0, 50e-9, cycle, noise.phase_weights(1.0),
                                     cycle[-1][1], cycles, True, 40e3)
        results.append(noise.to_input(variance, 50e-9, 20e-12, periods, cycles))
    assert results[1] > 2 * results[0]


def test_pump_white_matches_its_formula():
    periods, cycles, kappa, i_charge, c_s, t_half = 2, 10, 0.25, 50e-9, 20e-12, 60e-6
    weights = {"signal": 1.0, "offset": 0.0, "reference": 0.0}
    variance = noise.pump_white(kappa, i_charge, even_cycle(periods, t_half), weights, cycles, True)
    variance += noise.pump_white(kappa, i_charge, even_cycle(periods, t_half), weights, cycles, False)
    n = 2 * periods * cycles
    expected = math.sqrt(kappa * noise.CHARGE * i_charge * t_half) / (c_s * math.sqrt(2 * n))
    assert noise.to_input(variance, i_charge, c_s, periods, cycles) == pytest.approx(expected)


def test_comparator_thresholds_in_either_direction():
    slope = 8e3
    for delay_up, delay_down in ((0.9e-6, 0.5e-6), (0.5e-6, 0.9e-6)):
        up, down = 1.24, 1.16
        h, found_up, found_down = comparator_thresholds(
            up + slope * delay_up, down - slope * delay_down,
            up + slope / 2 * delay_up, down - slope / 2 * delay_down, slope, slope / 2)
        assert (h, found_up, found_down) == pytest.approx((0.04, delay_up, delay_down))
    with pytest.raises(SimulationError):
        comparator_thresholds(1.24, 1.16, 1.25, 1.15, slope, slope / 2)


def test_settling_tau_from_a_single_pole():
    frequency = np.logspace(3, 8, 201)
    gain = 1 / np.sqrt(1 + (frequency / 300e3) ** 2)
    assert settling_tau(frequency, gain) == pytest.approx(1 / (2 * math.pi * 300e3), rel=0.01)
    with pytest.raises(SimulationError):
        settling_tau(frequency, np.ones(frequency.size))


def test_kappa_of_a_known_spectrum():
    frequency = np.logspace(0, 6, 121)
    density = 0.25 * 2 * noise.CHARGE * 50e-9 * np.ones(frequency.size)
    assert noise.kappa(frequency, density, 50e-9) == pytest.approx(0.25)
    assert noise.kappa(frequency, density, 100e-9) == pytest.approx(0.125)
