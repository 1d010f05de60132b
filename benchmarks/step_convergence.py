"""Benchmark (not a test): the values the step-convergence gate judges, at a transient maximum step and tolerances given
on the command line, so that two settings can be set side by side (how config/study.toml's tran_options and
tran_max_step_ps were chosen; its history names the runs).

    RIBBONCAP_BUILD=<a folder of its own> PYTHONPATH=<checkout>/src python benchmarks/step_convergence.py \\
        constraint|delay TMAX_PS "OPTIONS" OUT.json
    python benchmarks/step_convergence.py compare A.json B.json

constraint: the searches of CI's sample at the direct gate's gate and fixed points (the kit's netlist, seeded at the
baseline Liberty's value there, ../shared/baseline); delay: the decks of CI's delay sample at the midpoints of the
grid's four corner cells (delay_grid.corner_points, the step-convergence gate's points; before the gate took the two
across, the script took the direct gate's two). OPTIONS replaces the deck kind's configured tran_options and TMAX_PS
its tran_max_step_ps, in this process only (the configuration read is patched in memory; no file changes). compare prints, item by item, the two values and
their difference against the gate's allowance (the search's resolution; max(0.1 %, 0.1 ps)), and the worst.
"""
import json
import sys
import time
from pathlib import Path

import bench_build


def _patched(kind: str, tmax_ps: float, options: str) -> None:
    from ribboncap.inputs import config
    data = json.loads(json.dumps(config.study()))
    sec = data["characterisation"]["constraints"] if kind == "constraint" else data["characterisation"]
    sec["tran_max_step_ps"] = tmax_ps
    sec["tran_options"] = options
    config.study = lambda: data


def run(kind: str, tmax_ps: float, options: str, out: str) -> int:
    build = bench_build.fresh_build_folder()
    if build is None:
        return 2
    _patched(kind, tmax_ps, options)
    from ribboncap import runlog
    from ribboncap.inputs import liberty_io, paths
    from ribboncap.liberty import characterise as ch
    from ribboncap.liberty import constraint_arcs as ca
    from ribboncap.liberty import recipes
    from ribboncap.liberty import constraint_check as cc
    from ribboncap.liberty import constraint_tables as ctab
    from ribboncap.liberty import corner as corner_
    from ribboncap.liberty import delay_grid, step_convergence, table_walk
    from ribboncap.liberty.constraint_search import run_searches
    ch.use_sample("ci")
    t0 = time.time()
    rows = []
    for pvt in recipes.corners():
        if kind == "constraint":
            base = liberty_io.parse_file(paths.ROOT.parent / "shared" / "baseline" / "liberty-242fee8" /
                                         f"{recipes.lib_name(pvt)}.lib")
            tabs = cc.read_constraints(base, list(ca.sample_arcs(pvt)), corner_.resolve(pvt).header)
            jobs = []
            for cell, arcs in ca.sample_arcs(pvt).items():
                for arc in arcs:
                    t = tabs[cc.key_of(cell, arc)]
                    for p in ctab.gate_points(cell, arc, pvt) + ctab.fixed_points(cell, arc, pvt):
                        jobs.append((cell, arc, pvt, p[0], p[1], "pushout", "kit", "bench", ctab.table_value(t, *p),
                                     "table"))
            res = run_searches(jobs, f"{pvt} searches")
            rows += [{"item": f"{pvt} {j[0]} {j[1].name} {j[3]:.6g},{j[4]}", "value": res[j].value,
                      "allowance": step_convergence.resolution_of(j[1]), "runs": res[j].runs} for j in jobs]
        else:
            for cell in recipes.cells(pvt):
                got = table_walk.run_points(cell, pvt, delay_grid.corner_points(pvt, cell), "bench")
                for pt, meas in got.items():
                    for (pin, rel, name), v in meas.items():
                        s = step_convergence.settings()
                        rows.append({"item": f"{pvt} {cell} {rel}->{pin} {name} {pt[0]:.6g},{pt[1]:.6g}", "value": v,
                                     "allowance": max(float(s["delay_rel"]) * abs(v), float(s["delay_abs_ps"]) * 1e-12)})
    Path(out).write_text(json.dumps({"kind": kind, "tmax_ps": tmax_ps, "options": options, "rows": rows,
                                     "wall_s": time.time() - t0, "runs": runlog.summary()}, indent=0))
    print(f"{kind} at {tmax_ps:g} ps, .option {options!r}: {len(rows)} values, {runlog.summary()}, "
          f"wall {time.time() - t0:.0f} s")
    return 0


def compare(a: str, b: str) -> int:
    A, B = json.loads(Path(a).read_text()), json.loads(Path(b).read_text())
    if [r["item"] for r in A["rows"]] != [r["item"] for r in B["rows"]]:
        print("the two runs hold different items", file=sys.stderr)
        return 2
    worst = (0.0, "")
    for ra, rb in zip(A["rows"], B["rows"]):
        ratio = abs(rb["value"] - ra["value"]) / ra["allowance"]
        worst = max(worst, (ratio, ra["item"]))
        print(f"{ra['item']}: {ra['value'] * 1e12:.3f} / {rb['value'] * 1e12:.3f} ps, {ratio:.2f} of the allowance")
    print(f"worst {worst[0]:.2f} of the allowance: {worst[1]} ({A['tmax_ps']:g} ps {A['options']!r} against "
          f"{B['tmax_ps']:g} ps {B['options']!r})")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        sys.exit(compare(sys.argv[2], sys.argv[3]))
    if len(sys.argv) == 5 and sys.argv[1] in ("constraint", "delay"):
        sys.exit(run(sys.argv[1], float(sys.argv[2]), sys.argv[3], sys.argv[4]))
    print(__doc__, file=sys.stderr)
    sys.exit(2)
