"""Three-conductor decomposition with a missing-neighbour look-up table (specification section 2, method C).

Chapter 7 Layout of Capacitor, "Multiple Conductor Capacitance": the capacitance of a conductor on the
middle layer 2 is

    C2 = C21 + C23 + C22

C21 to layer 1 below (here the plane below, or the substrate when there is no plane below), C23 to layer 3
above (0, and absent from cg_terms, when there is no plane above), C22 to the parallel conductors on its
own layer. Same chapter, "Conductor Capacitance vs. Spacing": the missing-neighbour model, a look-up table
that detects the presence or absence of the adjacent conductors.

The table (build_table), per family (layer, surrounding), from the project's Magic rows at the fit
spacings only:
- for each reference role, the ground share of one edge with a neighbour present at each table spacing:
  the victim's C to that reference / 2 (the victim V has a neighbour on both sides);
- for each reference role, the share of one edge with the neighbour absent: the outer line's C minus the
  victim's C / 2 (an outer line has one neighbour and one open side), averaged over both outer lines A and
  B and over the table spacings;
- the coupling C22 to one neighbour at each table spacing (mean of Magic's A-V and V-B); 0 when absent.

Evaluation for a victim with neighbours at s_left and s_right (None: absent):
C21 = share_below(s_left) + share_below(s_right), C23 likewise, C22 = c22(s_left) + c22(s_right).
Between table spacings the ground shares are interpolated linearly in s (the shielding of an edge's fringe
by its neighbour weakens about linearly with s over the 1x..4x spacings) and the coupling linearly in 1/s
(parallel-plate sidewall coupling goes as 1/s, so it is a straight line in 1/s).

Range of validity: spacings within the family's table span [least, greatest table spacing], and "absent".
Outside the span evaluation raises OutsideTableError (no extrapolation); in_range() says whether a case lies
inside. MethodCaps: cg = C21 + C23 (both neighbours at case.space_um), cm = C22 of one neighbour.
"""
from __future__ import annotations

from dataclasses import dataclass

from ribboncap.acceptance import trace
from ribboncap.methods.area_perimeter import JudgedSpacingError, RowError, check_row
from ribboncap.methods.wire import MethodCaps, WireCase

METHOD = "three_conductor"
SPAN_REL = 1e-9                     # float slack at the ends of the table span


class OutsideTableError(ValueError):
    """A spacing outside the table's span (the table does not extrapolate)."""


class TableError(ValueError):
    """A table that cannot be built or does not hold the family or reference asked for."""


@dataclass(frozen=True)
class FamilyTable:
    layer: str
    surrounding: str
    spacings_um: tuple[float, ...]          # increasing
    present: dict                           # role -> per-edge ground share at each table spacing, aF/um
    absent: dict                            # role -> per-edge ground share with no neighbour, aF/um
    coupling: tuple[float, ...]             # C22 to one neighbour at each table spacing, aF/um

    def __post_init__(self):
        xs = self.spacings_um
        if not xs or any(b <= a for a, b in zip(xs, xs[1:])) or xs[0] <= 0:
            raise TableError(f"{self.layer}/{self.surrounding}: spacings {xs} not positive and increasing")
        if set(self.present) != set(self.absent) or not self.present:
            raise TableError(f"{self.layer}/{self.surrounding}: present roles {sorted(self.present)}, "
                             f"absent roles {sorted(self.absent)}")
        if len(self.coupling) != len(xs) or any(len(v) != len(xs) for v in self.present.values()):
            raise TableError(f"{self.layer}/{self.surrounding}: a column's length is not {len(xs)}")

    @property
    def below_role(self) -> str:
        return "below" if "below" in self.present else "substrate"


def _interval(xs: tuple[float, ...], x: float) -> tuple[int, float]:
    """(i, t): x lies in [xs[i], xs[i+1]] at fraction t; a single-point table holds only that point."""
    lo, hi = xs[0], xs[-1]
    if x < lo * (1 - SPAN_REL) or x > hi * (1 + SPAN_REL):
        raise OutsideTableError(f"s = {x} um outside the table span [{lo}, {hi}] um")
    if len(xs) == 1:
        return 0, 0.0
    x = min(max(x, lo), hi)
    for i in range(len(xs) - 1):
        if x <= xs[i + 1]:
            return i, (x - xs[i]) / (xs[i + 1] - xs[i])
    raise AssertionError("unreachable")


def _linear(ys, i: int, t: float) -> float:
    return ys[i] if t == 0.0 else ys[i] + t * (ys[i + 1] - ys[i])


def share(table: FamilyTable, role: str, s: float | None) -> float:
    """One edge's ground share to the reference role with its neighbour at s (None: absent), aF/um;
    linear in s between table spacings."""
    if role not in table.present:
        raise TableError(f"{table.layer}/{table.surrounding}: no reference {role!r}")
    if s is None:
        return table.absent[role]
    i, t = _interval(table.spacings_um, s)
    return _linear(table.present[role], i, t)


