"""Magic and the methods against the 2-D field solution, on synthetic values (the solver's own checks are
in tests/test_field2d_solver.py, the runs on the kit's structures in tests/test_field_caps.py)."""
import math

import pandas as pd
import pytest

from ribboncap.acceptance import figures
from ribboncap.extraction.field2d.cross_section import Case
from ribboncap.methods import fieldcompare
from ribboncap.reporting import unmet


class FakeMatrix:
    def __init__(self, mutual: dict):
        self.m = {frozenset(k.split("-")): v for k, v in mutual.items()}

    def mutual(self, a, b):
        return self.m[frozenset((a, b))]

    def ground(self, a, to):
        return sum(self.mutual(a, t) for t in to)


class FakeConverged:
    """What field_caps.terms reads: the base and refined matrices and the stated fraction; the base grid
    differs by 0.1 % except on the names in `unconverged` (5 %)."""

    def __init__(self, mutual: dict, unconverged=()):
        self.rel = 0.01
        self.refined = FakeMatrix(mutual)
        self.base = FakeMatrix({k: v * (1.05 if k in unconverged else 1.001) for k, v in mutual.items()})


def solved_entry(layer, sur, k, ground_v, av, ab, corner="nominal", unconverged=()):
    """A substrate-only case: each line's C to the substrate, the three couplings."""
    m = {"A-substrate": ground_v, "V-substrate": ground_v, "B-substrate": ground_v,
         "A-V": av, "V-B": av, "A-B": ab}
    c = Case(layer, sur, k, corner)
    return c, {"case": c, "converged": FakeConverged(m, unconverged=unconverged), "grounds": ("substrate",)}


def magic_row(layer, sur, k, ground_v, av, ab):
    return {"layer": layer, "surrounding": sur, "spacing_multiple": k,
            "cg": {ln: {"substrate": ground_v} for ln in "AVB"}, "cm": {"A-V": av, "V-B": av, "A-B": ab}}


def _frame(magic: dict, field: dict):
    """magic/field: {(layer, k): (ground, c12, c13)}."""
    rows, solved = [], {}
    for (layer, k), (g, av, ab) in magic.items():
        rows.append(magic_row(layer, "substrate", k, g, av, ab))
    for (layer, k), (g, av, ab) in field.items():
        c, e = solved_entry(layer, "substrate", k, g, av, ab)
        solved[c] = e
    return fieldcompare.magic_vs_field(rows, solved)


def test_magic_vs_field_values_and_sign():
    f = _frame({("Metal2", 1): (80.0, 227.7, 2.0)}, {("Metal2", 1): (73.0, 123.0, 14.0)})
    by = {r.quantity: r for r in f.itertuples()}
    assert by["c12"].rel_error == pytest.approx((227.7 - 123.0) / 123.0)
    assert by["ground"].rel_error == pytest.approx((80.0 - 73.0) / 73.0)
    assert by["c13"].rel_error == pytest.approx((2.0 - 14.0) / 14.0)


@pytest.mark.parametrize("side", [+1, -1])
def test_independent_check_limit_each_side(side):
    """Just past the tolerance fails, just inside passes, for Magic above and below the field."""
    lim = 0.25
    for rel, passed in ((lim * 1.001, False), (lim * 0.999, True)):
        f = _frame({("Metal2", 1): (100.0 * (1 + side * rel), 100.0, 10.0)}, {("Metal2", 1): (100.0, 100.0, 10.0)})
        v = fieldcompare.judge_magic(f, lim)[("Metal2", "substrate", "ground")]
        assert v.passed is passed
        assert v.value == pytest.approx(rel) and v.limit == lim
        assert f"{100 * rel:.1f} %" in v.text() and ("MISSED" in v.text()) is (not passed)


def test_family_verdict_is_the_worst_over_spacings_in_both_orders():
    """The family's figure is the worst |error| over its spacings, whichever spacing holds which error: a
    median in its place would pass the first set, a least would pass both."""
    import itertools
    for errs, passed, worst in (((0.05, 0.2, 0.3), False, 0.3), ((0.1, -0.24, 0.05), True, 0.24)):
        for perm in itertools.permutations(errs):
            magic = {("Metal2", k): (100.0, 100.0 * (1 + e), 10.0) for k, e in zip((1, 2, 4), perm)}
            field = {("Metal2", k): (100.0, 100.0, 10.0) for k in (1, 2, 4)}
            v = fieldcompare.judge_magic(_frame(magic, field), 0.25)[("Metal2", "substrate", "c12")]
            at = f"s{(1, 2, 4)[[abs(e) for e in perm].index(worst)]}x"
            assert v.passed is passed and v.value == pytest.approx(worst) and v.worst_item == at
            assert f"worst |Magic - field| / field {100 * worst:.1f} % at {at} over s1x/s2x/s4x" in v.text()
            for k, e in zip((1, 2, 4), perm):
                assert f"s{k}x {100 * e:+.1f} % (Magic {100 * (1 + e):.4g}, field 100)" in v.text()


