"""The report's independent-check section: Magic and every method against the 2-D field solution, the
geometry corners of every layer, and the second histogram per method. Written from one run of
ribboncap.methods.fieldcompare.run; what ran and what did not is read from that run's record."""
from __future__ import annotations

import math
from pathlib import Path

from ribboncap.extraction import field_caps
from ribboncap.extraction.field2d import solver
from ribboncap.inputs import config
from ribboncap.layouts import structures as st
from ribboncap.methods import capcompare, fieldcompare
from ribboncap.reporting import cap_section

INFINITE = ("The field solution is 2-D: infinitely long lines, per unit length with no line-end term (Magic's "
            "per-unit-length values cancel the line ends too; the line-end term is Magic's 10 um structures' only).")
QUANTITY_TEXT = {"ground": "V to ground", "c12": "Cm A-V (first neighbours)", "c13": "Cm A-B (second neighbours)"}


def _f(x, digits: int = 4) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "not reported"
    return f"{x:.{digits}g}"


def _pct(x) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return f"{100 * x:+.1f} %"


def write_histograms(field: dict, out_dir: Path) -> dict[str, Path]:
    f2 = field["methods_vs_field"]
    return {m: cap_section.histogram(f2, m, Path(out_dir) / f"cap_errors_{m}_vs_field.png", column="rel_error_field",
                                     against="the 2-D field solution")
            for m in sorted(set(f2["method"]))}


def run_lines(field: dict) -> list[str]:
    cases = field["cases"]
    every = {c.name for c in field_caps.cases("all")}
    ran = {c.name for c in cases}
    corners = sorted({c.corner for c in cases})
    out = [f"- Field solves in this run: {len(ran)} of {len(every)} (sample '{field['sample']}'); geometry corners "
           f"solved: {', '.join(corners)}."]
    missing = sorted(every - ran)
    if missing:
        by: dict = {}
        for n in missing:
            layer, sur, k, corner = n.split(".")
            by.setdefault((corner, k), []).append((layer, sur))
        for (corner, k), fams in sorted(by.items()):
            what = "every family" if len(fams) == len(st.families()) else ", ".join(f"{a} {b}" for a, b in fams)
            out.append(f"- Not solved in this run: {corner} geometry at {k} ({what}).")
    out.append("- Magic at the delay and race geometry: not run (Magic extracts the drawn layout only; the corner "
               "widths are off the 5 nm drawing grid and the metal thickness is the tech's).")
    return out


def verdict_cell(v, key: str, named: dict) -> str:
    """The verdict column of a family quantity: its judged value and what it is (within, beyond the
    tolerance, not reported), and for a miss whether config [field.magic_misses] names it."""
    if isinstance(v, fieldcompare.NotReported):
        what = v.kind
    else:
        what = f"worst {100 * v.value:.1f} % at {v.worst_item}: " + ("within" if v.passed else "beyond the tolerance")
    if v.passed:
        return what
    return what + ("; named miss, on the unmet list" if key in named else
                   "; not named in config [field.magic_misses] (check.field_magic_misses fails)")


def magic_table(field: dict) -> list[str]:
    mf = field["magic_vs_field"]
    named = field.get("named", {})
    ks = sorted(set(int(k) for k in mf["spacing_multiple"]))
    head = "| figure | family | quantity | " + " | ".join(f"{k}x Magic / field / error" for k in ks) + " | verdict |"
    out = [head, "|" + "---|" * (4 + len(ks))]
    for (layer, sur, q), g in mf.groupby(["layer", "surrounding", "quantity"], sort=True):
        by = {int(r.spacing_multiple): r for r in g.itertuples()}
        cells = []
        for k in ks:
            r = by.get(k)
            cells.append("not solved" if r is None else
                         f"{_f(r.magic_af_um)} / {_f(r.field_af_um)} / {_pct(r.rel_error)}")
        v = field["verdicts"][(layer, sur, q)]
        out.append(f"| {v.name} | {layer} {sur} | {QUANTITY_TEXT[q]} | " + " | ".join(cells) +
                   f" | {verdict_cell(v, fieldcompare.key_of(layer, sur, q), named)} |")
    return out


def per_layer_pair_lines(field: dict) -> list[str]:
    t = fieldcompare.magic_errors_by_family(field["magic_vs_field"])
    out = ["| family | quantity | median error | least | greatest |", "|---|---|---|---|---|"]
    for r in t.itertuples():
        out.append(f"| {r.layer} {r.surrounding} | {QUANTITY_TEXT[r.quantity]} | {_pct(r.median)} | {_pct(r.least)} | "
                   f"{_pct(r.greatest)} |")
    return out


def corner_table(field: dict) -> list[str]:
    c = field["corners"]
    methods = ["field"] + list(capcompare.METHODS)
    out = ["| family | spacing | corner | " + " | ".join(f"{m} ground / Cm A-V (change from nominal)" for m in methods) + " |",
           "|" + "---|" * (3 + len(methods))]
    for (layer, sur, k, corner), g in c.groupby(["layer", "surrounding", "spacing_multiple", "corner"], sort=True):
        by = {r.method: r for r in g.itertuples()}
        cells = []
        for m in methods:
            r = by.get(m)
            if r is None:
                cells.append("not run")
            elif r.note.startswith("not given"):
                cells.append(r.note)
            else:
                gchg = None if r.ground_nominal is None else r.ground / r.ground_nominal - 1
                cm = "no coupling term" if r.c12 is None or (isinstance(r.c12, float) and math.isnan(r.c12)) else \
                    f"{_f(r.c12)} ({_pct(r.c12 / r.c12_nominal - 1)})"
                cells.append(f"{_f(r.ground)} ({_pct(gchg)}) / {cm}")
        out.append(f"| {layer} {sur} | {k}x | {corner} | " + " | ".join(cells) + " |")
    return out


