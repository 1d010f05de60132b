"""Text shared by the characterisation's deck builders: the templates (templates/*.sp, string.Template with
optional blocks), the values every deck shares (_common: model section, netlist, temperature, supply, step,
slew thresholds; _thresholds: threshold levels in V), numbers as a deck writes them (_f), linear input
ramps (ramp_full), instance lines (_instance), the flip-flop's per-load blocks (_ff_loads: Q and Q_N carrying the same load, or
each output measured with the other open: OTHER_OUTPUT), and the settled-level and input-transition checks of a deck's measures (rail_of, _check_level, _check_slew).

Transient numerics: every characterisation deck's `.option` line carries the tolerances of its kind (tran_options:
[characterisation] tran_options for the delay, clear and transition decks; the constraint and sign decks take
[characterisation.constraints] tran_options) and its `.tran` line the kind's maximum step, each chosen by a
convergence test (the history is in config/study.toml).

Every function that needs corner values takes a corner.Corner (or a config [pvt] name, resolved once at
its top).

Optional blocks: a template line `*[if NAME]` opens a block and `*[end NAME]` closes it; fill() keeps the
block's lines where blocks[NAME] is true and drops them where it is false, and drops both marker lines
either way, before the template's ${...} fields are filled.
"""
from __future__ import annotations

from pathlib import Path
from string import Template

from ribboncap.acceptance import trace
from ribboncap.inputs import kit, liberty_io
from ribboncap.liberty import corner as corner_
from ribboncap.liberty.corner import Corner
from ribboncap.liberty.recipes import CharError, CombSpec, FFSpec, settings

TEMPLATES = Path(__file__).parent / "templates"
# Settling time of the pin-capacitance and response decks after an edge (s); those decks read their
# levels and fail when a level is off its rail.
SETTLE_S = 2.5e-9
# Band (fraction of the supply) around a rail that counts as settled.
SETTLE_BAND = 0.02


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


def _common(cell: str, pvt: str | Corner, netlist: Path | None = None) -> dict:
    """Values every deck template shares. netlist: the cell netlist the deck includes; the kit's file
    where it lies unless given (the characterisation passes its copy, netlist.copy_for)."""
    c = corner_.resolve(pvt)
    trace.touch(f"pvt.{c.name}")
    trace.touch(f"liberty.{cell}")
    h = c.header
    nl = netlist if netlist is not None else kit.kit_file("cell_netlist")
    return {"cell": cell, "mos_lib": c.mos_lib, "cell_netlist": str(nl),
            "temp_c": f"{c.temp_c:g}", "vdd": f"{c.vdd:g}",
            "tstep": f"{float(settings()['tran_step_ps']) * 1e-12:g}",
            "tmax": _f(tran_max_step()), "tran_options": tran_options(),
            "slew_lo_pct": f"{h.slew_lower_rise * 100:g}", "slew_hi_pct": f"{h.slew_upper_rise * 100:g}"}


def _thresholds(pvt: str | Corner) -> dict:
    c = corner_.resolve(pvt)
    h, v = c.header, c.vdd
    return {"in_slew_lo_r": f"{h.slew_lower_rise * v:.6g}", "in_slew_hi_r": f"{h.slew_upper_rise * v:.6g}",
            "in_slew_lo_f": f"{h.slew_lower_fall * v:.6g}", "in_slew_hi_f": f"{h.slew_upper_fall * v:.6g}",
            "out_slew_lo_r": f"{h.slew_lower_rise * v:.6g}", "out_slew_hi_r": f"{h.slew_upper_rise * v:.6g}",
            "out_slew_lo_f": f"{h.slew_lower_fall * v:.6g}", "out_slew_hi_f": f"{h.slew_upper_fall * v:.6g}",
            "vin_rise": f"{h.input_rise * v:.6g}", "vin_fall": f"{h.input_fall * v:.6g}",
            "vout_rise": f"{h.output_rise * v:.6g}", "vout_fall": f"{h.output_fall * v:.6g}",
            "settle_hi": f"{(1 - SETTLE_BAND) * v:.6g}", "settle_lo": f"{SETTLE_BAND * v:.6g}"}


