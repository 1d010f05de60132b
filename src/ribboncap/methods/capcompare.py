"""The capacitance methods against Magic on every extracted structure (specification sections 2 to 4, 9).

For each family (layer x surrounding) and spacing, Magic's per-unit-length values
(ribboncap.extraction.structure_caps.rows) are the reference. Each method sees the victim line as a
WireCase (ribboncap.methods.wire): nominal drawn geometry, the metal thickness of the configuration
(SG13G2 Process Specification Rev. 1.2, section 2.16), and one Reference per grounded conductor: the
substrate when no plane lies below, the plane below and the plane above where drawn, each with e (the
dielectric thickness to it) and eps_r (the series permittivity over that span) read from the kit ITF
(ribboncap.inputs.itf), and eps_r beside the line for coupling.

Terms compared (victim V):
- ground: the method's C to ground (sum over its references) against Magic's V to substrate plus V to
  each plane (two_wire, area_perimeter, three_conductor);
- c12: the method's coupling to one neighbour against Magic's A-V (two_wire, area_perimeter,
  three_conductor);
- total: single_wire's whole-wire C against Magic's V ground plus its couplings A-V and V-B.
Which terms count: a term is judged when the structure lies inside the method's stated range of validity
and, for the two fitted methods (area_perimeter fitted, three_conductor tabulated on
[capacitance].fit_spacing_multiples), when its spacing is one of [capacitance].judge_spacing_multiples:
the fit never sees the judged structures. Other terms are reported and never enter the median.
The median |error| of each method over its judged terms is a figure to reach (accuracy.cap_median_rel,
specification section 9): cap.median.<method>; each judged term beyond the limit stands on the unmet list
by structure (cap.error.<method>.<layer>.<surrounding>.s<k>x.<term>).

Geometry corners Magic can give: "nominal" only. Magic extracts the drawn geometry with the tech's own
thickness and dielectrics; corner widths such as drawn + 24 nm are off the 5 nm drawing grid.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

import pandas as pd

from ribboncap import runlog
from ribboncap.acceptance import figures, trace
from ribboncap.acceptance.gates import median_gate
from ribboncap.extraction import structure_caps
from ribboncap.inputs import config, geometry, itf
from ribboncap.layouts import structures as st
from ribboncap.methods import area_perimeter, single_wire, three_conductor, two_wire
from ribboncap.methods.wire import MethodCaps, Reference, WireCase

METHODS = ("single_wire", "two_wire", "area_perimeter", "three_conductor")
FITTED = ("area_perimeter", "three_conductor")
MAGIC_CORNERS = ("nominal",)
COMMAND = "ribboncap run"


class CornerUnavailable(ValueError):
    pass


def wire_case(layer: str, surrounding: str, spacing_multiple: float, geometry_corner: str = "nominal") -> WireCase:
    """The victim of a structure as the methods see it, at a geometry corner (ribboncap.inputs.geometry).
    The corner's dielectric factor multiplies e of every reference."""
    g = geometry.corner(layer, geometry_corner, spacing_multiple)
    refs = []
    planes = dict(st.plane_layers(layer, surrounding))
    if "below" not in planes:
        u = itf.below_plane(layer, "substrate")
        refs.append(Reference("substrate", "substrate", u["e_um"] * g.dielectric_factor, u["er"]))
    if "below" in planes:
        u = itf.below_plane(layer, planes["below"])
        refs.append(Reference("below", planes["below"], u["e_um"] * g.dielectric_factor, u["er"]))
    if "above" in planes:
        u = itf.above_plane(layer, planes["above"])
        refs.append(Reference("above", planes["above"], u["e_um"] * g.dielectric_factor, u["er"]))
    return WireCase(layer, surrounding, spacing_multiple, g.width_um, g.space_um, g.thickness_um, tuple(refs),
                    itf.er_beside(layer))


@dataclass
class Models:
    """What the fitted methods were fitted / tabulated on: area_perimeter's coefficients and
    three_conductor's missing-neighbour tables, from the fit-spacing rows only."""
    area_perimeter: object
    three_conductor: dict


def fit_models(all_rows: list[dict]) -> Models:
    cap = config.study()["capacitance"]
    fit_k = [int(k) for k in cap["fit_spacing_multiples"]]
    seen = [r for r in all_rows if int(r["spacing_multiple"]) in fit_k]
    return Models(area_perimeter.fit(seen, fit_k), three_conductor.build_table(seen, fit_k))


def method_result(method: str, case: WireCase, models: Models | None) -> MethodCaps:
    if method == "single_wire":
        return single_wire.caps(case)
    if method == "two_wire":
        return two_wire.caps(case)
    if models is None:
        raise ValueError(f"{method} needs fitted models")
    if method == "area_perimeter":
        return area_perimeter.caps(case, models.area_perimeter)
    if method == "three_conductor":
        return three_conductor.caps(case, models.three_conductor)
    raise ValueError(f"unknown method {method!r}")


