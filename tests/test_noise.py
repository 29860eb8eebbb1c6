"""Noise terms through their own transfers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tacvel.noise import (BOLTZMANN, LOOPS, TERMS, FrontEnd, Loop, NoiseError, c2_response, chopped_flicker_moved,
                          device_flicker_terms, held_variance, noise_terms, read_devices, read_loops, read_spectrum,
                          respond, white_in_band)

ROOT = Path(__file__).resolve().parents[1]
HOT_K = 343.15
ROOM_K = 300.15
FULL_BAND = (1e-7, 1250.0)
LOW_BAND = (1e-4, 1e-3)
FLOOR = 1e-14
FLICKER = 1e-12


def flat_spectrum(psd=FLOOR, low=1e-8):
    frequency = np.geomspace(low, 1e8, 321)
    return frequency, np.full_like(frequency, psd)


def flicker_spectrum(coefficient=FLICKER):
    """K/f over the floor."""
    frequency, floor = flat_spectrum()
    return frequency, coefficient / frequency + floor


def single_pole_loops(**poles):
    """Every loop a single pole; 5 kHz unless named."""
    return {name: Loop.single_pole(poles.get(name, 5e3), name) for name in LOOPS}


def only(*kept):
    """Exclude every term but these."""
    return [term for term in TERMS if term not in kept]


def cascade_power(n0, n1, p, a):
    """Sum of h(n)^2 for (n0 - n1 w) / ((1 - p w)(1 - a w)), by partial fractions.

    (n0 - n1 w) / ((1 - p w)(1 - a w)) = A / (1 - p w) + B / (1 - a w) with A = (n0 p - n1)/(p - a) and
    B = (n1 - n0 a)/(p - a); the sums of A^2 p^2n, B^2 a^2n and 2 A B (p a)^n are geometric.
    """
    first = (n0 * p - n1) / (p - a)
    second = (n1 - n0 * a) / (p - a)
    return first ** 2 / (1 - p ** 2) + second ** 2 / (1 - a ** 2) + 2 * first * second / (1 - p * a)


def hand_constants(front):
    """A = CF + C1, p = 1 - k, the LPF's b = CIN2/(CF2 + CR2) and a = CF2/(CF2 + CR2), and |q/x| at 20 Hz."""
    total = front.cf2 + front.cr2
    return front.cf + front.c1, 1 - front.leak, front.cin2 / total, front.cf2 / total, abs(front.signal(20.0))


