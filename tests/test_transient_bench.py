"""Deck composition of the transient bench runner."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import transient_bench  # noqa: E402


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* typ\n.param vdd=1.2\n.param bias_scale=0.7\n")
    return path


def test_compose_sets_header_netlist_and_step(tmp_path, header):
    print("composing a deck: header and netlist first, step replaced")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param bias_scale=1\n.param step=0.1\n.control\ntran 1u 10m 0 2u\n.endc\n.end\n")
    text = transient_bench.compose(deck, str(header), "cells.spice", "0.5u").splitlines()
    assert text[0] == "* title"
    assert text[1] == f".include {header}"
    assert text[2] == ".include cells.spice"
    assert "tran 1u 10m 0 0.5u" in text
    assert ".param step=0.1" in text
    assert ".param bias_scale=1" not in text


def test_compose_inlines_project_includes():
    print("inlining a project include in place of its .include line")
    text = transient_bench.inline([".include benches/include/clocks.inc"])
    assert any(line.startswith("Vph1 ") for line in text)
    assert not any(line.startswith(".include benches") for line in text)


def test_compose_fails_on_missing_include():
    print("a missing project include must fail")
    with pytest.raises(FileNotFoundError):
        transient_bench.inline([".include benches/include/no_such_file.inc"])
