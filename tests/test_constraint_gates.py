"""The constraint arcs' gates at every corner of CI's sample (config [characterisation.samples.ci.constraints]):
kit median, direct ngspice at the gate's points and at every other grid-cell midpoint, the sign check, and the list of
named misses (ribboncap.liberty.constraint_check), each present and passed; the report's line per pair of
tables: whether a swap of the two is caught, moves no value past the allowance, or is not caught (ribboncap.liberty.
swap_check; an unseen pair is recorded as an unmet figure). Also: the sign check on planted
wrong values (a wrong sign, a factor of 2, setup and hold swapped, rise and fall swapped), each run in ngspice;
the committed small sample Liberty (sg13g2_dfrbp_1 with every constraint arc, and inv_1, buf_4 and nand2_1
at typ, written by characterise.write_sample with the main job's recipe on those cells) read by OpenSTA and
Yosys, and its tables set beside the ones this run wrote at typ, every arc CI's sample characterises there;
and the named-miss path (config [characterisation.constraint_misses]) in a copy of the code: a planted miss
named, the same miss not named, and a named arc that passes."""
from __future__ import annotations

import json
import pickle

import pytest

import faultcopy

from ribboncap.inputs import liberty_io, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import constraint_report, libcompare, liberty_writer, swap_check, yosys_map
from ribboncap.liberty.liberty_writer import Table

CELL = "sg13g2_dfrbp_1"
# record_all's verdicts and per-arc results of each corner test_constraint_gates_pass judged in this session
_RECORDED: dict[str, cc.Recorded] = {}
SAMPLE_LIB = paths.ROOT / "tests" / "cases" / "ribboncap_sample_typ_dfrbp_1.lib"


@pytest.mark.parametrize("pvt", ["typ", "slow", "fast"])
@pytest.mark.builds("accuracy.lib_direct_worst")
def test_constraint_gates_pass(pvt):
    """Every gate of the corner is judged and passes whenever an arc is written (check.constraint_misses
    always); the report gives every pair of tables its swap line, and at least one pair's swap at the corner is
    caught."""
    arcs = cs.sample_arcs(pvt)
    assert arcs, f"CI's sample names no constraint arc at {pvt}"
    rec = cc.record_all(pvt, "pytest tests/test_constraint_gates.py")
    _RECORDED[pvt] = rec
    v = rec.verdicts
    named = ch.named_misses()
    written = [n for n in (ch.constraint_key(c, a, pvt) for c, al in arcs.items() for a in al) if n not in named]
    ids = [f"{g}.{pvt}" for g in cc.GATE_IDS] if written else [f"check.constraint_misses.{pvt}"]
    assert f"check.constraint_misses.{pvt}" in ids
    for fid in ids:
        assert fid in v, f"{fid}: not judged at {pvt} ({len(written)} arcs written)"
        assert v[fid].passed, v[fid].text() + " " + str(v[fid].detail)
    pairs = swap_check.record(pvt, "pytest tests/test_constraint_gates.py")
    lines = constraint_report.report_lines(pvt, rec.results, pairs)
    assert pairs, f"no pair of constraint tables at {pvt}"
    swap_lines = [ln for ln in lines if any(s in ln for s in (": a swap is caught: ", ": a swap moves no value past ",
                                                                 ": NOT caught: "))]
    print("\n".join(swap_lines))
    assert swap_lines == [f"- {p.line()}" for p in pairs]
    assert any(p.state == "caught" for p in pairs), "no pair's swap is caught: " + "; ".join(p.line() for p in pairs)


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
    """The sample's constraint tables against the ones this run wrote at typ (the direct gate's allowance),
    every arc CI's sample characterises at typ (both must hold each)."""
    arcs = cs.sample_arcs("typ")
    assert arcs, "CI's sample characterises no constraint arc at typ"
    want = [cc.key_of(c, a) for c, al in arcs.items() for a in al]
    lib = liberty_io.parse_file(SAMPLE_LIB)
    sample = cc.read_constraints(lib, sorted(arcs), liberty_io.read_header(lib))
    assert len(cc.read_constraints(lib, [CELL], liberty_io.read_header(lib))) == 9, f"every arc of {CELL}"
    run_lib = liberty_io.parse_file(ch.liberty_file("typ"))
    fresh = cc.read_constraints(run_lib, sorted(arcs), liberty_io.read_header(run_lib))
    lacking = [k for k in want if k not in sample]
    assert not lacking, f"arcs of CI's sample at typ missing from the committed sample: {lacking}"
    lacking = [k for k in want if k not in fresh]
    assert not lacking, f"arcs of CI's sample at typ missing from this run's Liberty: {lacking}"
    items = {}
    for k in want:
        t, f = sample[k], fresh[k]
        assert t.index_1 == pytest.approx(f.index_1) and t.index_2 == pytest.approx(f.index_2)
        for i, row in enumerate(t.values):
            for j, val in enumerate(row):
                items[f"{k}[{i}][{j}]"] = (val, f.values[i][j])
    v = libcompare.direct_gate("sample_vs_run", items)
    assert v.passed, v.text()


