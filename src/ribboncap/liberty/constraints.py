"""Constraint arcs of the D flip-flops (characterise.FFS) with the project's own ngspice runs:
setup_rising and hold_rising on D (rise_constraint: D rising, fall_constraint: D falling),
recovery_rising and removal_rising on RESET_B (rise_constraint: RESET_B rising, its release),
min_pulse_width on CLK (rise_constraint: a high pulse, fall_constraint: a low pulse) and on RESET_B
(fall_constraint: a low pulse), as the kit's Liberty lists them for these cells.

Criterion (CRITERION, written into the Liberty header and the report). The offset x of an arc is
measured between the input-threshold crossings of the constrained edge and the related CLK edge, in
the direction that is safe: setup and recovery x = t(CLK) - t(constrained edge), hold and removal
x = t(constrained edge) - t(CLK), min_pulse_width x = the pulse's width between its two crossings.
The written value is the least x at which the flop still does the right thing:
- push-out (written): the output takes the right value, and its delay from the edge that moves it
  (CLK rising; for the low RESET_B pulse, RESET_B falling; for the low CLK pulse, the CLK rise that
  ends it) is at most (1 + pushout_fraction) times its delay with the constrained edge settled far
  from it (x = settled_ns plus both ramps: the reference run). Removal has no output edge when met:
  there the output must stay within glitch_fraction of the supply from its held rail after the CLK edge.
  A min_pulse_width is at least the full-swing pulse (both ramps complete: a width of one full-swing
  ramp time at 50 % thresholds); where that pulse already passes, that is the value.
- capture (reported beside it at the direct gate's points): the least x at which the output ends at the
  right value (for removal: ends low), whatever its delay.
Before each measured edge the flop holds the opposite of the value it is to take: each scenario sets it
with edges of the smallest index transition, well before the measured part.

Search: from a bracket [lo, hi] whose ends are run first: hi must pass and lo fail (an end that does not
becomes the other end of a bracket twice as wide, at most bracket_expansions times; then the search
raises: no default). Then, by criterion:
- push-out (written): halvings until the flop takes the value at both ends, then Brent's method
  (scipy.optimize.brentq, at most root_iterations runs) on the gap, CLK->Q minus its limit, a continuous
  function of x, to resolution_ps / 2: the boundary lies within resolution_ps / 2 of the value, and two
  searches of one point from different brackets agree within resolution_ps (tested). Where the flop stops
  taking the value before its delay reaches the limit, halvings to resolution_ps and the last passing x.
- removal: the output stays in its band or flips (no continuous function to follow): halvings until the
  bracket is at most removal_resolution_ps wide; the last passing x (the boundary lies within that below it).
- capture (reported beside the written one): halvings to capture_resolution_ps; the last passing x.
One ngspice run per step, one folder per search. A table is searched point by
point in one pool job (search_table): the first point's bracket is wide (+-(window_ns + both ramps)), the
others start from values the table's own earlier points gave (seed_for; mostly the left neighbour plus
the step the row above took), and the direct gate's searches from the written table's value there (both
ends are run either way: a seed changes the run count, and the value only within the search's resolution).
Tables run in a thread pool.
ngspice can stop with "Timestep too small" near a capture boundary (tool-facts): such a run is rerun
with the maximum step times timestep_retry_factor, at most timestep_retries times; then it raises.

Grid: the kit Liberty's constraint index of the corner (lu_table_template `template`: index_1
constrained_pin_transition, index_2 related_pin_transition; `mpw_template`: index_1 only), each interval
cut into index_subdivisions geometric steps (one count per axis; characterise.refine) but the first,
cut into first_interval_pieces, and a min_pulse_width table's floor_points added. Only the index is read from the kit.

Counts: runs and ngspice seconds per timing_type (RUNS, SECONDS) for the report's benchmark figures.
"""
from __future__ import annotations

import functools
import math
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, liberty_io, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import netlist as netlist_copy
from ribboncap.liberty.liberty_writer import Table

TIMING_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
MPW_VARIABLES = ("constrained_pin_transition",)
OFFSET_ABS_TOL_S = 0.05e-12     # the achieved offset must equal the asked one to this (s) ...
OFFSET_REL_TOL = 1e-4           # ... plus this fraction of it
END_MARK_S = 0.5e-12            # half the ramp of the deck's end marker VEND, which crosses 0.5 V at t_end

_lock = threading.Lock()
RUNS: Counter = Counter()       # ngspice runs per timing_type
SECONDS: Counter = Counter()    # their summed wall time (s)


class ConstraintError(RuntimeError):
    pass


def settings() -> dict:
    return config.study()["characterisation"]["constraints"]


def criterion_text() -> str:
    s = settings()
    return (f"Constraint criterion (push-out, written): the least offset of the constrained edge from the related "
            f"edge (input thresholds, in the safe direction) at which the flop takes the right value with its "
            f"output delay at most {1 + float(s['pushout_fraction']):g} x its delay with the constrained edge "
            f"settled {float(s['settled_ns']):g} ns plus both ramps away; removal: the output stays within "
            f"{float(s['glitch_fraction']):g} of the supply from its held rail; min_pulse_width: at least the "
            f"full-swing pulse. Search: Brent's method on CLK->Q minus its limit to within "
            f"{float(s['resolution_ps']) / 2:g} ps of the boundary; removal: halvings to "
            f"{float(s['removal_resolution_ps']):g} ps, the last passing offset; plain capture (reported only): "
            f"halvings to {float(s['capture_resolution_ps']):g} ps. Output load: the smallest load of the "
            f"cell's delay grid; transient maximum step {float(s['tran_max_step_ps']):g} ps. The flop holds the "
            f"opposite value before each measured edge.")


# ----------------------------------------------------------------------------- arcs
@dataclass(frozen=True)
class Arc:
    timing_type: str       # Liberty timing_type
    table: str             # rise_constraint / fall_constraint
    pin: str               # constrained pin (the pin group the arc is written in)
    related: str           # related pin

    @property
    def name(self) -> str:
        return f"{self.pin}/{self.timing_type}/{self.table}"

    @property
    def one_axis(self) -> bool:
        return self.timing_type == "min_pulse_width"


