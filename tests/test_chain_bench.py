"""Chain bench runner."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import chain_bench  # noqa: E402
from test_posts import chain_case  # noqa: E402

# A stand-in for ngspice: it tells runs A, B and C apart by the deck's input_on and pair_on, logs its start
# and end, and, as $FAKE_NGSPICE_A, _B or _C says, runs through (burning 0.4 CPU seconds and copying the
# prepared wave file), stops, prints an error or exits with code 3.
FAKE_NGSPICE = '''#!{python}
"""Fake ngspice."""
import json, os, shutil, sys, time
from pathlib import Path


def log(event):
    with open(os.environ["FAKE_NGSPICE_CALLS"], "a") as calls:
        calls.write(json.dumps({{"run": run, "event": event, "folder": os.getcwd(), "time": time.time()}}) + "\\n")


deck = Path(sys.argv[-1]).read_text()
run = "b" if ".param input_on=0" in deck else "c" if ".param pair_on=1" in deck else "a"
log("start")
mode = os.environ.get("FAKE_NGSPICE_" + run.upper(), "through")
print("Circuit: * Tacvel chain bench", flush=True)
if mode == "stop":
    time.sleep(0.2)
    print("doAnalyses: TRAN:  Timestep too small; time = 0.0123, timestep = 1.25e-16: trouble with node x",
          file=sys.stderr)
    print("tran simulation(s) aborted")
elif mode == "error":
    print("Error: unknown subckt: xdut")
elif mode == "exit":
    sys.exit(3)
else:
    while time.process_time() < 0.4:
        pass
    shutil.copy(Path(os.environ["FAKE_NGSPICE_WAVES"]) / run / "chain.txt", "chain.txt")
log("end")
'''


# composition

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* typ\n.param vdd=1.2\n.param vddd=1.2\n")
    return path


def test_compose_places_header_netlist_and_run_parameters(header):
    """Header and netlist come first, the run's parameters are set, and a header parameter is left to it."""
    print("composing a deck with input_on=0 and stop_cycles=320")
    deck = ("* title\n.include benches/include/clocks.inc\n.param vddd=1.8\n.param input_on=1\n"
            ".param stop_cycles=700\nVclk clock_source 0 pulse(0 1 0 10n 10n 190u 400u)\n"
            ".control\ntran 1u $&stop_time 0 2u\n.endc\n.end\n")
    text = chain_bench.compose(deck, header, "/run/cells.spice", {"input_on": 0, "stop_cycles": 320}).splitlines()
    assert text[:3] == ["* title", f".include {header}", ".include /run/cells.spice"]
    assert ".param input_on=0" in text and ".param stop_cycles=320" in text
    assert ".param input_on=1" not in text and ".param stop_cycles=700" not in text
    assert not any(line.startswith(".param vddd") for line in text)
    assert any(line.startswith("Vph1 ") for line in text)
    assert not any(line.startswith(".include benches") for line in text)
    assert "Vclk clock_source 0 pwl(" in text and not any(line.startswith("Vclk clock_source 0 pulse") for line in text)


def test_clock_lists_every_edge():
    """The clock of n cycles has its four vertices a cycle at the deck's pulse instants, in order."""
    print("listing the clock of 3 cycles")
    lines = chain_bench.clock_source(3)
    assert lines[0] == "Vclk clock_source 0 pwl(" and lines[-1] == "+ )"
    words = " ".join(line[2:] for line in lines[1:-1]).split()
    times = [float(word) for word in words[0::2]]
    levels = words[1::2]
    assert len(times) == 1 + 4 * 4
    assert times[:5] == [0, 10e-9, 200e-6, 200.01e-6, 400e-6]
    assert abs(times[-4] - (3 * 400e-6 + 10e-9)) < 1e-15
    assert levels[:5] == ["0", "{vddd}", "{vddd}", "0", "0"]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_compose_fails_without_clock(header):
    """A deck without its Vclk source fails the composition."""
    print("composing a deck without Vclk")
    deck = "* title\n.param input_on=1\n.param stop_cycles=700\n"
    with pytest.raises(chain_bench.BenchError, match="Vclk"):
        chain_bench.compose(deck, header, "cells.spice", {"input_on": 1, "stop_cycles": 700})


def test_compose_every_run_of_the_chain_deck(header):
    """The chain deck composes for runs A, B and C, with the sequencer in place and the kit's cells by path."""
    for run in chain_bench.RUNS:
        print(f"composing run {run.name} of benches/chain.sp")
        text = chain_bench.compose(chain_bench.DECK.read_text(), header, "cells.spice", run.parameters)
        lines = text.splitlines()
        for name, value in run.parameters.items():
            assert f".param {name}={value}" in lines
        assert any(line.startswith("Asequencer ") for line in lines)
        cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        assert f".include {cells}" in lines
        assert "tran 10u $&stop_time 0 1u uic" in lines
        assert len([line for line in lines if line.startswith("+ ") and "{vddd}" in line]) > run.stop_cycles / 2


