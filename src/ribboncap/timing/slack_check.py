"""Setup and hold slack of the spine's path in coupled ngspice, beside OpenSTA's (items.toml sta.vs_ngspice).

The circuit is pathsim's deck of the same path (both flops, the victim driver, the clock driver, the
victim, aggressor and clock-wire ladders of the SPEF, the aggressor held by its driver) at the
analysis's PVT. Only ff2's clock is moved: the clock driver's input is a second source, a copy of the
clock source with ff2's edge(s) moved by a shift (pathsim.deck capture_clock_shift_ns); ff1's clock
stays on the clock source. One search per method, pair, analysis and data edge (rise / fall at ff2/D,
as OpenSTA's slack_rise / slack_fall):

Setup (s = advance of ff2's clock; every pulse of the copy moves, so ff2's pulse widths stay those of
the clock). Clock edges e0, e1 = e0 + 2P, e2 = e1 + P (P: the SDC period; e0 is one period after
[sta] path_first_edge_ns, so an advance up to about P keeps the copy after time 0). ff1 stores the
starting value at e0; ff2 takes it at e1 - s, more than P after it settled for any advance below P
(so ff2 holds the opposite of the value to capture before the measured edge); d_in changes half a
period before e1, ff1 launches it at e1, and ff2's edge at e2 - s is the measured capture (the data
changes back half a period before e2 and is launched at e2, after ff2's measured edge, which only an
advance moves further from it). Rise: d_in starts low and ff2's Q rises at the measured edge; fall:
d_in starts high and Q falls.
ngspice setup slack = the greatest advance at which ff2 captures the launched value:
- push-out (the compared value): Q ends at the right value and ff2's CLK->Q (ff2/CLK crossing the
  input threshold to Q crossing the output threshold) is at most (1 + pushout_fraction) times the
  reference run's, where nothing is advanced (the data settles P less its arrival, plus ff2's clock
  latency, before the edge: 1.7-1.8 ns in the first runs at the slow PVT);
- capture (reported beside it): Q ends at the right value, whatever its delay.

Hold (s = delay of ff2's clock edge at the launching edge; only that pulse moves, so the edges
before it set ff2's state at their own times and their own hold races do not change it). Clock edges
e0, e1 = e0 + P, e2 = e1 + P (e0 = [sta] path_first_edge_ns). The value stored at e0 is taken by ff2
at e1 (the opposite of the value ff2 is to keep at e2); d_in changes at e0 + P/2 and back at e1 + P/2,
so ff1 launches the old value at e1 and the new one at e2, racing ff2's edge at e2 + s. Rise: the new
data rises at ff2/D (d_in starts high; ff2 holds 1, keeps the old 0 and Q falls); fall: the new data
falls (d_in starts low; Q rises).
ngspice hold slack = the greatest delay at which ff2 still keeps the old value at the launching edge
(the new data not captured one edge early): push-out: Q takes the old value with CLK->Q at most
(1 + pushout_fraction) times the reference run's, where ff2's edge is hold_reference_advance_ns ahead
of e2 (the old data settles about P less that advance and its arrival before it, the new data arrives
that advance plus its arrival less ff2's clock latency after it), the mirror of the Liberty's criterion; capture: Q ends at the old value, whatever its delay.

Each run: the deck's own .meas lines (pathsim extra_meas) give ff2/CLK's crossing at the measured edge,
ff2/Q's crossing after it (the only optional measure: not reported means Q did not switch, the
designed reading of a flop that did not take the value), Q's level a quarter period before the
measured edge (it must be the opposite of the value to take, else the run raises: the deck did not
set the flop) and at the end of the run, the measured data's arrival at ff2/D and the launching clock
edge. A run whose Q crossing comes without Q ending at the right value is a fail; Q ending at the right
value with no crossing raises. "Timestep too small" (tool facts: near a capture boundary) reruns the
deck with the time step times timestep_retry_factor, at most timestep_retries times.

Search: a reference run, then the bracket: [bracket_ns] relative to the shift that puts ff2's CLK
crossing on the data's crossing at ff2/D (from the reference run's measures, not from OpenSTA), both
ends run first; the lower end must pass and the upper fail (push-out), else the bracket moves by its
width (its failing lower end becomes the new upper end, or its passing upper end the new lower end),
at most bracket_expansions times; a bracket that never changes verdict gives a bound ("at least x",
"below x"), never a number. Then pushout_steps bisection steps on the push-out criterion; the capture
criterion's bracket is then read from the runs made (greatest capturing, least not capturing shift),
and capture_steps further steps bisect it. The value is the greatest shift that passed, the
resolution the width of the last bracket (the boundary lies in [value, value + resolution)). Searches
run in a thread pool (at most runlog.workers() and at most 4 at once), one ngspice run folder per deck.

Comparison (per Liberty source; every row of the project's Liberty must have a slack, else it raises):
error = STA slack - ngspice slack (push-out); relative error = |error| / the ngspice whole-path time:
for setup the least working capture time from the launch clock edge, P - ngspice slack; for hold the
ngspice data arrival at ff2/D from the launch clock edge (reference run). Accuracy gate sta.vs_ngspice
(gate=True; limits.toml [accuracy] path_worst_rel over whole timed paths), on the project's Liberty:
worst |error| / (path_worst_rel x whole-path time) at most 1, over every compared row, item names
<liberty>.<method>.<pair>.<analysis>.<edge>. A row whose search gave a bound only is judged too, on the
bracket the search's runs made (greatest shift that passed the push-out criterion, least that failed it,
the reference and the capture runs among them): the ngspice slack lies in it, and the row passes only
where both ends of it keep the error inside the allowance; with no run on one side the error is not
bounded and the row fails. The kit's Liberty gets the same verdict, sta.vs_ngspice.kit_liberty,
returned and not recorded as a figure (the STA stage reports it as a finding on the kit's tables).
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ribboncap import runlog
from ribboncap.acceptance import figures, gates, trace
from ribboncap.decks import ngspice
from ribboncap.inputs import config, liberty_io
from ribboncap.timing import pathsim
from ribboncap.timing.verilog import Design

ANALYSES = ("setup", "hold")
EDGES = ("rise", "fall")
CRITERIA = ("pushout", "capture")
FIGURE = "sta.vs_ngspice"
MAX_PARALLEL = 4            # ngspice searches at once, at most (and at most runlog.workers())
_NS, _PS = 1e-9, 1e-12
OPTIONAL = frozenset({"sc_q2"})     # ff2/Q's crossing: not reported = Q did not switch


class SlackCheckError(RuntimeError):
    pass


class SearchError(SlackCheckError):
    pass


def settings() -> dict:
    return config.study()["sta"]["slack_check"]


def criterion_text() -> str:
    s = settings()
    return (f"push-out: ff2 takes the right value with CLK->Q at most {1 + float(s['pushout_fraction']):g} x the "
            f"reference run's (the Liberty's criterion); capture: ff2's Q ends at the right value, whatever "
            f"its delay")


# ------------------------------------------------------------------------------ bisection

@dataclass(frozen=True)
class Boundary:
    """The greatest x at which a monotone judge (passing below a boundary, failing above) passes."""
    passed: float | None     # greatest x run that passed (with bound "below": None)
    failed: float | None     # least x run that failed (with bound "at least": None)
    bound: str = ""          # "": bracketed; "at least": no x run failed; "below": no x run passed
    steps: int = 0           # bisection steps run
    moves: int = 0           # bracket moves (expansions) run

    @property
    def value(self) -> float | None:
        """The boundary (greatest passing x) when bracketed; None for a bound (not a number)."""
        return self.passed if not self.bound else None

    @property
    def resolution(self) -> float | None:
        return None if self.bound else self.failed - self.passed

    @property
    def bound_x(self) -> float | None:
        return {"": None, "at least": self.passed, "below": self.failed}[self.bound]


def greatest_passing(judge: Callable[[float], bool], a: float, b: float, steps: int,
                     expansions: int) -> Boundary:
    """Bisection for the greatest x that passes, from the bracket (a, b) in either order: its lower end
    must pass and its upper end fail; an end that does not moves the bracket by its width (a failing
    lower end becomes the upper end of the next bracket, a passing upper end the lower), at most
    `expansions` times; after that the answer is a bound ("at least" the greatest x run, or "below" the
    least), not a number. Then `steps` halvings. Each x is judged once."""
    if steps < 0 or expansions < 0 or int(steps) != steps or int(expansions) != expansions:
        raise SearchError(f"steps {steps} and expansions {expansions} must be counts")
    lo, hi = min(a, b), max(a, b)
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise SearchError(f"bracket ({a}, {b}) is not an interval")
    seen: dict[float, bool] = {}

    def run(x: float) -> bool:
        if x not in seen:
            seen[x] = bool(judge(x))
        return seen[x]

    width = hi - lo
    moves = 0
    while True:
        p_lo, p_hi = run(lo), run(hi)
        if p_lo and not p_hi:
            break
        if p_hi and not p_lo:
            raise SearchError(f"judge not monotone: fails at {lo!r}, passes at {hi!r}")
        if moves == expansions:
            return Boundary(hi, None, "at least", 0, moves) if p_lo else Boundary(None, lo, "below", 0, moves)
        moves += 1
        lo, hi = (hi, hi + width) if p_lo else (lo - width, lo)
    for _ in range(int(steps)):
        mid = 0.5 * (lo + hi)
        if run(mid):
            lo = mid
        else:
            hi = mid
    return Boundary(lo, hi, "", int(steps), moves)


# ------------------------------------------------------------------------------ stimulus

@dataclass(frozen=True)
class Scenario:
    """The stimulus of one search (module docstring)."""
    analysis: str
    edge: str                      # the measured data edge at ff2/D
    clock_edges_ns: tuple[float, ...]
    data_edges_ns: tuple[float, ...]
    data_start_high: bool
    launch_edges: tuple[int, int]  # pathsim: the edges launching rising / falling data
    launch: int                    # index of the clock edge that launches the measured data
    capture: int                   # index of ff2's measured clock edge (before its shift)
    shift_edges: tuple[int, ...] | None   # the pulses of ff2's clock that move (None: all)
    sign: int                      # shift of ff2's clock = sign * s (setup: -1, an advance; hold: +1)
    q_rises: bool                  # ff2/Q rises when ff2 does the right thing at the measured edge
    tstop_ns: float
    reference_s: float             # s of the reference run (ns)
    period_ns: float

    def shift_ns(self, s_ns: float) -> float:
        return self.sign * s_ns

    def edge_ns(self, s_ns: float) -> float:
        """The clock-source time (input threshold) of ff2's measured edge at s."""
        return self.clock_edges_ns[self.capture] + self.shift_ns(s_ns)


