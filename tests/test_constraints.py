"""Constraint arcs (ribboncap.liberty.constraints, constraint_check): the search, the scenarios read back
from the deck text, the tables read back from Liberty, the judgements on planted inputs, and the names
against the kit. The ngspice-backed gates are in tests/test_constraint_gates.py."""
from __future__ import annotations

import math
import re

import pytest

from ribboncap.acceptance import gates
from ribboncap.decks import ngspice
from ribboncap.inputs import kit
from ribboncap.inputs import config, liberty_io
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import constraint_search as srch
from ribboncap.liberty import constraint_tables as ctab
from ribboncap.liberty import interp, libcompare, liberty_writer as lw
from ribboncap.liberty.liberty_writer import Table

PS = 1e-12
NS = 1e-9
FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1")


# ----------------------------------------------------------------------------- names
@pytest.mark.parametrize("pvt", ["typ", "slow", "fast"])
def test_arcs_are_the_kits_for_every_flop(pvt):
    assert cc.kit_name_check(list(FLOPS), pvt) == []
    assert len(cs.arcs_of("sg13g2_dfrbp_1")) == 9


def test_an_arc_the_kit_lacks_and_a_kit_arc_we_lack_are_named():
    kt = cc.read_constraints(liberty_io.parse_file(ch.kit.liberty_path("typ")), ["sg13g2_dfrbp_1"], ch.header("typ"))
    k = ("sg13g2_dfrbp_1", "D", "hold_rising", "CLK", "fall_constraint")
    fewer = {a: b for a, b in kt.items() if a != k}
    bad = cc.kit_name_check(["sg13g2_dfrbp_1"], "typ", fewer)
    assert len(bad) == 1 and "not an arc of the kit" in bad[0] and "hold_rising" in bad[0]
    more = dict(kt)
    more[("sg13g2_dfrbp_1", "D", "setup_falling", "CLK", "rise_constraint")] = kt[k]
    bad = cc.kit_name_check(["sg13g2_dfrbp_1"], "typ", more)
    assert len(bad) == 1 and "lacks" in bad[0] and "setup_falling" in bad[0]


def test_unknown_cell_has_no_arcs():
    with pytest.raises(cs.ConstraintError):
        cs.arcs_of("nokit_dff_1")


# ----------------------------------------------------------------------------- bisection
def _judge(boundary):
    calls = []

    def j(x):
        calls.append(x)
        return x >= boundary, None
    return j, calls


@pytest.mark.parametrize("boundary", [-0.2537, 0.0123, 0.2999])
def test_bisect_brackets_the_boundary_in_a_fixed_count(boundary):
    j, calls = _judge(boundary)
    lo, hi, steps, runs, log, at_floor = cs.bisect(j, -0.3, 0.3, 0.001, 3)
    assert lo < boundary <= hi and hi - lo <= 0.001
    assert steps == math.ceil(math.log2(0.6 / 0.001)) and runs == steps + 2 == len(calls)
    assert not at_floor


def test_bisect_moves_an_end_that_does_not_bracket():
    j, calls = _judge(0.5)           # above hi: the bracket moves up, twice as wide: [0.3, 1.5]
    lo, hi, steps, runs, *_ = cs.bisect(j, -0.3, 0.3, 0.001, 3)
    assert lo < 0.5 <= hi and runs == 2 + steps and steps == math.ceil(math.log2(1.2 / 0.001))
    j, calls = _judge(3.0)           # two expansions: [0.3, 1.5], [1.5, 3.9]
    lo, hi, steps, runs, *_ = cs.bisect(j, -0.3, 0.3, 0.001, 3)
    assert lo < 3.0 <= hi and runs == 3 + steps and steps == math.ceil(math.log2(2.4 / 0.001))
    j, calls = _judge(-0.7)          # below lo: lo moves down
    lo, hi, *_ = cs.bisect(j, -0.3, 0.3, 0.001, 3)
    assert lo < -0.7 <= hi


@pytest.mark.parametrize("boundary", [50.0, -50.0])
def test_bisect_raises_past_its_expansions(boundary):
    # three expansions from [-0.3, 0.3] reach 0.3 + 1.2 + 2.4 + 4.8 = 8.7 (and as far down)
    j, _ = _judge(boundary)
    with pytest.raises(cs.ConstraintError):
        cs.bisect(j, -0.3, 0.3, 0.001, 3)


def test_bisect_floor():
    j, calls = _judge(0.05)          # passes at the floor already
    lo, hi, steps, runs, log, at_floor = cs.bisect(j, 0.1, 0.4, 0.001, 3, floor=0.1)
    assert at_floor and (lo, hi) == (0.1, 0.1) and runs == 2
    j, calls = _judge(0.2)
    lo, hi, steps, runs, log, at_floor = cs.bisect(j, 0.1, 0.4, 0.001, 3, floor=0.1)
    assert not at_floor and lo < 0.2 <= hi


def test_bisect_empty_bracket():
    j, _ = _judge(0.0)
    with pytest.raises(cs.ConstraintError):
        cs.bisect(j, 0.3, 0.3, 0.001, 3)


# ----------------------------------------------------------------------------- scenarios from the deck text
def _pwl(deck: str, name: str) -> list[tuple[float, float]]:
    m = re.search(rf"^{name} \S+ 0 PWL\(([^)]*)\)", deck, re.MULTILINE)
    assert m, name
    v = [float(x) for x in m.group(1).split()]
    return list(zip(v[::2], v[1::2]))


def _crossings(pts, level):
    """(time, direction) of every crossing of a level by a PWL waveform."""
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return out


SOURCE = {"d": "VD", "clk": "VCLK", "rst": "VRST"}


