"""Crosstalk bench: victim V between aggressors A and B, into the receiver pin of the victim cell.

One ngspice deck per case (templates/xtalk_bench.sp), filled from the configuration ([spine], [bench],
pvt.<name>, layer.<spine layer>), the kit Liberty header (thresholds) and the capacitances of one
spacing (C to ground and Cm per unit length, in aF/um, as spine_caps() gives them: Magic's whole-line values
of the spine's structures, ribboncap.extraction.structure_caps.line_caps). A coupling Magic did not report
(A-B, the second neighbours) is None there: the deck places no capacitor for it and its header says so.

Cases per spacing:
- edge cases: the victim rises or falls; aggressor A quiet (held by its driver), switching with the same
  edge as the victim, or with the opposite edge; its driver input switches at the victim driver's input
  edge time plus [bench] aggressor_skew_ps. Aggressor B is held quiet by its own driver in every case.
  Measures: delay from the victim driver's input to the receiver pin (input thresholds of the kit header,
  rise or fall as the edge at each node), and the transition at the receiver pin between the header's
  slew thresholds divided by slew_derate_from_library (the Liberty convention).
- glitch cases: the victim driver's input is held low or high; A switches so that its edge moves the
  victim away from its rail (rising on a low victim, falling on a high one). Measure: the extreme of the
  receiver pin voltage between A's edge and the clock edge, minus the rail.

Stimuli: ideal linear ramps whose slew-threshold crossing time is the SDC input transition
([sdc] input_transition_ns) times slew_derate_from_library, so the ramp's full swing takes that time
divided by (upper - lower threshold). The clock pulses once before the data edge (so the flop holds a
known state) and rises again [bench] clk_after_edge_ps after the data edge, so the flop does not sample
during the measured edge. RESET_B is held at the supply.

Results are in seconds and volts (SI). Push-out = value(mode) - value(quiet), per victim edge.
"""
from __future__ import annotations

import functools
import hashlib
import json
import string
import threading
from concurrent.futures import ThreadPoolExecutor
from importlib import resources
from pathlib import Path

import numpy as np
import pandas as pd
from spicelib import RawRead

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.decks import ladder, ngspice
from ribboncap.inputs import config, kit, liberty_io, paths

PS = 1e-12          # seconds per ps (configuration keys named *_ps)
NS = 1e-9           # seconds per ns (configuration keys named *_ns)

MODES = ("quiet", "same_edge", "opposite_edge")
EDGES = ("rise", "fall")
LEVELS = ("low", "high")


class BenchError(RuntimeError):
    pass


def settings() -> dict:
    """The [bench] section of the study configuration (a missing key raises KeyError)."""
    return config.study()["bench"]


def template() -> string.Template:
    return string.Template(resources.files("ribboncap.decks").joinpath("templates/xtalk_bench.sp").read_text())


def edge_cases() -> list[str]:
    return [f"{edge}_{mode}" for edge in EDGES for mode in MODES]


def glitch_cases() -> list[str]:
    return [f"glitch_{level}" for level in LEVELS]


def all_cases() -> list[str]:
    return edge_cases() + glitch_cases()


# --- cells -------------------------------------------------------------------------------------------

@functools.cache
def _lib_cell(cell: str, pvt: str):
    kit.check_cell(cell, pvt)
    lib = liberty_io.parse_file(kit.liberty_path(pvt))
    for c in lib.get_groups("cell"):
        if str(c.args[0]).strip('"') == cell:
            return c
    raise kit.KitError(f"cell '{cell}' not in the kit Liberty for {pvt}")


def pin_directions(cell: str, pvt: str = "typ") -> dict[str, str]:
    out = {}
    for p in _lib_cell(cell, pvt).get_groups("pin"):
        out[str(p.args[0]).strip('"')] = str(p["direction"]).strip('"')
    return out


