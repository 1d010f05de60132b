"""KLayout drawing of the test structures (ribboncap.layouts.structures) into GDS, and reading a GDS back.

One GDS per structure, written without timestamps so that a redraw gives the same bytes. Layer and
datatype pairs come from the kit (ribboncap.layouts.kit_layers): each layer's drawing pair for its shapes,
and for its labels the pair Magic's GDS input reads as labels of that layer. Every coordinate must lie on
the [layout].grid_nm grid: an off-grid value raises rather than being rounded.
"""
from __future__ import annotations

import functools
from pathlib import Path

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.inputs import config, paths
from ribboncap.layouts import kit_layers
from ribboncap.layouts.structures import PLANE_NET, Structure, label_points, line_boxes, plane_box, structures


class LayoutError(RuntimeError):
    pass


def layout_cfg() -> dict:
    return config.study()["layout"]


def grid_nm() -> int:
    return int(layout_cfg()["grid_nm"])


def _to_dbu(value_um: float, dbu_um: float) -> int:
    """Micrometres to database units; the value must be an exact multiple of the grid."""
    n = round(value_um / dbu_um)
    if abs(n * dbu_um - value_um) > 1e-9:
        raise LayoutError(f"{value_um} um is not a whole number of database units ({dbu_um} um)")
    g = grid_nm() * 1e-3 / dbu_um
    if abs(n / g - round(n / g)) > 1e-9:
        raise LayoutError(f"{value_um} um is off the {grid_nm()} nm grid")
    return n


def draw(s: Structure, path: Path, omit_labels: tuple[str, ...] = ()) -> Path:
    """Write one structure's GDS to path (no timestamps). omit_labels leaves labels out (for tests)."""
    import klayout.db as kdb

    trace.touch(s.family.item_id)
    with runlog.timed("klayout"):
        ly = kdb.Layout()
        ly.dbu = float(layout_cfg()["dbu_um"])
        top = ly.create_cell(s.cell)
        metal = ly.layer(*kit_layers.drawing_pair(s.layer))
        text = ly.layer(*kit_layers.label_pair(s.layer))
        for x0, y0, x1, y1 in line_boxes(s).values():
            top.shapes(metal).insert(kdb.Box(*(_to_dbu(v, ly.dbu) for v in (x0, y0, x1, y1))))
        points = label_points(s, omit_labels)
        for net, (x, y) in points.items():
            if net in line_boxes(s):
                top.shapes(text).insert(kdb.Text(net, kdb.Trans(_to_dbu(x, ly.dbu), _to_dbu(y, ly.dbu))))
        for role, plane in s.planes:
            pbox = tuple(_to_dbu(v, ly.dbu) for v in plane_box(s))
            top.shapes(ly.layer(*kit_layers.drawing_pair(plane))).insert(kdb.Box(*pbox))
            net = PLANE_NET[role]
            if net in points:
                x, y = points[net]
                top.shapes(ly.layer(*kit_layers.label_pair(plane))).insert(
                    kdb.Text(net, kdb.Trans(_to_dbu(x, ly.dbu), _to_dbu(y, ly.dbu))))
        opt = kdb.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        opt.gds2_libname = "RIBBONCAP"
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(path), opt)
    return path


def redraw(folder: Path, which: list[Structure] | None = None) -> dict[str, Path]:
    """Draw structures (default: all 135) into folder; returns {structure name: GDS path}."""
    return {s.name: draw(s, Path(folder) / s.gds_name) for s in (which if which is not None else structures())}


def committed_path(s: Structure) -> Path:
    p = paths.CASES / s.gds_name
    if not p.is_file():
        raise LayoutError(f"committed GDS missing: {p} (run ribboncap.layouts.layout.redraw(paths.CASES))")
    return p


def committed_all(which: list[Structure] | None = None) -> dict[str, Path]:
    """Committed GDS files by structure name; a missing file raises LayoutError."""
    return {s.name: committed_path(s) for s in (which if which is not None else structures())}


@functools.cache
def read_shapes(path: Path) -> dict:
    """Read a GDS back: {"boxes": {(layer, datatype): [(x0,y0,x1,y1) dbu]}, "texts": [(layer, dt, string,
    x um, y um, x dbu, y dbu)], "dbu": dbu, "top": name}. Used by the tests to check grid, labels and geometry."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(path))
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    boxes: dict = {}
    texts = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in top.shapes(li).each():
            if sh.is_text():
                t = sh.text
                texts.append((info.layer, info.datatype, t.string, t.x * ly.dbu, t.y * ly.dbu, t.x, t.y))
            elif sh.is_box() or sh.is_polygon():
                b = sh.bbox()
                boxes.setdefault((info.layer, info.datatype), []).append((b.left, b.bottom, b.right, b.top))
    return {"boxes": boxes, "texts": texts, "dbu": ly.dbu, "top": top.name}
