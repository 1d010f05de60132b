"""The ngspice slack check (ribboncap.timing.slack_check): the bisection on synthetic judges, the search's
bracket and criteria on synthetic runs, the deck's stimulus (only ff2's clock moves, in the right
direction), the reading of a run's measures, the comparison with OpenSTA's slack and its report lines,
and one pair of real ngspice runs at the slow PVT (zero advance captures, a large advance does not)."""
import math
import re

import pytest

import spinewires

from ribboncap.acceptance import figures, gates
from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, liberty_io
from ribboncap.timing import pathsim, slack_check as sc, verilog

N = 10
NS, PS = 1e-9, 1e-12


@pytest.fixture(scope="module")
def design():
    return verilog.design()


def _wires(design):
    return spinewires.wires(design)


# ------------------------------------------------------------------------------ bisection

class _Judge:
    """Passes at x <= boundary; counts the calls and the distinct x judged."""

    def __init__(self, boundary):
        self.boundary, self.calls = boundary, []

    def __call__(self, x):
        self.calls.append(x)
        return x <= self.boundary


@pytest.mark.parametrize("order", ["lo_hi", "hi_lo"])
@pytest.mark.parametrize("boundary", [0.1234, 0.8765])
def test_bisection_brackets_the_boundary_in_the_stated_steps(order, boundary):
    """Both orders of the bracket give the same answer; a boundary near either end (an implementation that
    took the min for the max would land on the wrong side of one of them)."""
    j = _Judge(boundary)
    a, b = (0.0, 1.0) if order == "lo_hi" else (1.0, 0.0)
    r = sc.greatest_passing(j, a, b, steps=10, expansions=2)
    assert r.bound == "" and r.moves == 0 and r.steps == 10
    assert r.passed <= boundary < r.failed
    assert r.value == r.passed
    assert math.isclose(r.resolution, 1.0 / 2 ** 10, rel_tol=1e-12)
    assert len(j.calls) == len(set(j.calls)) == 2 + 10        # both ends, then one run per step


def test_bisection_zero_steps_gives_the_bracket():
    j = _Judge(0.3)
    r = sc.greatest_passing(j, 0.0, 1.0, steps=0, expansions=0)
    assert (r.passed, r.failed, r.resolution) == (0.0, 1.0, 1.0) and len(j.calls) == 2


@pytest.mark.parametrize("boundary, moves, bracket", [(-0.7, 1, (-1.0, 0.0)), (1.4, 1, (1.0, 2.0)),
                                                      (-1.3, 2, (-2.0, -1.0)), (2.6, 2, (2.0, 3.0))])
def test_bisection_moves_the_bracket_by_its_width(boundary, moves, bracket):
    """A failing lower end becomes the next upper end, a passing upper end the next lower end: the width
    and so the resolution stay those of the first bracket."""
    j = _Judge(boundary)
    r = sc.greatest_passing(j, 1.0, 0.0, steps=6, expansions=2)
    assert r.bound == "" and r.moves == moves
    assert bracket[0] <= r.passed <= boundary < r.failed <= bracket[1]
    assert math.isclose(r.resolution, 1.0 / 2 ** 6, rel_tol=1e-9)
    assert len(j.calls) == len(set(j.calls)) == 2 + moves + 6


@pytest.mark.parametrize("order", [(0.0, 1.0), (1.0, 0.0)])
def test_bisection_that_never_flips_is_a_bound_not_a_number(order):
    always = sc.greatest_passing(lambda x: True, *order, steps=5, expansions=2)
    assert always.bound == "at least" and always.value is None and always.resolution is None
    assert always.bound_x == 3.0 and always.steps == 0 and always.moves == 2     # 1, then 2, then 3
    never = sc.greatest_passing(lambda x: False, *order, steps=5, expansions=2)
    assert never.bound == "below" and never.value is None and never.bound_x == -2.0
    none = sc.greatest_passing(lambda x: True, *order, steps=5, expansions=0)
    assert none.bound == "at least" and none.bound_x == 1.0


def test_bisection_refuses_a_judge_passing_above_and_bad_brackets():
    with pytest.raises(sc.SearchError):
        sc.greatest_passing(lambda x: x > 0.5, 0.0, 1.0, steps=3, expansions=1)
    for a, b in ((1.0, 1.0), (0.0, math.nan), (math.inf, 0.0)):
        with pytest.raises(sc.SearchError):
            sc.greatest_passing(lambda x: True, a, b, steps=3, expansions=1)
    with pytest.raises(sc.SearchError):
        sc.greatest_passing(lambda x: True, 0.0, 1.0, steps=-1, expansions=1)
    with pytest.raises(sc.SearchError):
        sc.greatest_passing(lambda x: True, 0.0, 1.0, steps=2.5, expansions=1)


def test_settings_reach_the_stated_resolution():
    st = sc.settings()
    sc.check_settings()
    for an in sc.ANALYSES:
        lo, hi = st[f"{an}_bracket_ns"]
        assert (hi - lo) * 1e3 / 2 ** st["pushout_steps"] <= st["resolution_ps"]
    assert st["pushout_fraction"] == 0.10