def inverting(cell: str, pvt: str = "typ") -> bool:
    """True if the cell's single output is the complement of its single input (Liberty `function`)."""
    c = _lib_cell(cell, pvt)
    ins = [str(p.args[0]).strip('"') for p in c.get_groups("pin") if str(p["direction"]).strip('"') == "input"]
    outs = [p for p in c.get_groups("pin") if str(p["direction"]).strip('"') == "output"]
    if len(ins) != 1 or len(outs) != 1 or outs[0]["function"] is None:
        raise BenchError(f"{cell}: not a one-input one-output driver")
    fn = str(outs[0]["function"]).strip('"').replace(" ", "")
    if fn in (ins[0], f"({ins[0]})"):
        return False
    if fn in (f"!{ins[0]}", f"!({ins[0]})", f"{ins[0]}'", f"({ins[0]})'"):
        return True
    raise BenchError(f"{cell}: unparsed function '{fn}'")


def instance(name: str, cell: str, nets: dict[str, str], pvt: str = "typ") -> str:
    """An X line with the kit netlist's port order; every port must be given a net."""
    kit.check_cell(cell, pvt)
    ports = kit.subckt_pins(cell)
    missing = [p for p in ports if p not in nets]
    extra = [p for p in nets if p not in ports]
    if missing or extra:
        raise BenchError(f"{cell}: ports not connected {missing}, unknown ports {extra}")
    return f"X{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def _driver_nets(cell: str, inp: str, out: str, pvt: str) -> dict[str, str]:
    d = pin_directions(cell, pvt)
    nets = {"VDD": "vdd", "VSS": "vss"}
    for p, direction in d.items():
        nets[p] = inp if direction == "input" else out
    return nets


def _receiver_nets(cell: str, pin: str, net: str, prefix: str, pvt: str, tie_inputs: bool = True) -> dict[str, str]:
    """Receiver pin on `net`; outputs open; with tie_inputs, clock on clk and active-low resets and
    sets at the supply, otherwise any other input raises (an aggressor load has one input)."""
    d = pin_directions(cell, pvt)
    if pin not in d or d[pin] != "input":
        raise BenchError(f"{cell}/{pin}: not an input pin")
    nets = {"VDD": "vdd", "VSS": "vss"}
    for p, direction in d.items():
        if p == pin:
            nets[p] = net
        elif direction == "output":
            nets[p] = f"{prefix}_{p.lower()}"
        elif not tie_inputs:
            raise BenchError(f"{cell}/{p}: the aggressor load must have one input")
        elif p == "CLK":
            nets[p] = "clk"
        elif p in ("RESET_B", "SET_B"):
            nets[p] = "vdd"
        else:
            raise BenchError(f"{cell}/{p}: no rule to tie this input in the bench")
    return nets


# --- stimuli -----------------------------------------------------------------------------------------

def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _step(t0: float, ramp: float, v0: float, v1: float) -> str:
    return _pwl([(0.0, v0), (t0, v0), (t0 + ramp, v1)])


def timing(pvt: str = "typ") -> dict[str, float]:
    """Event times (s) and the full-swing ramp time of every stimulus."""
    b = settings()
    h = liberty_io.kit_header(pvt)
    tr = config.study()["sdc"]["input_transition_ns"] * NS
    ramp = tr * h.slew_derate / (h.slew_upper_rise - h.slew_lower_rise)
    if (h.slew_upper_fall - h.slew_lower_fall) != (h.slew_upper_rise - h.slew_lower_rise):
        raise BenchError("rise and fall slew thresholds span different fractions; the bench uses one ramp")
    clk_rise1 = b["clk_pulse_rise_ps"] * PS
    clk_fall1 = b["clk_pulse_fall_ps"] * PS
    edge = b["edge_ps"] * PS
    clk_rise2 = edge + b["clk_after_edge_ps"] * PS
    stop = clk_rise2 + b["after_clk_ps"] * PS
    if not (ramp < clk_rise1 and clk_rise1 + ramp < clk_fall1 and clk_fall1 + ramp < edge < clk_rise2 < stop):
        raise BenchError("bench event times out of order ([bench] *_ps)")
    return {"ramp": ramp, "edge": edge, "skew": b["aggressor_skew_ps"] * PS, "clk_rise1": clk_rise1,
            "clk_fall1": clk_fall1, "clk_rise2": clk_rise2, "stop": stop}


