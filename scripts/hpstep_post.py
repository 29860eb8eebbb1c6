#!/usr/bin/env python3
"""HPF step decay and output offset figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel.cpu import CpuFileError, cpu_seconds  # noqa: E402
from tacvel.measure import MeasureError, approach_final, corner_hz, decay_fit  # noqa: E402
from tacvel.waves import WaveError, cycle_samples, read_waves  # noqa: E402

# define the clock and the sample instant
PERIOD_S = 400e-6            # clk period, cycle k starts at k * PERIOD_S
SAMPLE_DELAY_S = 195e-6      # sample at the end of ph1
CLOCK_HZ = 1 / PERIOD_S

# define the fit window: cycles 13 to 262 after the step at the start of cycle 10
# The S/H takes the step in ph2 of cycle 10 and drives CIN from cycle 11, so the fit starts two cycles on.
FIRST_CYCLE = 13
FIT_CYCLES = 250
NEAR_ZERO_FRACTION = 0.01    # smallest |d| allowed, as a fraction of the largest

# name the files that the deck writes
WAVE_FILES = ("hpstep_a.txt", "hpstep_b.txt")
COLUMNS = ("outp", "outn")
CPU_FILE = "hpstep_cpu.txt"  # ngspice's line of /proc/PID/stat after both runs


def say(message):
    print(f"hpstep_post: {message}", file=sys.stderr, flush=True)


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        say("error: give the run folder, or run this through signoff, which sets $SIGNOFF_DIR")
        return 2
    stop = FIRST_CYCLE + FIT_CYCLES
    try:
        # sample both runs
        outputs, simulated_cycles = [], 0.0
        for name in WAVE_FILES:
            run = read_waves(folder / name, COLUMNS)
            say(f"read {run.source}, {run['time'].size} points to {run['time'][-1]:.4g} s")
            outputs.append(cycle_samples(run, run["outp"] - run["outn"], FIRST_CYCLE, stop,
                                         PERIOD_S, SAMPLE_DELAY_S))
            simulated_cycles += run["time"][-1] / PERIOD_S

        # divide the CPU time by the cycles of both runs
        seconds = cpu_seconds(folder / CPU_FILE)
        say(f"read {folder / CPU_FILE}, {seconds:.1f} CPU s for {simulated_cycles:.0f} cycles")

        # fit the decay of the difference
        difference = outputs[0] - outputs[1]
        say(f"fitting ln|d| over cycles {FIRST_CYCLE} .. {stop - 1}")
        decay, sample_error = decay_fit(difference, NEAR_ZERO_FRACTION, FIRST_CYCLE)
        fc = corner_hz(decay, CLOCK_HZ)
    except (WaveError, CpuFileError) as error:
        say(f"error: {error}")
        return 1
    except MeasureError as error:
        say(f"no fit: {error}")
        return 1

    print(f"fc_hz = {fc:.6g}")
    print(f"decay_per_cycle = {decay:.9f}")
    print(f"sample_error_uv = {sample_error * 1e6:.4g}")
    print(f"cpu_s_per_cycle = {seconds / simulated_cycles:.4g}")

    # project the zero-step run to its final value with the same decay
    # A growing response (decay per cycle above 1, a negative fc) has no final value, so the offset
    # figures stay unprinted and their row reports them missing.
    say(f"projecting run B over cycles {FIRST_CYCLE} .. {stop - 1} with that decay")
    try:
        offset, ripple, offset_error = approach_final(outputs[1], decay)
    except MeasureError as error:
        say(f"no offset: {error}")
        return 0
    ripple *= (-1) ** FIRST_CYCLE   # sign it for even cycles, where chop is high
    print(f"offset_mv = {offset * 1e3:.4g}")
    print(f"ripple_mv = {ripple * 1e3:.4g}")
    print(f"offset_error_uv = {offset_error * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
