#!/usr/bin/env python3
"""HPF step decay figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel.measure import MeasureError, corner_hz, decay_fit  # noqa: E402
from tacvel.waves import WaveError, cycle_samples, read_waves  # noqa: E402

# define the clock and the sample instant
PERIOD_S = 400e-6            # clk period, cycle k starts at k * PERIOD_S
SAMPLE_DELAY_S = 195e-6      # sample at the end of ph1
CLOCK_HZ = 1 / PERIOD_S

# define the fit window: cycles 11 to 260 after the step at the start of cycle 10
FIRST_CYCLE = 11
FIT_CYCLES = 250
NEAR_ZERO_FRACTION = 0.01    # smallest |d| allowed, as a fraction of the largest

COLUMNS = ("outp", "outn")


def say(message):
    print(f"hpstep_post: {message}", file=sys.stderr, flush=True)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    stop = FIRST_CYCLE + FIT_CYCLES
    try:
        # sample both runs
        outputs = []
        for name in ("hpstep_a.txt", "hpstep_b.txt"):
            run = read_waves(folder / name, COLUMNS)
            say(f"read {run.source}, {run['time'].size} points to {run['time'][-1]:.4g} s")
            outputs.append(cycle_samples(run, run["outp"] - run["outn"], FIRST_CYCLE, stop,
                                         PERIOD_S, SAMPLE_DELAY_S))

        # fit the decay of the difference
        difference = outputs[0] - outputs[1]
        say(f"fitting ln|d| over cycles {FIRST_CYCLE} .. {stop - 1}")
        decay, sample_error = decay_fit(difference, NEAR_ZERO_FRACTION, FIRST_CYCLE)
        fc = corner_hz(decay, CLOCK_HZ)
    except WaveError as error:
        say(f"error: {error}")
        return 1
    except MeasureError as error:
        say(f"no fit: {error}")
        return 1

    print(f"fc_hz = {fc:.6g}")
    print(f"decay_per_cycle = {decay:.9f}")
    print(f"sample_error_uv = {sample_error * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
