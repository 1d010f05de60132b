"""The step-convergence gate (ribboncap.liberty.step_convergence): the judgement on made-up values just inside and
just past its limit on each side, for each kind (constraint resolution, delay 0.1 % and 0.1 ps), with one item
failing among passing ones in both orders, and a missing or garbled rerun; then the gate on CI's sample at every
corner, from ngspice runs at the full and at half the maximum step."""
from __future__ import annotations

import math

import pytest

from ribboncap.acceptance import gates
from ribboncap.inputs import paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_tables as ctab
from ribboncap.liberty import step_convergence as stc

PS = 1e-12
RES = 0.25 * PS


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("ratio,passed", [(0.99, True), (1.01, False)])
def test_step_gate_just_inside_and_past_its_limit(sign, ratio, passed):
    full = 123.456 * PS
    v = stc.step_gate("t", {"a": (full + sign * ratio * RES, full, RES)})
    assert v.passed is passed and v.value == pytest.approx(ratio) and v.worst_item == "a"


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_one_item_past_the_limit_among_passing_ones_fails_in_both_orders(order, sign):
    items = [("slow/setup@gate", (10 * PS + 0.1 * RES, 10 * PS, RES)),
             ("fast/hold@fixed", (-70 * PS + sign * 1.2 * RES, -70 * PS, RES)),
             ("typ/removal@gate", (-99 * PS + 0.5 * PS, -99 * PS, 1.0 * PS))]
    if order:
        items.reverse()
    v = stc.step_gate("t", dict(items))
    assert not v.passed and v.worst_item == "fast/hold@fixed" and v.value == pytest.approx(1.2)
    ok = dict(items)
    ok["fast/hold@fixed"] = (-70 * PS + sign * 0.8 * RES, -70 * PS, RES)
    w = stc.step_gate("t", ok)
    assert w.passed and w.worst_item == "fast/hold@fixed" and w.value == pytest.approx(0.8)


@pytest.mark.parametrize("bad", ["half_missing", "full_missing", "nan", "inf", "empty", "zero_allowance"])
def test_a_missing_or_garbled_rerun_fails(bad):
    items = {"ok": (1.0 * PS, 1.0 * PS, RES),
             "x": {"half_missing": (None, 1 * PS, RES), "full_missing": (1 * PS, None, RES),
                   "nan": (math.nan, 1 * PS, RES), "inf": (math.inf, 1 * PS, RES), "empty": None,
                   "zero_allowance": (1 * PS, 1 * PS, 0.0)}[bad]}
    if bad == "empty":
        items = {}
    with pytest.raises(gates.GateError):
        stc.step_gate("t", items)


@pytest.mark.parametrize("full_ps,allow_ps", [(1000.0, 1.0), (50.0, 0.1)])      # 0.1 % above 100 ps, 0.1 ps below it
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("ratio,passed", [(0.99, True), (1.01, False)])
def test_delay_gate_each_term_of_its_allowance(full_ps, allow_ps, sign, ratio, passed):
    full = full_ps * PS
    v = stc.delay_gate("t", {"a": (full + sign * ratio * allow_ps * PS, full)})
    assert v.passed is passed and v.value == pytest.approx(ratio, rel=1e-6)


def test_delay_items_name_a_value_the_half_step_lacks():
    full = {"c": {(1e-11, 1e-15): {("Y", "A", "cell_rise"): 10 * PS, ("Y", "A", "cell_fall"): 12 * PS}}}
    half = {"c": {(1e-11, 1e-15): {("Y", "A", "cell_rise"): 10 * PS}}}
    items = stc.delay_items(full, half)
    assert sorted(h is None for h, _ in items.values()) == [False, True]
    with pytest.raises(gates.GateError, match="half-step value missing"):
        stc.delay_gate("t", items)
    with pytest.raises(gates.GateError):
        stc.delay_gate("t", stc.delay_items(full, {}))


def test_resolution_of_each_criterion():
    s = ca.settings()
    rem = ca.Arc("removal_rising", "rise_constraint", "RESET_B", "CLK")
    setup = ca.Arc("setup_rising", "rise_constraint", "D", "CLK")
    assert stc.resolution_of(rem) == float(s["removal_resolution_ps"]) * PS
    assert stc.resolution_of(setup) == float(s["resolution_ps"]) * PS