@pytest.mark.parametrize("arc", cs.arcs_of("sg13g2_dfrbp_1"), ids=lambda a: a.name)
def test_offset_and_edges_read_from_the_deck(arc):
    pvt, cell = "typ", "sg13g2_dfrbp_1"
    s_con, s_rel = cs.check_point(pvt, arc)
    x = 137 * PS
    text, sc = cs.deck(cell, arc, pvt, s_con, s_rel, x)
    vdd = ch._vdd(pvt)
    h = ch.header(pvt)
    th_r, th_f = h.input_rise * vdd, h.input_fall * vdd
    rel = [c for c in _crossings(_pwl(text, SOURCE[sc.rel[0]]), th_r if sc.rel[1] == "rise" else th_f)
           if c[1] == sc.rel[1] and c[0] >= sc.rel[2]][0][0]
    con = [c for c in _crossings(_pwl(text, SOURCE[sc.con[0]]), th_r if sc.con[1] == "rise" else th_f)
           if c[1] == sc.con[1] and c[0] >= sc.con[2]][0][0]
    if arc.timing_type in ("setup_rising", "recovery_rising"):
        assert rel - con == pytest.approx(x, abs=1e-15)       # the constrained edge comes x before CLK
        assert (sc.rel[0], sc.rel[1]) == ("clk", "rise")
    elif arc.timing_type in ("hold_rising", "removal_rising"):
        assert con - rel == pytest.approx(x, abs=1e-15)       # x after CLK
        assert (sc.rel[0], sc.rel[1]) == ("clk", "rise")
    else:
        assert con - rel == pytest.approx(x, abs=1e-15)       # pulse width between its crossings
        first = "rise" if arc.table == "rise_constraint" else "fall"
        assert sc.rel[1] == first and sc.rel[0] == sc.con[0]
    node = {"D": "d", "RESET_B": "rst", "CLK": "clk"}[arc.pin]
    assert sc.con[0] == node
    if arc.timing_type != "min_pulse_width":
        assert sc.con[1] == ("rise" if arc.table == "rise_constraint" else "fall")
    # the deck measures the same offset and names the output start level
    assert "out_start" in text and f"v({sc.rel[0]})" in text


@pytest.mark.parametrize("tt,table,before", [("setup_rising", "rise_constraint", 0), ("setup_rising", "fall_constraint", 1),
                                             ("hold_rising", "rise_constraint", 1), ("hold_rising", "fall_constraint", 0)])
def test_flop_holds_the_opposite_value_before_the_edge(tt, table, before):
    arc = cs.Arc(tt, table, "D", "CLK")
    sc = cs.expected("sg13g2_dfrbp_1", arc, "typ")
    assert sc.moves and 1 - sc.expect_end == before


def test_outcome_rejects_a_wrong_start_level_and_a_wrong_offset():
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    s_con, s_rel = cs.check_point("typ", arc)
    sc = cs.scenario("sg13g2_dfrbp_1", arc, "typ", s_con, s_rel, 100 * PS)
    h = ch.header("typ")
    good = {"t_rel": 2e-9, "t_con": 2e-9 - 100 * PS, "slew_rel": s_rel * h.slew_derate,
            "slew_con": s_con * h.slew_derate, "t_out": 2.1e-9, "out_start": 0.0, "out_max": 1.2,
            "out_min": 0.0, "out_end": 1.2}
    o = cs.outcome_from(good, sc, 100 * PS, arc, "typ", s_con, s_rel)
    assert o.delay == pytest.approx(0.1e-9)
    with pytest.raises(cs.ConstraintError):
        cs.outcome_from(dict(good, out_start=1.2), sc, 100 * PS, arc, "typ", s_con, s_rel)
    with pytest.raises(cs.ConstraintError):
        cs.outcome_from(dict(good, t_con=2e-9 - 90 * PS), sc, 100 * PS, arc, "typ", s_con, s_rel)
    with pytest.raises(cs.ConstraintError):
        cs.outcome_from(dict(good, slew_con=2 * s_con * h.slew_derate), sc, 100 * PS, arc, "typ", s_con, s_rel)
    assert cs.outcome_from(dict(good, t_out=None), sc, 100 * PS, arc, "typ", s_con, s_rel).delay is None


def test_pushout_criterion_both_sides():
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    sc = cs.expected("sg13g2_dfrbp_1", arc, "typ")
    ref = 100 * PS
    f = float(cs.settings()["pushout_fraction"])
    mk = lambda d, end=1.2: cs.Outcome(0.0, 0.0, d, end, 1.2, 0.0)
    assert cs.passes(mk((1 + f) * ref - 0.01 * PS), sc, 1.2, ref)
    assert not cs.passes(mk((1 + f) * ref + 0.01 * PS), sc, 1.2, ref)
    assert not cs.passes(mk(ref, end=0.0), sc, 1.2, ref)       # late enough but the wrong value
    assert not cs.passes(mk(None), sc, 1.2, ref)
    assert cs.captures(mk(5 * ref), sc, 1.2) and not cs.captures(mk(ref, end=0.0), sc, 1.2)


def test_removal_glitch_criterion_both_sides():
    arc = [a for a in cs.arcs_of("sg13g2_dfrbp_1") if a.timing_type == "removal_rising"][0]
    sc = cs.expected("sg13g2_dfrbp_1", arc, "typ")
    g = float(cs.settings()["glitch_fraction"]) * 1.2
    assert not sc.moves and sc.expect_end == 0
    assert cs.passes(cs.Outcome(0, 0, None, 0.0, g - 1e-4, 0.0), sc, 1.2, None)
    assert not cs.passes(cs.Outcome(0, 0, None, 0.0, g + 1e-4, 0.0), sc, 1.2, None)


# ----------------------------------------------------------------------------- grid points
@pytest.mark.parametrize("arc", [cs.arcs_of("sg13g2_dfrbp_1")[0], cs.arcs_of("sg13g2_dfrbp_1")[-1]], ids=lambda a: a.name)
def test_gate_points_first_and_last_interval_off_grid(arc, monkeypatch):
    monkeypatch.setattr(ctab, "floor_points", lambda cell, arc, pvt: ())     # no search here
    i1, i2 = cs.grid("sg13g2_dfrbp_1", arc, "typ")
    pts = cs.gate_points("sg13g2_dfrbp_1", arc, "typ")
    assert any(p[0] < i1[1] and (i2 is None or p[1] < i2[1]) for p in pts)
    assert any(p[0] > i1[-2] and (i2 is None or p[1] > i2[-2]) for p in pts)
    for p in pts + cs.midpoint_points("sg13g2_dfrbp_1", arc, "typ"):
        assert p[0] not in i1 and (i2 is None or p[1] not in i2)
    kit_pts = [0.0186, 0.51636, 1.263, 2.5074]
    assert all(any(math.isclose(k, v / NS, rel_tol=1e-9) for v in i1) for k in kit_pts)
    # each kit interval cut into the configured count of geometric steps (equal ratios inside it)
    p1, p2 = cs.grid_rule()
    for axis, pieces in ((i1, p1), (i2, p2)):
        if axis is None:
            continue
        assert len(pieces) == len(kit_pts) - 1 and len(axis) == sum(pieces) + 1
        for (a, b), n in zip(zip(kit_pts, kit_pts[1:]), pieces):
            inside = [v for v in axis if a * NS * (1 - 1e-9) <= v <= b * NS * (1 + 1e-9)]
            ratios = [y / x for x, y in zip(inside, inside[1:])]
            assert len(ratios) == n and max(ratios) == pytest.approx(min(ratios))
            assert max(ratios) == pytest.approx((b / a) ** (1 / n))


