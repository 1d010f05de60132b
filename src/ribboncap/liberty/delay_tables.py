"""Delay and transition tables: the decks of one arc at one input transition and their measures.

- Combinational cells (sg13g2_inv_1 A->Y, sg13g2_buf_4 A->X, and sg13g2_nand2_1 A->Y and B->Y from
  [characterisation].extra_cells, which Yosys' abc needs as a third cell class): one deck per arc and
  input transition (templates/char_comb.sp) holding one instance per load (templates/char_comb_load.sp),
  all driven by the same input source; the arc's input rises then falls, the other inputs are held at
  the non-controlling level; cell_rise, cell_fall, rise_transition and fall_transition come from the
  two output edges.
- The D flip-flops (recipes.FFS): one deck per CLK transition from templates/char_ff.sp, one instance per
  load (char_ff_load.sp, its optional block qn where the cell has Q_N, Q and Q_N carrying the same load: the
  tables' condition, deck_text.OTHER_OUTPUT, which the Liberty's header states): CLK->Q (and CLK->Q_N)
  rising_edge arcs. other="open" builds the same deck with each output measured on an instance of its own
  whose other output is open (other_output's runs). The RESET_B decks are clear_preset's; deck() and parse()
  hand a RESET_B arc to it.

An input ramp is linear with full-swing time = index * slew_derate / (upper - lower threshold), so its
measured lower-to-upper transition equals index * slew_derate; every deck measures it and a mismatch
raises CharError.

Stop time and settling: after each measured input ramp ends, the deck waits settle_time(cell, pvt,
related, load) before the next event (or the stop time); the ramp itself is computed from the index.
settle_time comes from two probe runs of the same deck at the smallest transition, at the smallest and
the largest load, with a PROBE_WAIT_S wait: the longest time from the input's threshold crossing to the
output within SETTLE_BAND of its rail, taken linear in the load between the two and multiplied by
SETTLE_FACTOR; a deck of several loads takes that of its largest. Every deck reads each output's level
just before the next event and at the end; one that is not within SETTLE_BAND of its rail raises
CharError.

The deck builders take a corner.Corner (deck() and the probe also take a config [pvt] name and resolve it
once at their top). The table walk over the grid lies in table_walk.
"""
from __future__ import annotations

import functools
from pathlib import Path

from ribboncap.decks import ngspice
from ribboncap.inputs import paths
from ribboncap.liberty import clear_preset
from ribboncap.liberty import corner as corner_
from ribboncap.liberty.corner import Corner
from ribboncap.liberty.deck_text import (_check_level, _check_slew, _common, _f, _ff_loads, _instance,
                                         _label, _thresholds, _tstep, _wait, comb_nodes, fill, instances_text,
                                         ramp_full, tran_max_step)
from ribboncap.liberty.delay_grid import grid
from ribboncap.liberty.liberty_writer import greatest
from ribboncap.liberty.recipes import COMB, FFS, CharError, CombSpec, FFSpec, arcs, deck_key, outputs

# Probe run of the settle time: wait after each ramp, and the factor on the longest probe settle time.
PROBE_WAIT_S = 12e-9
SETTLE_FACTOR = 1.25


def comb_deck(spec: CombSpec, pvt: str | Corner, slew_s: float, loads: list[float], settle_s: float,
              inpin: str | None = None, netlist: Path | None = None, tmax_factor: float = 1.0) -> str:
    c = corner_.resolve(pvt)
    h = c.header
    v = c.vdd
    tr, tf = ramp_full(slew_s, "rise", h), ramp_full(slew_s, "fall", h)
    t_r0 = 0.1e-9
    t_r1 = t_r0 + tr
    t_f0 = t_r1 + _wait(slew_s, "rise", h, settle_s)
    t_f1 = t_f0 + tf
    tstop = t_f1 + _wait(slew_s, "fall", h, settle_s)
    if spec.timing_sense not in ("negative_unate", "positive_unate"):
        raise CharError(f"{spec.cell}: combinational sense {spec.timing_sense} not handled")
    neg = spec.timing_sense == "negative_unate"
    edge_a, edge_b = ("fall", "rise") if neg else ("rise", "fall")
    th = _thresholds(c)

    def tr_vals(edge):
        if edge == "rise":
            return _f(h.slew_lower_rise * v), _f(h.slew_upper_rise * v)
        return _f(h.slew_upper_fall * v), _f(h.slew_lower_fall * v)

    a_trig, a_targ = tr_vals(edge_a)
    b_trig, b_targ = tr_vals(edge_b)
    inpin = inpin or spec.inpins[0]
    _, side = comb_nodes(spec, inpin, c)
    vals = dict(_common(spec.cell, c, netlist), **th)
    vals.update({
        "tmax": _f(tran_max_step(tmax_factor)),
        "inpin": inpin, "outpin": spec.outpin, "timing_sense": spec.timing_sense, "side_sources": side,
        "label": _label(slew_s, loads, c), "wait": _f(_wait(slew_s, "rise", h, settle_s)),
        "ramp_rise": _f(tr), "ramp_fall": _f(tf),
        "t_r0": _f(t_r0), "t_r1": _f(t_r1), "t_f0": _f(t_f0), "t_f1": _f(t_f1), "tstop": _f(tstop), "t_end": _f(tstop - _tstep()),
        "edge_a": edge_a, "edge_b": edge_b,
        "vout_a": _f((h.output_fall if edge_a == "fall" else h.output_rise) * v),
        "vout_b": _f((h.output_fall if edge_b == "fall" else h.output_rise) * v),
        "settle_a": th["settle_lo"] if edge_a == "fall" else th["settle_hi"],
        "settle_b": th["settle_lo"] if edge_b == "fall" else th["settle_hi"],
        "tr_a_trig": a_trig, "tr_a_targ": a_targ, "tr_b_trig": b_trig, "tr_b_targ": b_targ,
    })
    blocks = []
    for k, load in enumerate(loads):
        nodes, _ = comb_nodes(spec, inpin, c, out=f"out{k}")
        blocks.append(fill("char_comb_load.sp", dict(vals, k=k, load=_f(load), instance=_instance(spec.cell, nodes))))
    vals["loads"] = "".join(blocks).rstrip("\n")
    return fill("char_comb.sp", vals)


