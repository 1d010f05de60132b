"""Planted Liberty faults (tests/faults/*.patch), each applied to a copy of the code (tests/faultcopy.py)
and caught by the value it moves on the arc where it applies; the unpatched copy, run the same way,
passes the same check.

- Swaps (ribboncap.liberty.swap_check names the pairs): fault.rise_fall_swapped (rise_constraint and
  fall_constraint of every setup_rising and hold_rising arc), fault.setup_hold_swapped (setup_rising's
  tables written as hold_rising's and the reverse), fault.recovery_removal_swapped and
  fault.mpw_high_low_swapped (the CLK min_pulse_width high and low pulses), each at every corner where CI's
  sample characterises both tables of its pairs. Each pair the patch swaps is read back from the patched
  copy's Liberty; where its two tables differ by more than the allowance at the direct gate's points, the
  direct gate (the searches at those points on the kit's netlist) fails on the pair read back and passes on
  the unpatched copy's; else where they differ by more at the sign check's point, the sign check (ngspice
  on the kit's netlist) fails on the slot the swap moves past its margin and passes on the unpatched value;
  else the pair is named as one whose swap can't be seen, with its measured difference (the report's line).
  At each corner at least one pair of each patch is caught.
- fault.unit_x1000: the writer writes setup_rising's rise_constraint 1000 times too large. Caught by the
  direct gate (the searches at the gate's points on the kit's netlist) on the table read back.
- fault.timing_sense: the writer writes the clear arcs negative_unate. Caught by the simulated response
  (libcompare.check_responses) on the Liberty read back.
- fault.length_doubled: the netlist copy the characterisation reads doubles XN8's length in
  sg13g2_dfrbp_1 (the nmos of the master latch inverter). The copy's setup_rising rise_constraint search at
  the check point (its netlist copy) is caught by the direct gate's allowance against the same search on
  the kit's netlist.

The writer faults take a corner's Library as this session characterised it (pickled): the copy only writes
it. CI's sample writes setup_rising and hold_rising at slow and fast, recovery_rising, removal_rising and
min_pulse_width at typ, so the faults on those arcs are judged there; length_doubled at slow. The swap
classification itself is tested on made-up tables, each in both orders.
"""
from __future__ import annotations

import pickle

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

WRITE_SNIPPET = """
import json, pickle
from ribboncap.liberty import liberty_writer as lw
lib = pickle.loads(open({path!r}, "rb").read())
print(json.dumps({{"text": lw.text(lib)}}))
"""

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
    path = tmp_path / f"{pvt}.pickle"
    path.write_bytes(pickle.dumps(ch.library(pvt)))
    snippet = WRITE_SNIPPET.format(path=str(path))
    if pvt not in _UNPATCHED:               # the same Library each time: the unpatched copy writes it once
        _UNPATCHED[pvt] = faultcopy.run_patched(None, snippet)["text"]
    return _UNPATCHED[pvt], faultcopy.run_patched(FAULTS / f"{name}.patch", snippet)["text"]


_UNPATCHED: dict[str, str] = {}


def _read(text: str, pvt: str | None = None):
    """The constraint tables read back; with a corner, of every cell of its sample."""
    lib = liberty_io.parse_text(text)
    cells = [CELL] if pvt is None else sorted(cs.sample_arcs(pvt))
    return cc.read_constraints(lib, cells, liberty_io.read_header(lib))


# patch -> the swap_check kind of the pairs it swaps; the corners: where CI's sample characterises both tables
SWAPS = {"rise_fall_swapped": "rise_fall", "setup_hold_swapped": "setup_hold",
         "recovery_removal_swapped": "recovery_removal", "mpw_high_low_swapped": "mpw_high_low"}