def test_floor_points_step_towards_the_corner(monkeypatch):
    """A flop whose own need grows with the transition: need(s) = 110 ps + 0.2 s; the value is the greater of
    it and the full-swing floor. Each floor point is where the floor equals the last value found."""
    arc = [a for a in cs.arcs_of("sg13g2_dfrbp_1") if a.one_axis][0]
    h = ch.header("typ")
    per_s = cs.pulse_floor(h, arc, ch.ramp_full(1.0, "rise", h))
    n = int(cs.settings()["floor_point_iterations"])

    def fake(cell, arc_, pvt, s_con, *a):
        return cs.Search(max(110 * PS + 0.2 * s_con, per_s * s_con), 0, 0, 0, 0)
    monkeypatch.setattr(srch, "search", fake)
    cs.floor_points.cache_clear()
    pts = cs.floor_points("sg13g2_dfrbp_1", arc, "typ")
    assert len(pts) == n >= 1
    v = fake(0, 0, 0, cs.index_grid("typ", arc)[0][0]).value
    for p in pts:
        assert p == pytest.approx(v / per_s)
        v = fake(0, 0, 0, p).value
    corner = 110 * PS / (per_s - 0.2)
    assert all(a < b < corner for a, b in zip(pts, pts[1:]))
    assert corner - pts[-1] < corner - pts[0]                   # closer to the corner
    i1, _ = cs.grid("sg13g2_dfrbp_1", arc, "typ")
    assert set(pts) <= set(i1) and i1 == sorted(i1)
    # a value whose floor point lies outside the index: none
    monkeypatch.setattr(srch, "search", lambda *a: cs.Search(9e-9, 0, 0, 0, 0))
    cs.floor_points.cache_clear()
    assert cs.floor_points("sg13g2_dfrbp_1", arc, "typ") == ()
    cs.floor_points.cache_clear()


def test_search_runs_once_per_point_whatever_the_seed(monkeypatch):
    calls = []
    monkeypatch.setattr(srch, "_search", lambda *a: calls.append(a) or cs.Search(1.0, 0, 0, 0, 0))
    monkeypatch.setattr(srch, "_SEARCHES", {})
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    r1 = cs.search("c", arc, "typ", 1e-11, 2e-11, "pushout", "copy", "grid", 5e-11)
    r2 = cs.search("c", arc, "typ", 1e-11, 2e-11, "pushout", "copy", "grid", 7e-11, "extrapolated")
    r3 = cs.search("c", arc, "typ", 1e-11, 2e-11, "capture", "copy", "grid")
    assert r1 is r2 and len(calls) == 2 and r3 is not r1


# ----------------------------------------------------------------------------- interpolation
TAB2 = Table([0.0, 1.0, 3.0], [0.0, 2.0, 4.0], [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [11.0, 13.0, 17.0]])


@pytest.mark.parametrize("x,y", [(0.25, 0.5), (2.5, 3.5), (2.0, 1.0), (0.5, 3.0)])
def test_constraint_table_interpolation_off_grid(x, y):
    # the last interval of both axes, the first, and mixed; every corner of the table differs
    def by_hand(x, y):
        i = 0 if x <= 1.0 else 1
        j = 0 if y <= 2.0 else 1
        x0, x1 = TAB2.index_1[i], TAB2.index_1[i + 1]
        y0, y1 = TAB2.index_2[j], TAB2.index_2[j + 1]
        tx, ty = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
        v = TAB2.values
        return (1 - tx) * (1 - ty) * v[i][j] + (1 - tx) * ty * v[i][j + 1] + tx * (1 - ty) * v[i + 1][j] + tx * ty * v[i + 1][j + 1]
    assert cc.value_at(TAB2, x, y) == pytest.approx(by_hand(x, y))
    assert cs.table_value(TAB2, x, y) == pytest.approx(by_hand(x, y))


def test_one_axis_interpolation_and_last_interval():
    t = Table([0.0, 1.0, 3.0], [], [[2.0, 5.0, 11.0]])
    assert cc.value_at(t, 0.5, None) == pytest.approx(3.5)
    assert cc.value_at(t, 2.5, None) == pytest.approx(5.0 + 0.75 * 6.0)
    assert interp.linear([0.0, 1.0, 3.0], [2.0, 5.0, 11.0], 4.0) == pytest.approx(14.0)   # extrapolated
    with pytest.raises(cc.ConstraintCheckError):
        cc.value_at(t, 0.5, 0.5)
    with pytest.raises(cc.ConstraintCheckError):
        cc.value_at(TAB2, 0.5, None)
    with pytest.raises(interp.InterpError):
        interp.linear([0.0, 1.0], [1.0], 0.5)


# ----------------------------------------------------------------------------- write and read back
def _lib(tabs: dict) -> lw.Library:
    h = ch.header("typ")
    pins = [lw.Pin("D", "input", capacitance=1e-15, rise_capacitance=1e-15, fall_capacitance=1e-15,
                   timings=ch.constraint_timings(tabs, "D")),
            lw.Pin("CLK", "input", clock=True, capacitance=1e-15, rise_capacitance=1e-15, fall_capacitance=1e-15,
                   timings=ch.constraint_timings(tabs, "CLK"))]
    return lw.Library("t", h, 1.2, 25.0, [lw.Cell("c", pins)], comments=["a criterion"])


def _tabs():
    i = [0.0186 * NS, 0.51636 * NS, 1.263 * NS]
    two = Table(i, i[:2], [[10 * PS, 20 * PS], [30 * PS, -40 * PS], [50 * PS, 60 * PS]])
    two_f = Table(i, i[:2], [[11 * PS, 21 * PS], [31 * PS, -41 * PS], [51 * PS, 61 * PS]])
    one = Table(i, [], [[100 * PS, 200 * PS, 300 * PS]])
    return {("D", "setup_rising", "CLK", "rise_constraint"): two, ("D", "setup_rising", "CLK", "fall_constraint"): two_f,
            ("CLK", "min_pulse_width", "CLK", "rise_constraint"): one}


