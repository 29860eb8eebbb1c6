"""Wave reading, per-cycle sampling and fits."""

import math
from pathlib import Path

import numpy as np
import pytest

from tacvel.measure import (MeasureError, approach_final, corner_hz, decay_fit, gain_db, harmonic_amplitudes,
                            settle_cycle, thd_dbc, tone_fit)
from tacvel.waves import PERIOD_S, SAMPLE_DELAY_S, WaveError, Waves, cycle_mean, cycle_samples, read_waves

CASES = Path(__file__).parent / "cases"
T = PERIOD_S


def cycle_waves(ph1, ph2, current=None):
    """Waves holding ph1[k] from k*T + 1 ns to k*T + 198 us and ph2[k] from 200 us to T - 1 ns."""
    offsets = np.array([1e-9, 198e-6, 200e-6, T - 1e-9])
    cycles = np.arange(len(ph1))
    time = (cycles[:, None] * T + offsets).ravel()
    output = np.column_stack([ph1, ph1, ph2, ph2]).ravel()
    columns = {"time": np.concatenate(([0.0], time)), "out": np.concatenate(([ph1[0]], output))}
    if current is not None:
        values = np.repeat(current, 4)
        columns["idda"] = np.concatenate(([current[0]], values))
    return Waves("synthetic", columns)


# reading

def test_reads_columns_by_name():
    """A good file reads into arrays by name."""
    waves = read_waves(CASES / "wave_good.txt", ("outp", "outn", "idda"))
    assert list(waves) == ["time", "outp", "outn", "idda"]
    assert waves["time"].tolist() == [0.0, 1e-4, 2e-4]
    assert waves["outp"][2] == pytest.approx(0.62)


def test_reads_ngspice_output():
    """A file written by ngspice's wrdata, with its spacing and negative zeros, reads whole."""
    waves = read_waves(CASES / "wave_ngspice.txt", ("outp", "outn", "idda"))
    assert waves["time"].size == 29
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["outn"][0] == 1.2


@pytest.mark.parametrize("name, columns, message", [
    ("no_such_file.txt", (), "not found"),
    ("wave_missing_column.txt", ("idda",), "missing column 'idda'"),
    ("wave_empty.txt", (), "empty file"),
    ("wave_header_only.txt", (), "no data rows"),
    ("wave_garbled.txt", (), "line 3: not a number"),
    ("wave_short_row.txt", (), "line 3: 3 values, expected 4"),
    ("wave_time_repeats.txt", (), "time does not increase"),
])
def test_bad_file_fails_with_name_and_reason(name, columns, message):
    """A missing, empty, garbled or short file, or time that stalls, fails naming file and fault."""
    with pytest.raises(WaveError) as caught:
        read_waves(CASES / name, columns)
    assert name in str(caught.value)
    assert message in str(caught.value)


def test_repeated_time_dropped_within_tie(tmp_path):
    waves = read_waves(CASES / "wave_time_repeats.txt", ("outp",), tie=1e-15)
    assert list(waves["time"]) == [0.0, 1e-4]
    assert list(waves["outp"]) == [0.60, 0.61]
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" time outp\n 0 1\n 2e-4 2\n 1e-4 3\n")
    with pytest.raises(WaveError, match="time does not increase at data row 3"):
        read_waves(backwards, ("outp",), tie=1e-15)


def test_wrong_scale_name_fails():
    """A noise file read as a transient one fails on its first column."""
    with pytest.raises(WaveError, match="expected 'frequency'"):
        read_waves(CASES / "wave_good.txt", scale="frequency")


# sampling

def test_samples_at_end_of_ph1():
    """A ramp v = t is sampled at exactly k*T + 195 us."""
    time = np.linspace(0, 10 * T, 1001)
    waves = Waves("ramp", {"time": time, "v": time})
    assert cycle_samples(waves, "v", 2, 5) == pytest.approx((np.arange(2, 5) * T + 195e-6), abs=1e-15)
    assert SAMPLE_DELAY_S == 195e-6


def test_samples_ph1_not_ph2():
    """Each cycle reads its ph1 value, not the ph2 value before or after it."""
    ph1 = np.arange(10) * 1.0
    waves = cycle_waves(ph1, -100 - ph1)
    assert cycle_samples(waves, "out", 0, 10).tolist() == ph1.tolist()


def test_sample_window_is_half_open():
    """Cycles 3..7 give five samples, k = 3 to 7 excluded."""
    waves = cycle_waves(np.arange(10.0), np.zeros(10))
    assert cycle_samples(waves, "out", 3, 8).tolist() == [3.0, 4.0, 5.0, 6.0, 7.0]


