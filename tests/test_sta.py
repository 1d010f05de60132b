"""OpenSTA on the spine's shift register: report parsing (paths, capture clock latency), least slack,
the path gate and the hold-pair check on synthetic cases, OpenSTA/Yosys warnings, and the stage itself
per capacitance method (SPEF at each geometry corner a method gives and read with no warning, Cm
grounded at 1x, SDF written and read back, STA data-path delay and capture clock latency against the
coupled ngspice run, the hold-pair check, the report section)."""
import copy
import json
import math

import pytest

from ribboncap.acceptance import figures, gates
from ribboncap.decks import tools
from ribboncap.inputs import config, kit, liberty_io, paths
from ribboncap.timing import corner_check, spef, sta, verilog

NS = 1e-9


# ------------------------------------------------------------------ synthetic reports

def _plain(arrival, slack, launch=0.0, q=0.3, edge="rise", endpoint="ff2/D", launch_pin="ff1/CLK",
           path_type="max", corner="slow"):
    m = "^" if edge == "rise" else "v"
    return "\n".join([
        "Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)",
        f"Path Type: {path_type}",
        f"Corner: {corner}",
        "        Cap        Slew       Delay        Time   Description",
        "-" * 60,
        f"               0.050000    0.000000    {launch:.6f} ^ {launch_pin} (sg13g2_dfrbp_1)",
        f"   0.003792    0.046939    0.322582    {q:.6f} {m} ff1/Q (sg13g2_dfrbp_1)",
        f"               0.064202    0.001185    {arrival:.6f} {m} {endpoint} (sg13g2_dfrbp_1)",
        f"                                       {arrival:.6f}   data arrival time",
        "",
        f"                                       {slack:.6f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})",
        "",
    ])


def _json(arrival, slack, launch=0.0, endpoint="ff2/D", launch_pin="ff1/CLK"):
    return json.dumps({"checks": [{
        "endpoint": endpoint,
        "source_clock_path": [{"pin": "clk", "arrival": 0.0}, {"pin": launch_pin, "arrival": float(f"{launch * NS:.3e}")}],
        "source_path": [{"pin": "ff1/Q", "arrival": 3e-10}, {"pin": endpoint, "arrival": float(f"{arrival * NS:.3e}")}],
        "data_arrival_time": float(f"{arrival * NS:.3e}"), "slack": float(f"{slack * NS:.3e}")}]})


def _parse(j, p, edge="rise", constrained=True):
    return sta.parse_report(j, p, "ff2/D", "ff1/CLK", edge, NS, "ff1/Q", "max", "slow", constrained)


def _unconstrained(arrival, launch=0.0):
    """A report of an endpoint with no setup/hold arc, as OpenSTA writes it (report_checks -unconstrained)."""
    plain = _plain(arrival, 0.0, launch=launch).split("\n")
    plain = [ln for ln in plain if "slack (" not in ln] + ["(Path is unconstrained)", ""]
    j = json.loads(_json(arrival, 0.0, launch=launch))
    c = j["checks"][0]
    del c["slack"], c["data_arrival_time"]
    c["type"] = "unconstrained"
    return json.dumps(j), "\n".join(plain)


def test_parse_unconstrained_report():
    j, p = _unconstrained(0.479698, launch=0.01)
    r = _parse(j, p, constrained=False)
    assert math.isnan(r.slack) and math.isclose(r.data_path, 0.469698) and r.arrival == 0.479698
    # an unconstrained report read where a check was expected, and a constrained one read as
    # unconstrained, raise
    with pytest.raises(sta.StaError):
        _parse(j, p, constrained=True)
    jc, pc = _json(0.479698, 1.3), _plain(0.479698, 1.3)
    with pytest.raises(sta.StaError):
        _parse(jc, pc, constrained=False)
    with pytest.raises(sta.StaError):
        _parse(jc, p, constrained=False)          # JSON of a constrained path
    with pytest.raises(sta.StaError):
        _parse(j, pc, constrained=False)          # plain report with a slack
    with pytest.raises(sta.StaError):
        _parse(j, p.replace("(Path is unconstrained)", ""), constrained=False)
    with pytest.raises(sta.StaError):
        _parse(_unconstrained(0.49, launch=0.01)[0], p, constrained=False)    # arrival differs


def test_check_arcs_found_in_the_kit_and_the_project_liberty(tmp_path):
    from ribboncap.liberty import characterise as ch, liberty_writer
    d = verilog.design()
    for pvt in ("slow", "fast"):
        assert sta.has_check_arcs(kit.liberty_path(pvt), d.flop, d.flop_d)
    assert sta.constrained(sta.liberty_paths("kit"), d) is True
    assert sta.constrained(sta.liberty_paths("project"), d) is True
    # the same corner's Liberty written without its constraint arcs has none; read beside one that has: raises
    bare = liberty_writer.write(ch.build_library("fast", ch.tables("fast"), ch.pin_caps("fast")), tmp_path / "bare.lib")
    assert not sta.has_check_arcs(bare, d.flop, d.flop_d)
    assert sta.constrained({"fast": bare}, d) is False
    with pytest.raises(sta.StaError):
        sta.constrained({"slow": kit.liberty_path("slow"), "fast": bare}, d)


def test_parse_report_reads_the_plain_values():
    r = _parse(_json(0.479698, 1.319279), _plain(0.479698, 1.319279, q=0.322582))
    assert (r.arrival, r.slack, r.launch, r.q_arrival) == (0.479698, 1.319279, 0.0, 0.322582)
    assert r.data_path == 0.479698
    r2 = _parse(_json(0.6, -0.1, launch=0.1), _plain(0.6, -0.1, launch=0.1), "rise")
    assert math.isclose(r2.data_path, 0.5) and r2.slack == -0.1