# ----------------------------------------------------------------------------- the named-miss path
# A copy of the code (tests/faultcopy.py) with its config's [characterisation.constraint_misses] written by the
# snippet before anything reads it. The copy characterises and simulates nothing: its grid, pin-capacitance and
# constraint tables, the direct searches and the sign checks are this session's (pickled), and its ngspice
# runner raises. It runs the product's record_all, writes its Liberty and prints the unmet list.
MISS_PVT = "slow"                                  # CI's sample writes setup_rising and hold_rising at slow
MISS_ARC = ("setup_rising", "rise_constraint")     # planted as a miss: its table doubled
PASS_ARC = ("hold_rising", "rise_constraint")

NAMED_SNIPPET = """
import json, pathlib, pickle
cfg = pathlib.Path("config/study.toml")
text = cfg.read_text()
head = "[characterisation.constraint_misses]\\n"
if text.count(head) != 1:
    raise SystemExit("the copy's config has not one [characterisation.constraint_misses] table")
cfg.write_text(text.replace(head, head + {named!r}))
from ribboncap.decks import ngspice
from ribboncap.inputs import liberty_io
from ribboncap.liberty import characterise as ch, constraint_check as cc, constraints as cs
from ribboncap.liberty import constraint_tables, pin_capacitance, table_walk
from ribboncap.reporting import unmet


def no_run(*a, **k):
    raise SystemExit("the copy ran ngspice")


ngspice.run_deck = no_run
data = pickle.loads(open({path!r}, "rb").read())
table_walk.tables = lambda pvt: data["tables"]
pin_capacitance.pin_caps = lambda pvt: data["pin_caps"]
constraint_tables.tables = lambda pvt: data["ctables"]
constraint_tables.direct = lambda pvt, which, crit="pushout": data["direct"][(which, crit)]


def sign_run(cell, arc, pvt, v):
    r = data["sign"][(cell, arc.name)]
    if r.value != v:
        raise SystemExit(f"{{cell}} {{arc.name}}: asked at {{v!r}}, the session's sign check ran at {{r.value!r}}")
    return r


cc.sign_run = sign_run
v = cc.record_all({pvt!r}, "tests/test_constraint_gates.py named-miss copy").verdicts
lib = liberty_io.parse_file(ch.liberty_file({pvt!r}))
written = cc.read_constraints(lib, sorted(cs.sample_arcs({pvt!r})), liberty_io.read_header(lib))
print(json.dumps({{"verdicts": {{k: [x.passed, {{i: str(d[-1]) for i, d in x.detail.items()}}] for k, x in v.items()}},
                  "written": ["/".join(k) for k in written], "unmet": unmet.rows(), "named": ch.named_misses()}}))
"""


def _writer_ctabs(ctabs: dict) -> dict:
    """constraints.tables' {cell: {arc: Table}} as characterise.build_library takes them."""
    return {c: {(a.pin, a.timing_type, a.related, a.table): t for a, t in per.items()} for c, per in ctabs.items()}


def _sign(cell: str, arc: cs.Arc, pvt: str, v: float) -> cc.SignResult:
    """record_all's own sign run when test_constraint_gates_pass judged this arc on the same value in this
    session (its returned results), else a fresh one."""
    rec = _RECORDED.get(pvt)
    r = rec.results.get(ch.constraint_key(cell, arc, pvt)) if rec is not None else None
    if r is not None and r.sign.value == v:
        return r.sign
    return cc.sign_run(cell, arc, pvt, v)


_NAMED_DATA: dict[bool, bytes] = {}


