"""Constraint arcs of the D flip-flops (recipes.FFS): which arcs (Arc, arcs_of: setup_rising and hold_rising on
D, recovery_rising and removal_rising on RESET_B, min_pulse_width on CLK and RESET_B, as the kit's Liberty lists
them for these cells), which of them the active sample characterises at a corner (sample_arcs), the kit's
constraint index of a corner (kit_index, index_grid: each kit interval cut into the geometric steps
interval_pieces gives, per axis) and the sign check's point (check_point), the criterion's text
(criterion_text) and the runs' counts per timing_type and category (RUNS, SECONDS, POINTS, benchmark_rows). The criterion and the
search are described in constraints' docstring.
"""
from __future__ import annotations

import functools
import threading
from collections import Counter
from dataclasses import dataclass

from ribboncap.inputs import config, kit, liberty_io
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import recipes

TIMING_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
MPW_VARIABLES = ("constrained_pin_transition",)


_lock = threading.Lock()
# What the constraint characterisation ran, per (timing_type, category): CATEGORIES are the table's grid searches,
# the reference runs (the constrained edge settled far away, one per related transition), the direct gates'
# searches (gate, fixed and sampled points, both criteria, the step-convergence reruns) and the sign check's runs.
CATEGORIES = ("grid search", "reference", "direct", "sign check")
RUNS: Counter = Counter()       # ngspice runs
SECONDS: Counter = Counter()    # their summed wall time (s)
POINTS: Counter = Counter()     # points searched (grid and direct: one search each; reference: one per run; sign
                                # check: one check point of an arc)


def count_point(timing_type: str, category: str) -> None:
    if category not in CATEGORIES:
        raise ConstraintError(f"unknown run category {category}")
    with _lock:
        POINTS[(timing_type, category)] += 1


def count_run(timing_type: str, category: str, seconds: float) -> None:
    if category not in CATEGORIES:
        raise ConstraintError(f"unknown run category {category}")
    with _lock:
        RUNS[(timing_type, category)] += 1
        SECONDS[(timing_type, category)] += seconds


class ConstraintError(RuntimeError):
    pass


def settings() -> dict:
    return config.study()["characterisation"]["constraints"]


def criterion_text() -> str:
    s = settings()
    return (f"Constraint criterion (push-out, written): the least offset of the constrained edge from the related "
            f"edge (input thresholds, in the safe direction) at which the flop takes the right value with its "
            f"output delay at most {1 + float(s['pushout_fraction']):g} x its delay with the constrained edge "
            f"settled {float(s['settled_ns']):g} ns plus both ramps away; removal: the output stays within "
            f"{float(s['glitch_fraction']):g} of the supply from its held rail; min_pulse_width: at least the "
            f"full-swing pulse. Search: a bracket of a failing and a passing offset at most "
            f"{float(s['resolution_ps']) / 2:g} ps wide, the value where CLK->Q minus its limit crosses 0 in it; removal: halvings to "
            f"{float(s['removal_resolution_ps']):g} ps, the last passing offset; plain capture (reported only): "
            f"halvings to {float(s['capture_resolution_ps']):g} ps. Output load: the smallest load of the "
            f"cell's delay grid; transient maximum step {float(s['tran_max_step_ps']):g} ps with .option "
            f"{s['tran_options']}. The flop holds the opposite value before each measured edge, whose ramps start "
            f"{float(s['prep_step_ns']):g} ns after the last edge that set it.")


# ----------------------------------------------------------------------------- arcs
@dataclass(frozen=True)
class Arc:
    timing_type: str       # Liberty timing_type
    table: str             # rise_constraint / fall_constraint
    pin: str               # constrained pin (the pin group the arc is written in)
    related: str           # related pin

    @property
    def name(self) -> str:
        return f"{self.pin}/{self.timing_type}/{self.table}"

    @property
    def one_axis(self) -> bool:
        return self.timing_type == "min_pulse_width"


def arcs_of(cell: str) -> list[Arc]:
    """Every constraint arc of a flip-flop, as the kit's Liberty lists them for the dfrbp cells."""
    if cell not in recipes.FFS:
        raise ConstraintError(f"no constraint recipe for {cell}")
    s = recipes.FFS[cell]
    return [Arc("setup_rising", "rise_constraint", s.d, s.clk), Arc("setup_rising", "fall_constraint", s.d, s.clk),
            Arc("hold_rising", "rise_constraint", s.d, s.clk), Arc("hold_rising", "fall_constraint", s.d, s.clk),
            Arc("recovery_rising", "rise_constraint", s.rst, s.clk),
            Arc("removal_rising", "rise_constraint", s.rst, s.clk),
            Arc("min_pulse_width", "rise_constraint", s.clk, s.clk),
            Arc("min_pulse_width", "fall_constraint", s.clk, s.clk),
            Arc("min_pulse_width", "fall_constraint", s.rst, s.rst)]


