"""Shared test settings. The specification is read from ../shared/spec; a test that can't find it fails.

Claims: `@pytest.mark.builds("item.id", ...)` says that a test builds and proves those items.toml IDs.
While each test's setup and call phases run, the ribboncap functions that ran and the data tokens
product code touched are recorded (ribboncap.acceptance.trace). A fixture broader than a function (module
or session scope) is set up once, inside the setup of the first test that needs it: what its own setup
recorded is added to every test that uses it, so that a test's record does not depend on the order the
tests run in. At the end of the session ribboncap.reporting.anchors judges every claim against that
record: a passed test that touched an anchor of each ID it claims builds those IDs; a claim whose
anchors the test did not touch, or of an ID that ribboncap.reporting.unmet.NOT_BUILT lists as not built,
fails the session. The session starts by deleting build/figures.json and build/built.json, and ends by
writing build/built.json (what `ribboncap unmet` counts as built) and build/touched.json.
"""
import os
import time

import pytest

_T0 = time.perf_counter()

from ribboncap.acceptance import trace
from ribboncap.inputs import config, paths
from ribboncap.reporting import anchors, unmet

_STARTED: str | None = None
_TRACKING = False
_TOUCHED: dict[str, tuple] = {}        # nodeid -> (claims, anchor functions called, tokens, modules)
_FIXTURES: dict[object, tuple[frozenset, frozenset]] = {}   # broader fixture's definition -> (functions, tokens)
_OUTCOME: dict[str, bool] = {}          # nodeid -> setup and call passed
_JUDGED: dict = {}                      # "judgement", "raised" once the claims are judged
_ANCHOR_FUNCTIONS = anchors.function_anchors()


def pytest_configure(config):
    config.addinivalue_line("markers", "builds(*item_ids): the test builds and proves these items.toml IDs "
                                       "(checked against what the test touched: ribboncap.reporting.anchors)")


def pytest_sessionstart(session):
    global _STARTED
    _STARTED = anchors.start_session()


def _claims(item) -> tuple[str, ...]:
    out = []
    for m in item.iter_markers("builds"):
        for a in m.args:
            if not isinstance(a, str):
                raise TypeError(f"{item.nodeid}: builds() takes item IDs as strings, got {a!r}")
            if a not in out:
                out.append(a)
    return tuple(out)


def _fixture_records(item) -> tuple[frozenset, frozenset]:
    """What the setup of the broader fixtures the test uses recorded (whichever test set them up)."""
    funcs, toks = frozenset(), frozenset()
    info = getattr(item, "_fixtureinfo", None)
    for name in getattr(item, "fixturenames", ()):
        defs = info.name2fixturedefs.get(name) if info is not None else None
        if defs and defs[-1] in _FIXTURES:
            f, k = _FIXTURES[defs[-1]]
            funcs, toks = funcs | f, toks | k
    return funcs, toks


def _stop(item) -> None:
    global _TRACKING
    if not _TRACKING:
        return
    trace.track_calls(False)
    _TRACKING = False
    funcs, toks = _fixture_records(item)
    funcs |= trace.functions()
    _TOUCHED[item.nodeid] = (_claims(item), funcs & _ANCHOR_FUNCTIONS, trace.touched() | toks,
                             frozenset(f.split(":", 1)[0] for f in funcs))


@pytest.hookimpl(wrapper=True)
def pytest_fixture_setup(fixturedef, request):
    """A module- or session-scoped fixture's setup: record what it touched, for every test that uses it."""
    if fixturedef.scope == "function" or not _TRACKING:
        return (yield)
    m = trace.mark()
    try:
        return (yield)
    finally:
        _FIXTURES[fixturedef] = (trace.functions(since=m), trace.touched(since=m))


@pytest.hookimpl(wrapper=True)
def pytest_runtest_setup(item):
    global _TRACKING
    trace.start()
    trace.track_calls(True)
    _TRACKING = True
    return (yield)        # tracking stays on through the call phase


@pytest.hookimpl(wrapper=True)
def pytest_runtest_call(item):
    try:
        return (yield)
    finally:
        _stop(item)


@pytest.hookimpl(wrapper=True)
def pytest_runtest_teardown(item, nextitem):
    _stop(item)           # the call phase did not run when the setup failed
    return (yield)


def pytest_runtest_logreport(report):
    if report.when == "setup":
        _OUTCOME[report.nodeid] = report.passed
    elif report.when == "call":
        _OUTCOME[report.nodeid] = _OUTCOME.get(report.nodeid, False) and report.passed
    elif report.failed:
        _OUTCOME[report.nodeid] = False


def _judge() -> anchors.Judgement:
    """Judge every claim once, write build/built.json and build/touched.json."""
    if "judgement" not in _JUDGED:
        records = [anchors.Record(nodeid, claims, _OUTCOME.get(nodeid, False), funcs, toks, mods)
                   for nodeid, (claims, funcs, toks, mods) in _TOUCHED.items()]
        j = anchors.judge(records, {i["id"] for i in config.items()}, unmet.NOT_BUILT)
        anchors.write_session(_STARTED or "", j, records)
        _JUDGED["judgement"] = j
    return _JUDGED["judgement"]


@pytest.fixture(scope="session", autouse=True)
def _claims_judged(request):
    """At the end of the session: a false claim is an error of the session."""
    yield
    j = _judge()
    if j.false_claims and not (request.session.shouldstop or request.session.shouldfail):
        _JUDGED["raised"] = True
        pytest.fail(f"{len(j.false_claims)} false builds() claim(s): a test claims an item whose anchors "
                    f"it did not touch, or one not built yet:\n  " + "\n  ".join(j.false_claims), pytrace=False)


@pytest.fixture(scope="session", autouse=True)
def _spec_present():
    for name in ("ribboncap-spec.md", "limits.toml", "items.toml"):
        if not (paths.SPEC_DIR / name).is_file():
            pytest.fail(f"specification file missing: {paths.SPEC_DIR / name}")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit can't be found")


def pytest_sessionfinish(session, exitstatus):
    trace.track_calls(False)
    if not _TOUCHED:
        return
    j = _judge()
    if j.false_claims and not _JUDGED.get("raised"):
        tr = session.config.pluginmanager.get_plugin("terminalreporter")
        if tr is not None:
            tr.write_line(f"false builds() claim(s): {len(j.false_claims)}", red=True)
            for msg in j.false_claims:
                tr.write_line("  " + msg)
        if session.exitstatus == 0:
            session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    from ribboncap import runlog
    terminalreporter.write_line(f"ribboncap tool runs in this test session: {runlog.summary()}; "
                                f"wall time {time.perf_counter() - _T0:.0f} s")
    from ribboncap.liberty import constraint_report
    counts = constraint_report.run_counts_text()
    if counts:
        terminalreporter.write_line(counts)
    if "judgement" in _JUDGED:
        j = _JUDGED["judgement"]
        terminalreporter.write_line(f"items.toml IDs built by this session's tests: {len(j.built)} "
                                    f"(written to {anchors.built_file()}); false claims: {len(j.false_claims)}")
