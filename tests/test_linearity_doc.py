"""The linearity figures of the CDAC notes (doc/linearity.py)."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rusca.bench.dnl import codes_table
from rusca.bench.sar_loop import Linearity

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "doc" / "linearity.py"
CASES = Path(__file__).parent / "cases" / "linearity"
HEADER = Path(__file__).parent / "cases" / "weights" / "header.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# DNL at codes 255, 511 and 767 of samples 1, 2 and 3; every other code has 0.01 LSB times the sample
CARRY_DNL = {1: (0.10, 0.40, -0.10), 2: (0.30, -0.20, -0.50), 3: (0.20, 0.10, -0.30)}

# code 255: mean 0.6 / 3 = 0.2, sigma sqrt((0.1^2 + 0.1^2 + 0) / 2) = 0.1
# code 511: mean 0.3 / 3 = 0.1, sigma sqrt((0.3^2 + 0.3^2 + 0) / 2) = 0.3
# code 767: mean -0.9 / 3 = -0.3, sigma sqrt((0.2^2 + 0.2^2 + 0) / 2) = 0.2
CARRY_SPREAD = {255: (0.2, 0.1), 511: (0.1, 0.3), 767: (-0.3, 0.2)}

LINES = {
    "worst": re.compile(r"^(dnl|inl): (\d+) sets, worst (\S+) LSB, mean (\S+) LSB$", re.MULTILINE),
    "carry": re.compile(r"^DNL at code (\d+): mean (\S+) LSB, sigma (\S+) LSB$", re.MULTILINE),
    "estimate": re.compile(r"^hand estimate of the sigma at code 511: (\S+) LSB$", re.MULTILINE),
    "msb": re.compile(r"^nominal (\w) side: MSB minus the rest (\S+) LSB$", re.MULTILINE),
}

# Loading the script here spares each case a second of imports; one case runs it as a script.
_spec = importlib.util.spec_from_file_location("linearity_doc", SCRIPT)
script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(script)


def codes(sample):
    """The sample's codes.csv as the dnl bench writes it."""
    dnl = np.full(1024, np.nan)
    dnl[1:1023] = 0.01 * sample
    dnl[[255, 511, 767]] = CARRY_DNL[sample]
    lsb = 2.4 / 1024
    edges = np.full(1024, np.nan)
    edges[1:] = -1.2 + lsb * (1 + np.concatenate([[0.0], np.cumsum(1 + dnl[1:1023])]))
    inl = np.full(1024, np.nan)
    inl[1:] = np.concatenate([[0.0], np.cumsum(dnl[1:1023])])
    return codes_table(Linearity(edges, dnl, inl, lsb))


def spec(folder, netlist="wired.spice", values="values.csv"):
    """A spec folder as signoff leaves it: values.csv and samples 1 to 3 under dnl/."""
    target = folder / "spec"
    target.mkdir()
    shutil.copy(CASES / values, target / "values.csv")
    header = HEADER.read_text().replace("/opt/pdk/ihp-sg13g2", str(KIT))
    for sample in CARRY_DNL:
        place = target / "dnl" / f"tt_sample_{sample}"
        place.mkdir(parents=True)
        (place / "codes.csv").write_text(codes(sample))
        shutil.copy(CASES / netlist, place / "cells.spice")
        (place / "header.spice").write_text(header)
    return target


