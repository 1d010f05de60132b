"""OpenSTA on the spine's shift register: report parsing, least slack, the path gate on synthetic
cases, OpenSTA/Yosys warnings, and the stage itself (SPEF read with no warning, Cm grounded at 1x,
SDF written and read back, STA data-path delay against the coupled ngspice run)."""
import json
import math

import pytest

from ribboncap.acceptance import figures, gates
from ribboncap.decks import tools
from ribboncap.inputs import config, kit, liberty_io, paths
from ribboncap.timing import spef, sta, verilog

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


def test_check_arcs_found_in_the_kit_liberty_and_not_in_the_project():
    d = verilog.design()
    for pvt in ("slow", "fast"):
        assert sta.has_check_arcs(kit.liberty_path(pvt), d.flop, d.flop_d)
    assert sta.constrained(sta.liberty_paths("kit"), d) is True
    assert sta.constrained(sta.liberty_paths("project"), d) is False
    mixed = {"slow": kit.liberty_path("slow"), "fast": sta.liberty_paths("project")["fast"]}
    with pytest.raises(sta.StaError):
        sta.constrained(mixed, d)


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


@pytest.mark.builds("format.spef_read")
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


@pytest.mark.builds("format.spef_read")
def test_spef_without_cap_fails_in_the_opensta_run(tmp_path):
    d, v = verilog.build()
    sdc_path = tmp_path / "a.sdc"
    from ribboncap.timing import sdc
    sdc_path.write_text(sdc.write(d, liberty_io.kit_header("slow")))
    pair = sta.Pair("garbled", {}, {})
    vals = {"r_ohm_um": 0.44, "cg_v_af_um": 40.0, "cg_a_af_um": 45.0, "cm_af_um": 80.0}
    for an, pvt in (("setup", "slow"), ("hold", "fast")):
        f = tmp_path / f"{an}.spef"
        pair.wires[an] = sta.write_spef_file(d, vals, liberty_io.kit_header(pvt), f)
        pair.spef[an] = f
        pair.geometry[an] = "test"
    text = pair.spef["setup"].read_text()
    a = text.index(f"*D_NET {d.victim} ")
    pair.spef["setup"].write_text(text[: text.index("*CAP", a)] + text[text.index("*RES", a):])
    with pytest.raises((spef.SpefError, sta.StaError, tools.ToolError)):
        sta.run_pair(d, v, sdc_path, pair, tmp_path / "run", sta.liberty_paths("kit"))


# ------------------------------------------------------------------ the stage

@pytest.fixture(scope="module")
def stage():
    return sta.spine_sta()


def test_table_says_what_was_run_and_what_was_not(stage):
    rows = stage["table"]
    run = {(r["liberty"], r["method"], r["analysis"]): r for r in rows if r["status"] == "run"}
    assert set(run) == {(lib, m, an) for lib in sta.LIBERTY_SOURCES for m in ("two_wire", "magic")
                        for an in ("setup", "hold")}
    for lib in sta.LIBERTY_SOURCES:
        assert run[(lib, "two_wire", "setup")]["geometry"] == config.study()["analysis"]["setup"]["geometry"]
        assert run[(lib, "two_wire", "hold")]["geometry"] == config.study()["analysis"]["hold"]["geometry"]
        assert run[(lib, "magic", "setup")]["geometry"].startswith("nominal (in place of")
    for (lib, _, _), r in run.items():
        assert r["pvt"] == config.study()["analysis"][r["analysis"]]["pvt"]
        for k in ("data_path_rise", "data_path_fall", "spice_rise", "spice_fall"):
            assert math.isfinite(r[k]), k
        # the kit's Liberty has setup and hold arcs; the project's has none yet: no slack, and why
        if lib == "kit":
            assert math.isfinite(r["slack"]) and not r["reason"]
        else:
            assert math.isnan(r["slack"]) and r["reason"] == sta.NO_SLACK
    not_run = [r for r in rows if r["status"] == "not run"]
    assert {(r["liberty"], r["method"], r["geometry"]) for r in not_run} == \
        {(lib, "magic", g) for lib in sta.LIBERTY_SOURCES for g in ("delay", "race")}
    assert all(r["reason"] for r in not_run)
    assert any("grounds coupling capacitance at 1x" in n for n in stage["notes"])


def test_slack_is_the_least_of_rise_and_fall(stage):
    for r in (r for r in stage["table"] if r["status"] == "run" and r["liberty"] == "kit"):
        rep = stage["sta_kit"][r["method"]]["reports"]
        slacks = [rep[(r["analysis"], e)].slack for e in sta.EDGES]
        assert r["slack"] == min(slacks) and len(set(slacks)) == 2


def test_opensta_holds_the_spef_caps_grounded_at_1x(stage):
    # OpenSTA's wire C of each net equals the SPEF's ground + coupling total (checked in run_pair);
    # here: that total includes the coupling caps, i.e. Cm counted once, at 1x, as ground
    for method, res in stage["sta"].items():
        for (an, net), (sta_c, spef_c) in res["net_caps"].items():
            assert math.isclose(sta_c, spef_c, rel_tol=1e-4)
    d = verilog.design()
    pair_dir = paths.build_dir() / "sta" / "two_wire"
    sp = spef.read(next(pair_dir.glob(f"{d.top}_setup_*.spef")).read_text())
    v = sp.nets[d.victim]
    coup = sum(x for _, _, x in v.coupling)
    assert coup > 0 and math.isclose(v.total, sum(v.ground.values()) + coup, rel_tol=1e-9)


@pytest.mark.builds("format.sdf_read")
def test_sdf_written_and_read_back_gives_the_same_paths(stage):
    for method, res in list(stage["sta"].items()) + list(stage["sta_kit"].items()):
        for key, rep in res["reports"].items():
            back = res["sdf_reports"][key]
            assert math.isclose(back.data_path, rep.data_path, rel_tol=0, abs_tol=2e-6), (method, key)


def test_held_aggressor_lets_the_victim_run_faster_than_grounded(stage):
    # the quiet aggressor is held by its driver only: it follows the victim a little, so the victim
    # sees less than 1x Cm; with Cm's far side grounded the path is slower (Cm reaches the aggressor)
    for k, (sta_d, spice_grounded) in stage["aggressor_grounded"].items():
        held = stage["items"][k][1]
        assert spice_grounded > held, k


@pytest.mark.builds("accuracy.paths")
def test_a_swapped_edge_would_fail_the_gate(stage):
    items = stage["items"]
    swapped = {}
    for k, (s, _) in items.items():
        other = k.rsplit(".", 1)[0] + (".fall" if k.endswith(".rise") else ".rise")
        swapped[k] = (s, items[other][1])
    assert not sta.path_gate(swapped).passed


def test_sta_path_delay_against_coupled_ngspice(stage):
    """Accuracy gate accuracy.paths: worst |STA - ngspice| / ngspice at most path_worst_rel."""
    v = stage["verdict"]
    rec = figures.load()["accuracy.paths"]
    assert rec["gate"] is True and rec["value"] == v.value
    assert v.passed, v.text() + " " + repr(v.detail)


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


def test_magic_gives_no_corner_geometry():
    for geom in ("delay", "race"):
        with pytest.raises(sta.StaError):
            sta.wire_values("magic", geom)
    with pytest.raises(sta.StaError):
        sta.wire_values("three_conductor", "delay")
    assert {(m, an) for m, an, _, _ in sta.NOT_RUN} == {("magic", "setup"), ("magic", "hold")}
