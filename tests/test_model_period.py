"""Known-answer tests of the virtual-ground term, the ramp deck's schedule, the choice of P and K and
the phasor table of the noise transfer."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import errors, noise, oscillator  # noqa: E402
from model.bench import (check_setting, choose_segment_periods, cycles_within, mean_period, ramp_schedule,  # noqa: E402
                         slowest_parameters, virtual_ground_errors)
from model.spice import SimulationError, read_results  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")


def plain(**changes):
    """Round numbers, equal currents and no error term but the ones a test sets."""
    values = dict(avdd=3.3, temperature=300.0, c_s=20e-12, c_plate=20e-12, c_int=6e-12, q_offset=1.98e-12,
                  c_load=64e-12, i_sink=50e-9, i_source=50e-9, h=0.04, delay=1e-6, r_on=600.0,
                  tau_integrator=1e-9, slew_rate=1e9, r_source=1.0, r_reference=1.0, r_vcm=1.0,
                  plate_tau=dict.fromkeys(oscillator.PHASES, 1e-12), plate_left=dict.fromkeys(oscillator.PHASES, 0.0))
    values.update(changes)
    return oscillator.Parameters(**values)


def test_virtual_ground_charge_of_hand_numbers():
    assert errors.virtual_ground_charge(26.67e-12, 1.318e-3, -1.212e-3) == pytest.approx(67.475e-15, rel=1e-4)
    # swapped edges give the opposite sign
    assert errors.virtual_ground_charge(26.67e-12, -1.212e-3, 1.318e-3) == pytest.approx(-67.475e-15, rel=1e-4)
    assert errors.virtual_ground_charge(26.67e-12, 1e-3, 1e-3) == 0.0


def test_virtual_ground_charge_lengthens_every_half_alike():
    bare = plain()
    loaded = plain(c_vg=25e-12, vg_error_bottom=1e-3, vg_error_top=-1e-3)
    # 50 fC a half at 50 nA is 1 us a half
    for phase, v in (("offset", 0.0), ("reference", 50e-3), ("signal", 20e-3)):
        assert oscillator.period(loaded, phase, v) - oscillator.period(bare, phase, v) == pytest.approx(2e-6, rel=1e-6)
    # and the three-signal ratio cancels it
    assert oscillator.transfer(loaded)[0] == pytest.approx(oscillator.transfer(bare)[0], abs=1e-9)


def test_virtual_ground_errors_need_vg_above_then_below():
    assert virtual_ground_errors(1.3e-3, -1.2e-3) == (1.3e-3, -1.2e-3)
    for bottom, top in ((-1.2e-3, 1.3e-3), (1.3e-3, 0.2e-3), (-0.1e-3, -1.2e-3)):
        with pytest.raises(SimulationError, match="expected above, then below"):
            virtual_ground_errors(bottom, top)


def test_ramp_schedule_of_hand_numbers():
    # 50 nA into 6 pF is 8.333 mV/us, the dump steps vint by 0.3 V
    values = ramp_schedule(50e-9, 50e-9, 6e-12, 1.8e-12, 1.25, 1.15, overshoot=0.05, startup=0.0)
    assert float(values["AFTER_FIRST"]) == pytest.approx(88e-6)     # 0.9 V to 1.30 V after 40 us
    assert float(values["AFTER_SECOND"]) == pytest.approx(148e-6)   # 1.60 V to 1.10 V
    assert float(values["TSTOP"]) == pytest.approx(208e-6)          # 0.80 V to 1.30 V
    assert values["CMP"].split()[:6] == ["0", "0", "8.8e-05", "0", "8.802e-05", "{vdd}"]
    assert (values["V_UP"], values["V_DOWN"]) == ("1.25", "1.15")
    late = ramp_schedule(50e-9, 50e-9, 6e-12, 1.8e-12, 1.25, 1.15, overshoot=0.05, startup=10e-6)
    assert float(late["AFTER_FIRST"]) == pytest.approx(98e-6)
    # 10 us at 8.333 mV/us can take vint 83 mV further, so each later half runs 10 us longer
    assert float(late["TSTOP"]) - float(late["AFTER_FIRST"]) == pytest.approx(140e-6)
    # a slower source stretches only the second half
    slow = ramp_schedule(50e-9, 25e-9, 6e-12, 1.8e-12, 1.25, 1.15, overshoot=0.05, startup=0.0)
    assert float(slow["AFTER_SECOND"]) - float(slow["AFTER_FIRST"]) == pytest.approx(120e-6)


def test_ramp_schedule_refuses_nonsense():
    for arguments in ((0.0, 50e-9, 6e-12, 1.8e-12, 1.25, 1.15), (50e-9, 50e-9, 6e-12, -1.8e-12, 1.25, 1.15),
                      (50e-9, 50e-9, 6e-12, 1.8e-12, 1.15, 1.25)):
        with pytest.raises(SimulationError):
            ramp_schedule(*arguments)


def test_ramp_results_read_and_a_stopped_run_fails():
    with open(os.path.join(CASES, "ramp.log")) as handle:
        found = read_results(handle.read(), ["vg_error_bottom", "vg_error_top"])
    assert found == {"vg_error_bottom": 0.001318, "vg_error_top": -0.001212}
    with open(os.path.join(CASES, "ramp_stopped.log")) as handle:
        with pytest.raises(SimulationError, match="no result for vg_error_top"):
            read_results(handle.read(), ["vg_error_bottom", "vg_error_top"])


def test_cycles_within_the_budget():
    assert cycles_within(10, 0.1, 165e-6) == 10      # 99 ms
    assert cycles_within(1, 0.1, 165e-6) == 101
    assert cycles_within(10, 0.1, 0.1 / 600) == 10   # exactly 100 ms, not 9 from rounding
    assert cycles_within(1, 1.0, 100e-6) == 255      # the sequencer's largest K
    with pytest.raises(ValueError, match="not one cycle"):
        cycles_within(16, 0.01, 165e-6)


def test_segment_choice_takes_the_lowest_noise_in_either_order():
    assert choose_segment_periods({8: 3.8e-6, 10: 3.7e-6}) == 10
    assert choose_segment_periods({10: 3.7e-6, 8: 3.8e-6}) == 10
    assert choose_segment_periods({10: 3.9e-6, 8: 3.8e-6}) == 8
    assert choose_segment_periods({12: 3.7e-6, 9: 3.7e-6}) == 9
    with pytest.raises(ValueError):
        choose_segment_periods({})


def test_set_segment_length_within_its_margin_of_the_best():
    assert check_setting({6: 2.30e-6, 8: 2.31e-6}, 8, 1.02) == 6
    assert check_setting({8: 2.31e-6, 6: 2.30e-6}, 8, 1.02) == 6
    assert check_setting({6: 2.40e-6, 8: 2.31e-6}, 8, 1.02) == 8
    with pytest.raises(ValueError, match="more than 1.02 times"):
        check_setting({6: 2.30e-6, 8: 2.40e-6}, 8, 1.02)
    with pytest.raises(ValueError, match="more than 1.02 times"):
        check_setting({8: 2.40e-6, 6: 2.30e-6}, 8, 1.02)
    with pytest.raises(ValueError, match="no noise figure"):
        check_setting({6: 2.30e-6, 7: 2.31e-6}, 8, 1.02)
    with pytest.raises(ValueError):
        check_setting({}, 8, 1.02)


def test_slowest_parameters_scale_caps_avdd_and_current():
    p = plain(c_vg=26e-12)
    slow = slowest_parameters(p, "typ")
    assert (slow.c_s, slow.c_int, slow.c_vg) == pytest.approx((22e-12, 6.6e-12, 28.6e-12))
    assert slow.q_offset == pytest.approx(1.98e-12 * 1.1 * 3.6 / 3.3)
    assert (slow.avdd, slow.i_sink) == pytest.approx((3.6, 50e-9 / 1.05))
    assert slowest_parameters(p, "wcs").c_s == pytest.approx(20e-12)
    assert slowest_parameters(p, "bcs").c_s == pytest.approx(20e-12 * 1.1 / 0.9)


def test_mean_period_of_a_full_scale_cycle():
    p = plain()
    expected = (oscillator.period(p, "offset", 0.0) + 2 * oscillator.period(p, "reference", 50e-3)) / 3
    assert mean_period(p) == pytest.approx(expected, rel=1e-9)
    # offset 2*(1.98 pC + 0.48 pC)/50 nA + 2 us, reference and signal 2 us longer for 1 pC more a half
    assert mean_period(p) == pytest.approx(2 * 2.46e-12 / 50e-9 + 2e-6 + 2 / 3 * 2 * 1e-12 / 50e-9, rel=1e-6)
    assert math.isfinite(mean_period(slowest_parameters(p, "typ")))


def test_phasor_table_matches_exp_over_a_long_grid():
    grid = np.arange(1.0, 40e3, 3.0)
    times = np.array([0.0, 17e-6, 1.3e-3, 81e-3])
    table = noise.phasors(grid, times)
    assert np.max(np.abs(table - np.exp(-2j * np.pi * np.outer(times, grid)))) < 1e-9
    assert noise.phasors(np.array([5.0]), times)[:, 0] == pytest.approx(np.exp(-2j * np.pi * 5.0 * times))
    # the weights multiply their own rows
    sums = noise.weighted_sum(np.array([[1.0, 2.0], [10.0, 20.0]], complex), [3.0, -1.0])
    assert sums == pytest.approx([-7.0, -14.0])
