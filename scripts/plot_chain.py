#!/usr/bin/env python3
"""Plot the chain bench's differential output."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel.waves import PERIOD_S, read_waves  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_chain.py RUN_FOLDER OUTPUT_PNG", file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])

    # read the runs
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    for name, label in (("a/chain.txt", "run A: 20 mV DC, then 50 Hz"), ("b/chain.txt", "run B: 0 V"),
                        ("c/chain.txt", "run C: 20 mV DC, then 20 Hz and 200 Hz")):
        run = read_waves(folder / name, ("outp", "outn"))
        print(f"plot_chain: {name}, {run['time'].size} points", file=sys.stderr)
        axis.plot(run["time"] / PERIOD_S, (run["outp"] - run["outn"]) * 1e3, linewidth=0.6, label=label)

    # label and save
    axis.set_xlabel("clock cycle (400 us)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(f"Tacvel chain bench, {folder.name}, extracted HPF")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_chain: wrote {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
