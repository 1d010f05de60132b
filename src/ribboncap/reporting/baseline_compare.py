"""The main job's Liberty set entry by entry beside a baseline set of the same names (the main job's three files at an
earlier commit): every table value of every delay, transition and constraint table, and every pin capacitance.

A delay or transition value moves when it differs from the baseline's by more than max(0.1 %, 0.1 ps) (the
step-convergence gate's allowance, [characterisation.step_convergence]); a constraint value when it differs by more
than its search's resolution (step_convergence.resolution_of); a pin capacitance is reported, not judged. For every
moved value, quarter_step() reruns its point at a quarter of the maximum step on the characterisation's netlist copy
(a constraint value: its grid search, seeded with the new value; a delay or transition value: its deck) and sets the
rerun beside the new value under the same allowance: where they agree, the new value is the converged one. A
combinational cell's value is rerun with its whole row of loads, as the grid ran it (its deck's waits follow its
largest load, and a deck of fewer loads moved values by up to 0.5 % at the same step).
Indexes must be the same in both sets; a table or a cell one set lacks is named, never skipped.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ribboncap.inputs import liberty_io
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_search as srch
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import netlist as netlist_copy
from ribboncap.liberty import delay_grid, recipes, step_convergence, table_walk

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
QUARTER = 0.25


class BaselineError(RuntimeError):
    pass


def _unq(s) -> str:
    return str(s).strip('"')


@dataclass(frozen=True)
class Entry:
    """A table value's place: its table and its position in it (index as read, not part of its identity: a
    min_pulse_width table's floor points are themselves found by a search, so their index moves with it)."""
    cell: str
    pin: str
    related: str
    timing_type: str
    table: str
    i: int
    j: int | None
    index: tuple[float, float | None] = field(compare=False)   # s (transition), s or F (the second axis) as read

    def text(self) -> str:
        pt = ",".join(f"{v:.6g}" for v in self.index if v is not None)
        return f"{self.cell}/{self.pin} {self.timing_type} {self.table} (related {self.related}) at [{pt}]"


def entries(lib_path: Path) -> tuple[dict[Entry, float], dict[tuple[str, str], float], liberty_io.Header]:
    """({Entry: value in s}, {(cell, pin): capacitance in F}, header) of every table and pin capacitance."""
    lib = liberty_io.parse_file(Path(lib_path))
    h = liberty_io.read_header(lib)
    vals: dict[Entry, float] = {}
    caps: dict[tuple[str, str], float] = {}
    for cg in lib.get_groups("cell"):
        cell = _unq(cg.args[0])
        for pg in cg.get_groups("pin"):
            pin = _unq(pg.args[0])
            if pg["capacitance"] is not None:
                caps[(cell, pin)] = float(pg["capacitance"]) * h.cap_f
            for tg in pg.get_groups("timing"):
                rel, tt = _unq(tg["related_pin"]), _unq(tg["timing_type"] or "combinational")
                for name in DELAY_TABLES + CONSTRAINT_TABLES:
                    g = tg.get_groups(name)
                    if not g:
                        continue
                    t = g[0]
                    i1 = [float(v) for v in t.get_array("index_1")[0]]
                    i2 = [] if t["index_2"] is None else [float(v) for v in t.get_array("index_2")[0]]
                    rows = [[float(v) for v in r] for r in t.get_array("values")]
                    unit2 = h.cap_f if name in DELAY_TABLES else h.time_s
                    for i, row in enumerate(rows):
                        for j, v in enumerate(row):
                            if i2:
                                e = Entry(cell, pin, rel, tt, name, i, j, (i1[i] * h.time_s, i2[j] * unit2))
                            else:
                                e = Entry(cell, pin, rel, tt, name, j, None, (i1[j] * h.time_s, None))
                            if e in vals:
                                raise BaselineError(f"{e.text()}: two values")
                            vals[e] = v * h.time_s
    return vals, caps, h


@dataclass(frozen=True)
class Moved:
    entry: Entry
    base: float
    new: float
    allowance: float

    @property
    def move(self) -> float:
        return self.new - self.base


def allowance(e: Entry, value: float) -> float:
    if e.table in CONSTRAINT_TABLES:
        return step_convergence.resolution_of(ca.Arc(e.timing_type, e.table, e.pin, e.related))
    s = step_convergence.settings()
    return max(float(s["delay_rel"]) * abs(value), float(s["delay_abs_ps"]) * 1e-12)


@dataclass
class Comparison:
    pvt: str
    compared: int
    moved: list[Moved]
    only_base: list[Entry]
    only_new: list[Entry]
    caps: dict[tuple[str, str], tuple[float, float]]     # (cell, pin) -> (baseline F, new F)
    index_moved: list[tuple[Entry, Entry]] = field(default_factory=list)    # (baseline, new) where the index differs


def compare(base_path: Path, new_path: Path, pvt: str) -> Comparison:
    b, bc, _ = entries(base_path)
    n, nc, _ = entries(new_path)
    bkeys = {e: e for e in b}
    common = [e for e in n if e in b]
    moved = [Moved(e, b[e], n[e], allowance(e, b[e])) for e in common if abs(n[e] - b[e]) > allowance(e, b[e])]
    index_moved = [(bkeys[e], e) for e in common if any(
        (x is None) != (y is None) or (x is not None and abs(x - y) > 1e-6 * abs(y))
        for x, y in zip(bkeys[e].index, e.index))]
    return Comparison(pvt, len(common), sorted(moved, key=lambda m: -abs(m.move) / m.allowance),
                      sorted((e for e in b if e not in n), key=Entry.text), sorted((e for e in n if e not in b), key=Entry.text),
                      {k: (bc[k], nc[k]) for k in sorted(nc) if k in bc}, index_moved)


