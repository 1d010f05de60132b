"""Characterisation decks and runs at every PVT corner: the grid is the kit's delay-table index read
at run time, thresholds from the kit header, input ramps equal to the index, settled outputs, tables
physically ordered (in load and across corners), garbled or truncated runs raise."""
import math
import re

import pytest

from ribboncap.liberty import characterise as ch
from ribboncap.liberty import deck_text, delay_tables, recipes
from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, liberty_io, paths

PVTS = ch.corners()


def test_corners_are_the_config_pvts():
    assert PVTS == list(config.study()["pvt"])
    assert set(PVTS) == {"typ", "slow", "fast"}


def _index(body: str, key: str):
    m = re.search(key + r'\s*\(\s*"([^"]*)"', body)
    return [float(x) for x in m.group(1).split(",")] if m else None


def _kit_index(pvt: str, cell: str) -> tuple[list[float], list[float]]:
    """The index of the first cell_rise table of a cell in the kit Liberty's text, read by regular
    expressions (a second reading, independent of liberty-parser): the table's own index where it
    gives one, the grid template's where it does not; in s and F."""
    text = kit.liberty_path(pvt).read_text()
    name = config.study()["characterisation"]["grid_template"]
    m = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", text, re.S)
    assert m, name
    tpl = m.group(1)
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.M).end()
    m = re.search(rf"cell_rise\s*\(\s*{name}\s*\)\s*\{{(.*?)values", text[start:], re.S)
    body = m.group(1)
    i1 = _index(body, "index_1") or _index(tpl, "index_1")
    i2 = _index(body, "index_2") or _index(tpl, "index_2")
    h = liberty_io.kit_header(pvt)
    return [x * h.time_s for x in i1], [x * h.cap_f for x in i2]


@pytest.mark.parametrize("pvt", PVTS)
def test_grid_is_the_kit_index_refined(pvt):
    """Every kit point is a point of ours; each kit interval is cut into the fewest geometric steps, at least
    index_subdivisions, of ratio at most max_step_ratio on its axis."""
    n_min, ratios = ch.grid_rule()
    for cell in ch.cells(pvt):
        ks, kl = ch.kit_grid(pvt, cell)
        k1, k2 = _kit_index(pvt, cell)
        assert ks == pytest.approx(k1, rel=1e-12) and kl == pytest.approx(k2, rel=1e-12), cell
        assert len(ks) == 7 and len(kl) == 7
        for ours, kits, r in zip(ch.grid(pvt, cell), (ks, kl), ratios):
            at = [min(range(len(ours)), key=lambda i: abs(ours[i] - k)) for k in kits]
            assert [ours[i] for i in at] == pytest.approx(kits, rel=1e-12)   # every kit point is a point of ours
            for a in range(len(kits) - 1):                                    # geometric steps inside each interval
                n = at[a + 1] - at[a]
                step = (kits[a + 1] / kits[a]) ** (1 / n)
                assert n >= n_min and step <= r * (1 + 1e-12)
                assert n == n_min or (kits[a + 1] / kits[a]) ** (1 / (n - 1)) > r   # the fewest such steps
                got = [ours[at[a] + k + 1] / ours[at[a] + k] for k in range(n)]
                assert got == pytest.approx([step] * n, rel=1e-12)
    # the kit's buf_4 tables give their own load index (larger than the template's)
    assert ch.grid(pvt, "sg13g2_buf_4")[1][-1] > ch.grid(pvt, "sg13g2_inv_1")[1][-1]


def test_refine_by_hand():
    """Unequal intervals: each cut into n geometric steps; n = 1 keeps the index."""
    assert ch.refine([1.0, 4.0, 5.0], 2) == pytest.approx([1.0, 2.0, 4.0, math.sqrt(20.0), 5.0])
    assert ch.refine([1.0, 8.0], 3) == pytest.approx([1.0, 2.0, 4.0, 8.0])
    assert ch.refine([1.0, 4.0, 5.0], 1) == [1.0, 4.0, 5.0]
    with pytest.raises(ch.CharError):
        ch.refine([1.0, 4.0], 0)
    with pytest.raises(ch.CharError):
        ch.refine([4.0, 1.0], 2)


