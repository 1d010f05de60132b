"""Planted Liberty faults (tests/faults/*.patch), each applied to a copy of the code (tests/faultcopy.py)
and caught by the value it moves on the arc where it applies; the unpatched copy, run the same way,
passes the same check.

- Swaps (ribboncap.liberty.swap_check names the pairs): fault.rise_fall_swapped (rise_constraint and
  fall_constraint of every setup_rising and hold_rising arc), fault.setup_hold_swapped (setup_rising's
  tables written as hold_rising's and the reverse), fault.recovery_removal_swapped and
  fault.mpw_high_low_swapped (the CLK min_pulse_width high and low pulses), each at every corner where CI's
  sample characterises both tables of its pairs. Each pair the patch swaps is read back from the patched
  copy's Liberty. The direct gates (the searches on the kit's netlist at the gate's points, the fixed points and
  every other grid-cell midpoint) pass on the unpatched copy's tables and fail on the pair read back exactly where
  swap_check says they catch it; a pair they do not catch but the sign check's point does is run through the sign
  check (ngspice on the kit's netlist), which fails on the slot the swap moves past its margin and passes on the
  unpatched value; a pair caught by neither is printed with its line (a swap moving no value past the allowance,
  or one that no check sees, which swap_check.record puts on the unmet list). At each corner at least one pair of
  each patch is caught.
- fault.unit_x1000: the writer writes setup_rising's rise_constraint 1000 times too large. Caught by the
  direct gate (the searches at the gate's points on the kit's netlist) on the table read back.
- fault.timing_sense: the writer writes the clear arcs negative_unate. Caught by the simulated response
  (libcompare.check_responses) on the Liberty read back.
- fault.length_doubled: the netlist copy the characterisation reads doubles XN8's length in
  sg13g2_dfrbp_1 (the nmos of the master latch inverter). The copy's setup_rising rise_constraint search at
  the check point (its netlist copy) is caught by the direct gate's allowance against the same search on
  the kit's netlist.

The writer faults take a corner's Library as this session characterised it (pickled): the copy only writes
it. CI's sample writes setup_rising and hold_rising at slow and fast, setup_rising, recovery_rising,
removal_rising and min_pulse_width at typ, so the faults on those arcs are judged there; length_doubled at slow.
The swap classification itself is tested on made-up tables and searches, each in both orders.
"""
from __future__ import annotations

import pytest

import faultcopy
from ribboncap.acceptance import gates
from ribboncap.inputs import liberty_io, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import libcompare, swap_check
from ribboncap.liberty.liberty_writer import Table

FAULTS = paths.ROOT / "tests" / "faults"
CELL = "sg13g2_dfrbp_1"
PVT = "typ"

SEARCH_SNIPPET = """
import json
from ribboncap.liberty import constraints as cs
arc = cs.Arc({tt!r}, {table!r}, "D", "CLK")
r = cs.search({cell!r}, arc, {pvt!r}, {s_con!r}, {s_rel!r}, "pushout", "copy", "grid", {seed!r})
print(json.dumps({{"value": r.value}}))
"""


def _arc(tt: str, table: str) -> cs.Arc:
    return next(a for a in cs.arcs_of(CELL) if a.timing_type == tt and a.table == table)


@pytest.mark.parametrize("name", ["rise_fall_swapped", "unit_x1000", "timing_sense", "length_doubled",
                                  "setup_hold_swapped", "recovery_removal_swapped", "mpw_high_low_swapped"])
def test_patch_header_states_deliberate_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().splitlines()[0] == f"deliberate test bug: fault.{name}."


def written(name: str, pvt: str, tmp_path) -> tuple[str, str]:
    """(unpatched text, patched text) of a corner's Library (as this session characterised it) written by
    the copy without and with the patch."""
    lib = ch.library(pvt)
    if pvt not in _UNPATCHED:               # the same Library each time: the unpatched copy writes it once
        _UNPATCHED[pvt] = faultcopy.write_library(None, lib, tmp_path)
    return _UNPATCHED[pvt], faultcopy.write_library(FAULTS / f"{name}.patch", lib, tmp_path)