def test_constraint_tables_round_trip():
    text = lw.text(_lib(_tabs()))
    assert "timing_sense" not in text and "/*" in text and "a criterion" in text
    assert "constrained_pin_transition" in text and "related_pin_transition" in text
    lib = liberty_io.parse_text(text)
    got = cc.read_constraints(lib, ["c"], ch.header("typ"))
    for (pin, tt, rel, name), t in _tabs().items():
        g = got[("c", pin, tt, rel, name)]
        assert g.index_1 == pytest.approx(t.index_1) and g.index_2 == pytest.approx(t.index_2)
        assert [v for r in g.values for v in r] == pytest.approx([v for r in t.values for v in r])
    assert cc.written_sense_check(lib, ["c"]) == []


def test_a_timing_sense_on_a_constraint_arc_is_caught():
    text = lw.text(_lib(_tabs())).replace("timing_type : setup_rising;",
                                          "timing_sense : positive_unate;\ntiming_type : setup_rising;", 1)
    bad = cc.written_sense_check(liberty_io.parse_text(text), ["c"])
    assert len(bad) == 1 and "setup_rising" in bad[0]
    # the writer refuses to write one
    tab = _tabs()[("D", "setup_rising", "CLK", "rise_constraint")]
    pin = lw.Pin("D", "input", timings=[lw.Timing("CLK", "positive_unate", "setup_rising", {"rise_constraint": tab})])
    with pytest.raises(lw.LibertyWriteError):
        lw.text(lw.Library("t", ch.header("typ"), 1.2, 25.0, [lw.Cell("c", [pin])]))


@pytest.mark.parametrize("garble", ["shape", "index"])
def test_garbled_constraint_table_raises(garble):
    text = lw.text(_lib(_tabs()))
    if garble == "shape":
        text = text.replace('"0.01, 0.02"', '"0.01"', 1)
    else:
        text = text.replace('index_1 ("0.0186, 0.51636, 1.263");', 'index_1 ("0.0186, x, 1.263");')
    lib = liberty_io.parse_text(text)
    with pytest.raises(cc.ConstraintCheckError):
        cc.read_constraints(lib, ["c"], ch.header("typ"))


# ----------------------------------------------------------------------------- judgements
def test_kit_items_at_the_kit_points_one_and_two_axes():
    ours = _tabs()
    ours = {("c",) + k: v for k, v in ours.items()}
    kit_ = {k: Table(v.index_1, v.index_2, [[x * 1.1 for x in r] for r in v.values]) for k, v in ours.items()}
    items = cc.kit_items(ours, kit_)
    one = items[("c", "CLK", "min_pulse_width", "CLK", "rise_constraint")]
    assert len(one) == 3 and one["0.51636"] == pytest.approx((200 * PS, 220 * PS))
    two = items[("c", "D", "setup_rising", "CLK", "rise_constraint")]
    assert len(two) == 6 and two["0.51636,0.51636"] == pytest.approx((-40 * PS, -44 * PS))
    v = gates.median_gate("m", two, 0.25)
    assert v.value == pytest.approx(0.1 / 1.1)
    bad = dict(kit_)
    k = ("c", "D", "setup_rising", "CLK", "rise_constraint")
    bad[k] = Table([0.1 * NS] + kit_[k].index_1[1:], kit_[k].index_2, kit_[k].values)
    with pytest.raises(Exception):
        cc.kit_items(ours, bad)
    del bad[k]
    with pytest.raises(cc.ConstraintCheckError):
        cc.kit_items(ours, bad)


def _result(name, kit_ok=True, direct_ok=True, sample_ok=True, sign_ok=True):
    def v(ok, val):
        return gates.Verdict(name, "k", ok, val, 1.0, f"{name}@p", {f"{name}@p": (val * PS, 0.0, val * PS)})
    sign = cc.SignResult(100 * PS, 5 * PS, True, not sign_ok)
    return cc.ArcResult(name, v(kit_ok, 0.1 if kit_ok else 0.4), v(direct_ok, 0.5 if direct_ok else 1.5),
                        v(sample_ok, 0.5 if sample_ok else 1.2), sign)


@pytest.mark.parametrize("which", ["kit_ok", "direct_ok", "sample_ok", "sign_ok"])
def test_one_missing_arc_among_passing_ones_must_be_named(which):
    res = {n: _result(n) for n in ("a@typ", "b@typ", "c@typ")}
    res["b@typ"] = _result("b@typ", **{which: False})
    assert res["b@typ"].misses and not res["a@typ"].misses
    v = cc.named_check(res, {}, "typ")
    assert not v.passed and v.worst_item == "b@typ" and v.value == 1
    assert cc.named_check(res, {"b@typ": "a reason"}, "typ").passed
    # a named arc that passes fails the check too
    v = cc.named_check(res, {"b@typ": "a reason", "c@typ": "stale"}, "typ")
    assert not v.passed and v.worst_item == "c@typ"


def test_sign_result_terms():
    assert cc.SignResult(1, 1, True, False).ok
    assert not cc.SignResult(1, 1, False, False).ok        # inside misses
    assert not cc.SignResult(1, 1, True, True).ok          # outside meets: the value is not tight (e.g. x2)
    assert not cc.SignResult(1, 1, True, None).ok          # outside not run: can't pass
    res = {"a@typ": _result("a@typ"), "b@typ": _result("b@typ", sign_ok=False)}
    v = cc.sign_verdict(res, "typ")
    assert not v.passed and v.worst_item == "b@typ"
    assert cc.sign_verdict({"a@typ": _result("a@typ")}, "typ").passed


def test_margin_both_terms():
    rel = config.accuracy("lib_direct_worst_rel")
    ab = config.accuracy("lib_direct_worst_abs_ps") * PS
    assert cc.margin(10 * PS) == pytest.approx(ab)
    assert cc.margin(-400 * PS) == pytest.approx(rel * 400 * PS)


