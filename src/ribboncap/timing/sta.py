"""OpenSTA on the spine's shift register, per capacitance method: setup at the setup pair, hold at the
hold pair (specification sections 3 and 6), each against a coupled ngspice run of the same circuit.

The design (verilog.py): ff1 -> victim driver -> data victim wire -> ff2/D, a quiet aggressor wire
beside the victim, and the clock: clk -> ff1/CLK directly and clk -> clock driver -> clock wire clk_w
-> ff2/CLK (the clock victim of specification section 5). The SDC propagates the clock (sdc.py).

SPEF (spef.compose, spef.spine_wires, spef.write: one rule, one writer): for every method of
capcompare.SPEF_METHODS, capcompare.line_caps of the spine's family ([spine] layer and surrounding,
[sta] spacing_multiple, [spine] length_um) at each geometry corner (nominal, delay, race). A corner
the method can't give (capcompare.CornerUnavailable: Magic gives the drawn geometry only;
three_conductor.OutsideTableError: a spacing outside its table) writes no SPEF and stands in the table
as "not run" with the exception's text. Any other exception raises.

OpenSTA runs (templates/sta_run.tcl, filled per pair): per method, two pairs, each with the project's
Liberty and, separately, the kit's:
- the analysis pair: setup with the SPEF of the setup pair's geometry at the setup PVT, hold with the
  SPEF of the hold pair's geometry at the hold PVT (config [analysis.*]); an analysis whose geometry
  the method can't give is left out of the run (not run);
- the nominal pair: both analyses with the nominal-geometry SPEF. For Magic, which has no analysis
  pair, its rows are labelled "nominal (in place of delay/race)".
Each run: `define_corners` with the PVTs of its analyses, the Liberty of each read with -corner, the
Verilog linked, one SPEF per corner, the SDC; report_checks -unconstrained to ff2/D for rising and
falling data (-path_delay max at the setup PVT, min at the hold PVT), each in JSON and in plain
text (-format full_clock_expanded; both parsed and compared); the capture clock latency at ff2/CLK
(report_checks -rise_from ff2/CLK: its launch clock path is the clock path to ff2/CLK; -path_delay min
at the setup PVT and max at the hold PVT, the delays OpenSTA gives the capture clock path of a setup
and a hold check); report_net of every net (wire C); write_sdf per corner. A second run
(templates/sta_sdf.tcl) reads the SDF back with no SPEF and reports the same paths.
ribboncap.decks.tools.run_sta raises on any OpenSTA Warning or Error line in the log, and
check_redirected() on any in the files reports were redirected to.

Where a Liberty has setup/hold arcs at ff2/D (the kit's), the check's own capture clock path is
parsed too and must give the same ff2/CLK latency as the -rise_from report (run_pair checks it).

Coupled ngspice (pathsim.py): one deck per method, pair and analysis that ran, the aggressor held by
its driver; for Magic also a diagnostic deck with the aggressor's driver end grounded. Items compared
(STA with the project's Liberty against ngspice): the data-path delay ff1/CLK -> ff2/D, rise and fall,
and the capture clock latency clk -> ff2/CLK against ngspice's at the second and the third clock edge.
- accuracy gate accuracy.paths (gate=True): Magic's paths (the specification's reference extraction),
  worst |error| at most path_worst_rel;
- figure sta.paths.<method> (gate=False) for every other method, same limit: a method that misses it
  stands on the unmet list and its SPEF is marked "not offered as a sign-off model";
- finding sta.paths_kit_liberty: every method's paths timed with the kit's Liberty, judged the same
  way; not a figure of the project (the kit's shipped tables against the kit's plain netlists), so not
  recorded in build/figures.json and not on the unmet list: returned in "findings" (kit_findings) and
  written in the report's STA section beside the project's figures, with the slack check's
  sta.vs_ngspice.kit_liberty and the data-path differences it comes with.

Hold-pair check (corner_check): the analysis pair's OpenSTA wire C of the data victim and the clock
wire must be, for hold, the least over the geometry corners the method gives, and for setup, that of
the specification's setup geometry (limits.toml [analysis.setup], the delay corner), each computed from
line_caps by the composition rule (not read from a SPEF), within 1e-4 relative; else StaError.

OpenSTA grounds coupling capacitance at 1x in these runs (no crosstalk analysis): report_net's wire
capacitance of each net equals its ground plus coupling capacitance in the SPEF (check_net_caps).
"""
from __future__ import annotations

import functools
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ribboncap import runlog
from ribboncap.acceptance import figures, gates, trace
from ribboncap.decks import tools
from ribboncap.inputs import config, geometry, kit, liberty_io, paths
from ribboncap.timing import pathsim, sdc, spef, verilog
from ribboncap.timing.sta_reports import (PathReport, StaError, least, parse_clock_report, parse_report,  # noqa: F401
                                         parse_wire_cap)

