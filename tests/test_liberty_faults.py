"""Planted Liberty faults (tests/faults/*.patch), each applied to a copy of the code (tests/faultcopy.py)
and caught by the value it moves on the arc where it applies; the unpatched copy, run the same way,
passes the same check.

- fault.rise_fall_swapped: the writer swaps a hold_rising arc's rise_constraint and fall_constraint
  (at fast's check point they differ by more than the sign check's margin). Caught by the sign check
  (ngspice on the kit's netlist) on the value read back from the copy's Liberty text.
- fault.unit_x1000: the writer writes setup_rising's rise_constraint 1000 times too large. Caught by the
  direct gate (the searches at the gate's points on the kit's netlist) on the table read back.
- fault.timing_sense: the writer writes the clear arcs negative_unate. Caught by the simulated response
  (libcompare.check_responses) on the Liberty read back.
- fault.length_doubled: the netlist copy the characterisation reads doubles XN8's length in
  sg13g2_dfrbp_1 (the nmos of the master latch inverter). The copy's setup_rising rise_constraint search at the check point (its netlist copy)
  is caught by the direct gate's allowance against the same search on the kit's netlist.

The writer faults take a corner's Library as this session characterised it (pickled): the copy only writes
it. CI's sample writes setup_rising at slow and hold_rising at fast, so the faults on those arcs are judged
there; length_doubled at slow.
"""
from __future__ import annotations

import pickle

import pytest

import faultcopy
from ribboncap.inputs import liberty_io, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import libcompare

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


@pytest.mark.parametrize("name", ["rise_fall_swapped", "unit_x1000", "timing_sense", "length_doubled"])
def test_patch_header_states_deliberate_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().splitlines()[0] == f"deliberate test bug: fault.{name}."


def written(name: str, pvt: str, tmp_path) -> tuple[str, str]:
    """(unpatched text, patched text) of a corner's Library (as this session characterised it) written by
    the copy without and with the patch."""
    path = tmp_path / f"{pvt}.pickle"
    path.write_bytes(pickle.dumps(ch.library(pvt)))
    snippet = WRITE_SNIPPET.format(path=str(path))
    return (faultcopy.run_patched(None, snippet)["text"],
            faultcopy.run_patched(FAULTS / f"{name}.patch", snippet)["text"])


def _read(text: str):
    lib = liberty_io.parse_text(text)
    return cc.read_constraints(lib, [CELL], liberty_io.read_header(lib))


@pytest.mark.builds("fault.rise_fall_swapped")
def test_rise_fall_swapped_caught_by_the_sign_check(tmp_path):
    pvt = "fast"                       # CI's sample writes hold_rising at fast
    arc = _arc("hold_rising", "rise_constraint")
    good_text, bad_text = written("rise_fall_swapped", pvt, tmp_path)
    s_con, s_rel = cs.check_point(pvt, arc)
    good = cc.value_at(_read(good_text)[cc.key_of(CELL, arc)], s_con, s_rel)
    bad = cc.value_at(_read(bad_text)[cc.key_of(CELL, arc)], s_con, s_rel)
    assert abs(good - bad) > cc.margin(good), "rise and fall must differ by more than the margin on this arc"
    assert cc.sign_run(CELL, arc, pvt, good).ok
    assert not cc.sign_run(CELL, arc, pvt, bad).ok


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
