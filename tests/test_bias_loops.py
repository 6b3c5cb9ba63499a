import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from bias_loops import ProbeError, probed  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "bias_loops")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line[:1] in "xX" and len(line.split()) > 5}


def test_schematic_gates_move_to_the_probe_nodes():
    text = probed(read("schematic.spice"))
    found = devices(text)
    assert found["xmp_rp"] == ["d_p", "rp_gate", "avdd", "avdd"]
    assert found["xmn_rn"] == ["d_n", "rn_gate", "avss", "avss"]
    assert found["xmn_inc"] == ["iref", "inc_gate", "n_in", "avss"]


def test_other_devices_on_the_same_nets_stay():
    found = devices(probed(read("schematic.spice")))
    assert found["xmp_fol"] == ["avss", "d_p", "vbp_ref", "vbp_ref"]
    assert found["xmn_otac"] == ["ib_ota", "vcn", "n_ota", "avss"]
    assert found["xmn_pk_dn"] == ["d_n", "parked", "avss", "avss"]
    assert found["xmb0"] == ["ibias", "ibias", "avdd", "avdd"]


def test_probes_sit_inside_the_bias_subcircuit():
    lines = probed(read("schematic.spice")).splitlines()
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    inside = lines[:end]
    for name, driver, gate in (("p", "vbp_ref", "rp_gate"), ("n", "vbn_ref", "rn_gate"), ("c", "vcn", "inc_gate")):
        assert f"vloop_{name} {driver} {gate} 0" in inside
        assert f"iloop_{name} avss {gate} 0" in inside
    assert not any(line.startswith(("vloop", "iloop")) for line in lines[end:])


def test_extraction_with_drain_and_source_swapped():
    found = devices(probed(read("extracted.spice")))
    assert found["XM0"] == ["n_in", "inc_gate", "iref", "avss"]
    assert found["XM1"] == ["avdd", "rp_gate", "d_p", "avdd"]
    assert found["XM2"] == ["d_n", "rn_gate", "avss", "avss"]
    assert found["XM3"] == ["ib_ota", "vcn", "n_ota", "avss"]


def test_two_matching_devices_fail():
    with pytest.raises(ProbeError, match="2 devices"):
        probed(read("two_references.spice"))


def test_missing_device_fails():
    text = read("schematic.spice").replace("xmn_inc iref vcn n_in", "xmn_inc iref vcp n_in")
    with pytest.raises(ProbeError, match="0 devices"):
        probed(text)


def test_missing_or_unfinished_subcircuit_fails():
    with pytest.raises(ProbeError, match="0 definitions"):
        probed(read("schematic.spice").replace(".subckt bias", ".subckt bias_copy"))
    text = read("two_references.spice").replace(".ends", "")
    with pytest.raises(ProbeError, match="no .ends"):
        probed(text)
