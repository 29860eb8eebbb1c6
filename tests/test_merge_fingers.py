"""Finger and capacitor merge on a small extracted netlist."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
MERGE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(MERGE)

NETLIST = """.subckt cell a b
+ vss
X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=0.5u l=40u
X1 top d cap_cmim l=15.22u w=15.22u
X2 s g d vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=0.5u l=40u
X3 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=0.5u l=20u
X4 top d cap_cmim l=15.22u w=15.22u
X5 vss vss cap_cmim l=15.22u w=15.22u
C0 d vss 1f
.ends
"""


def test_parallel_fingers_become_one_device():
    text, fingers, devices = MERGE.merge(NETLIST)
    assert (fingers, devices) == (3, 2)
    lines = text.splitlines()
    assert lines[0] == ".subckt cell a b vss"
    merged = next(line for line in lines if line.startswith("X0 "))
    fields = dict(field.split("=") for field in merged.split()[6:])
    assert float(fields["w"]) == pytest.approx(1e-6)
    assert fields["ng"] == "2"
    # the turned finger's source side adds to the drain side
    assert float(fields["ad"]) == pytest.approx(8e-12)
    assert float(fields["ps"]) == pytest.approx(10e-6)
    assert any(line.startswith("X3 ") for line in lines)
    strip = next(line for line in lines if line.startswith("X1 "))
    size = dict(field.split("=") for field in strip.split()[4:])
    width, length = (float(size[key].rstrip("u")) for key in ("w", "l"))
    assert strip.split()[1:4] == ["top", "d", "cap_cmim"]
    assert width * length == pytest.approx(2 * 15.22 ** 2, rel=1e-4)
    assert width + length == pytest.approx(4 * 15.22, rel=1e-4)
    assert not any(line.startswith(("X4 ", "X5 ")) for line in lines)


def test_strip_keeps_area_and_perimeter():
    width, length = MERGE.strip_size(50 * 15.22e-6 ** 2, 50 * 4 * 15.22e-6)
    assert width * length == pytest.approx(50 * 15.22e-6 ** 2)
    assert width == pytest.approx(7.6484e-6, rel=1e-4)


def test_device_without_width_is_refused():
    with pytest.raises(MERGE.MergeError):
        MERGE.merge("X0 d g s b sg13_lv_nmos l=1u\n")
