#!/usr/bin/env python3
"""Merge extracted transistor fingers."""

import re
import sys
from pathlib import Path

# name the summed parameters and the ones that must agree
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnum]?)$")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def join_lines(text):
    """Undo SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Return the netlist with parallel fingers as one device each, and the counts before and after."""
    lines = join_lines(text)
    groups = {}
    order = []
    kept = []
    fingers = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            fingers += 1
            name, drain, gate, source, bulk, model = fields[:6]
            parameters = dict(field.split("=", 1) for field in fields[6:])
            if "l" not in parameters or "w" not in parameters:
                raise MergeError(f"{name} has no w or l")
            key = (model, gate, bulk, frozenset((drain, source)), parameters["l"])
            if key not in groups:
                groups[key] = {"name": name, "pins": (drain, gate, source, bulk), "model": model,
                               "parameters": parameters, "sums": {p: 0.0 for p in SUMMED}, "ng": 0}
                order.append(key)
                kept.append(key)
            group = groups[key]

            # add this finger, turned to the group's drain
            turned = drain != group["pins"][0]
            for parameter in SUMMED:
                source_name = SWAPPED.get(parameter, parameter) if turned else parameter
                if source_name in parameters:
                    group["sums"][parameter] += value(parameters[source_name])
            group["ng"] += int(parameters.get("ng", "1"))
        else:
            kept.append(line)

    # write each group where its first finger stood
    result = []
    for item in kept:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        parameters = dict(group["parameters"])
        for parameter in SUMMED:
            if parameter in parameters:
                parameters[parameter] = f"{group['sums'][parameter]:.6g}"
        parameters["ng"] = str(group["ng"])
        drain, gate, source, bulk = group["pins"]
        words = [group["name"], drain, gate, source, bulk, group["model"]]
        words += [f"{key}={parameters[key]}" for key in parameters]
        result.append(" ".join(words))
    return "\n".join(result) + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED_SPICE MERGED_SPICE", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors, wrote {target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
