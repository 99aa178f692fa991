import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rusca.checks.enclosure import EnclosureError, check, main, netlist_counts

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "enclosure"
FIXTURES = Path(__file__).parent / "fixtures" / "enclosure"

_spec = importlib.util.spec_from_file_location("enclosure_cases", CASES / "draw.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("enclosure")
    return {name: cases.draw(name, folder) for name in cases.CASES}


def run(*args, netlist=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "rusca.checks.enclosure", *map(str, args)], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)


# Rings

@pytest.mark.parametrize("name, netlist, unguarded", [
    ("closed_ptap", "one_nmos", 0),
    ("gap_ptap", "one_nmos", 1),
    ("poly_across_ring", "two_nmos", 2),
    ("nmos_touching_nwell", "one_nmos", 0),
    ("ntap_around_nmos", "one_nmos", 1),
    ("ptap_around_pmos", "one_pmos", 1),
    ("p_ring_in_nwell_band", "one_nmos", 1),
    ("p_ring_in_nwell", "one_pmos", 1),
    ("n_ring_outside_nwell", "one_pmos", 1),
    ("closed_ntap_pmos", "one_pmos", 0),
    ("ntap_hole_slot", "one_pmos", 1),
    ("arrayed", "two_nmos", 0),
])
def test_ring_cases(drawn, name, netlist, unguarded):
    result = check(drawn[name], None, CASES / f"{netlist}.spice")
    assert len(result.unguarded) == unguarded
    assert len(result.devices) == sum(result.netlist_counts.values())


@pytest.mark.parametrize("name, outside_um", [
    ("two_nmos_enclosed_first", 6.5),
    ("two_nmos_enclosed_second", 2.0),
])
def test_one_of_two_enclosed(drawn, name, outside_um):
    result = check(drawn[name], None, CASES / "two_nmos.spice")
    assert [(device.kind, device.x_um, device.y_um) for device in result.unguarded] == [("nmos", outside_um, 1.5)]
    assert result.layout_counts == {"nmos": 2, "pmos": 0}


def test_extracted_netlist_of_kit_pcells(drawn):
    assert netlist_counts(FIXTURES / "encl_probe.spice") == {"nmos": 2, "pmos": 1}
    result = check(drawn["encl_probe"], "encl_probe", FIXTURES / "encl_probe.spice")
    assert result.layout_counts == {"nmos": 2, "pmos": 1}
    assert result.unguarded == []


# Counts

@pytest.mark.parametrize("netlist, counts", [
    ("one_nmos", {"nmos": 1, "pmos": 0}),
    ("two_nmos", {"nmos": 2, "pmos": 0}),
    ("m2_nmos", {"nmos": 2, "pmos": 0}),
    ("ng2_nmos", {"nmos": 2, "pmos": 0}),
    ("one_pmos", {"nmos": 0, "pmos": 1}),
])
def test_netlist_counts_fingers(netlist, counts):
    assert netlist_counts(CASES / f"{netlist}.spice") == counts


def test_multiplied_instance_matches_two_fingers(drawn):
    assert len(check(drawn["two_nmos_enclosed_first"], None, CASES / "m2_nmos.spice").unguarded) == 1


@pytest.mark.parametrize("name, netlist", [
    ("two_nmos_enclosed_first", "one_nmos"),
    ("closed_ptap", "two_nmos"),
    ("closed_ptap", "m2_nmos"),
    ("closed_ptap", "one_pmos"),
])
def test_count_mismatch_fails(drawn, name, netlist):
    with pytest.raises(EnclosureError, match="netlist holds"):
        check(drawn[name], None, CASES / f"{netlist}.spice")


# Bad input

def test_missing_gds_fails(tmp_path):
    with pytest.raises(EnclosureError, match="no GDS file"):
        check(tmp_path / "absent.gds", None, CASES / "one_nmos.spice")


def test_missing_netlist_fails(drawn, tmp_path):
    with pytest.raises(EnclosureError, match="no netlist file"):
        check(drawn["closed_ptap"], None, tmp_path / "absent.spice")