# ------------------------------------------------------------------------------ the search on synthetic runs

def _fake_runner(scn, pushout_at, capture_at, arrival=0.4e-9, latency=0.15e-9, clkq0=0.3e-9, calls=None):
    """Runs of a synthetic flop: the data arrives `arrival` after the launching edge, ff2/CLK `latency` after
    its (moved) source edge; Q takes the value while s <= capture_at, with CLK->Q growing so that it
    passes 1.1 x clkq0 at s = pushout_at."""
    launch = scn.clock_edges_ns[scn.launch] * NS

    def run(s, name):
        if calls is not None:
            calls.append(s)
        clk2 = scn.edge_ns(s / NS) * NS + latency
        x = (s - pushout_at) / 50e-12
        clkq = clkq0 * (1 + 0.1 * math.exp(x)) if s <= capture_at else None
        if s == scn.reference_s * NS:
            clkq = clkq0
        cap = s <= capture_at
        vdd = 1.0
        lo_hi = (0.0, vdd) if scn.q_rises else (vdd, 0.0)
        return sc.Run(s, name, clk2, None if clkq is None else clk2 + clkq, lo_hi[0], lo_hi[1] if cap else lo_hi[0],
                      launch + arrival, launch, cap)
    return run


@pytest.mark.parametrize("analysis", sc.ANALYSES)
def test_search_finds_both_criteria_with_the_configured_count(analysis):
    st = sc.settings()
    scn = sc.scenario(analysis, "rise")
    # boundaries placed inside the first bracket, from the fake's own s_arrive
    if analysis == "setup":
        s_arrive = (scn.clock_edges_ns[2] - scn.clock_edges_ns[1]) * NS + 0.15e-9 - 0.4e-9
    else:
        s_arrive = 0.4e-9 - 0.15e-9
    lo, hi = (s_arrive + x * NS for x in st[f"{analysis}_bracket_ns"])
    push = lo + 0.37 * (hi - lo)
    cap = push + 0.2 * (hi - lo)
    calls = []
    s = sc.search("t", scn, _fake_runner(scn, push, cap, calls=calls))
    assert math.isclose(s.s_arrive, s_arrive, rel_tol=0, abs_tol=1e-15)
    assert s.bracket == pytest.approx((lo, hi), abs=1e-15)
    p, c = s.boundary["pushout"], s.boundary["capture"]
    assert p.passed <= push < p.failed and math.isclose(p.resolution, (hi - lo) / 2 ** st["pushout_steps"])
    assert p.resolution <= st["resolution_ps"] * PS * (1 + 1e-9)
    assert c.passed <= cap < c.failed and c.steps == st["capture_steps"]
    assert c.passed >= p.passed
    # the reference, both ends, the push-out steps, the capture steps: one run each, none twice
    assert len(calls) == len(set(calls)) == s.run_count == 3 + st["pushout_steps"] + st["capture_steps"]
    assert calls[0] == scn.reference_s * NS
    assert s.slack() == p.passed and s.slack("capture") == c.passed
    if analysis == "setup":
        assert math.isclose(s.whole_path(), scn.period_ns * NS - p.passed)
    else:
        assert math.isclose(s.whole_path(), 0.4e-9)


def test_search_whose_reference_does_not_capture_raises():
    scn = sc.scenario("setup", "fall")
    with pytest.raises(sc.SlackCheckError):
        sc.search("t", scn, _fake_runner(scn, -1.0, -1.0))


def test_search_never_failing_is_a_bound():
    scn = sc.scenario("hold", "fall")
    s = sc.search("t", scn, _fake_runner(scn, 1.0, 1.0))
    assert s.boundary["pushout"].bound == "at least" and s.slack() is None


# ------------------------------------------------------------------------------ the deck

def _pwl(deck: str, source: str) -> list[tuple[float, float]]:
    m = re.search(rf"^{source} (\S+) 0 PWL\(([^)]*)\)", deck, re.MULTILINE)
    assert m, source
    v = [float(x) for x in m.group(2).split()]
    return list(zip(v[0::2], v[1::2]))


def _node(deck: str, source: str) -> str:
    return re.search(rf"^{source} (\S+) 0 PWL", deck, re.MULTILINE).group(1)


