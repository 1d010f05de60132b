"""The checker's case c-swap-unseen (../shared/cases/): references from independent transistor-level runs of
sg13g2_dfrbp_1 setup_rising rise_constraint and fall_constraint at typ, at one point where the two differ by 70 ps
(the case's README says how they were made). CI's sample characterises setup_rising at typ (config
[characterisation.samples.ci.constraints]) for this case.

- The Liberty CI writes at typ, read back and interpolated there (ribboncap.liberty.known_points), lies within
  max(5 %, 2 ps) of each reference, and so does the same Library written by an unpatched copy of the writer.
- The same Library written by the planted fault fault.rise_fall_swapped (tests/faults/rise_fall_swapped.patch: the
  writer puts every setup_rising and hold_rising arc's rise_constraint in the fall_constraint's place and the
  reverse) misses at both rows, each by more than the allowance.
- swap_check at typ says the product's own checks catch this pair's swap, and at the direct gates' points
  (their ngspice searches), which is where tests/test_liberty_faults.py then runs the gates on the swapped tables.
A missing or garbled case file raises (known_points; tests/test_case_between_points.py garbles its files).
"""
import pytest

import faultcopy
from ribboncap.inputs import paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import known_points as kp
from ribboncap.liberty import swap_check

CASE = paths.SHARED_CASES / "c-swap-unseen"
PATCH = paths.ROOT / "tests" / "faults" / "rise_fall_swapped.patch"
PVT = "typ"
PAIR = "setup_rising rise_constraint / fall_constraint"


def _points():
    pts = kp.read_constraint_points(CASE / "points.csv")
    assert {p.corner for p in pts} == {PVT}, "the case's rows are of the typ corner"
    return pts


def _items(text: str, tmp_path, name: str) -> dict:
    lib = tmp_path / f"{name}.lib"
    lib.write_text(text)
    return kp.constraint_items(lib, _points())


def test_written_liberty_meets_the_case():
    v = kp.verdict("case.swap_unseen.typ", kp.constraint_items(ch.liberty_file(PVT), _points()))
    assert v.passed, v.text()


def test_swapped_tables_miss_the_case(tmp_path):
    lib = ch.library(PVT)
    good = _items(faultcopy.write_library(None, lib, tmp_path), tmp_path, "unpatched")
    bad = _items(faultcopy.write_library(PATCH, lib, tmp_path), tmp_path, "rise_fall_swapped")
    vg = kp.verdict("unpatched", good)
    assert vg.passed, vg.text()
    assert set(bad) == set(good) and len(bad) == 2
    for label, (m, r) in bad.items():
        assert abs(m - r) > cc.margin(r), (label, m, r)       # each row past its allowance
    # the swap exchanges the two rows' Liberty values
    (la, (ga, _)), (lb, (gb, _)) = sorted(good.items())
    assert bad[la][0] == pytest.approx(gb, abs=1e-15) and bad[lb][0] == pytest.approx(ga, abs=1e-15)
    assert not kp.verdict("fault.rise_fall_swapped", bad).passed


def test_swap_check_says_the_gates_catch_this_pair():
    pairs = [p for p in swap_check.corner_pairs(cc.ours(PVT), PVT, swap_check.direct_runs(PVT), ("rise_fall",))
             if p.cell == "sg13g2_dfrbp_1" and p.label == PAIR]
    assert len(pairs) == 1, [p.label for p in pairs]
    p = pairs[0]
    print(p.line())
    assert p.state == "caught" and p.visible_at("direct"), p.line()
    assert p.spread.past > 0
