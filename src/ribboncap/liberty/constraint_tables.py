"""The walk over a constraint table: its grid (index_grid and, for a one-axis table, floor_points), the points
the direct gates judge (gate_points, midpoint_points, fixed_points), the order and seeds of a table's searches
(seed_for, search_table), a corner's tables in a pool (tables) and the direct searches (direct). The searches
are constraint_search's; the grid is described in constraints' docstring.
"""
from __future__ import annotations

import functools
import threading
from concurrent.futures import ThreadPoolExecutor

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.liberty import constraint_search as srch
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import deck_text as dt
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import interp, recipes
from ribboncap.liberty.constraint_arcs import (TIMING_TYPES, Arc, ConstraintError, index_grid, sample_arcs,
                                               settings)
from ribboncap.liberty.constraint_decks import pulse_floor
from ribboncap.liberty.constraint_search import Search, run_searches
from ribboncap.liberty.liberty_writer import Table

@functools.cache
def floor_points(cell: str, arc: Arc, pvt: str) -> tuple[float, ...]:
    """One-axis (min_pulse_width) tables: transitions near the corner where the narrowest full-swing pulse
    (pulse_floor, linear in the transition) overtakes the pulse the flop needs. From the value v at the
    index's first point: s1 = the transition whose floor equals v; then, floor_point_iterations times, the
    transition whose floor equals the value found at the last one (the flop's own need grows with the
    transition, so each step moves towards the corner). Each point lies strictly inside an index interval,
    else the iteration stops there. A min_pulse_width is the greater of the two, so the table has a corner
    there, which grid points must hold for linear interpolation to follow it. The searches are those
    tables() reuses (search caches by point)."""
    s = settings()
    if not arc.one_axis or int(s["floor_point_iterations"]) < 1:
        return ()
    i1 = index_grid(pvt, arc)[0]
    h = corner_.resolve(pvt).header
    per_s = pulse_floor(h, arc, dt.ramp_full(1.0, "rise", h))      # floor per second of transition
    v = srch.search(cell, arc, pvt, i1[0], None, "pushout", "copy", "grid").value
    out: list[float] = []
    for _ in range(int(s["floor_point_iterations"])):
        s_k = v / per_s
        if not any(a < s_k < b for a, b in zip(i1, i1[1:])) or \
                min(abs(s_k - x) for x in i1 + out) < 1e-3 * s_k:
            break
        out.append(s_k)
        v = srch.search(cell, arc, pvt, s_k, None, "pushout", "copy", "grid", v).value
    return tuple(out)


def grid(cell: str, arc: Arc, pvt: str) -> tuple[list[float], list[float] | None]:
    """The table's grid: index_grid, and for a one-axis table its floor_points."""
    i1, i2 = index_grid(pvt, arc)
    return sorted(i1 + list(floor_points(cell, arc, pvt))), i2


def grid_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    i1, i2 = grid(cell, arc, pvt)
    return [(a, None) for a in i1] if i2 is None else [(a, b) for a in i1 for b in i2]


def gate_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    """The direct gate's points: geometric midpoints of the first interval and of the last interval of
    both axes (one axis: of its first and last interval)."""
    i1, i2 = grid(cell, arc, pvt)
    m = dg.midpoint
    if i2 is None:
        return [(m(i1[0], i1[1]), None), (m(i1[-2], i1[-1]), None)]
    return [(m(i1[0], i1[1]), m(i2[0], i2[1])), (m(i1[-2], i1[-1]), m(i2[-2], i2[-1]))]


def midpoint_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    """The geometric midpoint of every other grid cell of the written grid (all but the gate's two: delay_grid.
    midpoint_cells), where no table value was searched. One axis: the midpoints of the inner intervals. The grid
    itself was refined after misses at earlier grids' midpoints (config history): those points are judged on
    every run as fixed points (fixed_points)."""
    i1, i2 = grid(cell, arc, pvt)
    m = dg.midpoint
    if i2 is None:
        return [(m(a, b), None) for a, b in list(zip(i1, i1[1:]))[1:-1]]
    return [(m(i1[i], i1[i + 1]), m(i2[j], i2[j + 1])) for i, j in dg.midpoint_cells(i1, i2)]


def fixed_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    """The points where an earlier grid missed the direct gate (config [characterisation.constraints]
    fixed_direct_points), for every table of the entry's timing_type at its pin, judged by the direct gate on
    every run whatever the grid. A point outside the grid's span, or with the wrong number of axes, raises."""
    i1, i2 = grid(cell, arc, pvt)
    out = []
    for e in settings()["fixed_direct_points"]:
        if e["timing_type"] not in TIMING_TYPES:
            raise ConstraintError(f"fixed_direct_points: unknown timing_type {e['timing_type']}")
        if e["timing_type"] != arc.timing_type or e["pin"] != arc.pin:
            continue
        pt = [float(v) * 1e-9 for v in e["point_ns"]]
        if len(pt) != (1 if i2 is None else 2):
            raise ConstraintError(f"fixed_direct_points {e}: {len(pt)} coordinates for a "
                                  f"{'one' if i2 is None else 'two'}-axis table")
        for v, ax in zip(pt, (i1, i2)):
            if not ax[0] <= v <= ax[-1]:
                raise ConstraintError(f"fixed_direct_points {e}: {v:.4g} s outside the grid [{ax[0]:.4g}, {ax[-1]:.4g}] s")
        out.append((pt[0], None if i2 is None else pt[1]))
    return out



