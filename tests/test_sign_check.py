"""The constraint arcs' sign check (constraint_check.sign_run, built by ribboncap.liberty.sign_check) at its margin,
on CI's sample (config [characterisation.samples.ci.constraints]), sg13g2_dfrbp_1: setup_rising at slow and
hold_rising at fast (both tables each), recovery_rising, removal_rising and min_pulse_width (the high and the low
CLK pulse, the low RESET_B pulse) at typ.

For each arc, v is the value the characterisation wrote at the check point (the candidate Liberty's table there,
constraint_check.value_at on constraint_check.ours) and a = constraint_check.margin(v):
- v itself must pass (inside meets the written criterion, outside does not);
- planted written values just past the margin, w = v + 1.2 a and w = v - 1.2 a, must fail;
- planted values just inside it, w = v + 0.8 a and w = v - 0.8 a, must pass.
Also: a missing, garbled or wrong measure makes the check raise; a min_pulse_width whose outside run lies below
the narrowest full-swing pulse fails (outside not run) and one whose inside does raises; and the planted fault
fault.scenario_shift (tests/faults/scenario_shift.patch: constraints.scenario() moves the constrained edge and the
characterisation's own offset check is made blind to it) moves the characterisation's own value while the sign
check's decks, verdict and measures on the real value stay as they are.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultcopy
from ribboncap import runlog
from ribboncap.inputs import paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import sign_check as sc

CELL = "sg13g2_dfrbp_1"
ARCS = [("slow", "D/setup_rising/rise_constraint"), ("slow", "D/setup_rising/fall_constraint"),
        ("fast", "D/hold_rising/rise_constraint"), ("fast", "D/hold_rising/fall_constraint"),
        ("typ", "RESET_B/recovery_rising/rise_constraint"), ("typ", "RESET_B/removal_rising/rise_constraint"),
        ("typ", "CLK/min_pulse_width/rise_constraint"), ("typ", "CLK/min_pulse_width/fall_constraint"),
        ("typ", "RESET_B/min_pulse_width/fall_constraint")]
# planted written value w = v + k a -> must the sign check pass?
PLANTS = {"written": (0.0, True), "past_above": (1.2, False), "past_below": (-1.2, False),
          "inside_above": (0.8, True), "inside_below": (-0.8, True)}
PATCH = paths.ROOT / "tests" / "faults" / "scenario_shift.patch"
SHIFT_S = 20e-12            # the patch's shift of the constrained edge

_RESULTS: dict[tuple[str, str], dict[str, cc.SignResult]] = {}


def _arc(name: str) -> cs.Arc:
    return next(a for a in cs.arcs_of(CELL) if a.name == name)


def _written(pvt: str, arc: cs.Arc) -> float:
    return cc.value_at(cc.ours(pvt)[cc.key_of(CELL, arc)], *cs.check_point(pvt, arc))


def test_arcs_are_ci_sample_arcs():
    """Every arc tested here is one CI characterises at that corner, and every table CI characterises (at some
    corner) is tested at one corner."""
    for pvt, name in ARCS:
        assert _arc(name) in cs.sample_arcs(pvt).get(CELL, []), (pvt, name)
    assert {_arc(n).timing_type for _, n in ARCS} == set(cs.TIMING_TYPES)
    every = {a.name for p in ch.corners() for a in cs.sample_arcs(p).get(CELL, [])}
    assert every == {n for _, n in ARCS}


def _checks(pvt: str, arc: cs.Arc) -> dict[str, cc.SignResult]:
    """The five sign checks of an arc (PLANTS), in the pool (each check runs its own decks)."""
    key = (pvt, arc.name)
    if key not in _RESULTS:
        v = _written(pvt, arc)
        a = cc.margin(v)
        sc.reference(CELL, arc, pvt)            # once, before the pool asks for it
        with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
            fut = {n: pool.submit(cc.sign_run, CELL, arc, pvt, v + k * a) for n, (k, _) in PLANTS.items()}
            _RESULTS[key] = {n: f.result() for n, f in fut.items()}
    return _RESULTS[key]


def _text(r: cc.SignResult) -> str:
    j = r.judged
    def run(o):
        if o is None:
            return "not run"
        d = "no output crossing" if o.delay is None else f"delay {o.delay * 1e12:.2f} ps"
        return f"x {o.x * 1e12:.2f} ps: {d}, {'right' if o.right else 'wrong'} output"
    lim = "" if j.limit is None else f", limit {j.limit * 1e12:.2f} ps"
    return (f"w {r.value * 1e12:.3f} ps, a {r.margin * 1e12:.3f} ps{lim}; inside {run(j.inside_run)} -> "
            f"{j.inside}; outside {run(j.outside_run)} -> {j.outside}")


@pytest.mark.parametrize("pvt,name", ARCS)
def test_sign_check_at_its_margin(pvt, name):
    """The written value passes; w = v +- 1.2 a fail; w = v +- 0.8 a pass (all five are judged before the test
    fails, and each is named)."""
    res = _checks(pvt, _arc(name))
    wrong = [f"{n}: {'passed' if r.ok else 'failed'} ({_text(r)})" for n, r in res.items() if r.ok != PLANTS[n][1]]
    assert not wrong, f"{name} at {pvt}: " + "; ".join(wrong)


def test_written_value_in_sign_result():
    """SignResult carries the asked value and margin, and the outside verdict is the outside run's."""
    pvt, name = ARCS[0]
    r = _checks(pvt, _arc(name))["written"]
    assert r.value == _written(pvt, _arc(name))
    assert r.margin == cc.margin(r.value)
    assert r.judged.inside_run.x == r.value + r.margin and r.judged.outside_run.x == r.value - r.margin