def arcs_of(cell: str) -> list[Arc]:
    """Every constraint arc of a flip-flop, as the kit's Liberty lists them for the dfrbp cells."""
    if cell not in ch.FFS:
        raise ConstraintError(f"no constraint recipe for {cell}")
    s = ch.FFS[cell]
    return [Arc("setup_rising", "rise_constraint", s.d, s.clk), Arc("setup_rising", "fall_constraint", s.d, s.clk),
            Arc("hold_rising", "rise_constraint", s.d, s.clk), Arc("hold_rising", "fall_constraint", s.d, s.clk),
            Arc("recovery_rising", "rise_constraint", s.rst, s.clk),
            Arc("removal_rising", "rise_constraint", s.rst, s.clk),
            Arc("min_pulse_width", "rise_constraint", s.clk, s.clk),
            Arc("min_pulse_width", "fall_constraint", s.clk, s.clk),
            Arc("min_pulse_width", "fall_constraint", s.rst, s.rst)]


def sample_arcs(pvt: str) -> dict[str, list[Arc]]:
    """{cell: arcs} the active sample (characterise.sample_name) characterises at a corner."""
    if ch.sample_name() == "all":
        return {c: arcs_of(c) for c in ch.cells(pvt) if c in ch.FFS}
    smp = config.study()["characterisation"]["samples"][ch.sample_name()]["constraints"]
    if pvt not in smp:
        return {}
    per = smp[pvt]
    bad = [t for t in per["timing_types"] if t not in TIMING_TYPES]
    if bad:
        raise ConstraintError(f"unknown timing_type in the sample: {bad}")
    out = {}
    for c in per["cells"]:
        if c not in ch.cells(pvt):
            raise ConstraintError(f"{c}: constraint sample cell is not characterised at {pvt}")
        out[c] = [a for a in arcs_of(c) if a.timing_type in per["timing_types"]]
    return out


# ----------------------------------------------------------------------------- grid
def index_from(lib, template: str, variables: tuple[str, ...], h: liberty_io.Header) -> list[list[float]]:
    """The index (s) of a constraint lu_table_template of a parsed Liberty, one list per variable."""
    found = lib.get_groups("lu_table_template", template)
    if len(found) != 1:
        raise ConstraintError(f"lu_table_template {template}: {len(found)} groups (one expected)")
    g = found[0]
    got = tuple(str(g[f"variable_{k + 1}"]) for k in range(len(variables)))
    if got != variables or g[f"variable_{len(variables) + 1}"] is not None:
        raise ConstraintError(f"lu_table_template {template}: variables {got}, expected {variables}")
    out = []
    for k in range(len(variables)):
        try:
            vals = [float(v) * h.time_s for v in g.get_array(f"index_{k + 1}")[0]]
        except (TypeError, ValueError, IndexError, AttributeError) as e:
            raise ConstraintError(f"lu_table_template {template}: index_{k + 1} not read ({e})") from None
        out.append(ch.check_index(f"{template} index_{k + 1}", vals))
    return out


@functools.cache
def kit_index(pvt: str, one_axis: bool) -> tuple[tuple[float, ...], ...]:
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    s = settings()
    name, var = (s["mpw_template"], MPW_VARIABLES) if one_axis else (s["template"], CONSTRAINT_VARIABLES)
    return tuple(tuple(x) for x in index_from(lib, name, var, ch.header(pvt)))


def index_grid(pvt: str, arc: Arc) -> tuple[list[float], list[float] | None]:
    """(constrained transitions s, related transitions s or None for one axis): the kit's constraint
    index with its first interval cut into first_interval_pieces geometric steps and every other interval
    into index_subdivisions[axis] (history in config)."""
    s = settings()
    n1, n2 = (int(v) for v in s["index_subdivisions"])
    first = int(s["first_interval_pieces"])
    idx = kit_index(pvt, arc.one_axis)

    def axis(vals, n):
        vals = list(vals)
        return ch.refine(vals[:2], first)[:-1] + ch.refine(vals[1:], n)
    return (axis(idx[0], n1), None) if arc.one_axis else (axis(idx[0], n1), axis(idx[1], n2))


@functools.cache
def floor_points(cell: str, arc: Arc, pvt: str) -> tuple[float, ...]:
    """One-axis (min_pulse_width) tables: transitions near the corner where the narrowest full-swing pulse
    (pulse_floor, linear in the transition) overtakes the pulse the flop needs. From the value v at the
    index's first point: s1 = the transition whose floor equals v; then, floor_point_iterations times, the
    transition whose floor equals the value found at the last one (the flop's own need grows with the
    transition, so each step moves towards the corner). Each point lies strictly inside an index interval,
    else the iteration stops there. A min_pulse_width is the greater of the two, so the table has a corner
    there, which grid points must hold for linear interpolation to follow it. The searches are those
    tables() reuses (search caches by point)."""
    s = settings()
    if not arc.one_axis or int(s["floor_point_iterations"]) < 1:
        return ()
    i1 = index_grid(pvt, arc)[0]
    h = ch.header(pvt)
    per_s = pulse_floor(h, arc, ch.ramp_full(1.0, "rise", h))      # floor per second of transition
    v = search(cell, arc, pvt, i1[0], None, "pushout", "copy", "grid").value
    out: list[float] = []
    for _ in range(int(s["floor_point_iterations"])):
        s_k = v / per_s
        if not any(a < s_k < b for a, b in zip(i1, i1[1:])) or \
                min(abs(s_k - x) for x in i1 + out) < 1e-3 * s_k:
            break
        out.append(s_k)
        v = search(cell, arc, pvt, s_k, None, "pushout", "copy", "grid", v).value
    return tuple(out)


def grid(cell: str, arc: Arc, pvt: str) -> tuple[list[float], list[float] | None]:
    """The table's grid: index_grid, and for a one-axis table its floor_points."""
    i1, i2 = index_grid(pvt, arc)
    return sorted(i1 + list(floor_points(cell, arc, pvt))), i2


def grid_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    i1, i2 = grid(cell, arc, pvt)
    return [(a, None) for a in i1] if i2 is None else [(a, b) for a in i1 for b in i2]


def gate_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    """The direct gate's points: geometric midpoints of the first interval and of the last interval of
    both axes (one axis: of its first and last interval)."""
    i1, i2 = grid(cell, arc, pvt)
    m = ch.midpoint
    if i2 is None:
        return [(m(i1[0], i1[1]), None), (m(i1[-2], i1[-1]), None)]
    return [(m(i1[0], i1[1]), m(i2[0], i2[1])), (m(i1[-2], i1[-1]), m(i2[-2], i2[-1]))]


