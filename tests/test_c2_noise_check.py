"""C2 noise check: the netlist edit and the fit."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import c2_noise_check  # noqa: E402


def test_puts_one_source_in_series_with_each_c2():
    text = c2_noise_check.with_sources((ROOT / "cells" / "hpf.spice").read_text())
    for side in ("p", "n"):
        assert f"XC2_{side} b2_{side} a2c_{side} cap_cmim w=15.22u l=15.22u" in text
        assert f"Vc2noise_{side} a2c_{side} a2_{side} dc 0 trrandom(2 200u 0.004 {{sigma}} 0)" in text
    assert "Xota sum_n sum_shifted_p outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa ota_hpf" in text
    assert "Vota_noise sum_shifted_p sum_p dc 0 trrandom(2 200u 0.004 {ota_sigma} 0)" in text
    assert text.count("trrandom") == 3


def test_missing_c2_line_fails():
    text = (ROOT / "cells" / "hpf.spice").read_text().replace("XC2_n b2_n a2_n", "XC2_n b2_n other_n")
    with pytest.raises(c2_noise_check.CheckError, match="found 1"):
        c2_noise_check.with_sources(text)


def test_missing_ota_line_fails():
    text = (ROOT / "cells" / "hpf.spice").read_text().replace("Xota sum_n sum_p", "Xota sum_n other_p")
    with pytest.raises(c2_noise_check.CheckError, match="Xota sum_n sum_p"):
        c2_noise_check.with_sources(text)


def test_fit_finds_each_gain_and_the_lag():
    """Three random regressors mixed with gains 1, 0.9 and 1.1, one cycle late, come back exactly."""
    generator = np.random.default_rng(3)
    predicted = {name: generator.normal(size=300) for name in ("c2", "ota_ph1", "ota_ph2")}
    mixed = np.roll(predicted["c2"] + 0.9 * predicted["ota_ph1"] + 1.1 * predicted["ota_ph2"], 1)
    lag, gains, residual = c2_noise_check.fit(mixed, predicted)
    assert lag == 1
    assert gains == pytest.approx({"c2": 1.0, "ota_ph1": 0.9, "ota_ph2": 1.1}, rel=1e-9)
    assert residual < 1e-9
