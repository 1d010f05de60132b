"""Coupled ngspice transistor run of the spine's timed path, beside OpenSTA's data-path delay.

The deck (templates/path_spine.sp) holds the same circuit as the Verilog (verilog.Design): both flops,
the victim driver, the aggressor driver, the clock driver and the tie cell, each from the kit's plain
(unextracted) cell netlist, with the victim, aggressor and clock-wire ladders built from the very Wire
and Coupling objects the SPEF was written from (so R, Cg and Cm are the SPEF's), at one PVT corner
(kit.mos_lib_line, vdd and temperature from the configuration). The aggressor is quiet: its driver's
input is held low. ff1/CLK sits on the clock source directly; ff2/CLK at the far end of the clock wire,
driven by the clock driver from the clock source.

Clock: edges at first_edge, first_edge + P and first_edge + 2P (P = the SDC clock period). The
first edge stores 0 in ff1; d_in rises half a period later, so the second edge launches rising data
and the third (after d_in falls) falling data. Clock and data ramps have the SDC input transition
between the kit header's slew thresholds (times slew_derate_from_library). Each delay is measured
from CLK crossing the kit header's input threshold to ff2/D crossing the input threshold for that
edge; the .meas windows start a quarter period before each launching edge. The capture clock latency
is measured from CLK crossing the input threshold to ff2/CLK crossing it, rising, at the second edge
(clk_edge2: it launches the rising data) and at the third (clk_edge3: it launches the falling data and
captures the rising data).

deck()'s keyword options (clock and data edges, a second clock source that moves ff2's clock alone, the
deck's own measures left out, further .meas lines) serve the slack check (slack_check.py); their
defaults give the deck above.
"""
from __future__ import annotations

from pathlib import Path
from string import Template

from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit
from ribboncap.inputs.liberty_io import Header
from ribboncap.timing.spef import Coupling, Wire, ladder_nodes, ladder_weights
from ribboncap.timing.verilog import Design

TEMPLATE = Path(__file__).parent / "templates" / "path_spine.sp"
# the deck's own measures (${path_meas} of the template; left out with path_meas=False)
PATH_MEAS = """\
* data-path delay ff1/CLK -> ff2/D, rising and falling data; ff1 CLK -> Q for reference
.meas tran path_rise TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_rise} TARG v(${d2}) VAL=${d_th_rise} RISE=1 TD=${td_rise}
.meas tran path_fall TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_fall} TARG v(${d2}) VAL=${d_th_fall} FALL=1 TD=${td_fall}
.meas tran clkq_rise TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_rise} TARG v(${q1}) VAL=${q_th_rise} RISE=1 TD=${td_rise}
.meas tran clkq_fall TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_fall} TARG v(${q1}) VAL=${q_th_fall} FALL=1 TD=${td_fall}
* capture clock latency clk -> ff2/CLK at the second and the third rising clock edge
.meas tran clk_edge2 TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_rise} TARG v(${clk2}) VAL=${clk_th} RISE=1 TD=${td_rise}
.meas tran clk_edge3 TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_fall} TARG v(${clk2}) VAL=${clk_th} RISE=1 TD=${td_fall}
"""
_NS = 1e-9   # unit of the configuration's *_ns keys
_PS = 1e-12  # unit of [spine] tran_step_ps


class PathError(RuntimeError):
    pass


def _inst(name: str, cell: str, conns: dict[str, str]) -> str:
    pins = kit.subckt_pins(cell)
    missing = [p for p in pins if p not in conns]
    if missing:
        raise PathError(f"{name} ({cell}): pins {missing} not connected")
    return f"X{name} " + " ".join(conns[p] for p in pins) + f" {cell}"


def _spice_node(node: str) -> str:
    return node.replace(":", "_").replace("/", "_")


def ladder_lines(wires: list[Wire], couplings: list[Coupling], segments: int) -> tuple[list[str], dict]:
    """SPICE lines of the ladders, and the SPICE node of each SPEF node (driver pin, load pin...)."""
    wts = ladder_weights(segments)
    lines: list[str] = []
    nodemap: dict[str, list[str]] = {}
    for w in wires:
        sp = [f"{w.net}_{k}" for k in range(segments + 1)]
        nodemap[w.net] = sp
        for k in range(segments):
            lines.append(f"R{w.net}{k + 1} {sp[k]} {sp[k + 1]} {w.r_ohm / segments:.9g}")
        for k, f in enumerate(wts):
            lines.append(f"Cg{w.net}{k} {sp[k]} 0 {w.cg_f * f:.9g}")
    for c in couplings:
        a, b = nodemap[c.net_a], nodemap[c.net_b]
        for k, f in enumerate(wts):
            lines.append(f"Cm{c.net_a}{c.net_b}{k} {a[k]} {b[k]} {c.cm_f * f:.9g}")
    return lines, nodemap


