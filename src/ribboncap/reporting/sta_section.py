"""The report's STA section: slacks, path delays and capture clock latencies per capacitance method,
each beside Magic's at the same analysis and Liberty, and the hold-pair check per method, from one
result of ribboncap.timing.sta.spine_sta (every value from that run; a value the run did not give is
written "not run" or "not reported", never 0).

One line of the slack-delta table per method, pair (analysis / nominal) and analysis: its PVT and
geometry; the slack with the kit's Liberty (least of rise and fall); the data-path delay rise/fall
with the project's Liberty (and its slack where that Liberty has a check arc); ngspice's path delays;
the capture clock latency (clk -> ff2/CLK) of OpenSTA (project Liberty) and of ngspice (2nd / 3rd
clock edge); each followed by its difference from Magic's line at the same analysis (Magic's run
line: its nominal pair); the status (run / not run with the reason) and whether the method's SPEF is
offered as a sign-off model (its path verdict met). Times in the kit Liberty's time unit.

The findings on the kit's shipped Liberty (finding_lines): its paths and its slacks against coupled
ngspice, with their size and the data-path differences measured in the same runs; reported beside the
project's figures, not as figures of the project.

The slack comparison (slack_lines): per pair, analysis and data edge of the gate method, Liberty source
and criterion (push-out, the compared one; capture): OpenSTA's slack, ngspice's with its resolution
(or its bound), the error STA - ngspice in ps and relative to the ngspice whole-path time.
"""
from __future__ import annotations

import math

REFERENCE = "magic"


def _nan(x) -> bool:
    return x is None or (isinstance(x, float) and math.isnan(x))


def fmt(x, digits: int = 4) -> str:
    return "not reported" if _nan(x) else f"{x:.{digits}f}"


def delta(x, ref, digits: int = 4) -> str:
    """x - ref with its sign; blank where either is missing."""
    if _nan(x) or _nan(ref):
        return ""
    return f" ({x - ref:+.{digits}f})"


def reference_row(rows: list[dict], row: dict, liberty: str) -> dict | None:
    """Magic's run line at the row's analysis and the given Liberty (the same pair kind first)."""
    cands = [r for r in rows if r["method"] == REFERENCE and r["liberty"] == liberty and r["status"] == "run"
             and r["analysis"] == row["analysis"]]
    same = [r for r in cands if r["pair"] == row["pair"]]
    pick = same or cands
    return pick[0] if pick else None


def _cell(row: dict | None, key: str, ref: dict | None, is_ref: bool) -> str:
    if row is None:
        return "not run"
    if row["status"] != "run":
        return "not run"
    v = row[key]
    return fmt(v) + ("" if is_ref or ref is None else delta(v, ref[key]))


def _slack_cell(row: dict | None, ref: dict | None, is_ref: bool) -> str:
    if row is None or row["status"] != "run":
        return "not run"
    if _nan(row["slack"]):
        return "no check arc"
    return _cell(row, "slack", ref, is_ref)


def _clk_spice(row: dict | None, ref: dict | None, is_ref: bool) -> str:
    if row is None or row["status"] != "run":
        return "not run"
    return " / ".join(_cell(row, k, ref, is_ref) for k in ("clk_edge2", "clk_edge3"))


def _verdict_text(res: dict, method: str) -> str:
    v = res["verdicts"].get(method)
    if v is None:
        return "no path ran"
    return f"{'met' if v.passed else 'MISSED'} ({v.value:.3g} of the allowance; worst {v.worst_item})"