_UNPATCHED: dict[str, str] = {}


def _read(text: str, pvt: str | None = None):
    """The constraint tables read back; with a corner, of every cell of its sample."""
    lib = liberty_io.parse_text(text)
    cells = [CELL] if pvt is None else sorted(cs.sample_arcs(pvt))
    return cc.read_constraints(lib, cells, liberty_io.read_header(lib))


# patch -> the swap_check kind of the pairs it swaps; the corners: where CI's sample characterises both tables
SWAPS = {"rise_fall_swapped": "rise_fall", "setup_hold_swapped": "setup_hold",
         "recovery_removal_swapped": "recovery_removal", "mpw_high_low_swapped": "mpw_high_low"}
SWAP_RUNS = [("rise_fall_swapped", "typ"), ("rise_fall_swapped", "slow"), ("rise_fall_swapped", "fast"),
             ("setup_hold_swapped", "slow"),
             ("setup_hold_swapped", "fast"), ("recovery_removal_swapped", "typ"), ("mpw_high_low_swapped", "typ")]


def _sample_kinds() -> set[tuple[str, str]]:
    """(kind, corner) of every swap_check pair whose two tables CI's sample characterises at a corner."""
    out = set()
    for pvt in ch.corners():
        for cell, arcs in cs.sample_arcs(pvt).items():
            for kind, _, ma, mb in swap_check.PAIRS:
                if swap_check.arc_of(cell, ma) in arcs and swap_check.arc_of(cell, mb) in arcs:
                    out.add((kind, pvt))
    return out


def test_swap_runs_cover_every_pair_of_the_sample():
    assert {(SWAPS[n], pvt) for n, pvt in SWAP_RUNS} == _sample_kinds()
    assert set(SWAPS.values()) == set(swap_check.KINDS)


def _sign(cell: str, arc: cs.Arc, pvt: str, v: float) -> cc.SignResult:
    """The sign check of a value: cc.sign_run, whose sign_check.check runs once per process for the same
    arguments (a value record_all judged in this session is not run again)."""
    return cc.sign_run(cell, arc, pvt, v)


def _direct_verdict(name: str, tabs: dict, runs: dict, keys: tuple) -> gates.Verdict:
    """The direct gate on the given tables at every point of runs (swap_check.direct_runs: the gate's points, the
    fixed points and every other grid-cell midpoint) of the tables given by keys."""
    mine = {r: s for r, s in runs.items() if cc.key_of(r[0], r[1]) in keys}
    items = {}
    for k, per in cc.direct_items({k: tabs[k] for k in keys}, mine).items():
        items.update({f"{k[2]} {k[4]}@{pt}": x for pt, x in per.items()})
    assert {k for k in keys} == {cc.key_of(r[0], r[1]) for r in mine}, "a table of the pair has no direct search"
    return libcompare.direct_gate(name, items)


def _arc_of_key(k: tuple) -> cs.Arc:
    return next(a for a in cs.arcs_of(k[0]) if cc.key_of(k[0], a) == k)


