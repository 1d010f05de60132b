"""A written Liberty against known answers: reference values measured by independent transistor-level runs at
given points of its tables (a case's CSV file), each table read back with liberty-parser and interpolated there
as an STA tool does (interp.bilinear; one-axis tables interp.linear), judged with the direct gate's allowance
(libcompare.direct_gate: worst |error| at most max(lib_direct_worst_rel, lib_direct_worst_abs_ps)).

Two kinds of file (columns by header name, any order; values in the units the header names):
- delay points: corner, cell, related_pin, pin, table (cell_rise, cell_fall, rise_transition, fall_transition),
  index_1_ns (input transition), index_2_pF (load), reference_ps; a file may add columns of the condition a row was
  measured in (read_delay_points' where= keeps the rows of one condition);
- constraint points: corner, cell, constrained_pin, related_pin, timing_type, table (rise_constraint,
  fall_constraint), index_1_ns (constrained pin's transition), index_2_ns (related pin's; empty for a one-axis
  table), reference_ps.
A file that is missing, a missing column, a value that does not parse, a row of another corner's table that the
Liberty lacks: each raises KnownPointError, never a pass.
"""
from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

from ribboncap.acceptance import gates
from ribboncap.inputs import liberty_io
from ribboncap.liberty import constraint_check, interp, libcompare, libread

DELAY_COLUMNS = ("corner", "cell", "related_pin", "pin", "table", "index_1_ns", "index_2_pF", "reference_ps")
CONSTRAINT_COLUMNS = ("corner", "cell", "constrained_pin", "related_pin", "timing_type", "table", "index_1_ns",
                      "index_2_ns", "reference_ps")


class KnownPointError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    key: tuple[str, ...]          # delay: (cell, pin, related, table); constraint: constraint_check.Key
    point_s: tuple[float, ...]    # (transition s, load F) or (constrained s[, related s])
    reference_s: float
    label: str


def _rows(path: Path, columns: tuple[str, ...]) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise KnownPointError(f"{path.name}: no such file")
    with path.open(newline="") as f:
        rd = csv.DictReader(f)
        missing = [c for c in columns if c not in (rd.fieldnames or [])]
        if missing:
            raise KnownPointError(f"{path.name}: columns {missing} missing")
        rows = list(rd)
    if not rows:
        raise KnownPointError(f"{path.name}: no rows")
    return rows


def _num(row: dict, col: str, path: Path, n: int) -> float:
    try:
        v = float(row[col])
    except (TypeError, ValueError):
        raise KnownPointError(f"{Path(path).name} row {n}: {col} {row.get(col)!r} is not a number") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise KnownPointError(f"{Path(path).name} row {n}: {col} is not finite")
    return v


def read_delay_points(path: Path, where: dict[str, str] | None = None) -> list[Point]:
    """The delay points of a file; where: {column: value}, only the rows whose columns hold those values (a column
    the file lacks raises, and so does a filter no row meets)."""
    where = dict(where or {})
    out = []
    rows = _rows(path, DELAY_COLUMNS + tuple(c for c in where if c not in DELAY_COLUMNS))
    kept = [(n, r) for n, r in enumerate(rows, 2) if all(r[c] == v for c, v in where.items())]
    if not kept:
        raise KnownPointError(f"{Path(path).name}: no row with {where}")
    for n, r in kept:
        if r["table"] not in libread.TABLES:
            raise KnownPointError(f"{Path(path).name} row {n}: table {r['table']!r} is not a delay table")
        s, c = _num(r, "index_1_ns", path, n) * 1e-9, _num(r, "index_2_pF", path, n) * 1e-12
        key = (r["cell"], r["pin"], r["related_pin"], r["table"])
        out.append(Point(r["corner"], key, (s, c), _num(r, "reference_ps", path, n) * 1e-12,
                         f"{r['corner']} {r['cell']}/{r['related_pin']}->{r['pin']}/{r['table']}"
                         f"@{r['index_1_ns']}ns,{r['index_2_pF']}pF"))
    return out


def read_constraint_points(path: Path) -> list[Point]:
    out = []
    for n, r in enumerate(_rows(path, CONSTRAINT_COLUMNS), 2):
        if r["table"] not in ("rise_constraint", "fall_constraint"):
            raise KnownPointError(f"{Path(path).name} row {n}: table {r['table']!r} is not a constraint table")
        pt = (_num(r, "index_1_ns", path, n) * 1e-9,) + \
            (() if not (r["index_2_ns"] or "").strip() else (_num(r, "index_2_ns", path, n) * 1e-9,))
        key = (r["cell"], r["constrained_pin"], r["timing_type"], r["related_pin"], r["table"])
        out.append(Point(r["corner"], key, pt, _num(r, "reference_ps", path, n) * 1e-12,
                         f"{r['corner']} {'/'.join(key)}@{','.join(r[c] for c in ('index_1_ns', 'index_2_ns') if r[c])}ns"))
    return out


def delay_items(lib_path: Path, points: list[Point]) -> dict[str, tuple[float, float]]:
    """{label: (Liberty interpolated s, reference s)} for delay points (all of one corner's Liberty)."""
    lib = liberty_io.parse_text(Path(lib_path).read_text())
    h = liberty_io.read_header(lib)
    tabs = libread.read_tables(lib, sorted({p.key[0] for p in points}))
    out = {}
    for p in points:
        if p.key not in tabs:
            raise KnownPointError(f"{p.label}: no such table in {Path(lib_path).name}")
        i1, i2, vals = tabs[p.key]
        out[p.label] = (interp.bilinear(i1, i2, vals, p.point_s[0] / h.time_s, p.point_s[1] / h.cap_f) * h.time_s,
                        p.reference_s)
    return out


def constraint_items(lib_path: Path, points: list[Point]) -> dict[str, tuple[float, float]]:
    """{label: (Liberty interpolated s, reference s)} for constraint points (all of one corner's Liberty)."""
    lib = liberty_io.parse_text(Path(lib_path).read_text())
    h = liberty_io.read_header(lib)
    tabs = constraint_check.read_constraints(lib, sorted({p.key[0] for p in points}), h)
    out = {}
    for p in points:
        if p.key not in tabs:
            raise KnownPointError(f"{p.label}: no such table in {Path(lib_path).name}")
        s_rel = p.point_s[1] if len(p.point_s) > 1 else None
        out[p.label] = (constraint_check.value_at(tabs[p.key], p.point_s[0], s_rel), p.reference_s)
    return out


def verdict(name: str, items: dict[str, tuple[float, float]]) -> gates.Verdict:
    """The direct gate's judgement of the items (libcompare.direct_gate)."""
    if not items:
        raise KnownPointError(f"{name}: no points")
    return libcompare.direct_gate(name, items)