def scenario(analysis: str, edge: str, period_ns: float | None = None, first_ns: float | None = None) -> Scenario:
    if analysis not in ANALYSES or edge not in EDGES:
        raise SlackCheckError(f"no scenario for {analysis} {edge}")
    P = float(config.study()["sdc"]["clock_period_ns"]) if period_ns is None else float(period_ns)
    first = float(config.study()["sta"]["path_first_edge_ns"]) if first_ns is None else float(first_ns)
    rise = edge == "rise"
    if analysis == "setup":
        e0 = first + P
        edges = (e0, e0 + 2 * P, e0 + 3 * P)
        # the measured data changes half a period before e1 and back half a period before e2
        data = (edges[1] - P / 2, edges[2] - P / 2)
        return Scenario(analysis, edge, edges, data, data_start_high=not rise,
                        launch_edges=(1, 2) if rise else (2, 1), launch=1, capture=2, shift_edges=None,
                        sign=-1, q_rises=rise, tstop_ns=edges[2] + P, reference_s=0.0, period_ns=P)
    edges = (first, first + P, first + 2 * P)
    data = (edges[0] + P / 2, edges[1] + P / 2)
    # rise: the new data (launched at e2) rises, the old (launched at e1) is 0, ff2 holds 1 before e2
    return Scenario(analysis, edge, edges, data, data_start_high=rise,
                    launch_edges=(2, 1) if rise else (1, 2), launch=2, capture=2, shift_edges=(2,),
                    sign=1, q_rises=not rise, tstop_ns=edges[2] + P,
                    reference_s=-float(settings()["hold_reference_advance_ns"]), period_ns=P)


