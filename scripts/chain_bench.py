#!/usr/bin/env python3
"""Chain bench runner."""

import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chain.sp"
POST = ROOT / "scripts" / "chain_post.py"


@dataclasses.dataclass(frozen=True)
class Run:
    """One ngspice run of the chain deck, in the folder named after it."""

    name: str
    input_on: int
    tone_on: int
    pair_on: int
    stop_cycles: int

    @property
    def folder_name(self):
        return self.name.lower()

    @property
    def parameters(self):
        return {"input_on": self.input_on, "tone_on": self.tone_on, "pair_on": self.pair_on,
                "stop_cycles": self.stop_cycles}


# define the runs and the clock period
# The tones of the first cut's one long run go in two runs from wake, so no run is longer than 450 cycles.
RUNS = (Run("A", input_on=1, tone_on=1, pair_on=0, stop_cycles=430),
        Run("B", input_on=0, tone_on=0, pair_on=0, stop_cycles=320),
        Run("C", input_on=1, tone_on=0, pair_on=1, stop_cycles=450))
PERIOD_S = 400e-6
PRIORITY = -5  # nice value of every run

# recognise a stopped or failed run
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")
STOP_TIME = re.compile(r"Timestep too small; time = ([-+.\deE]+)")
FAILED = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|interrupted due to error|no such command"
                    r"|is not a valid .* line, ignored|^Undefined parameter|Unable to open"
                    r"|^Too (?:few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    """A deck that cannot be composed or a run that gives no figures."""


def say(message):
    print(f"chain_bench: {message}", file=sys.stderr, flush=True)


def inline(lines):
    """Lines with the project's own includes written in place and environment variables expanded."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(os.path.expandvars(words[1].strip("'\"")))
            if not path.is_absolute():
                if not (ROOT / path).is_file():
                    raise BenchError(f"missing include {path}")
                out += inline((ROOT / path).read_text().splitlines())
                continue
            line = f".include {path}"
        out.append(line)
    return out


def set_parameter(lines, name, value):
    """Lines with the one .param NAME line set to value."""
    pattern = re.compile(rf"\.param\s+{name}\s*=", re.I)
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} lines '.param {name}=', expected one")
    lines = list(lines)
    lines[found[0]] = f".param {name}={value}"
    return lines


def clock_source(cycles, period=PERIOD_S, edge=10e-9):
    """The clock as a piecewise-linear source with every edge of the run listed, continuation lines included.

    It follows the deck's pulse: each cycle rises from 0 to vddd in the first 10 ns and falls in the 10 ns
    after half a period.
    """
    vertices = ["0 0"]
    for cycle in range(cycles + 1):
        start = cycle * period
        vertices += [f"{start + edge:.12g} {{vddd}}", f"{start + period / 2:.12g} {{vddd}}",
                     f"{start + period / 2 + edge:.12g} 0", f"{start + period:.12g} 0"]
    lines = ["Vclk clock_source 0 pwl("]
    for index in range(0, len(vertices), 8):
        lines.append("+ " + " ".join(vertices[index:index + 8]))
    lines.append("+ )")
    return lines