def test_one_family_fails_the_rest_pass():
    magic = {("Metal1", 1): (100.0, 130.0, 10.0), ("Metal2", 1): (100.0, 100.0, 10.0), ("Metal3", 1): (100.0, 101.0, 10.0)}
    field = {(l, 1): (100.0, 100.0, 10.0) for l in ("Metal1", "Metal2", "Metal3")}
    vs = fieldcompare.judge_magic(_frame(magic, field), 0.25)
    assert [k for k, v in vs.items() if not v.passed] == [("Metal1", "substrate", "c12")]


def test_not_reported_by_magic_is_listed_never_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    f = _frame({("Metal2", 1): (100.0, 100.0, None)}, {("Metal2", 1): (100.0, 100.0, 14.2)})
    row = f[f["quantity"] == "c13"].iloc[0]
    assert row["magic_af_um"] is None or math.isnan(row["magic_af_um"])
    assert row["rel_error"] is None or math.isnan(row["rel_error"])
    vs = fieldcompare.judge_magic(f, 0.25)
    v = vs[("Metal2", "substrate", "c13")]
    assert not v.passed and "not reported by Magic" in v.text() and "14.2" in v.text()
    fieldcompare.record_magic(vs, "test")
    rows = [r for r in unmet.rows() if "field.magic.Metal2.substrate.c13" in r]
    assert len(rows) == 1 and "not reported by Magic" in rows[0]
    assert not any("field.magic.Metal2.substrate.ground" in r for r in unmet.rows())
    assert figures.load()["field.magic.Metal2.substrate.ground"]["passed"]


def test_field_not_converged_is_not_reported():
    rows = [magic_row("Metal2", "substrate", 1, 100.0, 100.0, None)]
    c, e = solved_entry("Metal2", "substrate", 1, 100.0, 100.0, 14.0, unconverged=("A-V",))
    f = fieldcompare.magic_vs_field(rows, {c: e})
    r = f[f["quantity"] == "c12"].iloc[0]
    assert r["field_af_um"] is None or math.isnan(r["field_af_um"])
    v = fieldcompare.judge_magic(f, 0.25)[("Metal2", "substrate", "c12")]
    assert not v.passed and "not converged" in v.text()


def test_errors_by_family_least_and_greatest_in_both_orders():
    for errs in ((0.1, -0.3, 0.2), (0.2, -0.3, 0.1), (-0.3, 0.2, 0.1)):
        magic = {("Metal2", k): (100.0, 100.0 * (1 + e), 10.0) for k, e in zip((1, 2, 4), errs)}
        field = {("Metal2", k): (100.0, 100.0, 10.0) for k in (1, 2, 4)}
        t = fieldcompare.magic_errors_by_family(_frame(magic, field))
        r = t[t["quantity"] == "c12"].iloc[0]
        assert r["least"] == pytest.approx(-0.3) and r["greatest"] == pytest.approx(0.2)
        assert r["median"] == pytest.approx(0.1)


def test_methods_against_field():
    frame = pd.DataFrame([
        {"method": "two_wire", "layer": "Metal2", "surrounding": "substrate", "spacing_multiple": 1, "term": "c12",
         "method_af_um": 130.0, "magic_af_um": 227.7, "rel_error": 0.0, "in_range": True, "fit_point": False, "judged": True},
        {"method": "single_wire", "layer": "Metal2", "surrounding": "substrate", "spacing_multiple": 1, "term": "total",
         "method_af_um": 74.0, "magic_af_um": 500.0, "rel_error": 0.0, "in_range": False, "fit_point": False, "judged": False},
    ])
    c, e = solved_entry("Metal2", "substrate", 1, 70.0, 120.0, 14.0)
    f2 = fieldcompare.methods_vs_field(frame, {c: e})
    tw = f2[f2["method"] == "two_wire"].iloc[0]
    assert tw["field_af_um"] == pytest.approx(120.0)
    assert tw["rel_error_field"] == pytest.approx(10.0 / 120.0)
    sw = f2[f2["method"] == "single_wire"].iloc[0]
    assert sw["field_af_um"] == pytest.approx(70.0 + 2 * 120.0)      # V's ground plus both couplings
    med = fieldcompare.field_medians(f2)
    assert med["two_wire"]["judged_median"] == pytest.approx(10.0 / 120.0)
    assert med["single_wire"]["judged_count"] == 0


