"""Crosstalk model: curve forms off the grid, a fit that never reads the judged spacing, the two accuracy
gates just inside and just past each limit term on synthetic tables, garbled tables, and the gates on
the bench run with Magic's capacitances (accuracy.xt_unseen, accuracy.glitch)."""
from __future__ import annotations

import math

import numpy as np
import pandas as pd
import pytest

from ribboncap.decks import bench, xtmodel
from ribboncap.inputs import config

PS = 1e-12
MV = 1e-3
REL = config.accuracy("xt_delay_worst_rel")
ABS_S = config.accuracy("xt_delay_worst_abs_ps") * PS
GLITCH_V = config.accuracy("glitch_peak_abs_mv") * MV

# synthetic per-unit-length caps (aF/um) at each spacing multiple; all different
CAPS = {1: (7.0, 230.0, 220.0), 2: (10.0, 105.0, 100.0), 4: (17.0, 50.0, 52.0)}


def _c(s):
    cg, cav, cvb = CAPS[s]
    return 200.0 * (cg + cav + cvb) * 1e-18


def _truth(kind, edge, mode, s):
    """Exact curves of the model's forms, different for each edge and mode (one of them with a small
    delay, about 20 ps, so that the gate's absolute term governs it)."""
    c = _c(s)
    k = {"quiet": 1.0, "same_edge": 0.8, "opposite_edge": 1.3, "glitch": 1.0}[mode]
    e = {"rise": 1.1, "fall": 0.9, "low": 1.0, "high": -2.0}[edge]
    if kind == "glitch":
        return {"glitch_v": e * (0.3 + 0.02 * math.log(c))}
    scale = 2e-11 if (edge, mode) == ("fall", "same_edge") else 1e-10
    return {"delay_s": scale * e * k * (c / 1e-13) ** 0.2, "slew_s": 2e-11 * e + 1.0e3 * k * c}


def synthetic_table(spacings=(1, 2, 4)):
    rows = []
    for s in spacings:
        cg, cav, cvb = CAPS[s]
        base = {"spacing_multiple": s, "length_um": 200.0, "cg_v_af_um": cg, "cm_av_af_um": cav, "cm_vb_af_um": cvb}
        for e in bench.EDGES:
            for m in bench.MODES:
                rows.append({**base, "kind": "edge", "edge": e, "mode": m, "glitch_v": np.nan,
                             **_truth("edge", e, m, s)})
        for lv in bench.LEVELS:
            rows.append({**base, "kind": "glitch", "edge": lv, "mode": "glitch", "delay_s": np.nan,
                         "slew_s": np.nan, **_truth("glitch", lv, "glitch", s)})
    return pd.DataFrame(rows)


def _set(df, s, kind, edge, mode, col, value):
    df = df.copy()
    sel = (df.spacing_multiple == s) & (df.kind == kind) & (df.edge == edge) & (df["mode"] == mode)
    assert sel.sum() == 1
    df.loc[sel, col] = value
    return df


def _judge(df):
    model = xtmodel.fit(xtmodel.fit_rows(df))
    return xtmodel.judge(model, df)


# --- curve forms off the grid --------------------------------------------------------------------------

@pytest.mark.parametrize("form,f", [
    ("power", lambda c: 3e-11 * (c / 1e-14) ** 0.3),
    ("linear", lambda c: 2e-11 + 4e2 * c),
    ("log", lambda c: 0.5 + 0.03 * np.log(c)),
])
@pytest.mark.builds("accuracy.interpolation")
def test_curve_off_grid_inside_and_beyond(form, f):
    c_fit = np.array([2.0e-14, 9.0e-14])
    cv = xtmodel.fit_curve(form, c_fit, f(c_fit))
    for c in (2.7e-14, 5.5e-14, 8.9e-14, 1.0e-14, 2.0e-13):   # inside, near the top end, below and above
        assert float(cv(c)) == pytest.approx(float(f(c)), rel=1e-9)
    # the two fit points in the other order give the same curve
    cv2 = xtmodel.fit_curve(form, c_fit[::-1], f(c_fit)[::-1])
    assert (cv2.a, cv2.b) == pytest.approx((cv.a, cv.b), rel=1e-12)


