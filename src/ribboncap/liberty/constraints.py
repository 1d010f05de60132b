"""Constraint arcs of the D flip-flops (recipes.FFS) with the project's own ngspice runs:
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
with edges of the smallest index transition, prep_step_ns apart; the earlier measured ramp starts prep_step_ns after
the last of them (t_prep), and the run ends settle_ns after the last measured ramp.

Search. Unseeded (a table's first point): a bracket [lo, hi] whose ends are run first: hi must pass and lo fail
(an end that does not becomes the other end of a bracket twice as wide, at most bracket_expansions times; then the
search raises: no default). Then, by criterion:
- push-out (written): halvings until the flop takes the value at both ends, then Brent's method
  (scipy.optimize.brentq, at most root_iterations runs) on the gap, CLK->Q minus its limit, a continuous
  function of x, to resolution_ps / 2. Where the flop stops taking the value before its delay reaches the
  limit, halvings to resolution_ps and the last passing x.
- removal: the output stays in its band or flips (no continuous function to follow): halvings until the
  bracket is at most removal_resolution_ps wide; the last passing x (the boundary lies within that below it).
- capture (reported beside the written one): halvings to capture_resolution_ps; the last passing x.
Seeded (every other point of a table, from the values its earlier points found: seed_for; the direct gate's
searches, from the written table there): push-out by constraint_search.certify (a Newton step from the seed's run
with the gap's slope where a neighbouring search ended, then inverse-quadratic or secant steps, until a failing and
a passing run lie at most resolution_ps / 2 apart; min_pulse_width never below the full-swing pulse), removal by
constraint_search.step_out (steps out from the seed until the verdict flips, then halvings). Either way the boundary
lies within resolution_ps / 2 of the push-out value, and two searches of one point from different starts agree
within resolution_ps (tested). A seed changes the run count, never the bracket a value must end on. One ngspice run
per step, one folder per search; a table's searches run in one pool job (search_table), tables in a thread pool.
ngspice can stop with "Timestep too small" near a capture boundary (tool-facts): such a run is rerun
with the maximum step times timestep_retry_factor, at most timestep_retries times; then it raises.

Grid: the kit Liberty's constraint index of the corner (lu_table_template `template`: index_1
constrained_pin_transition, index_2 related_pin_transition; `mpw_template`: index_1 only), each interval
cut into the geometric steps config interval_pieces gives for it (per axis; constraint_arcs.refine_pieces), and a
min_pulse_width table's floor_points added. Only the index is read from the kit.

Counts: points, runs and ngspice seconds per timing_type and category (grid search, reference, direct, sign check:
constraint_arcs.POINTS, RUNS, SECONDS) for the report's benchmark figures and the printed runs per point.

The code lies in constraint_arcs (the arcs, the kit's index, the criterion's text, the run counts),
constraint_decks (scenario, deck, one run, the criteria), constraint_search (one value's search) and
constraint_tables (a table's grid and points, the walk over it, the direct searches); this module gathers
their names for the package's callers (constraints.<name> as before the split).
"""
from __future__ import annotations

from ribboncap.liberty.constraint_arcs import (Arc, CONSTRAINT_VARIABLES, ConstraintError, MPW_VARIABLES, grid_rule,
                                               RUNS, SECONDS, TIMING_TYPES, arcs_of, benchmark_rows,
                                               check_point, criterion_text, index_from, index_grid,
                                               kit_index, sample_arcs, settings)  # noqa: F401
from ribboncap.liberty.constraint_decks import (END_MARK_S, OFFSET_ABS_TOL_S, OFFSET_REL_TOL, Outcome,
                                                Scenario, _Wave, _cross, captures, deck, expected, gap,
                                                limit_gap, offset_text, offset_tolerance, outcome_from,
                                                passes, pulse_floor, run_one, scenario)  # noqa: F401
from ribboncap.liberty.constraint_search import (Search, _folder, _netlist, _reference, _search, bisect,
                                                 reference, root, run_searches, search)  # noqa: F401
from ribboncap.liberty.constraint_tables import (direct, fixed_points, floor_points, gate_points, grid,
                                                 grid_points, midpoint_points, search_table, seed_for,
                                                 table_value, tables)  # noqa: F401