def deck(d: Design, wires: list[Wire], couplings: list[Coupling], segments: int, pvt_name: str,
         header: Header, title: str, sdc_cfg: dict | None = None, first_edge_ns: float | None = None,
         tran_step_ps: float | None = None, aggressor: str = "held", *,
         clock_edges_ns: list[float] | None = None, data_edges_ns: list[float] | None = None,
         data_start_high: bool = False, capture_clock_shift_ns: float | None = None,
         launch_edges: tuple[int, int] = (1, 2), tstop_ns: float | None = None,
         extra_meas: list[str] | tuple[str, ...] = (),
         capture_shift_edges: tuple[int, ...] | None = None, path_meas: bool = True) -> str:
    """The filled path deck for one PVT corner and one set of ladders.

    aggressor="held": the aggressor ladder is driven by its driver cell with the input held low (the
    quiet aggressor of the comparison with STA). aggressor="grounded": the driver is replaced by a
    0 V source at the ladder's driver end, so Cm ends on a node held by the ladder's R only (a
    diagnostic that brings the circuit near OpenSTA's 1x grounding of Cm).

    Stimulus (keyword arguments; their defaults give the deck of the module docstring, unchanged):
    - clock_edges_ns: times (ns) at which the clock source crosses the input threshold rising; each
      pulse falls halfway to the next rising edge (the last one half an SDC period after it). Every
      interval between rising edges must exceed 4 full ramps, as the SDC period must. Default: the
      first edge and the next two, one SDC period apart.
    - data_edges_ns: start times (ns) of d_in's ramps, alternating from its start level (low, or
      high when data_start_high). Default: half a period after the first and the second edge.
    - capture_clock_shift_ns: None: the clock driver's input is the clock source (ff1/CLK's node).
      A number: the clock driver's input is a node of its own, driven by a second source with the
      clock source's waveform delayed by that much (ns; negative: earlier), so only ff2's clock moves.
    - capture_shift_edges: with capture_clock_shift_ns, the indices of the clock pulses (rising edge and
      the fall after it) that the second source moves; the others it gives at their own times. None:
      every pulse moves. Moved and unmoved pulses must not overlap (PathError).
    - launch_edges: indices into the clock edges of the edge that launches the rising data and the one
      that launches the falling data: the .meas windows of path_*, clkq_* and clk_edge2 / clk_edge3
      start a quarter SDC period before them. Default (1, 2).
    - tstop_ns: end of the transient; default half an SDC period after the last clock edge.
    - extra_meas: further .meas lines, appended after the deck's own; each is filled from the same
      values as the template (e.g. ${clk2}: ff2/CLK's node, ${q2}: ff2/Q's node).
    - path_meas: False leaves the deck's own measures (MEASURES: path_*, clkq_*, clk_edge*) out, for a
      stimulus whose edges they do not fit (a shifted capture clock, a single data edge)."""
    if aggressor not in ("held", "grounded"):
        raise PathError(f"unknown aggressor mode {aggressor!r}")
    s = config.study()["sdc"] if sdc_cfg is None else sdc_cfg
    first = (config.study()["sta"]["path_first_edge_ns"] if first_edge_ns is None else first_edge_ns) * _NS
    step = (config.spine()["tran_step_ps"] if tran_step_ps is None else tran_step_ps) * _PS
    p = config.pvt(pvt_name)
    vdd = float(p["vdd_v"])
    period = float(s["clock_period_ns"]) * _NS
    slew = float(s["input_transition_ns"]) * _NS
    # full 0-100 % ramp of a linear edge whose slew between the header thresholds is `slew`
    ramp_r = slew * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise)
    ramp_f = slew * header.slew_derate / (header.slew_upper_fall - header.slew_lower_fall)
    if ramp_r <= 0 or ramp_f <= 0 or period <= 4 * max(ramp_r, ramp_f):
        raise PathError("clock period too short for the input ramps")
    edges = ([first + k * period for k in range(3)] if clock_edges_ns is None
             else [float(t) * _NS for t in clock_edges_ns])
    if len(edges) < 2 or any(b - a <= 4 * max(ramp_r, ramp_f) for a, b in zip(edges, edges[1:])):
        raise PathError("clock edges out of order, or an interval too short for the input ramps")
    if edges[0] - header.input_rise * ramp_r <= 0:
        raise PathError("the first clock edge starts before time 0")
    if len(launch_edges) != 2 or not all(0 < k < len(edges) for k in launch_edges):
        raise PathError(f"launch edges {launch_edges} not among the clock edges after the first")
    # the clock ramp starts so that its input-threshold crossing is at each edge time; the pulse falls
    # halfway to the next rising edge (for equal intervals: half a period after it)
    halves = [(b - a) / 2 for a, b in zip(edges, edges[1:])] + [period / 2]
    clk_pts = [(0.0, 0.0)]
    pulses = []
    for t, half in zip(edges, halves):
        r0 = t - header.input_rise * ramp_r
        f0 = t + half - (1 - header.input_fall) * ramp_f
        pulses.append([(r0, 0.0), (r0 + ramp_r, vdd), (f0, vdd), (f0 + ramp_f, 0.0)])
        clk_pts += pulses[-1]
    d_starts = ([edges[0] + period / 2, edges[1] + period / 2] if data_edges_ns is None
                else [float(t) * _NS for t in data_edges_ns])
    level = vdd if data_start_high else 0.0
    d_pts = [(0.0, level)]
    for t in d_starts:
        ramp = ramp_f if level else ramp_r
        if t <= d_pts[-1][0]:
            raise PathError("data edges out of order or overlapping")
        d_pts += [(t, level), (t + ramp, vdd - level)]
        level = vdd - level
    tstop = edges[-1] + period / 2 if tstop_ns is None else float(tstop_ns) * _NS
    if tstop <= max(edges[-1], d_pts[-1][0]):
        raise PathError("the transient ends before the last clock or data edge")
    pwl = lambda pts: " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    clk_drv_in = d.clock_port
    clk_cap_source = ""
    if capture_clock_shift_ns is None and capture_shift_edges is not None:
        raise PathError("capture_shift_edges without capture_clock_shift_ns")
    if capture_clock_shift_ns is not None:
        shift = float(capture_clock_shift_ns) * _NS
        moved = set(range(len(edges)) if capture_shift_edges is None else capture_shift_edges)
        if not moved or not moved <= set(range(len(edges))):
            raise PathError(f"capture_shift_edges {capture_shift_edges} not among the clock edges")
        cap_pts = [clk_pts[0]]
        for k, pulse in enumerate(pulses):
            cap_pts += [(t + (shift if k in moved else 0.0), v) for t, v in pulse]
        if cap_pts[1][0] <= 0:
            raise PathError("the shifted capture clock starts before time 0")
        if any(b[0] <= a[0] for a, b in zip(cap_pts, cap_pts[1:])):
            raise PathError("the shifted capture clock pulses overlap their neighbours")
        clk_drv_in = f"{d.clock_port}_cap"
        which = "every pulse" if capture_shift_edges is None else \
            "pulse(s) " + ", ".join(str(k) for k in sorted(moved)) + " (0: the first edge; the others unmoved)"
        clk_cap_source = (f"\n* ff2's clock: the clock driver's input, the clock source's waveform with {which} "
                          f"moved by {shift:.6g} s (negative: earlier)\nVclkcap {clk_drv_in} 0 PWL(" + pwl(cap_pts) + ")")

    by_net = {w.net: w for w in wires}
    if d.victim not in by_net or d.agg_out not in by_net or d.clk_w not in by_net:
        raise PathError("the ladders must include the victim, the aggressor and the clock-wire nets")
    lad, nodemap = ladder_lines(wires, couplings, segments)
    v_nodes, a_nodes, c_nodes = nodemap[d.victim], nodemap[d.agg_out], nodemap[d.clk_w]
    vw, aw, cw = by_net[d.victim], by_net[d.agg_out], by_net[d.clk_w]
    # the ladder ends must be the design's pins
    if ladder_nodes(vw, segments)[0] != f"{d.drv_v}:{d.drv_out}" or ladder_nodes(vw, segments)[-1] != f"{d.ff2}:{d.flop_d}":
        raise PathError("victim ladder does not run from the victim driver to ff2/D")
    if ladder_nodes(aw, segments)[0] != f"{d.drv_a}:{d.agg_out_pin}":
        raise PathError("aggressor ladder does not start at the aggressor driver")
    if ladder_nodes(cw, segments)[0] != f"{d.drv_clk}:{d.clk_drv_out}" or ladder_nodes(cw, segments)[-1] != f"{d.ff2}:{d.flop_clk}":
        raise PathError("clock-wire ladder does not run from the clock driver to ff2/CLK")
    sup = {"VDD": "vdd", "VSS": "vss"}
    insts = [
        _inst(d.tie_rst, d.tie, {d.tie_out: d.rst_hi, **sup}),
        _inst(d.ff1, d.flop, {d.flop_d: d.d_in, d.flop_clk: d.clock_port, d.flop_reset: d.rst_hi,
                              d.flop_q: d.q1, d.flop_qn: "ff1_qn", **sup}),
        _inst(d.drv_v, d.driver, {d.drv_in: d.q1, d.drv_out: v_nodes[0], **sup}),
        _inst(d.drv_clk, d.clk_driver, {d.clk_drv_in: clk_drv_in, d.clk_drv_out: c_nodes[0], **sup}),
        _inst(d.ff2, d.flop, {d.flop_d: v_nodes[-1], d.flop_clk: c_nodes[-1], d.flop_reset: d.rst_hi,
                              d.flop_q: d.q_out, d.flop_qn: "ff2_qn", **sup}),
        _inst(d.drv_a, d.agg_driver, {d.agg_in_pin: d.agg_in, d.agg_out_pin: a_nodes[0], **sup})
        if aggressor == "held" else f"Vagnd {a_nodes[0]} 0 0",
    ]
    values = {
        "title": title, "driver": d.driver, "agg_driver": d.agg_driver, "segments": segments,
        "pvt": pvt_name, "mos_lib": p["mos"], "vdd": f"{vdd:g}", "temp": f"{float(p['temp_c']):g}",
        "mos_lib_line": kit.mos_lib_line(pvt_name), "cell_netlist": str(kit.kit_file("cell_netlist")),
        "ramp_s": f"{ramp_r:.6g}", "clk": d.clock_port, "clk_pwl": pwl(clk_pts), "d_in": d.d_in,
        "d_pwl": pwl(d_pts), "agg_in": d.agg_in, "agg_level": "0",
        "instances": "\n".join(insts), "ladders": "\n".join(lad),
        "tstep": f"{step:.6g}", "tstop": f"{tstop:.6g}",
        "clk_th": f"{header.input_rise * vdd:.6g}",
        "d2": v_nodes[-1], "q1": d.q1, "clk2": c_nodes[-1], "clk_driver": d.clk_driver,
        "d_th_rise": f"{header.input_rise * vdd:.6g}", "d_th_fall": f"{header.input_fall * vdd:.6g}",
        "q_th_rise": f"{header.output_rise * vdd:.6g}", "q_th_fall": f"{header.output_fall * vdd:.6g}",
        "td_rise": f"{edges[launch_edges[0]] - period / 4:.6g}",
        "td_fall": f"{edges[launch_edges[1]] - period / 4:.6g}",
        "q2": d.q_out, "clk_cap_source": clk_cap_source,
    }
    values["path_meas"] = Template(PATH_MEAS).substitute(values) if path_meas else ""
    values["extra_meas"] = "".join(Template(line).substitute(values) + "\n" for line in extra_meas)
    if not path_meas and not extra_meas:
        raise PathError("a deck with no measure")
    return Template(TEMPLATE.read_text()).substitute(values)


MEASURES = ("path_rise", "path_fall", "clkq_rise", "clkq_fall", "clk_edge2", "clk_edge3")


def delays_from_measures(meas: dict[str, float], header: Header) -> dict[str, float]:
    """rise/fall data-path delay, clk->q and the capture clock latency at the second and third clock
    edge, in the kit Liberty time unit; a missing or non-positive one raises."""
    out = {}
    for key in MEASURES:
        if key not in meas:
            raise PathError(f"measure {key} missing")
        v = meas[key]
        if not v > 0:
            raise PathError(f"measure {key} = {v}: not a positive delay")
        out[key] = v / header.time_s
    return out


def run(decks: dict[str, str], base_dir: Path, headers: dict[str, Header]) -> dict[str, dict[str, float]]:
    """Run path decks in the pool (one folder each, about 1.5 s each); delays in the time unit of each
    deck's header (headers[key], the kit Liberty header of the deck's PVT corner)."""
    res = ngspice.run_many(decks, base_dir)
    return {k: delays_from_measures(v, headers[k]) for k, v in res.items()}