def template_text(name: str) -> str:
    path = TEMPLATES / name
    if not path.is_file():
        raise CharError(f"template missing: {path}")
    return path.read_text()


def select_blocks(text: str, blocks: dict[str, bool], name: str = "template") -> str:
    """The text with each optional block (`*[if NAME]` ... `*[end NAME]`) kept where blocks[NAME] is true and
    dropped where it is false; the marker lines are dropped. A block the dict does not name, an unclosed or
    nested block raises CharError."""
    out: list[str] = []
    open_: str | None = None
    for line in text.splitlines(keepends=True):
        s = line.strip()
        if s.startswith("*[if ") and s.endswith("]"):
            key = s[len("*[if "):-1].strip()
            if open_ is not None:
                raise CharError(f"{name}: block {key} opened inside block {open_}")
            if key not in blocks:
                raise CharError(f"{name}: optional block {key} is neither kept nor dropped")
            open_ = key
            continue
        if s.startswith("*[end ") and s.endswith("]"):
            key = s[len("*[end "):-1].strip()
            if key != open_:
                raise CharError(f"{name}: block end {key} does not close {open_}")
            open_ = None
            continue
        if open_ is None or blocks[open_]:
            out.append(line)
    if open_ is not None:
        raise CharError(f"{name}: block {open_} is not closed")
    return "".join(out)


def template(name: str, blocks: dict[str, bool] | None = None) -> Template:
    return Template(select_blocks(template_text(name), blocks or {}, name))


def fill(name: str, values: dict, blocks: dict[str, bool] | None = None) -> str:
    """A template filled with values, its optional blocks kept or dropped by blocks."""
    return template(name, blocks).substitute(values)


def _tstep() -> float:
    return float(settings()["tran_step_ps"]) * 1e-12


def tran_max_step(factor: float = 1.0) -> float:
    """The delay, clear and transition decks' transient maximum step (s): config [characterisation]
    tran_max_step_ps times factor (the step-convergence gate reruns at a half, the baseline comparison at a
    quarter)."""
    return float(settings()["tran_max_step_ps"]) * 1e-12 * factor


def tran_options() -> str:
    """The `.option` values of those decks besides gmin (config [characterisation] tran_options)."""
    return str(settings()["tran_options"])


def _f(x: float) -> str:
    """A number as written into a deck: 12 significant digits, so that an edge time near 20 ns is placed to
    0.01 fs (6 digits placed it to 0.1 ps)."""
    return f"{x:.12g}"


def _label(slew_s: float, loads: list[float], c: Corner) -> str:
    return f"PVT {c.name}, transition {_f(slew_s)} s, loads {', '.join(_f(x) for x in loads)} F"


def comb_nodes(spec: CombSpec, inpin: str, pvt: str | Corner, side_level: int | None = None, out: str = "out"
               ) -> tuple[dict[str, str], str]:
    """Node map of a combinational deck (arc input -> in, output -> out, other inputs -> h_<pin>)
    and the source lines holding the other inputs."""
    if inpin not in spec.inpins:
        raise CharError(f"{spec.cell}: {inpin} is not an input")
    c = corner_.resolve(pvt)
    lvl = spec.side_level if side_level is None else side_level
    nodes = {inpin: "in", spec.outpin: out, "VDD": "vdd", "VSS": "vss"}
    lines = []
    for p in spec.inpins:
        if p != inpin:
            nodes[p] = f"h_{p.lower()}"
            lines.append(f"VH_{p} h_{p.lower()} 0 DC {_f(lvl * c.vdd)}")
    return nodes, "\n".join(lines)


def _wait(slew_s: float, edge: str, h: liberty_io.Header, settle_s: float) -> float:
    """Time after a measured ramp ends before the next event: the settle time. The settle time counts
    from the input's threshold crossing, which lies inside the ramp, so the output also has the rest of
    the ramp; each deck's level measures check that it settled."""
    return settle_s


