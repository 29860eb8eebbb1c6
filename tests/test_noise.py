"""Noise terms through their own transfers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tacvel.noise import (BOLTZMANN, FrontEnd, NoiseError, c2_response, folded_variance, noise_terms, read_spectrum,
                          white_in_band)

ROOT = Path(__file__).resolve().parents[1]
HOT_K = 343.15
ROOM_K = 300.15
KTC_TERMS = ("c2_ktc", "sh_ktc", "lpf_ktc")
OTA_TERMS = ("hpf_ota", "sh_ota", "flicker")


def flat_spectrum(psd=1e-14):
    frequency = np.geomspace(0.01, 1e6, 161)
    return frequency, np.full_like(frequency, psd)


def write_noise_file(path, frequency, density):
    """An ngspice .noise wrdata file, densities in V/sqrt(Hz)."""
    lines = [" frequency         onoise_spectrum   inoise_spectrum  "]
    lines += [f" {f:.10e}  {10 * d:.10e}  {d:.10e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


# transfers

def test_white_charge_closed_form():
    """White charge of variance 2kT C2 into the HPF gives (C2/(CF+C1))^2 sigma^2 / (1 - (1-k)^2) at y."""
    front = FrontEnd(band_hz=(1e-7, 1250.0))
    sigma2 = 2 * BOLTZMANN * ROOM_K / front.c2
    closed = (front.c2 / (front.cf + front.c1)) ** 2 * sigma2 / (1 - (1 - front.leak) ** 2)
    assert white_in_band(sigma2, front.hpf_from_c2, front) == pytest.approx(closed, rel=1e-3)


def test_lpf_closed_form_and_droop():
    """The LPF passes 25 sigma^2 of white noise (b^2/(1-a^2), b = 4, a = 0.6) and droops 2.85 dB at 200 Hz."""
    front = FrontEnd(band_hz=(1e-7, 1250.0))
    assert white_in_band(1.0, front.lpf, front) == pytest.approx(25.0, rel=1e-3)
    assert 20 * math.log10(abs(front.lpf(200.0)) / 10) == pytest.approx(-2.85, abs=0.01)
    assert abs(front.signal(20.0)) == pytest.approx(9.95, abs=0.01)
    assert front.leak * front.clock_hz / (2 * math.pi) == pytest.approx(0.159, rel=1e-3)


def test_flat_spectrum_folds_to_pole_bandwidth():
    """A flat PSD S through noise gain G and a pole fp holds S G^2 fp pi/2."""
    front = FrontEnd()
    variance = folded_variance(flat_spectrum(1e-14), 2.0, 8e3, front)
    assert variance == pytest.approx(1e-14 * 4 * 8e3 * math.pi / 2, rel=1e-3)


# terms

def test_c2_term_against_closed_form():
    """C2 kT/C at 70 C reads within 2% of kT (CG/C1)/CF = 116 uV for CF = 17.5 pF."""
    terms = noise_terms(HOT_K, exclude=OTA_TERMS)
    closed = 1e6 * math.sqrt(BOLTZMANN * HOT_K * 50 / 17.5e-12)
    assert closed == pytest.approx(116.3, abs=0.1)
    assert terms["c2_ktc"] == pytest.approx(closed, rel=0.02)


def test_lpf_term_over_full_band():
    """LPF kT/C over 0 to fclk/2: two sides of 2 kT/CIN2 through b^2/(1-a^2) = 25, over |q/x| at 20 Hz."""
    front = FrontEnd(band_hz=(1e-7, 1250.0))
    terms = noise_terms(ROOM_K, front=front, exclude=OTA_TERMS)
    closed = 2 * (2 * BOLTZMANN * ROOM_K / front.cin2) * 25 / abs(front.signal(20.0)) ** 2
    assert terms["lpf_ktc"] == pytest.approx(1e6 * math.sqrt(closed), rel=1e-3)


def test_ktc_terms_scale_with_temperature_and_unit():
    """kT/C terms grow as sqrt(T); the C2 term falls as 1/sqrt(unit)."""
    cold, hot = noise_terms(ROOM_K, exclude=OTA_TERMS), noise_terms(HOT_K, exclude=OTA_TERMS)
    for term in ("c2_ktc", "sh_ktc", "lpf_ktc"):
        assert hot[term] / cold[term] == pytest.approx(math.sqrt(HOT_K / ROOM_K), rel=1e-9)
    large = noise_terms(HOT_K, front=FrontEnd.with_unit(700e-15), exclude=OTA_TERMS)
    assert large["c2_ktc"] == pytest.approx(hot["c2_ktc"] / math.sqrt(2), rel=1e-9)
    assert large["sh_ktc"] == pytest.approx(hot["sh_ktc"], rel=1e-9)


def test_sample_and_hold_terms_share_transfer():
    """S/H OTA and kT/C terms enter alike: their power ratio is S fp pi/2 against 2 kT/Chold."""
    spectrum = flat_spectrum(1e-14)
    ota = noise_terms(ROOM_K, sh=spectrum, hpf=spectrum, lpf=spectrum, exclude=("c2_ktc", "hpf_ota", "lpf_ktc", "flicker"))
    held = 1e-14 * 8e3 * math.pi / 2
    kt_c = 2 * BOLTZMANN * ROOM_K / 2e-12
    assert (ota["sh_ota"] / ota["sh_ktc"]) ** 2 == pytest.approx(held / kt_c, rel=1e-3)


def test_hpf_ota_enters_like_c2_charge():
    """HPF OTA and C2 kT/C terms enter alike: power ratio S G^2 fp pi/2 against 2 (2 kT/C2)."""
    spectrum = flat_spectrum(1e-14)
    terms = noise_terms(ROOM_K, sh=spectrum, hpf=spectrum, lpf=spectrum, exclude=("sh_ota", "flicker"))
    front = FrontEnd()
    held = 1e-14 * front.hpf_noise_gain ** 2 * 8e3 * math.pi / 2
    kt_c = 2 * 2 * BOLTZMANN * ROOM_K / front.c2
    assert front.hpf_noise_gain == pytest.approx(2.02)
    assert (terms["hpf_ota"] / terms["c2_ktc"]) ** 2 == pytest.approx(held / kt_c, rel=1e-3)


def test_flicker_of_sample_and_hold():
    """S/H flicker K/f reads within 10% of sqrt(K ln(200/0.159)); a flat PSD has none."""
    frequency, floor = flat_spectrum(1e-14)
    coefficient = 1e-12
    flicker = (frequency, coefficient / frequency + floor)
    flat = (frequency, floor)
    terms = noise_terms(ROOM_K, sh=flicker, hpf=flat, lpf=flat, exclude=KTC_TERMS)
    closed = 1e6 * math.sqrt(coefficient * math.log(200 / 0.159))
    assert terms["flicker"] == pytest.approx(closed, rel=0.10)
    assert noise_terms(ROOM_K, sh=flat, hpf=flat, lpf=flat, exclude=KTC_TERMS)["flicker"] == 0


def test_hpf_flicker_rides_the_loop_gain():
    """HPF flicker enters like a(n-1), so near the corner it gains CG/C1 and outweighs the S/H's."""
    frequency, floor = flat_spectrum(1e-14)
    flicker, flat = (frequency, 1e-12 / frequency + floor), (frequency, floor)
    from_hpf = noise_terms(ROOM_K, sh=flat, hpf=flicker, lpf=flat, exclude=KTC_TERMS)["flicker"]
    from_sh = noise_terms(ROOM_K, sh=flicker, hpf=flat, lpf=flat, exclude=KTC_TERMS)["flicker"]
    assert from_hpf > 10 * from_sh


