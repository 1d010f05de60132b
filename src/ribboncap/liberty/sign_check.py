"""The constraint arcs' sign check, built apart from the characterisation's own runs.

constraint_check.sign_run reads a written value v at the check point (constraints.check_point: the smallest
transitions of both axes) and asks this module (check) whether an offset x = v + a meets the written criterion
(inside) and x = v - a does not (outside). Nothing here calls constraints.scenario(), deck(), run_one(),
outcome_from(), passes() or reference(): the waveforms, the measures and the judgement are this module's own,
so that a fault in those is not repeated here (tests/test_sign_check.py plants one: fault.scenario_shift).

Decks: one hand-written template per kind of arc (templates/sign_setup.sp, sign_hold.sp, sign_recovery.sp,
sign_removal.sp; for min_pulse_width sign_mpw_clk_high.sp, sign_mpw_clk_low.sp, sign_mpw_reset_low.sp), one copy
of the cell from the kit's netlist where it lies (kit.kit_file("cell_netlist")) per deck, run through
decks.ngspice.run_deck. Three runs per check:
- the reference: the constrained edge settled far away, x = [characterisation.constraints] settled_ns plus both
  full-swing ramps (min_pulse_width: a pulse that wide); its output delay is the reference delay. Removal has
  no reference delay: its reference run must keep the output in the glitch band too (a check of the deck). It
  is run once per arc and corner in a process (folder build/char/<pvt>/sign/<cell>_<arc>_reference);
- the inside run at x = v + a and the outside run at x = v - a (one folder per check,
  build/char/<pvt>/sign/<cell>_<arc>_<v>ps). A min_pulse_width outside below the narrowest full-swing pulse
  (its trailing ramp would start before its leading one ends) is not run: the check says None (a fail).
Three copies of the cell in one deck (one transient, so one set of time points for all three) moved the output
delay by up to 0.89 ps against one copy per deck (sg13g2_dfrbp_1 at the CI sample's corners: setup_rising
fall_constraint at slow, outside run), and the RESET_B pulse's outside delay by 2.96 ps: hence one copy per deck.

Each run sets the flop's state with its own sources (RESET_B low clears it; a CLK pulse loads D; the low CLK
pulse's run has CLK rise while D is low), [characterisation.constraints] prep_step_ns apart with the ramp of the
smallest transition of the check point. The measured part starts prep_step_ns after the last of them: the pulse's
leading edge there; for the other kinds the related CLK edge crosses settled_ns plus both ramps (the reference's
offset) later, at the same time in all three runs of an arc, so that only the constrained edge moves between
them. (The delay depends on how long ago the state was set, at a 1 ps maximum step too: sg13g2_dfrbp_1
hold_rising rise_constraint at slow, run at x = v + a, gave 275.15, 274.52, 274.20, 273.90 and 273.40 ps with
prep_step_ns 0.5, 1, 2, 4 and 8 (the state-setting edges that far apart, and from the measured part); 275.70,
275.04 and 274.80 ps for the first three at a 1 ps maximum step. A first version started the earlier measured
edge prep_step_ns after the state was set, so the CLK edge's time followed the offset (the setup and recovery
references' came about 2 ns after their other runs'): this arc's boundary then lay 1.18 ps above the written
value; as now, 0.48 ps below it.) The run ends settle_ns after the last measured ramp. Edge times come from the
kit Liberty header of the corner (corner.Corner's header: input thresholds, slew thresholds and derate;
deck_text.ramp_full: the full-swing time of a linear ramp whose lower-to-upper transition is the index times
the derate) and the offset convention of constraints' docstring: setup and recovery x = t(CLK) - t(constrained),
hold and removal x = t(constrained) - t(CLK), min_pulse_width x = the width between the pulse's two crossings,
all at the input threshold. Output load: the smallest load of the cell's delay grid on Q (and Q_N), as the
characterisation's constraint decks use; transient step, maximum step and tolerances as theirs ([characterisation]
tran_step_ps, [characterisation.constraints] tran_max_step_ps and tran_options). Supply, temperature and model section:
deck_text._common.

Judgement, from the numbers ngspice printed (read from the run's log, and checked to agree with run_deck's):
- each measured offset equals the asked one within the printed precision of the two crossings (half a unit in
  the last printed digit of each, plus the rounding of the deck's own edge times), and each measured
  lower-to-upper transition equals the index times the derate within its printed precision; else it raises;
- the flop holds the opposite of the value it is to take (removal: the value it keeps) where the edge that is to
  move the output starts: within glitch_fraction of the supply of that rail; else it raises;
- push-out (setup, hold, recovery, min_pulse_width): a run passes when its output ends within glitch_fraction of
  the supply of the new rail and crosses the output threshold, with its delay from the edge that moves it (CLK
  rising; the low CLK pulse: its rising trailing edge; the low RESET_B pulse: its falling leading edge) at most
  (1 + pushout_fraction) times the reference run's; a reference run that does not do so raises;
- removal: a run passes when its output stays within glitch_fraction of the supply from ground from the CLK edge
  to the end.
A missing, failed or unparsed measure raises (the output crossing alone may be not reported: a flop that does
not take the value); nothing is given a default.
"""
from __future__ import annotations

