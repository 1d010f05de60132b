"""The 2-D field solution of the test structures: one solve per case (family, spacing, geometry corner)
through a process pool, per unit length, with its grid-convergence check.

- solve_all(cases): each case's cross-section (field2d.cross_section.build) solved at the base grid and at
  one more refinement (field2d.solver.solve_converged), spread over a process pool of runlog.workers()
  (one solve per process at a time), memoised by case within the process. Any failure raises.
- terms(result): per line (A, V, B) the C to each ground (the substrate and each plane), per line pair the
  coupling, aF/um, from the refined grid; a value whose change under the refinement exceeds the solver's
  stated fraction is None: not reported (never 0, never the coarse value).
- line_caps(family, corner, spacing): the same in the format of ribboncap.methods.capcompare.line_caps,
  for the SPEF of the STA stage; a term that is not reported raises there (no SPEF value is made up).
- cases(sample): the cases of a named sample ([field.samples.<name>]; "all": every family, spacing and
  corner).

2-D means infinite length: every value is per unit length, with no line-end term.
"""
from __future__ import annotations

import threading
from concurrent.futures import ProcessPoolExecutor

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.extraction.field2d import cross_section, solver
from ribboncap.extraction.field2d.cross_section import Case
from ribboncap.inputs import config, geometry
from ribboncap.layouts import structures as st

PAIRS = ("A-V", "V-B", "A-B")

_lock = threading.Lock()
_done: dict[Case, dict] = {}


class FieldError(RuntimeError):
    pass


def grid_spec() -> solver.GridSpec:
    fs = config.study()["field"]
    return solver.GridSpec(h_edge_um=float(fs["h_edge_um"]), growth=float(fs["growth"]))


def cases(sample: str = "ci") -> list[Case]:
    fs = config.study()["field"]
    corners = [c for c in geometry.corner_names() if c != geometry.NOMINAL]
    if sample == "all":
        ks_nom = ks_corner = config.study()["structures"]["spacing_multiples"]
    else:
        smp = fs["samples"][sample]
        ks_nom, ks_corner = smp["nominal_spacing_multiples"], smp["corner_spacing_multiples"]
    out = []
    for fam in st.families():
        out += [Case(fam.layer, fam.surrounding, int(k), geometry.NOMINAL) for k in ks_nom]
        out += [Case(fam.layer, fam.surrounding, int(k), c) for c in corners for k in ks_corner]
    return sorted(set(out), key=lambda c: (c.layer, c.surrounding, c.corner, c.spacing_multiple))


def _solve(section: solver.Section, spec: solver.GridSpec) -> solver.Converged:
    return solver.solve_converged(section, spec)


def solve_all(todo: list[Case]) -> dict[Case, dict]:
    """Every case solved (memoised); returns {case: {"case", "converged": solver.Converged, "grounds"}}."""
    todo = sorted(set(todo), key=lambda c: c.name)
    for c in todo:
        trace.touch(c.family.item_id)
    with _lock:
        new = [c for c in todo if c not in _done]
    if new:
        spec = grid_spec()
        sections = {c: cross_section.build(c) for c in new}
        with ProcessPoolExecutor(max_workers=runlog.workers()) as pool:
            futures = {c: pool.submit(_solve, sections[c], spec) for c in new}
            for i, c in enumerate(new, 1):
                conv = futures[c].result()
                with _lock:
                    _done[c] = {"case": c, "converged": conv, "grounds": cross_section.grounds(c)}
                runlog.progress("field solves", i, len(new))
    with _lock:
        return {c: _done[c] for c in todo}


def _reported(conv, fn) -> tuple[float | None, float]:
    """A reported quantity from the refined grid and its relative change under the refinement; None
    (not reported) when the change exceeds the solver's stated fraction (conv.rel)."""
    r, b = fn(conv.refined), fn(conv.base)
    if not r > 0:
        raise FieldError(f"a capacitance of {r} aF/um on the refined grid: not a positive value")
    ch = abs(r - b) / r
    return (r if ch <= conv.rel else None), ch


def terms(result: dict) -> dict:
    """{"cg": {line: C to every ground (the substrate and each plane), aF/um or None}, "cm": {pair: aF/um
    or None}, "change": {line or pair: relative change under one more refinement}}, from the refined
    grid. The convergence is judged on each value reported (a line's summed C to ground, each
    coupling), not on its parts: a line's C to the substrate under two planes is a tiny share of its
    ground C and may move by more than the fraction while the sum does not."""
    conv, grounds = result["converged"], tuple(result["grounds"])
    cg, cm, change = {}, {}, {}
    for ln in st.LINES:
        cg[ln], change[ln] = _reported(conv, lambda m, ln=ln: m.ground(ln, grounds))
    for p in PAIRS:
        a, b = p.split("-")
        cm[p], change[p] = _reported(conv, lambda m, a=a, b=b: m.mutual(a, b))
    return {"cg": cg, "cm": cm, "change": change}


def line_ground(t: dict, line: str) -> float | None:
    """A line's C to every ground (the substrate and each plane); None when not reported."""
    return t["cg"][line]


def line_caps(family: st.Family, corner: str, spacing_multiple: int) -> dict:
    """capcompare.line_caps's format from the field solution; raises FieldError where a term did not
    converge (it is not reported, and no SPEF value is made up for it)."""
    case = Case(family.layer, family.surrounding, int(spacing_multiple), corner)
    t = terms(solve_all([case])[case])
    cg = {ln: line_ground(t, ln) for ln in st.LINES}
    missing = [k for k, v in list(cg.items()) + list(t["cm"].items()) if v is None]
    if missing:
        raise FieldError(f"{case.name}: {missing} not converged under one more grid refinement: not reported")
    return {"cg_af_um": cg, "cm_af_um": dict(t["cm"]),
            "geometry": geometry.corner(family.layer, corner, spacing_multiple),
            "note": "field: 2-D field solution of the corner's cross-section (infinite length, no line ends)"}
