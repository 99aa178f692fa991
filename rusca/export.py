"""laygo2 designs to GDS through klayout.db, with instance transforms and template cells merged."""

import os
import shutil
import tempfile
from pathlib import Path

import klayout.db as kdb
import laygo2.object.physical as physical
import numpy as np

from . import netlist, tech
from .lef import write_lef
from .tech import kit

# laygo2 transform name to klayout (rotation in quarter turns, mirror about x first)
TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
              "MX": (0, True), "MY": (2, True), "MXY": (1, True)}


class ExportError(RuntimeError):
    pass


def _layer(layout, kit_name, name, purpose):
    number, datatype = kit.layer(kit_name, f"{name}.{purpose}")
    return layout.layer(number, datatype)


def _trans(transform, xy):
    if transform not in TRANSFORMS:
        raise ExportError(f"transform {transform} has no GDS equivalent")
    rotation, mirror = TRANSFORMS[transform]
    return kdb.Trans(rotation, mirror, int(xy[0]), int(xy[1]))


def _box(xy, hextension=0, vextension=0):
    xy = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(xy[0][0] - hextension), int(xy[0][1] - vextension),
                   int(xy[1][0] + hextension), int(xy[1][1] + vextension))


class GdsWriter:
    """Collects designs into one klayout layout; template cells are read once each."""

    def __init__(self, templates, kit_name="sg13g2"):
        self.templates = Path(templates)
        self.kit_name = kit_name
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cells = {}

    def _template_cell(self, cellname):
        if cellname in self.cells:
            return self.cells[cellname]
        for lower, upper in tech.VIAS:
            if cellname == tech.via_cell_name(lower, upper):
                if self.layout.has_cell(cellname):
                    raise ExportError(f"{cellname} is both a design being written and a via cell it places")
                cell = self.layout.create_cell(cellname)
                for label, box in tech.via_shapes(self.kit_name, lower, upper):
                    name, purpose = label.split(".")
                    cell.shapes(_layer(self.layout, self.kit_name, name, purpose)).insert(kdb.Box(*box))
                self.cells[cellname] = cell
                return cell

        if self.layout.has_cell(cellname):
            raise ExportError(f"{cellname} is both a design being written and a template it places")
        path = self.templates / f"{cellname}.gds"
        if not path.is_file():
            raise ExportError(f"no template GDS for cell {cellname} in {self.templates}")
        source = kdb.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise ExportError(f"cannot read template GDS {path}: {error}") from error
        top = source.cell(cellname)
        if top is None:
            raise ExportError(f"{path} has no cell {cellname}")
        cell = self.layout.create_cell(cellname)
        cell.copy_tree(top)
        self.cells[cellname] = cell
        return cell

    def _shape(self, cell, obj, master=None):
        if isinstance(obj, physical.Pin):
            name, _ = obj.layer
            box = _box(obj.xy)
            cell.shapes(_layer(self.layout, self.kit_name, name, "pin")).insert(box)
            text = kdb.Text(obj.netname, kdb.Trans(box.center().x, box.center().y))
            cell.shapes(_layer(self.layout, self.kit_name, name, "text")).insert(text)
        elif isinstance(obj, physical.Rect):
            name, purpose = obj.layer
            box = _box(obj.xy, obj.hextension, obj.vextension)
            cell.shapes(_layer(self.layout, self.kit_name, name, purpose)).insert(box)
        elif isinstance(obj, physical.Text):
            name, purpose = obj.layer
            cell.shapes(_layer(self.layout, self.kit_name, name, purpose)).insert(
                kdb.Text(obj.text, kdb.Trans(int(obj.xy[0]), int(obj.xy[1]))))
        elif isinstance(obj, physical.Instance):
            template = self._template_cell(obj.cellname)
            if obj.shape is None:
                cell.insert(kdb.CellInstArray(template.cell_index(), _trans(obj.transform, obj.xy)))
            else:
                for index in np.ndindex(tuple(obj.shape.tolist())):
                    element = obj[index]
                    cell.insert(kdb.CellInstArray(template.cell_index(), _trans(element.transform, element.xy)))
        elif isinstance(obj, physical.VirtualInstance):
            raise ExportError(f"virtual instance {obj.name} is not flattened by this writer")
        else:
            raise ExportError(f"cannot write {type(obj).__name__} {getattr(obj, 'name', '')}")

    def add(self, design, extra=None):
        """Write a laygo2 design as a cell; `extra` adds (layer label, klayout region or shape) pairs."""
        if self.layout.has_cell(design.cellname):
            raise ExportError(f"cell {design.cellname} is written twice")
        cell = self.layout.create_cell(design.cellname)
        for _, obj in design.items():
            self._shape(cell, obj)
        for label, shape in extra or []:
            name, purpose = label.split(".")
            cell.shapes(_layer(self.layout, self.kit_name, name, purpose)).insert(shape)
        self.cells[design.cellname] = cell
        return cell

    def write(self, path, cellname):
        cell = self.layout.cell(cellname)
        if cell is None:
            raise ExportError(f"no cell {cellname} to write")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        # no time stamps, so that an unchanged design gives the same bytes
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def write_gds(design, path, templates, kit_name="sg13g2", extra=None, subcells=()):
    """`design` as the top cell of a GDS file; `subcells` are designs of the cells that it places whole."""
    writer = GdsWriter(templates, kit_name)
    for subcell in subcells:
        writer.add(subcell)
    writer.add(design, extra)
    writer.write(path, design.cellname)
    return path