# --- decks -------------------------------------------------------------------------------------------

def spine_caps() -> dict[int, dict]:
    """Magic's whole-line capacitances of the spine's structures (its layer, surrounding and length), by
    spacing multiple: the bench's default input."""
    from ribboncap.extraction import structure_caps
    from ribboncap.layouts.structures import Family
    sp = config.spine()
    return structure_caps.line_caps(Family(sp["layer"], sp["surrounding"]), float(sp["length_um"]))


def _caps_check(caps: dict) -> None:
    for k in ("cg_af_um", "cm_af_um", "length_um", "width_um", "space_um"):
        if k not in caps:
            raise BenchError(f"spacing caps missing '{k}'")
    for k in ("A", "V", "B"):
        if k not in caps["cg_af_um"]:
            raise BenchError(f"cg_af_um missing '{k}'")
    for k in ("A-V", "V-B", "A-B"):
        if k not in caps["cm_af_um"]:
            raise BenchError(f"cm_af_um missing '{k}'")


def deck(caps: dict, case: str, pvt: str = "typ", segments: int | None = None,
         step_ps: float | None = None, with_measures: bool = True) -> str:
    """The filled deck for one case of one spacing. segments/step_ps override the configuration and
    with_measures=False drops the .meas lines and saves the probed nodes only (the independent check)."""
    _caps_check(caps)
    if case not in all_cases():
        raise BenchError(f"unknown case '{case}'")
    sp = config.spine()
    b = settings()
    p = config.pvt(pvt)
    trace.touch(f"pvt.{pvt}")
    h = liberty_io.kit_header(pvt)
    vdd = float(p["vdd_v"])
    n = int(segments if segments is not None else sp["ladder_segments"])
    step = (step_ps if step_ps is not None else sp["tran_step_ps"]) * PS
    t = timing(pvt)
    lay = config.layer(sp["layer"])
    seg = ladder.segment(caps["length_um"], caps["width_um"], lay["rs_mohm_sq"][1], n)

    vdrv, adrv, rcv, rpin = sp["victim_driver"], sp["aggressor_driver"], sp["victim_cell"], sp["victim_pin"]
    trace.touch(f"bench.{rcv}.{rpin}.{vdrv}")
    load, load_pin = b["aggressor_load"], b["aggressor_load_pin"]
    v_inv, a_inv = inverting(vdrv, pvt), inverting(adrv, pvt)
    quiet_in = {"low": 0.0, "high": vdd}[b["quiet_aggressor_input"]]
    clk = _pwl([(0.0, 0.0), (t["clk_rise1"], 0.0), (t["clk_rise1"] + t["ramp"], vdd), (t["clk_fall1"], vdd),
                (t["clk_fall1"] + t["ramp"], 0.0), (t["clk_rise2"], 0.0), (t["clk_rise2"] + t["ramp"], vdd)])
    ta = t["edge"] + t["skew"]
    far = ladder.node("v", n)
    measures: list[str] = []
    if case.startswith("glitch_"):
        level = case.split("_", 1)[1]
        v_out_high = level == "high"
        vin_level = vdd if (v_out_high != v_inv) else 0.0
        vin = _pwl([(0.0, vin_level)])
        a_rises = not v_out_high            # A moves the victim away from its rail
        a_in_rises = a_rises != a_inv
        ain = _step(ta, t["ramp"], 0.0 if a_in_rises else vdd, vdd if a_in_rises else 0.0)
        a_state = f"switching ({'rising' if a_rises else 'falling'} at its driver output)"
        func = "MIN" if v_out_high else "MAX"
        measures.append(f".meas tran vpeak {func} v({far}) FROM={t['edge']:.6g} TO={t['clk_rise2']:.6g}")
        title = f"glitch, victim held {level}"
    else:
        edge, mode = case.split("_", 1)
        v_in_rises = edge == "rise"
        v_out_rises = v_in_rises != v_inv
        vin = _step(t["edge"], t["ramp"], 0.0 if v_in_rises else vdd, vdd if v_in_rises else 0.0)
        if mode == "quiet":
            ain = _pwl([(0.0, quiet_in)])
            a_state = f"quiet (driver input held at {b['quiet_aggressor_input']})"
        else:
            a_out_rises = v_out_rises if mode == "same_edge" else not v_out_rises
            a_in_rises = a_out_rises != a_inv
            ain = _step(ta, t["ramp"], 0.0 if a_in_rises else vdd, vdd if a_in_rises else 0.0)
            a_state = f"switching ({'rising' if a_out_rises else 'falling'} at its driver output)"
        th_in = h.input_rise if v_in_rises else h.input_fall
        th_d = h.input_rise if v_out_rises else h.input_fall
        in_dir = "RISE" if v_in_rises else "FALL"
        d_dir = "RISE" if v_out_rises else "FALL"
        lo = h.slew_lower_rise if v_out_rises else h.slew_lower_fall
        hi = h.slew_upper_rise if v_out_rises else h.slew_upper_fall
        first, second = (lo, hi) if v_out_rises else (hi, lo)
        td = f"TD={t['edge']:.6g}"
        measures.append(f".meas tran delay TRIG v(vin) VAL={th_in * vdd:.6g} {td} {in_dir}=1 "
                        f"TARG v({far}) VAL={th_d * vdd:.6g} {td} {d_dir}=1")
        measures.append(f".meas tran tslew TRIG v({far}) VAL={first * vdd:.6g} {td} {d_dir}=1 "
                        f"TARG v({far}) VAL={second * vdd:.6g} {td} {d_dir}=1")
        measures.append(f".meas tran dfirst TRIG v(vin) VAL={th_in * vdd:.6g} {td} {in_dir}=1 "
                        f"TARG v({far}) VAL={first * vdd:.6g} {td} {d_dir}=1")
        measures.append(f".meas tran dsecond TRIG v(vin) VAL={th_in * vdd:.6g} {td} {in_dir}=1 "
                        f"TARG v({far}) VAL={second * vdd:.6g} {td} {d_dir}=1")
        title = f"victim {edge}, aggressor {mode}"

    cells = [
        instance("VDRV", vdrv, _driver_nets(vdrv, "vin", ladder.node("v", 0), pvt), pvt),
        instance("ADRV", adrv, _driver_nets(adrv, "ain", ladder.node("a", 0), pvt), pvt),
        instance("BDRV", adrv, _driver_nets(adrv, "bin", ladder.node("b", 0), pvt), pvt),
        instance("RCV", rcv, _receiver_nets(rcv, rpin, far, "rcv", pvt), pvt),
        instance("ALOAD", load, _receiver_nets(load, load_pin, ladder.node("a", n), "aload", pvt, tie_inputs=False), pvt),
        instance("BLOAD", load, _receiver_nets(load, load_pin, ladder.node("b", n), "bload", pvt, tie_inputs=False), pvt),
    ]
    cg, cm = caps["cg_af_um"], caps["cm_af_um"]
    ladders = (ladder.ladder("a", seg, cg["A"]) + ladder.ladder("v", seg, cg["V"]) + ladder.ladder("b", seg, cg["B"]))
    couplings = (ladder.coupling("v", "a", seg, cm["A-V"]) + ladder.coupling("v", "b", seg, cm["V-B"])
                 + (ladder.coupling("b", "a", seg, cm["A-B"]) if cm["A-B"] is not None else []))
    fill = {
        "title": title, "victim_driver": vdrv, "segments": n, "layer": sp["layer"], "victim_cell": rcv,
        "victim_pin": rpin, "aggressor_driver": adrv, "agg_load": load, "agg_load_pin": load_pin,
        "a_state": a_state, "b_input": b["quiet_aggressor_input"],
        "length_um": f"{caps['length_um']:g}", "width_um": f"{caps['width_um']:g}",
        "space_um": f"{caps['space_um']:g}", "r_seg": f"{seg.r_ohm:.6g}",
        "cg_a": f"{cg['A']:.6g}", "cg_v": f"{cg['V']:.6g}", "cg_b": f"{cg['B']:.6g}",
        "cm_av": f"{cm['A-V']:.6g}", "cm_vb": f"{cm['V-B']:.6g}", "cm_ab": "not reported by Magic (no capacitor)" if cm["A-B"] is None else f"{cm['A-B']:.6g}",
        "pvt": pvt, "vdd_v": f"{vdd:g}", "temp_c": f"{float(p['temp_c']):g}", "mos": p["mos"],
        "kit_name": config.study()["kit"]["name"], "mos_lib": kit.mos_lib_line(pvt),
        "cell_netlist": str(kit.kit_file("cell_netlist")),
        "vin_pwl": vin, "ain_pwl": ain, "bin_v": f"{quiet_in:g}", "clk_pwl": clk,
        "cells": "\n".join(cells), "ladders": "\n".join(ladders), "couplings": "\n".join(couplings),
        "step": f"{step:.6g}", "stop": f"{t['stop']:.6g}",
        "measures": "\n".join(measures) if with_measures else "* (no .meas lines: waveforms read from the raw file)",
        "saves": "" if with_measures else f".save v(vin) v(ain) v({far}) v({ladder.node('a', n)})",
    }
    return template().substitute(fill)


