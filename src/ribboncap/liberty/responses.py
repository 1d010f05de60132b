"""The cells' declared behaviour against simulated responses, per PVT corner.

- check_responses: the written timing_sense / timing_type / function / ff group against simulated
  responses (templates char_sense_comb.sp and char_sense_ff.sp, its optional block qn where the cell has
  Q_N): each arc's sense from the output levels around the input's edges, each function against the
  simulated truth table, the flip-flop's rising_edge type, next_state and clear from a sequence that moves
  one input at a time; and each constant cell's function (tie_cells.check_ties).
- edge_items: the response decks also find cell_rise, cell_fall, rise_transition and fall_transition from
  the output edge's direction alone (not from the characterisation deck's edge mapping), beside the
  written tables at the same grid point (libcompare.edge_verdict judges them).

The deck builders take a corner.Corner or a config [pvt] name, resolved at their top.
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
from ribboncap.liberty import liberty_build, recipes
from ribboncap.liberty.libread import CompareError, _ours, _unq, positions
from ribboncap.liberty.tie_cells import check_ties

# A settled logic level in the response decks lies within this fraction of the supply from a rail.
RAIL_BAND = 0.1


def response_point(pvt: str, cell: str) -> tuple[int, int]:
    """Grid position (i, j) in our index of the response decks' point: the kit index's second input
    transition and, for a combinational cell, the kit's second load, for a flip-flop the kit's first."""
    slews, loads = dg.grid(pvt, cell)
    ks, kl = dg.kit_grid(pvt, cell)
    return positions(slews, [ks[1]])[0], positions(loads, [kl[1] if cell in recipes.COMB else kl[0]])[0]


def sense_comb_deck(cell: str, inpin: str, side_level: int, pvt: str | corner_.Corner) -> str:
    c = corner_.resolve(pvt)
    s = recipes.COMB[cell]
    i, j = response_point(c.name, cell)
    nodes, side = dt.comb_nodes(s, inpin, c, side_level)
    ramp = dt.ramp_full(dg.grid(c.name, cell)[0][i], "rise", c.header)
    t_r0, t_r1 = 0.5e-9, 0.5e-9 + ramp
    t_f0 = t_r1 + dt.SETTLE_S
    t_f1 = t_f0 + ramp
    tstop = t_f1 + dt.SETTLE_S
    vals = dict(dt._common(cell, c))
    f = dt._f
    th = dt._thresholds(c)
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
    vals.update({"inpin": inpin, "outpin": s.outpin, "load": f(dg.grid(c.name, cell)[1][j]), "side_sources": side,
                 "crossings": crossings,
                 "instance": dt._instance(cell, nodes),
                 "t_r0": f(t_r0), "t_r1": f(t_r1), "t_f0": f(t_f0), "t_f1": f(t_f1), "tstop": f(tstop),
                 "t_a": f(t_r0 / 2), "t_b": f(t_f0 - 0.1e-9), "t_c": f(tstop - 0.1e-9)})
    return dt.fill("char_sense_comb.sp", vals)


# One input moves per step (node, new level); the first read is the cleared state.
FF_STEPS = (("rst", 1), ("d", 1), ("clk", 1), ("d", 0), ("clk", 0), ("clk", 1), ("d", 1), ("clk", 0),
            ("clk", 1), ("rst", 0))


def sense_ff_deck(cell: str, pvt: str | corner_.Corner) -> tuple[str, int]:
    """The response deck of a flip-flop and its number of reads."""
    c = corner_.resolve(pvt)
    s = recipes.FFS[cell]
    v = c.vdd
    f = dt._f
    i, j = response_point(c.name, cell)
    e = dt.ramp_full(dg.grid(c.name, cell)[0][i], "rise", c.header)
    step = dt.SETTLE_S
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
    vals = dict(dt._common(cell, c), **dt._thresholds(c))
    nodes = {s.q: "q", s.clk: "clk", s.d: "d", s.rst: "rst", "VDD": "vdd", "VSS": "vss"}
    if s.qn:
        nodes[s.qn] = "qn"
    vals.update({"clkpin": s.clk, "dpin": s.d, "rstpin": s.rst, "outpins": "/".join(recipes.outputs(s)),
                 "steps": "\n".join(comments), "load": f(dg.grid(c.name, cell)[1][j]),
                 "instance": dt._instance(cell, nodes),
                 "rst_pwl": txt(pwl["rst"]), "d_pwl": txt(pwl["d"]), "clk_pwl": txt(pwl["clk"]),
                 "tstop": f(reads[-1] + 0.2e-9), "reads": "\n".join(lines)})
    return dt.fill("char_sense_ff.sp", vals, {"qn": bool(s.qn)}), len(reads)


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
    for cell in recipes.cells(pvt):
        if cell in recipes.COMB:
            s = recipes.COMB[cell]
            for ip in s.inpins:
                for lvl in _side_levels(s):
                    decks[f"{cell}_{ip}_side{lvl}"] = sense_comb_deck(cell, ip, lvl, pvt)
        else:
            decks[cell], names[cell] = sense_ff_deck(cell, pvt)
    res = ngspice.run_many(decks, paths.build_dir() / "char" / pvt / "response")
    c = corner_.resolve(pvt)
    v = c.vdd
    out = {}
    for cell in recipes.cells(pvt):
        if cell in recipes.COMB:
            s = recipes.COMB[cell]
            senses, truth, edges = {}, {}, {}
            for ip in s.inpins:
                for lvl in _side_levels(s):
                    meas = res[f"{cell}_{ip}_side{lvl}"]
                    sense = comb_sense(meas, v)
                    if lvl == s.side_level:
                        senses[ip] = sense
                        edges[ip] = _comb_edges(meas, c.header.slew_derate)
                    for k in (0, 1):
                        assign = tuple(sorted([(ip, k)] + [(p, lvl) for p in s.inpins if p != ip]))
                        x = meas[f"out_{k}"] / v
                        if RAIL_BAND <= x <= 1 - RAIL_BAND:
                            raise CompareError(f"{cell}: output between rails ({x:.2f} of the supply)")
                        truth[assign] = int(x > 1 - RAIL_BAND)
            out[cell] = {"senses": senses, "truth": truth, "edges": edges}
        else:
            out[cell] = ff_arc_type(ff_behaviour(res[cell], v, names[cell], ff_nodes(recipes.FFS[cell])))
            out[cell]["edges"] = _ff_edges(res[cell], c.header.slew_derate, bool(recipes.FFS[cell].qn))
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
    lib, tabs = _ours(lib_path or liberty_build.liberty_file(pvt), pvt)
    h = liberty_io.read_header(lib)
    resp = responses if responses is not None else response_runs(pvt)
    items = {}
    for cell in recipes.cells(pvt):
        if cell in recipes.COMB:
            s = recipes.COMB[cell]
            for ip, e in resp[cell]["edges"].items():
                for name, value in e.items():
                    _, _, vals = tabs[(cell, s.outpin, ip, name)]
                    i, j = response_point(pvt, cell)
                    items[f"{cell}/{ip}->{s.outpin}/{name}"] = (vals[i][j] * h.time_s, value)
        else:
            s = recipes.FFS[cell]
            for (node, name), value in resp[cell]["edges"].items():
                pin = {"q": s.q, "qn": s.qn}[node]
                rel = s.clk
                if name.startswith("rst_"):
                    rel, name = s.rst, name[len("rst_"):]
                _, _, vals = tabs[(cell, pin, rel, name)]
                i, j = response_point(pvt, cell)
                items[f"{cell}/{rel}->{pin}/{name}"] = (vals[i][j] * h.time_s, value)
    return items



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
    for cell in recipes.cells(pvt):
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



def check_responses(pvt: str, lib_path: Path | None = None, responses: dict | None = None,
                    levels: dict[str, float] | None = None) -> list[str]:
    """Disagreements between the written arcs and the simulated responses (empty: all agree)."""
    lib_path = lib_path or liberty_build.liberty_file(pvt)
    written = written_arcs(lib_path, pvt)
    resp = responses if responses is not None else response_runs(pvt)
    bad = check_ties(pvt, lib_path, levels)
    for cell in recipes.cells(pvt):
        w = written[cell]
        r = resp[cell]
        if cell in recipes.COMB:
            s = recipes.COMB[cell]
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
            s = recipes.FFS[cell]
            for op in recipes.outputs(s):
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
            for op in recipes.outputs(s):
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

