"""Bench clocks."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import write_bench_clocks  # noqa: E402


def test_phase_edges_at_their_instants():
    """ph1 of 2 cycles rises at 1 us and 401 us and falls at 199 us and 599 us, 10 ns each."""
    print("listing ph1 for two cycles")
    points = write_bench_clocks.vertices(1e-6, 199e-6, cycles=2)
    times = [time for time, _ in points]
    assert times == pytest.approx([0.0, 1e-6, 1.01e-6, 199e-6, 199.01e-6, 401e-6, 401.01e-6, 599e-6, 599.01e-6],
                                  abs=1e-15)
    assert [level for _, level in points] == ["0", "0", "{vddd}", "{vddd}", "0", "0", "{vddd}", "{vddd}", "0"]


def test_phases_never_overlap():
    """ph1 and ph2 are never high together, and each early phase falls 0.5 us before its phase."""
    print("checking the non-overlap of the bench phases")
    phases = {name: (rise, fall) for name, rise, fall in write_bench_clocks.PHASES}
    assert phases["ph1"][1] + write_bench_clocks.EDGE_S < phases["ph2"][0]
    assert phases["ph2"][1] + write_bench_clocks.EDGE_S < write_bench_clocks.PERIOD_S + phases["ph1"][0]
    assert abs(phases["ph1"][1] - phases["ph1e"][1] - 0.5e-6) < 1e-12
    assert abs(phases["ph2"][1] - phases["ph2e"][1] - 0.5e-6) < 1e-12


def test_chopper_lines_alternate():
    """chop is high in cycle 0 and chop_bar in cycle 1; each line falls at 399.04 us of its cycle."""
    print("listing chop and chop_bar for three cycles")
    chop = write_bench_clocks.chopper_vertices(True, cycles=3)
    chop_bar = write_bench_clocks.chopper_vertices(False, cycles=3)
    assert [time for time, _ in chop] == pytest.approx([0.0, 399.04e-6, 399.05e-6, 799.08e-6, 799.09e-6],
                                                       abs=1e-15)
    assert [level for _, level in chop] == ["{vddd}", "{vddd}", "0", "0", "{vddd}"]
    assert [time for time, _ in chop_bar] == pytest.approx([0.0, 399.08e-6, 399.09e-6, 799.04e-6, 799.05e-6],
                                                           abs=1e-15)
    assert [level for _, level in chop_bar] == ["0", "0", "{vddd}", "{vddd}", "0"]


def level_at(points, time):
    """The level of a piecewise-linear list at a time, with {vddd} as 1."""
    times = [point for point, _ in points]
    levels = [1.0 if level == "{vddd}" else 0.0 for _, level in points]
    return float(np.interp(time, times, levels))


def test_chopper_never_high_together_and_toggles_in_the_gap():
    """The lines are never both above half, both are low for 30 ns, and each toggle lies after ph2's fall
    and before ph1e's rise."""
    print("sampling the chopper lines every nanosecond around each toggle")
    chop = write_bench_clocks.chopper_vertices(True, cycles=6)
    chop_bar = write_bench_clocks.chopper_vertices(False, cycles=6)
    phases = {name: (rise, fall) for name, rise, fall in write_bench_clocks.PHASES}
    period, edge = write_bench_clocks.PERIOD_S, write_bench_clocks.EDGE_S
    for cycle in range(5):
        start = cycle * period
        times = start + np.arange(398e-6, 402e-6, 1e-9)
        high = [(level_at(chop, time), level_at(chop_bar, time)) for time in times]
        assert all(min(pair) <= 0.5 for pair in high)
        both_low = sum(1e-9 for pair in high if max(pair) == 0.0)
        assert both_low == pytest.approx(30e-9, abs=2e-9)
        assert write_bench_clocks.CHOP_FALL_S > phases["ph2"][1] + edge
        assert write_bench_clocks.CHOP_RISE_S + edge < period + phases["ph1e"][0]
        assert level_at(chop, start + 100e-6) == (1.0 if cycle % 2 == 0 else 0.0)


def test_clock_edges():
    """clk rises in the first 10 ns of each cycle and falls at half the period."""
    print("listing clk for one cycle")
    points = write_bench_clocks.clock_vertices(cycles=1)
    assert [time for time, _ in points] == pytest.approx([0.0, 10e-9, 200e-6, 200.01e-6, 400e-6, 400.01e-6,
                                                          600e-6, 600.01e-6, 800e-6], abs=1e-15)


def test_committed_file_is_current(tmp_path, monkeypatch):
    """benches/include/clocks.inc and clk.inc are exactly what the script writes."""
    print("regenerating the bench clocks and comparing with the committed files")
    committed = write_bench_clocks.OUTPUT.read_text()
    committed_clock = write_bench_clocks.CLOCK_OUTPUT.read_text()
    monkeypatch.setattr(write_bench_clocks, "OUTPUT", tmp_path / "clocks.inc")
    monkeypatch.setattr(write_bench_clocks, "CLOCK_OUTPUT", tmp_path / "clk.inc")
    monkeypatch.setattr(write_bench_clocks, "ROOT", tmp_path)
    write_bench_clocks.main()
    assert (tmp_path / "clocks.inc").read_text() == committed
    assert (tmp_path / "clk.inc").read_text() == committed_clock