# --- runs --------------------------------------------------------------------------------------------

def _tag(caps: dict) -> str:
    digest = hashlib.sha1(json.dumps(caps, sort_keys=True).encode()).hexdigest()[:8]
    return f"s{caps['space_um']:g}um_{digest}"


def results(measures: dict[str, dict[str, float]], pvt: str = "typ") -> dict:
    """Delay, transition, push-outs and glitch peaks from the measures of one spacing's cases."""
    vdd = float(config.pvt(pvt)["vdd_v"])
    h = liberty_io.kit_header(pvt)
    missing = [c for c in all_cases() if c not in measures]
    if missing:
        raise BenchError(f"cases missing: {missing}")
    delay = {e: {m: measures[f"{e}_{m}"]["delay"] for m in MODES} for e in EDGES}
    slew = {e: {m: measures[f"{e}_{m}"]["tslew"] / h.slew_derate for m in MODES} for e in EDGES}
    first = {e: {m: measures[f"{e}_{m}"]["dfirst"] for m in MODES} for e in EDGES}
    second = {e: {m: measures[f"{e}_{m}"]["dsecond"] for m in MODES} for e in EDGES}
    for e in EDGES:
        for m in MODES:
            if not (delay[e][m] > 0 and slew[e][m] > 0):
                raise BenchError(f"{e} {m}: non-positive delay or transition ({delay[e][m]}, {slew[e][m]})")
    rail = {"low": 0.0, "high": vdd}
    glitch = {lv: measures[f"glitch_{lv}"]["vpeak"] - rail[lv] for lv in LEVELS}
    return {
        "delay_s": delay, "slew_s": slew, "first_s": first, "second_s": second,
        "delay_pushout_s": {e: {m: delay[e][m] - delay[e]["quiet"] for m in MODES} for e in EDGES},
        "slew_pushout_s": {e: {m: slew[e][m] - slew[e]["quiet"] for m in MODES} for e in EDGES},
        "glitch_v": glitch,
    }


