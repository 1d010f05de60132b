"""Comparisons of the project's Liberty, per PVT corner.

- kit_items / kit_verdict: every table of the written Liberty of a corner (read back with
  liberty-parser) against the kit's table of the same corner, cell, pin, related pin and name, value by
  value at the kit's own grid points: the project's grid holds every point of the kit's index
  (characterise.grid refines only between them), so no table is interpolated, and a kit index point
  missing from ours raises CompareError. Median |error| per
  table, judged with gates.median_gate at accuracy.lib_kit_median_rel_plain (the netlists are the kit's
  plain ones); the figure is the table with the largest median.
- direct_items / direct_verdict: direct ngspice runs at the gate's two points (characterise.
  direct_points: the geometric midpoints of the first interval of both axes and of the last interval
  of both axes, computed from the index), against the written Liberty interpolated there
  (interp.bilinear); gates.worst_gate at max(lib_direct_worst_rel, lib_direct_worst_abs_ps).
  sample_verdict: the same judgement at a fixed-seed random sample of the other grid-cell midpoints
  (characterise.sample_points): points the fit never saw, an accuracy gate (fails CI when missed).
- check_responses: the written timing_sense / timing_type / function / ff group against simulated
  responses (templates char_sense_comb.sp and char_sense_ff.sp): each arc's sense from the output
  levels around the input's edges, each function against the simulated truth table, the flip-flop's
  rising_edge type, next_state and clear from a sequence that moves one input at a time.
- edge_verdict: the response decks also find cell_rise, cell_fall, rise_transition and
  fall_transition from the output edge's direction alone (not from the characterisation deck's edge
  mapping); the written tables at the same grid point are judged against them with the direct gate.
- check_ties: each constant cell's written function against its simulated output level.
- liberty_stage: all of the above for every corner, recorded in figures.json as <id>.<pvt>, the
  constraint arcs' gates of the corner's sample (ribboncap.liberty.constraint_check), and the OpenSTA
  read and Yosys mapping of every corner's Liberty.

A table the written Liberty lacks, or that the kit lacks, raises CompareError.
"""
from __future__ import annotations

import functools
import math
from pathlib import Path

from ribboncap.liberty import characterise as ch
from ribboncap.acceptance import figures, gates, trace
from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, liberty_io, paths
from ribboncap.liberty import interp

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# A settled logic level in the response decks lies within this fraction of the supply from a rail.
RAIL_BAND = 0.1
# A constant cell's output is read this long after the supply ramp ends.
TIE_READ_S = 20e-9


class CompareError(RuntimeError):
    pass


def _unq(s) -> str:
    return str(s).strip('"')


def read_tables(lib, cells: list[str]) -> dict[tuple[str, str, str, str], tuple[list, list, list]]:
    """{(cell, pin, related_pin, table): (index_1, index_2, values)} in the file's units."""
    out = {}
    for cell in cells:
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            raise CompareError(f"cell {cell}: {len(found)} groups in the Liberty (one expected)")
        cg = found[0]
        for pg in cg.get_groups("pin"):
            pin = _unq(pg.args[0])
            for tg in pg.get_groups("timing"):
                rel = _unq(tg["related_pin"])
                for name in TABLES:
                    g = tg.get_groups(name)
                    if not g:
                        continue
                    t = g[0]
                    i1 = [float(v) for v in t.get_array("index_1")[0]]
                    i2 = [float(v) for v in t.get_array("index_2")[0]]
                    vals = [[float(v) for v in row] for row in t.get_array("values")]
                    out[(cell, pin, rel, name)] = (i1, i2, vals)
    return out


def expected_tables(pvt: str = "typ") -> list[tuple[str, str, str, str]]:
    """The tables the characterisation must write, from its cell recipes."""
    keys = []
    for cell in ch.cells(pvt):
        if cell in ch.COMB:
            s = ch.COMB[cell]
            keys += [(cell, s.outpin, ip, n) for ip in s.inpins for n in TABLES]
        else:
            s = ch.FFS[cell]
            keys += [(cell, o, s.clk, n) for o in ch.outputs(s) for n in TABLES]
            keys += [(cell, s.q, s.rst, n) for n in ("cell_fall", "fall_transition")]
            if s.qn:
                keys += [(cell, s.qn, s.rst, n) for n in ("cell_rise", "rise_transition")]
    return keys


def _ours(lib_path: Path, pvt: str):
    text = Path(lib_path).read_text()
    lib = liberty_io.parse_text(text)
    tabs = read_tables(lib, ch.cells(pvt))
    missing = [k for k in expected_tables(pvt) if k not in tabs]
    if missing:
        raise CompareError(f"tables missing from {lib_path}: {missing}")
    return lib, tabs


def _kit_tables(cells, pvt: str):
    return read_tables(liberty_io.parse_file(kit.liberty_path(pvt)), cells)


def positions(ours: list[float], kit_index: list[float], rel: float = 1e-6) -> list[int]:
    """Where each kit index value stands in our index; a kit value not in ours raises CompareError."""
    out = []
    for k in kit_index:
        hit = [a for a, x in enumerate(ours) if math.isclose(x, k, rel_tol=rel)]
        if len(hit) != 1:
            raise CompareError(f"kit index value {k} is not a point of our index {ours}")
        out.append(hit[0])
    return out