def magic_terms(row: dict) -> dict[str, float | None]:
    ground = structure_caps.victim_ground(row, "V")
    av, vb = row["cm"]["A-V"], row["cm"]["V-B"]
    return {"ground": ground, "c12": av,
            "total": None if av is None or vb is None else ground + av + vb}


def compare_rows(all_rows: list[dict], models: Models, methods=METHODS) -> pd.DataFrame:
    """One line per method, structure and term: method and Magic values (aF/um), relative error,
    in_range, fit_point (a spacing the fitted methods were fitted on), judged."""
    cap = config.study()["capacitance"]
    judge_k = {int(k) for k in cap["judge_spacing_multiples"]}
    out = []
    for r in sorted(all_rows, key=lambda r: (r["layer"], r["surrounding"], r["spacing_multiple"])):
        case = wire_case(r["layer"], r["surrounding"], r["spacing_multiple"])
        if abs(case.width_um - r["width_um"]) > 1e-9 or abs(case.space_um - r["space_um"]) > 1e-9:
            raise ValueError(f"{r['layer']} {r['surrounding']} s{r['spacing_multiple']}x: nominal geometry "
                             f"{case.width_um}/{case.space_um} differs from the drawn {r['width_um']}/{r['space_um']}")
        mg = magic_terms(r)
        for method in methods:
            res = method_result(method, case, models)
            terms = {"total": res.cg_af_um} if method == "single_wire" else {"ground": res.cg_af_um, "c12": res.cm_af_um}
            for term, value in terms.items():
                ref = mg[term]
                fit_point = method in FITTED and int(r["spacing_multiple"]) not in judge_k
                row = {"method": method, "layer": r["layer"], "surrounding": r["surrounding"],
                       "spacing_multiple": int(r["spacing_multiple"]), "term": term,
                       "method_af_um": value, "magic_af_um": ref,
                       "rel_error": None if value is None or ref is None else (value - ref) / ref,
                       "in_range": bool(res.in_range), "fit_point": fit_point}
                row["judged"] = bool(row["in_range"] and not fit_point and row["rel_error"] is not None)
                out.append(row)
    return pd.DataFrame(out)


def item_name(r) -> str:
    return f"{r['layer']}.{r['surrounding']}.s{r['spacing_multiple']}x.{r['term']}"


def fig_id(method: str) -> str:
    return f"cap.median.{method}"


def item_fig_id(method: str, item: str) -> str:
    return f"cap.error.{method}.{item}"


def judge(frame: pd.DataFrame, rel: float | None = None) -> dict:
    """{method: Verdict} of the median |error| over each method's judged terms; a method with no judged
    term has no verdict (its figure is not measured)."""
    trace.touch("accuracy.cap_histograms")
    rel = config.accuracy("cap_median_rel") if rel is None else rel
    out = {}
    for method, g in frame[frame["judged"]].groupby("method"):
        items = {item_name(r): (r["method_af_um"], r["magic_af_um"]) for _, r in g.iterrows()}
        out[method] = median_gate(f"{fig_id(method)} (median over {len(items)} judged terms)", items, rel)
    return out


def judge_items(frame: pd.DataFrame, rel: float | None = None) -> dict:
    """One verdict per judged term against the same limit, {(method, item): Verdict}."""
    rel = config.accuracy("cap_median_rel") if rel is None else rel
    out = {}
    for _, r in frame[frame["judged"]].iterrows():
        item = item_name(r)
        out[(r["method"], item)] = median_gate(item_fig_id(r["method"], item), {item: (r["method_af_um"], r["magic_af_um"])}, rel)
    return out


def family_medians(frame: pd.DataFrame) -> pd.DataFrame:
    """Median |error| per method and family over the judged terms, with the count of judged terms."""
    j = frame[frame["judged"]].copy()
    j["abs_error"] = j["rel_error"].abs()
    return (j.groupby(["method", "layer", "surrounding"])["abs_error"].agg(["median", "count"]).reset_index())


def record(frame: pd.DataFrame, command: str = COMMAND) -> dict:
    verdicts = judge(frame)
    per_item = judge_items(frame)
    for method, v in verdicts.items():
        figures.record(fig_id(method), v, command, gate=False)
    for (method, item), v in per_item.items():
        figures.record(item_fig_id(method, item), v, command, gate=False)
    return {"verdicts": verdicts, "per_item": per_item}