def judge_swap(name: str, pvt: str, good_text: str, bad_text: str) -> tuple[list, list[str]]:
    """Every pair the patch swaps at the corner: (pairs caught, lines of the pairs not caught). Asserts that the
    patch moved exactly the pairs' tables; that the direct gates (the gate's points, the fixed points and every
    other grid-cell midpoint: swap_check.direct_runs) fail on a pair read back exactly where swap_check says
    they catch it and pass on the unpatched copy's tables; and, for a pair caught at the sign check's point
    only, that the sign check (ngspice) fails on the slot the swap moves past its margin."""
    good, bad = _read(good_text, pvt), _read(bad_text, pvt)
    runs = swap_check.direct_runs(pvt)
    pairs = swap_check.corner_pairs(good, pvt, runs, (SWAPS[name],))
    assert pairs, f"no pair of {SWAPS[name]} at {pvt}"
    moved = {k for p in pairs for k in p.keys}
    assert set(bad) == set(good)
    for p in pairs:
        ka, kb = p.keys
        assert bad[ka] == good[kb] and bad[kb] == good[ka], f"{p.label}: not swapped as the patch says"
    assert all(bad[k] == good[k] for k in good if k not in moved), "the patch moved a table of no pair"
    caught, not_caught = [], []
    for p in pairs:
        assert _direct_verdict("unpatched", good, runs, p.keys).passed
        v = _direct_verdict(f"fault.{name}", bad, runs, p.keys)
        assert v.passed is not p.visible_at("direct"), (p.line(), v.text())
        if p.visible_at("direct"):
            caught.append((p, "direct gates", v.text()))
        elif p.visible_at("sign"):
            sp = next(x for x in p.points if x.check == "sign")
            # slot A (first) is written B: judged within margin(B); slot B within margin(A)
            k = p.keys[0] if cc.margin(sp.second) <= cc.margin(sp.first) else p.keys[1]
            arc = _arc_of_key(k)
            s_con, s_rel = cs.check_point(pvt, arc)
            g, b = cc.value_at(good[k], s_con, s_rel), cc.value_at(bad[k], s_con, s_rel)
            assert abs(g - b) > cc.margin(b)
            assert _sign(k[0], arc, pvt, g).ok
            r = cc.sign_run(k[0], arc, pvt, b)
            assert not r.ok, (p.line(), r)
            caught.append((p, "sign check", f"{arc.name} at {b * 1e12:.1f} ps"))
        else:
            assert p.state in ("within", "unseen") and p.line().startswith(f"{p.cell} {p.label}: ")
            not_caught.append(p.line())
    assert len(caught) + len(not_caught) == len(pairs)
    return caught, not_caught


def _swap_test(name: str, pvt: str, tmp_path) -> None:
    caught, not_caught = judge_swap(name, pvt, *written(name, pvt, tmp_path))
    print(f"fault.{name} at {pvt}: caught " + "; ".join(f"{p.cell} {p.label} by the {how} ({t})"
                                                        for p, how, t in caught))
    for line in not_caught:
        print(f"fault.{name} at {pvt}: {line}")
    assert caught, f"fault.{name} at {pvt}: no pair it swaps is caught: " + "; ".join(not_caught)


@pytest.mark.parametrize("pvt", ["typ", "slow", "fast"])
@pytest.mark.builds("fault.rise_fall_swapped")
def test_rise_fall_swapped_caught(pvt, tmp_path):
    _swap_test("rise_fall_swapped", pvt, tmp_path)


@pytest.mark.parametrize("name,pvt", [r for r in SWAP_RUNS if r[0] != "rise_fall_swapped"])
def test_swap_caught(name, pvt, tmp_path):
    _swap_test(name, pvt, tmp_path)


@pytest.mark.builds("fault.unit_x1000")
def test_unit_x1000_caught_by_the_direct_gate(tmp_path):
    pvt = "slow"                       # CI's sample writes setup_rising at slow
    arc = _arc("setup_rising", "rise_constraint")
    runs = {k: r for k, r in cs.direct(pvt, "gate").items() if k[0] == CELL and k[1] == arc}
    assert len(runs) == 2
    for text, passes in zip(written("unit_x1000", pvt, tmp_path), (True, False)):
        items = cc.direct_items(_read(text), runs)[cc.key_of(CELL, arc)]
        v = libcompare.direct_gate("fault.unit_x1000", items)
        assert v.passed == passes, v.text()


@pytest.mark.builds("fault.timing_sense")
def test_timing_sense_caught_by_the_simulated_response(tmp_path):
    for name, text in zip((None, "timing_sense"), written("timing_sense", PVT, tmp_path)):
        p = tmp_path / f"{name}.lib"
        p.write_text(text)
        bad = libcompare.check_responses(PVT, p)
        if name is None:
            assert bad == []
        else:
            assert bad and all("RESET_B" in b for b in bad), bad