def kit_items_from(ours: dict, kit_tabs: dict) -> dict[tuple, dict[str, tuple[float, float]]]:
    """{table key: {grid point name: (ours, kit)}} value by value at every kit grid point, each of which
    must be a point of ours (no interpolation); a table the kit lacks, or a kit index point missing
    from ours, raises CompareError."""
    out = {}
    for key, (i1, i2, vals) in sorted(ours.items()):
        if key not in kit_tabs:
            raise CompareError(f"kit Liberty has no table {key}")
        k1, k2, kv = kit_tabs[key]
        for who, a1, a2, v in (("ours", i1, i2, vals), ("kit", k1, k2, kv)):
            if len(v) != len(a1) or any(len(row) != len(a2) for row in v):
                raise CompareError(f"{key}: {who} values are not {len(a1)} x {len(a2)}")
        p1, p2 = positions(i1, k1), positions(i2, k2)
        out[key] = {f"{x:g},{y:g}": (vals[p1[a]][p2[b]], float(kv[a][b]))
                    for a, x in enumerate(k1) for b, y in enumerate(k2)}
    return out


def kit_items(pvt: str, lib_path: Path | None = None) -> dict[tuple, dict[str, tuple[float, float]]]:
    """{table key: {grid point name: (ours, kit)}} in the file's time unit, at one corner.

    The kit header's units equal ours (the writer writes the kit header's); checked here."""
    lib, ours = _ours(lib_path or ch.liberty_file(pvt), pvt)
    if liberty_io.read_header(lib) != ch.header(pvt):
        raise CompareError(f"written Liberty header differs from the kit header of {pvt}")
    return kit_items_from(ours, _kit_tables(ch.cells(pvt), pvt))


def worst_verdict(verdicts: list[gates.Verdict]) -> gates.Verdict:
    """The verdict with the largest judged value (ties: the first)."""
    if not verdicts:
        raise CompareError("no verdicts")
    best = verdicts[0]
    for v in verdicts[1:]:
        if v.value > best.value:
            best = v
    return best


def kit_verdict_from(items: dict[tuple, dict[str, tuple[float, float]]],
                     name: str = "accuracy.lib_kit_median") -> gates.Verdict:
    rel = config.accuracy("lib_kit_median_rel_plain")
    per = []
    for key, its in items.items():
        per.append(gates.median_gate("/".join(key), its, rel))
    worst = worst_verdict(per)
    detail = {v.name: (v.value, rel, v.value - rel) for v in per}
    return gates.Verdict(name, "largest per-table median |rel error| against the kit",
                         all(v.passed for v in per), worst.value, rel, worst.name, detail)


def kit_verdict(pvt: str, lib_path: Path | None = None) -> gates.Verdict:
    return kit_verdict_from(kit_items(pvt, lib_path), f"accuracy.lib_kit_median.{pvt}")


# ----------------------------------------------------------------------------- direct runs
def check_points(pts: list[tuple[float, float]], slews: list[float], loads: list[float]) -> None:
    """Direct points must lie off the grid lines and inside the grid."""
    if not pts:
        raise CompareError("no direct points")
    for s, c in pts:
        if s in slews or c in loads:
            raise CompareError(f"direct point ({s}, {c}) lies on a grid line")
        if not (slews[0] < s < slews[-1] and loads[0] < c < loads[-1]):
            raise CompareError(f"direct point ({s}, {c}) lies outside the grid")


def check_gate_points(pts: list[tuple[float, float]], slews: list[float], loads: list[float]) -> None:
    """The gate's points: one in the first interval of both axes, one in the last interval of both."""
    if not any(s < slews[1] and c < loads[1] for s, c in pts):
        raise CompareError("no direct point in the first interval of both axes")
    if not any(s > slews[-2] and c > loads[-2] for s, c in pts):
        raise CompareError("no direct point in the last interval of both axes")


POINT_SETS = {"gate": ch.direct_points, "sample": ch.sample_points}


@trace.cached()
@functools.cache
def direct_runs(pvt: str, which: str = "gate") -> dict[str, dict[tuple[float, float], dict]]:
    """{cell: {(slew s, load F): {(pin, related, table): s}}} from ngspice at the off-grid points of a
    point set ("gate": the gate's two points; "sample": the sampled grid-cell midpoints)."""
    out = {}
    for cell in ch.cells(pvt):
        pts = POINT_SETS[which](pvt, cell)
        slews, loads = ch.grid(pvt, cell)
        check_points(pts, slews, loads)
        if which == "gate":
            check_gate_points(pts, slews, loads)
        out[cell] = ch.run_points(cell, pvt, pts, f"direct_{which}")
    return out


def direct_items_from(tabs: dict, runs: dict, time_s: float, cap_f: float) -> dict[str, tuple[float, float]]:
    """{item: (Liberty interpolated s, direct ngspice s)}."""
    items = {}
    for cell, per_pt in runs.items():
        for (s, c), meas in per_pt.items():
            for (pin, rel, name), value in meas.items():
                if (cell, pin, rel, name) not in tabs:
                    raise CompareError(f"{cell}/{pin} {name} (related {rel}): no table in the Liberty")
                i1, i2, vals = tabs[(cell, pin, rel, name)]
                lib_v = interp.bilinear(i1, i2, vals, s / time_s, c / cap_f) * time_s
                items[f"{cell}/{rel}->{pin}/{name}@{s / time_s:g},{c / cap_f:g}"] = (lib_v, value)
    return items


