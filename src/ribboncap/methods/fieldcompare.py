"""Magic and every method against the 2-D field solution (the independent check of every capacitance
figure), and the geometry corners of every layer.

The field solution (ribboncap.extraction.field_caps) is two-dimensional: infinitely long lines, values per
unit length with no line-end term. It is set beside Magic's per-unit-length values ((C(200 um) - C(50 um))
/ 150 um, where the line ends cancel) and beside each method's; the line-end term comes from Magic's
10 um structures only.

Quantities of the victim V (the middle line) per family and spacing:
- ground: V's C to every ground (the substrate and each plane);
- c12: coupling to the first neighbour (A-V);
- c13: coupling between the second neighbours A and B (Magic reports none: its extraction tech couples
  facing edges only; such a value is "not reported by Magic", never 0);
- total (single_wire only): V's ground plus both couplings.

Magic against the field (the specification's reference is what is judged here): per family and quantity,
the worst |Magic - field| / field over the spacings solved (1x, 2x, 4x at nominal geometry, in CI's
sample and in the main job alike), against independent_check_max_rel (gates.worst_gate). Each family
quantity is recorded as a figure field.magic.<layer>.<surrounding>.<quantity> (gate=False): one beyond the
tolerance stands on the unmet list by name with its measured error; a quantity Magic does not report
stands there as not reported, with the field's value. Neither fails CI by itself.

The known misses are named, each with its measured error as its reason, in config [field.magic_misses]
(key "<layer>.<surrounding>.<quantity>"). check.field_magic_misses (a gate, recorded with gate=True) fails
when a family quantity misses and is not named, when a named one now passes, when a named key is not a
family quantity of the study or its reason is not a non-empty string, and when a family quantity of the
study was not judged in the run (a check that can't run fails). A named miss's figure carries the
configured reason beside the error measured in the run.

Methods against the field: every term of the capacitance study's frame (capcompare.compare_rows) beside
the field's value of the same quantity; the report draws a second histogram per method from it. These
are reported, not judged: the specification's figure for the methods is against Magic.

Geometry corners: each method and the field solution at the delay and race geometry of every layer
(Magic extracts the drawn layout only and gives none); a method that can't give a corner (three_conductor
outside its table's spacings) gives a row saying why.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import pandas as pd

from ribboncap.acceptance import figures
from ribboncap.acceptance.gates import Verdict, worst_gate
from ribboncap.extraction import field_caps
from ribboncap.extraction.field2d.cross_section import Case
from ribboncap.inputs import config
from ribboncap.layouts import structures as st
from ribboncap.methods import capcompare

QUANTITIES = ("ground", "c12", "c13")
MISSES_CHECK = "check.field_magic_misses"
COMMAND = capcompare.COMMAND


class NotReported(Verdict):
    """A quantity one side did not report: never met, its text says which side and the other's value."""

    def text(self) -> str:
        return f"{self.name}: {self.kind} (MISSED)"


class AgainstField(Verdict):
    """Magic against the field over a family's spacings: the text gives the worst |error| and where, against
    the tolerance, and, per spacing, the signed error with both values."""

    def text(self) -> str:
        state = "met" if self.passed else "MISSED"
        per = "; ".join(f"{k} {100 * (m - f) / f:+.1f} % (Magic {m:.4g}, field {f:.4g})"
                        for k, (m, f, _) in sorted(self.detail.items(), key=lambda kv: _spacing(kv[0])))
        return (f"{self.name}: worst |Magic - field| / field {100 * self.value:.1f} % at {self.worst_item} over "
                f"{'/'.join(sorted(self.detail, key=_spacing))} against {100 * self.limit:.0f} % ({state}); "
                f"per spacing, aF/um per unit length: {per}")


@dataclass
class NamedMiss(Verdict):
    """A family quantity named in config [field.magic_misses]: the run's own verdict with the configured
    reason beside it (the figure recorded for it)."""
    judged: Verdict | None = None
    reason: str = ""

    def text(self) -> str:
        return f"{self.judged.text()}; named miss (config [field.magic_misses]): {self.reason}"


def _spacing(item: str) -> int:
    """s4x -> 4 (the items' order is their spacing's, not their text's)."""
    return int(item[1:-1])


