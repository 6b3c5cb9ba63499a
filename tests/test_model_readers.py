"""Known-answer and garbled-input tests of the model's readers of ngspice output."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import transistor  # noqa: E402
from model.netlist import NetlistError, couplings  # noqa: E402
from model.spice import SimulationError, read_columns, read_results, render  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def test_results_are_read_by_name():
    found = read_results(text("caps.log"), ["cint", "cs", "ron"])
    assert found == {"cint": 6.59952e-12, "cs": 2.20066e-11, "ron": 692.039}


def test_missing_or_garbled_result_fails():
    with pytest.raises(SimulationError, match="no result for leak_vg"):
        read_results(text("caps.log"), ["cint", "leak_vg"])
    with pytest.raises(SimulationError, match="not a number"):
        read_results(text("caps_garbled.log"), ["cint"])
    with pytest.raises(SimulationError, match="no result for cs"):
        read_results("result cint = 1e-12\nresult cs = \n", ["cint", "cs"])


def test_columns_are_read_by_name():
    table = read_columns(case("pump_noise.txt"), ["frequency", "density"])
    assert table["frequency"] == pytest.approx([1, 10, 100, 1e3, 1e4])
    assert table["density"][0] == pytest.approx(4e-23)


def test_missing_or_garbled_columns_fail(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        read_columns(str(tmp_path / "absent.txt"), ["frequency"])
    with pytest.raises(SimulationError, match="not a number"):
        read_columns(case("pump_noise_garbled.txt"), ["frequency", "density"])
    with pytest.raises(SimulationError, match="no column total"):
        read_columns(case("pump_noise.txt"), ["frequency", "total"])
    short = tmp_path / "short.txt"
    short.write_text(" frequency density\n 1 2 3\n 2 3 4\n")
    with pytest.raises(SimulationError, match="2 names but 3 columns"):
        read_columns(str(short), ["frequency"])


def test_transistor_periods_of_a_known_wave():
    offset, signal = transistor.periods(case("readout_osc.txt"))
    assert offset == pytest.approx(100e-6, rel=1e-6)
    assert signal == pytest.approx(140e-6, rel=1e-6)


def test_transistor_run_that_stopped_early_or_switched_high_fails(tmp_path):
    lines = text("readout_osc.txt").splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(SimulationError, match="rising edges"):
        transistor.periods(str(short))
    table = np.loadtxt(case("readout_osc.txt"), skiprows=1)
    # sel_x moved into the next high half
    table[:, 2] = np.where(table[:, 0] > 806e-6, 1.2, 0.0)
    moved = tmp_path / "moved.txt"
    with open(moved, "w") as handle:
        handle.write(" time osc sel_x dvdd\n")
        np.savetxt(handle, table)
    with pytest.raises(SimulationError, match="not while osc was low"):
        transistor.periods(str(moved))


def test_unsteady_periods_fail():
    with pytest.raises(SimulationError, match="not steady"):
        transistor.steady_mean(np.array([100e-6, 100e-6, 102e-6]), "offset")
    assert transistor.steady_mean(np.array([100e-6, 100.1e-6]), "offset") == pytest.approx(100.05e-6)


def test_couplings_to_vg():
    found = couplings(text("readout_top.sp"))
    assert [(instance, net) for instance, net, _, _ in found] == [("xk_in", "s_in"), ("xk_ref", "s_ref")]
    assert found[1][3] == "c=0.2f"
    with pytest.raises(NetlistError, match="no subcircuit"):
        couplings(text("readout_top.sp"), top="absent")
    with pytest.raises(NetlistError, match="no value"):
        couplings(".subckt readout vg s_in\nxk s_in vg cparasitic\n.ends\n")


def test_a_deck_with_an_unfilled_value_fails():
    with pytest.raises(SimulationError, match="no value for"):
        render("caps", {"HEADER": "h", "NETLIST": "n", "ROOT": "r"})
