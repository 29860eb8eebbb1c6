"""Wave files and per-cycle sampling."""

import math
from pathlib import Path

import numpy as np

PERIOD_S = 400e-6
SAMPLE_DELAY_S = 195e-6


class WaveError(Exception):
    """A wave file that is missing, garbled or too short for what is asked of it."""


class Waves(dict):
    """Columns of one wave file by name, with the file they came from."""

    def __init__(self, source, columns):
        super().__init__(columns)
        self.source = str(source)

    @property
    def scale(self):
        return next(iter(self.values()))


def read_waves(path, columns=(), scale="time", tie=0.0):
    """Read an ngspice wrdata file into Waves, a dict of name -> numpy array.

    The file is written with `set wr_singlescale` and `set wr_vecnames`: one header line of
    names, the first being `scale`, then one row of floats per point. Every name in
    `columns` must be present and the scale must rise strictly. Anything else raises
    WaveError with the file name and the problem.

    A row whose scale repeats the last kept row's to within `tie` is dropped. After about
    0.5 s ngspice can cut its step at a breakpoint below the resolution of a double and
    write the same time twice.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: file not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None

    # find the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveError(f"{path}: empty file")
    header_line, names = numbered[0]
    if names[0] != scale:
        raise WaveError(f"{path}: line {header_line}: first column is '{names[0]}', expected '{scale}'")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: line {header_line}: repeated column name")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: missing column {', '.join(repr(name) for name in missing)}"
                        f" (found {' '.join(names)})")

    # parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {number}: {len(fields)} values, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}: line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}: line {number}: value is not finite")
        rows.append(row)
    if not rows:
        raise WaveError(f"{path}: header but no data rows")
    table = np.array(rows)

    # drop repeated points
    if tie > 0:
        keep, last = np.ones(len(table), dtype=bool), table[0, 0]
        for index in range(1, len(table)):
            if 0 <= last - table[index, 0] <= tie:
                keep[index] = False
            else:
                last = table[index, 0]
        table = table[keep]

    # check the scale rises
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}: {scale} does not increase at data row {bad + 1}"
                        f" ({table[bad - 1, 0]:.9g} then {table[bad, 0]:.9g})")
    return Waves(path, {name: table[:, index] for index, name in enumerate(names)})


def signal_values(waves, signal):
    """A column by name, or an array of the file's length."""
    if isinstance(signal, str):
        if signal not in waves:
            raise WaveError(f"{waves.source}: missing column '{signal}'")
        return waves[signal]
    values = np.asarray(signal, dtype=float)
    if values.shape != waves.scale.shape:
        raise WaveError(f"{waves.source}: signal has {values.size} points, file has {waves.scale.size}")
    return values


def sample_times(first, stop, period=PERIOD_S, delay=SAMPLE_DELAY_S):
    """Sample instants k*period + delay of cycles k = first .. stop-1."""
    return np.arange(first, stop) * period + delay


def cycle_samples(waves, signal, first, stop, period=PERIOD_S, delay=SAMPLE_DELAY_S):
    """One sample per cycle for cycles k = first .. stop-1 (stop excluded).

    Cycle k starts at k*period (clk rising) and is sampled at k*period + delay, the end of
    ph1, by linear interpolation. A sample instant outside the data raises WaveError.
    """
    time = waves.scale
    values = signal_values(waves, signal)
    instants = sample_times(first, stop, period, delay)
    if instants.size == 0:
        raise WaveError(f"{waves.source}: no cycles in {first} .. {stop - 1}")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise WaveError(f"{waves.source}: samples of cycles {first} .. {stop - 1} need"
                        f" {instants[0]:.6g} s to {instants[-1]:.6g} s, data cover"
                        f" {time[0]:.6g} s to {time[-1]:.6g} s")
    return np.interp(instants, time, values)


def cycle_mean(waves, signal, first, stop, period=PERIOD_S):
    """Time average of a signal over cycles first .. stop-1, that is over [first*T, stop*T).

    The interval ends where cycle `stop` begins, so cycles 10..20 are ten whole cycles and do
    not reach into cycle 20. The signal is integrated by the trapezoidal rule on the file's
    own points, with both ends interpolated.
    """
    time = waves.scale
    values = signal_values(waves, signal)
    start, end = first * period, stop * period
    if stop <= first:
        raise WaveError(f"{waves.source}: no cycles in {first} .. {stop - 1}")
    if start < time[0] or end > time[-1]:
        raise WaveError(f"{waves.source}: cycles {first} .. {stop - 1} need {start:.6g} s to"
                        f" {end:.6g} s, data cover {time[0]:.6g} s to {time[-1]:.6g} s")

    # integrate between the interpolated ends
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    heights = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return np.trapezoid(heights, points) / (end - start)
