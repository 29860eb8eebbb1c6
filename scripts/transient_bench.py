#!/usr/bin/env python3
"""Run a transient deck with the sign-off header and netlist, then its post script.

ngspice with the kit's PSP models can stop with "Timestep too small" at a clock edge, at a point that
moves with the step pattern. A stopped run is retried with another maximum step, at most five times; each
attempt is logged, and a deck that never runs through fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAXIMUM_STEPS = ("2u", "1u", "0.5u", "1.5u", "0.7u", "3u")
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")
FAILED = re.compile(r"^\s*(Error|Fatal)\b|no such command|Unable to open", re.M)


def say(message):
    print(f"transient_bench: {message}", file=sys.stderr, flush=True)


def inline(lines):
    """Lines with the project's own includes written in place and environment variables expanded."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(os.path.expandvars(words[1].strip("'\"")))
            if not path.is_absolute():
                out += inline((ROOT / path).read_text().splitlines())
                continue
            line = f".include {path}"
        out.append(line)
    return out


def compose(deck_path, header, netlist, maximum_step):
    """The deck with the sign-off header and cells, its includes in place and its step set.

    A .param that the header sets (a corner parameter or an --at value) is left to the header.
    """
    lines = deck_path.read_text().splitlines()
    given = set(re.findall(r"^\.param\s+(\w+)\s*=", Path(header).read_text(), re.M | re.I))
    lines = [line for line in lines
             if not (match := re.match(r"\.param\s+(\w+)\s*=", line, re.I)) or match.group(1) not in given]
    body = [re.sub(r"^(tran\s+\S+\s+\S+\s+0\s+)\S+$", rf"\g<1>{maximum_step}", line)
            for line in inline(lines[1:])]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def main(argv):
    if len(argv) < 3:
        say("usage: transient_bench.py DECK POST_SCRIPT")
        return 2
    deck_path, post = ROOT / argv[1], ROOT / argv[2]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    environment = os.environ | {"ROOT": str(ROOT)}

    # run, retrying a stopped transient with a smaller step
    for attempt, maximum_step in enumerate(MAXIMUM_STEPS, 1):
        (folder / "run.sp").write_text(compose(deck_path, header, netlist, maximum_step))
        say(f"attempt {attempt}: {deck_path.name} with a maximum step of {maximum_step}")
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"run.{attempt}.log").write_text(log)
        if not STOPPED.search(log):
            if FAILED.search(log) or run.returncode != 0:
                say(f"ngspice error, see run.{attempt}.log")
                return 1
            break
        stop = re.search(r"Timestep too small; time = (\S+)", log)
        say(f"attempt {attempt} stopped at {stop.group(1) if stop else 'an unknown time'} s")
    else:
        say("every attempt stopped; no figure")
        return 1

    # measure
    result = subprocess.run([sys.executable, str(post), str(folder)], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    sys.stdout.write(result.stdout)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
