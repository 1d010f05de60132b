"""The SPEF writer and reader: totals, units from the header, coupling caps in both nets, garbled input;
the composition rule from a method's line caps (unequal inputs, absent terms left out)."""
import dataclasses
import math

import pytest

from ribboncap.inputs import geometry, liberty_io
from ribboncap.timing import spef, verilog

N = 10


@pytest.fixture(scope="module")
def design():
    return verilog.design()


@pytest.fixture(scope="module")
def header():
    return liberty_io.kit_header("slow")


@dataclasses.dataclass(frozen=True)
class _Geom:
    r_ohm_per_um: float


def _line_caps(cg_v=30.0, cg_a=45.0, cg_b=47.0, av=80.0, vb=10.0, ab=5.0, r=0.44):
    """A line_caps result with unequal values on every term (so a term in the wrong place shows)."""
    return {"cg_af_um": {"A": cg_a, "V": cg_v, "B": cg_b}, "cm_af_um": {"A-V": av, "V-B": vb, "A-B": ab},
            "geometry": _Geom(r), "note": "synthetic"}


def _wires(design, cg=40.0, cm=80.0, cga=55.0, r=0.44, length=200.0):
    """Ladders whose victim ground is cg, coupling cm, aggressor ground cga (aF/um): Cg V = cg - 10
    with Cm V-B = 10, Cg A = cga - 5 with Cm A-B = 5."""
    return spef.spine_wires(design, spef.compose(_line_caps(cg - 10.0, cga - 5.0, 47.0, cm, 10.0, 5.0, r)), length)


def test_ladder_weights_sum_to_one_and_pi_ends():
    for n in (1, 2, 10):
        w = spef.ladder_weights(n)
        assert len(w) == n + 1
        assert math.isclose(sum(w), 1.0)
        assert w[0] == w[-1] == 0.5 / n
    with pytest.raises(spef.SpefError):
        spef.ladder_weights(0)


def test_round_trip_totals(design, header):
    wires, coups = _wires(design)
    text = spef.write(design.top, wires, coups, N, header)
    sp = spef.read(text)
    spef.check_ladders(sp, wires, coups, N)
    # the values written out: 200 um x aF/um, in the header's pF
    v = sp.nets[design.victim]
    a = sp.nets[design.agg_out]
    assert math.isclose(sum(v.ground.values()) * sp.units["C"], 40.0 * 200 * 1e-18, rel_tol=1e-9)
    assert math.isclose(sum(a.ground.values()) * sp.units["C"], 55.0 * 200 * 1e-18, rel_tol=1e-9)
    assert math.isclose(v.total * sp.units["C"], (40.0 + 80.0) * 200 * 1e-18, rel_tol=1e-9)
    assert math.isclose(a.total * sp.units["C"], (55.0 + 80.0) * 200 * 1e-18, rel_tol=1e-9)
    assert math.isclose(sum(x for _, _, x in v.res) * sp.units["R"], 0.44 * 200, rel_tol=1e-9)
    assert len(v.res) == N and len(v.ground) == N + 1 and len(v.coupling) == N + 1


def test_each_coupling_cap_in_both_nets(design, header):
    wires, coups = _wires(design)
    sp = spef.read(spef.write(design.top, wires, coups, N, header))
    pv = {frozenset((a, b)): x for a, b, x in sp.nets[design.victim].coupling}
    pa = {frozenset((a, b)): x for a, b, x in sp.nets[design.agg_out].coupling}
    assert pv == pa and len(pv) == N + 1


def _without_couplings(text: str, net: str) -> str:
    """The SPEF with the coupling lines of one net's *CAP section removed."""
    out, section, in_net = [], None, False
    for line in text.splitlines():
        tok = line.split()
        if tok[:1] == ["*D_NET"]:
            in_net = tok[1] == net
        if tok[:1] and tok[0].startswith("*"):
            section = tok[0]
        if in_net and section == "*CAP" and len(tok) == 4:
            continue
        out.append(line)
    return "\n".join(out)


def test_coupling_in_one_net_only_fails(design, header):
    wires, coups = _wires(design)
    text = spef.write(design.top, wires, coups, N, header)
    garbled = _without_couplings(text, design.agg_out)
    # fix the aggressor's total so that only the one-sidedness is wrong
    old = f"*D_NET {design.agg_out} {(55.0 + 80.0) * 200 * 1e-18 / header.cap_f:.9g}"
    assert old in garbled
    garbled = garbled.replace(old, f"*D_NET {design.agg_out} {55.0 * 200 * 1e-18 / header.cap_f:.9g}")
    with pytest.raises(spef.SpefError, match="coupling"):
        spef.read(garbled)
    # and without the total fixed, the *D_NET total no longer matches its *CAP lines
    with pytest.raises(spef.SpefError):
        spef.read(_without_couplings(text, design.agg_out))


