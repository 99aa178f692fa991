import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rusca.checks import antenna
from rusca.checks.antenna import AntennaError, check, main, netlist_devices, read_report, run_deck
from rusca.tech import kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "antenna"

_spec = importlib.util.spec_from_file_location("antenna_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

NETLISTS = {"arrayed_long_wire": "three_nmos"}
METAL1_RULES = ["Ant.b_Metal1", "Ant.b_Metal2", "Ant.b_Metal3", "Ant.b_Metal4", "Ant.b_Metal5",
                "Ant.b_TopMetal1", "Ant.b_TopMetal2"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    return {name: cases.draw(name, folder) for name in cases.CASES}


@pytest.fixture(scope="module")
def deck_runs(drawn, tmp_path_factory):
    """Each case through the deck once, on first use: (result, report text)."""
    done = {}

    def run_case(name):
        if name not in done:
            folder = tmp_path_factory.mktemp(name)
            netlist = CASES / f"{NETLISTS.get(name, 'one_nmos')}.spice"
            result = check(drawn[name], None, netlist, folder)
            done[name] = result, (folder / antenna.REPORT).read_text()
        return done[name]
    return run_case


def run(*args, netlist=None, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    env.pop("SIGNOFF_DIR", None)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "rusca.checks.antenna", *map(str, args)], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def flagged(result):
    return {rule: count for rule, count in result.violations.items() if count}


# Hand check

def test_hand_ratio_against_the_deck(deck_runs):
    # The gate is 1.0 um by 0.2 um, 0.2 um2. The long wire is 400 um of 0.2 um Metal1, 80 um2, so its
    # ratio is 80 / 0.2 = 400, twice the 200 of Ant.b. The short wire is 10 um, 2 um2, a ratio of 10.
    gate_um2 = cases.GATE_WIDTH * cases.GATE_LENGTH
    assert gate_um2 == pytest.approx(0.2)
    long_ratio = cases.LONG_UM * cases.WIRE_WIDTH / gate_um2
    short_ratio = cases.SHORT_UM * cases.WIRE_WIDTH / gate_um2
    assert (long_ratio, short_ratio) == (pytest.approx(400), pytest.approx(10))

    # The deck lets its default table win over the kit's own, so that is where its limit is read.
    table = kit.klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    limit = json.loads(table.read_text())["drc_rules"]["Ant_b"]
    assert limit == 200
    assert short_ratio < limit < long_ratio

    result, report = deck_runs("long_wire")
    assert result.violations["Ant.b_Metal1"] == 1
    ratios = [float(value) for value in re.findall(r"\[#m1_ratio\] float: (\S+)<", report)]
    assert ratios == [pytest.approx(long_ratio)] * len(METAL1_RULES)
    assert deck_runs("short_wire")[0].total == 0


# Deck cases

@pytest.mark.parametrize("name, nmos, rules", [
    ("long_wire", 1, dict.fromkeys(METAL1_RULES, 1)),
    ("long_wire_diode", 1, {}),
    ("short_wire", 1, {}),
    ("past_limit", 1, dict.fromkeys(METAL1_RULES, 1)),
    ("under_limit", 1, {}),
    ("arrayed_long_wire", 3, dict.fromkeys(METAL1_RULES, 3)),
])
def test_deck_cases(deck_runs, name, nmos, rules):
    # the diode case's 1 um2 of n+ diffusion on the gate net lifts its limit to the 20000 of Ant.e
    result, _ = deck_runs(name)
    assert flagged(result) == rules
    assert result.total == sum(rules.values())
    assert result.devices == {"nmos": nmos, "pmos": 0, "cap_cmim": 0}


def test_limit_is_met_on_both_sides(deck_runs):
    # 202 um of wire is a ratio of 202 and 198 um one of 198, 1 % either side of 200
    past, report = deck_runs("past_limit")
    ratios = [float(value) for value in re.findall(r"\[#m1_ratio\] float: (\S+)<", report)]
    assert ratios == [pytest.approx(202)] * len(METAL1_RULES)
    assert past.violations["Ant.b_Metal1"] == 1
    assert deck_runs("under_limit")[0].total == 0


def test_cell_choice(drawn, tmp_path):
    with pytest.raises(AntennaError, match="several top cells"):
        check(drawn["two_tops"], None, CASES / "one_nmos.spice", tmp_path)
    with pytest.raises(AntennaError, match="has no cell nocell"):
        check(drawn["two_tops"], "nocell", CASES / "one_nmos.spice", tmp_path)
    assert flagged(check(drawn["two_tops"], "other_top", CASES / "one_nmos.spice", tmp_path)) == \
        dict.fromkeys(METAL1_RULES, 1)


# Counts

@pytest.mark.parametrize("netlist, counts", [
    ("one_nmos", {"nmos": 1, "pmos": 0, "cap_cmim": 0}),
    ("two_nmos_two_mims", {"nmos": 2, "pmos": 0, "cap_cmim": 2}),
    ("m2_nmos_m2_mim", {"nmos": 2, "pmos": 0, "cap_cmim": 2}),
    ("three_nmos_two_mims", {"nmos": 3, "pmos": 0, "cap_cmim": 2}),
    ("two_nmos_three_mims", {"nmos": 2, "pmos": 0, "cap_cmim": 3}),
])
def test_netlist_counts(netlist, counts):
    assert netlist_devices(CASES / f"{netlist}.spice", "two_gates_two_mims") == counts


@pytest.mark.parametrize("netlist, listed", [
    ("one_nmos_two_mims", "1 nmos and 0 pmos fingers, 2 cap_cmim"),
    ("three_nmos_two_mims", "3 nmos and 0 pmos fingers, 2 cap_cmim"),
    ("two_nmos_one_mim", "2 nmos and 0 pmos fingers, 1 cap_cmim"),
    ("two_nmos_three_mims", "2 nmos and 0 pmos fingers, 3 cap_cmim"),
])
def test_count_mismatch_fails(drawn, tmp_path, netlist, listed):
    drawn_counts = "2 nmos and 0 pmos fingers, 2 cap_cmim"
    with pytest.raises(AntennaError, match=f"draws {drawn_counts} but the netlist holds {listed}"):
        check(drawn["two_gates_two_mims"], None, CASES / f"{netlist}.spice", tmp_path, deck=tmp_path / "absent.drc")


def test_mismatch_fails_before_the_deck(drawn, tmp_path):
    with pytest.raises(AntennaError, match="draws 3 nmos"):
        check(drawn["arrayed_long_wire"], None, CASES / "one_nmos.spice", tmp_path, deck=tmp_path / "absent.drc")


def test_garbled_mim_line_fails(drawn, tmp_path):
    with pytest.raises(AntennaError, match="line 3 names cap_cmim but can't be read"):
        check(drawn["two_gates_two_mims"], None, CASES / "mim_missing_node.spice", tmp_path)


# Missing pieces

def test_missing_gds_fails(tmp_path):
    with pytest.raises(AntennaError, match="no GDS file"):
        check(tmp_path / "absent.gds", None, CASES / "one_nmos.spice", tmp_path)


def test_missing_netlist_fails(drawn, tmp_path):
    with pytest.raises(AntennaError, match="no netlist file"):
        check(drawn["short_wire"], None, tmp_path / "absent.spice", tmp_path)


def test_missing_deck_fails(drawn, tmp_path):
    with pytest.raises(AntennaError, match="no antenna deck"):
        check(drawn["short_wire"], None, CASES / "one_nmos.spice", tmp_path, deck=tmp_path / "absent.drc")


def test_missing_kit_fails(drawn, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AntennaError, match="not installed"):
        run_deck(drawn["short_wire"], "short_wire", tmp_path)


def test_missing_klayout_fails(drawn, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AntennaError, match="klayout is not on PATH"):
        run_deck(drawn["short_wire"], "short_wire", tmp_path)


def test_missing_run_folder_fails(drawn, tmp_path):
    with pytest.raises(AntennaError, match="no run folder"):
        run_deck(drawn["short_wire"], "short_wire", tmp_path / "absent")


def test_failing_deck_fails(drawn, tmp_path):
    with pytest.raises(AntennaError, match="exited with 1 on short_wire: ERROR: .*stopped on purpose"):
        run_deck(drawn["short_wire"], "short_wire", tmp_path, deck=CASES / "failing.drc")


def test_deck_without_report_fails_over_an_old_one(drawn, tmp_path):
    (tmp_path / antenna.REPORT).write_text((CASES / "report_two_rules.lyrdb").read_text())
    with pytest.raises(AntennaError, match="wrote no report"):
        run_deck(drawn["short_wire"], "short_wire", tmp_path, deck=CASES / "silent.drc")


def test_time_out_fails(drawn, tmp_path):
    with pytest.raises(AntennaError, match="ran longer than 0.01 s"):
        run_deck(drawn["short_wire"], "short_wire", tmp_path, timeout=0.01)


# Report

def test_report_counts_items_of_each_rule():
    assert read_report(CASES / "report_two_rules.lyrdb", "long_wire") == {"Ant.a": 0, "Ant.b_Metal1": 2}


@pytest.mark.parametrize("name, reason", [
    ("report_truncated.lyrdb", "cannot read report"),
    ("report_absent.lyrdb", "cannot read report"),
    ("report_other_root.xml", "no KLayout report: its root is <layer-properties>"),
    ("report_no_items.lyrdb", "has no categories or no items"),
    ("report_other_top.lyrdb", "is of cell short_wire, not long_wire"),
    ("report_no_antenna_rule.lyrdb", "has no antenna rule"),
    ("report_nested.lyrdb", "nests rule Ant.a"),
    ("report_unknown_rule.lyrdb", "unknown rule 'Ant.z_Metal9'"),
    ("report_other_cell.lyrdb", "an item in cell long_wire_unit"),
    ("report_bad_multiplicity.lyrdb", "multiplicity 'many'"),
])
def test_garbled_report_fails(name, reason):
    with pytest.raises(AntennaError, match=re.escape(reason)):
        read_report(CASES / name, "long_wire")


# Command line

def test_command_line_prints_one_figure(drawn, tmp_path):
    done = run(drawn["long_wire"], netlist=CASES / "one_nmos.spice", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "antenna: cell long_wire, 1 nmos and 0 pmos fingers, 0 cap_cmim, as in the netlist"
    assert lines[1:-1] == [f"antenna: {rule} 1" for rule in METAL1_RULES]
    assert lines[-1] == "violations = 7"
    assert [line for line in lines if "=" in line] == ["violations = 7"]
    assert (tmp_path / antenna.REPORT).is_file() and (tmp_path / antenna.LOG).is_file()


def test_command_line_failure_has_no_figure(drawn):
    done = run(drawn["two_gates_two_mims"], netlist=CASES / "two_nmos_one_mim.spice")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "netlist holds" in done.stderr


def test_command_line_without_netlist_fails(drawn, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(drawn["short_wire"])]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_NETLIST" in captured.err
