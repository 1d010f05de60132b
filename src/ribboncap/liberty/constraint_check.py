"""Gates and checks of the constraint arcs (constraints) of one PVT corner.

Every constraint table is read back with liberty-parser from the candidate Liberty
(liberty_build.candidate_file: every arc measured, the named misses included), so that a named miss's
error is measured too, and judged arc by arc:
- kit median: value by value at the kit's own constraint index points (our grid holds every kit point;
  no interpolation), median |rel error| per table at accuracy.lib_kit_median_rel_plain (plain netlists).
- direct: a fresh search (the written criterion) on the kit's netlist where it lies, at the gate's points
  (constraints.gate_points: the first interval of both axes and the last interval of both axes) and at the
  points where earlier grids missed (constraints.fixed_points, config fixed_direct_points), against
  the table interpolated there (interp.bilinear; one-axis tables interp.linear); worst |error| at most
  max(lib_direct_worst_rel, lib_direct_worst_abs_ps). The same at every other grid-cell midpoint
  (constraints.midpoint_points) for accuracy.lib_direct_midpoints.constraints.
- capture: the plain-capture criterion at the gate's points, reported beside the written one.
- sign: at the check point (the smallest transitions of both axes) the written value v is read from the
  file; a run at x = v + a (inside) must meet the written criterion and one at x = v - a (outside) must
  not, a = max(lib_direct_worst_rel * |v|, lib_direct_worst_abs_ps). The runs are ribboncap.liberty.sign_check's
  own decks (one hand-written template per kind of arc, the kit's netlist where it lies, a reference run with
  the constrained edge settled far away), judged by its own code: nothing of the characterisation's scenario,
  deck or criterion code is reused, so a fault there is not repeated here. This catches a wrong sign,
  swapped setup and hold, a factor of 2 and a table on the wrong edge wherever the two differ by more than a.
- names: each arc's pin, related pin, timing_type and table are the kit Liberty's for the cell, every kit
  constraint arc of the cell is among ours, each pin is a pin of the kit netlist's subckt, and a written
  constraint arc carries no timing_sense.

An arc that misses any of the four judgements is a miss. The written Liberty (liberty_build.liberty_file)
leaves out the arcs config [characterisation.constraint_misses] names. check.constraint_misses fails
when an arc that is not named misses, and when a named arc passes. The accuracy gates are judged over the
arcs that are written; each named arc is recorded as an unmet figure liberty.constraint_miss.<arc> with
its measured errors.

record_all returns the corner's verdicts and its per-arc results together (Recorded); the report's lines
(constraint_report.report_lines) are made from the results it is given.
"""
from __future__ import annotations

import functools
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ribboncap import runlog
from ribboncap.acceptance import figures, gates
from ribboncap.inputs import config, kit, liberty_io
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import constraint_tables as ctab
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import interp, libcompare, liberty_build, recipes, sign_check
from ribboncap.liberty.liberty_writer import Table

Key = tuple[str, str, str, str, str]      # (cell, pin, timing_type, related_pin, table)


class ConstraintCheckError(RuntimeError):
    pass


def _unq(s) -> str:
    return str(s).strip('"')


def key_of(cell: str, arc: ca.Arc) -> Key:
    return (cell, arc.pin, arc.timing_type, arc.related, arc.table)


def read_constraints(lib, cells: list[str], h: liberty_io.Header) -> dict[Key, Table]:
    """Every rise_constraint / fall_constraint of the cells' timing groups, in seconds (a one-axis table:
    index_2 [] and one row). A table whose shape does not match its index raises."""
    out: dict[Key, Table] = {}
    for cell in cells:
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            raise ConstraintCheckError(f"cell {cell}: {len(found)} groups in the Liberty (one expected)")
        for pg in found[0].get_groups("pin"):
            pin = _unq(pg.args[0])
            for tg in pg.get_groups("timing"):
                tt = _unq(tg["timing_type"])
                if tt not in ca.TIMING_TYPES:
                    continue
                for name in ("rise_constraint", "fall_constraint"):
                    g = tg.get_groups(name)
                    if not g:
                        continue
                    t = g[0]
                    try:
                        i1 = [float(v) * h.time_s for v in t.get_array("index_1")[0]]
                        i2 = ([] if t["index_2"] is None else
                              [float(v) * h.time_s for v in t.get_array("index_2")[0]])
                        rows = [[float(v) * h.time_s for v in r] for r in t.get_array("values")]
                    except (TypeError, ValueError, IndexError, AttributeError) as e:
                        raise ConstraintCheckError(f"{cell}/{pin} {tt} {name}: not read ({e})") from None
                    shape_ok = (len(rows) == 1 and len(rows[0]) == len(i1)) if not i2 else \
                        (len(rows) == len(i1) and all(len(r) == len(i2) for r in rows))
                    if not shape_ok:
                        raise ConstraintCheckError(f"{cell}/{pin} {tt} {name}: values do not match the index")
                    k = (cell, pin, tt, _unq(tg["related_pin"]), name)
                    if k in out:
                        raise ConstraintCheckError(f"{k}: two tables")
                    out[k] = Table(i1, i2, rows)
    return out


