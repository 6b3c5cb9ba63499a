"""Known-answer tests of the stretch options: each scaling moves the noise terms it should, and only those."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import oscillator, stretch  # noqa: E402


def plain():
    return oscillator.Parameters(
        avdd=3.3, temperature=300.0, c_s=20e-12, c_plate=20.1e-12, c_int=6e-12, q_offset=1.98e-12,
        c_load=64e-12, i_sink=50e-9, i_source=50e-9, h=0.04, delay=1e-6, r_on=600.0, tau_integrator=1e-9,
        slew_rate=1e9, c_vg=27e-12, plate_tau={"signal": 2.5e-6, "reference": 0.6e-6, "offset": 0.6e-6},
        plate_left={"signal": 25e-3, "reference": 5e-3, "offset": 5e-3})


def flat_spectra():
    frequency = np.logspace(0, 6, 61)
    shot = 2 * 1.602e-19 * 50e-9
    return oscillator.Spectra(pump_frequency=frequency, pump_sink=np.full(61, 0.25 * shot),
                              pump_source=np.full(61, 0.25 * shot), vint_frequency=frequency,
                              vint_ota=np.full(61, 1e-14), comparator_frequency=frequency,
                              comparator_input=np.full(61, 1e-14))


def run(name, cycles=10):
    chosen = [option for option in stretch.OPTIONS if option[0] == name]
    assert len(chosen) == 1
    _, capacitance, pump_noise, current, clock = chosen[0]
    p, s = stretch.scaled(plain(), flat_spectra(), capacitance, pump_noise, current, clock)
    # at full scale, so that every option is compared at the same input
    return oscillator.noise_terms(p, s, 4, cycles, 50e-3), p


def test_as_built_is_the_model_itself():
    terms, _ = run("as built")
    direct = oscillator.noise_terms(plain(), flat_spectra(), 4, 10, 50e-3)
    assert terms == pytest.approx(direct, rel=1e-12)


def test_halved_pump_noise_moves_only_the_pump_terms():
    built, _ = run("as built")
    quiet, _ = run("charge-current noise halved")
    assert quiet["pump_white"] == pytest.approx(built["pump_white"] / np.sqrt(2), rel=1e-9)
    for name in ("kt_c", "ota", "comparator", "quantisation"):
        assert quiet[name] == pytest.approx(built[name], rel=1e-12)


def test_doubled_clock_halves_the_quantisation_alone():
    built, _ = run("as built")
    fast, _ = run("20 MHz count")
    assert fast["quantisation"] == pytest.approx(built["quantisation"] / 2, rel=1e-9)
    assert fast["kt_c"] == pytest.approx(built["kt_c"], rel=1e-12)


def test_doubled_sampler_scales_the_capacitors_it_should():
    _, p = run("Cs and Cint x2")
    base = plain()
    assert (p.c_s, p.c_int) == pytest.approx((2 * base.c_s, 2 * base.c_int))
    assert p.c_plate == pytest.approx(base.c_plate + base.c_s)
    assert p.c_vg == pytest.approx(base.c_vg + base.c_s + base.c_int)
    assert (p.q_offset, p.c_load, p.i_sink) == (base.q_offset, base.c_load, base.i_sink)


def test_options_take_their_own_cycles():
    seen = []

    def cycles_of(parameters):
        seen.append(parameters.c_s)
        return 12 if parameters.c_s > 30e-12 else 10

    results = stretch.options(plain(), flat_spectra(), 4, cycles_of)
    assert [result["option"] for result in results] == [option[0] for option in stretch.OPTIONS]
    doubled = [option[0] for option in stretch.OPTIONS].index("Cs and Cint x2")
    assert results[0]["cycles"] == 10 and results[doubled]["cycles"] == 12
    assert len(seen) == len(stretch.OPTIONS)