def sample_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    """A fixed-seed sample (characterise.sample_cells_from, [characterisation].sample_seed) of the other
    grid-cell midpoints of the written grid, where no table value was searched. One axis: the midpoints of the
    inner intervals. The grid itself was refined after misses at earlier grids' sampled midpoints (config
    history): those points are judged on every run as fixed points (fixed_points)."""
    i1, i2 = grid(cell, arc, pvt)
    m = ch.midpoint
    if i2 is None:
        return [(m(a, b), None) for a, b in list(zip(i1, i1[1:]))[1:-1]]
    n = int(settings()["sample_cells"])
    cells_ = ch.sample_cells_from(i1, i2, n, int(ch.settings()["sample_seed"]))
    return [(m(i1[i], i1[i + 1]), m(i2[j], i2[j + 1])) for i, j in cells_]


def fixed_points(cell: str, arc: Arc, pvt: str) -> list[tuple[float, float | None]]:
    """The points where an earlier grid missed the direct gate (config [characterisation.constraints]
    fixed_direct_points), for every table of the entry's timing_type at its pin, judged by the direct gate on
    every run whatever the grid. A point outside the grid's span, or with the wrong number of axes, raises."""
    i1, i2 = grid(cell, arc, pvt)
    out = []
    for e in settings()["fixed_direct_points"]:
        if e["timing_type"] not in TIMING_TYPES:
            raise ConstraintError(f"fixed_direct_points: unknown timing_type {e['timing_type']}")
        if e["timing_type"] != arc.timing_type or e["pin"] != arc.pin:
            continue
        pt = [float(v) * 1e-9 for v in e["point_ns"]]
        if len(pt) != (1 if i2 is None else 2):
            raise ConstraintError(f"fixed_direct_points {e}: {len(pt)} coordinates for a "
                                  f"{'one' if i2 is None else 'two'}-axis table")
        for v, ax in zip(pt, (i1, i2)):
            if not ax[0] <= v <= ax[-1]:
                raise ConstraintError(f"fixed_direct_points {e}: {v:.4g} s outside the grid [{ax[0]:.4g}, {ax[-1]:.4g}] s")
        out.append((pt[0], None if i2 is None else pt[1]))
    return out


def check_point(pvt: str, arc: Arc) -> tuple[float, float | None]:
    """The grid point of the sign check: the smallest transitions of both axes."""
    i1, i2 = index_grid(pvt, arc)
    return (i1[0], None if i2 is None else i2[0])


# ----------------------------------------------------------------------------- scenarios
@dataclass
class Scenario:
    """Source waveforms and what the output must do, for one arc, point and offset."""
    pwl: dict[str, list[tuple[float, float]]]     # node -> [(t s, level V)]
    rel: tuple[str, str, float]       # (node, rise/fall, ramp start s) of the measured related edge
    con: tuple[str, str, float]       # the same of the constrained edge
    out_dir: str                      # direction of the output crossing watched (rise / fall)
    expect_end: int                   # output rail it must end at (1 / 0)
    moves: bool                       # the output is to move (False: removal, it must stay)
    from_node: str                    # "rel" or "con": which measured edge the output delay counts from
    t_watch: float                    # output watched from here
    t_end: float
    text: str
    t_prep: float                     # the flop's state is set before this; every measured edge starts after it


class _Wave:
    """A piecewise-linear source built edge by edge (each a full-swing linear ramp)."""

    def __init__(self, level: int, vdd: float):
        self.vdd = vdd
        self.level = level
        self.pts = [(0.0, level * vdd)]

    def edge(self, t: float, new: int, ramp: float) -> None:
        if new == self.level:
            raise ConstraintError("an edge to the level the source already holds")
        if t < self.pts[-1][0] - 1e-15:
            raise ConstraintError(f"edges overlap: a ramp starts at {t} s before the last ended at {self.pts[-1][0]} s")
        t = max(t, self.pts[-1][0])       # rounding of a ramp that starts where the last ends
        self.pts += [(t, self.level * self.vdd), (t + ramp, new * self.vdd)]
        self.level = new


def _cross(h: liberty_io.Header, direction: str) -> float:
    """Fraction of a full-swing ramp at which it crosses the input threshold."""
    return h.input_rise if direction == "rise" else 1 - h.input_fall