def meas_lines(scn: Scenario, s_ns: float, header: liberty_io.Header, vdd: float) -> list[str]:
    """The search's own .meas lines for one run (pathsim extra_meas: ${...} filled by the deck)."""
    P = scn.period_ns
    t_edge = scn.edge_ns(s_ns) * _NS
    td = t_edge - P / 4 * _NS
    td_launch = (scn.clock_edges_ns[scn.launch] - P / 4) * _NS
    q_dir = "RISE" if scn.q_rises else "FALL"
    q_th = (header.output_rise if scn.q_rises else header.output_fall) * vdd
    d_dir = "RISE" if scn.edge == "rise" else "FALL"
    d_th = "${d_th_rise}" if scn.edge == "rise" else "${d_th_fall}"
    t_end = (scn.tstop_ns - P / 8) * _NS
    return [
        "* slack check: ff2's measured clock edge, its Q, Q's level before it and at the end, the data",
        f".meas tran sc_clk2 WHEN v(${{clk2}})=${{clk_th}} RISE=1 TD={td:.6g}",
        f".meas tran sc_q2 WHEN v(${{q2}})={q_th:.6g} {q_dir}=1 TD={td:.6g}",
        f".meas tran sc_pre FIND v(${{q2}}) AT={td:.6g}",
        f".meas tran sc_end FIND v(${{q2}}) AT={t_end:.6g}",
        f".meas tran sc_d2 WHEN v(${{d2}})={d_th} {d_dir}=1 TD={td_launch:.6g}",
        f".meas tran sc_clk WHEN v(${{clk}})=${{clk_th}} RISE=1 TD={td_launch:.6g}",
    ]


