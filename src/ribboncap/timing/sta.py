"""OpenSTA on the spine's shift register: setup at the setup pair, hold at the hold pair, per SPEF.

One OpenSTA run per method and Liberty source (templates/sta_run.tcl): `define_corners <setup pvt>
<hold pvt>`, the Liberty of each PVT (the project's own, and separately the kit's) read with -corner, the Verilog linked, one SPEF per corner (read_spef -corner),
the SDC; report_checks -unconstrained to ff2/D for rising and falling data (-path_delay max at the setup corner,
min at the hold corner), each in JSON (parsed) and in plain text (parsed too, and the two must
agree; the plain report must name the path type and corner); report_net of the victim, the aggressor,
q1 and the clock net (the wire capacitance OpenSTA holds); write_sdf for each corner. A second run
per method (templates/sta_sdf.tcl) reads the SDF back with no SPEF and reports the same paths.
ribboncap.decks.tools.run_sta raises on any OpenSTA Warning or Error line in the log, and
check_redirected() on any in the files reports were redirected to (OpenSTA writes some warnings there).

The STA data-path delay ff1/CLK -> ff2/D of each pair, timed with the project's Liberty, is compared
with a coupled ngspice run of the same path (pathsim.py) in the accuracy gate accuracy.paths
(path_gate); timed with the kit's Liberty, in the figure sta.paths_kit_liberty.

OpenSTA grounds coupling capacitance at 1x in these runs (no crosstalk analysis): report_net's wire
capacitance of the victim equals its ground plus coupling capacitance in the SPEF (check_net_caps).

Which method can give which geometry: the two-wire formula at the delay and race geometry corners
(geometry.py gives width, space and sheet resistance per corner); Magic only at the nominal drawn
geometry, so its setup and hold pairs are run with the nominal-geometry SPEF and labelled so, and the
(Magic, delay geometry) and (Magic, race geometry) pairs are listed as not run.
"""
from __future__ import annotations

import functools
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ribboncap.acceptance import figures, gates, trace
from ribboncap.decks import tools
from ribboncap.inputs import config, kit, liberty_io, paths
from ribboncap.timing import pathsim, sdc, spef, verilog

TEMPLATES = Path(__file__).parent / "templates"
COMMAND = "python -c 'from ribboncap.timing import sta; sta.spine_sta()'"
NOTE_COUPLING = ("OpenSTA grounds coupling capacitance at 1x in these runs (no crosstalk analysis): "
                 "its wire capacitance of each net is the SPEF's ground plus coupling capacitance.")


class StaError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ report parsing

@dataclass(frozen=True)
class PathReport:
    slack: float            # Liberty time unit; nan on an unconstrained path (no setup/hold arc)
    arrival: float          # data arrival time at the endpoint
    launch: float           # arrival at the launching flop's clock pin
    endpoint: str
    edge: str               # "rise" or "fall" at the endpoint
    q_arrival: float = math.nan   # arrival at the launching flop's output (diagnostic)

    @property
    def data_path(self) -> float:
        return self.arrival - self.launch


_PLAIN_ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", re.MULTILINE)
_PLAIN_SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
_PLAIN_UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)\s*$", re.MULTILINE)


def _plain_time(plain_text: str, pin: str) -> float:
    """The Time column of the first line of a pin in a plain report (the data path comes first)."""
    m = re.search(rf"^.*?(-?[\d.]+)\s+[\^v] {re.escape(pin)} \(", plain_text, re.MULTILINE)
    if not m:
        raise StaError(f"plain report: pin {pin} not in the path")
    return float(m.group(1))