def write_views(cell, folder):
    """Views of a primitive or block under `folder`: gds/, spice/, lef/ and, with a plan, plans/.

    A cell that has no layout yet (its design is None) gets its SPICE netlist and plan alone.

    Every view is written into a staging folder beside them and moved into place only once all
    of them are written, so a failed write leaves the views of an earlier write as they were.
    Magic's run folder is kept in magic/ only when the LEF fails. The LEF pins take their DIRECTION
    and USE from the cell's extra["pins"] where it has one (see rusca.lef.write_lef).
    """
    folder = Path(folder)
    names = {"spice": f"{cell.name}.spice"}
    if cell.design is not None:
        names.update(gds=f"{cell.name}.gds", lef=f"{cell.name}.lef")
    if cell.plan is not None:
        names["plans"] = f"{cell.name}.csv"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=f".{cell.name}-", dir=folder))
    except OSError as error:
        raise ExportError(f"cannot write the views of {cell.name} under {folder}: {error}") from error

    staged = {kind: staging / name for kind, name in names.items()}
    placed = {kind: folder / kind / name for kind, name in names.items()}
    try:
        netlist.write_spice(cell.circuit, staged["spice"])
        if cell.plan is not None:
            staged["plans"].write_text(cell.plan.table())
        if cell.design is not None:
            write_gds(cell.design, staged["gds"], cell.templates, cell.kit, subcells=getattr(cell, "subcells", ()))
            try:
                write_lef(staged["gds"], cell.name, staged["lef"], staging / "magic", ports=cell.circuit.ports,
                          pins=cell.extra.get("pins"), kit=cell.kit)
            except RuntimeError as error:
                if not (staging / "magic").is_dir():
                    raise
                kept = folder / "magic" / cell.name
                shutil.rmtree(kept, ignore_errors=True)
                kept.parent.mkdir(exist_ok=True)
                shutil.move(staging / "magic", kept)
                raise ExportError(f"{error}\nMagic's run folder is kept in {kept}") from error

        for path in placed.values():
            path.parent.mkdir(exist_ok=True)
        blocked = [str(path) for path in placed.values() if path.is_dir()]
        if blocked:
            raise ExportError(f"a folder stands where a view goes: {', '.join(blocked)}")
        for kind, path in staged.items():
            os.replace(path, placed[kind])
    except (OSError, RuntimeError) as error:
        raise ExportError(f"cannot write the views of {cell.name} under {folder}: {error}") from error
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return placed
