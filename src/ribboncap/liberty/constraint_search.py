"""The search of one constraint value at one point (search: once per point, whatever the seed; _search: unseeded,
the bracket, then halvings and Brent's method on the push-out gap, or halvings alone for removal and the capture
criterion; seeded, certify on the push-out gap or step_out for removal), its reference run (reference: the
constrained edge settled far away), and a pool of searches (run_searches). The search is described in constraints'
docstring.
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
from ribboncap.liberty.constraint_arcs import Arc, ConstraintError, _lock, count_point, index_grid, settings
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
    how: str = ""                   # "root": Brent's method on the gap; "secant": a seeded search (certify);
                                    # "bisection": pass/fail halvings; "steps": a seeded pass/fail search (step_out)
    slope: float | None = None      # dg/dx of the gap where the search ended: a neighbour's hint (certify)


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


def certify(judge, x0: float, gap_of, resolution: float, first_step: float, slope: float | None,
            max_runs: int, floor: float | None = None) -> tuple[float, float, float, list, float | None]:
    """A seeded root search of a pass/fail judgement that passes at large x, with a continuous gap (positive:
    fails, at most 0: passes) where the flop takes the value (gap_of(outcome) is None where it does not).

    From x0 (the seed): a Newton step with the slope hint (dg/dx where a neighbouring point's search ended) or,
    without one, a step of first_step in the direction the verdict gives; then inverse quadratic or secant steps on the runs with a gap nearest the crossing, kept strictly
    inside the bracket once there is one (a halving where the bracket stops shrinking). The search ends once a
    failing and a passing run lie at most resolution / 2 apart: the boundary lies between them, and the value,
    where the gap crosses 0 on the line through them (the passing end where the failing one has no gap), lies
    within resolution / 2 of it. So that the last two runs close the bracket, a step whose target lies within
    0.8 x resolution / 2 of a run is placed 0.9 x resolution / 2 from that run, across the target; any other step
    lands on its target. A failing run above a passing one, a gap whose sign and verdict disagree, or more than
    max_runs runs raise ConstraintError.

    floor: no offset below it is run (min_pulse_width: the full-swing pulse); a seed below it starts there, and
    where the floor passes, the value is the floor (returned as (floor, floor, floor, ...)).

    judge(x) -> (passed, Outcome). Returns (value, greatest failing x, least passing x, [(x, passed, Outcome,
    gap)], the gap's slope between those two runs, or None where the failing one has no gap)."""
    h = 0.5 * resolution
    if floor is not None:
        x0 = max(x0, floor)
    runs: dict[float, tuple[bool, object, float | None]] = {}

    def run(x: float) -> None:
        ok, o = judge(x)
        g = gap_of(o)
        if g is not None and (g <= 0) != ok:
            raise ConstraintError(f"gap {g:.4g} and verdict {ok} disagree at {x:.6g} s")
        runs[x] = (ok, o, g)

    def secant(p, q):
        (xp, gp), (xq, gq) = p, q
        return None if gp == gq else xp - gp * (xq - xp) / (gq - gp)

    def inverse_quadratic(p, q, u):
        """x at g = 0 on the quadratic x(g) through three runs (None where two gaps are equal)."""
        (x1, g1), (x2, g2), (x3, g3) = p, q, u
        if g1 == g2 or g1 == g3 or g2 == g3:
            return None
        return (x1 * g2 * g3 / ((g1 - g2) * (g1 - g3)) + x2 * g1 * g3 / ((g2 - g1) * (g2 - g3))
                + x3 * g1 * g2 / ((g3 - g1) * (g3 - g2)))

    run(x0)
    widths: list[float] = []
    while True:
        fails = [x for x, (ok, _, _) in runs.items() if not ok]
        passes_ = [x for x, (ok, _, _) in runs.items() if ok]
        a = max(fails) if fails else None
        b = min(passes_) if passes_ else None
        if floor is not None and b is not None and b <= floor:
            return floor, floor, floor, [(x, ok, o, g) for x, (ok, o, g) in sorted(runs.items())], None
        if a is not None and b is not None:
            if a > b:
                raise ConstraintError(f"a failing offset {a:.6g} s lies above a passing one {b:.6g} s")
            if b - a <= h * (1 + 1e-9):
                break
            widths.append(b - a)
        if len(runs) >= max_runs:
            raise ConstraintError(f"no bracket of {h * 1e12:g} ps after {max_runs} runs (from {x0:.6g} s)")
        with_gap = [(x, g) for x, (_, _, g) in runs.items() if g is not None]
        r = None
        if len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]:
            r = 0.5 * (a + b)                # the bracket stopped shrinking: a halving
        elif len(with_gap) >= 2:
            near = sorted(with_gap, key=lambda e: abs(e[1]))[:3]
            r = inverse_quadratic(*near) if len(near) == 3 else None
            if r is None or (a is not None and r <= a) or (b is not None and r >= b):
                r = secant(*near[:2])
        elif len(with_gap) == 1 and slope is not None and slope < 0:
            x1, g1 = with_gap[0]
            r = x1 - g1 / slope
        if r is None or not math.isfinite(r):
            # no estimate: step from the run nearest the boundary in the direction its verdict gives
            if a is not None and b is not None:
                r = 0.5 * (a + b)
            elif b is None:
                r = a + first_step * 2 ** max(0, len(fails) - 1)
            else:
                r = b - first_step * 2 ** max(0, len(passes_) - 1)
        p_ = min(runs, key=lambda x: abs(x - r))
        toward = 1.0 if (r > p_ or (r == p_ and not runs[p_][0])) else -1.0
        x = p_ + toward * 0.9 * h if abs(r - p_) < 0.8 * h else r
        if (a is not None and x <= a) or (b is not None and x >= b) or x in runs:
            if a is None or b is None:
                x = (b - first_step) if a is None else (a + first_step)
            else:
                x = 0.5 * (a + b)
        if floor is not None and x < floor:
            x = floor if floor not in runs else 0.5 * (floor + b)
        run(x)
    ga, gb = runs[a][2], runs[b][2]
    value, slope_out = b, None
    if ga is not None and gb is not None and ga != gb:
        value = min(max(secant((a, ga), (b, gb)), a), b)
        slope_out = (gb - ga) / (b - a)
    return value, a, b, [(x, ok, o, g) for x, (ok, o, g) in sorted(runs.items())], slope_out


def step_out(judge, x0: float, resolution: float, expansions: int) -> tuple[float, float, int, list]:
    """A seeded pass/fail search (no continuous gap: removal): from x0, steps of resolution, 2 x resolution, ...
    in the direction the verdict gives until it flips (at most `expansions` + 3 steps, then ConstraintError),
    then halvings until the bracket is at most resolution wide. Returns (greatest failing x, least passing x,
    runs, [(x, passed, Outcome)])."""
    log = []
    known: dict[float, bool] = {}

    def j(x):
        if x not in known:
            p, o = judge(x)
            log.append((x, p, o))
            known[x] = p
        return known[x]

    first = j(x0)
    step = resolution
    x = x0
    for k in range(expansions + 4):
        x = x - step if first else x + step
        if j(x) != first:
            break
        step *= 2
    else:
        raise ConstraintError(f"the verdict at {x0:.6g} s does not flip within {expansions + 4} steps")
    lo = max(k for k, p in known.items() if not p)
    hi = min(k for k, p in known.items() if p)
    if lo > hi:
        raise ConstraintError(f"a failing offset {lo:.6g} s lies above a passing one {hi:.6g} s")
    while hi - lo > resolution * (1 + 1e-9):
        mid = 0.5 * (lo + hi)
        if j(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi, len(log), log


def _folder(cell: str, arc: Arc, pvt: str, point: tuple, crit: str, where: str) -> Path:
    tag = arc.name.replace("/", "_")
    pt = "_".join(f"{v * 1e12:.4g}" for v in point if v is not None)
    return paths.build_dir() / "char" / pvt / "constraint" / where / f"{cell}_{tag}_{crit}_{pt}"


def reference(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, source: str,
              tmax_factor: float = 1.0) -> Outcome | None:
    """The run with the constrained edge settled far from the related edge; None for removal (no
    output edge). A two-axis arc's constrained edge lies settled_ns plus both ramps from the related edge,
    so its transition does not reach the output: one reference per related transition serves the whole
    row, run with the index's first constrained transition."""
    if not arc.one_axis:
        s_con = index_grid(pvt, arc)[0][0]
    key = (cell, arc, pvt, s_con, s_rel, source, tmax_factor)
    with _lock:
        lock = _REF_LOCKS.setdefault(key, threading.Lock())
    with lock:                  # the rows' chains ask for the same reference at once: one run, one folder
        return _reference(*key)


_REF_LOCKS: dict[tuple, threading.Lock] = {}


@functools.cache
def _reference(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, source: str,
               tmax_factor: float = 1.0) -> Outcome | None:
    sc = expected(cell, arc, pvt)
    if not sc.moves:
        return None
    count_point(arc.timing_type, "reference")
    c = corner_.resolve(pvt)
    h = c.header
    far = float(settings()["settled_ns"]) * 1e-9 + dt.ramp_full(s_con, "rise", h) + \
        dt.ramp_full(s_rel if s_rel is not None else s_con, "rise", h)
    folder = _folder(cell, arc, pvt, (s_con, s_rel), "ref", source + _step_tag(tmax_factor))
    o = run_one(cell, arc, pvt, s_con, s_rel, far, folder, "ref", _netlist(pvt, source), "reference", tmax_factor)
    if o.delay is None or not captures(o, sc, c.vdd):
        raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): the reference run does not take the value "
                              f"(output delay {o.delay}, end level {o.end_level:.4g} V)")
    return o