@pytest.mark.parametrize("order", [0, 1])
def test_merge_takes_the_worst_both_orders(order):
    a = gates.Verdict("a", "k", True, 0.3, 1.0, "a1", {"a1": (1, 1, 0)})
    b = gates.Verdict("b", "k", False, 1.7, 1.0, "b1", {"b1": (1, 2, -1)})
    vs = [a, b] if order == 0 else [b, a]
    m = cc._merge(vs, "m", "k")
    assert m.value == 1.7 and m.worst_item == "b1" and not m.passed and set(m.detail) == {"a1", "b1"}


def test_constraint_key_and_sample_config():
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    assert ch.constraint_key("sg13g2_dfrbp_1", arc, "typ") == "sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ"
    smp = config.study()["characterisation"]["samples"]["ci"]["constraints"]
    types = {t for per in smp.values() for t in per["timing_types"]}
    assert types == set(cs.TIMING_TYPES) and set(smp) == {"typ", "slow", "fast"}
    # the STA's setup pair (slow) needs setup arcs, its hold pair (fast) hold arcs
    assert "setup_rising" in smp["slow"]["timing_types"] and "hold_rising" in smp["fast"]["timing_types"]


def test_seed_for_each_kind_of_point():
    """Each kind of seed on a made-up table over geometric indexes (lines in the logarithm of the transition: on an
    index that doubles, the next point of a line through v0, v1 is 2 v1 - v0)."""
    i1, i2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    v = {(0, 0): 5.0, (0, 1): 7.0, (0, 2): 8.0, (1, 0): 6.0, (1, 1): 9.0, (2, 0): 11.0}
    assert cs.seed_for(0, 0, i1, i2, v) == (None, "near")
    assert cs.seed_for(0, 1, i1, i2, v) == (5.0, "near")
    assert cs.seed_for(0, 2, i1, i2, {(0, 0): 5.0, (0, 1): 7.0}) == (pytest.approx(9.0), "extrapolated")
    assert cs.seed_for(1, 0, i1, i2, v) == (5.0, "near")
    assert cs.seed_for(2, 0, i1, i2, v) == (pytest.approx(7.0), "near")       # the first column's line: 2 x 6 - 5
    assert cs.seed_for(1, 1, i1, i2, v) == (pytest.approx(6.0 + 7.0 - 5.0), "step")
    # row 1 minus row 0 was 1 at column 0 and 2 at column 1: 3 at column 2, on top of the row above's 8
    assert cs.seed_for(1, 2, i1, i2, v) == (pytest.approx(8.0 + 3.0), "step")
    i2u = [10.0, 20.0, 80.0]           # a ratio of 4 after a ratio of 2: the line goes twice as far
    assert cs.seed_for(1, 2, i1, i2u, v) == (pytest.approx(8.0 + 2.0 + 2 * 1.0), "step")
    one = {(0, 0): 3.0, (1, 0): 4.0}
    assert cs.seed_for(2, 0, i1, None, one) == (pytest.approx(6.0), "extrapolated")    # one axis: in the transition


def test_search_table_visits_rows_in_order_with_the_seeds(monkeypatch):
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    i1, i2 = [1e-11, 2e-11, 4e-11], [1e-11, 3e-11]
    monkeypatch.setattr(ctab, "grid", lambda cell, arc_, pvt: (i1, i2))
    calls = []

    slopes = {}

    def fake(cell, arc_, pvt, a, b, crit, source, where, seed=None, kind="near", slope=None):
        calls.append((a, b, seed, kind, slope))
        slopes[(a, b)] = -(1.0 + len(calls))       # each search ends with a slope of its own
        return cs.Search(a * 1e3 + b * 7e3, 0, 0, 0, 0, slope=slopes[(a, b)])    # a plane: every "step" seed is exact
    monkeypatch.setattr(srch, "search", fake)
    t = cs.search_table("sg13g2_dfrbp_1", arc, "typ")
    assert [(a, b) for a, b, *_ in calls] == [(a, b) for a in i1 for b in i2]
    assert [c[3] for c in calls] == ["near", "near", "near", "step", "near", "step"]
    for a, b, seed, kind, _ in calls:
        if kind == "step":
            assert seed == pytest.approx(a * 1e3 + b * 7e3)
    assert t.values == [[pytest.approx(a * 1e3 + b * 7e3) for b in i2] for a in i1]
    # the slope hint: the left neighbour's search's, else the one above's; none for the first point
    hint = {(c[0], c[1]): c[4] for c in calls}
    assert hint[(i1[0], i2[0])] is None
    assert hint[(i1[0], i2[1])] == slopes[(i1[0], i2[0])]
    assert hint[(i1[1], i2[0])] == slopes[(i1[0], i2[0])]
    assert hint[(i1[1], i2[1])] == slopes[(i1[1], i2[0])]


# ----------------------------------------------------------------------------- printed precision
def _meas_output(values: dict[str, str]) -> str:
    """ngspice's output section as it prints .meas values (name = value)."""
    return "  Measurements for Transient Analysis\n\n" + "".join(f"{k:<20}=  {v}\n" for k, v in values.items())


