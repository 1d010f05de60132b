"""The step-convergence gate (an accuracy gate, never on the unmet list): the transient's maximum step is shown to be
converged where the direct gate judges the written tables.

- Constraint tables: every search of the direct gate at the gate's points and at the fixed points
  (constraint_tables.direct "gate" and "fixed": the kit's netlist where it lies, the written criterion) is run again
  at half the maximum step ([characterisation.constraints] tran_max_step_ps), its reference run too, and must land
  within the search's resolution of the value found at the full step (resolution_ps for the push-out criterion,
  removal_resolution_ps for removal: two searches of one boundary lie that close).
- Delay, clear and transition tables: every deck of the delay direct gate's points (libcompare.direct_runs "gate")
  is run again at half the maximum step ([characterisation] tran_max_step_ps); every measured table value must
  agree within max(delay_rel x value, delay_abs_ps) ([characterisation.step_convergence]).
- The same judgement at the midpoints of the grid's two other corner cells (delay_grid.corner_points: a slow input
  into the smallest load, a fast one into the largest), each run at the step and at half of it from the same decks,
  is a figure to reach, step_convergence.delay_across.<pvt> (on the unmet list while missed): there halving moved
  values by more than the allowance (config history).

A rerun that is missing, or a value that is not finite, raises GateError: a check that can't run fails. The half-step
searches are seeded with the full-step value and slope; each ends on its own bracket, so the seed moves only its run
count. The verdicts are recorded as accuracy.step_convergence.constraints.<pvt> and accuracy.step_convergence.delay.<pvt>
(gates), and step_convergence.delay_across.<pvt> (a figure to reach).
"""
from __future__ import annotations

import functools
import math

from ribboncap.acceptance import gates
from ribboncap.inputs import config
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_tables as ctab
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import libcompare, recipes, table_walk
from ribboncap.liberty.constraint_search import Search, run_searches

HALF = 0.5
POINT_SETS = ("gate", "fixed")


def settings() -> dict:
    return config.study()["characterisation"]["step_convergence"]


def resolution_of(arc: ca.Arc) -> float:
    """The written criterion's search resolution (s): removal_resolution_ps for removal (halvings of a pass/fail
    verdict), else resolution_ps."""
    key = "removal_resolution_ps" if arc.timing_type == "removal_rising" else "resolution_ps"
    return float(ca.settings()[key]) * 1e-12


def step_gate(name: str, items: dict[str, tuple[float | None, float | None, float]]) -> gates.Verdict:
    """items: {item: (value at half step, value at full step, allowance)} (s). The worst |half - full| / allowance
    is judged against 1. An empty set, a missing (None) or non-finite value, or an allowance that is not above 0
    raises GateError."""
    if not items:
        raise gates.GateError(f"{name}: no rerun to judge")
    ratios, detail = {}, {}
    for k, (half, full, allow) in items.items():
        if half is None or full is None:
            raise gates.GateError(f"{name}: {k}: {'half-step' if half is None else 'full-step'} value missing")
        if not (math.isfinite(half) and math.isfinite(full)):
            raise gates.GateError(f"{name}: {k}: value not finite ({half}, {full})")
        if not allow > 0:
            raise gates.GateError(f"{name}: {k}: allowance {allow} is not above 0")
        ratios[k] = abs(half - full) / allow
        detail[k] = (half, full, half - full)
    worst = max(ratios, key=ratios.get)
    return gates.Verdict(name, "worst |half-step - full-step| / allowance", ratios[worst] <= 1.0, ratios[worst], 1.0,
                         worst, detail)


# ----------------------------------------------------------------------------- constraint tables
@functools.cache
def constraint_reruns(pvt: str) -> dict[tuple, tuple[Search, Search]]:
    """{(cell, arc, point, point set): (full-step Search, half-step Search)} at the direct gate's gate and fixed
    points of the sample's arcs at a corner."""
    full: dict[tuple, Search] = {}
    for which in POINT_SETS:
        for (cell, arc, pt), r in ctab.direct(pvt, which).items():
            full[(cell, arc, pt, which)] = r
    jobs = {k: (k[0], k[1], pvt, k[2][0], k[2][1], "pushout", "kit", f"direct_{k[3]}", r.value, "step", r.slope, HALF)
            for k, r in full.items()}
    half = run_searches(list(jobs.values()), f"{pvt} half-step reruns")
    return {k: (full[k], half[j]) for k, j in jobs.items()}


