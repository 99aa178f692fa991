"""Floorplan picture of a cell from its GDS, for the design notes."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.colors import to_rgba  # noqa: E402
from matplotlib.patches import PathPatch, Rectangle  # noqa: E402
from matplotlib.patheffects import withStroke  # noqa: E402
from matplotlib.path import Path as DrawPath  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rusca.checks import enclosure  # noqa: E402
from rusca.tech import kit  # noqa: E402

KIT = "sg13g2"

# drawn bottom up, so the wells lie under everything else
LAYERS = {
    "NWell": ("#c9b27c", 0.25),
    "Activ": ("#2ca02c", 0.45),
    "GatPoly": ("#d62728", 0.55),
    "Metal3": ("#ff7f0e", 0.35),
    "Metal4": ("#1f77b4", 0.35),
    "Metal5": ("#9467bd", 0.35),
    "MIM": ("#e7298a", 0.45),
    "TopMetal1": ("#e6ab02", 0.30),
    "TopMetal2": ("#7f7f7f", 0.30),
}
LABEL_PURPOSES = (".pin", ".text")
HALO = [withStroke(linewidth=1.5, foreground="white")]

# the longer side of the drawing, in inches
FIGURE_IN = 9.0
DPI = 200


class FloorplanError(Exception):
    pass


def read_boxes(path):
    try:
        entries = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FloorplanError(f"cannot read boxes from {path}: {error}") from error
    if not isinstance(entries, list):
        raise FloorplanError(f"{path} must hold a list of {{\"name\": ..., \"box\": [x1, y1, x2, y2]}}")

    boxes = []
    for n, entry in enumerate(entries):
        corners = entry.get("box") if isinstance(entry, dict) else None
        name = entry.get("name") if isinstance(entry, dict) else None
        numbers = isinstance(corners, list) and len(corners) == 4 and all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in corners)
        if not isinstance(name, str) or not numbers:
            raise FloorplanError(f"entry {n} of {path} is not {{\"name\": text, \"box\": [x1, y1, x2, y2]}} in um")
        x1, y1, x2, y2 = corners
        boxes.append((name, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
    return boxes


def read_cell(path, cell_name):
    try:
        layout, cell = enclosure.read_cell(path, cell_name)
    except enclosure.EnclosureError as error:
        raise FloorplanError(str(error)) from error
    if cell.bbox().empty():
        raise FloorplanError(f"cell {cell.name} of {path} draws nothing")
    return layout, cell


def outline(region, dbu):
    """One path of all polygons of a merged region; KLayout winds holes against their hulls, so they stay empty."""
    vertices, codes = [], []
    for polygon in region.each():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for contour in contours:
            points = [(point.x, point.y) for point in contour]
            vertices += points + points[:1]
            codes += [DrawPath.MOVETO] + [DrawPath.LINETO] * (len(points) - 1) + [DrawPath.CLOSEPOLY]
    return DrawPath(np.array(vertices, dtype=float) * dbu, codes)


def labels(layout, cell):
    found = []
    numbers = {number for name, number in kit.layers(KIT).items() if name.endswith(LABEL_PURPOSES)}
    for number in sorted(numbers):
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.dtext
            found.append((text.string, text.x, text.y))
    return found


def write_labels(figure, axes, found):
    """Writes each label beside its point, moved up past the labels before it that it would cover.

    Pins of a bus sit a wire pitch apart, far closer than the height of a label at this scale.
    """
    renderer = figure.canvas.get_renderer()
    taken = []
    for text, x, y in sorted(found, key=lambda item: (item[2], item[1])):
        probe = axes.annotate(text, (x, y), xytext=(2, 0), textcoords="offset points", fontsize=5, va="center")
        box = probe.get_window_extent(renderer)
        probe.remove()
        shift = 0.0
        while any(box.translated(0, shift).overlaps(other) for other in taken):
            shift += box.height
        taken.append(box.translated(0, shift))

        leader = {"arrowstyle": "-", "linewidth": 0.3, "shrinkA": 0, "shrinkB": 0} if shift else None
        axes.annotate(text, (x, y), xytext=(2, shift * 72 / figure.dpi), textcoords="offset points",
                      fontsize=5, va="center", arrowprops=leader, path_effects=HALO)
    if found:
        axes.scatter([x for _, x, _ in found], [y for _, _, y in found], s=0.5, color="black")


def draw(layout, cell, boxes, output):
    extent = cell.dbbox()
    for _, corners in boxes:
        extent += kdb.DBox(*corners)
    scale = FIGURE_IN / max(extent.width(), extent.height())
    figure, axes = plt.subplots(figsize=(max(extent.width() * scale, 3.0), max(extent.height() * scale, 3.0)))

    # layers
    handles = []
    for name, (colour, alpha) in LAYERS.items():
        index = layout.find_layer(*kit.layer(KIT, f"{name}.drawing"))
        if index is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        patch = PathPatch(outline(region, layout.dbu), facecolor=to_rgba(colour, alpha), edgecolor=colour,
                          linewidth=0.3, label=name)
        handles.append(axes.add_patch(patch))

    # marked blocks
    for name, (x1, y1, x2, y2) in boxes:
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="black",
                                 linestyle="--", linewidth=0.8))
        axes.text(x1, y2, f" {name}", fontsize=7, ha="left", va="top", clip_on=True,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.7, "pad": 1})

    margin = 0.02 * max(extent.width(), extent.height())
    axes.set_xlim(extent.left - margin, extent.right + margin)
    axes.set_ylim(extent.bottom - margin, extent.top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {cell.dbbox().width():.2f} um x {cell.dbbox().height():.2f} um")
    axes.apply_aspect()
    write_labels(figure, axes, labels(layout, cell))
    if handles:
        axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    try:
        figure.savefig(output, dpi=DPI, bbox_inches="tight")
    except OSError as error:
        raise FloorplanError(f"cannot write {output}: {error}") from error
    finally:
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="cell to draw (default: the single top cell)")
    parser.add_argument("--boxes", help='JSON list of {"name": ..., "box": [x1, y1, x2, y2]} in um to outline')
    args = parser.parse_args(argv)

    try:
        boxes = read_boxes(args.boxes) if args.boxes else []
        layout, cell = read_cell(args.gds, args.cell)
        draw(layout, cell, boxes, args.png)
    except (FloorplanError, kit.KitError) as error:
        print("floorplan: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
