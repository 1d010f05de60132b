"""The clear and preset response of the D flip-flops (recipes.FFS): one deck per RESET_B transition from
templates/char_clear.sp, one instance per load (char_clear_load.sp, its optional block qn where the cell has
Q_N; Q and Q_N each carry the load, the tables' condition, deck_text.OTHER_OUTPUT): the RESET_B->Q clear arc
(cell_fall, fall_transition) and the RESET_B->Q_N preset arc (cell_rise, rise_transition), RESET_B falling
while Q is high. delay_tables.deck() and parse() hand a RESET_B arc here; the settle time and the settled-level
checks are delay_tables'.
"""
from __future__ import annotations

from pathlib import Path

from ribboncap.liberty import corner as corner_
from ribboncap.liberty.corner import Corner
from ribboncap.liberty.deck_text import (_check_slew, _common, _f, _ff_loads, _label, _thresholds, _tstep, _wait, fill,
                                         instances_text, ramp_full, tran_max_step)
from ribboncap.liberty.delay_grid import grid
from ribboncap.liberty.recipes import FFSpec


def clear_deck(spec: FFSpec, pvt: str | Corner, slew_s: float, loads: list[float], settle_s: float,
               netlist: Path | None = None, tmax_factor: float = 1.0, other: str = "same") -> str:
    """RESET_B->Q (clear) and RESET_B->Q_N (preset) on a RESET_B fall of the index's transition; other: the load
    on the output not measured (deck_text.OTHER_OUTPUT; "same", the tables' condition)."""
    c = corner_.resolve(pvt)
    h = c.header
    tf = ramp_full(slew_s, "fall", h)
    fast = ramp_full(min(grid(c.name, spec.cell)[0]), "rise", h)      # D, CLK and the RESET_B release
    wait = _wait(slew_s, "fall", h, settle_s)
    t_rst0, t_rst1 = 0.2e-9, 0.2e-9 + fast
    t_d0 = t_rst1 + 0.2e-9
    t_d1 = t_d0 + fast
    t_c0 = t_d1 + 0.5e-9
    t_c1 = t_c0 + fast
    t_rf0 = t_c1 + wait
    t_rf1 = t_rf0 + tf
    tstop = t_rf1 + wait
    vals = dict(_common(spec.cell, c, netlist), **_thresholds(c))
    vals.update({
        "tmax": _f(tran_max_step(tmax_factor)),
        "rstpin": spec.rst, "qpin": spec.q, "qnpin": spec.qn or "(none)", "ramp_fall": _f(tf), "ramp_fast": _f(fast),
        "wait": _f(wait), "label": _label(slew_s, loads, c),
        "t_rst0": _f(t_rst0), "t_rst1": _f(t_rst1), "t_d0": _f(t_d0), "t_d1": _f(t_d1),
        "t_c0": _f(t_c0), "t_c1": _f(t_c1), "t_rf0": _f(t_rf0), "t_rf1": _f(t_rf1), "tstop": _f(tstop),
        "t_end": _f(tstop - _tstep()),
    })
    vals["instances_text"] = instances_text(spec, other)
    vals["loads"] = _ff_loads(spec, "char_clear_load.sp", vals, loads, other)
    return fill("char_clear.sp", vals)


def parse_clear(spec: FFSpec, pvt: str | Corner, meas: dict[str, float], slew_s: float, k: int = 0
                ) -> dict[tuple[str, str], float]:
    """{(output pin, table name): s} of instance k of a clear deck: Q's cell_fall and fall_transition, and
    Q_N's cell_rise and rise_transition where the cell has Q_N. The RESET_B fall's transition must be the
    index's (CharError)."""
    h = corner_.resolve(pvt).header
    d = h.slew_derate
    _check_slew(spec.cell, meas["slew_rst_fall"], slew_s, "RESET_B fall transition", h)
    out = {(spec.q, "cell_fall"): meas[f"q_cell_fall_{k}"],
           (spec.q, "fall_transition"): meas[f"q_fall_transition_{k}"] / d}
    if spec.qn:
        out[(spec.qn, "cell_rise")] = meas[f"qn_cell_rise_{k}"]
        out[(spec.qn, "rise_transition")] = meas[f"qn_rise_transition_{k}"] / d
    return out