# ----------------------------------------------------------------------------- tables
def seed_for(i: int, j: int, i1: list[float], i2: list[float] | None, vals: dict) -> tuple[float | None, str]:
    """The first run's offset and kind for grid point (i, j) of a table, from the values this table's own searches
    found before it (vals[(i, j)], s); a table is searched row by row, each row along the related transition (one
    axis: along the constrained transition). The grid is geometric, so the two-axis lines run in the logarithm of
    the transition (which predicted the main job's tables at 242fee8 better than lines in the transition itself:
    the first row's median error 4.7 ps against 7.6 ps, the other points' 0.32 ps against 0.50 ps for the step the
    row above took):
    - the first point: no seed (the wide bracket);
    - the second point of the first row (one axis: of the table): the first's value ("near");
    - the first row's later points: the line through the row's two previous points ("extrapolated");
      one axis: the line in the transition itself (a min_pulse_width grows linearly with it at the floor);
    - the first point of a later row: the line through the first column's two previous points, or the
      first row's first value for the second row ("near": the column changes fast);
    - the second point of a later row: its left neighbour plus the step the row above took between the same two
      columns ("step": v(i, j-1) + v(i-1, j) - v(i-1, j-1));
    - any other point: the row above's value plus the difference between this row and the row above, extended
      along the row by the line through that difference at the two previous columns ("step")."""
    import math

    def line(x0, x1, x, v0, v1):
        return v1 + (v1 - v0) * (x - x1) / (x1 - x0)
    if i2 is None:
        if i == 0:
            return None, "near"
        if i == 1:
            return vals[(0, 0)], "near"
        return line(i1[i - 2], i1[i - 1], i1[i], vals[(i - 2, 0)], vals[(i - 1, 0)]), "extrapolated"
    ln1, ln2 = [math.log(x) for x in i1], [math.log(x) for x in i2]
    if i == 0:
        if j == 0:
            return None, "near"
        if j == 1:
            return vals[(0, 0)], "near"
        return line(ln2[j - 2], ln2[j - 1], ln2[j], vals[(0, j - 2)], vals[(0, j - 1)]), "extrapolated"
    if j == 0:
        if i == 1:
            return vals[(0, 0)], "near"
        return line(ln1[i - 2], ln1[i - 1], ln1[i], vals[(i - 2, 0)], vals[(i - 1, 0)]), "near"
    if j == 1:
        return vals[(i, j - 1)] + vals[(i - 1, j)] - vals[(i - 1, j - 1)], "step"
    d1 = vals[(i, j - 1)] - vals[(i - 1, j - 1)]
    d2 = vals[(i, j - 2)] - vals[(i - 1, j - 2)]
    return vals[(i - 1, j)] + line(ln2[j - 2], ln2[j - 1], ln2[j], d2, d1), "step"


def slope_hint(i: int, j: int, found: dict[tuple[int, int], Search]) -> float | None:
    """The gap's slope where a neighbouring point's search ended (its left neighbour's, else the one above's), for
    the seeded search's first Newton step (constraint_search.certify); None where neither has one."""
    for k in ((i, j - 1), (i - 1, j)):
        if k in found and found[k].slope is not None:
            return found[k].slope
    return None


_GRID_SEARCHES: list[threading.BoundedSemaphore] = []
_GRID_LOCK = threading.Lock()


def _grid_searches() -> threading.BoundedSemaphore:
    """At most runlog.workers() grid searches in flight in the process, whatever the tables side by side: each holds
    its own circuit, and more circuits in flight than the ngspice sessions kept (decks.session) would make the
    sessions source a circuit on nearly every run."""
    with _GRID_LOCK:
        if not _GRID_SEARCHES:
            _GRID_SEARCHES.append(threading.BoundedSemaphore(runlog.workers()))
        return _GRID_SEARCHES[0]