def field_quantities(t: dict) -> dict[str, float | None]:
    g = field_caps.line_ground(t, "V")
    av, vb, ab = t["cm"]["A-V"], t["cm"]["V-B"], t["cm"]["A-B"]
    total = None if g is None or av is None or vb is None else g + av + vb
    return {"ground": g, "c12": av, "c13": ab, "total": total}


def magic_quantities(row: dict) -> dict[str, float | None]:
    m = capcompare.magic_terms(row)
    return {"ground": m["ground"], "c12": m["c12"], "c13": row["cm"]["A-B"], "total": m["total"]}


def magic_vs_field(rows: list[dict], solved: dict[Case, dict]) -> pd.DataFrame:
    """One line per family, spacing and quantity that both sides ran: magic, field (aF/um), rel_error =
    (magic - field) / field (None where either side did not report), change (the field value's relative
    change under one more grid refinement)."""
    out = []
    for r in rows:
        case = Case(r["layer"], r["surrounding"], int(r["spacing_multiple"]), "nominal")
        if case not in solved:
            continue
        t = field_caps.terms(solved[case])
        fq, mq = field_quantities(t), magic_quantities(r)
        ch = {"ground": t["change"]["V"], "c12": t["change"]["A-V"], "c13": t["change"]["A-B"]}
        for q in QUANTITIES:
            m, f = mq[q], fq[q]
            out.append({"layer": r["layer"], "surrounding": r["surrounding"], "spacing_multiple": case.spacing_multiple,
                        "quantity": q, "magic_af_um": m, "field_af_um": f, "change": ch[q],
                        "rel_error": None if m is None or f is None else (m - f) / f})
    return pd.DataFrame(out)


def fig_id(layer: str, surrounding: str, quantity: str) -> str:
    return f"field.magic.{layer}.{surrounding}.{quantity}"


def key_of(layer: str, surrounding: str, quantity: str) -> str:
    """A family quantity as config [field.magic_misses] names it: "<layer>.<surrounding>.<quantity>"."""
    return f"{layer}.{surrounding}.{quantity}"


def family_keys() -> set[str]:
    """Every family quantity of the study (each family of the test structures, each quantity)."""
    return {key_of(f.layer, f.surrounding, q) for f in st.families() for q in QUANTITIES}


def judge_magic(frame: pd.DataFrame, rel: float | None = None) -> dict:
    """{(layer, surrounding, quantity): Verdict}: the worst |error| over the family's spacings against
    rel (independent_check_max_rel); a quantity with a value missing on either side gives a NotReported
    verdict naming the side and the spacings."""
    rel = config.accuracy("independent_check_max_rel") if rel is None else rel
    out = {}
    for (layer, sur, q), g in frame.groupby(["layer", "surrounding", "quantity"], sort=True):
        name = fig_id(layer, sur, q)
        missing_m = g[g["magic_af_um"].isna()]
        missing_f = g[g["field_af_um"].isna()]
        if len(missing_m) or len(missing_f):
            parts = []
            if len(missing_m):
                fv = ", ".join(f"{int(k)}x {v:.4g}" for k, v in zip(missing_m["spacing_multiple"], missing_m["field_af_um"])
                               if v is not None and not (isinstance(v, float) and math.isnan(v)))
                parts.append(f"not reported by Magic at {sorted(int(k) for k in missing_m['spacing_multiple'])}x "
                             f"(field solution, aF/um: {fv or 'not reported either'})")
            if len(missing_f):
                parts.append(f"field solution not converged at {sorted(int(k) for k in missing_f['spacing_multiple'])}x")
            out[(layer, sur, q)] = NotReported(name, "; ".join(parts), False, math.nan, rel, "")
            continue
        items = {f"s{int(r.spacing_multiple)}x": (float(r.magic_af_um), float(r.field_af_um)) for r in g.itertuples()}
        v = worst_gate(name, items, rel=rel, abs_=0.0)
        out[(layer, sur, q)] = AgainstField(v.name, "worst |Magic - field| / field", v.passed, v.value * rel, rel,
                                            v.worst_item, v.detail)
    return out


def named_misses() -> dict:
    """config [field.magic_misses] as written: {key: reason}. Its entries are judged by named_check (a
    garbled one fails the check there, it is not dropped here)."""
    return dict(config.study()["field"].get("magic_misses", {}))


