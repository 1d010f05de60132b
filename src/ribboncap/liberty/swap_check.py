"""Which swaps of two constraint tables of a corner the sign check and the direct gate can see.

The pairs (PAIRS), per flip-flop and only where both tables are characterised at the corner: rise and
fall of setup_rising, rise and fall of hold_rising, setup_rising and hold_rising (rise_constraint, and
fall_constraint), recovery_rising and removal_rising, and the CLK min_pulse_width's high pulse
(rise_constraint) and low pulse (fall_constraint).

A writer that puts table A in B's place and B in A's moves slot A's value from A to B and slot B's from
B to A, by the pair's difference d = |A - B| at each point. The sign check (constraint_check.sign_run)
judges a slot at its check point with a window of margin(written value) around the written value
(constraint_check.margin: max(lib_direct_worst_rel |v|, lib_direct_worst_abs_ps)): slot A, written B, is
caught where d > margin(B), slot B where d > margin(A). The direct gate judges a slot at its own gate
points (constraints.gate_points) with the allowance margin of the ngspice value there, which the
written table meets within its own allowance: slot A is caught where d > margin(A). So, judged from the
tables alone, a swap can be seen at a point where d exceeds the allowance min(margin(A), margin(B)) of
the slots judged there (the sign check's point and a gate point of both tables: both slots; a gate
point of one table only, as a one-axis table's floor points can make it: that slot's own margin).
Nothing here runs ngspice; the tests plant each swap and run the checks on it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_check as cc
from ribboncap.liberty import constraint_tables as ctab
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

Point = tuple[float, float | None]


class SwapCheckError(RuntimeError):
    pass


def _ps(x: float) -> str:
    return f"{x * 1e12:.2f}"


@dataclass(frozen=True)
class PointDiff:
    """The two tables at one point, and which slots a check judges there."""
    check: str              # "sign" or "direct"
    point: Point
    first: float            # table A there (s)
    second: float           # table B there (s)
    slots: tuple[str, ...]  # the slots judged there: "first" and/or "second"

    @property
    def diff(self) -> float:
        return abs(self.first - self.second)

    @property
    def allowance(self) -> float:
        """The least margin that judges the swap here (module docstring)."""
        if not self.slots:
            raise SwapCheckError(f"{self.check} point {self.point}: no slot judged")
        if self.check == "sign":      # a slot is judged around the value written there: the other's
            vals = [self.second if s == "first" else self.first for s in self.slots]
        else:                         # a slot is judged around its own value
            vals = [self.first if s == "first" else self.second for s in self.slots]
        return min(cc.margin(v) for v in vals)

    @property
    def visible(self) -> bool:
        return self.diff > self.allowance

    def where(self) -> str:
        what = "the sign check's point" if self.check == "sign" else "the direct gate's point"
        return f"{what} {cc._point_text(self.point)} ns"


@dataclass(frozen=True)
class PairCheck:
    kind: str
    cell: str
    label: str
    keys: tuple[cc.Key, cc.Key]
    points: tuple[PointDiff, ...]

    def visible_at(self, check: str) -> bool:
        return any(p.visible for p in self.points if p.check == check)

    @property
    def visible(self) -> bool:
        return any(p.visible for p in self.points)

    def most(self) -> PointDiff:
        """The point where the difference is the largest fraction of its allowance."""
        return max(self.points, key=lambda p: p.diff / p.allowance)

    def line(self) -> str:
        head = f"{self.cell} {self.label}"
        if self.visible:
            m = self.most()
            return (f"{head}: visible: differs by {_ps(m.diff)} ps against an allowance of {_ps(m.allowance)} ps "
                    f"at {m.where()} (seen at the sign check's point: {'yes' if self.visible_at('sign') else 'no'}; "
                    f"at the direct gate's points: {'yes' if self.visible_at('direct') else 'no'})")
        big = max(p.diff for p in self.points)
        least = min(p.allowance for p in self.points)
        return (f"{head}: a swap of these two can't be seen by the sign check or the direct gate: they differ by "
                f"at most {_ps(big)} ps, nowhere more than the allowance there (at least {_ps(least)} ps), at the "
                f"sign check's point and the direct gate's {sum(p.check == 'direct' for p in self.points)} points")


def _value(t: Table, p: Point) -> float:
    return cc.value_at(t, p[0], p[1])


def compare(kind: str, cell: str, label: str, keys: tuple[cc.Key, cc.Key], first: Table, second: Table,
            sign_point: Point, gate_first: list[Point], gate_second: list[Point]) -> PairCheck:
    """A pair's difference at the sign check's point (both slots judged) and at each table's gate points
    (a point of both tables: both slots)."""
    pts = [PointDiff("sign", sign_point, _value(first, sign_point), _value(second, sign_point),
                     ("first", "second"))]
    for p in sorted(set(gate_first) | set(gate_second), key=lambda q: (q[0], q[1] or 0.0)):
        slots = tuple(s for s, g in (("first", gate_first), ("second", gate_second)) if p in g)
        pts.append(PointDiff("direct", p, _value(first, p), _value(second, p), slots))
    return PairCheck(kind, cell, label, keys, tuple(pts))


def arc_of(cell: str, member: tuple[str, str, str]) -> ca.Arc:
    tt, table, role = member
    pin = getattr(recipes.FFS[cell], role)
    found = [a for a in ca.arcs_of(cell) if (a.timing_type, a.table, a.pin) == (tt, table, pin)]
    if len(found) != 1:
        raise SwapCheckError(f"{cell}: {len(found)} arcs {tt} {table} on {pin} (one expected)")
    return found[0]


def corner_pairs(tabs: dict[cc.Key, Table], pvt: str, kinds: tuple[str, ...] = KINDS) -> list[PairCheck]:
    """Every pair of PAIRS (of the given kinds) whose two tables are both in tabs (e.g.
    constraint_check.ours(pvt)), judged at the corner's sign check point and gate points."""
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
            out.append(compare(kind, cell, label, (ka, kb), tabs[ka], tabs[kb], sp,
                               ctab.gate_points(cell, a, pvt), ctab.gate_points(cell, b, pvt)))
    return out