def test_family_medians_against_both():
    rows = []
    for k, (m, mag, fld) in enumerate([(110.0, 100.0, 120.0), (90.0, 100.0, 60.0), (100.0, 100.0, 100.0)]):
        rows.append({"method": "two_wire", "layer": "Metal2", "surrounding": "substrate", "spacing_multiple": k + 1,
                     "term": "c12", "method_af_um": m, "magic_af_um": mag, "rel_error": (m - mag) / mag,
                     "in_range": True, "fit_point": False, "judged": True, "field_af_um": fld,
                     "rel_error_field": (m - fld) / fld})
    t = fieldcompare.family_medians_both(pd.DataFrame(rows))
    r = t.iloc[0]
    assert r["magic"] == pytest.approx(0.1) and r["field"] == pytest.approx(1 / 12) and r["count"] == 3


def test_largest_change_and_node_span_in_both_orders():
    """The reported greatest grid change and the least/greatest node counts, on unequal inputs given in
    both orders: a min in place of a max (or the reverse) changes the answer."""
    from ribboncap.reporting import field_section
    a = ("Metal1.substrate.s1x.nominal", {"V": 0.001, "A-V": 0.0023}, (100, 400))
    b = ("Metal2.two_planes.s4x.race", {"V": 0.0005, "A-B": 0.0011}, (250, 1000))
    for order in ((a, b), (b, a)):
        field = {"changes": {c: t for c, t, _ in order}, "nodes": {c: n for c, _, n in order}}
        assert field_section.largest_change(field) == ("Metal1.substrate.s1x.nominal", "A-V", 0.0023)
        assert field_section.node_span(field) == ((100, 250), (400, 1000))
    with pytest.raises(ValueError):
        field_section.largest_change({"changes": {}, "nodes": {}})


def test_corner_rows_not_given_only_for_a_case_a_method_cannot_give(monkeypatch):
    """A method's own refusal (three_conductor outside its table) becomes a "not given" row with the
    reason; any other error raises rather than turning into a row."""
    from ribboncap.methods import capcompare, three_conductor
    from ribboncap.methods.wire import MethodCaps
    c, e = solved_entry("Metal2", "substrate", 1, 70.0, 120.0, 14.0, corner="race")
    cn, en = solved_entry("Metal2", "substrate", 1, 72.0, 123.0, 14.0)

    def real(method, case, models):          # the fitted methods need no fit here: fixed values
        return MethodCaps(method, 10.0, 100.0, True)

    def refuse(method, case, models):
        if method == "three_conductor":
            raise three_conductor.OutsideTableError("s outside the table span")
        return real(method, case, models)
    monkeypatch.setattr(capcompare, "method_result", refuse)
    rows = fieldcompare.corner_rows(None, {c: e, cn: en})
    tc = rows[rows["method"] == "three_conductor"].iloc[0]
    assert tc["note"].startswith("not given:") and "outside the table span" in tc["note"]

    def broken(method, case, models):
        if method == "three_conductor":
            raise ValueError("a bug, not a refusal")
        return real(method, case, models)
    monkeypatch.setattr(capcompare, "method_result", broken)
    with pytest.raises(ValueError, match="a bug"):
        fieldcompare.corner_rows(None, {c: e, cn: en})


# ---------------------------------------------------------------- named misses (check.field_magic_misses)

FAMS = ("Metal1", "Metal2", "Metal3")
EXPECTED = {fieldcompare.key_of(layer, "substrate", q) for layer in FAMS for q in fieldcompare.QUANTITIES}


def _verdicts(c12_error: dict[str, float]):
    """Three families over the substrate: ground within, c12 off by the given error per layer (all
    spacings), c13 not reported by Magic."""
    magic = {(layer, k): (100.0, 100.0 * (1 + c12_error[layer]), None) for layer in FAMS for k in (1, 2, 4)}
    field = {(layer, k): (100.0, 100.0, 10.0) for layer in FAMS for k in (1, 2, 4)}
    return fieldcompare.judge_magic(_frame(magic, field), 0.25)


def _right_names(verdicts) -> dict:
    return {fieldcompare.key_of(*k): f"measured {v.value}" for k, v in verdicts.items() if not v.passed}