@pytest.mark.parametrize("content, reason", [
    (b"not a layout\n", "is not a GDS stream"),
    (None, "cannot read"),
])
def test_garbled_gds_fails(drawn, tmp_path, content, reason):
    if content is None:
        content = drawn["closed_ptap"].read_bytes()[:-40]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    with pytest.raises(EnclosureError, match=reason):
        check(garbled, None, CASES / "one_nmos.spice")


@pytest.mark.parametrize("netlist, reason", [
    ("missing_node", "line 3 names a MOS model"),
    ("word_multiplier", "m=two is not a number"),
    ("hierarchy", "not flat"),
])
def test_garbled_netlist_fails(drawn, netlist, reason):
    with pytest.raises(EnclosureError, match=reason):
        check(drawn["closed_ptap"], None, CASES / f"{netlist}.spice")


def test_netlist_not_text_fails(drawn, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"XM1 d g s vss sg13_lv_nmos \xff\xfe\n")
    with pytest.raises(EnclosureError, match="cannot read netlist"):
        check(drawn["closed_ptap"], None, garbled)


def test_layout_without_transistor_fails(drawn):
    with pytest.raises(EnclosureError, match="holds no transistor"):
        check(drawn["ring_only"], None, CASES / "one_nmos.spice")


def test_cell_choice(drawn):
    with pytest.raises(EnclosureError, match="several top cells"):
        check(drawn["two_tops"], None, CASES / "one_nmos.spice")
    with pytest.raises(EnclosureError, match="has no cell nocell"):
        check(drawn["two_tops"], "nocell", CASES / "one_nmos.spice")
    assert check(drawn["two_tops"], "other_top", CASES / "one_nmos.spice").unguarded[0].x_um == 2.0


# Command line

def test_command_line_prints_one_figure(drawn):
    done = run(drawn["gap_ptap"], "--netlist", CASES / "one_nmos.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unguarded_devices = 1\n"
    assert "unguarded nmos at (2.000, 1.500) um" in done.stderr


def test_command_line_reads_signoff_netlist(drawn):
    done = run(drawn["encl_probe"], "--cell", "encl_probe", netlist=FIXTURES / "encl_probe.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unguarded_devices = 0\n"


def test_command_line_failure_has_no_figure(drawn):
    done = run(drawn["closed_ptap"], "--netlist", CASES / "two_nmos.spice")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "netlist holds" in done.stderr


def test_command_line_without_netlist_fails(drawn, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(drawn["closed_ptap"])]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_NETLIST" in captured.err


# Several cells in one run

@pytest.mark.parametrize("names, unguarded", [
    (["closed_ptap"], 0),
    (["closed_ptap", "gap_ptap"], 1),
    (["gap_ptap", "closed_ptap"], 1),
    (["gap_ptap", "closed_ptap", "ptap_around_pmos"], 2),
])
def test_several_cells_add_up(drawn, names, unguarded):
    done = run(*[drawn[name] for name in names], netlist=CASES / "three_cells.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"unguarded_devices = {unguarded}\n"


def test_several_cells_need_their_own_subcircuits(drawn):
    done = run(drawn["closed_ptap"], drawn["arrayed"], netlist=CASES / "three_cells.spice")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no subcircuit arrayed" in done.stderr


def test_cell_option_takes_one_gds(drawn):
    done = run(drawn["closed_ptap"], drawn["gap_ptap"], "--cell", "closed_ptap",
               netlist=CASES / "three_cells.spice")
    assert done.returncode != 0
    assert done.stdout == ""


# Known misses

@pytest.mark.xfail(strict=True, reason="the check reads ring diffusion only, so an uncontacted ring still guards; "
                                       "LVS finds the untied substrate")
def test_ring_without_contacts_guards_nothing(drawn):
    assert len(check(drawn["uncontacted_ptap"], None, CASES / "one_nmos.spice").unguarded) == 1
