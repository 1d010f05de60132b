"""Characterisation of the spine's cells with the project's own ngspice runs, at every PVT corner of
config [pvt] (typ, slow, fast): one module per procedure, each taking a corner.Corner (model section from
kit.mos_lib_line, supply and temperature from config pvt.<name>, thresholds, slew derate and units from
liberty_io.kit_header) and the cell's recipe:

- recipes: the cells (COMB, FFS, TIES), the active sample (use_sample, cells, tie_cells), arcs and names;
- corner: a config [pvt] name resolved once into a Corner;
- delay_grid: the grid of a cell's delay tables (the kit's index refined) and the direct gate's points;
- delay_tables: the delay and transition decks (combinational and CLK->Q), their measures and settle probe;
- clear_preset: the RESET_B clear (Q) and preset (Q_N) decks and measures;
- pin_capacitance: pin capacitances by charge integration (pincap: the independent AC check);
- tie_cells: the constant cells' decks and check;
- constraint_arcs, constraint_decks, constraint_search, constraint_tables: the constraint arcs
  (constraints: their criterion and search);
- deck_text: the text every deck builder shares (templates with optional blocks, common values);
- table_walk: the delay grid's points run in a pool into tables;
- liberty_build: tables, pin capacitances and constraint tables into a Library, and its files.

This module gathers their names for the package's callers (characterise.<name> as before the split); it
holds no procedure of its own besides header() and _vdd(), which read a resolved Corner.
"""
from __future__ import annotations

from ribboncap.inputs import kit, paths  # noqa: F401  (callers reach characterise.kit and characterise.paths)
from ribboncap.liberty import corner as corner_
from ribboncap.liberty.clear_preset import clear_deck, parse_clear
from ribboncap.liberty.corner import Corner, resolve
from ribboncap.liberty.deck_text import (SETTLE_BAND, SETTLE_S, TEMPLATES, _check_level, _check_slew, _common, _f,
                                         _ff_instance, _ff_loads, _instance, _label, _thresholds, _tstep, _wait,
                                         comb_nodes, fill, rail_of, ramp_full, template)
from ribboncap.liberty.delay_grid import (GRID_VARIABLES, TABLE_NAMES, cell_midpoints, check_index, direct_points,
                                          gate_cells, grid, grid_from, kit_cell_index, kit_grid, midpoint, refine,
                                          grid_rule, midpoint_cells, midpoint_points, pieces, refine_to_ratio)
from ribboncap.liberty.delay_tables import (PROBE_WAIT_S, SETTLE_FACTOR, _levels, _settles, comb_deck, deck, ff_deck,
                                            parse, settle_probe, settle_time)
from ribboncap.liberty.liberty_build import (build_library, candidate_file, comments, constraint_timings,
                                             library, liberty_file, write_sample)
from ribboncap.liberty.pin_capacitance import T_HOLD, _cap_nodes, held_sources, parse_qcap, pin_caps, qcap_deck
from ribboncap.liberty.recipes import (COMB, FF_FUNCTIONS, FFS, LIB_PREFIX, TIES, CharError, CombSpec, FFSpec,
                                       TieSpec, arcs, cells, constraint_key, corners, deck_arcs, deck_key,
                                       input_pins, lib_name, named_misses, outputs, sample_cells, sample_name,
                                       settings, si, tie_cells, use_sample)
from ribboncap.liberty.table_walk import _groups, run_points, tables


def header(pvt: str | Corner):
    """The kit Liberty header of a corner (its resolved Corner's)."""
    return corner_.resolve(pvt).header


def _vdd(pvt: str | Corner) -> float:
    """The supply of a corner (its resolved Corner's), V."""
    return corner_.resolve(pvt).vdd
