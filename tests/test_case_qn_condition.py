"""The checker's case c-qn-condition (../shared/cases/): references from independent transistor-level runs of
sg13g2_dfrbp_2 CLK->Q at typ and slow, at grid points of its tables, each measured twice: with Q_N carrying the same
load as Q and with Q_N open (the case's README says how they were made). CI's own sample does not hold sg13g2_dfrbp_2:
a copy of the code (tests/faultcopy.py, unpatched) with the sample ci_case active (config
[characterisation.samples.ci_case]) characterises it and writes its Liberty at typ and slow (liberty_build.liberty_file,
the product's own path), and computes its other_output figure there. Its gates are the main job's, not CI's.

- That Liberty states the load on the other output (its header comment holds deck_text.OTHER_OUTPUT_TEXT: Q and Q_N
  carrying the same load), and the README says it.
- The case's rows of the condition the header states ("same as Q") lie within max(5 %, 2 ps) of the Liberty's
  tables (known_points, the direct gate's judgement); the rows of the other condition are printed beside them.
- The figure for the other output open (other_output: runs with each output on an instance whose other output is
  open) agrees with the case's "open" rows at the same points within the same allowance, and the figure misses where
  the case's open rows miss the tables (sg13g2_dfrbp_2 at typ and slow): the main job's unmet list names it.
- The planted fault fault.q_n_open (tests/faults/q_n_open.patch: every flop deck leaves the other output open) run
  in a copy of the code at the case's points misses the "same as Q" rows, by the value it moves: its worst row moves
  past its allowance from the unpatched value, the case Liberty's own at that grid point (written from the same
  decks unpatched, and shown within the rows by test_written_liberty_meets_the_rows_of_its_condition).
- The decks: by default each instance carries the load on both outputs; with other="open" each output is measured
  on an instance whose other output's node is on the instance line and nowhere else.
A missing or garbled case file raises (known_points; tests/test_case_between_points.py garbles its files).
"""
import functools
import re
from pathlib import Path

import pytest

import faultcopy
from ribboncap.inputs import kit, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import deck_text
from ribboncap.liberty import known_points as kp
from ribboncap.liberty import other_output
from ribboncap.liberty import responses
from ribboncap.liberty import sign_check as sc
from ribboncap.liberty.liberty_writer import Table
from ribboncap.liberty.recipes import FFS

CASE = paths.SHARED_CASES / "c-qn-condition"
PATCH = paths.ROOT / "tests" / "faults" / "q_n_open.patch"
CELL = "sg13g2_dfrbp_2"
PVTS = ("typ", "slow")
# the case's column and its words for deck_text.OTHER_OUTPUT's conditions
COLUMN = "q_n_load"
CASE_WORDS = {"open": "open", "same": "same as Q"}


def _header_comment(lib_text: str) -> str:
    head = lib_text.split("*/", 1)
    assert len(head) == 2 and "/*" in head[0], "the Liberty has no header comment"
    return head[0]


def stated_condition(lib_text: str) -> str:
    """The other output's condition the Liberty's header comment states (deck_text.OTHER_OUTPUT)."""
    comment = " ".join(_header_comment(lib_text).split())
    if deck_text.OTHER_OUTPUT_TEXT in comment:
        return "same"
    raise AssertionError("the Liberty's header comment states no load on the other output")


CASE_SNIPPET = """
import json
from ribboncap.liberty import liberty_build, other_output, recipes
recipes.use_sample("ci_case")
pvt = {pvt!r}
text = liberty_build.liberty_file(pvt).read_text()
its = other_output.difference(pvt)[{cell!r}]
print(json.dumps({{"liberty": text, "open": {{k: list(v) for k, v in its.items()}}}}))
"""


@functools.cache
def case_run(pvt: str) -> dict:
    """The copy's Liberty text at the corner and its other_output items of CELL (one copy per corner, each within the
    fault-copy watchdog)."""
    got = faultcopy.run_patched(None, CASE_SNIPPET.format(pvt=pvt, cell=CELL))
    got["open"] = {k: tuple(v) for k, v in got["open"].items()}
    return got