def run_study(sample: str = "ci", record_figures: bool = True, command: str = COMMAND) -> dict:
    """Extract the sample's structures (Magic, through the pool), build the per-unit-length rows and the
    line-end terms, fit the fitted methods on the fit spacings, compare every method on every row and
    record the figures. Returns every intermediate the report needs, and what ran."""
    import time

    structs = st.sample(sample)
    t0 = time.perf_counter()
    extracted = structure_caps.extract_all(structs)
    wall = time.perf_counter() - t0
    rows, ends = [], []
    for fam in st.families():
        fr = structure_caps.rows(fam, extracted)
        rows += fr
        ends += structure_caps.line_ends(fam, extracted, fr)
    models = fit_models(rows)
    frame = compare_rows(rows, models)
    out = {"sample": sample, "structures": structs, "extracted": extracted, "rows": rows, "line_ends": ends,
           "models": models, "frame": frame, "extract_wall_s": wall, "workers": runlog.workers(),
           "methods": list(METHODS), "geometry_corners": ["nominal"],
           "families_with_rows": sorted({(r["layer"], r["surrounding"]) for r in rows})}
    if record_figures:
        out.update(record(frame, command))
    else:
        out.update({"verdicts": judge(frame), "per_item": judge_items(frame)})
    return out


# --- per-line values of one family at a geometry corner (the SPEF of the STA stage) ---------------------

SPEF_METHODS = ("magic",) + METHODS + ("field",)


@trace.cached()
@functools.cache
def family_models(layer: str, surrounding: str) -> Models:
    """The fitted methods' models of one family, fitted on its own Magic rows at the fit spacings (the
    family's per-length structures, extracted through the pool and memoised)."""
    fam = st.Family(layer, surrounding)
    cap = config.study()["capacitance"]
    structs = [st.make(fam, int(k), float(l)) for k in cap["fit_spacing_multiples"]
               for l in cap["per_length_lengths_um"]]
    return fit_models(structure_caps.rows(fam, structure_caps.extract_all(structs)))


def line_caps(method: str, family: st.Family, geometry_corner: str, spacing_multiple: int,
              length_um: float | None = None) -> dict:
    """The three lines A, V, B of a family's structure as one method gives them, per unit length (aF/um):
    {"cg_af_um": {"A", "V", "B": C to every ground}, "cm_af_um": {"A-V", "V-B", "A-B": coupling, None
    where the method gives none}, "geometry": the Geometry of the corner, "note": what the values are}.

    - magic: the drawn structure of length_um (whole-line values, line ends included; the nominal
      corner only, else CornerUnavailable);
    - field: the 2-D field solution (infinite length) of the corner's cross-section;
    - single_wire: its whole-wire C as each line's C to ground, no coupling (the formula has no
      coupling term; nothing is made up for it);
    - two_wire, area_perimeter, three_conductor: the victim's C to ground for every line and its coupling
      to one neighbour for A-V and V-B; A-B (second neighbours) None: none of them gives one. The outer
      lines take the victim's C to ground (the formulas describe the victim only).
    Raises where a method can't give the corner (three_conductor outside its table's spacings)."""
    g = geometry.corner(family.layer, geometry_corner, spacing_multiple)
    if method == "magic":
        if geometry_corner not in MAGIC_CORNERS:
            raise CornerUnavailable(f"Magic gives only {MAGIC_CORNERS} (drawn geometry), not {geometry_corner!r}")
        if length_um is None:
            raise ValueError("Magic's line caps need the drawn length")
        c = structure_caps.line_caps(family, float(length_um))[spacing_multiple]
        return {"cg_af_um": dict(c["cg_af_um"]), "cm_af_um": dict(c["cm_af_um"]), "geometry": g,
                "note": f"Magic, drawn {length_um:g} um structure (line ends included)"}
    if method == "field":
        from ribboncap.extraction import field_caps
        return field_caps.line_caps(family, geometry_corner, spacing_multiple)
    models = family_models(family.layer, family.surrounding) if method in FITTED else None
    res = method_result(method, wire_case(family.layer, family.surrounding, spacing_multiple, geometry_corner),
                        models)
    cg = {ln: res.cg_af_um for ln in st.LINES}
    if method == "single_wire":
        return {"cg_af_um": cg, "cm_af_um": {"A-V": None, "V-B": None, "A-B": None}, "geometry": g,
                "note": "single_wire: whole-wire C as C to ground; the formula gives no coupling"}
    if res.cm_af_um is None:
        raise ValueError(f"method {method!r} gives no coupling term")
    return {"cg_af_um": cg, "cm_af_um": {"A-V": res.cm_af_um, "V-B": res.cm_af_um, "A-B": None}, "geometry": g,
            "note": f"{method}: the victim's C to ground on every line, its coupling to one neighbour on A-V "
                    f"and V-B, none between second neighbours"}


def unavailable_errors() -> tuple[type, ...]:
    """The exceptions by which a method says it can't give a case (a geometry corner Magic does not draw,
    a spacing outside three_conductor's table): the caller writes "not given" with the reason; any other
    exception is an error and raises."""
    return (CornerUnavailable, three_conductor.OutsideTableError)


def available(method: str, geometry_corner: str) -> bool:
    return method != "magic" or geometry_corner in MAGIC_CORNERS
