"""Wiring capacitance of named nets in an extracted netlist (benches/study/wiring.py)."""

import importlib
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "study" / "wiring.py"
CASES = Path(__file__).parent / "cases" / "wiring"

sys.path.append(str(SCRIPT.parent))
wiring = importlib.import_module("wiring")

# small.spice by hand: (total, to top plate, to VSS) in fF
HAND = {
    "bp1": (1.5 + 1.5 + 2 + 0.003 + 0.1, 1.5 + 1.5, 2),
    "bn1": (0.25 + 0.4 + 0.1, 0.25, 0.4),
    "TOPP": (1.5 + 1.5 + 1 + 2.5, None, 2.5),
    "TOPN": (0.25 + 1, None, 0),
    "VDD": (0.003, None, 0),
}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def check(row, expected):
    total, to_top, to_vss = expected
    assert row[1] == pytest.approx(total, abs=1e-9)
    if to_top is None:
        assert row[2] is None
    else:
        assert row[2] == pytest.approx(to_top, abs=1e-9)
    assert row[3] == pytest.approx(to_vss, abs=1e-9)


def test_hand_totals():
    rows = wiring.wiring(CASES / "small.spice", list(HAND))
    assert [row[0] for row in rows] == list(HAND)
    for row in rows:
        check(row, HAND[row[0]])


@pytest.mark.parametrize("text, fF", [("1.5e-15", 1.5), ("1.5f", 1.5), ("0.002p", 2), ("3e-18", 0.003),
                                      ("2.5F", 2.5), (".5f", 0.5), ("1e-3p", 1)])
def test_values(text, fF):
    assert wiring.farads(text) * 1e15 == pytest.approx(fF, abs=1e-9)


@pytest.mark.parametrize("text", ["2.1e-15x", "1.5ff", "f", "1.2.3f", "nan", ""])
def test_values_that_are_no_number(text):
    with pytest.raises(ValueError):
        wiring.farads(text)


def test_names_in_any_case():
    # bp1 and TOPP are written in both cases in small.spice, and C1 names TOPP first
    rows = wiring.wiring(CASES / "small.spice", ["BP1", "bp1", "Bp1", "topp", "Topp"])
    assert [row[0] for row in rows] == ["BP1", "bp1", "Bp1", "topp", "Topp"]
    for row in rows:
        check(row, HAND["bp1" if row[0].lower() == "bp1" else "TOPP"])


def test_both_orders_of_a_capacitor(tmp_path):
    forward, backward = tmp_path / "forward.spice", tmp_path / "backward.spice"
    forward.write_text(".subckt cell TOPP VSS\nC0 bp3 TOPP 1f\nC1 bp3 VSS 2f\n.ends\n")
    backward.write_text(".subckt cell TOPP VSS\nC0 TOPP bp3 1f\nC1 VSS bp3 2f\n.ends\n")
    for path in (forward, backward):
        check(wiring.wiring(path, ["bp3"])[0], (3, 1, 2))


@pytest.mark.parametrize("net", ["ss", "VIN", "sb"])
def test_net_only_on_device_lines(net):
    rows = wiring.wiring(CASES / "small.spice", [net])
    assert rows == [(net, 0.0, None, 0.0)]


def test_table_in_the_order_given():
    result = run(CASES / "small.spice", "TOPN", "bp1", "ss")
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    assert lines == [["net", "total_fF", "to_top_fF", "to_vss_fF"], ["TOPN", "1.250", "0.000"],
                     ["bp1", "5.103", "3.000", "2.000"], ["ss", "0.000", "0.000"]]


def test_csv():
    result = run(CASES / "small.spice", "bp1", "bn1", "TOPP", "--csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["net,total_fF,to_top_fF,to_vss_fF", "bp1,5.103,3.000,2.000",
                                          "bn1,0.750,0.250,0.400", "TOPP,6.500,,2.500"]


@pytest.mark.parametrize("netlist, nets, message", [
    ("garbled.spice", ["bp1"], "line 5: capacitance '2.1e-15x' is no number"),
    ("short.spice", ["bp1"], "line 5: a capacitor has 4 fields, not 3"),
    ("empty.spice", ["bp1"], "has no .subckt"),
    ("small.spice", ["bp1", "bp2"], "mentions bp2"),
    ("missing.spice", ["bp1"], "No such file or directory"),
    (".", ["bp1"], "Is a directory"),
])
def test_failures(netlist, nets, message):
    result = run(CASES / netlist, *nets)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
