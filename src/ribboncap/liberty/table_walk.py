"""The walk over a delay grid: which decks a set of (input transition, load) points takes (_groups), the
pool that runs them (run_cells: every cell's decks in one ngspice.run_many; run_points: one cell) and the tables of a corner (tables: every cell's grid
points, delay_grid.grid, on the characterisation's netlist copy). The decks are delay_tables'.
"""
from __future__ import annotations

import functools
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.decks import ngspice
from ribboncap.inputs import paths
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import delay_tables
from ribboncap.liberty import netlist as netlist_copy
from ribboncap.liberty.corner import Corner
from ribboncap.liberty.delay_grid import grid
from ribboncap.liberty.liberty_writer import Table
from ribboncap.liberty.recipes import COMB, CharError, cells, deck_arcs, sample_name


def _groups(cell: str, points: list[tuple[float, float]]) -> list[tuple[float, list[float]]]:
    """Decks of a point set: combinational cells one deck per input transition with all its loads,
    flip-flops one deck per point (their run time grows with the instance count; separate decks
    run in parallel)."""
    if cell in COMB:
        by: dict[float, list[float]] = {}
        for s, c in points:
            by.setdefault(s, []).append(c)
        return [(s, cs) for s, cs in by.items()]
    return [(s, [c]) for s, c in points]


def settle_probes(pvt: str, cell_names: list[str]) -> None:
    """Every (cell, arc) settle probe of the cells (delay_tables.settle_probe, cached) side by side, before the decks
    that need them are built (each probe is two runs one after the other; built one by one they ran serially)."""
    todo = [(cell, key) for cell in cell_names for key in deck_arcs(cell)]
    with ThreadPoolExecutor(max_workers=max(1, min(len(todo), runlog.workers()))) as pool:
        list(pool.map(lambda ck: delay_tables.settle_probe(ck[0], pvt, ck[1]), todo))


def run_cells(pvt: str | Corner, points: dict[str, list[tuple[float, float]]], folder: str,
              netlist: Path | None = None, tmax_factor: float = 1.0, other: str = "same"
              ) -> dict[str, dict[tuple[float, float], dict]]:
    """Run every arc of every cell at its (input transition s, load F) points under build/char/<pvt>/<folder>/, all
    cells' decks in one pool (ngspice.run_many). netlist: the cell netlist the decks include (default the kit's file
    where it lies); tmax_factor: the decks' maximum step as a fraction of the configured one
    (deck_text.tran_max_step); other: a flip-flop's other output while one is measured (deck_text.OTHER_OUTPUT;
    "same", the tables' condition).

    Returns {cell: {point: {(output pin, related pin, table name): s}}}."""
    c = corner_.resolve(pvt)
    settle_probes(c.name, list(points))
    groups = {}
    decks = {}
    for cell, pts in points.items():
        if len(set(pts)) != len(pts):
            raise CharError(f"{cell}: repeated points")
        groups[cell] = _groups(cell, pts)
        for key in deck_arcs(cell):
            for g, (s, cs) in enumerate(groups[cell]):
                decks[f"{cell}_{key}_{g:02d}"] = delay_tables.deck(cell, c, s, cs, related=key, netlist=netlist,
                                                                   tmax_factor=tmax_factor, other=other)
    res = ngspice.run_many(decks, paths.build_dir() / "char" / c.name / folder)
    out: dict = {}
    for cell, pts in points.items():
        out[cell] = {pt: {} for pt in pts}
        for key, rels in deck_arcs(cell).items():
            for g, (s, cs) in enumerate(groups[cell]):
                for k, load in enumerate(cs):
                    for rel in rels:
                        for (op, name), v in delay_tables.parse(cell, c, res[f"{cell}_{key}_{g:02d}"], s, rel, k).items():
                            out[cell][(s, load)][(op, rel, name)] = v
    return out


def run_points(cell: str, pvt: str | Corner, points: list[tuple[float, float]], folder: str,
               netlist: Path | None = None, tmax_factor: float = 1.0) -> dict[tuple[float, float], dict]:
    """run_cells for one cell: {point: {(output pin, related pin, table name): s}}."""
    return run_cells(pvt, {cell: points}, folder, netlist, tmax_factor)[cell]


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)],
              lambda pvt: ["ci.sample"] if sample_name() == "ci" else [])
@functools.cache
def tables(pvt: str) -> dict[str, dict[tuple[str, str, str], Table]]:
    """{cell: {(output pin, related pin, table name): Table}} over the cell's grid at the corner."""
    grids = {cell: grid(pvt, cell) for cell in cells(pvt)}
    runs = run_cells(pvt, {cell: [(s, c) for s in sl for c in lo] for cell, (sl, lo) in grids.items()}, "grid",
                     netlist_copy.copy_for(pvt))
    out = {}
    for cell, (slews, loads) in grids.items():
        res = runs[cell]
        keys = sorted(next(iter(res.values())))
        out[cell] = {k: Table(list(slews), list(loads), [[res[(s, c)][k] for c in loads] for s in slews])
                     for k in keys}
    return out