def write_noise_file(path, frequency, density):
    """An ngspice .noise wrdata file, densities in V/sqrt(Hz)."""
    lines = [" frequency         onoise_spectrum   inoise_spectrum  "]
    lines += [f" {f:.10e}  {10 * d:.10e}  {d:.10e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def write_loops_file(path, poles):
    """A loops_closed.txt with each loop a single pole."""
    frequency = np.geomspace(0.01, 1e8, 201)
    lines = [" ".join(["frequency", *LOOPS])]
    for f in frequency:
        lines.append(" ".join([f"{f:.10e}"] + [f"{1 / math.sqrt(1 + (f / poles[name]) ** 2):.10e}" for name in LOOPS]))
    path.write_text("\n".join(lines) + "\n")


# charge equations

def test_hpf_transfers_follow_the_charges():
    """The HPF output from x, s1, s2 and added charge matches a cycle-by-cycle charge balance of the summing node."""
    front = FrontEnd(hpf_sum=0.4e-12)
    generator = np.random.default_rng(1)
    x, s1, s2 = (generator.normal(size=600) for _ in range(3))
    charge = 1e-12 * generator.normal(size=600)
    cin, cf, c1, c2, cg, cp = front.cin, front.cf, front.c1, front.c2, front.cg, front.hpf_sum
    y1, y2 = np.zeros(600), np.zeros(600)
    kept = 0.0
    for n in range(600):
        # balance ph1: CIN on x, CF and C1 on y1, CG and C2 on ground, C2 bringing C2 y2
        y1[n] = ((cin + cf + c1 + cg + c2 + cp) * s1[n] - cin * x[n] - kept) / (cf + c1)
        # balance ph2: CIN and CF float, C1 grounded, CG on y2, C2 gone with C2 s1
        y2[n] = ((c1 + cg + cp) * s2[n] - (c1 * (s1[n] - y1[n]) + (cg + cp) * s1[n])) / cg
        # carry the node's charge into the next ph1, with the charge added there
        kept = (cin * (s1[n] - x[n]) + cf * (s1[n] - y1[n]) + (c1 + cg + cp) * s2[n] - cg * y2[n] + c2 * y2[n]
                + charge[n])
    expected = (respond(front, front.hpf, x) + respond(front, front.hpf_from_ph1_sum, s1)
                + respond(front, front.hpf_from_ph2_sum, s2) + respond(front, front.hpf_from_charge, charge))
    # The first sample differs: the transfer from x assumes x(-1) = 0 was held on CIN, as the loop was.
    assert np.allclose(y1[1:], expected[1:], atol=1e-9 * np.max(np.abs(y1)))


def test_lpf_transfers_follow_the_charges():
    """The LPF output read at the end of ph1 from y, u2 and u1 matches a charge balance of its summing node."""
    front = FrontEnd(lpf_sum=0.09e-12)
    generator = np.random.default_rng(2)
    y, u1, u2 = (generator.normal(size=400) for _ in range(3))
    cin2, cf2, cr2, cp = front.cin2, front.cf2, front.cr2, front.lpf_sum
    q1, q2 = np.zeros(400), np.zeros(400)
    kept = 0.0
    for n in range(400):
        # balance ph1: CF2 alone, CIN2 takes y on its far plate, CR2 reset
        q1[n] = ((cf2 + cp) * u1[n] - kept) / cf2
        # balance ph2: CIN2 and CR2 join the summing node
        before = cf2 * (u1[n] - q1[n]) + cp * u1[n] - cin2 * y[n]
        q2[n] = ((cf2 + cin2 + cr2 + cp) * u2[n] - before) / (cf2 + cr2)
        kept = cf2 * (u2[n] - q2[n]) + cp * u2[n]
    # read q at the next ph1
    expected = (respond(front, front.lpf, y) + respond(front, front.lpf_from_ph2_sum, u2))[:-1] \
        + front.lpf_held_gain * u1[1:]
    assert np.allclose(q1[1:], expected, atol=1e-9 * np.max(np.abs(q1)))


def test_low_frequency_gains():
    """A steady volt at the HPF summing node gains CG/C1 at y, not CG/C1 times a noise gain; at the LPF's, 11."""
    front = FrontEnd(hpf_sum=0.4e-12, lpf_sum=0.09e-12)
    near_dc = 1e-6
    hpf = front.hpf_from_ph1_sum(near_dc) + front.hpf_from_ph2_sum(near_dc)
    assert abs(hpf) == pytest.approx(front.cg / front.c1, rel=1e-4)
    lpf = front.lpf_from_ph2_sum(near_dc) + front.lpf_from_ph1_sum(near_dc)
    assert abs(lpf) == pytest.approx((front.cin2 + front.cr2) / front.cr2, rel=1e-6)


# helpers

def test_white_charge_closed_form():
    """White charge of variance 2kT C2 into the HPF gives (C2/(CF+C1))^2 sigma^2 / (1 - (1-k)^2) at y."""
    front = FrontEnd(band_hz=FULL_BAND)
    sigma2 = 2 * BOLTZMANN * ROOM_K / front.c2
    closed = (front.c2 / (front.cf + front.c1)) ** 2 * sigma2 / (1 - (1 - front.leak) ** 2)
    assert white_in_band(sigma2, front.hpf_from_c2, front) == pytest.approx(closed, rel=1e-3)


def test_lpf_closed_form_and_droop():
    """The LPF passes 25 sigma^2 of white noise (b^2/(1-a^2), b = 4, a = 0.6) and droops 2.85 dB at 200 Hz."""
    front = FrontEnd(band_hz=FULL_BAND)
    assert white_in_band(1.0, front.lpf, front) == pytest.approx(25.0, rel=1e-3)
    assert 20 * math.log10(abs(front.lpf(200.0)) / 10) == pytest.approx(-2.85, abs=0.01)
    assert abs(front.signal(20.0)) == pytest.approx(9.95, abs=0.01)
    assert front.leak * front.clock_hz / (2 * math.pi) == pytest.approx(0.159, rel=1e-3)


def test_flat_spectrum_through_a_pole():
    """A flat PSD S through a loop with a single pole fp holds S fp pi/2 a sample."""
    front = FrontEnd()
    variance = held_variance(flat_spectrum(), Loop.single_pole(8e3), front)
    assert variance == pytest.approx(FLOOR * 8e3 * math.pi / 2, rel=1e-3)


# terms

def test_c2_term_against_closed_form():
    """C2 kT/C at 70 C reads within 2% of kT (CG/C1)/CF = 116 uV for CF = 17.5 pF."""
    terms = noise_terms(HOT_K, exclude=only("c2_ktc"))
    closed = 1e6 * math.sqrt(BOLTZMANN * HOT_K * 50 / 17.5e-12)
    assert closed == pytest.approx(116.3, abs=0.1)
    assert terms["c2_ktc"] == pytest.approx(closed, rel=0.02)


def test_c2_term_over_full_band():
    """Both sides of 2 kT C2 through z^-1 / (A (1 - p z^-1)) times b / (1 - a z^-1)."""
    front = FrontEnd(band_hz=FULL_BAND)
    feedback, p, b, a, gain = hand_constants(front)
    power = 2 * 2 * BOLTZMANN * ROOM_K * front.c2 * (b / feedback) ** 2 * cascade_power(0, 1, p, a)
    terms = noise_terms(ROOM_K, front=front, exclude=only("c2_ktc"))
    assert terms["c2_ktc"] == pytest.approx(1e6 * math.sqrt(power) / gain, rel=1e-3)


def test_chopper_term_against_closed_form():
    """Chopper kT/C for Cgg = 50 fF at 70 C: kT (CG/C1)/CF Cgg/C2, 44 uV, and Cgg/C2 of the C2 term's power."""
    front = FrontEnd(cgg=50e-15)
    terms = noise_terms(HOT_K, front=front, chopped=flat_spectrum(0.0), exclude=only("c2_ktc", "chopper_ktc"))
    closed = 1e6 * math.sqrt(BOLTZMANN * HOT_K * 50 / 17.5e-12 * 50 / 350)
    assert closed == pytest.approx(43.97, abs=0.01)
    assert terms["chopper_ktc"] == pytest.approx(closed, rel=0.02)
    assert (terms["chopper_ktc"] / terms["c2_ktc"]) ** 2 == pytest.approx(50 / 350, rel=1e-9)


def test_chopper_term_needs_a_chopper():
    """Without a chopped spectrum there is no chopper term, and a chopper without Cgg fails."""
    spectrum = flat_spectrum()
    terms = noise_terms(ROOM_K, sh=spectrum, hpf=spectrum, lpf=spectrum, loops=single_pole_loops())
    assert "chopper_ktc" not in terms and "hpf_chopped_flicker" not in terms
    with pytest.raises(NoiseError, match="needs front.cgg"):
        noise_terms(ROOM_K, hpf=spectrum, chopped=spectrum, exclude=only("chopper_ktc"))


def test_hpf_white_noise_at_both_instants():
    """s1 through (Cs1 - K z^-1)/A and s2 through (C2/CG) Cs2 z^-1/A, each held S fp pi/2 by its own loop."""
    front = FrontEnd(band_hz=FULL_BAND, hpf_sum=0.4e-12)
    feedback, p, b, a, gain = hand_constants(front)
    loops = single_pole_loops(hpf_ph1=5e3, hpf_ph2=100e3)
    node1 = front.cin + front.cf + front.c1 + front.cg + front.c2 + front.hpf_sum
    node2 = front.c1 + front.cg + front.hpf_sum
    kept = front.cin + front.cf + (1 - front.c2 / front.cg) * node2
    first = FLOOR * 5e3 * math.pi / 2 * cascade_power(node1, kept, p, a)
    second = FLOOR * 100e3 * math.pi / 2 * cascade_power(0, front.c2 / front.cg * node2, p, a)
    terms = noise_terms(ROOM_K, hpf=flat_spectrum(), loops=loops, front=front, exclude=only("hpf_ota"))
    assert terms["hpf_ota"] == pytest.approx(1e6 * math.sqrt((first + second) * (b / feedback) ** 2) / gain, rel=2e-3)


def test_hpf_flicker_gains_cg_over_c1():
    """Below the corner the HPF OTA's flicker reaches q as CG/C1 times CIN2/CR2: sqrt(K ln 10) 500 / |q/x|."""
    front = FrontEnd(band_hz=LOW_BAND, hpf_sum=0.4e-12)
    terms = noise_terms(ROOM_K, hpf=flicker_spectrum(), front=front, exclude=only("hpf_flicker"))
    closed = 1e6 * math.sqrt(FLICKER * math.log(10)) * 50 * 10 / abs(front.signal(20.0))
    assert terms["hpf_flicker"] == pytest.approx(closed, rel=2e-3)


def test_hpf_flicker_outside_the_chopper():
    """Only the part outside the chopper stays in band: half the PSD chopped leaves 1/sqrt(2) of the term."""
    spectrum = flicker_spectrum()
    whole = noise_terms(ROOM_K, hpf=spectrum, exclude=only("hpf_flicker"))["hpf_flicker"]
    half = (spectrum[0], spectrum[1] / 2)
    front = FrontEnd(cgg=50e-15)
    split = noise_terms(ROOM_K, hpf=spectrum, chopped=half, front=front, exclude=only("hpf_flicker"))
    assert split["hpf_flicker"] == pytest.approx(whole / math.sqrt(2), rel=1e-6)
    everything = noise_terms(ROOM_K, hpf=spectrum, chopped=spectrum, front=front, exclude=only("hpf_flicker"))
    assert everything["hpf_flicker"] == pytest.approx(0, abs=1e-9)


def test_chopped_flicker_moves_to_half_the_clock():
    """Chopped K/f from 0.159 to 1 Hz lands just below fclk/2 with gain (Cs1 + K + (C2/CG) Cs2)/(A (2 - k)) b/(1 + a)."""
    front = FrontEnd(band_hz=(0.159, 1.0), cgg=50e-15, hpf_sum=0.4e-12)
    feedback, p, b, a, gain = hand_constants(front)
    node1 = front.cin + front.cf + front.c1 + front.cg + front.c2 + front.hpf_sum
    node2 = front.c1 + front.cg + front.hpf_sum
    kept = front.cin + front.cf + (1 - front.c2 / front.cg) * node2
    nyquist = (node1 + kept + front.c2 / front.cg * node2) / (feedback * (1 + p)) * b / (1 + a)
    closed = 1e6 * math.sqrt(FLICKER * math.log(1 / 0.159)) * nyquist / gain
    assert chopped_flicker_moved(flicker_spectrum(), front) == pytest.approx(closed, rel=2e-3)


def test_chopped_flicker_leaves_band():
    """Chopped, the same flicker leaves under 2% of its unchopped term in band; a flicker that ends below 1 kHz leaves none."""
    spectrum = flicker_spectrum()
    front = FrontEnd(cgg=50e-15)
    unchopped = noise_terms(ROOM_K, hpf=spectrum, exclude=only("hpf_flicker"))["hpf_flicker"]
    chopped = noise_terms(ROOM_K, hpf=spectrum, chopped=spectrum, front=front,
                          exclude=only("hpf_chopped_flicker"))["hpf_chopped_flicker"]
    assert 0 < chopped < 0.02 * unchopped
    frequency = spectrum[0]
    ending = (frequency, np.where(frequency < 1e3, FLICKER / frequency, 0) + FLOOR)
    assert noise_terms(ROOM_K, hpf=ending, chopped=ending, front=front,
                       exclude=only("hpf_chopped_flicker"))["hpf_chopped_flicker"] == pytest.approx(0, abs=1e-9)


def test_unchopped_devices_add_to_the_flicker_term():
    """Device terms are each device's flicker; a device with 4 times the PSD reads twice, and they add in power."""
    frequency, floor = flicker_spectrum()
    devices = {"small": (frequency, floor / 2), "large": (frequency, 4 * floor / 2)}
    table = device_flicker_terms(devices, FrontEnd())
    assert list(table) == ["large", "small"]
    assert table["large"] == pytest.approx(2 * table["small"], rel=1e-6)
    whole = noise_terms(ROOM_K, hpf=(frequency, 5 * floor / 2), exclude=only("hpf_flicker"))["hpf_flicker"]
    assert math.hypot(table["large"], table["small"]) == pytest.approx(whole, rel=1e-3)


def test_sample_and_hold_terms_over_full_band():
    """S/H kT/C (one sample of kT/Chold a side) and OTA noise (u1 - u2, held twice) enter like x."""
    front = FrontEnd(band_hz=FULL_BAND, sh_hold=0.36e-12)
    feedback, p, b, a, gain = hand_constants(front)
    signal = (front.cin * b / feedback) ** 2 * cascade_power(1, 1, p, a)
    loops = single_pole_loops(sh_ph1=4e3, sh_ph2=30e3)
    terms = noise_terms(ROOM_K, sh=flat_spectrum(), loops=loops, front=front, exclude=only("sh_ktc", "sh_ota"))
    ktc = 2 * BOLTZMANN * ROOM_K / 2e-12 * signal
    held = FLOOR * math.pi / 2 * (4e3 + 30e3) * ((2e-12 + 0.36e-12) / 2e-12) ** 2 * signal
    assert terms["sh_ktc"] == pytest.approx(1e6 * math.sqrt(ktc) / gain, rel=1e-3)
    assert terms["sh_ota"] == pytest.approx(1e6 * math.sqrt(held) / gain, rel=2e-3)


def test_sample_and_hold_flicker_is_double_sampled():
    """S/H flicker enters as u1(n) - u2(n-1), half a cycle apart: K (pi/fclk)^2 (fh^2 - fl^2)/2 from 10 to 30 Hz."""
    front = FrontEnd(band_hz=(10.0, 30.0))
    terms = noise_terms(ROOM_K, sh=flicker_spectrum(), front=front, exclude=only("sh_flicker"))
    # take the floor at fclk/2 off the flicker, K/f - K/1250
    power = FLICKER * (math.pi / 2500) ** 2 * ((30 ** 2 - 10 ** 2) / 2 - (30 ** 3 - 10 ** 3) / (3 * 1250))
    assert terms["sh_flicker"] == pytest.approx(1e6 * math.sqrt(power), rel=0.02)


def test_lpf_ota_over_full_band():
    """u2 through (CIN2 - Cp2 CR2/CF2)/((CF2 + CR2)(1 - a z^-1)) and u1 through g = 1 + Cp2/CF2."""
    front = FrontEnd(band_hz=FULL_BAND, lpf_sum=0.09e-12)
    _, _, _, a, gain = hand_constants(front)
    loops = single_pole_loops(lpf_ph1=40e3, lpf_ph2=7e3)
    numerator = front.cin2 - front.lpf_sum * front.cr2 / front.cf2
    second = FLOOR * 7e3 * math.pi / 2 * numerator ** 2 / ((front.cf2 + front.cr2) ** 2 * (1 - a ** 2))
    first = FLOOR * 40e3 * math.pi / 2 * (1 + front.lpf_sum / front.cf2) ** 2
    terms = noise_terms(ROOM_K, lpf=flat_spectrum(), loops=loops, front=front, exclude=only("lpf_ota"))
    assert terms["lpf_ota"] == pytest.approx(1e6 * math.sqrt(first + second) / gain, rel=2e-3)


def test_lpf_flicker_gains_eleven():
    """Below the corner the LPF OTA's flicker reaches q as (CIN2 + CR2)/CR2 = 11."""
    front = FrontEnd(band_hz=LOW_BAND, lpf_sum=0.09e-12)
    terms = noise_terms(ROOM_K, lpf=flicker_spectrum(), front=front, exclude=only("lpf_flicker"))
    closed = 1e6 * math.sqrt(FLICKER * math.log(10)) * 11 / abs(front.signal(20.0))
    assert terms["lpf_flicker"] == pytest.approx(closed, rel=2e-3)


def test_lpf_term_over_full_band():
    """LPF kT/C over 0 to fclk/2: two sides of 2 kT/CIN2 through b^2/(1-a^2) = 25, over |q/x| at 20 Hz."""
    front = FrontEnd(band_hz=FULL_BAND)
    terms = noise_terms(ROOM_K, front=front, exclude=only("lpf_ktc"))
    closed = 2 * (2 * BOLTZMANN * ROOM_K / front.cin2) * 25 / abs(front.signal(20.0)) ** 2
    assert terms["lpf_ktc"] == pytest.approx(1e6 * math.sqrt(closed), rel=1e-3)


def test_lpf_reset_term_against_input_term():
    """CR2's two kT/C charges enter as CIN2's do: CR2/CIN2 = 0.1 of the lpf_ktc power."""
    terms = noise_terms(HOT_K, exclude=only("lpf_ktc", "lpf_reset_ktc"))
    assert (terms["lpf_reset_ktc"] / terms["lpf_ktc"]) ** 2 == pytest.approx(0.1, rel=1e-9)


def test_ktc_terms_scale_with_temperature_and_unit():
    """kT/C terms grow as sqrt(T); the C2 term falls as 1/sqrt(unit)."""
    kt_c = only("c2_ktc", "sh_ktc", "lpf_ktc")
    cold, hot = noise_terms(ROOM_K, exclude=kt_c), noise_terms(HOT_K, exclude=kt_c)
    for term in ("c2_ktc", "sh_ktc", "lpf_ktc"):
        assert hot[term] / cold[term] == pytest.approx(math.sqrt(HOT_K / ROOM_K), rel=1e-9)
    large = noise_terms(HOT_K, front=FrontEnd.with_unit(700e-15), exclude=kt_c)
    assert large["c2_ktc"] == pytest.approx(hot["c2_ktc"] / math.sqrt(2), rel=1e-9)
    assert large["sh_ktc"] == pytest.approx(hot["sh_ktc"], rel=1e-9)


def test_total_is_root_sum_of_squares():
    """The total is the root sum of squares of the terms, listed in order."""
    spectrum = flicker_spectrum()
    terms = noise_terms(HOT_K, sh=spectrum, hpf=spectrum, lpf=spectrum, loops=single_pole_loops(),
                        front=FrontEnd(cgg=50e-15), chopped=(spectrum[0], spectrum[1] / 2))
    total = terms.pop("total")
    assert list(terms) == list(TERMS)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-12)


