"""The Liberty stage as the main job calls it (flow.run_all: run()): stage(), which characterises, writes and
checks the project's Liberty at every PVT corner of config [pvt]; then, when the main job's sample ("all") is
active, the committed sample's recipe (config [characterisation.committed_sample]) written from the same
characterisation into the build folder and set beside tests/cases' committed copy.

stage() returns every corner's verdicts and the constraint arcs' per-arc results (constraint_check.Recorded)
with the report's lines made from them; nothing is kept in a module global for the report to read."""
from __future__ import annotations

import functools
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.inputs import config, paths
from ribboncap.liberty import (constraint_arcs, constraint_check, constraint_report, constraint_tables, libcompare,
                               liberty_build)
from ribboncap.liberty import other_output, recipes, step_convergence, swap_check, yosys_map


def committed_sample() -> dict:
    return config.study()["characterisation"]["committed_sample"]


def write_committed_sample() -> dict:
    """The committed sample's cells at its corner, written by liberty_build.write_sample from this process's
    characterisation to build/liberty/samples/<name>; {"path", "committed", "identical"} (identical: byte for byte
    the file tests/cases holds)."""
    s = committed_sample()
    committed = paths.ROOT / s["file"]
    out = liberty_build.write_sample(s["pvt"], list(s["cells"]),
                                     paths.build_dir() / "liberty" / "samples" / Path(s["file"]).name)
    same = committed.is_file() and committed.read_bytes() == out.read_bytes()
    return {"path": out, "committed": committed, "identical": same}


def _corner(pvt: str, command: str) -> dict:
    """One corner of the stage: its Liberty written, every comparison and gate recorded, OpenSTA's read and Yosys'
    map of it, and its report lines (stage runs the corners side by side, each its own pools)."""
    path = liberty_build.liberty_file(pvt)
    v = libcompare.record_all(pvt, command)
    verdicts = dict(v)
    gates_ = [v[f"{g}.{pvt}"] for g in libcompare.GATE_IDS]
    results, pairs = None, []
    if constraint_arcs.sample_arcs(pvt):
        rec = constraint_check.record_all(pvt, command)
        results = rec.results
        pairs = swap_check.record(pvt, command)
        verdicts.update(rec.verdicts)
        gates_ += [rec.verdicts[f"{g}.{pvt}"] for g in constraint_check.GATE_IDS if f"{g}.{pvt}" in rec.verdicts]
    oo = other_output.record(pvt, command)
    verdicts.update({x.name: x for x in oo.values()})
    sv = step_convergence.record_all(pvt, command)
    verdicts.update(sv)
    gates_ += list(sv.values())
    yosys_map.sta_read(pvt)
    ycells = yosys_map.yosys_map(pvt)
    lines = libcompare.report_lines(pvt, v, ycells) + other_output.report_lines(pvt, oo)
    lines += constraint_report.report_lines(pvt, results, pairs)
    lines += [f"Step convergence at PVT {pvt} (the direct gate's searches and decks rerun at half the maximum "
              f"step; an accuracy gate):", ""] + [f"- {x.text()}" for x in sv.values()] + [""]
    return {"path": path, "verdicts": verdicts, "gates": gates_, "constraint_results": results,
            "yosys_cells": ycells, "lines": lines}


@trace.cached()
@functools.cache
def stage(command: str = "ribboncap.liberty.liberty_stage.stage") -> dict:
    """The whole Liberty stage at every PVT corner of config [pvt]: characterise, write, compare and
    record, OpenSTA read and Yosys map of each corner's Liberty.

    Returns {'liberty': {pvt: path}, 'verdicts': {id.pvt: Verdict}, 'gates': [gate Verdicts],
    'yosys_cells': {pvt: {...}}, 'constraint_results': {pvt: {arc key: constraint_check.ArcResult}} (the
    corners whose sample has constraint arcs), 'lines': [markdown lines]}. Raises on any failure that keeps a
    check from running (including an OpenSTA or Yosys warning and a written arc that disagrees with the
    simulated response); a missed gate is in its verdict."""
    constraint_tables.prefetch(recipes.corners())    # every corner's constraint tables in one pool
    with ThreadPoolExecutor(max_workers=len(recipes.corners())) as pool:     # the corners side by side
        done = list(pool.map(lambda pvt: _corner(pvt, command), recipes.corners()))
    paths_, verdicts, lines, ycells, cresults, gates_ = {}, {}, [], {}, {}, []
    for pvt, c in zip(recipes.corners(), done):
        paths_[pvt] = c["path"]
        verdicts.update(c["verdicts"])
        gates_ += c["gates"]
        ycells[pvt] = c["yosys_cells"]
        if c["constraint_results"] is not None:
            cresults[pvt] = c["constraint_results"]
        lines += c["lines"]
    bench = constraint_report.benchmark_lines()
    if bench:
        lines += ["#### Constraint characterisation: points, ngspice runs and time per timing_type and category "
                  "(benchmark figures, this process: the tables' grid searches, their reference runs, the direct "
                  "gates' searches with the step-convergence reruns, and the sign check)", ""] + bench + [""]
    return {"liberty": paths_, "verdicts": verdicts, "gates": gates_, "yosys_cells": ycells,
            "constraint_results": cresults, "lines": lines}


def run(command: str = "ribboncap run") -> dict:
    res = stage(command)
    if recipes.sample_name() == "all":
        smp = write_committed_sample()
        res["committed_sample"] = smp
        res["lines"] += [f"Committed sample ({smp['committed'].relative_to(paths.ROOT)}: "
                         f"{', '.join(committed_sample()['cells'])} at {committed_sample()['pvt']}, "
                         f"characterise.write_sample from this run's characterisation): written to "
                         f"{smp['path'].relative_to(paths.build_dir())} under the build folder; "
                         + ("identical to the committed copy." if smp["identical"] else
                            "differs from the committed copy (the committed copy is from another run)."), ""]
    return res