def test_units_follow_the_header(design, header):
    wires, coups = _wires(design)
    h2 = dataclasses.replace(header, cap_f=1e-15, time_s=1e-12, resistance_ohm=1.0)
    t1 = spef.write(design.top, wires, coups, N, header)
    t2 = spef.write(design.top, wires, coups, N, h2)
    assert "*C_UNIT 1 PF" in t1 and "*T_UNIT 1 NS" in t1 and "*R_UNIT 1 KOHM" in t1
    assert "*C_UNIT 1 FF" in t2 and "*T_UNIT 1 PS" in t2 and "*R_UNIT 1 OHM" in t2
    s1, s2 = spef.read(t1), spef.read(t2)
    v1, v2 = s1.nets[design.victim], s2.nets[design.victim]
    assert math.isclose(v2.total, 1000 * v1.total, rel_tol=1e-9)
    assert math.isclose(v1.total * s1.units["C"], v2.total * s2.units["C"], rel_tol=1e-9)
    spef.check_ladders(s2, wires, coups, N)


def test_check_ladders_catches_changed_values(design, header):
    wires, coups = _wires(design)
    sp = spef.read(spef.write(design.top, wires, coups, N, header))
    for other in (_wires(design, cg=44.0), _wires(design, cm=88.0), _wires(design, r=0.5), _wires(design, cga=40.0)):
        with pytest.raises(spef.SpefError):
            spef.check_ladders(sp, other[0], other[1], N)
    with pytest.raises(spef.SpefError):
        spef.check_ladders(sp, wires, coups, N + 1)


def test_empty_spef_fails():
    for text in ("", "   \n", "*SPEF \"IEEE 1481-1998\"\n"):
        with pytest.raises(spef.SpefError):
            spef.read(text)


def _drop_cap_section(text: str, net: str) -> str:
    a = text.index(f"*D_NET {net} ")
    c = text.index("*CAP", a)
    r = text.index("*RES", a)
    return text[:c] + text[r:]


def test_missing_cap_section_fails(design, header):
    wires, coups = _wires(design)
    text = spef.write(design.top, wires, coups, N, header)
    for net in (design.victim, design.agg_out):
        with pytest.raises(spef.SpefError):
            spef.read(_drop_cap_section(text, net))


