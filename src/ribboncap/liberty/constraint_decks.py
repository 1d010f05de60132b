"""One run of a constraint arc: the waveforms of the scenario (scenario: the flop set to the opposite of the
value it is to take, then the constrained and related edges at offset x), its deck (deck:
templates/char_constraint.sp), the run (run_one, with reruns on "Timestep too small"), its measures read
into an Outcome (outcome_from: a measured offset or transition that is not the one asked raises), and the
criteria an Outcome is judged by (captures, passes, gap). The criterion is described in constraints'
docstring. scenario, deck and outcome_from take a corner.Corner or a config [pvt] name, resolved at their top.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from ribboncap.decks import ngspice
from ribboncap.inputs import liberty_io
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import deck_text as dt
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import recipes
from ribboncap.liberty.constraint_arcs import Arc, ConstraintError, count_run, kit_index, settings

OFFSET_ABS_TOL_S = 0.05e-12     # the achieved offset must equal the asked one to this (s) ...
OFFSET_REL_TOL = 1e-4           # ... plus this fraction of it
END_MARK_S = 0.5e-12            # half the ramp of the deck's end marker VEND, which crosses 0.5 V at t_end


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


def scenario(cell: str, arc: Arc, pvt: str | corner_.Corner, s_con: float, s_rel: float | None, x: float) -> Scenario:
    """The waveforms of one run: the flop set to the opposite of the value it is to take, then the
    constrained and related edges at offset x (module docstring)."""
    spec = recipes.FFS[cell]
    c = corner_.resolve(pvt)
    h = c.header
    v = c.vdd
    s = settings()
    fast = dt.ramp_full(kit_index(c.name, False)[0][0], "rise", h)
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
    t_con_ramp = dt.ramp_full(s_con, con_dir, h)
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
        t_rel_ramp = dt.ramp_full(s_rel, "rise", h)
        # the earlier of the two measured ramps starts at t_prep: the related crossing lies its own ramp's
        # crossing fraction after t_prep, or later where the constrained edge comes first
        con_first = x if kind == "before" else -x       # how far the constrained crossing leads the related one
        t_rel_cross = t_prep + max(_cross(h, "rise") * t_rel_ramp, con_first + _cross(h, con_dir) * t_con_ramp)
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


def deck(cell: str, arc: Arc, pvt: str | corner_.Corner, s_con: float, s_rel: float | None, x: float,
         netlist: Path | None = None, tmax: float | None = None) -> tuple[str, Scenario]:
    """The deck of one run (templates/char_constraint.sp) and its scenario."""
    spec = recipes.FFS[cell]
    c = corner_.resolve(pvt)
    sc = scenario(cell, arc, c, s_con, s_rel, x)
    h = c.header
    v = c.vdd
    f = dt._f
    th = dt._thresholds(c)
    tstep = dt._tstep()
    load = dg.grid(c.name, cell)[1][0]
    nodes = {spec.q: "q", spec.clk: "clk", spec.d: "d", spec.rst: "rst", "VDD": "vdd", "VSS": "vss"}
    if spec.qn:
        nodes[spec.qn] = "qn"

    def trig_targ(direction):
        if direction == "rise":
            return th["in_slew_lo_r"], th["in_slew_hi_r"]
        return th["in_slew_hi_f"], th["in_slew_lo_f"]

    vals = dict(dt._common(cell, c, netlist))
    rel_trig, rel_targ = trig_targ(sc.rel[1])
    con_trig, con_targ = trig_targ(sc.con[1])
    watched = sc.rel if sc.from_node == "rel" else sc.con
    pwl = lambda pts: " ".join(f"{f(a)} {f(b)}" for a, b in pts)
    vals.update({
        "pin": arc.pin, "timing_type": arc.timing_type, "table": arc.table, "related": arc.related,
        "label": f"PVT {c.name}, constrained transition {f(s_con)} s" +
                 ("" if s_rel is None else f", related transition {f(s_rel)} s") + f", offset {f(x)} s",
        "scenario": sc.text, "offset_text": offset_text(arc),
        "slew_span": f"{(h.slew_upper_rise - h.slew_lower_rise) / h.slew_derate:g}",
        "ramp_con": f(dt.ramp_full(s_con, sc.con[1], h)),
        "ramp_rel": f(dt.ramp_full(s_rel if s_rel is not None else s_con, sc.rel[1], h)),
        "ramp_fast": f(dt.ramp_full(kit_index(c.name, False)[0][0], "rise", h)),
        "outpin": spec.q, "load": f(load), "qn_load": f"CLQN qn 0 {f(load)}" if spec.qn else "",
        "instance": dt._instance(cell, nodes),
        "pwl_rst": pwl(sc.pwl["rst"]), "pwl_d": pwl(sc.pwl["d"]), "pwl_clk": pwl(sc.pwl["clk"]),
        "tstop": f(sc.t_end + 2 * tstep),
        "tmax": f(tmax if tmax is not None else float(settings()["tran_max_step_ps"]) * 1e-12),
        "tran_options": str(settings()["tran_options"]),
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
    return dt.fill("char_constraint.sp", vals), sc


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


def outcome_from(meas: dict, sc: Scenario, x: float, arc: Arc, pvt: str | corner_.Corner, s_con: float, s_rel: float | None
                 ) -> Outcome:
    """An Outcome from one run's measures; a measured offset or transition that is not the one asked raises."""
    c = corner_.resolve(pvt)
    h = c.header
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
    start = dt.rail_of(meas["out_start"], c.vdd)
    want = sc.expect_end if not sc.moves else 1 - sc.expect_end
    if start != want:
        raise ConstraintError(f"{arc.name}: the output is at {meas['out_start']:.4g} V where the measured edge "
                              f"starts; the scenario needs it at {want}")
    t0 = meas["t_rel"] if sc.from_node == "rel" else meas["t_con"]
    delay = None if meas["t_out"] is None else meas["t_out"] - t0
    return Outcome(x, off, delay, meas["out_end"], meas["out_max"], meas["out_min"])


def run_one(cell: str, arc: Arc, pvt: str, s_con: float, s_rel: float | None, x: float, folder: Path,
            name: str, netlist: Path | None, category: str = "grid search", tmax_factor: float = 1.0) -> Outcome:
    """One ngspice run at tmax_factor times the maximum step ([characterisation.constraints] tran_max_step_ps;
    the step-convergence gate reruns at a half); "Timestep too small" reruns with a smaller maximum step, a counted
    number of times. Counted under its category (constraint_arcs.CATEGORIES)."""
    s = settings()
    tmax = float(s["tran_max_step_ps"]) * 1e-12 * tmax_factor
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
            count_run(arc.timing_type, category, time.perf_counter() - t0)
        return outcome_from(meas, sc, x, arc, pvt, s_con, s_rel)
    raise ConstraintError("unreachable")


# ----------------------------------------------------------------------------- criteria
def expected(cell: str, arc: Arc, pvt: str) -> Scenario:
    return scenario(cell, arc, pvt, kit_index(pvt, arc.one_axis)[0][0],
                    None if arc.one_axis else kit_index(pvt, False)[1][0], 0.0 if not arc.one_axis else 1e-9)


def captures(o: Outcome, sc: Scenario, vdd: float) -> bool:
    """Plain capture: the output ends at the right rail."""
    return dt.rail_of(o.end_level, vdd) == sc.expect_end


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