def test_refine_to_ratio_cuts_each_interval_into_the_fewest_steps():
    """An interval of ratio 8 with steps of at most 2: three; of at most 1.9: four; an interval already at most the
    ratio keeps the least count; an interval of exactly r ** k is cut into k (not k + 1)."""
    assert ch.pieces(1.0, 8.0, 1, 2.0) == 3 and ch.pieces(1.0, 8.0, 1, 1.9) == 4
    assert ch.pieces(1.0, 1.5, 2, 1.7) == 2 and ch.pieces(1.0, 1.7 ** 3, 1, 1.7) == 3
    assert ch.refine_to_ratio([1.0, 8.0, 10.0], 1, 2.0) == pytest.approx([1.0, 2.0, 4.0, 8.0, 10.0])
    assert ch.refine_to_ratio([1.0, 8.0, 10.0], 2, 2.0) == pytest.approx([1.0, 2.0, 4.0, 8.0, math.sqrt(80.0), 10.0])
    for bad in ((1.0, 8.0, 0, 2.0), (1.0, 8.0, 1, 1.0)):
        with pytest.raises(ch.CharError):
            ch.pieces(*bad)


def _lib_with_template(body: str):
    text = ('library (t) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n'
            f"  lu_table_template (T7) {{\n{body}\n  }}\n}}\n")
    return liberty_io.parse_text(text)


GOOD = ('    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n'
        '    index_1 ("0.01, 0.1, 1");\n    index_2 ("0.002, 0.02, 0.2");')


def _lib_with_cell(tables: str):
    text = ('library (t) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n'
            f"  lu_table_template (T7) {{\n{GOOD}\n  }}\n"
            f"  cell (c) {{\n    pin (Y) {{\n      timing () {{\n{tables}\n      }}\n    }}\n  }}\n}}\n")
    return liberty_io.parse_text(text)


def _tab(name, i2=None, tpl="T7"):
    idx = f'index_2 ("{i2}");' if i2 else ""
    return f'{name} ({tpl}) {{ {idx} values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }}'


def test_cell_index_own_or_template():
    h = liberty_io.kit_header("typ")
    s, c = ch.kit_cell_index(_lib_with_cell(_tab("cell_rise") + _tab("cell_fall")), "c", "T7", h)
    assert c == pytest.approx([0.002 * h.cap_f, 0.02 * h.cap_f, 0.2 * h.cap_f])
    lib = _lib_with_cell(_tab("cell_rise", "0.008, 0.08, 0.8") + _tab("cell_fall", "0.008, 0.08, 0.8"))
    s, c = ch.kit_cell_index(lib, "c", "T7", h)
    assert c == pytest.approx([0.008 * h.cap_f, 0.08 * h.cap_f, 0.8 * h.cap_f])
    assert s == pytest.approx([0.01 * h.time_s, 0.1 * h.time_s, 1 * h.time_s])
    # two tables of one cell on different indexes, or on another template, raise
    with pytest.raises(ch.CharError):
        ch.kit_cell_index(_lib_with_cell(_tab("cell_rise", "0.008, 0.08, 0.8") + _tab("cell_fall")), "c", "T7", h)
    with pytest.raises(ch.CharError):
        ch.kit_cell_index(_lib_with_cell(_tab("cell_rise", tpl="T8")), "c", "T7", h)
    with pytest.raises(ch.CharError):
        ch.kit_cell_index(_lib_with_cell(""), "c", "T7", h)


def test_grid_from_template_by_hand():
    h = liberty_io.kit_header("typ")
    slews, loads = ch.grid_from(_lib_with_template(GOOD), "T7", h)
    assert slews == pytest.approx([0.01 * h.time_s, 0.1 * h.time_s, 1 * h.time_s])
    assert loads == pytest.approx([0.002 * h.cap_f, 0.02 * h.cap_f, 0.2 * h.cap_f])


@pytest.mark.parametrize("garble", ["name", "swapped_variables", "decreasing", "one_point", "no_index"])
def test_garbled_grid_template_fails(garble):
    h = liberty_io.kit_header("typ")
    body, name = GOOD, "T7"
    if garble == "name":
        name = "NO_SUCH_TEMPLATE"
    elif garble == "swapped_variables":
        body = body.replace("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance") \
                   .replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition")
    elif garble == "decreasing":
        body = body.replace('"0.01, 0.1, 1"', '"0.1, 0.01, 1"')
    elif garble == "one_point":
        body = body.replace('"0.002, 0.02, 0.2"', '"0.002"')
    else:
        body = "\n".join(ln for ln in body.splitlines() if "index_2" not in ln)
    with pytest.raises(ch.CharError):
        ch.grid_from(_lib_with_template(body), name, h)


