"""Planted fault fault.cm_to_ground: tests/faults/cm_to_ground.patch ties every coupling capacitance of
the bench to ground. Applied to a copy of the code, the opposite-edge case is rerun at the 1x spacing
(Magic's capacitances); the fault is caught because the opposite-edge delay push-out moves outside the
crosstalk delay tolerance max(xt_delay_worst_rel * delay, xt_delay_worst_abs_ps) from the unpatched value.
The unpatched copy, run the same way, stays inside it (the copy itself moves nothing)."""
from __future__ import annotations

import json

import pytest

import faultcopy
from ribboncap.acceptance import gates
from ribboncap.decks import bench
from ribboncap.inputs import config, paths

PATCH = paths.ROOT / "tests" / "faults" / "cm_to_ground.patch"
PS = 1e-12

SNIPPET = """
import json
from ribboncap.decks import bench
caps = json.loads({caps!r})
r = bench.run_spacing(caps)
print(json.dumps(r))
"""


@pytest.fixture(scope="module")
def caps1x():
    return bench.spine_caps()[1]


def _pushout_items(test: dict, ref: dict) -> dict:
    return {f"{e} opposite_edge push-out": (test["delay_pushout_s"][e]["opposite_edge"],
                                            ref["delay_pushout_s"][e]["opposite_edge"]) for e in bench.EDGES}


def _verdict(name: str, test: dict, ref: dict) -> list[gates.Verdict]:
    # allowance: the crosstalk delay limit taken on the opposite-edge delay itself
    items = _pushout_items(test, ref)
    verdicts = []
    for e in bench.EDGES:
        key = f"{e} opposite_edge push-out"
        allow = max(config.accuracy("xt_delay_worst_rel") * ref["delay_s"][e]["opposite_edge"],
                    config.accuracy("xt_delay_worst_abs_ps") * PS)
        verdicts.append(gates.abs_gate(f"{name} {e}", {key: items[key]}, allow))
    return verdicts


def test_patch_header_states_deliberate_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug")


@pytest.mark.builds("fault.cm_to_ground")
def test_cm_to_ground_caught_by_pushout(caps1x):
    ref = bench.run_spacing(caps1x)
    for e in bench.EDGES:
        assert ref["delay_pushout_s"][e]["opposite_edge"] > 0
    snippet = SNIPPET.format(caps=json.dumps(caps1x))
    clean = faultcopy.run_patched(None, snippet)
    faulty = faultcopy.run_patched(PATCH, snippet)
    for v in _verdict("unpatched copy", clean, ref):
        assert v.passed, v.text()
    for v in _verdict("cm_to_ground", faulty, ref):
        assert not v.passed, v.text()
    # the push-out collapses: under the fault it is less than half the unpatched one, in both edges
    for e in bench.EDGES:
        assert abs(faulty["delay_pushout_s"][e]["opposite_edge"]) < 0.5 * ref["delay_pushout_s"][e]["opposite_edge"]


def test_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    text = PATCH.read_text().replace("        other = node(aggressor, i)", "        other = node(victim, i)")
    bad.write_text(text)
    with pytest.raises(faultcopy.FaultCopyError):
        faultcopy.run_patched(bad, "print('{}')")


def test_missing_patch_fails(tmp_path):
    with pytest.raises(faultcopy.FaultCopyError):
        faultcopy.run_patched(tmp_path / "absent.patch", "print('{}')")


def test_snippet_without_json_fails():
    with pytest.raises(faultcopy.FaultCopyError):
        faultcopy.run_patched(None, "print('not json')")


def test_snippet_runs_the_copy():
    out = faultcopy.run_patched(PATCH, "import json, ribboncap, inspect, ribboncap.decks.ladder as L\n"
                                       "print(json.dumps({'file': ribboncap.__file__, "
                                       "'patched': 'other = \"0\"' in inspect.getsource(L)}))")
    assert out["patched"] is True
    assert str(paths.ROOT / "src") not in out["file"]


def test_watchdog_fails_a_hung_fault_copy(monkeypatch):
    """A snippet that outlives the fault-copy watchdog ([watchdog] fault_copy_s) is killed and fails."""
    data = dict(config.study())
    data["watchdog"] = dict(data["watchdog"], fault_copy_s=1)
    monkeypatch.setattr(config, "study", lambda: data)
    with pytest.raises(faultcopy.FaultCopyError, match="watchdog"):
        faultcopy.run_patched(None, "import time\ntime.sleep(60)\nprint('{}')")


@pytest.mark.parametrize("patch", sorted((faultcopy.paths.ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.stem)
def test_every_planted_fault_applies_to_the_code_as_it_is(tmp_path, patch):
    """Each patch applies to a fresh copy of today's src/ and config/ with no fuzz or offset (a patch made against
    older code fails here, not in its own long test)."""
    proj = faultcopy.make_copy(tmp_path)
    assert "patching file" in faultcopy.apply_patch(proj, patch)
