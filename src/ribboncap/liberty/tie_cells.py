"""Constant cells (recipes.TIES, [characterisation].tie_cells, sg13g2_tiehi): one output pin with its
function ("1" or "0") and no arc in the Liberty. tie_deck simulates the cell with the supplies ramping
up (templates/char_tie.sp), tie_levels reads each output level, check_ties compares the written function
with the simulated level.
"""
from __future__ import annotations

import functools
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.decks import ngspice
from ribboncap.inputs import liberty_io, paths
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import deck_text as dt
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import recipes
from ribboncap.liberty.libread import _unq

# A constant cell's output is read this long after the supply ramp ends.
TIE_READ_S = 20e-9


def tie_deck(cell: str, pvt: str | corner_.Corner) -> str:
    """A constant cell with the supplies ramping up, its output read TIE_READ_S after they reach the
    supply, loaded by the smallest load of the spine cells' grids (a tie cell drives an input pin)."""
    spec = recipes.TIES[cell]
    f = dt._f
    t_ramp = 0.5e-9
    t_read = t_ramp + TIE_READ_S
    c = corner_.resolve(pvt)
    vals = dict(dt._common(cell, c))
    vals.update({"outpin": spec.outpin, "load": f(min(dg.grid(c.name, x)[1][0] for x in recipes.cells(c.name))),
                 "instance": dt._instance(cell, {"VDD": "vdd", "VSS": "vss", spec.outpin: "out"}),
                 "t_ramp": f(t_ramp), "t_read": f(t_read), "tstop": f(t_read + 0.1e-9)})
    return dt.fill("char_tie.sp", vals)


@trace.cached()
@functools.cache
def tie_levels(pvt: str) -> dict[str, float]:
    """{constant cell: simulated output level in V}."""
    decks = {cell: tie_deck(cell, pvt) for cell in recipes.tie_cells(pvt)}
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "tie")
    return {cell: res[cell]["out_level"] for cell in decks}


def check_ties(pvt: str, lib_path: Path, levels: dict[str, float] | None = None) -> list[str]:
    """Each constant cell's written function ("1" / "0") against its simulated output level, and no
    input pin or timing arc written."""
    lib = liberty_io.parse_text(Path(lib_path).read_text())
    lv = levels if levels is not None else tie_levels(pvt)
    bad = []
    for cell in recipes.tie_cells(pvt):
        spec = recipes.TIES[cell]
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            bad.append(f"{cell}: {len(found)} groups in the Liberty (one expected)")
            continue
        pins = {_unq(pg.args[0]): pg for pg in found[0].get_groups("pin")}
        if set(pins) != {spec.outpin} or pins[spec.outpin].get_groups("timing"):
            bad.append(f"{cell}: pins {sorted(pins)} written, only {spec.outpin} with no arc expected")
            continue
        fn = _unq(pins[spec.outpin]["function"])
        sim = dt.rail_of(lv[cell], corner_.resolve(pvt).vdd)
        if sim is None or fn != str(sim):
            bad.append(f"{cell}/{spec.outpin}: function {fn} written, simulated level {lv[cell]:.4g} V")
    return bad