def constraint_items(pvt: str, reruns: dict[tuple, tuple[Search, Search]] | None = None
                     ) -> dict[str, tuple[float | None, float | None, float]]:
    reruns = constraint_reruns(pvt) if reruns is None else reruns
    out = {}
    for (cell, arc, pt, which), (f, h) in reruns.items():
        key = f"{recipes.constraint_key(cell, arc, pvt)}@{which}:{','.join(f'{v * 1e9:.6g}' for v in pt if v is not None)}"
        out[key] = (None if h is None else h.value, None if f is None else f.value, resolution_of(arc))
    return out


def constraint_verdict(pvt: str) -> gates.Verdict:
    return step_gate(f"accuracy.step_convergence.constraints.{pvt}", constraint_items(pvt))


# ----------------------------------------------------------------------------- delay, clear and transition tables
@functools.cache
def delay_reruns(pvt: str, which: str = "gate") -> tuple[dict, dict]:
    """(full-step runs, half-step runs), each {cell: {(slew, load): {(pin, related, table): s}}}, of the sample's cells
    at a corner: "gate", at the delay direct gate's two points (its full-step runs are libcompare.direct_runs
    "gate"); "across", at the midpoints of the grid's two other corner cells (delay_grid.corner_points). Both sets of
    a kind are run from the same decks (a combinational cell's points of one transition share a deck, whose waits
    follow its largest load), so that only the step differs."""
    if which == "gate":
        full = libcompare.direct_runs(pvt, "gate")
        points = {cell: dg.direct_points(pvt, cell) for cell in full}
    elif which == "across":
        points = {cell: [p for p in dg.corner_points(pvt, cell) if p not in dg.direct_points(pvt, cell)]
                  for cell in recipes.cells(pvt)}
        full = table_walk.run_cells(pvt, points, "step_across")
    else:
        raise ValueError(f"unknown point set {which}")
    half = table_walk.run_cells(pvt, points, f"step_{which}_step0.5", tmax_factor=HALF)
    return full, half


def delay_items(full: dict, half: dict) -> dict[str, tuple[float | None, float | None]]:
    """{item: (half-step value, full-step value)}; a value of the full step the half step lacks is None."""
    out = {}
    for cell, per_pt in full.items():
        for pt, meas in per_pt.items():
            for (pin, rel, name), v in meas.items():
                h = half.get(cell, {}).get(pt, {}).get((pin, rel, name))
                out[f"{cell}/{rel}->{pin}/{name}@{pt[0] * 1e9:.6g}ns,{pt[1] * 1e12:.6g}fF"] = (h, v)
    return out


def delay_gate(name: str, items: dict[str, tuple[float | None, float | None]]) -> gates.Verdict:
    s = settings()
    rel, abs_ = float(s["delay_rel"]), float(s["delay_abs_ps"]) * 1e-12
    return step_gate(name, {k: (h, f, abs_ if f is None else max(rel * abs(f), abs_)) for k, (h, f) in items.items()})


def delay_verdict(pvt: str, which: str = "gate") -> gates.Verdict:
    name = f"accuracy.step_convergence.delay.{pvt}" if which == "gate" else f"step_convergence.delay_across.{pvt}"
    return delay_gate(name, delay_items(*delay_reruns(pvt, which)))


# The gates of each corner (<id>.<pvt>) that liberty_stage returns for the flow's gate list (constraints: where the
# corner's sample has constraint arcs).
GATE_IDS = ("accuracy.step_convergence.delay", "accuracy.step_convergence.constraints")


def record_all(pvt: str, command: str = "ribboncap.liberty.step_convergence.record_all") -> dict[str, gates.Verdict]:
    """Judge and record a corner's step-convergence gates ({figure id: Verdict}); a check that can't run raises."""
    from ribboncap.acceptance import figures
    out = {f"accuracy.step_convergence.delay.{pvt}": delay_verdict(pvt)}
    if ca.sample_arcs(pvt):
        out[f"accuracy.step_convergence.constraints.{pvt}"] = constraint_verdict(pvt)
    for fid, v in out.items():
        figures.record(fid, v, command, gate=True)
    across = delay_verdict(pvt, "across")            # a figure to reach, not a gate
    figures.record(across.name, across, command, gate=False)
    return out