def test_curve_needs_two_distinct_points():
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit_curve("linear", [1e-14], [1.0])
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit_curve("linear", [1e-14, 1e-14], [1.0, 2.0])
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit_curve("power", [1e-14, 2e-14], [1.0, -2.0])
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit_curve("linear", [1e-14, 2e-14], [1.0, float("nan")])


def test_synthetic_prediction_exact_at_judged_spacing():
    vd, vs, vg = _judge(synthetic_table())
    assert vd.passed and vs.passed and vg.passed
    assert vd.value < 1e-6 and vs.value < 1e-6 and vg.value < 1e-9


# --- the fit never reads the judged spacing --------------------------------------------------------------

@pytest.mark.builds("accuracy.xt_unseen")
def test_fit_given_judged_rows_raises():
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit(synthetic_table())


@pytest.mark.builds("accuracy.xt_unseen")
def test_fit_ignores_judged_rows():
    t = synthetic_table()
    garbled = t.copy()
    sel = garbled.spacing_multiple.isin(config.spine()["judge_spacing_multiples"])
    garbled.loc[sel, ["delay_s", "slew_s", "glitch_v"]] *= 7.0
    garbled.loc[sel, "cm_av_af_um"] = 1.0
    a = xtmodel.fit(xtmodel.fit_rows(t)).curves
    b = xtmodel.fit(xtmodel.fit_rows(garbled)).curves
    c = xtmodel.fit(synthetic_table(config.spine()["fit_spacing_multiples"])).curves
    assert a == b == c


def test_fit_needs_every_fit_spacing():
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit(synthetic_table((1,)))