def test_gate_points_from_the_index_by_hand():
    """On an index whose intervals all differ: the first and last cells' geometric midpoints."""
    s, c = [1.0, 2.0, 8.0, 9.0], [10.0, 40.0, 50.0, 200.0]
    mids = ch.cell_midpoints(s, c)
    assert ch.gate_cells(s, c) == [(0, 0), (2, 2)]
    assert mids[(0, 0)] == pytest.approx((math.sqrt(2.0), 20.0))
    assert mids[(2, 2)] == pytest.approx((math.sqrt(72.0), 100.0))
    assert mids[(1, 2)] == pytest.approx((4.0, 100.0))          # index_1 runs first, index_2 second
    assert len(mids) == 9


@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_buf_4"])
def test_direct_points_of_the_corner(pvt, cell):
    slews, loads = ch.grid(pvt, cell)
    first, last = ch.direct_points(pvt, cell)
    assert first == pytest.approx((math.sqrt(slews[0] * slews[1]), math.sqrt(loads[0] * loads[1])))
    assert last == pytest.approx((math.sqrt(slews[-2] * slews[-1]), math.sqrt(loads[-2] * loads[-1])))
    assert slews[0] < first[0] < slews[1] and loads[0] < first[1] < loads[1]
    assert slews[-2] < last[0] < slews[-1] and loads[-2] < last[1] < loads[-1]


def test_midpoint_cells_are_every_cell_but_the_gate():
    s, c = [1.0, 2.0, 4.0, 8.0, 16.0], [1.0, 3.0, 9.0, 27.0]
    cells_ = ch.midpoint_cells(s, c)
    assert len(cells_) == 4 * 3 - 2 and len(set(cells_)) == len(cells_)
    assert not set(cells_) & set(ch.gate_cells(s, c))
    assert set(cells_) | set(ch.gate_cells(s, c)) == set(ch.cell_midpoints(s, c))


@pytest.mark.parametrize("pvt", [pytest.param(p, marks=pytest.mark.builds(f"pvt.{p}")) for p in PVTS])
def test_decks_are_filled_and_use_the_corner(pvt):
    h = ch.header(pvt)
    vdd = ch._vdd(pvt)
    p = config.pvt(pvt)
    for cell in ch.cells(pvt):
        slews, loads = ch.grid(pvt, cell)
        for rel in ch.arcs(cell):
            deck = ch.deck(cell, pvt, slews[1], [loads[1], loads[2]], related=rel, settle_s=1e-9)
            assert "${" not in deck and "$" not in deck.replace("$PDK", "")
            assert kit.mos_lib_line(pvt) in deck
            assert f".temp {float(p['temp_c']):g}" in deck and f"VDD vdd 0 {vdd:g}" in deck
            # one instance per load
            assert len(re.findall(r"^X\d+ ", deck, re.M)) == 2
            # delay triggers at the header's input threshold, targets at its output threshold: per load, both
            # edges of a combinational arc or of each flop output from CLK, one edge per output from RESET_B
            delays = re.findall(r"^\.meas tran (?:delay_\w+|\w*cell_\w+) trig v\(\w+\) val=(\S+) (rise|fall)=\d "
                                r"targ v\(\w+\) val=(\S+) (rise|fall)=1$", deck, re.M)
            n_out = 1 if cell in ch.COMB else len(ch.outputs(ch.FFS[cell]))
            edges = 1 if (cell in ch.FFS and rel == ch.FFS[cell].rst) else 2
            assert len(delays) >= 2 * n_out * edges
            for vin, ein, vout, eout in delays:
                assert float(vin) == pytest.approx((h.input_rise if ein == "rise" else h.input_fall) * vdd)
                assert float(vout) == pytest.approx((h.output_rise if eout == "rise" else h.output_fall) * vdd)


def test_ramp_full_from_thresholds_and_derate():
    import dataclasses
    h = liberty_io.kit_header("typ")
    h2 = dataclasses.replace(h, slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.3,
                             slew_upper_fall=0.7, slew_derate=0.5)
    assert ch.ramp_full(80e-12, "rise", h2) == pytest.approx(80e-12 * 0.5 / 0.8)
    assert ch.ramp_full(80e-12, "fall", h2) == pytest.approx(80e-12 * 0.5 / 0.4)
    lo, hi = h.slew_lower_rise, h.slew_upper_rise
    assert ch.ramp_full(1e-10, "rise", h) == pytest.approx(1e-10 * h.slew_derate / (hi - lo))