def _rising(pts, level):
    return [t0 + (level - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 < level <= v1]


def _deck(design, analysis, edge, s_ns, pvt="slow"):
    h = liberty_io.kit_header(pvt)
    return sc.point_deck(design, *_wires(design), N, pvt, h, sc.scenario(analysis, edge), s_ns, "t"), h


@pytest.mark.parametrize("analysis, s_ns, moved", [("setup", 0.7, None), ("hold", 0.15, (2,))])
def test_the_shift_moves_ff2s_clock_only_in_the_right_direction(design, analysis, s_ns, moved):
    """Setup: every edge of the second source (the clock driver's input, ff2's clock) comes s earlier;
    hold: its edge at the launching edge comes s later, the others stay. The clock source (ff1/CLK) is
    the same as with no shift."""
    deck0, h = _deck(design, analysis, "rise", 0.0)
    deck, _ = _deck(design, analysis, "rise", s_ns)
    vdd = float(config.pvt("slow")["vdd_v"])
    th = h.input_rise * vdd
    assert _pwl(deck, "Vclk") == _pwl(deck0, "Vclk")
    src = _rising(_pwl(deck, "Vclk"), th)
    cap = _rising(_pwl(deck, "Vclkcap"), th)
    scn = sc.scenario(analysis, "rise")
    # the PWL times are written with 6 significant digits: up to 0.05 ps off at 11 ns
    digits = 1e-13
    assert src == pytest.approx([t * NS for t in scn.clock_edges_ns], abs=digits)
    sign = -1 if analysis == "setup" else 1
    for k, (a, b) in enumerate(zip(src, cap)):
        want = sign * s_ns * NS if moved is None or k in moved else 0.0
        assert b - a == pytest.approx(want, abs=digits), k
    # ff1's CLK on the clock source, the clock driver's input on the second source
    pins = kit.subckt_pins(design.flop)
    ff1 = next(ln for ln in deck.splitlines() if ln.startswith(f"X{design.ff1} "))
    assert ff1.split()[1 + pins.index(design.flop_clk)] == _node(deck, "Vclk") == design.clock_port
    drv = next(ln for ln in deck.splitlines() if ln.startswith(f"X{design.drv_clk} "))
    dp = kit.subckt_pins(design.clk_driver)
    assert drv.split()[1 + dp.index(design.clk_drv_in)] == _node(deck, "Vclkcap") != design.clock_port
    # the search's own measures only, the optional one among them
    names = ngspice.meas_names(deck)
    assert set(names) == {"sc_clk2", "sc_q2", "sc_pre", "sc_end", "sc_d2", "sc_clk"}
    assert sc.OPTIONAL <= set(names)


@pytest.mark.parametrize("analysis, edge, start_high, q_rises",
                         [("setup", "rise", False, True), ("setup", "fall", True, False),
                          ("hold", "rise", True, False), ("hold", "fall", False, True)])
def test_data_and_flop_state_before_each_measured_edge(design, analysis, edge, start_high, q_rises):
    """d_in's two edges sit half a period before (setup) or after (hold) the first two launching clock
    edges, from the start level that makes ff2 hold the opposite of the value it is to take."""
    deck, h = _deck(design, analysis, edge, 0.0)
    scn = sc.scenario(analysis, edge)
    vdd = float(config.pvt("slow")["vdd_v"])
    d = _pwl(deck, "Vd")
    assert d[0][1] == (vdd if start_high else 0.0) and scn.q_rises is q_rises
    e = scn.clock_edges_ns
    P = scn.period_ns
    starts = [d[1][0], d[3][0]]
    want = [e[1] - P / 2, e[2] - P / 2] if analysis == "setup" else [e[0] + P / 2, e[1] + P / 2]
    assert starts == pytest.approx([t * NS for t in want], abs=1e-13)     # 6 significant digits
    # the value ff2 takes at the measured edge: the data ff1 stores at e1 (setup: launched there and
    # captured at e2; hold: kept at e2 against the next); ff2 took the opposite (stored at e0) before
    lvl = [d[0][1], d[2][1], d[4][1]]
    assert lvl[0] != lvl[1] != lvl[2]
    assert (lvl[1] == vdd) is q_rises


def test_pathsim_refuses_overlapping_or_early_capture_pulses(design):
    h = liberty_io.kit_header("slow")
    w = _wires(design)
    with pytest.raises(pathsim.PathError):       # the moved pulse would rise inside the one before it
        pathsim.deck(design, *w, N, "slow", h, "t", capture_clock_shift_ns=-1.5, capture_shift_edges=(2,))
    with pytest.raises(pathsim.PathError):       # before time 0
        pathsim.deck(design, *w, N, "slow", h, "t", capture_clock_shift_ns=-1.5)
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, *w, N, "slow", h, "t", capture_shift_edges=(1,))
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, *w, N, "slow", h, "t", capture_clock_shift_ns=0.1, capture_shift_edges=(5,))
    assert "path_rise" not in pathsim.deck(design, *w, N, "slow", h, "t", path_meas=False, extra_meas=[
        ".meas tran x FIND v(${q2}) AT=1e-9"])


# ------------------------------------------------------------------------------ reading a run

def _meas(scn, **kw):
    hi = 1.08
    m = {"sc_clk2": 9.14e-9, "sc_q2": 9.45e-9, "sc_pre": 0.0 if scn.q_rises else hi,
         "sc_end": hi if scn.q_rises else 0.0, "sc_d2": 7.45e-9, "sc_clk": 7.0e-9}
    m.update(kw)
    return m