import math
import re
import threading
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from ribboncap.decks import ngspice
from ribboncap.inputs import config, liberty_io, paths
from ribboncap.liberty import constraint_arcs as ca
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import deck_text as dt
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import recipes

ROLES = {"ref": "the reference", "in": "the inside run, x = v + a", "out": "the outside run, x = v - a"}
_DIGITS = 12                  # significant digits of the deck's own edge times and levels
_PREP = {"sign_setup.sp": ("t_rst", "t_load", "t_unload"), "sign_hold.sp": ("t_rst", "t_load", "t_unload", "t_dset"),
         "sign_recovery.sp": ("t_dset",), "sign_removal.sp": ("t_dset",),
         "sign_mpw_clk_high.sp": ("t_rst", "t_dset"), "sign_mpw_clk_low.sp": ("t_rst", "t_clkset", "t_dset"),
         "sign_mpw_reset_low.sp": ("t_rst", "t_dset", "t_load", "t_unload")}   # the state-setting edges, in order


class SignCheckError(RuntimeError):
    pass


def settings() -> dict:
    return config.study()["characterisation"]["constraints"]


def _n(x: float) -> str:
    return f"{x:.{_DIGITS}g}"


def _print_round(x: float) -> float:
    """Half a unit in the last digit of x as the deck prints it (_n)."""
    return 0.0 if x == 0 else 0.5 * 10.0 ** (math.floor(math.log10(abs(x))) - _DIGITS + 1)


def _cross(h: liberty_io.Header, direction: str) -> float:
    """Fraction of a full-swing linear ramp's time at which it crosses the input threshold."""
    return h.input_rise if direction == "rise" else 1.0 - h.input_fall


@dataclass(frozen=True)
class Kind:
    """What an arc's runs measure and what the output must do."""
    template: str
    early: str                        # measure stem of the edge x counts from ...
    late: str                         # ... to this one: x = t(late) - t(early)
    moving: str                       # the edge the output delay counts from
    con_dir: str                      # direction of the constrained edge (min_pulse_width: the leading edge)
    q_old: int                        # the rail the flop holds before
    q_new: int | None                 # the rail it is to take (None: removal, the output must stay)

    @property
    def names(self) -> list[str]:
        out = [f"t_{self.early}", f"t_{self.late}", f"slew_{self.early}", f"slew_{self.late}", "q_start"]
        return out + (["q_max", "q_min", "q_end"] if self.q_new is None else ["t_q", "q_end"])

    @property
    def optional(self) -> frozenset[str]:
        return frozenset() if self.q_new is None else frozenset({"t_q"})


def kind_of(cell: str, arc: ca.Arc) -> Kind:
    spec = recipes.FFS.get(cell)
    if spec is None:
        raise SignCheckError(f"{cell}: not a flip-flop of the characterisation")
    tt = arc.timing_type
    con_dir = "rise" if arc.table == "rise_constraint" else "fall"
    if tt in ("setup_rising", "hold_rising") and arc.pin == spec.d:
        # setup: D moves from the loaded level to the new one before CLK; hold: D settles at the new one, then
        # moves back to the loaded level after CLK. Setup rise and hold fall take 1.
        takes = 1 if (con_dir == "rise") == (tt == "setup_rising") else 0
        early, late = ("d", "clk") if tt == "setup_rising" else ("clk", "d")
        return Kind(f"sign_{tt.removesuffix('_rising')}.sp", early, late, "clk", con_dir, 1 - takes, takes)
    if tt == "recovery_rising" and arc.pin == spec.rst and con_dir == "rise":
        return Kind("sign_recovery.sp", "rst", "clk", "clk", "rise", 0, 1)
    if tt == "removal_rising" and arc.pin == spec.rst and con_dir == "rise":
        return Kind("sign_removal.sp", "clk", "rst", "clk", "rise", 0, None)
    if tt == "min_pulse_width" and arc.pin == spec.clk:
        if con_dir == "rise":
            return Kind("sign_mpw_clk_high.sp", "lead", "trail", "lead", "rise", 0, 1)
        return Kind("sign_mpw_clk_low.sp", "lead", "trail", "trail", "fall", 0, 1)
    if tt == "min_pulse_width" and arc.pin == spec.rst and con_dir == "fall":
        return Kind("sign_mpw_reset_low.sp", "lead", "trail", "lead", "fall", 1, 0)
    raise SignCheckError(f"{cell} {arc.name}: no sign check deck")