def direct_verdict(pvt: str, lib_path: Path | None = None, which: str = "gate",
                   name: str | None = None) -> gates.Verdict:
    lib, tabs = _ours(lib_path or ch.liberty_file(pvt), pvt)
    h = liberty_io.read_header(lib)
    return direct_gate(name or f"accuracy.lib_direct_worst.{pvt}",
                       direct_items_from(tabs, direct_runs(pvt, which), h.time_s, h.cap_f))


def direct_gate(name: str, items: dict[str, tuple[float, float]]) -> gates.Verdict:
    """worst |error| at most max(lib_direct_worst_rel * reference, lib_direct_worst_abs_ps); values in s."""
    return gates.worst_gate(name, items, config.accuracy("lib_direct_worst_rel"),
                            config.accuracy("lib_direct_worst_abs_ps") * 1e-12)


def sample_verdict(pvt: str, lib_path: Path | None = None) -> gates.Verdict:
    """The same judgement at the sampled grid-cell midpoints (an accuracy gate: points the fit never saw)."""
    return direct_verdict(pvt, lib_path, "sample", f"liberty.direct_cell_sample.{pvt}")


# ----------------------------------------------------------------------------- responses
def response_point(pvt: str, cell: str) -> tuple[int, int]:
    """Grid position (i, j) in our index of the response decks' point: the kit index's second input
    transition and, for a combinational cell, the kit's second load, for a flip-flop the kit's first."""
    slews, loads = ch.grid(pvt, cell)
    ks, kl = ch.kit_grid(pvt, cell)
    return positions(slews, [ks[1]])[0], positions(loads, [kl[1] if cell in ch.COMB else kl[0]])[0]


def sense_comb_deck(cell: str, inpin: str, side_level: int, pvt: str) -> str:
    s = ch.COMB[cell]
    i, j = response_point(pvt, cell)
    nodes, side = ch.comb_nodes(s, inpin, pvt, side_level)
    ramp = ch.ramp_full(ch.grid(pvt, cell)[0][i], "rise", ch.header(pvt))
    t_r0, t_r1 = 0.5e-9, 0.5e-9 + ramp
    t_f0 = t_r1 + ch.SETTLE_S
    t_f1 = t_f0 + ramp
    tstop = t_f1 + ch.SETTLE_S
    vals = dict(ch._common(cell, pvt))
    f = ch._f
    th = ch._thresholds(pvt)
    crossings = ""
    if side_level == s.side_level:
        crossings = "\n".join([
            "* crossing times of the input and output edges, by direction only",
            f".meas tran t_in_rise when v(in)={th['vin_rise']} rise=1",
            f".meas tran t_in_fall when v(in)={th['vin_fall']} fall=1",
            f".meas tran t_out_rise when v(out)={th['vout_rise']} rise=1",
            f".meas tran t_out_fall when v(out)={th['vout_fall']} fall=1",
            "* lower and upper slew threshold crossings of the same edges",
            f".meas tran t_out_rise_lo when v(out)={th['out_slew_lo_r']} rise=1",
            f".meas tran t_out_rise_hi when v(out)={th['out_slew_hi_r']} rise=1",
            f".meas tran t_out_fall_hi when v(out)={th['out_slew_hi_f']} fall=1",
            f".meas tran t_out_fall_lo when v(out)={th['out_slew_lo_f']} fall=1"])
    vals.update(th)
    vals.update({"inpin": inpin, "outpin": s.outpin, "load": f(ch.grid(pvt, cell)[1][j]), "side_sources": side,
                 "crossings": crossings,
                 "instance": ch._instance(cell, nodes),
                 "t_r0": f(t_r0), "t_r1": f(t_r1), "t_f0": f(t_f0), "t_f1": f(t_f1), "tstop": f(tstop),
                 "t_a": f(t_r0 / 2), "t_b": f(t_f0 - 0.1e-9), "t_c": f(tstop - 0.1e-9)})
    return ch.fill("char_sense_comb.sp", vals)


# One input moves per step (node, new level); the first read is the cleared state.
FF_STEPS = (("rst", 1), ("d", 1), ("clk", 1), ("d", 0), ("clk", 0), ("clk", 1), ("d", 1), ("clk", 0),
            ("clk", 1), ("rst", 0))


def sense_ff_deck(cell: str, pvt: str) -> tuple[str, int]:
    """The response deck of a flip-flop and its number of reads."""
    s = ch.FFS[cell]
    v = ch._vdd(pvt)
    f = ch._f
    i, j = response_point(pvt, cell)
    e = ch.ramp_full(ch.grid(pvt, cell)[0][i], "rise", ch.header(pvt))
    step = ch.SETTLE_S
    t0 = 0.5e-9
    level = {"rst": 0, "d": 0, "clk": 0}
    pwl = {k: [(0.0, 0.0)] for k in level}
    comments = [f"*   read 0 at {f(t0 - 0.1e-9)} s: start (RESET_B low)"]
    for k, (node, new) in enumerate(FF_STEPS):
        t = t0 + k * step
        pwl[node] += [(t, level[node] * v), (t + e, new * v)]
        level[node] = new
        comments.append(f"*   step {k + 1} at {f(t)} s: {node} -> {new}; read {k + 1} at {f(t + step - 0.1e-9)} s")
    reads = [t0 - 0.1e-9] + [t0 + k * step + step - 0.1e-9 for k in range(len(FF_STEPS))]
    lines = []
    for k, tr in enumerate(reads):
        for node in ff_nodes(s):
            lines.append(f".meas tran {node}_{k} find v({node}) at={f(tr)}")
    txt = lambda pts: " ".join(f"{f(a)} {f(b)}" for a, b in pts)
    vals = dict(ch._common(cell, pvt), **ch._thresholds(pvt))
    nodes = {s.q: "q", s.clk: "clk", s.d: "d", s.rst: "rst", "VDD": "vdd", "VSS": "vss"}
    if s.qn:
        nodes[s.qn] = "qn"
    vals.update({"clkpin": s.clk, "dpin": s.d, "rstpin": s.rst, "outpins": "/".join(ch.outputs(s)),
                 "steps": "\n".join(comments), "load": f(ch.grid(pvt, cell)[1][j]),
                 "instance": ch._instance(cell, nodes),
                 "qn_block": ch.fill("char_sense_ff_qn.sp", {"load": f(ch.grid(pvt, cell)[1][j]),
                                                              **ch._thresholds(pvt)}) if s.qn else "",
                 "rst_pwl": txt(pwl["rst"]), "d_pwl": txt(pwl["d"]), "clk_pwl": txt(pwl["clk"]),
                 "tstop": f(reads[-1] + 0.2e-9), "reads": "\n".join(lines)})
    return ch.fill("char_sense_ff.sp", vals), len(reads)


