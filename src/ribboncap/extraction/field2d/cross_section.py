"""The field solver's input: the cross-section of a test structure at a geometry corner.

A structure (specification section 4) seen across its lines: A, V, B side by side at the corner's width and
spacing (V centred on x = 0, the pitch kept: spacing = drawn spacing - (width - drawn width)), the
structure's planes as drawn by the layout stage (the bundle grown by [layout].plane_margin_um on each
side), the substrate as a ground conductor filling z <= 0 across the whole domain, and the dielectric
stack of the kit ITF as horizontal slabs. Two-dimensional: the lines are infinitely long, so every value
is per unit length and has no line-end term (the line ends come from Magic's 10 um structures only).

Which stack is used where (the ITF and SG13G2 Process Specification Rev. 1.2 differ below Metal2 in the
oxide and nitride thicknesses): the field solver uses the kit ITF on every layer, read by
ribboncap.inputs.itf (heights from its reading: z = 0 at the top of the Trench slab, conductor bottoms
GatPoly 0.40, Metal1 1.08, Metal2 2.00 um ...), like the formula methods; the process specification gives
the geometry corners only (line width delta, thickness from sheet resistance, dielectric factor from area
capacitance) and no dielectric thickness is taken from it. Magic uses its own extraction tech, not the
ITF. tests/test_field_section.py checks the slabs against the ITF and records the process
specification's values beside them.

Geometry corner (ribboncap.inputs.geometry): the lines take the corner's width and metal thickness; the
dielectric between the line and each of its references (the substrate or the plane below, the plane
above) is stretched by the corner's dielectric factor, as the formula methods multiply e of every
reference (ribboncap.methods.capcompare.wire_case). The stretch is a piecewise-linear map of height with
breakpoints at the reference below's top, the line's bottom and top and the plane above's bottom; each
slab interface is mapped through it, so every dielectric keeps its permittivity and its share of the
span. The line's bottom stays on the stretched dielectric below; with a thinner line the gap to the
plane above stays the ITF gap times the factor (the plane moves down with the line's top).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ribboncap.extraction.field2d.solver import Conductor, Section, Slab
from ribboncap.inputs import config, geometry, itf
from ribboncap.layouts import structures as st

GROUND = "substrate"


class SectionError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """One solve of the study: a family at a spacing multiple and a geometry corner."""
    layer: str
    surrounding: str
    spacing_multiple: int
    corner: str = "nominal"

    @property
    def family(self) -> st.Family:
        return st.Family(self.layer, self.surrounding)

    @property
    def name(self) -> str:
        return f"{self.layer}.{self.surrounding}.s{self.spacing_multiple}x.{self.corner}"


def settings() -> dict:
    return config.study()["field"]


def _height_map(points: list[tuple[float, float]]):
    """A monotone piecewise-linear map of height through (z, z') points, extended beyond the last points
    with slope 1 (a shift)."""
    zs = np.array([p[0] for p in points])
    ys = np.array([p[1] for p in points])
    if np.any(np.diff(zs) <= 0) or np.any(np.diff(ys) <= 0):
        raise SectionError(f"height map not increasing: {points}")

    def f(z: float) -> float:
        if z <= zs[0]:
            return float(z - zs[0] + ys[0])
        if z >= zs[-1]:
            return float(z - zs[-1] + ys[-1])
        return float(np.interp(z, zs, ys))
    return f


def build(case: Case) -> Section:
    """The cross-section of one case (lengths in um)."""
    g = geometry.corner(case.layer, case.corner, case.spacing_multiple)
    planes = dict(st.plane_layers(case.layer, case.surrounding))
    bottoms = itf.conductor_bottoms()
    line = itf.conductor(case.layer)
    zb, t_itf = bottoms[case.layer], line.thickness_um
    f = g.dielectric_factor
    z_ref = 0.0 if "below" not in planes else bottoms[planes["below"]] + itf.conductor(planes["below"]).thickness_um
    if not z_ref < zb:
        raise SectionError(f"{case.name}: reference below at {z_ref} um is not under the line at {zb} um")
    zb_new = z_ref + f * (zb - z_ref)
    pts = [(z_ref, z_ref), (zb, zb_new), (zb + t_itf, zb_new + g.thickness_um)]
    if "above" in planes:
        za = bottoms[planes["above"]]
        gap = za - (zb + t_itf)
        if gap <= 0:
            raise SectionError(f"{case.name}: plane above at {za} um is not over the line's top")
        pts.append((za, zb_new + g.thickness_um + f * gap))
    zmap = _height_map(pts)

    # lines A, V, B (bottom to top in the layout; here left to right), V centred on x = 0
    w, s = g.width_um, g.space_um
    xs = {"A": (-1.5 * w - s, -0.5 * w - s), "V": (-0.5 * w, 0.5 * w), "B": (0.5 * w + s, 1.5 * w + s)}
    y0, y1 = zmap(zb), zmap(zb + t_itf)
    conductors = [Conductor(n, x0, x1, y0, y1) for n, (x0, x1) in xs.items()]
    margin = float(config.study()["layout"]["plane_margin_um"])
    px0, px1 = xs["A"][0] - margin, xs["B"][1] + margin
    for role, pl in planes.items():
        pb = bottoms[pl]
        conductors.append(Conductor(st.PLANE_NET[role], px0, px1, zmap(pb), zmap(pb + itf.conductor(pl).thickness_um)))

    fs = settings()
    half, top = float(fs["domain_half_width_um"]), float(fs["domain_top_um"])
    spans = itf.dielectric_spans()
    y_min = spans[0][1]
    conductors.append(Conductor(GROUND, -half, half, y_min, 0.0))
    slabs = []
    for k, (d, lo, hi) in enumerate(spans):
        lo2, hi2 = zmap(lo), zmap(hi)
        if k == len(spans) - 1:
            if d.er != 1.0:
                raise SectionError(f"the ITF's top layer {d.name} is not air (ER {d.er}): no rule to extend it")
            if hi2 >= top:
                raise SectionError(f"domain top {top} um lies inside the stack (top at {hi2} um)")
            hi2 = top
        slabs.append(Slab(lo2, hi2, d.er))
    return Section(tuple(conductors), tuple(slabs), -half, half, y_min, top)


def grounds(case: Case) -> tuple[str, ...]:
    """The grounded conductors of a case: the substrate and each plane."""
    return (GROUND,) + tuple(st.PLANE_NET[r] for r, _ in st.plane_layers(case.layer, case.surrounding))
