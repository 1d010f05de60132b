"""RC ladders for the crosstalk bench: one per line (A, V, B), with coupling between matching nodes.

A line of length L and width W is cut into N equal segments. Each segment has a series resistance
rs * (L / N) / W and a capacitance to ground cg * L / N, split half to each end of the segment
(pi sections), so interior nodes carry a whole segment's capacitance and the two ends half of it.
A coupling capacitance cm * L / N per segment joins the matching nodes of two ladders with the same
split. Element values are written in ohms and farads.

Inputs are per unit length as the extraction gives them: cg and cm in aF/um, rs in mohm/sq.
"""
from __future__ import annotations

from dataclasses import dataclass

AF = 1e-18          # farads per aF (the extraction's unit, named in its keys *_af_um)
MOHM = 1e-3         # ohms per milliohm (the configuration's unit, named in rs_mohm_sq)


@dataclass(frozen=True)
class Segment:
    r_ohm: float     # series resistance per segment
    n: int           # number of segments
    length_um: float
    width_um: float

    def cap_f(self, c_af_um: float) -> float:
        """Capacitance of one segment for a per-unit-length value in aF/um."""
        return c_af_um * AF * self.length_um / self.n


def segment(length_um: float, width_um: float, rs_mohm_sq: float, n: int) -> Segment:
    if n < 1:
        raise ValueError(f"ladder needs at least one segment, got {n}")
    if length_um <= 0 or width_um <= 0 or rs_mohm_sq <= 0:
        raise ValueError(f"ladder needs positive length, width and sheet resistance "
                         f"({length_um}, {width_um}, {rs_mohm_sq})")
    r = rs_mohm_sq * MOHM * (length_um / n) / width_um
    return Segment(r, n, length_um, width_um)


def node(net: str, i: int) -> str:
    return f"{net}_{i}"


def _weights(n: int) -> list[float]:
    """Pi sections: half a segment at each end node, a whole segment at each interior node."""
    return [0.5 if i in (0, n) else 1.0 for i in range(n + 1)]


def ladder(net: str, seg: Segment, cg_af_um: float) -> list[str]:
    """Series resistors net_0 .. net_N and each node's capacitance to ground."""
    if cg_af_um < 0:
        raise ValueError(f"{net}: negative ground capacitance {cg_af_um}")
    lines = [f"R{net}{i} {node(net, i - 1)} {node(net, i)} {seg.r_ohm:.6g}" for i in range(1, seg.n + 1)]
    cseg = seg.cap_f(cg_af_um)
    for i, w in enumerate(_weights(seg.n)):
        lines.append(f"Cg{net}{i} {node(net, i)} 0 {w * cseg:.6g}")
    return lines


def coupling(victim: str, aggressor: str, seg: Segment, cm_af_um: float) -> list[str]:
    """Coupling capacitors from each node of `victim` to the matching node of `aggressor`."""
    if cm_af_um < 0:
        raise ValueError(f"{victim}-{aggressor}: negative coupling capacitance {cm_af_um}")
    cseg = seg.cap_f(cm_af_um)
    lines = []
    for i, w in enumerate(_weights(seg.n)):
        other = node(aggressor, i)
        lines.append(f"Cm{victim}{aggressor}{i} {node(victim, i)} {other} {w * cseg:.6g}")
    return lines


def totals(lines: list[str]) -> dict[str, float]:
    """Sum of element values by kind (R, Cg, Cm) in a list of ladder lines, for checks."""
    out = {"R": 0.0, "Cg": 0.0, "Cm": 0.0}
    for ln in lines:
        name, _a, _b, value = ln.split()
        kind = "Cm" if name.startswith("Cm") else "Cg" if name.startswith("Cg") else "R"
        out[kind] += float(value)
    return out