def set_clock(lines, cycles):
    """Lines with the one Vclk source replaced by the listed clock."""
    found = [index for index, line in enumerate(lines) if re.match(r"Vclk\s", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} Vclk sources, expected one")
    return lines[:found[0]] + clock_source(cycles) + lines[found[0] + 1:]


def compose(deck_text, header, netlist, parameters):
    """The deck with the sign-off header and cells first, its includes in place and the run's parameters set.

    A .param that the header sets (a corner parameter or an --at value) is left to the header.
    """
    title, *body = deck_text.splitlines()
    given = set(re.findall(r"^\.param\s+(\w+)\s*=", Path(header).read_text(), re.M | re.I))
    body = [line for line in inline(body)
            if not (match := re.match(r"\.param\s+(\w+)\s*=", line, re.I)) or match.group(1) not in given]
    for name, value in parameters.items():
        body = set_parameter(body, name, value)
    body = set_clock(body, parameters["stop_cycles"])
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def check_start_up_file(environment):
    """Fail unless ngspice will read a start-up file that sets one thread.

    ngspice reads .spiceinit from its working folder if there is one, else from $SPICE_USERINIT_DIR, where
    signoff writes its own. The run folders hold none, so every run takes signoff's.
    """
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        raise BenchError("$SPICE_USERINIT_DIR is not set, so ngspice would run without signoff's .spiceinit")
    start_up = Path(folder) / ".spiceinit"
    if not start_up.is_file() or not re.search(r"^set num_threads=1$", start_up.read_text(), re.M):
        raise BenchError(f"{start_up} does not set num_threads=1")


def verdict(run, log_text, exit_code):
    """None for a run that went through, else a one-line reason."""
    if stopped := STOPPED.search(log_text):
        if stop := STOP_TIME.search(log_text):
            seconds = float(stop.group(1))
            return (f"run {run.name} stopped at {seconds:.6g} s (cycle {seconds / PERIOD_S:.1f}):"
                    f" Timestep too small; see {run.folder_name}/run.log")
        return f"run {run.name} stopped: {stopped.group(0)}; see {run.folder_name}/run.log"
    if failure := FAILED.search(log_text):
        line = log_text[failure.start():].splitlines()[0].strip()[:160]
        return f"run {run.name} printed an ngspice error: {line}; see {run.folder_name}/run.log"
    if exit_code != 0:
        return f"run {run.name}: ngspice exited with code {exit_code}; see {run.folder_name}/run.log"
    return None


def start(run, folder, environment):
    """Start one ngspice run in its folder, logging to run.log."""
    with open(folder / "run.log", "wb") as log:
        # Line-buffered stdout keeps a stderr message from landing inside a printed line.
        try:
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"run {run.name} did not start: {error}") from None
    stimulus = ("20 mV, 50 Hz tone" if run.tone_on else "20 mV, 20 Hz and 200 Hz tones" if run.pair_on
                else "20 mV" if run.input_on else "0 V")
    say(f"run {run.name} started: {run.stop_cycles} cycles, input {stimulus},"
        f" process {process.pid}, in {folder}")
    raise_priority(run, process)
    return process


def raise_priority(run, process):
    """Put the run ahead of the shorter benches that share the cores.

    Runs A and C are the longest simulations of the sign-off, so they set the wall time. Only a privileged user may
    raise a priority; elsewhere the run keeps the default one, which changes no figure.
    """
    try:
        os.setpriority(os.PRIO_PROCESS, process.pid, PRIORITY)
    except OSError as error:
        say(f"run {run.name} keeps the default priority: {error.strerror}")
        return
    say(f"run {run.name} runs at priority {PRIORITY}")


def wait_for_all(started):
    """Wait for every started run; return {run: CPU seconds} and the first failure, or None.

    started holds (run, folder, process, start time) for each run. A failed run stops the others,
    which can no longer give figures.
    """
    waiting = {process.pid: (run, folder, process, start_time) for run, folder, process, start_time in started}
    cpu_seconds, failure = {}, None
    while waiting:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in waiting:
            continue
        run, folder, process, start_time = waiting.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu_seconds[run] = usage.ru_utime + usage.ru_stime
        say(f"run {run.name} ended with code {process.returncode} after {time.monotonic() - start_time:.0f} s,"
            f" {cpu_seconds[run]:.1f} CPU s")
        if failure:
            continue
        failure = verdict(run, (folder / "run.log").read_text(errors="replace"), process.returncode)
        if failure:
            for other_run, _, other_process, _ in waiting.values():
                say(f"stopping run {other_run.name}, since run {run.name} failed")
                other_process.kill()
    return cpu_seconds, failure


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        say(f"${error.args[0]} is not set; run this bench through signoff")
        return 2
    environment = os.environ | {"ROOT": str(ROOT)}

    started = []
    try:
        # write each run's deck
        check_start_up_file(environment)
        deck_text = DECK.read_text()
        for run in RUNS:
            (folder / run.folder_name).mkdir(exist_ok=True)
            (folder / run.folder_name / "run.sp").write_text(compose(deck_text, header, netlist, run.parameters))
            say(f"wrote {run.folder_name}/run.sp")

        # start every run at once, each on one thread
        for run in RUNS:
            started.append((run, folder / run.folder_name, start(run, folder / run.folder_name, environment),
                            time.monotonic()))
        cpu_seconds, failure = wait_for_all(started)
    except BenchError as error:
        say(f"error: {error}")
        for _, _, process, _ in started:
            process.kill()
        return 1
    if failure:
        say(failure)
        return 1

    # print each run's CPU time per cycle
    for run in RUNS:
        print(f"cpu_{run.folder_name}_s_per_cycle = {cpu_seconds[run] / run.stop_cycles:.4g}", flush=True)

    # measure the runs
    say("measuring the runs")
    result = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    sys.stdout.write(result.stdout)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