def _step_tag(tmax_factor: float) -> str:
    """A run folder's suffix for a maximum step other than the configured one ("_step0.5")."""
    return "" if tmax_factor == 1.0 else f"_step{tmax_factor:g}"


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
           source: str = "copy", where: str = "grid", seed: float | None = None, seed_kind: str = "near",
           slope: float | None = None, tmax_factor: float = 1.0) -> Search:
    """_search once per point (cell, arc, pvt, transitions, criterion, netlist source, folder, maximum step): a
    later call at the same point, with whatever seed, gets the first call's Search. Its runs count as "grid
    search" where `where` is "grid", else as "direct"."""
    key = (cell, arc, pvt, s_con, s_rel, crit, source, where, tmax_factor)
    with _lock:
        lock = _SEARCH_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _SEARCHES:
            count_point(arc.timing_type, "grid search" if where == "grid" else "direct")
            _SEARCHES[key] = _search(*key, seed, seed_kind, slope)
        return _SEARCHES[key]


def found(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, crit: str = "pushout",
          source: str = "copy", where: str = "grid", tmax_factor: float = 1.0) -> Search | None:
    """The Search this process already made at that point, or None (nothing is run)."""
    with _lock:
        return _SEARCHES.get((cell, arc, pvt, s_con, s_rel, crit, source, where, tmax_factor))