def _decks(caps: dict, pvt: str) -> dict[str, str]:
    return {c: deck(caps, c, pvt) for c in all_cases()}


_RESULTS: dict[tuple[str, str], dict] = {}     # in-process memo: (caps as JSON, pvt) -> results()
_LOCK = threading.Lock()


def _key(caps: dict) -> str:
    return json.dumps(caps, sort_keys=True)


def run_batch(spine_caps: dict, pvt: str = "typ") -> dict:
    """All cases of all spacings, the ones not yet run in this process in one pool; returns
    {spacing: results()}. Memoised in-process on the caps' values."""
    trace.touch("bench.{victim_cell}.{victim_pin}.{victim_driver}".format(**config.spine()))
    trace.touch(f"pvt.{pvt}")
    for caps in spine_caps.values():
        _caps_check(caps)
    with _LOCK:
        todo = {s: c for s, c in spine_caps.items() if (_key(c), pvt) not in _RESULTS}
        decks = {}
        for s, caps in todo.items():
            tag = _tag(caps)
            for c, text in _decks(caps, pvt).items():
                decks[f"{tag}/{c}"] = text
        if decks:
            out = ngspice.run_many(decks, paths.build_dir() / "bench" / pvt)
            for s, caps in todo.items():
                tag = _tag(caps)
                _RESULTS[(_key(caps), pvt)] = results({c: out[f"{tag}/{c}"] for c in all_cases()}, pvt)
        return {s: json.loads(json.dumps(_RESULTS[(_key(c), pvt)])) for s, c in spine_caps.items()}


