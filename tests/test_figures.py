"""figures.record(): an accuracy gate is never recorded as a figure to reach, and the Liberty's direct check at
every grid-cell midpoint (accuracy.lib_direct_midpoints) is recorded and returned as a gate."""
import pytest

from ribboncap.acceptance import figures
from ribboncap.acceptance.gates import Verdict, worst_gate


def _verdict(name: str, passed: bool = True) -> Verdict:
    return Verdict(name, "synthetic", passed, 0.5 if passed else 2.0, 1.0, "item")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("fig_id", ["accuracy.xt_unseen", "accuracy.demo", "accuracy.lib_direct_midpoints.typ", "sta.vs_ngspice"])
def test_gate_id_recorded_as_figure_to_reach_raises(build, fig_id):
    with pytest.raises(figures.FigureError, match=fig_id):
        figures.record(fig_id, _verdict(fig_id), "pytest", gate=False)
    assert fig_id not in figures.load()


@pytest.mark.parametrize("fig_id", ["accuracy.demo", "accuracy.lib_direct_midpoints.typ", "sta.vs_ngspice"])
def test_gate_id_recorded_as_gate_is_stored(build, fig_id):
    figures.record(fig_id, worst_gate(fig_id, {"a": (101.0, 100.0)}, 0.05, 0.0), "pytest", gate=True)
    entry = figures.load()[fig_id]
    assert entry["gate"] is True and entry["passed"] is True and entry["command"] == "pytest"


def test_figure_to_reach_outside_the_gate_prefixes_is_stored(build):
    for fid in ("xt.unseen_slew", "cap.median.demo", "sta.paths.two_wire", "sta.vs_ngspice_demo"):
        assert not figures.is_gate_id(fid)
        figures.record(fid, _verdict(fid, passed=False), "pytest", gate=False)
        assert figures.load()[fid]["gate"] is False


def _synthetic_liberty(monkeypatch, sample_passed: bool):
    """libcompare's verdict functions replaced by synthetic verdicts (no ngspice run)."""
    from ribboncap.liberty import libcompare as lc
    from ribboncap.liberty import pincap
    monkeypatch.setattr(lc, "kit_verdict", lambda pvt: _verdict(f"accuracy.lib_kit_median.{pvt}"))
    monkeypatch.setattr(lc, "direct_verdict", lambda pvt: _verdict(f"accuracy.lib_direct_worst.{pvt}"))
    monkeypatch.setattr(lc, "midpoint_verdict",
                        lambda pvt: _verdict(f"accuracy.lib_direct_midpoints.{pvt}", sample_passed))
    monkeypatch.setattr(pincap, "compare", lambda pvt: _verdict(f"check.pincap_independent.{pvt}"))
    monkeypatch.setattr(lc, "edge_verdict", lambda pvt: _verdict(f"check.lib_edges.{pvt}"))
    monkeypatch.setattr(lc, "check_responses", lambda pvt: [])
    return lc


def test_record_all_records_the_midpoint_gate_as_a_gate(build, monkeypatch):
    lc = _synthetic_liberty(monkeypatch, sample_passed=False)
    out = lc.record_all("typ", "pytest")
    recorded = figures.load()
    assert set(recorded) == set(out) and len(out) == 5
    assert all(recorded[fid]["gate"] for fid in out)
    assert recorded["accuracy.lib_direct_midpoints.typ"]["passed"] is False


@pytest.mark.parametrize("sample_passed", [True, False])
def test_liberty_stage_gate_list_holds_the_midpoint_gate(build, monkeypatch, tmp_path, sample_passed):
    lc = _synthetic_liberty(monkeypatch, sample_passed)
    from ribboncap.liberty import liberty_build, liberty_stage, recipes
    from ribboncap.liberty import yosys_map
    monkeypatch.setattr(recipes, "corners", lambda: ["typ", "slow"])
    monkeypatch.setattr(liberty_build, "liberty_file", lambda pvt: tmp_path / f"{pvt}.lib")
    monkeypatch.setattr(yosys_map, "sta_read", lambda pvt: None)
    monkeypatch.setattr(yosys_map, "yosys_map", lambda pvt: {})
    monkeypatch.setattr(lc, "report_lines", lambda pvt, v, y: [])
    from ribboncap.liberty import constraint_check as cc
    from ribboncap.liberty import constraint_report
    monkeypatch.setattr(cc, "record_all", lambda pvt, command: cc.Recorded(
        pvt, {f"{g}.{pvt}": _verdict(f"{g}.{pvt}") for g in cc.GATE_IDS}, {}))
    monkeypatch.setattr(constraint_report, "report_lines", lambda pvt, results, pairs: [])
    from ribboncap.liberty import swap_check
    monkeypatch.setattr(swap_check, "record", lambda pvt, command: [])
    from ribboncap.liberty import constraint_tables, step_convergence as stc
    monkeypatch.setattr(constraint_tables, "prefetch", lambda pvts: None)
    monkeypatch.setattr(stc, "record_all", lambda pvt, command: {f"{g}.{pvt}": _verdict(f"{g}.{pvt}")
                                                                 for g in stc.GATE_IDS})
    stage = getattr(liberty_stage.stage, "__wrapped__", liberty_stage.stage)   # past an in-process memo, if any
    res = stage("pytest")
    names = [v.name for v in res["gates"]]
    assert "accuracy.lib_direct_midpoints.typ" in names and "accuracy.lib_direct_midpoints.slow" in names
    # the constraint arcs' gates of each corner whose sample has constraint arcs (CI's: every corner)
    assert "accuracy.lib_direct_worst.constraints.slow" in names
    # and the step-convergence gates of each corner
    assert "accuracy.step_convergence.delay.typ" in names and "accuracy.step_convergence.constraints.slow" in names
    assert len(names) == 2 * (len(lc.GATE_IDS) + len(cc.GATE_IDS) + len(stc.GATE_IDS))
    # a missed midpoint gate fails the stage's gates, as the flow judges them (flow.run_all: all passed)
    assert all(v.passed for v in res["gates"]) is sample_passed