def test_read_run_verdicts_and_what_raises():
    h = liberty_io.kit_header("slow")
    scn = sc.scenario("setup", "rise")
    r = sc.read_run(_meas(scn), scn, 0.0, "f", h, 1.08)
    assert r.captured and math.isclose(r.clkq, 0.31e-9) and math.isclose(r.arrival, 0.45e-9)
    # Q did not switch: the designed reading of a flop that did not take the value
    r = sc.read_run(_meas(scn, sc_q2=None, sc_end=0.0), scn, 0.0, "f", h, 1.08)
    assert not r.captured and r.clkq is None
    # a crossing, but Q back at the old value at the end: not captured
    assert not sc.read_run(_meas(scn, sc_end=0.1), scn, 0.0, "f", h, 1.08).captured
    for bad in ({"sc_pre": 1.08},                  # the flop already holds the value: the deck did not set it
                {"sc_q2": None},                   # right at the end with no crossing
                {"sc_q2": 9.0e-9},                 # Q before its clock edge
                {"sc_clk2": None}, {"sc_d2": None}, {"sc_end": math.nan},
                {"sc_d2": 6.9e-9}):                # data at ff2/D before its launching edge
        with pytest.raises(sc.SlackCheckError):
            sc.read_run(_meas(scn, **bad), scn, 0.0, "f", h, 1.08)


def test_timestep_too_small_reruns_with_a_smaller_step(design, monkeypatch, tmp_path):
    h = liberty_io.kit_header("slow")
    scn = sc.scenario("setup", "rise")
    seen = []

    def fake(deck, run_dir, name="deck", optional=frozenset()):
        seen.append((float(re.search(r"^\.tran (\S+)", deck, re.MULTILINE).group(1)), run_dir, optional))
        if len(seen) < 3:
            raise ngspice.NgspiceError(f"{run_dir}: doAnalyses: TRAN:  Timestep too small; time = 9.2e-09")
        return _meas(scn)
    monkeypatch.setattr(ngspice, "run_deck", fake)
    r = sc.run_point(design, *_wires(design), N, "slow", h, scn, 0.0, tmp_path / "p", "t")
    step = float(config.spine()["tran_step_ps"]) * PS
    f = sc.settings()["timestep_retry_factor"]
    assert [x[0] for x in seen] == pytest.approx([step, step * f, step * f * f], rel=1e-5)
    assert r.retries == 2 and r.folder.endswith("p_retry2") and seen[0][2] == sc.OPTIONAL
    seen.clear()

    def always(deck, run_dir, name="deck", optional=frozenset()):
        seen.append(run_dir)
        raise ngspice.NgspiceError("Timestep too small")
    monkeypatch.setattr(ngspice, "run_deck", always)
    with pytest.raises(ngspice.NgspiceError):
        sc.run_point(design, *_wires(design), N, "slow", h, scn, 0.0, tmp_path / "q", "t")
    assert len(seen) == 1 + sc.settings()["timestep_retries"]

    def other(deck, run_dir, name="deck", optional=frozenset()):
        raise ngspice.NgspiceError("some other error")
    monkeypatch.setattr(ngspice, "run_deck", other)
    with pytest.raises(ngspice.NgspiceError):
        sc.run_point(design, *_wires(design), N, "slow", h, scn, 0.0, tmp_path / "r", "t")


# ------------------------------------------------------------------------------ comparison and report

class _Pair:
    def __init__(self, analyses):
        self.analyses = analyses
        self.geometry = {an: "nominal" for an in analyses}
        self.wires = {an: ([], []) for an in analyses}


def _fake_search(key, scn, *args):
    """A finished search with push-out slack 1.5 ns (setup) / 0.16 ns (hold) and the hold arrival 0.2 ns;
    hold fall's capture criterion gives a bound."""
    s = sc.Search(key, scn)
    launch = scn.clock_edges_ns[scn.launch] * NS
    s.reference = sc.Run(scn.reference_s * NS, "r", 0.0, 0.3e-9, 0.0, 1.0, launch + 0.2e-9, launch, True)
    s.runs = {scn.reference_s * NS: s.reference}
    v = 1.5e-9 if scn.analysis == "setup" else 0.16e-9
    bound = scn.analysis == "hold" and scn.edge == "fall"
    s.boundary = {"pushout": sc.Boundary(v, v + 6.25e-12, "", 5, 0),
                  "capture": sc.Boundary(0.2e-9, None, "at least", 0, 2) if bound
                  else sc.Boundary(v + 0.02e-9, v + 0.0325e-9, "", 2, 0)}
    return s


def _rows(no_slack=(("kit", "hold"),)):
    """STA rows of Magic's nominal pair; (liberty, analysis) in no_slack have no slack (nan)."""
    rows = []
    for src in ("project", "kit"):
        for an in ("setup", "hold"):
            base = 1.46 if an == "setup" else 0.165
            none = (src, an) in no_slack
            rows.append({"liberty": src, "method": "magic", "pair": "nominal", "analysis": an, "status": "run",
                         "geometry": "nominal (in place of x)",
                         "slack_rise": math.nan if none else base, "slack_fall": math.nan if none else base + 0.01})
        rows.append({"liberty": src, "method": "magic", "pair": "analysis", "analysis": "setup",
                     "status": "not run", "slack_rise": math.nan, "slack_fall": math.nan})
    return rows