@pytest.mark.builds("fault.length_doubled")
def test_length_doubled_caught_by_the_direct_gate():
    pvt = "slow"
    arc = _arc("setup_rising", "rise_constraint")
    s_con, s_rel = cs.check_point(pvt, arc)
    kit_run = cs.search(CELL, arc, pvt, s_con, s_rel, "pushout", "kit", "fault_check")
    snippet = SEARCH_SNIPPET.format(tt=arc.timing_type, table=arc.table, cell=CELL, pvt=pvt, s_con=s_con,
                                    s_rel=s_rel, seed=kit_run.value)
    for patch, passes in ((None, True), (FAULTS / "length_doubled.patch", False)):
        got = faultcopy.run_patched(patch, snippet)["value"]
        v = libcompare.direct_gate("fault.length_doubled", {"setup rise at the check point": (got, kit_run.value)})
        assert v.passed == passes, (patch, got, kit_run.value, v.text())


# ----------------------------------------------------------------------------- the classification, made up
PS = 1e-12
IDX = [10 * PS, 100 * PS]
P0, P1 = (IDX[0], IDX[0]), (IDX[1], IDX[0])      # index_1's first and last point
KA = ("cell", "D", "setup_rising", "CLK", "rise_constraint")
KB = ("cell", "D", "setup_rising", "CLK", "fall_constraint")


def _tab(v0: float, v1: float) -> Table:
    """v0 at index_1's first point, v1 at its last (s), flat along index_2."""
    return Table(list(IDX), list(IDX), [[v0, v0], [v1, v1]])


def _own(t: Table, pts: list) -> dict:
    """Direct values equal to the table's own at the points (a table that meets its gate exactly)."""
    return {p: cc.value_at(t, *p) for p in pts}


def _both(first: Table, second: Table, sign: tuple, direct_first: dict, direct_second: dict):
    """The pair compared in both orders."""
    return (swap_check.compare("k", "cell", "A / B", (KA, KB), first, second, sign, direct_first, direct_second),
            swap_check.compare("k", "cell", "B / A", (KB, KA), second, first, sign, direct_second, direct_first))


def _at(pc, check: str, point: tuple):
    return next(p for p in pc.points if p.check == check and p.point == point)


def test_pair_judged_by_the_smaller_margin_where_both_slots_are_judged():
    big, small = 100 * PS, 95.1 * PS
    d = big - small
    assert cc.margin(small) < d <= cc.margin(big), "the made-up values must lie between the two margins"
    a, b = _tab(big, big), _tab(small, small)
    for pc in _both(a, b, P0, _own(a, [P1]), _own(b, [P1])):
        assert pc.visible_at("sign") and pc.visible_at("direct") and pc.state == "caught"
        for p in pc.points:
            assert p.most().allowance == pytest.approx(cc.margin(small)) and p.diff == pytest.approx(d)
            assert p.most().ratio == pytest.approx(d / cc.margin(small))
        assert ": a swap is caught: at the sign check's point 0.01,0.01 ns " in pc.line()


def test_direct_point_of_one_table_judged_by_its_own_search():
    """A point only one slot is judged at: that slot, written the other table's value, against its own search."""
    big, small = 100 * PS, 95.1 * PS
    a, b = _tab(big, big), _tab(big, small)          # equal at P0 (the sign point), apart at P1
    assert cc.margin(small) < big - small <= cc.margin(big)
    for pc in _both(a, b, P0, _own(a, [P1]), {}):    # P1 judges A's slot (search 100 ps): margin(big)
        assert not _at(pc, "direct", P1).visible and not pc.visible
        assert _at(pc, "direct", P1).most().allowance == pytest.approx(cc.margin(big))
        assert pc.state == "unseen"                  # they differ past min(margin) at P1: nothing sees it
    for pc in _both(a, b, P0, {}, _own(b, [P1])):    # P1 judges B's slot (search 95.1 ps): margin(small)
        assert _at(pc, "direct", P1).visible and pc.visible_at("direct") and not pc.visible_at("sign")
        assert _at(pc, "direct", P1).most().allowance == pytest.approx(cc.margin(small))