@pytest.mark.parametrize("pvt", PVTS)
def test_measured_input_transition_equals_index(pvt):
    """A real run at the largest index: the measured input transition equals it (checked by parse),
    and the outputs settled (levels checked by parse)."""
    s, c = ch.grid(pvt, "sg13g2_inv_1")[0][-1], ch.grid(pvt, "sg13g2_inv_1")[1][0]
    d = ch.deck("sg13g2_inv_1", pvt, s, [c])
    meas = ngspice.run_deck(d, paths.build_dir() / "char" / pvt / "test_slew", "inv")
    h = ch.header(pvt)
    assert meas["slew_in_rise"] == pytest.approx(s * h.slew_derate, rel=1e-3)
    assert meas["slew_in_fall"] == pytest.approx(s * h.slew_derate, rel=1e-3)
    assert ch.parse("sg13g2_inv_1", pvt, meas, s, "A", 0)
    # the same measures against another index fail
    with pytest.raises(ch.CharError):
        ch.parse("sg13g2_inv_1", pvt, meas, s * 1.01, "A", 0)
    with pytest.raises(ch.CharError):
        ch.parse("sg13g2_inv_1", pvt, meas, s * 0.99, "A", 0)


def _inv_meas(pvt, **kw):
    s = ch.grid(pvt, "sg13g2_inv_1")[0][0]
    v = ch._vdd(pvt)
    m = {"slew_in_rise": s, "slew_in_fall": s, "delay_a_0": 1e-11, "tran_a_0": 2e-11,
         "delay_b_0": 1.2e-11, "tran_b_0": 2e-11, "level_a_0": 0.0, "level_b_0": v}
    m.update(kw)
    return m, s


def test_non_positive_measure_raises():
    m, s = _inv_meas("typ")
    assert ch.parse("sg13g2_inv_1", "typ", m, s, "A", 0)
    m, s = _inv_meas("typ", delay_b_0=-1e-12)
    with pytest.raises(ch.CharError):
        ch.parse("sg13g2_inv_1", "typ", m, s, "A", 0)


@pytest.mark.parametrize("which", ["level_a_0", "level_b_0"])
def test_unsettled_output_raises(which):
    """An output not within SETTLE_BAND of its rail before the next event (or at the end) fails."""
    v = ch._vdd("typ")
    rail = 0.0 if which == "level_a_0" else v        # inv_1: low after the input rises, high at the end
    inside = rail + (1 if rail == 0 else -1) * 0.9 * ch.SETTLE_BAND * v
    outside = rail + (1 if rail == 0 else -1) * 1.1 * ch.SETTLE_BAND * v
    m, s = _inv_meas("typ", **{which: inside})
    ch.parse("sg13g2_inv_1", "typ", m, s, "A", 0)
    m, s = _inv_meas("typ", **{which: outside})
    with pytest.raises(ch.CharError):
        ch.parse("sg13g2_inv_1", "typ", m, s, "A", 0)


def test_settle_time_rule(monkeypatch):
    """Linear in the load between the two probe loads, times SETTLE_FACTOR; unequal probes in both orders."""
    for probes in (((1e-15, 1e-9), (3e-13, 4e-9)), ((1e-15, 4e-9), (3e-13, 1e-9))):
        monkeypatch.setattr(delay_tables, "settle_probe", lambda cell, pvt, rel, p=probes: p)
        (c0, s0), (c1, s1) = probes
        assert ch.settle_time("sg13g2_inv_1", "typ", "A", c0) == pytest.approx(ch.SETTLE_FACTOR * s0)
        assert ch.settle_time("sg13g2_inv_1", "typ", "A", c1) == pytest.approx(ch.SETTLE_FACTOR * s1)
        mid = (c0 + c1) / 2
        assert ch.settle_time("sg13g2_inv_1", "typ", "A", mid) == pytest.approx(ch.SETTLE_FACTOR * (s0 + s1) / 2)


@pytest.mark.parametrize("pvt", PVTS)
def test_settle_probe_runs(pvt):
    for cell in ch.cells(pvt):
        for rel in ch.arcs(cell):
            (c0, s0), (c1, s1) = ch.settle_probe(cell, pvt, rel)
            assert c0 < c1 and 0 < s0 < ch.PROBE_WAIT_S and 0 < s1 < ch.PROBE_WAIT_S
            assert s1 > s0, (cell, rel)        # a larger load settles later