def test_sample_beyond_data_fails():
    """Asking for a cycle past the end of the data names the file and the span."""
    waves = cycle_waves(np.arange(10.0), np.zeros(10))
    with pytest.raises(WaveError, match="synthetic: samples of cycles 5 .. 10"):
        cycle_samples(waves, "out", 5, 11)


def test_mean_current_over_whole_cycles():
    """Mean over cycles 10..20 covers [10T, 20T): a surge in cycle 9 or 20 is left out."""
    current = np.full(30, 5e-9)
    current[9], current[20] = 3e-6, 1e-6
    waves = cycle_waves(np.zeros(30), np.zeros(30), current)
    assert cycle_mean(waves, "idda", 10, 20) == pytest.approx(5e-9, rel=1e-5)
    assert cycle_mean(waves, "idda", 20, 21) == pytest.approx(1e-6, rel=1e-5)
    assert cycle_mean(waves, "idda", 9, 10) == pytest.approx(3e-6, rel=1e-5)


def test_mean_current_of_phase_shape():
    """Unequal currents in ph1 and ph2 average by their durations, in either order."""
    for ph1, ph2 in ((300e-9, 100e-9), (100e-9, 300e-9)):
        waves = cycle_waves(np.full(5, ph1), np.full(5, ph2))
        # between 198 us and 200 us the current ramps, so ph1 holds 199 us of 400 us
        expected = (199e-6 * ph1 + 201e-6 * ph2) / T
        assert cycle_mean(waves, "out", 1, 4) == pytest.approx(expected, rel=1e-5)


def test_mean_beyond_data_fails():
    """A current window past the end of the data fails."""
    waves = cycle_waves(np.zeros(10), np.zeros(10), np.ones(10))
    with pytest.raises(WaveError, match="cycles 5 .. 10 need"):
        cycle_mean(waves, "idda", 5, 11)


# tone fits

def tone_times(first, stop):
    return np.arange(first, stop) * T + SAMPLE_DELAY_S


def test_gain_of_known_tone():
    """A 20 mV tone through a gain of 10, on DC and drift, reads 20.00 dB."""
    times = tone_times(330, 430)
    samples = 0.004 + 3.0 * (times - times[0]) + 0.2 * np.sin(2 * np.pi * 50 * times + 0.7)
    amplitudes = harmonic_amplitudes(times, samples, 50.0, 10)
    assert gain_db(amplitudes[0], 20e-3) == pytest.approx(20.0, abs=1e-6)


def test_thd_of_third_harmonic():
    """A 3rd harmonic at -46 dBc reads -46.0 dBc, and a pure sine reads far below."""
    times = tone_times(330, 430)
    fundamental = 0.2 * np.sin(2 * np.pi * 50 * times)
    third = 0.2 * 10 ** (-46 / 20) * np.sin(2 * np.pi * 150 * times + 1.1)
    assert thd_dbc(harmonic_amplitudes(times, fundamental + third, 50.0)) == pytest.approx(-46.0, abs=1e-3)
    assert thd_dbc(harmonic_amplitudes(times, fundamental, 50.0)) < -200


def test_thd_sums_harmonics():
    """2nd at -50 dBc and 10th at -52 dBc add in power."""
    times = tone_times(330, 430)
    samples = (0.2 * np.cos(2 * np.pi * 50 * times)
               + 0.2 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 100 * times)
               + 0.2 * 10 ** (-52 / 20) * np.cos(2 * np.pi * 500 * times))
    expected = 10 * math.log10(10 ** -5 + 10 ** -5.2)
    assert thd_dbc(harmonic_amplitudes(times, samples, 50.0)) == pytest.approx(expected, abs=1e-3)


def test_two_tones_apart():
    """20 Hz and 200 Hz tones of unequal size are told apart, in either order of size."""
    times = tone_times(450, 700)
    for low, high in ((0.025, 0.0177), (0.0177, 0.025)):
        samples = 0.01 + low * np.sin(2 * np.pi * 20 * times + 0.3) + high * np.cos(2 * np.pi * 200 * times)
        amplitudes, dc, _, residual = tone_fit(times, samples, (20.0, 200.0))
        assert amplitudes == pytest.approx([low, high], rel=1e-9)
        assert dc == pytest.approx(0.01, abs=1e-9)
        assert residual < 1e-12


def test_silent_output_gives_no_gain():
    """A zero amplitude is not a gain."""
    with pytest.raises(MeasureError):
        gain_db(0.0, 20e-3)


def test_singular_fit_fails():
    """A tone at Nyquist cannot be fitted as sine and cosine."""
    with pytest.raises(MeasureError, match="singular"):
        tone_fit(tone_times(0, 100), np.zeros(100), (1250.0,))


# settling

