"""Fits and figures from per-cycle samples."""

import math

import numpy as np


class MeasureError(Exception):
    """A figure that the data cannot give, such as a fit without a solution."""


def tone_fit(times, samples, frequencies):
    """Least-squares fit of DC, a linear drift and a sine and cosine at each frequency.

    samples(t) = dc + drift * (t - t_mid) + sum_i (a_i cos(2 pi f_i t) + b_i sin(2 pi f_i t))
    Returns (amplitudes, dc, drift, residual_rms), amplitudes[i] = sqrt(a_i^2 + b_i^2).
    """
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)

    # build the design matrix
    centred = times - times.mean()
    columns = [np.ones_like(times), centred]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times)]
    design = np.column_stack(columns)
    if len(samples) <= design.shape[1]:
        raise MeasureError(f"{len(samples)} samples cannot fit {design.shape[1]} terms")

    # solve and check the rank
    solution, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("tone fit is singular (a tone at DC, at Nyquist or aliased onto another)")
    residual = samples - design @ solution
    cosines, sines = solution[2::2], solution[3::2]
    amplitudes = np.hypot(cosines, sines)
    return amplitudes, solution[0], solution[1], float(np.sqrt(np.mean(residual ** 2)))


def harmonic_amplitudes(times, samples, fundamental_hz, harmonics=10):
    """Amplitudes of harmonics 1 .. `harmonics` of a tone, fitted with DC and drift."""
    frequencies = fundamental_hz * np.arange(1, harmonics + 1)
    amplitudes, _, _, _ = tone_fit(times, samples, frequencies)
    return amplitudes


def gain_db(amplitude, reference):
    """20 log10(amplitude / reference)."""
    if not amplitude > 0:
        raise MeasureError("no tone at the output (amplitude zero)")
    return 20 * math.log10(amplitude / reference)


def thd_dbc(amplitudes):
    """10 log10(sum of A2..An squared / A1 squared) from harmonic amplitudes A1..An."""
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError("no fundamental at the output")
    distortion = np.sum(np.asarray(amplitudes[1:]) ** 2)
    # keep an ideal sine finite; 1e-30 is -300 dBc
    return 10 * math.log10(max(distortion / fundamental ** 2, 1e-30))


def settle_cycle(samples, first_cycle, target, band):
    """First cycle k such that every sample from k to the last lies within band of target.

    samples[i] belongs to cycle first_cycle + i. A sample exactly on the band edge counts as
    inside. Raises MeasureError when the last sample is outside.
    """
    error = np.abs(np.asarray(samples, dtype=float) - target)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return first_cycle
    if outside[-1] == error.size - 1:
        raise MeasureError(f"never settles: last sample is {error[-1] * 1e3:.3g} mV from target")
    return first_cycle + int(outside[-1]) + 1


def decay_fit(difference, near_zero_fraction=0.01, first_cycle=0):
    """Fit ln|d(k)| with a straight line over consecutive cycles.

    Returns (decay_per_cycle, sample_error), with decay_per_cycle = exp(slope) and
    sample_error the rms of the fit's residual times |d|, an estimate of the per-cycle
    error of d in volts. d must keep one sign and stay above near_zero_fraction of its
    largest magnitude, or MeasureError is raised. difference[i] belongs to cycle
    first_cycle + i, which only names cycles in messages.
    """
    difference = np.asarray(difference, dtype=float)
    if difference.size < 3:
        raise MeasureError("fewer than three cycles to fit")

    # refuse a sign change or a near-zero cycle
    signs = np.sign(difference)
    changed = np.nonzero(signs != signs[0])[0]
    if signs[0] == 0 or changed.size:
        index = 0 if signs[0] == 0 else int(changed[0])
        raise MeasureError(f"difference changes sign or is zero at cycle {first_cycle + index}")
    magnitude = np.abs(difference)
    floor = near_zero_fraction * magnitude.max()
    if np.any(magnitude < floor):
        index = int(np.argmax(magnitude < floor))
        raise MeasureError(f"difference comes near zero at cycle {first_cycle + index}"
                           f" ({magnitude[index]:.3g} V against {magnitude.max():.3g} V)")

    # fit the line and size the residual in volts
    cycles = np.arange(difference.size, dtype=float)
    slope, intercept = np.polyfit(cycles, np.log(magnitude), 1)
    residual = np.log(magnitude) - (intercept + slope * cycles)
    sample_error = float(np.sqrt(np.mean((residual * magnitude) ** 2)))
    return math.exp(slope), sample_error


def approach_final(samples, decay_per_cycle):
    """Final value of a first-order approach with a known decay, and its alternation at fclk/2.

    Fits s(i) = final + c r^i + a (-1)^i by least squares with r = decay_per_cycle, so a run that
    covers only a small part of its time constant still gives its final value. Returns (final, a);
    a takes up a chopper's residue, which alternates from one cycle to the next. Also returns the rms
    of the fit's residual: a run whose approach has a second time constant leaves one, and its
    projection is then not to be trusted.
    """
    samples = np.asarray(samples, dtype=float)
    if not 0 < decay_per_cycle < 1:
        raise MeasureError(f"decay per cycle {decay_per_cycle:.9g} is not between 0 and 1")
    if samples.size < 4:
        raise MeasureError("fewer than four cycles to fit")

    # fit on (r^i - 1) / (1 - r), which stays near -i and keeps the design matrix well scaled
    index = np.arange(samples.size, dtype=float)
    approach = (decay_per_cycle ** index - 1) / (1 - decay_per_cycle)
    design = np.column_stack([np.ones_like(index), approach, (-1.0) ** index])
    solution, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < 3:
        raise MeasureError("approach fit is singular")
    start, scaled, alternation = solution
    residual = float(np.sqrt(np.mean((samples - design @ solution) ** 2)))

    # move from the first sample to the end of the approach: r^i - 1 goes to -1
    return float(start - scaled / (1 - decay_per_cycle)), float(alternation), residual


def corner_hz(decay_per_cycle, clock_hz):
    """High-pass corner of a first-order decay r per cycle: -ln(r) fclk / (2 pi)."""
    if not 0 < decay_per_cycle:
        raise MeasureError("decay per cycle must be positive")
    return -math.log(decay_per_cycle) * clock_hz / (2 * math.pi)
