"""Which swaps of two constraint tables of a corner the sign check and the direct gates catch, and how far the
two tables differ over their whole grid.

The pairs (PAIRS), per flip-flop and only where both tables are characterised at the corner: rise and
fall of setup_rising, rise and fall of hold_rising, setup_rising and hold_rising (rise_constraint, and
fall_constraint), recovery_rising and removal_rising, and the CLK min_pulse_width's high pulse
(rise_constraint) and low pulse (fall_constraint).

A writer that puts table A in B's place and B in A's writes B's value in slot A and A's in slot B at every
point. Each point a check judges is looked at with the value the swap would write there:
- the sign check (constraint_check.sign_run) judges a slot at its check point with a window of
  margin(written value) around the written value (constraint_check.margin: max(lib_direct_worst_rel |v|,
  lib_direct_worst_abs_ps)); slot A, written B, is caught where |A - B| > margin(B), from the tables alone;
- the direct gates (the gate's points, the fixed points and every other grid-cell midpoint: constraint_tables.
  direct's "gate", "fixed" and "midpoints") judge a slot against the ngspice search at that point, r: slot A,
  written B there, is caught where |B - r_A| > margin(r_A), the gate's own judgement of that value
  (gates.worst_gate). compare() takes the ngspice values; tests give made-up ones.
Independently of the checks, the two tables are set side by side at every grid point and grid-cell midpoint
of both (spread): where |A - B| > min(margin(A), margin(B)), a swap moves a value past the allowance there.

A pair is "caught" where a judged point catches the swap; else "within" where the two tables differ nowhere
past the allowance (a swap moves no value past it); else "unseen": the tables differ past the allowance but no
check would see the swap. constraint_check.record_all records each unseen pair as an unmet figure
liberty.swap_unseen.<pair> with its measured difference. The tests plant each swap and run the checks on it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ribboncap.acceptance import figures, gates
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraint_tables as ctab
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import recipes
from ribboncap.liberty.liberty_writer import Table

# (kind, label, table A, table B); a table is (timing_type, table name, pin role of recipes.FFSpec)
PAIRS = (
    ("rise_fall", "setup_rising rise_constraint / fall_constraint",
     ("setup_rising", "rise_constraint", "d"), ("setup_rising", "fall_constraint", "d")),
    ("rise_fall", "hold_rising rise_constraint / fall_constraint",
     ("hold_rising", "rise_constraint", "d"), ("hold_rising", "fall_constraint", "d")),
    ("setup_hold", "setup_rising / hold_rising rise_constraint",
     ("setup_rising", "rise_constraint", "d"), ("hold_rising", "rise_constraint", "d")),
    ("setup_hold", "setup_rising / hold_rising fall_constraint",
     ("setup_rising", "fall_constraint", "d"), ("hold_rising", "fall_constraint", "d")),
    ("recovery_removal", "recovery_rising / removal_rising rise_constraint",
     ("recovery_rising", "rise_constraint", "rst"), ("removal_rising", "rise_constraint", "rst")),
    ("mpw_high_low", "CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint)",
     ("min_pulse_width", "rise_constraint", "clk"), ("min_pulse_width", "fall_constraint", "clk")),
)
KINDS = tuple(dict.fromkeys(k for k, *_ in PAIRS))
STATES = ("caught", "within", "unseen")

Point = tuple[float, float | None]


class SwapCheckError(RuntimeError):
    pass


def _ps(x: float) -> str:
    return f"{x * 1e12:.2f}"


def _sort(pts) -> list[Point]:
    return sorted(set(pts), key=lambda q: (q[0], q[1] or 0.0))


@dataclass(frozen=True)
class SlotCheck:
    """One slot judged at one point with the value a swap writes there."""
    slot: str          # "first" (table A's place) or "second"
    written: float     # the value the swap writes in the slot: the other table's (s)
    held_to: float     # what the check holds the slot to (s): the sign check: the slot's own table value, the
                       # criterion its runs find; the direct gates: the ngspice search there
    allowance: float   # the sign check: margin(written), its window; the direct gates: margin(search)

    @property
    def ratio(self) -> float:
        return abs(self.written - self.held_to) / self.allowance


@dataclass(frozen=True)
class PointDiff:
    """The two tables at one point a check judges, and each judged slot with the swapped value."""
    check: str                    # "sign" or "direct"
    point: Point
    first: float                  # table A there (s)
    second: float                 # table B there (s)
    slots: tuple[SlotCheck, ...]

    @property
    def diff(self) -> float:
        return abs(self.first - self.second)

    def most(self) -> SlotCheck:
        if not self.slots:
            raise SwapCheckError(f"{self.check} point {self.point}: no slot judged")
        return max(self.slots, key=lambda s: s.ratio)

    @property
    def visible(self) -> bool:
        return self.most().ratio > 1.0

    def where(self) -> str:
        what = "the sign check's point" if self.check == "sign" else "the direct gates' point"
        return f"{what} {cc._point_text(self.point)} ns"


@dataclass(frozen=True)
class Spread:
    """The two tables at every grid point and grid-cell midpoint of both: how many points differ by more than
    min(margin(A), margin(B)), and the point where the difference is the largest fraction of that."""
    points: int
    past: int
    worst_point: Point
    worst_diff: float
    worst_ratio: float


def spread(first: Table, second: Table) -> Spread:
    pts = _sort(table_points(first) + table_points(second))
    if not pts:
        raise SwapCheckError("no point to compare the two tables at")
    rows = []
    for p in pts:
        a, b = _value(first, p), _value(second, p)
        rows.append((p, abs(a - b), abs(a - b) / min(cc.margin(a), cc.margin(b))))
    w = max(rows, key=lambda r: r[2])
    return Spread(len(pts), sum(r[2] > 1.0 for r in rows), w[0], w[1], w[2])


def table_points(t: Table) -> list[Point]:
    """A table's grid points and the geometric midpoint of each of its grid cells (one axis: of each interval)."""
    i1, i2 = list(t.index_1), list(t.index_2)
    m = dg.midpoint
    if not i2:
        return [(a, None) for a in i1] + [(m(a, b), None) for a, b in zip(i1, i1[1:])]
    return ([(a, b) for a in i1 for b in i2]
            + [(m(a, c), m(b, d)) for a, c in zip(i1, i1[1:]) for b, d in zip(i2, i2[1:])])


