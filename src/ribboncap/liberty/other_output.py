"""The load on a flip-flop's other output. Every delay, transition, clear and preset table of a cell with two outputs
(Q and Q_N) is measured with both outputs carrying the table's load (deck_text.OTHER_OUTPUT "same"; every Liberty's
header comment states it, deck_text.OTHER_OUTPUT_TEXT). NLDM tables cannot hold another load on the other output,
and on the kit's sg13g2_dfrbp cells it moves Q: Q_N is driven from the slave latch's node that also drives Q's
inverter, so Q_N's load changes that node's edge. A design that uses one output leaves the other open, as the
spine's shift register leaves Q_N.

difference(pvt) runs the CLK and RESET_B decks of each such cell with the other output open (table_walk.run_cells,
other="open": each output on an instance of its own whose other output is open; the kit's netlist where it lies,
as the direct runs) at points(): every load of the grid at its smallest transition, and the grid's smallest and
largest load at its largest transition. Every table there is set beside the written one (at a grid point the
written value is the tables' own run, no interpolation) and judged as the direct gate judges
(libcompare.direct_gate: |written - run| at most max(lib_direct_worst_rel x run, lib_direct_worst_abs_ps)).
record() records one figure per cell and corner, liberty.other_output_open.<cell>@<pvt>, not a gate: a cell that
misses it stands on the unmet list with its measured error (the tables do not hold for the other output open).
report_lines() says it for the report.
"""
from __future__ import annotations

import functools

from ribboncap.acceptance import figures, gates
from ribboncap.inputs import config
from ribboncap.liberty import libcompare, table_walk
from ribboncap.liberty.delay_grid import grid
from ribboncap.liberty.recipes import FFS, cells

FIGURE = "liberty.other_output_open"


def two_output_cells(pvt: str) -> list[str]:
    """The cells of the corner's sample with Q and Q_N."""
    return [c for c in cells(pvt) if c in FFS and FFS[c].qn]


def points(pvt: str, cell: str) -> list[tuple[float, float]]:
    """(transition s, load F): every load at the smallest transition; the smallest and largest load at the largest."""
    slews, loads = grid(pvt, cell)
    return [(slews[0], c) for c in loads] + [(slews[-1], loads[0]), (slews[-1], loads[-1])]


def label(cell: str, pin: str, related: str, table: str, point: tuple[float, float]) -> str:
    s, c = point
    return f"{cell}/{related}->{pin}/{table}@{s * 1e9:.4g}ns,{c * 1e15:.4g}fF"


def items(cell: str, tables: dict, runs: dict) -> dict[str, tuple[float, float]]:
    """{label: (written s, run with the other output open s)}. tables: {(pin, related, table name):
    liberty_writer.Table} of the cell as written; runs: {point: {(pin, related, table name): s}}. A table the runs
    lack at a point, or a point that is not a grid point of a table, raises (KeyError, ValueError)."""
    out = {}
    for pt, meas in sorted(runs.items()):
        for key in sorted(tables):
            if key not in meas:
                raise KeyError(f"{cell} {key}: not measured at {pt}")
            t = tables[key]
            written = t.values[t.index_1.index(pt[0])][t.index_2.index(pt[1])]
            out[label(cell, *key, pt)] = (written, meas[key])
    if not out:
        raise ValueError(f"{cell}: no values to compare")
    return out


def allowance(ref_s: float) -> float:
    """The direct gate's allowance at a reference value (s)."""
    return max(config.accuracy("lib_direct_worst_rel") * abs(ref_s), config.accuracy("lib_direct_worst_abs_ps") * 1e-12)


def verdict(pvt: str, cell: str, its: dict[str, tuple[float, float]]) -> gates.Verdict:
    return libcompare.direct_gate(f"{FIGURE}.{cell}@{pvt}", its)


@functools.cache
def open_runs(pvt: str) -> dict[str, dict]:
    """{cell: {point: {(pin, related, table name): s}}} with the other output open, every two-output cell."""
    todo = {cell: points(pvt, cell) for cell in two_output_cells(pvt)}
    return table_walk.run_cells(pvt, todo, "other_output_open", other="open") if todo else {}


def difference(pvt: str) -> dict[str, dict[str, tuple[float, float]]]:
    """{cell: items} of every two-output cell of the corner's sample."""
    tabs = table_walk.tables(pvt)
    return {cell: items(cell, tabs[cell], runs) for cell, runs in open_runs(pvt).items()}


def record(pvt: str, command: str = "ribboncap.liberty.other_output.record") -> dict[str, gates.Verdict]:
    """Each two-output cell's figure at the corner, recorded (gate=False: a miss is listed, not a failure)."""
    out = {}
    for cell, its in difference(pvt).items():
        v = verdict(pvt, cell, its)
        figures.record(v.name, v, command, gate=False)
        out[cell] = v
    return out


def report_lines(pvt: str, verdicts: dict[str, gates.Verdict]) -> list[str]:
    if not verdicts:
        return []
    out = [f"Other output open at PVT {pvt} (not the tables' condition: the tables hold with Q and Q_N carrying the "
           f"same load; here each output is measured with the other open, at every load of the smallest transition "
           f"and the smallest and largest load of the largest; a figure, listed where it misses, not a gate):", ""]
    for cell, v in verdicts.items():
        written, run = v.detail[v.worst_item][:2]
        n_past = sum(1 for m, r, _ in v.detail.values() if abs(m - r) > allowance(r))
        out.append(f"- {cell}: worst {v.value:.3g} x max(5 %, 2 ps) ({v.worst_item}: written {written * 1e12:.2f} ps, "
                   f"other output open {run * 1e12:.2f} ps); {n_past} of {len(v.detail)} values past it"
                   f"{'' if v.passed else ' (on the unmet list)'}.")
    return out + [""]
