#!/usr/bin/env python3
"""Merge extracted transistor fingers and capacitor units."""

import re
import sys
from pathlib import Path

# name the summed parameters and the ones that must agree
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAP_MODEL = "cap_cmim"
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


def strip_size(area, perimeter):
    """Width and length of the rectangle with this area and perimeter."""
    half = perimeter / 2
    root = half * half - 4 * area
    if root < 0:
        raise MergeError(f"no rectangle has area {area:.4g} and perimeter {perimeter:.4g}")
    width = (half - root ** 0.5) / 2
    return width, half - width


def merge(text):
    """Return the netlist with parallel fingers as one device each, and the counts before and after.

    Parallel capacitor units become one strip with their total area and perimeter, as the schematic
    draws them, so the kit's model gives the same capacitance with one internal node in place of many.
    Units with both plates on one net (dummies) are dropped.
    """
    lines = join_lines(text)
    groups = {}
    order = []
    kept = []
    fingers = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Xx" and fields[3] == CAP_MODEL:
            name, top, bottom = fields[:3]
            parameters = dict(field.split("=", 1) for field in fields[4:])
            if top == bottom:
                continue
            width, length = value(parameters["w"]), value(parameters["l"])
            key = (CAP_MODEL, top, bottom)
            if key not in groups:
                groups[key] = {"name": name, "top": top, "bottom": bottom, "area": 0.0, "perimeter": 0.0}
                kept.append(key)
            groups[key]["area"] += width * length
            groups[key]["perimeter"] += 2 * (width + length)
        elif len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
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
        if item[0] == CAP_MODEL:
            width, length = strip_size(group["area"], group["perimeter"])
            result.append(f"{group['name']} {group['top']} {group['bottom']} {CAP_MODEL} "
                          f"w={width * 1e6:.4f}u l={length * 1e6:.4f}u")
            continue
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
