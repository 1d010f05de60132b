"""The points of the delay and transition tables: the grid of a cell at a corner and the off-grid points
the direct gates run at.

Grid: built on the kit Liberty's own delay-table index of the corner and cell at hand, read with
liberty-parser at run time (kit_grid(pvt, cell)); only the index is read, no table value. The kit's
delay tables of a cell name the lu_table_template [characterisation].grid_template (index_1 input
transition, index_2 load); a table that gives its own index_1 or index_2 overrides the template's (the
kit's sg13g2_buf_4 tables give an index_2 four times the template's). All of a cell's kit delay tables
must share one index and name that template. grid(pvt, cell) cuts each interval of both axes into
[characterisation].index_subdivisions geometric steps, so that every kit point is also a point of
ours (the kit comparison is made at the kit's points).
"""
from __future__ import annotations

import functools
import math

import numpy as np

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
    check_index("index to refine", vals)
    out = []
    for a, b in zip(vals, vals[1:]):
        out += [a * (b / a) ** (k / n) for k in range(n)]
    return out + [vals[-1]]


@functools.cache
def grid(pvt: str, cell: str) -> tuple[list[float], list[float]]:
    """(input transitions in s, loads in F) of the project's tables: the kit's index of this cell and
    corner, each interval of both axes cut into [characterisation].index_subdivisions geometric steps
    (the kit's own points stay grid points)."""
    slews, loads = kit_grid(pvt, cell)
    n = int(settings()["index_subdivisions"])
    return refine(slews, n), refine(loads, n)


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


def sample_cells_from(slews: list[float], loads: list[float], n: int, seed: int) -> list[tuple[int, int]]:
    """A fixed-seed random sample (numpy default_rng) of n grid cells other than the gate's two."""
    gate = set(gate_cells(slews, loads))
    cands = [c for c in sorted(cell_midpoints(slews, loads)) if c not in gate]
    if not 0 < n <= len(cands):
        raise CharError(f"sample of {n} cells out of {len(cands)}")
    pick = np.random.default_rng(seed).choice(len(cands), size=n, replace=False)
    return sorted(cands[int(k)] for k in pick)


def sample_points(pvt: str, cell: str) -> list[tuple[float, float]]:
    slews, loads = grid(pvt, cell)
    mids = cell_midpoints(slews, loads)
    cells_ = sample_cells_from(slews, loads, int(settings()["sample_cells"]), int(settings()["sample_seed"]))
    return [mids[c] for c in cells_]
