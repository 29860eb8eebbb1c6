"""Switch leakage bench: its deck and its figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import switch_leakage  # noqa: E402

CELLS = ("hpf", "ota_hpf", "sh", "ota_sh")


def netlist():
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)


def deck():
    cards = switch_leakage.device_cards(netlist())
    return switch_leakage.leakage_deck("header.spice", cards, 1.2)


def test_places_each_device_once_a_network():
    print("building the deck from the cells and counting each network's devices")
    text, _ = deck()
    for name, network in switch_leakage.NETWORKS.items():
        for cell, instance in network["devices"]:
            assert text.count(f"X{name}_{instance[1:].lower()}_{cell} ") == 1


def test_input_pair_reaches_the_summing_nodes_only_through_the_chopper():
    print("checking that each input pair gate is an inner net of the summing-node network")
    text, _ = deck()
    pair = [line for line in text.splitlines() if line.startswith("Xhpf_sum_minput_a_")][0]
    assert pair.split()[2] == "hpf_sum_gate_a"
    switch = [line for line in text.splitlines() if line.startswith("Xhpf_sum_sinput_a_p_")][0]
    assert switch.split()[1:4] == ["hpf_sum_gate_a", "hpf_sum_chop_inverted", "sense_hpf_sum_n"]


def test_steps_every_state_and_reads_both_sides():
    print("listing the operating points and the currents read after each")
    text, sensed = deck()
    assert text.count("\nop\n") == 3 + 4
    for state in ("ph1_a", "ph2_a", "ph1_b", "ph2_b"):
        assert f"hpf_sum_{state}_p" in sensed and f"hpf_sum_{state}_n" in sensed
    assert "alter vhpf_sum_chop_inverted = 1.2" in text


def test_mean_difference_over_the_states():
    print("computing figures from made-up currents")
    currents = {}
    for name, network in switch_leakage.NETWORKS.items():
        for index, state in enumerate(network["states"]):
            currents[f"{name}_{state}_p"] = 20e-12 + (1e-12 if index % 2 == 0 else -1e-12)
            currents[f"{name}_{state}_n"] = 20e-12
    for _, instance, _ in switch_leakage.SWITCHES:
        group = f"off_{instance[2:].lower()}"
        currents.update({f"{group}_level": 0.0, f"{group}_up": 5e-15, f"{group}_down": -5e-15})
    values = switch_leakage.figures(currents)
    assert values["hpf_sum_difference_pa"] == pytest.approx(0.0, abs=1e-9)
    assert values["hpf_sum_ph1_a_difference_pa"] == pytest.approx(1.0)
    assert values["sh_hold_difference_pa"] == pytest.approx(1.0)
    assert values["leak_difference_pa"] == pytest.approx(1.0)
    assert values["goff_ps"] == pytest.approx(0.1)


def test_missing_device_or_current_fails():
    cards = switch_leakage.device_cards(netlist().replace("XSc2b_p ", "XSother_p "))
    with pytest.raises(switch_leakage.LeakageError, match="no device XSc2b_p"):
        switch_leakage.leakage_deck("header.spice", cards, 1.2)
    with pytest.raises(switch_leakage.LeakageError, match="no current for"):
        switch_leakage.read_currents("off_rst_p_level = 1e-15\n", ["off_rst_p_level", "off_rst_p_up"])