# inputs

def test_missing_spectrum_fails_unless_excluded():
    """A spectrum left out fails, unless every term that needs it is excluded."""
    spectrum = flat_spectrum()
    with pytest.raises(NoiseError, match="hpf OTA spectrum is missing"):
        noise_terms(ROOM_K, sh=spectrum, lpf=spectrum, loops=single_pole_loops())
    terms = noise_terms(ROOM_K, sh=spectrum, lpf=None, hpf=spectrum, loops=single_pole_loops(),
                        exclude=("lpf_ota", "lpf_flicker"))
    assert "lpf_ota" not in terms


def test_missing_or_garbled_loop_fails():
    """A loop left out, one holding a NaN, one that never falls, or a number in place of a Loop fails."""
    spectrum = flat_spectrum()
    loops = single_pole_loops()
    del loops["hpf_ph2"]
    with pytest.raises(NoiseError, match="hpf_ph2 loop is missing"):
        noise_terms(ROOM_K, hpf=spectrum, loops=loops, exclude=only("hpf_ota"))
    with pytest.raises(NoiseError, match="not finite"):
        Loop([1.0, 2.0, 3.0], [1.0, float("nan"), 0.0], "hpf_ph1")
    with pytest.raises(NoiseError, match="sweep it further"):
        Loop([1.0, 10.0, 100.0], [1.0, 1.0, 0.9], "hpf_ph1")
    loops = single_pole_loops()
    loops["sh_ph1"] = 5e3
    with pytest.raises(NoiseError, match="sh_ph1 loop must be a Loop"):
        noise_terms(ROOM_K, sh=spectrum, loops=loops, exclude=only("sh_ota"))