# ----------------------------------------------------------------------------- a check that can't judge
def _written_log(pvt: str, name: str) -> tuple[sc.Plan, str]:
    """The plan and log of the inside run of the written value's check (test_sign_check_at_its_margin ran it)."""
    arc = _arc(name)
    r = _checks(pvt, arc)["written"]
    p = sc.plan(CELL, arc, pvt, r.value + r.margin, "in")
    return p, (sc.check_folder(CELL, arc, pvt, r.value) / "in.log").read_text()


def _judge(p: sc.Plan, log: str, pvt: str) -> sc.Outcome:
    return sc.outcome(p, sc.printed(log, p.kind.names, p.kind.optional), ch._vdd(pvt))


def _replace_value(log: str, name: str, new: str) -> str:
    lines = log.split("\n")
    hits = [i for i, ln in enumerate(lines) if ln.split("=")[0].strip() == name]
    assert len(hits) == 1, name
    left, right = lines[hits[0]].split("=", 1)
    lines[hits[0]] = f"{left}= {new}" + (" " + " ".join(right.split()[1:]) if len(right.split()) > 1 else "")
    return "\n".join(lines)


def _value(log: str, name: str) -> float:
    return float(next(ln.split("=")[1].split()[0] for ln in log.split("\n") if ln.split("=")[0].strip() == name))


@pytest.mark.parametrize("pvt,name", [ARCS[0], ARCS[5]])
def test_garbled_or_missing_measure_raises(pvt, name):
    """The real log is judged; the same log with a measure removed, garbled, not finite, or moved raises."""
    p, log = _written_log(pvt, name)
    assert _judge(p, log, pvt).right                      # the inside run, untouched
    early = f"t_{p.kind.early}"
    removed = "\n".join(ln for ln in log.split("\n") if ln.split("=")[0].strip() != early)
    with pytest.raises(sc.SignCheckError, match="missing"):
        _judge(p, removed, pvt)
    for bad in ("1.2x3e-09", "nan", "inf", "-"):
        with pytest.raises(sc.SignCheckError, match="number"):
            _judge(p, _replace_value(log, early, bad), pvt)
    t = _value(log, early)
    with pytest.raises(sc.SignCheckError, match="offset"):        # the edge 0.1 ps off the asked offset
        _judge(p, _replace_value(log, early, f"{t + 0.1e-12:.5e}"), pvt)
    with pytest.raises(sc.SignCheckError, match="transition"):
        _judge(p, _replace_value(log, f"slew_{p.kind.late}", f"{_value(log, f'slew_{p.kind.late}') * 1.01:.6e}"), pvt)
    vdd = ch._vdd(pvt)
    with pytest.raises(sc.SignCheckError, match="must hold"):     # the flop not in the state it is to leave
        _judge(p, _replace_value(log, "q_start", f"{0.5 * vdd:.6e}"), pvt)
    with pytest.raises(sc.SignCheckError, match="measurement section"):
        _judge(p, log.replace("Measurements for Transient Analysis", "Measurements"), pvt)