def c22(table: FamilyTable, s: float | None) -> float:
    """Coupling to one neighbour at s (None: absent, 0), aF/um; linear in 1/s between table spacings."""
    if s is None:
        return 0.0
    xs = table.spacings_um
    i, _ = _interval(xs, s)
    if len(xs) == 1:
        return table.coupling[0]
    s = min(max(s, xs[0]), xs[-1])
    u0, u1 = 1.0 / xs[i], 1.0 / xs[i + 1]
    t = (1.0 / s - u0) / (u1 - u0)
    return _linear(table.coupling, i, t)


def decompose(table: FamilyTable, s_left: float | None, s_right: float | None) -> dict:
    """C21, C23, C22 and C2 = C21 + C23 + C22 of a victim with neighbours at s_left and s_right
    (None: absent), aF/um; terms: role -> C to that reference."""
    trace.touch("method.three_conductor")
    terms = {role: share(table, role, s_left) + share(table, role, s_right) for role in sorted(table.present)}
    c21 = terms[table.below_role]
    c23 = terms.get("above", 0.0)
    c22_both = c22(table, s_left) + c22(table, s_right)
    return {"C21": c21, "C23": c23, "C22": c22_both, "C2": c21 + c23 + c22_both, "terms": terms}


def build_table(rows: list[dict], fit_spacings) -> dict:
    """(layer, surrounding) -> FamilyTable from Magic rows all at a fit spacing multiple.

    A row at any other spacing multiple raises JudgedSpacingError; two rows of a family at one spacing
    raise TableError."""
    fit_spacings = tuple(fit_spacings)
    families: dict = {}
    for row in rows:
        c = check_row(row)
        if c["spacing_multiple"] not in fit_spacings:
            raise JudgedSpacingError(f"{c['layer']}/{c['surrounding']} at {row['spacing_multiple']}x: "
                                     f"not a fit spacing {fit_spacings}")
        families.setdefault((c["layer"], c["surrounding"]), []).append(c)
    if not families:
        raise TableError("no rows to build a table from")
    tables = {}
    for (layer, surrounding), fam in sorted(families.items()):
        fam = sorted(fam, key=lambda c: c["s"])
        xs = tuple(c["s"] for c in fam)
        if len(set(xs)) != len(xs):
            raise TableError(f"{layer}/{surrounding}: two rows at one spacing {xs}")
        roles = [role for role, _ in fam[0]["refs"]]
        if any([role for role, _ in c["refs"]] != roles for c in fam):
            raise RowError(f"{layer}/{surrounding}: rows with different references")
        present = {role: tuple(c["cg"][role]["V"] / 2 for c in fam) for role in roles}
        absent = {role: sum(c["cg"][role][ln] - c["cg"][role]["V"] / 2 for c in fam for ln in ("A", "B"))
                  / (2 * len(fam)) for role in roles}
        coupling = tuple((c["cm"]["A-V"] + c["cm"]["V-B"]) / 2 for c in fam)
        tables[(layer, surrounding)] = FamilyTable(layer, surrounding, xs, present, absent, coupling)
    return tables


def _family(case: WireCase, tables: dict) -> FamilyTable:
    table = tables.get((case.layer, case.surrounding))
    if table is None:
        raise TableError(f"no table for {case.layer}/{case.surrounding}")
    roles = {r.role for r in case.references}
    if roles != set(table.present):
        raise TableError(f"{case.layer}/{case.surrounding}: case references {sorted(roles)}, "
                         f"table references {sorted(table.present)}")
    return table


def ratios(case: WireCase, tables: dict) -> dict:
    table = tables.get((case.layer, case.surrounding))
    if table is None:
        return {}
    return {"s/s_min": case.space_um / table.spacings_um[0], "s/s_max": case.space_um / table.spacings_um[-1]}


def in_range(case: WireCase, tables: dict) -> bool:
    """The family has a table with the case's references and the spacing lies within its span."""
    table = tables.get((case.layer, case.surrounding))
    if table is None or {r.role for r in case.references} != set(table.present):
        return False
    r = ratios(case, tables)
    return r["s/s_min"] >= 1 - SPAN_REL and r["s/s_max"] <= 1 + SPAN_REL


def caps(case: WireCase, tables: dict) -> MethodCaps:
    """The victim with a neighbour on each side at case.space_um: cg = C21 + C23, cm = C22 of one neighbour."""
    table = _family(case, tables)
    d = decompose(table, case.space_um, case.space_um)
    return MethodCaps(METHOD, d["C21"] + d["C23"], c22(table, case.space_um), in_range(case, tables),
                      ratios(case, tables), d["terms"])
