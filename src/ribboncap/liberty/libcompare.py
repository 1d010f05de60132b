"""Comparisons of the project's Liberty, per PVT corner.

- kit_items / kit_verdict: every table of the written Liberty of a corner (read back with
  liberty-parser, libread) against the kit's table of the same corner, cell, pin, related pin and name,
  value by value at the kit's own grid points: the project's grid holds every point of the kit's index
  (delay_grid.grid refines only between them), so no table is interpolated, and a kit index point
  missing from ours raises CompareError. Median |error| per
  table, judged with gates.median_gate at accuracy.lib_kit_median_rel_plain (the netlists are the kit's
  plain ones); the figure is the table with the largest median.
- direct_items / direct_verdict: direct ngspice runs at the gate's two points (delay_grid.
  direct_points: the geometric midpoints of the first interval of both axes and of the last interval
  of both axes, computed from the index), against the written Liberty interpolated there
  (interp.bilinear); gates.worst_gate at max(lib_direct_worst_rel, lib_direct_worst_abs_ps).
  midpoint_verdict: the same judgement at the geometric midpoint of every other grid cell of every table
  (delay_grid.midpoint_points), where no table value was characterised: an accuracy gate (fails CI when
  missed), accuracy.lib_direct_midpoints.<pvt>. Between its points a table is not judged: a point off the
  midpoints (an interval's arithmetic middle, say) can miss where every midpoint passes.
- edge_verdict: the response decks' edge values (responses.edge_items) against the written tables at the
  same grid point, judged with the direct gate.
- record_all: the above and the independent pin-capacitance check (pincap.compare) of one corner,
  recorded in figures.json as <id>.<pvt>; a written arc that disagrees with the simulated responses
  (responses.check_responses, tie_cells.check_ties) raises.
- report_lines: the Markdown lines of one corner.
The Liberty stage over every corner is liberty_stage.stage().

A table the written Liberty lacks, or that the kit lacks, raises CompareError. The names of libread,
responses and tie_cells that callers reach as libcompare.<name> are gathered here too.
"""
from __future__ import annotations

import functools
from pathlib import Path

from ribboncap.acceptance import figures, gates, trace
from ribboncap.inputs import config, kit, liberty_io
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import interp, liberty_build, pin_capacitance, pincap, recipes, table_walk
from ribboncap.liberty.libread import (TABLES, CompareError, _kit_tables, _ours, _unq, expected_tables,  # noqa: F401
                                       positions, read_tables)
from ribboncap.liberty.responses import (FF_STEPS, RAIL_BAND, _comb_edges, _ff_edges, _side_levels,  # noqa: F401
                                         check_responses, comb_sense, edge_items, eval_function, ff_arc_type,
                                         ff_behaviour, ff_nodes, response_point, response_runs, sense_comb_deck,
                                         sense_ff_deck, written_arcs)
from ribboncap.liberty.tie_cells import TIE_READ_S, check_ties, tie_deck, tie_levels  # noqa: F401


def kit_items_from(ours: dict, kit_tabs: dict) -> dict[tuple, dict[str, tuple[float, float]]]:
    """{table key: {grid point name: (ours, kit)}} value by value at every kit grid point, each of which
    must be a point of ours (no interpolation); a table the kit lacks, or a kit index point missing
    from ours, raises CompareError."""
    out = {}
    for key, (i1, i2, vals) in sorted(ours.items()):
        if key not in kit_tabs:
            raise CompareError(f"kit Liberty has no table {key}")
        k1, k2, kv = kit_tabs[key]
        for who, a1, a2, v in (("ours", i1, i2, vals), ("kit", k1, k2, kv)):
            if len(v) != len(a1) or any(len(row) != len(a2) for row in v):
                raise CompareError(f"{key}: {who} values are not {len(a1)} x {len(a2)}")
        p1, p2 = positions(i1, k1), positions(i2, k2)
        out[key] = {f"{x:g},{y:g}": (vals[p1[a]][p2[b]], float(kv[a][b]))
                    for a, x in enumerate(k1) for b, y in enumerate(k2)}
    return out


