import json
import shutil
from pathlib import Path

import klayout.db as kdb
import laygo2.object.database as database
import pytest
from laygo2.object.physical import Instance

from rusca import export, tech
from rusca.tech import kit, pcell
from rusca.tech.kit import KitError

CASES = Path(__file__).parent / "cases" / "tech"
KIT = "sg13g2"
CMIM_CELL = "cmim_l1p15u_w1p15u"

WIDTH_RULE = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a",
              "TopMetal1": "TM1_a"}
SPACE_RULE = {"Metal1": "M1_b", "Metal2": "Mn_b", "Metal3": "Mn_b", "Metal4": "Mn_b", "Metal5": "Mn_b",
              "TopMetal1": "TM1_b"}

# (cut size, lower metal end-cap enclosure, upper metal end-cap enclosure)
VIA_RULES = {("Metal1", "Metal2"): ("V1_a", "V1_c1", "Mn_c1"),
             ("Metal2", "Metal3"): ("Vn_a", "Vn_c1", "Mn_c1"),
             ("Metal3", "Metal4"): ("Vn_a", "Vn_c1", "Mn_c1"),
             ("Metal4", "Metal5"): ("Vn_a", "Vn_c1", "Mn_c1"),
             ("Metal5", "TopMetal1"): ("TV1_a", "TV1_c", "TV1_d")}

ROUTING = {"routing_12": ("Metal2", "Metal1"), "routing_23": ("Metal2", "Metal3"),
           "routing_34": ("Metal4", "Metal3"), "routing_45": ("Metal4", "Metal5"),
           "routing_56": ("TopMetal1", "Metal5")}


def rule_nm(key):
    return tech.nm(kit.rule(KIT, key))


@pytest.fixture
def fresh_kit_cache():
    kit.rules.cache_clear()
    kit.layers.cache_clear()
    yield
    kit.rules.cache_clear()
    kit.layers.cache_clear()


def fake_kit(root, tech_json=None, lyp=None):
    """A PDK_ROOT holding only the kit files given."""
    klayout = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    (klayout / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    (klayout / "tech").mkdir(parents=True)
    if tech_json:
        shutil.copy(tech_json, klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
    if lyp:
        shutil.copy(lyp, klayout / "tech" / "sg13g2.lyp")
    return root


def copy_cache(source, target):
    target.mkdir()
    for suffix in (".gds", ".json"):
        shutil.copy2(source / f"{CMIM_CELL}{suffix}", target / f"{CMIM_CELL}{suffix}")
    return target


def shape_boxes(record, label):
    number = kit.layer(KIT, label)
    return [shape["box"] for shape in record["shapes"] if tuple(shape["layer"]) == number]


# grids

def test_placement_grid_is_the_manufacturing_grid():
    placement = tech.grids(KIT)["placement"]
    step = rule_nm("grid")
    assert step == 5
    assert list(placement.vgrid.range) == [0, step]
    assert list(placement.hgrid.range) == [0, step]
    assert list(placement.vgrid.elements) == [0]
    assert list(placement.hgrid.elements) == [0]


def test_routing_grids_are_all_there():
    assert sorted(key for key in tech.grids(KIT) if key.startswith("routing")) == sorted(ROUTING)


@pytest.mark.parametrize("key", sorted(ROUTING))
def test_routing_grid_layers_and_vias(key):
    grid = tech.grids(KIT)[key]
    vertical, horizontal = ROUTING[key]
    assert list(grid.vlayer[0]) == [vertical, "drawing"]
    assert list(grid.hlayer[0]) == [horizontal, "drawing"]
    assert list(grid.pin_vlayer[0]) == [vertical, "pin"]
    assert list(grid.pin_hlayer[0]) == [horizontal, "pin"]
    pair = tuple(sorted((vertical, horizontal), key=tech.METALS.index))
    assert grid.viamap[0, 0].cellname == tech.via_cell_name(*pair)


@pytest.mark.parametrize("key", sorted(ROUTING))
def test_routing_grid_widths_are_the_kit_minimum(key):
    grid = tech.grids(KIT)[key]
    vertical, horizontal = ROUTING[key]
    assert int(grid.vwidth[0]) == rule_nm(WIDTH_RULE[vertical])
    assert int(grid.hwidth[0]) == rule_nm(WIDTH_RULE[horizontal])


def test_routing_widths_in_nm():
    grids = tech.grids(KIT)
    assert int(grids["routing_34"].vwidth[0]) == 200
    assert int(grids["routing_56"].vwidth[0]) == 1640
    assert int(grids["routing_12"].hwidth[0]) == 160


@pytest.mark.parametrize("key", sorted(ROUTING))
def test_routing_pitch_keeps_wires_and_via_pads_apart(key):
    grid = tech.grids(KIT)[key]
    pair = tuple(sorted(ROUTING[key], key=tech.METALS.index))
    pads = {label.split(".")[0]: box[2] - box[0] for label, box in tech.via_shapes(KIT, *pair)}
    step = rule_nm("grid")
    for metal, pitch in ((ROUTING[key][0], int(grid.vgrid.range[1])), (ROUTING[key][1], int(grid.hgrid.range[1]))):
        width, space = rule_nm(WIDTH_RULE[metal]), rule_nm(SPACE_RULE[metal])
        assert pitch % step == 0
        assert pitch - width >= space
        assert pitch - pads[metal] >= space


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'.*sg13g2"):
        tech.grids("nokit")


def test_unknown_rule_and_layer_are_refused():
    with pytest.raises(KitError, match="no Mn_zz"):
        kit.rule(KIT, "Mn_zz")
    with pytest.raises(KitError, match="no Metal9.drawing"):
        kit.layer(KIT, "Metal9.drawing")
    with pytest.raises(KitError, match="Metal9"):
        tech.metal_rules(KIT, "Metal9")


def test_missing_pdk_root(monkeypatch, fresh_kit_cache):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tech.grids(KIT)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.layers(KIT)


def test_empty_pdk_root(monkeypatch, fresh_kit_cache):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tech.grids(KIT)


def test_pdk_root_without_the_kit(tmp_path, monkeypatch, fresh_kit_cache):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"ihp-sg13g2 is not installed under {tmp_path}"):
        tech.grids(KIT)
    with pytest.raises(KitError, match="not installed"):
        kit.layers(KIT)


def test_kit_without_rule_table(tmp_path, monkeypatch, fresh_kit_cache):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(KitError, match="cannot read rule values"):
        tech.grids(KIT)


@pytest.mark.parametrize("case", ["garbled_tech.json", "no_tech_params.json"])
def test_unreadable_rule_table(tmp_path, monkeypatch, fresh_kit_cache, case):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, tech_json=CASES / case)))
    with pytest.raises(KitError, match="cannot read rule values"):
        kit.rule(KIT, "grid")