def test_garbled_inputs_fail():
    """A short spectrum, an unknown term, a temperature in C, a Cgg in pF and a chopped part over the whole fail."""
    frequency = np.geomspace(0.1, 1000, 41)
    short = (frequency, np.full_like(frequency, 1e-14))
    with pytest.raises(NoiseError, match="must cover"):
        noise_terms(ROOM_K, sh=short, hpf=short, lpf=short, loops=single_pole_loops())
    with pytest.raises(NoiseError, match="unknown term"):
        noise_terms(ROOM_K, exclude=("c2",))
    with pytest.raises(NoiseError, match="give kelvin"):
        noise_terms(27.0, exclude=only("c2_ktc"))
    with pytest.raises(NoiseError, match="cgg"):
        FrontEnd(cgg=50.0)
    with pytest.raises(NoiseError, match="c_hold"):
        FrontEnd(c_hold=float("nan"))
    spectrum = flat_spectrum()
    with pytest.raises(NoiseError, match="exceeds"):
        noise_terms(ROOM_K, hpf=spectrum, chopped=(spectrum[0], 2 * spectrum[1]), front=FrontEnd(cgg=50e-15),
                    exclude=only("hpf_flicker"))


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


DEVICES_HEADER = ("frequency frequency inoise_spectrum onoise_n.xota.xminput_a.nsg13_lv_nmos"
                  " onoise_n.xota.xminput_a.nsg13_lv_nmos_flicker onoise_n.xota.xminput_a.nsg13_lv_nmos_flicker"
                  " onoise_n.xota.xmcascode_pp.nsg13_lv_pmos onoise_n.xota.xmcascode_pp.nsg13_lv_pmos_idid"
                  " onoise_spectrum")