@pytest.mark.parametrize("search_ps,caught", [(100.0, False), (101.5, True), (98.5, False)])
def test_direct_point_judged_against_the_search_not_the_table(search_ps, caught):
    """Tables 100 and 96 ps apart by 4 ps (within both margins): the swap writes 96 ps in A's slot. With A's search
    at 101.5 ps (A's table within its allowance of it) the written 96 ps lies 5.5 ps off, past margin(101.5 ps) =
    5.08 ps: caught; at 100 or 98.5 ps it is not."""
    a, b = _tab(100 * PS, 100 * PS), _tab(96 * PS, 96 * PS)
    r = search_ps * PS
    assert abs(100 * PS - r) <= cc.margin(r)
    for pc in _both(a, b, P0, {P1: r}, {}):
        assert _at(pc, "direct", P1).visible is caught
        assert pc.state == ("caught" if caught else "within")


def _tab3(v: list[float]) -> Table:
    """A table on index_1 10, 100, 1000 ps (values v there, flat along index_2 10, 100 ps)."""
    return Table([10 * PS, 100 * PS, 1000 * PS], list(IDX), [[x, x] for x in v])


def test_pair_past_the_allowance_where_no_check_looks_is_unseen():
    """The two tables differ by 30 ps at index_1 1000 ps only; the checks look at 10 and 100 ps: not caught, and
    the spread counts the two grid points at 1000 ps and the midpoint of the last interval."""
    a, b = _tab3([50 * PS, 50 * PS, 50 * PS]), _tab3([50 * PS, 50 * PS, 80 * PS])
    for pc in _both(a, b, P0, _own(a, [P1]), _own(b, [P1])):
        assert not pc.visible and pc.state == "unseen"
        assert pc.spread.points == 3 * 2 + 2 * 1 and pc.spread.past == 3
        assert pc.spread.worst_diff == pytest.approx(30 * PS)
        assert pc.spread.worst_ratio == pytest.approx(30 * PS / cc.margin(50 * PS))
        assert pc.spread.worst_point[0] == pytest.approx(1000 * PS)
        assert ": NOT caught: the two tables differ by more than the allowance at 3 of the 8 " in pc.line()
        assert pc.figure_id("typ").startswith("liberty.swap_unseen.cell/D/setup_rising.")


def test_pair_within_the_allowance_everywhere():
    a, b = _tab(10 * PS, 10 * PS), _tab(9 * PS, 8.5 * PS)     # 1 ps at P0, 1.5 ps at P1; margins 2 ps
    for pc in _both(a, b, P0, _own(a, [P0, P1]), _own(b, [P0, P1])):
        assert not pc.visible and pc.state == "within" and pc.spread.past == 0
        assert pc.spread.worst_diff == pytest.approx(1.5 * PS)
        assert pc.line().startswith("cell ") and "a swap moves no value past the allowance: the two tables differ by " \
            "at most 1.50 ps, 0.75 x the smaller allowance, over all 5 grid points and grid-cell midpoints" in pc.line()


def test_visible_pair_gives_the_point_most_past_its_allowance():
    a, b = _tab(100 * PS, 100 * PS), _tab(80 * PS, 94 * PS)   # 20 ps at P0 (4 ps allowed), 6 ps at P1
    for pc in _both(a, b, P1, _own(a, [P0, P1]), _own(b, [P0, P1])):
        m = pc.most()
        assert m.point == P0 and m.check == "direct" and m.diff == pytest.approx(20 * PS)
        assert m.most().allowance == pytest.approx(cc.margin(80 * PS))
        assert pc.visible_at("sign") and pc.visible_at("direct")


class _Found:
    def __init__(self, value: float):
        self.value = value