@dataclass(frozen=True)
class PairCheck:
    kind: str
    cell: str
    label: str
    keys: tuple[cc.Key, cc.Key]
    points: tuple[PointDiff, ...]
    spread: Spread

    def visible_at(self, check: str) -> bool:
        return any(p.visible for p in self.points if p.check == check)

    @property
    def visible(self) -> bool:
        return any(p.visible for p in self.points)

    @property
    def state(self) -> str:
        if self.visible:
            return "caught"
        return "unseen" if self.spread.past else "within"

    def most(self) -> PointDiff:
        """The judged point where the swapped value lies the largest fraction of its allowance off."""
        return max(self.points, key=lambda p: p.most().ratio)

    def slot_name(self, slot: str) -> str:
        k = self.keys[0 if slot == "first" else 1]
        return f"{k[2]} {k[4]}"

    def figure_id(self, pvt: str) -> str:
        (_, pa, ta, _, na), (_, _, tb, _, nb) = self.keys
        return f"liberty.swap_unseen.{self.cell}/{pa}/{ta}.{na}~{tb}.{nb}@{pvt}"

    def spread_text(self) -> str:
        s = self.spread
        return (f"the two tables differ by more than the allowance at {s.past} of the {s.points} grid points and "
                f"grid-cell midpoints of both (most: {_ps(s.worst_diff)} ps, {s.worst_ratio:.2f} x the smaller "
                f"allowance, at {cc._point_text(s.worst_point)} ns)")

    def line(self) -> str:
        head = f"{self.cell} {self.label}"
        n_direct = sum(p.check == "direct" for p in self.points)
        if self.state == "caught":
            m = self.most()
            s = m.most()
            return (f"{head}: a swap is caught: at {m.where()} {self.slot_name(s.slot)} would hold {_ps(s.written)} ps "
                    f"against {_ps(s.held_to)} ps, {s.ratio:.2f} x its allowance of {_ps(s.allowance)} ps "
                    f"(caught at the sign check's point: {'yes' if self.visible_at('sign') else 'no'}; at "
                    f"{sum(p.visible for p in self.points if p.check == 'direct')} of the direct gates' {n_direct} "
                    f"points); {self.spread_text()}")
        s = self.spread
        if self.state == "within":
            return (f"{head}: a swap moves no value past the allowance: the two tables differ by at most "
                    f"{_ps(s.worst_diff)} ps, {s.worst_ratio:.2f} x the smaller allowance, over all {s.points} grid "
                    f"points and grid-cell midpoints of both; no check sees it (the sign check's point and the "
                    f"direct gates' {n_direct} points)")
        return (f"{head}: NOT caught: {self.spread_text()}, but at none of the sign check's point and the direct "
                f"gates' {n_direct} points would the swapped value leave its allowance (most: "
                f"{self.most().most().ratio:.2f} x)")


