"""The unmet list: every items.toml ID is on it unless the last test session built it, and it reads the
figures of the current run only. An ID is built only by a passed test that claims it with
@pytest.mark.builds and touched that ID's anchors (ribboncap.reporting.anchors), and never while
ribboncap.reporting.unmet.NOT_BUILT gives it a not-built reason. What a test touched: the functions that
ran and the tokens product code touched, on every call of a memoised function too (trace.cached), and
what the setup of a broader fixture it uses touched."""
import ast
import functools
import importlib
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


def _rec(claims, passed=True, functions=(), tokens=(), nodeid="tests/test_x.py::test_x"):
    return anchors.Record(nodeid, tuple(claims), passed, frozenset(functions), frozenset(tokens))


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


def test_id_with_a_not_built_reason_is_listed_whatever_the_record_says(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    _write_built(tmp_path, {"accuracy.lib_kit_median": ["tests/test_x.py::test_x"],
                            "method.single_wire": ["tests/test_x.py::test_x"]})
    rows = unmet.rows()
    assert f"not built  accuracy.lib_kit_median: {unmet.NOT_BUILT['accuracy.lib_kit_median']}" in rows
    assert not any(r.startswith("not built  method.single_wire:") for r in rows)


def test_session_record_is_written_at_the_end():
    """This session deleted the record of the last one when it started; its own is written when it ends."""
    assert not anchors.built_file().exists()


# --- judging claims ---------------------------------------------------------------------------------

INTERP = "ribboncap.liberty.interp:bilinear"


def test_claim_touching_a_function_anchor_builds():
    j = anchors.judge([_rec(["accuracy.interpolation"], functions=[INTERP])], IDS)
    assert j.built == {"accuracy.interpolation": ["tests/test_x.py::test_x"]} and not j.false_claims


def test_fake_claim_is_a_false_claim():
    """A passed test claiming an ID whose anchors it did not touch: a false claim, nothing built."""
    j = anchors.judge([_rec(["method.single_wire"], functions=["ribboncap.inputs.geometry:corner"])], IDS)
    assert not j.built
    assert len(j.false_claims) == 1 and "method.single_wire" in j.false_claims[0]
    assert "tests/test_x.py::test_x" in j.false_claims[0]


def test_claim_by_token_both_ways():
    assert anchors.judge([_rec(["pvt.typ"], tokens=["pvt.typ"])], IDS).built == {"pvt.typ": ["tests/test_x.py::test_x"]}
    j = anchors.judge([_rec(["pvt.typ"], tokens=["pvt.slow"], functions=["ribboncap.liberty.deck_text:_common"])], IDS)
    assert not j.built and j.false_claims


def test_failed_test_builds_nothing_and_is_no_false_claim():
    touched = _rec(["accuracy.interpolation"], passed=False, functions=[INTERP])
    untouched = _rec(["accuracy.interpolation"], passed=False, nodeid="tests/test_x.py::test_y")
    j = anchors.judge([touched, untouched], IDS)
    assert not j.built and not j.false_claims


def test_one_false_claim_voids_the_tests_other_claims():
    r = _rec(["accuracy.interpolation", "corner.delay"], functions=[INTERP])
    j = anchors.judge([r], IDS)
    assert not j.built
    assert len(j.false_claims) == 1 and "corner.delay" in j.false_claims[0]


def test_unknown_id_is_a_false_claim():
    j = anchors.judge([_rec(["method.no_such_method"], tokens=["method.no_such_method"])], IDS)
    assert not j.built and "not an ID of items.toml" in j.false_claims[0]


def test_several_tests_build_one_id():
    j = anchors.judge([_rec(["corner.race"], tokens=["corner.race"], nodeid="a"),
                       _rec(["corner.race"], tokens=["corner.race"], nodeid="b"),
                       _rec([], tokens=["corner.delay"], nodeid="c")], IDS)
    assert j.built == {"corner.race": ["a", "b"]}


# --- claims of IDs that NOT_BUILT gives a reason for ---------------------------------------------------

def test_claim_of_a_not_built_id_fails_the_judgement():
    """A passed test that touched every anchor of an ID that NOT_BUILT lists: a false claim, and the
    test's other claims are void too; the same record of an ID without a reason builds."""
    kit_median = "ribboncap.liberty.libcompare:kit_verdict_from"
    assert "accuracy.lib_kit_median" in unmet.NOT_BUILT
    r = _rec(["accuracy.lib_kit_median", "accuracy.interpolation"], functions=[kit_median, INTERP])
    j = anchors.judge([r], IDS, unmet.NOT_BUILT)
    assert not j.built
    assert len(j.false_claims) == 1 and "accuracy.lib_kit_median" in j.false_claims[0]
    assert "NOT_BUILT" in j.false_claims[0] and unmet.NOT_BUILT["accuracy.lib_kit_median"] in j.false_claims[0]
    # without a reason (the same record judged against a NOT_BUILT that does not list it): built
    j = anchors.judge([r], IDS, {k: v for k, v in unmet.NOT_BUILT.items() if k != "accuracy.lib_kit_median"})
    assert j.built == {"accuracy.lib_kit_median": ["tests/test_x.py::test_x"],
                       "accuracy.interpolation": ["tests/test_x.py::test_x"]} and not j.false_claims


def test_not_built_rule_on_a_made_up_reason():
    r = _rec(["corner.race"], tokens=["corner.race"])
    assert anchors.judge([r], IDS, {"corner.race": "demo reason"}).false_claims
    assert anchors.judge([r], IDS, {"corner.delay": "demo reason"}).built == {"corner.race": ["tests/test_x.py::test_x"]}
    # a failed test that claims it is no false claim (its failure fails the session by itself)
    assert not anchors.judge([_rec(["corner.race"], passed=False)], IDS, {"corner.race": "demo"}).false_claims


# --- the anchors ------------------------------------------------------------------------------------

def test_function_anchor_is_that_function_only():
    assert anchors.touches("accuracy.interpolation", frozenset({INTERP}), frozenset())
    for other in ("ribboncap.liberty.interp:interval", "ribboncap.liberty.interp", "ribboncap.liberty.interp:bilinear_x"):
        assert not anchors.touches("accuracy.interpolation", frozenset({other}), frozenset()), other


def test_an_alternative_of_several_anchors_needs_them_all():
    """structure.<layer>.<surrounding>: the family's token and Magic's extraction, together."""
    tok, fn = "structure.Metal3.two_planes", "ribboncap.extraction.structure_caps:extract_one"
    assert anchors.touches(tok, frozenset({fn}), frozenset({tok}))
    assert not anchors.touches(tok, frozenset(), frozenset({tok}))                  # drawn only
    assert not anchors.touches(tok, frozenset({fn}), frozenset({"structure.Metal2.two_planes"}))


def test_every_id_has_an_anchor():
    """Every ID but ci.time, which CI's own record of its wall time counts (no test may claim it)."""
    from ribboncap.reporting import unmet
    for iid in IDS:
        a = anchors.anchors_of(iid)
        if iid == unmet.CI_TIME:
            assert a is None, "ci.time must have no anchor: no test may claim it"
            continue
        assert a and all(a), iid


def test_no_anchor_is_a_whole_module():
    """Every anchor is a token (no colon) or a function "module:qualname"; none names a module alone."""
    for _, alts in anchors.ANCHORS:
        for alt in alts:
            for a in ((alt,) if isinstance(alt, str) else alt):
                assert not a.startswith("ribboncap.") or anchors.is_function(a), a


def test_every_function_anchor_exists():
    """Each function an anchor names is a function of its module (a renamed function would leave its
    item unbuildable), and none is memoised (a call answered from a functools.cache is not seen)."""
    names = anchors.function_anchors()
    assert names
    for name in sorted(names):
        mod, qual = name.split(":")
        obj = importlib.import_module(mod)
        for part in qual.split("."):
            obj = getattr(obj, part)
        assert callable(obj) and not hasattr(obj, "cache_info"), name
        assert getattr(obj, "__module__", None) == mod and obj.__qualname__ == qual, name


def test_group_anchors_take_the_ids_fields():
    assert anchors.anchors_of("method.two_wire") == [frozenset({"method.two_wire"})]
    assert anchors.anchors_of("bench.sg13g2_dlhq_1.GATE.sg13g2_inv_1") == [frozenset({"bench.sg13g2_dlhq_1.GATE.sg13g2_inv_1"})]
    assert anchors.anchors_of("structure.Metal3.two_planes") == [
        frozenset({"structure.Metal3.two_planes", "ribboncap.extraction.structure_caps:extract_one"})]
    assert anchors.anchors_of("sta.vs_ngspice") == [frozenset({"sta.vs_ngspice"})]
    assert anchors.anchors_of("accuracy.header") == [frozenset({"ribboncap.liberty.libcompare:kit_items"})]
    assert anchors.anchors_of("ci.sample") == [frozenset({"ci.sample"})]
    assert anchors.anchors_of("no_such_group") is None


SESSION_TESTS = '''
import pytest
from ribboncap.liberty import interp


@pytest.mark.builds("accuracy.interpolation")
def test_true_claim():
    assert interp.bilinear([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], 1.5, 1.5) == 2.5


@pytest.mark.builds("method.single_wire")
def test_fake_claim():
    assert interp.interval([1.0, 2.0, 4.0], 3.0) == 1
'''

# Two tests share a module-scoped fixture whose setup ran the anchor: the second test's record holds it too
FIXTURE_TESTS = '''
import pytest
from ribboncap.liberty import interp


@pytest.fixture(scope="module")
def value():
    return interp.bilinear([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], 1.5, 1.5)


@pytest.mark.builds("accuracy.interpolation")
def test_first(value):
    assert value == 2.5


@pytest.mark.builds("accuracy.interpolation")
def test_second(value):
    assert value == 2.5
'''

NOT_BUILT_TESTS = '''
import pytest


@pytest.mark.builds("analysis.typical")
def test_claims_an_item_not_built_yet():
    assert True
'''


def _session(tmp_path, text, tests=()):
    """A pytest session with this project's conftest on one test file (or the given test node ids of it,
    in that order); (exit code, output, built.json)."""
    import os
    import shutil
    import subprocess
    import sys
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_claims.py").write_text(text)
    env = dict(os.environ, RIBBONCAP_BUILD=str(tmp_path / "build"))
    targets = [f"test_claims.py::{name}" for name in tests] or [str(tmp_path)]
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *targets],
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