def ff_deck(spec: FFSpec, pvt: str | Corner, slew_s: float, loads: list[float], settle_s: float,
            netlist: Path | None = None, tmax_factor: float = 1.0, other: str = "same") -> str:
    """CLK->Q/Q_N on two CLK rises of the index's transition; other: the load on the output not measured
    (deck_text.OTHER_OUTPUT; "same", the tables' condition)."""
    c = corner_.resolve(pvt)
    h = c.header
    tr = ramp_full(slew_s, "rise", h)
    fast = ramp_full(min(grid(c.name, spec.cell)[0]), "rise", h)      # D and RESET_B edges, the CLK fall
    wait = _wait(slew_s, "rise", h, settle_s)
    t_rst0, t_rst1 = 0.2e-9, 0.2e-9 + fast
    t_d0 = t_rst1 + 0.2e-9
    t_d1 = t_d0 + fast
    t_c1r0 = t_d1 + 0.5e-9
    t_c1r1 = t_c1r0 + tr
    t_c1f0 = t_c1r1 + wait
    t_c1f1 = t_c1f0 + fast
    t_d2 = t_c1f1 + 0.5e-9
    t_d3 = t_d2 + fast
    t_c2r0 = t_d3 + 0.5e-9
    t_c2r1 = t_c2r0 + tr
    tstop = t_c2r1 + wait
    vals = dict(_common(spec.cell, c, netlist), **_thresholds(c))
    vals.update({
        "tmax": _f(tran_max_step(tmax_factor)),
        "clkpin": spec.clk, "outpins": "/".join(outputs(spec)), "label": _label(slew_s, loads, c),
        "ramp_rise": _f(tr), "ramp_fast": _f(fast), "wait": _f(wait),
        "t_rst0": _f(t_rst0), "t_rst1": _f(t_rst1), "t_d0": _f(t_d0), "t_d1": _f(t_d1),
        "t_d2": _f(t_d2), "t_d3": _f(t_d3), "t_c1r0": _f(t_c1r0), "t_c1r1": _f(t_c1r1),
        "t_c1f0": _f(t_c1f0), "t_c1f1": _f(t_c1f1), "t_c2r0": _f(t_c2r0), "t_c2r1": _f(t_c2r1),
        "tstop": _f(tstop), "t_end": _f(tstop - _tstep()),
    })
    vals["instances_text"] = instances_text(spec, other)
    vals["loads"] = _ff_loads(spec, "char_ff_load.sp", vals, loads, other)
    return fill("char_ff.sp", vals)


def deck(cell: str, pvt: str | Corner, slew_s: float, loads: list[float], related: str | None = None,
         settle_s: float | None = None, netlist: Path | None = None, tmax_factor: float = 1.0,
         other: str = "same") -> str:
    """The deck of one arc at one input transition with one instance per load. settle_s defaults to
    settle_time(cell, pvt, related, largest load) (the probe runs once per cell, corner and arc). tmax_factor
    scales the transient's maximum step (deck_text.tran_max_step): 0.5 for the step-convergence gate's reruns."""
    if cell not in COMB and cell not in FFS:
        raise CharError(f"no characterisation recipe for {cell}")
    c = corner_.resolve(pvt)
    related = deck_key(cell, related or arcs(cell)[0])
    if settle_s is None:
        settle_s = settle_time(cell, c.name, related, greatest(loads))
    if cell in COMB:
        return comb_deck(COMB[cell], c, slew_s, loads, settle_s, related, netlist, tmax_factor)
    if related == FFS[cell].rst:
        return clear_preset.clear_deck(FFS[cell], c, slew_s, loads, settle_s, netlist, tmax_factor, other)
    return ff_deck(FFS[cell], c, slew_s, loads, settle_s, netlist, tmax_factor, other)


