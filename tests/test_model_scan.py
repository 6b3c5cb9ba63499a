"""Known-answer tests of the scan: its scalings, each bound rejecting a point that breaks it, the worst
corner picked in either order, and its inputs."""

import dataclasses
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import oscillator, scan  # noqa: E402

SHOT = 2 * 1.602176634e-19 * 50e-9


def parameters(**changes):
    values = dict(avdd=3.3, temperature=300.0, c_s=20e-12, c_plate=20.15e-12, c_int=6e-12, q_offset=1.98e-12,
                  c_load=64e-12, i_sink=50e-9, i_source=50e-9, h=0.044, delay=1.8e-6, r_on=600.0,
                  tau_integrator=0.66e-6, slew_rate=0.54e6, c_vg=26.67e-12,
                  plate_tau={"signal": 2.55e-6, "reference": 0.66e-6, "offset": 0.66e-6},
                  plate_left={"signal": 0.028, "reference": 0.01, "offset": 0.01}, vg_share=0.26)
    values.update(changes)
    return oscillator.Parameters(**values)


def spectra(kappa=0.2):
    frequency = np.logspace(0, 6, 61)
    pump = kappa * SHOT * (1 + 30 / frequency)
    return oscillator.Spectra(pump_frequency=frequency, pump_sink=pump, pump_source=pump.copy(),
                              vint_frequency=frequency, vint_ota=np.full(61, 1e-14),
                              comparator_frequency=frequency, comparator_input=np.full(61, 1e-14))


def corners(ss_tau=2.72e-6, ff_h=0.044, kappa=0.2):
    return [scan.Corner("tt", "typ", parameters(), spectra(), 0.024),
            scan.Corner("ss_cold", "wcs", parameters(avdd=3.0, q_offset=0.6e-12 * 1.1 * 3.0, c_s=22e-12,
                                                     c_plate=22.16e-12, c_int=6.6e-12, c_vg=29.3e-12,
                                                     plate_tau={"signal": ss_tau, "reference": 0.7e-6,
                                                                "offset": 0.7e-6}), spectra(), 0.022),
            scan.Corner("ff_hot", "bcs", parameters(avdd=3.6, q_offset=0.6e-12 * 0.9 * 3.6, c_s=18e-12,
                                                    c_plate=18.14e-12, c_int=5.4e-12, c_vg=24e-12, h=ff_h,
                                                    temperature=358.15,
                                                    plate_tau={"signal": 2.39e-6, "reference": 0.6e-6,
                                                               "offset": 0.6e-6}), spectra(kappa), 0.027)]


def ready(value):
    return dict.fromkeys(scan.CASES, value)


def test_today_meets_every_bound():
    found = scan.bounds(corners(), scan.Point(), ready(120e-6))
    assert all(met for _, _, met, _ in found.values())


def test_scaling_moves_what_it_should():
    p, s = parameters(), spectra()
    q, t = scan.scaled(p, s, scan.Point(coff=0.5, cint=0.6, cs=1.4, h=0.8))
    assert q.q_offset == pytest.approx(0.99e-12)
    assert q.c_int == pytest.approx(3.6e-12)
    assert q.c_vg == pytest.approx(26.67e-12 - 0.3e-12 - 2.4e-12 + 8e-12)
    assert q.i_charge == pytest.approx(70e-9) and q.h == pytest.approx(0.0352)
    assert q.plate_tau["signal"] == pytest.approx(2.55e-6 * (20.15 + 8) / 20.15)
    # the OTA's noise follows the noise gain
    assert t.vint_ota[0] / s.vint_ota[0] == pytest.approx((0.225 * q.c_vg / 3.6e-12 * 6 / 26.67 / 0.225) ** 2)
    assert scan.beta(p) == pytest.approx(0.225, rel=1e-3)
    # at another supply only the dump moves
    r, _ = scan.scaled(p, s, scan.Point(), 3.0)
    assert r.q_offset == pytest.approx(1.98e-12 * 3.0 / 3.3) and r.c_s == p.c_s


def test_pump_area_lowers_the_flicker_and_not_the_white_floor():
    p, s = parameters(), spectra()
    _, t = scan.scaled(p, s, scan.Point(pump_area=2.0))
    assert t.pump_sink[0] == pytest.approx(0.2 * SHOT * (1 + 15), rel=0.01)
    assert t.pump_sink[-1] == pytest.approx(s.pump_sink[-1])


def test_settling_bound_rejects_a_short_dump():
    found = scan.bounds(corners(), scan.Point(coff=0.3), ready(40e-6))
    value, limit, met, _ = found["settling_taus"]
    assert not met and value < limit


def test_settling_bound_takes_the_worse_corner_in_either_order():
    slow = corners(ss_tau=3.3e-6)
    for order in (slow, slow[::-1]):
        value, _, _, where = scan.bounds(order, scan.Point(coff=0.6), ready(100e-6))["settling_taus"]
        assert where == "ss_cold"
    fast = corners(ss_tau=1.5e-6)
    assert scan.bounds(fast, scan.Point(coff=0.6), ready(100e-6))["settling_taus"][3] == "crossing"


def test_swing_bound_rejects_a_small_cint():
    value, limit, met, where = scan.bounds(corners(), scan.Point(cint=0.4), ready(140e-6))["swing_v"]
    assert not met and where == "ss_cold" and value > limit == pytest.approx(0.75)


