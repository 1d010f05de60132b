"""Benchmark (not a test): the constraint tables of sg13g2_dfrbp_1 setup_rising (rise_constraint and
fall_constraint) at typ on the main job's grid, searched as the main job searches them (constraints.search_table,
one table per worker of a pool). Prints each table's values and the ngspice run count and summed run time, so two
checkouts' outputs can be compared value by value as well as timed:

    RIBBONCAP_BUILD=/tmp/bench-a PYTHONPATH=<checkout>/src python benchmarks/constraint_table.py

Each call starts from an empty build folder of its own (RIBBONCAP_BUILD; it is emptied first).
"""
import sys
from concurrent.futures import ThreadPoolExecutor

import bench_build


def main() -> int:
    build = bench_build.fresh_build_folder()
    if build is None:
        return 2
    from ribboncap import runlog
    from ribboncap.liberty import characterise as ch
    from ribboncap.liberty import constraints as cs
    ch.use_sample("all")
    cell = "sg13g2_dfrbp_1"
    arcs = [a for a in cs.arcs_of(cell) if a.timing_type == "setup_rising"]
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        tables = list(pool.map(lambda a: cs.search_table(cell, a, "typ"), arcs))
    for arc, t in zip(arcs, tables):
        print(arc.name)
        for row in t.values:
            print(" ".join(f"{v:.6e}" for v in row))
    print(runlog.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
