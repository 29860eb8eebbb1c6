"""Bench clocks."""

import sys
from pathlib import Path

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


def test_committed_files_are_current(tmp_path, monkeypatch):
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


def test_clock_edges_at_their_instants():
    """clk rises at 0 and 400 us and falls at 200 us, 10 ns each, with no repeated time."""
    print("listing clk for two cycles")
    points = write_bench_clocks.vertices(0.0, 200e-6, cycles=2)[1:]
    times = [time for time, _ in points]
    assert times == pytest.approx([0.0, 1e-8, 200e-6, 200.01e-6, 400e-6, 400.01e-6, 600e-6, 600.01e-6], abs=1e-15)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
