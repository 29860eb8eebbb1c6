#!/usr/bin/env python3
"""Crossing corner record."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

# name what a run log shows
STOP_LINE = re.compile(r"^doAnalyses: .*$", re.M)
TIMESTEP_STOP = re.compile(r'Timestep too small; time = ([-+0-9.eE]+), .*trouble with node "([^"]+)"')
FALLBACK = "Transient op started"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)
LOGS = ("run.log", "post.log")
PASSIVES = ("res", "cap", "hbt")


class RecordError(Exception):
    """A configuration or run folder that can't be read."""


def say(message):
    print(f"write_crossings: {message}", file=sys.stderr, flush=True)


def read_config(path):
    """Corners and rows of a crossing configuration."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise RecordError(f"{path}: no [[corner]] or no [[spec]] entries")
    return corners, rows


def read_values(path):
    """Values of each row at each corner, from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                values.setdefault((line["row"], line["where"]), []).append(float(line["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    return values


def read_verdict(path):
    """Verdict of the run, from signoff's report.json."""
    try:
        return json.loads(Path(path).read_text())["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"{path}: {error}") from error


def read_run(folder):
    """Stop message, operating-point fallbacks and printed figures of one run; None where it has no log."""
    if not (folder / "run.log").is_file():
        return None
    text = (folder / "run.log").read_text(errors="replace")

    # collect the printed figures
    printed = {}
    for name in LOGS:
        if (folder / name).is_file():
            for match in PRINTED.finditer((folder / name).read_text(errors="replace")):
                printed.setdefault(match.group(1), []).append(float(match.group(2)))

    # name the stop
    stop = None
    match = STOP_LINE.search(text)
    if match:
        timestep = TIMESTEP_STOP.search(match.group(0))
        if timestep:
            milliseconds = 1e3 * float(timestep.group(1))
            stop = f'stopped at {milliseconds:.3f} ms, "Timestep too small" at node {timestep.group(2)}'
        else:
            stop = f"stopped: {match.group(0).strip()}"
    return {"stop": stop, "fallbacks": text.count(FALLBACK), "printed": printed}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def margin(value, row):
    """Distance inside the limit, negative outside it."""
    inside = [value - row["min"]] if row.get("min") is not None else []
    inside += [row["max"] - value] if row.get("max") is not None else []
    return min(inside) if not math.isnan(value) else -math.inf


def corner_text(corner):
    passives = [corner.get(kind) for kind in PASSIVES]
    if all(kind is None for kind in passives):
        passive_text = "typical"
    elif len(set(passives)) == 1:
        passive_text = passives[0]
    else:
        passive_text = ", ".join(f"{kind} {value or 'typical'}" for kind, value in zip(PASSIVES, passives))
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passive_text} |"


def figure_cell(row, corner, values, runs):
    """Table cell of one row at one corner, and its judgement."""
    bench, figure = row["figure"].split(".", 1)
    run = runs.get((bench, corner))
    if run is None:
        return "no run", "stopped"
    if run["stop"]:
        return "stopped", "stopped"
    # take signoff's values, else what the run printed (values.csv leaves out a row that any corner lacks)
    found = values.get((row["name"], corner)) or run["printed"].get(figure)
    if not found:
        return "no value", "stopped"
    worst = min(found, key=lambda value: margin(value, row))
    if margin(worst, row) >= 0:
        return f"{worst:.4g}", "met"
    return f"{worst:.4g} (missed)", "missed"


def run_cell(run):
    if run is None:
        return "no run"
    words = run["stop"] or "ran"
    if run["fallbacks"]:
        words += f"; {run['fallbacks']} operating point(s) by transient fallback"
    return words


def record(config_path, folder, command, commit):
    """Text of runs/crossings.md."""
    # read the run
    corners, rows = read_config(config_path)
    names = [corner["name"] for corner in corners]
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    verdict = read_verdict(folder / "report.json")
    benches = sorted({row["figure"].split(".")[0] for row in rows})
    runs = {(bench, name): read_run(folder / "spec" / bench / name) for bench in benches for name in names}
    say(f"read {len(values)} values, {sum(run is not None for run in runs.values())} run logs, verdict {verdict}")

    # write the heading and the corners
    lines = [
        f"# Crossing corners; written by `make crossings` (scripts/write_crossings.py) from {folder}",
        "",
        "You run this once, outside CI: the shortest bench of each block at four corners that cross the",
        f"project's, on the schematic. Configuration: `{config_path}`.",
        "",
        f"Run: `{command}` on commit {commit}; verdict SIGNOFF {verdict}.",
        "",
        "| Corner | Transistors | vdd and vddd | Temperature | Resistors, capacitors, HBTs |",
        "|---|---|---|---|---|",
    ]
    lines += [corner_text(corner) for corner in corners]

    # write one line per row
    lines += [
        "",
        "## Figures",
        "",
        "| Row | Figure | " + " | ".join(names) + " | Limit | Result |",
        "|---|---|" + "---|" * len(names) + "---|---|",
    ]
    for row in rows:
        cells, judgements = zip(*(figure_cell(row, name, values, runs) for name in names))
        failed = [f"{judgement} at {name}" for name, judgement in zip(names, judgements) if judgement != "met"]
        result = "; ".join(failed) if failed else "met"
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {row['name']} | {row['figure']}{unit} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {result} |")

    # write one line per bench
    lines += [
        "",
        "## Runs",
        "",
        "| Bench | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for bench in benches:
        lines.append(f"| {bench} | " + " | ".join(run_cell(runs[(bench, name)]) for name in names) + " |")
    lines += [
        "",
        f"Each run's deck and log are in `{folder}/spec/BENCH/CORNER/`. A row missed or stopped here stands in",
        "`signoff/pending` as `crossings:spec:ROW`.",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the crossing-corner record from a signoff run.")
    parser.add_argument("config", help="crossing configuration, crossings/crossings.toml")
    parser.add_argument("folder", help="signoff's out folder of the run")
    parser.add_argument("output", help="record to write, runs/crossings.md")
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--commit", required=True, help="commit the run was made on")
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.config, arguments.folder, arguments.command, arguments.commit)
    except RecordError as error:
        say(f"error: {error}")
        return 1
    Path(arguments.output).write_text(text)
    say(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
