"""The unmet list: every items.toml ID is on it unless the last test session built it, and it reads the
figures of the current run only. An ID is built only by a passed test that claims it with
@pytest.mark.builds and touched that ID's code or data (ribboncap.reporting.anchors)."""
import ast
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from ribboncap import cli
from ribboncap.acceptance import figures, trace
from ribboncap.acceptance.gates import median_gate
from ribboncap.inputs import config, geometry, paths
from ribboncap.reporting import anchors, unmet

TESTS = paths.ROOT / "tests"
IDS = {i["id"] for i in config.items()}


def _write_built(build, built: dict) -> None:
    (build / "built.json").write_text(json.dumps({"started": "t0", "finished": "t1", "built": built,
                                                  "false_claims": []}))


def _rec(claims, passed=True, modules=(), tokens=(), nodeid="tests/test_x.py::test_x"):
    return anchors.Record(nodeid, tuple(claims), passed, frozenset(modules), frozenset(tokens))


# --- the unmet list from a session's record -------------------------------------------------------

def test_every_id_listed_or_built(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    built = {"method.single_wire": ["tests/test_methods.py::test_hand_eval_unit_ratios"]}
    _write_built(tmp_path, built)
    listed = "\n".join(unmet.rows())
    for iid in IDS:
        assert (iid in built) != (f"not built  {iid}:" in listed), iid
    assert "no test-session record" not in listed


def test_missing_session_record_lists_every_id(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    rows = unmet.rows()
    assert sum("no test-session record found" in r for r in rows) == 1
    for iid in IDS:
        assert any(r.startswith(f"not built  {iid}:") for r in rows), iid


def test_id_listed_with_no_test_is_not_built(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    _write_built(tmp_path, {"method.single_wire": []})
    assert any(r.startswith("not built  method.single_wire:") for r in unmet.rows())


def test_session_record_is_written_at_the_end():
    """This session deleted the record of the last one when it started; its own is written when it ends."""
    assert not anchors.built_file().exists()


# --- judging claims ---------------------------------------------------------------------------------

def test_claim_touching_a_module_anchor_builds():
    j = anchors.judge([_rec(["method.single_wire"], modules=["ribboncap.methods.single_wire"])], IDS)
    assert j.built == {"method.single_wire": ["tests/test_x.py::test_x"]} and not j.false_claims


def test_fake_claim_is_a_false_claim():
    """A passed test claiming an ID whose anchors it did not touch: a false claim, nothing built."""
    j = anchors.judge([_rec(["method.single_wire"], modules=["ribboncap.inputs.geometry"])], IDS)
    assert not j.built
    assert len(j.false_claims) == 1 and "method.single_wire" in j.false_claims[0]
    assert "tests/test_x.py::test_x" in j.false_claims[0]


def test_claim_by_token_both_ways():
    assert anchors.judge([_rec(["pvt.typ"], tokens=["pvt.typ"])], IDS).built == {"pvt.typ": ["tests/test_x.py::test_x"]}
    j = anchors.judge([_rec(["pvt.typ"], tokens=["pvt.slow"], modules=["ribboncap.liberty.characterise"])], IDS)
    assert not j.built and j.false_claims


def test_failed_test_builds_nothing_and_is_no_false_claim():
    touched = _rec(["accuracy.interpolation"], passed=False, modules=["ribboncap.liberty.interp"])
    untouched = _rec(["accuracy.interpolation"], passed=False, nodeid="tests/test_x.py::test_y")
    j = anchors.judge([touched, untouched], IDS)
    assert not j.built and not j.false_claims


def test_one_false_claim_voids_the_tests_other_claims():
    r = _rec(["accuracy.interpolation", "corner.delay"], modules=["ribboncap.liberty.interp"])
    j = anchors.judge([r], IDS)
    assert not j.built
    assert len(j.false_claims) == 1 and "corner.delay" in j.false_claims[0]


def test_unknown_id_is_a_false_claim():
    j = anchors.judge([_rec(["method.no_such_method"], modules=["ribboncap.methods.no_such_method"])], IDS)
    assert not j.built and "not an ID of items.toml" in j.false_claims[0]


def test_several_tests_build_one_id():
    j = anchors.judge([_rec(["corner.race"], tokens=["corner.race"], nodeid="a"),
                       _rec(["corner.race"], tokens=["corner.race"], nodeid="b"),
                       _rec([], tokens=["corner.delay"], nodeid="c")], IDS)
    assert j.built == {"corner.race": ["a", "b"]}


def test_module_anchor_is_the_module_or_below():
    assert anchors.touches("accuracy.interpolation", frozenset({"ribboncap.liberty.interp"}), frozenset())
    assert not anchors.touches("accuracy.interpolation", frozenset({"ribboncap.liberty.interpolate"}), frozenset())


def test_every_id_has_an_anchor():
    for iid in IDS:
        a = anchors.anchors_of(iid)
        assert a is not None and (a[0] or a[1]), iid


def test_group_anchors_take_the_ids_fields():
    assert anchors.anchors_of("method.two_wire") == (frozenset({"ribboncap.methods.two_wire"}), frozenset())
    assert anchors.anchors_of("bench.sg13g2_dlhq_1.GATE.sg13g2_inv_1")[1] == {"bench.sg13g2_dlhq_1.GATE.sg13g2_inv_1"}
    assert anchors.anchors_of("structure.Metal3.two_planes")[1] == {"structure.Metal3.two_planes"}
    assert anchors.anchors_of("no_such_group") is None


SESSION_TESTS = '''
import pytest
from ribboncap.liberty import interp


@pytest.mark.builds("accuracy.interpolation")
def test_true_claim():
    assert interp.interval([1.0, 2.0, 4.0], 3.0) == 1


@pytest.mark.builds("method.single_wire")
def test_fake_claim():
    assert interp.interval([1.0, 2.0, 4.0], 3.0) == 1
'''


def _session(tmp_path, text):
    """A pytest session with this project's conftest on one test file; (exit code, output, built.json)."""
    import os
    import shutil
    import subprocess
    import sys
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_claims.py").write_text(text)
    env = dict(os.environ, RIBBONCAP_BUILD=str(tmp_path / "build"))
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    built = json.loads((tmp_path / "build" / "built.json").read_text())
    return proc.returncode, proc.stdout + proc.stderr, built


def test_session_with_a_fake_claim_fails(tmp_path):
    rc, out, built = _session(tmp_path, SESSION_TESTS)
    assert rc != 0, out
    assert "false builds() claim" in out and "test_fake_claim" in out and "method.single_wire" in out
    assert built["built"] == {"accuracy.interpolation": ["test_claims.py::test_true_claim"]}


def test_session_with_true_claims_passes(tmp_path):
    rc, out, built = _session(tmp_path, SESSION_TESTS.split("@pytest.mark.builds(\"method.single_wire\")")[0])
    assert rc == 0, out
    assert built["built"] == {"accuracy.interpolation": ["test_claims.py::test_true_claim"]}


# --- what product code records while a test runs ------------------------------------------------------

def test_product_code_records_its_module_and_token():
    """The record of this test's own call phase: geometry.corner() ran here and touched corner.race."""
    geometry.corner("Metal2", "race", 1)
    assert "corner.race" in trace.touched()
    assert "ribboncap.inputs.geometry" in trace.modules()


def test_calls_in_threads_are_recorded():
    from ribboncap.liberty import interp
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert pool.submit(interp.interval, [1.0, 2.0, 4.0], 3.0).result() == 1
    assert "ribboncap.liberty.interp" in trace.modules()


# --- claims in the test files -----------------------------------------------------------------------

def _builds_calls(tree):
    """Every pytest.mark.builds(...) call in a module: (line, [string arguments or None])."""
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "builds"
                and isinstance(node.func.value, ast.Attribute) and node.func.value.attr == "mark"):
            yield node.lineno, [a.value if isinstance(a, ast.Constant) else None for a in node.args], node


def test_claims_name_real_ids():
    """Each builds() marker names items.toml IDs; IDs computed in the marker (an f-string, a list of
    families) are checked when the session judges them."""
    n = 0
    for f in sorted(TESTS.glob("test_*.py")):
        for line, args, node in _builds_calls(ast.parse(f.read_text())):
            assert node.args, f"{f.name}:{line}: builds() names no ID"
            for v in args:
                if v is None:
                    continue
                assert v in IDS, f"{f.name}:{line}: builds() names {v!r}, not an ID of items.toml"
                n += 1
    assert n > 0


def _touch_calls(tree):
    """Calls of touch() (trace.touch, or touch imported from the trace module) and any use of the
    trace module's private record."""
    imported = {a.asname or a.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
                and (node.module or "").endswith("trace") for a in node.names}
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and node.attr in ("touch", "_tokens", "_modules"):
            yield node
        elif isinstance(node, ast.Name) and node.id in imported & {"touch", "_tokens", "_modules"}:
            yield node


def test_tests_never_touch_tokens():
    """Tokens are touched by product code only; tests/faultcopy.py touches fault.<patch stem>, nothing else."""
    for f in sorted(TESTS.glob("*.py")):
        tree = ast.parse(f.read_text())
        found = list(_touch_calls(tree))
        if f.name != "faultcopy.py":
            assert not found, f"{f.name}:{found[0].lineno if found else ''} touches trace tokens"
            continue
        calls = [n for n in ast.walk(tree) if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute)
                 and n.func.attr == "touch"]
        assert len(calls) == len(found) >= 1
        for c in calls:
            arg = c.args[0]
            head = arg.values[0] if isinstance(arg, ast.JoinedStr) else arg
            assert isinstance(head, ast.Constant) and str(head.value).startswith("fault."), \
                f"faultcopy.py:{c.lineno} touches a token other than fault.<name>"


def test_touch_scan_sees_a_touch():
    for src in ("from ribboncap.acceptance import trace\ntrace.touch('pvt.typ')\n",
                "from ribboncap.acceptance.trace import touch\ntouch('pvt.typ')\n",
                "from ribboncap.acceptance import trace\ntrace._tokens.add('pvt.typ')\n"):
        assert list(_touch_calls(ast.parse(src))), src


# --- figures of the current run only ----------------------------------------------------------------

def test_unmet_figure_is_listed_and_met_figure_is_not(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    figures.record("cap.demo.missed", median_gate("d", {"a": (120.0, 100.0)}, 0.10), "demo", gate=False)
    figures.record("cap.demo.met", median_gate("d", {"a": (101.0, 100.0)}, 0.10), "demo", gate=False)
    figures.record("gate.demo.missed", median_gate("d", {"a": (120.0, 100.0)}, 0.10), "demo", gate=True)
    text = "\n".join(unmet.rows())
    assert "cap.demo.missed" in text and "0.2" in text
    assert "cap.demo.met" not in text
    assert "gate.demo.missed" not in text   # gates fail CI instead


def test_expected_figure_missing_is_listed(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    monkeypatch.setattr(unmet, "EXPECTED_FIGURES", ["cap.demo.expected"])
    assert any("not measured  cap.demo.expected" in r for r in unmet.rows())


def test_figures_of_an_older_run_are_not_read(tmp_path, monkeypatch):
    """A test session starts by deleting the last run's figures and built record."""
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    monkeypatch.setattr(unmet, "EXPECTED_FIGURES", ["cap.demo.old"])
    figures.record("cap.demo.old", median_gate("d", {"a": (120.0, 100.0)}, 0.10), "older run", gate=False)
    _write_built(tmp_path, {"method.single_wire": ["tests/test_methods.py::test_hand_eval_unit_ratios"]})
    assert "unmet figure  cap.demo.old" in "\n".join(unmet.rows())
    anchors.start_session()
    text = "\n".join(unmet.rows())
    assert "unmet figure  cap.demo.old" not in text and "not measured  cap.demo.old" in text
    assert "no test-session record found" in text


def test_ribboncap_run_starts_from_no_figures(tmp_path, monkeypatch):
    from ribboncap import flow
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    figures.record("cap.demo.old", median_gate("d", {"a": (120.0, 100.0)}, 0.10), "older run", gate=False)
    seen = []

    def run_all(*args, **kwargs):
        seen.append(figures.load())
        raise RuntimeError("stop after the start of the run")
    from ribboncap import runlog
    monkeypatch.setattr(runlog, "show_progress", runlog.show_progress)     # restored after the test
    monkeypatch.setattr(cli, "check_tools", lambda: 0)
    monkeypatch.setattr(flow, "run_all", run_all)
    with pytest.raises(RuntimeError, match="stop after"):
        cli.main(["run"])
    assert seen == [{}]


def test_ci_starts_from_an_empty_build_folder():
    ci = (paths.ROOT / ".ci" / "run").read_text()
    cmd = ".venv/bin/python -m pytest -q -p no:cacheprovider tests"
    assert "\nrm -rf build\n" in ci and ci.index("\nrm -rf build\n") < ci.index(cmd)


def test_missing_items_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "SPEC_DIR", tmp_path)
    config.items.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            unmet.rows()
    finally:
        config.items.cache_clear()
