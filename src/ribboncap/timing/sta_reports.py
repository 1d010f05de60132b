"""OpenSTA's reports read back: report_checks paths (JSON and plain text, which must agree), the capture
clock latency, report_net's wire capacitance, and the least of a set (the worst slack). Anything missing,
garbled or in disagreement raises StaError: a report that can't be read is never a pass or a zero."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass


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
    capture: float = math.nan     # capture clock latency at the capturing flop's clock pin (the check's
                                  # target clock path: pin arrival minus the capture edge); nan when
                                  # the path is unconstrained (no target clock path)

    @property
    def data_path(self) -> float:
        return self.arrival - self.launch


_PLAIN_ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", re.MULTILINE)
_PLAIN_SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
_PLAIN_UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)\s*$", re.MULTILINE)


def _plain_time(plain_text: str, pin: str, marks: str = "^v") -> float:
    """The Time column of the first line of a pin in a plain report (the launch clock and data path come
    first); marks: the edges accepted ("^" rise, "v" fall)."""
    m = re.search(rf"^.*?(-?[\d.]+)\s+[{re.escape(marks)}] {re.escape(pin)} \(", plain_text, re.MULTILINE)
    if not m:
        raise StaError(f"plain report: pin {pin} not in the path")
    return float(m.group(1))


_PLAIN_EDGE = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock \S+ \(rise edge\)\s*$", re.MULTILINE)


def _json_half_step(x: float) -> float:
    """Half the last digit of a value OpenSTA's JSON report writes with 4 significant digits."""
    return 0.0 if x == 0 else 0.5 * 10 ** (math.floor(math.log10(abs(x))) - 3)


def _capture_plain(plain_text: str, pin: str) -> float:
    """The capture clock latency in a plain check report: the rising capture pin's time minus the
    capture clock edge's, both after the data arrival line (the target clock path)."""
    m = re.search(r"^.*data arrival time\s*$", plain_text, re.MULTILINE)
    if not m:
        raise StaError("plain report: no data arrival time line")
    rest = plain_text[m.end():]
    e = _PLAIN_EDGE.search(rest)
    if not e:
        raise StaError("plain report: no rising capture clock edge after the data arrival time")
    return _plain_time(rest[e.end():], pin, "^") - float(e.group(2))


def parse_report(json_text: str, plain_text: str, endpoint: str, launch_pin: str, edge: str,
                 time_s: float, q_pin: str | None = None, path_type: str | None = None,
                 corner: str | None = None, constrained: bool = True,
                 capture_pin: str | None = None) -> PathReport:
    """One path from report_checks. The values are read from the plain report (Liberty time unit,
    -digits 6); the JSON report (seconds, 4 digits) must name the same endpoint and launching pin and
    agree on arrival, launch and slack to its precision.

    constrained: the endpoint has a setup/hold check in the Liberty read, so the report must give a
    slack; when False (no such arc), both reports must say the path is unconstrained and the slack is
    nan. A report of the other kind raises.
    capture_pin: on a constrained path, the capturing flop's clock pin, whose latency (the target clock
    path; plain report of -format full_clock_expanded) is read into `capture`; the JSON target clock
    path must name it and agree to its precision."""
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
    c = _one_check(json_text, "report_checks JSON")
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
    capture = math.nan
    if constrained and capture_pin:
        capture = _capture_plain(plain_text, capture_pin)
        try:
            a0, a1 = _json_span(c["target_clock_path"], capture_pin, "the target clock path")
        except (KeyError, IndexError, TypeError, ValueError) as e:
            raise StaError(f"report_checks JSON: missing field {e}") from None
        _agree_latency(a0, a1, capture, time_s, "the capture clock latency")
    return PathReport(slack, arrival, launch, endpoint, edge, q, capture)


def parse_clock_report(json_text: str, plain_text: str, pin: str, clock_port: str, time_s: float,
                       path_type: str, corner: str) -> float:
    """The clock latency at a flop's clock pin from `report_checks -rise_from <pin>` (-format
    full_clock_expanded in the plain report): the pin's time minus the rising clock edge's, on the
    path's launch clock path. The JSON report must name the pin on a rising source clock path that
    starts at the clock port, and agree to its precision; a garbled or missing report raises."""
    if not re.search(rf"^Path Type: {path_type}\s*$", plain_text, re.MULTILINE):
        raise StaError(f"clock report: not a {path_type} path")
    if not re.search(rf"^Corner: {re.escape(corner)}\s*$", plain_text, re.MULTILINE):
        raise StaError(f"clock report: not at corner {corner}")
    e = _PLAIN_EDGE.search(plain_text)
    if not e:
        raise StaError("clock report: no rising clock edge")
    head = plain_text[e.end():]
    m = re.search(r"^.*data arrival time\s*$", head, re.MULTILINE)
    if not m:
        raise StaError("clock report: no data arrival time line")
    lat = _plain_time(head[: m.start()], pin, "^") - float(e.group(2))
    c = _one_check(json_text, "clock report JSON")
    try:
        if c["source_clock_edge"] != "rise":
            raise StaError("clock report JSON: not a rising source clock edge")
        sp = c["source_clock_path"]
        if sp[0]["pin"] != clock_port:
            raise StaError(f"clock report JSON: the clock path starts at {sp[0]['pin']}, not {clock_port}")
        a0, a1 = _json_span(sp, pin, "the clock path")
    except (KeyError, IndexError, TypeError, ValueError) as x:
        raise StaError(f"clock report JSON: missing field {x}") from None
    _agree_latency(a0, a1, lat, time_s, "the clock latency")
    return lat


def _one_check(json_text: str, what: str) -> dict:
    """The one path of a report_checks JSON report; unparsed JSON or another number of paths raises."""
    try:
        data = json.loads(json_text)
    except json.JSONDecodeError as e:
        raise StaError(f"{what} unparsed: {e}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not checks or len(checks) != 1:
        raise StaError(f"{what}: expected one path, got {0 if not checks else len(checks)}")
    if not isinstance(checks[0], dict):
        raise StaError(f"{what}: the path is not an object")
    return checks[0]


def _json_span(points: list, pin: str, where: str) -> tuple[float, float]:
    """Arrivals (s) at the first point of a JSON clock path and at `pin` on it; the pin must appear once."""
    pts = [p for p in points if p.get("pin") == pin]
    if len(pts) != 1:
        raise StaError(f"JSON: pin {pin} not in {where}")
    return float(points[0]["arrival"]), float(pts[0]["arrival"])


def _agree_latency(a0: float, a1: float, plain: float, time_s: float, what: str) -> None:
    """The JSON latency (a1 - a0, seconds, 4 digits) and the plain one (Liberty time unit) agree to the
    JSON's print precision; else StaError."""
    tol = (_json_half_step(a0) + _json_half_step(a1)) / time_s + 1e-6
    if not (math.isfinite(plain) and abs((a1 - a0) / time_s - plain) <= tol):
        raise StaError(f"JSON and plain reports differ on {what}: {(a1 - a0) / time_s} against {plain}")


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
