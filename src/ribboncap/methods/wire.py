"""What every capacitance method takes and gives: one victim line of a test structure, per unit length.

A method sees a WireCase (the victim line's geometry and the grounded references around it) and returns
MethodCaps (its C to ground, per reference and summed, and its coupling to one neighbour, in aF/um), with
whether the case lies inside the method's stated range of validity.

References (who is ground): the substrate when no plane lies below the line, the plane below and the plane
above where the structure has them (specification section 4). e_um and er of a reference come from the
kit ITF as ribboncap.inputs.itf reads it (e: the dielectric thickness between the line and the reference;
er: the series permittivity over that span); er_beside is the permittivity of the dielectric the line lies in.
"""
from __future__ import annotations

from dataclasses import dataclass, field

ROLES = ("substrate", "below", "above")


@dataclass(frozen=True)
class Reference:
    role: str            # "substrate", "below" or "above"
    layer: str           # "substrate", or the plane's layer name (GatPoly, Metal1..Metal5, TopMetal1)
    e_um: float          # dielectric thickness between the line and this reference
    er: float            # series permittivity over that span

    def __post_init__(self):
        if self.role not in ROLES:
            raise ValueError(f"unknown reference role {self.role!r}")
        if not (self.e_um > 0 and self.er > 0):
            raise ValueError(f"{self.role}: non-positive e or er ({self.e_um}, {self.er})")


@dataclass(frozen=True)
class WireCase:
    layer: str
    surrounding: str                 # "substrate", "one_plane", "two_planes"
    spacing_multiple: float          # victim-neighbour spacing in multiples of the layer's minimum spacing
    width_um: float
    space_um: float                  # spacing to each neighbour (both neighbours at the same spacing)
    thickness_um: float
    references: tuple[Reference, ...]
    er_beside: float

    def reference(self, role: str) -> Reference | None:
        found = [r for r in self.references if r.role == role]
        return found[0] if found else None

    @property
    def nearest(self) -> Reference:
        """The reference with the thinnest dielectric (the two-wire coupling term's plane)."""
        return min(self.references, key=lambda r: r.e_um)


@dataclass(frozen=True)
class MethodCaps:
    method: str
    cg_af_um: float                        # victim C to ground, summed over the references (single_wire: total C)
    cm_af_um: float | None                 # coupling to one neighbour; None when the method gives none
    in_range: bool                         # inside the method's stated range of validity
    ratios: dict = field(default_factory=dict)       # the ratios the range is judged on
    cg_terms: dict = field(default_factory=dict)     # role -> C to that reference (aF/um)
