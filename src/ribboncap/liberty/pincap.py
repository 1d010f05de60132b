"""A second, independent pin-capacitance measurement: the AC input admittance, per PVT corner.

For each input pin, ngspice runs a small-signal AC analysis (templates/char_ac.sp, one instance per
bias from char_ac_bias.sp; a combinational cell's biases in one deck, a flip-flop's one per deck) at
[characterisation].ac_bias_points DC bias levels from 0 to the supply, with the other inputs held at
the levels the charge-integration deck ends with (recipes.FFSpec.cap_states) and the outputs
open; the flip-flop's outputs get a .nodeset to the cleared state (Q low, and Q_N high where the cell
has it). At each bias
C(V) = Im(Y)/omega, with Y the small-signal current into the pin per volt at ac_freq_hz. The pin's
capacitance is the mean of C(V) over the bias range (trapezoid rule): the charge a quasi-static full
swing would deliver divided by the swing, including the output's DC response through the gate-drain
capacitances. It shares no measurement with pin_capacitance.pin_caps (transient charge integration).

compare() judges the charge-integration values (rise_capacitance, fall_capacitance, capacitance) of
every pin against it with gates.worst_gate at accuracy.independent_check_max_rel (no absolute term).
"""
from __future__ import annotations

import functools
import math

import numpy as np

from ribboncap.acceptance import gates, trace
from ribboncap.decks import ngspice
from ribboncap.inputs import config, paths
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import deck_text as dt
from ribboncap.liberty import pin_capacitance, recipes


class PinCapError(RuntimeError):
    pass


def biases(pvt: str) -> list[float]:
    n = int(recipes.settings()["ac_bias_points"])
    if n < 3:
        raise PinCapError("ac_bias_points must be at least 3")
    return [float(v) for v in np.linspace(0.0, corner_.resolve(pvt).vdd, n)]


def ac_deck(cell: str, pin: str, bias: list[float], pvt: str | corner_.Corner) -> str:
    """One AC deck with one instance per DC bias of the pin (templates char_ac.sp, char_ac_bias.sp)."""
    c = corner_.resolve(pvt)
    freq = float(recipes.settings()["ac_freq_hz"])
    vals = dict(dt._common(cell, c))
    vals.update({"pin": pin, "freq": dt._f(freq), "f_lo": dt._f(freq / 2), "f_hi": dt._f(freq * 3 / 2),
                 "biases": ", ".join(dt._f(b) for b in bias)})
    blocks = []
    for k, b in enumerate(bias):
        nodes, held, _ = pin_capacitance._cap_nodes(cell, pin)
        nodes = {p: f"{n}{k}" if n not in ("vdd", "vss") else n for p, n in nodes.items()}
        hs = pin_capacitance.held_sources(held, c, final_only=True, suffix=str(k))
        nodeset = ""
        if cell in recipes.FFS:
            s = recipes.FFS[cell]
            nodeset = f".nodeset v({nodes[s.q]})=0" + (f" v({nodes[s.qn]})={dt._f(c.vdd)}" if s.qn else "")
        blocks.append(dt.fill("char_ac_bias.sp", dict(vals, k=k, bias=dt._f(b), held_sources=hs,
                                                     instance=dt._instance(cell, nodes), nodeset=nodeset)))
    vals["blocks"] = "".join(blocks).rstrip("\n")
    return dt.fill("char_ac.sp", vals)


def bias_groups(cell: str, n: int) -> list[list[int]]:
    """Bias indexes per deck: a combinational cell's biases all in one deck (its run time is mostly
    ngspice's start), a flip-flop's one per deck (its run time grows with the instance count)."""
    return [list(range(n))] if cell in recipes.COMB else [[k] for k in range(n)]


def cap_from_admittance(i_imag: float, freq: float) -> float:
    """C from the imaginary part of the VIN branch current (current into the pin is -I(VIN))."""
    return -i_imag / (2 * math.pi * freq)


def mean_over_bias(vs: list[float], cs: list[float]) -> float:
    if len(vs) != len(cs) or len(vs) < 2:
        raise PinCapError("bias and capacitance lists differ or are too short")
    span = vs[-1] - vs[0]
    if span <= 0:
        raise PinCapError("bias range is empty")
    return float(np.trapezoid(cs, vs)) / span


@trace.cached()
@functools.cache
def ac_caps(pvt: str) -> dict[tuple[str, str], float]:
    """{(cell, pin): C in F} from the AC admittance averaged over the bias range."""
    freq = float(recipes.settings()["ac_freq_hz"])
    corner = corner_.resolve(pvt)
    vs = biases(corner.name)
    keys = [(c, p) for c in recipes.cells(pvt) for p in recipes.input_pins(c)]
    decks, where = {}, {}
    for c, p in keys:
        for g, ks in enumerate(bias_groups(c, len(vs))):
            name = f"{c}_{p}_{g:03d}"
            decks[name] = ac_deck(c, p, [vs[k] for k in ks], corner)
            for j, k in enumerate(ks):
                where[(c, p, k)] = (name, j)
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "ac")
    out = {}
    for c, p in keys:
        cs = []
        for k in range(len(vs)):
            name, j = where[(c, p, k)]
            cs.append(cap_from_admittance(res[name][f"i_imag_{j}"], freq))
        if any(not (x > 0) for x in cs):
            raise PinCapError(f"{c}/{p}: non-positive capacitance at some bias: {cs}")
        out[(c, p)] = mean_over_bias(vs, cs)
    return out


def items_from(charge: dict[tuple[str, str], tuple[float, float]], ac: dict[tuple[str, str], float]
               ) -> dict[str, tuple[float, float]]:
    """{item: (charge-integration value, AC value)} for rise, fall and mean of every pin."""
    if set(charge) != set(ac):
        raise PinCapError(f"pins differ: {sorted(set(charge) ^ set(ac))}")
    items = {}
    for key in sorted(charge):
        cr, cf = charge[key]
        name = "/".join(key)
        items[f"{name}/rise_capacitance"] = (cr, ac[key])
        items[f"{name}/fall_capacitance"] = (cf, ac[key])
        items[f"{name}/capacitance"] = ((cr + cf) / 2, ac[key])
    return items


def compare(pvt: str, charge=None, ac=None) -> gates.Verdict:
    items = items_from(charge if charge is not None else pin_capacitance.pin_caps(pvt), ac if ac is not None else ac_caps(pvt))
    return gates.worst_gate(f"check.pincap_independent.{pvt}", items, config.accuracy("independent_check_max_rel"), 0.0)
