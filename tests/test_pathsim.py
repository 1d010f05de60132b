"""The coupled ngspice path deck: same ladders as the SPEF, PVT from the configuration, thresholds and
ramps from the kit header; broken measurements fail. (The runs themselves are in test_sta.)"""
import dataclasses
import math
import re

import pytest

import spinewires

from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, liberty_io
from ribboncap.timing import pathsim, spef, verilog

N = 10


@pytest.fixture(scope="module")
def design():
    return verilog.design()


def _wires(design):
    return spinewires.wires(design)


def _pwl(deck: str, source: str) -> list[tuple[float, float]]:
    m = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", deck, re.MULTILINE)
    v = [float(x) for x in m.group(1).split()]
    return list(zip(v[0::2], v[1::2]))


def _crossings(pts, level, rising=True):
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


@pytest.mark.parametrize("pvt", ["slow", "fast"])
def test_deck_pvt_and_cells(design, pvt):
    h = liberty_io.kit_header(pvt)
    deck = pathsim.deck(design, *_wires(design), N, pvt, h, "t")
    p = config.pvt(pvt)
    assert kit.mos_lib_line(pvt) in deck
    assert f".temp {float(p['temp_c']):g}" in deck
    assert re.search(rf"^Vvdd vdd 0 {float(p['vdd_v']):g}$", deck, re.MULTILINE)
    for cell in design.cells():
        assert re.search(rf"^X\S+ .* {cell}$", deck, re.MULTILINE), cell
    # instance pin order is the kit's: ff2's D pin is the victim ladder's far end, its CLK pin the clock
    # wire's; ff1's CLK is the clock source; the clock driver's input the clock source, its output the
    # clock wire's near end
    ff2 = next(l for l in deck.splitlines() if l.startswith(f"X{design.ff2} "))
    pins = kit.subckt_pins(design.flop)
    assert ff2.split()[1 + pins.index(design.flop_d)] == f"{design.victim}_{N}"
    assert ff2.split()[1 + pins.index(design.flop_clk)] == f"{design.clk_w}_{N}"
    ff1 = next(l for l in deck.splitlines() if l.startswith(f"X{design.ff1} "))
    assert ff1.split()[1 + pins.index(design.flop_clk)] == design.clock_port
    drv = next(l for l in deck.splitlines() if l.startswith(f"X{design.drv_clk} "))
    dp = kit.subckt_pins(design.clk_driver)
    assert drv.split()[1 + dp.index(design.clk_drv_in)] == design.clock_port
    assert drv.split()[1 + dp.index(design.clk_drv_out)] == f"{design.clk_w}_0"
    assert drv.split()[-1] == design.clk_driver


def test_deck_ladders_equal_the_spef(design):
    wires, coups = _wires(design)
    deck = pathsim.deck(design, wires, coups, N, "slow", liberty_io.kit_header("slow"), "t")
    tot = {"R": {}, "Cg": {}, "Cm": 0.0}
    for line in deck.splitlines():
        tok = line.split()
        if re.match(r"^R(victim|agg_out|clk_w)\d", line):
            tot["R"][tok[0].rstrip("0123456789")] = tot["R"].get(tok[0].rstrip("0123456789"), 0) + float(tok[3])
        elif line.startswith("Cg"):
            tot["Cg"][tok[0].rstrip("0123456789")] = tot["Cg"].get(tok[0].rstrip("0123456789"), 0) + float(tok[3])
        elif line.startswith("Cm"):
            tot["Cm"] += float(tok[3])
    w = {x.net: x for x in wires}
    for net in (design.victim, design.agg_out, design.clk_w):
        assert math.isclose(tot["R"][f"R{net}"], w[net].r_ohm, rel_tol=1e-6)
        assert math.isclose(tot["Cg"][f"Cg{net}"], w[net].cg_f, rel_tol=1e-6)
    assert math.isclose(tot["Cm"], coups[0].cm_f, rel_tol=1e-6)
    # unequal Cg of victim, aggressor and clock wire stay where they belong
    cg = [tot["Cg"][f"Cg{n}"] for n in (design.victim, design.agg_out, design.clk_w)]
    assert len({round(x, 24) for x in cg}) == 3
    assert math.isclose(tot["Cg"][f"Cg{design.clk_w}"], 120.0 * 200e-18, rel_tol=1e-6)


