"""The RC study's diagnosis script (benches/study/rc_diag.py): which resistors it sets to 1 mOhm, and the
deck it writes."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("rc_diag", ROOT / "benches" / "study" / "rc_diag.py")
rc_diag = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc_diag)
CELLS = (Path(__file__).parent / "cases" / "rc_diag" / "cells.spice").read_text()


def values(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("R")}


def test_only_resistors_with_both_nodes_in_the_nets_are_shorted():
    text, count = rc_diag.shorted(CELLS, {"topp"})
    assert count == 2
    assert values(text) == {"R0": "1e-3", "R1": "1e-3", "R2": "7", "R3": "40", "R4": "2", "R5": "5"}


def test_bottom_plates_by_wildcard_leave_other_nets():
    text, count = rc_diag.shorted(CELLS, {"b*"})
    assert count == 2
    assert values(text)["R3"] == "1e-3" and values(text)["R4"] == "1e-3" and values(text)["R5"] == "5"


def test_no_nets_change_nothing():
    text, count = rc_diag.shorted(CELLS, set())
    assert count == 0 and values(text) == values(CELLS)


def test_mid_only_zeroes_the_feeds_and_keeps_one_step():
    deck = (ROOT / "benches" / "settle.sp").read_text()
    written = rc_diag.mid_only(deck)
    assert "set steps = ( 0 )" in written and "set names = ( mid )" in written
    drawn = re.search(r"^\.param rfeed_vinp = (\S+)$", deck, re.MULTILINE)[1]
    assert ".param rfeed_vinp = 0" in written and f"rfeed_vinp = {drawn}" not in written


def test_deck_without_the_step_list_fails():
    deck = (ROOT / "benches" / "settle.sp").read_text().replace("set steps = ( 1 0 )", "set steps = ( 1 )")
    with pytest.raises(rc_diag.DiagError, match="no line"):
        rc_diag.mid_only(deck)


def test_deck_without_feeds_fails():
    deck = (ROOT / "benches" / "settle.sp").read_text().replace(".param rfeed_", ".param other_")
    with pytest.raises(rc_diag.DiagError, match="no feed resistors"):
        rc_diag.mid_only(deck)