@pytest.mark.parametrize("case, message", [("garbled.lyp", "cannot read layer table"),
                                           ("no_metal1.lyp", "has no Metal1.drawing")])
def test_unreadable_layer_table(tmp_path, monkeypatch, fresh_kit_cache, case, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, lyp=CASES / case)))
    with pytest.raises(KitError, match=message):
        kit.layer(KIT, "Metal1.drawing")


def pcell_sources(root):
    klayout = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    for name in ("python/sg13g2_pycell_lib/cmim_code.py", "tech/pymacros/sg13g2.lym", "tech/sg13g2.lyt"):
        (klayout / name).parent.mkdir(parents=True, exist_ok=True)
        (klayout / name).write_text(f"{name}\n")
    return klayout


def test_pcell_digest_follows_the_kit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    klayout = pcell_sources(tmp_path)
    first = kit.pcell_digest(KIT)
    assert kit.pcell_digest("ihp-sg13g2") == first

    other = tmp_path / "other"
    pcell_sources(other)
    (other / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyt").write_text("changed\n")
    monkeypatch.setenv("PDK_ROOT", str(other))
    assert kit.pcell_digest(KIT) != first

    (klayout / "python" / "sg13g2_pycell_lib" / "__pycache__").mkdir()
    (klayout / "python" / "sg13g2_pycell_lib" / "__pycache__" / "cmim_code.pyc").write_bytes(b"\0")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "copy"))
    shutil.copytree(tmp_path / "ihp-sg13g2", tmp_path / "copy" / "ihp-sg13g2")
    assert kit.pcell_digest(KIT) == first


def test_pcell_digest_without_the_pcell_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    klayout = pcell_sources(tmp_path)
    shutil.rmtree(klayout / "tech" / "pymacros")
    with pytest.raises(KitError, match="the kit has no .*pymacros"):
        kit.pcell_digest(KIT)


def test_pcell_digest_of_an_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.pcell_digest("nokit")


def test_missing_layer_table(tmp_path, monkeypatch, fresh_kit_cache):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(KitError, match="cannot read layer table"):
        kit.layers(KIT)


# snapping

@pytest.mark.parametrize("value_um, expected", [(0.0, 0), (0.001, 5), (0.005, 5), (0.006, 10), (0.2, 200),
                                                (1.151, 1155)])