def _flat(it):
    return (it.sta, *it.ngspice, *it.whole)


def test_comparison_errors_gate_and_kit_rows_without_slack(design, monkeypatch, tmp_path):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))      # its made-up figures go to a build of its own
    monkeypatch.setattr(sc, "_run_search", _fake_search)
    pairs = {("magic", "analysis"): _Pair(()), ("magic", "nominal"): _Pair(("setup", "hold")),
             ("two_wire", "nominal"): _Pair(("setup", "hold"))}
    res = sc.check(design, pairs, _rows(), N, None, "magic", ("project", "kit"), "cmd")
    assert set(res["searches"]) == {f"magic.nominal.{an}.{e}" for an in sc.ANALYSES for e in sc.EDGES}
    tu = liberty_io.kit_header("slow").time_s
    P = float(config.study()["sdc"]["clock_period_ns"]) * NS
    items = res["items"]
    assert set(items) == ({f"project.magic.nominal.{an}.{e}" for an in sc.ANALYSES for e in sc.EDGES}
                          | {f"kit.magic.nominal.setup.{e}" for e in sc.EDGES})
    assert _flat(items["kit.magic.nominal.setup.rise"]) == pytest.approx(
        (1.46, 1.5e-9 / tu, 1.5e-9 / tu, (P - 1.5e-9) / tu, (P - 1.5e-9) / tu))
    assert _flat(items["project.magic.nominal.hold.fall"]) == pytest.approx(
        (0.175, 0.16e-9 / tu, 0.16e-9 / tu, 0.2e-9 / tu, 0.2e-9 / tu))
    c = {(x["liberty"], x["analysis"], x["edge"], x["criterion"]): x for x in res["comparison"]}
    k = c[("project", "setup", "rise", "pushout")]
    assert k["error_ps"] == pytest.approx((1.46 * tu - 1.5e-9) / PS)
    assert k["error_rel"] == pytest.approx(abs(1.46 * tu - 1.5e-9) / (P - 1.5e-9))
    h = c[("project", "hold", "fall", "pushout")]
    assert h["error_rel"] == pytest.approx(abs(0.175 * tu - 0.16e-9) / 0.2e-9)
    # the kit's Liberty without a slack: noted, no number, the reason (the project's would raise)
    for key, x in c.items():
        if key[0] == "kit" and key[1] == "hold":
            assert math.isnan(x["error_ps"]) and "no slack" in x["reason"]
    # a capture bound with no run on its other side: no number
    b = c[("project", "hold", "fall", "capture")]
    assert b["bound"] == "at least" and math.isnan(b["ngspice_slack"]) and math.isnan(b["error_ps"])
    assert "not bounded" in b["reason"] and math.isnan(b["interval_hi"])
    assert len(res["no_slack"]) == 2 and any("kit Liberty nominal pair hold rise" in n for n in res["notes"])
    # the project's verdict is the gate sta.vs_ngspice, recorded as a gate; the kit's sta.vs_ngspice.kit_liberty
    # is returned and not recorded
    rel = config.accuracy("path_worst_rel")
    for src, name in (("project", sc.FIGURE), ("kit", f"{sc.FIGURE}.kit_liberty")):
        its = {k: x for k, x in items.items() if k.startswith(f"{src}.")}
        v = res["verdicts"][src]
        ratio = {i: abs(x.sta - x.ngspice[0]) / (rel * x.whole[0]) for i, x in its.items()}
        worst = max(ratio, key=ratio.get)
        assert v.name == name and v.worst_item == worst and v.value == pytest.approx(ratio[worst])
    rec = figures.load()
    assert rec[sc.FIGURE]["gate"] is True and rec[sc.FIGURE]["value"] == res["verdict"].value
    assert rec[sc.FIGURE]["command"] == "cmd" and rec[sc.FIGURE]["passed"] is True
    assert f"{sc.FIGURE}.kit_liberty" not in rec
    assert res["verdict"] is res["verdicts"]["project"]
    # the report lines say the same, with no number where there is none
    from ribboncap.reporting import sta_section
    out = sta_section.slack_lines({"slack_check": res})
    assert out[0].startswith("| method | pair | analysis | Liberty source | STA slack | ngspice slack | error ps |")
    assert len(out) == 2 + len(res["comparison"])
    text = "\n".join(out)
    assert "no check arc" in text and "at least" in text and "not reported" in text
    assert "no run on its other side" in text
    assert f"{k['error_ps']:+.1f}" in text and " 0 |" not in text


def test_check_with_no_slack_anywhere_raises(design, monkeypatch, tmp_path):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    monkeypatch.setattr(sc, "_run_search", _fake_search)
    pairs = {("magic", "nominal"): _Pair(("setup", "hold"))}
    rows = [dict(r, slack_rise=math.nan, slack_fall=math.nan) for r in _rows() if r["liberty"] == "project"]
    with pytest.raises(sc.SlackCheckError):
        sc.check(design, pairs, rows, N, None, "magic", ("project",), "cmd")