def scenario(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, x: float) -> Scenario:
    """The waveforms of one run: the flop set to the opposite of the value it is to take, then the
    constrained and related edges at offset x (module docstring)."""
    spec = ch.FFS[cell]
    h = ch.header(pvt)
    v = ch._vdd(pvt)
    s = settings()
    fast = ch.ramp_full(kit_index(pvt, False)[0][0], "rise", h)
    step = float(s["prep_step_ns"]) * 1e-9
    settle = float(s["settle_ns"]) * 1e-9
    rst, d, clk = _Wave(0, v), _Wave(0, v), _Wave(0, v)
    t = 0.2e-9
    tt = arc.timing_type
    kind = "pulse" if tt == "min_pulse_width" else ("before" if tt in ("setup_rising", "recovery_rising") else "after")
    con_dir = "rise" if arc.table == "rise_constraint" else "fall"

    def release(t):
        rst.edge(t, 1, fast)
        return t + step

    def load_one(t):                  # D high, a CLK pulse: the flop holds 1
        d.edge(t, 1, fast)
        clk.edge(t + step, 1, fast)
        clk.edge(t + 2 * step, 0, fast)
        return t + 3 * step

    if tt in ("setup_rising", "hold_rising"):
        # setup rise / hold fall take 1 (hold 0 before); setup fall / hold rise take 0 (hold 1 before)
        takes = 1 if (tt == "setup_rising") == (con_dir == "rise") else 0
        t = release(t)
        if takes == 0:
            t = load_one(t)           # D is high now
            if tt == "hold_rising":
                d.edge(t, 0, fast)    # D low, settled: the value to take; it rises after CLK
                t += step
        elif tt == "hold_rising":
            d.edge(t, 1, fast)        # D high, settled: the value to take; it falls after CLK
            t += step
        waves = {"con": d, "rel": clk}
        text = (f"flop holds {1 - takes}; D {con_dir}s {'before' if kind == 'before' else 'after'} the measured CLK "
                f"rise, which is to make Q take {takes}")
        out_dir, expect_end, moves = ("rise" if takes else "fall"), takes, True
    elif tt in ("recovery_rising", "removal_rising"):
        d.edge(t, 1, fast)            # RESET_B held low from the start: the flop holds 0; D high, settled
        t += step
        waves = {"con": rst, "rel": clk}
        if tt == "recovery_rising":
            text = "RESET_B low holds 0, D high; RESET_B rises before the measured CLK rise, which is to make Q take 1"
            out_dir, expect_end, moves = "rise", 1, True
        else:
            text = "RESET_B low holds 0, D high; RESET_B rises after the measured CLK rise, which must not move Q"
            out_dir, expect_end, moves = "rise", 0, False
    else:
        waves = {"con": None, "rel": None}
        if arc.pin == spec.clk and con_dir == "rise":
            t = release(t)
            d.edge(t, 1, fast)
            t += step
            text = "flop holds 0, D high; a high CLK pulse of the asked width is to make Q take 1"
            out_dir, expect_end, moves = "rise", 1, True
        elif arc.pin == spec.clk:
            t = release(t)
            clk.edge(t, 1, fast)      # takes D = 0
            d.edge(t + step, 1, fast)
            t += 2 * step
            text = "flop holds 0 with CLK high, D high; a low CLK pulse of the asked width, whose rise is to make Q take 1"
            out_dir, expect_end, moves = "rise", 1, True
        else:
            t = release(t)
            t = load_one(t)
            text = "flop holds 1, D high, CLK low; a low RESET_B pulse of the asked width is to make Q take 0"
            out_dir, expect_end, moves = "fall", 0, True
    t_prep = t + step
    t_con_ramp = ch.ramp_full(s_con, con_dir, h)
    if kind == "pulse":
        wave = clk if arc.pin == spec.clk else rst
        first = "rise" if con_dir == "rise" else "fall"
        second = "fall" if first == "rise" else "rise"
        t1 = t_prep
        t2 = t1 + _cross(h, first) * t_con_ramp + x - _cross(h, second) * t_con_ramp
        wave.edge(t1, 1 if first == "rise" else 0, t_con_ramp)
        wave.edge(t2, 0 if first == "rise" else 1, t_con_ramp)
        node = "clk" if wave is clk else "rst"
        rel, con = (node, first, t1), (node, second, t2)
        from_node = "con" if (arc.pin == spec.clk and con_dir == "fall") else "rel"
        t_watch = t1 if from_node == "rel" else t2
        t_last = t2 + t_con_ramp
    else:
        t_rel_ramp = ch.ramp_full(s_rel, "rise", h)
        lead = max(x, 0.0) if kind == "before" else max(-x, 0.0)
        t_rel_cross = t_prep + lead + t_con_ramp + t_rel_ramp
        t_con_cross = t_rel_cross - x if kind == "before" else t_rel_cross + x
        t_rel0 = t_rel_cross - _cross(h, "rise") * t_rel_ramp
        t_con0 = t_con_cross - _cross(h, con_dir) * t_con_ramp
        cw, rw = waves["con"], waves["rel"]
        for tt0, wv, lvl, ramp in sorted([(t_con0, cw, 1 if con_dir == "rise" else 0, t_con_ramp),
                                          (t_rel0, rw, 1, t_rel_ramp)], key=lambda e: e[0]):
            wv.edge(tt0, lvl, ramp)
        names = {id(d): "d", id(clk): "clk", id(rst): "rst"}
        rel, con = ("clk", "rise", t_rel0), (names[id(cw)], con_dir, t_con0)
        from_node = "rel"
        t_watch = t_rel0
        t_last = max(t_rel0 + t_rel_ramp, t_con0 + t_con_ramp)
    t_end = t_last + settle
    return Scenario({"rst": rst.pts, "d": d.pts, "clk": clk.pts}, rel, con, out_dir, expect_end, moves,
                    from_node, t_watch, t_end, text, t_prep)


def pulse_floor(h: liberty_io.Header, arc: Arc, ramp: float) -> float:
    """The narrowest full-swing pulse (its second ramp starts where the first ends), measured between its
    input-threshold crossings: T (1 - c1 + c2), c1 and c2 the crossing fractions of its first and second edge."""
    first = "rise" if arc.table == "rise_constraint" else "fall"
    second = "fall" if first == "rise" else "rise"
    return ramp * (1 - _cross(h, first) + _cross(h, second))


def offset_text(arc: Arc) -> str:
    if arc.timing_type == "min_pulse_width":
        return "x = the pulse width between its two input-threshold crossings"
    if arc.timing_type in ("setup_rising", "recovery_rising"):
        return "x = t(CLK crossing) - t(constrained crossing): the constrained edge comes x before CLK"
    return "x = t(constrained crossing) - t(CLK crossing): the constrained edge comes x after CLK"


