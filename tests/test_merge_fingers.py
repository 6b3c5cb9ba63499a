"""Known-answer tests of the finger merge of extracted netlists."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

FINGER = "ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def parameters(words):
    return {key: value for key, value in (word.split("=") for word in words[6:])}


def test_parallel_fingers_become_one_device():
    lines = [".subckt cell a b c", f"X0 a b c c sg13_hv_nmos {FINGER}", f"X1 a b c c sg13_hv_nmos {FINGER}",
             f"X2 a b c c sg13_hv_nmos {FINGER}", "C0 a c 1f", ".ends cell"]
    result = merge(lines)
    merged = devices(result)
    assert len(merged) == 1
    values = parameters(merged[0])
    assert float(values["w"]) == pytest.approx(6e-6)
    assert float(values["l"]) == pytest.approx(0.5e-6)
    assert values["ng"] == "3"
    assert float(values["ad"]) == pytest.approx(3e-12)
    assert float(values["as"]) == pytest.approx(6e-12)
    assert "C0 a c 1f" in result
    assert result[0] == ".subckt cell a b c" and result[-1] == ".ends cell"


def test_swapped_drain_and_source_merge_with_their_areas():
    lines = [".subckt cell a b c", f"X0 a b c c sg13_hv_pmos {FINGER}", f"X1 c b a c sg13_hv_pmos {FINGER}", ".ends"]
    merged = devices(merge(lines))
    assert len(merged) == 1
    values = parameters(merged[0])
    assert merged[0][1:4] == ["a", "b", "c"]
    assert float(values["ad"]) == pytest.approx(3e-12)
    assert float(values["as"]) == pytest.approx(3e-12)
    assert float(values["pd"]) == pytest.approx(10e-6)


def test_other_gate_width_length_or_model_stays_apart():
    lines = [".subckt cell a b c d", f"X0 a b c c sg13_hv_nmos {FINGER}", f"X1 a d c c sg13_hv_nmos {FINGER}",
             f"X2 a b c c sg13_hv_nmos {FINGER.replace('w=2u', 'w=4u')}",
             f"X3 a b c c sg13_hv_nmos {FINGER.replace('l=0.5u', 'l=1u')}",
             f"X4 a b c c sg13_hv_pmos {FINGER}", ".ends"]
    assert len(devices(merge(lines))) == 5


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(NetlistError, match="unparsed"):
        merge([".subckt cell a b c", "X0 a b c c sg13_hv_nmos ad=1x pd=4u as=2p ps=6u w=2u l=0.5u", ".ends"])
    with pytest.raises(NetlistError, match="no l"):
        merge([".subckt cell a b c", "X0 a b c c sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u", ".ends"])
    with pytest.raises(NetlistError, match="no subcircuit"):
        merge([f"X0 a b c c sg13_hv_nmos {FINGER}"])
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stdout
    assert not (tmp_path / "out.spice").exists()