def table_lines(res: dict) -> list[str]:
    from ribboncap.timing import sta
    rows = res["table"]
    by = {(r["liberty"], r["method"], r["pair"], r["analysis"]): r for r in rows}
    keys = []
    for r in rows:
        k = (r["method"], r["pair"], r["analysis"])
        if k not in keys:
            keys.append(k)
    out = ["| method | pair | analysis | PVT | geometry | slack, kit Liberty | slack, project Liberty | "
           "STA path rise | STA path fall | ngspice path rise | ngspice path fall | STA clk latency | "
           "ngspice clk latency (2nd / 3rd edge) | status | sign-off model |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for method, kind, an in keys:
        kit = by.get(("kit", method, kind, an))
        proj = by.get(("project", method, kind, an))
        base = proj or kit
        is_ref = method == REFERENCE
        kref = None if kit is None else reference_row(rows, kit, "kit")
        pref = None if proj is None else reference_row(rows, proj, "project")
        status = "run" if base["status"] == "run" else f"not run: {base['reason']}"
        v = res["verdicts"].get(method)
        sign = ("yes" if v is not None and v.passed else f"no: {sta.NOT_SIGN_OFF}") + \
            f"; paths {_verdict_text(res, method)}"
        out.append(" | ".join([
            f"| {method}", kind, an, base["pvt"], base["geometry"],
            _slack_cell(kit, kref, is_ref), _slack_cell(proj, pref, is_ref),
            _cell(proj, "data_path_rise", pref, is_ref), _cell(proj, "data_path_fall", pref, is_ref),
            _cell(proj, "spice_rise", pref, is_ref), _cell(proj, "spice_fall", pref, is_ref),
            _cell(proj, "clk_sta", pref, is_ref), _clk_spice(proj, pref, is_ref),
            status, sign + " |"]))
    return out


def check_lines(res: dict) -> list[str]:
    """The hold-pair check per method: OpenSTA's wire C of the data victim and the clock wire against
    the same nets' C at every geometry corner the method gives (computed from its line caps)."""
    cap_f, unit = res["liberty_cap_f"], res["liberty_cap_unit"]
    out = [f"| method | analysis | PVT | geometry | net | OpenSTA wire C ({unit}) | C at the method's corners ({unit}) | "
           "checked to equal | slack, kit Liberty | status |", "|---|---|---|---|---|---|---|---|---|---|"]
    for method in res["methods"]:
        chk = res["checks"].get(method)
        if chk is None:
            reasons = "; ".join(f"{r['analysis']}: {r['reason']}" for r in res["table"]
                                if r["method"] == method and r["pair"] == "analysis" and r["liberty"] == "kit"
                                and r["status"] != "run")
            out.append(f"| {method} | - | - | - | - | not run | - | - | - | no analysis pair: {reasons} |")
            continue
        for an, c in chk.items():
            if c["status"] != "run":
                out.append(f"| {method} | {an} | {c['pvt']} | {c['geometry']} | - | not run | - | - | - | "
                           f"not run: {c['reason']} |")
                continue
            for net, wc in c["wire_c_f"].items():
                corners = ", ".join(f"{g} {x / cap_f:.6f}" for g, x in c["corner_c_f"][net].items())
                out.append(f"| {method} | {an} | {c['pvt']} | {c['geometry']} | {net} | {wc / cap_f:.6f} | {corners} | "
                           f"{c['equals'][net]} | {fmt(c['slack'])} | passed |")
    return out


CRITERION_LABEL = {"pushout": "push-out (compared)", "capture": "capture"}


def _slack_ng(c: dict) -> str:
    if c["bound"]:
        if _nan(c["interval_lo"]) or _nan(c["interval_hi"]):
            runs = "no run on its other side"
        else:
            runs = f"the runs bracket it in [{c['interval_lo']:.4f}, {c['interval_hi']:.4f})"
        return f"{c['bound']} {c['bound_value']:.4f} (a bound: the bracket never changed verdict; {runs})"
    return f"{fmt(c['ngspice_slack'])} (resolution {c['resolution_ps']:.2f} ps)"


def slack_lines(res: dict) -> list[str]:
    """The gate method's setup and hold slacks, OpenSTA against coupled ngspice (slack_check), one line
    per pair, analysis and data edge, Liberty source and criterion; error = STA - ngspice (ps), relative
    to the ngspice whole-path time. A row without a slack, or an ngspice bound, is written so, no number."""
    sc = res.get("slack_check")
    if sc is None:
        return ["Slacks against coupled ngspice: not run."]
    out = ["| method | pair | analysis | Liberty source | STA slack | ngspice slack | error ps | error relative | "
           "criterion |", "|---|---|---|---|---|---|---|---|---|"]
    for c in sc["comparison"]:
        sta_cell = "no check arc" if _nan(c["sta_slack"]) else fmt(c["sta_slack"])
        err = "not reported" if _nan(c["error_ps"]) else f"{c['error_ps']:+.1f}"
        if c["bound"] and not _nan(c["error_ps"]):
            err += " (at the bracket's worse end)"
        rel = "not reported" if _nan(c["error_rel"]) else f"{c['error_rel']:.3f}"
        out.append(" | ".join([f"| {c['method']}", c["pair"], f"{c['analysis']} ({c['pvt']}), D {c['edge']}",
                               c["liberty"], sta_cell, _slack_ng(c), err, rel,
                               CRITERION_LABEL[c["criterion"]] + " |"]))
    return out


def _ps_range(xs: list[float]) -> str:
    return f"{min(xs):+.1f} to {max(xs):+.1f} ps over {len(xs)} paths"


def finding_lines(res: dict) -> list[str]:
    """The findings on the kit's shipped Liberty (sta.kit_findings): measured against coupled ngspice like
    the project's figures, but not figures of the project (neither recorded nor on the unmet list). Each
    with its ratio to the allowance and its worst row's error in ps; then the data-path differences they
    come with, and the likely cause, stated as a likely cause."""
    fs = res.get("findings")
    if not fs:
        return ["Findings on the kit's Liberty: not run."]
    out = ["Findings on the kit's shipped Liberty (its tables against the kit's plain netlists in coupled ngspice; "
           "judged like the figures above, against the same path_worst_rel allowance, but not figures of the "
           "project: not recorded as figures and not on the unmet list):", ""]
    for f in fs:
        err = ("not bounded (a bound with no run on its other side)" if _nan(f["worst_error_ps"])
               else f"{f['worst_error_ps']:+.1f} ps (STA - ngspice)")
        out.append(f"- Finding {f['id']}: {f['what']}: worst |error| {f['ratio']:.2f} of the allowance "
                   f"(worst row {f['worst_item']}, error {err}).")
    dp = fs[0]["data_path_ps"]
    out += ["- Measured in the same runs: OpenSTA's data path ff1/CLK -> ff2/D minus ngspice's on the kit's plain "
            "netlists, every method and pair; " + "; ".join(
                f"{an} ({d['pvt']} PVT): with the kit's Liberty {_ps_range(d['kit'])}, with the project's Liberty "
                f"(characterised from the same plain netlists) {_ps_range(d['project'])}" for an, d in dp.items()) + ".",
            "- Likely cause (not established by these runs): the kit's tables appear to come from cells "
            "characterised with parasitics (extracted cell views), while the ngspice runs here use the kit's "
            "plain netlists; no extracted cell view was run to confirm it."]
    return out


def lines(sta_result: dict) -> list[str]:
    """The STA section (markdown lines) from one spine_sta() result."""
    from ribboncap.timing import corner_check, sta
    res = sta_result
    tu = res["liberty_time_unit"]
    out = ["## OpenSTA against coupled ngspice", "",
           f"Made by `{sta.COMMAND}`. Slacks, path delays and capture clock latencies per capacitance method. "
           f"Times in {tu} (the kit Liberty's time unit). Each value of a method is followed by its difference "
           "from Magic's at the same analysis and Liberty (Magic's nominal pair, which stands in place of the "
           "delay and race geometry).", ""]
    out += [f"- {n}" for n in res["notes"]]
    out += ["- Magic reports no coupling between second neighbours (A-B), so the aggressor's ground in the SPEF "
            "made from Magic is its Cg A alone: Cm A-B is left out, not written as 0, as that SPEF's notes say (the "
            "field solution's A-B coupling of each family is in the field section)."]
    out += [""] + table_lines(res)
    out += ["", "Path check per method (STA with the project's Liberty against coupled ngspice, worst |error| "
                "against path_worst_rel of the reference):", ""]
    out += [f"- {res['verdict'].text()} (accuracy gate: Magic's paths)"]
    out += [f"- {v.text()}" for m, v in res["verdicts"].items() if m != REFERENCE]
    sc = res.get("slack_check")
    out += ["", "Setup and hold slacks against coupled ngspice (ribboncap.timing.slack_check; times in "
                f"{tu}, errors STA - ngspice in ps, relative to the ngspice whole-path time):", ""]
    if sc is not None:
        out += [f"- {n}" for n in sc["notes"]]
        out += [f"- {sc['verdict'].text()} (accuracy gate: the project's Liberty; push-out criterion)",
                f"- ngspice runs: {sc['runs']} ({len(sc['searches'])} searches)", ""]
    out += slack_lines(res)
    out += [""] + finding_lines(res)
    out += ["", "Hold-pair check (corner_check.corner_check): the hold pair's wire C of each net must be the least over "
                "the geometry corners the method gives, the setup pair's that of the delay corner, within "
                f"{corner_check.CORNER_REL:g} relative.", ""]
    out += check_lines(res)
    return out


def run_lines(sta_result: dict) -> list[str]:
    """What the STA stage ran and did not run, per method (for the report's run / not-run section)."""
    res = sta_result
    out = []
    for m in res["methods"]:
        spefs = res["spefs"][m]
        given = [g for g, c in spefs.items() if c.given]
        missing = [f"{g} ({c.reason})" for g, c in spefs.items() if not c.given]
        ran = sorted({f"{r['pair']} pair {r['analysis']}" for r in res["table"]
                      if r["method"] == m and r["status"] == "run"})
        out.append(f"- SPEF method {m}: written at {', '.join(given) or 'no corner'}"
                   + (f"; not written at {'; '.join(missing)}" if missing else "")
                   + f". OpenSTA (project and kit Liberty) and coupled ngspice run: {', '.join(ran) or 'none'}.")
    return out