def test_reads_each_device(tmp_path):
    """Each device's output density over the gain, squared; repeated part names are passed over."""
    path = tmp_path / "devices.txt"
    rows = [f"{f} {f} {2e-8} {3e-7} 1 1 {4e-7} 1 {5e-7}" for f in (1.0, 10.0, 100.0)]
    path.write_text("\n".join([DEVICES_HEADER, *rows]) + "\n")
    devices = read_devices(path)
    assert sorted(devices) == ["xmcascode_pp", "xminput_a"]
    assert devices["xminput_a"][1] == pytest.approx(np.full(3, (3e-7 * 2e-8 / 5e-7) ** 2))
    assert devices["xmcascode_pp"][1] == pytest.approx(np.full(3, (4e-7 * 2e-8 / 5e-7) ** 2))


def test_garbled_device_file_fails(tmp_path):
    """A device file that is missing, garbled, without devices or not adding up fails with its name."""
    with pytest.raises(NoiseError, match="missing.txt: cannot read"):
        read_devices(tmp_path / "missing.txt")
    path = tmp_path / "devices.txt"
    rows = [f"{f} {f} {2e-8} {3e-7} 1 1 {4e-7} 1 {5e-7}" for f in (1.0, 10.0, 100.0)]
    path.write_text("\n".join([DEVICES_HEADER, *rows]).replace("3e-07", "3e-O7", 1) + "\n")
    with pytest.raises(NoiseError, match="devices.txt: a value is not a number"):
        read_devices(path)
    path.write_text("\n".join(["frequency inoise_spectrum onoise_spectrum", "1 1 1", "2 1 1"]) + "\n")
    with pytest.raises(NoiseError, match="no device noise"):
        read_devices(path)
    rows = [f"{f} {f} {2e-8} {1e-7} 1 1 {1e-7} 1 {5e-7}" for f in (1.0, 10.0, 100.0)]
    path.write_text("\n".join([DEVICES_HEADER, *rows]) + "\n")
    with pytest.raises(NoiseError, match="devices add to"):
        read_devices(path)


