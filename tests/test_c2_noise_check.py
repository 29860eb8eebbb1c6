"""C2 noise check: the netlist edit."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import c2_noise_check  # noqa: E402


def test_puts_one_source_in_series_with_each_c2():
    text = c2_noise_check.with_sources((ROOT / "cells" / "hpf.spice").read_text())
    for side in ("p", "n"):
        assert f"XC2_{side} b2_{side} a2c_{side} cap_cmim w=15.22u l=15.22u" in text
        assert f"Vc2noise_{side} a2c_{side} a2_{side} dc 0 trrandom(2 200u 0.004 {{sigma}} 0)" in text
    assert text.count("trrandom") == 2


def test_missing_c2_line_fails():
    text = (ROOT / "cells" / "hpf.spice").read_text().replace("XC2_n b2_n a2_n", "XC2_n b2_n other_n")
    with pytest.raises(c2_noise_check.CheckError, match="found 1"):
        c2_noise_check.with_sources(text)
