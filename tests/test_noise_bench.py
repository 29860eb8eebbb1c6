"""Noise bench: its decks and the figures it reads."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_bench  # noqa: E402
from chain_bench import BenchError  # noqa: E402

UNCHOPPED = ".subckt ota_hpf inp inn outp outn vcm ph1 ph2 ib en vdda vssa\n.ends\n"
CHOPPED = ".subckt ota_hpf inp inn outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa\n.ends\n"


def test_holds_a_chopper_in_state_a():
    """An OTA without chopper ports gets none; one with them gets chop high and chop_bar low."""
    assert noise_bench.chopper_ports(UNCHOPPED, "ota_hpf") == ""
    assert noise_bench.chopper_ports(CHOPPED, "ota_hpf") == "vdda 0 "
    assert noise_bench.chopper_ports((ROOT / "cells" / "ota_hpf.spice").read_text(), "ota_hpf") == "vdda 0 "


def test_unknown_ports_or_missing_ota_fail():
    with pytest.raises(BenchError, match="ports inp inn outp"):
        noise_bench.chopper_ports(UNCHOPPED.replace(" ib ", " bias "), "ota_hpf")
    with pytest.raises(BenchError, match="0 definitions of ota_lpf"):
        noise_bench.chopper_ports(UNCHOPPED, "ota_lpf")


def test_reads_a_printed_figure():
    log = "input_ff = 50.1\nother = 2\n"
    assert noise_bench.printed(log, "input_ff", "deck") == 50.1
    with pytest.raises(BenchError, match="printed input_ff 0 times"):
        noise_bench.printed("input_ff = \n", "input_ff", "deck")
    with pytest.raises(BenchError, match="not a number"):
        noise_bench.printed("input_ff = nan_x\n", "input_ff", "deck")


def test_loops_deck_takes_the_signoff_cells():
    """The loops deck runs behind the header and netlist, without its own OTA includes, and writes the loops."""
    text = noise_bench.loops_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.startswith(".include cells/") for line in lines)
    assert "wrdata loops_closed.txt sh_ph1 sh_ph2 hpf_ph1 hpf_ph2 lpf_ph1 lpf_ph2" in lines
