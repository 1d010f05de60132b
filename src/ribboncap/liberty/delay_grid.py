"""The points of the delay and transition tables: the grid of a cell at a corner and the off-grid points
the direct gates run at.

Grid: built on the kit Liberty's own delay-table index of the corner and cell at hand, read with
liberty-parser at run time (kit_grid(pvt, cell)); only the index is read, no table value. The kit's
delay tables of a cell name the lu_table_template [characterisation].grid_template (index_1 input
transition, index_2 load); a table that gives its own index_1 or index_2 overrides the template's (the
kit's sg13g2_buf_4 tables give an index_2 four times the template's). All of a cell's kit delay tables
must share one index and name that template. grid(pvt, cell) cuts each interval [a, b] of both axes into
the fewest geometric steps, at least [characterisation].index_subdivisions, whose ratio is at most
[characterisation].max_step_ratio (one per axis), so that every kit point is also a point of ours (the kit
comparison is made at the kit's points) and no interval of ours spans more than that ratio.

Off-grid points: the direct gate's two (the first and the last interval of both axes, direct_points) and every
other grid-cell midpoint (midpoint_points), where no table value was characterised.
"""
from __future__ import annotations

import functools
import math

from ribboncap.inputs import kit, liberty_io
from ribboncap.liberty import corner as corner_
from ribboncap.liberty.recipes import CharError, settings

# Variables of the grid template (Liberty's names): index_1 and index_2.
GRID_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def check_index(name: str, vals: list[float]) -> list[float]:
    if len(vals) < 2 or any(not math.isfinite(v) for v in vals) or any(b <= a for a, b in zip(vals, vals[1:])):
        raise CharError(f"{name} must be finite and increasing with 2 or more points: {vals}")
    return vals


def grid_from(lib, template: str, h: liberty_io.Header) -> tuple[list[float], list[float]]:
    """(input transitions s, loads F) from a parsed Liberty's lu_table_template `template`."""
    found = lib.get_groups("lu_table_template", template)
    if len(found) != 1:
        raise CharError(f"lu_table_template {template}: {len(found)} groups in the Liberty (one expected)")
    g = found[0]
    got = (str(g["variable_1"]), str(g["variable_2"]))
    if got != GRID_VARIABLES:
        raise CharError(f"lu_table_template {template}: variables {got}, expected {GRID_VARIABLES}")
    try:
        i1 = [float(v) * h.time_s for v in g.get_array("index_1")[0]]
        i2 = [float(v) * h.cap_f for v in g.get_array("index_2")[0]]
    except (TypeError, ValueError, IndexError, AttributeError) as e:
        raise CharError(f"lu_table_template {template}: index not read ({e})") from None
    return check_index(f"{template} index_1", i1), check_index(f"{template} index_2", i2)


TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_cell_index(lib, cell: str, template: str, h: liberty_io.Header) -> tuple[list[float], list[float]]:
    """The index (s, F) of a cell's delay tables in a parsed Liberty: each table's own index_1 /
    index_2 where it gives one, the template's where it does not. Tables that differ, a table on
    another template, or a cell with no delay table raise CharError."""
    found = lib.get_groups("cell", cell)
    if len(found) != 1:
        raise CharError(f"cell {cell}: {len(found)} groups in the kit Liberty (one expected)")
    base = grid_from(lib, template, h)
    seen = set()
    for pg in found[0].get_groups("pin"):
        for tg in pg.get_groups("timing"):
            for name in TABLE_NAMES:
                for g in tg.get_groups(name):
                    if [str(a).strip('"') for a in g.args] != [template]:
                        raise CharError(f"{cell} {name}: template {g.args}, expected {template}")
                    idx = []
                    for key, unit, dflt in (("index_1", h.time_s, base[0]), ("index_2", h.cap_f, base[1])):
                        if g[key] is None:
                            idx.append(tuple(dflt))
                        else:
                            idx.append(tuple(check_index(f"{cell} {name} {key}",
                                                         [float(v) * unit for v in g.get_array(key)[0]])))
                    seen.add(tuple(idx))
    if len(seen) != 1:
        raise CharError(f"cell {cell}: {len(seen)} different delay-table indexes in the kit Liberty (one expected)")
    i1, i2 = seen.pop()
    return list(i1), list(i2)


@functools.cache
def kit_grid(pvt: str, cell: str) -> tuple[list[float], list[float]]:
    """(input transitions in s, loads in F): the index of the kit's delay tables of this cell and corner."""
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    return kit_cell_index(lib, cell, settings()["grid_template"], corner_.resolve(pvt).header)


