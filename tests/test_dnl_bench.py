"""The dnl bench command (rusca.bench.dnl)."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rusca.bench.sar_loop import linearity
from rusca.bench.weights import weights

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "weights"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text((CASES / "header.spice").read_text().replace("/opt/pdk/ihp-sg13g2", str(KIT)))
    return path


@pytest.fixture
def run(tmp_path, header):
    """Runs the command with the SIGNOFF_ variables of a sample on `netlist`; changes override them."""
    out = tmp_path / "out"
    out.mkdir()

    def command(netlist="ten_bit.spice", **changes):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_HEADER=str(header), SIGNOFF_SEED="1",
                           SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(out))
        for name, value in changes.items():
            if value is None:
                environment.pop(name)
            else:
                environment[name] = value
        done = subprocess.run([sys.executable, "-m", "rusca.bench.dnl"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        return done, dict(FIGURE.findall(done.stdout)), out

    return command


def test_figures_and_tables(run, header):
    done, figures, out = run()
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"dnl_lsb", "inl_lsb"}

    # same weights and loop in this process
    found = linearity(weights(CASES / "ten_bit.spice", header, 1), vrefp=1.2, vrefn=0.0, steps=64)
    assert float(figures["dnl_lsb"]) == pytest.approx(abs(found.worst_dnl()[1]), abs=1e-4)
    assert float(figures["inl_lsb"]) == pytest.approx(abs(found.worst_inl()[1]), abs=1e-4)
    assert float(figures["dnl_lsb"]) > 0 and float(figures["inl_lsb"]) > 0

    with open(out / "codes.csv") as table:
        rows = list(csv.DictReader(table))
    assert [int(row["code"]) for row in rows] == list(range(1, 1024))
    assert float(rows[0]["inl_lsb"]) == 0

    lines = (out / "weights.csv").read_text().splitlines()
    assert lines[0] == "side,group,units,unit_fF,wiring_fF,weight_fF"
    groups = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert len(groups) == 22
    msb = next(row for row in groups if row["side"] == "P" and row["group"] == "B9")
    assert int(msb["units"]) == 512
    assert float(msb["wiring_fF"]) == pytest.approx(2.1, abs=1e-3)


@pytest.mark.parametrize("netlist, changes, message", [
    ("absent.spice", {}, "cannot read the netlist"),
    ("garbled_value.spice", {}, "unparsed capacitor line"),
    ("ten_bit.spice", {"SIGNOFF_SEED": "1.5"}, "seed"),
    ("ten_bit.spice", {"SIGNOFF_SEED": None}, "no seed"),
])
def test_failure_prints_no_figure(run, netlist, changes, message):
    done, figures, out = run(netlist, **changes)
    assert done.returncode != 0
    assert figures == {}
    assert "dnl_lsb" not in done.stdout and "inl_lsb" not in done.stdout
    assert message in done.stderr
    assert not (out / "codes.csv").exists()
