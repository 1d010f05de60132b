"""Which items.toml IDs a test session built, judged from what each test touched.

A test claims an ID with the pytest marker `@pytest.mark.builds("id", ...)`. While the test's setup
and call phases run, tests/conftest.py records the ribboncap modules whose Python functions ran and
the data tokens product code touched (ribboncap.acceptance.trace). ANCHORS says, for each ID, which
modules and tokens count as touching it. At the end of the session judge() takes one Record per test:

- a test that passed and touched at least one anchor of every ID it claims builds those IDs;
- a test that passed but touched no anchor of an ID it claims (or claims an ID that is not in
  items.toml, or that has no anchor) is a false claim: the session fails naming it, and the test
  builds none of its IDs;
- a test that failed or was skipped builds nothing (its failure fails the session by itself).

The session writes build/built.json ({"started", "finished", "built": {id: [test node ids]}}) and
build/touched.json (each test's claims, outcome, modules and tokens); `ribboncap unmet` counts an ID
as built only when build/built.json lists it.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from datetime import datetime, timezone

from ribboncap.acceptance import figures
from ribboncap.inputs import paths

# (ID or ID pattern, modules, tokens). A pattern names each dot-separated field as {field}; the
# modules and tokens may use the same fields. The first entry that matches an ID gives its anchors.
# A module anchor matches that module and its submodules. Tokens are touched by product code with
# ribboncap.acceptance.trace.touch(token) at the point it handles the item's data (the comment says
# where); tests never touch tokens (tests/faultcopy.py touches fault.<patch stem> after a patched
# copy ran).
ANCHORS: list[tuple[str, tuple[str, ...], tuple[str, ...]]] = [
    # formula modules against hand evaluation: any formula module
    ("method.hand_eval", ("ribboncap.methods.single_wire", "ribboncap.methods.two_wire",
                          "ribboncap.methods.three_conductor", "ribboncap.methods.area_perimeter"), ()),
    # a capacitance method: its module ribboncap/methods/<name>.py
    ("method.{name}", ("ribboncap.methods.{name}",), ()),
    # inputs/geometry.py corner()
    ("corner.{name}", (), ("corner.{name}",)),
    # timing/sta.py, where an analysis pair (PVT and geometry corner) is resolved
    ("analysis.{name}", (), ("analysis.{name}",)),
    # liberty/characterise.py and decks/bench.py, where a PVT corner is resolved for a deck
    ("pvt.{name}", (), ("pvt.{name}",)),
    # the layout stage (layouts/) where a structure of the family is drawn, the extraction stage
    # (extraction/) where it is extracted: the token is the family's item ID
    ("structure.{layer}.{surround}", (), ("structure.{layer}.{surround}",)),
    # decks/bench.py deck(): victim cell, its pin and the victim driver of the deck
    ("bench.{cell}.{pin}.{driver}", (), ("bench.{cell}.{pin}.{driver}",)),
    # the capture check of a victim cell
    ("capture.{cell}", (), ("capture.{cell}",)),
    # liberty/liberty_writer.py where a cell is written, liberty/characterise.py where a cell's deck is filled
    ("liberty.{cell}", (), ("liberty.{cell}",)),
    # the CharLib run of a cell
    ("charlib.{cell}", (), ("charlib.{cell}",)),
    ("sta.shift_register", ("ribboncap.timing.verilog",), ("sta.shift_register",)),
    ("sta.slack", ("ribboncap.timing.sta",), ()),
    ("sta.vs_ngspice", ("ribboncap.timing.pathsim",), ()),
    # timing/spef.py writes and reads every SPEF; timing/sta.py touches spef.<method> where it writes
    # the SPEF of a method
    ("spef.{method}", ("ribboncap.timing.spef",), ("spef.{method}",)),
    # a written file read by OpenSTA (and Yosys): the stage that reads it, or decks/tools.py, which runs
    # the tools and fails on any error or warning in their output
    ("format.liberty_read", ("ribboncap.liberty.yosys_map", "ribboncap.decks.tools"), ()),
    # (timing/sta_reports.py reads back the reports of the runs that read the SPEF / SDF)
    ("format.spef_read", ("ribboncap.timing.sta", "ribboncap.timing.sta_reports", "ribboncap.decks.tools"), ()),
    ("format.sdf_read", ("ribboncap.timing.sta", "ribboncap.timing.sta_reports", "ribboncap.decks.tools"), ()),
    # the code that plays a model back in ngspice touches format.playback
    ("format.playback", (), ("format.playback",)),
    ("accuracy.header", ("ribboncap.inputs.liberty_io",), ()),
    ("accuracy.cap_histograms", ("ribboncap.methods.capcompare",), ()),
    ("accuracy.xt_unseen", ("ribboncap.decks.xtmodel",), ()),
    ("accuracy.glitch", ("ribboncap.decks.xtmodel",), ()),
    ("accuracy.lib_kit_median", ("ribboncap.liberty.libcompare",), ()),
    ("accuracy.lib_direct_worst", ("ribboncap.liberty.libcompare",), ()),
    ("accuracy.paths", ("ribboncap.timing.sta", "ribboncap.timing.pathsim"), ()),
    # every interpolation: the Liberty tables' (liberty/interp.py) and the crosstalk model's curves
    ("accuracy.interpolation", ("ribboncap.liberty.interp", "ribboncap.decks.xtmodel"), ()),
    # tests/faultcopy.py run_patched(), after the copy with tests/faults/<name>.patch applied ran
    ("fault.{name}", (), ("fault.{name}",)),
    # the slack-delta table: reporting/sta_section.py
    ("report.slack_deltas", ("ribboncap.reporting.sta_section",), ()),
    # reporting/report.py and its sections
    ("report.{name}", ("ribboncap.reporting.report", "ribboncap.reporting.cap_section",
                       "ribboncap.reporting.field_section", "ribboncap.reporting.sta_section"), ()),
    ("option.{name}", (), ("option.{name}",)),
    # CI's fixed sample: ngspice runs
    ("ci.sample", ("ribboncap.decks.ngspice",), ()),
    # the wall-time check lies in .ci/run (shell): no product module or token stands for it
    ("ci.time", (), ("ci.time",)),
]


def _pattern(p: str) -> re.Pattern:
    parts = [f"(?P<{m.group(1)}>[^.]+)" if (m := re.fullmatch(r"\{(\w+)\}", x)) else re.escape(x)
             for x in p.split(".")]
    return re.compile(r"\.".join(parts))


_COMPILED = [(_pattern(p), mods, toks) for p, mods, toks in ANCHORS]


def anchors_of(item_id: str) -> tuple[frozenset[str], frozenset[str]] | None:
    """(modules, tokens) that count as touching item_id; None when no ANCHORS entry matches it."""
    for pat, mods, toks in _COMPILED:
        m = pat.fullmatch(item_id)
        if m:
            f = m.groupdict()
            return frozenset(x.format(**f) for x in mods), frozenset(x.format(**f) for x in toks)
    return None


def _module_hit(touched: frozenset[str], anchor: str) -> bool:
    return any(m == anchor or m.startswith(anchor + ".") for m in touched)


def touches(item_id: str, modules: frozenset[str], tokens: frozenset[str]) -> bool:
    a = anchors_of(item_id)
    if a is None:
        return False
    mods, toks = a
    return bool(toks & tokens) or any(_module_hit(modules, x) for x in mods)


@dataclass(frozen=True)
class Record:
    """One test of a session: its node id, the IDs it claims, whether it passed (setup and call),
    and the modules and tokens its setup and call touched."""
    nodeid: str
    claims: tuple[str, ...]
    passed: bool
    modules: frozenset[str] = frozenset()
    tokens: frozenset[str] = frozenset()


@dataclass
class Judgement:
    built: dict[str, list[str]] = field(default_factory=dict)     # ID -> node ids of the tests that built it
    false_claims: list[str] = field(default_factory=list)          # one message per false claim


def _short(xs, n: int = 12) -> str:
    xs = sorted(xs)
    return ", ".join(xs[:n]) + (f", ... ({len(xs) - n} more)" if len(xs) > n else "") if xs else "none"


def judge(records: list[Record], known_ids: set[str]) -> Judgement:
    """Built IDs and false claims of a session's records (see the module's docstring)."""
    out = Judgement()
    for r in records:
        if not r.claims or not r.passed:
            continue
        bad = []
        for iid in r.claims:
            a = anchors_of(iid)
            if iid not in known_ids:
                bad.append(f"{r.nodeid}: claims {iid!r}, which is not an ID of items.toml")
            elif a is None:
                bad.append(f"{r.nodeid}: claims {iid!r}, which has no anchor in "
                           f"ribboncap.reporting.anchors.ANCHORS")
            elif not touches(iid, r.modules, r.tokens):
                mods, toks = a
                bad.append(f"{r.nodeid}: claims {iid!r} but touched none of its anchors "
                           f"(modules: {_short(mods)}; tokens: {_short(toks)}); the test touched "
                           f"modules: {_short(r.modules)}; tokens: {_short(r.tokens)}")
        if bad:
            out.false_claims += bad
            continue
        for iid in r.claims:
            out.built.setdefault(iid, [])
            if r.nodeid not in out.built[iid]:
                out.built[iid].append(r.nodeid)
    return out


# ------------------------------------------------------------------------------ the session's record
def built_file():
    return paths.build_dir() / "built.json"


def touched_file():
    return paths.build_dir() / "touched.json"


def _now() -> str:
    return datetime.now(timezone.utc).isoformat(timespec="seconds")


def start_session() -> str:
    """A test session starts: the figures and the built record of earlier runs are deleted.
    Returns the session's start time."""
    figures.reset()
    built_file().unlink(missing_ok=True)
    touched_file().unlink(missing_ok=True)
    return _now()


def write_session(started: str, judgement: Judgement, records: list[Record]) -> None:
    built = {k: sorted(v) for k, v in sorted(judgement.built.items())}
    doc = {"started": started, "finished": _now(), "built": built, "false_claims": judgement.false_claims}
    tests = [{"nodeid": r.nodeid, "claims": list(r.claims), "passed": r.passed,
              "modules": sorted(r.modules), "tokens": sorted(r.tokens)} for r in records]
    for f, d in ((built_file(), doc), (touched_file(), {"started": started, "tests": tests})):
        tmp = f.with_suffix(".tmp")
        tmp.write_text(json.dumps(d, indent=1))
        tmp.replace(f)


def load_built() -> dict | None:
    """build/built.json of the last test session, or None when there is none."""
    f = built_file()
    if not f.is_file():
        return None
    return json.loads(f.read_text())