def test_session_with_a_claim_of_a_not_built_id_fails(tmp_path):
    rc, out, built = _session(tmp_path, NOT_BUILT_TESTS)
    assert rc != 0, out
    assert "false builds() claim" in out and "analysis.typical" in out and "NOT_BUILT" in out
    assert built["built"] == {}


def test_broader_fixture_setup_counts_for_every_test_that_uses_it(tmp_path):
    """Both tests use the module fixture that called the anchor, in either order; without the fixture's
    record the test that did not set it up would be a false claim."""
    for order in (["test_first", "test_second"], ["test_second", "test_first"]):
        rc, out, built = _session(tmp_path, FIXTURE_TESTS, order)
        assert rc == 0, out
        assert built["built"] == {"accuracy.interpolation": ["test_claims.py::test_first", "test_claims.py::test_second"]}
        touched = json.loads((tmp_path / "build" / "touched.json").read_text())["tests"]
        assert [t["nodeid"] for t in touched] == [f"test_claims.py::{n}" for n in order]     # run in that order
        assert all(INTERP in t["functions"] for t in touched)


# --- what product code records while a test runs ------------------------------------------------------

def test_product_code_records_its_function_and_token():
    """The record of this test's own call phase: geometry.corner() ran here and touched corner.race."""
    geometry.corner("Metal2", "race", 1)
    assert "corner.race" in trace.touched()
    assert "ribboncap.inputs.geometry:corner" in trace.functions()
    assert "ribboncap.inputs.geometry" in trace.modules()