@pytest.mark.parametrize("t_rel_ns", [10.5, 20.5])
@pytest.mark.parametrize("digits", [5, 10])
def test_offset_check_allows_for_the_printed_digits(t_rel_ns, digits):
    """A .meas output at 10 ns and at 20 ns through the offset check: the two crossings printed with ngspice's
    default 5 digits after the point (0.1 ps at 10 ns) and with the 10 the runs use. The asked offset is
    -192.73 ps (the hold offset of a fresh-clone run that stopped the main job: measured -1.928e-10 s). A
    printed pair that rounds away from the asked offset passes; a pair off by 0.5 ps more than printing can
    hide fails."""
    arc = cs.Arc("hold_rising", "rise_constraint", "D", "CLK")
    s_con, s_rel = cs.check_point("typ", arc)
    x = -192.73 * PS
    sc = cs.scenario("sg13g2_dfrbp_1", arc, "typ", s_con, s_rel, x)
    h = ch.header("typ")
    t_rel = t_rel_ns * NS
    t_con = t_rel + x

    def out(tc):
        vals = {"t_rel": f"{t_rel:.{digits}e}", "t_con": f"{tc:.{digits}e}",
                "slew_rel": f"{s_rel * h.slew_derate:.{digits}e}", "slew_con": f"{s_con * h.slew_derate:.{digits}e}",
                "out_start": "1.2", "t_out": f"{t_rel + 150 * PS:.{digits}e}", "out_max": "1.2", "out_min": "0",
                "out_end": "0"}
        return ngspice.parse_measures(_meas_output(vals), list(vals))

    m = out(t_con)
    off = m["t_con"] - m["t_rel"]
    step = 10.0 ** (math.floor(math.log10(t_rel)) - digits)
    assert m["t_rel"].step == pytest.approx(step) and m["t_con"].step == pytest.approx(step)
    assert abs(off - x) <= cs.offset_tolerance(x, m["t_con"], m["t_rel"])
    cs.outcome_from(m, sc, x, arc, "typ", s_con, s_rel)
    # the worst rounding of both printed times, just inside what they can hide
    worst = dict(m)
    worst["t_con"] = ngspice.Printed(f"{t_con + 0.499 * step:.{digits + 3}e}")
    worst["t_con"].step = step
    cs.outcome_from(worst, sc, x, arc, "typ", s_con, s_rel)
    with pytest.raises(cs.ConstraintError, match="offset"):
        cs.outcome_from(out(t_con + 0.5 * PS + step), sc, x, arc, "typ", s_con, s_rel)
    with pytest.raises(cs.ConstraintError, match="offset"):
        cs.outcome_from(out(t_con - 0.5 * PS - step), sc, x, arc, "typ", s_con, s_rel)


def test_printed_step_and_slack():
    assert ngspice.printed_step("1.01735e-08") == pytest.approx(1e-13)
    assert ngspice.printed_step("1.0173456789e-08") == pytest.approx(1e-18)
    assert ngspice.printed_step("-3.5") == pytest.approx(0.1)
    assert ngspice.printed_step("12") == 1.0
    with pytest.raises(ngspice.NgspiceError):
        ngspice.printed_step("1.0x-08")
    a, b = ngspice.Printed("1.01735e-08"), ngspice.Printed("2.5e-09")
    assert ngspice.printed_slack(a, b) == pytest.approx(0.5e-13 + 0.5e-10)
    assert ngspice.printed_slack(1.0e-8) == 0.0          # a plain float counts as exact


def test_runs_print_enough_digits_at_20_ns(tmp_path):
    """A deck measured at 20 ns: with the runs' environment (kit.ngspice_env) ngspice prints the time to
    0.01 ps or finer; the run's .spiceinit says which precision its decks are run with."""
    deck = ("* a ramp crossing its threshold at 20.0123456789 ns\n"
            "V1 a 0 PWL(0 0 20n 0 20.0246913578n 1)\nR1 a 0 1k\n.tran 1p 21n\n"
            ".meas tran t_cross when v(a)=0.5 rise=1\n.end\n")
    m = ngspice.run_deck(deck, tmp_path)
    assert m["t_cross"].step <= 0.01 * PS
    assert m["t_cross"] == pytest.approx(20.0123456789 * NS, abs=0.01 * PS)
    assert f"NGSPICE_MEAS_PRECISION={kit.meas_precision()}" in (tmp_path / ".spiceinit").read_text()


# ----------------------------------------------------------------------------- root search
@pytest.mark.parametrize("root_ps", [-12.3456, 0.0371, 207.29])
@pytest.mark.parametrize("shape", ["linear", "convex", "concave"])
def test_root_finds_the_crossing_to_half_the_resolution(root_ps, shape):
    """Brent's method on made-up gaps of each curvature, from a bracket around the root: the value lies within
    xtol of the root, in a counted number of evaluations."""
    f = {"linear": lambda d: 1.05 * d, "convex": lambda d: math.expm1(d / 3.0),
         "concave": lambda d: -math.expm1(-d / 3.0)}[shape]
    calls = []

    def gap(x):
        calls.append(x)
        return f((root_ps * PS - x) / PS) * PS           # above 0 (fails) below the root

    lo, hi = (root_ps - 6.0) * PS, (root_ps + 9.0) * PS
    v = cs.root(gap, lo, hi, gap(lo), gap(hi), 0.125 * PS, 20)
    assert abs(v - root_ps * PS) <= 0.125 * PS
    assert len(calls) <= 2 + 20


def test_root_refuses_an_unbracketed_gap_and_a_spent_count():
    g = lambda x: x - 1 * PS
    with pytest.raises(cs.ConstraintError, match="above 0"):
        cs.root(g, 2 * PS, 5 * PS, g(2 * PS), g(5 * PS), 0.125 * PS, 20)
    step = lambda x: math.copysign(1.0, 0.3 * PS - x) * PS           # a jump: Brent's can only halve it
    with pytest.raises(cs.ConstraintError, match="did not converge"):
        cs.root(step, -100 * PS, 100 * PS, PS, -PS, 1e-6 * PS, 3)
    assert cs.root(g, 0.0, 1 * PS, -PS, 0.0, 0.125 * PS, 20) == 1 * PS      # the passing end is the root


def test_gap_is_the_criterion_as_a_number():
    """gap() <= 0 exactly where passes() holds, on both sides of each limit (push-out and removal)."""
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    sc = cs.expected("sg13g2_dfrbp_1", arc, "typ")
    ref = 100 * PS
    f = float(cs.settings()["pushout_fraction"])
    for d in ((1 + f) * ref - 0.01 * PS, (1 + f) * ref + 0.01 * PS):
        o = cs.Outcome(0.0, 0.0, d, 1.2, 1.2, 0.0)
        assert (cs.gap(o, sc, 1.2, ref) <= 0) == cs.passes(o, sc, 1.2, ref)
    assert cs.gap(cs.Outcome(0.0, 0.0, ref, 0.0, 1.2, 0.0), sc, 1.2, ref) is None     # the wrong value: no gap
    rem = [a for a in cs.arcs_of("sg13g2_dfrbp_1") if a.timing_type == "removal_rising"][0]
    sr = cs.expected("sg13g2_dfrbp_1", rem, "typ")
    band = float(cs.settings()["glitch_fraction"]) * 1.2
    for peak in (band - 1e-4, band + 1e-4):
        o = cs.Outcome(0, 0, None, 0.0, peak, 0.0)
        assert (cs.gap(o, sr, 1.2, None) <= 0) == cs.passes(o, sr, 1.2, None)


