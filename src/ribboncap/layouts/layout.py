"""Test-structure layout: three parallel lines (aggressor A, victim V, aggressor B) drawn with klayout.db.

The spine's structures are Metal2 lines over substrate (nothing else drawn), at the layer's minimum
width, spacings of 1x, 2x and 4x its minimum spacing, lengths [layout].lengths_um (10, 50, 200 um;
the spine's own length spine.length_um is one of them). One GDS per spacing and length,
written without timestamps so that a redraw gives the same bytes.

Layer numbers come from the study configuration: layer.<name>.gds_layer with datatype 0 for the
drawing and [layout].label_datatype (25) for the net labels. The kit's KLayout layer map
(libs.tech/klayout/tech/sg13g2.map) names 10/25 "NAME Metal2/PIN", and Magic's GDS input rules
(libs.tech/magic/ihp-sg13g2-cifin.tech) read 10/25 as MET2TXT with "labels MET2TXT text" into layer m2;
tests/test_layout.py reads both kit files and checks this for the layer drawn.
Each label's origin lies on the centre line of its metal, at mid-length.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

from ribboncap import runlog
from ribboncap.inputs import config, paths

NETS = ("A", "V", "B")          # bottom to top: aggressor A, victim V, aggressor B


class LayoutError(RuntimeError):
    pass


def layout_cfg() -> dict:
    return config.study()["layout"]


def grid_nm() -> int:
    return int(config.spine()["grid_nm"])


@dataclass(frozen=True)
class Structure:
    layer: str
    surrounding: str
    spacing_multiple: int
    length_um: float
    width_um: float
    space_um: float

    @property
    def name(self) -> str:
        return f"{self.layer.lower()}_{self.surrounding}_s{self.spacing_multiple}x_l{self.length_um:g}"

    @property
    def gds_name(self) -> str:
        return f"{self.name}.gds"


def structures(layer_name: str | None = None, surrounding: str | None = None) -> list[Structure]:
    """All structures of a layer and surrounding: spacing multiples x lengths ([layout].lengths_um),
    at the layer's minimum width. Defaults: the spine's layer and surrounding."""
    sp = config.spine()
    layer_name = layer_name or sp["layer"]
    surrounding = surrounding or sp["surrounding"]
    if surrounding != "substrate":
        raise NotImplementedError(f"surrounding {surrounding!r}: only 'substrate' is drawn")
    lay = config.layer(layer_name)
    return [Structure(layer_name, surrounding, int(k), float(length),
                      float(lay["min_width_um"]), k * float(lay["min_space_um"]))
            for k in sp["spacing_multiples"] for length in layout_cfg()["lengths_um"]]


def spine_structures() -> list[Structure]:
    """The spine's structures: each spacing multiple at spine.length_um."""
    length = float(config.spine()["length_um"])
    out = [s for s in structures() if s.length_um == length]
    if len(out) != len(config.spine()["spacing_multiples"]):
        raise LayoutError(f"spine length {length} um is not among [layout].lengths_um")
    return out


def _to_dbu(value_um: float, dbu_um: float) -> int:
    """Micrometres to database units; the value must be an exact multiple of the grid."""
    n = round(value_um / dbu_um)
    if abs(n * dbu_um - value_um) > 1e-9:
        raise LayoutError(f"{value_um} um is not a whole number of database units ({dbu_um} um)")
    g = grid_nm() * 1e-3 / dbu_um
    if abs(n / g - round(n / g)) > 1e-9:
        raise LayoutError(f"{value_um} um is off the {grid_nm()} nm grid")
    return n


def line_boxes(s: Structure) -> dict[str, tuple[float, float, float, float]]:
    """Each net's line as (x0, y0, x1, y1) in um: lines run along x, stacked in y (A, V, B)."""
    boxes = {}
    y = 0.0
    for net in NETS:
        boxes[net] = (0.0, round(y, 6), s.length_um, round(y + s.width_um, 6))
        y += s.width_um + s.space_um
    return boxes


def label_points(s: Structure, omit: tuple[str, ...] = ()) -> dict[str, tuple[float, float]]:
    """Label origin per net: mid-length, on the centre line of the net's metal."""
    pts = {}
    for net, (x0, y0, x1, y1) in line_boxes(s).items():
        if net not in omit:
            pts[net] = (round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6))
    return pts


def draw(s: Structure, path: Path, omit_labels: tuple[str, ...] = ()) -> Path:
    """Write one structure's GDS to path (no timestamps). omit_labels leaves labels out (for tests)."""
    import klayout.db as kdb

    lay_cfg = config.layer(s.layer)
    lc = layout_cfg()
    with runlog.timed("klayout"):
        ly = kdb.Layout()
        ly.dbu = float(lc["dbu_um"])
        top = ly.create_cell(s.name.upper())
        metal = ly.layer(int(lay_cfg["gds_layer"]), int(lc["drawing_datatype"]))
        text = ly.layer(int(lay_cfg["gds_layer"]), int(lc["label_datatype"]))
        boxes = line_boxes(s)
        for net in NETS:
            x0, y0, x1, y1 = (_to_dbu(v, ly.dbu) for v in boxes[net])
            top.shapes(metal).insert(kdb.Box(x0, y0, x1, y1))
        for net, (x, y) in label_points(s, omit_labels).items():
            top.shapes(text).insert(kdb.Text(net, kdb.Trans(_to_dbu(x, ly.dbu), _to_dbu(y, ly.dbu))))
        opt = kdb.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        opt.gds2_libname = "RIBBONCAP"
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(path), opt)
    return path


def redraw(folder: Path) -> dict[tuple[int, float], Path]:
    """Draw every structure (spacings x lengths) into folder; returns {(spacing multiple, length): GDS path}."""
    return {(s.spacing_multiple, s.length_um): draw(s, Path(folder) / s.gds_name) for s in structures()}


def committed_path(s: Structure) -> Path:
    p = paths.CASES / s.gds_name
    if not p.is_file():
        raise LayoutError(f"committed GDS missing: {p} (run ribboncap.layouts.layout.redraw(paths.CASES))")
    return p


def committed_all() -> dict[tuple[int, float], Path]:
    """All committed GDS files, {(spacing multiple, length): path}; a missing file raises LayoutError."""
    return {(s.spacing_multiple, s.length_um): committed_path(s) for s in structures()}


def committed_gds() -> dict[int, Path]:
    """The committed spine GDS files (spine length), {spacing multiple: path}."""
    return {s.spacing_multiple: committed_path(s) for s in spine_structures()}


@functools.cache
def read_shapes(path: Path) -> dict:
    """Read a GDS back: {"boxes": {(layer, datatype): [(x0,y0,x1,y1) um]}, "texts": [(layer, dt, string, x, y)],
    "dbu": dbu, "top": name}. Used by the tests to check grid, labels and geometry."""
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
