#!/usr/bin/env python3
"""Switch leakage bench

Every switch on an HPF summing node, on CF's floating plate or on a S/H hold node is simulated off at
its own node voltages. The switch sizes are read from the cells' netlist, so the bench follows the design.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

# Name the switches that touch high-impedance nodes
SWITCHES = {
    "hpf": ["XSrst_p", "XSc2b_p", "XSf_p"],
    "sh": ["XSaz_p", "XSout_p"],
}
ACROSS_V = 0.05


def device_cards(netlist_text):
    """Map (cell, instance) to its device line from a flat list of subcircuits."""
    cards = {}
    cell = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None:
            cards[(cell, words[0])] = line.split("$")[0].split()
    return cards


def switch_deck(header, cards, vdd):
    """One pair of devices for each switch: far terminal at +50 mV and at -50 mV from the node."""
    lines = ["* switch leakage", f".include {header}", f"Vnode node 0 {vdd / 2}"]
    names = []
    for cell, instances in SWITCHES.items():
        for instance in instances:
            card = cards.get((cell, instance))
            if card is None:
                raise SystemExit(f"switch_leakage: no device {instance} in cell {cell}")
            model, parameters = card[5], " ".join(card[6:])
            name = f"{cell}_{instance[2:].removesuffix('_p').lower()}"
            names.append(name)
            for side, offset in (("up", ACROSS_V), ("down", -ACROSS_V), ("level", 0.0)):
                lines.append(f"V{name}_{side} far_{name}_{side} 0 {vdd / 2 + offset}")
                lines.append(f"Vsense_{name}_{side} node sense_{name}_{side} 0")
                lines.append(f"X{name}_{side} far_{name}_{side} 0 sense_{name}_{side} 0 {model} {parameters}")
    lines += [".control", "op"]
    for name in names:
        for side in ("up", "down", "level"):
            lines.append(f"print i(vsense_{name}_{side})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cards = device_cards(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    deck, names = switch_deck(header, cards, vdd)
    (folder / "switch_leakage.sp").write_text(deck)
    print(f"switch_leakage: {len(names)} switches at node voltage {vdd / 2:.3f} V", file=sys.stderr)

    # simulate
    run = subprocess.run(["ngspice", "-b", "switch_leakage.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "switch_leakage.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise SystemExit("switch_leakage: ngspice failed, see switch_leakage.log")
    currents = {}
    for match in re.finditer(r"i\(vsense_(\w+)_(up|down|level)\)\s*=\s*(\S+)", run.stdout):
        currents[(match.group(1), match.group(2))] = float(match.group(3))

    # report each switch and the worst
    worst_conductance = worst_difference = 0.0
    for name in names:
        try:
            up, down, level = (currents[(name, side)] for side in ("up", "down", "level"))
        except KeyError:
            raise SystemExit(f"switch_leakage: no current for {name} in the log")
        conductance_ps = abs(up - level) / ACROSS_V * 1e12
        difference_pa = abs(up - down) * 1e12
        print(f"{name}_goff_ps = {conductance_ps:.6g}")
        print(f"{name}_leak_difference_pa = {difference_pa:.6g}")
        worst_conductance = max(worst_conductance, conductance_ps)
        worst_difference = max(worst_difference, difference_pa)
    print(f"goff_ps = {worst_conductance:.6g}")
    print(f"leak_difference_pa = {worst_difference:.6g}")


if __name__ == "__main__":
    main()