def test_calls_in_threads_are_recorded():
    from ribboncap.liberty import interp
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert pool.submit(interp.interval, [1.0, 2.0, 4.0], 3.0).result() == 1
    assert "ribboncap.liberty.interp:interval" in trace.functions()


def test_mark_separates_what_came_after():
    from ribboncap.liberty import interp
    interp.interval([1.0, 2.0], 1.5)
    m = trace.mark()
    assert "ribboncap.liberty.interp:interval" not in trace.functions(since=m)
    interp.interval([1.0, 2.0], 1.5)       # again after the mark: counted after it
    assert "ribboncap.liberty.interp:interval" in trace.functions(since=m)
    assert "ribboncap.liberty.interp:interval" in trace.functions()


# --- trace.cached: the touch at the cache boundary ---------------------------------------------------------

def _memoised(calls):
    @trace.cached("demo.cached", "demo.pvt.{pvt}", lambda pvt, scale=1: [f"demo.scale.{scale}"])
    @functools.cache
    def stage(pvt, scale=1):
        calls.append(pvt)
        return len(pvt) * scale
    return stage


def test_cached_touches_on_a_miss():
    calls = []
    stage = _memoised(calls)
    m = trace.mark()
    assert stage("typ") == 3 and calls == ["typ"]
    assert {"demo.cached", "demo.pvt.typ", "demo.scale.1"} <= trace.touched(since=m)
    assert f"{__name__}:_memoised.<locals>.stage" in trace.functions(since=m)


def test_cached_touches_on_a_hit():
    """The second call is answered by functools.cache without entering the function: the profile sees
    nothing, the decorator touches the same tokens and records the function."""
    calls = []
    stage = _memoised(calls)
    assert stage("slow", scale=2) == 8
    m = trace.mark()
    assert stage("slow", scale=2) == 8 and calls == ["slow"]               # a hit
    assert stage.cache_info().hits == 1
    assert trace.touched(since=m) == {"demo.cached", "demo.pvt.slow", "demo.scale.2"}
    assert trace.functions(since=m) == {f"{__name__}:_memoised.<locals>.stage"}