def parse_report(json_text: str, plain_text: str, endpoint: str, launch_pin: str, edge: str,
                 time_s: float, q_pin: str | None = None, path_type: str | None = None,
                 corner: str | None = None, constrained: bool = True) -> PathReport:
    """One path from report_checks. The values are read from the plain report (Liberty time unit,
    -digits 6); the JSON report (seconds, 4 digits) must name the same endpoint and launching pin and
    agree on arrival, launch and slack to its precision.

    constrained: the endpoint has a setup/hold check in the Liberty read, so the report must give a
    slack; when False (no such arc), both reports must say the path is unconstrained and the slack is
    nan. A report of the other kind raises."""
    pa = _PLAIN_ARRIVAL.findall(plain_text)
    ps = _PLAIN_SLACK.findall(plain_text)
    pu = _PLAIN_UNCONSTRAINED.findall(plain_text)
    if constrained and (not pa or len(ps) != 1 or pu):
        raise StaError("plain report: no data arrival time or slack line")
    if not constrained and (not pa or ps or len(pu) != 1):
        raise StaError("plain report: expected an unconstrained path with a data arrival time and no slack")
    mark = {"rise": "^", "fall": "v"}[edge]
    if not re.search(rf"^\s.*\s{re.escape(mark)} {re.escape(endpoint)} \(", plain_text, re.MULTILINE):
        raise StaError(f"plain report: endpoint {endpoint} not reached on a {edge} edge")
    arrival, slack = float(pa[0]), (float(ps[0][0]) if constrained else math.nan)
    if path_type and not re.search(rf"^Path Type: {path_type}\s*$", plain_text, re.MULTILINE):
        raise StaError(f"plain report: not a {path_type} path")
    if corner and not re.search(rf"^Corner: {re.escape(corner)}\s*$", plain_text, re.MULTILINE):
        raise StaError(f"plain report: not at corner {corner}")
    launch = _plain_time(plain_text, launch_pin)
    try:
        data = json.loads(json_text)
    except json.JSONDecodeError as e:
        raise StaError(f"report_checks JSON unparsed: {e}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not checks or len(checks) != 1:
        raise StaError(f"report_checks JSON: expected one path, got {0 if not checks else len(checks)}")
    c = checks[0]
    try:
        if c["endpoint"] != endpoint or c["source_path"][-1]["pin"] != endpoint:
            raise StaError(f"JSON path ends at {c['endpoint']}, not {endpoint}")
        launch_pts = [p for p in c["source_clock_path"] if p.get("pin") == launch_pin]
        if len(launch_pts) != 1:
            raise StaError(f"JSON: launching clock pin {launch_pin} not in the path")
        if (c.get("type") == "unconstrained") == constrained or (not constrained and "slack" in c):
            raise StaError(f"report_checks JSON: path type {c.get('type')} where "
                           f"{'a constrained' if constrained else 'an unconstrained'} path was expected")
        arr_j = float(c["data_arrival_time"]) if constrained else float(c["source_path"][-1]["arrival"])
        j = {"arrival": arr_j / time_s, "launch": float(launch_pts[0]["arrival"]) / time_s}
        if constrained:
            j["slack"] = float(c["slack"]) / time_s
    except (KeyError, IndexError, TypeError, ValueError) as e:
        raise StaError(f"report_checks JSON: missing field {e}") from None
    pairs = (("arrival", arrival), ("slack", slack), ("launch", launch)) if constrained else \
        (("arrival", arrival), ("launch", launch))
    for what, a in pairs:
        if not (math.isfinite(a) and math.isfinite(j[what])):
            raise StaError(f"{what}: value not finite")
        if not math.isclose(a, j[what], rel_tol=1e-3, abs_tol=1e-6):
            raise StaError(f"JSON and plain reports differ on {what}: {j[what]} against {a}")
    q = _plain_time(plain_text, q_pin) if q_pin else math.nan
    return PathReport(slack, arrival, launch, endpoint, edge, q)


_WIRE_CAP = re.compile(r"^\s*Wire capacitance:\s*(\S+)\s*$", re.MULTILINE)


def parse_wire_cap(text: str) -> tuple[float, float]:
    """report_net's wire capacitance: one value, or a min-max pair `a-b`."""
    m = _WIRE_CAP.findall(text)
    if len(m) != 1:
        raise StaError("report_net: no single 'Wire capacitance' line")
    mm = re.fullmatch(r"([\d.eE+]+)(?:-([\d.eE+]+))?", m[0])
    if not mm:
        raise StaError(f"report_net: unparsed wire capacitance {m[0]}")
    lo = float(mm.group(1))
    return lo, float(mm.group(2)) if mm.group(2) else lo


def least(values: dict[str, float]) -> tuple[str, float]:
    """The item with the least value (the worst slack); an empty set raises."""
    if not values:
        raise StaError("no values")
    for k, v in values.items():
        if not math.isfinite(v):
            raise StaError(f"{k}: value not finite")
    k = min(values, key=values.get)
    return k, values[k]


# ------------------------------------------------------------------------------ runs

ANALYSES = ("setup", "hold")
PATH_TYPE = {"setup": "max", "hold": "min"}
EDGES = ("rise", "fall")


@dataclass
class Pair:
    """One SPEF per analysis; label says which geometry the SPEF stands for."""
    method: str
    spef: dict                       # analysis -> Path
    geometry: dict                   # analysis -> geometry label written in the table
    wires: dict = field(default_factory=dict)      # analysis -> (wires, couplings) for checks and ngspice


def _analysis(name: str) -> dict:
    trace.touch(f"analysis.{name}")
    return config.study()["analysis"][name]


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


def script(d: verilog.Design, v: Path, sdc_path: Path, pair: Pair, out: Path, sdf: bool,
           libs: dict[str, Path]) -> str:
    setup_pvt, hold_pvt = _analysis("setup")["pvt"], _analysis("hold")["pvt"]
    if setup_pvt == hold_pvt:
        raise StaError("setup and hold pairs need two PVT corners")
    nets = []
    for an, pvt in (("setup", setup_pvt), ("hold", hold_pvt)):
        for net in (d.victim, d.agg_out, d.q1, d.clock_port):
            nets.append(f"report_net -scene {pvt} -digits 6 {net} > net_{an}_{net}.txt")
    values = {
        "title": f"{pair.method}", "setup_pvt": setup_pvt, "hold_pvt": hold_pvt,
        "setup_spef_label": pair.geometry["setup"], "hold_spef_label": pair.geometry["hold"],
        "setup_lib": libs[setup_pvt], "hold_lib": libs[hold_pvt],
        "verilog": v, "top": d.top, "setup_spef": pair.spef["setup"], "hold_spef": pair.spef["hold"],
        "sdc": sdc_path, "net_reports": "\n".join(nets), "endpoint": f"{d.ff2}/{d.flop_d}",
        "setup_sdf": out / f"{d.top}_{setup_pvt}.sdf", "hold_sdf": out / f"{d.top}_{hold_pvt}.sdf",
    }
    name = "sta_sdf.tcl" if sdf else "sta_run.tcl"
    return Template((TEMPLATES / name).read_text()).substitute(values)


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


def read_reports(run_dir: Path, d: verilog.Design, constrained: bool = True) -> dict[tuple[str, str], PathReport]:
    out = {}
    for an in ANALYSES:
        pvt = _analysis(an)["pvt"]
        h = liberty_io.kit_header(pvt)
        for e in EDGES:
            j, p = run_dir / f"{an}_{e}.json", run_dir / f"{an}_{e}.txt"
            if not j.is_file() or not p.is_file():
                raise StaError(f"report missing: {j if not j.is_file() else p}")
            out[(an, e)] = parse_report(j.read_text(), p.read_text(), f"{d.ff2}/{d.flop_d}",
                                        f"{d.ff1}/{d.flop_clk}", e, h.time_s, f"{d.ff1}/{d.flop_q}",
                                        PATH_TYPE[an], pvt, constrained)
    return out


def check_net_caps(run_dir: Path, d: verilog.Design, pair: Pair) -> dict:
    """OpenSTA's wire capacitance of victim and aggressor equals the SPEF's ground + coupling total;
    nets without parasitics in the SPEF (q1, the clock) carry none (no wire-load model applied), as
    in the ngspice path deck."""
    got = {}
    for an in ANALYSES:
        sp = spef.read(Path(pair.spef[an]).read_text())
        h = liberty_io.kit_header(_analysis(an)["pvt"])
        for net in (d.victim, d.agg_out):
            f = run_dir / f"net_{an}_{net}.txt"
            if not f.is_file():
                raise StaError(f"report missing: {f}")
            spef_c = sp.nets[net].total * sp.units["C"]
            for sta_c in (x * h.cap_f for x in parse_wire_cap(f.read_text())):
                if not math.isclose(sta_c, spef_c, rel_tol=1e-4, abs_tol=2e-21):
                    raise StaError(f"{an} {net}: OpenSTA wire C {sta_c:.6g} F, SPEF {spef_c:.6g} F")
            got[(an, net)] = (sta_c, spef_c)
        for net in (d.q1, d.clock_port):
            f = run_dir / f"net_{an}_{net}.txt"
            if not f.is_file():
                raise StaError(f"report missing: {f}")
            if parse_wire_cap(f.read_text()) != (0.0, 0.0):
                raise StaError(f"{an} {net}: OpenSTA gives wire capacitance to a net the SPEF leaves bare")
    return got


_BAD = re.compile(r"^\s*(Warning|Error)\b.*$", re.MULTILINE | re.IGNORECASE)


def check_redirected(run_dir: Path) -> None:
    """Reports redirected with `>` may carry OpenSTA's messages: a Warning or Error line in any of
    them raises ToolError, as in the log (tools.run_sta)."""
    for f in sorted(run_dir.glob("*.txt")) + sorted(run_dir.glob("*.json")):
        m = _BAD.search(f.read_text())
        if m:
            raise tools.ToolError(f"{f}: OpenSTA said: {m.group(0).strip()}")


def run_pair(d: verilog.Design, v: Path, sdc_path: Path, pair: Pair, out: Path,
             libs: dict[str, Path]) -> dict:
    """The SPEF run and the SDF read-back run of one method (two OpenSTA runs, well under 1 s each)."""
    out.mkdir(parents=True, exist_ok=True)
    log = tools.run_sta(script(d, v, sdc_path, pair, out, sdf=False, libs=libs), out, "sta")
    if "RIBBONCAP sta done" not in log:
        raise StaError(f"{out}: OpenSTA script did not finish")
    check_redirected(out)
    con = constrained(libs, d)
    reports = read_reports(out, d, con)
    caps = check_net_caps(out, d, pair)
    sdf_dir = out / "sdf_read"
    sdf_dir.mkdir(exist_ok=True)
    for an in ANALYSES:
        f = out / f"{d.top}_{_analysis(an)['pvt']}.sdf"
        if not f.is_file() or "(DELAYFILE" not in f.read_text():
            raise StaError(f"SDF not written: {f}")
    log2 = tools.run_sta(script(d, v, sdc_path, pair, out, sdf=True, libs=libs), sdf_dir, "sta_sdf")
    if "RIBBONCAP sta done" not in log2:
        raise StaError(f"{sdf_dir}: OpenSTA SDF script did not finish")
    check_redirected(sdf_dir)
    sdf_reports = read_reports(sdf_dir, d, con)
    return {"reports": reports, "net_caps": caps, "sdf_reports": sdf_reports, "constrained": con}


# ------------------------------------------------------------------------------ parasitics per method

def wire_values(method: str, geometry: str) -> dict:
    """Per-unit-length R (ohm/um), victim Cg, aggressor Cg and Cm (aF/um) of one method at one geometry
    corner: the capacitances from Magic's extraction of the spine or from the two-wire formula method, R from
    the geometry corner (ribboncap.inputs.geometry). Raises when the method can't give that geometry."""
    st = config.study()["sta"]
    s = int(st["spacing_multiple"])
    from ribboncap.inputs import geometry as geo   # width, spacing and R per um of each geometry corner
    if method == "magic":
        if geometry != "nominal":
            raise StaError("Magic extracts the drawn layout only: no delay or race geometry")
        from ribboncap.decks import bench
        caps = bench.spine_caps()[s]
        # A is the aggressor beside V; B (V's other neighbour) is not in the design: a quiet line held
        # by its driver, its coupling to V is written as V's ground capacitance (and A's coupling to B,
        # where Magic reports one, as A's).
        ab = caps["cm_af_um"]["A-B"]
        cg_v = caps["cg_af_um"]["V"] + caps["cm_af_um"]["V-B"]
        cg_a = caps["cg_af_um"]["A"] + (ab if ab is not None else 0.0)
        cm = caps["cm_af_um"]["A-V"]
    elif method == "two_wire":
        from ribboncap.methods import capcompare
        c = capcompare.method_caps("two_wire", geometry, s)
        cg_v = cg_a = c["cg_af_um"]
        cm = c["cm_af_um"]
    else:
        raise StaError(f"method {method} not run in the spine")
    g = geo.corner(config.spine()["layer"], geometry, s)
    if method == "magic" and (abs(g.width_um - caps["width_um"]) > 1e-9 or abs(g.space_um - caps["space_um"]) > 1e-9):
        raise StaError(f"nominal geometry {g.width_um}/{g.space_um} um differs from the drawn "
                       f"{caps['width_um']}/{caps['space_um']} um")
    r = g.r_ohm_per_um
    return {"r_ohm_um": r, "cg_v_af_um": cg_v, "cg_a_af_um": cg_a, "cm_af_um": cm}


def write_spef_file(d: verilog.Design, vals: dict, header, path: Path) -> tuple[list, list]:
    sp = config.spine()
    wires, coups = spef.spine_wires(d, vals["r_ohm_um"], vals["cg_v_af_um"], vals["cm_af_um"],
                                    float(sp["length_um"]), cg_agg_af_um=vals["cg_a_af_um"])
    n = int(sp["ladder_segments"])
    text = spef.write(d.top, wires, coups, n, header)
    spef.check_ladders(spef.read(text), wires, coups, n)
    path.write_text(text)
    return wires, coups


# method -> analysis -> geometry corner its SPEF stands for (None: the method can't give it)
PLAN = {
    "two_wire": {"setup": "delay", "hold": "race"},
    "magic": {"setup": "nominal", "hold": "nominal"},
}
NOT_RUN = [
    ("magic", "setup", "delay", "Magic extracts the drawn layout only; the setup pair was run with the "
     "nominal-geometry SPEF instead"),
    ("magic", "hold", "race", "Magic extracts the drawn layout only; the hold pair was run with the "
     "nominal-geometry SPEF instead"),
]


GATE_LIBERTY = "project"     # the accuracy gate reads the project's own Liberty (specification section 9)
LIBERTY_SOURCES = ("project", "kit")
KIT_FIGURE = "sta.paths_kit_liberty"
NO_SLACK = ("no slack: the Liberty has no setup or hold arc at the flop's D (not characterised yet), so "
            "OpenSTA reports ff2/D as an unconstrained endpoint; its data path is timed")


@functools.cache
def spine_sta() -> dict:
    """The whole STA stage: one Yosys run (the Verilog), SPEF per method and analysis, OpenSTA runs
    (per method and Liberty source: SPEF run with SDF written, SDF read-back), coupled ngspice path runs
    (4 per method: setup and hold pair, aggressor held by its driver and, as a diagnostic, grounded; in
    the pool, about 1.5 s each).

    Two Liberty sources are timed: the project's own Liberty of each PVT corner
    (characterise.liberty_file), which the accuracy gate accuracy.paths judges (recorded gate=True), and
    the kit's shipped Liberty, whose error against the same ngspice runs is the figure
    sta.paths_kit_liberty (recorded gate=False: on the unmet list while it misses the same limit).

    Returns {"table": [rows], "notes": [...], "items": {item: (sta, ngspice)} (the gate's items),
    "kit_items": {...}, "clk_to_q": {item: (sta, ngspice)}, "aggressor_grounded": {item: (sta, ngspice
    with Cm's far side grounded)}, "verdict": Verdict, "kit_verdict": Verdict, "sta": per-method OpenSTA
    results with the project's Liberty, "sta_kit": the same with the kit's}. Each row: liberty, method,
    analysis, pvt, geometry, slack (least of rise and fall; nan where the Liberty has no setup/hold
    arc, with the reason), data_path_rise, data_path_fall, spice_rise,
    spice_fall, status ("run" or "not run"), reason. Times in the kit Liberty time unit."""
    d, v = verilog.build()
    base = paths.build_dir() / "sta"
    seg = int(config.spine()["ladder_segments"])
    sdc_path = base / f"{d.top}.sdc"
    sdc_path.parent.mkdir(parents=True, exist_ok=True)
    sdc_path.write_text(sdc.write(d, liberty_io.kit_header(_analysis("setup")["pvt"])))
    libs = {src: liberty_paths(src) for src in LIBERTY_SOURCES}
    rows, decks, headers, wires = [], {}, {}, {}
    results = {src: {} for src in LIBERTY_SOURCES}
    for method, plan in PLAN.items():
        mdir = base / method
        mdir.mkdir(parents=True, exist_ok=True)
        pair = Pair(method, {}, {})
        for an, geom in plan.items():
            pvt = _analysis(an)["pvt"]
            h = liberty_io.kit_header(pvt)
            f = mdir / f"{d.top}_{an}_{geom}.spef"
            pair.wires[an] = write_spef_file(d, wire_values(method, geom), h, f)
            trace.touch(f"spef.{method}")
            pair.spef[an] = f
            pair.geometry[an] = geom
            for mode in ("held", "grounded"):
                key = f"{method}_{an}" + ("" if mode == "held" else "_grounded")
                headers[key] = h
                decks[key] = pathsim.deck(d, *pair.wires[an], seg, pvt, h,
                                          f"{method}, {an} pair, {pvt} PVT, {geom} geometry, aggressor {mode}",
                                          aggressor=mode)
        for src in LIBERTY_SOURCES:
            results[src][method] = run_pair(d, v, sdc_path, pair, mdir / f"lib_{src}", libs[src])
        wires[method] = pair
    spice = pathsim.run(decks, base / "pathsim", headers)
    items = {src: {} for src in LIBERTY_SOURCES}
    clkq, grounded = {}, {}
    for src in LIBERTY_SOURCES:
        for method, plan in PLAN.items():
            rep = results[src][method]["reports"]
            for an, geom in plan.items():
                pvt = _analysis(an)["pvt"]
                sp = spice[f"{method}_{an}"]
                if results[src][method]["constrained"]:
                    _, slack = least({e: rep[(an, e)].slack for e in EDGES})
                    reason = ""
                else:
                    slack, reason = math.nan, NO_SLACK
                label = geom if _analysis(an)["geometry"] == geom else f"{geom} (in place of {_analysis(an)['geometry']})"
                rows.append({"liberty": src, "method": method, "analysis": an, "pvt": pvt, "geometry": label,
                             "slack": slack, "data_path_rise": rep[(an, "rise")].data_path,
                             "data_path_fall": rep[(an, "fall")].data_path,
                             "spice_rise": sp["path_rise"], "spice_fall": sp["path_fall"],
                             "status": "run", "reason": reason})
                for e in EDGES:
                    items[src][f"{method}.{an}.{e}"] = (rep[(an, e)].data_path, sp[f"path_{e}"])
                    if src == GATE_LIBERTY:
                        clkq[f"{method}.{an}.{e}"] = (rep[(an, e)].q_arrival - rep[(an, e)].launch, sp[f"clkq_{e}"])
                        grounded[f"{method}.{an}.{e}"] = (rep[(an, e)].data_path,
                                                          spice[f"{method}_{an}_grounded"][f"path_{e}"])
    for src in LIBERTY_SOURCES:
        for method, an, geom, why in NOT_RUN:
            rows.append({"liberty": src, "method": method, "analysis": an, "pvt": _analysis(an)["pvt"],
                         "geometry": geom, "slack": math.nan, "data_path_rise": math.nan,
                         "data_path_fall": math.nan, "spice_rise": math.nan, "spice_fall": math.nan,
                         "status": "not run", "reason": why})
    verdict = path_gate(items[GATE_LIBERTY])
    figures.record("accuracy.paths", verdict, COMMAND, gate=True)
    kit_verdict = gates.worst_gate(KIT_FIGURE, items["kit"], rel=config.accuracy("path_worst_rel"), abs_=0.0)
    figures.record(KIT_FIGURE, kit_verdict, COMMAND, gate=False)
    notes = [NOTE_COUPLING,
             "The accuracy gate accuracy.paths times the path with the project's own Liberty of each PVT corner "
             "(characterised from the kit's plain cell netlists); the same paths timed with the kit's shipped "
             "Liberty give the figure sta.paths_kit_liberty.",
             "The ngspice path runs use the kit's plain (unextracted) cell netlist with the SPEF's R, Cg and Cm "
             "and a quiet aggressor held by its driver (input low).",
             "Magic's SPEF: the victim's coupling to its other neighbour (line B, not in the design) is "
             "written as ground capacitance of the victim; the aggressor is line A. The two-wire formula has "
             "one neighbour only, so its SPEF has no line B.",
             f"Spacing of the SPEF: {config.study()['sta']['spacing_multiple']}x the minimum spacing."]
    return {"table": rows, "notes": notes, "items": items[GATE_LIBERTY], "kit_items": items["kit"],
            "clk_to_q": clkq, "aggressor_grounded": grounded, "verdict": verdict, "kit_verdict": kit_verdict,
            "sta": results[GATE_LIBERTY], "sta_kit": results["kit"]}


def path_gate(items: dict[str, tuple[float, float]]):
    """STA data-path delay (measured) against the coupled ngspice run (reference): worst |error| at
    most path_worst_rel of the reference (no absolute term)."""
    return gates.worst_gate("accuracy.paths", items, rel=config.accuracy("path_worst_rel"), abs_=0.0)
