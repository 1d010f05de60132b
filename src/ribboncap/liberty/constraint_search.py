"""The search of one constraint value at one point (search: once per point, whatever the seed; _search: the
bracket, then halvings and Brent's method on the push-out gap, or halvings alone for removal and the capture
criterion), its reference run (reference: the constrained edge settled far away), and a pool of searches
(run_searches). The search is described in constraints' docstring.
"""
from __future__ import annotations

import functools
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ribboncap import runlog
from ribboncap.inputs import paths
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import deck_text as dt
from ribboncap.liberty import netlist as netlist_copy
from ribboncap.liberty.constraint_arcs import Arc, ConstraintError, _lock, index_grid, settings
from ribboncap.liberty.constraint_decks import Outcome, captures, expected, gap, passes, pulse_floor, run_one

# ----------------------------------------------------------------------------- search
@dataclass
class Search:
    value: float                    # s
    lo: float                       # the greatest failing x run
    hi: float                       # the least passing x run
    steps: int                      # runs after the bracket's ends (halvings and root-search evaluations)
    runs: int
    at_floor: bool = False          # min_pulse_width: the full-swing pulse already passes
    ref_delay: float | None = None
    outcomes: list = field(default_factory=list)
    resolution: float | None = None     # s: the boundary lies within resolution / 2 of value
    how: str = ""                   # "root": Brent's method on the gap; "bisection": pass/fail halvings


def bisect(judge, lo: float, hi: float, resolution: float, expansions: int, floor: float | None = None,
           enough=None) -> tuple[float, float, int, int, list, bool]:
    """Bracket then bisect a pass/fail function of x that passes at large x.

    judge(x) -> (passed, Outcome). Returns (lo, hi, steps, runs, [(x, passed, Outcome)], at_floor).
    hi must pass, lo fail; an end that does not becomes the other end, and the new bracket is twice as wide
    as the last, at most `expansions` times (lo never below `floor`), then ConstraintError. Where lo == floor
    passes, at_floor is True and (floor, floor) is returned. Then halvings until the bracket is at most
    `resolution` wide (a count fixed by the bracket's width), or earlier once enough(lo_outcome, hi_outcome)
    holds (the root search takes over from there)."""
    log = []
    known: dict[float, tuple[bool, object]] = {}

    def j(x):                   # an end already run (an old end that became the other one) is not run again
        if x not in known:
            p, o = judge(x)
            log.append((x, p, o))
            known[x] = (p, o)
        return known[x][0]

    if not hi > lo:
        raise ConstraintError(f"empty bracket [{lo}, {hi}]")
    for k in range(expansions + 1):
        if j(hi):
            break
        if k == expansions:
            raise ConstraintError(f"no passing offset up to {hi:.4g} s after {expansions} expansions")
        lo, hi = hi, hi + 2 * (hi - lo)
    for k in range(expansions + 1):
        if floor is not None and lo <= floor:
            lo = floor
            if j(lo):
                return floor, floor, 0, len(log), log, True
            break
        if not j(lo):
            break
        if k == expansions:
            raise ConstraintError(f"every offset down to {lo:.4g} s passes after {expansions} expansions")
        lo, hi = lo - 2 * (hi - lo), lo
    steps = max(0, math.ceil(math.log2((hi - lo) / resolution)))
    done = 0
    for _ in range(steps):
        if enough is not None and enough(known[lo][1], known[hi][1]):
            break
        mid = 0.5 * (lo + hi)
        done += 1
        if j(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi, done, len(log), log, False


def root(gap, lo: float, hi: float, g_lo: float, g_hi: float, xtol: float, iterations: int) -> float:
    """The offset where a continuous gap(x) (positive: fails, at most 0: passes) crosses 0, between lo (gap
    g_lo > 0) and hi (g_hi <= 0), by Brent's method (scipy.optimize.brentq) to xtol, at most `iterations`
    evaluations; one that does not converge raises. Offsets are handled in ps."""
    from scipy.optimize import brentq
    if g_hi == 0.0:
        return hi
    if not (g_lo > 0.0 > g_hi):
        raise ConstraintError(f"root search needs a gap above 0 at {lo} s and below at {hi} s, got {g_lo}, {g_hi}")
    known = {lo * 1e12: g_lo, hi * 1e12: g_hi}

    def f(x_ps):
        if x_ps not in known:
            known[x_ps] = gap(x_ps * 1e-12)
        return known[x_ps]
    try:
        x, r = brentq(f, lo * 1e12, hi * 1e12, xtol=xtol * 1e12, maxiter=iterations, full_output=True, disp=True)
    except RuntimeError as e:
        raise ConstraintError(f"root search did not converge in {iterations} evaluations: {e}") from None
    return x * 1e-12


def _folder(cell: str, arc: Arc, pvt: str, point: tuple, crit: str, where: str) -> Path:
    tag = arc.name.replace("/", "_")
    pt = "_".join(f"{v * 1e12:.4g}" for v in point if v is not None)
    return paths.build_dir() / "char" / pvt / "constraint" / where / f"{cell}_{tag}_{crit}_{pt}"


def reference(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, source: str) -> Outcome | None:
    """The run with the constrained edge settled far from the related edge; None for removal (no
    output edge). A two-axis arc's constrained edge lies settled_ns plus both ramps from the related edge,
    so its transition does not reach the output: one reference per related transition serves the whole
    row, run with the index's first constrained transition."""
    if not arc.one_axis:
        s_con = index_grid(pvt, arc)[0][0]
    key = (cell, arc, pvt, s_con, s_rel, source)
    with _lock:
        lock = _REF_LOCKS.setdefault(key, threading.Lock())
    with lock:                  # the rows' chains ask for the same reference at once: one run, one folder
        return _reference(*key)


_REF_LOCKS: dict[tuple, threading.Lock] = {}


@functools.cache
def _reference(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, source: str) -> Outcome | None:
    sc = expected(cell, arc, pvt)
    if not sc.moves:
        return None
    c = corner_.resolve(pvt)
    h = c.header
    far = float(settings()["settled_ns"]) * 1e-9 + dt.ramp_full(s_con, "rise", h) + \
        dt.ramp_full(s_rel if s_rel is not None else s_con, "rise", h)
    folder = _folder(cell, arc, pvt, (s_con, s_rel), "ref", source)
    o = run_one(cell, arc, pvt, s_con, s_rel, far, folder, "ref", _netlist(pvt, source))
    if o.delay is None or not captures(o, sc, c.vdd):
        raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): the reference run does not take the value "
                              f"(output delay {o.delay}, end level {o.end_level:.4g} V)")
    return o