def named_check(verdicts: dict, named: dict, expected: set[str] | None = None) -> Verdict:
    """check.field_magic_misses: the family quantities that miss are exactly those config
    [field.magic_misses] names. Fails on a miss not named, a named quantity that passes, a named key that
    is not a family quantity (expected: default family_keys()) or whose reason is not a non-empty string,
    and a family quantity of `expected` that the run did not judge."""
    expected = family_keys() if expected is None else expected
    judged = {key_of(*k): v for k, v in verdicts.items()}
    bad: dict[str, str] = {}
    for k, reason in named.items():
        if k not in expected:
            bad[k] = ("named in config [field.magic_misses], not a family quantity of the study "
                      "(<layer>.<surrounding>.<quantity>, quantity one of " + ", ".join(QUANTITIES) + f"): {reason!r}")
        elif not isinstance(reason, str) or not reason.strip():
            bad[k] = f"named in config [field.magic_misses] with no reason (a non-empty string): {reason!r}"
    for k in sorted(expected - set(judged)):
        bad[k] = "not judged in this run (no Magic or field value)"
    for k, v in judged.items():
        if k not in expected:
            bad[k] = "judged in this run, not a family quantity of the study"
        elif not v.passed and k not in named:
            bad[k] = "misses, not named: " + v.text()
        elif v.passed and k in named:
            bad[k] = "named as a miss, now passes: " + v.text()
    return Verdict(MISSES_CHECK, "family quantities whose miss state differs from config [field.magic_misses]",
                   not bad, float(len(bad)), 0.0, sorted(bad)[0] if bad else "none",
                   {k: (0.0, 0.0, why) for k, why in sorted(bad.items())})


def record_magic(verdicts: dict, command: str = COMMAND, named: dict | None = None) -> None:
    """Each family quantity's figure (gate=False); a named one carries its configured reason."""
    named = {} if named is None else named
    for (layer, sur, q), v in verdicts.items():
        reason = named.get(key_of(layer, sur, q))
        if isinstance(reason, str) and reason.strip():
            v = NamedMiss(v.name, v.kind, v.passed, v.value, v.limit, v.worst_item, v.detail, judged=v, reason=reason)
        figures.record(fig_id(layer, sur, q), v, command, gate=False)


def record_check(check: Verdict, command: str = COMMAND) -> None:
    figures.record(MISSES_CHECK, check, command, gate=True)


def methods_vs_field(frame: pd.DataFrame, solved: dict[Case, dict]) -> pd.DataFrame:
    """The capacitance study's frame (methods against Magic) with the field's value of each term and the
    method's error against it: field_af_um, rel_error_field = (method - field) / field."""
    fvals = {}
    for case, res in solved.items():
        if case.corner == "nominal":
            fvals[(case.layer, case.surrounding, case.spacing_multiple)] = field_quantities(field_caps.terms(res))
    f2 = frame.copy()
    fv, err = [], []
    for r in f2.itertuples():
        q = fvals.get((r.layer, r.surrounding, int(r.spacing_multiple)))
        v = None if q is None else q[r.term]
        fv.append(v)
        err.append(None if v is None or r.method_af_um is None else (r.method_af_um - v) / v)
    f2["field_af_um"] = fv
    f2["rel_error_field"] = err
    return f2


def field_medians(f2: pd.DataFrame) -> dict[str, dict]:
    """Per method: median |error| against the field over the terms judged against Magic (inside the
    stated range, not a fit point) and over every term with a field value; with the counts."""
    out = {}
    for m, g in f2.groupby("method"):
        g = g[g["rel_error_field"].notna()]
        j = g[g["judged"]]
        out[m] = {"judged_median": float(j["rel_error_field"].abs().median()) if len(j) else None,
                  "judged_count": int(len(j)),
                  "all_median": float(g["rel_error_field"].abs().median()) if len(g) else None,
                  "all_count": int(len(g))}
    return out


def family_medians_both(f2: pd.DataFrame) -> pd.DataFrame:
    """Per method and family, over the terms judged against Magic: median |error| against Magic and
    against the field, with the count."""
    j = f2[f2["judged"] & f2["rel_error_field"].notna()].copy()
    j["abs_magic"] = j["rel_error"].astype(float).abs()
    j["abs_field"] = j["rel_error_field"].astype(float).abs()
    return (j.groupby(["method", "layer", "surrounding"])
            .agg(magic=("abs_magic", "median"), field=("abs_field", "median"), count=("abs_field", "size"))
            .reset_index())


