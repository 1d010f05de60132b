"""The SPEF writer and reader: totals, units from the header, coupling caps in both nets, garbled input."""
import dataclasses
import math

import pytest

from ribboncap.inputs import liberty_io
from ribboncap.timing import spef, verilog

N = 10


@pytest.fixture(scope="module")
def design():
    return verilog.design()


@pytest.fixture(scope="module")
def header():
    return liberty_io.kit_header("slow")


def _wires(design, cg=40.0, cm=80.0, cga=55.0, r=0.44, length=200.0):
    return spef.spine_wires(design, r, cg, cm, length, cg_agg_af_um=cga)


def test_ladder_weights_sum_to_one_and_pi_ends():
    for n in (1, 2, 10):
        w = spef.ladder_weights(n)
        assert len(w) == n + 1
        assert math.isclose(sum(w), 1.0)
        assert w[0] == w[-1] == 0.5 / n
    with pytest.raises(spef.SpefError):
        spef.ladder_weights(0)


@pytest.mark.builds("spef.two_wire")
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


@pytest.mark.builds("spef.two_wire")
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