def test_named_check_passes_when_the_names_are_right():
    vs = _verdicts({"Metal1": 0.9, "Metal2": 0.9, "Metal3": 0.9})
    named = _right_names(vs)
    assert set(named) == {f"{layer}.substrate.{q}" for layer in FAMS for q in ("c12", "c13")}
    v = fieldcompare.named_check(vs, named, EXPECTED)
    assert v.passed and v.value == 0.0 and v.name == "check.field_magic_misses"


def test_named_check_fails_on_a_miss_not_named():
    vs = _verdicts({"Metal1": 0.9, "Metal2": 0.9, "Metal3": 0.9})
    named = _right_names(vs)
    del named["Metal2.substrate.c12"]
    v = fieldcompare.named_check(vs, named, EXPECTED)
    assert not v.passed and v.value == 1.0 and v.worst_item == "Metal2.substrate.c12"
    assert v.detail["Metal2.substrate.c12"][2].startswith("misses, not named: field.magic.Metal2.substrate.c12")


def test_named_check_fails_on_a_named_quantity_that_passes():
    vs = _verdicts({"Metal1": 0.9, "Metal2": 0.1, "Metal3": 0.9})
    named = dict(_right_names(vs), **{"Metal2.substrate.c12": "Magic +90 % over the field"})
    v = fieldcompare.named_check(vs, named, EXPECTED)
    assert not v.passed and list(v.detail) == ["Metal2.substrate.c12"]
    assert v.detail["Metal2.substrate.c12"][2].startswith("named as a miss, now passes")


def test_named_check_one_of_each_in_both_orders():
    """One family's miss not named and another's pass named, the rest right, each way round: both are
    reported, and the verdict's first item is the same whichever order they come in."""
    for unnamed, passing in (("Metal1", "Metal3"), ("Metal3", "Metal1")):
        errs = {"Metal1": 0.9, "Metal2": 0.9, "Metal3": 0.9}
        errs[passing] = 0.05
        vs = _verdicts(errs)
        named = _right_names(vs)
        del named[f"{unnamed}.substrate.c12"]
        named[f"{passing}.substrate.c12"] = "Magic +90 % over the field"
        for order in (named, dict(reversed(list(named.items())))):
            v = fieldcompare.named_check(vs, order, EXPECTED)
            assert not v.passed and v.value == 2.0
            assert v.detail[f"{unnamed}.substrate.c12"][2].startswith("misses, not named")
            assert v.detail[f"{passing}.substrate.c12"][2].startswith("named as a miss, now passes")
            assert v.worst_item == "Metal1.substrate.c12"


@pytest.mark.parametrize("entry, key", [
    ('"Metal2.substrat.c12" = "Magic +90 %"', "Metal2.substrat.c12"),        # not a family
    ('"Metal2.substrate.c14" = "Magic +90 %"', "Metal2.substrate.c14"),      # not a quantity
    ('Metal2.substrate.c12 = "Magic +90 %"', "Metal2"),                      # unquoted: a nested table
    ('"Metal2.substrate.c12" = ""', "Metal2.substrate.c12"),                 # no reason
    ('"Metal2.substrate.c12" = 0.9', "Metal2.substrate.c12"),                # a number, not a reason
])
def test_named_check_fails_on_a_garbled_entry(entry, key):
    """A garbled entry of config [field.magic_misses] (read as TOML, as the configuration is) fails the
    check; it is not dropped. The other entries are right."""
    import tomllib
    vs = _verdicts({"Metal1": 0.9, "Metal2": 0.9, "Metal3": 0.9})
    named = _right_names(vs)
    del named["Metal2.substrate.c12"]
    body = "\n".join(f'"{k}" = "{r}"' for k, r in named.items()) + "\n" + entry + "\n"
    read = tomllib.loads("[field.magic_misses]\n" + body)["field"]["magic_misses"]
    v = fieldcompare.named_check(vs, read, EXPECTED)
    assert not v.passed and key in v.detail, v.detail


def test_named_check_fails_on_a_quantity_not_judged():
    """A family quantity of the study that the run did not judge (no Magic or field value) fails the check:
    the check can't speak for it."""
    vs = _verdicts({"Metal1": 0.9, "Metal2": 0.9, "Metal3": 0.9})
    named = _right_names(vs)
    del vs[("Metal3", "substrate", "ground")]
    v = fieldcompare.named_check(vs, named, EXPECTED)
    assert not v.passed and v.detail["Metal3.substrate.ground"][2].startswith("not judged in this run")
    with_missing_named = dict(named, **{"Metal3.substrate.ground": "a reason"})
    assert not fieldcompare.named_check(vs, with_missing_named, EXPECTED).passed