SWAP_RUNS = [("rise_fall_swapped", "slow"), ("rise_fall_swapped", "fast"), ("setup_hold_swapped", "slow"),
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
    """The direct gate on the given tables at their own gate points (constraints.direct's searches)."""
    mine = {r: s for r, s in runs.items() if cc.key_of(r[0], r[1]) in keys}
    items = {}
    for k, per in cc.direct_items({k: tabs[k] for k in keys}, mine).items():
        items.update({f"{k[2]} {k[4]}@{pt}": x for pt, x in per.items()})
    assert {k for k in keys} == {cc.key_of(r[0], r[1]) for r in mine}, "a table of the pair has no direct search"
    return libcompare.direct_gate(name, items)


def _arc_of_key(k: tuple) -> cs.Arc:
    return next(a for a in cs.arcs_of(k[0]) if cc.key_of(k[0], a) == k)


def judge_swap(name: str, pvt: str, good_text: str, bad_text: str) -> tuple[list, list[str]]:
    """Every pair the patch swaps at the corner: (pairs caught, lines of the pairs whose swap can't be seen).
    Asserts that the patch moved exactly the pairs' tables, and that each visible pair is caught by the check
    where it is visible while the unpatched copy's tables pass it."""
    good, bad = _read(good_text, pvt), _read(bad_text, pvt)
    pairs = swap_check.corner_pairs(good, pvt, (SWAPS[name],))
    assert pairs, f"no pair of {SWAPS[name]} at {pvt}"
    moved = {k for p in pairs for k in p.keys}
    assert set(bad) == set(good)
    for p in pairs:
        ka, kb = p.keys
        assert bad[ka] == good[kb] and bad[kb] == good[ka], f"{p.label}: not swapped as the patch says"
    assert all(bad[k] == good[k] for k in good if k not in moved), "the patch moved a table of no pair"
    runs = cs.direct(pvt, "gate")
    caught, unseen = [], []
    for p in pairs:
        if p.visible_at("direct"):
            assert _direct_verdict("unpatched", good, runs, p.keys).passed
            v = _direct_verdict(f"fault.{name}", bad, runs, p.keys)
            assert not v.passed, (p.line(), v.text())
            caught.append((p, "direct gate", v.text()))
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
            line = p.line()
            assert "can't be seen" in line and f"at most {max(x.diff for x in p.points) * 1e12:.2f} ps" in line
            unseen.append(line)
    assert len(caught) + len(unseen) == len(pairs)
    return caught, unseen


def _swap_test(name: str, pvt: str, tmp_path) -> None:
    caught, unseen = judge_swap(name, pvt, *written(name, pvt, tmp_path))
    print(f"fault.{name} at {pvt}: caught " + "; ".join(f"{p.cell} {p.label} by the {how} ({t})"
                                                        for p, how, t in caught))
    for line in unseen:
        print(f"fault.{name} at {pvt}: {line}")
    assert caught, f"fault.{name} at {pvt}: no pair it swaps differs by more than the allowance: " + "; ".join(unseen)


@pytest.mark.parametrize("pvt", ["slow", "fast"])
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


def _both(first: Table, second: Table, sign: tuple, gate_first: list, gate_second: list):
    """The pair compared in both orders."""
    return (swap_check.compare("k", "cell", "A / B", (KA, KB), first, second, sign, gate_first, gate_second),
            swap_check.compare("k", "cell", "B / A", (KB, KA), second, first, sign, gate_second, gate_first))


def _at(pc, check: str, point: tuple):
    return next(p for p in pc.points if p.check == check and p.point == point)


def test_pair_judged_by_the_smaller_margin_where_both_slots_are_judged():
    big, small = 100 * PS, 95.1 * PS
    d = big - small
    assert cc.margin(small) < d <= cc.margin(big), "the made-up values must lie between the two margins"
    for pc in _both(_tab(big, big), _tab(small, small), P0, [P1], [P1]):
        assert pc.visible_at("sign") and pc.visible_at("direct")
        for p in pc.points:
            assert p.allowance == pytest.approx(cc.margin(small)) and p.diff == pytest.approx(d)
        assert ": visible: differs by 4.90 ps against an allowance of" in pc.line()


def test_gate_point_of_one_table_judged_by_its_own_margin():
    """A point only one slot is judged at (a one-axis table's own gate point): that slot's margin."""
    big, small = 100 * PS, 95.1 * PS
    a, b = _tab(big, big), _tab(big, small)          # equal at P0 (the sign point), apart at P1
    assert cc.margin(small) < big - small <= cc.margin(big)
    for pc in _both(a, b, P0, [P1], []):             # P1 judges A's slot only: margin(A) = margin(big)
        assert not _at(pc, "direct", P1).visible and not pc.visible
        assert _at(pc, "direct", P1).allowance == pytest.approx(cc.margin(big))
        assert "can't be seen" in pc.line()
    for pc in _both(a, b, P0, [], [P1]):             # P1 judges B's slot only: margin(B) = margin(small)
        assert _at(pc, "direct", P1).visible and pc.visible_at("direct") and not pc.visible_at("sign")
        assert _at(pc, "direct", P1).allowance == pytest.approx(cc.margin(small))


def test_unseen_pair_gives_its_greatest_difference():
    a, b = _tab(10 * PS, 10 * PS), _tab(9 * PS, 8.5 * PS)     # 1 ps at P0, 1.5 ps at P1; margins 2 ps
    assert cc.margin(8.5 * PS) >= 1.5 * PS
    for pc in _both(a, b, P0, [P0, P1], [P0, P1]):
        assert not pc.visible
        assert pc.line().endswith("they differ by at most 1.50 ps, nowhere more than the allowance there (at "
                                  f"least {cc.margin(8.5 * PS) * 1e12:.2f} ps), at the sign check's point and the "
                                  "direct gate's 2 points")


def test_visible_pair_gives_the_point_most_past_its_allowance():
    a, b = _tab(100 * PS, 100 * PS), _tab(80 * PS, 94 * PS)   # 20 ps at P0 (4 ps allowed), 6 ps at P1
    for pc in _both(a, b, P1, [P0, P1], [P0, P1]):
        m = pc.most()
        assert m.point == P0 and m.check == "direct" and m.diff == pytest.approx(20 * PS)
        assert m.allowance == pytest.approx(cc.margin(80 * PS))
        assert pc.visible_at("sign") and pc.visible_at("direct")


def test_corner_pairs_only_where_both_tables_are_given():
    pvt = "slow"
    arcs = {(a.timing_type, a.table, a.pin): a for a in cs.arcs_of(CELL)}
    i1, i2 = cs.index_grid(pvt, arcs[("setup_rising", "rise_constraint", "D")])

    def flat(v):
        return Table(list(i1), list(i2), [[v] * len(i2) for _ in i1])
    tabs = {cc.key_of(CELL, arcs[("setup_rising", "rise_constraint", "D")]): flat(100 * PS),
            cc.key_of(CELL, arcs[("setup_rising", "fall_constraint", "D")]): flat(100 * PS),
            cc.key_of(CELL, arcs[("hold_rising", "rise_constraint", "D")]): flat(-40 * PS)}
    pairs = swap_check.corner_pairs(tabs, pvt)
    assert [p.label for p in pairs] == ["setup_rising rise_constraint / fall_constraint",
                                        "setup_rising / hold_rising rise_constraint"]
    assert not pairs[0].visible and "they differ by at most 0.00 ps" in pairs[0].line()
    assert pairs[1].visible and "visible: differs by 140.00 ps against an allowance of 2.00 ps" in pairs[1].line()
