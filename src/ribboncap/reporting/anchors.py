"""Which items.toml IDs a test session built, judged from what each test touched.

A test claims an ID with the pytest marker `@pytest.mark.builds("id", ...)`. While the test's setup
and call phases run, tests/conftest.py records the ribboncap functions that ran and the data tokens
product code touched (ribboncap.acceptance.trace); a fixture broader than a function adds what its own
setup recorded to every test that uses it, whichever test set it up. ANCHORS says, for each ID, what
counts as touching it. At the end of the session judge() takes one Record per test:

- a test that passed and touched an anchor of every ID it claims builds those IDs;
- a test that passed but touched no anchor of an ID it claims (or claims an ID that is not in
  items.toml, that has no anchor, or that ribboncap.reporting.unmet.NOT_BUILT gives a not-built
  reason for) is a false claim: the session fails naming it, and the test builds none of its IDs;
- a test that failed or was skipped builds nothing (its failure fails the session by itself).

The session writes build/built.json ({"started", "finished", "built": {id: [test node ids]}}) and
build/touched.json (each test's claims, outcome, the anchor functions it called, its tokens and the
modules whose functions ran); `ribboncap unmet` counts an ID as built only when build/built.json lists
it.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from datetime import datetime, timezone
from typing import Mapping

from ribboncap.acceptance import figures
from ribboncap.inputs import paths

# (ID or ID pattern, alternatives). A pattern names each dot-separated field as {field}; the anchors may
# use the same fields. The first entry that matches an ID gives its anchors. An ID is touched when every
# anchor of one alternative was touched; an alternative is one anchor or a tuple of anchors.
# An anchor is either
# - a token ("pvt.typ"), touched by product code with ribboncap.acceptance.trace.touch(token), or by
#   trace.cached(...) on every call of a memoised function, where the function handles or judges the
#   item's data (the comment says where); tests never touch tokens (tests/faultcopy.py touches
#   fault.<patch stem> after a patched copy ran); or
# - a function, written "module:qualname", recorded when it is called: the function that judges the
#   item, where it lies in code that does not touch a token for it. A call a functools.cache answers
#   is not seen, so a function anchor names a function that is not memoised.
# No anchor is a whole module: any caller of any function in it would touch it.
ANCHORS: list[tuple[str, list[str | tuple[str, ...]]]] = [
    # the formula functions evaluated at hand-worked ratios: any formula's token (below)
    ("method.hand_eval", ["method.single_wire", "method.two_wire", "method.three_conductor",
                          "method.area_perimeter"]),
    # each method's formula: single_wire.c_total_af_um, two_wire.c_ground_af_um and c12_af_um,
    # area_perimeter.cm (its coupling formula, which every evaluation of the method on a case calls),
    # three_conductor.decompose (C2 = C21 + C23 + C22)
    ("method.{name}", ["method.{name}"]),
    # inputs/geometry.py corner(), where a corner's geometry is computed
    ("corner.{name}", ["corner.{name}"]),
    # timing/sta.py _analysis(), where an analysis pair (PVT and geometry corner) is resolved
    ("analysis.{name}", ["analysis.{name}"]),
    # liberty/deck_text.py _common() (every characterisation deck) and decks/bench.py deck(), where a
    # PVT corner is resolved for a deck; bench.run_batch() on every call (its in-process memo of the bench
    # runs lies inside it); the characterisation's memoised table_walk.tables, pin_capacitance.pin_caps and
    # liberty_build.library, liberty_file and candidate_file through trace.cached
    ("pvt.{name}", ["pvt.{name}"]),
    # the family's token (touched by layouts/layout.py draw(), extraction/structure_caps.py extract_one()
    # and rows(), and by extraction/field_caps.py's field solves) together with Magic's extraction of a
    # structure (structure_caps.extract_one, entered on every call; its memo lies inside it)
    ("structure.{layer}.{surround}", [("structure.{layer}.{surround}",
                                       "ribboncap.extraction.structure_caps:extract_one")]),
    # decks/bench.py deck(): victim cell, its pin and the victim driver of the deck; bench.run_batch() on
    # every call (its in-process memo of the bench runs lies inside it)
    ("bench.{cell}.{pin}.{driver}", ["bench.{cell}.{pin}.{driver}"]),
    # the capture check of a victim cell: touched nowhere yet (no capture check is built)
    ("capture.{cell}", ["capture.{cell}"]),
    # liberty/liberty_writer.py where a cell is written, liberty/deck_text.py _common() where a cell's
    # deck is filled, and the characterisation's memoised table_walk.tables, pin_capacitance.pin_caps and
    # liberty_build.library, liberty_file and candidate_file (trace.cached: every cell of the corner's sample)
    ("liberty.{cell}", ["liberty.{cell}"]),
    # the CharLib run of a cell: touched nowhere yet (no CharLib run is built)
    ("charlib.{cell}", ["charlib.{cell}"]),
    # touched nowhere yet: the function that checks the design and its SDC against limits.toml would
    # (timing/verilog.py check() and yosys_check() run for every test that builds the design)
    ("sta.shift_register", ["sta.shift_register"]),
    # touched nowhere yet: the slack judgement lies inside timing/sta.py spine_sta(), which is memoised
    ("sta.slack", ["sta.slack"]),
    # timing/slack_check.py verdict(), which judges OpenSTA's slacks against coupled ngspice's
    ("sta.vs_ngspice", ["sta.vs_ngspice"]),
    # timing/sta.py corner_spefs(), where a method's SPEF of the shift register is written and read back
    ("spef.{method}", ["spef.{method}"]),
    # the stage that has OpenSTA read a written Liberty and time a netlist of its cells, and the one that
    # has Yosys map a design with it (each fails on any warning through decks/tools.py)
    ("format.liberty_read", ["ribboncap.liberty.yosys_map:sta_read", "ribboncap.liberty.yosys_map:yosys_map"]),
    # timing/sta.py run_pair(): OpenSTA reads a pair's written SPEF (and, for format.sdf_read, the SDF it
    # wrote, in its read-back run), failing on any warning
    ("format.spef_read", ["ribboncap.timing.sta:run_pair"]),
    ("format.sdf_read", ["ribboncap.timing.sta:run_pair"]),
    # the code that plays a model back in ngspice: touched nowhere yet
    ("format.playback", ["format.playback"]),
    # the written Liberty's thresholds and units matched with the kit header: liberty/libcompare.py
    # kit_items() (constraint_check.ours() does the same for the constraint tables, but it is memoised)
    ("accuracy.header", ["ribboncap.liberty.libcompare:kit_items"]),
    # methods/capcompare.py judge(): each method's median |error| against Magic over its judged terms
    ("accuracy.cap_histograms", ["accuracy.cap_histograms"]),
    # decks/xtmodel.py judge() (the delay gate at the judged spacings) and fit() (which refuses the
    # judged spacings)
    ("accuracy.xt_unseen", ["accuracy.xt_unseen"]),
    # decks/xtmodel.py judge(): the glitch gate
    ("accuracy.glitch", ["accuracy.glitch"]),
    # the kit median gate of the written tables (libcompare.kit_verdict_from) and of the constraint
    # arcs (constraint_check.arc_results)
    ("accuracy.lib_kit_median", ["ribboncap.liberty.libcompare:kit_verdict_from",
                                 "ribboncap.liberty.constraint_check:arc_results"]),
    # liberty/libcompare.py direct_gate() (the limit), check_points() and check_gate_points() (the
    # gate's points off the grid, in the first and last interval of both axes)
    ("accuracy.lib_direct_worst", ["ribboncap.liberty.libcompare:direct_gate",
                                   "ribboncap.liberty.libcompare:check_points",
                                   "ribboncap.liberty.libcompare:check_gate_points"]),
    # timing/sta.py path_gate(): whole paths against coupled ngspice
    ("accuracy.paths", ["ribboncap.timing.sta:path_gate"]),
    # every interpolation: the Liberty tables' (liberty/interp.py bilinear() and linear()) and the
    # crosstalk model's curves (decks/xtmodel.py Curve.__call__ touches accuracy.interpolation)
    ("accuracy.interpolation", ["ribboncap.liberty.interp:bilinear", "ribboncap.liberty.interp:linear",
                                "accuracy.interpolation"]),
    # tests/faultcopy.py run_patched(), after the copy with tests/faults/<name>.patch applied ran
    ("fault.{name}", ["fault.{name}"]),
    # reporting/sta_section.py table_lines(): the slack-delta table
    ("report.slack_deltas", ["ribboncap.reporting.sta_section:table_lines"]),
    # reporting/cap_section.py histogram(): one method's histogram
    ("report.histograms", ["ribboncap.reporting.cap_section:histogram"]),
    # the run / not-run lines of each section (reporting/cap_section.py, field_section.py and
    # sta_section.py run_lines())
    ("report.run_and_not_run", [("ribboncap.reporting.cap_section:run_lines",
                                 "ribboncap.reporting.field_section:run_lines",
                                 "ribboncap.reporting.sta_section:run_lines")]),
    # the other report items (charlib_deltas, fill_paper): touched nowhere yet
    ("report.{name}", ["report.{name}"]),
    ("option.{name}", ["option.{name}"]),
    # liberty/table_walk.py tables(): the characterisation of CI's fixed sample of cells (trace.cached,
    # while the sample is "ci")
    ("ci.sample", ["ci.sample"]),
    # ci.time has no anchor, so a test's claim of it is false: CI's own record of its wall time counts it
    # (ribboncap.reporting.ci_record, written by `ribboncap check-time`)
]


def _pattern(p: str) -> re.Pattern:
    parts = [f"(?P<{m.group(1)}>[^.]+)" if (m := re.fullmatch(r"\{(\w+)\}", x)) else re.escape(x)
             for x in p.split(".")]
    return re.compile(r"\.".join(parts))


_COMPILED = [(_pattern(p), alts) for p, alts in ANCHORS]


def is_function(anchor: str) -> bool:
    """A function anchor is written "module:qualname"; tokens hold no colon."""
    return ":" in anchor


def anchors_of(item_id: str) -> list[frozenset[str]] | None:
    """The alternatives of item_id, each the set of anchors it needs; None when no ANCHORS entry matches."""
    for pat, alts in _COMPILED:
        m = pat.fullmatch(item_id)
        if m:
            f = m.groupdict()
            return [frozenset(a.format(**f) for a in ((alt,) if isinstance(alt, str) else alt)) for alt in alts]
    return None


def function_anchors() -> frozenset[str]:
    """Every function ANCHORS names (function anchors take no fields)."""
    return frozenset(a for _, alts in ANCHORS for alt in alts for a in ((alt,) if isinstance(alt, str) else alt)
                     if is_function(a))


def touches(item_id: str, functions: frozenset[str], tokens: frozenset[str]) -> bool:
    alts = anchors_of(item_id)
    if alts is None:
        return False
    seen = functions | tokens
    return any(alt <= seen for alt in alts)


@dataclass(frozen=True)
class Record:
    """One test of a session: its node id, the IDs it claims, whether it passed (setup and call),
    and the functions and tokens its setup and call (and its broader fixtures' setup) touched."""
    nodeid: str
    claims: tuple[str, ...]
    passed: bool
    functions: frozenset[str] = frozenset()
    tokens: frozenset[str] = frozenset()
    modules: frozenset[str] = frozenset()     # every ribboncap module whose functions ran (for the reader)


@dataclass
class Judgement:
    built: dict[str, list[str]] = field(default_factory=dict)     # ID -> node ids of the tests that built it
    false_claims: list[str] = field(default_factory=list)          # one message per false claim


def _short(xs, n: int = 12) -> str:
    xs = sorted(xs)
    return ", ".join(xs[:n]) + (f", ... ({len(xs) - n} more)" if len(xs) > n else "") if xs else "none"


def _alts_text(alts: list[frozenset[str]]) -> str:
    return " or ".join(" and ".join(sorted(a)) for a in alts)


def judge(records: list[Record], known_ids: set[str], not_built: Mapping[str, str] | None = None) -> Judgement:
    """Built IDs and false claims of a session's records (see the module's docstring). not_built: {ID:
    reason} of the IDs that are not built yet (ribboncap.reporting.unmet.NOT_BUILT): a passed test that
    claims one of them is a false claim."""
    not_built = not_built or {}
    out = Judgement()
    for r in records:
        if not r.claims or not r.passed:
            continue
        bad = []
        for iid in r.claims:
            a = anchors_of(iid)
            if iid not in known_ids:
                bad.append(f"{r.nodeid}: claims {iid!r}, which is not an ID of items.toml")
            elif iid in not_built:
                bad.append(f"{r.nodeid}: claims {iid!r}, which ribboncap.reporting.unmet.NOT_BUILT lists as "
                           f"not built: {not_built[iid]}")
            elif a is None:
                bad.append(f"{r.nodeid}: claims {iid!r}, which has no anchor in "
                           f"ribboncap.reporting.anchors.ANCHORS")
            elif not touches(iid, r.functions, r.tokens):
                bad.append(f"{r.nodeid}: claims {iid!r} but did not touch its anchors ({_alts_text(a)}); "
                           f"the test called anchor functions: {_short(r.functions)}; touched tokens: "
                           f"{_short(r.tokens)}; ran functions of: {_short(r.modules)}")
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
    from ribboncap.reporting import ci_record
    figures.reset()
    ci_record.remove()
    built_file().unlink(missing_ok=True)
    touched_file().unlink(missing_ok=True)
    return _now()


def write_session(started: str, judgement: Judgement, records: list[Record]) -> None:
    built = {k: sorted(v) for k, v in sorted(judgement.built.items())}
    doc = {"started": started, "finished": _now(), "built": built, "false_claims": judgement.false_claims}
    tests = [{"nodeid": r.nodeid, "claims": list(r.claims), "passed": r.passed,
              "functions": sorted(r.functions), "tokens": sorted(r.tokens), "modules": sorted(r.modules)}
             for r in records]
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