def run_spacing(caps: dict, pvt: str = "typ") -> dict:
    """All modes, edges and glitches for one spacing (8 ngspice runs, about 0.5 s each, in parallel).
    Memoised in-process on the caps' values."""
    return run_batch({"one": caps}, pvt)["one"]


def frame(spine_caps: dict, res: dict) -> pd.DataFrame:
    """One row per (spacing, case): edge rows carry delay/slew and push-outs, glitch rows the peak."""
    rows = []
    for s in sorted(spine_caps):
        caps, r = spine_caps[s], res[s]
        base = {"spacing_multiple": s, "space_um": caps["space_um"], "length_um": caps["length_um"],
                "cg_a_af_um": caps["cg_af_um"]["A"], "cg_v_af_um": caps["cg_af_um"]["V"],
                "cg_b_af_um": caps["cg_af_um"]["B"], "cm_av_af_um": caps["cm_af_um"]["A-V"],
                "cm_vb_af_um": caps["cm_af_um"]["V-B"], "cm_ab_af_um": caps["cm_af_um"]["A-B"]}
        for e in EDGES:
            for m in MODES:
                rows.append({**base, "kind": "edge", "edge": e, "mode": m,
                             "delay_s": r["delay_s"][e][m], "slew_s": r["slew_s"][e][m],
                             "first_s": r["first_s"][e][m], "second_s": r["second_s"][e][m],
                             "delay_pushout_s": r["delay_pushout_s"][e][m],
                             "slew_pushout_s": r["slew_pushout_s"][e][m], "glitch_v": float("nan")})
        for lv in LEVELS:
            rows.append({**base, "kind": "glitch", "edge": lv, "mode": "glitch", "delay_s": float("nan"),
                         "slew_s": float("nan"), "first_s": float("nan"), "second_s": float("nan"), "delay_pushout_s": float("nan"), "slew_pushout_s": float("nan"),
                         "glitch_v": r["glitch_v"][lv]})
    return pd.DataFrame(rows)


def run_spine(spine_caps: dict, pvt: str = "typ") -> pd.DataFrame:
    """All spacings: 8 runs per spacing in one pool (24 runs for 3 spacings; about 3 s on 8 cores).
    Memoised in-process on the caps' values (shared with run_spacing)."""
    return frame(spine_caps, run_batch(spine_caps, pvt))


# --- independent check: a finer deck, waveforms read back and measured in numpy ----------------------

def run_raw(deck_text: str, run_dir: Path, name: str = "deck") -> Path:
    """Run ngspice -b -r <name>.raw on a deck (ngspice.run_raw); a non-zero exit, an error line or a
    missing raw raises."""
    return ngspice.run_raw(deck_text, run_dir, name)


def read_raw(raw: Path, names: list[str]) -> dict[str, np.ndarray]:
    """time and the named vectors from an ngspice raw file (spicelib RawRead)."""
    raw = Path(raw)
    if not raw.is_file():
        raise BenchError(f"raw file missing: {raw}")
    try:
        r = RawRead(str(raw), verbose=False)
        out = {"time": np.abs(np.asarray(r.get_trace("time").get_wave(), dtype=float))}
        for n in names:
            out[n] = np.asarray(r.get_trace(n).get_wave(), dtype=float)
    except Exception as exc:        # spicelib raises its own types for a truncated or garbled file
        raise BenchError(f"{raw}: unreadable ({exc})") from exc
    if len(out["time"]) < 3 or np.any(np.diff(out["time"]) < 0):
        raise BenchError(f"{raw}: unreadable time axis")
    return out


