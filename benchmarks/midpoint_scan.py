"""Measurement (not a test): a Liberty's tables against direct ngspice at every grid-cell midpoint, to choose the
grids' step ratios (config [characterisation] and [characterisation.constraints] max_step_ratio, whose histories cite
its runs). Each value is judged as the direct gate judges (|error| / max(5 %, 2 ps)); it prints per cell and table the
midpoints past the allowance and the worst, and per point every constraint search.

    RIBBONCAP_BUILD=<a folder of its own> PYTHONPATH=<checkout>/src python benchmarks/midpoint_scan.py delay <folder> <pvts> <cells>
    ... midpoint_scan.py constraint <folder> <pvt> <cell> <timing_types>
    ... midpoint_scan.py grid <ratio of index_1> <ratio of index_2> <least steps> <pvts> <cells>

delay / constraint: the tables of <folder>/ribboncap_spine_<pvt>.lib (a main job's Liberty), on its own index; the
direct runs on the kit's netlist where it lies (delay: table_walk.run_cells; constraint: a push-out search seeded from
the table, constraint_search.search). grid: a candidate delay grid (each kit interval cut into the fewest geometric
steps, at least <least steps>, of at most the ratios) characterised on the kit's netlist and set against runs at its
own midpoints; nothing is written to a Liberty. <pvts>, <cells>, <timing_types>: comma-separated.
"""
import sys
from collections import defaultdict
from pathlib import Path

import bench_build


def _ratio(lib_v: float, run_v: float) -> float:
    return abs(lib_v - run_v) / max(0.05 * abs(run_v), 2e-12)


def _print(worst: dict) -> None:
    for key, (n, ratio, where) in sorted(worst.items()):
        print(*key, f"past the allowance: {n}", f"worst {ratio:.2f}", where, flush=True)


def _note(worst: dict, key: tuple, ratio: float, where: str) -> None:
    w = worst.setdefault(key, [0, 0.0, ""])
    w[0] += ratio > 1
    if ratio > w[1]:
        w[1], w[2] = ratio, where


def delay(folder: Path, pvts: list[str], cells: list[str]) -> None:
    from ribboncap.inputs import liberty_io
    from ribboncap.liberty import delay_grid as dg
    from ribboncap.liberty import interp, libread, table_walk
    for pvt in pvts:
        lib = liberty_io.parse_file(folder / f"ribboncap_spine_{pvt}.lib")
        h = liberty_io.read_header(lib)
        tabs = libread.read_tables(lib, cells)
        pts = {}
        for cell in cells:
            i1, i2, _ = next(t for k, t in tabs.items() if k[0] == cell)
            pts[cell] = list(dg.cell_midpoints([v * h.time_s for v in i1], [v * h.cap_f for v in i2]).values())
        runs = table_walk.run_cells(pvt, pts, "midpoint_scan")
        worst: dict = {}
        for cell, per in runs.items():
            for (s, c), meas in per.items():
                for (pin, rel, name), v in meas.items():
                    i1, i2, vals = tabs[(cell, pin, rel, name)]
                    lv = interp.bilinear(i1, i2, vals, s / h.time_s, c / h.cap_f) * h.time_s
                    _note(worst, (pvt, cell, f"{rel}->{pin}", name), _ratio(lv, v),
                          f"at {s * 1e9:.4g} ns, {c * 1e15:.4g} fF: Liberty {lv * 1e12:.2f} ps, run {v * 1e12:.2f} ps")
        _print(worst)


def constraint(folder: Path, pvt: str, cell: str, timing_types: list[str]) -> None:
    from ribboncap.inputs import liberty_io
    from ribboncap.liberty import constraint_arcs as ca
    from ribboncap.liberty import constraint_check as cc
    from ribboncap.liberty import constraint_search as srch
    from ribboncap.liberty import delay_grid as dg
    lib = liberty_io.parse_file(folder / f"ribboncap_spine_{pvt}.lib")
    tabs = cc.read_constraints(lib, [cell], liberty_io.read_header(lib))
    jobs = []
    for arc in ca.arcs_of(cell):
        if arc.timing_type not in timing_types or arc.one_axis:
            continue
        t = tabs[cc.key_of(cell, arc)]
        for (a, b), p in sorted(dg.cell_midpoints(t.index_1, t.index_2).items()):
            jobs.append((cell, arc, pvt, p[0], p[1], "pushout", "kit", "midpoint_scan", cc.value_at(t, *p), "table", None))
    res = srch.run_searches(jobs, "midpoint scan")
    worst: dict = {}
    for j in jobs:
        lv, v = cc.value_at(tabs[cc.key_of(cell, j[1])], j[3], j[4]), res[j].value
        where = f"at {j[3] * 1e9:.4g}, {j[4] * 1e9:.4g} ns: Liberty {lv * 1e12:.2f} ps, run {v * 1e12:.2f} ps"
        print(pvt, cell, j[1].timing_type, j[1].table, where, f"{_ratio(lv, v):.2f}", flush=True)
        _note(worst, (pvt, cell, j[1].timing_type, j[1].table), _ratio(lv, v), where)
    _print(worst)


def grid(r1: float, r2: float, n_min: int, pvts: list[str], cells: list[str]) -> None:
    from ribboncap.liberty import delay_grid as dg
    from ribboncap.liberty import interp, table_walk
    for pvt in pvts:
        grids = {c: (dg.refine_to_ratio(dg.kit_grid(pvt, c)[0], n_min, r1),
                     dg.refine_to_ratio(dg.kit_grid(pvt, c)[1], n_min, r2)) for c in cells}
        on = table_walk.run_cells(pvt, {c: [(a, b) for a in g[0] for b in g[1]] for c, g in grids.items()}, "scan_grid")
        mid = table_walk.run_cells(pvt, {c: list(dg.cell_midpoints(*g).values()) for c, g in grids.items()}, "scan_mid")
        worst: dict = {}
        for cell, (sl, lo) in grids.items():
            for (s, c), meas in mid[cell].items():
                for k, v in meas.items():
                    lv = interp.bilinear(sl, lo, [[on[cell][(a, b)][k] for b in lo] for a in sl], s, c)
                    _note(worst, (pvt, cell, f"{len(sl)}x{len(lo)}", f"{k[1]}->{k[0]}", k[2]), _ratio(lv, v),
                          f"at {s * 1e9:.4g} ns, {c * 1e15:.4g} fF: table {lv * 1e12:.2f} ps, run {v * 1e12:.2f} ps")
        _print(worst)


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[1] not in ("delay", "constraint", "grid") or bench_build.fresh_build_folder() is None:
        print(__doc__, file=sys.stderr)
        return 2
    from ribboncap.liberty import recipes
    recipes.use_sample("all")
    split = lambda s: s.split(",")
    if argv[1] == "delay":
        delay(Path(argv[2]), split(argv[3]), split(argv[4]))
    elif argv[1] == "constraint":
        constraint(Path(argv[2]), argv[3], argv[4], split(argv[5]))
    else:
        grid(float(argv[2]), float(argv[3]), int(argv[4]), split(argv[5]), split(argv[6]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