def largest_change(field: dict) -> tuple[str, str, float]:
    """(case, value name, relative change) of the value that moved most under one more refinement."""
    found = [(c, k, v) for c, t in field["changes"].items() for k, v in t.items()]
    if not found:
        raise ValueError("no field value solved: no grid change to report")
    return max(found, key=lambda x: x[2])


def node_span(field: dict) -> tuple[tuple[int, int], tuple[int, int]]:
    """((least, greatest) unknowns at the base grid, (least, greatest) refined) over the cases solved."""
    nodes = list(field["nodes"].values())
    if not nodes:
        raise ValueError("no field value solved: no grid size to report")
    base, refined = [n[0] for n in nodes], [n[1] for n in nodes]
    return (min(base), max(base)), (min(refined), max(refined))


def lines(field: dict, command: str, hists: dict[str, Path]) -> list[str]:
    rel = config.accuracy("independent_check_max_rel")
    missed = [k for k, v in field["verdicts"].items() if not v.passed]
    case, what, change = largest_change(field)
    (b0, b1), (r0, r1) = node_span(field)
    out = ["## Independent check: the 2-D field solution", "",
           f"Made by `{command}`. A two-dimensional electrostatic solver of each structure's cross-section "
           "(ribboncap.extraction.field2d: finite volumes on a graded tensor grid, scipy.sparse, one sparse LU "
           "per cross-section): the three lines, the planes as drawn, the substrate as ground at the top of the "
           "ITF's trench slab, the kit ITF's dielectric slabs on every layer (the process specification's "
           "thicknesses differ below Metal2: ILD1 0.54 um against the ITF's 0.50 um, ILD0's nitride 50 nm "
           "against 40 nm; the solver uses the ITF, as the specification names it as the interconnect stack).",
           "", f"- {fieldcompare.line_ends_note()}",
           f"- Grid: {config.study()['field']['h_edge_um']} um cells at every conductor corner inside the domain, growing by "
           f"{config.study()['field']['growth']}, domain +-{config.study()['field']['domain_half_width_um']:g} um wide "
           f"and {config.study()['field']['domain_top_um']:g} um high, zero-flux outer walls. Each value is "
           f"reported from one more refinement (every grid interval bisected) when it moved by at most "
           f"{solver.CONVERGENCE_REL:.0%}, else not reported; the largest change in this run: "
           f"{100 * change:.2f} % ({what} of {case}).",
           f"- Benchmark figure (not a test): {len(field['cases'])} cross-sections, {b0} to {b1} unknowns at the "
           f"base grid and {r0} to {r1} refined; {field['wall_s']:.1f} s wall.", ""]
    out += run_lines(field)
    out += ["", f"### Magic against the field solution (tolerance {rel:.0%}: the specification's "
            "independent-check limit; the specification's reference is what is judged)", "",
            f"Per family and quantity the worst |Magic - field| / field over the spacings (the same nominal "
            f"solves, 1x, 2x and 4x, in CI's sample and in the main job); {len(missed)} of {len(field['verdicts'])} "
            "family quantities lie beyond the tolerance or are not reported by Magic. Each stands on the unmet "
            "list by name with its measured error (a figure to reach; it does not fail CI). The known misses are "
            f"named in config [field.magic_misses] ({len(field.get('named', {}))} named, each with its measured "
            "error as its reason); check.field_magic_misses, a gate, fails CI on a miss that is not named and on "
            f"a named one that now passes; in this run: {field['misses_check'].text()}. Values in aF/um, per unit "
            "length. "
            f"{INFINITE}", ""]
    out += magic_table(field)
    out += ["", "Magic's error against the field solution per layer pair (over the spacings solved):", ""]
    out += per_layer_pair_lines(field)
    out += ["", "### Every method against the field solution (reported, not judged)", "",
            f"The same terms as against Magic (capacitance study above); median |error| against the field. {INFINITE}",
            ""]
    for m, d in sorted(field["field_medians"].items()):
        out.append(f"- {m}: {('%.1f %%' % (100 * d['judged_median'])) if d['judged_median'] is not None else 'none'} "
                   f"over the {d['judged_count']} terms judged against Magic; "
                   f"{('%.1f %%' % (100 * d['all_median'])) if d['all_median'] is not None else 'none'} over all "
                   f"{d['all_count']} terms with a field value.")
    out += ["", "Per method and family, over the terms judged against Magic (inside the stated range, not a fit "
            "point): median |error| against Magic and against the field solution.", "",
            "| method | family | terms | against Magic | against the field |", "|---|---|---|---|---|"]
    for r in fieldcompare.family_medians_both(field["methods_vs_field"]).itertuples():
        out.append(f"| {r.method} | {r.layer} {r.surrounding} | {r.count} | {100 * r.magic:.1f} % | {100 * r.field:.1f} % |")
    out += ["", "Histograms against the field solution (beside those against Magic):", ""]
    out += [f"![{m} against the field]({p.name})" for m, p in hists.items()]
    out += ["", "### Geometry corners of every layer (ground and Cm A-V of the victim, aF/um)", "",
            "Delay: maximum width, minimum metal thickness, nominal dielectric; race: minimum width, nominal "
            "thickness, maximum dielectric (SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.17); the "
            "pitch is kept. The field solver draws the corner's cross-section; Magic gives none (drawn layout only). "
            "area_perimeter's sidewall term and three_conductor's table have no metal-thickness term, so their "
            "corner values move with width, spacing and dielectric only; three_conductor gives no value outside its "
            f"table's spacings. {INFINITE}", ""]
    out += corner_table(field)
    return out