def crossing(t, v, value: float, rising: bool, after: float) -> float:
    """First time at or after `after` where v crosses `value` in the given direction (linear between
    points). No crossing raises BenchError."""
    t = np.asarray(t)
    v = np.asarray(v)
    s = (v - value) if rising else (value - v)
    idx = np.nonzero((t[1:] >= after) & (s[:-1] < 0) & (s[1:] >= 0))[0]
    if idx.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {value} after {after}")
    i = int(idx[0])
    return float(t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i]))


def waveform_measures(w: dict, case: str, far: str, pvt: str = "typ") -> dict[str, float]:
    """The deck's measures computed in numpy from waveforms (same names: delay, tslew, dfirst, dsecond,
    or vpeak)."""
    vdd = float(config.pvt(pvt)["vdd_v"])
    h = liberty_io.kit_header(pvt)
    t = timing(pvt)
    vdrv = config.spine()["victim_driver"]
    v_inv = inverting(vdrv, pvt)
    time, vin, vfar = w["time"], w["v(vin)"], w[f"v({far})"]
    if case.startswith("glitch_"):
        m = (time >= t["edge"]) & (time <= t["clk_rise2"])
        return {"vpeak": float(np.min(vfar[m]) if case.endswith("high") else np.max(vfar[m]))}
    edge = case.split("_", 1)[0]
    in_r = edge == "rise"
    out_r = in_r != v_inv
    t_in = crossing(time, vin, (h.input_rise if in_r else h.input_fall) * vdd, in_r, t["edge"])
    t_mid = crossing(time, vfar, (h.input_rise if out_r else h.input_fall) * vdd, out_r, t["edge"])
    lo = (h.slew_lower_rise if out_r else h.slew_lower_fall) * vdd
    hi = (h.slew_upper_rise if out_r else h.slew_upper_fall) * vdd
    first, second = (lo, hi) if out_r else (hi, lo)
    t1 = crossing(time, vfar, first, out_r, t["edge"])
    t2 = crossing(time, vfar, second, out_r, t["edge"])
    return {"delay": t_mid - t_in, "tslew": t2 - t1, "dfirst": t1 - t_in, "dsecond": t2 - t_in}


def independent_decks(caps: dict, pvt: str = "typ") -> dict[str, str]:
    b = settings()
    n = int(config.spine()["ladder_segments"] * b["independent_segment_factor"])
    return {c: deck(caps, c, pvt, segments=n, step_ps=b["independent_step_ps"], with_measures=False)
            for c in all_cases()}


@trace.cached()
@functools.cache
def _independent_cached(caps_json: str, pvt: str) -> str:
    caps = json.loads(caps_json)
    n = int(config.spine()["ladder_segments"] * settings()["independent_segment_factor"])
    far = ladder.node("v", n)
    decks = independent_decks(caps, pvt)
    base = paths.build_dir() / "bench_independent" / pvt / _tag(caps)

    def one(c):
        raw = run_raw(decks[c], base / c)
        return waveform_measures(read_raw(raw, ["v(vin)", f"v({far})"]), c, far, pvt)

    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futs = {c: pool.submit(one, c) for c in decks}
        meas = {c: futs[c].result() for c in decks}
    return json.dumps(results(meas, pvt))


def independent(caps: dict, pvt: str = "typ") -> dict:
    """The same quantities as run_spacing() from a second deck variant: [bench] independent_segment_factor
    times as many ladder segments, a [bench] independent_step_ps time step, no .meas lines; waveforms
    read with spicelib's RawRead and crossings computed in numpy. Memoised in-process."""
    _caps_check(caps)
    return json.loads(_independent_cached(json.dumps(caps, sort_keys=True), pvt))