@functools.cache
def case_liberty(pvt: str) -> Path:
    path = paths.build_dir() / "liberty" / "case_qn_condition" / f"ribboncap_spine_{pvt}_{CELL}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(case_run(pvt)["liberty"])
    return path


def _points(pvt: str, condition: str):
    pts = kp.read_delay_points(CASE / "points.csv", where={COLUMN: CASE_WORDS[condition], "corner": pvt})
    assert {p.key[0] for p in pts} == {CELL}, {p.key[0] for p in pts}
    return pts


def test_case_rows_of_both_conditions_at_both_corners():
    for pvt in PVTS:
        a, b = _points(pvt, "open"), _points(pvt, "same")
        assert len(a) == len(b) > 0
        assert sorted((p.key, p.point_s) for p in a) == sorted((p.key, p.point_s) for p in b)
    with pytest.raises(kp.KnownPointError, match="no row"):
        kp.read_delay_points(CASE / "points.csv", where={COLUMN: "loaded twice"})
    with pytest.raises(kp.KnownPointError, match="columns"):
        kp.read_delay_points(CASE / "points.csv", where={"q_load": "open"})


@pytest.mark.parametrize("pvt", PVTS)
def test_liberty_states_the_load_on_the_other_output(pvt):
    text = case_liberty(pvt).read_text()
    assert stated_condition(text) == "same" == stated_condition(ch.liberty_file(pvt).read_text())
    assert f"cell ({CELL})" in text, f"the case's Liberty lacks {CELL} at {pvt}"
    readme = " ".join((paths.ROOT / "README.md").read_text().split())
    assert "both outputs carry the table's load" in readme


@pytest.mark.parametrize("pvt", PVTS)
def test_written_liberty_meets_the_rows_of_its_condition(pvt):
    lib = case_liberty(pvt)
    cond = stated_condition(lib.read_text())
    v = kp.verdict(f"case.qn_condition.{pvt}", kp.delay_items(lib, _points(pvt, cond)))
    other = kp.verdict(f"case.qn_condition.{pvt}.other", kp.delay_items(lib, _points(pvt, "open")))
    print(v.text())
    print("not the stated condition (Q_N open), for information:", other.text())
    assert v.passed, v.text()


@pytest.mark.parametrize("pvt", PVTS)
def test_open_figure_agrees_with_the_case_and_misses(pvt):
    """The figure's runs with the other output open, at the case's points (all at the smallest transition, so in
    other_output.points), against the case's "open" rows; its written values are the Liberty's at those points; the
    figure misses (the case's open rows miss the tables), as other_output.record then lists it (gate=False)."""
    its = case_run(pvt)["open"]
    lib_items = kp.delay_items(case_liberty(pvt), _points(pvt, "open"))
    items = {}
    for p in _points(pvt, "open"):
        cell, pin, rel, table = p.key
        lab = other_output.label(cell, pin, rel, table, p.point_s)
        assert lab in its, f"{lab}: not among the figure's points"
        items[lab] = (its[lab][1], p.reference_s)
        assert its[lab][0] == pytest.approx(lib_items[p.label][0], rel=1e-5)
    v = kp.verdict(f"case.qn_condition.open_runs.{pvt}", items)
    assert v.passed, v.text()
    fig = other_output.verdict(pvt, CELL, its)
    case_open = kp.verdict("case open rows", lib_items)
    assert not case_open.passed and not fig.passed, (case_open.text(), fig.text())
    assert fig.value >= case_open.value * 0.9, (fig.text(), case_open.text())


FAULT_SNIPPET = """
import json
from ribboncap.liberty import table_walk
out = {{}}
for pvt, pts in {points!r}.items():
    res = table_walk.run_points({cell!r}, pvt, [tuple(p) for p in pts], "qn_condition_case")
    out[pvt] = [[list(pt), [[list(k), v] for k, v in meas.items()]] for pt, meas in res.items()]
print(json.dumps(out))
"""


