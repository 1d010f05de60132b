"""Benchmark (not a test): simulated time and transient time points per ngspice run, by deck kind, for a fixed set of
decks of sg13g2_dfrbp_1 and sg13g2_inv_1 at typ, built by the checkout's own deck builders. Run it on two checkouts
to set their decks side by side:

    RIBBONCAP_BUILD=<a folder of its own> PYTHONPATH=<checkout>/src python benchmarks/deck_timepoints.py

Decks: every constraint arc of sg13g2_dfrbp_1 at the grid points (i, j) with i of 0, 3, 6 and j of 0, 4, 8 (one axis:
0, 3, 6) of its index_grid, each at the offset (a pulse: at least the full-swing one) the main job's Liberty at commit 242fee8 holds there (the baseline the
issue names, ../shared/baseline; both checkouts run the same offsets); the delay (CLK), clear (RESET_B) and
combinational (sg13g2_inv_1) decks at the delay grid's points (0, 0), (6, 6), (12, 12); the charge-integration pin
capacitance deck of every input of sg13g2_dfrbp_1. Each deck is written with `acct` added to its `.option` line (ngspice
then prints its counts; nothing else changes) and run once as `ngspice -b`: the printed "Accepted timepoints" and
"Transient analysis time" are kept, and the simulated time is the deck's .tran stop time.
"""
import re
import statistics
import sys

import bench_build


def main() -> int:
    build = bench_build.fresh_build_folder()
    if build is None:
        return 2
    from ribboncap.decks import ngspice
    from ribboncap.inputs import liberty_io, paths
    from ribboncap.liberty import characterise as ch
    from ribboncap.liberty import constraint_check as cc
    from ribboncap.liberty import constraints as cs
    from ribboncap.liberty import delay_tables, pin_capacitance
    from ribboncap.liberty import corner as corner_
    ch.use_sample("all")
    pvt, ff = "typ", "sg13g2_dfrbp_1"
    base = paths.ROOT.parent / "shared" / "baseline" / "liberty-242fee8" / "ribboncap_spine_typ.lib"
    tabs = cc.read_constraints(liberty_io.parse_file(base), [ff], corner_.resolve(pvt).header)
    decks: dict[str, list[str]] = {"constraint": [], "delay (CLK)": [], "clear (RESET_B)": [], "combinational": [],
                                   "pin capacitance (charge)": []}
    for arc in cs.arcs_of(ff):
        i1, i2 = cs.index_grid(pvt, arc)
        t = tabs[(ff, arc.pin, arc.timing_type, arc.related, arc.table)]
        for i in (0, 3, 6):
            for j in ((0, 4, 8) if i2 is not None else (None,)):
                x = t.values[0][i] if i2 is None else t.values[i][j]
                if arc.timing_type == "removal_rising":
                    x += 5e-12            # on the passing side of the boundary, as the search's last runs are
                if i2 is None:            # a pulse no narrower than the full-swing one (the written value is rounded)
                    h = corner_.resolve(pvt).header
                    x = max(x, cs.pulse_floor(h, arc, ch.ramp_full(i1[i], "rise", h)) * (1 + 1e-9))
                decks["constraint"].append(cs.deck(ff, arc, pvt, i1[i], None if i2 is None else i2[j], x)[0])
    for cell, rel, kind in ((ff, "CLK", "delay (CLK)"), (ff, "RESET_B", "clear (RESET_B)"), ("sg13g2_inv_1", None, "combinational")):
        slews, loads = ch.grid(pvt, cell)
        for k in (0, 6, 12):
            decks[kind].append(delay_tables.deck(cell, pvt, slews[k], [loads[k]], related=rel))
    for pin in ("D", "CLK", "RESET_B"):
        decks["pin capacitance (charge)"].append(pin_capacitance.qcap_deck(ff, pin, pvt))
    print("| deck kind | runs | simulated time per run (ns, mean) | accepted time points per run (mean) | "
          "transient analysis time per run (s, mean) |")
    print("|---|---|---|---|---|")
    for kind, texts in decks.items():
        sim, pts, secs = [], [], []
        for n, text in enumerate(texts):
            text = re.sub(r"^(\.option .*)$", r"\1 acct", text, count=1, flags=re.M)
            sp = ngspice.write_deck(text, build / "timepoints" / f"{kind.split()[0]}_{n}", "deck")
            code, out = ngspice.run_batch(sp)
            if code != 0:
                raise RuntimeError(f"{sp}: ngspice exit {code}")
            tran = re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M)
            acc = re.search(r"Accepted timepoints\s*=\s*(\d+)", out)
            ana = re.search(r"Transient analysis time\s*=\s*(\S+)", out)
            if not (tran and acc and ana):
                raise RuntimeError(f"{sp}: no stop time or no counts printed")
            sim.append(float(tran.group(1)) * 1e9)
            pts.append(int(acc.group(1)))
            secs.append(float(ana.group(1)))
        print(f"| {kind} | {len(texts)} | {statistics.mean(sim):.2f} | {statistics.mean(pts):.0f} | "
              f"{statistics.mean(secs):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