def kit_items(pvt: str, lib_path: Path | None = None) -> dict[tuple, dict[str, tuple[float, float]]]:
    """{table key: {grid point name: (ours, kit)}} in the file's time unit, at one corner.

    The kit header's units equal ours (the writer writes the kit header's); checked here."""
    lib, ours = _ours(lib_path or liberty_build.liberty_file(pvt), pvt)
    if liberty_io.read_header(lib) != corner_.resolve(pvt).header:
        raise CompareError(f"written Liberty header differs from the kit header of {pvt}")
    return kit_items_from(ours, _kit_tables(recipes.cells(pvt), pvt))


def worst_verdict(verdicts: list[gates.Verdict]) -> gates.Verdict:
    """The verdict with the largest judged value (ties: the first)."""
    if not verdicts:
        raise CompareError("no verdicts")
    best = verdicts[0]
    for v in verdicts[1:]:
        if v.value > best.value:
            best = v
    return best


def kit_verdict_from(items: dict[tuple, dict[str, tuple[float, float]]],
                     name: str = "accuracy.lib_kit_median") -> gates.Verdict:
    rel = config.accuracy("lib_kit_median_rel_plain")
    per = []
    for key, its in items.items():
        per.append(gates.median_gate("/".join(key), its, rel))
    worst = worst_verdict(per)
    detail = {v.name: (v.value, rel, v.value - rel) for v in per}
    return gates.Verdict(name, "largest per-table median |rel error| against the kit",
                         all(v.passed for v in per), worst.value, rel, worst.name, detail)


def kit_verdict(pvt: str, lib_path: Path | None = None) -> gates.Verdict:
    return kit_verdict_from(kit_items(pvt, lib_path), f"accuracy.lib_kit_median.{pvt}")


# ----------------------------------------------------------------------------- direct runs
def check_points(pts: list[tuple[float, float]], slews: list[float], loads: list[float]) -> None:
    """Direct points must lie off the grid lines and inside the grid."""
    if not pts:
        raise CompareError("no direct points")
    for s, c in pts:
        if s in slews or c in loads:
            raise CompareError(f"direct point ({s}, {c}) lies on a grid line")
        if not (slews[0] < s < slews[-1] and loads[0] < c < loads[-1]):
            raise CompareError(f"direct point ({s}, {c}) lies outside the grid")


def check_gate_points(pts: list[tuple[float, float]], slews: list[float], loads: list[float]) -> None:
    """The gate's points: one in the first interval of both axes, one in the last interval of both."""
    if not any(s < slews[1] and c < loads[1] for s, c in pts):
        raise CompareError("no direct point in the first interval of both axes")
    if not any(s > slews[-2] and c > loads[-2] for s, c in pts):
        raise CompareError("no direct point in the last interval of both axes")


POINT_SETS = {"gate": dg.direct_points, "midpoints": dg.midpoint_points}


@trace.cached()
@functools.cache
def direct_runs(pvt: str, which: str = "gate") -> dict[str, dict[tuple[float, float], dict]]:
    """{cell: {(slew s, load F): {(pin, related, table): s}}} from ngspice at the off-grid points of a
    point set ("gate": the gate's two points; "midpoints": every other grid-cell midpoint)."""
    points = {}
    for cell in recipes.cells(pvt):
        pts = POINT_SETS[which](pvt, cell)
        slews, loads = dg.grid(pvt, cell)
        check_points(pts, slews, loads)
        if which == "gate":
            check_gate_points(pts, slews, loads)
        points[cell] = pts
    return table_walk.run_cells(pvt, points, f"direct_{which}")


def direct_items_from(tabs: dict, runs: dict, time_s: float, cap_f: float) -> dict[str, tuple[float, float]]:
    """{item: (Liberty interpolated s, direct ngspice s)}."""
    items = {}
    for cell, per_pt in runs.items():
        for (s, c), meas in per_pt.items():
            for (pin, rel, name), value in meas.items():
                if (cell, pin, rel, name) not in tabs:
                    raise CompareError(f"{cell}/{pin} {name} (related {rel}): no table in the Liberty")
                i1, i2, vals = tabs[(cell, pin, rel, name)]
                lib_v = interp.bilinear(i1, i2, vals, s / time_s, c / cap_f) * time_s
                items[f"{cell}/{rel}->{pin}/{name}@{s / time_s:g},{c / cap_f:g}"] = (lib_v, value)
    return items