def corner_rows(models: capcompare.Models, solved: dict[Case, dict]) -> pd.DataFrame:
    """Each method and the field at every (family, spacing, corner) the field solved off nominal, with the
    nominal values beside: ground and c12 of V, in aF/um. A method that can't give the case has its
    reason in `note` and no values."""
    out = []
    for case in sorted(solved, key=lambda c: (c.layer, c.surrounding, c.spacing_multiple, c.corner)):
        if case.corner == "nominal":
            continue
        nominal = Case(case.layer, case.surrounding, case.spacing_multiple, "nominal")
        fq = field_quantities(field_caps.terms(solved[case]))
        fn = field_quantities(field_caps.terms(solved[nominal])) if nominal in solved else None
        base = {"layer": case.layer, "surrounding": case.surrounding, "spacing_multiple": case.spacing_multiple,
                "corner": case.corner}
        out.append({**base, "method": "field", "ground": fq["ground"], "c12": fq["c12"], "c13": fq["c13"],
                    "ground_nominal": fn["ground"] if fn else None, "c12_nominal": fn["c12"] if fn else None,
                    "note": ""})
        for m in capcompare.METHODS:
            row = {**base, "method": m, "c13": None}
            try:
                res = capcompare.method_result(m, capcompare.wire_case(case.layer, case.surrounding,
                                                                       case.spacing_multiple, case.corner), models)
                nom = capcompare.method_result(m, capcompare.wire_case(case.layer, case.surrounding,
                                                                       case.spacing_multiple, "nominal"), models)
            except capcompare.unavailable_errors() as e:      # any other exception raises
                out.append({**row, "ground": None, "c12": None, "ground_nominal": None, "c12_nominal": None,
                            "note": f"not given: {e}"})
                continue
            out.append({**row, "ground": res.cg_af_um, "c12": res.cm_af_um, "ground_nominal": nom.cg_af_um,
                        "c12_nominal": nom.cm_af_um,
                        "note": "single_wire: whole-wire C (no coupling term)" if m == "single_wire" else ""})
    return pd.DataFrame(out)


def run(study: dict, sample: str = "ci", record_figures: bool = True, command: str = COMMAND) -> dict:
    """Solve the sample's cases, compare Magic and the methods with the field solution, and the corners.
    study: the capacitance study's record (capcompare.run_study)."""
    import time
    todo = field_caps.cases(sample)
    t0 = time.perf_counter()
    solved = field_caps.solve_all(todo)
    wall = time.perf_counter() - t0
    mf = magic_vs_field(study["rows"], solved)
    verdicts = judge_magic(mf)
    named = named_misses()
    check = named_check(verdicts, named)
    if record_figures:
        record_magic(verdicts, command, named)
        record_check(check, command)
    f2 = methods_vs_field(study["frame"], solved)
    return {"sample": sample, "cases": todo, "solved": solved, "wall_s": wall, "magic_vs_field": mf,
            "verdicts": verdicts, "named": named, "misses_check": check, "methods_vs_field": f2, "field_medians": field_medians(f2),
            "corners": corner_rows(study["models"], solved),
            "nodes": {c.name: (r["converged"].base.nodes, r["converged"].refined.nodes) for c, r in solved.items()},
            "changes": {c.name: field_caps.terms(r)["change"] for c, r in solved.items()}}


def magic_errors_by_family(mf: pd.DataFrame) -> pd.DataFrame:
    """Magic's error against the field per layer pair (family) and quantity: median and worst over the
    spacings, where both sides reported."""
    g = mf[mf["rel_error"].notna()].copy()
    g["abs_error"] = g["rel_error"].astype(float).abs()
    return g.groupby(["layer", "surrounding", "quantity"])["rel_error"].agg(
        median="median", least="min", greatest="max").reset_index()


def line_ends_note() -> str:
    length = config.study()["capacitance"]["line_end_length_um"]
    return (f"2-D means infinite length: the field values are per unit length with no line-end term; the line-end "
            f"term comes from Magic's {length:g} um structures only.")