def search_table(cell: str, arc: Arc, pvt: str) -> Table:
    """One table's grid searches, each seeded as seed_for and slope_hint say from points above it and to its left.
    Point (i, j) needs only points (i', j') with i' <= i and j' <= j, so the table is walked by anti-diagonals
    (i + j = 0, 1, ...): the points of one anti-diagonal run side by side, each after every point its seed reads,
    with the same seeds as a walk row by row would give. One ngspice run at a time per search."""
    i1, i2 = grid(cell, arc, pvt)
    cols = [None] if i2 is None else list(range(len(i2)))
    vals: dict[tuple[int, int], float] = {}
    found: dict[tuple[int, int], Search] = {}

    def one(i: int, jj: int) -> Search:
        seed, kind = seed_for(i, jj, i1, i2, vals)
        with _grid_searches():
            return srch.search(cell, arc, pvt, i1[i], None if i2 is None else i2[jj], "pushout", "copy", "grid", seed,
                               kind, slope_hint(i, jj, found))
    width = len(cols)
    with ThreadPoolExecutor(max_workers=max(1, min(width, len(i1), runlog.workers()))) as pool:
        for t in range(len(i1) + width - 1):
            diag = [(i, t - i) for i in range(len(i1)) if 0 <= t - i < width]
            for (i, jj), r in zip(diag, pool.map(lambda p: one(*p), diag)):
                vals[(i, jj)] = r.value
                found[(i, jj)] = r
    if i2 is None:
        return Table(list(i1), [], [[vals[(i, 0)] for i in range(len(i1))]])
    return Table(list(i1), list(i2), [[vals[(i, j)] for j in cols] for i in range(len(i1))])


@trace.cached()
@functools.cache
def tables(pvt: str) -> dict[str, dict[Arc, Table]]:
    """{cell: {arc: Table}} of the sample's constraint arcs at a corner (values in s), one table per pool
    job (search_table). A one-axis table has index_2 [] and one row."""
    jobs = [(cell, arc) for cell, arcs in sample_arcs(pvt).items() for arc in arcs]
    out: dict[str, dict[Arc, Table]] = {}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = [pool.submit(search_table, cell, arc, pvt) for cell, arc in jobs]
        for k, ((cell, arc), fut) in enumerate(zip(jobs, futures), 1):
            out.setdefault(cell, {})[arc] = fut.result()
            runlog.progress(f"constraint tables ({pvt} grid)", k, len(jobs))
    return out


def prefetch(pvts: list[str]) -> None:
    """The tables of the sample's arcs at every corner asked, searched in one pool (the two-axis tables first, as
    they take longest): the workers stay busy across corners, where tables(pvt) corner by corner would leave some
    idle at each corner's last tables. Each search is kept (constraint_search.search), so tables(pvt) then walks
    each table again without a run."""
    jobs = [(cell, arc, pvt) for pvt in pvts for cell, arcs in sample_arcs(pvt).items() for arc in arcs]
    jobs.sort(key=lambda j: j[1].one_axis)
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = [pool.submit(search_table, *j) for j in jobs]
        for k, fut in enumerate(futures, 1):
            fut.result()
            runlog.progress(f"constraint tables ({', '.join(pvts)} grid)", k, len(jobs))


def direct(pvt: str, which: str, crit: str = "pushout") -> dict[tuple[str, Arc, tuple], Search]:
    """Searches at the direct gate's points ("gate"), the earlier grids' miss points ("fixed") or the sampled
    points ("midpoints": every other grid-cell midpoint), on the kit's netlist where it lies (not the characterisation's copy)."""
    pick = {"gate": gate_points, "fixed": fixed_points, "midpoints": midpoint_points}[which]
    tabs = tables(pvt)
    jobs = []
    for cell, arcs in sample_arcs(pvt).items():
        for arc in arcs:
            for p in pick(cell, arc, pvt):
                seed = table_value(tabs[cell][arc], p[0], p[1])
                # push-out: the written table there, with the slope of the nearest grid point's search (certify);
                # capture: below it by up to tens of ps (+- seed_window_ps)
                jobs.append((cell, arc, pvt, p[0], p[1], crit, "kit", f"direct_{which}", seed,
                             "table" if crit == "pushout" else "near", nearest_slope(cell, arc, pvt, p)))
    res = run_searches(jobs, f"{pvt} direct {which} {crit}")
    return {(j[0], j[1], (j[3], j[4])): res[j] for j in jobs}


def nearest_slope(cell: str, arc: Arc, pvt: str, p: tuple[float, float | None]) -> float | None:
    """The gap's slope where the grid search at the grid point nearest p (in the logarithm of each transition)
    ended (constraint_search.Search.slope), a direct search's Newton hint; None where that search has none."""
    import math
    i1, i2 = grid(cell, arc, pvt)
    near = lambda axis, v: min(axis, key=lambda x: abs(math.log(x) - math.log(v)))
    r = srch.found(cell, arc, pvt, near(i1, p[0]), None if i2 is None else near(i2, p[1]), "pushout", "copy", "grid")
    return None if r is None else r.slope


def table_value(t: Table, s_con: float, s_rel: float | None) -> float:
    """A Table interpolated at a point (s): interp.bilinear, one axis interp.linear."""
    if not t.index_2:
        return interp.linear(t.index_1, t.values[0], s_con)
    return interp.bilinear(t.index_1, t.index_2, t.values, s_con, s_rel)