def test_truncated_deck_and_output_raise():
    pvt = "typ"
    slews, loads = ch.grid(pvt, "sg13g2_inv_1")
    d = ch.deck("sg13g2_inv_1", pvt, slews[0], [loads[0]])
    # deck cut before its .meas lines and .end
    cut = d[: d.index(".meas")]
    with pytest.raises(ngspice.NgspiceError):
        meas = ngspice.run_deck(cut, paths.build_dir() / "char" / pvt / "test_trunc", "cut")
        ch.parse("sg13g2_inv_1", pvt, meas, slews[0], "A", 0)
    # a real log cut before its measurement section
    run = paths.build_dir() / "char" / pvt / "test_trunc_log"
    ngspice.run_deck(d, run, "full")
    log = (run / "full.log").read_text()
    names = ngspice.meas_names(d)
    assert ngspice.parse_measures(log, names)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(log[: log.index("Measurements for")], names)
    # a log missing its last measure line
    lines = [ln for ln in log.splitlines() if not ln.strip().startswith("level_b_0")]
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures("\n".join(lines), names)


@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.builds("liberty.sg13g2_inv_1", "liberty.sg13g2_buf_4", "ci.sample")
def test_tables_grow_with_load_and_are_positive(pvt):
    """Every delay and transition grows with the load at every input transition."""
    tabs = ch.tables(pvt)
    assert set(tabs) == set(ch.cells(pvt))
    for cell, per in tabs.items():
        slews, loads = ch.grid(pvt, cell)
        # combinational: 4 tables per arc; flip-flop: 4 per output from CLK, 2 per output from RESET_B
        # (sg13g2_dfrbpq_1 has Q only)
        assert len(per) == (4 * len(ch.arcs(cell)) if cell in ch.COMB else 6 * len(ch.outputs(ch.FFS[cell])))
        for key, t in per.items():
            assert t.index_1 == slews and t.index_2 == loads
            for row in t.values:
                assert all(v > 0 for v in row), (cell, key)
                assert all(b > a for a, b in zip(row, row[1:])), (cell, key, row)


def test_corners_are_ordered_slow_typ_fast():
    """At every grid point of every delay table: slow > typ > fast (a corner's MOS section, supply or
    temperature swapped with another's changes this order)."""
    tabs = {p: ch.tables(p) for p in ("slow", "typ", "fast")}
    n = 0
    common = set(tabs["slow"]) & set(tabs["typ"]) & set(tabs["fast"])   # CI's sample: the cells of every corner
    for cell, per in tabs["typ"].items():
        if cell not in common:
            continue
        for key, t in per.items():
            if not key[2].startswith("cell_"):
                continue
            for i in range(len(t.index_1)):
                for j in range(len(t.index_2)):
                    s, ty, f = (tabs[p][cell][key].values[i][j] for p in ("slow", "typ", "fast"))
                    assert s > ty > f, (cell, key, i, j, s, ty, f)
                    n += 1
    assert n > 0


@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.builds("liberty.sg13g2_inv_1", "liberty.sg13g2_buf_4")
def test_pin_caps_all_pins_positive(pvt):
    caps = ch.pin_caps(pvt)
    want = {(c, p) for c in ch.cells(pvt) for p in ch.input_pins(c)}
    assert set(caps) == want
    assert ("sg13g2_dfrbp_1", "D") in caps and ("sg13g2_dfrbp_1", "CLK") in caps
    assert ("sg13g2_dfrbp_1", "RESET_B") in caps
    for k, (cr, cf) in caps.items():
        assert 0.1e-15 < cr < 50e-15 and 0.1e-15 < cf < 50e-15, k


def test_qcap_sign_and_garbled():
    v = ch._vdd("typ")
    assert ch.parse_qcap({"q_rise": -2e-15 * v, "q_fall": 3e-15 * v}, v) == pytest.approx((2e-15, 3e-15))
    with pytest.raises(ch.CharError):
        ch.parse_qcap({"q_rise": 2e-15 * v, "q_fall": 3e-15 * v}, v)
    with pytest.raises(KeyError):
        ch.parse_qcap({"q_rise": -2e-15 * v}, v)