def sample_arcs(pvt: str) -> dict[str, list[Arc]]:
    """{cell: arcs} the active sample (recipes.sample_name) characterises at a corner."""
    if recipes.sample_name() == "all":
        return {c: arcs_of(c) for c in recipes.cells(pvt) if c in recipes.FFS}
    smp = config.study()["characterisation"]["samples"][recipes.sample_name()]["constraints"]
    if pvt not in smp:
        return {}
    per = smp[pvt]
    bad = [t for t in per["timing_types"] if t not in TIMING_TYPES]
    if bad:
        raise ConstraintError(f"unknown timing_type in the sample: {bad}")
    out = {}
    for c in per["cells"]:
        if c not in recipes.cells(pvt):
            raise ConstraintError(f"{c}: constraint sample cell is not characterised at {pvt}")
        out[c] = [a for a in arcs_of(c) if a.timing_type in per["timing_types"]]
    return out


# ----------------------------------------------------------------------------- grid
def index_from(lib, template: str, variables: tuple[str, ...], h: liberty_io.Header) -> list[list[float]]:
    """The index (s) of a constraint lu_table_template of a parsed Liberty, one list per variable."""
    found = lib.get_groups("lu_table_template", template)
    if len(found) != 1:
        raise ConstraintError(f"lu_table_template {template}: {len(found)} groups (one expected)")
    g = found[0]
    got = tuple(str(g[f"variable_{k + 1}"]) for k in range(len(variables)))
    if got != variables or g[f"variable_{len(variables) + 1}"] is not None:
        raise ConstraintError(f"lu_table_template {template}: variables {got}, expected {variables}")
    out = []
    for k in range(len(variables)):
        try:
            vals = [float(v) * h.time_s for v in g.get_array(f"index_{k + 1}")[0]]
        except (TypeError, ValueError, IndexError, AttributeError) as e:
            raise ConstraintError(f"lu_table_template {template}: index_{k + 1} not read ({e})") from None
        out.append(dg.check_index(f"{template} index_{k + 1}", vals))
    return out


@functools.cache
def kit_index(pvt: str, one_axis: bool) -> tuple[tuple[float, ...], ...]:
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    s = settings()
    name, var = (s["mpw_template"], MPW_VARIABLES) if one_axis else (s["template"], CONSTRAINT_VARIABLES)
    return tuple(tuple(x) for x in index_from(lib, name, var, corner_.resolve(pvt).header))


def grid_rule() -> tuple[tuple[int, ...], tuple[int, ...]]:
    """The geometric steps each kit interval is cut into, per axis ((index_1's), (index_2's)), from config
    [characterisation.constraints] interval_pieces; a one-axis table takes index_1's."""
    p = settings()["interval_pieces"]
    if len(p) != 2 or any(not row or any(int(n) < 1 for n in row) for row in p):
        raise ConstraintError(f"interval_pieces {p}: one list of counts of at least 1 per axis expected")
    return tuple(int(n) for n in p[0]), tuple(int(n) for n in p[1])


def refine_pieces(vals: list[float], pieces: tuple[int, ...]) -> list[float]:
    """The index with its k-th interval cut into pieces[k] geometric steps (the index's own points stay points)."""
    if len(pieces) != len(vals) - 1:
        raise ConstraintError(f"{len(pieces)} piece counts for an index of {len(vals) - 1} intervals")
    out: list[float] = []
    for k, n in enumerate(pieces):
        out += dg.refine(vals[k:k + 2], n)[:-1]
    return out + [vals[-1]]


def index_grid(pvt: str, arc: Arc) -> tuple[list[float], list[float] | None]:
    """(constrained transitions s, related transitions s or None for one axis): the kit's constraint
    index with each interval cut into the geometric steps interval_pieces gives for its axis (history in
    config)."""
    p1, p2 = grid_rule()
    idx = kit_index(pvt, arc.one_axis)
    i1 = refine_pieces(list(idx[0]), p1)
    return (i1, None) if arc.one_axis else (i1, refine_pieces(list(idx[1]), p2))


def check_point(pvt: str, arc: Arc) -> tuple[float, float | None]:
    """The grid point of the sign check: the smallest transitions of both axes."""
    i1, i2 = index_grid(pvt, arc)
    return (i1[0], None if i2 is None else i2[0])



def benchmark_rows() -> list[tuple[str, str, int, int, float]]:
    """(timing_type, category, points, ngspice runs, summed ngspice wall time s) of this process so far, for
    every pair with a run."""
    with _lock:
        return [(t, c, POINTS[(t, c)], RUNS[(t, c)], SECONDS[(t, c)]) for t in TIMING_TYPES for c in CATEGORIES
                if RUNS[(t, c)]]