def _ramps(arc: ca.Arc, pvt: str, k: Kind) -> tuple[float, float, float]:
    """(constrained ramp, related ramp, state-setting ramp) full-swing times (s) at the check point; a pulse's
    two edges both take the constrained one."""
    h = corner_.resolve(pvt).header
    s_con, s_rel = ca.check_point(pvt, arc)
    r_con = dt.ramp_full(s_con, k.con_dir, h)
    if s_rel is None:
        r_rel = dt.ramp_full(s_con, "fall" if k.con_dir == "rise" else "rise", h)
        s_prep = s_con
    else:
        r_rel = dt.ramp_full(s_rel, "rise", h)
        s_prep = min(s_con, s_rel)
    return r_con, r_rel, max(dt.ramp_full(s_prep, "rise", h), dt.ramp_full(s_prep, "fall", h))


def settled_offset(cell: str, arc: ca.Arc, pvt: str) -> float:
    """The reference's offset: settled_ns plus both full-swing ramps (a pulse: its two edges)."""
    r_con, r_rel, _ = _ramps(arc, pvt, kind_of(cell, arc))
    return float(settings()["settled_ns"]) * 1e-9 + r_con + r_rel


def pulse_floor(h: liberty_io.Header, arc: ca.Arc, ramp: float) -> float:
    """The narrowest full-swing pulse between its input-threshold crossings: its trailing ramp starts where the
    leading one ends: ramp * (1 - c(lead) + c(trail))."""
    lead = "rise" if arc.table == "rise_constraint" else "fall"
    trail = "fall" if lead == "rise" else "rise"
    return ramp * (1.0 - _cross(h, lead) + _cross(h, trail))


@dataclass
class Plan:
    """One run's deck: its kind, the asked offset, its measured edges' ramp starts and the template's fill."""
    kind: Kind
    x: float
    starts: dict[str, float]           # measure stem -> ramp start (s) of the two measured edges
    slews: dict[str, float]            # measure stem -> lower-to-upper transition (s)
    values: dict[str, str] = field(default_factory=dict)


def plan(cell: str, arc: ca.Arc, pvt: str, x: float, role: str) -> Plan:
    """The edges of one run at the check point, offset x (module docstring)."""
    k = kind_of(cell, arc)
    s = settings()
    h = corner_.resolve(pvt).header
    step = float(s["prep_step_ns"]) * 1e-9
    r_con, r_rel, rp = _ramps(arc, pvt, k)
    if rp >= step or r_con >= step:
        raise SignCheckError(f"ramps of {max(rp, r_con):.4g} s do not fit in prep_step_ns")
    prep = _PREP[k.template]
    val: dict[str, float] = {key: i * step for i, key in enumerate(prep, 1)}
    for key in prep:
        val[f"{key}_end"] = val[key] + rp
    ready = (len(prep) + 1) * step           # every measured edge starts at or after this
    s_con, s_rel = ca.check_point(pvt, arc)
    if arc.timing_type == "min_pulse_width":
        lead, trail = k.con_dir, ("fall" if k.con_dir == "rise" else "rise")
        floor = pulse_floor(h, arc, r_con)
        if x < floor:
            raise SignCheckError(f"{cell} {arc.name}: pulse width {x:.4g} s lies below the narrowest full-swing "
                                 f"pulse {floor:.4g} s")
        t_lead = ready
        t_trail = t_lead + _cross(h, lead) * r_con + x - _cross(h, trail) * r_rel
        val.update({"t_lead": t_lead, "t_lead_end": t_lead + r_con, "t_trail": t_trail, "t_trail_end": t_trail + r_rel})
        starts = {"lead": t_lead, "trail": t_trail}
        slews = {"lead": s_con * h.slew_derate, "trail": s_con * h.slew_derate}
        t_last = t_trail + r_rel
    else:
        stem = k.late if k.early == "clk" else k.early
        c_con, c_rel = _cross(h, k.con_dir), _cross(h, "rise")
        before = k.late == "clk"               # setup, recovery: the constrained edge comes x before CLK
        # the CLK edge at the same time in every run of the arc (the reference's settled offset after `ready`):
        # only the constrained edge moves
        clk_cross = ready + settled_offset(cell, arc, pvt) + c_rel * r_rel
        t_con = clk_cross - x - c_con * r_con if before else clk_cross + x - c_con * r_con
        if t_con < val[f"{prep[-1]}_end"]:
            raise SignCheckError(f"{cell} {arc.name}: offset {x:.4g} s puts the constrained edge among the edges that "
                                 "set the flop's state")
        t_clk = clk_cross - c_rel * r_rel
        val.update({"t_clk": t_clk, "t_clk_end": t_clk + r_rel, f"t_{stem}": t_con, f"t_{stem}_end": t_con + r_con})
        starts = {"clk": t_clk, stem: t_con}
        slews = {"clk": s_rel * h.slew_derate, stem: s_con * h.slew_derate}
        t_last = max(t_clk + r_rel, t_con + r_con)
    val["t_end"] = t_last + float(s["settle_ns"]) * 1e-9
    return Plan(k, x, starts, slews, _values(cell, arc, pvt, k, x, role, val, r_con, r_rel, rp))