def test_unknown_cell_corner_and_template_fail(monkeypatch):
    base = dict(ch.settings())
    monkeypatch.setattr(recipes, "settings", lambda: dict(base, cells=["sg13g2_nocell_1"],
                                                     samples={"ci": {"cells": {"typ": ["sg13g2_nocell_1"]}}}))
    with pytest.raises(kit.KitError):
        ch.cells("typ")
    # a sample that names a cell [characterisation].cells lacks
    monkeypatch.setattr(recipes, "settings", lambda: dict(base, samples={"ci": {"cells": {"typ": ["sg13g2_nocell_1"]}}}))
    with pytest.raises(ch.CharError):
        ch.cells("typ")
    monkeypatch.setattr(recipes, "settings", lambda: base)
    with pytest.raises(ch.CharError):
        ch.liberty_file("nocorner")
    lib = liberty_io.parse_file(kit.liberty_path("typ"))
    with pytest.raises(ch.CharError):
        ch.grid_from(lib, "NO_SUCH_TEMPLATE", liberty_io.kit_header("typ"))
    with pytest.raises(ch.CharError):
        ch.kit_cell_index(lib, "sg13g2_inv_1", "NO_SUCH_TEMPLATE", liberty_io.kit_header("typ"))
    with pytest.raises(ch.CharError):
        ch.kit_cell_index(lib, "sg13g2_nocell_1", ch.settings()["grid_template"], liberty_io.kit_header("typ"))
    with pytest.raises(ch.CharError):
        ch.check_index("x", [0.2e-9, 0.1e-9, 0.3e-9])


def test_missing_template_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(deck_text, "TEMPLATES", tmp_path)
    with pytest.raises(ch.CharError):
        ch.deck("sg13g2_inv_1", "typ", 1e-10, [1e-14], settle_s=1e-9)


@pytest.mark.parametrize("pvt", PVTS)
def test_corner_resolved_once_from_the_config_and_kit(pvt):
    """A config [pvt] name resolves to one Corner per process: the MOS section and its .lib line, supply,
    temperature and the kit Liberty header of that corner; a Corner resolves to itself."""
    from ribboncap.liberty import corner
    c = corner.resolve(pvt)
    assert corner.resolve(pvt) is c and corner.resolve(c) is c
    p = config.pvt(pvt)
    assert (c.name, c.mos_section, c.vdd, c.temp_c) == (pvt, p["mos"], float(p["vdd_v"]), float(p["temp_c"]))
    assert c.mos_lib == kit.mos_lib_line(pvt) and c.header == liberty_io.kit_header(pvt)
    assert ch.header(pvt) is c.header and ch._vdd(pvt) == c.vdd and c.slew_derate == c.header.slew_derate


def test_optional_blocks_kept_or_dropped():
    """A template's optional block (`*[if NAME]` ... `*[end NAME]`) is kept or dropped as asked, its marker lines
    dropped either way; a block nobody asks about, a nested or an unclosed one raises."""
    text = "a ${x}\n*[if qn]\nq ${x}\n*[end qn]\nb\n"
    assert deck_text.select_blocks(text, {"qn": True}) == "a ${x}\nq ${x}\nb\n"
    assert deck_text.select_blocks(text, {"qn": False}) == "a ${x}\nb\n"
    for bad, blocks in ((text, {}), ("*[if a]\n*[if b]\n*[end b]\n*[end a]\n", {"a": 1, "b": 1}),
                        ("*[if a]\nx\n", {"a": True}), ("*[end a]\n", {"a": True})):
        with pytest.raises(ch.CharError):
            deck_text.select_blocks(bad, blocks)
    # the flop's load block: Q_N's lines only where the cell has Q_N
    slews, loads = ch.grid("typ", "sg13g2_dfrbp_1")
    for cell, has_qn in (("sg13g2_dfrbp_1", True), ("sg13g2_dfrbpq_1", False)):
        for rel in ("CLK", "RESET_B"):
            d = ch.deck(cell, "typ", slews[0], [loads[0]], rel, settle_s=1e-9)
            assert ("CLQN0 qn0 0" in d) is has_qn and "*[" not in d


def test_grouped_loads_equal_separate_decks():
    """Loads grouped in one deck (one instance each) give the values of one deck per load."""
    pvt = "typ"
    slews, loads = ch.grid(pvt, "sg13g2_inv_1")
    s, cs = slews[2], [loads[0], loads[-1]]
    run = paths.build_dir() / "char" / pvt / "test_group"
    grouped = ngspice.run_deck(ch.deck("sg13g2_inv_1", pvt, s, cs), run, "group")
    for k, c in enumerate(cs):
        one = ngspice.run_deck(ch.deck("sg13g2_inv_1", pvt, s, [c]), run, f"one{k}")
        a = ch.parse("sg13g2_inv_1", pvt, grouped, s, "A", k)
        b = ch.parse("sg13g2_inv_1", pvt, one, s, "A", 0)
        for key in a:
            assert a[key] == pytest.approx(b[key], rel=2e-3, abs=0.2e-12), (key, c)