def test_settle_of_known_exponential():
    """0.2 exp(-n/30) enters a 10 mV band at n = ceil(30 ln 20) = 90."""
    n = np.arange(300)
    offset = 0.003
    samples = offset + 0.2 * np.exp(-n / 30)
    assert settle_cycle(samples, 20, offset, 0.01) == 20 + 90
    # against the offset's negative, 6 mV of the band is used up: ceil(30 ln 50) = 118
    assert settle_cycle(samples, 20, -offset, 0.01) == 20 + 118


def test_settle_takes_last_excursion():
    """With a large and a small excursion in either order, settling follows the later one."""
    base = np.zeros(100)
    early_large, late_small = base.copy(), base.copy()
    early_large[10], early_large[40] = 0.5, 0.02
    late_small[10], late_small[40] = 0.02, 0.5
    assert settle_cycle(early_large, 0, 0.0, 0.01) == 41
    assert settle_cycle(late_small, 0, 0.0, 0.01) == 41


def test_settle_band_edge_and_never():
    """A sample on the band edge is inside; a last sample outside never settles."""
    assert settle_cycle([0.02, 0.01, -0.01], 5, 0.0, 0.01) == 6
    with pytest.raises(MeasureError, match="never settles"):
        settle_cycle([0.0, 0.0, 0.011], 5, 0.0, 0.01)


# decay

def test_decay_gives_known_corner():
    """A 0.159 Hz decay sampled at 2.5 kHz gives fc within 0.5% (exactly, without error)."""
    rate = math.exp(-2 * math.pi * 0.159 / 2500)
    difference = -0.1 * rate ** np.arange(250)
    decay, error = decay_fit(difference)
    assert decay == pytest.approx(rate, rel=1e-12)
    assert corner_hz(decay, 2500) == pytest.approx(0.159, rel=5e-3)
    assert corner_hz(decay, 2500) == pytest.approx(0.159, rel=1e-9)
    assert error < 1e-12


def test_decay_sample_error():
    """An alternating 5 uV error on a slow decay reads as about 5 uV."""
    rate = math.exp(-2 * math.pi * 0.159 / 2500)
    difference = 0.1 * rate ** np.arange(250) + 5e-6 * (-1) ** np.arange(250)
    decay, error = decay_fit(difference)
    assert error == pytest.approx(5e-6, rel=0.05)
    assert corner_hz(decay, 2500) == pytest.approx(0.159, rel=5e-3)


@pytest.mark.parametrize("difference, message", [
    (np.linspace(0.1, -0.1, 250), "changes sign"),
    (np.linspace(-0.1, 0.1, 250), "changes sign"),
    (0.1 * 0.97 ** np.arange(250), "near zero at cycle 152"),
])
def test_decay_refuses_sign_change_and_zero(difference, message):
    """A difference that crosses zero either way, or fades below 1% of its peak, is refused."""
    with pytest.raises(MeasureError, match=message):
        decay_fit(difference, 0.01)


# approach

def test_approach_gives_known_final():
    """A 0.159 Hz approach to 12 mV seen over 250 cycles, a tenth of its time constant, reads 12 mV."""
    print("projecting an approach from 0 to 12 mV with a 20 uV alternation")
    rate = math.exp(-2 * math.pi * 0.159 / 2500)
    cycles = np.arange(250)
    samples = 12e-3 - 12e-3 * rate ** (cycles + 11) + 20e-6 * (-1) ** cycles
    final, alternation, residual = approach_final(samples, rate)
    assert final == pytest.approx(12e-3, abs=1e-9)
    assert alternation == pytest.approx(20e-6, abs=1e-12)
    assert residual < 1e-12


def test_approach_is_not_the_last_sample():
    """The projection is the final value, not the last sample: 250 cycles reach only 9.5% of it."""
    print("comparing the projection with the last sample")
    rate = math.exp(-2 * math.pi * 0.159 / 2500)
    samples = -5e-3 * (1 - rate ** np.arange(250))
    final, _, _ = approach_final(samples, rate)
    assert final == pytest.approx(-5e-3, rel=1e-6)
    assert abs(samples[-1]) < 0.1 * abs(final)


@pytest.mark.parametrize("rate", [0.0, 1.0, 1.1])
def test_approach_refuses_decay_outside_zero_to_one(rate):
    """A decay per cycle of 0, 1 or above 1 cannot project a final value."""
    with pytest.raises(MeasureError, match="not between 0 and 1"):
        approach_final(np.ones(250), rate)


def test_approach_with_a_second_time_constant_leaves_a_residual():
    """An approach to 10 mV three times faster than the given decay projects past 20 mV and leaves a
    residual over 10 uV, which shows the projection wrong."""
    print("fitting an approach whose decay is not the given one")
    rate = math.exp(-2 * math.pi * 0.159 / 2500)
    samples = 10e-3 * (1 - rate ** (3 * np.arange(250)))
    final, _, residual = approach_final(samples, rate)
    assert final > 20e-3
    assert residual > 10e-6