def test_named_miss_figure_carries_its_reason(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    vs = _verdicts({"Metal1": 0.9, "Metal2": 0.05, "Metal3": 0.9})
    named = _right_names(vs)
    named["Metal1.substrate.c12"] = "Magic +90 % over the field (worst over 1x/2x/4x)"
    fieldcompare.record_magic(vs, "test", named)
    rows = unmet.rows()
    row = [r for r in rows if "unmet figure  field.magic.Metal1.substrate.c12:" in r]
    assert len(row) == 1 and "named miss (config [field.magic_misses]): Magic +90 % over the field" in row[0]
    assert "worst |Magic - field| / field 90.0 %" in row[0]
    assert not any("field.magic.Metal2.substrate.c12:" in r for r in rows)
    fieldcompare.record_check(fieldcompare.named_check(vs, named, EXPECTED), "test")
    rec = figures.load()[fieldcompare.MISSES_CHECK]
    assert rec["gate"] is True and rec["passed"] is True


def test_configured_names_are_family_quantities():
    """The committed config [field.magic_misses]: every key a family quantity of the study, every reason a
    non-empty string that gives the measured error (a percentage) or says Magic reports none."""
    named = fieldcompare.named_misses()
    assert named, "config [field.magic_misses] names no miss"
    assert set(named) <= fieldcompare.family_keys()
    for k, r in named.items():
        assert isinstance(r, str) and ("%" in r or "not reported by Magic" in r), (k, r)


def test_ci_sample_judges_what_the_main_job_judges():
    """CI's sample and the main job judge Magic against the field on the same inputs: the field solves at
    nominal geometry (every family at 1x, 2x, 4x) and Magic's per-unit-length structures (every family at
    every spacing at both per-length lengths) are the same in both, so each family quantity's worst error and
    verdict are the same (the main job's extra structures and solves are line ends and geometry corners,
    which this comparison does not use)."""
    from ribboncap.extraction import field_caps
    from ribboncap.inputs import config
    from ribboncap.layouts import structures as st
    nominal = {s: {c for c in field_caps.cases(s) if c.corner == "nominal"} for s in ("ci", "all")}
    assert nominal["ci"] == nominal["all"]
    assert {(c.layer, c.surrounding, c.spacing_multiple) for c in nominal["ci"]} == {
        (f.layer, f.surrounding, k) for f in st.families() for k in config.study()["structures"]["spacing_multiples"]}
    lengths = set(config.study()["capacitance"]["per_length_lengths_um"])
    per_length = {s: {x for x in st.sample(s) if x.length_um in lengths} for s in ("ci", "all")}
    assert per_length["ci"] == per_length["all"]


def test_report_table_gives_each_figure_its_value_and_words():
    """The report's table of Magic against the field: each family quantity's row names its figure and its
    worst error, says within for a pass, beyond the tolerance or not reported for a miss, and whether the miss
    is named."""
    from ribboncap.reporting import field_section
    magic = {("Metal1", k): (100.0, 190.0, None) for k in (1, 2, 4)}
    magic.update({("Metal2", k): (100.0, 105.0, None) for k in (1, 2, 4)})
    magic.update({("Metal3", k): (100.0, 140.0, None) for k in (1, 2, 4)})
    field = {(layer, k): (100.0, 100.0, 10.0) for layer in FAMS for k in (1, 2, 4)}
    mf = _frame(magic, field)
    vs = fieldcompare.judge_magic(mf, 0.25)
    named = {"Metal1.substrate.c12": "Magic +90 %", "Metal1.substrate.c13": "none",
             "Metal2.substrate.c13": "none", "Metal3.substrate.c13": "none"}
    lines = field_section.magic_table({"magic_vs_field": mf, "verdicts": vs, "named": named})
    rows = {ln.split("|")[1].strip(): ln for ln in lines[2:]}
    assert len(rows) == 9
    assert rows["field.magic.Metal2.substrate.c12"].endswith("| worst 5.0 % at s1x: within |")
    assert rows["field.magic.Metal1.substrate.c12"].endswith(
        "| worst 90.0 % at s1x: beyond the tolerance; named miss, on the unmet list |")
    assert rows["field.magic.Metal3.substrate.c12"].endswith(
        "| worst 40.0 % at s1x: beyond the tolerance; not named in config [field.magic_misses] "
        "(check.field_magic_misses fails) |")
    assert "not reported by Magic at [1, 2, 4]x" in rows["field.magic.Metal2.substrate.c13"]
    assert rows["field.magic.Metal2.substrate.c13"].endswith("; named miss, on the unmet list |")
    assert "| 190 / 100 / +90.0 % |" in rows["field.magic.Metal1.substrate.c12"]
