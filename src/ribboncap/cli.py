"""ribboncap command line.

  ribboncap run          the main job on its embedded default: the capacitance study on all 135
                         structures and the spine's crosstalk, Liberty and STA stages; writes
                         reports/study.md and the histograms beside it, and shows its progress
  ribboncap run --sample ci   the same with the structure sample CI runs (config [capacitance.samples.ci])
  ribboncap unmet        prints the list of unmet figures and items not yet built
  ribboncap check-tools  fails naming any missing tool or kit
  ribboncap check-time --since EPOCH
                         fails when more than [ci] max_minutes have passed since EPOCH (CI's time limit)
  ribboncap compare-baseline BASELINE_DIR [--new DIR] [--rerun-moved] [--out FILE]
                         sets the main job's Liberty files (build/liberty) beside a baseline set entry by entry
                         (ribboncap.reporting.baseline_compare); --rerun-moved reruns every moved value at a
                         quarter of the maximum step
"""
from __future__ import annotations

import argparse
import sys
import time

TOOLS = ["ngspice", "magic", "sta", "yosys", "klayout", "patch"]


def check_tools() -> int:
    from ribboncap.inputs import kit
    missing = []
    for t in TOOLS:
        try:
            kit.tool(t)
        except kit.KitError:
            missing.append(t)
    try:
        root = kit.root()
        for key in ("cell_netlist", "itf", "mos_corner_file", "spiceinit", "magicrc"):
            kit.kit_file(key)
        for pvt in ("typ", "slow", "fast"):
            kit.liberty_path(pvt)
    except kit.KitError as e:
        missing.append(f"kit ({e})")
        root = None
    if missing:
        print("check-tools: missing: " + ", ".join(missing), file=sys.stderr)
        return 1
    print(f"check-tools: {', '.join(TOOLS)} and the kit at {root} found")
    return 0


def check_time(since_epoch: float, now_epoch: float | None = None) -> int:
    """The specification's CI duration (item ci.time, [ci] max_minutes): judged once the run has ended, it
    stops no work. 1 (and a line saying so) when more than that passed since since_epoch."""
    from ribboncap.inputs import config
    ci_max_wall = 60.0 * float(config.study()["ci"]["max_minutes"])
    wall = (time.time() if now_epoch is None else now_epoch) - since_epoch
    print(f"ci: wall time {wall:.0f} s (the specification allows {ci_max_wall:.0f} s)")
    if wall > ci_max_wall:
        print(f"ci: over {ci_max_wall / 60:g} minutes")
        return 1
    return 0


def check_time_command(since_epoch: float) -> int:
    """`ribboncap check-time`: check_time, and its verdict written to build/ci_time.json, the record by which the
    unmet list counts ci.time (no unit test claims it: only CI's own run measures its wall time)."""
    from ribboncap.reporting import ci_record
    now = time.time()
    rc = check_time(since_epoch, now)
    ci_record.write(now - since_epoch, rc == 0)
    return rc


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ribboncap")
    sub = ap.add_subparsers(dest="cmd", required=True)
    run = sub.add_parser("run", help="run the study and write reports/study.md")
    run.add_argument("--sample", default="all", help="structure sample: all (default) or a name of [capacitance.samples]")
    sub.add_parser("unmet", help="print the list of unmet figures and items not yet built")
    sub.add_parser("check-tools", help="check that the tools and the kit are there")
    ct = sub.add_parser("check-time", help="fail past CI's time limit ([ci] max_minutes)")
    ct.add_argument("--since", type=float, required=True, help="start time, seconds since the epoch")
    cb = sub.add_parser("compare-baseline", help="the main job's Liberty beside a baseline set, entry by entry")
    cb.add_argument("baseline", help="folder of the baseline's ribboncap_spine_<pvt>.lib files")
    cb.add_argument("--new", default=None, help="folder of the new files (default: build/liberty)")
    cb.add_argument("--rerun-moved", action="store_true", help="rerun every moved value at a quarter of the step")
    cb.add_argument("--out", default=None, help="also write the lines to this file")
    args = ap.parse_args(argv)
    if args.cmd == "check-tools":
        return check_tools()
    if args.cmd == "check-time":
        return check_time_command(args.since)
    if args.cmd == "compare-baseline":
        from pathlib import Path
        from ribboncap import runlog
        from ribboncap.inputs import paths
        from ribboncap.liberty import characterise
        from ribboncap.reporting import baseline_compare
        characterise.use_sample("all")
        runlog.show_progress = True
        new = Path(args.new) if args.new else paths.build_dir() / "liberty"
        text = "\n".join(baseline_compare.run(Path(args.baseline), new, args.rerun_moved))
        print(text)
        if args.out:
            Path(args.out).write_text(text + "\n")
        print(f"ribboncap compare-baseline: {runlog.summary()}")
        return 0
    if args.cmd == "unmet":
        from ribboncap.reporting import unmet
        print(unmet.text())
        return 0
    if args.cmd == "run":
        from ribboncap.acceptance import figures
        figures.reset()     # the unmet list reads the figures of this run only
        if check_tools():
            return 1
        from ribboncap import flow, runlog
        from ribboncap.reporting import report
        from ribboncap.reporting import report as report_
        started_from = report_.commit_text()      # read before the run writes its outputs into the checkout
        t0 = time.perf_counter()
        runlog.show_progress = True
        command = "ribboncap run" + ("" if args.sample == "all" else f" --sample {args.sample}")
        results = flow.run_all(args.sample, command)
        wall = time.perf_counter() - t0
        path = report.write(results, wall_s=wall, runs=f"{runlog.summary()}; workers busy with tool runs "
                            f"{100 * runlog.busy(wall):.0f} % of {runlog.workers()}", command=command,
                            commit=started_from)
        print(f"ribboncap run: report written to {path}")
        print(f"ribboncap run: {runlog.summary()}; wall time {wall:.0f} s; workers busy with tool runs "
              f"{100 * runlog.busy(wall):.0f} % ({runlog.workers()} workers)")
        from ribboncap.liberty import constraint_report
        print(constraint_report.run_counts_text())
        from ribboncap.reporting import unmet
        print(unmet.text())
        return 0 if results.get("gates_passed", False) else 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