def test_snap_rounds_up_to_the_grid(value_um, expected):
    assert tech.snap(value_um, KIT) == expected


# via cells

@pytest.mark.parametrize("pair", sorted(VIA_RULES, key=lambda pair: tech.METALS.index(pair[0])))
def test_via_cell_meets_the_kit_rules(pair):
    lower, upper = pair
    cut_rule, lower_rule, upper_rule = VIA_RULES[pair]
    shapes = dict(tech.via_shapes(KIT, lower, upper))
    cut = shapes[f"{tech.VIAS[pair]}.drawing"]
    assert cut[2] - cut[0] == rule_nm(cut_rule)
    assert cut[3] - cut[1] == rule_nm(cut_rule)

    for metal, enclosure_rule in ((lower, lower_rule), (upper, upper_rule)):
        box = shapes[f"{metal}.drawing"]
        enclosures = (cut[0] - box[0], cut[1] - box[1], box[2] - cut[2], box[3] - cut[3])
        assert min(enclosures) >= rule_nm(enclosure_rule), metal
        assert box[2] - box[0] >= rule_nm(WIDTH_RULE[metal]), metal
        assert box[3] - box[1] >= rule_nm(WIDTH_RULE[metal]), metal

    step = rule_nm("grid")
    assert all(value % step == 0 for box in shapes.values() for value in box)


def test_via_cells_follow_the_lower_metal_rules(tmp_path, monkeypatch, fresh_kit_cache):
    params = json.loads((kit.klayout_path(KIT) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
    params["techParams"].update(V1_c1=0.1, Vn_c1=0.1)
    (tmp_path / "sg13g2_tech.json").write_text(json.dumps(params))
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", tech_json=tmp_path / "sg13g2_tech.json")))
    for pair in VIA_RULES:
        lower = pair[0]
        shapes = dict(tech.via_shapes(KIT, *pair))
        cut = shapes[f"{tech.VIAS[pair]}.drawing"]
        box = shapes[f"{lower}.drawing"]
        assert cut[0] - box[0] >= rule_nm(VIA_RULES[pair][1]), lower


def test_top_via_values():
    shapes = dict(tech.via_shapes(KIT, "Metal5", "TopMetal1"))
    assert shapes["TopVia1.drawing"] == (-210, -210, 210, 210)
    assert shapes["Metal5.drawing"] == (-310, -310, 310, 310)

    # TV1_d alone gives 1260 nm; the TopMetal1 minimum width sets the pad
    assert shapes["TopMetal1.drawing"] == (-820, -820, 820, 820)


def test_via_cell_in_gds_matches_its_shapes(tmp_path, cmim_folder):
    design = database.Design(name="vias", libname=tech.LIBRARY)
    for index, pair in enumerate(VIA_RULES):
        design.append(Instance(xy=[index * 5000, 0], libname=tech.LIBRARY, cellname=tech.via_cell_name(*pair),
                               name=f"V{index}"))
    export.write_gds(design, tmp_path / "vias.gds", cmim_folder)

    layout = kdb.Layout()
    layout.read(str(tmp_path / "vias.gds"))
    for pair in VIA_RULES:
        cell = layout.cell(tech.via_cell_name(*pair))
        for label, box in tech.via_shapes(KIT, *pair):
            found = [shape.box for shape in cell.shapes(layout.layer(*kit.layer(KIT, label))).each()]
            assert found == [kdb.Box(*box)], label


# PCell runner

def test_cmim_is_made(cmim_folder):
    gds = cmim_folder / f"{CMIM_CELL}.gds"
    record = json.loads((cmim_folder / f"{CMIM_CELL}.json").read_text())
    assert gds.is_file()
    assert record["cell"] == CMIM_CELL
    assert record["request"] == {"kit": "ihp-sg13g2", "digest": kit.pcell_digest(KIT),
                                 "runner": pcell.runner_digest(), "library": kit.rule(KIT, "libName"), "pcell": "cmim",
                                 "params": {"l": "1.15u", "w": "1.15u"}}

    layout = kdb.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.each_cell()] == [CMIM_CELL]
    assert layout.dbu == pytest.approx(tech.DBU_UM)
    mim = shape_boxes(record, "MIM.drawing")
    assert len(mim) == 1
    x1, y1, x2, y2 = mim[0]
    assert (x2 - x1, y2 - y1) == (1150, 1150)


def test_cache_is_reused(cmim_folder, klayout_forbidden):
    paths = [cmim_folder / f"{CMIM_CELL}{suffix}" for suffix in (".gds", ".json")]
    before = [path.stat().st_mtime_ns for path in paths]
    records = pcell.make([tech.cmim_request(1.15)], cmim_folder)
    assert list(records) == [CMIM_CELL]
    assert [path.stat().st_mtime_ns for path in paths] == before


def test_unknown_pcell(tmp_path):
    with pytest.raises(pcell.PCellError, match="has no PCell nocell"):
        pcell.make([("nocell", (("w", "1u"),))], tmp_path)
    assert "has no PCell nocell" in (tmp_path / "klayout.log").read_text()


def test_truncated_cached_record_is_remade(tmp_path, cmim_folder):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    shutil.copy(CASES / "truncated_record.json", folder / f"{CMIM_CELL}.json")
    records = pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert records[CMIM_CELL] == json.loads((folder / f"{CMIM_CELL}.json").read_text())
    assert records[CMIM_CELL]["request"]["params"] == {"l": "1.15u", "w": "1.15u"}


def test_cached_record_that_is_not_an_object_is_remade(tmp_path, cmim_folder):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    shutil.copy(CASES / "list_record.json", folder / f"{CMIM_CELL}.json")
    records = pcell.make([tech.cmim_request(1.15)], folder)
    assert records[CMIM_CELL]["cell"] == CMIM_CELL


def test_cached_garbled_gds_is_remade(tmp_path, cmim_folder):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    shutil.copy(CASES.parent / "export" / "garbled_gds.txt", folder / f"{CMIM_CELL}.gds")
    pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert kdb.Layout().read(str(folder / f"{CMIM_CELL}.gds")) is not None


def test_cached_record_of_another_request_is_remade(tmp_path, cmim_folder):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    meta = folder / f"{CMIM_CELL}.json"
    record = json.loads(meta.read_text())
    record["request"]["params"]["w"] = "1.2u"
    meta.write_text(json.dumps(record))
    records = pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert records[CMIM_CELL]["request"]["params"]["w"] == "1.15u"


@pytest.mark.parametrize("key, value", [("kit", "nokit"), ("digest", "0000000000000000"),
                                        ("runner", "0000000000000000")])
def test_cached_record_of_another_kit_is_remade(tmp_path, cmim_folder, key, value):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    meta = folder / f"{CMIM_CELL}.json"
    record = json.loads(meta.read_text())
    record["request"][key] = value
    meta.write_text(json.dumps(record))
    records = pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert records[CMIM_CELL]["request"] == pcell.request_of("cmim", {"l": "1.15u", "w": "1.15u"})


@pytest.mark.parametrize("key", ["cell", "size", "shapes"])
def test_cached_record_without_a_key_is_remade(tmp_path, cmim_folder, key):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    meta = folder / f"{CMIM_CELL}.json"
    record = json.loads(meta.read_text())
    del record[key]
    meta.write_text(json.dumps(record))
    records = pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert key in records[CMIM_CELL]


def cut_gds(path):
    path.write_bytes(path.read_bytes()[:200])


def other_cell_gds(path):
    layout = kdb.Layout()
    layout.create_cell("other").shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(path))