@pytest.mark.parametrize("pvt", ["typ", "slow", "fast"])
def test_step_convergence_gates_pass_on_cis_sample(pvt):
    """Every table of CI's sample at the corner: the constraint searches at the gate's and the fixed points, and the
    delay decks at the gate's points, rerun at half the maximum step, agree within the gate's allowance."""
    from ribboncap.acceptance import figures
    v = stc.record_all(pvt, "pytest tests/test_step_convergence.py")
    assert f"accuracy.step_convergence.delay.{pvt}" in v
    across = figures.load()[f"step_convergence.delay_across.{pvt}"]     # recorded as a figure to reach
    assert across["gate"] is False and across["value"] >= 0
    print(across["text"])
    assert (f"accuracy.step_convergence.constraints.{pvt}" in v) == bool(ca.sample_arcs(pvt))
    for fid, x in v.items():
        print(x.text())
        assert x.passed, x.text() + " " + str(x.detail)
    cons = stc.constraint_reruns(pvt) if ca.sample_arcs(pvt) else {}
    expected = {(c, a, p) for c, arcs in ca.sample_arcs(pvt).items() for a in arcs
                for p in ctab.gate_points(c, a, pvt) + ctab.fixed_points(c, a, pvt)}
    assert {(c, a, p) for c, a, p, _ in cons} == expected
    for (c, a, p, w), (full, half) in cons.items():
        assert half.runs > 0 and full.runs > 0


FAULT = paths.ROOT / "tests" / "faults" / "tran_max_step_50ps.patch"
_FAULT_SNIPPET = r'''
import json
from ribboncap.liberty import characterise as ch, constraint_arcs as ca, constraint_tables as ctab
from ribboncap.liberty import step_convergence as stc
from ribboncap.liberty.constraint_search import run_searches
ch.use_sample("ci")
pvt = "fast"
pts = [(c, a, p) for c, arcs in ca.sample_arcs(pvt).items() for a in arcs
       for p in ctab.gate_points(c, a, pvt)[-1:] + ctab.fixed_points(c, a, pvt)]
full = run_searches([(c, a, pvt, p[0], p[1], "pushout", "kit", "fault_full") for c, a, p in pts], "fault full")
fj = {(c, a, p): (c, a, pvt, p[0], p[1], "pushout", "kit", "fault_full") for c, a, p in pts}
hj = {k: (k[0], k[1], pvt, k[2][0], k[2][1], "pushout", "kit", "fault_half", full[j].value, "step", full[j].slope,
          stc.HALF) for k, j in fj.items()}
half = run_searches(list(hj.values()), "fault half")
items = {f"{c}/{a.name}@{p}": (half[hj[(c, a, p)]].value, full[fj[(c, a, p)]].value, stc.resolution_of(a))
         for c, a, p in pts}
v = stc.step_gate("fault", items)
print(json.dumps({"passed": v.passed, "value": v.value, "worst": v.worst_item, "points": len(items),
                  "tmax_ps": float(ca.settings()["tran_max_step_ps"])}))
'''


def test_planted_fault_50_ps_maximum_step_in_the_constraint_decks():
    """tests/faults/tran_max_step_50ps.patch sets the constraint decks' maximum step to 50 ps in a copy of the code; the
    step-convergence judgement runs there at CI's fast corner (its setup and hold tables at the last interval's gate
    point and at the fixed points) and is recorded as the figure fault.tran_max_step_50ps: met when the gate fails on
    the copy. Under the configured truncation-error control (chgtol=1e-18 trtol=1) a 50 ps step was measured to move
    the values by less than the resolution when halved (config history), so this figure may stand unmet on the
    list with its measured ratio; the test fails only when the copy did not run at 50 ps or the judgement could not
    run."""
    from ribboncap.acceptance import figures
    import faultcopy
    out = faultcopy.run_patched(FAULT, _FAULT_SNIPPET)
    assert out["tmax_ps"] == 50.0 and out["points"] >= 8, out
    caught = not out["passed"]
    v = gates.Verdict("fault.tran_max_step_50ps", "worst |half-step - full-step| / resolution in the patched copy "
                      "(the fault is caught when above 1)", caught, float(out["value"]), 1.0, str(out["worst"]))
    figures.record("fault.tran_max_step_50ps", v, "pytest tests/test_step_convergence.py", gate=False)
    print(v.text())