@pytest.mark.parametrize("which", [("hold", "slack_fall"), ("setup", "slack_rise")])
def test_a_missing_slack_on_the_projects_liberty_raises(design, monkeypatch, tmp_path, which):
    """The project's Liberty has setup_rising and hold_rising arcs at the flop's D: a row of it with no
    slack (one edge of one analysis) raises, beside a kit row with none, which is only noted."""
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    monkeypatch.setattr(sc, "_run_search", _fake_search)
    pairs = {("magic", "nominal"): _Pair(("setup", "hold"))}
    rows = [dict(r, **{which[1]: math.nan}) if (r["liberty"], r["analysis"], r["status"]) == ("project", which[0], "run")
            else r for r in _rows()]
    with pytest.raises(sc.SlackCheckError, match="no slack"):
        sc.check(design, pairs, rows, N, None, "magic", ("project", "kit"), "cmd")
    rows = [dict(r, **{which[1]: None}) if (r["liberty"], r["analysis"], r["status"]) == ("project", which[0], "run")
            else r for r in _rows()]
    with pytest.raises(sc.SlackCheckError, match="no slack"):
        sc.check(design, pairs, rows, N, None, "magic", ("project", "kit"), "cmd")
    assert f"{sc.FIGURE}" not in figures.load()


@pytest.mark.parametrize("sign", [-1, 1])
def test_verdict_just_inside_and_just_past(sign):
    rel = config.accuracy("path_worst_rel")
    for f, passed in ((0.999, True), (1.001, False)):
        v = sc.verdict({"a": (1.0 + sign * f * rel * 0.5, 1.0, 0.5), "b": (0.2, 0.2, 0.3)}, rel)
        assert v.passed is passed and v.worst_item == "a"
    with pytest.raises(gates.GateError):
        sc.verdict({}, rel)
    with pytest.raises(gates.GateError):
        sc.verdict({"a": (math.nan, 1.0, 0.5)}, rel)
    with pytest.raises(gates.GateError):
        sc.verdict({"a": (1.0, 1.0, 0.0)}, rel)


# ------------------------------------------------------------------------------ rows with an ngspice bound

REL = config.accuracy("path_worst_rel")


@pytest.mark.parametrize("side", [-1, 1])
def test_verdict_of_a_bound_bracket_just_inside_and_just_past(side):
    """A bound row is judged on the bracket its runs made: both ends within the allowance passes; the
    far end just past it fails. The bracket on either side of OpenSTA's slack, and straddling it; the
    bound row first and last among the items."""
    whole, sta = 0.5, 1.0
    allow = REL * whole
    other = {"n": (0.2, 0.21, 0.3)}            # a number, 1/3 of its allowance
    for f, passed in ((0.999, True), (1.001, False)):
        one_side = tuple(sorted((sta + side * 0.2 * allow, sta + side * f * allow)))
        straddle = tuple(sorted((sta - side * 0.5 * allow, sta + side * f * allow)))
        for ng in (one_side, straddle):
            it = sc.Item(sta, ng, (whole, whole))
            for items in ({"b": it, **other}, {**other, "b": it}):
                v = sc.verdict(items, REL)
                assert v.passed is passed and v.worst_item == "b", (f, ng)
                assert v.value == pytest.approx(f) and v.detail["b"][1] == pytest.approx(sta + side * f * allow)


def test_verdict_of_a_setup_bound_takes_the_worse_end_by_ratio():
    """Setup: the whole-path time is P - v at each end, so the worse end is the one with the greater
    ratio, not the greater error: here the upper end (error 45 ps over 455 ps) against the lower (50 ps
    over 550 ps); both orders of the items."""
    P, sta = 2.0, 1.5
    lo, hi = 1.45, 1.545
    it = sc.Item(sta, (lo, hi), (P - lo, P - hi))
    for items in ({"b": it, "n": (0.2, 0.2, 0.3)}, {"n": (0.2, 0.2, 0.3), "b": it}):
        v = sc.verdict(items, REL)
        assert v.worst_item == "b" and v.detail["b"][1] == hi
        assert v.value == pytest.approx(0.045 / (REL * (P - hi))) and v.passed
    past = sc.Item(sta, (lo, 1.5455), (P - lo, P - 1.5455))
    assert not sc.verdict({"b": past, "n": (0.2, 0.2, 0.3)}, REL).passed


@pytest.mark.parametrize("open_side", [0, 1])
def test_verdict_of_a_bound_with_no_run_on_its_other_side_fails(open_side):
    """A half-line holds values as far as one likes from OpenSTA's: the row fails (not a raise), and it
    is the worst item in either order, whatever the other items."""
    ng = [1.0, 1.0]
    whole = [0.5, 0.5]
    ng[open_side], whole[open_side] = None, None
    it = sc.Item(1.0, tuple(ng), tuple(whole))
    for items in ({"b": it, "n": (0.2, 0.29, 0.3)}, {"n": (0.2, 0.29, 0.3), "b": it}):
        v = sc.verdict(items, REL)
        assert not v.passed and v.worst_item == "b" and v.value == math.inf