def _values(cell: str, arc: ca.Arc, pvt: str, k: Kind, x: float, role: str, val: dict[str, float],
            r_con: float, r_rel: float, rp: float) -> dict[str, str]:
    """The template's fill: the corner's model section, supply and temperature (deck_text._common, the
    kit's netlist where it lies), thresholds, load, instance and the edge times."""
    spec = recipes.FFS[cell]
    h = corner_.resolve(pvt).header
    vdd = corner_.resolve(pvt).vdd
    tstep = float(recipes.settings()["tran_step_ps"]) * 1e-12
    load = dg.grid(pvt, cell)[1][0]
    s_con, s_rel = ca.check_point(pvt, arc)
    nodes = {spec.q: "q", spec.clk: "clk", spec.d: "d", spec.rst: "rst", "VDD": "vdd", "VSS": "0"}
    if spec.qn:
        nodes[spec.qn] = "qn"
    out = dict(dt._common(cell, pvt, None))
    rise_lo, rise_hi = h.slew_lower_rise * vdd, h.slew_upper_rise * vdd
    fall_lo, fall_hi = h.slew_lower_fall * vdd, h.slew_upper_fall * vdd
    out.update({
        "pin": arc.pin, "table": arc.table, "related": arc.related, "role": ROLES[role], "x": _n(x),
        "label": f"PVT {pvt}, constrained transition {_n(s_con)} s"
                 + ("" if s_rel is None else f", related transition {_n(s_rel)} s"),
        "instance": dt._instance(cell, nodes),
        "qn_load": f"CLQN qn 0 {_n(load)}" if spec.qn else "* (the cell has no Q_N)",
        "slew_span": f"{(h.slew_upper_rise - h.slew_lower_rise) / h.slew_derate:g}",
        "ramp_con": _n(r_con), "ramp_rel": _n(r_rel), "ramp_prep": _n(rp), "load": _n(load), "vdd": _n(vdd),
        "rise_lo": _n(rise_lo), "rise_hi": _n(rise_hi), "fall_lo": _n(fall_lo), "fall_hi": _n(fall_hi),
        "vin_rise": _n(h.input_rise * vdd), "vin_fall": _n(h.input_fall * vdd),
        "vout_rise": _n(h.output_rise * vdd), "vout_fall": _n(h.output_fall * vdd),
        "tstep": _n(tstep), "tstop": _n(val["t_end"] + 2 * tstep),
        "tmax": _n(float(settings()["tran_max_step_ps"]) * 1e-12),
        "tran_options": str(settings()["tran_options"]),
    })
    if k.template in ("sign_setup.sp", "sign_hold.sp"):
        rise = k.con_dir == "rise"
        out.update({"con_dir": k.con_dir, "con_word": "rising" if rise else "falling",
                    "vin_con": out["vin_rise"] if rise else out["vin_fall"],
                    "con_trig": out["rise_lo"] if rise else out["fall_hi"],
                    "con_targ": out["rise_hi"] if rise else out["fall_lo"],
                    "d_old": _n(k.q_old * vdd), "d_new": _n(k.q_new * vdd), "q_old": str(k.q_old),
                    "q_new": str(k.q_new), "out_dir": "rise" if k.q_new == 1 else "fall",
                    "vout": out["vout_rise"] if k.q_new == 1 else out["vout_fall"]})
    out.update({key: _n(t) for key, t in val.items()})
    return out


