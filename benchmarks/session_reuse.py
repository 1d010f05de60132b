"""Benchmark (not a test): circuit loads per ngspice run when more workers than slots take runs in turn, as the
Liberty stage's three corners side by side do. Run it on two checkouts to set them side by side, each on the
same count of cores:

    RIBBONCAP_BUILD=<a folder of its own> PYTHONPATH=<checkout>/src taskset -c <two cores> python benchmarks/session_reuse.py

Six constraint searches' worth of decks of sg13g2_dfrbp_1, two arcs (the first two of constraints.arcs_of with a
related-transition axis) at each of typ, slow and fast, each at the grid points (i, j) with i of 0, 2, 4, 6 and j of 0,
4, 8 of its index_grid and at the offset the main job's Liberty at commit 242fee8 holds there (../shared/baseline;
both checkouts run the same decks). Six threads, one per search, run their twelve decks one after the other through
ngspice.run_deck (sessions, slots): printed are the runs, the circuits sourced (Session.loads summed over the
process's sessions), the sessions, the wall time and the summed ngspice time of runlog. Every measure is optional
here (a run at an offset that does not capture still costs its transient).
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import bench_build


def main() -> int:
    build = bench_build.fresh_build_folder()
    if build is None:
        return 2
    from ribboncap import runlog
    from ribboncap.decks import ngspice, session
    from ribboncap.inputs import liberty_io, paths
    from ribboncap.liberty import characterise as ch
    from ribboncap.liberty import constraint_check as cc
    from ribboncap.liberty import constraints as cs
    from ribboncap.liberty import corner as corner_
    ch.use_sample("all")
    ff = "sg13g2_dfrbp_1"
    searches = []
    for pvt in ("typ", "slow", "fast"):
        base = paths.ROOT.parent / "shared" / "baseline" / "liberty-242fee8" / f"ribboncap_spine_{pvt}.lib"
        tabs = cc.read_constraints(liberty_io.parse_file(base), [ff], corner_.resolve(pvt).header)
        arcs = [a for a in cs.arcs_of(ff) if cs.index_grid(pvt, a)[1] is not None][:2]
        for arc in arcs:
            i1, i2 = cs.index_grid(pvt, arc)
            t = tabs[(ff, arc.pin, arc.timing_type, arc.related, arc.table)]
            searches.append([cs.deck(ff, arc, pvt, i1[i], i2[j], t.values[i][j])[0]
                             for i in (0, 2, 4, 6) for j in (0, 4, 8)])

    def search(k: int) -> None:
        for n, deck in enumerate(searches[k]):
            ngspice.run_deck(deck, build / f"search{k}" / f"run{n}", "deck", frozenset(ngspice.meas_names(deck)))

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(searches)) as pool:
        list(pool.map(search, range(len(searches))))
    wall = time.perf_counter() - t0
    sessions = set(session._idle)
    print(f"slots (workers) {runlog.workers()}; searches {len(searches)}; runs {sum(s.runs for s in sessions)}; "
          f"circuits sourced {sum(s.loads for s in sessions)}; sessions {len(sessions)}; wall {wall:.1f} s; "
          f"ngspice summed {runlog.seconds['ngspice']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