def grown_size(path):
    meta = path.with_suffix(".json")
    record = json.loads(meta.read_text())
    record["size"][1] += 350
    meta.write_text(json.dumps(record))


@pytest.mark.parametrize("damage, reason", [(cut_gds, "cannot be read"), (other_cell_gds, f"has no cell {CMIM_CELL}"),
                                            (grown_size, "does not span the size")])
def test_damaged_cached_variant_is_remade(tmp_path, cmim_folder, damage, reason):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    damage(folder / f"{CMIM_CELL}.gds")
    assert reason in pcell._cached(folder, CMIM_CELL, pcell.request_of("cmim", {"l": "1.15u", "w": "1.15u"}))[1]
    records = pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert records[CMIM_CELL] == json.loads((cmim_folder / f"{CMIM_CELL}.json").read_text())


def test_cached_record_without_gds_is_remade(tmp_path, cmim_folder):
    folder = copy_cache(cmim_folder, tmp_path / "cache")
    (folder / f"{CMIM_CELL}.gds").unlink()
    pcell.make([tech.cmim_request(1.15)], folder)
    assert (folder / "klayout.log").is_file()
    assert (folder / f"{CMIM_CELL}.gds").is_file()


def test_klayout_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(pcell.PCellError, match="klayout is not on PATH"):
        pcell.make([tech.cmim_request(1.15)], tmp_path / "out")


