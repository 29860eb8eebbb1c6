#!/usr/bin/env python3
"""Clock generator CPU figure."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel.cpu import CpuFileError, cpu_seconds  # noqa: E402

CYCLES = 50                  # the deck's 20 ms
CPU_FILE = "clockgen_cpu.txt"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("clockgen_post: error: give the run folder, or run this through signoff", file=sys.stderr)
        return 2
    try:
        seconds = cpu_seconds(folder / CPU_FILE)
    except CpuFileError as error:
        print(f"clockgen_post: error: {error}", file=sys.stderr)
        return 1
    print(f"clockgen_post: {seconds:.2f} CPU s for {CYCLES} cycles", file=sys.stderr)
    print(f"cpu_s_per_cycle = {seconds / CYCLES:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
