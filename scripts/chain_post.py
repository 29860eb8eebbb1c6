#!/usr/bin/env python3
"""Chain bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel.measure import MeasureError, gain_db, harmonic_amplitudes, settle_cycle, thd_dbc, tone_fit  # noqa: E402
from tacvel.waves import WaveError, cycle_mean, cycle_samples, read_waves, sample_times  # noqa: E402

# define the clock and the sample instant
PERIOD_S = 400e-6            # clk period, cycle k starts at k * PERIOD_S
SAMPLE_DELAY_S = 195e-6      # sample at the end of ph1

# define the run windows as (first, stop) cycles, stop excluded
WAKE_CYCLE = 20
POWERDOWN_CYCLES = (10, 20)
OFFSET_CYCLES = (270, 320)   # run B
SETTLE_STOP_CYCLE = 320      # run A must stay in band from the settle cycle to 319
SETTLE_BAND_V = 10e-3
SUPPLY_CYCLES = (280, 320)

# define the tones, amplitudes differential at the input
TONE_HZ = 50.0
TONE_AMPLITUDE_V = 20e-3
TONE_CYCLES = (330, 430)     # run A, two periods of 50 Hz
HARMONICS = 10
LOW_TONE_HZ = 20.0
HIGH_TONE_HZ = 200.0
PAIR_AMPLITUDE_V = 2.5e-3
PAIR_CYCLES = (200, 450)     # run C, 100 ms from 20 cycles after the tones start

# name the wave file of each run folder and its columns
WAVE_FILE = "chain.txt"
RUN_COLUMNS = {"a": ("outp", "outn", "idda", "iddd", "iiref"), "b": ("outp", "outn"), "c": ("outp", "outn")}


def say(message):
    print(f"chain_post: {message}", file=sys.stderr, flush=True)


def output_samples(run, first, stop):
    differential = run["outp"] - run["outn"]
    return cycle_samples(run, differential, first, stop, PERIOD_S, SAMPLE_DELAY_S)


def settle_figures(runs):
    offset = output_samples(runs["b"], *OFFSET_CYCLES).mean()
    samples = output_samples(runs["a"], WAKE_CYCLE, SETTLE_STOP_CYCLE)
    say(f"offset of run B {offset * 1e3:.4g} mV")
    return {"settle_cycles": settle_cycle(samples, WAKE_CYCLE, offset, SETTLE_BAND_V) - WAKE_CYCLE}


def tone_figures(runs):
    times = sample_times(*TONE_CYCLES, PERIOD_S, SAMPLE_DELAY_S)
    amplitudes = harmonic_amplitudes(times, output_samples(runs["a"], *TONE_CYCLES), TONE_HZ, HARMONICS)
    return {"gain_50hz_db": gain_db(amplitudes[0], TONE_AMPLITUDE_V), "thd_dbc": thd_dbc(amplitudes)}


def pair_figures(runs):
    times = sample_times(*PAIR_CYCLES, PERIOD_S, SAMPLE_DELAY_S)
    samples = output_samples(runs["c"], *PAIR_CYCLES)
    (low, high), _, _, _ = tone_fit(times, samples, (LOW_TONE_HZ, HIGH_TONE_HZ))
    gain_low = gain_db(low, PAIR_AMPLITUDE_V)
    return {"gain_20hz_db": gain_low, "droop_200hz_db": gain_db(high, PAIR_AMPLITUDE_V) - gain_low}


FITS = (("settling", settle_figures), ("50 Hz tone", tone_figures), ("20 Hz and 200 Hz tones", pair_figures))
ORDER = ("ipd_na", "settle_cycles", "idd_na", "gain_50hz_db", "thd_dbc", "gain_20hz_db", "droop_200hz_db")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # read the runs
        runs = {}
        for name, columns in RUN_COLUMNS.items():
            runs[name] = read_waves(folder / name / WAVE_FILE, columns)
            say(f"read {runs[name].source}, {runs[name]['time'].size} points to {runs[name]['time'][-1]:.4g} s")
        run_a = runs["a"]

        # average the supplies
        supply = run_a["idda"] + run_a["iddd"] + run_a["iiref"]
        figures = {"ipd_na": 1e9 * cycle_mean(run_a, "idda", *POWERDOWN_CYCLES, PERIOD_S),
                   "idd_na": 1e9 * cycle_mean(run_a, supply, *SUPPLY_CYCLES, PERIOD_S)}

        # fit the rest, leaving out a figure that its fit cannot give
        for label, fit in FITS:
            say(f"fitting the {label}")
            try:
                figures.update(fit(runs))
            except MeasureError as error:
                say(f"no figure from the {label}: {error}")
    except WaveError as error:
        say(f"error: {error}")
        return 1

    for name in ORDER:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
