"""Geometry corners of a metal layer, from the study configuration ([geometry_corner.*], [layer.*]).

Process values are those of SG13G2 Process Specification Rev. 1.2 as copied into config/study.toml
(dw_nm section 2.13, rs_mohm_sq section 2.13, thickness_nm section 2.16, area_cap_below_af_um2
section 2.17), each a triple [min, target, max]. Every pick below is made with max()/min() over the
triple (target: the middle value of the sorted triple), never by position, so a triple given in
any order gives the same corner.

- width:  "max" = drawn + max(dw), "min" = drawn + min(dw), "drawn" = drawn.
- spacing: the pitch is kept, so spacing = drawn spacing - (width - drawn width).
- metal thickness: "nominal" = thickness_nm; "min" = thickness_nm * rs target / max(rs).
- dielectric thickness: "nominal" = factor 1; "max" = factor area-cap target / min(area cap),
  applied to the dielectric thickness e under the layer (the ITF value).
- sheet resistance follows the corner's metal thickness, since the process specification ties
  the two (t_min is derived from rs max): thickness "min" -> max(rs); "nominal" -> rs target.
  So delay (setup) uses rs max with the max width, race (hold) rs target with the min width, and
  nominal rs target with the drawn width. R per length is rs / width of the corner. This is the
  cross-section an extraction corner keeps (R and C of the same geometry); rs min belongs to a
  thick-metal corner, which no configured geometry corner asks for.
"""
from __future__ import annotations

from dataclasses import dataclass

from ribboncap.acceptance import trace
from ribboncap.inputs import config


class GeometryError(ValueError):
    pass


def target(triple) -> float:
    """Middle value of a [min, target, max] triple, found by sorting (order-free)."""
    vals = sorted(float(v) for v in triple)
    if len(vals) != 3:
        raise GeometryError(f"expected a triple, got {triple}")
    return vals[1]


def width_um(lay: dict, choice: str) -> float:
    drawn = float(lay["min_width_um"])
    if choice == "drawn":
        return drawn
    if choice == "max":
        return drawn + max(lay["dw_nm"]) * 1e-3
    if choice == "min":
        return drawn + min(lay["dw_nm"]) * 1e-3
    raise GeometryError(f"unknown width choice {choice!r}")


def t_min_nm(lay: dict) -> float:
    return float(lay["thickness_nm"]) * target(lay["rs_mohm_sq"]) / max(lay["rs_mohm_sq"])


def dielectric_max_factor(lay: dict) -> float:
    caps = lay["area_cap_below_af_um2"]
    return target(caps) / min(caps)


def thickness_nm(lay: dict, choice: str) -> float:
    if choice == "nominal":
        return float(lay["thickness_nm"])
    if choice == "min":
        return t_min_nm(lay)
    raise GeometryError(f"unknown metal thickness choice {choice!r}")


def dielectric_factor(lay: dict, choice: str) -> float:
    if choice == "nominal":
        return 1.0
    if choice == "max":
        return dielectric_max_factor(lay)
    raise GeometryError(f"unknown dielectric thickness choice {choice!r}")


def rs_mohm_sq(lay: dict, thickness_choice: str) -> float:
    if thickness_choice == "min":
        return float(max(lay["rs_mohm_sq"]))
    if thickness_choice == "nominal":
        return target(lay["rs_mohm_sq"])
    raise GeometryError(f"unknown metal thickness choice {thickness_choice!r}")


@dataclass(frozen=True)
class Geometry:
    layer: str
    corner: str
    spacing_multiple: float
    width_um: float
    space_um: float
    thickness_um: float
    dielectric_factor: float     # multiplies the ITF dielectric thickness under the layer
    rs_mohm_sq: float

    @property
    def r_ohm_per_um(self) -> float:
        return self.rs_mohm_sq * 1e-3 / self.width_um


def corner(layer_name: str, corner_name: str, spacing_multiple: float = 1, lay: dict | None = None,
           spec: dict | None = None) -> Geometry:
    """One geometry corner of a layer at a spacing multiple of its minimum spacing.
    lay / spec default to the configuration's [layer.<name>] and [geometry_corner.<name>]."""
    lay = lay if lay is not None else config.layer(layer_name)
    spec = spec if spec is not None else config.study()["geometry_corner"][corner_name]
    trace.touch(f"corner.{corner_name}")
    w = width_um(lay, spec["width"])
    drawn_w = float(lay["min_width_um"])
    s = spacing_multiple * float(lay["min_space_um"]) - (w - drawn_w)
    if s <= 0:
        raise GeometryError(f"{layer_name} {corner_name}: spacing {s} um not positive")
    return Geometry(layer_name, corner_name, spacing_multiple, round(w, 9), round(s, 9),
                    thickness_nm(lay, spec["metal_thickness"]) * 1e-3,
                    dielectric_factor(lay, spec["dielectric_thickness"]),
                    rs_mohm_sq(lay, spec["metal_thickness"]))


NOMINAL = "nominal"     # the drawn geometry ([geometry_corner.nominal])


def corner_names() -> list[str]:
    """Every geometry corner of the configuration, nominal first (a configuration without it raises)."""
    names = list(config.study()["geometry_corner"])
    if NOMINAL not in names:
        raise GeometryError(f"no {NOMINAL} geometry corner in the configuration")
    return [NOMINAL] + [n for n in names if n != NOMINAL]
