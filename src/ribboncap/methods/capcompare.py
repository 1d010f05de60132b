"""Formula methods against Magic for the spine's structures, and per-method victim caps for SPEF.

The plane of the formulas is the substrate ("over substrate"): e is Metal2's bottom height above the
z = 0 surface of the kit ITF as read by ribboncap.inputs.itf (2.00 um), eps_r under the line is the series ER
of the ITF dielectrics over that span, eps_r beside it the ER of the dielectric the line lies in
(ribboncap.inputs.itf docstring). Thickness is the configured (process specification) value for the
geometry corner; the test checks that the nominal value equals the ITF's.

Comparisons (nominal geometry, each spacing of the spine):
- single_wire: the single-wire total C (eq. 5-2) against Magic's total on the victim
  (C to substrate + coupling to A + coupling to B).
- two_wire: the ground term (eq. 5-3) against Magic's C to substrate of the victim, and C12 (eq. 5-4)
  against Magic's coupling A-V.
Each method's median |relative error| is a figure to reach (accuracy.cap_median_rel), recorded with
figures.record(..., gate=False): a miss stands on the unmet list, never a CI failure. Whether each
structure lies inside the method's stated range of validity is reported with it.

Geometry corners Magic can give: "nominal" only. Magic extracts the drawn geometry (snapped to its
grid) with the tech's own thickness and dielectrics; corner widths such as drawn + 24 nm are off the
5 nm drawing grid, and the metal thickness and dielectric thickness are not inputs of a Magic run.
(The kit's Magic tech has its own max/min capacitance variants of the extraction style; they are the
kit's corners, not this project's geometry corners, and are not used.)
"""
from __future__ import annotations

from ribboncap.acceptance import figures
from ribboncap.extraction import extract
from ribboncap.inputs import config, geometry, itf
from ribboncap.acceptance.gates import median_gate
from ribboncap.methods import single_wire, two_wire

METHODS = ("single_wire", "two_wire", "magic")
MAGIC_CORNERS = ("nominal",)
COMMAND = "python -c 'from ribboncap.methods import capcompare; capcompare.compare_spine()'"


class CornerUnavailable(ValueError):
    pass


def stack_terms(layer_name: str, surrounding: str, dielectric_factor: float = 1.0) -> dict:
    """e (um), eps_r under the layer, eps_r beside it, for a surrounding ("substrate" only in the spine)."""
    if surrounding != "substrate":
        raise NotImplementedError(f"surrounding {surrounding!r}: only 'substrate' is built")
    under = itf.below_plane(layer_name, "substrate")
    return {"e_um": under["e_um"] * dielectric_factor, "er_under": under["er"], "er_beside": itf.er_beside(layer_name)}


def formula_caps(method: str, g: geometry.Geometry, surrounding: str) -> dict:
    st = stack_terms(g.layer, surrounding, g.dielectric_factor)
    w, t, d, e = g.width_um, g.thickness_um, g.space_um, st["e_um"]
    if method == "single_wire":
        return {"cg_af_um": single_wire.c_total_af_um(w, t, e, st["er_under"]), "cm_af_um": 0.0,
                "in_range": single_wire.in_range(w, t, e), "ratios": single_wire.ratios(w, t, e)}
    if method == "two_wire":
        return {"cg_af_um": two_wire.c_ground_af_um(w, t, d, e, st["er_under"]),
                "cm_af_um": two_wire.c12_af_um(w, t, d, e, st["er_beside"]),
                "in_range": two_wire.in_range(w, t, d, e), "ratios": two_wire.ratios(w, t, d, e)}
    raise ValueError(f"unknown formula method {method!r}")


def method_caps(method: str, geometry_corner: str, spacing_multiple: int) -> dict:
    """The victim's C to ground and its coupling to each aggressor, aF/um, for the spine's layer.

    single_wire: cg is the wire's whole C (eq. 5-2), cm is 0.0 (the method has no neighbour).
    two_wire: cg from eq. 5-3, cm from eq. 5-4 (per aggressor).
    magic: Magic's victim C to substrate and its coupling A-V; "nominal" corner only, other corners
    raise CornerUnavailable."""
    sp = config.spine()
    if method == "magic":
        if geometry_corner not in MAGIC_CORNERS:
            raise CornerUnavailable(f"Magic gives only {MAGIC_CORNERS} (drawn geometry), not {geometry_corner!r}")
        caps = extract.spine_caps()[spacing_multiple]
        return {"cg_af_um": caps["cg_af_um"]["V"], "cm_af_um": caps["cm_af_um"]["A-V"]}
    g = geometry.corner(sp["layer"], geometry_corner, spacing_multiple)
    fc = formula_caps(method, g, sp["surrounding"])
    return {"cg_af_um": fc["cg_af_um"], "cm_af_um": fc["cm_af_um"]}


