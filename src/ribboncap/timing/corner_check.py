"""The hold-pair check of a capacitance method: the wire capacitance OpenSTA holds at each analysis pair
against the method's own values at every geometry corner it gives (specification section 3: hold at the
race geometry, which must be the least; setup at the delay geometry).

judge_corners works on numbers; corner_check runs what it needs (the method's SPEF at each corner, one
OpenSTA run of its analysis pair with the kit's Liberty, no ngspice) through ribboncap.timing.sta and
judges it. A miss raises StaError. The planted fault corners_swapped (tests/faults/) is caught here.
"""
from __future__ import annotations

import math

from ribboncap.inputs import config, liberty_io, paths
from ribboncap.timing import sdc, spef, sta, verilog
from ribboncap.timing.sta_reports import StaError, least

CORNER_REL = 1e-4


def net_c_f(vals: spef.SpineValues, role: str) -> float:
    """A net's whole-line wire C (F) as OpenSTA holds it (coupling grounded at 1x), from composed values."""
    return vals.wire_c_af_um(role) * 1e-18 * float(config.spine()["length_um"])


def judge_corners(wire_c: dict[tuple[str, str], float], corner_c: dict[str, dict[str, float]],
                  setup_geometry: str, rel: float = CORNER_REL) -> dict[tuple[str, str], str]:
    """The hold-pair check on numbers: wire_c {(analysis, net): OpenSTA C} of the analyses that ran;
    corner_c {net: {geometry corner: C}} over the corners the method gives. Hold: the least over the
    corners (a value within rel of the least counts as the least); setup: the setup_geometry corner's. Returns {(analysis,
    net): what it equals}; a miss, an empty or non-finite set, or a missing corner raises StaError."""
    out = {}
    if not wire_c:
        raise StaError("corner check: no analysis ran")
    for (an, net), c in wire_c.items():
        if net not in corner_c:
            raise StaError(f"corner check: no corner values of {net}")
        if not math.isfinite(c):
            raise StaError(f"corner check: {an} {net}: value not finite")
        if an == "hold":
            g, want = least(corner_c[net])
            what = f"least over {sorted(corner_c[net])} ({g})"
        elif an == "setup":
            if setup_geometry not in corner_c[net]:
                raise StaError(f"corner check: {net} has no value at the {setup_geometry} corner")
            want = corner_c[net][setup_geometry]
            if not math.isfinite(want):
                raise StaError(f"corner check: {net} at {setup_geometry}: value not finite")
            what = f"{setup_geometry} corner's"
        else:
            raise StaError(f"corner check: unknown analysis {an}")
        if not math.isclose(c, want, rel_tol=rel, abs_tol=0.0):
            raise StaError(f"corner check: {an} pair's wire C of {net} is {c:.6g} F, not the {what} "
                           f"{want:.6g} F (corners: {corner_c[net]})")
        out[(an, net)] = f"the {what}"
    return out


def corner_check(method: str, _shared: tuple | None = None) -> dict:
    """The hold-pair check of one method: its SPEF at each geometry corner it gives, one OpenSTA run of
    its analysis pair with the kit's Liberty (no SDF read-back, no ngspice), then judge_corners on
    OpenSTA's wire C (report_net) of the data victim and the clock wire against the same nets' C at
    every corner the method gives (spef.compose of line_caps: computed, not read from a SPEF).
    _shared: (corners, pair, kit-Liberty run result) of spine_sta, which then runs nothing more.

    Returns {analysis: {"pvt", "geometry", "status" ("run" / "not run"), "reason", "wire_c_f": {net: F},
    "corner_c_f": {net: {corner: F}}, "equals": {net: what it was checked to equal}, "slack",
    "slack_rise", "slack_fall" (kit Liberty, Liberty time unit)}}. Raises StaError on a miss, or when the
    method has no analysis pair at all."""
    d, v = verilog.build()
    if _shared is None:
        base = paths.build_dir() / "sta" / "corner_check" / method
        base.mkdir(parents=True, exist_ok=True)
        sdc_path = base / f"{d.top}.sdc"
        sdc_path.write_text(sdc.write(d, liberty_io.kit_header(sta._analysis("setup")["pvt"])))
        corners = sta.corner_spefs(d, method, base)
        pair = sta.make_pair(method, "analysis", corners)
        if not pair.analyses:
            raise StaError(f"{method}: no analysis pair to check ({pair.not_run})")
        res = sta.run_pair(d, v, sdc_path, pair, base / "lib_kit", sta.liberty_paths("kit"), sdf_readback=False)
    else:
        corners, pair, res = _shared
    if not res["constrained"]:
        raise StaError("corner check: the kit's Liberty gives no setup/hold arc at the flop's D")
    nets = {role: getattr(d, attr) for attr, role in sta.SPEF_NETS if role in sta.CHECKED_NETS}
    corner_c = {role: {g: net_c_f(c.values, role) for g, c in corners.items() if c.given} for role in nets}
    wire_c = {(an, role): res["net_caps"][(an, net)][0] for an in pair.analyses for role, net in nets.items()}
    equals = judge_corners(wire_c, corner_c, config.limits()["analysis"]["setup"]["geometry"])
    out = {}
    for an in sta.ANALYSES:
        pvt = sta._analysis(an)["pvt"]
        if an not in pair.analyses:
            g, why = pair.not_run[an]
            out[an] = {"pvt": pvt, "geometry": g, "status": "not run", "reason": why, "wire_c_f": {},
                       "corner_c_f": corner_c, "equals": {}, "slack": math.nan, "slack_rise": math.nan,
                       "slack_fall": math.nan}
            continue
        rep = res["reports"]
        _, slack = least({e: rep[(an, e)].slack for e in sta.EDGES})
        out[an] = {"pvt": pvt, "geometry": pair.geometry[an], "status": "run", "reason": "",
                   "wire_c_f": {role: wire_c[(an, role)] for role in nets}, "corner_c_f": corner_c,
                   "equals": {role: equals[(an, role)] for role in nets}, "slack": slack,
                   "slack_rise": rep[(an, "rise")].slack, "slack_fall": rep[(an, "fall")].slack}
    return out