def test_reference_that_does_not_capture_raises():
    pvt, name = ARCS[0]
    arc = _arc(name)
    _checks(pvt, arc)
    ref = sc.reference(CELL, arc, pvt)
    bad = sc.Outcome(ref.x, ref.offset, None, False)
    with pytest.raises(sc.SignCheckError, match="reference"):
        sc.verdict(bad, ref, ref, sc.kind_of(CELL, arc))


def test_missing_measure_in_the_deck_raises(monkeypatch):
    """A deck whose .meas line for the output's end level is gone: the run raises, the check does not pass."""
    pvt, name = ARCS[6]
    arc = _arc(name)
    r = _checks(pvt, arc)["written"]
    real = sc.deck
    monkeypatch.setattr(sc, "deck", lambda p: "\n".join(ln for ln in real(p).split("\n")
                                                         if not ln.startswith(".meas tran q_end ")))
    with pytest.raises(sc.SignCheckError, match="q_end"):
        cc.sign_run(CELL, arc, pvt, r.value + 0.5 * r.margin)


def test_pulse_floor():
    """A min_pulse_width value whose outside run would lie below the narrowest full-swing pulse fails (outside
    not run); one whose inside run would lie below it raises."""
    pvt = "typ"
    arc = _arc("CLK/min_pulse_width/rise_constraint")
    h = ch.header(pvt)
    floor = sc.pulse_floor(h, arc, ch.ramp_full(cs.check_point(pvt, arc)[0], "rise", h))
    w = floor + 0.5e-12
    assert cc.margin(w) > 0.5e-12
    r = cc.sign_run(CELL, arc, pvt, w)
    assert r.outside_passes is None and r.judged.outside_run is None and not r.ok
    with pytest.raises(sc.SignCheckError, match="below the narrowest"):
        cc.sign_run(CELL, arc, pvt, floor - 1.5 * cc.margin(floor))


# ----------------------------------------------------------------------------- not built by scenario()
SNIPPET = """
import json
from ribboncap.inputs import paths
from ribboncap.liberty import characterise as ch, constraint_check as cc, constraints as cs, sign_check as sc
cell, pvt, v = {cell!r}, {pvt!r}, {v!r}
arc = next(a for a in cs.arcs_of(cell) if a.name == {name!r})
s_con, s_rel = cs.check_point(pvt, arc)
moved = cs.search(cell, arc, pvt, s_con, s_rel, "pushout", "kit", "fault").value
# a sign check built on scenario() and the characterisation's criterion, as it was before sign_check
ref = cs.reference(cell, arc, pvt, s_con, s_rel, "kit")
sc0 = cs.expected(cell, arc, pvt)
am = cc.margin(moved)
own = {{side: cs.passes(cs.run_one(cell, arc, pvt, s_con, s_rel, x, paths.build_dir() / "own_sign", side, None),
                       sc0, ch._vdd(pvt), ref.delay) for side, x in (("inside", moved + am), ("outside", moved - am))}}
real, mv = cc.sign_run(cell, arc, pvt, v), cc.sign_run(cell, arc, pvt, moved)
deck = sc.deck(sc.plan(cell, arc, pvt, v + cc.margin(v), "in"))
print(json.dumps({{"moved": moved, "own_ok": own["inside"] and not own["outside"],
                  "real": [real.ok, real.judged.inside_run.delay, real.judged.outside_run.delay],
                  "moved_ok": mv.ok, "deck": deck}}))
"""


def test_sign_check_not_built_by_scenario():
    """fault.scenario_shift on a copy of the code: the characterisation's own search value moves by about the
    shift, and a check built on scenario() passes the moved value; the sign check's deck, delays and verdict on
    the real value are the unpatched ones, and it rejects the moved value."""
    pvt, name = ARCS[0]
    arc = _arc(name)
    r = _checks(pvt, arc)["written"]
    assert r.ok
    v = r.value
    out = faultcopy.run_patched(PATCH, SNIPPET.format(cell=CELL, pvt=pvt, v=v, name=name))
    assert abs(out["moved"] - (v - SHIFT_S)) < 0.25 * SHIFT_S, (out["moved"], v)
    assert out["own_ok"], "a check built on scenario() should pass the moved value"
    assert out["deck"] == sc.deck(sc.plan(CELL, arc, pvt, v + r.margin, "in"))
    assert out["real"] == [True, r.judged.inside_run.delay, r.judged.outside_run.delay]
    assert not out["moved_ok"], json.dumps(out)[:300]