def test_verdict_of_a_garbled_bound_raises():
    bad = [sc.Item(1.0, (1.02, 0.99), (0.5, 0.5)),          # upside down
           sc.Item(1.0, (math.nan, 1.02), (0.5, 0.5)),
           sc.Item(math.nan, (0.99, 1.02), (0.5, 0.5)),
           sc.Item(1.0, (0.99, 1.02), (0.5, None)),          # an end without its whole-path time
           sc.Item(1.0, (0.99, None), (0.5, 0.5)),
           sc.Item(1.0, (0.99, 1.02), (0.5, 0.0)),
           sc.Item(1.0, (None, None), (None, None)),         # no ngspice value at all
           sc.Item(1.0, (0.99,), (0.5,)),
           (1.0, 1.0)]                                       # not an item
    for b in bad:
        for items in ({"b": b, "n": (0.2, 0.2, 0.3)}, {"n": (0.2, 0.2, 0.3), "b": b}):
            with pytest.raises(gates.GateError):
                sc.verdict(items, REL)
    with pytest.raises(gates.GateError):
        sc.verdict({"b": sc.Item(1.0, (0.99, 1.02), (0.5, 0.5))}, 0.0)


def test_run_bracket_reads_every_run_and_refuses_a_pass_above_a_fail():
    scn = sc.scenario("hold", "rise")
    s = sc.search("t", scn, _fake_runner(scn, 1.0, 1.0))
    p, f = s.run_bracket("pushout")
    assert p == max(s.runs) and f is None
    assert s.run_bracket("capture") == (max(s.runs), None)
    launch = scn.clock_edges_ns[scn.launch] * NS
    slow = sc.Run(2.0, "x", 0.0, 10e-9, 0.0, 1.0, launch + 0.4e-9, launch, True)     # captured, CLK->Q 10 ns
    s.runs[2.0] = slow
    assert s.run_bracket("pushout") == (p, 2.0) and s.run_bracket("capture") == (2.0, None)
    s.runs[3.0] = s.reference                                # push-out passes above a fail
    with pytest.raises(sc.SearchError):
        s.run_bracket("pushout")


def _bound_searches(bound_key: str, mode: str):
    """slack_check.search on synthetic runs (_fake_runner) in place of ngspice. Every search finds its
    push-out boundary 0.37 of the way into its first bracket, but bound_key's, which gives a bound:
    "closed": the push-out boundary past what the bracket's moves reach ("at least"), the capture
    search's runs closing the bracket above it; "open": no run fails; "below": every push-out run
    fails, the reference passes."""
    st = sc.settings()
    exp = int(st["bracket_expansions"])
    truth = {}

    def run(key, scn, *args):
        s0 = sc.search("probe", scn, _fake_runner(scn, 1.0, 1.0))      # its s_arrive and bracket
        lo, hi = s0.bracket
        w = hi - lo
        if key != bound_key:
            push = lo + 0.37 * w
            cap = push + 0.2 * w
        elif mode == "closed":
            push = hi + (exp + 0.55) * w
            cap = push + 0.3 * w
        elif mode == "open":
            push = cap = 1.0
        else:
            push, cap = lo - (exp + 2) * w, 1.0
        truth[key] = (push, w)
        return sc.search(key, scn, _fake_runner(scn, push, cap))
    return run, truth, exp


def _check_rows(sta_slack: dict) -> list[dict]:
    """Project rows of Magic's nominal pair with OpenSTA's slack per key (ns)."""
    return [{"liberty": "project", "method": "magic", "pair": "nominal", "analysis": an, "status": "run",
             "geometry": "nominal", **{f"slack_{e}": sta_slack[f"magic.nominal.{an}.{e}"] for e in sc.EDGES}}
            for an in sc.ANALYSES]


def _bound_setup(monkeypatch, tmp_path, bound_key, mode):
    """The searches of _bound_searches in place of ngspice's, in a build folder of the test's own: (truth, moves,
    pairs, the fast corner's time unit, every row key)."""
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    run, truth, exp = _bound_searches(bound_key, mode)
    monkeypatch.setattr(sc, "_run_search", run)
    pairs = {("magic", "nominal"): _Pair(("setup", "hold"))}
    return (truth, exp, pairs, liberty_io.kit_header("fast").time_s,
            [f"magic.nominal.{an}.{e}" for an in sc.ANALYSES for e in sc.EDGES])