def test_one_search_from_two_brackets_agrees_within_its_resolution():
    """sg13g2_dfrbp_1 setup_rising fall_constraint at slow (CI's sample), at the sign check's point, on the kit's
    netlist: once from the wide first bracket (Brent's method), once seeded 3 ps off that value (the seeded search,
    constraint_search.certify). They agree within resolution_ps, and the seeded one ends on a failing and a passing
    run at most resolution_ps / 2 apart."""
    arc = cs.Arc("setup_rising", "fall_constraint", "D", "CLK")
    s_con, s_rel = cs.check_point("slow", arc)
    a = cs.search("sg13g2_dfrbp_1", arc, "slow", s_con, s_rel, "pushout", "kit", "two_brackets_wide")
    b = cs.search("sg13g2_dfrbp_1", arc, "slow", s_con, s_rel, "pushout", "kit", "two_brackets_seeded",
                  a.value + 3 * PS, "step")
    res = float(cs.settings()["resolution_ps"]) * PS
    assert (a.how, b.how) == ("root", "secant") and a.resolution == b.resolution == res
    assert abs(a.value - b.value) <= res
    assert b.lo < b.value <= b.hi and b.hi - b.lo <= 0.5 * res * (1 + 1e-9)
    assert a.runs != b.runs or a.outcomes != b.outcomes        # two different searches


def test_removal_search_says_its_resolution():
    """Removal is searched by halvings (its output flips, no continuous gap): the Search says so, and its
    bracket is at most removal_resolution_ps wide with the value at its passing end."""
    arc = cs.Arc("removal_rising", "rise_constraint", "RESET_B", "CLK")
    s_con, s_rel = cs.check_point("typ", arc)
    r = cs.search("sg13g2_dfrbp_1", arc, "typ", s_con, s_rel, "pushout", "kit", "removal_resolution")
    res = float(cs.settings()["removal_resolution_ps"]) * PS
    assert r.how == "bisection" and r.resolution == res
    assert r.value == r.hi and 0 < r.hi - r.lo <= res * (1 + 1e-9)


# ----------------------------------------------------------------------------- fixed direct points
def test_fixed_points_from_the_configuration(monkeypatch):
    monkeypatch.setattr(ctab, "floor_points", lambda cell, arc, pvt: ())     # no search here
    hold = cs.Arc("hold_rising", "fall_constraint", "D", "CLK")
    setup = cs.Arc("setup_rising", "rise_constraint", "D", "CLK")
    mpw = cs.Arc("min_pulse_width", "fall_constraint", "RESET_B", "RESET_B")
    clk = cs.Arc("min_pulse_width", "rise_constraint", "CLK", "CLK")
    assert cs.fixed_points("sg13g2_dfrbp_1", hold, "fast") == [(0.225 * NS, 0.043 * NS)]
    assert cs.fixed_points("sg13g2_dfrbp_1", setup, "slow") == [(0.028 * NS, 0.808 * NS)]
    assert cs.fixed_points("sg13g2_dfrbp_1", mpw, "typ") == [(0.075 * NS, None)]
    assert cs.fixed_points("sg13g2_dfrbp_1", clk, "typ") == []
    base = dict(cs.settings())
    for bad, match in (({"timing_type": "hold_rising", "pin": "D", "point_ns": [9.0, 0.043]}, "outside"),
                       ({"timing_type": "hold_rising", "pin": "D", "point_ns": [0.225]}, "coordinates"),
                       ({"timing_type": "hold_falling", "pin": "D", "point_ns": [0.2, 0.2]}, "unknown")):
        monkeypatch.setattr(ctab, "settings", lambda b=bad: dict(base, fixed_direct_points=[b]))
        with pytest.raises(cs.ConstraintError, match=match):
            cs.fixed_points("sg13g2_dfrbp_1", hold, "fast")


@pytest.mark.parametrize("pvt", ["typ", "slow", "fast"])
def test_fixed_points_are_judged_by_the_direct_gate(pvt):
    """Every fixed point of CI's sample arcs at a corner is searched on the kit's netlist and set beside the
    written table there, within the direct gate's allowance (the items record_all judges)."""
    runs = cs.direct(pvt, "fixed")
    expected = {(c, a, p) for c, arcs in cs.sample_arcs(pvt).items() for a in arcs for p in cs.fixed_points(c, a, pvt)}
    assert set(runs) == expected and expected, f"no fixed point in CI's sample at {pvt}"
    items = cc.direct_items(cc.ours(pvt), runs)
    flat = {f"{k}@{p}": x for k, d in items.items() for p, x in d.items()}
    v = libcompare.direct_gate(f"fixed points {pvt}", flat)
    assert v.passed, v.text() + str(v.detail)


# ----------------------------------------------------------------------------- the seeded searches
def _made_up_gap(root_ps: float, shape: str):
    f = {"linear": lambda d: 1.05 * d, "convex": lambda d: math.expm1(d / 3.0),
         "concave": lambda d: -math.expm1(-d / 3.0)}[shape]
    calls = []

    def judge(x):
        calls.append(x)
        g = f((root_ps * PS - x) / PS) * PS          # above 0 (fails) below the root
        return g <= 0, g
    return judge, calls


@pytest.mark.parametrize("seed_off_ps", [-7.3, -0.04, 0.0, 0.06, 11.9])
@pytest.mark.parametrize("shape", ["linear", "convex", "concave"])
@pytest.mark.parametrize("slope", [None, -0.7])
def test_certify_ends_on_a_bracket_of_half_the_resolution(seed_off_ps, shape, slope):
    """The seeded search on made-up gaps of each curvature, from seeds on both sides of the root, with and without
    a slope hint: it ends with a failing and a passing run at most resolution / 2 apart around the root, the value
    between them, in fewer runs than its limit."""
    root_ps = 41.37
    judge, calls = _made_up_gap(root_ps, shape)
    res = 0.25 * PS
    v, lo, hi, log, slope_out = srch.certify(judge, (root_ps + seed_off_ps) * PS, lambda o: o, res, 4 * PS, slope, 25)
    assert lo < root_ps * PS <= hi and hi - lo <= 0.5 * res * (1 + 1e-9)
    assert lo <= v <= hi and abs(v - root_ps * PS) <= 0.5 * res
    assert [x for x, *_ in log] == sorted(set(calls)) and len(calls) <= 25
    assert not next(p for x, p, *_ in log if x == lo) and next(p for x, p, *_ in log if x == hi)
    assert slope_out is not None and slope_out < 0