def test_total_is_root_sum_of_squares():
    """The total is the root sum of squares of the terms."""
    spectrum = flat_spectrum(1e-14)
    terms = noise_terms(HOT_K, sh=spectrum, hpf=spectrum, lpf=spectrum)
    total = terms.pop("total")
    assert list(terms) == ["c2_ktc", "hpf_ota", "sh_ktc", "sh_ota", "lpf_ktc", "flicker"]
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-12)


# inputs

def test_missing_spectrum_fails_unless_excluded():
    """A spectrum left out fails, unless every term that needs it is excluded."""
    spectrum = flat_spectrum()
    with pytest.raises(NoiseError, match="hpf OTA spectrum is missing"):
        noise_terms(ROOM_K, sh=spectrum, lpf=spectrum)
    terms = noise_terms(ROOM_K, sh=spectrum, lpf=None, hpf=spectrum, exclude=("flicker",))
    assert "flicker" not in terms


def test_short_spectrum_and_unknown_term_fail():
    """A spectrum that stops below fclk/2 fails, and so does an unknown term."""
    frequency = np.geomspace(0.1, 1000, 41)
    short = (frequency, np.full_like(frequency, 1e-14))
    with pytest.raises(NoiseError, match="must cover"):
        noise_terms(ROOM_K, sh=short, hpf=short, lpf=short)
    with pytest.raises(NoiseError, match="unknown term"):
        noise_terms(ROOM_K, exclude=("c2",))