def comb_sense(meas: dict[str, float], vdd: float) -> str:
    """timing_sense from the output levels before the input rise, after it, and after the input fall."""
    lv = [meas[f"out_{k}"] / vdd for k in range(3)]
    ins = [meas[f"in_{k}"] / vdd for k in range(3)]
    lo, hi = RAIL_BAND, 1 - RAIL_BAND
    if not (ins[0] < lo and ins[1] > hi and ins[2] < lo):
        raise CompareError(f"input levels {ins} are not low, high, low")
    full = [x > hi for x in lv], [x < lo for x in lv]
    if not all(h or l for h, l in zip(*full)):
        raise CompareError(f"output levels {lv} are not at a rail")
    hi = full[0]
    if not hi[0] and hi[1] and not hi[2]:
        return "positive_unate"
    if hi[0] and not hi[1] and hi[2]:
        return "negative_unate"
    if hi[0] == hi[1] == hi[2]:
        return "constant_" + str(int(hi[0]))
    return "non_unate"


def ff_nodes(spec) -> tuple[str, ...]:
    """The nodes a flop's response deck reads: d, clk, rst, q, and qn where the cell has Q_N."""
    return ("d", "clk", "rst", "q") + (("qn",) if spec.qn else ())


def ff_behaviour(meas: dict[str, float], vdd: float, n: int, nodes=("d", "clk", "rst", "q", "qn")) -> dict:
    """Logic levels of the read nodes at each read (a level between rails raises)."""
    out = []
    for k in range(n):
        row = {}
        for tag in nodes:
            x = meas[f"{tag}_{k}"] / vdd
            if RAIL_BAND <= x <= 1 - RAIL_BAND:
                raise CompareError(f"{tag} at read {k} is between rails ({x:.2f} of the supply)")
            row[tag] = int(x > 1 - RAIL_BAND)
        out.append(row)
    return out


def ff_arc_type(levels: list[dict]) -> dict:
    """From the sequence of reads: what moves Q, and to what.

    Returns {'timing_type', 'next_state', 'clear', 'q_n_is_not_q'} derived from the response only."""
    moves = []
    for prev, cur in zip(levels, levels[1:]):
        changed = [k for k in ("d", "clk", "rst") if prev[k] != cur[k]]
        moves.append((changed, prev, cur))
    rising_moves_q = all(cur["q"] == cur["d"] for ch_, prev, cur in moves
                         if ch_ == ["clk"] and cur["clk"] == 1 and cur["rst"] == 1)
    falling_holds = all(cur["q"] == prev["q"] for ch_, prev, cur in moves if ch_ == ["clk"] and cur["clk"] == 0)
    d_holds = all(cur["q"] == prev["q"] for ch_, prev, cur in moves if ch_ == ["d"])
    any_rise = any(ch_ == ["clk"] and cur["clk"] == 1 and prev["q"] != cur["q"] for ch_, prev, cur in moves)
    ttype = "rising_edge" if (rising_moves_q and falling_holds and d_holds and any_rise) else "unknown"
    clear = all(cur["q"] == 0 for ch_, prev, cur in moves if "rst" in ch_ and cur["rst"] == 0) and \
        any("rst" in ch_ and cur["rst"] == 0 and prev["q"] == 1 for ch_, prev, cur in moves)
    return {"timing_type": ttype, "next_state": "D" if rising_moves_q else "?",
            "clear": "!RESET_B" if clear else None,
            "q_n_is_not_q": all(r["qn"] == 1 - r["q"] for r in levels) if all("qn" in r for r in levels) else None}


def _side_levels(spec) -> list[int]:
    return [0, 1] if len(spec.inpins) > 1 else [spec.side_level]