def test_corner_pairs_only_where_both_tables_are_given():
    pvt = "slow"
    arcs = {(a.timing_type, a.table, a.pin): a for a in cs.arcs_of(CELL)}
    i1, i2 = cs.index_grid(pvt, arcs[("setup_rising", "rise_constraint", "D")])

    def flat(v):
        return Table(list(i1), list(i2), [[v] * len(i2) for _ in i1])
    given = {("setup_rising", "rise_constraint", "D"): 100 * PS, ("setup_rising", "fall_constraint", "D"): 100 * PS,
             ("hold_rising", "rise_constraint", "D"): -40 * PS}
    tabs = {cc.key_of(CELL, arcs[m]): flat(v) for m, v in given.items()}
    mid = (i1[1], i2[1])
    runs = {(CELL, arcs[m], mid): _Found(v) for m, v in given.items()}
    pairs = swap_check.corner_pairs(tabs, pvt, runs)
    assert [p.label for p in pairs] == ["setup_rising rise_constraint / fall_constraint",
                                        "setup_rising / hold_rising rise_constraint"]
    assert pairs[0].state == "within" and "differ by at most 0.00 ps" in pairs[0].line()
    assert pairs[1].state == "caught" and "setup_rising rise_constraint would hold -40.00 ps against 100.00 ps, " \
        "70.00 x its allowance of 2.00 ps" in pairs[1].line()
    del runs[(CELL, arcs[("hold_rising", "rise_constraint", "D")], mid)]
    with pytest.raises(swap_check.SwapCheckError, match="no direct search"):
        swap_check.corner_pairs(tabs, pvt, runs)


def test_unseen_pair_recorded_as_an_unmet_figure(monkeypatch):
    """swap_check.record records each unseen pair (and only those) as a figure to reach, not a gate."""
    a, b = _tab3([50 * PS, 50 * PS, 50 * PS]), _tab3([50 * PS, 50 * PS, 80 * PS])
    unseen = swap_check.compare("k", "cell", "A / B", (KA, KB), a, b, P0, _own(a, [P1]), _own(b, [P1]))
    caught = swap_check.compare("k", "cell", "A / B", (KA, KB), a, b, P0, {(1000 * PS, 10 * PS): 50 * PS}, {})
    assert (unseen.state, caught.state) == ("unseen", "caught")
    got = {}
    monkeypatch.setattr(swap_check, "corner_pairs", lambda tabs, pvt, runs: [unseen, caught])
    monkeypatch.setattr(swap_check.cc, "ours", lambda pvt: {})
    monkeypatch.setattr(swap_check, "direct_runs", lambda pvt: {})
    monkeypatch.setattr(swap_check.figures, "record", lambda fid, v, command, gate: got.update({fid: (v, gate)}))
    assert swap_check.record("typ", "pytest") == [unseen, caught]
    assert list(got) == [unseen.figure_id("typ")]
    v, gate = got[unseen.figure_id("typ")]
    assert gate is False and v.passed is False and v.value == pytest.approx(unseen.spread.worst_ratio)


@pytest.mark.parametrize("factor", [1.02, 0.98, -1.02, -0.98])
def test_swapped_value_just_past_or_inside_the_allowance(factor):
    """The swap writes B in A's slot; with A's search r = 100 ps and B = r + factor x margin(r) (above and below
    it), the direct point catches it just past the allowance and not just inside; the sign check's point (equal
    tables there) sees nothing. The spread of the same tables: past min(margin(A), margin(B)) where B lies below
    A by 0.98 allowances too (its own margin is the smaller), else as the direct point."""
    r = 100 * PS
    vb = r + factor * cc.margin(r)
    a, b = Table(list(IDX), list(IDX), [[r, r], [r, r]]), Table(list(IDX), list(IDX), [[r, r], [r, vb]])
    for pc in _both(a, b, P0, {(IDX[1], IDX[1]): r}, {}):
        p = _at(pc, "direct", (IDX[1], IDX[1]))
        assert p.most().ratio == pytest.approx(abs(factor))
        assert p.visible is (abs(factor) > 1) and not pc.visible_at("sign")
        past = abs(vb - r) > min(cc.margin(r), cc.margin(vb))
        assert (pc.spread.past > 0) is past
        assert pc.state == ("caught" if abs(factor) > 1 else "unseen" if past else "within")