TEMPLATES = Path(__file__).parent / "templates"
COMMAND = "python -c 'from ribboncap.timing import sta; sta.spine_sta()'"
NOTE_COUPLING = ("OpenSTA grounds coupling capacitance at 1x in these runs (no crosstalk analysis): "
                 "its wire capacitance of each net is the SPEF's ground plus coupling capacitance.")


# ------------------------------------------------------------------------------ runs

ANALYSES = ("setup", "hold")
PATH_TYPE = {"setup": "max", "hold": "min"}
# the delays OpenSTA gives the capture clock path of a check: early (min) for setup, late (max) for hold
CLOCK_PATH_TYPE = {"setup": "min", "hold": "max"}
EDGES = ("rise", "fall")
NOMINAL = geometry.NOMINAL                # the drawn geometry ([geometry_corner.nominal])
PAIR_KINDS = ("analysis", "nominal")
# nets of the design: SPEF nets (role in spef.compose) and nets left bare (no wire parasitics)
SPEF_NETS = (("victim", "victim"), ("agg_out", "aggressor"), ("clk_w", "clock"))
CHECKED_NETS = ("victim", "clock")        # corner_check: the data victim and the clock wire


def _analysis(name: str) -> dict:
    trace.touch(f"analysis.{name}")
    return config.study()["analysis"][name]


def spef_methods() -> tuple[str, ...]:
    from ribboncap.methods import capcompare
    return tuple(capcompare.SPEF_METHODS)


def geometry_corners() -> tuple[str, ...]:
    """Every geometry corner of the configuration, nominal first."""
    return tuple(geometry.corner_names())


def method_line_caps(method: str, geometry_corner: str) -> dict:
    """capcompare.line_caps of the spine's family at the STA spacing and length."""
    from ribboncap.layouts.structures import Family
    from ribboncap.methods import capcompare
    sp = config.spine()
    return capcompare.line_caps(method, Family(sp["layer"], sp["surrounding"]), geometry_corner,
                                int(config.study()["sta"]["spacing_multiple"]), length_um=float(sp["length_um"]))


def spef_header() -> liberty_io.Header:
    """The header whose units every SPEF is written in: the setup PVT's kit Liberty; the hold PVT's must
    have the same time, capacitance and resistance units (one SPEF serves both in the nominal pair)."""
    hs = [liberty_io.kit_header(_analysis(an)["pvt"]) for an in ANALYSES]
    for h in hs[1:]:
        if (h.time_s, h.cap_f, h.resistance_ohm) != (hs[0].time_s, hs[0].cap_f, hs[0].resistance_ohm):
            raise StaError("the kit Liberty units differ between the setup and hold PVT corners")
    return hs[0]


@dataclass
class CornerSpef:
    """A method's SPEF at one geometry corner, or why there is none."""
    method: str
    geometry: str
    path: Path | None = None
    values: spef.SpineValues | None = None
    wires: tuple = ()                     # (wires, couplings) written, for the ngspice deck
    reason: str = ""                      # the method can't give the corner: the exception's text

    @property
    def given(self) -> bool:
        return self.path is not None


def write_spef_file(d: verilog.Design, vals: spef.SpineValues, header, path: Path) -> tuple[list, list]:
    """Write the spine's SPEF from composed values through spef.write; read it back and check it."""
    length = float(config.spine()["length_um"])
    wires, coups = spef.spine_wires(d, vals, length)
    n = int(config.spine()["ladder_segments"])
    text = spef.write(d.top, wires, coups, n, header, notes=vals.notes())
    spef.check_ladders(spef.read(text), wires, coups, n)
    path.write_text(text)
    return wires, coups


def corner_spefs(d: verilog.Design, method: str, out_dir: Path, header=None) -> dict[str, CornerSpef]:
    """A method's SPEF at every geometry corner it gives (out_dir/<top>_<corner>.spef); the others carry
    the reason. Exceptions other than a corner the method can't give raise."""
    out_dir.mkdir(parents=True, exist_ok=True)
    header = header or spef_header()
    out = {}
    from ribboncap.methods import capcompare
    for g in geometry_corners():
        try:
            lc = method_line_caps(method, g)
        except capcompare.unavailable_errors() as e:
            out[g] = CornerSpef(method, g, reason=f"{type(e).__name__}: {e}")
            continue
        vals = spef.compose(lc)
        f = out_dir / f"{d.top}_{g}.spef"
        wires = write_spef_file(d, vals, header, f)
        trace.touch(f"spef.{method}")
        out[g] = CornerSpef(method, g, f, vals, wires)
    return out