@trace.cached()
@functools.cache
def response_runs(pvt: str) -> dict[str, dict]:
    """Simulated responses. Combinational cells: {'senses': {input: sense with the other inputs at
    side_level}, 'truth': {((pin, level), ...): output level}}; flip-flops: see ff_arc_type."""
    decks, names = {}, {}
    for cell in ch.cells(pvt):
        if cell in ch.COMB:
            s = ch.COMB[cell]
            for ip in s.inpins:
                for lvl in _side_levels(s):
                    decks[f"{cell}_{ip}_side{lvl}"] = sense_comb_deck(cell, ip, lvl, pvt)
        else:
            decks[cell], names[cell] = sense_ff_deck(cell, pvt)
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "response")
    v = ch._vdd(pvt)
    out = {}
    for cell in ch.cells(pvt):
        if cell in ch.COMB:
            s = ch.COMB[cell]
            senses, truth, edges = {}, {}, {}
            for ip in s.inpins:
                for lvl in _side_levels(s):
                    meas = res[f"{cell}_{ip}_side{lvl}"]
                    sense = comb_sense(meas, v)
                    if lvl == s.side_level:
                        senses[ip] = sense
                        edges[ip] = _comb_edges(meas, ch.header(pvt).slew_derate)
                    for k in (0, 1):
                        assign = tuple(sorted([(ip, k)] + [(p, lvl) for p in s.inpins if p != ip]))
                        x = meas[f"out_{k}"] / v
                        if RAIL_BAND <= x <= 1 - RAIL_BAND:
                            raise CompareError(f"{cell}: output between rails ({x:.2f} of the supply)")
                        truth[assign] = int(x > 1 - RAIL_BAND)
            out[cell] = {"senses": senses, "truth": truth, "edges": edges}
        else:
            out[cell] = ff_arc_type(ff_behaviour(res[cell], v, names[cell], ff_nodes(ch.FFS[cell])))
            out[cell]["edges"] = _ff_edges(res[cell], ch.header(pvt).slew_derate, bool(ch.FFS[cell].qn))
    return out


def _comb_edges(meas: dict[str, float], slew_derate: float) -> dict[str, float]:
    """cell_rise / cell_fall by output direction: from the input crossing that precedes each output
    crossing (whichever input edge that is)."""
    out = {}
    for direction in ("rise", "fall"):
        t_out = meas[f"t_out_{direction}"]
        before = [meas[k] for k in ("t_in_rise", "t_in_fall") if meas[k] < t_out]
        if not before:
            raise CompareError(f"output {direction} at {t_out} s precedes every input edge")
        out[f"cell_{direction}"] = t_out - max(before)
    d = slew_derate
    out["rise_transition"] = (meas["t_out_rise_hi"] - meas["t_out_rise_lo"]) / d
    out["fall_transition"] = (meas["t_out_fall_lo"] - meas["t_out_fall_hi"]) / d
    return out


def _ff_edges(meas: dict[str, float], slew_derate: float, has_qn: bool = True) -> dict[tuple[str, str], float]:
    """{(output node, cell_rise/cell_fall): s} from the CLK rising edge preceding each output edge
    (q, and qn where the cell has Q_N)."""
    clk = [meas["t_clk_rise1"], meas["t_clk_rise2"]]
    out = {}
    d = slew_derate
    # the second fall of Q and second rise of Q_N follow RESET_B falling (the last step)
    for node, direction, lo_hi in (("q", "fall", ("hi", "lo")), ("qn", "rise", ("lo", "hi")))[:2 if has_qn else 1]:
        t_out = meas[f"t_{node}_{direction}2"]
        if not t_out > meas["t_rst_fall"]:
            raise CompareError(f"{node} {direction} at {t_out} s precedes RESET_B falling")
        out[(node, f"rst_cell_{direction}")] = t_out - meas["t_rst_fall"]
        out[(node, f"rst_{direction}_transition")] = \
            (meas[f"t_{node}_{direction}2_{lo_hi[1]}"] - meas[f"t_{node}_{direction}2_{lo_hi[0]}"]) / d
    for node in ("q", "qn")[:2 if has_qn else 1]:
        for direction in ("rise", "fall"):
            t_out = meas[f"t_{node}_{direction}"]
            before = [c for c in clk if c < t_out]
            if not before:
                raise CompareError(f"{node} {direction} at {t_out} s precedes every CLK rise")
            out[(node, f"cell_{direction}")] = t_out - max(before)
        out[(node, "rise_transition")] = (meas[f"t_{node}_rise_hi"] - meas[f"t_{node}_rise_lo"]) / d
        out[(node, "fall_transition")] = (meas[f"t_{node}_fall_lo"] - meas[f"t_{node}_fall_hi"]) / d
    return out


def edge_items(pvt: str, lib_path: Path | None = None, responses: dict | None = None
               ) -> dict[str, tuple[float, float]]:
    """{item: (Liberty table at the response deck's grid point, response-deck value)} for cell_rise,
    cell_fall, rise_transition and fall_transition.

    The response decks (char_sense_*.sp) find each value from the output's edge direction alone;
    each deck sits at its cell's grid point response_point()."""
    lib, tabs = _ours(lib_path or ch.liberty_file(pvt), pvt)
    h = liberty_io.read_header(lib)
    resp = responses if responses is not None else response_runs(pvt)
    items = {}
    for cell in ch.cells(pvt):
        if cell in ch.COMB:
            s = ch.COMB[cell]
            for ip, e in resp[cell]["edges"].items():
                for name, value in e.items():
                    _, _, vals = tabs[(cell, s.outpin, ip, name)]
                    i, j = response_point(pvt, cell)
                    items[f"{cell}/{ip}->{s.outpin}/{name}"] = (vals[i][j] * h.time_s, value)
        else:
            s = ch.FFS[cell]
            for (node, name), value in resp[cell]["edges"].items():
                pin = {"q": s.q, "qn": s.qn}[node]
                rel = s.clk
                if name.startswith("rst_"):
                    rel, name = s.rst, name[len("rst_"):]
                _, _, vals = tabs[(cell, pin, rel, name)]
                i, j = response_point(pvt, cell)
                items[f"{cell}/{rel}->{pin}/{name}"] = (vals[i][j] * h.time_s, value)
    return items