def test_truncated_and_garbled_spef_fail(design, header):
    wires, coups = _wires(design)
    text = spef.write(design.top, wires, coups, N, header)
    with pytest.raises(spef.SpefError):
        spef.read(text[: len(text) // 2])                       # cut inside a net
    with pytest.raises(spef.SpefError):
        spef.read(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"))
    with pytest.raises(spef.SpefError):
        spef.read(text.replace("*C_UNIT 1 PF\n", ""))
    bad = text.replace(f"1 {design.drv_v}:{design.drv_out} ", f"1 {design.drv_v}:{design.drv_out} x", 1)
    with pytest.raises(spef.SpefError):
        spef.read(bad)


def test_writer_refuses_bad_input(design, header):
    wires, coups = _wires(design)
    with pytest.raises(spef.SpefError):
        spef.write(design.top, [], [], N, header)
    with pytest.raises(spef.SpefError):
        spef.write(design.top, wires, [spef.Coupling(design.victim, "nonet", 1e-15)], N, header)
    with pytest.raises(spef.SpefError):
        spef.write(design.top, [dataclasses.replace(wires[0], cg_f=math.nan), wires[1]], coups, N, header)
    with pytest.raises(spef.SpefError):
        spef.write(design.top, [dataclasses.replace(wires[0], r_ohm=-1.0), wires[1]], coups, N, header)


# ------------------------------------------------------------------ the composition rule

def test_compose_puts_each_term_where_the_rule_says():
    v = spef.compose(_line_caps())
    assert v.cg_victim == 30.0 + 10.0             # Cg V + Cm V-B
    assert v.cm == 80.0                           # Cm A-V
    assert v.cg_agg == 45.0 + 5.0                 # Cg A + Cm A-B
    assert v.cg_clock == 30.0 + 80.0 + 10.0       # Cg V + Cm A-V + Cm V-B
    assert v.r_ohm_um == 0.44
    assert not v.absent
    # line B's own C to ground enters no net of the design
    assert spef.compose(_line_caps(cg_b=1000.0)) == dataclasses.replace(v)
    # OpenSTA's wire C (coupling grounded at 1x)
    assert v.wire_c_af_um("victim") == 120.0 and v.wire_c_af_um("aggressor") == 130.0
    assert v.wire_c_af_um("clock") == 120.0
    with pytest.raises(spef.SpefError):
        v.wire_c_af_um("q1")


@pytest.mark.parametrize("a,b", [("A", "V"), ("V", "A")])
def test_compose_swapped_lines_differ(a, b):
    """Unequal Cg of A and V, in both orders: the victim takes V's, the aggressor A's."""
    lc = _line_caps()
    lc["cg_af_um"][a], lc["cg_af_um"][b] = 30.0, 45.0
    v = spef.compose(lc)
    assert v.cg_victim == lc["cg_af_um"]["V"] + 10.0 and v.cg_agg == lc["cg_af_um"]["A"] + 5.0


def test_absent_terms_are_left_out_and_named():
    lc = _line_caps(ab=None, vb=None)
    v = spef.compose(lc)
    assert v.cg_victim == 30.0 and v.cg_agg == 45.0 and v.cg_clock == 110.0
    assert set(v.absent) == {"Cm A-B", "Cm V-B"}
    assert any("left out" in n and "Cm A-B" in n and "Cm V-B" in n for n in v.notes())
    # no coupling at all (single_wire): no coupling cap is written, not a zero one
    v0 = spef.compose(_line_caps(av=None, vb=None, ab=None))
    assert v0.cm is None and v0.cg_clock == 30.0
    d = verilog.design()
    wires, coups = spef.spine_wires(d, v0, 200.0)
    assert coups == []
    text = spef.write(d.top, wires, coups, N, liberty_io.kit_header("slow"), notes=v0.notes())
    sp = spef.read(text)
    assert all(not n.coupling for n in sp.nets.values())
    assert "// victim-aggressor coupling = none" in text
    spef.check_ladders(sp, wires, coups, N)


def test_compose_refuses_garbled_line_caps():
    for bad in ({"cg_af_um": {"A": 1.0, "V": 1.0, "B": 1.0}},                    # no cm, no geometry
                dict(_line_caps(), cg_af_um={"A": 1.0, "V": None, "B": 1.0}),   # Cg V not given
                dict(_line_caps(), cg_af_um={"A": None, "V": 1.0, "B": 1.0}),   # Cg A not given
                dict(_line_caps(), cm_af_um={"A-V": 1.0, "V-B": 1.0}),           # A-B key missing
                _line_caps(av=-1.0), _line_caps(cg_v=math.nan), _line_caps(vb="12"),
                _line_caps(r=math.inf), None):
        with pytest.raises(spef.SpefError):
            spef.compose(bad)


def test_clock_wire_ladder_runs_from_the_clock_driver_to_ff2_clk(design, header):
    g = geometry.corner("Metal2", "nominal", 1)
    v = spef.compose(dict(_line_caps(), geometry=g))
    wires, coups = spef.spine_wires(design, v, 200.0)
    clk = {w.net: w for w in wires}[design.clk_w]
    assert clk.driver == f"{design.drv_clk}:{design.clk_drv_out}" and clk.load == f"{design.ff2}:{design.flop_clk}"
    assert math.isclose(clk.cg_f, 120.0 * 200 * 1e-18, rel_tol=1e-12)
    assert math.isclose(clk.r_ohm, g.r_ohm_per_um * 200, rel_tol=1e-12)
    assert all(design.clk_w not in (c.net_a, c.net_b) for c in coups)
    sp = spef.read(spef.write(design.top, wires, coups, N, header, notes=v.notes()))
    spef.check_ladders(sp, wires, coups, N)
    assert not sp.nets[design.clk_w].coupling


def test_spine_wires_refuses_a_bad_length(design):
    with pytest.raises(spef.SpefError):
        spef.spine_wires(design, spef.compose(_line_caps()), -1.0)


def test_magic_spef_says_second_neighbour_coupling_is_left_out(design, header):
    """The SPEF made from Magic's line caps (the spine's family at the STA spacing, Magic's drawn structure):
    Magic reports no A-B coupling, so the aggressor's ground is Cg A alone, and the SPEF's header notes say
    that Cm A-B is left out (not written as 0)."""
    from ribboncap.inputs import config
    from ribboncap.layouts import structures as st
    from ribboncap.methods import capcompare
    sp_cfg = config.spine()
    lc = capcompare.line_caps("magic", st.Family(sp_cfg["layer"], sp_cfg["surrounding"]), "nominal",
                              int(config.study()["sta"]["spacing_multiple"]), float(sp_cfg["length_um"]))
    assert lc["cm_af_um"]["A-B"] is None and lc["cg_af_um"]["A"] > 0
    v = spef.compose(lc)
    assert v.cg_agg == lc["cg_af_um"]["A"] and "Cm A-B" in v.absent
    wires, coups = spef.spine_wires(design, v, float(sp_cfg["length_um"]))
    text = spef.write(design.top, wires, coups, N, header, notes=v.notes())
    notes = [ln for ln in text.splitlines() if ln.startswith("//")]
    assert "// aggressor ground C = Cg A" in notes
    assert "// not given by the method, so left out (not written as 0): Cm A-B" in notes
    sp = spef.read(text)
    agg = sp.nets[design.agg_out]
    assert math.isclose(sum(agg.ground.values()) * sp.units["C"],
                        lc["cg_af_um"]["A"] * 1e-18 * float(sp_cfg["length_um"]), rel_tol=1e-6)
