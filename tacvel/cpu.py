"""CPU time of an ngspice run."""

import os
import re
from pathlib import Path


class CpuFileError(Exception):
    """A CPU file that is missing or garbled."""


def cpu_seconds(path):
    """User and system CPU seconds of the ngspice process whose /proc stat line the file holds.

    A deck writes the file as its last step with shell 'cat /proc/$$/stat > FILE', because ngspice 45's
    rusage reports wall time only.
    """
    path = Path(path)
    if not path.is_file():
        raise CpuFileError(f"{path}: file not found")
    match = re.fullmatch(r"(\d+) \((.*)\) (.*)", path.read_text().strip(), re.S)
    if not match or match.group(2) != "ngspice":
        raise CpuFileError(f"{path}: not the stat line of an ngspice process")
    # take utime and stime, fields 14 and 15 of the line
    fields = match.group(3).split()
    if len(fields) < 13 or not fields[11].isdigit() or not fields[12].isdigit():
        raise CpuFileError(f"{path}: no CPU times in fields 14 and 15")
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