def edge_verdict(pvt: str, lib_path: Path | None = None, responses: dict | None = None) -> gates.Verdict:
    return direct_gate(f"check.lib_edges.{pvt}", edge_items(pvt, lib_path, responses))


def eval_function(pin_group, assign: dict[str, int]) -> int:
    """A written pin function evaluated (liberty-parser's boolean reading) at input levels."""
    import sympy
    f = pin_group.get_boolean_function("function")
    subs = {sym: bool(assign[str(sym)]) for sym in f.free_symbols}
    val = f.subs(subs)
    if val not in (sympy.true, sympy.false):
        raise CompareError(f"function {f} not decided by {assign}")
    return int(bool(val))


def written_arcs(lib_path: Path, pvt: str) -> dict[str, dict]:
    """timing_sense / timing_type / functions / ff group as written, read back by liberty-parser."""
    lib = liberty_io.parse_text(Path(lib_path).read_text())
    out = {}
    for cell in ch.cells(pvt):
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            raise CompareError(f"cell {cell}: {len(found)} groups in the Liberty (one expected)")
        cg = found[0]
        arcs = {}
        for pg in cg.get_groups("pin"):
            for tg in pg.get_groups("timing"):
                arcs[(_unq(pg.args[0]), _unq(tg["related_pin"]))] = (str(tg["timing_sense"]), str(tg["timing_type"]))
        ffs = cg.get_groups("ff")
        ff = None
        if ffs:
            g = ffs[0]
            ff = {"next_state": _unq(g["next_state"]), "clocked_on": _unq(g["clocked_on"]),
                  "clear": _unq(g["clear"]) if g["clear"] is not None else None}
        funcs = {_unq(pg.args[0]): _unq(pg["function"]) for pg in cg.get_groups("pin") if pg["function"] is not None}
        groups = {_unq(pg.args[0]): pg for pg in cg.get_groups("pin")}
        out[cell] = {"arcs": arcs, "ff": ff, "functions": funcs, "pins": groups}
    return out


def tie_deck(cell: str, pvt: str) -> str:
    """A constant cell with the supplies ramping up, its output read TIE_READ_S after they reach the
    supply, loaded by the smallest load of the spine cells' grids (a tie cell drives an input pin)."""
    spec = ch.TIES[cell]
    f = ch._f
    t_ramp = 0.5e-9
    t_read = t_ramp + TIE_READ_S
    vals = dict(ch._common(cell, pvt))
    vals.update({"outpin": spec.outpin, "load": f(min(ch.grid(pvt, c)[1][0] for c in ch.cells(pvt))),
                 "instance": ch._instance(cell, {"VDD": "vdd", "VSS": "vss", spec.outpin: "out"}),
                 "t_ramp": f(t_ramp), "t_read": f(t_read), "tstop": f(t_read + 0.1e-9)})
    return ch.fill("char_tie.sp", vals)


@trace.cached()
@functools.cache
def tie_levels(pvt: str) -> dict[str, float]:
    """{constant cell: simulated output level in V}."""
    decks = {cell: tie_deck(cell, pvt) for cell in ch.tie_cells(pvt)}
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "tie")
    return {cell: res[cell]["out_level"] for cell in decks}


def check_ties(pvt: str, lib_path: Path, levels: dict[str, float] | None = None) -> list[str]:
    """Each constant cell's written function ("1" / "0") against its simulated output level, and no
    input pin or timing arc written."""
    lib = liberty_io.parse_text(Path(lib_path).read_text())
    lv = levels if levels is not None else tie_levels(pvt)
    bad = []
    for cell in ch.tie_cells(pvt):
        spec = ch.TIES[cell]
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            bad.append(f"{cell}: {len(found)} groups in the Liberty (one expected)")
            continue
        pins = {_unq(pg.args[0]): pg for pg in found[0].get_groups("pin")}
        if set(pins) != {spec.outpin} or pins[spec.outpin].get_groups("timing"):
            bad.append(f"{cell}: pins {sorted(pins)} written, only {spec.outpin} with no arc expected")
            continue
        fn = _unq(pins[spec.outpin]["function"])
        sim = ch.rail_of(lv[cell], ch._vdd(pvt))
        if sim is None or fn != str(sim):
            bad.append(f"{cell}/{spec.outpin}: function {fn} written, simulated level {lv[cell]:.4g} V")
    return bad