def deck(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, x: float,
         netlist: Path | None = None, tmax: float | None = None) -> tuple[str, Scenario]:
    """The deck of one run (templates/char_constraint.sp) and its scenario."""
    spec = ch.FFS[cell]
    sc = scenario(cell, arc, pvt, s_con, s_rel, x)
    h = ch.header(pvt)
    v = ch._vdd(pvt)
    f = ch._f
    th = ch._thresholds(pvt)
    tstep = ch._tstep()
    load = ch.grid(pvt, cell)[1][0]
    nodes = {spec.q: "q", spec.clk: "clk", spec.d: "d", spec.rst: "rst", "VDD": "vdd", "VSS": "vss"}
    if spec.qn:
        nodes[spec.qn] = "qn"

    def trig_targ(direction):
        if direction == "rise":
            return th["in_slew_lo_r"], th["in_slew_hi_r"]
        return th["in_slew_hi_f"], th["in_slew_lo_f"]

    vals = dict(ch._common(cell, pvt, netlist))
    rel_trig, rel_targ = trig_targ(sc.rel[1])
    con_trig, con_targ = trig_targ(sc.con[1])
    watched = sc.rel if sc.from_node == "rel" else sc.con
    pwl = lambda pts: " ".join(f"{f(a)} {f(b)}" for a, b in pts)
    vals.update({
        "pin": arc.pin, "timing_type": arc.timing_type, "table": arc.table, "related": arc.related,
        "label": f"PVT {pvt}, constrained transition {f(s_con)} s" +
                 ("" if s_rel is None else f", related transition {f(s_rel)} s") + f", offset {f(x)} s",
        "scenario": sc.text, "offset_text": offset_text(arc),
        "slew_span": f"{(h.slew_upper_rise - h.slew_lower_rise) / h.slew_derate:g}",
        "ramp_con": f(ch.ramp_full(s_con, sc.con[1], h)),
        "ramp_rel": f(ch.ramp_full(s_rel if s_rel is not None else s_con, sc.rel[1], h)),
        "ramp_fast": f(ch.ramp_full(kit_index(pvt, False)[0][0], "rise", h)),
        "outpin": spec.q, "load": f(load), "qn_load": f"CLQN qn 0 {f(load)}" if spec.qn else "",
        "instance": ch._instance(cell, nodes),
        "pwl_rst": pwl(sc.pwl["rst"]), "pwl_d": pwl(sc.pwl["d"]), "pwl_clk": pwl(sc.pwl["clk"]),
        "tstop": f(sc.t_end + 2 * tstep),
        "tmax": f(tmax if tmax is not None else float(settings()["tran_max_step_ps"]) * 1e-12),
        "rel_node": sc.rel[0], "rel_dir": sc.rel[1],
        "v_rel": th["vin_rise"] if sc.rel[1] == "rise" else th["vin_fall"],
        "con_node": sc.con[0], "con_dir": sc.con[1],
        "v_con": th["vin_rise"] if sc.con[1] == "rise" else th["vin_fall"],
        "rel_trig": rel_trig, "rel_targ": rel_targ, "con_trig": con_trig, "con_targ": con_targ,
        "t_prep": f(sc.t_prep), "td_prep": f(sc.t_prep - tstep),
        "watch_node": watched[0], "watch_dir": watched[1], "watch_trig": trig_targ(watched[1])[0],
        "out_from": "the constrained edge" if sc.from_node == "con" else "the related edge",
        "v_out": th["vout_rise"] if sc.out_dir == "rise" else th["vout_fall"], "out_dir": sc.out_dir,
        "settle": f(float(settings()["settle_ns"]) * 1e-9),
        "pwl_end": pwl([(0.0, 0.0), (sc.t_end - END_MARK_S, 0.0), (sc.t_end + END_MARK_S, 1.0)]),
    })
    return ch.fill("char_constraint.sp", vals), sc


# ----------------------------------------------------------------------------- one run
@dataclass(frozen=True)
class Outcome:
    x: float                        # the offset asked
    offset: float                   # the offset measured
    delay: float | None             # output delay from its edge (s); None: not reported (no crossing)
    end_level: float                # V
    out_max: float
    out_min: float


def offset_tolerance(x: float, t_con: float, t_rel: float) -> float:
    """How far a measured offset t_rel - t_con (or its reverse) may lie from the asked x: OFFSET_ABS_TOL_S plus
    OFFSET_REL_TOL of x, plus what printing can hide in the two measured times (ngspice.printed_slack)."""
    return OFFSET_ABS_TOL_S + OFFSET_REL_TOL * abs(x) + ngspice.printed_slack(t_con, t_rel)


def outcome_from(meas: dict, sc: Scenario, x: float, arc: Arc, pvt: str, s_con: float, s_rel: float | None
                 ) -> Outcome:
    """An Outcome from one run's measures; a measured offset or transition that is not the one asked raises."""
    h = ch.header(pvt)
    for name, s_ in (("slew_con", s_con), ("slew_rel", s_rel if s_rel is not None else s_con)):
        want = s_ * h.slew_derate
        if abs(meas[name] - want) > float(settings()["slew_check_rel"]) * want + ngspice.printed_slack(meas[name]):
            raise ConstraintError(f"{arc.name}: measured {name} {meas[name]:.4g} s is not the index {want:.4g} s")
    if arc.timing_type == "min_pulse_width" or arc.timing_type in ("hold_rising", "removal_rising"):
        off = meas["t_con"] - meas["t_rel"]
    else:
        off = meas["t_rel"] - meas["t_con"]
    if abs(off - x) > offset_tolerance(x, meas["t_con"], meas["t_rel"]):
        raise ConstraintError(f"{arc.name}: measured offset {off:.6g} s is not the asked {x:.6g} s")
    start = ch.rail_of(meas["out_start"], ch._vdd(pvt))
    want = sc.expect_end if not sc.moves else 1 - sc.expect_end
    if start != want:
        raise ConstraintError(f"{arc.name}: the output is at {meas['out_start']:.4g} V where the measured edge "
                              f"starts; the scenario needs it at {want}")
    t0 = meas["t_rel"] if sc.from_node == "rel" else meas["t_con"]
    delay = None if meas["t_out"] is None else meas["t_out"] - t0
    return Outcome(x, off, delay, meas["out_end"], meas["out_max"], meas["out_min"])


def run_one(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, x: float, folder: Path,
            name: str, netlist: Path | None) -> Outcome:
    """One ngspice run; "Timestep too small" reruns with a smaller maximum step, a counted number of times."""
    s = settings()
    tmax = float(s["tran_max_step_ps"]) * 1e-12
    for attempt in range(int(s["timestep_retries"]) + 1):
        text, sc = deck(cell, arc, pvt, s_con, s_rel, x, netlist, tmax)
        t0 = time.perf_counter()
        try:
            meas = ngspice.run_deck(text, folder, name if attempt == 0 else f"{name}_retry{attempt}",
                                    optional=frozenset({"t_out"}))
        except ngspice.NgspiceError as e:
            if "Timestep too small" not in str(e) or attempt == int(s["timestep_retries"]):
                raise
            tmax *= float(s["timestep_retry_factor"])
            continue
        finally:
            with _lock:
                RUNS[arc.timing_type] += 1
                SECONDS[arc.timing_type] += time.perf_counter() - t0
        return outcome_from(meas, sc, x, arc, pvt, s_con, s_rel)
    raise ConstraintError("unreachable")


# ----------------------------------------------------------------------------- criteria
def expected(cell: str, arc: Arc, pvt: str) -> Scenario:
    return scenario(cell, arc, pvt, kit_index(pvt, arc.one_axis)[0][0],
                    None if arc.one_axis else kit_index(pvt, False)[1][0], 0.0 if not arc.one_axis else 1e-9)


def captures(o: Outcome, sc: Scenario, vdd: float) -> bool:
    """Plain capture: the output ends at the right rail."""
    return ch.rail_of(o.end_level, vdd) == sc.expect_end