def test_reads_loops(tmp_path):
    """loops_closed.txt reads as one Loop a phase; a missing column fails with the file's name."""
    path = tmp_path / "loops_closed.txt"
    write_loops_file(path, {name: 5e3 for name in LOOPS})
    loops = read_loops(path)
    assert sorted(loops) == sorted(LOOPS)
    assert held_variance(flat_spectrum(), loops["hpf_ph2"], FrontEnd()) == pytest.approx(
        FLOOR * 5e3 * math.pi / 2, rel=2e-3)
    path.write_text(path.read_text().replace("lpf_ph2", "lpf_phase2", 1))
    with pytest.raises(NoiseError, match="loops_closed.txt: missing column 'lpf_ph2'"):
        read_loops(path)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tacvel.noise", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_every_term(tmp_path):
    """The command prints vn_<term>_uvrms for each term and vn_uvrms, equal to the function's."""
    frequency = np.geomspace(1e-5, 1e8, 261)
    names = []
    for name in ("sh", "hpf", "lpf"):
        names += [f"--{name}", str(tmp_path / f"{name}.txt")]
        write_noise_file(tmp_path / f"{name}.txt", frequency, np.sqrt(1e-14 + 1e-12 / frequency))
    poles = {name: 5e3 + 1e3 * index for index, name in enumerate(LOOPS)}
    write_loops_file(tmp_path / "loops_closed.txt", poles)
    result = run_cli("--temp", str(HOT_K), "--loops", str(tmp_path / "loops_closed.txt"), *names)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    spectrum = (frequency, 1e-14 + 1e-12 / frequency)
    loops = read_loops(tmp_path / "loops_closed.txt")
    expected = noise_terms(HOT_K, sh=spectrum, hpf=spectrum, lpf=spectrum, loops=loops)
    assert len(printed) == len(expected)
    for term, value in expected.items():
        name = "vn_uvrms" if term == "total" else f"vn_{term}_uvrms"
        assert float(printed[name]) == pytest.approx(value, rel=1e-3)


