"""The report's lines of the constraint arcs: one corner's judgements (report_lines, from the results
constraint_check.record_all returned) and the runs and time per timing_type (benchmark_lines).
"""
from __future__ import annotations

from ribboncap.inputs import config
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import recipes, swap_check


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def report_lines(pvt: str, results: dict[str, cc.ArcResult] | None, pairs: list[swap_check.PairCheck]) -> list[str]:
    """Markdown of a corner's constraint arcs from record_all's results (constraint_check.Recorded.results;
    None: no arc judged at the corner, no line): per arc its kit median, direct and midpoints worst, sign check
    and the two criteria at the gate's points; then one line per pair of tables (swap_check.record's pairs): whether
    a swap of the two is caught, moves no value past the allowance, or is not caught (an unmet figure)."""
    if results is None:
        return []
    allow = config.accuracy("lib_direct_worst_abs_ps") * 1e-12
    rel = config.accuracy("lib_direct_worst_rel")
    lines = [f"#### Constraint arcs at PVT {pvt}", "", ca.criterion_text(), "",
             "| arc | kit median | direct worst (of allowance) | midpoints worst | sign check (v +- a, ps) | written? |",
             "|---|---|---|---|---|---|"]
    named = recipes.named_misses()
    for n, r in sorted(results.items()):
        lines.append(f"| {n} | {100 * r.kit.value:.1f} % | {r.direct.value:.2f} | {r.midpoints.value:.2f} | "
                     f"{_ps(r.sign.value)} +- {_ps(r.sign.margin)}: inside "
                     f"{'meets' if r.sign.inside_passes else 'misses'}, outside "
                     f"{ {True: 'meets', False: 'misses', None: 'not run'}[r.sign.outside_passes]} | "
                     f"{'no: ' + named[n] if n in named else 'yes'} |")
    lines += ["", "Written (push-out) and plain-capture criterion at the direct gate's points (ps):", ""]
    for n, r in sorted(results.items()):
        for pt, (p, c) in r.capture.items():
            differ = abs(p - c) > max(rel * abs(p), allow)
            lines.append(f"- {n} at {pt} ns: push-out {_ps(p)}, capture {_ps(c)}"
                         + (" (they differ by more than the allowance: the push-out value is written, because "
                            "a capture with a late output still costs the path its delay)" if differ else ""))
    lines += ["", "Swaps of two tables (each written in the other's place): the swapped values at the sign check's "
              "point (from the tables) and at the direct gates' points (against their ngspice searches: the gate's "
              "two, the fixed points and every other grid-cell midpoint), and the two tables side by side at every "
              "grid point and grid-cell midpoint of both (ribboncap.liberty.swap_check):", ""]
    lines += [f"- {p.line()}" for p in pairs] or ["- no pair of tables is characterised at this corner"]
    return lines + [""]


def benchmark_lines() -> list[str]:
    """Markdown rows of the constraint runs of this process per timing_type and category (constraint_arcs.CATEGORIES):
    points, ngspice runs, runs per point and summed ngspice time."""
    rows = ca.benchmark_rows()
    if not rows:
        return []
    return (["| timing_type | category | points | ngspice runs | runs per point | ngspice time (s, summed) |",
             "|---|---|---|---|---|---|"]
            + [f"| {t} | {c} | {p} | {n} | {n / p:.2f} | {s:.0f} |" if p else f"| {t} | {c} | 0 | {n} | - | {s:.0f} |"
               for t, c, p, n, s in rows])


def run_counts_text() -> str:
    """One line per timing_type and category: points, runs and runs per point (printed at the end of a test
    session and of the main job)."""
    return "\n".join(f"constraint runs: {t} {c}: {p} points, {n} ngspice runs, "
                     + (f"{n / p:.2f} runs per point" if p else "no point") for t, c, p, n, _ in ca.benchmark_rows())