def _copy_items(patch, pvt_points: dict) -> dict:
    """{pvt: {label of a row: (the copy's value s, reference s)}} from the copy's runs at the case's points."""
    snippet = FAULT_SNIPPET.format(cell=CELL, points={pvt: sorted({p.point_s for p in pts})
                                                      for pvt, pts in pvt_points.items()})
    got = faultcopy.run_patched(patch, snippet)
    out = {}
    for pvt, pts in pvt_points.items():
        runs = {tuple(pt): {tuple(k): v for k, v in meas} for pt, meas in got[pvt]}
        out[pvt] = {p.label: (runs[p.point_s][(p.key[1], p.key[2], p.key[3])], p.reference_s) for p in pts}
    return out


def test_planted_fault_q_n_open_misses_the_case():
    """The patched copy's runs at the case's grid points against the "same as Q" rows; the unpatched values are the
    case Liberty's at those grid points (no interpolation: the unpatched copy's own grid decks), not run again."""
    pts = {pvt: _points(pvt, "same") for pvt in PVTS}
    bad = _copy_items(PATCH, pts)
    good = {pvt: kp.delay_items(case_liberty(pvt), pts[pvt]) for pvt in PVTS}
    for pvt in PVTS:
        vg, vb = kp.verdict("unpatched", good[pvt]), kp.verdict("fault.q_n_open", bad[pvt])
        print(vg.text(), "|", vb.text())
        assert vg.passed, vg.text()
        assert not vb.passed, vb.text()
        # caught by the value it moves: the worst row's value moved past its allowance from the unpatched one
        w = vb.worst_item
        assert abs(bad[pvt][w][0] - good[pvt][w][0]) > cc.margin(good[pvt][w][0]), (w, bad[pvt][w], good[pvt][w])


# ----------------------------------------------------------------------------- the decks' other output
def _instances(deck: str, cell: str) -> dict[str, dict[str, str]]:
    """{instance name: {pin: node}} of the deck's instances of cell."""
    pins = kit.subckt_pins(cell)
    out = {}
    for line in deck.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and f[-1] == cell:
            assert len(f) == len(pins) + 2, line
            out[f[0]] = dict(zip(pins, f[1:-1]))
    return out


def _elements_on(deck: str, node: str) -> list[str]:
    return [ln for ln in deck.splitlines() if ln and ln[0] not in "*." and node in ln.split()[1:]]


def _loaded(deck: str, node: str) -> bool:
    return any(re.match(rf"C\S*\s+{re.escape(node)}\s+0\s", ln) for ln in _elements_on(deck, node))


def _loads(deck: str, node: str) -> list[str]:
    """The values of the capacitors from node to ground."""
    return [ln.split()[3] for ln in _elements_on(deck, node) if re.match(rf"C\S*\s+{re.escape(node)}\s+0\s", ln)]


def _check_same(deck: str, cell: str, want_instances: int) -> None:
    """Every instance carries one capacitor on Q and, where the cell has Q_N, the same one on Q_N."""
    spec = FFS[cell]
    inst = _instances(deck, cell)
    assert len(inst) == want_instances, (cell, sorted(inst))
    for name, nodes in inst.items():
        q = _loads(deck, nodes[spec.q])
        assert len(q) == 1, (name, q)
        if spec.qn:
            assert _loads(deck, nodes[spec.qn]) == q, f"{name}: Q_N does not carry Q's load"


def _check_open(deck: str, cell: str, want_instances: int) -> None:
    """Every instance carries a capacitor on one output, and its other output's node is on its line alone."""
    spec = FFS[cell]
    inst = _instances(deck, cell)
    assert len(inst) == want_instances, (cell, sorted(inst))
    for name, nodes in inst.items():
        outs = [nodes[spec.q]] + ([nodes[spec.qn]] if spec.qn else [])
        loaded = [n for n in outs if _loads(deck, n)]
        assert len(loaded) == 1, f"{name}: loaded outputs {loaded}"
        for n in outs:
            if n not in loaded:
                assert len(_elements_on(deck, n)) == 1, f"{name}: {n} is not open: {_elements_on(deck, n)}"


