"""Pin capacitances from charge integration (templates/char_qcap.sp): the charge delivered by the pin's
source over a full rising edge (rise_capacitance) and a full falling edge (fall_capacitance), divided by
the supply; capacitance is their mean. The other inputs are held at recipes.FFSpec.cap_states (a flop) or
the side level (a combinational cell), the outputs are open. The decks include the corner's netlist copy
(netlist.copy_for). pincap holds the independent AC measurement, which shares _cap_nodes and
held_sources.
"""
from __future__ import annotations

import functools
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.decks import ngspice
from ribboncap.inputs import paths
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import netlist as netlist_copy
from ribboncap.liberty.corner import Corner
from ribboncap.liberty.deck_text import SETTLE_S, _common, _f, _instance, _tstep, fill, ramp_full
from ribboncap.liberty.recipes import COMB, FFS, CharError, cells, input_pins, outputs, si

T_HOLD = 0.1e-9      # held inputs switch to their final level here


def _cap_nodes(cell: str, pin: str) -> tuple[dict[str, str], dict[str, tuple[float, float]], list[str]]:
    """Node names for a pin-capacitance deck: the pin, held inputs, open outputs."""
    if cell in COMB:
        spec = COMB[cell]
        inputs, outs = list(spec.inpins), [spec.outpin]
        held = {p: (spec.side_level, spec.side_level) for p in spec.inpins if p != pin}
    elif cell in FFS:
        spec = FFS[cell]
        inputs, outs = [spec.d, spec.clk, spec.rst], outputs(spec)
        if pin not in spec.cap_states:
            raise CharError(f"{cell}: no held state for pin {pin}")
        held = spec.cap_states[pin]
    else:
        raise CharError(f"no characterisation recipe for {cell}")
    if pin not in inputs:
        raise CharError(f"{cell}: {pin} is not an input")
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "pin"}
    for p in inputs:
        if p != pin:
            nodes[p] = f"h_{p.lower()}"
    for p in outs:
        nodes[p] = f"o_{p.lower()}"
    return nodes, held, outs


def held_sources(held: dict[str, tuple[float, float]], pvt: str | Corner, final_only: bool = False,
                 suffix: str = "") -> str:
    """Sources VH<suffix>_<pin> on nodes h_<pin><suffix> holding the other inputs (suffix: one set per
    instance where a deck holds several)."""
    v = corner_.resolve(pvt).vdd
    lines = []
    for p, (a, b) in sorted(held.items()):
        src, node = f"VH{suffix}_{p}", f"h_{p.lower()}{suffix}"
        if final_only:
            lines.append(f"{src} {node} 0 DC {_f(b * v)}")
        else:
            lines.append(f"{src} {node} 0 PWL(0 {_f(a * v)} {_f(T_HOLD)} {_f(a * v)} "
                         f"{_f(2 * T_HOLD)} {_f(b * v)})")
    return "\n".join(lines)


def qcap_deck(cell: str, pin: str, pvt: str | Corner, netlist: Path | None = None) -> str:
    c = corner_.resolve(pvt)
    nodes, held, _ = _cap_nodes(cell, pin)
    ramp = ramp_full(si("pincap_transition_ns"), "rise", c.header)
    t_r0 = 1e-9
    t_r1 = t_r0 + ramp
    t_f0 = t_r1 + SETTLE_S
    t_f1 = t_f0 + ramp
    tstop = t_f1 + SETTLE_S
    margin = 0.5e-9
    vals = dict(_common(cell, c, netlist))
    vals.update({"pin": pin, "ramp": _f(ramp), "t_hold": _f(2 * T_HOLD), "held_sources": held_sources(held, c),
                 "instance": _instance(cell, nodes),
                 "t_r0": _f(t_r0), "t_r1": _f(t_r1), "t_f0": _f(t_f0), "t_f1": _f(t_f1), "tstop": _f(tstop), "t_end": _f(tstop - _tstep()),
                 "w_r0": _f(t_r0 - margin), "w_r1": _f(t_f0 - margin), "w_f0": _f(t_f0 - margin), "w_f1": _f(tstop)})
    return fill("char_qcap.sp", vals)


def parse_qcap(meas: dict[str, float], vdd: float) -> tuple[float, float]:
    """(rise_capacitance, fall_capacitance) in F from the charge measures."""
    c_rise = -meas["q_rise"] / vdd
    c_fall = meas["q_fall"] / vdd
    for name, c in (("rise", c_rise), ("fall", c_fall)):
        if not c > 0:
            raise CharError(f"{name} capacitance {c} F is not positive")
    return c_rise, c_fall


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def pin_caps(pvt: str) -> dict[tuple[str, str], tuple[float, float]]:
    """{(cell, pin): (rise_capacitance F, fall_capacitance F)} by charge integration."""
    c = corner_.resolve(pvt)
    keys = [(cell, p) for cell in cells(pvt) for p in input_pins(cell)]
    nl = netlist_copy.copy_for(pvt)
    decks = {f"{cell}_{p}": qcap_deck(cell, p, c, nl) for cell, p in keys}
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "qcap")
    return {(cell, p): parse_qcap(res[f"{cell}_{p}"], c.vdd) for cell, p in keys}