def _netlist(pvt: str, source: str) -> Path | None:
    """"copy": the characterisation's netlist copy; "kit": the kit's file where it lies."""
    if source == "copy":
        return netlist_copy.copy_for(pvt)
    if source == "kit":
        return None
    raise ConstraintError(f"unknown netlist source {source}")


_SEARCHES: dict[tuple, "Search"] = {}
_SEARCH_LOCKS: dict[tuple, threading.Lock] = {}


def search(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, crit: str = "pushout",
           source: str = "copy", where: str = "grid", seed: float | None = None, seed_kind: str = "near") -> Search:
    """_search once per point (cell, arc, pvt, transitions, criterion, netlist source, folder): a later
    call at the same point, with whatever seed, gets the first call's Search."""
    key = (cell, arc, pvt, s_con, s_rel, crit, source, where)
    with _lock:
        lock = _SEARCH_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _SEARCHES:
            _SEARCHES[key] = _search(*key, seed, seed_kind)
        return _SEARCHES[key]


def _search(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, crit: str,
            source: str, where: str, seed: float | None, seed_kind: str) -> Search:
    """The constraint value of one arc at one point by one criterion ("pushout": written; "capture").

    seed None: the first bracket is +-(window_ns + both full-swing ramps) (min_pulse_width: from the
    floor). seed x0 (s): the first bracket is x0 +- seed_window_ps (seed_kind "near": a value this project's
    own runs found nearby: seed_for's kinds, or the written table at a direct point for the capture
    criterion), +- extrapolated_window_ps ("extrapolated"), +- step_window_ps ("step") or +- table_window_ps
    ("table": the written table at a direct point, push-out criterion), not below the floor. Either way
    both ends are run and must bracket, so the seed moves only the run count."""
    s = settings()
    c = corner_.resolve(pvt)
    h = c.header
    vdd = c.vdd
    ref = reference(cell, arc, pvt, s_con, s_rel, source)
    ref_delay = ref.delay if ref is not None else None
    sc0 = expected(cell, arc, pvt)
    folder = _folder(cell, arc, pvt, (s_con, s_rel), crit, where)
    nl = _netlist(pvt, source)
    counter = [0]

    def judge(x):
        counter[0] += 1
        o = run_one(cell, arc, pvt, s_con, s_rel, x, folder, f"step{counter[0]:02d}", nl)
        ok = captures(o, sc0, vdd) if (crit == "capture") else passes(o, sc0, vdd, ref_delay)
        return ok, o

    r_con = dt.ramp_full(s_con, "rise", h)
    window = float(s["window_ns"]) * 1e-9
    floor = pulse_floor(h, arc, r_con) if arc.one_axis else None
    if seed is not None:
        half = float(s[{"near": "seed_window_ps", "extrapolated": "extrapolated_window_ps",
                        "step": "step_window_ps", "table": "table_window_ps"}[seed_kind]]) * 1e-12
        lo, hi = seed - half, seed + half
        if floor is not None:
            lo, hi = max(lo, floor), max(hi, floor + half)
    elif arc.one_axis:
        lo, hi = floor, floor + window + r_con
    else:
        r_rel = dt.ramp_full(s_rel, "rise", h)
        hi = window + r_con + r_rel
        lo = -hi
    floor_arg = floor if arc.one_axis else None
    expansions = int(s["bracket_expansions"])
    if crit == "capture":
        res = float(s["capture_resolution_ps"]) * 1e-12
        lo, hi, steps, runs, log, at_floor = bisect(judge, lo, hi, res, expansions, floor_arg)
        return Search(hi, lo, hi, steps, runs + (0 if ref is None else 1), at_floor, ref_delay,
                      [(x, p) for x, p, _ in log], res, "bisection")
    if not sc0.moves:
        # removal: the output either stays near its rail or flips (its excursion jumps by the supply between
        # neighbouring offsets, not a function a root search can follow): halvings to removal_resolution_ps,
        # the last passing x
        res = float(s["removal_resolution_ps"]) * 1e-12
        lo, hi, steps, runs, log, at_floor = bisect(judge, lo, hi, res, expansions, floor_arg)
        return Search(hi, lo, hi, steps, runs, at_floor, ref_delay, [(x, p) for x, p, _ in log], res, "bisection")
    # the written push-out criterion: halvings until both ends report a gap (the flop takes the value at both),
    # then Brent's method on the gap to half the resolution; where the gap has no value down to the resolution
    # (the flop stops taking the value before its delay reaches the limit) the halvings' last passing x
    res = float(s["resolution_ps"]) * 1e-12
    g = lambda o: gap(o, sc0, vdd, ref_delay)
    lo, hi, steps, runs, log, at_floor = bisect(
        judge, lo, hi, res, expansions, floor_arg,
        enough=lambda o_lo, o_hi: g(o_lo) is not None and g(o_hi) is not None)
    searched = [(x, p, o) for x, p, o in log]
    value, how, resolution = hi, "bisection", hi - lo
    if not at_floor:
        o_lo = next(o for x, p, o in log if x == lo)
        o_hi = next(o for x, p, o in log if x == hi)
        g_lo, g_hi = g(o_lo), g(o_hi)
        if g_lo is not None and g_hi is not None:
            def gap_at(x):
                ok, o = judge(x)
                searched.append((x, ok, o))
                gx = g(o)
                if gx is None:
                    raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): the flop does not take the value at "
                                          f"{x:.6g} s between two offsets where it does ({lo:.6g}, {hi:.6g} s)")
                if (gx <= 0) != ok:
                    raise ConstraintError(f"{cell} {arc.name}: gap {gx:.4g} and verdict {ok} disagree at {x:.6g} s")
                return gx
            value = root(gap_at, lo, hi, g_lo, g_hi, 0.5 * res, int(s["root_iterations"]))
            how, resolution = "root", res
        elif hi - lo > res * (1 + 1e-9):
            raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): bracket [{lo:.6g}, {hi:.6g}] s wider than the "
                                  f"resolution with no gap at an end")
    fails = [x for x, p, _ in searched if not p and x <= value]
    passes_ = [x for x, p, _ in searched if p and x >= value]
    lo_f = max(fails) if fails else lo
    hi_p = min(passes_) if passes_ else hi
    return Search(value, lo_f, hi_p, len(searched) - 2, len(searched) + (0 if ref is None else 1), at_floor,
                  ref_delay, [(x, p) for x, p, _ in searched], resolution, how)


def run_searches(jobs: list[tuple], label: str) -> dict[tuple, Search]:
    """Run search(*job) for every job in a thread pool (each search is one ngspice run at a time)."""
    out = {}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = {job: pool.submit(search, *job) for job in jobs}
        for i, job in enumerate(jobs, 1):
            out[job] = futures[job].result()
            runlog.progress(f"constraint searches ({label})", i, len(jobs))
    return out