@dataclass
class Pair:
    """One OpenSTA run's SPEFs: analysis -> the geometry corner's SPEF; an analysis whose geometry the
    method can't give is in not_run with the reason, and left out of the run."""
    method: str
    kind: str                                      # "analysis" or "nominal"
    spef: dict = field(default_factory=dict)       # analysis -> Path
    geometry: dict = field(default_factory=dict)   # analysis -> geometry corner of its SPEF
    wires: dict = field(default_factory=dict)      # analysis -> (wires, couplings)
    values: dict = field(default_factory=dict)     # analysis -> spef.SpineValues
    not_run: dict = field(default_factory=dict)    # analysis -> (geometry, reason)

    @property
    def analyses(self) -> tuple[str, ...]:
        return tuple(an for an in ANALYSES if an in self.spef)


def make_pair(method: str, kind: str, corners: dict[str, CornerSpef]) -> Pair:
    p = Pair(method, kind)
    for an in ANALYSES:
        g = _analysis(an)["geometry"] if kind == "analysis" else NOMINAL
        c = corners[g]
        if c.given:
            p.spef[an], p.geometry[an], p.wires[an], p.values[an] = c.path, g, c.wires, c.values
        else:
            p.not_run[an] = (g, c.reason)
    return p


def liberty_paths(source: str) -> dict[str, Path]:
    """Liberty per PVT corner of the setup and hold pairs: "project" (the project's own characterisation,
    characterise.liberty_file) or "kit" (the kit's shipped Liberty)."""
    pvts = {_analysis(an)["pvt"] for an in ANALYSES}
    if source == "project":
        from ribboncap.liberty import characterise
        return {p: characterise.liberty_file(p) for p in pvts}
    if source == "kit":
        return {p: kit.liberty_path(p) for p in pvts}
    raise StaError(f"unknown Liberty source {source}")


def _nets(d: verilog.Design) -> list[str]:
    return [d.victim, d.agg_out, d.clk_w, d.q1, d.clock_port]


def script(d: verilog.Design, v: Path, sdc_path: Path, pair: Pair, out: Path, sdf: bool,
           libs: dict[str, Path]) -> str:
    """The Tcl of one run (templates/sta_run.tcl, or sta_sdf.tcl for the SDF read-back) over the pair's
    analyses that ran."""
    ans = pair.analyses
    if not ans:
        raise StaError(f"{pair.method} {pair.kind} pair: no analysis to run")
    # both PVT corners are defined and read even when one analysis is not run (no SPEF, no report
    # there): with a single corner OpenSTA leaves the "Corner:" line out of its reports
    all_pvts = [_analysis(an)["pvt"] for an in ANALYSES]
    if len(set(all_pvts)) != len(all_pvts):
        raise StaError("setup and hold pairs need two PVT corners")
    pvts = [_analysis(an)["pvt"] for an in ans]
    endpoint, clk_pin = f"{d.ff2}/{d.flop_d}", f"{d.ff2}/{d.flop_clk}"
    nets, reports, sdfs, comments, parasitics = [], [], [], [], []
    for an, pvt in zip(ans, pvts):
        comments.append(f"# {an}: {pvt} PVT, SPEF of {pair.method} at {pair.geometry[an]} geometry")
        sdf_file = out / f"{d.top}_{pvt}.sdf"
        if sdf:
            parasitics.append(f"read_sdf -scene {pvt} {sdf_file}")
        else:
            parasitics.append(f"read_spef -corner {pvt} {pair.spef[an]}")
            sdfs.append(f"write_sdf -scene {pvt} -digits 6 -no_timestamp -no_version {sdf_file}")
            for net in _nets(d):
                nets.append(f"report_net -scene {pvt} -digits 6 {net} > net_{an}_{net}.txt")
        pt = PATH_TYPE[an]
        for e in EDGES:
            sel = f"-unconstrained -path_delay {pt} -scenes {pvt} -{e}_to [get_pins {endpoint}]"
            reports.append(f"report_checks {sel} -format json > {an}_{e}.json")
            reports.append(f"report_checks {sel} -format full_clock_expanded -fields {{slew cap}} -digits 6 > {an}_{e}.txt")
        sel = f"-path_delay {CLOCK_PATH_TYPE[an]} -scenes {pvt} -rise_from [get_pins {clk_pin}]"
        reports.append(f"report_checks {sel} -format json > {an}_clk.json")
        reports.append(f"report_checks {sel} -format full_clock_expanded -fields {{slew cap}} -digits 6 > {an}_clk.txt")
    values = {
        "title": f"{pair.method}, {pair.kind} pair", "pair_comments": "\n".join(comments),
        "corners": " ".join(all_pvts),
        "read_liberty": "\n".join(f"read_liberty -corner {p} {libs[p]}" for p in all_pvts),
        "verilog": v, "top": d.top, "read_parasitics": "\n".join(parasitics), "sdc": sdc_path,
        "net_reports": "\n".join(nets), "path_reports": "\n".join(reports), "write_sdf": "\n".join(sdfs),
    }
    name = "sta_sdf.tcl" if sdf else "sta_run.tcl"
    return Template((TEMPLATES / name).read_text()).substitute(values)