def direct_verdict(pvt: str, lib_path: Path | None = None, which: str = "gate",
                   name: str | None = None) -> gates.Verdict:
    lib, tabs = _ours(lib_path or liberty_build.liberty_file(pvt), pvt)
    h = liberty_io.read_header(lib)
    return direct_gate(name or f"accuracy.lib_direct_worst.{pvt}",
                       direct_items_from(tabs, direct_runs(pvt, which), h.time_s, h.cap_f))


def direct_gate(name: str, items: dict[str, tuple[float, float]]) -> gates.Verdict:
    """worst |error| at most max(lib_direct_worst_rel * reference, lib_direct_worst_abs_ps); values in s."""
    return gates.worst_gate(name, items, config.accuracy("lib_direct_worst_rel"),
                            config.accuracy("lib_direct_worst_abs_ps") * 1e-12)


def midpoint_verdict(pvt: str, lib_path: Path | None = None) -> gates.Verdict:
    """The same judgement at every other grid-cell midpoint of every table (an accuracy gate: points where no
    table value was characterised)."""
    return direct_verdict(pvt, lib_path, "midpoints", f"accuracy.lib_direct_midpoints.{pvt}")


def edge_verdict(pvt: str, lib_path: Path | None = None, responses: dict | None = None) -> gates.Verdict:
    return direct_gate(f"check.lib_edges.{pvt}", edge_items(pvt, lib_path, responses))



def record_all(pvt: str, command: str = "ribboncap.liberty.libcompare.record_all") -> dict[str, gates.Verdict]:
    """Every comparison of one corner's Liberty, recorded in figures.json as <id>.<pvt>. A written arc
    that disagrees with the simulated responses raises CompareError."""
    out = {f"accuracy.lib_kit_median.{pvt}": (kit_verdict(pvt), True),
           f"accuracy.lib_direct_worst.{pvt}": (direct_verdict(pvt), True),
           f"accuracy.lib_direct_midpoints.{pvt}": (midpoint_verdict(pvt), True),
           f"check.pincap_independent.{pvt}": (pincap.compare(pvt), True),
           f"check.lib_edges.{pvt}": (edge_verdict(pvt), True)}
    for fid, (v, gate) in out.items():
        figures.record(fid, v, command, gate=gate)
    bad = check_responses(pvt)
    if bad:
        raise CompareError(f"written arcs of {pvt} disagree with the simulated responses: " + "; ".join(bad))
    return {fid: v for fid, (v, _) in out.items()}


# The gates of each corner (<id>.<pvt>) that liberty_stage returns for the flow's gate list.
GATE_IDS = ("accuracy.lib_kit_median", "accuracy.lib_direct_worst", "accuracy.lib_direct_midpoints",
            "check.pincap_independent", "check.lib_edges")


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f} ps"


def _ff(x: float) -> str:
    return f"{x * 1e15:.3f} fF"


