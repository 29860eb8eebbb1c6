"""Crossing corner record."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import write_crossings  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings"


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def make_record():
    return write_crossings.record(CASE / "crossings.toml", CASE / "run", "signoff run crossings.toml -j 2", "abc1234")


def test_first_line_names_the_command():
    text = make_record()
    assert text.splitlines()[0].startswith("# Crossing corners; written by `make crossings`")
    assert "Run: `signoff run crossings.toml -j 2` on commit abc1234; verdict SIGNOFF FAIL." in text


def test_judges_each_figure_against_its_limit():
    text = make_record()
    assert table_line(text, "clock_nonoverlap") == (
        "| clock_nonoverlap | clockgen.nonoverlap_us (us) | 1 | 0.42 (missed) | at least 0.5 | missed at hot |")
    assert table_line(text, "chop_period") == "| chop_period | clockgen.chop_period_us (us) | 800 | 800 | 799 to 801 | met |"


def test_marks_a_stopped_run():
    text = make_record()
    assert table_line(text, "startup") == (
        "| startup | startup.cm_settle_cycles (cycles) | 4 | stopped | at most 10 | stopped at hot |")
    assert ('| startup | ran; 1 operating point(s) by transient fallback | '
            'stopped at 2.200 ms, "Timestep too small" at node ph1 |') in text


def test_names_the_passives_of_each_corner():
    text = make_record()
    assert "| cold | ss | 1.14 V | 0 C | typical |" in text
    assert "| hot | ff | 1.2 V | 70 C | wcs |" in text


def test_missing_report_fails(tmp_path):
    assert write_crossings.main([str(CASE / "crossings.toml"), str(tmp_path), str(tmp_path / "out.md"),
                                 "--command", "x", "--commit", "y"]) == 1