def point_deck(d: Design, wires, couplings, segments: int, pvt: str, header: liberty_io.Header,
               scn: Scenario, s_ns: float, title: str, tran_step_ps: float | None = None) -> str:
    """The path deck of one run of a search: ff2's clock moved by scn.shift_ns(s_ns)."""
    vdd = float(config.pvt(pvt)["vdd_v"])
    return pathsim.deck(d, wires, couplings, segments, pvt, header, title, tran_step_ps=tran_step_ps,
                        clock_edges_ns=list(scn.clock_edges_ns), data_edges_ns=list(scn.data_edges_ns),
                        data_start_high=scn.data_start_high, capture_clock_shift_ns=scn.shift_ns(s_ns),
                        capture_shift_edges=scn.shift_edges, launch_edges=scn.launch_edges,
                        tstop_ns=scn.tstop_ns, extra_meas=meas_lines(scn, s_ns, header, vdd), path_meas=False)


# ------------------------------------------------------------------------------ one run

@dataclass(frozen=True)
class Run:
    s: float                    # the search's shift (s): setup advance, hold delay
    folder: str
    clk2: float                 # ff2/CLK crossing at the measured edge (s, absolute)
    q2: float | None            # ff2/Q crossing after it; None: Q did not switch
    pre: float                  # Q (V) a quarter period before the measured edge
    end: float                  # Q (V) at the end of the run
    d2: float                   # the measured data's crossing at ff2/D (s, absolute)
    clk_launch: float           # the launching clock edge's crossing (s, absolute)
    captured: bool              # Q ends at the right value
    retries: int = 0            # reruns after "Timestep too small"
    seconds: float = math.nan   # wall time of its ngspice run(s)

    @property
    def clkq(self) -> float | None:
        return None if self.q2 is None else self.q2 - self.clk2

    @property
    def arrival(self) -> float:
        """The measured data's arrival at ff2/D from the launching clock edge (s)."""
        return self.d2 - self.clk_launch


def read_run(meas: dict, scn: Scenario, s: float, folder: str, header: liberty_io.Header, vdd: float,
             retries: int = 0, seconds: float = math.nan) -> Run:
    """A Run from one deck's measures; a required measure that is missing or a flop not set to the
    opposite value before the measured edge raises."""
    for k in ("sc_clk2", "sc_pre", "sc_end", "sc_d2", "sc_clk"):
        if meas.get(k) is None or not math.isfinite(meas[k]):
            raise SlackCheckError(f"{folder}: measure {k} not reported")
    if not meas["sc_d2"] > meas["sc_clk"]:
        raise SlackCheckError(f"{folder}: the data reaches ff2/D before its launching clock edge")
    q_th = (header.output_rise if scn.q_rises else header.output_fall) * vdd
    pre_ok = meas["sc_pre"] < q_th if scn.q_rises else meas["sc_pre"] > q_th
    if not pre_ok:
        raise SlackCheckError(f"{folder}: ff2/Q is {meas['sc_pre']:.4g} V before the measured edge: the flop does "
                              f"not hold the opposite of the value it is to take")
    captured = meas["sc_end"] > q_th if scn.q_rises else meas["sc_end"] < q_th
    q2 = meas.get("sc_q2")
    if q2 is not None and not math.isfinite(q2):
        raise SlackCheckError(f"{folder}: measure sc_q2 not a number")
    if captured and q2 is None:
        raise SlackCheckError(f"{folder}: ff2/Q ends at the right value with no crossing after the measured edge")
    if q2 is not None and q2 < meas["sc_clk2"]:
        raise SlackCheckError(f"{folder}: ff2/Q crosses before ff2/CLK's measured edge")
    return Run(s, folder, meas["sc_clk2"], q2, meas["sc_pre"], meas["sc_end"], meas["sc_d2"], meas["sc_clk"],
               captured, retries, seconds)


def run_point(d: Design, wires, couplings, segments: int, pvt: str, header: liberty_io.Header, scn: Scenario,
              s: float, folder: Path, title: str) -> Run:
    """One ngspice run of a search at shift s (seconds), in its own folder; "Timestep too small" reruns
    with a smaller step (settings timestep_retries, timestep_retry_factor)."""
    st = settings()
    step0 = float(config.spine()["tran_step_ps"])
    vdd = float(config.pvt(pvt)["vdd_v"])
    tries = int(st["timestep_retries"])
    t0 = time.perf_counter()
    for k in range(tries + 1):
        step = step0 * float(st["timestep_retry_factor"]) ** k
        deck = point_deck(d, wires, couplings, segments, pvt, header, scn, s / _NS,
                          f"{title}, shift {scn.shift_ns(s / _NS) * 1e3:+.4f} ps", tran_step_ps=step)
        f = Path(folder) if k == 0 else Path(f"{folder}_retry{k}")
        try:
            meas = ngspice.run_deck(deck, f, optional=OPTIONAL)
        except ngspice.NgspiceError as e:
            if "timestep too small" in str(e).lower() and k < tries:
                continue
            raise
        return read_run(meas, scn, s, str(f), header, vdd, k, time.perf_counter() - t0)
    raise SlackCheckError("unreachable")