def test_cli_fails_on_missing_or_garbled_file(tmp_path):
    """A missing or garbled .noise or loops file makes the command fail with the file's name."""
    good = tmp_path / "good.txt"
    write_noise_file(good, np.geomspace(0.01, 1e6, 161), np.full(161, 1e-7))
    loops = tmp_path / "loops_closed.txt"
    write_loops_file(loops, {name: 5e3 for name in LOOPS})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-07", "e-O7", 1))
    missing = tmp_path / "missing.txt"
    for bad in (missing, garbled):
        for role in ("--hpf", "--loops"):
            files = {"--sh": good, "--hpf": good, "--lpf": good, "--loops": loops, role: bad}
            result = run_cli("--temp", "300.15", *[str(item) for pair in files.items() for item in pair])
            assert result.returncode != 0
            assert bad.name in result.stderr
            assert "vn_uvrms" not in result.stdout


# C2 check

def test_c2_response_follows_the_difference_equations():
    # one volt held on C2 in cycle 3: y steps by C2/(CF + C1) one cycle later, then decays by 1 - k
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
        y[n] = (1 - front.leak) * y[n - 1] + step * held[n - 1]
        expected[n] = pole * expected[n - 1] + gain * y[n]
    assert np.allclose(q, expected, atol=1e-9 * step * gain)
    assert q[4] == pytest.approx(step * gain, rel=1e-6)
    assert q[3] == pytest.approx(0, abs=1e-12)


