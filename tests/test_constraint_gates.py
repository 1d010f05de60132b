"""The constraint arcs' gates at every corner of CI's sample (config [characterisation.samples.ci.constraints]):
kit median, direct ngspice at the gate's points and at sampled points, the sign check, and the list of
named misses (ribboncap.liberty.constraint_check). Also: the sign check on planted wrong values (a wrong
sign, a factor of 2, setup and hold swapped, rise and fall swapped), each run in ngspice; the committed
small sample Liberty (sg13g2_dfrbp_1 with every constraint arc, and inv_1, buf_4 and nand2_1 at typ,
written by characterise.write_sample with the main job's recipe on those cells) read by OpenSTA and Yosys,
and its tables set beside the ones this run wrote at typ."""
from __future__ import annotations

import pytest

from ribboncap.inputs import liberty_io, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import libcompare, yosys_map

CELL = "sg13g2_dfrbp_1"
SAMPLE_LIB = paths.ROOT / "tests" / "cases" / "ribboncap_sample_typ_dfrbp_1.lib"


@pytest.mark.parametrize("pvt", ["typ", "slow", "fast"])
@pytest.mark.builds("accuracy.lib_kit_median", "accuracy.lib_direct_worst")
def test_constraint_gates_pass(pvt):
    assert cs.sample_arcs(pvt), f"CI's sample names no constraint arc at {pvt}"
    v = cc.record_all(pvt, "pytest tests/test_constraint_gates.py")
    ids = [f"{g}.{pvt}" for g in cc.GATE_IDS]
    assert f"check.constraint_misses.{pvt}" in v
    for fid in ids:
        if fid in v:
            assert v[fid].passed, v[fid].text() + " " + str(v[fid].detail)


def _arc(tt: str, table: str) -> cs.Arc:
    return next(a for a in cs.arcs_of(CELL) if a.timing_type == tt and a.table == table)


# CI's sample: setup_rising at slow, hold_rising at fast (config [characterisation.samples.ci.constraints])
PVT_OF = {"setup_rising": "slow", "hold_rising": "fast"}


def _written(arc: cs.Arc, pvt: str) -> float:
    tabs = cc.ours(pvt)
    s_con, s_rel = cs.check_point(pvt, arc)
    return cc.value_at(tabs[cc.key_of(CELL, arc)], s_con, s_rel)


@pytest.mark.parametrize("arc_id", [("setup_rising", "rise_constraint"), ("hold_rising", "rise_constraint")])
@pytest.mark.parametrize("wrong", ["sign", "x2", "setup_hold_swapped"])
def test_sign_check_catches_a_wrong_value(arc_id, wrong):
    """A wrong sign, a factor of 2, and the other check's value (setup written as hold, hold as setup), each
    run at the arc's own corner in CI's sample."""
    arc = _arc(*arc_id)
    pvt = PVT_OF[arc.timing_type]
    v = _written(arc, pvt)
    other = _arc("hold_rising" if arc.timing_type == "setup_rising" else "setup_rising", arc.table)
    s_con, s_rel = cs.check_point(pvt, arc)
    # the other check's value at the same point: from its own search at this corner (CI writes it elsewhere)
    other_v = cs.search(CELL, other, pvt, s_con, s_rel, "pushout", "kit", "sign_other").value
    planted = {"sign": -v, "x2": 2 * v, "setup_hold_swapped": other_v}[wrong]
    assert abs(planted - v) > cc.margin(v), "the planted value must differ from the written one by more than the margin"
    assert cc.sign_run(CELL, arc, pvt, v).ok
    assert not cc.sign_run(CELL, arc, pvt, planted).ok


def test_sign_check_catches_rise_and_fall_swapped():
    rise, fall = _arc("hold_rising", "rise_constraint"), _arc("hold_rising", "fall_constraint")
    vr, vf = _written(rise, "fast"), _written(fall, "fast")
    assert abs(vr - vf) > cc.margin(vr)
    assert not cc.sign_run(CELL, rise, "fast", vf).ok
    assert not cc.sign_run(CELL, fall, "fast", vr).ok


@pytest.mark.builds("format.liberty_read")
def test_committed_sample_read_by_opensta_and_yosys():
    assert SAMPLE_LIB.is_file(), SAMPLE_LIB
    text = SAMPLE_LIB.read_text()
    for word in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
                 "rising_edge", "clear", "rise_constraint", "fall_constraint", "cell_rise"):
        assert word in text, word
    yosys_map.sta_read("typ", SAMPLE_LIB, paths.build_dir() / "liberty" / "sta_read_sample")
    cells = yosys_map.yosys_map("typ", SAMPLE_LIB, paths.build_dir() / "liberty" / "yosys_map_sample")
    assert cells.get(CELL, 0) >= 1


def test_committed_sample_agrees_with_this_run():
    """The sample's constraint tables against the ones this run wrote (the direct gate's allowance)."""
    lib = liberty_io.parse_file(SAMPLE_LIB)
    h = liberty_io.read_header(lib)
    sample = cc.read_constraints(lib, [CELL], h)
    assert len(sample) == 9
    fresh = cc.ours("typ")
    items = {}
    common = [k for k in sample if k in fresh]
    assert common, "this run wrote none of the sample's constraint tables at typ"
    for k in common:
        t, f = sample[k], fresh[k]
        assert t.index_1 == pytest.approx(f.index_1) and t.index_2 == pytest.approx(f.index_2)
        for i, row in enumerate(t.values):
            for j, val in enumerate(row):
                items[f"{k}[{i}][{j}]"] = (val, f.values[i][j])
    v = libcompare.direct_gate("sample_vs_run", items)
    assert v.passed, v.text()
