#!/usr/bin/env python3
"""Switch leakage bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

# Each high-impedance node pair as a small network of the devices on it, in each clock and chopper
# state. A network lists its devices, the nets that are the node on each side (by cell), and the level
# of every control net in each state where the node is not driven (CF's plate floats in ph2, the S/H
# hold nodes in ph1); any other net is held at the node voltage, a supply or an input pair's operating
# point. The states take equal time, so the mean of their side differences is the DC current that the
# node integrates. The summing node sum_p is the chopped OTA's inn; in state A (chop
# high, chop_inverted low) inn reaches gate_b, in state B gate_a, so the input pair's gate current
# changes side each cycle and averages out, as in the circuit.
NETWORKS = {
    "hpf_sum": {
        "devices": [("hpf", "XSc2b_p"), ("hpf", "XSc2b_n"), ("hpf", "XSrst_p"), ("hpf", "XSrst_n"),
                    ("ota_hpf", "XSinput_a_p"), ("ota_hpf", "XSinput_b_n"), ("ota_hpf", "XSinput_a_n"),
                    ("ota_hpf", "XSinput_b_p"), ("ota_hpf", "XMinput_a"), ("ota_hpf", "XMinput_b")],
        "node": {"p": [("hpf", "sum_p"), ("ota_hpf", "inn")], "n": [("hpf", "sum_n"), ("ota_hpf", "inp")]},
        "internal": [("ota_hpf", "gate_a"), ("ota_hpf", "gate_b")],
        "states": {
            "ph1_a": {"ph1_bar": "0", "rst": "0", "chop_inverted": "0", "chop_bar_inverted": "vdd"},
            "ph2_a": {"ph1_bar": "vdd", "rst": "0", "chop_inverted": "0", "chop_bar_inverted": "vdd"},
            "ph1_b": {"ph1_bar": "0", "rst": "0", "chop_inverted": "vdd", "chop_bar_inverted": "0"},
            "ph2_b": {"ph1_bar": "vdd", "rst": "0", "chop_inverted": "vdd", "chop_bar_inverted": "0"},
        },
    },
    "hpf_plate": {
        "devices": [("hpf", "XSf_p"), ("hpf", "XSf_n"), ("hpf", "XSrst_p"), ("hpf", "XSrst_n")],
        "node": {"p": [("hpf", "float_p")], "n": [("hpf", "float_n")]},
        "internal": [],
        "states": {"ph2": {"ph1": "0", "rst": "0"}},
    },
    "sh_hold": {
        "devices": [("sh", "XSaz_p"), ("sh", "XSaz_n"), ("ota_sh", "XMinn"), ("ota_sh", "XMinp")],
        "node": {"p": [("sh", "hold_p"), ("ota_sh", "inn")], "n": [("sh", "hold_n"), ("ota_sh", "inp")]},
        "internal": [],
        "states": {"ph1": {"ph2e": "0"}},
    },
    "sh_out": {
        "devices": [("sh", "XSout_p"), ("sh", "XSout_n")],
        "node": {"p": [("sh", "outp")], "n": [("sh", "outn")]},
        "internal": [],
        "states": {"ph2": {"ph1": "0"}},
    },
}

# Name the switches whose off-conductance is judged
SWITCHES = [("hpf", "XSrst_p", "sum_p"), ("hpf", "XSc2b_p", "sum_p"), ("hpf", "XSf_p", "float_p"),
            ("ota_hpf", "XSinput_a_n", "inn"), ("sh", "XSaz_p", "hold_p"), ("sh", "XSout_p", "outp")]
ACROSS_V = 0.05

# Take the drawn HPF's devices from its schematic.
# The extracted netlist is flat, with numbered devices; LVS matches it to these cards.
ROOT = Path(__file__).resolve().parents[1]
DRAWN_SCHEMATICS = {"hpf": ROOT / "cells" / "hpf.spice", "ota_hpf": ROOT / "cells" / "ota_hpf.spice"}

# Set an input pair's other terminals near their operating point: drain at the folding node, source at
# the tail.
FOLD_BELOW_VDD_V = 0.17
TAIL_BELOW_GATE_V = 0.3


class LeakageError(Exception):
    """A deck that cannot be made or read."""


def device_cards(netlist_text):
    """Map (cell, instance) to its device words from a flat list of subcircuits."""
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


def card_of(cards, cell, instance):
    card = cards.get((cell, instance))
    if card is None:
        raise LeakageError(f"no device {instance} in cell {cell}")
    if len(card) < 6 or not card[5].startswith("sg13_"):
        raise LeakageError(f"{cell} {instance} is not a MOS device card: {' '.join(card)}")
    return card


def terminal_levels(card, node_net, state, vdd, node_v, far_v):
    """Drain, gate, source and bulk voltages (or 'node') of one switch copy for the off-conductance."""
    drain, gate, source, bulk = card[1:5]
    positive = "pmos" in card[5]
    levels = []
    for role, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
        if net == node_net:
            levels.append("node")
        elif role == "g":
            high = (state == "on") != positive
            levels.append(vdd if high else 0.0)
        elif role == "b":
            levels.append(vdd if positive else 0.0)
        else:
            levels.append(far_v)
    if "node" not in levels:
        raise LeakageError(f"{' '.join(card[:5])} does not touch {node_net}")
    return levels


def device_lines(name, card, levels, sensed_net):
    """Sources for each fixed terminal and the device copy, its node terminals on the sensed net."""
    nets, lines = [], []
    for index, level in enumerate(levels):
        if level == "node":
            nets.append(sensed_net)
        else:
            nets.append(f"{name}_t{index}")
            lines.append(f"V{name}_t{index} {name}_t{index} 0 {level:.6g}")
    lines.append(f"X{name} {' '.join(nets)} {card[5]} {' '.join(card[6:])}")
    return lines


def network_lines(name, network, cards, vdd, node_v):
    """The network's devices wired as in the circuit, its control nets on sources, and the alter
    lines of each state."""
    sides = {(cell, net): side for side, nets in network["node"].items() for cell, net in nets}
    controls = {net for levels in network["states"].values() for net in levels}
    level_of = {"vdd": vdd, "0": 0.0}
    lines = [f"Vsense_{name}_{side} node sense_{name}_{side} 0" for side in ("p", "n")]
    fixed = {}
    for cell, instance in network["devices"]:
        card = card_of(cards, cell, instance)
        nets = []
        for net in card[1:5]:
            if (cell, net) in sides:
                nets.append(f"sense_{name}_{sides[(cell, net)]}")
            elif (cell, net) in network["internal"]:
                nets.append(f"{name}_{net}")
            elif net in controls:
                nets.append(f"{name}_{net}")
                fixed.setdefault(net, 0.0)
            elif net in ("vdda", "vddd"):
                nets.append(f"{name}_supply")
                fixed["supply"] = vdd
            elif net in ("vssa", "vssd", "0"):
                nets.append("0")
            elif net.startswith("fold"):
                nets.append(f"{name}_fold")
                fixed["fold"] = vdd - FOLD_BELOW_VDD_V
            elif net == "tail":
                nets.append(f"{name}_tail")
                fixed["tail"] = node_v - TAIL_BELOW_GATE_V
            else:
                nets.append(f"{name}_far")
                fixed["far"] = node_v
        lines.append(f"X{name}_{instance[1:].lower()}_{cell} {' '.join(nets)} {card[5]} {' '.join(card[6:])}")
    lines += [f"V{name}_{net} {name}_{net} 0 {level:.6g}" for net, level in fixed.items()]
    steps = {state: [f"alter v{name}_{net} = {level_of[level]:.6g}" for net, level in levels.items()]
             for state, levels in network["states"].items()}
    return lines, steps


def leakage_deck(header, cards, vdd):
    """Each network stepped through its states, and each judged switch off at +-50 mV."""
    node_v = vdd / 2
    lines = ["* switch leakage", f".include {header}", f"Vnode node 0 {node_v}"]
    all_steps = {}
    for name, network in NETWORKS.items():
        network_text, all_steps[name] = network_lines(name, network, cards, vdd, node_v)
        lines += network_text
    far_sources = []
    for cell, instance, net in SWITCHES:
        card = card_of(cards, cell, instance)
        group = f"off_{instance[2:].lower()}"
        lines.append(f"Vsense_{group} node sense_{group} 0")
        levels = terminal_levels(card, net, "off", vdd, node_v, node_v)
        lines += device_lines(group, card, levels, f"sense_{group}")
        far_sources += [f"v{group}_t{index}" for index in (0, 2) if levels[index] != "node"]

    # move each switch's far end by +-50 mV; one instance each, so its mismatch draw stays
    lines.append(".control")
    judged = []
    for side, offset in (("level", 0.0), ("up", ACROSS_V), ("down", -ACROSS_V)):
        lines += [f"alter {source} = {node_v + offset:.6g}" for source in far_sources]
        lines.append("op")
        for cell, instance, net in SWITCHES:
            group = f"off_{instance[2:].lower()}"
            lines += [f"let {group}_{side} = i(vsense_{group})", f"print {group}_{side}"]
            judged.append(f"{group}_{side}")

    # step every network through its states together: state k of each in the k-th operating point
    sensed = list(judged)
    for index in range(max(len(network["states"]) for network in NETWORKS.values())):
        for name, steps in all_steps.items():
            states = list(steps)
            if index < len(states):
                lines += steps[states[index]]
        lines.append("op")
        for name, steps in all_steps.items():
            states = list(steps)
            if index < len(states):
                for side in ("p", "n"):
                    group = f"{name}_{states[index]}_{side}"
                    lines += [f"let {group} = i(vsense_{name}_{side})", f"print {group}"]
                    sensed.append(group)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sensed


def read_currents(log, sensed):
    currents = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        currents[match.group(1)] = float(match.group(2))
    missing = [group for group in sensed if group not in currents]
    if missing:
        raise LeakageError(f"no current for {', '.join(missing)} in the log")
    return currents


def figures(currents):
    """Each node's side difference in each state and its mean, each switch's off-conductance, the worst."""
    result = {}
    worst_difference = 0.0
    for node, network in NETWORKS.items():
        differences = []
        for state in network["states"]:
            result[f"{node}_{state}_current_pa"] = currents[f"{node}_{state}_p"] * 1e12
            differences.append((currents[f"{node}_{state}_p"] - currents[f"{node}_{state}_n"]) * 1e12)
            result[f"{node}_{state}_difference_pa"] = differences[-1]
        result[f"{node}_difference_pa"] = sum(differences) / len(differences)
        worst_difference = max(worst_difference, abs(result[f"{node}_difference_pa"]))
    worst_conductance = 0.0
    for _, instance, _ in SWITCHES:
        group = f"off_{instance[2:].lower()}"
        conductance_ps = abs(currents[f"{group}_up"] - currents[f"{group}_level"]) / ACROSS_V * 1e12
        result[f"{instance[2:].lower()}_goff_ps"] = conductance_ps
        worst_conductance = max(worst_conductance, conductance_ps)
    result["goff_ps"] = worst_conductance
    result["leak_difference_pa"] = worst_difference
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        cards = device_cards(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        for cell, path in DRAWN_SCHEMATICS.items():
            drawn = device_cards(path.read_text())
            cards.update({key: card for key, card in drawn.items() if key[0] == cell})
        deck, sensed = leakage_deck(header, cards, vdd)
    except (KeyError, OSError, LeakageError) as error:
        print(f"switch_leakage: error: {error}", file=sys.stderr)
        return 1
    (folder / "switch_leakage.sp").write_text(deck)
    print(f"switch_leakage: {len(sensed)} sensed nodes at {vdd / 2:.3f} V", file=sys.stderr)

    # simulate
    run = subprocess.run(["ngspice", "-b", "switch_leakage.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "switch_leakage.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I):
        print("switch_leakage: error: ngspice failed, see switch_leakage.log", file=sys.stderr)
        return 1
    try:
        values = figures(read_currents(run.stdout, sensed))
    except LeakageError as error:
        print(f"switch_leakage: error: {error}", file=sys.stderr)
        return 1

    # report each node and switch, then the worst
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