def linearity(spec_folder, picture):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec_folder), str(picture)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def run(capsys, spec_folder, picture):
    """Exit code, stdout and stderr of the script's main in this process."""
    code = script.main([str(spec_folder), str(picture)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def refused(capsys, spec_folder, picture):
    """stderr of a run that must exit non-zero with one line and draw nothing."""
    code, _, err = run(capsys, spec_folder, picture)
    assert code != 0 and len(err.strip().splitlines()) == 1, err
    assert not picture.exists()
    return err


@pytest.fixture(scope="module")
def wired(tmp_path_factory):
    """One run on three samples of the netlist with 2 fF on each group net."""
    folder = tmp_path_factory.mktemp("wired")
    picture = folder / "linearity.png"
    result = linearity(spec(folder), picture)
    assert result.returncode == 0, result.stderr
    return result.stdout, picture


# Spread and worst values

def test_picture(wired):
    _, picture = wired
    assert picture.read_bytes().startswith(b"\x89PNG")


def test_worst_and_mean(wired):
    # dnl: 0.62 first, mean 1.38 / 3 = 0.46; inl: 0.91 last, mean 1.46 / 3 = 0.4867
    found = {row: (int(count), float(worst), float(mean))
             for row, count, worst, mean in LINES["worst"].findall(wired[0])}
    assert found == {"dnl": (3, 0.62, 0.46), "inl": (3, 0.91, pytest.approx(1.46 / 3, abs=5e-5))}


def test_spread_at_the_carries(wired):
    found = {int(code): (float(mean), float(sigma)) for code, mean, sigma in LINES["carry"].findall(wired[0])}
    assert set(found) == set(CARRY_SPREAD)
    for code, (mean, sigma) in CARRY_SPREAD.items():
        assert found[code] == (pytest.approx(mean, abs=5e-5), pytest.approx(sigma, abs=5e-5)), code


# Hand estimate and nominal weights

def test_hand_estimate(wired):
    # unit: 1.5 fF/um^2 * 1.15^2 um^2 + 40 aF/um * 2 * (1.15 + 1.15) um = 1.98375 + 0.184 = 2.16775 fF
    # MIM of a side: 512 + 256 + ... + 1 and the dummy, 1024 units = 2219.776 fF
    # wiring of a side: 2 fF on each of the 11 group nets = 22 fF
    # unit sigma: 1 % / sqrt(1.15 um * 1.15 um) = 1 % / 1.15, from agauss(1, 0.01, 1) in the kit's card
    # estimate: 0.01 / 1.15 * 2219.776 / 2241.776 * sqrt(1023 / 2) = 0.19473 LSB
    mim = 1024 * (1.5 * 1.15**2 + 0.040 * 2 * (1.15 + 1.15))
    expected = 0.01 / 1.15 * mim / (mim + 11 * 2.0) * math.sqrt(1023 / 2)
    found = LINES["estimate"].findall(wired[0])
    assert [float(value) for value in found] == [pytest.approx(expected, abs=5e-5)]


def test_msb_minus_rest(tmp_path, capsys):
    # P side: MSB of 512 units against 256 + ... + 1, the dummy and one unit of wiring on BP0, 513 units;
    # an LSB is (512 + 513) / 1024 units, so -1 / (1025 / 1024) = -0.9990 LSB
    # N side: 512 against 512 units, 0 LSB
    code, out, err = run(capsys, spec(tmp_path, netlist="bp0_extra_unit.spice"), tmp_path / "linearity.png")
    assert code == 0, err
    found = {side: float(value) for side, value in LINES["msb"].findall(out)}
    assert found == {"P": pytest.approx(-1024 / 1025, abs=5e-5), "N": pytest.approx(0, abs=5e-5)}


# Failures

def test_missing_values(tmp_path, capsys):
    folder = spec(tmp_path)
    (folder / "values.csv").unlink()
    assert "values.csv" in refused(capsys, folder, tmp_path / "linearity.png")


@pytest.mark.parametrize("case, message", [
    ("value_not_number.csv", "not a number"),
    ("place_not_tt_sample.csv", "ss sample 2"),
    ("place_superscript.csv", "sample"),
    ("value_nan.csv", "not a number"),
    ("other_samples.csv", "different samples"),
    ("no_dnl.csv", "no dnl"),
])
def test_bad_values(tmp_path, capsys, case, message):
    assert message in refused(capsys, spec(tmp_path, values=case), tmp_path / "linearity.png")


def test_sample_without_codes(tmp_path, capsys):
    folder = spec(tmp_path)
    (folder / "dnl" / "tt_sample_2" / "codes.csv").unlink()
    assert "tt_sample_2" in refused(capsys, folder, tmp_path / "linearity.png")


def test_codes_without_511(tmp_path, capsys):
    folder = spec(tmp_path)
    table = folder / "dnl" / "tt_sample_3" / "codes.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if not line.startswith("511,")))
    assert "sample 3 has no DNL at code 511" in refused(capsys, folder, tmp_path / "linearity.png")


def test_codes_with_nan_at_511(tmp_path, capsys):
    folder = spec(tmp_path)
    table = folder / "dnl" / "tt_sample_2" / "codes.csv"
    lines = [line if not line.startswith("511,") else "511,0.0,nan,0.0\n" for line in table.read_text().splitlines(True)]
    table.write_text("".join(lines))
    assert "sample 2 has no DNL at code 511" in refused(capsys, folder, tmp_path / "linearity.png")


@pytest.mark.parametrize("case", [
    "codes_garbled.csv",
    "codes_garbled.bin",
])
def test_garbled_codes(tmp_path, capsys, case):
    folder = spec(tmp_path)
    shutil.copy(CASES / case, folder / "dnl" / "tt_sample_1" / "codes.csv")
    assert "tt_sample_1" in refused(capsys, folder, tmp_path / "linearity.png")
