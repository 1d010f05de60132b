"""The Liberty build: a corner's measured tables, pin capacitances and constraint tables put together as a
liberty_writer.Library (build_library: no tool run) and written (liberty_file; candidate_file with the named
misses; write_sample, a few cells of it). The measurements come from table_walk.tables,
pin_capacitance.pin_caps and constraint_tables.tables.

The cells' declared behaviour (timing_sense, timing_type, function, ff group) is written here and checked
against simulated responses by responses.check_responses(). Misses: liberty_file(pvt) leaves out the
constraint arcs config [characterisation.constraint_misses] names; candidate_file(pvt) holds them too, for
the gates (constraint_check) to measure. Constant cells (recipes.TIES) get one output pin with their
function and no arc.
"""
from __future__ import annotations

import dataclasses
import functools
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.inputs import paths
from ribboncap.liberty import constraint_arcs, constraint_tables, corner as corner_, liberty_writer
from ribboncap.liberty import deck_text, pin_capacitance, table_walk
from ribboncap.liberty.delay_grid import grid
from ribboncap.liberty.liberty_writer import Cell, Library, Pin, Table, Timing, greatest
from ribboncap.liberty.recipes import (COMB, FF_FUNCTIONS, FFS, TIES, CharError, cells, constraint_key, corners,
                                       input_pins, lib_name, named_misses, outputs, sample_name, tie_cells)


def constraint_timings(ctabs: dict, pin: str) -> list[Timing]:
    """Timing groups of one input pin from {(pin, timing_type, related, table name): Table}: one group
    per (timing_type, related pin), no timing_sense, in the order the arcs come."""
    groups: dict[tuple[str, str], dict[str, Table]] = {}
    for (p, ttype, rel, name), tab in ctabs.items():
        if p == pin:
            groups.setdefault((ttype, rel), {})[name] = tab
    return [Timing(rel, None, ttype, tabs_) for (ttype, rel), tabs_ in groups.items()]


def build_library(pvt: str | corner_.Corner, tabs: dict, caps: dict, ctabs: dict | None = None,
                  comments: tuple[str, ...] = ()) -> Library:
    """The Library of a corner from measured tables, pin capacitances and constraint tables
    ({cell: {(pin, timing_type, related, table name): Table}}) (no tool run)."""
    c = corner_.resolve(pvt)
    ctabs = ctabs or {}
    out_cells = []
    for cell in cells(c.name):
        slews, loads = grid(c.name, cell)
        pins = []
        for ip in input_pins(cell):
            cr, cf = caps[(cell, ip)]
            pins.append(Pin(ip, "input", clock=(cell in FFS and ip == FFS[cell].clk),
                            capacitance=(cr + cf) / 2, rise_capacitance=cr, fall_capacitance=cf,
                            max_transition=greatest(slews), timings=constraint_timings(ctabs.get(cell, {}), ip)))
        t = tabs[cell]
        if cell in COMB:
            spec = COMB[cell]
            outs = {spec.outpin: (spec.function, [
                Timing(ip, spec.timing_sense, "combinational",
                       {n: t[(o, r, n)] for (o, r, n) in t if r == ip}) for ip in spec.inpins])}
            ff = None
        else:
            spec = FFS[cell]
            outs = {}
            for op in outputs(spec):
                timings = [Timing(spec.clk, "non_unate", "rising_edge",
                                  {n: t[(o, r, n)] for (o, r, n) in t if o == op and r == spec.clk})]
                # RESET_B low clears: Q falls as RESET_B falls (clear, positive_unate), Q_N rises (preset)
                kind = ("clear", "positive_unate") if op == spec.q else ("preset", "negative_unate")
                timings.append(Timing(spec.rst, kind[1], kind[0],
                                      {n: t[(o, r, n)] for (o, r, n) in t if o == op and r == spec.rst}))
                outs[op] = (FF_FUNCTIONS[op], timings)
            ff = spec.ff
        for op, (fn, timings) in outs.items():
            pins.append(Pin(op, "output", function=fn, max_capacitance=greatest(loads), timings=timings))
        out_cells.append(Cell(cell, pins, ff=ff))
    for cell in tie_cells(c.name):
        spec = TIES[cell]
        out_cells.append(Cell(cell, [Pin(spec.outpin, "output", function=str(spec.level))]))
    return Library(lib_name(c.name), c.header, c.vdd, c.temp_c, out_cells, comments=list(comments))


def constraint_tables_of(pvt: str, omit_named: bool) -> dict:
    """{cell: {(pin, timing_type, related, table name): Table}} of the sample's constraint arcs; with
    omit_named, without the arcs config [characterisation.constraint_misses] names."""
    named = named_misses() if omit_named else {}
    out: dict = {}
    for cell, per in constraint_tables.tables(pvt).items():
        for arc, tab in per.items():
            if constraint_key(cell, arc, pvt) not in named:
                out.setdefault(cell, {})[(arc.pin, arc.timing_type, arc.related, arc.table)] = tab
    return out


def comments(pvt: str) -> tuple[str, ...]:
    named = [k for k in named_misses() if k.endswith(f"@{pvt}")]
    return (f"ribboncap: characterised with the project's own ngspice runs at PVT {pvt} (sample "
            f"{sample_name()}).", deck_text.OTHER_OUTPUT_TEXT, constraint_arcs.criterion_text(),
            "Constraint arcs left out (they miss a gate; the unmet list gives their error): "
            + (", ".join(named) if named else "none") + ".")


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def library(pvt: str, omit_named: bool = True) -> Library:
    """Characterise every configured cell at a corner (grid decks, pin-capacitance decks and the
    sample's constraint arcs); with omit_named, the arcs config names as misses are left out."""
    return build_library(pvt, table_walk.tables(pvt), pin_capacitance.pin_caps(pvt),
                         constraint_tables_of(pvt, omit_named), comments(pvt))


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def liberty_file(pvt: str) -> Path:
    """Characterise and write build/liberty/ribboncap_spine_<pvt>.lib (the named misses left out);
    returns its path."""
    if pvt not in corners():
        raise CharError(f"PVT corner {pvt} not in config [pvt]")
    return liberty_writer.write(library(pvt), paths.build_dir() / "liberty" / f"{lib_name(pvt)}.lib")


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def candidate_file(pvt: str) -> Path:
    """Every arc measured, the named misses included: build/liberty/candidates/<lib>.lib. The gates judge
    each constraint arc on it, so that a named miss's error is measured too; nothing else reads it."""
    if pvt not in corners():
        raise CharError(f"PVT corner {pvt} not in config [pvt]")
    return liberty_writer.write(library(pvt, omit_named=False),
                                paths.build_dir() / "liberty" / "candidates" / f"{lib_name(pvt)}.lib")


def write_sample(pvt: str, cells_: list[str], dest: Path) -> Path:
    """A small sample of a corner's written Liberty (library(pvt), the named misses left out) holding only
    the given cells. The main job writes config [characterisation.committed_sample] this way from its own
    characterisation (liberty_stage.write_committed_sample), the source of tests/cases' committed copy."""
    lib = library(pvt)
    missing = [c for c in cells_ if c not in [x.name for x in lib.cells]]
    if missing:
        raise CharError(f"cells {missing} are not characterised at {pvt} in the sample {sample_name()}")
    sub = dataclasses.replace(lib, cells=[c for c in lib.cells if c.name in cells_],
                              comments=list(lib.comments) + [f"A sample of {lib.name}: cells {', '.join(cells_)} only."])
    return liberty_writer.write(sub, Path(dest))