def test_hysteresis_bounds_reject_a_small_h_at_the_worse_corner_in_either_order():
    low = corners(ff_h=0.025)
    for order in (low, low[::-1]):
        value, limit, met, where = scan.bounds(order, scan.Point(), ready(140e-6))["h_v"]
        assert not met and where == "ff_hot" and value == pytest.approx(0.025)


def test_startup_bound_rejects_a_slow_ready():
    value, limit, met, where = scan.bounds(corners(), scan.Point(), ready(250e-6))["startup_periods"]
    assert not met and where == "crossing"
    shortest = scan.bounds(corners(), scan.Point(), ready(250e-6))["offset_period_min_s"][0]
    assert value == pytest.approx(1 + 250e-6 / shortest)


def test_kappa_bound_rejects_a_noisy_pump_in_either_order():
    noisy = corners(kappa=0.35)
    for order in (noisy, noisy[::-1]):
        value, _, met, where = scan.bounds(order, scan.Point(), ready(140e-6))["kappa"]
        assert not met and where == "ff_hot" and value == pytest.approx(0.35, rel=0.03)


def test_budget_follows_the_slowest_corner():
    today = scan.budget(corners(), scan.Point())
    assert scan.budget(corners(), scan.Point(coff=0.6)) < today
    assert today == pytest.approx(math.ceil(scan.slowest_period(corners(), scan.Point()) * 1.02e6) * 1e-6)


def test_missing_corner_fails():
    with pytest.raises(scan.ScanError, match="one needed"):
        scan.bounds(corners()[:2], scan.Point(), ready(140e-6))


def test_ready_times_from_todays_startup():
    found = scan.ready_times(corners(), {"tt": 2.3, "ss_cold": 2.4, "ff_hot": 2.2, "crossing": 2.5})
    tt = oscillator.period(corners()[0].parameters, "offset", 0.0)
    assert found["tt"] == pytest.approx(1.3 * tt)
    # today's sizes then start up in today's periods again
    value, _, _, where = scan.bounds(corners(), scan.Point(), found)["startup_periods"]
    assert value == pytest.approx(2.5) and where == "crossing"
    with pytest.raises(scan.ScanError, match="no start-up periods for crossing"):
        scan.ready_times(corners(), {"tt": 2.3, "ss_cold": 2.4, "ff_hot": 2.2})
    with pytest.raises(scan.ScanError, match="start-up of 0.5"):
        scan.ready_times(corners(), {"tt": 2.3, "ss_cold": 2.4, "ff_hot": 2.2, "crossing": 0.5})


def test_startup_is_read_from_a_number_or_a_values_table(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nstartup,tt,2.31,periods,schematic\n"
                     "startup_crossing,tt dvdd=1.08 vdd=3.6,2.35,periods,schematic\nsupply,tt,88,uA,schematic\n")
    found = scan.parse_startup(["tt=2.3", f"crossing={table}"])
    assert found == {"tt": 2.3, "crossing": 2.35}
    with pytest.raises(scan.ScanError, match="CASE=PERIODS"):
        scan.parse_startup(["nominal=2.3"])
    with pytest.raises(scan.ScanError, match="No such file"):
        scan.parse_startup([f"tt={tmp_path / 'absent.csv'}"])
    other = tmp_path / "other.csv"
    other.write_text("row,where,value,unit,netlist\nsupply,tt,88,uA,schematic\n")
    with pytest.raises(scan.ScanError, match="no startup row"):
        scan.parse_startup([f"tt={other}"])


def write_model(path, **changes):
    corner = corners()[0]
    document = {"corner": "tt", "cap_corner": "typ",
                "parameters": dataclasses.asdict(corner.parameters),
                "spectra": {key: list(value) for key, value in vars(corner.spectra).items()},
                "measured": {"plate": {"wrong_way": 0.024}}}
    document.update(changes)
    path.write_text(json.dumps(document))
    return str(path)


def test_load_reads_a_model_json(tmp_path):
    corner = scan.load(write_model(tmp_path / "model.json"))
    assert corner.name == "tt" and corner.wrong_way == 0.024
    assert corner.parameters.plate_tau["signal"] == 2.55e-6


def test_missing_or_garbled_model_json_fails(tmp_path):
    with pytest.raises(scan.ScanError, match="No such file"):
        scan.load(str(tmp_path / "absent.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", ')
    with pytest.raises(scan.ScanError):
        scan.load(str(garbled))
    with pytest.raises(scan.ScanError, match="no spectra"):
        scan.load(write_model_without(tmp_path / "old.json", "spectra"))
    with pytest.raises(scan.ScanError, match="unknown capacitor corner"):
        scan.load(write_model(tmp_path / "cap.json", cap_corner="nominal"))
    with pytest.raises(scan.ScanError):
        scan.load(write_model(tmp_path / "field.json", parameters={"avdd": 3.3}))


def write_model_without(path, key):
    write_model(path)
    document = json.loads(path.read_text())
    del document[key]
    path.write_text(json.dumps(document))
    return str(path)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert scan.main([str(tmp_path / "a.json"), str(tmp_path / "b.json"), str(tmp_path / "c.json"),
                      "--startup", "tt=2.3", "ss_cold=2.3", "ff_hot=2.3", "crossing=2.3"]) == 1
    assert "error:" in capsys.readouterr().out