def available(method: str, geometry_corner: str) -> bool:
    return method != "magic" or geometry_corner in MAGIC_CORNERS


def compare(magic: dict[int, dict], layer_name: str, surrounding: str) -> dict:
    """Per-structure errors of each formula method against Magic's numbers (magic as spine_caps()).
    Returns {method: {"items": {item: (formula, magic)}, "in_range": {spacing: bool}, "ratios": {...}}}."""
    out = {}
    for method in ("single_wire", "two_wire"):
        items, rng, ratios = {}, {}, {}
        for k in sorted(magic):
            m = magic[k]
            g = geometry.corner(layer_name, "nominal", k)
            if abs(g.width_um - m["width_um"]) > 1e-9 or abs(g.space_um - m["space_um"]) > 1e-9:
                raise ValueError(f"s{k}x: nominal geometry {g.width_um}/{g.space_um} differs from the drawn "
                                 f"{m['width_um']}/{m['space_um']}")
            fc = formula_caps(method, g, surrounding)
            rng[k], ratios[k] = fc["in_range"], fc["ratios"]
            if method == "single_wire":
                total = m["cg_af_um"]["V"] + m["cm_af_um"]["A-V"] + m["cm_af_um"]["V-B"]
                items[f"s{k}x.total"] = (fc["cg_af_um"], total)
            else:
                items[f"s{k}x.ground"] = (fc["cg_af_um"], m["cg_af_um"]["V"])
                items[f"s{k}x.c12"] = (fc["cm_af_um"], m["cm_af_um"]["A-V"])
        out[method] = {"items": items, "in_range": rng, "ratios": ratios}
    return out


def errors_frame(result: dict):
    """Per-structure errors as a pandas DataFrame (method, item, formula, magic, rel_error, in_range), for
    the report's per-method histograms."""
    import pandas as pd

    rows = []
    for method, r in result.items():
        for item, (f, m) in r["items"].items():
            k = int(item[1:item.index("x")])
            rows.append({"method": method, "item": item, "formula_af_um": f, "magic_af_um": m,
                         "rel_error": (f - m) / m, "in_range": bool(r["in_range"][k])})
    return pd.DataFrame(rows)


def judge(result: dict, layer_name: str, surrounding: str, rel: float | None = None) -> dict:
    """A median_gate verdict per method; the name says how many structures lie in the stated range."""
    rel = config.accuracy("cap_median_rel") if rel is None else rel
    verdicts = {}
    for method, r in result.items():
        n_in = sum(bool(v) for v in r["in_range"].values())
        name = (f"cap.median.{method}.{layer_name}.{surrounding} "
                f"({n_in} of {len(r['in_range'])} structures inside the module's stated range)")
        verdicts[method] = median_gate(name, r["items"], rel)
    return verdicts


def fig_id(method: str, layer_name: str, surrounding: str) -> str:
    return f"cap.median.{method}.{layer_name}.{surrounding}"


def item_fig_id(method: str, layer_name: str, surrounding: str, item: str) -> str:
    return f"cap.error.{method}.{layer_name}.{surrounding}.{item}"


def judge_items(result: dict, layer_name: str, surrounding: str, rel: float | None = None) -> dict:
    """One verdict per structure and term (|relative error| against the same limit), so that misses
    stand on the unmet list by structure. {(method, item): Verdict}."""
    rel = config.accuracy("cap_median_rel") if rel is None else rel
    out = {}
    for method, r in result.items():
        for item, pair in r["items"].items():
            k = int(item[1:item.index("x")])
            state = "inside" if r["in_range"][k] else "outside"
            name = f"{item_fig_id(method, layer_name, surrounding, item)} ({state} the module's stated range)"
            out[(method, item)] = median_gate(name, {item: pair}, rel)
    return out


def compare_spine(record: bool = True) -> dict:
    """Compare both formula methods with Magic on the spine's structures and record the figures.
    Records each method's median (cap.median.<method>.<layer>.<surrounding>) and each structure's
    term (cap.error.<method>.<layer>.<surrounding>.<item>), all gate=False.
    Returns {"result": compare(...), "verdicts": {method: Verdict}, "per_item": {(method, item): Verdict}}. Runs Magic through
    extract.spine_caps() (three runs, about 1 s in all, memoised)."""
    sp = config.spine()
    result = compare(extract.spine_caps(), sp["layer"], sp["surrounding"])
    verdicts = judge(result, sp["layer"], sp["surrounding"])
    per_item = judge_items(result, sp["layer"], sp["surrounding"])
    if record:
        for method, v in verdicts.items():
            figures.record(fig_id(method, sp["layer"], sp["surrounding"]), v, COMMAND, gate=False)
        for (method, item), v in per_item.items():
            figures.record(item_fig_id(method, sp["layer"], sp["surrounding"], item), v, COMMAND, gate=False)
    return {"result": result, "verdicts": verdicts, "per_item": per_item}