# ------------------------------------------------------------------------------ one search

@dataclass
class Search:
    """The runs and the two boundaries of one search (module docstring). Shifts in s."""
    key: str
    scenario: Scenario
    reference: Run | None = None
    runs: dict = field(default_factory=dict)       # s -> Run, every run but the reference
    bracket: tuple = ()                            # the first push-out bracket (s)
    s_arrive: float = math.nan                     # the shift at which ff2/CLK's crossing meets the data's
    boundary: dict = field(default_factory=dict)   # criterion -> Boundary
    seconds: float = math.nan                      # wall time of the whole search

    def level(self, r: Run) -> int:
        """2: push-out passes; 1: capture only; 0: neither."""
        if not r.captured:
            return 0
        limit = (1 + float(settings()["pushout_fraction"])) * self.reference.clkq
        return 2 if r.clkq is not None and r.clkq <= limit else 1

    @property
    def run_count(self) -> int:
        """ngspice decks run (the reference among them; a timestep rerun not counted)."""
        return len(self.runs)

    def latency_spread(self) -> float:
        """Largest minus least ff2/CLK latency over the runs (ff2/CLK's crossing minus the moved source
        edge's time, s): how far ff2's clock differs from a pure move by the shift."""
        lat = [r.clk2 - self.scenario.edge_ns(s / _NS) * _NS for s, r in self.runs.items()]
        return max(lat) - min(lat)

    def slack(self, criterion: str = "pushout") -> float | None:
        return self.boundary[criterion].value

    def whole_path(self) -> float | None:
        """The ngspice whole-path time (s): setup P - slack (push-out); hold the data arrival at ff2/D
        from the launching clock edge (reference run)."""
        v = self.slack()
        return None if v is None else self.whole_path_at(v)

    def whole_path_at(self, slack_s: float) -> float:
        """The ngspice whole-path time (s) were the push-out slack slack_s: setup P - slack_s; hold the
        reference run's data arrival (it does not depend on the slack)."""
        if self.scenario.analysis == "hold":
            return self.reference.arrival
        return self.scenario.period_ns * _NS - slack_s

    def run_bracket(self, criterion: str = "pushout") -> tuple[float | None, float | None]:
        """(greatest shift that passed, least shift that failed) over every run made, the reference and
        the other criterion's runs among them (s); None where no run passed, or none failed. A pass above
        a fail raises SearchError (the criterion not monotone in the shift)."""
        need = {"pushout": 2, "capture": 1}[criterion]
        ok = [s for s, r in self.runs.items() if self.level(r) >= need]
        bad = [s for s, r in self.runs.items() if self.level(r) < need]
        p, f = (max(ok) if ok else None), (min(bad) if bad else None)
        if p is not None and f is not None and not p < f:
            raise SearchError(f"{self.key}: {criterion} passes at {p!r} above a fail at {f!r}")
        return p, f


def search(key: str, scn: Scenario, run_at: Callable[[float, str], Run]) -> Search:
    """One search: run_at(s, folder name) makes one run."""
    st = settings()
    t0 = time.perf_counter()
    out = Search(key, scn)
    n = [0]

    def run(s: float) -> Run:
        n[0] += 1
        return run_at(s, f"{n[0]:02d}_s{s / _PS:+.3f}ps")

    ref_s = scn.reference_s * _NS
    out.reference = run(ref_s)
    if not out.reference.captured or out.reference.clkq is None:
        raise SlackCheckError(f"{key}: the reference run does not capture the designed value")
    out.runs[ref_s] = out.reference
    r0 = out.reference
    # the shift at which ff2/CLK's crossing would meet the data's crossing at ff2/D
    if scn.sign < 0:
        out.s_arrive = (r0.clk2 - r0.d2) + ref_s
    else:
        out.s_arrive = (r0.d2 - r0.clk2) + ref_s
    b = [float(x) * _NS for x in st[f"{scn.analysis}_bracket_ns"]]
    out.bracket = (out.s_arrive + min(b), out.s_arrive + max(b))

    def level_at(s: float) -> int:
        if s not in out.runs:
            out.runs[s] = run(s)
        return out.level(out.runs[s])

    exp = int(st["bracket_expansions"])
    out.boundary["pushout"] = greatest_passing(lambda s: level_at(s) >= 2, *out.bracket,
                                               int(st["pushout_steps"]), exp)
    levels = {s: out.level(r) for s, r in out.runs.items()}
    cap_pass = [s for s, lv in levels.items() if lv >= 1]
    lo = max(cap_pass)
    if any(lv == 0 for s, lv in levels.items() if s < lo):
        raise SearchError(f"{key}: capture not monotone in the shift")
    fails = [s for s, lv in levels.items() if lv == 0 and s > lo]
    hi = min(fails) if fails else lo + (out.bracket[1] - out.bracket[0])
    out.boundary["capture"] = greatest_passing(lambda s: level_at(s) >= 1, lo, hi, int(st["capture_steps"]), exp)
    out.seconds = time.perf_counter() - t0
    return out