# --- gates just inside and just past each term, on each side -----------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,passes", [(0.99, True), (1.01, False)])
@pytest.mark.builds("accuracy.xt_unseen")
def test_delay_gate_relative_term(sign, factor, passes):
    t = synthetic_table()
    pred = _truth("edge", "rise", "opposite_edge", 2)["delay_s"]            # about 100 ps: 5 % > 2 ps
    ref = pred / (1 + sign * REL * factor)                                   # |pred - ref| = factor*REL*ref
    assert REL * ref > ABS_S
    vd, _, _ = _judge(_set(t, 2, "edge", "rise", "opposite_edge", "delay_s", ref))
    assert vd.passed == passes
    assert vd.worst_item == "2x rise opposite_edge delay"
    assert vd.value == pytest.approx(factor, rel=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,passes", [(0.99, True), (1.01, False)])
@pytest.mark.builds("accuracy.xt_unseen")
def test_delay_gate_absolute_term(sign, factor, passes):
    t = synthetic_table()
    pred = _truth("edge", "fall", "same_edge", 2)["delay_s"]                 # about 20 ps: 5 % < 2 ps
    ref = pred - sign * ABS_S * factor
    assert REL * abs(ref) < ABS_S
    vd, _, _ = _judge(_set(t, 2, "edge", "fall", "same_edge", "delay_s", ref))
    assert vd.passed == passes
    assert vd.worst_item == "2x fall same_edge delay"


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,passes", [(0.99, True), (1.01, False)])
def test_slew_figure_relative_term(sign, factor, passes):
    t = synthetic_table()
    pred = _truth("edge", "rise", "quiet", 2)["slew_s"]
    ref = pred / (1 + sign * REL * factor)
    assert REL * ref > ABS_S
    _, vs, _ = _judge(_set(t, 2, "edge", "rise", "quiet", "slew_s", ref))
    assert vs.passed == passes
    assert vs.worst_item == "2x rise quiet slew"


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,passes", [(0.99, True), (1.01, False)])
@pytest.mark.builds("accuracy.glitch")
def test_glitch_gate_absolute(level, sign, factor, passes):
    t = synthetic_table()
    pred = _truth("glitch", level, "glitch", 2)["glitch_v"]
    _, _, vg = _judge(_set(t, 2, "glitch", level, "glitch", "glitch_v", pred + sign * GLITCH_V * factor))
    assert vg.passed == passes
    assert vg.worst_item == f"2x glitch {level}"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_item_on_unequal_errors_both_orders(reverse):
    # two items off by different amounts; the worst one is named whichever row comes first
    t = synthetic_table()
    p1 = _truth("edge", "rise", "quiet", 2)["delay_s"]
    p2 = _truth("edge", "fall", "opposite_edge", 2)["delay_s"]
    t = _set(t, 2, "edge", "rise", "quiet", "delay_s", p1 / (1 + 0.6 * REL))
    t = _set(t, 2, "edge", "fall", "opposite_edge", "delay_s", p2 / (1 + 0.9 * REL))
    g1 = _truth("glitch", "low", "glitch", 2)["glitch_v"]
    g2 = _truth("glitch", "high", "glitch", 2)["glitch_v"]
    t = _set(t, 2, "glitch", "low", "glitch", "glitch_v", g1 + 0.004)
    t = _set(t, 2, "glitch", "high", "glitch", "glitch_v", g2 - 0.009)
    if reverse:
        t = t.iloc[::-1].reset_index(drop=True)
    vd, _, vg = _judge(t)
    assert vd.passed and vd.worst_item == "2x fall opposite_edge delay"
    assert vd.value == pytest.approx(0.9, rel=1e-6)
    assert vg.passed and vg.worst_item == "2x glitch high" and vg.value == pytest.approx(0.009, rel=1e-6)


# --- garbled tables -----------------------------------------------------------------------------------------

def test_missing_curve_fails():
    t = synthetic_table()
    model = xtmodel.fit(xtmodel.fit_rows(t[~((t.kind == "glitch") & (t.edge == "high"))]))
    with pytest.raises(xtmodel.ModelError):
        xtmodel.judge(model, t)


def test_no_judged_rows_fails():
    t = synthetic_table((1, 4))
    model = xtmodel.fit(t)
    with pytest.raises(xtmodel.ModelError):
        xtmodel.judge(model, t)


def test_nan_in_fit_fails():
    t = _set(synthetic_table(), 4, "edge", "rise", "quiet", "delay_s", float("nan"))
    with pytest.raises(xtmodel.ModelError):
        xtmodel.fit(xtmodel.fit_rows(t))


def test_nan_at_judged_spacing_fails():
    from ribboncap.acceptance import gates
    t = _set(synthetic_table(), 2, "edge", "rise", "quiet", "delay_s", float("nan"))
    with pytest.raises(gates.GateError):
        _judge(t)


# --- the accuracy gates on the bench with Magic's capacitances ---------------------------------------------

@pytest.mark.builds("accuracy.xt_unseen", "accuracy.glitch")
def test_accuracy_gates_on_magic_caps():
    r = xtmodel.run_gates()
    from ribboncap.acceptance import figures
    recorded = figures.load()
    for fid in ("accuracy.xt_unseen", "accuracy.glitch", "xt.unseen_slew"):
        assert fid in recorded
    assert recorded["accuracy.xt_unseen"]["gate"] and recorded["accuracy.glitch"]["gate"]
    assert not recorded["xt.unseen_slew"]["gate"]
    # judged at the judged spacings only, every edge and mode, both glitch levels
    assert len(r["xt_unseen"].detail) == 6 * len(config.spine()["judge_spacing_multiples"])
    assert len(r["glitch"].detail) == 2 * len(config.spine()["judge_spacing_multiples"])
    assert r["xt_unseen"].passed, r["xt_unseen"].text()
    assert r["glitch"].passed, r["glitch"].text()