def _arc_of(cell: str, e: Entry) -> ca.Arc:
    for a in ca.arcs_of(cell):
        if (a.timing_type, a.table, a.pin, a.related) == (e.timing_type, e.table, e.pin, e.related):
            return a
    raise BaselineError(f"{e.text()}: no constraint arc of {cell}")


def quarter_step(moved: list[Moved], pvt: str) -> dict[Entry, float]:
    """{entry: value rerun at a quarter of the maximum step} of every moved value (module docstring)."""
    out: dict[Entry, float] = {}
    jobs = {}
    delay_pts: dict[str, set] = {}
    rows: dict[Entry, tuple[float, float]] = {}       # a delay value's grid point
    for m in moved:
        e = m.entry
        if e.table in CONSTRAINT_TABLES:
            arc = _arc_of(e.cell, e)
            jobs[e] = (e.cell, arc, pvt, e.index[0], e.index[1], "pushout", "copy", "grid", m.new, "step", None, QUARTER)
        else:
            # the grid point the value was written at (the file's index is printed to 7 digits); a combinational
            # cell's deck holds every load of its transition and its waits follow the largest, so the rerun takes
            # the grid's whole row, and only the step differs from the deck that wrote the value
            slews, loads = delay_grid.grid(pvt, e.cell)
            pt = (min(slews, key=lambda x: abs(x - e.index[0])), min(loads, key=lambda x: abs(x - e.index[1])))
            rows[e] = pt
            delay_pts.setdefault(e.cell, set()).update([(pt[0], c) for c in loads] if e.cell in recipes.COMB else [pt])
    res = srch.run_searches(list(jobs.values()), f"{pvt} quarter-step reruns") if jobs else {}
    for e, j in jobs.items():
        out[e] = res[j].value
    got = table_walk.run_cells(pvt, {cell: sorted(pts) for cell, pts in delay_pts.items()}, "baseline_quarter_step",
                               netlist_copy.copy_for(pvt), tmax_factor=QUARTER) if delay_pts else {}
    for m in moved:
        e = m.entry
        if e.table in DELAY_TABLES:
            out[e] = got[e.cell][rows[e]][(e.pin, e.related, e.table)]
    return out


def lines(c: Comparison, reruns: dict[Entry, float] | None) -> list[str]:
    ps = lambda x: f"{x * 1e12:.3f}"
    kinds = {"constraint": [m for m in c.moved if m.entry.table in CONSTRAINT_TABLES],
             "delay and transition": [m for m in c.moved if m.entry.table in DELAY_TABLES]}
    out = [f"#### PVT {c.pvt}: {c.compared} table values compared", ""]
    for k, ms in kinds.items():
        if not ms:
            out.append(f"- {k}: no value moved past its allowance.")
            continue
        big = max(ms, key=lambda m: abs(m.move))
        out.append(f"- {k}: {len(ms)} values moved past their allowance; largest move {ps(big.move)} ps "
                   f"({big.entry.text()}: {ps(big.base)} -> {ps(big.new)} ps).")
        if reruns is not None:
            bad = [m for m in ms if abs(reruns[m.entry] - m.new) > m.allowance]
            worst = max(ms, key=lambda m: abs(reruns[m.entry] - m.new) / m.allowance)
            out.append(f"  - rerun at a quarter of the maximum step: {len(ms) - len(bad)} of {len(ms)} agree with the new "
                       f"value within the allowance; worst {abs(reruns[worst.entry] - worst.new) / worst.allowance:.2f} "
                       f"of it ({worst.entry.text()}: new {ps(worst.new)}, quarter step {ps(reruns[worst.entry])} ps).")
            out += [f"    - does not agree: {m.entry.text()}: new {ps(m.new)}, quarter step {ps(reruns[m.entry])} ps"
                    for m in bad[:20]]
    if c.index_moved:
        worst = max(c.index_moved, key=lambda be: max(abs(x - y) / abs(y) for x, y in zip(be[0].index, be[1].index)
                                                        if x is not None))
        out.append(f"- values whose index point moved (min_pulse_width floor points, found by a search): "
                   f"{len(c.index_moved)}; the most {worst[1].text()} from "
                   f"{','.join(f'{v:.6g}' for v in worst[0].index if v is not None)}.")
    for what, es in (("in the baseline only", c.only_base), ("in the new set only", c.only_new)):
        out.append(f"- values {what}: {len(es)}" + (f" (first: {es[0].text()})" if es else ""))
    if c.caps:
        worst = max(c.caps, key=lambda k: abs(c.caps[k][1] - c.caps[k][0]) / c.caps[k][0])
        b, n = c.caps[worst]
        out.append(f"- pin capacitances: {len(c.caps)} compared, largest relative change {100 * (n - b) / b:+.3f} % "
                   f"({worst[0]}/{worst[1]}: {b * 1e15:.4f} -> {n * 1e15:.4f} fF).")
    return out + [""]


def corner_of(name: str) -> str:
    for pvt in recipes.corners():
        if name == f"{recipes.lib_name(pvt)}.lib":
            return pvt
    raise BaselineError(f"{name}: not the Liberty file of a configured corner")


def run(baseline_dir: Path, new_dir: Path, rerun: bool) -> list[str]:
    """The comparison of every corner's file of new_dir with baseline_dir's, as Markdown lines."""
    out = []
    for pvt in recipes.corners():
        name = f"{recipes.lib_name(pvt)}.lib"
        b, n = Path(baseline_dir) / name, Path(new_dir) / name
        for f in (b, n):
            if not f.is_file():
                raise BaselineError(f"{name}: missing from {f.parent.name}")
        corner_.resolve(pvt)
        c = compare(b, n, pvt)
        out += lines(c, quarter_step(c.moved, pvt) if rerun else None)
    return out