@functools.cache
def has_check_arcs(lib_path: Path, cell: str, pin: str) -> bool:
    """Whether a Liberty gives `cell`/`pin` a setup or hold arc (timing_type setup_* / hold_*)."""
    lib = liberty_io.parse_file(lib_path)
    found = lib.get_groups("cell", cell)
    if len(found) != 1:
        raise StaError(f"{lib_path}: {len(found)} groups for cell {cell}")
    pins = found[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise StaError(f"{lib_path}: {cell} has {len(pins)} pins {pin}")
    return any(str(t["timing_type"]).startswith(("setup_", "hold_")) for t in pins[0].get_groups("timing"))


def constrained(libs: dict[str, Path], d: verilog.Design) -> bool:
    """True when every Liberty read gives the capturing flop's D a setup/hold arc, False when none
    does; Liberties that disagree raise."""
    got = {has_check_arcs(p, d.flop, d.flop_d) for p in libs.values()}
    if len(got) != 1:
        raise StaError("the Liberties of the two corners disagree on setup/hold arcs at the flop's D")
    return got.pop()


def read_reports(run_dir: Path, d: verilog.Design, constrained: bool = True,
                 analyses=ANALYSES) -> dict[tuple[str, str], PathReport]:
    out = {}
    for an in analyses:
        pvt = _analysis(an)["pvt"]
        h = liberty_io.kit_header(pvt)
        for e in EDGES:
            j, p = run_dir / f"{an}_{e}.json", run_dir / f"{an}_{e}.txt"
            if not j.is_file() or not p.is_file():
                raise StaError(f"report missing: {j if not j.is_file() else p}")
            out[(an, e)] = parse_report(j.read_text(errors="replace"), p.read_text(errors="replace"), f"{d.ff2}/{d.flop_d}",
                                        f"{d.ff1}/{d.flop_clk}", e, h.time_s, f"{d.ff1}/{d.flop_q}",
                                        PATH_TYPE[an], pvt, constrained, f"{d.ff2}/{d.flop_clk}")
    return out


def read_clock_reports(run_dir: Path, d: verilog.Design, analyses=ANALYSES) -> dict[str, float]:
    """Capture clock latency at ff2/CLK per analysis (Liberty time unit)."""
    out = {}
    for an in analyses:
        pvt = _analysis(an)["pvt"]
        j, p = run_dir / f"{an}_clk.json", run_dir / f"{an}_clk.txt"
        if not j.is_file() or not p.is_file():
            raise StaError(f"report missing: {j if not j.is_file() else p}")
        out[an] = parse_clock_report(j.read_text(errors="replace"), p.read_text(errors="replace"), f"{d.ff2}/{d.flop_clk}", d.clock_port,
                                     liberty_io.kit_header(pvt).time_s, CLOCK_PATH_TYPE[an], pvt)
    return out


def check_net_caps(run_dir: Path, d: verilog.Design, pair: Pair) -> dict:
    """OpenSTA's wire capacitance of the victim, the aggressor and the clock wire equals the SPEF's
    ground + coupling total; nets without parasitics in the SPEF (q1, the clock port's net) carry none
    (no wire-load model applied), as in the ngspice path deck. Returns {(analysis, net): (OpenSTA C,
    SPEF C)} in F."""
    got = {}
    for an in pair.analyses:
        sp = spef.read(Path(pair.spef[an]).read_text())
        h = liberty_io.kit_header(_analysis(an)["pvt"])
        for net in (getattr(d, attr) for attr, _ in SPEF_NETS):
            f = run_dir / f"net_{an}_{net}.txt"
            if not f.is_file():
                raise StaError(f"report missing: {f}")
            if net not in sp.nets:
                raise StaError(f"{an}: net {net} not in the SPEF {pair.spef[an]}")
            spef_c = sp.nets[net].total * sp.units["C"]
            for sta_c in (x * h.cap_f for x in parse_wire_cap(f.read_text(errors="replace"))):
                if not math.isclose(sta_c, spef_c, rel_tol=1e-4, abs_tol=2e-21):
                    raise StaError(f"{an} {net}: OpenSTA wire C {sta_c:.6g} F, SPEF {spef_c:.6g} F")
            got[(an, net)] = (sta_c, spef_c)
        for net in (d.q1, d.clock_port):
            f = run_dir / f"net_{an}_{net}.txt"
            if not f.is_file():
                raise StaError(f"report missing: {f}")
            if parse_wire_cap(f.read_text(errors="replace")) != (0.0, 0.0):
                raise StaError(f"{an} {net}: OpenSTA gives wire capacitance to a net the SPEF leaves bare")
    return got


_BAD = re.compile(r"^\s*(Warning|Error)\b.*$", re.MULTILINE | re.IGNORECASE)


def check_redirected(run_dir: Path) -> None:
    """Reports redirected with `>` may carry OpenSTA's messages: a Warning or Error line in any of
    them raises ToolError, as in the log (tools.run_sta)."""
    for f in sorted(run_dir.glob("*.txt")) + sorted(run_dir.glob("*.json")):
        m = _BAD.search(f.read_text(errors="replace"))
        if m:
            raise tools.ToolError(f"{f}: OpenSTA said: {m.group(0).strip()}")


def run_pair(d: verilog.Design, v: Path, sdc_path: Path, pair: Pair, out: Path,
             libs: dict[str, Path], sdf_readback: bool = True) -> dict:
    """The SPEF run of one pair and (sdf_readback) its SDF read-back run: two OpenSTA runs, each well
    under 1 s. Where the Liberty has check arcs, each check's capture clock latency must equal the
    clock report's (both plain, 6 digits: within 2e-6)."""
    out.mkdir(parents=True, exist_ok=True)
    ans = pair.analyses
    log = tools.run_sta(script(d, v, sdc_path, pair, out, sdf=False, libs=libs), out, "sta")
    if "RIBBONCAP sta done" not in log:
        raise StaError(f"{out}: OpenSTA script did not finish")
    check_redirected(out)
    con = constrained({_analysis(an)["pvt"]: libs[_analysis(an)["pvt"]] for an in ans}, d)
    reports = read_reports(out, d, con, ans)
    clock = read_clock_reports(out, d, ans)
    if con:
        for (an, e), r in reports.items():
            if not math.isclose(r.capture, clock[an], rel_tol=0, abs_tol=2e-6):
                raise StaError(f"{out}: {an} {e}: the check's capture clock latency {r.capture} differs "
                               f"from the clock report's {clock[an]}")
    caps = check_net_caps(out, d, pair)
    res = {"reports": reports, "clock": clock, "net_caps": caps, "constrained": con, "analyses": ans}
    if not sdf_readback:
        return res
    sdf_dir = out / "sdf_read"
    sdf_dir.mkdir(exist_ok=True)
    for an in ans:
        f = out / f"{d.top}_{_analysis(an)['pvt']}.sdf"
        if not f.is_file() or "(DELAYFILE" not in f.read_text(errors="replace"):
            raise StaError(f"SDF not written: {f}")
    log2 = tools.run_sta(script(d, v, sdc_path, pair, out, sdf=True, libs=libs), sdf_dir, "sta_sdf")
    if "RIBBONCAP sta done" not in log2:
        raise StaError(f"{sdf_dir}: OpenSTA SDF script did not finish")
    check_redirected(sdf_dir)
    res["sdf_reports"] = read_reports(sdf_dir, d, con, ans)
    res["sdf_clock"] = read_clock_reports(sdf_dir, d, ans)
    return res


# ------------------------------------------------------------------------------ the stage

GATE_LIBERTY = "project"     # the accuracy gate reads the project's own Liberty (specification section 9)
LIBERTY_SOURCES = ("project", "kit")
GATE_METHOD = "magic"        # the specification's reference extraction
KIT_FINDING = "sta.paths_kit_liberty"     # a finding on the kit's Liberty (kit_findings), not a figure
NO_SLACK = ("no slack: the Liberty has no setup or hold arc at the flop's D (not characterised yet), so "
            "OpenSTA reports ff2/D as an unconstrained endpoint; its data path is timed")
NOT_SIGN_OFF = "not offered as a sign-off model"
CLOCK_ITEMS = ("clk_edge2", "clk_edge3")     # ngspice's capture clock latency at the 2nd and 3rd edge


def method_figure(method: str) -> str:
    return f"sta.paths.{method}"


def path_gate(items: dict[str, tuple[float, float]], name: str = "accuracy.paths"):
    """STA delay (measured) against the coupled ngspice run (reference): worst |error| at most
    path_worst_rel of the reference (no absolute term)."""
    return gates.worst_gate(name, items, rel=config.accuracy("path_worst_rel"), abs_=0.0)


def geometry_label(method_pair: Pair, an: str, analysis_pair: Pair) -> str:
    """The geometry a row stands for: the corner's name; a nominal-pair row of an analysis the method's
    analysis pair could not run says it stands in place of that analysis's geometry."""
    g = method_pair.geometry[an]
    own = _analysis(an)["geometry"]
    if method_pair.kind == "nominal" and an not in analysis_pair.analyses and g != own:
        return f"{g} (in place of {own})"
    return g


def _pool_map(fn, jobs: dict) -> dict:
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = {k: pool.submit(fn, *args) for k, args in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def data_path_differences_ps(items: dict[str, dict[str, tuple[float, float]]], time_s: float,
                             analysis: str) -> list[float]:
    """STA data-path delay minus ngspice's (ps) of every data-path item (ff1/CLK -> ff2/D, rise and fall;
    not the capture clock latencies) of every method at one analysis: items {method: {"<method>.<pair>.
    <analysis>.<edge>": (STA, ngspice)}} in a time unit of time_s seconds. None, or a value not finite,
    raises StaError."""
    out = [(sta_v - ng) * time_s / 1e-12 for its in items.values() for k, (sta_v, ng) in its.items()
           if k.split(".")[2:] in ([analysis, e] for e in EDGES)]
    if not out or not all(math.isfinite(x) for x in out):
        raise StaError(f"data-path differences at {analysis}: none, or a value not finite ({out})")
    return out


def kit_findings(kit_verdict: gates.Verdict, slack_verdict: gates.Verdict | None, time_s: float,
                 kit_items: dict, project_items: dict) -> list[dict]:
    """The findings on the kit's shipped Liberty (not figures of the project: not recorded, not on the
    unmet list; the report's STA section writes them): its paths (kit_verdict, sta.paths_kit_liberty) and
    its setup and hold slacks (slack_check's sta.vs_ngspice.kit_liberty), each against coupled ngspice on
    the kit's plain netlists. Each: id, what, ratio (worst |error| / allowance), worst_item,
    worst_error_ps (STA - ngspice of the worst item; nan where the item's error is not bounded), text;
    the first also data_path_ps: {analysis: {"pvt", "kit": [...], "project": [...]}} (the data-path
    differences of each Liberty, data_path_differences_ps)."""
    out = []
    for v, what in ((kit_verdict, "every method's paths (data path ff1/CLK -> ff2/D rise and fall, capture clock "
                                  "latency clk -> ff2/CLK) timed with the kit's Liberty, against coupled ngspice"),
                    (slack_verdict, "the setup and hold slacks of Magic's pairs (both data edges, push-out "
                                    "criterion) with the kit's Liberty, against coupled ngspice")):
        if v is None:
            continue
        err = v.detail[v.worst_item][2]
        out.append({"id": v.name, "what": what, "ratio": v.value, "worst_item": v.worst_item,
                    "worst_error_ps": err * time_s / 1e-12 if math.isfinite(err) else math.nan, "text": v.text()})
    out[0]["data_path_ps"] = {an: {"pvt": _analysis(an)["pvt"],
                                   "kit": data_path_differences_ps(kit_items, time_s, an),
                                   "project": data_path_differences_ps(project_items, time_s, an)}
                              for an in ANALYSES}
    return out


@trace.cached()
@functools.cache
def spine_sta() -> dict:
    """The whole STA stage (module docstring) for every method of capcompare.SPEF_METHODS. One Yosys run
    (the Verilog); SPEF per method and geometry corner;
    OpenSTA per method, pair and Liberty source (SPEF run with SDF written, SDF read-back; in the pool);
    the hold-pair check per method with an analysis pair (sharing the kit-Liberty run); coupled ngspice
    path decks in the pool.

    Returns {"table": rows, "checks": {method: corner_check result}, "verdicts": {method: Verdict of its
    paths}, "verdict": the accuracy gate's Verdict, "kit_verdict" (sta.paths_kit_liberty, not recorded),
    "findings": kit_findings (the kit Liberty's, for the report), "items": {method: {item: (STA,
    ngspice)}} (project Liberty), "kit_items": {...} (kit Liberty), "clk_to_q", "aggressor_grounded",
    "sta": {(method, kind): OpenSTA results, project Liberty}, "sta_kit": the same with the kit's,
    "spefs": {method: {corner: CornerSpef}}, "pairs": {(method, kind): Pair}, "notes", "methods",
    "liberty_time_unit", "liberty_cap_f", "liberty_cap_unit", "slack_check": slack_check.check's result (the
    gate method's setup and hold slacks in coupled ngspice against OpenSTA's; accuracy gate sta.vs_ngspice)}.
    Each row: liberty, method, pair, analysis, pvt, geometry (label), geometry_corner, slack (least of rise
    and fall; nan where the Liberty has no check arc, with the reason), slack_rise, slack_fall,
    data_path_rise, data_path_fall, spice_rise, spice_fall, clk_sta (capture clock latency), clk_edge2,
    clk_edge3 (ngspice's), status ("run" or "not run"), reason, sign_off (the method's path verdict met).
    Times in the kit Liberty time unit."""
    from ribboncap.timing import corner_check      # it runs through this module's functions
    methods = spef_methods()
    d, v = verilog.build()
    base = paths.build_dir() / "sta"
    seg = int(config.spine()["ladder_segments"])
    sdc_path = base / f"{d.top}.sdc"
    sdc_path.parent.mkdir(parents=True, exist_ok=True)
    sdc_path.write_text(sdc.write(d, liberty_io.kit_header(_analysis("setup")["pvt"])))
    libs = {src: liberty_paths(src) for src in LIBERTY_SOURCES}
    header = spef_header()
    corners, pairs = {}, {}
    for method in methods:
        corners[method] = corner_spefs(d, method, base / method, header)
        for kind in PAIR_KINDS:
            pairs[(method, kind)] = make_pair(method, kind, corners[method])
    jobs = {(m, k, src): (d, v, sdc_path, p, base / m / f"{k}_lib_{src}", libs[src])
            for (m, k), p in pairs.items() if p.analyses for src in LIBERTY_SOURCES}
    results = _pool_map(run_pair, jobs)
    checks = {}
    for method in methods:
        p = pairs[(method, "analysis")]
        if p.analyses:
            checks[method] = corner_check.corner_check(method, (corners[method], p, results[(method, "analysis", "kit")]))
    decks, headers = {}, {}
    for (method, kind), p in pairs.items():
        for an in p.analyses:
            pvt = _analysis(an)["pvt"]
            modes = ("held", "grounded") if method == GATE_METHOD else ("held",)
            for mode in modes:
                key = f"{method}.{kind}.{an}" + ("" if mode == "held" else ".grounded")
                headers[key] = liberty_io.kit_header(pvt)
                decks[key] = pathsim.deck(d, *p.wires[an], seg, pvt, headers[key],
                                          f"{method}, {kind} pair, {an}: {pvt} PVT, {p.geometry[an]} geometry, "
                                          f"aggressor {mode}", aggressor=mode)
    spice = pathsim.run(decks, base / "pathsim", headers)

    rows = []
    items = {src: {m: {} for m in methods} for src in LIBERTY_SOURCES}
    clkq, grounded = {}, {}
    for src in LIBERTY_SOURCES:
        for (method, kind), p in pairs.items():
            for an in ANALYSES:
                pvt = _analysis(an)["pvt"]
                if an not in p.analyses:
                    g, why = p.not_run[an]
                    rows.append({"liberty": src, "method": method, "pair": kind, "analysis": an, "pvt": pvt,
                                 "geometry": g, "geometry_corner": g, "slack": math.nan, "slack_rise": math.nan,
                                 "slack_fall": math.nan, "data_path_rise": math.nan, "data_path_fall": math.nan,
                                 "spice_rise": math.nan, "spice_fall": math.nan, "clk_sta": math.nan,
                                 "clk_edge2": math.nan, "clk_edge3": math.nan, "status": "not run", "reason": why})
                    continue
                r = results[(method, kind, src)]
                rep = r["reports"]
                sp = spice[f"{method}.{kind}.{an}"]
                if r["constrained"]:
                    _, slack = least({e: rep[(an, e)].slack for e in EDGES})
                    reason = ""
                else:
                    slack, reason = math.nan, NO_SLACK
                rows.append({"liberty": src, "method": method, "pair": kind, "analysis": an, "pvt": pvt,
                             "geometry": geometry_label(p, an, pairs[(method, "analysis")]),
                             "geometry_corner": p.geometry[an], "slack": slack,
                             "slack_rise": rep[(an, "rise")].slack, "slack_fall": rep[(an, "fall")].slack,
                             "data_path_rise": rep[(an, "rise")].data_path,
                             "data_path_fall": rep[(an, "fall")].data_path,
                             "spice_rise": sp["path_rise"], "spice_fall": sp["path_fall"],
                             "clk_sta": r["clock"][an], "clk_edge2": sp["clk_edge2"], "clk_edge3": sp["clk_edge3"],
                             "status": "run", "reason": reason})
                key = f"{method}.{kind}.{an}"
                for e in EDGES:
                    items[src][method][f"{key}.{e}"] = (rep[(an, e)].data_path, sp[f"path_{e}"])
                    if src == GATE_LIBERTY:
                        clkq[f"{key}.{e}"] = (rep[(an, e)].q_arrival - rep[(an, e)].launch, sp[f"clkq_{e}"])
                        if method == GATE_METHOD:
                            grounded[f"{key}.{e}"] = (rep[(an, e)].data_path, spice[f"{key}.grounded"][f"path_{e}"])
                for c in CLOCK_ITEMS:
                    items[src][method][f"{key}.{c}"] = (r["clock"][an], sp[c])

    gate_items = items[GATE_LIBERTY][GATE_METHOD]
    verdict = path_gate(gate_items)
    figures.record("accuracy.paths", verdict, COMMAND, gate=True)
    verdicts = {GATE_METHOD: verdict}
    for method in methods:
        if method == GATE_METHOD:
            continue
        if items[GATE_LIBERTY][method]:
            verdicts[method] = path_gate(items[GATE_LIBERTY][method], method_figure(method))
            figures.record(method_figure(method), verdicts[method], COMMAND, gate=False)
    kit_items = {k: x for m in methods for k, x in items["kit"][m].items()}
    kit_verdict = path_gate(kit_items, KIT_FINDING)
    for row in rows:
        v_ = verdicts.get(row["method"])
        row["sign_off"] = bool(v_ is not None and v_.passed)
    sp_ = config.spine()
    notes = [NOTE_COUPLING,
             "The accuracy gate accuracy.paths judges Magic's paths (the specification's reference extraction) "
             "timed with the project's own Liberty of each PVT corner (characterised from the kit's plain cell "
             "netlists); every other method's paths, timed with the same Liberty, give the figure "
             "sta.paths.<method> against the same limit. A method whose paths miss the limit is not offered as a "
             "sign-off model. All paths timed with the kit's shipped Liberty are judged the same way and reported "
             "as a finding on the kit's tables (sta.paths_kit_liberty), not as a figure of the project.",
             "Items of the path check: the data-path delay ff1/CLK -> ff2/D (rise, fall) and the capture clock "
             "latency clk -> ff2/CLK (OpenSTA's capture clock path: early delays at the setup PVT, late at the hold "
             "PVT) against ngspice's at the 2nd and 3rd rising clock edge.",
             "The ngspice path runs use the kit's plain (unextracted) cell netlist with the SPEF's R, Cg and Cm, "
             "the clock driver and the clock wire, and a quiet aggressor held by its driver (input low); for "
             "Magic a diagnostic run grounds the aggressor's driver end instead.",
             "SPEF composition (spef.compose): data victim ground = Cg V + Cm V-B (line B quiet, not in the "
             "design), victim-aggressor coupling = Cm A-V, aggressor ground = Cg A + Cm A-B, clock wire ground = "
             "Cg V + Cm A-V + Cm V-B (its neighbours quiet, not in the design); a term the method gives none "
             "for is left out (each SPEF's notes name it).",
             f"Spine: {sp_['layer']}, {sp_['surrounding']}, {float(sp_['length_um']):g} um, spacing "
             f"{config.study()['sta']['spacing_multiple']}x the minimum; clock driver {d.clk_driver}.",
             "Magic gives the drawn (nominal) geometry only: its analysis pair is not run and its nominal pair "
             "stands in place of the delay and race geometry."]
    from ribboncap.timing import slack_check
    slack = slack_check.check(d, pairs, rows, seg, base / "slack_check", GATE_METHOD, LIBERTY_SOURCES, COMMAND)
    notes.append(f"Slacks against coupled ngspice ({GATE_METHOD}'s pairs that ran, both analyses and data edges, "
                 f"{slack['runs']} ngspice runs): {slack['criterion']}; {slack['verdict'].text()}"
                 + (f"; no slack to compare in {len(slack['no_slack'])} row(s) (the Liberty has no setup or hold arc)"
                    if slack["no_slack"] else "") + ".")
    findings = kit_findings(kit_verdict, slack["verdicts"].get("kit"), header.time_s, items["kit"],
                            items[GATE_LIBERTY])
    return {"table": rows, "checks": checks, "verdicts": verdicts, "verdict": verdict, "kit_verdict": kit_verdict,
            "findings": findings,
            "items": items[GATE_LIBERTY], "kit_items": items["kit"], "clk_to_q": clkq,
            "aggressor_grounded": grounded,
            "sta": {(m, k): results[(m, k, GATE_LIBERTY)] for (m, k), p in pairs.items() if p.analyses},
            "sta_kit": {(m, k): results[(m, k, "kit")] for (m, k), p in pairs.items() if p.analyses},
            "spefs": corners, "pairs": pairs, "notes": notes, "methods": methods, "slack_check": slack,
            "liberty_time_unit": header.time_unit, "liberty_cap_f": header.cap_f,
            "liberty_cap_unit": f"{header.cap_unit[0]:g} " + {"pf": "pF", "ff": "fF"}.get(header.cap_unit[1],
                                                                                      header.cap_unit[1])}
