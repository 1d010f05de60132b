"""The test structures of specification section 4, as data: which exist, their geometry and their planes.

A structure is three parallel lines (aggressor A, victim V, aggressor B, bottom to top) on one layer, at the
layer's minimum width, spaced 1x, 2x or 4x the layer's minimum spacing, 10, 50 or 200 um long, in one of
three surroundings (config [structures], equal to the specification's):
- substrate: nothing else drawn;
- one_plane: the adjacent metal below; where no metal lies below (Metal1), the metal above;
- two_planes: the adjacent layers below and above in [layout].plane_stack (Metal1: GatPoly below and
  Metal2 above; Metal5: Metal4 below and TopMetal1 above).
Each plane is one rectangle that overhangs the bundle by [layout].plane_margin_um on every side and
carries its own label: net BELOW or ABOVE. A family is one layer in one surrounding (15 families, 9
structures each: 135).
"""
from __future__ import annotations

from dataclasses import dataclass

from ribboncap.inputs import config

LINES = ("A", "V", "B")                   # bottom to top: aggressor A, victim V, aggressor B
PLANE_NET = {"below": "BELOW", "above": "ABOVE"}
ROLES = ("below", "above")


class StructureError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Family:
    layer: str
    surrounding: str

    @property
    def item_id(self) -> str:
        return f"structure.{self.layer}.{self.surrounding}"


@dataclass(frozen=True)
class Structure:
    layer: str
    surrounding: str
    spacing_multiple: int
    length_um: float
    width_um: float
    space_um: float
    planes: tuple[tuple[str, str], ...] = ()     # (role, plane layer), below first

    @property
    def family(self) -> Family:
        return Family(self.layer, self.surrounding)

    @property
    def name(self) -> str:
        return f"{self.layer.lower()}_{self.surrounding}_s{self.spacing_multiple}x_l{self.length_um:g}"

    @property
    def gds_name(self) -> str:
        return f"{self.name}.gds"

    @property
    def cell(self) -> str:
        return self.name.upper()

    @property
    def nets(self) -> tuple[str, ...]:
        return LINES + tuple(PLANE_NET[role] for role, _ in self.planes)


def spec() -> dict:
    return config.study()["structures"]


def plane_layers(layer: str, surrounding: str) -> tuple[tuple[str, str], ...]:
    """The planes of a surrounding, as (role, layer), by the rule in the module docstring."""
    stack = list(config.study()["layout"]["plane_stack"])
    if layer not in stack:
        raise StructureError(f"{layer} is not in [layout].plane_stack")
    i = stack.index(layer)
    below = stack[i - 1] if i > 0 else None
    above = stack[i + 1] if i + 1 < len(stack) else None
    if surrounding == "substrate":
        return ()
    if surrounding == "one_plane":
        if below is not None and below.startswith("Metal"):
            return (("below", below),)
        if above is None:
            raise StructureError(f"{layer}: no metal below and no layer above for one_plane")
        return (("above", above),)
    if surrounding == "two_planes":
        if below is None or above is None:
            raise StructureError(f"{layer}: two_planes needs a layer below and above in the plane stack")
        return (("below", below), ("above", above))
    raise StructureError(f"unknown surrounding {surrounding!r}")


def families() -> list[Family]:
    s = spec()
    return [Family(layer, sur) for layer in s["layers"] for sur in s["surroundings"]]


def make(family: Family, spacing_multiple: int, length_um: float) -> Structure:
    lay = config.layer(family.layer)
    return Structure(family.layer, family.surrounding, int(spacing_multiple), float(length_um),
                     float(lay["min_width_um"]), round(spacing_multiple * float(lay["min_space_um"]), 9),
                     plane_layers(family.layer, family.surrounding))


def structures(family: Family | None = None, spacing_multiples=None, lengths_um=None) -> list[Structure]:
    """Structures of one family (or all), at the given spacings and lengths (default: the specification's)."""
    s = spec()
    fams = [family] if family is not None else families()
    ks = s["spacing_multiples"] if spacing_multiples is None else spacing_multiples
    ls = s["lengths_um"] if lengths_um is None else lengths_um
    return [make(f, k, length) for f in fams for k in ks for length in ls]


def sample(name: str) -> list[Structure]:
    """A named sample of structures (config [capacitance.samples.<name>]): every family at the sample's
    spacings and lengths, plus the line-end structure at the sample's line-end spacings."""
    cap = config.study()["capacitance"]
    if name == "all":
        return structures()
    smp = cap["samples"][name]
    out = structures(spacing_multiples=smp["spacing_multiples"], lengths_um=smp["lengths_um"])
    out += structures(spacing_multiples=smp["line_end_spacing_multiples"], lengths_um=[cap["line_end_length_um"]])
    return sorted(set(out), key=lambda s: (s.layer, s.surrounding, s.spacing_multiple, s.length_um))


def line_boxes(s: Structure) -> dict[str, tuple[float, float, float, float]]:
    """Each line as (x0, y0, x1, y1) in um: lines run along x, stacked in y (A, V, B)."""
    boxes = {}
    y = 0.0
    for net in LINES:
        boxes[net] = (0.0, round(y, 6), s.length_um, round(y + s.width_um, 6))
        y += s.width_um + s.space_um
    return boxes


def plane_box(s: Structure) -> tuple[float, float, float, float]:
    """The planes' rectangle: the bundle grown by [layout].plane_margin_um on every side."""
    m = float(config.study()["layout"]["plane_margin_um"])
    boxes = line_boxes(s)
    return (-m, -m, s.length_um + m, round(boxes[LINES[-1]][3] + m, 6))


def label_points(s: Structure, omit: tuple[str, ...] = ()) -> dict[str, tuple[float, float]]:
    """Label origin per net: a line's at mid-length on its centre line; a plane's in its overhang,
    half the margin in from its lower left corner (over no line)."""
    pts = {}
    for net, (x0, y0, x1, y1) in line_boxes(s).items():
        pts[net] = (round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6))
    if s.planes:
        x0, y0, _, _ = plane_box(s)
        m = float(config.study()["layout"]["plane_margin_um"])
        for role, _ in s.planes:
            pts[PLANE_NET[role]] = (round(x0 + m / 2, 6), round(y0 + m / 2, 6))
    return {k: v for k, v in pts.items() if k not in omit}
