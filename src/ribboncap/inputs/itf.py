"""The kit's interconnect stack, read from its ITF file (kit.kit_file("itf")).

Interpretation of the ITF stack, as this module applies it (a decision of this project, stated here
and checked in tests/test_itf.py):
- The file lists layers top-down: the first DIELECTRIC/CONDUCTOR line is the highest.
- Only DIELECTRIC thicknesses build the stack height. A CONDUCTOR adds no height: its bottom lies on
  the top of the dielectric listed directly below it, and its thickness lies inside the
  dielectric(s) listed above it (e.g. Metal2, 0.49 um, inside ox2, 1.03 um).
- Height zero is the top of the lowest dielectric, "Trench" (0.4 um, ER 8.85). That layer is taken
  as lying in the silicon (the isolation trench); Activ, listed just above it, has its bottom at
  zero. The "substrate" plane of the formula methods is this z = 0 surface.
  With this reading the conductor bottoms are: GatPoly 0.40, Metal1 1.08, Metal2 2.00, Metal3 3.03,
  Metal4 4.06, Metal5 5.09, TopMetal1 6.43, TopMetal2 11.23 um. The kit's KLayout 2.5D view
  (libs.tech/klayout/tech/d25/sg13g2_beol.lyd25) gives the same zstart for GatPoly and Metal2 up to
  TopMetal2, and 1.04 um for Metal1 (0.04 um lower than this reading); the test compares them.
- e (dielectric thickness under a conductor) is the conductor's bottom height minus the height of
  the plane: the substrate (z = 0) or the top of the conductor below.
- eps_r under a conductor is the series (thickness-weighted) permittivity of the dielectric layers
  between the plane and the conductor bottom: e / sum(t_i / ER_i). eps_r beside a conductor (for
  the coupling term) is the ER of the dielectric the conductor's thickness lies in.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from ribboncap.inputs import kit


class ItfError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    kind: str            # "DIELECTRIC" or "CONDUCTOR"
    name: str
    thickness_um: float
    er: float | None     # dielectrics only


_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", re.IGNORECASE)


def parse_text(text: str) -> list[Layer]:
    """Layers top-down as listed. A DIELECTRIC without THICKNESS or ER, or a CONDUCTOR without
    THICKNESS, raises ItfError; so does a file with no conductor."""
    layers = []
    for ln in text.splitlines():
        if ln.strip().startswith("$"):
            continue
        m = _LINE.match(ln)
        if not m:
            if re.match(r"^\s*(DIELECTRIC|CONDUCTOR)\b", ln, re.IGNORECASE):
                raise ItfError(f"unparsed ITF line: {ln!r}")
            continue
        kind, name, body = m.group(1).upper(), m.group(2), m.group(3)
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        if "THICKNESS" not in fields:
            raise ItfError(f"{name}: no THICKNESS")
        er = None
        if kind == "DIELECTRIC":
            if "ER" not in fields:
                raise ItfError(f"{name}: no ER")
            er = float(fields["ER"])
        layers.append(Layer(kind, name, float(fields["THICKNESS"]), er))
    if not any(l.kind == "CONDUCTOR" for l in layers):
        raise ItfError("no CONDUCTOR in the ITF")
    if not layers or layers[-1].kind != "DIELECTRIC":
        raise ItfError("the lowest ITF layer is not a dielectric")
    return layers


@functools.cache
def stack() -> tuple[Layer, ...]:
    return tuple(parse_text(Path(kit.kit_file("itf")).read_text()))


def dielectric_spans(layers=None) -> list[tuple[Layer, float, float]]:
    """(dielectric, z_bottom, z_top) in um, bottom-up, with z = 0 at the top of the lowest dielectric."""
    layers = list(layers or stack())
    diel = [l for l in layers if l.kind == "DIELECTRIC"]
    spans = []
    z = -diel[-1].thickness_um
    for d in reversed(diel):
        spans.append((d, z, z + d.thickness_um))
        z += d.thickness_um
    return spans


def conductor_bottoms(layers=None) -> dict[str, float]:
    """Bottom height (um) of each conductor: the top of the dielectric listed directly below it."""
    layers = list(layers or stack())
    out = {}
    for i, l in enumerate(layers):
        if l.kind != "CONDUCTOR":
            continue
        below = layers[i + 1:]
        diel_below = [d for d in below if d.kind == "DIELECTRIC"]
        if not diel_below:
            raise ItfError(f"{l.name}: no dielectric below it")
        # the lowest dielectric's top is z = 0; each further dielectric below the conductor adds its thickness
        out[l.name] = float(sum(d.thickness_um for d in diel_below[:-1]))
    return out


def conductor(name: str, layers=None) -> Layer:
    for l in layers or stack():
        if l.kind == "CONDUCTOR" and l.name == name:
            return l
    raise ItfError(f"conductor {name} not in the ITF")


def _series_er(z0: float, z1: float, layers=None) -> float:
    """Series permittivity of the dielectrics between heights z0 < z1."""
    if z1 <= z0:
        raise ItfError(f"empty dielectric span {z0}..{z1}")
    s = 0.0
    for d, lo, hi in dielectric_spans(layers):
        ov = min(hi, z1) - max(lo, z0)
        if ov > 0:
            s += ov / d.er
    return (z1 - z0) / s


def below_plane(name: str, plane: str = "substrate", layers=None) -> dict:
    """Dielectric under a conductor: {"e_um": bottom - plane height, "er": series ER over that span,
    "bottom_um", "plane_um"}. plane is "substrate" (z = 0) or a conductor name (its top)."""
    bottoms = conductor_bottoms(layers)
    if name not in bottoms:
        raise ItfError(f"conductor {name} not in the ITF")
    if plane == "substrate":
        zp = 0.0
    else:
        if plane not in bottoms:
            raise ItfError(f"plane conductor {plane} not in the ITF")
        zp = bottoms[plane] + conductor(plane, layers).thickness_um
    zb = bottoms[name]
    return {"e_um": zb - zp, "er": _series_er(zp, zb, layers), "bottom_um": zb, "plane_um": zp}


def above_plane(name: str, plane: str, layers=None) -> dict:
    """Dielectric over a conductor up to a plane conductor above it: {"e_um": plane bottom - conductor top,
    "er": series ER over that span, "top_um", "plane_um"}."""
    bottoms = conductor_bottoms(layers)
    for n in (name, plane):
        if n not in bottoms:
            raise ItfError(f"conductor {n} not in the ITF")
    zt = bottoms[name] + conductor(name, layers).thickness_um
    zp = bottoms[plane]
    if zp <= zt:
        raise ItfError(f"{plane} does not lie above {name}")
    return {"e_um": zp - zt, "er": _series_er(zt, zp, layers), "top_um": zt, "plane_um": zp}


def er_beside(name: str, layers=None) -> float:
    """ER of the dielectric the conductor's thickness lies in (the one listed directly above it)."""
    layers = list(layers or stack())
    idx = [i for i, l in enumerate(layers) if l.kind == "CONDUCTOR" and l.name == name]
    if not idx:
        raise ItfError(f"conductor {name} not in the ITF")
    above = [l for l in layers[:idx[0]] if l.kind == "DIELECTRIC"]
    if not above:
        raise ItfError(f"{name}: no dielectric above it")
    return above[-1].er
