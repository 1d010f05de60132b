"""Characterisation of the spine's cells with the project's own ngspice runs, at every PVT corner of
config [pvt] (typ, slow, fast): MOS section from kit.mos_lib_line(pvt), supply and temperature from
config pvt.<name>, thresholds, slew derate and units from liberty_io.kit_header(pvt).

Grid: built on the kit Liberty's own delay-table index of the corner and cell at hand, read with
liberty-parser at run time (kit_grid(pvt, cell)); only the index is read, no table value. The kit's
delay tables of a cell name the lu_table_template [characterisation].grid_template (index_1 input
transition, index_2 load); a table that gives its own index_1 or index_2 overrides the template's (the
kit's sg13g2_buf_4 tables give an index_2 four times the template's). All of a cell's kit delay tables
must share one index and name that template. grid(pvt, cell) cuts each interval of both axes into
[characterisation].index_subdivisions geometric steps, so that every kit point is also a point of
ours (the kit comparison is made at the kit's points).

- Combinational cells (sg13g2_inv_1 A->Y, sg13g2_buf_4 A->X, and sg13g2_nand2_1 A->Y and B->Y from
  [characterisation].extra_cells, which Yosys' abc needs as a third cell class): one deck per arc and
  input transition (templates/char_comb.sp) holding one instance per load (templates/char_comb_load.sp),
  all driven by the same input source; the arc's input rises then falls, the other inputs are held at
  the non-controlling level; cell_rise, cell_fall, rise_transition and fall_transition come from the
  two output edges.
- The D flip-flops (FFS: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, the last without Q_N): one deck
  per CLK transition from templates/char_ff.sp, one instance per load (char_ff_load.sp, or
  char_ff_load_qn.sp where the cell has Q_N, Q and Q_N carrying the same load): CLK->Q (and CLK->Q_N)
  rising_edge arcs; and one per RESET_B transition from templates/char_clear.sp (char_clear_load*.sp):
  the RESET_B->Q clear arc (cell_fall, fall_transition) and the RESET_B->Q_N preset arc (cell_rise,
  rise_transition), RESET_B falling while Q is high. Their constraint arcs (setup_rising, hold_rising,
  recovery_rising, removal_rising, min_pulse_width) come from ribboncap.liberty.constraints.
- Netlist: the grid, pin-capacitance and constraint decks include the corner's netlist copy
  (ribboncap.liberty.netlist.copy_for); the direct and response decks include the kit's file where it lies.
- Samples: use_sample("all") (the main job) characterises every cell of [characterisation].cells at every
  corner; "ci" (the default, the tests) the cells and constraint arcs config [characterisation.samples.ci]
  names per corner.
- Misses: liberty_file(pvt) leaves out the constraint arcs config [characterisation.constraint_misses] names;
  candidate_file(pvt) holds them too, for the gates (ribboncap.liberty.constraint_check) to measure.
- Constant cells ([characterisation].tie_cells, sg13g2_tiehi): one output pin with its function ("1")
  and no arc; libcompare.check_responses() compares the function with the simulated output level.
- Pin capacitances from charge integration (templates/char_qcap.sp): charge delivered by the pin's
  source over a full rising edge (rise_capacitance) and a full falling edge (fall_capacitance),
  divided by the supply; capacitance is their mean.

An input ramp is linear with full-swing time = index * slew_derate / (upper - lower threshold), so its
measured lower-to-upper transition equals index * slew_derate; every deck measures it and a mismatch
raises CharError.

Stop time and settling: after each measured input ramp ends, the deck waits settle_time(cell, pvt,
related, load) before the next event (or the stop time); the ramp itself is computed from the index. settle_time comes from two probe runs of the same deck
at the smallest transition, at the smallest and the largest load, with a PROBE_WAIT_S wait: the
longest time from the input's threshold crossing to the output within SETTLE_BAND of its rail, taken
linear in the load between the two and multiplied by SETTLE_FACTOR; a deck of several loads takes
that of its largest. Every deck reads
each output's level just before the next event and at the end; one that is not within SETTLE_BAND of
its rail raises CharError.

The cells' declared behaviour (timing_sense, timing_type, function, ff group) is written here and
checked against simulated responses by libcompare.check_responses().
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from ribboncap.acceptance import trace
from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, liberty_io, paths
from ribboncap.liberty import netlist as netlist_copy
from ribboncap.liberty.liberty_writer import FF, Cell, Library, Pin, Table, Timing, greatest

TEMPLATES = Path(__file__).parent / "templates"
LIB_PREFIX = "ribboncap_spine_"
# Settling time of the pin-capacitance and response decks after an edge (s); those decks read their
# levels and fail when a level is off its rail.
SETTLE_S = 2.5e-9
# Probe run of the settle time: wait after each ramp, band (fraction of the supply) around a rail
# that counts as settled, and the factor on the longest probe settle time.
PROBE_WAIT_S = 12e-9
SETTLE_BAND = 0.02
SETTLE_FACTOR = 1.25
# Unit of the config keys, by key suffix.
_KEY_UNIT = {"_ns": 1e-9, "_pf": 1e-12}
# Variables of the grid template (Liberty's names): index_1 and index_2.
GRID_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class CombSpec:
    cell: str
    inpins: tuple[str, ...]  # one arc per input pin
    outpin: str
    timing_sense: str        # declared; checked against the simulated response
    function: str            # declared; checked against the simulated truth table
    side_level: int = 1      # level (0/1) of the other inputs while one input's arc is measured


@dataclass(frozen=True)
class FFSpec:
    cell: str
    clk: str
    d: str
    rst: str
    q: str
    qn: str | None           # None: the cell has no Q_N (sg13g2_dfrbpq_1)
    ff: FF
    # held input levels (fraction of the supply: before, after the hold time) while a pin's
    # capacitance is measured: D and CLK in the cleared state, CLK low while D moves.
    cap_states: dict = field(default_factory=dict)


COMB = {
    "sg13g2_inv_1": CombSpec("sg13g2_inv_1", ("A",), "Y", "negative_unate", "!A"),
    "sg13g2_buf_4": CombSpec("sg13g2_buf_4", ("A",), "X", "positive_unate", "A"),
    # Yosys' abc needs a library of three or more cell classes: a two-input cell besides inv_1 and buf_4
    "sg13g2_nand2_1": CombSpec("sg13g2_nand2_1", ("A", "B"), "Y", "negative_unate", "!(A&B)", side_level=1),
}
_FF_CAP_STATES = {"D": {"CLK": (0, 0), "RESET_B": (0, 1)},
                  "CLK": {"D": (0, 0), "RESET_B": (0, 1)},
                  "RESET_B": {"D": (0, 0), "CLK": (0, 0)}}


def _dff(cell: str, qn: str | None) -> FFSpec:
    """A rising-edge D flip-flop with an active-low clear (the kit's dfrbp family)."""
    return FFSpec(cell, "CLK", "D", "RESET_B", "Q", qn,
                  FF("IQ", "IQN", next_state="D", clocked_on="CLK", clear="!RESET_B"), cap_states=_FF_CAP_STATES)


FFS = {
    "sg13g2_dfrbp_1": _dff("sg13g2_dfrbp_1", "Q_N"),
    "sg13g2_dfrbp_2": _dff("sg13g2_dfrbp_2", "Q_N"),
    "sg13g2_dfrbpq_1": _dff("sg13g2_dfrbpq_1", None),
}
FF_FUNCTIONS = {"Q": "IQ", "Q_N": "IQN"}


@dataclass(frozen=True)
class TieSpec:
    cell: str
    outpin: str
    level: int               # declared constant (function "1" or "0"); checked against a simulated level


# Constant cells: no input and no timing arc; written with their function so that OpenSTA and Yosys
# read a design that ties a pin through them (the spine ties RESET_B high through sg13g2_tiehi).
TIES = {"sg13g2_tiehi": TieSpec("sg13g2_tiehi", "L_HI", 1)}


# ----------------------------------------------------------------------------- configuration
def settings() -> dict:
    return config.study()["characterisation"]


def corners() -> list[str]:
    """Every PVT corner of config [pvt], in the file's order."""
    names = list(config.study()["pvt"])
    if not names:
        raise CharError("config [pvt] has no corner")
    return names


def lib_name(pvt: str) -> str:
    return f"{LIB_PREFIX}{pvt}"


def header(pvt: str) -> liberty_io.Header:
    return liberty_io.kit_header(pvt)


def si(key: str) -> list[float] | float:
    """A [characterisation] value in SI units, by the unit suffix of its key (_ns, _pf)."""
    for suffix, scale in _KEY_UNIT.items():
        if key.endswith(suffix):
            v = settings()[key]
            return [float(x) * scale for x in v] if isinstance(v, list) else float(v) * scale
    raise CharError(f"[characterisation] {key}: no unit suffix")


def check_index(name: str, vals: list[float]) -> list[float]:
    if len(vals) < 2 or any(not math.isfinite(v) for v in vals) or any(b <= a for a, b in zip(vals, vals[1:])):
        raise CharError(f"{name} must be finite and increasing with 2 or more points: {vals}")
    return vals


def grid_from(lib, template: str, h: liberty_io.Header) -> tuple[list[float], list[float]]:
    """(input transitions s, loads F) from a parsed Liberty's lu_table_template `template`."""
    found = lib.get_groups("lu_table_template", template)
    if len(found) != 1:
        raise CharError(f"lu_table_template {template}: {len(found)} groups in the Liberty (one expected)")
    g = found[0]
    got = (str(g["variable_1"]), str(g["variable_2"]))
    if got != GRID_VARIABLES:
        raise CharError(f"lu_table_template {template}: variables {got}, expected {GRID_VARIABLES}")
    try:
        i1 = [float(v) * h.time_s for v in g.get_array("index_1")[0]]
        i2 = [float(v) * h.cap_f for v in g.get_array("index_2")[0]]
    except (TypeError, ValueError, IndexError, AttributeError) as e:
        raise CharError(f"lu_table_template {template}: index not read ({e})") from None
    return check_index(f"{template} index_1", i1), check_index(f"{template} index_2", i2)


TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_cell_index(lib, cell: str, template: str, h: liberty_io.Header) -> tuple[list[float], list[float]]:
    """The index (s, F) of a cell's delay tables in a parsed Liberty: each table's own index_1 /
    index_2 where it gives one, the template's where it does not. Tables that differ, a table on
    another template, or a cell with no delay table raise CharError."""
    found = lib.get_groups("cell", cell)
    if len(found) != 1:
        raise CharError(f"cell {cell}: {len(found)} groups in the kit Liberty (one expected)")
    base = grid_from(lib, template, h)
    seen = set()
    for pg in found[0].get_groups("pin"):
        for tg in pg.get_groups("timing"):
            for name in TABLE_NAMES:
                for g in tg.get_groups(name):
                    if [str(a).strip('"') for a in g.args] != [template]:
                        raise CharError(f"{cell} {name}: template {g.args}, expected {template}")
                    idx = []
                    for key, unit, dflt in (("index_1", h.time_s, base[0]), ("index_2", h.cap_f, base[1])):
                        if g[key] is None:
                            idx.append(tuple(dflt))
                        else:
                            idx.append(tuple(check_index(f"{cell} {name} {key}",
                                                         [float(v) * unit for v in g.get_array(key)[0]])))
                    seen.add(tuple(idx))
    if len(seen) != 1:
        raise CharError(f"cell {cell}: {len(seen)} different delay-table indexes in the kit Liberty (one expected)")
    i1, i2 = seen.pop()
    return list(i1), list(i2)


@functools.cache
def kit_grid(pvt: str, cell: str) -> tuple[list[float], list[float]]:
    """(input transitions in s, loads in F): the index of the kit's delay tables of this cell and corner."""
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    return kit_cell_index(lib, cell, settings()["grid_template"], header(pvt))


def refine(vals: list[float], n: int) -> list[float]:
    """The index with each interval [a, b] cut into n geometric steps: a * (b / a) ** (k / n)."""
    if n < 1:
        raise CharError(f"refinement {n} < 1")
    check_index("index to refine", vals)
    out = []
    for a, b in zip(vals, vals[1:]):
        out += [a * (b / a) ** (k / n) for k in range(n)]
    return out + [vals[-1]]


@functools.cache
def grid(pvt: str, cell: str) -> tuple[list[float], list[float]]:
    """(input transitions in s, loads in F) of the project's tables: the kit's index of this cell and
    corner, each interval of both axes cut into [characterisation].index_subdivisions geometric steps
    (the kit's own points stay grid points)."""
    slews, loads = kit_grid(pvt, cell)
    n = int(settings()["index_subdivisions"])
    return refine(slews, n), refine(loads, n)


def midpoint(a: float, b: float) -> float:
    """Geometric midpoint of an interval."""
    return math.sqrt(a * b)


def cell_midpoints(slews: list[float], loads: list[float]) -> dict[tuple[int, int], tuple[float, float]]:
    """{(i, j): geometric midpoint of grid cell [slews i, i+1] x [loads j, j+1]}."""
    return {(i, j): (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def gate_cells(slews: list[float], loads: list[float]) -> list[tuple[int, int]]:
    """The two grid cells of the direct gate: the first interval of both axes and the last of both."""
    return [(0, 0), (len(slews) - 2, len(loads) - 2)]


def direct_points(pvt: str, cell: str) -> list[tuple[float, float]]:
    """Off-grid (input transition s, load F) points of the direct gate, from the index alone."""
    slews, loads = grid(pvt, cell)
    mids = cell_midpoints(slews, loads)
    return [mids[c] for c in gate_cells(slews, loads)]


def sample_cells_from(slews: list[float], loads: list[float], n: int, seed: int) -> list[tuple[int, int]]:
    """A fixed-seed random sample (numpy default_rng) of n grid cells other than the gate's two."""
    gate = set(gate_cells(slews, loads))
    cands = [c for c in sorted(cell_midpoints(slews, loads)) if c not in gate]
    if not 0 < n <= len(cands):
        raise CharError(f"sample of {n} cells out of {len(cands)}")
    pick = np.random.default_rng(seed).choice(len(cands), size=n, replace=False)
    return sorted(cands[int(k)] for k in pick)


def sample_points(pvt: str, cell: str) -> list[tuple[float, float]]:
    slews, loads = grid(pvt, cell)
    mids = cell_midpoints(slews, loads)
    cells_ = sample_cells_from(slews, loads, int(settings()["sample_cells"]), int(settings()["sample_seed"]))
    return [mids[c] for c in cells_]


# The sample being characterised: "ci" (config [characterisation.samples.ci]: the cells of each corner
# named there) or "all" (every cell of [characterisation].cells at every corner). The main job sets
# "all" (use_sample) before anything is characterised; tests keep "ci".
_SAMPLE = ["ci"]


def use_sample(name: str) -> None:
    if name != "all" and name not in settings().get("samples", {}):
        raise CharError(f"no characterisation sample {name!r} (config [characterisation.samples])")
    _SAMPLE[0] = name


def sample_name() -> str:
    return _SAMPLE[0]


def sample_cells(pvt: str) -> list[str]:
    """The cells of [characterisation].cells that the active sample characterises at this corner."""
    names = list(settings()["cells"])
    if sample_name() == "all":
        return names
    per = settings()["samples"][sample_name()]["cells"]
    if pvt not in per:
        raise CharError(f"[characterisation.samples.{sample_name()}.cells] names no cell list for {pvt}")
    bad = [c for c in per[pvt] if c not in names]
    if bad:
        raise CharError(f"sample cells {bad} are not in [characterisation].cells")
    return [c for c in names if c in per[pvt]]


def cells(pvt: str = "typ") -> list[str]:
    names = sample_cells(pvt) + list(settings().get("extra_cells", []))
    for c in names:
        kit.check_cell(c, pvt)
        if c not in COMB and c not in FFS:
            raise CharError(f"no characterisation recipe for {c}")
    return names


def tie_cells(pvt: str = "typ") -> list[str]:
    """The constant cells of [characterisation].tie_cells, checked against the kit."""
    names = list(settings().get("tie_cells", []))
    for c in names:
        kit.check_cell(c, pvt)
        if c not in TIES:
            raise CharError(f"no constant-cell recipe for {c}")
    return names


# ----------------------------------------------------------------------------- deck building functions
def _vdd(pvt: str) -> float:
    return float(config.pvt(pvt)["vdd_v"])


def ramp_full(slew_s: float, edge: str, h: liberty_io.Header) -> float:
    """Full-swing time of a linear ramp whose lower-to-upper transition is slew_s * slew_derate."""
    lo, hi = (h.slew_lower_rise, h.slew_upper_rise) if edge == "rise" else (h.slew_lower_fall, h.slew_upper_fall)
    return slew_s * h.slew_derate / (hi - lo)


def _instance(cell: str, nodes: dict[str, str]) -> str:
    pins = kit.subckt_pins(cell)
    missing = [p for p in pins if p not in nodes]
    if missing:
        raise CharError(f"{cell}: no node for pins {missing}")
    return " ".join(nodes[p] for p in pins)


def _common(cell: str, pvt: str, netlist: Path | None = None) -> dict:
    """Values every deck template shares. netlist: the cell netlist the deck includes; the kit's file
    where it lies unless given (the characterisation passes its copy, netlist.copy_for)."""
    p = config.pvt(pvt)
    trace.touch(f"pvt.{pvt}")
    trace.touch(f"liberty.{cell}")
    h = header(pvt)
    nl = netlist if netlist is not None else kit.kit_file("cell_netlist")
    return {"cell": cell, "mos_lib": kit.mos_lib_line(pvt), "cell_netlist": str(nl),
            "temp_c": f"{float(p['temp_c']):g}", "vdd": f"{_vdd(pvt):g}",
            "tstep": f"{float(settings()['tran_step_ps']) * 1e-12:g}",
            "slew_lo_pct": f"{h.slew_lower_rise * 100:g}", "slew_hi_pct": f"{h.slew_upper_rise * 100:g}"}


def _thresholds(pvt: str) -> dict:
    h, v = header(pvt), _vdd(pvt)
    return {"in_slew_lo_r": f"{h.slew_lower_rise * v:.6g}", "in_slew_hi_r": f"{h.slew_upper_rise * v:.6g}",
            "in_slew_lo_f": f"{h.slew_lower_fall * v:.6g}", "in_slew_hi_f": f"{h.slew_upper_fall * v:.6g}",
            "out_slew_lo_r": f"{h.slew_lower_rise * v:.6g}", "out_slew_hi_r": f"{h.slew_upper_rise * v:.6g}",
            "out_slew_lo_f": f"{h.slew_lower_fall * v:.6g}", "out_slew_hi_f": f"{h.slew_upper_fall * v:.6g}",
            "vin_rise": f"{h.input_rise * v:.6g}", "vin_fall": f"{h.input_fall * v:.6g}",
            "vout_rise": f"{h.output_rise * v:.6g}", "vout_fall": f"{h.output_fall * v:.6g}",
            "settle_hi": f"{(1 - SETTLE_BAND) * v:.6g}", "settle_lo": f"{SETTLE_BAND * v:.6g}"}


def template(name: str) -> Template:
    path = TEMPLATES / name
    if not path.is_file():
        raise CharError(f"template missing: {path}")
    return Template(path.read_text())


def fill(name: str, values: dict) -> str:
    return template(name).substitute(values)


def _tstep() -> float:
    return float(settings()["tran_step_ps"]) * 1e-12


def _f(x: float) -> str:
    """A number as written into a deck: 12 significant digits, so that an edge time near 20 ns is placed to
    0.01 fs (6 digits placed it to 0.1 ps)."""
    return f"{x:.12g}"


def _label(slew_s: float, loads: list[float], pvt: str) -> str:
    return f"PVT {pvt}, transition {_f(slew_s)} s, loads {', '.join(_f(c) for c in loads)} F"


def comb_nodes(spec: CombSpec, inpin: str, pvt: str, side_level: int | None = None, out: str = "out"
               ) -> tuple[dict[str, str], str]:
    """Node map of a combinational deck (arc input -> in, output -> out, other inputs -> h_<pin>)
    and the source lines holding the other inputs."""
    if inpin not in spec.inpins:
        raise CharError(f"{spec.cell}: {inpin} is not an input")
    lvl = spec.side_level if side_level is None else side_level
    nodes = {inpin: "in", spec.outpin: out, "VDD": "vdd", "VSS": "vss"}
    lines = []
    for p in spec.inpins:
        if p != inpin:
            nodes[p] = f"h_{p.lower()}"
            lines.append(f"VH_{p} h_{p.lower()} 0 DC {_f(lvl * _vdd(pvt))}")
    return nodes, "\n".join(lines)


def _wait(slew_s: float, edge: str, h: liberty_io.Header, settle_s: float) -> float:
    """Time after a measured ramp ends before the next event: the settle time. The settle time counts
    from the input's threshold crossing, which lies inside the ramp, so the output also has the rest of
    the ramp; each deck's level measures check that it settled."""
    return settle_s


def comb_deck(spec: CombSpec, pvt: str, slew_s: float, loads: list[float], settle_s: float,
              inpin: str | None = None, netlist: Path | None = None) -> str:
    h = header(pvt)
    v = _vdd(pvt)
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
    th = _thresholds(pvt)

    def tr_vals(edge):
        if edge == "rise":
            return _f(h.slew_lower_rise * v), _f(h.slew_upper_rise * v)
        return _f(h.slew_upper_fall * v), _f(h.slew_lower_fall * v)

    a_trig, a_targ = tr_vals(edge_a)
    b_trig, b_targ = tr_vals(edge_b)
    inpin = inpin or spec.inpins[0]
    _, side = comb_nodes(spec, inpin, pvt)
    vals = dict(_common(spec.cell, pvt, netlist), **th)
    vals.update({
        "inpin": inpin, "outpin": spec.outpin, "timing_sense": spec.timing_sense, "side_sources": side,
        "label": _label(slew_s, loads, pvt), "wait": _f(_wait(slew_s, "rise", h, settle_s)),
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
    for k, c in enumerate(loads):
        nodes, _ = comb_nodes(spec, inpin, pvt, out=f"out{k}")
        blocks.append(fill("char_comb_load.sp", dict(vals, k=k, load=_f(c), instance=_instance(spec.cell, nodes))))
    vals["loads"] = "".join(blocks).rstrip("\n")
    return fill("char_comb.sp", vals)


def outputs(spec: FFSpec) -> list[str]:
    """The flop's output pins: Q, and Q_N where the cell has it."""
    return [spec.q] + ([spec.qn] if spec.qn else [])


def _ff_instance(spec: FFSpec, k: int) -> str:
    nodes = {spec.q: f"q{k}", spec.clk: "clk", spec.d: "d", spec.rst: "rst", "VDD": "vdd", "VSS": "vss"}
    if spec.qn:
        nodes[spec.qn] = f"qn{k}"
    return _instance(spec.cell, nodes)


def _ff_loads(spec: FFSpec, template_name: str, vals: dict, loads: list[float]) -> str:
    """The per-load blocks of a flop deck: Q's (template_name), then Q_N's (<template>_qn.sp) where the
    cell has Q_N."""
    qn_name = template_name.replace(".sp", "_qn.sp")
    blocks = []
    for k, c in enumerate(loads):
        v = dict(vals, k=k, load=_f(c), instance=_ff_instance(spec, k))
        blocks.append(fill(template_name, v) + (fill(qn_name, v) if spec.qn else ""))
    return "".join(blocks).rstrip("\n")


def ff_deck(spec: FFSpec, pvt: str, slew_s: float, loads: list[float], settle_s: float,
            netlist: Path | None = None) -> str:
    """CLK->Q/Q_N on two CLK rises of the index's transition."""
    h = header(pvt)
    tr = ramp_full(slew_s, "rise", h)
    fast = ramp_full(min(grid(pvt, spec.cell)[0]), "rise", h)      # D and RESET_B edges, the CLK fall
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
    vals = dict(_common(spec.cell, pvt, netlist), **_thresholds(pvt))
    vals.update({
        "clkpin": spec.clk, "outpins": "/".join(outputs(spec)), "label": _label(slew_s, loads, pvt),
        "ramp_rise": _f(tr), "ramp_fast": _f(fast), "wait": _f(wait),
        "t_rst0": _f(t_rst0), "t_rst1": _f(t_rst1), "t_d0": _f(t_d0), "t_d1": _f(t_d1),
        "t_d2": _f(t_d2), "t_d3": _f(t_d3), "t_c1r0": _f(t_c1r0), "t_c1r1": _f(t_c1r1),
        "t_c1f0": _f(t_c1f0), "t_c1f1": _f(t_c1f1), "t_c2r0": _f(t_c2r0), "t_c2r1": _f(t_c2r1),
        "tstop": _f(tstop), "t_end": _f(tstop - _tstep()),
    })
    vals["loads"] = _ff_loads(spec, "char_ff_load.sp", vals, loads)
    return fill("char_ff.sp", vals)


def clear_deck(spec: FFSpec, pvt: str, slew_s: float, loads: list[float], settle_s: float,
               netlist: Path | None = None) -> str:
    """RESET_B->Q (clear) and RESET_B->Q_N (preset) on a RESET_B fall of the index's transition."""
    h = header(pvt)
    tf = ramp_full(slew_s, "fall", h)
    fast = ramp_full(min(grid(pvt, spec.cell)[0]), "rise", h)      # D, CLK and the RESET_B release
    wait = _wait(slew_s, "fall", h, settle_s)
    t_rst0, t_rst1 = 0.2e-9, 0.2e-9 + fast
    t_d0 = t_rst1 + 0.2e-9
    t_d1 = t_d0 + fast
    t_c0 = t_d1 + 0.5e-9
    t_c1 = t_c0 + fast
    t_rf0 = t_c1 + wait
    t_rf1 = t_rf0 + tf
    tstop = t_rf1 + wait
    vals = dict(_common(spec.cell, pvt, netlist), **_thresholds(pvt))
    vals.update({
        "rstpin": spec.rst, "qpin": spec.q, "qnpin": spec.qn or "(none)", "ramp_fall": _f(tf), "ramp_fast": _f(fast),
        "wait": _f(wait), "label": _label(slew_s, loads, pvt),
        "t_rst0": _f(t_rst0), "t_rst1": _f(t_rst1), "t_d0": _f(t_d0), "t_d1": _f(t_d1),
        "t_c0": _f(t_c0), "t_c1": _f(t_c1), "t_rf0": _f(t_rf0), "t_rf1": _f(t_rf1), "tstop": _f(tstop),
        "t_end": _f(tstop - _tstep()),
    })
    vals["loads"] = _ff_loads(spec, "char_clear_load.sp", vals, loads)
    return fill("char_clear.sp", vals)


def arcs(cell: str) -> list[str]:
    """Related pins of a cell's arcs."""
    if cell in COMB:
        return list(COMB[cell].inpins)
    if cell in FFS:
        return [FFS[cell].clk, FFS[cell].rst]
    raise CharError(f"no characterisation recipe for {cell}")


def deck_arcs(cell: str) -> dict[str, list[str]]:
    """{deck key: related pins measured by that deck}: one deck per related pin (a flip-flop: CLK,
    and RESET_B). A deck that measured several would be listed here; a RESET_B fall after further CLK
    rises in the CLK deck stopped ngspice (timestep too small) at two typ points, so they stay apart."""
    if cell in COMB:
        return {ip: [ip] for ip in COMB[cell].inpins}
    if cell in FFS:
        return {FFS[cell].clk: [FFS[cell].clk], FFS[cell].rst: [FFS[cell].rst]}
    raise CharError(f"no characterisation recipe for {cell}")


def deck_key(cell: str, related: str) -> str:
    for key, rels in deck_arcs(cell).items():
        if related in rels:
            return key
    raise CharError(f"{cell}: no arc from {related}")


def deck(cell: str, pvt: str, slew_s: float, loads: list[float], related: str | None = None,
         settle_s: float | None = None, netlist: Path | None = None) -> str:
    """The deck of one arc at one input transition with one instance per load. settle_s defaults to
    settle_time(cell, pvt, related, largest load) (the probe runs once per cell, corner and arc)."""
    if cell not in COMB and cell not in FFS:
        raise CharError(f"no characterisation recipe for {cell}")
    related = deck_key(cell, related or arcs(cell)[0])
    if settle_s is None:
        settle_s = settle_time(cell, pvt, related, greatest(loads))
    if cell in COMB:
        return comb_deck(COMB[cell], pvt, slew_s, loads, settle_s, related, netlist)
    if related == FFS[cell].rst:
        return clear_deck(FFS[cell], pvt, slew_s, loads, settle_s, netlist)
    return ff_deck(FFS[cell], pvt, slew_s, loads, settle_s, netlist)


def _check_slew(cell: str, measured: float, slew_s: float, what: str, h: liberty_io.Header) -> None:
    want = slew_s * h.slew_derate
    if abs(measured - want) > 1e-3 * want:
        raise CharError(f"{cell}: measured {what} {measured:.4g} s is not the index {want:.4g} s")


def rail_of(level_v: float, vdd: float) -> int | None:
    """1 or 0 where a level lies within SETTLE_BAND of the supply or of ground, else None."""
    if abs(level_v - vdd) <= SETTLE_BAND * vdd:
        return 1
    if abs(level_v) <= SETTLE_BAND * vdd:
        return 0
    return None


def _check_level(cell: str, what: str, level_v: float, high: bool, vdd: float) -> None:
    if rail_of(level_v, vdd) != int(high):
        raise CharError(f"{cell}: {what} is {level_v:.4g} V, not within {SETTLE_BAND:g} of the supply of "
                        f"{'the supply' if high else 'ground'}: the output did not settle before the next event")


def _levels(cell: str, related: str, pvt: str) -> list[tuple[str, bool]]:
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


def parse(cell: str, pvt: str, meas: dict[str, float], slew_s: float, related: str | None = None, k: int = 0
          ) -> dict[tuple[str, str], float]:
    """{(output pin, table name): value in s} of instance k of one deck (one related pin)."""
    h = header(pvt)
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
        spec = FFS[cell]
        _check_slew(cell, meas["slew_rst_fall"], slew_s, "RESET_B fall transition", h)
        out = {(spec.q, "cell_fall"): meas[f"q_cell_fall_{k}"],
               (spec.q, "fall_transition"): meas[f"q_fall_transition_{k}"] / d}
        if spec.qn:
            out[(spec.qn, "cell_rise")] = meas[f"qn_cell_rise_{k}"]
            out[(spec.qn, "rise_transition")] = meas[f"qn_rise_transition_{k}"] / d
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
    for name, high in _levels(cell, related, pvt):
        _check_level(cell, f"{name}_{k} (PVT {pvt}, transition {slew_s:.4g} s)", meas[f"{name}_{k}"], high, _vdd(pvt))
    for key, v in out.items():
        if not v > 0:
            raise CharError(f"{cell} {key}: measured {v} s is not positive")
    return out


@functools.cache
def settle_probe(cell: str, pvt: str, related: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """((smallest load F, settle s), (largest load F, settle s)): the longest time from the input's
    threshold crossing to the output within SETTLE_BAND of its rail, from probe runs at the smallest
    transition with a PROBE_WAIT_S wait. A probe output that does not settle in it raises CharError."""
    slews, loads = grid(pvt, cell)
    out = []
    for c in (loads[0], loads[-1]):
        d = deck(cell, pvt, slews[0], [c], related, settle_s=PROBE_WAIT_S)
        meas = ngspice.run_deck(d, paths.build_dir() / "char" / pvt / "settle" / f"{cell}_{related}_{c:.4g}", "probe")
        parse(cell, pvt, meas, slews[0], related, 0)
        times = [meas[f"{n}_0"] for n in _settles(cell, related)]
        if not all(0 < x < PROBE_WAIT_S for x in times):
            raise CharError(f"{cell} {related} (PVT {pvt}, load {c} F): probe settle times {times}")
        out.append((c, max(times)))
    return out[0], out[1]


def settle_time(cell: str, pvt: str, related: str, load_f: float) -> float:
    """SETTLE_FACTOR times the probe settle time, linear in the load between the two probe loads."""
    (c0, s0), (c1, s1) = settle_probe(cell, pvt, deck_key(cell, related))
    return SETTLE_FACTOR * (s0 + (s1 - s0) * (load_f - c0) / (c1 - c0))


def _groups(cell: str, points: list[tuple[float, float]]) -> list[tuple[float, list[float]]]:
    """Decks of a point set: combinational cells one deck per input transition with all its loads,
    flip-flops one deck per point (their run time grows with the instance count; separate decks
    run in parallel)."""
    if cell in COMB:
        by: dict[float, list[float]] = {}
        for s, c in points:
            by.setdefault(s, []).append(c)
        return [(s, cs) for s, cs in by.items()]
    return [(s, [c]) for s, c in points]


def run_points(cell: str, pvt: str, points: list[tuple[float, float]], folder: str,
               netlist: Path | None = None) -> dict[tuple[float, float], dict]:
    """Run every arc at every (input transition s, load F) point under build/char/<pvt>/<folder>/.
    netlist: the cell netlist the decks include (default the kit's file where it lies).

    Returns {point: {(output pin, related pin, table name): s}}."""
    if len(set(points)) != len(points):
        raise CharError(f"{cell}: repeated points")
    groups = _groups(cell, points)
    decks = {f"{cell}_{key}_{g:02d}": deck(cell, pvt, s, cs, related=key, netlist=netlist)
             for key in deck_arcs(cell) for g, (s, cs) in enumerate(groups)}
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / folder)
    out: dict = {pt: {} for pt in points}
    for key, rels in deck_arcs(cell).items():
        for g, (s, cs) in enumerate(groups):
            for k, c in enumerate(cs):
                for rel in rels:
                    for (op, name), v in parse(cell, pvt, res[f"{cell}_{key}_{g:02d}"], s, rel, k).items():
                        out[(s, c)][(op, rel, name)] = v
    return out


# ----------------------------------------------------------------------------- pin capacitance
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


def input_pins(cell: str) -> list[str]:
    if cell in COMB:
        return list(COMB[cell].inpins)
    if cell in FFS:
        s = FFS[cell]
        return [s.d, s.clk, s.rst]
    raise CharError(f"no characterisation recipe for {cell}")


T_HOLD = 0.1e-9      # held inputs switch to their final level here


def held_sources(held: dict[str, tuple[float, float]], pvt: str, final_only: bool = False,
                 suffix: str = "") -> str:
    """Sources VH<suffix>_<pin> on nodes h_<pin><suffix> holding the other inputs (suffix: one set per
    instance where a deck holds several)."""
    v = _vdd(pvt)
    lines = []
    for p, (a, b) in sorted(held.items()):
        src, node = f"VH{suffix}_{p}", f"h_{p.lower()}{suffix}"
        if final_only:
            lines.append(f"{src} {node} 0 DC {_f(b * v)}")
        else:
            lines.append(f"{src} {node} 0 PWL(0 {_f(a * v)} {_f(T_HOLD)} {_f(a * v)} "
                         f"{_f(2 * T_HOLD)} {_f(b * v)})")
    return "\n".join(lines)


def qcap_deck(cell: str, pin: str, pvt: str, netlist: Path | None = None) -> str:
    nodes, held, _ = _cap_nodes(cell, pin)
    ramp = ramp_full(si("pincap_transition_ns"), "rise", header(pvt))
    t_r0 = 1e-9
    t_r1 = t_r0 + ramp
    t_f0 = t_r1 + SETTLE_S
    t_f1 = t_f0 + ramp
    tstop = t_f1 + SETTLE_S
    margin = 0.5e-9
    vals = dict(_common(cell, pvt, netlist))
    vals.update({"pin": pin, "ramp": _f(ramp), "t_hold": _f(2 * T_HOLD), "held_sources": held_sources(held, pvt),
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
    keys = [(c, p) for c in cells(pvt) for p in input_pins(c)]
    nl = netlist_copy.copy_for(pvt)
    decks = {f"{c}_{p}": qcap_deck(c, p, pvt, nl) for c, p in keys}
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "qcap")
    return {(c, p): parse_qcap(res[f"{c}_{p}"], _vdd(pvt)) for c, p in keys}


# ----------------------------------------------------------------------------- tables and Library
@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)],
              lambda pvt: ["ci.sample"] if sample_name() == "ci" else [])
@functools.cache
def tables(pvt: str) -> dict[str, dict[tuple[str, str, str], Table]]:
    """{cell: {(output pin, related pin, table name): Table}} over the cell's grid at the corner."""
    out = {}
    for cell in cells(pvt):
        slews, loads = grid(pvt, cell)
        points = [(s, c) for s in slews for c in loads]
        res = run_points(cell, pvt, points, "grid", netlist_copy.copy_for(pvt))
        keys = sorted(next(iter(res.values())))
        out[cell] = {k: Table(list(slews), list(loads), [[res[(s, c)][k] for c in loads] for s in slews])
                     for k in keys}
    return out


def constraint_timings(ctabs: dict, pin: str) -> list[Timing]:
    """Timing groups of one input pin from {(pin, timing_type, related, table name): Table}: one group
    per (timing_type, related pin), no timing_sense, in the order the arcs come."""
    groups: dict[tuple[str, str], dict[str, Table]] = {}
    for (p, ttype, rel, name), tab in ctabs.items():
        if p == pin:
            groups.setdefault((ttype, rel), {})[name] = tab
    return [Timing(rel, None, ttype, tabs_) for (ttype, rel), tabs_ in groups.items()]


def build_library(pvt: str, tabs: dict, caps: dict, ctabs: dict | None = None,
                  comments: tuple[str, ...] = ()) -> Library:
    """The Library of a corner from measured tables, pin capacitances and constraint tables
    ({cell: {(pin, timing_type, related, table name): Table}}) (no tool run)."""
    p = config.pvt(pvt)
    ctabs = ctabs or {}
    out_cells = []
    for cell in cells(pvt):
        slews, loads = grid(pvt, cell)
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
    for cell in tie_cells(pvt):
        spec = TIES[cell]
        out_cells.append(Cell(cell, [Pin(spec.outpin, "output", function=str(spec.level))]))
    return Library(lib_name(pvt), header(pvt), float(p["vdd_v"]), float(p["temp_c"]), out_cells,
                   comments=list(comments))


def constraint_key(cell: str, arc, pvt: str) -> str:
    """The name of a constraint arc at a corner, as config [characterisation.constraint_misses] names it."""
    return f"{cell}/{arc.name}@{pvt}"


def named_misses() -> dict[str, str]:
    """{arc key: reason} of config [characterisation.constraint_misses]."""
    return dict(settings().get("constraint_misses", {}))


def constraint_tables(pvt: str, omit_named: bool) -> dict:
    """{cell: {(pin, timing_type, related, table name): Table}} of the sample's constraint arcs; with
    omit_named, without the arcs config [characterisation.constraint_misses] names."""
    from ribboncap.liberty import constraints
    named = named_misses() if omit_named else {}
    out: dict = {}
    for cell, per in constraints.tables(pvt).items():
        for arc, tab in per.items():
            if constraint_key(cell, arc, pvt) not in named:
                out.setdefault(cell, {})[(arc.pin, arc.timing_type, arc.related, arc.table)] = tab
    return out


def comments(pvt: str) -> tuple[str, ...]:
    from ribboncap.liberty import constraints
    named = [k for k in named_misses() if k.endswith(f"@{pvt}")]
    return (f"ribboncap: characterised with the project's own ngspice runs at PVT {pvt} (sample "
            f"{sample_name()}).", constraints.criterion_text(),
            "Constraint arcs left out (they miss a gate; the unmet list gives their error): "
            + (", ".join(named) if named else "none") + ".")


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def library(pvt: str, omit_named: bool = True) -> Library:
    """Characterise every configured cell at a corner (grid decks, pin-capacitance decks and the
    sample's constraint arcs); with omit_named, the arcs config names as misses are left out."""
    return build_library(pvt, tables(pvt), pin_caps(pvt), constraint_tables(pvt, omit_named), comments(pvt))


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def liberty_file(pvt: str) -> Path:
    """Characterise and write build/liberty/ribboncap_spine_<pvt>.lib (the named misses left out);
    returns its path."""
    if pvt not in corners():
        raise CharError(f"PVT corner {pvt} not in config [pvt]")
    from ribboncap.liberty import liberty_writer
    return liberty_writer.write(library(pvt), paths.build_dir() / "liberty" / f"{lib_name(pvt)}.lib")


@trace.cached("pvt.{pvt}", lambda pvt, *_, **__: [f"liberty.{c}" for c in cells(pvt)])
@functools.cache
def candidate_file(pvt: str) -> Path:
    """Every arc measured, the named misses included: build/liberty/candidates/<lib>.lib. The gates judge
    each constraint arc on it, so that a named miss's error is measured too; nothing else reads it."""
    if pvt not in corners():
        raise CharError(f"PVT corner {pvt} not in config [pvt]")
    from ribboncap.liberty import liberty_writer
    return liberty_writer.write(library(pvt, omit_named=False),
                                paths.build_dir() / "liberty" / "candidates" / f"{lib_name(pvt)}.lib")


def write_sample(pvt: str, cells_: list[str], dest: Path) -> Path:
    """A small sample of a corner's written Liberty (library(pvt), the named misses left out) holding only
    the given cells. The main job writes config [characterisation.committed_sample] this way from its own
    characterisation (liberty_stage.write_committed_sample), the source of tests/cases' committed copy."""
    import dataclasses
    from ribboncap.liberty import liberty_writer
    lib = library(pvt)
    missing = [c for c in cells_ if c not in [x.name for x in lib.cells]]
    if missing:
        raise CharError(f"cells {missing} are not characterised at {pvt} in the sample {sample_name()}")
    sub = dataclasses.replace(lib, cells=[c for c in lib.cells if c.name in cells_],
                              comments=list(lib.comments) + [f"A sample of {lib.name}: cells {', '.join(cells_)} only."])
    return liberty_writer.write(sub, Path(dest))