def deck(p: Plan) -> str:
    return dt.fill(p.kind.template, p.values)


# ----------------------------------------------------------------------------- reading
_SECTION = "Measurements for Transient Analysis"
_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)
_FAILED = re.compile(r"^\s*Error: measure\s+(\w+)\s", re.IGNORECASE | re.MULTILINE)


def printed(log_text: str, names: list[str], optional: frozenset[str]) -> dict[str, str | None]:
    """The text ngspice printed for each measure of a run's log; an optional one it reports as failed: None.
    A missing section or measure raises."""
    parts = log_text.split(_SECTION, 1)
    if len(parts) != 2:
        raise SignCheckError("no measurement section in the ngspice log")
    found: dict[str, str] = {}
    for name, text in _LINE.findall(parts[1]):
        found.setdefault(name.lower(), text)
    failed = {n.lower() for n in _FAILED.findall(log_text)}
    out: dict[str, str | None] = {}
    for n in names:
        if n in found:
            out[n] = found[n]
        elif n in optional and n in failed:
            out[n] = None
        else:
            raise SignCheckError(f"measure {n}: missing from the ngspice log")
    return out


def _number(name: str, text: str) -> tuple[float, float]:
    """(value, half a unit in its last printed digit) of a printed number; an unparsed one raises."""
    try:
        d = Decimal(text)
    except InvalidOperation:
        raise SignCheckError(f"measure {name}: not a number ({text!r})") from None
    if not d.is_finite():
        raise SignCheckError(f"measure {name}: not a finite number ({text!r})")
    return float(d), 0.5 * 10.0 ** d.as_tuple().exponent


# ----------------------------------------------------------------------------- judging
@dataclass
class Outcome:
    """One run, judged alone: its measured offset, its output delay and whether its output did the right thing."""
    x: float                      # asked offset (s)
    offset: float                 # measured offset (s)
    delay: float | None           # output delay from the edge that moves it (s); None: not reported, or removal
    right: bool                   # push-out kinds: the output ends at the new rail with a delay; removal: stays


def outcome(p: Plan, text: dict[str, str | None], vdd: float) -> Outcome:
    """One run's outcome from the numbers ngspice printed; a missing, unparsed or wrong measure raises (module
    docstring)."""
    k = p.kind
    band = float(settings()["glitch_fraction"]) * vdd
    meas: dict[str, tuple[float, float] | None] = {}
    for n in k.names:
        if n not in text:
            raise SignCheckError(f"measure {n}: missing")
        if text[n] is None:
            if n not in k.optional:
                raise SignCheckError(f"measure {n}: not reported")
            meas[n] = None
        else:
            meas[n] = _number(n, text[n])
    (te, ue), (tl, ul) = meas[f"t_{k.early}"], meas[f"t_{k.late}"]
    off = tl - te
    tol = ue + ul + _print_round(p.starts[k.early]) + _print_round(p.starts[k.late])
    if abs(off - p.x) > tol:
        raise SignCheckError(f"measured offset {off:.12g} s is not the asked {p.x:.12g} s (printed precision "
                             f"{tol:.3g} s)")
    for stem, want in p.slews.items():
        got, u = meas[f"slew_{stem}"]
        if abs(got - want) > u + 2 * _print_round(want):
            raise SignCheckError(f"measured {stem} transition {got:.12g} s is not {want:.12g} s")
    q0 = meas["q_start"][0]
    if abs(q0 - k.q_old * vdd) > band:
        raise SignCheckError(f"the output is at {q0:.4g} V where the edge that is to move it starts; the flop must "
                             f"hold {k.q_old}")
    if k.q_new is None:
        dev = max(abs(meas["q_max"][0] - k.q_old * vdd), abs(meas["q_min"][0] - k.q_old * vdd))
        return Outcome(p.x, off, None, dev <= band)
    delay = None if meas["t_q"] is None else meas["t_q"][0] - meas[f"t_{k.moving}"][0]
    return Outcome(p.x, off, delay, delay is not None and abs(meas["q_end"][0] - k.q_new * vdd) <= band)