def check_settings() -> None:
    """The stated resolution must be reached by the push-out steps on the configured brackets."""
    st = settings()
    res = float(st["resolution_ps"]) * _PS
    for an in ANALYSES:
        lo, hi = (float(x) * _NS for x in st[f"{an}_bracket_ns"])
        if not lo < hi:
            raise SlackCheckError(f"[sta.slack_check] {an}_bracket_ns is not an interval")
        if (hi - lo) / 2 ** int(st["pushout_steps"]) > res * (1 + 1e-9):
            raise SlackCheckError(f"[sta.slack_check] {an}: {int(st['pushout_steps'])} steps on a "
                                  f"{(hi - lo) / _PS:g} ps bracket do not reach resolution_ps {st['resolution_ps']}")


# ------------------------------------------------------------------------------ the check in the STA stage

def _pool_map(fn, jobs: dict) -> dict:
    n = max(1, min(runlog.workers(), MAX_PARALLEL, len(jobs)))
    with ThreadPoolExecutor(max_workers=n) as pool:
        futures = {k: pool.submit(fn, *args) for k, args in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def _run_search(key: str, scn: Scenario, d: Design, wires, couplings, segments: int, pvt: str,
                header: liberty_io.Header, base: Path, title: str) -> Search:
    return search(key, scn, lambda s, name: run_point(d, wires, couplings, segments, pvt, header, scn, s,
                                                      base / key / name, title))


@dataclass(frozen=True)
class Item:
    """One judged row (one unit): OpenSTA's slack, where ngspice's push-out slack lies and the ngspice
    whole-path time there. A number: ngspice == (v, v). A bound: the bracket the search's runs made,
    (greatest shift that passed, least that failed), None on a side where no run lies."""
    sta: float
    ngspice: tuple[float | None, float | None]
    whole: tuple[float | None, float | None]

    @classmethod
    def number(cls, sta: float, ng: float, whole: float) -> "Item":
        return cls(sta, (ng, ng), (whole, whole))


def _item(k: str, x) -> Item:
    if isinstance(x, Item):
        return x
    if isinstance(x, tuple) and len(x) == 3:
        return Item.number(*x)
    raise gates.GateError(f"{k}: not an item ({x!r})")


def _ratio(k: str, it: Item, rel: float) -> tuple[float, float]:
    """(worst |STA - ngspice| / (rel x whole path) over the ends of the item's interval, the ngspice end
    that gives it); (inf, nan) where a side of the interval is open: a bound the runs do not close
    cannot be proven inside the allowance. A value not finite, an interval upside down or a whole-path
    time not positive raises gates.GateError."""
    if not rel > 0:
        raise gates.GateError(f"{k}: no positive allowance (rel {rel})")
    if len(it.ngspice) != 2 or len(it.whole) != 2:
        raise gates.GateError(f"{k}: an interval has two ends ({it.ngspice}, {it.whole})")
    known = [x for x in (it.sta, *it.ngspice, *it.whole) if x is not None]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in known):
        raise gates.GateError(f"{k}: value not finite ({it})")
    if it.sta is None or all(x is None for x in it.ngspice):
        raise gates.GateError(f"{k}: no value ({it})")
    for ng, whole in zip(it.ngspice, it.whole):
        if (ng is None) != (whole is None):
            raise gates.GateError(f"{k}: an ngspice end without its whole-path time ({it})")
        if whole is not None and not whole > 0:
            raise gates.GateError(f"{k}: whole-path time not positive ({whole})")
    lo, hi = it.ngspice
    if lo is not None and hi is not None and lo > hi:
        raise gates.GateError(f"{k}: ngspice interval upside down ({lo}, {hi})")
    if lo is None or hi is None:
        return math.inf, math.nan
    ends = [(abs(it.sta - ng) / (rel * whole), ng) for ng, whole in zip(it.ngspice, it.whole)]
    return max(ends)