def test_c2_response_rejects_a_bad_sequence():
    with pytest.raises(NoiseError, match="finite sequence"):
        c2_response(FrontEnd(), [1.0])
    with pytest.raises(NoiseError, match="finite sequence"):
        c2_response(FrontEnd(), [0.0, float("nan"), 1.0])


def test_respond_follows_a_first_order_recurrence():
    """respond() through 1/(1 - 0.5 z^-1) gives 0.5^n for one unit at cycle 0."""
    front = FrontEnd()
    out = respond(front, lambda f: 1 / (1 - 0.5 * front.delay(f)), np.eye(1, 20)[0])
    assert out == pytest.approx(0.5 ** np.arange(20), abs=1e-12)


def test_cli_splits_a_chopped_otas_devices(tmp_path):
    """With --chopped the named devices' flicker moves to fclk/2; without --hpf-devices the command fails."""
    frequency = np.geomspace(1e-5, 1e8, 261)
    density = np.sqrt(1e-14 + 1e-12 / frequency)
    names = []
    for name in ("sh", "hpf", "lpf"):
        names += [f"--{name}", str(tmp_path / f"{name}.txt")]
        write_noise_file(tmp_path / f"{name}.txt", frequency, density)
    write_loops_file(tmp_path / "loops_closed.txt", {name: 5e3 for name in LOOPS})
    # give the pair 3/4 of the output power and a cascode the rest
    header = ("frequency frequency inoise_spectrum onoise_n.xota.xminput_a.nsg13_lv_nmos"
              " onoise_n.xota.xminput_a.nsg13_lv_nmos_flicker onoise_n.xota.xmcascode_pp.nsg13_lv_pmos"
              " onoise_n.xota.xmcascode_pp.nsg13_lv_pmos_idid onoise_spectrum")
    rows = [f"{f:.10e} {f:.10e} {d:.10e} {math.sqrt(0.75) * 10 * d:.10e} 0 {0.5 * 10 * d:.10e} 0 {10 * d:.10e}"
            for f, d in zip(frequency, density)]
    (tmp_path / "devices.txt").write_text("\n".join([header, *rows]) + "\n")
    common = ["--temp", str(ROOM_K), "--loops", str(tmp_path / "loops_closed.txt"), *names]
    result = run_cli(*common, "--chopped", "xminput_a", "--cgg-f", "50e-15")
    assert result.returncode != 0 and "--chopped needs --hpf-devices" in result.stderr
    result = run_cli(*common, "--chopped", "xminput_a", "--cgg-f", "50e-15",
                     "--hpf-devices", str(tmp_path / "devices.txt"))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    whole = run_cli(*common)
    unchopped = dict(line.split(" = ") for line in whole.stdout.splitlines())
    assert float(printed["vn_hpf_flicker_uvrms"]) == pytest.approx(float(unchopped["vn_hpf_flicker_uvrms"]) / 2,
                                                                    rel=1e-3)
    assert float(printed["hpf_flicker_at_half_clock_uvrms"]) > 0
    assert float(printed["vn_chopper_ktc_uvrms"]) > 0