def report_lines(pvt: str, verdicts: dict[str, gates.Verdict], yosys_cells: dict | None) -> list[str]:
    """Markdown lines of one corner: per-table kit medians, the direct worst, pin capacitances
    (ours, the independent AC value, the kit's for reference) and the Yosys cells."""
    lines = [f"### PVT {pvt}", "", f"Liberty `{liberty_build.liberty_file(pvt).name}` on the index of the kit's own delay "
             f"tables of each cell (template {recipes.settings()['grid_template']}), each interval of both axes cut "
             f"into the fewest geometric steps, at least {dg.grid_rule()[0]}, of ratio at most {dg.grid_rule()[1][0]:g} "
             f"(input transition) and {dg.grid_rule()[1][1]:g} (load) ("
             + "; ".join(f"{c}: {len(dg.grid(pvt, c)[0])} x {len(dg.grid(pvt, c)[1])}, loads up to "
                         f"{dg.grid(pvt, c)[1][-1] * 1e12:g} pF" for c in recipes.cells(pvt)) + ").", ""]
    for fid, v in verdicts.items():
        lines.append(f"- {v.text()}")
    vk = verdicts[f"accuracy.lib_kit_median.{pvt}"]
    lines += ["", "| table | median |rel error| against the kit |", "|---|---|"]
    for name, (val, lim, _) in vk.detail.items():
        lines.append(f"| {name} | {100 * val:.1f} % (limit {100 * lim:.0f} %) |")
    vd = verdicts[f"accuracy.lib_direct_worst.{pvt}"]
    m, r, e = vd.detail[vd.worst_item]
    lines += ["", f"Direct gate worst item: {vd.worst_item}: Liberty {_ps(m)}, ngspice {_ps(r)}, "
                  f"error {_ps(e)} ({vd.value:.2f} of its allowance). Worst per gate point (error over "
                  "allowance; the first point lies in the first interval of both axes, the second in the last):"]
    for (cell, point), (ratio, item) in sorted(worst_by_point(vd).items()):
        lines.append(f"- {cell} at {point}: {ratio:.2f} ({item})")
    kit_caps = _kit_pin_caps(pvt)
    ours = pin_capacitance.pin_caps(pvt)
    ac = pincap.ac_caps(pvt)
    allow = config.accuracy("independent_check_max_rel")
    lines += ["", "| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) | "
              "rise - fall |", "|---|---|---|---|---|---|"]
    for key in sorted(ours):
        cr, cf = ours[key]
        small = abs(cr - cf) <= allow * max(cr, cf)
        lines.append(f"| {'/'.join(key)} | {_ff(cr)} | {_ff(cf)} | {_ff(ac[key])} | "
                     f"{_ff(kit_caps[key]) if key in kit_caps else 'none'} | "
                     f"{100 * (cr - cf) / max(cr, cf):+.1f} %{' (a swap cannot be seen)' if small else ''} |")
    lines += ["", f"The AC admittance gives one capacitance per pin, so the independent check cannot see "
                  f"rise_capacitance and fall_capacitance swapped on any pin; where the two differ by at most its "
                  f"allowance ({100 * allow:g} %), marked above, a swap also moves no value by more than that allowance."]
    if yosys_cells is not None:
        lines += ["", "Yosys mapping with this Liberty: " + ", ".join(f"{k} x{n}" for k, n in sorted(yosys_cells.items()))]
    return lines + [""]


def worst_by_point(v: gates.Verdict) -> dict[tuple[str, str], tuple[float, str]]:
    """{(cell, point): (largest |error| / allowance, item)} over a direct verdict's items
    (item names cell/arc/table@point; allowance as direct_gate's)."""
    rel = config.accuracy("lib_direct_worst_rel")
    ab = config.accuracy("lib_direct_worst_abs_ps") * 1e-12
    out: dict[tuple[str, str], tuple[float, str]] = {}
    for item, (m, r, e) in v.detail.items():
        cell, point = item.split("/", 1)[0], item.rsplit("@", 1)[1]
        ratio = abs(m - r) / max(rel * abs(r), ab)
        if (cell, point) not in out or ratio > out[(cell, point)][0]:
            out[(cell, point)] = (ratio, item)
    return out


def _kit_pin_caps(pvt: str) -> dict[tuple[str, str], float]:
    """The kit's pin capacitance of every characterised pin (for the report only; nothing is judged on it)."""
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    h = corner_.resolve(pvt).header
    out = {}
    for cell in recipes.cells(pvt):
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            raise CompareError(f"kit Liberty: {len(found)} groups for {cell}")
        for pin in recipes.input_pins(cell):
            pg = found[0].get_groups("pin", pin)
            if len(pg) != 1 or pg[0]["capacitance"] is None:
                raise CompareError(f"kit Liberty: no capacitance for {cell}/{pin}")
            out[(cell, pin)] = float(pg[0]["capacitance"]) * h.cap_f
    return out