def passes(o: Outcome, sc: Scenario, vdd: float, ref_delay: float | None) -> bool:
    """The written (push-out) criterion."""
    s = settings()
    if not sc.moves:
        held = sc.expect_end * vdd
        return max(abs(o.out_max - held), abs(o.out_min - held)) <= float(s["glitch_fraction"]) * vdd
    if ref_delay is None:
        raise ConstraintError("push-out criterion without a reference delay")
    return captures(o, sc, vdd) and o.delay is not None and o.delay <= (1 + float(s["pushout_fraction"])) * ref_delay


def limit_gap(o: Outcome, ref_delay: float | None) -> float | None:
    """delay - its limit (s), or None where no delay is reported."""
    if o.delay is None or ref_delay is None:
        return None
    return o.delay - (1 + float(settings()["pushout_fraction"])) * ref_delay


def gap(o: Outcome, sc: Scenario, vdd: float, ref_delay: float | None) -> float | None:
    """The written criterion as a continuous function of the offset, at most 0 where passes() holds:
    push-out: CLK->Q minus its limit (s) where the flop takes the right value, None where it does not (no
    delay to compare); removal: the output's greatest excursion from its held rail minus glitch_fraction x
    the supply (V)."""
    if not sc.moves:
        held = sc.expect_end * vdd
        return max(abs(o.out_max - held), abs(o.out_min - held)) - float(settings()["glitch_fraction"]) * vdd
    if not captures(o, sc, vdd):
        return None
    return limit_gap(o, ref_delay)


# ----------------------------------------------------------------------------- search
@dataclass
class Search:
    value: float                    # s
    lo: float                       # the greatest failing x run
    hi: float                       # the least passing x run
    steps: int                      # runs after the bracket's ends (halvings and root-search evaluations)
    runs: int
    at_floor: bool = False          # min_pulse_width: the full-swing pulse already passes
    ref_delay: float | None = None
    outcomes: list = field(default_factory=list)
    resolution: float | None = None     # s: the boundary lies within resolution / 2 of value
    how: str = ""                   # "root": Brent's method on the gap; "bisection": pass/fail halvings


def bisect(judge, lo: float, hi: float, resolution: float, expansions: int, floor: float | None = None,
           enough=None) -> tuple[float, float, int, int, list, bool]:
    """Bracket then bisect a pass/fail function of x that passes at large x.

    judge(x) -> (passed, Outcome). Returns (lo, hi, steps, runs, [(x, passed, Outcome)], at_floor).
    hi must pass, lo fail; an end that does not becomes the other end, and the new bracket is twice as wide
    as the last, at most `expansions` times (lo never below `floor`), then ConstraintError. Where lo == floor
    passes, at_floor is True and (floor, floor) is returned. Then halvings until the bracket is at most
    `resolution` wide (a count fixed by the bracket's width), or earlier once enough(lo_outcome, hi_outcome)
    holds (the root search takes over from there)."""
    log = []
    known: dict[float, tuple[bool, object]] = {}

    def j(x):                   # an end already run (an old end that became the other one) is not run again
        if x not in known:
            p, o = judge(x)
            log.append((x, p, o))
            known[x] = (p, o)
        return known[x][0]

    if not hi > lo:
        raise ConstraintError(f"empty bracket [{lo}, {hi}]")
    for k in range(expansions + 1):
        if j(hi):
            break
        if k == expansions:
            raise ConstraintError(f"no passing offset up to {hi:.4g} s after {expansions} expansions")
        lo, hi = hi, hi + 2 * (hi - lo)
    for k in range(expansions + 1):
        if floor is not None and lo <= floor:
            lo = floor
            if j(lo):
                return floor, floor, 0, len(log), log, True
            break
        if not j(lo):
            break
        if k == expansions:
            raise ConstraintError(f"every offset down to {lo:.4g} s passes after {expansions} expansions")
        lo, hi = lo - 2 * (hi - lo), lo
    steps = max(0, math.ceil(math.log2((hi - lo) / resolution)))
    done = 0
    for _ in range(steps):
        if enough is not None and enough(known[lo][1], known[hi][1]):
            break
        mid = 0.5 * (lo + hi)
        done += 1
        if j(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi, done, len(log), log, False


def root(gap, lo: float, hi: float, g_lo: float, g_hi: float, xtol: float, iterations: int) -> float:
    """The offset where a continuous gap(x) (positive: fails, at most 0: passes) crosses 0, between lo (gap
    g_lo > 0) and hi (g_hi <= 0), by Brent's method (scipy.optimize.brentq) to xtol, at most `iterations`
    evaluations; one that does not converge raises. Offsets are handled in ps."""
    from scipy.optimize import brentq
    if g_hi == 0.0:
        return hi
    if not (g_lo > 0.0 > g_hi):
        raise ConstraintError(f"root search needs a gap above 0 at {lo} s and below at {hi} s, got {g_lo}, {g_hi}")
    known = {lo * 1e12: g_lo, hi * 1e12: g_hi}

    def f(x_ps):
        if x_ps not in known:
            known[x_ps] = gap(x_ps * 1e-12)
        return known[x_ps]
    try:
        x, r = brentq(f, lo * 1e12, hi * 1e12, xtol=xtol * 1e12, maxiter=iterations, full_output=True, disp=True)
    except RuntimeError as e:
        raise ConstraintError(f"root search did not converge in {iterations} evaluations: {e}") from None
    return x * 1e-12


def _folder(cell: str, arc: Arc, pvt: str, point: tuple, crit: str, where: str) -> Path:
    tag = arc.name.replace("/", "_")
    pt = "_".join(f"{v * 1e12:.4g}" for v in point if v is not None)
    return paths.build_dir() / "char" / pvt / "constraint" / where / f"{cell}_{tag}_{crit}_{pt}"


def reference(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, source: str) -> Outcome | None:
    """The run with the constrained edge settled far from the related edge; None for removal (no
    output edge). A two-axis arc's constrained edge lies settled_ns plus both ramps from the related edge,
    so its transition does not reach the output: one reference per related transition serves the whole
    row, run with the index's first constrained transition."""
    if not arc.one_axis:
        s_con = index_grid(pvt, arc)[0][0]
    key = (cell, arc, pvt, s_con, s_rel, source)
    with _lock:
        lock = _REF_LOCKS.setdefault(key, threading.Lock())
    with lock:                  # the rows' chains ask for the same reference at once: one run, one folder
        return _reference(*key)


_REF_LOCKS: dict[tuple, threading.Lock] = {}


@functools.cache
def _reference(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, source: str) -> Outcome | None:
    sc = expected(cell, arc, pvt)
    if not sc.moves:
        return None
    h = ch.header(pvt)
    far = float(settings()["settled_ns"]) * 1e-9 + ch.ramp_full(s_con, "rise", h) + \
        ch.ramp_full(s_rel if s_rel is not None else s_con, "rise", h)
    folder = _folder(cell, arc, pvt, (s_con, s_rel), "ref", source)
    o = run_one(cell, arc, pvt, s_con, s_rel, far, folder, "ref", _netlist(pvt, source))
    if o.delay is None or not captures(o, sc, ch._vdd(pvt)):
        raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): the reference run does not take the value "
                              f"(output delay {o.delay}, end level {o.end_level:.4g} V)")
    return o


