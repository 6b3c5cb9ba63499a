import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from junctions import JunctionError, instances, missing, value  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "junctions")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "junctions.py")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_values_with_suffixes():
    assert value("2.4p") == pytest.approx(2.4e-12)
    assert value("1.596e-11") == pytest.approx(1.596e-11)
    assert value("3u") == pytest.approx(3e-6)


def test_mixed_cell_finds_the_half_given_device_only():
    text = read("mixed.spice")
    assert [name for name, _ in instances(text)] == ["xm1", "xm2", "xm3"]
    assert missing(text) == ["xm3"]


def test_order_of_as_and_ad_does_not_matter():
    one = "xa a b c c sg13_hv_nmos w=1u l=1u as=1p ad=0\n"
    other = "xa a b c c sg13_hv_nmos w=1u l=1u as=0 ad=1p\n"
    assert missing(one) == missing(other) == ["xa"]


def test_garbled_area_fails():
    with pytest.raises(JunctionError):
        missing(read("garbled.spice"))


def test_command_counts_and_fails_without_devices(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "mixed.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "devices_without_junctions = 1" in result.stdout
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert subprocess.run([sys.executable, SCRIPT, str(empty)], capture_output=True).returncode == 1
    assert subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.spice")],
                          capture_output=True).returncode == 1