def test_parse_report_fails_on_disagreement_or_garbling():
    j, p = _json(0.479698, 1.319279), _plain(0.479698, 1.319279)
    with pytest.raises(sta.StaError):
        _parse(_json(0.49, 1.319279), p)                 # arrival differs
    with pytest.raises(sta.StaError):
        _parse(_json(0.479698, 1.2), p)                  # slack differs
    with pytest.raises(sta.StaError):
        _parse(j, p, "fall")                             # endpoint reached on the other edge
    with pytest.raises(sta.StaError):
        _parse(j, p.replace("slack (MET)", ""))
    with pytest.raises(sta.StaError):
        _parse(j, p.replace("data arrival time", ""))
    with pytest.raises(sta.StaError):
        _parse(j[: len(j) // 2], p)                      # truncated JSON
    with pytest.raises(sta.StaError):
        _parse(json.dumps({"checks": []}), p)
    with pytest.raises(sta.StaError):
        _parse(_json(0.479698, 1.319279, endpoint="ff1/D"), p)
    with pytest.raises(sta.StaError):
        _parse(_json(0.479698, 1.319279, launch_pin="ff2/CLK"), p)
    with pytest.raises(sta.StaError):
        _parse(j, _plain(0.479698, 1.319279, launch_pin="ff2/CLK"))
    with pytest.raises(sta.StaError):
        _parse(j, _plain(0.479698, 1.319279, path_type="min"))     # min for max
    with pytest.raises(sta.StaError):
        _parse(j, _plain(0.479698, 1.319279, corner="fast"))       # the other corner
    with pytest.raises(sta.StaError):
        _parse("", "")


def test_least_slack_on_unequal_inputs_both_orders():
    assert sta.least({"rise": 0.2, "fall": 0.1}) == ("fall", 0.1)
    assert sta.least({"fall": 0.1, "rise": 0.2}) == ("fall", 0.1)
    assert sta.least({"rise": -0.3, "fall": 0.1}) == ("rise", -0.3)
    assert sta.least({"fall": 0.1, "rise": -0.3}) == ("rise", -0.3)
    with pytest.raises(sta.StaError):
        sta.least({})
    with pytest.raises(sta.StaError):
        sta.least({"rise": math.nan, "fall": 0.1})


def test_parse_wire_cap():
    assert sta.parse_wire_cap(" Pin capacitance: 0.1-0.2\n Wire capacitance: 0.024000-0.025000\n") == (0.024, 0.025)
    assert sta.parse_wire_cap(" Wire capacitance: 0.024000\n") == (0.024, 0.024)
    for bad in ("", " Wire capacitance: abc\n", " Wire capacitance: 1\n Wire capacitance: 2\n"):
        with pytest.raises(sta.StaError):
            sta.parse_wire_cap(bad)


# ------------------------------------------------------------------ the path gate, synthetic

REL = config.accuracy("path_worst_rel")


def test_path_gate_limit_is_the_specifications():
    assert REL == config.limits()["accuracy"]["path_worst_rel"] == 0.10


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.builds("accuracy.paths")
def test_path_gate_just_inside_and_just_past(sign):
    ref = 0.45
    inside = {"a.setup.rise": (ref * (1 + sign * REL * 0.999), ref), "b.hold.fall": (0.2, 0.2)}
    past = {"a.setup.rise": (ref * (1 + sign * REL * 1.001), ref), "b.hold.fall": (0.2, 0.2)}
    for items in (inside, dict(reversed(list(inside.items())))):
        assert sta.path_gate(items).passed
    for items in (past, dict(reversed(list(past.items())))):
        v = sta.path_gate(items)
        assert not v.passed and v.worst_item == "a.setup.rise"


def test_path_gate_has_no_absolute_term():
    # 0.2 ps off a 1 ps reference is 20 %: fails, however small in absolute terms
    assert not sta.path_gate({"x": (1.2e-3, 1.0e-3)}).passed


@pytest.mark.builds("accuracy.paths")
def test_path_gate_names_the_single_failing_item_both_orders():
    items = {"two_wire.setup.rise": (0.46, 0.45), "two_wire.setup.fall": (0.50, 0.40),
             "two_wire.hold.rise": (0.20, 0.199)}
    for it in (items, dict(reversed(list(items.items())))):
        v = sta.path_gate(it)
        assert not v.passed and v.worst_item == "two_wire.setup.fall"
    with pytest.raises(gates.GateError):
        sta.path_gate({})


# ------------------------------------------------------------------ tools: warnings fail

def test_opensta_warning_raises(tmp_path):
    with pytest.raises(tools.ToolError, match="Warning"):
        tools.run_sta("help no_such_command_here\nexit\n", tmp_path, "warn")


def test_opensta_reading_an_empty_spef_raises(tmp_path):
    d, v = verilog.build()
    (tmp_path / "empty.spef").write_text("")
    script = "\n".join([
        f"read_liberty {kit.liberty_path('slow')}", f"read_verilog {v}", f"link_design {d.top}",
        "read_spef empty.spef", "exit", ""])
    with pytest.raises(tools.ToolError):
        tools.run_sta(script, tmp_path, "empty")


def test_yosys_reads_the_verilog_and_fails_on_a_wrong_cell(tmp_path):
    d, v = verilog.build()
    text = v.read_text()
    assert f"{d.flop} {d.ff1}" in text and f"{d.tie} {d.tie_rst}" in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(f"{d.driver} {d.drv_v}", f"sg13g2_nocell_1 {d.drv_v}"))
    with pytest.raises(tools.ToolError):
        verilog.yosys_check(bad, kit.liberty_path("typ"), d.top, tmp_path / "y")


def test_a_made_up_cell_fails_the_design_check():
    d = verilog.design()
    import dataclasses
    with pytest.raises(kit.KitError):
        verilog.check(dataclasses.replace(d, tie="sg13g2_nocell_1"))
    with pytest.raises(verilog.VerilogError):
        verilog.check(dataclasses.replace(d, flop_d="DX"))


# ------------------------------------------------------------------ clock reports, synthetic

def _clock_plain(latency, path_type="min", corner="slow", edge_time=0.0, pin="ff2/CLK", mark="^"):
    return "\n".join([
        "Startpoint: ff2 (rising edge-triggered flip-flop clocked by clk)",
        "Endpoint: q_out (output port clocked by clk)",
        f"Path Type: {path_type}",
        f"Corner: {corner}",
        "        Cap        Slew       Delay        Time   Description",
        "-" * 60,
        f"                           0.000000    {edge_time:.6f}   clock clk (rise edge)",
        f"                           0.000000    {edge_time:.6f}   clock source latency",
        f"   0.006753    0.050000    0.000000    {edge_time:.6f} ^ clk (in)",
        f"   0.061278    0.116889    0.202322    {edge_time + latency - 0.003:.6f} ^ drv_clk/X (sg13g2_buf_4)",
        f"               0.117046    0.002946    {edge_time + latency:.6f} {mark} {pin} (sg13g2_dfrbp_1)",
        f"   0.000000    0.025090    0.342360    {edge_time + latency + 0.34:.6f} ^ ff2/Q (sg13g2_dfrbp_1)",
        f"                                       {edge_time + latency + 0.34:.6f}   data arrival time",
        "",
        "                           2.000000    2.000000   clock clk (rise edge)",
        "                                       1.800000   data required time",
        "                                       1.252372   slack (MET)",
        ""])


def _clock_json(latency, edge_time=0.0, pin="ff2/CLK", port="clk", edge="rise"):
    return json.dumps({"checks": [{
        "source_clock_edge": edge,
        "source_clock_path": [{"pin": port, "arrival": float(f"{edge_time * NS:.3e}")},
                              {"pin": "drv_clk/A", "arrival": float(f"{edge_time * NS:.3e}")},
                              {"pin": pin, "arrival": float(f"{(edge_time + latency) * NS:.3e}")}],
        "source_path": [{"pin": "ff2/Q", "arrival": 5e-10}]}]})


def _clk(j, p, path_type="min", corner="slow"):
    return sta.parse_clock_report(j, p, "ff2/CLK", "clk", NS, path_type, corner)


def test_parse_clock_report_reads_the_latency():
    assert math.isclose(_clk(_clock_json(0.205268), _clock_plain(0.205268)), 0.205268, abs_tol=1e-9)
    # an edge that is not at 0: the latency is measured from the edge
    assert math.isclose(_clk(_clock_json(0.1, 2.0), _clock_plain(0.1, edge_time=2.0)), 0.1, abs_tol=1e-9)


def test_parse_clock_report_fails_on_disagreement_or_garbling():
    j, p = _clock_json(0.205268), _clock_plain(0.205268)
    for bad_j, bad_p in ((_clock_json(0.215), p),                          # latency differs
                         (j, _clock_plain(0.205268, path_type="max")),      # max for min
                         (j, _clock_plain(0.205268, corner="fast")),        # the other corner
                         (j, _clock_plain(0.205268, mark="v")),             # a falling clock at the pin
                         (j, _clock_plain(0.205268, pin="ff1/CLK")),        # the pin is not in the path
                         (_clock_json(0.205268, pin="ff1/CLK"), p),
                         (_clock_json(0.205268, port="d_in"), p),           # not from the clock port
                         (_clock_json(0.205268, edge="fall"), p),
                         (j, p.replace("clock clk (rise edge)", "clock clk (fall edge)")),
                         (j, p.replace("data arrival time", "")),
                         (j[: len(j) // 2], p), (json.dumps({"checks": []}), p), ("", "")):
        with pytest.raises(sta.StaError):
            _clk(bad_j, bad_p)


def _with_target(plain: str, capture: float, period: float = 2.0) -> str:
    """A constrained plain report with a target clock path ending at ff2/CLK."""
    lines = plain.split("\n")
    k = next(i for i, ln in enumerate(lines) if "data arrival time" in ln) + 1
    target = ["",
              f"                           0.000000    {period:.6f}   clock clk (rise edge)",
              f"   0.005990    0.050000    0.000000    {period:.6f} ^ clk (in)",
              f"   0.060893    0.116304    0.201851    {period + capture - 0.003:.6f} ^ drv_clk/X (sg13g2_buf_4)",
              f"               0.116459    0.002910    {period + capture:.6f} ^ ff2/CLK (sg13g2_dfrbp_1)",
              "                          -0.208732    1.996030   library setup time"]
    return "\n".join(lines[:k] + target + lines[k:])


def _json_target(j: str, capture: float, period: float = 2.0) -> str:
    d = json.loads(j)
    d["checks"][0]["target_clock_path"] = [{"pin": "clk", "arrival": float(f"{period * NS:.3e}")},
                                           {"pin": "ff2/CLK", "arrival": float(f"{(period + capture) * NS:.3e}")}]
    return json.dumps(d)


def test_parse_report_reads_the_capture_clock_latency():
    p = _with_target(_plain(0.524073, 1.471957), 0.204762)
    j = _json_target(_json(0.524073, 1.471957), 0.204762)
    r = sta.parse_report(j, p, "ff2/D", "ff1/CLK", "rise", NS, "ff1/Q", "max", "slow", True, "ff2/CLK")
    assert math.isclose(r.capture, 0.204762, abs_tol=1e-9)
    # the launching ff1/CLK is still read from the launch path
    assert r.launch == 0.0 and math.isclose(r.data_path, 0.524073)
    # JSON and plain disagree on the capture latency beyond the JSON's 4 digits; no target path
    for bad_j, bad_p in ((_json_target(_json(0.524073, 1.471957), 0.2100), p),
                         (_json(0.524073, 1.471957), p),
                         (j, _plain(0.524073, 1.471957))):
        with pytest.raises(sta.StaError):
            sta.parse_report(bad_j, bad_p, "ff2/D", "ff1/CLK", "rise", NS, "ff1/Q", "max", "slow", True, "ff2/CLK")
    # unconstrained paths have no capture clock path: nan
    ju, pu = _unconstrained(0.479698)
    r2 = sta.parse_report(ju, pu, "ff2/D", "ff1/CLK", "rise", NS, "ff1/Q", "max", "slow", False, "ff2/CLK")
    assert math.isnan(r2.capture)


# ------------------------------------------------------------------ the hold-pair check, synthetic

def _corners(race=4.8, nominal=5.8, delay=5.83):
    return {"victim": {"nominal": nominal, "delay": delay, "race": race},
            "clock": {"nominal": nominal, "delay": delay, "race": race}}


def _wire(setup, hold):
    return {("setup", "victim"): setup, ("setup", "clock"): setup, ("hold", "victim"): hold, ("hold", "clock"): hold}


def test_corner_check_passes_on_the_least_and_the_delay_corner():
    got = corner_check.judge_corners(_wire(5.83, 4.8), _corners(), "delay")
    assert got[("hold", "victim")].startswith("the least") and got[("setup", "clock")] == "the delay corner's"
    # the corners in either order give the same verdict
    rev = {n: dict(reversed(list(c.items()))) for n, c in _corners().items()}
    assert corner_check.judge_corners(_wire(5.83, 4.8), rev, "delay") == got


@pytest.mark.parametrize("order", [1, -1])
def test_corner_check_a_least_that_is_a_greatest_fails(order):
    """Unequal corners in both orders: a hold pair that got the greatest C (race and delay swapped) and a
    setup pair that got the least fail, whichever order the corners come in."""
    c = _corners()
    c = {n: dict(list(v.items())[::order]) for n, v in c.items()}
    with pytest.raises(sta.StaError, match="hold"):
        corner_check.judge_corners({("hold", "victim"): 5.83}, c, "delay")
    with pytest.raises(sta.StaError, match="setup"):
        corner_check.judge_corners({("setup", "victim"): 4.8}, c, "delay")
    with pytest.raises(sta.StaError):
        corner_check.judge_corners(_wire(4.8, 5.83), c, "delay")
    # only the clock wire wrong: fails too
    w = _wire(5.83, 4.8)
    w[("hold", "clock")] = 5.8
    with pytest.raises(sta.StaError, match="clock"):
        corner_check.judge_corners(w, c, "delay")


@pytest.mark.parametrize("sign", [1, -1])
def test_corner_check_limit_just_inside_and_just_past(sign):
    rel = corner_check.CORNER_REL
    for an, ref in (("hold", 4.8), ("setup", 5.83)):
        corner_check.judge_corners({(an, "victim"): ref * (1 + sign * rel * 0.99)}, _corners(), "delay")
        with pytest.raises(sta.StaError):
            corner_check.judge_corners({(an, "victim"): ref * (1 + sign * rel * 1.01)}, _corners(), "delay")


def test_corner_check_fails_on_garbled_input():
    for w, c in (({}, _corners()), ({("hold", "victim"): math.nan}, _corners()),
                 ({("hold", "victim"): 4.8}, {"victim": {}}), ({("hold", "victim"): 4.8}, {"clock": _corners()["clock"]}),
                 ({("hold", "victim"): 4.8}, {"victim": {"race": 4.8, "delay": math.nan}}),
                 ({("setup", "victim"): 5.83}, {"victim": {"race": 4.8, "nominal": 5.8}}),
                 ({("typical", "victim"): 5.8}, _corners())):
        with pytest.raises(sta.StaError):
            corner_check.judge_corners(w, c, "delay")


def test_corner_check_alone_and_with_race_and_delay_swapped(monkeypatch):
    """corner_check runs alone (SPEF, one OpenSTA run with the kit's Liberty); with the race and delay
    geometry swapped, in the pairs or in the corners' definitions, it raises."""
    got = corner_check.corner_check("two_wire")
    assert got["hold"]["status"] == got["setup"]["status"] == "run"
    assert got["hold"]["geometry"] == "race" and got["setup"]["geometry"] == "delay"
    for an in sta.ANALYSES:
        assert set(got[an]["wire_c_f"]) == {"victim", "clock"} and math.isfinite(got[an]["slack"])
        assert got[an]["slack"] == min(got[an]["slack_rise"], got[an]["slack_fall"])
    orig = config.study()
    swaps = []
    a = copy.deepcopy(orig)
    a["analysis"]["setup"]["geometry"], a["analysis"]["hold"]["geometry"] = "race", "delay"
    swaps.append(a)
    b = copy.deepcopy(orig)
    b["geometry_corner"]["delay"], b["geometry_corner"]["race"] = orig["geometry_corner"]["race"], orig["geometry_corner"]["delay"]
    swaps.append(b)
    for data in swaps:
        monkeypatch.setattr(config, "study", lambda data=data: data)
        with pytest.raises(sta.StaError, match="corner check"):
            corner_check.corner_check("two_wire")
    monkeypatch.setattr(config, "study", lambda: orig)
    with pytest.raises(sta.StaError, match="no analysis pair"):
        corner_check.corner_check("magic")


# ------------------------------------------------------------------ SPEF of every method, OpenSTA read

@pytest.mark.parametrize("method", [pytest.param(m, marks=pytest.mark.builds(f"spef.{m}"))
                                    for m in ("two_wire", "single_wire", "area_perimeter")])
def test_spef_written_at_both_geometry_corners(method, tmp_path):
    d = verilog.design()
    got = sta.corner_spefs(d, method, tmp_path)
    assert set(got) == set(sta.geometry_corners())
    for g, c in got.items():
        assert c.given and not c.reason, g
        sp = spef.read(c.path.read_text())
        assert {d.victim, d.agg_out, d.clk_w} <= set(sp.nets)
        # the victim's total: the composed wire C from line_caps
        want = corner_check.net_c_f(spef.compose(sta.method_line_caps(method, g)), "victim")
        assert math.isclose(sp.nets[d.victim].total * sp.units["C"], want, rel_tol=1e-6)
    # unequal corners in the right order: race the least of the three for the victim
    c = {g: corner_check.net_c_f(x.values, "victim") for g, x in got.items()}
    assert min(c, key=c.get) == "race"


def test_corners_a_method_cannot_give_write_no_spef(tmp_path):
    d = verilog.design()
    mg = sta.corner_spefs(d, "magic", tmp_path / "m")
    assert mg["nominal"].given
    for g in ("delay", "race"):
        assert not mg[g].given and mg[g].reason.startswith("CornerUnavailable")
        assert not (tmp_path / "m" / f"{d.top}_{g}.spef").exists()
    tc = sta.corner_spefs(d, "three_conductor", tmp_path / "t")
    assert not tc["delay"].given and tc["delay"].reason.startswith("OutsideTableError")
    assert tc["race"].given and tc["nominal"].given
    # Magic reports no second-neighbour coupling: the SPEF leaves it out and says so
    text = mg["nominal"].path.read_text()
    assert "// not given by the method, so left out (not written as 0): Cm A-B" in text


@pytest.mark.builds("format.spef_read")
def test_spef_without_cap_fails_in_the_opensta_run(tmp_path):
    d, v = verilog.build()
    sdc_path = tmp_path / "a.sdc"
    from ribboncap.timing import sdc
    sdc_path.write_text(sdc.write(d, liberty_io.kit_header("slow")))
    corners = sta.corner_spefs(d, "two_wire", tmp_path)
    pair = sta.make_pair("two_wire", "analysis", corners)
    # the good pair runs with no warning (the SPEF's note lines are read as comments)
    res = sta.run_pair(d, v, sdc_path, pair, tmp_path / "good", sta.liberty_paths("kit"), sdf_readback=False)
    assert res["constrained"] and set(res["clock"]) == set(sta.ANALYSES)
    text = pair.spef["setup"].read_text()
    a = text.index(f"*D_NET {d.victim} ")
    pair.spef["setup"].write_text(text[: text.index("*CAP", a)] + text[text.index("*RES", a):])
    with pytest.raises((spef.SpefError, sta.StaError, tools.ToolError)):
        sta.run_pair(d, v, sdc_path, pair, tmp_path / "run", sta.liberty_paths("kit"))


# ------------------------------------------------------------------ the stage

@pytest.fixture(scope="module")
def stage():
    return sta.spine_sta()


def _run_rows(stage, lib=None):
    return [r for r in stage["table"] if r["status"] == "run" and (lib is None or r["liberty"] == lib)]


def test_table_says_what_was_run_and_what_was_not(stage):
    from ribboncap.methods import capcompare
    rows = stage["table"]
    assert stage["methods"] == tuple(capcompare.SPEF_METHODS)
    keys = {(r["liberty"], r["method"], r["pair"], r["analysis"]) for r in rows}
    assert keys == {(lib, m, k, an) for lib in sta.LIBERTY_SOURCES for m in capcompare.SPEF_METHODS
                    for k in sta.PAIR_KINDS for an in sta.ANALYSES}
    not_run = {(r["method"], r["pair"], r["analysis"]): r for r in rows if r["status"] == "not run"}
    # Magic: no analysis pair; three_conductor: no delay geometry at 1x; the reason is the exception's
    assert set(not_run) == {("magic", "analysis", "setup"), ("magic", "analysis", "hold"),
                            ("three_conductor", "analysis", "setup")}
    assert not_run[("magic", "analysis", "setup")]["reason"].startswith("CornerUnavailable")
    assert not_run[("three_conductor", "analysis", "setup")]["reason"].startswith("OutsideTableError")
    for r in not_run.values():
        assert all(math.isnan(r[k]) for k in ("slack", "data_path_rise", "spice_rise", "clk_sta", "clk_edge2"))
    setup_g, hold_g = (config.study()["analysis"][a]["geometry"] for a in ("setup", "hold"))
    for r in _run_rows(stage):
        assert r["pvt"] == config.study()["analysis"][r["analysis"]]["pvt"]
        own = setup_g if r["analysis"] == "setup" else hold_g
        if r["pair"] == "analysis":
            assert r["geometry"] == r["geometry_corner"] == own
        else:
            assert r["geometry_corner"] == "nominal"
            stands_in = (r["method"], "analysis", r["analysis"]) in not_run
            assert r["geometry"] == (f"nominal (in place of {own})" if stands_in else "nominal"), r
        for k in ("data_path_rise", "data_path_fall", "spice_rise", "spice_fall", "clk_sta", "clk_edge2", "clk_edge3"):
            assert math.isfinite(r[k]) and r[k] > 0, k
        # the kit's Liberty and the project's both have setup and hold arcs at the flop's D: a slack each
        assert math.isfinite(r["slack"]) and not r["reason"], r
    assert any("grounds coupling capacitance at 1x" in n for n in stage["notes"])


@pytest.mark.parametrize("lib", sta.LIBERTY_SOURCES)
def test_slack_is_the_least_of_rise_and_fall(stage, lib):
    for r in _run_rows(stage, lib):
        rep = stage["sta_kit" if lib == "kit" else "sta"][(r["method"], r["pair"])]["reports"]
        slacks = [rep[(r["analysis"], e)].slack for e in sta.EDGES]
        assert r["slack"] == min(slacks) and len(set(slacks)) == 2
        assert {r["slack_rise"], r["slack_fall"]} == set(slacks)


def test_opensta_holds_the_spef_caps_grounded_at_1x(stage):
    # OpenSTA's wire C of each net equals the SPEF's ground + coupling total (checked in run_pair);
    # here: that total includes the coupling caps, i.e. Cm counted once, at 1x, as ground
    for key, res in list(stage["sta"].items()) + list(stage["sta_kit"].items()):
        assert res["net_caps"], key
        for (an, net), (sta_c, spef_c) in res["net_caps"].items():
            assert math.isclose(sta_c, spef_c, rel_tol=1e-4)
    d = verilog.design()
    sp = spef.read(stage["spefs"]["two_wire"]["delay"].path.read_text())
    v = sp.nets[d.victim]
    coup = sum(x for _, _, x in v.coupling)
    ground = sum(v.ground.values())
    # the SPEF prints 9 significant digits: the sum of its printed values may differ from the printed
    # total by up to half a unit in the 9th digit of each
    printed = 5e-9 * (v.total + ground + coup)
    assert coup > 0 and abs(v.total - (ground + coup)) <= printed and abs(v.total - ground) > 1000 * printed
    # single_wire gives no coupling: none written
    sw = spef.read(stage["spefs"]["single_wire"]["delay"].path.read_text())
    assert all(not n.coupling for n in sw.nets.values())


@pytest.mark.builds("format.sdf_read")
def test_sdf_written_and_read_back_gives_the_same_paths(stage):
    for key, res in list(stage["sta"].items()) + list(stage["sta_kit"].items()):
        for k, rep in res["reports"].items():
            back = res["sdf_reports"][k]
            assert math.isclose(back.data_path, rep.data_path, rel_tol=0, abs_tol=2e-6), (key, k)
        for an, lat in res["clock"].items():
            assert math.isclose(res["sdf_clock"][an], lat, rel_tol=0, abs_tol=2e-6), (key, an)


def test_capture_clock_of_the_checks_is_the_clock_reports(stage):
    """With either Liberty (both have setup and hold arcs) each check has a capture clock path: its ff2/CLK
    latency is the clock report's (run_pair raises otherwise); the capture clock is later than the launch
    (ff1/CLK at 0)."""
    for results in (stage["sta_kit"], stage["sta"]):
        for key, res in results.items():
            for (an, e), rep in res["reports"].items():
                assert math.isclose(rep.capture, res["clock"][an], abs_tol=2e-6) and rep.capture > rep.launch


def test_held_aggressor_lets_the_victim_run_faster_than_grounded(stage):
    # the quiet aggressor is held by its driver only: it follows the victim a little, so the victim
    # sees less than 1x Cm; with Cm's far side grounded the path is slower (Cm reaches the aggressor)
    assert stage["aggressor_grounded"] and all(k.startswith("magic.") for k in stage["aggressor_grounded"])
    for k, (sta_d, spice_grounded) in stage["aggressor_grounded"].items():
        held = stage["items"]["magic"][k][1]
        assert spice_grounded > held, k


@pytest.mark.builds("accuracy.paths")
def test_a_swapped_edge_would_fail_the_gate(stage):
    items = stage["items"]["magic"]
    swapped = {}
    for k, (s, _) in items.items():
        if k.endswith((".rise", ".fall")):
            other = k.rsplit(".", 1)[0] + (".fall" if k.endswith(".rise") else ".rise")
            swapped[k] = (s, items[other][1])
    assert not sta.path_gate(swapped).passed


@pytest.mark.builds("accuracy.paths")
def test_sta_path_delay_against_coupled_ngspice(stage):
    """Accuracy gate accuracy.paths: Magic's paths (data path rise/fall and capture clock latency of each
    analysis), worst |STA - ngspice| / ngspice at most path_worst_rel."""
    v = stage["verdict"]
    rec = figures.load()["accuracy.paths"]
    assert rec["gate"] is True and rec["value"] == v.value
    assert sta.path_gate(stage["items"]["magic"]).value == v.value      # the same items judged again
    assert set(v.detail) == set(stage["items"]["magic"])
    assert {k.split(".")[-1] for k in v.detail} == {"rise", "fall", *sta.CLOCK_ITEMS}
    assert all(k.startswith("magic.nominal.") for k in v.detail)
    assert v.passed, v.text() + " " + repr(v.detail)


def test_every_other_method_is_judged_as_a_figure(stage):
    rec = figures.load()
    for m in stage["methods"]:
        if m == "magic":
            continue
        v = stage["verdicts"][m]
        assert rec[sta.method_figure(m)]["gate"] is False and rec[sta.method_figure(m)]["value"] == v.value
        assert set(v.detail) == set(stage["items"][m]) and v.detail
        for r in stage["table"]:
            if r["method"] == m:
                assert r["sign_off"] is v.passed
    assert set(stage["kit_verdict"].detail) == {k for m in stage["methods"] for k in stage["kit_items"][m]}


def test_a_method_that_misses_is_not_offered_as_a_sign_off_model(stage):
    """The per-method verdict on planted items past the limit: recorded as a missed figure, and the
    report marks the method's SPEF as not offered."""
    from ribboncap.reporting import sta_section
    fake = dict(stage)
    items = dict(stage["items"]["two_wire"])
    k = next(iter(items))
    items[k] = (items[k][1] * (1 + 1.01 * REL), items[k][1])
    v = sta.path_gate(items, sta.method_figure("two_wire"))
    assert not v.passed and v.worst_item == k
    fake["verdicts"] = dict(stage["verdicts"], two_wire=v)
    fake["table"] = [dict(r, sign_off=v.passed) if r["method"] == "two_wire" else r for r in stage["table"]]
    out = sta_section.lines(fake)
    def table(m):
        return [ln for ln in out if ln.startswith(f"| {m} |") and ln.split(" | ")[1] in sta.PAIR_KINDS]
    tw = table("two_wire")
    assert len(tw) == 4 and all(sta.NOT_SIGN_OFF in ln and "MISSED" in ln for ln in tw)
    # the others keep their verdict
    assert table("field") and all(sta.NOT_SIGN_OFF not in ln for ln in table("field"))


def test_slack_gate_of_the_stage_is_a_gate_in_the_flow(stage):
    """The real stage's sta.vs_ngspice (setup and hold slacks of Magic's pairs with the project's Liberty
    against coupled ngspice): an accuracy gate, recorded as one, among the flow's gates (so `ribboncap
    run` fails when it misses), judged on every push-out row of the project's Liberty (a bound among them
    too), and met."""
    from ribboncap import flow
    from ribboncap.reporting import unmet
    from ribboncap.timing import slack_check
    sc = stage["slack_check"]
    v = sc["verdict"]
    assert v.name == slack_check.FIGURE == "sta.vs_ngspice"
    rec = figures.load()[v.name]
    assert rec["gate"] is True and rec["value"] == v.value and rec["passed"] is v.passed
    assert any(g is v for g in flow.sta_gates(stage)) and any(g is stage["verdict"] for g in flow.sta_gates(stage))
    assert v.name not in unmet.expected_figures()
    # a missed sta.vs_ngspice fails the flow's gate list (run_all: gates_passed is all of them passed)
    missed = gates.Verdict(v.name, v.kind, False, 1.001, 1.0, v.worst_item)
    assert not all(g.passed for g in flow.sta_gates(dict(stage, slack_check=dict(sc, verdict=missed))))
    project = [c for c in sc["comparison"] if c["liberty"] == sta.GATE_LIBERTY and c["criterion"] == "pushout"]
    assert len(project) == len(sc["searches"]) > 0               # one push-out row per search, none dropped
    assert {f"{c['liberty']}.{c['method']}.{c['pair']}.{c['analysis']}.{c['edge']}" for c in project} == set(v.detail)
    assert all(math.isfinite(c["sta_slack"]) for c in project)          # no row without a slack
    judged = slack_check.verdict({k: x for k, x in sc["items"].items() if k.startswith(f"{sta.GATE_LIBERTY}.")},
                                 config.accuracy("path_worst_rel"))
    assert judged.value == v.value and judged.worst_item == v.worst_item
    assert v.passed, v.text() + " " + repr(v.detail)


def test_kit_liberty_findings_are_reported_and_not_on_the_unmet_list(stage):
    """sta.paths_kit_liberty and sta.vs_ngspice.kit_liberty (the kit's shipped tables against its plain
    netlists): written in the report's STA section with their ratio and worst row's error in ps, and the
    likely cause as a likely cause; neither recorded as a figure nor on the unmet list."""
    from ribboncap.reporting import sta_section, unmet
    tu = liberty_io.kit_header(config.study()["analysis"]["setup"]["pvt"]).time_s
    fs = {f["id"]: f for f in stage["findings"]}
    assert set(fs) == {sta.KIT_FINDING, "sta.vs_ngspice.kit_liberty"}
    for f, v in ((fs[sta.KIT_FINDING], stage["kit_verdict"]),
                 (fs["sta.vs_ngspice.kit_liberty"], stage["slack_check"]["verdicts"]["kit"])):
        assert f["ratio"] == v.value and f["worst_item"] == v.worst_item
        assert f["worst_error_ps"] == pytest.approx(v.detail[v.worst_item][2] * tu / 1e-12)
    text = "\n".join(sta_section.lines(stage))
    for fid, f in fs.items():
        line = next(ln for ln in text.splitlines() if ln.startswith(f"- Finding {fid}:"))
        assert f"{f['ratio']:.2f} of the allowance" in line and f"worst row {f['worst_item']}" in line
        assert f"{f['worst_error_ps']:+.1f} ps" in line
    dp = fs[sta.KIT_FINDING]["data_path_ps"]
    for an in sta.ANALYSES:
        n = sum(1 for m in stage["methods"] for k in stage["kit_items"][m] if k.endswith((f".{an}.rise", f".{an}.fall")))
        kit, proj = dp[an]["kit"], dp[an]["project"]
        assert len(kit) == len(proj) == n > 0
        assert (f"{an} ({dp[an]['pvt']} PVT): with the kit's Liberty {min(kit):+.1f} to {max(kit):+.1f} ps over {n} "
                f"paths, with the project's Liberty") in text
    assert "Likely cause (not established by these runs): the kit's tables appear to come from cells " \
           "characterised with parasitics" in text
    rec = figures.load()
    rows = unmet.rows()
    for fid in fs:
        assert fid not in rec and fid not in unmet.expected_figures()
        assert not any(fid in r for r in rows), fid


@pytest.mark.parametrize("order", [1, -1])
def test_kit_findings_on_unequal_inputs_both_orders(order):
    """The findings' data-path ranges (least and greatest STA - ngspice over the data-path items of each
    analysis, the capture clock items left out) and worst row's error, whichever order the items come
    in; a value not finite, or no data-path item, raises."""
    from ribboncap.reporting import sta_section

    def ordered(d):
        return dict(list(d.items())[::order])
    kit = {"magic": ordered({"magic.nominal.setup.rise": (0.50, 0.45), "magic.nominal.setup.fall": (0.48, 0.46),
                             "magic.nominal.setup.clk_edge2": (0.30, 0.10), "magic.nominal.hold.rise": (0.19, 0.18)}),
           "two_wire": ordered({"two_wire.analysis.setup.rise": (0.51, 0.48),
                                "two_wire.analysis.hold.fall": (0.21, 0.18)})}
    proj = {"magic": ordered({"magic.nominal.setup.rise": (0.44, 0.45), "magic.nominal.setup.fall": (0.47, 0.46),
                              "magic.nominal.hold.rise": (0.18, 0.18), "magic.nominal.hold.fall": (0.185, 0.18)})}
    kit = ordered(kit)
    flat = {k: x for its in kit.values() for k, x in its.items()}
    v = sta.path_gate(flat, sta.KIT_FINDING)
    fs = sta.kit_findings(v, None, 1e-9, kit, proj)
    assert len(fs) == 1 and fs[0]["id"] == sta.KIT_FINDING and fs[0]["worst_item"] == "magic.nominal.setup.clk_edge2"
    assert fs[0]["worst_error_ps"] == pytest.approx(200.0) and fs[0]["ratio"] == pytest.approx(20.0)
    dp = fs[0]["data_path_ps"]
    assert sorted(dp["setup"]["kit"]) == pytest.approx([20.0, 30.0, 50.0])
    assert sorted(dp["hold"]["kit"]) == pytest.approx([10.0, 30.0])
    text = "\n".join(sta_section.finding_lines({"findings": fs}))
    setup_pvt, hold_pvt = (config.study()["analysis"][an]["pvt"] for an in sta.ANALYSES)
    assert (f"setup ({setup_pvt} PVT): with the kit's Liberty +20.0 to +50.0 ps over 3 paths, with the project's "
            "Liberty (characterised from the same plain netlists) -10.0 to +10.0 ps over 2 paths") in text
    assert (f"hold ({hold_pvt} PVT): with the kit's Liberty +10.0 to +30.0 ps over 2 paths, with the project's "
            "Liberty (characterised from the same plain netlists) +0.0 to +5.0 ps over 2 paths") in text
    assert "worst |error| 20.00 of the allowance (worst row magic.nominal.setup.clk_edge2, error +200.0 ps" in text
    for bad in ({"magic": {"magic.nominal.setup.rise": (math.nan, 0.45)}},
                {"magic": {"magic.nominal.setup.clk_edge2": (0.3, 0.1)}}, {"magic": {"magic.nominal.hold.rise": (0.2, 0.1)}},
                {}):
        with pytest.raises(sta.StaError):
            sta.data_path_differences_ps(bad, 1e-9, "setup")


def test_corner_checks_in_the_stage(stage):
    checks = stage["checks"]
    assert set(checks) == {m for m in stage["methods"] if m != "magic"}
    assert checks["three_conductor"]["setup"]["status"] == "not run"
    for m, c in checks.items():
        h = c["hold"]
        for net, wc in h["wire_c_f"].items():
            assert math.isclose(wc, min(h["corner_c_f"][net].values()), rel_tol=corner_check.CORNER_REL)
        if c["setup"]["status"] == "run":
            for net, wc in c["setup"]["wire_c_f"].items():
                assert math.isclose(wc, c["setup"]["corner_c_f"][net]["delay"], rel_tol=corner_check.CORNER_REL)


def test_report_section_lists_every_method_and_check(stage):
    from ribboncap.reporting import sta_section
    out = sta_section.lines(stage)
    text = "\n".join(out)
    for m in stage["methods"]:
        assert f"| {m} |" in text
    assert "not run: CornerUnavailable" in text and "not run: OutsideTableError" in text
    assert "nominal (in place of delay)" in text
    assert stage["verdict"].text() in text and stage["slack_check"]["verdict"].text() in text
    assert out[0] == "## OpenSTA against coupled ngspice" and "Made by `" in out[2]
    runs = sta_section.run_lines(stage)
    assert len(runs) == len(stage["methods"])
    mg = next(r for r in runs if r.startswith("- SPEF method magic:"))
    assert "written at nominal; not written at delay (CornerUnavailable" in mg
    assert "analysis pair" not in mg and "nominal pair hold" in mg


def test_written_verilog_and_sdc_equal_the_committed_cases():
    """tests/cases/sta holds the Verilog and SDC as this code writes them (for review); a change in
    the writers or the configuration shows up here."""
    from ribboncap.timing import sdc
    d = verilog.design()
    assert verilog.write(d) == (paths.CASES / "sta" / f"{d.top}.v").read_text()
    assert sdc.write(d, liberty_io.kit_header("slow")) == (paths.CASES / "sta" / f"{d.top}.sdc").read_text()


def test_a_warning_inside_a_redirected_report_raises(tmp_path):
    """OpenSTA writes some warnings into the file a report is redirected to (seen with
    `report_checks -to <missing pin> > file`): those files are scanned too."""
    d, v = verilog.build()
    script = "\n".join([
        f"read_liberty {kit.liberty_path('slow')}", f"read_verilog {v}", f"link_design {d.top}",
        "report_checks -to [get_pins nonexist/D] > setup_rise.txt", "exit", ""])
    with pytest.raises(tools.ToolError):
        tools.run_sta(script, tmp_path, "redirect")     # the log has the pin warning
    (tmp_path / "only_in_file").mkdir()
    (tmp_path / "only_in_file" / "hold_fall.txt").write_text(
        "Warning 473: x.tcl line 1, no valid objects specified for -to.")
    with pytest.raises(tools.ToolError):
        sta.check_redirected(tmp_path / "only_in_file")
    (tmp_path / "clean").mkdir()
    (tmp_path / "clean" / "hold_fall.txt").write_text("Startpoint: ff1\n 0.1 slack (MET)\n")
    sta.check_redirected(tmp_path / "clean")
