#!/usr/bin/env python3
"""Operating point check."""

import os
import sys
from pathlib import Path

# ngspice falls back to a transient operating point when gmin and source stepping both fail, and the
# AC analyses after it then linearise whatever state that left, with no error.
FALLBACK = "Transient op started"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("operating_point_check: error: give the run folder, or run this through signoff", file=sys.stderr)
        return 2
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        print(f"operating_point_check: error: {error}", file=sys.stderr)
        return 1
    count = text.count(FALLBACK)
    if count:
        print(f"operating_point_check: error: {log} has {count} operating points that did not converge",
              file=sys.stderr)
        return 1
    print(f"operating_point_check: every operating point in {log} converged", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