@dataclass
class Judged:
    """A sign check's verdicts: inside (x = v + a) must pass, outside (x = v - a) must not."""
    ref: Outcome
    inside_run: Outcome
    outside_run: Outcome | None          # None: below the narrowest full-swing pulse, not run
    limit: float | None                  # (1 + pushout_fraction) x the reference delay; None for removal

    def passes(self, o: Outcome) -> bool:
        """The written criterion."""
        return o.right if self.limit is None else (o.right and o.delay <= self.limit)

    @property
    def inside(self) -> bool:
        return self.passes(self.inside_run)

    @property
    def outside(self) -> bool | None:
        return None if self.outside_run is None else self.passes(self.outside_run)


def verdict(ref: Outcome, inside: Outcome, outside: Outcome | None, k: Kind) -> Judged:
    """The reference must do the right thing (else the deck is wrong: it raises); the push-out limit is
    (1 + pushout_fraction) times its delay."""
    if not ref.right:
        raise SignCheckError("the reference run (constrained edge settled far away) does not do the right thing "
                             f"(output delay {ref.delay})")
    limit = None if k.q_new is None else (1 + float(settings()["pushout_fraction"])) * ref.delay
    return Judged(ref, inside, outside, limit)


# ----------------------------------------------------------------------------- running
def check_folder(cell: str, arc: ca.Arc, pvt: str, v: float) -> Path:
    return paths.build_dir() / "char" / pvt / "sign" / f"{cell}_{arc.name.replace('/', '_')}_{v * 1e12:.6g}ps"


def reference_folder(cell: str, arc: ca.Arc, pvt: str) -> Path:
    return paths.build_dir() / "char" / pvt / "sign" / f"{cell}_{arc.name.replace('/', '_')}_reference"


def run(cell: str, arc: ca.Arc, pvt: str, x: float, role: str, where: Path) -> Outcome:
    """One deck run through decks.ngspice.run_deck in `where` (deck <role>.sp, log <role>.log), judged alone from
    the numbers its log prints, which must agree with run_deck's."""
    p = plan(cell, arc, pvt, x, role)
    k = p.kind
    t0 = time.perf_counter()
    try:
        meas = ngspice.run_deck(deck(p), where, role, optional=k.optional)
    finally:
        ca.count_run(arc.timing_type, "sign check", time.perf_counter() - t0)
    text = printed((Path(where) / f"{role}.log").read_text(), k.names, k.optional)
    for n in k.names:
        same = (meas[n] is None and text[n] is None) or (
            meas[n] is not None and text[n] is not None and _number(n, text[n])[0] == meas[n])
        if not same:
            raise SignCheckError(f"measure {n}: the log says {text[n]!r}, run_deck {meas[n]!r}")
    return outcome(p, text, corner_.resolve(pvt).vdd)


_REFS: dict[tuple, Outcome] = {}
_REF_LOCK = threading.Lock()


def reference(cell: str, arc: ca.Arc, pvt: str) -> Outcome:
    """The reference run of an arc at a corner (constrained edge settled far away), once per process."""
    key = (cell, arc, pvt, str(paths.build_dir()))
    with _REF_LOCK:
        if key not in _REFS:
            _REFS[key] = run(cell, arc, pvt, settled_offset(cell, arc, pvt), "ref", reference_folder(cell, arc, pvt))
        return _REFS[key]


_CHECKS: dict[tuple, Judged] = {}
_CHECK_LOCKS: dict[tuple, threading.Lock] = {}


def check(cell: str, arc: ca.Arc, pvt: str, v: float, a: float) -> Judged:
    """The sign check of a written value v with margin a (s): the reference, inside and outside runs; once per
    process for the same arguments (the same decks give the same numbers; a check that raises is not kept)."""
    key = (cell, arc, pvt, v, a, str(paths.build_dir()))
    with _REF_LOCK:
        lock = _CHECK_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _CHECKS:
            _CHECKS[key] = _check(cell, arc, pvt, v, a)
        return _CHECKS[key]


def _check(cell: str, arc: ca.Arc, pvt: str, v: float, a: float) -> Judged:
    ca.count_point(arc.timing_type, "sign check")
    k = kind_of(cell, arc)
    where = check_folder(cell, arc, pvt, v)
    ref = reference(cell, arc, pvt)
    inside = run(cell, arc, pvt, v + a, "in", where)
    outside = None
    if arc.timing_type != "min_pulse_width" or \
            v - a >= pulse_floor(corner_.resolve(pvt).header, arc, _ramps(arc, pvt, k)[0]):
        outside = run(cell, arc, pvt, v - a, "out", where)
    return verdict(ref, inside, outside, k)