def test_reads_density_as_psd(tmp_path):
    """The inoise column, in V/sqrt(Hz), is squared into V^2/Hz."""
    path = tmp_path / "ota.txt"
    write_noise_file(path, [1.0, 10.0, 100.0], [3e-7, 2e-7, 1e-7])
    frequency, psd = read_spectrum(path)
    assert frequency.tolist() == [1.0, 10.0, 100.0]
    assert psd == pytest.approx([9e-14, 4e-14, 1e-14])


def test_reads_ngspice_noise_output():
    """ngspice's .noise of 500 ohm at 300.15 K reads as 4 kT R in V^2/Hz."""
    frequency, psd = read_spectrum(Path(__file__).parent / "cases" / "noise_ngspice.txt")
    assert frequency[0] == 1.0 and frequency.size == 13
    assert psd == pytest.approx(np.full(13, 4 * BOLTZMANN * 300.15 * 500), rel=1e-4)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tacvel.noise", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_every_term(tmp_path):
    """The command prints vn_<term>_uvrms for each term and vn_uvrms, equal to the function's."""
    frequency = np.geomspace(0.01, 1e6, 161)
    names = []
    for name in ("sh", "hpf", "lpf"):
        names += [f"--{name}", str(tmp_path / f"{name}.txt")]
        write_noise_file(tmp_path / f"{name}.txt", frequency, np.sqrt(1e-14 + 1e-12 / frequency))
    result = run_cli("--temp", str(HOT_K), *names)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    spectrum = (frequency, 1e-14 + 1e-12 / frequency)
    expected = noise_terms(HOT_K, sh=spectrum, hpf=spectrum, lpf=spectrum)
    for term, value in expected.items():
        name = "vn_uvrms" if term == "total" else f"vn_{term}_uvrms"
        assert float(printed[name]) == pytest.approx(value, rel=1e-3)


def test_cli_fails_on_missing_or_garbled_file(tmp_path):
    """A missing or garbled .noise file makes the command fail with the file's name."""
    good = tmp_path / "good.txt"
    write_noise_file(good, np.geomspace(0.01, 1e6, 161), np.full(161, 1e-7))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-07", "e-O7", 1))
    missing = tmp_path / "missing.txt"
    for bad in (missing, garbled):
        result = run_cli("--temp", "300.15", "--sh", str(good), "--hpf", str(bad), "--lpf", str(good))
        assert result.returncode != 0
        assert bad.name in result.stderr
        assert "vn_uvrms" not in result.stdout


def test_c2_response_follows_the_difference_equations():
    # one volt held on C2 in cycle 3: y steps by -C2/(CF + C1) one cycle later, then decays by 1 - k
    front = FrontEnd()
    held = np.zeros(400)
    held[3] = 1.0
    q = c2_response(front, held)
    step = front.c2 / (front.cf + front.c1)
    pole = front.cf2 / (front.cf2 + front.cr2)
    gain = front.cin2 / (front.cf2 + front.cr2)
    y = np.zeros(held.size)
    expected = np.zeros(held.size)
    for n in range(1, held.size):
        y[n] = (1 - front.leak) * y[n - 1] - step * held[n - 1]
        expected[n] = pole * expected[n - 1] + gain * y[n]
    assert np.allclose(q, expected, atol=1e-9 * step * gain)
    assert q[4] == pytest.approx(-step * gain, rel=1e-6)
    assert q[3] == pytest.approx(0, abs=1e-12)


def test_c2_response_rejects_a_bad_sequence():
    with pytest.raises(NoiseError, match="finite sequence"):
        c2_response(FrontEnd(), [1.0])
    with pytest.raises(NoiseError, match="finite sequence"):
        c2_response(FrontEnd(), [0.0, float("nan"), 1.0])