def _inner_judge(x):
    from ribboncap.inputs import geometry           # product code: it touches corner.delay
    from ribboncap.liberty import interp            # a ribboncap function, which the profile records
    geometry.corner("Metal2", "delay")
    return 2 * interp.linear([0.0, 1.0], [0.0, 1.0], float(x))


def test_cached_replays_what_its_first_call_touched_on_the_way():
    """A later test whose call is a hit records what the first call ran and touched inside the memoised
    function (the judging function it called, the token that one touched), not only the boundary's own."""
    @trace.cached("demo.outer")
    @functools.cache
    def outer(x):
        return _inner_judge(x) + 1

    assert outer(4) == 9
    trace.start()                             # a new test: nothing recorded
    m = trace.mark()
    assert outer(4) == 9 and outer.cache_info().hits == 1
    assert {"demo.outer", "corner.delay"} <= trace.touched(since=m)
    assert "ribboncap.liberty.interp:linear" in trace.functions(since=m)
    outer.cache_clear()                       # forgets the kept record with the cache
    trace.start()
    m = trace.mark()
    assert outer(5) == 11 and "corner.delay" in trace.touched(since=m)


def test_cached_keeps_cache_clear_and_touches_nothing_on_a_raise():
    calls = []

    @trace.cached("demo.raised")
    @functools.cache
    def failing(x):
        calls.append(x)
        raise ValueError("no value")
    m = trace.mark()
    with pytest.raises(ValueError):
        failing(1)
    assert "demo.raised" not in trace.touched(since=m)
    stage = _memoised(calls)
    stage("fast")
    stage.cache_clear()
    stage("fast")
    assert calls == [1, "fast", "fast"]


def test_cached_wraps_a_memoised_function_only():
    with pytest.raises(TypeError):
        trace.cached("demo.x")(lambda: 1)


def test_characterisation_stages_touch_at_the_cache_boundary():
    """The memoised stages that judge or hand over a corner's Liberty carry their tokens through
    trace.cached (no ngspice runs here: the wrapper is inspected, not called)."""
    from ribboncap.liberty import characterise as ch
    for fn in (ch.tables, ch.pin_caps, ch.library, ch.liberty_file, ch.candidate_file):
        assert hasattr(fn, "cache_clear") and fn.__wrapped__.__name__ == fn.__name__
        assert fn.__code__.co_filename.endswith("acceptance/trace.py"), fn.__name__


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


PRIVATE = {"touch", "_tokens", "_calls", "_mark"}


def _demo_only(call) -> bool:
    """A trace.cached(...) call whose tokens are all string constants under demo. (no items.toml group)."""
    return all(isinstance(a, ast.Constant) and isinstance(a.value, str) and a.value.startswith("demo.")
               or isinstance(a, ast.Lambda) and all(isinstance(v, ast.Constant) and str(v.value).startswith("demo.")
                                                    for v in ast.walk(a.body) if isinstance(v, ast.Constant)
                                                    and isinstance(v.value, str))
               for a in call.args)


def _touch_calls(tree):
    """Calls of touch() (trace.touch, or touch imported from the trace module), any use of the trace
    module's private record, and trace.cached with a token outside demo."""
    imported = {a.asname or a.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
                and (node.module or "").endswith("trace") for a in node.names}
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and node.attr in PRIVATE:
            yield node
        elif isinstance(node, ast.Name) and node.id in imported & PRIVATE:
            yield node
        elif (isinstance(node, ast.Call) and (isinstance(node.func, ast.Attribute) and node.func.attr == "cached"
                                             or isinstance(node.func, ast.Name) and node.func.id in imported & {"cached"})
              and not _demo_only(node)):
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
                "from ribboncap.acceptance import trace\ntrace._tokens['pvt.typ'] = 0\n",
                "from ribboncap.acceptance import trace\ntrace.cached('pvt.typ')\n",
                "from ribboncap.acceptance import trace\ntrace.cached('demo.x', lambda p: ['pvt.typ'])\n",
                "from ribboncap.acceptance.trace import cached\ncached('pvt.{pvt}')\n"):
        assert list(_touch_calls(ast.parse(src))), src
    assert not list(_touch_calls(ast.parse("from ribboncap.acceptance import trace\n"
                                           "trace.cached('demo.x', lambda p: [f'demo.{p}'])\n")))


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
    cmd = ".venv/bin/python -m pytest -q -p no:cacheprovider --durations=40 tests"
    assert "\nrm -rf build\n" in ci and ci.index("\nrm -rf build\n") < ci.index(cmd)


def test_missing_items_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "SPEC_DIR", tmp_path)
    config.items.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            unmet.rows()
    finally:
        config.items.cache_clear()
