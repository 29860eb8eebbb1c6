#!/usr/bin/env python3
"""Common-mode start-up figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel.cpu import CpuFileError, cpu_seconds  # noqa: E402
from tacvel.waves import WaveError, cycle_samples, read_waves  # noqa: E402

# define the window and the band
ENABLE_CYCLE = 4             # the OTAs are enabled just before this cycle starts
CYCLES = 20
FINAL_CYCLES = 3             # final value: mean of the last three samples
BAND_V = 0.020
OTAS = ("sh", "hpf", "lpf")
SIMULATED_CYCLES = 50        # two runs of 10 ms
CPU_FILE = "startup_cpu.txt"


def say(message):
    print(f"startup_post: {message}", file=sys.stderr, flush=True)


def settle_cycles(samples, final, band):
    """Cycles from the first sample until every later sample lies within band of final."""
    outside = np.flatnonzero(np.abs(samples - final) > band)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for rail in ("low", "high"):
            run = read_waves(folder / f"startup_{rail}.txt", OTAS)
            for ota in OTAS:
                samples = cycle_samples(run, run[ota], ENABLE_CYCLE, ENABLE_CYCLE + CYCLES)
                final = samples[-FINAL_CYCLES:].mean()
                cycles = settle_cycles(samples, final, BAND_V)
                say(f"{ota} from the {rail} rail: {cycles} cycles to {final:.4f} V")
                figures[f"{ota}_{rail}_cycles"] = cycles
        seconds = cpu_seconds(folder / CPU_FILE)
    except (WaveError, CpuFileError) as error:
        say(f"error: {error}")
        return 1

    # print only once every figure is known
    for name, cycles in figures.items():
        print(f"{name} = {cycles}")
    print(f"cm_settle_cycles = {max(figures.values())}")
    print(f"cpu_s_per_cycle = {seconds / SIMULATED_CYCLES:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