def value_at(t: Table, s_con: float, s_rel: float | None) -> float:
    """The table interpolated at a point (s)."""
    if not t.index_2:
        if s_rel is not None:
            raise ConstraintCheckError("a one-axis table asked at a two-axis point")
        return interp.linear(t.index_1, t.values[0], s_con)
    if s_rel is None:
        raise ConstraintCheckError("a two-axis table asked at a one-axis point")
    return interp.bilinear(t.index_1, t.index_2, t.values, s_con, s_rel)


def _point_text(p: tuple[float, float | None]) -> str:
    return ",".join(f"{v * 1e9:.6g}" for v in p if v is not None)


# ----------------------------------------------------------------------------- reading
@functools.cache
def ours(pvt: str, lib_path: Path | None = None) -> dict[Key, Table]:
    """The candidate Liberty's constraint tables of the sample's arcs; a missing one raises."""
    path = lib_path or liberty_build.candidate_file(pvt)
    lib = liberty_io.parse_file(path)
    h = liberty_io.read_header(lib)
    if h != corner_.resolve(pvt).header:
        raise ConstraintCheckError(f"{path}: header differs from the kit header of {pvt}")
    arcs = ca.sample_arcs(pvt)
    tabs = read_constraints(lib, sorted(arcs), h)
    missing = [key_of(c, a) for c, al in arcs.items() for a in al if key_of(c, a) not in tabs]
    if missing:
        raise ConstraintCheckError(f"{path}: constraint tables missing: {missing}")
    return tabs


@functools.cache
def kit_tables(pvt: str) -> dict[Key, Table]:
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    return read_constraints(lib, sorted(ca.sample_arcs(pvt)), corner_.resolve(pvt).header)


def kit_name_check(cells: list[str], pvt: str, kit_tabs: dict[Key, Table] | None = None) -> list[str]:
    """Each cell's constraint arcs (constraints.arcs_of) against the kit Liberty's and its netlist's pins;
    returns the discrepancies."""
    bad = []
    kt = kit_tabs if kit_tabs is not None else read_constraints(
        liberty_io.parse_file(kit.liberty_path(pvt)), cells, corner_.resolve(pvt).header)
    for cell in cells:
        arcs = ca.arcs_of(cell)
        ours_keys = {key_of(cell, a) for a in arcs}
        kit_keys = {k for k in kt if k[0] == cell}
        for k in sorted(ours_keys - kit_keys):
            bad.append(f"{k}: not an arc of the kit's Liberty")
        for k in sorted(kit_keys - ours_keys):
            bad.append(f"{k}: a kit arc the characterisation lacks")
        pins = set(kit.subckt_pins(cell))
        for a in arcs:
            for p in (a.pin, a.related):
                if p not in pins:
                    bad.append(f"{cell}: pin {p} is not a pin of the kit netlist's subckt")
    return bad


def written_sense_check(lib, cells: list[str]) -> list[str]:
    """A written constraint arc must carry no timing_sense."""
    bad = []
    for cell in cells:
        for pg in lib.get_groups("cell", cell)[0].get_groups("pin"):
            for tg in pg.get_groups("timing"):
                if _unq(tg["timing_type"]) in ca.TIMING_TYPES and tg["timing_sense"] is not None:
                    bad.append(f"{cell}/{_unq(pg.args[0])}: {_unq(tg['timing_type'])} arc carries a timing_sense")
    return bad


def check_names(pvt: str, lib_path: Path | None = None) -> list[str]:
    """Name check (module docstring); returns the discrepancies."""
    cells = sorted(ca.sample_arcs(pvt))
    return kit_name_check(cells, pvt) + written_sense_check(
        liberty_io.parse_file(lib_path or liberty_build.candidate_file(pvt)), cells)


# ----------------------------------------------------------------------------- judgements
def kit_items(ours_: dict[Key, Table], kit_: dict[Key, Table]) -> dict[Key, dict[str, tuple[float, float]]]:
    """{table: {kit point: (ours s, kit s)}} at every kit index point (no interpolation)."""
    out = {}
    for k, t in sorted(ours_.items()):
        if k not in kit_:
            raise ConstraintCheckError(f"kit Liberty has no table {k}")
        kt = kit_[k]
        if bool(t.index_2) != bool(kt.index_2):
            raise ConstraintCheckError(f"{k}: ours and the kit's differ in their number of axes")
        p1 = libcompare.positions(t.index_1, kt.index_1)
        if not t.index_2:
            out[k] = {f"{x * 1e9:g}": (t.values[0][p1[a]], kt.values[0][a]) for a, x in enumerate(kt.index_1)}
            continue
        p2 = libcompare.positions(t.index_2, kt.index_2)
        out[k] = {f"{x * 1e9:g},{y * 1e9:g}": (t.values[p1[a]][p2[b]], kt.values[a][b])
                  for a, x in enumerate(kt.index_1) for b, y in enumerate(kt.index_2)}
    return out