def verdict(items: dict, rel: float, name: str = FIGURE) -> gates.Verdict:
    """items: name -> Item, or (STA slack, ngspice slack, ngspice whole-path time) for a number; one
    unit. Each item's ratio: |STA - ngspice| / (rel x whole-path time), for an interval the greater of
    its two ends (with the whole-path time P - v (setup) or a constant (hold) the ratio falls, then
    rises over the interval, so its greatest value lies at an end); an interval
    with an open side gives inf (fails). The worst ratio at most 1 to pass. No item, a value not finite
    or a whole-path time not positive raises gates.GateError."""
    if name == FIGURE:
        trace.touch(FIGURE)
    if not items:
        raise gates.GateError("no items to judge")
    ratios, detail = {}, {}
    for k, x in items.items():
        it = _item(k, x)
        ratios[k], ng = _ratio(k, it, rel)
        detail[k] = (it.sta, ng, it.sta - ng)
    worst = max(ratios, key=ratios.get)
    return gates.Verdict(name, "worst |STA slack - ngspice slack|/(rel*ngspice whole path)", ratios[worst] <= 1.0,
                         ratios[worst], 1.0, worst, detail)


def check(d: Design, pairs: dict, rows: list[dict], segments: int, base: Path, method: str,
          liberty_sources: tuple[str, ...], command: str) -> dict:
    """The ngspice slack searches of `method` on each pair that ran (pairs[(method, kind)]), both
    analyses and both data edges, compared with OpenSTA's slack of the same row per Liberty source;
    liberty_sources[0] is the project's own Liberty, whose rows the accuracy gate sta.vs_ngspice judges
    (recorded gate=True); every other source's verdict (the kit's) is returned, not recorded. Returns
    {"searches": {key: Search}, "comparison": rows, "verdict" (the gate's), "verdicts": {source: Verdict},
    "items": {name: Item}, "no_slack": [(liberty, pair, analysis, edge)] (sources other than the
    first), "notes", "runs" (ngspice decks), "seconds": {key: wall time of the search}, "criterion",
    "method"}. Comparison rows: liberty, method, pair, analysis, edge, pvt, geometry, criterion,
    sta_slack, ngspice_slack (nan for a bound), bound, bound_value, interval_lo, interval_hi (for a
    bound: the bracket the runs made, nan on a side no run lies), resolution_ps, whole_path, arrival
    (the reference run's data arrival at ff2/D from the launch clock edge), error_ps, error_rel (for a
    bound: at the interval's worse end; nan where there is no number), runs, reason. Times in the kit
    Liberty time unit of the row's PVT. A row of the first source with no slack raises."""
    check_settings()
    an_cfg = config.study()["analysis"]
    jobs, meta = {}, {}
    for (m, kind), p in pairs.items():
        if m != method:
            continue
        for an in p.analyses:
            pvt = an_cfg[an]["pvt"]
            header = liberty_io.kit_header(pvt)
            for e in EDGES:
                key = f"{m}.{kind}.{an}.{e}"
                title = f"slack check {key}: {pvt} PVT, {p.geometry[an]} geometry"
                jobs[key] = (key, scenario(an, e), d, *p.wires[an], segments, pvt, header, base, title)
                meta[key] = (m, kind, an, e, pvt, header)
    if not jobs:
        raise SlackCheckError(f"{method}: no pair ran, nothing to check")
    found = _pool_map(_run_search, jobs)
    rel = config.accuracy("path_worst_rel")
    comp, items, no_slack = [], {}, []
    for src in liberty_sources:
        for key, srch in found.items():
            m, kind, an, e, pvt, header = meta[key]
            row = [r for r in rows if r["liberty"] == src and r["method"] == m and r["pair"] == kind
                   and r["analysis"] == an and r["status"] == "run"]
            if len(row) != 1:
                raise SlackCheckError(f"{src} {key}: {len(row)} run rows in the STA table")
            row = row[0]
            sta_v = row[f"slack_{e}"]
            missing = sta_v is None or (isinstance(sta_v, float) and math.isnan(sta_v))
            if missing and src == liberty_sources[0]:
                raise SlackCheckError(f"{src} Liberty {key}: no slack {e} in the STA table (the Liberty has "
                                      f"setup and hold arcs at the flop's D: OpenSTA must report one)")
            tu = header.time_s
            whole = srch.whole_path()
            for crit in CRITERIA:
                bd = srch.boundary[crit]
                c = {"liberty": src, "method": m, "pair": kind, "analysis": an, "edge": e, "pvt": pvt,
                     "geometry": row["geometry"], "criterion": crit, "sta_slack": sta_v,
                     "ngspice_slack": math.nan if bd.value is None else bd.value / tu,
                     "bound": bd.bound, "bound_value": math.nan if bd.bound_x is None else bd.bound_x / tu,
                     "interval_lo": math.nan, "interval_hi": math.nan,
                     "resolution_ps": math.nan if bd.resolution is None else bd.resolution / _PS,
                     "whole_path": math.nan if whole is None else whole / tu,
                     "arrival": srch.reference.arrival / tu,
                     "error_ps": math.nan, "error_rel": math.nan, "runs": srch.run_count, "reason": ""}
                if missing:
                    c["reason"] = "no slack: the Liberty has no setup or hold arc at the flop's D"
                elif bd.value is None:
                    lo, hi = srch.run_bracket(crit)
                    c["interval_lo"] = math.nan if lo is None else lo / tu
                    c["interval_hi"] = math.nan if hi is None else hi / tu
                    it = Item(sta_v, tuple(None if x is None else x / tu for x in (lo, hi)),
                              tuple(None if x is None else srch.whole_path_at(x) / tu for x in (lo, hi)))
                    ratio, ng = _ratio(f"{src}.{key}", it, rel)
                    if lo is None or hi is None:
                        c["reason"] = (f"ngspice gives a bound only: {bd.bound} {bd.bound_x / tu:.4f}, and no run "
                                       f"lies on its other side: the error is not bounded (fails the gate)")
                    else:
                        err = (sta_v - ng) * tu
                        c["error_ps"] = err / _PS
                        c["error_rel"] = abs(err) / srch.whole_path_at(ng * tu)
                        c["reason"] = (f"ngspice gives a bound only: {bd.bound} {bd.bound_x / tu:.4f}; the runs "
                                       f"bracket it in [{lo / tu:.4f}, {hi / tu:.4f}), judged at its worse end "
                                       f"({ratio:.3g} of the allowance)")
                    if crit == "pushout":
                        items[f"{src}.{key}"] = it
                else:
                    err = sta_v * tu - bd.value
                    c["error_ps"] = err / _PS
                    if whole is not None:      # the push-out's whole path (a capture row beside a push-out bound: none)
                        c["error_rel"] = abs(err) / whole
                    if crit == "pushout":
                        items[f"{src}.{key}"] = Item.number(sta_v, bd.value / tu, whole / tu)
                comp.append(c)
            if missing:
                no_slack.append((src, kind, an, e))
    notes = [f"Slack check (ngspice, {method}'s pairs, both analyses and data edges; slack_check module): "
             + criterion_text() + f". Accuracy gate {FIGURE} ({liberty_sources[0]} Liberty): |STA slack - "
             f"ngspice slack (push-out)| against {rel:g} of the ngspice whole-path time (setup: period - ngspice "
             f"slack; hold: ngspice data arrival at ff2/D from the launch clock edge). A search that gives a "
             f"bound only is judged on the bracket its runs made, at the bracket's worse end; with no run on "
             f"one side it fails."]
    if no_slack:
        notes.append("Rows with no slack to compare (the Liberty has no setup or hold arc at the flop's D): "
                     + ", ".join(f"{s} Liberty {k} pair {a} {e}" for s, k, a, e in no_slack) + ".")
    bounds = [c for c in comp if c["bound"] and c["liberty"] == liberty_sources[0]]
    if bounds:
        notes.append("ngspice searches that gave a bound only: " + ", ".join(
            f"{c['pair']} {c['analysis']} {c['edge']} ({c['criterion']}: {c['bound']} {c['bound_value']:.4f})"
            for c in bounds) + ".")
    # the gate: sta.vs_ngspice judges the project's own Liberty; the kit's Liberty gets a verdict of the
    # same kind, named sta.vs_ngspice.<source>_liberty, returned and not recorded (the STA stage reports it
    # as a finding on the kit's tables)
    per_source = {}
    for src in liberty_sources:
        its = {k: x for k, x in items.items() if k.startswith(f"{src}.")}
        if its:
            per_source[src] = verdict(its, rel, FIGURE if src == liberty_sources[0] else f"{FIGURE}.{src}_liberty")
    if liberty_sources[0] not in per_source:
        raise SlackCheckError(f"slack check: no {liberty_sources[0]} Liberty row could be compared")
    v = per_source[liberty_sources[0]]
    figures.record(FIGURE, v, command, gate=True)
    runs = sum(s.run_count for s in found.values())
    return {"searches": found, "comparison": comp, "verdict": v, "verdicts": per_source, "items": items,
            "no_slack": no_slack,
            "notes": notes, "runs": runs, "criterion": criterion_text(), "method": method,
            "seconds": {k: x.seconds for k, x in found.items()}}