def _netlist(pvt: str, source: str) -> Path | None:
    """"copy": the characterisation's netlist copy; "kit": the kit's file where it lies."""
    if source == "copy":
        return netlist_copy.copy_for(pvt)
    if source == "kit":
        return None
    raise ConstraintError(f"unknown netlist source {source}")


_SEARCHES: dict[tuple, "Search"] = {}
_SEARCH_LOCKS: dict[tuple, threading.Lock] = {}


def search(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, crit: str = "pushout",
           source: str = "copy", where: str = "grid", seed: float | None = None, seed_kind: str = "near") -> Search:
    """_search once per point (cell, arc, pvt, transitions, criterion, netlist source, folder): a later
    call at the same point, with whatever seed, gets the first call's Search."""
    key = (cell, arc, pvt, s_con, s_rel, crit, source, where)
    with _lock:
        lock = _SEARCH_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _SEARCHES:
            _SEARCHES[key] = _search(*key, seed, seed_kind)
        return _SEARCHES[key]


def _search(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, crit: str,
            source: str, where: str, seed: float | None, seed_kind: str) -> Search:
    """The constraint value of one arc at one point by one criterion ("pushout": written; "capture").

    seed None: the first bracket is +-(window_ns + both full-swing ramps) (min_pulse_width: from the
    floor). seed x0 (s): the first bracket is x0 +- seed_window_ps (seed_kind "near": a value this project's
    own runs found nearby: seed_for's kinds, or the written table at a direct point for the capture
    criterion), +- extrapolated_window_ps ("extrapolated"), +- step_window_ps ("step") or +- table_window_ps
    ("table": the written table at a direct point, push-out criterion), not below the floor. Either way
    both ends are run and must bracket, so the seed moves only the run count."""
    s = settings()
    h = ch.header(pvt)
    vdd = ch._vdd(pvt)
    ref = reference(cell, arc, pvt, s_con, s_rel, source)
    ref_delay = ref.delay if ref is not None else None
    sc0 = expected(cell, arc, pvt)
    folder = _folder(cell, arc, pvt, (s_con, s_rel), crit, where)
    nl = _netlist(pvt, source)
    counter = [0]

    def judge(x):
        counter[0] += 1
        o = run_one(cell, arc, pvt, s_con, s_rel, x, folder, f"step{counter[0]:02d}", nl)
        ok = captures(o, sc0, vdd) if (crit == "capture") else passes(o, sc0, vdd, ref_delay)
        return ok, o

    r_con = ch.ramp_full(s_con, "rise", h)
    window = float(s["window_ns"]) * 1e-9
    floor = pulse_floor(h, arc, r_con) if arc.one_axis else None
    if seed is not None:
        half = float(s[{"near": "seed_window_ps", "extrapolated": "extrapolated_window_ps",
                        "step": "step_window_ps", "table": "table_window_ps"}[seed_kind]]) * 1e-12
        lo, hi = seed - half, seed + half
        if floor is not None:
            lo, hi = max(lo, floor), max(hi, floor + half)
    elif arc.one_axis:
        lo, hi = floor, floor + window + r_con
    else:
        r_rel = ch.ramp_full(s_rel, "rise", h)
        hi = window + r_con + r_rel
        lo = -hi
    floor_arg = floor if arc.one_axis else None
    expansions = int(s["bracket_expansions"])
    if crit == "capture":
        res = float(s["capture_resolution_ps"]) * 1e-12
        lo, hi, steps, runs, log, at_floor = bisect(judge, lo, hi, res, expansions, floor_arg)
        return Search(hi, lo, hi, steps, runs + (0 if ref is None else 1), at_floor, ref_delay,
                      [(x, p) for x, p, _ in log], res, "bisection")
    if not sc0.moves:
        # removal: the output either stays near its rail or flips (its excursion jumps by the supply between
        # neighbouring offsets, not a function a root search can follow): halvings to removal_resolution_ps,
        # the last passing x
        res = float(s["removal_resolution_ps"]) * 1e-12
        lo, hi, steps, runs, log, at_floor = bisect(judge, lo, hi, res, expansions, floor_arg)
        return Search(hi, lo, hi, steps, runs, at_floor, ref_delay, [(x, p) for x, p, _ in log], res, "bisection")
    # the written push-out criterion: halvings until both ends report a gap (the flop takes the value at both),
    # then Brent's method on the gap to half the resolution; where the gap has no value down to the resolution
    # (the flop stops taking the value before its delay reaches the limit) the halvings' last passing x
    res = float(s["resolution_ps"]) * 1e-12
    g = lambda o: gap(o, sc0, vdd, ref_delay)
    lo, hi, steps, runs, log, at_floor = bisect(
        judge, lo, hi, res, expansions, floor_arg,
        enough=lambda o_lo, o_hi: g(o_lo) is not None and g(o_hi) is not None)
    searched = [(x, p, o) for x, p, o in log]
    value, how, resolution = hi, "bisection", hi - lo
    if not at_floor:
        o_lo = next(o for x, p, o in log if x == lo)
        o_hi = next(o for x, p, o in log if x == hi)
        g_lo, g_hi = g(o_lo), g(o_hi)
        if g_lo is not None and g_hi is not None:
            def gap_at(x):
                ok, o = judge(x)
                searched.append((x, ok, o))
                gx = g(o)
                if gx is None:
                    raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): the flop does not take the value at "
                                          f"{x:.6g} s between two offsets where it does ({lo:.6g}, {hi:.6g} s)")
                if (gx <= 0) != ok:
                    raise ConstraintError(f"{cell} {arc.name}: gap {gx:.4g} and verdict {ok} disagree at {x:.6g} s")
                return gx
            value = root(gap_at, lo, hi, g_lo, g_hi, 0.5 * res, int(s["root_iterations"]))
            how, resolution = "root", res
        elif hi - lo > res * (1 + 1e-9):
            raise ConstraintError(f"{cell} {arc.name} (PVT {pvt}): bracket [{lo:.6g}, {hi:.6g}] s wider than the "
                                  f"resolution with no gap at an end")
    fails = [x for x, p, _ in searched if not p and x <= value]
    passes_ = [x for x, p, _ in searched if p and x >= value]
    lo_f = max(fails) if fails else lo
    hi_p = min(passes_) if passes_ else hi
    return Search(value, lo_f, hi_p, len(searched) - 2, len(searched) + (0 if ref is None else 1), at_floor,
                  ref_delay, [(x, p) for x, p, _ in searched], resolution, how)