def test_compose_fails_on_missing_include(header):
    """A project include that does not exist fails the composition."""
    print("composing a deck with a missing include")
    deck = "* title\n.include benches/include/no_such_file.inc\n.param input_on=1\n.param stop_cycles=700\n"
    with pytest.raises(chain_bench.BenchError, match="missing include"):
        chain_bench.compose(deck, header, "cells.spice", {"input_on": 1, "stop_cycles": 700})


def test_compose_fails_without_run_parameter(header):
    """A deck without the .param that a run sets fails the composition."""
    print("composing a deck without .param stop_cycles")
    deck = "* title\n.param input_on=1\n"
    with pytest.raises(chain_bench.BenchError, match="stop_cycles"):
        chain_bench.compose(deck, header, "cells.spice", {"input_on": 1, "stop_cycles": 700})


# runs

@pytest.fixture
def bench(tmp_path):
    """A sign-off run folder, a fake ngspice first on PATH, and the environment that signoff gives."""
    folder, programs, waves, start_up = (tmp_path / name for name in ("run", "bin", "waves", "init"))
    for path in (folder, programs, waves, start_up):
        path.mkdir()
    (folder / "header.spice").write_text("* typ\n.param vdd=1.2\n.param vddd=1.2\n")
    (folder / "cells.spice").write_text("* cells\n")
    (start_up / ".spiceinit").write_text("set num_threads=1\n")
    fake = programs / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    chain_case(waves)
    environment = os.environ | {
        "PATH": f"{programs}{os.pathsep}{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SPICE_USERINIT_DIR": str(start_up), "FAKE_NGSPICE_WAVES": str(waves),
        "FAKE_NGSPICE_CALLS": str(tmp_path / "calls.jsonl")}
    return folder, environment, tmp_path / "calls.jsonl"


def run_bench(environment, **modes):
    environment = environment | {f"FAKE_NGSPICE_{run.upper()}": mode for run, mode in modes.items()}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "chain_bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    print(result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def read_calls(path, event="start"):
    return [call for call in map(json.loads, path.read_text().splitlines()) if call["event"] == event] \
        if path.exists() else []


def test_runs_side_by_side_then_measure(bench):
    """The three runs start at once in their own folders, and the post script measures them."""
    print("running A, B and C through a fake ngspice")
    folder, environment, calls_path = bench
    result, figures = run_bench(environment)
    assert result.returncode == 0, result.stderr
    starts = {call["run"]: call for call in read_calls(calls_path)}
    ends = {call["run"]: call for call in read_calls(calls_path, "end")}
    assert len(read_calls(calls_path)) == 3 and sorted(starts) == sorted(ends) == ["a", "b", "c"]
    for run in ("a", "b", "c"):
        assert starts[run]["folder"] == str(folder / run)
        assert all(starts[run]["time"] < ends[other]["time"] for other in ("a", "b", "c"))
    for run in ("a", "b", "c"):
        assert "Circuit: * Tacvel chain bench" in (folder / run / "run.log").read_text()
        assert (folder / run / "run.sp").read_text().startswith("* Tacvel chain bench\n")
    assert 0.4 <= figures["cpu_a_s_per_cycle"] * 430 < 2
    assert 0.4 <= figures["cpu_b_s_per_cycle"] * 320 < 2
    assert 0.4 <= figures["cpu_c_s_per_cycle"] * 450 < 2
    assert figures["gain_50hz_db"] == pytest.approx(20.0, abs=1e-3)
    assert len(figures) == 10


@pytest.mark.parametrize("stopped, other", [("a", "b"), ("b", "a"), ("c", "a")])
def test_stopped_run_fails_without_second_attempt(bench, stopped, other):
    """A run that stops fails the bench, naming the run and the time, and nothing runs again."""
    print(f"stopping run {stopped.upper()}")
    folder, environment, calls_path = bench
    result, figures = run_bench(environment, **{stopped: "stop", other: "through"})
    assert result.returncode != 0
    assert f"run {stopped.upper()} stopped at 0.0123 s (cycle 30.8)" in result.stderr
    assert figures == {}
    runs = [call["run"] for call in read_calls(calls_path)]
    assert runs.count(stopped) == 1 and len(runs) <= 3
    assert "chain_post" not in result.stderr


@pytest.mark.parametrize("mode, message", [("error", "run B printed an ngspice error: Error: unknown subckt"),
                                           ("exit", "run B: ngspice exited with code 3")])
def test_failed_run_fails(bench, mode, message):
    """A run that prints an ngspice error or exits non-zero fails the bench."""
    print(f"failing run B by '{mode}'")
    folder, environment, calls_path = bench
    result, figures = run_bench(environment, b=mode)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}
    assert [call["run"] for call in read_calls(calls_path)].count("b") == 1


def test_fails_without_one_thread_start_up_file(bench):
    """Without signoff's start-up file the bench fails before starting ngspice."""
    print("running without $SPICE_USERINIT_DIR")
    folder, environment, calls_path = bench
    del environment["SPICE_USERINIT_DIR"]
    result, figures = run_bench(environment)
    assert result.returncode != 0
    assert "SPICE_USERINIT_DIR" in result.stderr
    assert read_calls(calls_path) == []