@pytest.mark.parametrize("bound_key", ["magic.nominal.hold.rise", "magic.nominal.hold.fall"])
def test_a_bound_row_is_judged_on_its_runs_bracket_not_dropped(design, monkeypatch, tmp_path, bound_key):
    """A hold search whose push-out boundary lies past the bracket's moves gives a bound; the capture
    search's runs close it. With OpenSTA's slack in the middle of that bracket (both ends inside the
    allowance) the gate passes; 20 ps below its lower end (the upper end then past the allowance) it
    fails and names the row; the row is judged in both (never left out)."""
    truth, exp, pairs, tu, keys = _bound_setup(monkeypatch, tmp_path, bound_key, "closed")
    res0 = sc.check(design, pairs, _check_rows({k: 0.0 for k in keys}), N, None, "magic", ("project",), "cmd")
    srch = res0["searches"][bound_key]
    assert srch.boundary["pushout"].bound == "at least" and srch.boundary["pushout"].moves == exp
    lo, hi = srch.run_bracket()
    push, w = truth[bound_key]
    assert lo is not None and hi is not None and lo <= push < hi
    assert hi - lo < 2 * REL * srch.reference.arrival         # narrow enough that its middle passes
    for offset, passed in (("mid", True), ("below", False)):
        sta_slack = {k: (((lo + hi) / 2 if offset == "mid" else lo - 20e-12) if k == bound_key else s.slack()) / tu
                     for k, s in res0["searches"].items()}
        res = sc.check(design, pairs, _check_rows(sta_slack), N, None, "magic", ("project",), "cmd")
        v = res["verdict"]
        it = res["items"][f"project.{bound_key}"]
        assert it.ngspice == pytest.approx(tuple(x / tu for x in res["searches"][bound_key].run_bracket()))
        assert v.passed is passed, v.text()
        if not passed:
            assert v.worst_item == f"project.{bound_key}"
            assert v.value == pytest.approx(abs(sta_slack[bound_key] - it.ngspice[1]) / (REL * it.whole[1]))
        c = next(x for x in res["comparison"] if x["criterion"] == "pushout"
                 and f"magic.nominal.{x['analysis']}.{x['edge']}" == bound_key)
        assert c["bound"] == "at least" and "the runs bracket it in" in c["reason"]
        assert c["interval_lo"] == pytest.approx(it.ngspice[0]) and c["interval_hi"] == pytest.approx(it.ngspice[1])
        assert math.isfinite(c["error_ps"])
        rec = figures.load()[sc.FIGURE]
        assert rec["gate"] is True and rec["passed"] is passed


@pytest.mark.parametrize("mode", ["open", "below"])
@pytest.mark.parametrize("bound_key", ["magic.nominal.hold.rise", "magic.nominal.hold.fall"])
def test_a_bound_row_its_runs_do_not_close_tightly_fails(design, monkeypatch, tmp_path, bound_key, mode):
    """"open": no run fails, so ngspice's slack may lie anywhere above the bound: fails (not bounded),
    whatever OpenSTA's slack. "below": every push-out run fails; the reference run (0.5 ns before the
    data) passes, so the bracket is closed but far wider than the allowance: fails with OpenSTA's slack
    in its middle."""
    _, _, pairs, tu, keys = _bound_setup(monkeypatch, tmp_path, bound_key, mode)
    res0 = sc.check(design, pairs, _check_rows({k: 0.0 for k in keys}), N, None, "magic", ("project",), "cmd")
    srch = res0["searches"][bound_key]
    assert srch.boundary["pushout"].bound == ("at least" if mode == "open" else "below")
    lo, hi = srch.run_bracket()
    if mode == "open":
        assert hi is None
        mid = lo
    else:
        assert lo == srch.scenario.reference_s * NS and hi - lo > 4 * REL * srch.reference.arrival
        mid = (lo + hi) / 2
    sta_slack = {k: (mid if k == bound_key else s.slack()) / tu for k, s in res0["searches"].items()}
    res = sc.check(design, pairs, _check_rows(sta_slack), N, None, "magic", ("project",), "cmd")
    v = res["verdict"]
    assert not v.passed and v.worst_item == f"project.{bound_key}"
    assert f"project.{bound_key}" in res["items"]
    if mode == "open":
        assert v.value == math.inf
    others = {k: x for k, x in res["items"].items() if k != f"project.{bound_key}"}
    assert sc.verdict(others, REL).passed                    # the one bound row fails, the rest pass


# ------------------------------------------------------------------------------ real ngspice

def test_ngspice_zero_advance_captures_and_a_large_advance_does_not(design, tmp_path):
    """Two runs at the slow PVT (synthetic ladders): with ff2's clock not moved the flop takes the
    launched value; advanced by 1.9 ns (its edge before the data reaches ff2/D) it does not, and its Q
    crossing is not reported (the designed reading)."""
    from concurrent.futures import ThreadPoolExecutor
    h = liberty_io.kit_header("slow")
    scn = sc.scenario("setup", "rise")
    w = _wires(design)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = [pool.submit(sc.run_point, design, *w, N, "slow", h, scn, s, tmp_path / f"s{i}", "t")
                for i, s in enumerate((0.0, 1.9e-9))]
        r0, r1 = (f.result() for f in futs)
    assert r0.captured and r0.clkq is not None and 0 < r0.clkq < 1e-9
    assert r0.d2 < r0.clk2                       # the data arrived before ff2's edge
    assert not r1.captured and r1.q2 is None
    assert r1.clk2 < r1.d2                       # ff2's edge came before the data
    # only ff2's clock moved: its edge by the advance, the data's arrival the same
    assert r0.clk2 - r1.clk2 == pytest.approx(1.9e-9, abs=1e-12)
    assert r0.d2 == pytest.approx(r1.d2, abs=1e-12)