def _named_data(plant: bool) -> bytes:
    """This session's tables at MISS_PVT (with plant, MISS_ARC's constraint table doubled), its direct searches,
    and the sign check of each arc's value as the copy will read it back from its candidate Liberty."""
    if plant in _NAMED_DATA:
        return _NAMED_DATA[plant]
    pvt = MISS_PVT
    ctabs = cs.tables(pvt)
    if plant:
        arc = _arc(*MISS_ARC)
        t = ctabs[CELL][arc]
        doubled = Table(list(t.index_1), list(t.index_2), [[2 * x for x in row] for row in t.values])
        ctabs = {c: {a: (doubled if (c, a) == (CELL, arc) else tab) for a, tab in per.items()}
                 for c, per in ctabs.items()}
    lib = liberty_io.parse_text(liberty_writer.text(
        ch.build_library(pvt, ch.tables(pvt), ch.pin_caps(pvt), _writer_ctabs(ctabs))))
    tabs = cc.read_constraints(lib, sorted(ctabs), liberty_io.read_header(lib))
    sign = {}
    for c, per in ctabs.items():
        for a in per:
            s_con, s_rel = cs.check_point(pvt, a)
            sign[(c, a.name)] = _sign(c, a, pvt, cc.value_at(tabs[cc.key_of(c, a)], s_con, s_rel))
    _NAMED_DATA[plant] = pickle.dumps({
        "tables": ch.tables(pvt), "pin_caps": ch.pin_caps(pvt), "ctables": ctabs, "sign": sign,
        "direct": {(w, k): cs.direct(pvt, w, k) for w, k in (("gate", "pushout"), ("fixed", "pushout"),
                                                              ("midpoints", "pushout"), ("gate", "capture"))}})
    return _NAMED_DATA[plant]


def _named_run(plant: bool, named: dict[str, str], tmp_path) -> dict:
    path = tmp_path / "named.pickle"
    path.write_bytes(_named_data(plant))
    lines = "".join(f"{json.dumps(k)} = {json.dumps(r)}\n" for k, r in named.items())
    out = faultcopy.run_patched(None, NAMED_SNIPPET.format(named=lines, path=str(path), pvt=MISS_PVT))
    assert out["named"] == named, "the copy's config does not name the arcs the test wrote there"
    return out


def _key(tt_table: tuple[str, str]) -> str:
    return ch.constraint_key(CELL, _arc(*tt_table), MISS_PVT)


def test_named_miss_is_left_out_and_listed(tmp_path):
    """An arc that misses (its table doubled), named with its reason: check.constraint_misses and the written
    arcs' gates pass, the arc is left out of the written Liberty, and the unmet list gives its error."""
    miss = _key(MISS_ARC)
    out = _named_run(True, {miss: "planted: the table doubled"}, tmp_path)
    v = out["verdicts"]
    for g in cc.GATE_IDS:
        assert v[f"{g}.{MISS_PVT}"][0], (g, v[f"{g}.{MISS_PVT}"])
    arc = _arc(*MISS_ARC)
    written = set(out["written"])
    assert "/".join(cc.key_of(CELL, arc)) not in written
    others = ["/".join(cc.key_of(c, a)) for c, al in cs.sample_arcs(MISS_PVT).items() for a in al if a != arc]
    assert others and all(k in written for k in others)
    rows = [r for r in out["unmet"] if f"liberty.constraint_miss.{miss}" in r]
    assert len(rows) == 1, out["unmet"]
    assert "planted: the table doubled" in rows[0] and "kit median" in rows[0] and "direct worst" in rows[0], rows[0]


def test_unnamed_miss_fails_the_named_check(tmp_path):
    miss = _key(MISS_ARC)
    v = _named_run(True, {}, tmp_path)["verdicts"][f"check.constraint_misses.{MISS_PVT}"]
    assert not v[0] and list(v[1]) == [miss] and v[1][miss].startswith("misses, not named"), v


def test_named_arc_that_passes_fails_the_named_check(tmp_path):
    ok = _key(PASS_ARC)
    out = _named_run(False, {ok: "named, but it passes"}, tmp_path)
    v = out["verdicts"][f"check.constraint_misses.{MISS_PVT}"]
    assert not v[0] and v[1] == {ok: "named as a miss, now passes"}, v
