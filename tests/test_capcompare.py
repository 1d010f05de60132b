"""The four capacitance methods against Magic on the CI sample: references per surrounding, what is judged,
the recorded figures, the fit's blindness to the judged spacing, and the STA stage's per-corner caps."""
import copy
import math

import pandas as pd
import pytest

from ribboncap.acceptance import figures
from ribboncap.acceptance.gates import GateError
from ribboncap.extraction.magic.parser import ExtractError
from ribboncap.inputs import config, geometry, itf
from ribboncap.layouts import structures as st
from ribboncap.methods import area_perimeter, capcompare, single_wire, three_conductor, two_wire


@pytest.fixture(scope="module")
def study():
    return capcompare.run_study("ci", record_figures=True, command="pytest tests/test_capcompare.py")


def _median(values):
    v = sorted(values)
    n = len(v)
    return v[n // 2] if n % 2 else (v[n // 2 - 1] + v[n // 2]) / 2


@pytest.mark.parametrize("layer, surrounding, roles", [
    ("Metal2", "substrate", [("substrate", "substrate")]),
    ("Metal1", "one_plane", [("substrate", "substrate"), ("above", "Metal2")]),
    ("Metal1", "two_planes", [("below", "GatPoly"), ("above", "Metal2")]),
    ("Metal3", "one_plane", [("below", "Metal2")]),
    ("Metal5", "two_planes", [("below", "Metal4"), ("above", "TopMetal1")]),
])
def test_wire_case_references(layer, surrounding, roles):
    c = capcompare.wire_case(layer, surrounding, 2)
    assert [(r.role, r.layer) for r in c.references] == roles
    for r in c.references:
        want = (itf.below_plane(layer, r.layer if r.role == "below" else "substrate") if r.role != "above"
                else itf.above_plane(layer, r.layer))
        assert r.e_um == pytest.approx(want["e_um"]) and r.er == pytest.approx(want["er"])
    g = geometry.corner(layer, "nominal", 2)
    assert (c.width_um, c.space_um, c.thickness_um) == (g.width_um, g.space_um, g.thickness_um)
    assert c.nearest.e_um == min(r.e_um for r in c.references)


@pytest.mark.builds("accuracy.cap_histograms")
def test_figures_measured_and_recorded(study):
    """Each method's median over its judged terms, recomputed here from the frame's values, against the
    recorded figure; each judged term recorded by structure; nothing outside the range or at a fit point judged."""
    frame = study["frame"]
    rec = figures.load()
    rel = config.accuracy("cap_median_rel")
    judge_k = set(config.study()["capacitance"]["judge_spacing_multiples"])
    for method in capcompare.METHODS:
        g = frame[frame["method"] == method]
        assert len(g) == len(study["rows"]) * (1 if method == "single_wire" else 2)
        j = g[g["judged"]]
        assert all(j["in_range"])
        if method in capcompare.FITTED:
            assert set(j["spacing_multiple"]) <= judge_k
            assert not any(j["fit_point"])
        fid = capcompare.fig_id(method)
        if len(j) == 0:
            assert fid not in rec
            continue
        med = _median([abs(m - r) / abs(r) for m, r in zip(j["method_af_um"], j["magic_af_um"])])
        assert rec[fid]["gate"] is False
        assert rec[fid]["value"] == pytest.approx(med, rel=1e-12)
        assert rec[fid]["passed"] is (med <= rel)
        for _, r in j.iterrows():
            e = rec[capcompare.item_fig_id(method, capcompare.item_name(r))]
            err = abs(r["method_af_um"] - r["magic_af_um"]) / abs(r["magic_af_um"])
            assert e["value"] == pytest.approx(err, rel=1e-12)
            assert e["passed"] is (err <= rel)


def test_magic_reference_of_each_term(study):
    """The reference of every term is Magic's value, taken afresh from the rows."""
    rows = {(r["layer"], r["surrounding"], r["spacing_multiple"]): r for r in study["rows"]}
    for _, t in study["frame"].iterrows():
        r = rows[(t["layer"], t["surrounding"], t["spacing_multiple"])]
        ground = sum(v for v in r["cg"]["V"].values() if v is not None)
        want = {"ground": ground, "c12": r["cm"]["A-V"], "total": ground + r["cm"]["A-V"] + r["cm"]["V-B"]}[t["term"]]
        assert t["magic_af_um"] == pytest.approx(want, rel=1e-12)


@pytest.mark.builds("method.area_perimeter", "method.three_conductor")
def test_method_values_follow_the_modules(study):
    """Spot values of the frame against each module called directly on the same case."""
    f = study["frame"]
    for layer, sur, k in (("Metal2", "substrate", 2), ("Metal1", "two_planes", 4), ("Metal5", "one_plane", 1)):
        c = capcompare.wire_case(layer, sur, k)
        sel = f[(f.layer == layer) & (f.surrounding == sur) & (f.spacing_multiple == k)]

        def val(m, term):
            return sel[(sel.method == m) & (sel.term == term)]["method_af_um"].iloc[0]
        assert val("single_wire", "total") == pytest.approx(
            sum(single_wire.c_total_af_um(c.width_um, c.thickness_um, r.e_um, r.er) for r in c.references))
        assert val("two_wire", "ground") == pytest.approx(
            sum(two_wire.c_ground_af_um(c.width_um, c.thickness_um, c.space_um, r.e_um, r.er) for r in c.references))
        assert val("two_wire", "c12") == pytest.approx(
            two_wire.c12_af_um(c.width_um, c.thickness_um, c.space_um, c.nearest.e_um, c.er_beside))
        assert val("area_perimeter", "ground") == pytest.approx(area_perimeter.caps(c, study["models"].area_perimeter).cg_af_um)
        assert val("three_conductor", "c12") == pytest.approx(
            three_conductor.caps(c, study["models"].three_conductor).cm_af_um)


@pytest.mark.builds("method.area_perimeter", "method.three_conductor")
def test_fit_cannot_see_the_judged_spacing(study):
    """The fitted methods are fitted on the fit spacings only: moving every judged (2x) row by a factor
    changes neither the coefficients nor the tables, and the judged errors move by that factor."""
    judge_k = set(config.study()["capacitance"]["judge_spacing_multiples"])
    moved = copy.deepcopy(study["rows"])
    for r in moved:
        if r["spacing_multiple"] in judge_k:
            r["cm"] = {k: (None if v is None else 1.5 * v) for k, v in r["cm"].items()}
            r["cg"] = {ln: {k: (None if v is None else 1.5 * v) for k, v in refs.items()} for ln, refs in r["cg"].items()}
    m2 = capcompare.fit_models(moved)
    assert repr(m2.area_perimeter) == repr(study["models"].area_perimeter)
    assert repr(m2.three_conductor) == repr(study["models"].three_conductor)
    f2 = capcompare.compare_rows(moved, m2)
    a = study["frame"][study["frame"]["judged"] & study["frame"]["method"].isin(capcompare.FITTED)]
    b = f2[f2["judged"] & f2["method"].isin(capcompare.FITTED)]
    assert list(a["method_af_um"]) == pytest.approx(list(b["method_af_um"]))
    assert list(b["magic_af_um"]) == pytest.approx([1.5 * x for x in a["magic_af_um"]])


def _frame(errors, in_range=None, method="two_wire"):
    rows = []
    for i, e in enumerate(errors):
        rows.append({"method": method, "layer": "Metal2", "surrounding": "substrate", "spacing_multiple": 2,
                     "term": f"t{i}", "method_af_um": 100.0 * (1 + e), "magic_af_um": 100.0, "rel_error": e,
                     "in_range": True if in_range is None else in_range[i], "fit_point": False})
        rows[-1]["judged"] = rows[-1]["in_range"]
    return pd.DataFrame(rows)


@pytest.mark.parametrize("err, passed", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_median_just_inside_and_past_the_limit(err, passed):
    v = capcompare.judge(_frame([err] * 3), rel=0.10)["two_wire"]
    assert v.passed is passed


def test_median_not_worst_and_one_item_missed_both_orders():
    """One term far off, the rest exact: the median passes and only that term stands as a miss, in both orders."""
    for errs in ([0.0, 2.0, 0.0], [2.0, 0.0, 0.0][::-1]):
        f = _frame(errs)
        v = capcompare.judge(f, rel=0.1)["two_wire"]
        assert v.passed and v.value == 0.0
        misses = [k for k, x in capcompare.judge_items(f, rel=0.1).items() if not x.passed]
        assert len(misses) == 1 and misses[0][1].endswith(f"t{errs.index(2.0)}")


def test_terms_outside_the_range_never_enter_the_median():
    f = _frame([0.5, 0.5, 0.0], in_range=[False, False, True])
    v = capcompare.judge(f, rel=0.1)["two_wire"]
    assert v.passed and "1 judged" in v.name
    assert capcompare.judge(_frame([0.5], in_range=[False]), rel=0.1) == {}


def test_garbled_inputs_fail(study):
    row = copy.deepcopy(study["rows"][0])
    row["cg"]["V"] = {k: None for k in row["cg"]["V"]}
    with pytest.raises(ExtractError, match="no ground"):
        capcompare.compare_rows([row], study["models"])
    moved = copy.deepcopy(study["rows"][0])
    moved["space_um"] = 0.4242
    with pytest.raises(ValueError, match="differs from the drawn"):
        capcompare.compare_rows([moved], study["models"])
    nan = _frame([0.0])
    nan.loc[0, "method_af_um"] = math.nan
    with pytest.raises(GateError):
        capcompare.judge(nan)


def test_line_caps_for_the_sta_stage():
    fam = st.Family("Metal2", "substrate")
    magic = capcompare.line_caps("magic", fam, "nominal", 1, 200.0)
    assert magic["cg_af_um"]["V"] > 0 and magic["cm_af_um"]["A-V"] > 0
    assert magic["cm_af_um"]["A-B"] is None          # Magic reports none: not reported, never 0
    for corner in ("delay", "race"):
        assert not capcompare.available("magic", corner)
        with pytest.raises(capcompare.CornerUnavailable):
            capcompare.line_caps("magic", fam, corner, 1, 200.0)
    with pytest.raises(ValueError, match="length"):
        capcompare.line_caps("magic", fam, "nominal", 1)
    for k in (1, 2, 4):
        tw = capcompare.line_caps("two_wire", fam, "nominal", k)
        g = geometry.corner("Metal2", "nominal", k)
        e, er = itf.below_plane("Metal2")["e_um"], itf.below_plane("Metal2")["er"]
        cg = two_wire.c_ground_af_um(g.width_um, g.thickness_um, g.space_um, e, er)
        c12 = two_wire.c12_af_um(g.width_um, g.thickness_um, g.space_um, e, itf.er_beside("Metal2"))
        assert tw["cg_af_um"] == {"A": pytest.approx(cg), "V": pytest.approx(cg), "B": pytest.approx(cg)}
        assert tw["cm_af_um"]["A-V"] == pytest.approx(c12) and tw["cm_af_um"]["V-B"] == pytest.approx(c12)
        assert tw["cm_af_um"]["A-B"] is None
        # delay (wider line, closer neighbours, thinner metal) couples more and grounds more than race
        # (narrower line, farther neighbours, thicker dielectric); a swap of the corners inverts both
        d = capcompare.line_caps("two_wire", fam, "delay", k)
        r = capcompare.line_caps("two_wire", fam, "race", k)
        assert d["cm_af_um"]["A-V"] > r["cm_af_um"]["A-V"] and d["cg_af_um"]["V"] > r["cg_af_um"]["V"]
        assert d["geometry"].corner == "delay" and r["geometry"].corner == "race"
    # single_wire has no coupling term: no coupling value is made up for it (None, never 0)
    sw = capcompare.line_caps("single_wire", fam, "nominal", 1)
    assert sw["cm_af_um"] == {"A-V": None, "V-B": None, "A-B": None}
    assert sw["cg_af_um"]["V"] == pytest.approx(single_wire.caps(capcompare.wire_case("Metal2", "substrate", 1)).cg_af_um)
    # three_conductor does not extrapolate beyond its table: the delay corner's 0.186 um at 1x raises
    from ribboncap.methods.three_conductor import OutsideTableError
    with pytest.raises(OutsideTableError):
        capcompare.line_caps("three_conductor", fam, "delay", 1)
    tc = capcompare.line_caps("three_conductor", fam, "nominal", 2)
    ap = capcompare.line_caps("area_perimeter", fam, "nominal", 2)
    assert tc["cm_af_um"]["A-V"] > 0 and ap["cm_af_um"]["A-V"] > 0


def test_nearest_reference_is_the_least_e_in_both_orders():
    """The two-wire coupling term takes e of the nearest reference: the least e, whichever order the
    references come in (a max in its place would take the farther plane)."""
    from ribboncap.methods.wire import Reference, WireCase
    near, far = Reference("below", "Metal1", 0.5, 4.1), Reference("above", "Metal3", 0.85, 4.1)
    for refs in ((near, far), (far, near)):
        c = WireCase("Metal2", "two_planes", 2, 0.2, 0.42, 0.49, refs, 4.1)
        assert c.nearest is near
        assert two_wire.caps(c).cm_af_um == pytest.approx(two_wire.c12_af_um(0.2, 0.49, 0.42, 0.5, 4.1))