def check_responses(pvt: str, lib_path: Path | None = None, responses: dict | None = None,
                    levels: dict[str, float] | None = None) -> list[str]:
    """Disagreements between the written arcs and the simulated responses (empty: all agree)."""
    lib_path = lib_path or ch.liberty_file(pvt)
    written = written_arcs(lib_path, pvt)
    resp = responses if responses is not None else response_runs(pvt)
    bad = check_ties(pvt, lib_path, levels)
    for cell in ch.cells(pvt):
        w = written[cell]
        r = resp[cell]
        if cell in ch.COMB:
            s = ch.COMB[cell]
            for ip in s.inpins:
                arc = w["arcs"].get((s.outpin, ip))
                if arc is None:
                    bad.append(f"{cell}: no arc {ip}->{s.outpin}")
                    continue
                if arc[0] != r["senses"][ip]:
                    bad.append(f"{cell} {ip}->{s.outpin}: timing_sense {arc[0]} written, {r['senses'][ip]} simulated")
                if arc[1] != "combinational":
                    bad.append(f"{cell} {ip}->{s.outpin}: timing_type {arc[1]}")
            pg = w["pins"].get(s.outpin)
            if pg is None or pg["function"] is None:
                bad.append(f"{cell}: no function on {s.outpin}")
                continue
            for assign, level in sorted(r["truth"].items()):
                got = eval_function(pg, dict(assign))
                if got != level:
                    bad.append(f"{cell}: function {w['functions'][s.outpin]} gives {got} at {dict(assign)}, "
                               f"simulated {level}")
        else:
            s = ch.FFS[cell]
            for op in ch.outputs(s):
                arc = w["arcs"].get((op, s.clk))
                if arc is None:
                    bad.append(f"{cell}: no arc {s.clk}->{op}")
                    continue
                if arc[1] != r["timing_type"]:
                    bad.append(f"{cell}/{op}: timing_type {arc[1]} written, {r['timing_type']} simulated")
                if arc[0] != "non_unate":
                    bad.append(f"{cell}/{op}: timing_sense {arc[0]} on an edge arc")
            # RESET_B low drives Q low (simulated clear "!RESET_B"): RESET_B->Q is a clear arc, positive
            # unate (both fall); RESET_B->Q_N a preset arc, negative unate (Q_N rises as RESET_B falls)
            want = {s.q: ("positive_unate", "clear"), s.qn: ("negative_unate", "preset")} \
                if r["clear"] == "!RESET_B" and r["q_n_is_not_q"] is not False else {}
            for op in ch.outputs(s):
                arc = w["arcs"].get((op, s.rst))
                if arc is None:
                    bad.append(f"{cell}: no arc {s.rst}->{op}")
                elif arc != want.get(op):
                    bad.append(f"{cell}: {s.rst}->{op} written {arc}, simulated {want.get(op)}")
            ff = w["ff"] or {}
            if ff.get("next_state") != r["next_state"]:
                bad.append(f"{cell}: next_state {ff.get('next_state')} written, {r['next_state']} simulated")
            if ff.get("clocked_on") != s.clk or r["timing_type"] != "rising_edge":
                bad.append(f"{cell}: clocked_on {ff.get('clocked_on')} vs simulated {r['timing_type']}")
            if ff.get("clear") != r["clear"]:
                bad.append(f"{cell}: clear {ff.get('clear')} written, {r['clear']} simulated")
            if s.qn and (not r["q_n_is_not_q"] or w["functions"].get(s.qn) != "IQN"):
                bad.append(f"{cell}: Q_N function {w['functions'].get(s.qn)} vs simulated Q_N = !Q: {r['q_n_is_not_q']}")
            if w["functions"].get(s.q) != "IQ" or (not s.qn and r["q_n_is_not_q"] is not None):
                bad.append(f"{cell}: Q function {w['functions'].get(s.q)} (simulated outputs: {ff_nodes(s)})")
    return bad


def record_all(pvt: str, command: str = "ribboncap.liberty.libcompare.record_all") -> dict[str, gates.Verdict]:
    """Every comparison of one corner's Liberty, recorded in figures.json as <id>.<pvt>. A written arc
    that disagrees with the simulated responses raises CompareError."""
    from ribboncap.liberty import pincap
    out = {f"accuracy.lib_kit_median.{pvt}": (kit_verdict(pvt), True),
           f"accuracy.lib_direct_worst.{pvt}": (direct_verdict(pvt), True),
           f"liberty.direct_cell_sample.{pvt}": (sample_verdict(pvt), True),
           f"check.pincap_independent.{pvt}": (pincap.compare(pvt), True),
           f"check.lib_edges.{pvt}": (edge_verdict(pvt), True)}
    for fid, (v, gate) in out.items():
        figures.record(fid, v, command, gate=gate)
    bad = check_responses(pvt)
    if bad:
        raise CompareError(f"written arcs of {pvt} disagree with the simulated responses: " + "; ".join(bad))
    return {fid: v for fid, (v, _) in out.items()}


# The gates of each corner (<id>.<pvt>) that liberty_stage returns for the flow's gate list.
GATE_IDS = ("accuracy.lib_kit_median", "accuracy.lib_direct_worst", "liberty.direct_cell_sample",
            "check.pincap_independent", "check.lib_edges")


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f} ps"


def _ff(x: float) -> str:
    return f"{x * 1e15:.3f} fF"