@pytest.mark.parametrize("cell", sorted(FFS))
def test_flop_decks_carry_the_stated_condition(cell):
    """Delay and clear decks: by default one instance per load, Q and Q_N carrying it (the stated condition);
    with other="open" each output on an instance of its own whose other output is open. The constraint, sign and
    response decks: Q and Q_N each carry the same load."""
    slews, loads = ch.grid("typ", cell)
    spec = FFS[cell]
    for rel in (spec.clk, spec.rst):
        d = ch.deck(cell, "typ", slews[0], [loads[0], loads[-1]], rel, settle_s=1e-9)
        _check_same(d, cell, 2)
        op = ch.deck(cell, "typ", slews[0], [loads[0], loads[-1]], rel, settle_s=1e-9, other="open")
        _check_open(op, cell, 4 if spec.qn else 2)
        inst = _instances(op, cell)
        assert all(_loads(op, inst[f"X{k}"][spec.q]) for k in range(2))
        if spec.qn:
            assert all(_loads(op, inst[f"XN{k}"][spec.qn]) for k in range(2))
        with pytest.raises(ch.CharError):
            ch.deck(cell, "typ", slews[0], [loads[0]], rel, settle_s=1e-9, other="loaded twice")
    for arc in cs.arcs_of(cell):
        s_con, s_rel = ca.check_point("typ", arc)
        text, _ = cs.deck(cell, arc, "typ", s_con, s_rel, 0.2e-9)
        _check_same(text, cell, 1)
        sign = sc.deck(sc.plan(cell, arc, "typ", sc.settled_offset(cell, arc, "typ"), "ref"))
        _check_same(sign, cell, 1)
    sense, _ = responses.sense_ff_deck(cell, "typ")
    _check_same(sense, cell, 1)


def test_other_output_figure_worst_in_both_orders(monkeypatch):
    """other_output.items and verdict on made-up tables whose corners all differ: the worst item with the runs in
    both orders; a run just past and just inside the allowance on both sides; a missing table or an off-grid point
    raises; record() lists the one cell that misses and not the one that meets (figures captured, not written)."""
    tab = Table([1e-11, 2e-11], [1e-15, 2e-15], [[100e-12, 110e-12], [120e-12, 130e-12]])
    key = ("Q", "CLK", "cell_rise")
    pts = [(1e-11, 1e-15), (2e-11, 2e-15)]
    vals = {pts[0]: 100e-12 - 1e-12, pts[1]: 130e-12 + 7.5e-12}
    for order in (pts, pts[::-1]):
        its = other_output.items(CELL, {key: tab}, {pt: {key: vals[pt]} for pt in order})
        v = other_output.verdict("typ", CELL, its)
        assert v.worst_item.endswith("@0.02ns,2fF") and v.value == pytest.approx(7.5 / (0.05 * 137.5))
        assert not v.passed
    for f, passed in ((1.02, False), (0.98, True), (-1.02, False), (-0.98, True)):
        run = 100e-12 / (1 + 0.05 * f)                 # the written 100 ps above (f > 0) or below the run
        v = other_output.verdict("typ", CELL, other_output.items(CELL, {key: tab}, {pts[0]: {key: run}}))
        assert v.value == pytest.approx(abs(f), rel=1e-9) and v.passed is passed
    with pytest.raises(KeyError):
        other_output.items(CELL, {key: tab, ("Q", "CLK", "cell_fall"): tab}, {pts[0]: {key: 1e-10}})
    with pytest.raises(ValueError):
        other_output.items(CELL, {key: tab}, {(1.5e-11, 1e-15): {key: 1e-10}})
    good = other_output.items("sg13g2_dfrbp_1", {key: tab}, {pts[0]: {key: 100e-12 / (1 + 0.05 * 0.98)}})
    bad = other_output.items(CELL, {key: tab}, {pts[0]: {key: 100e-12 / (1 - 0.05 * 1.02)}})
    got = {}
    monkeypatch.setattr(other_output, "difference", lambda pvt: {"sg13g2_dfrbp_1": good, CELL: bad})
    monkeypatch.setattr(other_output.figures, "record", lambda fid, v, cmd, gate: got.update({fid: (v.passed, gate)}))
    out = other_output.record("typ")
    assert got == {f"liberty.other_output_open.sg13g2_dfrbp_1@typ": (True, False),
                   f"liberty.other_output_open.{CELL}@typ": (False, False)}
    lines = "\n".join(other_output.report_lines("typ", out))
    assert "(on the unmet list)" in lines and lines.count("(on the unmet list)") == 1