# The load on a flip-flop's other output while one output is measured. "same" (the tables' condition, stated in every
# Liberty's header comment, OTHER_OUTPUT_TEXT): one instance per load, Q and Q_N each carrying it. "open": Q's
# instance leaves Q_N open and Q_N's instance leaves Q open, as a design that uses one output has it (the spine's
# shift register leaves Q_N open); other_output runs it for the report and the unmet list, the Liberty does not hold it.
OTHER_OUTPUT = ("same", "open")
OTHER_OUTPUT_TEXT = (
    "Output load of a cell with two outputs (Q and Q_N): in every delay, transition, clear and preset table both "
    "outputs carry the table's load (Q_N loaded like Q, and Q like Q_N); in the constraint tables Q and Q_N each carry "
    "the smallest load of the cell's delay grid; the input pin capacitances are measured with both outputs open. "
    "The tables do not hold for another load on the other output: with it open (as a design that uses one output "
    "has it) the values differ; the project's report gives the difference per cell and corner, and where it passes "
    "max(5 %, 2 ps) the unmet list names it (liberty.other_output_open).")


def _ff_instance(spec: FFSpec, k: int, measured: str = "q", other: str = "same") -> str:
    """Instance nodes of load k's instance that measures output `measured` ("q": Q on q<k>; "qn": Q_N on qn<k>).
    other "open": the cell's other output goes to a node of its own (q<k>_open or qn<k>_open) that no other element
    touches; "same": to the other output's loaded node of load k (q<k> or qn<k>)."""
    if other not in OTHER_OUTPUT:
        raise CharError(f"other output {other!r} is not one of {OTHER_OUTPUT}")
    if measured not in ("q", "qn") or (measured == "qn" and not spec.qn):
        raise CharError(f"{spec.cell}: no output {measured!r} to measure")
    def node(out: str) -> str:
        return f"{out}{k}" if out == measured or other == "same" else f"{out}{k}_open"
    nodes = {spec.q: node("q"), spec.clk: "clk", spec.d: "d", spec.rst: "rst", "VDD": "vdd", "VSS": "vss"}
    if spec.qn:
        nodes[spec.qn] = node("qn")
    return _instance(spec.cell, nodes)


def instances_text(spec: FFSpec, other: str = "same") -> str:
    """The deck's comment on its instances and the other output's load."""
    if not spec.qn:
        return "One instance X<k> per load on Q (the cell has no Q_N), all driven by the same sources."
    if other == "open":
        return ("Per load k, instance X<k> carries it on Q with Q_N open, and XN<k> on Q_N with Q open (the other "
                "output open: not the tables' condition), all driven by the same sources.")
    return ("Per load k, one instance X<k> carries it on Q and on Q_N (the tables' condition), all driven by the "
            "same sources.")


def _ff_loads(spec: FFSpec, template_name: str, vals: dict, loads: list[float], other: str = "same") -> str:
    """The per-load blocks of a flop deck from template_name: load k's instance X<k> measuring Q, then (its
    optional blocks qn_own and qn, where the cell has Q_N) the instance XN<k> measuring Q_N, each with the other
    output as `other` asks (_ff_instance; "same" keeps X<k> alone, both its outputs loaded)."""
    blocks = []
    for k, c in enumerate(loads):
        v = dict(vals, k=k, load=_f(c), instance=_ff_instance(spec, k, "q", other),
                 qn_instance=_ff_instance(spec, k, "qn", other) if spec.qn else "",
                 other_word=("the cell has no Q_N" if not spec.qn else "its Q_N open" if other == "open"
                             else f"its Q_N carrying {_f(c)} F as well"))
        blocks.append(fill(template_name, v, {"qn": bool(spec.qn), "qn_own": bool(spec.qn) and other == "open"}))
    return "".join(blocks).rstrip("\n")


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