def report_lines(pvt: str, verdicts: dict[str, gates.Verdict], yosys_cells: dict | None) -> list[str]:
    """Markdown lines of one corner: per-table kit medians, the direct worst, pin capacitances
    (ours, the independent AC value, the kit's for reference) and the Yosys cells."""
    from ribboncap.liberty import pincap
    lines = [f"### PVT {pvt}", "", f"Liberty `{ch.liberty_file(pvt).name}` on the index of the kit's own delay "
             f"tables of each cell (template {ch.settings()['grid_template']}), each interval of both axes cut "
             f"into {ch.settings()['index_subdivisions']} geometric steps ("
             + "; ".join(f"{c}: {len(ch.grid(pvt, c)[0])} x {len(ch.grid(pvt, c)[1])}, loads up to "
                         f"{ch.grid(pvt, c)[1][-1] * 1e12:g} pF" for c in ch.cells(pvt)) + ").", ""]
    for fid, v in verdicts.items():
        lines.append(f"- {v.text()}")
    vk = verdicts[f"accuracy.lib_kit_median.{pvt}"]
    lines += ["", "| table | median |rel error| against the kit |", "|---|---|"]
    for name, (val, lim, _) in vk.detail.items():
        lines.append(f"| {name} | {100 * val:.1f} % (limit {100 * lim:.0f} %) |")
    vd = verdicts[f"accuracy.lib_direct_worst.{pvt}"]
    m, r, e = vd.detail[vd.worst_item]
    lines += ["", f"Direct gate worst item: {vd.worst_item}: Liberty {_ps(m)}, ngspice {_ps(r)}, "
                  f"error {_ps(e)} ({vd.value:.2f} of its allowance). Worst per gate point (error over "
                  "allowance; the first point lies in the first interval of both axes, the second in the last):"]
    for (cell, point), (ratio, item) in sorted(worst_by_point(vd).items()):
        lines.append(f"- {cell} at {point}: {ratio:.2f} ({item})")
    kit_caps = _kit_pin_caps(pvt)
    ours = ch.pin_caps(pvt)
    ac = pincap.ac_caps(pvt)
    allow = config.accuracy("independent_check_max_rel")
    lines += ["", "| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) | "
              "rise - fall |", "|---|---|---|---|---|---|"]
    for key in sorted(ours):
        cr, cf = ours[key]
        small = abs(cr - cf) <= allow * max(cr, cf)
        lines.append(f"| {'/'.join(key)} | {_ff(cr)} | {_ff(cf)} | {_ff(ac[key])} | "
                     f"{_ff(kit_caps[key]) if key in kit_caps else 'none'} | "
                     f"{100 * (cr - cf) / max(cr, cf):+.1f} %{' (a swap cannot be seen)' if small else ''} |")
    lines += ["", f"The AC admittance gives one capacitance per pin, so the independent check cannot see "
                  f"rise_capacitance and fall_capacitance swapped on any pin; where the two differ by at most its "
                  f"allowance ({100 * allow:g} %), marked above, a swap also moves no value by more than that allowance."]
    if yosys_cells is not None:
        lines += ["", "Yosys mapping with this Liberty: " + ", ".join(f"{k} x{n}" for k, n in sorted(yosys_cells.items()))]
    return lines + [""]


def worst_by_point(v: gates.Verdict) -> dict[tuple[str, str], tuple[float, str]]:
    """{(cell, point): (largest |error| / allowance, item)} over a direct verdict's items
    (item names cell/arc/table@point; allowance as direct_gate's)."""
    rel = config.accuracy("lib_direct_worst_rel")
    ab = config.accuracy("lib_direct_worst_abs_ps") * 1e-12
    out: dict[tuple[str, str], tuple[float, str]] = {}
    for item, (m, r, e) in v.detail.items():
        cell, point = item.split("/", 1)[0], item.rsplit("@", 1)[1]
        ratio = abs(m - r) / max(rel * abs(r), ab)
        if (cell, point) not in out or ratio > out[(cell, point)][0]:
            out[(cell, point)] = (ratio, item)
    return out


def _kit_pin_caps(pvt: str) -> dict[tuple[str, str], float]:
    """The kit's pin capacitance of every characterised pin (for the report only; nothing is judged on it)."""
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    h = ch.header(pvt)
    out = {}
    for cell in ch.cells(pvt):
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            raise CompareError(f"kit Liberty: {len(found)} groups for {cell}")
        for pin in ch.input_pins(cell):
            pg = found[0].get_groups("pin", pin)
            if len(pg) != 1 or pg[0]["capacitance"] is None:
                raise CompareError(f"kit Liberty: no capacitance for {cell}/{pin}")
            out[(cell, pin)] = float(pg[0]["capacitance"]) * h.cap_f
    return out


@trace.cached()
@functools.cache
def liberty_stage(command: str = "ribboncap.liberty.libcompare.liberty_stage") -> dict:
    """The whole Liberty stage at every PVT corner of config [pvt]: characterise, write, compare and
    record, OpenSTA read and Yosys map of each corner's Liberty.

    Returns {'liberty': {pvt: path}, 'verdicts': {id.pvt: Verdict}, 'gates': [gate Verdicts],
    'yosys_cells': {pvt: {...}}, 'lines': [markdown lines]}. Raises on any failure that keeps a check
    from running (including an OpenSTA or Yosys warning and a written arc that disagrees with the
    simulated response); a missed gate is in its verdict."""
    from ribboncap.liberty import constraint_check, constraints, yosys_map
    paths_, verdicts, lines, ycells = {}, {}, [], {}
    gates_ = []
    for pvt in ch.corners():
        paths_[pvt] = ch.liberty_file(pvt)
        v = record_all(pvt, command)
        verdicts.update(v)
        gates_ += [v[f"{g}.{pvt}"] for g in GATE_IDS]
        if constraints.sample_arcs(pvt):
            cv = constraint_check.record_all(pvt, command)
            verdicts.update(cv)
            gates_ += [cv[f"{g}.{pvt}"] for g in constraint_check.GATE_IDS if f"{g}.{pvt}" in cv]
        yosys_map.sta_read(pvt)
        ycells[pvt] = yosys_map.yosys_map(pvt)
        lines += report_lines(pvt, v, ycells[pvt]) + constraint_check.report_lines(pvt)
    bench = constraint_check.benchmark_lines()
    if bench:
        lines += ["#### Constraint characterisation: ngspice runs and time per timing_type (benchmark figures, "
                  "this process; the grid, direct, sample, capture and sign runs together)", ""] + bench + [""]
    return {"liberty": paths_, "verdicts": verdicts, "gates": gates_, "yosys_cells": ycells, "lines": lines}
