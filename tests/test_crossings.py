"""Tests of the crossing runner's reading of signoff sim"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

OUTPUT = """osc tt: freq_khz=33.072, period_us=30.237
row freq_typ, met on the schematic: 33.0721 kHz (at least 31.785, at most 33.751) at tt
row freq_window, missed on the schematic: 45.1 kHz (at least 22.938, at most 42.598) at tt
Not a sign-off.
"""


def test_figures_and_rows_are_read():
    print("parse: the bench's figures and each row's verdict")
    figures, rows = crossings.parse(OUTPUT, "osc", "tt")
    assert figures == "freq_khz=33.072, period_us=30.237"
    assert [(name, state) for name, state, _ in rows] == [("freq_typ", "met"), ("freq_window", "missed")]
    assert crossings.verdict(rows, None) == "missed: freq_window"
    assert crossings.verdict(rows[:1], None) == "met"


def test_mismatch_figures_are_read():
    print("parse: a bench with a sample row prints its spread after the word mismatch")
    text = "mirror sf_hot mismatch: ratio=0.9963..1.006(sigma 0.00199)\nrow mirror_ratio, measured on the schematic: 0.00199 (no limit) at sf_hot\n"
    figures, rows = crossings.parse(text, "mirror", "sf_hot")
    assert figures == "ratio=0.9963..1.006(sigma 0.00199)"
    assert rows == [("mirror_ratio", "measured", "0.00199 (no limit) at sf_hot")]
    assert crossings.verdict(rows, None) == "measured, no limit"


def test_a_run_at_a_code_is_read():
    print("parse: a run with --at names its parameter after the corner")
    text = "startup ss_cold code=0.0: periods=2.5526, final_period_us=28.523\nrow startup, met on the schematic: 2.5526 (at most 20) at ss_cold code=0.0\n"
    figures, rows = crossings.parse(text, "startup", "ss_cold")
    assert figures == "periods=2.5526, final_period_us=28.523"
    assert crossings.verdict(rows, None) == "met"


def test_other_bench_or_corner_or_garbage_fails():
    print("parse: figures of another bench or corner, or no figures at all, fail")
    with pytest.raises(crossings.CrossingError):
        crossings.parse(OUTPUT, "osc", "ss_cold")
    with pytest.raises(crossings.CrossingError):
        crossings.parse(OUTPUT, "delay", "tt")
    with pytest.raises(crossings.CrossingError):
        crossings.parse("Traceback (most recent call last):\n", "osc", "tt")


def test_unjudged_and_failed_cases_are_not_met():
    print("verdict: a case with no row or a failed run is never met")
    assert crossings.verdict([], None) != "met"
    assert crossings.verdict([("delay", "met", "")], "signoff sim exited with 1").startswith("failed")


def test_cases_cover_every_crossing_once():
    print("cases: every block bench at every crossing, and the oscillator at codes 0 and 127")
    names = [crossings.case_name(*case) for case in crossings.CASES]
    assert len(names) == len(set(names))
    assert len(crossings.CASES) == 4 * 10 + 4
    assert ("startup", "ss_cold", 0) in crossings.CASES and ("startup", "ff_hot", 127) in crossings.CASES
    assert "--at" in crossings.command("startup", "ss_cold", 0)


def test_block_benches_show_no_code():
    print("table: a block bench takes no trim code and shows a dash, an oscillator run shows its code")
    results = [(("delay", "sf_typ", None), "total_ns=260", [("delay_worst", "met", "x")], None),
               (("startup", "ff_hot", 127), "periods=0.9", [("startup", "met", "x")], None)]
    lines = crossings.table(results).splitlines()
    assert "| delay_sf_typ | delay | sf_typ | - | total_ns=260 | met |" in lines
    assert "| startup_ff_hot_code127 | startup | ff_hot | 127 | periods=0.9 | met |" in lines