def _search(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, crit: str,
            source: str, where: str, tmax_factor: float, seed: float | None, seed_kind: str,
            slope: float | None = None) -> Search:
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
    ref = reference(cell, arc, pvt, s_con, s_rel, source, tmax_factor)
    ref_delay = ref.delay if ref is not None else None
    sc0 = expected(cell, arc, pvt)
    folder = _folder(cell, arc, pvt, (s_con, s_rel), crit, where + _step_tag(tmax_factor))
    nl = _netlist(pvt, source)
    counter = [0]
    category = "grid search" if where == "grid" else "direct"

    def judge(x):
        counter[0] += 1
        o = run_one(cell, arc, pvt, s_con, s_rel, x, folder, f"step{counter[0]:02d}", nl, category, tmax_factor)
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
    runs0 = 0 if ref is None else 1
    if seed is not None and crit == "pushout":
        # the first step where the seed's run gives no Newton step: the seed kind's window
        first_step = float(s[{"near": "seed_window_ps", "extrapolated": "extrapolated_window_ps",
                              "step": "step_window_ps", "table": "table_window_ps"}[seed_kind]]) * 1e-12
        if not sc0.moves:
            # removal, seeded: steps out from the seed until the verdict flips, then halvings
            res = float(s["removal_resolution_ps"]) * 1e-12
            lo, hi, runs, log = step_out(judge, seed, res, expansions)
            return Search(hi, lo, hi, runs - 1, runs, False, ref_delay, [(x, p) for x, p, _ in log], res, "steps")
        res = float(s["resolution_ps"]) * 1e-12
        g = lambda o: gap(o, sc0, vdd, ref_delay)
        x0 = floor if floor is not None and seed - first_step <= floor else seed     # near the floor: the floor first
        value, lo, hi, log, slope_out = certify(judge, x0, g, res, first_step, slope,
                                                int(s["root_iterations"]) + expansions, floor)
        at_floor = floor is not None and lo == hi == floor
        return Search(value, lo, hi, len(log) - 1, len(log) + runs0, at_floor, ref_delay,
                      [(x, p) for x, p, _, _ in log], res, "secant", slope_out)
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
    return Search(value, lo_f, hi_p, len(searched) - 2, len(searched) + runs0, at_floor,
                  ref_delay, [(x, p) for x, p, _ in searched], resolution, how, _slope_near(searched, g, value))


def _slope_near(searched: list, g, value: float) -> float | None:
    """dg/dx through the two runs with a gap nearest the value (a later neighbour's Newton step), or None."""
    pts = sorted(((x, g(o)) for x, _, o in searched if g(o) is not None), key=lambda e: abs(e[0] - value))[:2]
    if len(pts) < 2 or pts[0][0] == pts[1][0]:
        return None
    return (pts[1][1] - pts[0][1]) / (pts[1][0] - pts[0][0])


def run_searches(jobs: list[tuple], label: str) -> dict[tuple, Search]:
    """Run search(*job) for every job in a thread pool (each search is one ngspice run at a time)."""
    out = {}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = {job: pool.submit(search, *job) for job in jobs}
        for i, job in enumerate(jobs, 1):
            out[job] = futures[job].result()
            runlog.progress(f"constraint searches ({label})", i, len(jobs))
    return out


