import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from rusca.tech import kit

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "doc" / "floorplan.py"
CASES = Path(__file__).parent / "cases" / "floorplan"
KIT = "sg13g2"


def floorplan(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """A cell with a Metal4 box, a TopMetal1 box and a pin label on Metal4."""
    path = tmp_path_factory.mktemp("floorplan") / "tiny.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    cell.shapes(layout.layer(*kit.layer(KIT, "Metal4.drawing"))).insert(kdb.Box(0, 0, 4000, 3000))
    cell.shapes(layout.layer(*kit.layer(KIT, "TopMetal1.drawing"))).insert(kdb.Box(2000, 2000, 12000, 8000))
    cell.shapes(layout.layer(*kit.layer(KIT, "Metal4.pin"))).insert(kdb.Text("OUT", kdb.Trans(1000, 1000)))
    layout.write(str(path))
    return path


def failed(result):
    return result.returncode != 0 and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("boxes", [[], ["--boxes", CASES / "boxes.json"]])
def test_picture(tiny, tmp_path, boxes):
    picture = tmp_path / "tiny.png"
    result = floorplan(tiny, picture, *boxes)
    assert result.returncode == 0, result.stderr
    assert picture.stat().st_size > 0
    assert picture.read_bytes().startswith(b"\x89PNG")


def test_named_cell(tiny, tmp_path):
    picture = tmp_path / "tiny.png"
    assert floorplan(tiny, picture, "--cell", "tiny").returncode == 0
    assert picture.is_file()


# Failures

def test_missing_gds(tmp_path):
    result = floorplan(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert failed(result)
    assert not (tmp_path / "absent.png").exists()


def test_missing_cell(tiny, tmp_path):
    result = floorplan(tiny, tmp_path / "tiny.png", "--cell", "comparator")
    assert failed(result)
    assert "comparator" in result.stderr


def test_garbled_gds(tmp_path):
    assert failed(floorplan(CASES / "garbled_gds.bin", tmp_path / "garbled.png"))


@pytest.mark.parametrize("case", ["broken_boxes.json", "three_corners.json"])
def test_malformed_boxes(tiny, tmp_path, case):
    result = floorplan(tiny, tmp_path / "tiny.png", "--boxes", CASES / case)
    assert failed(result)
    assert case in result.stderr