def direct_items(ours_: dict[Key, Table], runs: dict) -> dict[Key, dict[str, tuple[float, float]]]:
    """{table: {point: (table interpolated s, direct ngspice s)}} from constraints.direct's searches."""
    out: dict[Key, dict] = {}
    for (cell, arc, pt), srch in runs.items():
        k = key_of(cell, arc)
        if k not in ours_:
            raise ConstraintCheckError(f"{k}: no table in the Liberty")
        out.setdefault(k, {})[_point_text(pt)] = (value_at(ours_[k], pt[0], pt[1]), srch.value)
    return out


def margin(v: float) -> float:
    """The sign check's margin a = max(rel |v|, abs) (s)."""
    return max(config.accuracy("lib_direct_worst_rel") * abs(v), config.accuracy("lib_direct_worst_abs_ps") * 1e-12)


@dataclass
class SignResult:
    value: float                  # the written value at the check point (s)
    margin: float
    inside_passes: bool
    outside_passes: bool | None   # None: not run (below the narrowest full-swing pulse) -> the check fails
    judged: object = None         # the sign_check.Judged behind it (runs, delays, limit)

    @property
    def ok(self) -> bool:
        return self.inside_passes and self.outside_passes is False


def sign_run(cell: str, arc: ca.Arc, pvt: str, v: float) -> SignResult:
    """The sign check of a written value v (s) at the check point: sign_check's own runs at v + a and v - a
    (a = margin(v)) on the kit's netlist, judged by the written criterion against its own reference run."""
    a = margin(v)
    j = sign_check.check(cell, arc, pvt, v, a)
    return SignResult(v, a, j.inside, j.outside, j)


@dataclass
class ArcResult:
    key: str                                   # recipes.constraint_key
    kit: gates.Verdict
    direct: gates.Verdict
    midpoints: gates.Verdict
    sign: SignResult
    capture: dict = field(default_factory=dict)    # point -> (push-out s, capture s)

    @property
    def misses(self) -> list[str]:
        out = []
        if not self.kit.passed:
            out.append(f"kit median {100 * self.kit.value:.1f} % (limit {100 * self.kit.limit:.0f} %)")
        for what, v in (("direct", self.direct), ("midpoints", self.midpoints)):
            if not v.passed:
                m, r, e = v.detail[v.worst_item]
                out.append(f"{what} worst {v.value:.2f} of its allowance at {v.worst_item} (Liberty "
                           f"{m * 1e12:.1f} ps, ngspice {r * 1e12:.1f} ps)")
        if not self.sign.ok:
            out.append(f"sign check at {self.sign.value * 1e12:.1f} ps +- {self.sign.margin * 1e12:.1f} ps: inside "
                       f"{'meets' if self.sign.inside_passes else 'misses'}, outside "
                       + {True: "meets", False: "misses", None: "not run"}[self.sign.outside_passes])
        return out


def arc_results(pvt: str, lib_path: Path | None = None) -> dict[str, ArcResult]:
    """Every judgement of every arc of the sample at a corner (runs the direct, midpoint, capture and sign
    searches in the pool)."""
    tabs = ours(pvt, lib_path)
    kit_ = kit_tables(pvt)
    ki = kit_items(tabs, kit_)
    di = direct_items(tabs, {**ctab.direct(pvt, "gate"), **ctab.direct(pvt, "fixed")})
    si = direct_items(tabs, ctab.direct(pvt, "midpoints"))
    cap = ctab.direct(pvt, "gate", "capture")
    push = ctab.direct(pvt, "gate")
    out = {}
    rel = config.accuracy("lib_kit_median_rel_plain")
    pairs = [(cell, arc) for cell, arcs in ca.sample_arcs(pvt).items() for arc in arcs]
    written = {(cell, arc): value_at(tabs[key_of(cell, arc)], *ca.check_point(pvt, arc)) for cell, arc in pairs}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:      # the arcs' sign checks side by side
        signs = dict(zip(pairs, pool.map(lambda ca_: sign_run(ca_[0], ca_[1], pvt, written[ca_]), pairs)))
    for cell, arcs in ca.sample_arcs(pvt).items():
        for arc in arcs:
            k = key_of(cell, arc)
            name = recipes.constraint_key(cell, arc, pvt)
            v = written[(cell, arc)]
            out[name] = ArcResult(
                name, gates.median_gate(f"{name} kit", {f"{name}@{p}": x for p, x in ki[k].items()}, rel),
                libcompare.direct_gate(f"{name} direct", {f"{name}@{p}": x for p, x in di[k].items()}),
                libcompare.direct_gate(f"{name} midpoints", {f"{name}@{p}": x for p, x in si[k].items()}),
                signs[(cell, arc)],
                {_point_text(pt): (push[(c, a, pt)].value, cap[(c, a, pt)].value)
                 for (c, a, pt) in push if c == cell and a == arc})
    return out


