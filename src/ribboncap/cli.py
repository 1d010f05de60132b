"""ribboncap command line.

  ribboncap run          the main job on its embedded default (the spine sample): runs every stage
                         and writes reports/spine.md
  ribboncap unmet        prints the list of unmet figures and items not yet built
  ribboncap check-tools  fails naming any missing tool or kit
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


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ribboncap")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("run", help="run the spine sample and write reports/spine.md")
    sub.add_parser("unmet", help="print the list of unmet figures and items not yet built")
    sub.add_parser("check-tools", help="check that the tools and the kit are there")
    args = ap.parse_args(argv)
    if args.cmd == "check-tools":
        return check_tools()
    if args.cmd == "unmet":
        from ribboncap.reporting import unmet
        print(unmet.text())
        return 0
    if args.cmd == "run":
        if check_tools():
            return 1
        from ribboncap import flow, runlog
        from ribboncap.reporting import report
        t0 = time.perf_counter()
        results = flow.run_all()
        wall = time.perf_counter() - t0
        path = report.write(results, wall_s=wall, runs=runlog.summary(), command="ribboncap run")
        print(f"ribboncap run: report written to {path}")
        print(f"ribboncap run: {runlog.summary()}; wall time {wall:.0f} s")
        from ribboncap.reporting import unmet
        print(unmet.text())
        return 0 if results.get("gates_passed", False) else 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
