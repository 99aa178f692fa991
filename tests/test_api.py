import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from rusca import export, prims, tech
from rusca.export import ExportError
from rusca.lef import read_macro
from rusca.tech.pcell import PCellError

README = Path(__file__).parent.parent / "README.md"
KIT = "sg13g2"
PORTS_10B = ["TOP"] + [f"B{bit}" for bit in range(9, -1, -1)] + ["BD", "VSS"]


def readme_example():
    text = README.read_text()
    section = text.split("## Using rusca from Python", 1)[1]
    return re.search(r"```python\n(.*?)```", section, re.DOTALL).group(1)


def view_files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                  if path.is_file() and path.parts[len(folder.parts)] in ("gds", "spice", "lef", "plans"))


@pytest.fixture
def primitive(cmim_folder):
    return prims.cap_array(tech.grids(KIT), bits=4, templates=cmim_folder)


# the README example

def test_readme_example_runs_as_written(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home))
    run = subprocess.run([sys.executable, "-c", readme_example()], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-3000:]

    # templates made in the fresh folder
    assert (tmp_path / "build" / "templates" / "klayout.log").is_file()

    layout = kdb.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "cap_array_10b.gds"))
    top = layout.top_cell()
    assert top.name == "cap_array_10b"

    spice = (tmp_path / "build" / "spice" / "cap_array_10b.spice").read_text()
    assert f".subckt cap_array_10b {' '.join(PORTS_10B)}\n" in spice
    assert ".ends cap_array_10b" in spice

    macro = read_macro(tmp_path / "build" / "lef" / "cap_array_10b.lef", "cap_array_10b")
    box = top.dbbox()
    assert macro.size == pytest.approx((box.width(), box.height()), abs=0.005)
    assert list(macro.pins) == PORTS_10B

    plan = (tmp_path / "build" / "plans" / "cap_array_10b.csv").read_text().splitlines()
    assert plan[0] == "column,row,group"
    assert len(plan) == 1 + 1024

    # the pair in its ring
    layout = kdb.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "diff_pair_4f_ptap.gds"))
    assert layout.top_cell().name == "diff_pair_4f_ptap"
    spice = (tmp_path / "build" / "spice" / "diff_pair_4f_ptap.spice").read_text()
    assert ".subckt diff_pair_4f_ptap INP INN DP DN TAIL VSS\n" in spice
    assert spice.count("sg13_lv_nmos") == 12
    macro = read_macro(tmp_path / "build" / "lef" / "diff_pair_4f_ptap.lef", "diff_pair_4f_ptap")
    assert sorted(macro.pins) == sorted(["INP", "INN", "DP", "DN", "TAIL", "VSS"])


@pytest.mark.parametrize("name", ["cap_array", "diff_pair", "current_mirror", "guard_ring", "res_pair", "tg_switch"])
def test_prims_offers_the_primitives_by_name(name):
    assert getattr(prims, name).__module__ == f"rusca.prims.{name}"
    assert callable(getattr(prims, name))


# templates on demand

def test_primitive_makes_its_template_once(tmp_path, request):
    templates = tmp_path / "templates"
    prims.cap_array(tech.grids(KIT), bits=2, templates=templates)
    assert (templates / "klayout.log").is_file()

    request.getfixturevalue("klayout_forbidden")
    prims.cap_array(tech.grids(KIT), bits=4, templates=templates)


def test_primitive_whose_pcell_run_fails(tmp_path, monkeypatch, stand_in_klayout):
    stand_in_klayout("klayout_garbled_record")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(PCellError, match="is not JSON"):
        prims.cap_array(tech.grids(KIT), bits=4).write("build")
    assert sorted(path.name for path in (tmp_path / "build" / "templates").iterdir()) == ["klayout.log",
                                                                                          "request.json"]
    assert view_files(tmp_path / "build") == []


# write()

def test_write_gives_every_view(primitive, tmp_path):
    views = primitive.write(tmp_path / "out")
    assert views == {"gds": tmp_path / "out" / "gds" / "cap_array_4b.gds",
                     "spice": tmp_path / "out" / "spice" / "cap_array_4b.spice",
                     "lef": tmp_path / "out" / "lef" / "cap_array_4b.lef",
                     "plans": tmp_path / "out" / "plans" / "cap_array_4b.csv"}
    assert all(path.is_file() for path in views.values())
    assert not list((tmp_path / "out").glob(".cap_array_4b-*"))


def test_write_twice_gives_the_same_bytes(primitive, tmp_path):
    first = {kind: path.read_bytes() for kind, path in primitive.write(tmp_path / "out").items()}
    second = {kind: path.read_bytes() for kind, path in primitive.write(tmp_path / "out").items()}
    assert first == second
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["gds", "lef", "plans", "spice"]


def test_write_keeps_the_magic_run_when_the_lef_fails(primitive, tmp_path):
    primitive.circuit.ports.append("EXTRA")
    with pytest.raises(ExportError, match="port EXTRA is not a label(.|\n)*run folder is kept in"):
        primitive.write(tmp_path / "out")
    assert list((tmp_path / "out" / "magic" / "cap_array_4b").glob("lef_*/magic.log"))
    assert view_files(tmp_path / "out") == []


def test_write_into_a_folder_that_cannot_be_made(primitive, tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(ExportError, match="cannot write the views of cap_array_4b under"):
        primitive.write(tmp_path / "file" / "out")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]


def test_write_where_a_folder_stands_for_a_view(primitive, tmp_path):
    (tmp_path / "out" / "lef" / "cap_array_4b.lef").mkdir(parents=True)
    with pytest.raises(ExportError, match="a folder stands where a view goes"):
        primitive.write(tmp_path / "out")
    assert view_files(tmp_path / "out") == []
    assert not list((tmp_path / "out").glob(".cap_array_4b-*"))


def test_failed_write_keeps_the_earlier_views(primitive, tmp_path, monkeypatch):
    views = primitive.write(tmp_path / "out")
    before = {kind: path.read_bytes() for kind, path in views.items()}

    # Magic is missing, so the LEF fails after the GDS and SPICE are staged
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    os.symlink(shutil.which("klayout"), bin_folder / "klayout")
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(ExportError, match="magic is not on PATH"):
        primitive.write(tmp_path / "out")
    assert {kind: path.read_bytes() for kind, path in views.items()} == before
    assert not list((tmp_path / "out").glob(".cap_array_4b-*"))


def test_write_without_its_template(primitive, tmp_path):
    templates = tmp_path / "templates"
    shutil.copytree(primitive.templates, templates)
    primitive.templates = templates
    for path in templates.glob("*.gds"):
        path.unlink()
    with pytest.raises(ExportError, match="no template GDS"):
        primitive.write(tmp_path / "out")
    assert list((tmp_path / "out").iterdir()) == []


def test_views_are_the_ones_export_writes(primitive, tmp_path):
    views = primitive.write(tmp_path / "out")
    direct = export.write_gds(primitive.design, tmp_path / "direct.gds", primitive.templates)
    first, second = kdb.Layout(), kdb.Layout()
    first.read(str(views["gds"]))
    second.read(str(direct))
    assert kdb.LayoutDiff().compare(first, second)