def named_check(results: dict[str, ArcResult], named: dict[str, str], pvt: str) -> gates.Verdict:
    """check.constraint_misses: the arcs that miss are exactly the named ones of this corner's sample."""
    bad = {}
    for name, r in results.items():
        if r.misses and name not in named:
            bad[name] = "misses, not named: " + "; ".join(r.misses)
        elif not r.misses and name in named:
            bad[name] = "named as a miss, now passes"
    worst = sorted(bad)[0] if bad else "none"
    return gates.Verdict(f"check.constraint_misses.{pvt}", "arcs whose miss state differs from the configuration",
                         not bad, float(len(bad)), 0.0, worst, {k: (0.0, 0.0, v) for k, v in bad.items()})


def sign_verdict(results: dict[str, ArcResult], pvt: str) -> gates.Verdict:
    bad = {n: r.sign for n, r in results.items() if not r.sign.ok}
    detail = {n: (r.sign.value, r.sign.margin, f"inside {r.sign.inside_passes}, outside {r.sign.outside_passes}")
              for n, r in results.items()}
    return gates.Verdict(f"check.constraint_sign.{pvt}", "arcs whose value +- margin does not bracket the criterion",
                         not bad, float(len(bad)), 0.0, sorted(bad)[0] if bad else "none", detail)


def _merge(verdicts: list[gates.Verdict], name: str, kind: str) -> gates.Verdict:
    detail = {}
    for v in verdicts:
        detail.update(v.detail)
    w = libcompare.worst_verdict(verdicts)
    return gates.Verdict(name, kind, all(v.passed for v in verdicts), w.value, w.limit, w.worst_item, detail)


@dataclass
class Recorded:
    """What record_all judged at a corner: the verdicts it recorded and every arc's results."""
    pvt: str
    verdicts: dict[str, gates.Verdict]        # figure id -> Verdict
    results: dict[str, ArcResult]             # arc key (recipes.constraint_key) -> its judgements


def record_all(pvt: str, command: str = "ribboncap.liberty.constraint_check.record_all",
               lib_path: Path | None = None) -> Recorded:
    """Judge and record a corner's constraint arcs (module docstring); the verdicts ({figure id: Verdict})
    and the per-arc results. Raises when a check can't run (a name discrepancy included)."""
    bad = check_names(pvt, lib_path)
    if bad:
        raise ConstraintCheckError(f"constraint arc names at {pvt}: " + "; ".join(bad))
    results = arc_results(pvt, lib_path)
    named = recipes.named_misses()
    written = [r for n, r in results.items() if n not in named]
    out: dict[str, tuple[gates.Verdict, bool]] = {}
    if written:
        out[f"accuracy.lib_kit_median.constraints.{pvt}"] = (
            _merge([r.kit for r in written], f"accuracy.lib_kit_median.constraints.{pvt}",
                   "largest per-table median |rel error| against the kit"), True)
        out[f"accuracy.lib_direct_worst.constraints.{pvt}"] = (
            _merge([r.direct for r in written], f"accuracy.lib_direct_worst.constraints.{pvt}",
                   "worst |error|/max(rel*ref, abs)"), True)
        out[f"accuracy.lib_direct_midpoints.constraints.{pvt}"] = (
            _merge([r.midpoints for r in written], f"accuracy.lib_direct_midpoints.constraints.{pvt}",
                   "worst |error|/max(rel*ref, abs)"), True)
        out[f"check.constraint_sign.{pvt}"] = (sign_verdict({r.key: r for r in written}, pvt), True)
    out[f"check.constraint_misses.{pvt}"] = (named_check(results, named, pvt), True)
    for n, r in results.items():
        if n in named:
            v = gates.Verdict(f"liberty.constraint_miss.{n}", f"left out ({named[n]}): " + "; ".join(r.misses or ["none"]),
                              False, float(len(r.misses)), 0.0, n, {})
            out[f"liberty.constraint_miss.{n}"] = (v, False)
    for fid, (v, gate) in out.items():
        figures.record(fid, v, command, gate=gate)
    return Recorded(pvt, {fid: v for fid, (v, _) in out.items()}, results)


GATE_IDS = ("accuracy.lib_kit_median.constraints", "accuracy.lib_direct_worst.constraints",
            "accuracy.lib_direct_midpoints.constraints", "check.constraint_sign", "check.constraint_misses")