def run_searches(jobs: list[tuple], label: str) -> dict[tuple, Search]:
    """Run search(*job) for every job in a thread pool (each search is one ngspice run at a time)."""
    out = {}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = {job: pool.submit(search, *job) for job in jobs}
        for i, job in enumerate(jobs, 1):
            out[job] = futures[job].result()
            runlog.progress(f"constraint searches ({label})", i, len(jobs))
    return out


# ----------------------------------------------------------------------------- tables
def seed_for(i: int, j: int, i1: list[float], i2: list[float] | None, vals: dict) -> tuple[float | None, str]:
    """The first bracket's centre and kind for grid point (i, j) of a table, from the values this table's
    own searches found before it (vals[(i, j)], s); a table is searched row by row, each row along the
    related transition (one axis: along the constrained transition):
    - the first point: no seed (the wide bracket);
    - the second point of the first row (one axis: of the table): the first's value ("near");
    - the first row's later points: the line through the row's two previous points ("extrapolated");
    - the first point of a later row: the line through the first column's two previous points, or the
      first row's first value for the second row ("near": the column changes fast);
    - any other point: its left neighbour plus the step the row above took between the same two columns
      ("step": v(i, j-1) + v(i-1, j) - v(i-1, j-1))."""
    def line(x0, x1, x, v0, v1):
        return v1 + (v1 - v0) * (x - x1) / (x1 - x0)
    if i2 is None:
        if i == 0:
            return None, "near"
        if i == 1:
            return vals[(0, 0)], "near"
        return line(i1[i - 2], i1[i - 1], i1[i], vals[(i - 2, 0)], vals[(i - 1, 0)]), "extrapolated"
    if i == 0:
        if j == 0:
            return None, "near"
        if j == 1:
            return vals[(0, 0)], "near"
        return line(i2[j - 2], i2[j - 1], i2[j], vals[(0, j - 2)], vals[(0, j - 1)]), "extrapolated"
    if j == 0:
        if i == 1:
            return vals[(0, 0)], "near"
        return line(i1[i - 2], i1[i - 1], i1[i], vals[(i - 2, 0)], vals[(i - 1, 0)]), "near"
    return vals[(i, j - 1)] + vals[(i - 1, j)] - vals[(i - 1, j - 1)], "step"


def search_table(cell: str, arc: Arc, pvt: str) -> Table:
    """One table's grid searches in order (seed_for), one ngspice run at a time."""
    i1, i2 = grid(cell, arc, pvt)
    cols = [None] if i2 is None else list(range(len(i2)))
    vals: dict[tuple[int, int], float] = {}
    for i in range(len(i1)):
        for j in cols:
            jj = 0 if j is None else j
            seed, kind = seed_for(i, jj, i1, i2, vals)
            r = search(cell, arc, pvt, i1[i], None if i2 is None else i2[jj], "pushout", "copy", "grid", seed, kind)
            vals[(i, jj)] = r.value
    if i2 is None:
        return Table(list(i1), [], [[vals[(i, 0)] for i in range(len(i1))]])
    return Table(list(i1), list(i2), [[vals[(i, j)] for j in cols] for i in range(len(i1))])


@trace.cached()
@functools.cache
def tables(pvt: str) -> dict[str, dict[Arc, Table]]:
    """{cell: {arc: Table}} of the sample's constraint arcs at a corner (values in s), one table per pool
    job (search_table). A one-axis table has index_2 [] and one row."""
    jobs = [(cell, arc) for cell, arcs in sample_arcs(pvt).items() for arc in arcs]
    out: dict[str, dict[Arc, Table]] = {}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = [pool.submit(search_table, cell, arc, pvt) for cell, arc in jobs]
        for k, ((cell, arc), fut) in enumerate(zip(jobs, futures), 1):
            out.setdefault(cell, {})[arc] = fut.result()
            runlog.progress(f"constraint tables ({pvt} grid)", k, len(jobs))
    return out


def direct(pvt: str, which: str, crit: str = "pushout") -> dict[tuple[str, Arc, tuple], Search]:
    """Searches at the direct gate's points ("gate"), the earlier grids' miss points ("fixed") or the sampled
    points ("sample"), on the kit's netlist where it lies (not the characterisation's copy)."""
    pick = {"gate": gate_points, "fixed": fixed_points, "sample": sample_points}[which]
    tabs = tables(pvt)
    jobs = []
    for cell, arcs in sample_arcs(pvt).items():
        for arc in arcs:
            for p in pick(cell, arc, pvt):
                seed = table_value(tabs[cell][arc], p[0], p[1])
                # push-out: the written table there (+- table_window_ps); capture: below it by up to tens of ps
                jobs.append((cell, arc, pvt, p[0], p[1], crit, "kit", f"direct_{which}", seed,
                             "table" if crit == "pushout" else "near"))
    res = run_searches(jobs, f"{pvt} direct {which} {crit}")
    return {(j[0], j[1], (j[3], j[4])): res[j] for j in jobs}


def table_value(t: Table, s_con: float, s_rel: float | None) -> float:
    """A Table interpolated at a point (s): interp.bilinear, one axis interp.linear."""
    from ribboncap.liberty import interp
    if not t.index_2:
        return interp.linear(t.index_1, t.values[0], s_con)
    return interp.bilinear(t.index_1, t.index_2, t.values, s_con, s_rel)


def benchmark_rows() -> list[tuple[str, int, float]]:
    """(timing_type, ngspice runs, summed ngspice wall time s) of this process so far."""
    with _lock:
        return [(t, RUNS[t], SECONDS[t]) for t in TIMING_TYPES if RUNS[t]]