def _value(t: Table, p: Point) -> float:
    return cc.value_at(t, p[0], p[1])


def compare(kind: str, cell: str, label: str, keys: tuple[cc.Key, cc.Key], first: Table, second: Table,
            sign_point: Point, direct_first: dict[Point, float], direct_second: dict[Point, float]) -> PairCheck:
    """A pair judged at the sign check's point (both slots, from the tables) and at each table's direct points
    (direct_first: {point: ngspice value of table A's search there}; a point of both tables: both slots), and
    set side by side over both tables' grids (spread)."""
    a, b = _value(first, sign_point), _value(second, sign_point)
    pts = [PointDiff("sign", sign_point, a, b, (SlotCheck("first", b, a, cc.margin(b)),
                                                SlotCheck("second", a, b, cc.margin(a))))]
    for p in _sort(list(direct_first) + list(direct_second)):
        a, b = _value(first, p), _value(second, p)
        slots = []
        if p in direct_first:
            r = direct_first[p]
            slots.append(SlotCheck("first", b, r, cc.margin(r)))
        if p in direct_second:
            r = direct_second[p]
            slots.append(SlotCheck("second", a, r, cc.margin(r)))
        pts.append(PointDiff("direct", p, a, b, tuple(slots)))
    return PairCheck(kind, cell, label, keys, tuple(pts), spread(first, second))


def arc_of(cell: str, member: tuple[str, str, str]) -> ca.Arc:
    tt, table, role = member
    pin = getattr(recipes.FFS[cell], role)
    found = [a for a in ca.arcs_of(cell) if (a.timing_type, a.table, a.pin) == (tt, table, pin)]
    if len(found) != 1:
        raise SwapCheckError(f"{cell}: {len(found)} arcs {tt} {table} on {pin} (one expected)")
    return found[0]


def direct_runs(pvt: str) -> dict:
    """The direct gates' searches of a corner: {(cell, arc, point): Search} of the gate's, fixed and midpoints
    (constraint_tables.direct; searched once per process, kept by point)."""
    return {**ctab.direct(pvt, "gate"), **ctab.direct(pvt, "fixed"), **ctab.direct(pvt, "midpoints")}


def corner_pairs(tabs: dict[cc.Key, Table], pvt: str, runs: dict, kinds: tuple[str, ...] = KINDS) -> list[PairCheck]:
    """Every pair of PAIRS (of the given kinds) whose two tables are both in tabs (e.g.
    constraint_check.ours(pvt)), judged at the corner's sign check point and at every point of runs
    ({(cell, arc, point): Search}, direct_runs) of either table. A table of a pair without a search raises."""
    out = []
    for cell in sorted({k[0] for k in tabs}):
        if cell not in recipes.FFS:
            raise SwapCheckError(f"{cell}: constraint tables of a cell that is not a flip-flop")
        for kind, label, ma, mb in PAIRS:
            if kind not in kinds:
                continue
            a, b = arc_of(cell, ma), arc_of(cell, mb)
            ka, kb = cc.key_of(cell, a), cc.key_of(cell, b)
            if ka not in tabs or kb not in tabs:
                continue
            sp = ca.check_point(pvt, a)
            if ca.check_point(pvt, b) != sp:
                raise SwapCheckError(f"{cell} {label}: the two tables' sign check points differ")
            da = {pt: s.value for (c, arc, pt), s in runs.items() if c == cell and arc == a}
            db = {pt: s.value for (c, arc, pt), s in runs.items() if c == cell and arc == b}
            if not da or not db:
                raise SwapCheckError(f"{cell} {label}: a table of the pair has no direct search")
            out.append(compare(kind, cell, label, (ka, kb), tabs[ka], tabs[kb], sp, da, db))
    return out


def record(pvt: str, command: str) -> list[PairCheck]:
    """Every pair of the corner's candidate Liberty (constraint_check.ours) judged with the corner's direct
    searches (direct_runs); each unseen pair recorded as an unmet figure (not a gate) liberty.swap_unseen.<pair>
    with its measured difference. Returns the pairs (constraint_report.report_lines prints them)."""
    pairs = corner_pairs(cc.ours(pvt), pvt, direct_runs(pvt))
    for p in pairs:
        if p.state == "unseen":
            fid = p.figure_id(pvt)
            v = gates.Verdict(fid, f"a swap of the two tables that no check catches ({p.spread.past} of "
                              f"{p.spread.points} points past the allowance): largest |A - B| / the smaller "
                              "allowance", False, p.spread.worst_ratio, 1.0,
                              f"{cc._point_text(p.spread.worst_point)} ns", {})
            figures.record(fid, v, command, gate=False)
    return pairs