def _levels(cell: str, related: str) -> list[tuple[str, bool]]:
    """(level measure name without suffix, rail is high) of a deck, for the settled-level check."""
    if cell in COMB:
        neg = COMB[cell].timing_sense == "negative_unate"
        return [("level_a", not neg), ("level_b", neg)]
    out = [("q_level_1", True), ("q_level_2", False)]
    return out + ([("qn_level_1", False), ("qn_level_2", True)] if FFS[cell].qn else [])


def _settles(cell: str, related: str) -> list[str]:
    if cell in COMB:
        return ["settle_a", "settle_b"]
    return ["q_settle_rise", "q_settle_fall"] + (["qn_settle_fall", "qn_settle_rise"] if FFS[cell].qn else [])


def parse(cell: str, pvt: str | Corner, meas: dict[str, float], slew_s: float, related: str | None = None, k: int = 0
          ) -> dict[tuple[str, str], float]:
    """{(output pin, table name): value in s} of instance k of one deck (one related pin)."""
    c = corner_.resolve(pvt)
    h = c.header
    d = h.slew_derate
    related = related or arcs(cell)[0]
    if cell in COMB:
        spec = COMB[cell]
        _check_slew(cell, meas["slew_in_rise"], slew_s, "input rise transition", h)
        _check_slew(cell, meas["slew_in_fall"], slew_s, "input fall transition", h)
        a, b = ("fall", "rise") if spec.timing_sense == "negative_unate" else ("rise", "fall")
        out = {(spec.outpin, f"cell_{a}"): meas[f"delay_a_{k}"], (spec.outpin, f"{a}_transition"): meas[f"tran_a_{k}"] / d,
               (spec.outpin, f"cell_{b}"): meas[f"delay_b_{k}"], (spec.outpin, f"{b}_transition"): meas[f"tran_b_{k}"] / d}
    elif cell in FFS and related == FFS[cell].rst:
        out = clear_preset.parse_clear(FFS[cell], c, meas, slew_s, k)
    elif cell in FFS:
        spec = FFS[cell]
        _check_slew(cell, meas["slew_clk_rise"], slew_s, "CLK rise transition", h)
        _check_slew(cell, meas["slew_clk_rise2"], slew_s, "second CLK rise transition", h)
        out = {}
        for pin, pre in zip(outputs(spec), ("q", "qn")):
            out[(pin, "cell_rise")] = meas[f"{pre}_cell_rise_{k}"]
            out[(pin, "cell_fall")] = meas[f"{pre}_cell_fall_{k}"]
            out[(pin, "rise_transition")] = meas[f"{pre}_rise_transition_{k}"] / d
            out[(pin, "fall_transition")] = meas[f"{pre}_fall_transition_{k}"] / d
    else:
        raise CharError(f"no characterisation recipe for {cell}")
    for name, high in _levels(cell, related):
        _check_level(cell, f"{name}_{k} (PVT {c.name}, transition {slew_s:.4g} s)", meas[f"{name}_{k}"], high, c.vdd)
    for key, v in out.items():
        if not v > 0:
            raise CharError(f"{cell} {key}: measured {v} s is not positive")
    return out


@functools.cache
def settle_probe(cell: str, pvt: str, related: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """((smallest load F, settle s), (largest load F, settle s)): the longest time from the input's
    threshold crossing to the output within SETTLE_BAND of its rail, from probe runs at the smallest
    transition with a PROBE_WAIT_S wait. A probe output that does not settle in it raises CharError."""
    c = corner_.resolve(pvt)
    slews, loads = grid(c.name, cell)
    out = []
    for load in (loads[0], loads[-1]):
        d = deck(cell, c, slews[0], [load], related, settle_s=PROBE_WAIT_S)
        meas = ngspice.run_deck(d, paths.build_dir() / "char" / c.name / "settle" / f"{cell}_{related}_{load:.4g}", "probe")
        parse(cell, c, meas, slews[0], related, 0)
        times = [meas[f"{n}_0"] for n in _settles(cell, related)]
        if not all(0 < x < PROBE_WAIT_S for x in times):
            raise CharError(f"{cell} {related} (PVT {c.name}, load {load} F): probe settle times {times}")
        out.append((load, max(times)))
    return out[0], out[1]


def settle_time(cell: str, pvt: str, related: str, load_f: float) -> float:
    """SETTLE_FACTOR times the probe settle time, linear in the load between the two probe loads."""
    (c0, s0), (c1, s1) = settle_probe(cell, pvt, deck_key(cell, related))
    return SETTLE_FACTOR * (s0 + (s1 - s0) * (load_f - c0) / (c1 - c0))

