"""Formula methods against Magic: the recorded figures, victim caps per method and corner."""
import pytest

from ribboncap.acceptance import figures
from ribboncap.extraction import extract
from ribboncap.inputs import config, geometry, itf
from ribboncap.methods import capcompare
from ribboncap.acceptance.gates import GateError
from ribboncap.methods import single_wire, two_wire


def _median(values):
    v = sorted(values)
    n = len(v)
    return v[n // 2] if n % 2 else (v[n // 2 - 1] + v[n // 2]) / 2


def test_figures_measured_and_recorded():
    """Records into the build's figures.json (the CI's unmet list reads it), then reads the entries back."""
    out = capcompare.compare_spine(record=True)
    rec = figures.load()
    rel = config.accuracy("cap_median_rel")
    magic = extract.spine_caps()
    for method in ("single_wire", "two_wire"):
        items = out["result"][method]["items"]
        assert len(items) == (3 if method == "single_wire" else 6)
        # the reference of each item is Magic's number, taken afresh here
        for k, m in magic.items():
            if method == "single_wire":
                assert items[f"s{k}x.total"][1] == m["cg_af_um"]["V"] + m["cm_af_um"]["A-V"] + m["cm_af_um"]["V-B"]
            else:
                assert items[f"s{k}x.ground"][1] == m["cg_af_um"]["V"]
                assert items[f"s{k}x.c12"][1] == m["cm_af_um"]["A-V"]
        med = _median([abs(f - r) / abs(r) for f, r in items.values()])
        fid = capcompare.fig_id(method, "Metal2", "substrate")
        assert fid in rec
        assert rec[fid]["gate"] is False
        assert rec[fid]["value"] == pytest.approx(med, rel=1e-12)
        assert rec[fid]["limit"] == rel
        assert rec[fid]["passed"] is (med <= rel)
        n_in = sum(out["result"][method]["in_range"].values())
        assert f"({n_in} of 3 structures inside the module's stated range)" in rec[fid]["text"]
        for item, (f, r) in items.items():
            e = rec[capcompare.item_fig_id(method, "Metal2", "substrate", item)]
            assert e["gate"] is False
            assert e["value"] == pytest.approx(abs(f - r) / abs(r), rel=1e-12)
            assert e["passed"] is (abs(f - r) / abs(r) <= rel)


def test_errors_frame():
    out = capcompare.compare(extract.spine_caps(), "Metal2", "substrate")
    df = capcompare.errors_frame(out)
    assert len(df) == 9
    for _, row in df.iterrows():
        f, m = out[row["method"]]["items"][row["item"]]
        assert row["rel_error"] == pytest.approx((f - m) / m, rel=1e-12)


def test_in_range_flags_follow_the_modules():
    out = capcompare.compare(extract.spine_caps(), "Metal2", "substrate")
    e = itf.below_plane("Metal2")["e_um"]
    for k, flag in out["two_wire"]["in_range"].items():
        g = geometry.corner("Metal2", "nominal", k)
        assert flag is two_wire.in_range(g.width_um, g.thickness_um, g.space_um, e)
        assert out["two_wire"]["ratios"][k]["d/e"] == pytest.approx(g.space_um / e)
    for k, flag in out["single_wire"]["in_range"].items():
        g = geometry.corner("Metal2", "nominal", k)
        assert flag is single_wire.in_range(g.width_um, g.thickness_um, e)


@pytest.mark.parametrize("factor, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_judge_just_inside_and_past_the_limit(factor, passed):
    """Synthetic results: every item off by the same factor, above and below the reference."""
    res = {"two_wire": {"items": {f"s{k}x.{t}": (100.0 * factor, 100.0) for k in (1, 2, 4) for t in ("ground", "c12")},
                        "in_range": {1: False, 2: False, 4: True}}}
    v = capcompare.judge(res, "Metal2", "substrate", rel=0.10)["two_wire"]
    assert v.passed is passed
    assert "(1 of 3 structures" in v.name


def test_judge_median_not_worst():
    """One item far off, the rest exact: the median stays 0, the worst item is named; in both orders."""
    items = {"a": (100.0, 100.0), "b": (300.0, 100.0), "c": (100.0, 100.0)}
    for it in (items, dict(reversed(list(items.items())))):
        v = capcompare.judge({"m": {"items": it, "in_range": {1: True}}}, "Metal2", "substrate", rel=0.1)["m"]
        assert v.passed and v.value == 0.0 and v.worst_item == "b"


def test_garbled_inputs_fail():
    magic = extract.spine_caps()
    with pytest.raises(GateError):
        capcompare.judge(capcompare.compare({}, "Metal2", "substrate"), "Metal2", "substrate")
    broken = {1: dict(magic[1], cg_af_um={"A": 1.0, "B": 1.0})}     # victim missing
    with pytest.raises(KeyError):
        capcompare.compare(broken, "Metal2", "substrate")
    moved = {1: dict(magic[1], space_um=0.42)}                        # not the drawn geometry
    with pytest.raises(ValueError, match="differs from the drawn"):
        capcompare.compare(moved, "Metal2", "substrate")
    nan = {1: dict(magic[1], cm_af_um=dict(magic[1]["cm_af_um"], **{"A-V": float("nan")}))}
    with pytest.raises(GateError):
        capcompare.judge(capcompare.compare(nan, "Metal2", "substrate"), "Metal2", "substrate")


def test_method_caps():
    magic = extract.spine_caps()
    for k in (1, 2, 4):
        assert capcompare.method_caps("magic", "nominal", k) == {"cg_af_um": magic[k]["cg_af_um"]["V"],
                                                                 "cm_af_um": magic[k]["cm_af_um"]["A-V"]}
        for corner in ("delay", "race"):
            assert not capcompare.available("magic", corner)
            with pytest.raises(capcompare.CornerUnavailable):
                capcompare.method_caps("magic", corner, k)
        sw = capcompare.method_caps("single_wire", "nominal", k)
        assert sw["cm_af_um"] == 0.0
        tw = capcompare.method_caps("two_wire", "nominal", k)
        g = geometry.corner("Metal2", "nominal", k)
        st = capcompare.stack_terms("Metal2", "substrate")
        assert tw["cg_af_um"] == two_wire.c_ground_af_um(g.width_um, g.thickness_um, g.space_um, st["e_um"], st["er_under"])
        assert tw["cm_af_um"] == two_wire.c12_af_um(g.width_um, g.thickness_um, g.space_um, st["e_um"], st["er_beside"])
        # delay (wider line, closer neighbours, thinner metal) couples more and grounds more than race
        # (narrower line, farther neighbours, thicker dielectric); a swap of the corners inverts both
        d = capcompare.method_caps("two_wire", "delay", k)
        r = capcompare.method_caps("two_wire", "race", k)
        assert d["cm_af_um"] > r["cm_af_um"] and d["cg_af_um"] > r["cg_af_um"]
        assert (capcompare.method_caps("single_wire", "delay", k)["cg_af_um"]
                > capcompare.method_caps("single_wire", "race", k)["cg_af_um"])
    with pytest.raises(ValueError):
        capcompare.method_caps("three_conductor", "nominal", 1)


def test_stack_terms_from_itf():
    st = capcompare.stack_terms("Metal2", "substrate")
    assert st["e_um"] == pytest.approx(2.0)
    assert st["er_beside"] == 4.1
    assert 3.95 < st["er_under"] < 6.5
    race = capcompare.stack_terms("Metal2", "substrate", geometry.corner("Metal2", "race").dielectric_factor)
    assert race["e_um"] == pytest.approx(2.0 * 68 / 54)
    with pytest.raises(NotImplementedError):
        capcompare.stack_terms("Metal2", "one_plane")