def test_klayout_that_writes_nothing(tmp_path, stand_in_klayout):
    stand_in_klayout("klayout_writes_nothing")
    with pytest.raises(pcell.PCellError, match=f"wrote no usable variant .*\n{CMIM_CELL}: no GDS and record"):
        pcell.make([tech.cmim_request(1.15)], tmp_path / "out")


def test_each_klayout_run_has_a_temporary_folder_of_its_own(tmp_path, stand_in_klayout):
    # the kit's PCell library writes fixed file names there, so runs at once must not share it
    stand_in_klayout("klayout_reports_tmpdir")
    folders = []
    for run in range(2):
        with pytest.raises(pcell.PCellError, match="wrote no usable variant"):
            pcell.make([tech.cmim_request(1.15)], tmp_path / f"out{run}")
        log = (tmp_path / f"out{run}" / "klayout.log").read_text().split()
        assert log[1] == "exists"
        folders.append(Path(log[0].removeprefix("TMPDIR=")))
    assert folders[0] != folders[1]
    assert all(folder.name.startswith("rusca-klayout-") and not folder.exists() for folder in folders)


def test_klayout_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(pcell, "TIMEOUT", 0.01)
    with pytest.raises(pcell.PCellError, match="did not finish"):
        pcell.make([tech.cmim_request(1.15)], tmp_path / "out")


def test_garbled_record_from_klayout_fails_and_is_removed(tmp_path, stand_in_klayout):
    stand_in_klayout("klayout_garbled_record")
    folder = tmp_path / "out"
    with pytest.raises(pcell.PCellError, match=f"{CMIM_CELL}: {CMIM_CELL}.json is not JSON"):
        pcell.make([tech.cmim_request(1.15)], folder)
    assert not (folder / f"{CMIM_CELL}.gds").exists()
    assert not (folder / f"{CMIM_CELL}.json").exists()


def test_template_folder_that_cannot_be_made(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(pcell.PCellError, match="cannot make the template folder"):
        pcell.make([tech.cmim_request(1.15)], tmp_path / "file" / "templates")


def test_variant_names():
    assert pcell.variant_name("cmim", {"w": "1.15u", "l": "1.15u"}) == CMIM_CELL
    assert pcell.variant_name("cmim", {"w": "-1u"}) == "cmim_wm1u"


# cmim template

def test_cmim_template_pins(cmim_unit):
    template, record = cmim_unit
    pins = template.pins()
    assert sorted(pins) == ["MINUS", "PLUS"]
    assert list(pins["PLUS"].layer) == ["TopMetal1", "pin"]
    assert list(pins["MINUS"].layer) == ["Metal5", "pin"]
    assert pins["PLUS"].xy.flatten().tolist() == shape_boxes(record, "TopMetal1.drawing")[0]
    assert pins["MINUS"].xy.flatten().tolist() == shape_boxes(record, "Metal5.drawing")[0]
    assert template.libname == kit.rule(KIT, "libName")
    assert template.cellname == CMIM_CELL


def test_cmim_template_origin_is_lower_left(cmim_unit, cmim_folder):
    template, record = cmim_unit
    width, height = record["size"]
    assert template.bbox().tolist() == [[0, 0], [width, height]]

    layout = kdb.Layout()
    layout.read(str(cmim_folder / f"{CMIM_CELL}.gds"))
    cell = layout.cell(CMIM_CELL)
    assert cell.bbox() == kdb.Box(0, 0, width, height)
    for label in ("TopMetal1.drawing", "Metal5.drawing"):
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(KIT, label))))
        assert region.bbox() == kdb.Box(*shape_boxes(record, label)[0]), label


def test_cmim_template_not_made(tmp_path):
    with pytest.raises(pcell.PCellError, match="was not made"):
        tech.cmim_template(1.15, tmp_path)


def test_cmim_template_from_truncated_record(tmp_path):
    shutil.copy(CASES / "truncated_record.json", tmp_path / f"{CMIM_CELL}.json")
    with pytest.raises(pcell.PCellError, match="is not a readable PCell record"):
        tech.cmim_template(1.15, tmp_path)


@pytest.mark.parametrize("copies", [0, 2])
def test_pcell_template_needs_one_shape_a_pin(cmim_unit, copies):
    _, record = cmim_unit
    number = list(kit.layer(KIT, "TopMetal1.drawing"))
    shapes = [shape for shape in record["shapes"] if shape["layer"] != number]
    shapes += [shape for shape in record["shapes"] if shape["layer"] == number] * copies
    with pytest.raises(KitError, match=f"has {copies} shapes on TopMetal1.drawing for pin PLUS"):
        tech.pcell_template(dict(record, shapes=shapes), {"PLUS": "TopMetal1.drawing"})