def test_thresholds_and_ramps_from_the_header(design):
    h = liberty_io.kit_header("slow")
    vdd = float(config.pvt("slow")["vdd_v"])
    for frac, lo, hi in ((h.input_rise, h.slew_lower_rise, h.slew_upper_rise), (0.4, 0.1, 0.9)):
        hh = dataclasses.replace(h, input_rise=frac, input_fall=frac, slew_lower_rise=lo, slew_upper_rise=hi,
                                 slew_lower_fall=lo, slew_upper_fall=hi)
        deck = pathsim.deck(design, *_wires(design), N, "slow", hh, "t")
        assert f"TRIG v({design.clock_port}) VAL={frac * vdd:.6g} RISE=1" in deck
        # the capture clock latency: from the clock source to ff2/CLK (the clock wire's far end), rising
        for m in ("clk_edge2", "clk_edge3"):
            assert re.search(rf"^\.meas tran {m} TRIG v\({design.clock_port}\) VAL={frac * vdd:.6g} RISE=1 .* "
                             rf"TARG v\({design.clk_w}_{N}\) VAL={frac * vdd:.6g} RISE=1 ", deck, re.MULTILINE), m
        clk = _pwl(deck, "Vclk")
        slew = float(config.study()["sdc"]["input_transition_ns"]) * 1e-9
        # each rising clock edge: slew between the header's thresholds equals the SDC input transition
        t_lo = _crossings(clk, lo * vdd)
        t_hi = _crossings(clk, hi * vdd)
        assert len(t_lo) == 3
        for a, b in zip(t_lo, t_hi):
            assert math.isclose((b - a) * hh.slew_derate, slew, rel_tol=1e-4)
        # and the clock crosses the input threshold at the edge times, one period apart
        t_th = _crossings(clk, frac * vdd)
        period = float(config.study()["sdc"]["clock_period_ns"]) * 1e-9
        first = float(config.study()["sta"]["path_first_edge_ns"]) * 1e-9
        for k, t in enumerate(t_th):
            assert math.isclose(t, first + k * period, rel_tol=1e-4)


def test_aggressor_modes(design):
    h = liberty_io.kit_header("slow")
    held = pathsim.deck(design, *_wires(design), N, "slow", h, "t")
    gnd = pathsim.deck(design, *_wires(design), N, "slow", h, "t", aggressor="grounded")
    assert re.search(rf"^X{design.drv_a} .* {design.agg_driver}$", held, re.MULTILINE)
    assert not re.search(rf"^X{design.drv_a} ", gnd, re.MULTILINE)
    assert f"Vagnd {design.agg_out}_0 0 0" in gnd
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, *_wires(design), N, "slow", h, "t", aggressor="switching")


def test_deck_refuses_ladders_not_of_the_design(design):
    wires, coups = _wires(design)
    wrong = [dataclasses.replace(wires[0], load="ff1:D"), wires[1]]
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, wrong, coups, N, "slow", liberty_io.kit_header("slow"), "t")
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, wires[:1], [], N, "slow", liberty_io.kit_header("slow"), "t")
    by = {w.net: w for w in wires}
    no_clock = [by[design.victim], by[design.agg_out]]
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, no_clock, coups, N, "slow", liberty_io.kit_header("slow"), "t")
    clk_to_ff1 = no_clock + [dataclasses.replace(by[design.clk_w], load=f"{design.ff1}:{design.flop_clk}")]
    with pytest.raises(pathsim.PathError):
        pathsim.deck(design, clk_to_ff1, coups, N, "slow", liberty_io.kit_header("slow"), "t")


def test_broken_measurements_fail():
    h = liberty_io.kit_header("slow")
    good = {"path_rise": 4e-10, "path_fall": 3.9e-10, "clkq_rise": 3e-10, "clkq_fall": 2.8e-10,
            "clk_edge2": 1.8e-10, "clk_edge3": 1.81e-10}
    out = pathsim.delays_from_measures(good, h)
    assert math.isclose(out["path_rise"], 4e-10 / h.time_s)
    for k in good:
        with pytest.raises(pathsim.PathError):
            pathsim.delays_from_measures({x: v for x, v in good.items() if x != k}, h)
        for bad in (0.0, -1e-10, math.nan):
            with pytest.raises(pathsim.PathError):
                pathsim.delays_from_measures(dict(good, **{k: bad}), h)


def test_truncated_ngspice_output_fails(design):
    deck = pathsim.deck(design, *_wires(design), N, "slow", liberty_io.kit_header("slow"), "t")
    names = ngspice.meas_names(deck)
    assert sorted(names) == sorted(pathsim.MEASURES)
    full = ("Measurements for Transient Analysis\n\npath_rise = 4.4e-10 targ= 3.4e-09 trig= 3e-09\n"
            "path_fall = 3.9e-10 targ=1 trig=1\nclkq_rise = 3.0e-10 targ=1 trig=1\nclkq_fall = 2.7e-10 targ=1 trig=1\n"
            "clk_edge2 = 1.8e-10 targ=1 trig=1\nclk_edge3 = 1.8e-10 targ=1 trig=1\n")
    assert set(ngspice.parse_measures(full, names)) == set(names)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(full[: full.index("clkq_rise")], names)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(full.replace("path_fall = 3.9e-10", "path_fall = failed"), names)