def test_certify_where_the_flop_stops_taking_the_value_first():
    """Below 30 ps the flop does not take the value (no gap), above it its delay is already within the limit: the
    boundary is where it starts to take it, and the value is the passing end of a bracket of resolution / 2."""
    def judge(x):
        if x < 30 * PS:
            return False, None
        return True, -0.2 * PS
    v, lo, hi, log, slope_out = srch.certify(judge, 36 * PS, lambda o: o, 0.25 * PS, 4 * PS, -1.0, 25)
    assert lo < 30 * PS <= hi and hi - lo <= 0.125 * PS * (1 + 1e-9) and v == hi and slope_out is None


def test_certify_refuses_a_spent_count_and_a_disagreeing_gap():
    judge, _ = _made_up_gap(10.0, "linear")
    with pytest.raises(cs.ConstraintError, match="no bracket"):
        srch.certify(judge, 300 * PS, lambda o: o, 0.25 * PS, 4 * PS, None, 3)
    liar = lambda x: (True, 1.0 * PS)                        # passes with a gap above 0
    with pytest.raises(cs.ConstraintError, match="disagree"):
        srch.certify(liar, 0.0, lambda o: o, 0.25 * PS, 4 * PS, None, 20)


@pytest.mark.parametrize("seed_off_ps", [-6.2, -0.3, 0.0, 0.4, 9.1])
def test_step_out_brackets_a_jump_from_either_side(seed_off_ps):
    """The seeded pass/fail search (removal): from a seed on either side of a jump, steps until the verdict flips,
    then halvings to the resolution; the bracket holds the jump."""
    edge = 12.34 * PS
    calls = []

    def judge(x):
        calls.append(x)
        return x >= edge, None
    lo, hi, runs, log = srch.step_out(judge, edge + seed_off_ps * PS, 1.0 * PS, 5)
    assert lo < edge <= hi and hi - lo <= 1.0 * PS * (1 + 1e-9) and runs == len(calls) == len(set(calls))
    with pytest.raises(cs.ConstraintError, match="does not flip"):
        srch.step_out(lambda x: (True, None), 0.0, 1.0 * PS, 2)


def test_seeded_removal_search_says_its_resolution():
    """A seeded removal search steps out from the seed (constraint_search.step_out): the Search says so, with a
    bracket at most removal_resolution_ps wide and the value at its passing end, within that of the unseeded one."""
    arc = cs.Arc("removal_rising", "rise_constraint", "RESET_B", "CLK")
    s_con, s_rel = cs.check_point("typ", arc)
    a = cs.search("sg13g2_dfrbp_1", arc, "typ", s_con, s_rel, "pushout", "kit", "removal_resolution")
    b = cs.search("sg13g2_dfrbp_1", arc, "typ", s_con, s_rel, "pushout", "kit", "removal_seeded", a.value + 2.6 * PS,
                  "step")
    res = float(cs.settings()["removal_resolution_ps"]) * PS
    assert b.how == "steps" and b.resolution == res
    assert b.value == b.hi and 0 < b.hi - b.lo <= res * (1 + 1e-9)
    assert abs(a.value - b.value) <= res


def test_certify_with_a_floor():
    """min_pulse_width: a seed below the floor starts at the floor; where the floor passes, the value is the floor in
    one run; where it fails, no run lies below it and the bracket closes above it."""
    judge, calls = _made_up_gap(31.0, "convex")
    v, lo, hi, log, _ = srch.certify(judge, 25 * PS, lambda o: o, 0.25 * PS, 4 * PS, None, 25, floor=40 * PS)
    assert (v, lo, hi) == (40 * PS, 40 * PS, 40 * PS) and calls == [40 * PS]
    judge, calls = _made_up_gap(41.37, "convex")
    v, lo, hi, log, _ = srch.certify(judge, 25 * PS, lambda o: o, 0.25 * PS, 4 * PS, -1.0, 25, floor=40 * PS)
    assert min(calls) >= 40 * PS and lo < 41.37 * PS <= hi and hi - lo <= 0.125 * PS * (1 + 1e-9)


def test_nearest_slope_takes_the_nearest_grid_search_in_the_logarithm(monkeypatch):
    """A direct search's slope hint comes from the grid point nearest it in the logarithm of each transition (0.3
    lies nearer 0.5 than 0.1 in the logarithm, though nearer 0.1 in the transition); none where no search is kept."""
    arc = cs.arcs_of("sg13g2_dfrbp_1")[0]
    i1, i2 = [0.1 * NS, 0.5 * NS], [0.1 * NS, 0.5 * NS]
    monkeypatch.setattr(ctab, "grid", lambda cell, arc_, pvt: (i1, i2))
    kept = {}
    for a in i1:
        for b in i2:
            kept[("c", arc, "typ", a, b, "pushout", "copy", "grid", 1.0)] = cs.Search(0, 0, 0, 0, 0, slope=-(a + 3 * b) / NS)
    monkeypatch.setattr(srch, "_SEARCHES", kept)
    assert ctab.nearest_slope("c", arc, "typ", (0.3 * NS, 0.12 * NS)) == -(0.5 + 0.3)
    assert ctab.nearest_slope("c", arc, "typ", (0.2 * NS, 0.4 * NS)) == -(0.1 + 1.5)
    monkeypatch.setattr(srch, "_SEARCHES", {})
    assert ctab.nearest_slope("c", arc, "typ", (0.3 * NS, 0.12 * NS)) is None


def test_refine_pieces_cuts_each_interval_and_rejects_a_wrong_count(monkeypatch):
    """Each kit interval into its own count of geometric steps; a count list of the wrong length, or a count below 1
    in the configuration, raises."""
    from ribboncap.liberty import constraint_arcs as ca
    assert ca.refine_pieces([1.0, 8.0, 16.0], (3, 1)) == pytest.approx([1.0, 2.0, 4.0, 8.0, 16.0])
    with pytest.raises(ca.ConstraintError):
        ca.refine_pieces([1.0, 8.0, 16.0], (3,))
    base = dict(ca.settings())
    monkeypatch.setattr(ca, "settings", lambda: dict(base, interval_pieces=[[6, 0, 2], [7, 3, 2]]))
    with pytest.raises(ca.ConstraintError):
        ca.grid_rule()