def refine(vals: list[float], n: int) -> list[float]:
    """The index with each interval [a, b] cut into n geometric steps: a * (b / a) ** (k / n)."""
    if n < 1:
        raise CharError(f"refinement {n} < 1")
    return refine_to_ratio(vals, n, math.inf)


def pieces(a: float, b: float, n_min: int, max_ratio: float) -> int:
    """The fewest geometric steps, at least n_min, that cut [a, b] into steps of ratio at most max_ratio."""
    if n_min < 1 or not max_ratio > 1:
        raise CharError(f"pieces: at least {n_min} steps of ratio at most {max_ratio}")
    if math.isinf(max_ratio):
        return n_min
    # the 1e-9 keeps an interval of exactly max_ratio ** k at k steps despite rounding
    return max(n_min, math.ceil(math.log(b / a) / math.log(max_ratio) - 1e-9))


def refine_to_ratio(vals: list[float], n_min: int, max_ratio: float) -> list[float]:
    """The index with each interval [a, b] cut into pieces(a, b, n_min, max_ratio) geometric steps
    a * (b / a) ** (k / n): the index's own points stay points, no step is wider than max_ratio."""
    check_index("index to refine", vals)
    out = []
    for a, b in zip(vals, vals[1:]):
        n = pieces(a, b, n_min, max_ratio)
        out += [a * (b / a) ** (k / n) for k in range(n)]
    return out + [vals[-1]]


def grid_rule() -> tuple[int, tuple[float, float]]:
    """(least steps per kit interval, (largest step ratio of index_1, of index_2)) from config [characterisation]."""
    s = settings()
    r = [float(v) for v in s["max_step_ratio"]]
    if len(r) != 2:
        raise CharError(f"[characterisation] max_step_ratio: {r} (one per axis expected)")
    return int(s["index_subdivisions"]), (r[0], r[1])


@functools.cache
def grid(pvt: str, cell: str) -> tuple[list[float], list[float]]:
    """(input transitions in s, loads in F) of the project's tables: the kit's index of this cell and
    corner, each interval of both axes cut into the fewest geometric steps, at least
    [characterisation].index_subdivisions, of ratio at most max_step_ratio (the kit's own points stay grid
    points)."""
    slews, loads = kit_grid(pvt, cell)
    n, (r1, r2) = grid_rule()
    return refine_to_ratio(slews, n, r1), refine_to_ratio(loads, n, r2)


def midpoint(a: float, b: float) -> float:
    """Geometric midpoint of an interval."""
    return math.sqrt(a * b)


def cell_midpoints(slews: list[float], loads: list[float]) -> dict[tuple[int, int], tuple[float, float]]:
    """{(i, j): geometric midpoint of grid cell [slews i, i+1] x [loads j, j+1]}."""
    return {(i, j): (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def gate_cells(slews: list[float], loads: list[float]) -> list[tuple[int, int]]:
    """The two grid cells of the direct gate: the first interval of both axes and the last of both."""
    return [(0, 0), (len(slews) - 2, len(loads) - 2)]


def direct_points(pvt: str, cell: str) -> list[tuple[float, float]]:
    """Off-grid (input transition s, load F) points of the direct gate, from the index alone."""
    slews, loads = grid(pvt, cell)
    mids = cell_midpoints(slews, loads)
    return [mids[c] for c in gate_cells(slews, loads)]


def corner_cells(slews: list[float], loads: list[float]) -> list[tuple[int, int]]:
    """The grid's four corner cells: the gate's two (first and last interval of both axes) and the two across:
    the first transition interval with the last load interval, and the last transition interval with the first load
    interval (where a slow input drives a small load, or a fast input a large one)."""
    i, j = len(slews) - 2, len(loads) - 2
    return [(0, 0), (i, j), (0, j), (i, 0)]


def corner_points(pvt: str, cell: str) -> list[tuple[float, float]]:
    """The midpoints of the grid's four corner cells (corner_cells): the step-convergence gate's points."""
    slews, loads = grid(pvt, cell)
    mids = cell_midpoints(slews, loads)
    return [mids[c] for c in corner_cells(slews, loads)]


def midpoint_cells(slews: list[float], loads: list[float]) -> list[tuple[int, int]]:
    """Every grid cell other than the direct gate's two (gate_cells)."""
    gate = set(gate_cells(slews, loads))
    return [c for c in sorted(cell_midpoints(slews, loads)) if c not in gate]


def midpoint_points(pvt: str, cell: str) -> list[tuple[float, float]]:
    """The geometric midpoint of every grid cell other than the direct gate's two: the midpoint gate's points,
    where no table value was characterised."""
    slews, loads = grid(pvt, cell)
    mids = cell_midpoints(slews, loads)
    return [mids[c] for c in midpoint_cells(slews, loads)]

