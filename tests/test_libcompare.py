"""The Liberty's comparisons at every PVT corner: with the kit's tables at the kit's own grid points
(median gate), with direct ngspice at the gate's off-grid points (worst gate) and at every other grid-cell
midpoint (a gate too), with the response decks (edges, senses, types, functions, ff group)."""
import re

import pytest
from liberty.parser import LibertyParserError

from ribboncap.liberty import characterise as ch
from ribboncap.acceptance import figures, gates
from ribboncap.inputs import config, liberty_io
from ribboncap.liberty import libcompare as lc

PS = 1e-12
CMD = "pytest tests/test_libcompare.py"
PVTS = ch.corners()


# ----------------------------------------------------------------------------- gates on the real data
@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.builds("liberty.sg13g2_inv_1", "liberty.sg13g2_buf_4", "accuracy.header")
def test_kit_median_gate_passes(pvt):
    """The written Liberty's header matched with the kit's (libcompare.kit_items raises otherwise, see
    test_written_header_that_differs_from_the_kit_raises), then its tables against the kit's."""
    v = lc.kit_verdict(pvt)
    figures.record(f"accuracy.lib_kit_median.{pvt}", v, CMD, gate=True)
    assert v.passed, v.text()
    assert v.limit == config.accuracy("lib_kit_median_rel_plain")
    # one verdict per written table, each over every kit grid point
    assert len(v.detail) == len(lc.expected_tables(pvt))
    items = lc.kit_items(pvt)
    for key, its in items.items():
        s, c = ch.kit_grid(pvt, key[0])
        assert len(its) == len(s) * len(c), key


@pytest.mark.parametrize("garble", [('time_unit : "1ns";', 'time_unit : "1ps";'),
                                    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;"),
                                    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;"),
                                    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")])
def test_written_header_that_differs_from_the_kit_raises(garble, tmp_path):
    """The header match kit_items makes before comparing any table: the typ Liberty as written passes it; a copy
    with one unit, threshold or derate changed raises, naming the header."""
    path = ch.liberty_file("typ")
    text = path.read_text()
    assert garble[0] in text, garble[0]
    lc.kit_items("typ", path)
    bad = tmp_path / "garbled.lib"
    bad.write_text(text.replace(garble[0], garble[1], 1))
    with pytest.raises(lc.CompareError, match="header"):
        lc.kit_items("typ", bad)


@pytest.mark.parametrize("pvt", [pytest.param(p, marks=pytest.mark.builds(f"pvt.{p}")) for p in PVTS])
@pytest.mark.builds("liberty.sg13g2_inv_1", "liberty.sg13g2_buf_4", "accuracy.lib_direct_worst")
def test_direct_gate_passes(pvt):
    v = lc.direct_verdict(pvt)
    figures.record(f"accuracy.lib_direct_worst.{pvt}", v, CMD, gate=True)
    # every table of every arc, at both points
    assert len(v.detail) == 2 * len(lc.expected_tables(pvt))
    for cell in ch.cells(pvt):
        slews, loads = ch.grid(pvt, cell)
        pts = ch.direct_points(pvt, cell)
        assert any(s < slews[1] and c < loads[1] for s, c in pts)
        assert any(slews[-2] < s < slews[-1] and loads[-2] < c < loads[-1] for s, c in pts)
    assert v.passed, v.text()


@pytest.mark.parametrize("pvt", PVTS)
def test_direct_midpoint_gate_passes(pvt):
    """Every other grid-cell midpoint of every table, where no table value was characterised: an accuracy gate,
    recorded as one."""
    v = lc.midpoint_verdict(pvt)
    figures.record(f"accuracy.lib_direct_midpoints.{pvt}", v, CMD, gate=True)
    n_items = 0
    for cell in ch.cells(pvt):
        slews, loads = ch.grid(pvt, cell)
        pts = ch.midpoint_points(pvt, cell)
        assert len(pts) == (len(slews) - 1) * (len(loads) - 1) - 2
        assert not set(pts) & set(ch.direct_points(pvt, cell))
        n_items += len(pts) * sum(1 for k in lc.expected_tables(pvt) if k[0] == cell)
    assert len(v.detail) == n_items
    assert v.value > 0
    assert v.passed, v.text()


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_midpoint_gate_catches_one_grid_value_moved(sign):
    """The typ Liberty's sg13g2_inv_1 cell_rise with one interior grid value moved by 6 allowances (up, then down):
    the midpoint gate on the same runs fails, its worst item at one of the four grid cells around that value, and
    the rest of the midpoints pass as written."""
    pvt, key = "typ", ("sg13g2_inv_1", "Y", "A", "cell_rise")
    lib, tabs = lc._ours(ch.liberty_file(pvt), pvt)
    h = liberty_io.read_header(lib)
    runs = lc.direct_runs(pvt, "midpoints")
    assert lc.direct_gate("as written", lc.direct_items_from(tabs, runs, h.time_s, h.cap_f)).passed
    i1, i2, vals = tabs[key]
    a, b = len(i1) // 2, len(i2) // 2
    moved = [list(r) for r in vals]
    moved[a][b] += sign * 6 * max(0.05 * vals[a][b], 2e-12 / h.time_s)
    v = lc.direct_gate("moved", lc.direct_items_from({**tabs, key: (i1, i2, moved)}, runs, h.time_s, h.cap_f))
    assert not v.passed, v.text()
    cell_, point = v.worst_item.split("@")
    assert cell_ == "sg13g2_inv_1/A->Y/cell_rise"
    x, y = (float(t) for t in point.split(","))
    assert i1[a - 1] < x < i1[a + 1] and i2[b - 1] < y < i2[b + 1], (v.worst_item, i1[a], i2[b])
    others = {k: m for k, m in v.detail.items() if not k.startswith("sg13g2_inv_1/A->Y/cell_rise@")}
    assert others and lc.direct_gate("others", {k: m[:2] for k, m in others.items()}).passed


@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.builds("liberty.sg13g2_inv_1", "liberty.sg13g2_buf_4")
def test_edges_and_responses_agree(pvt):
    v = lc.edge_verdict(pvt)
    figures.record(f"check.lib_edges.{pvt}", v, CMD, gate=True)
    assert v.passed, v.text()
    assert lc.check_responses(pvt) == []


def test_swapped_corner_is_caught():
    """The slow Liberty's tables against the fast kit tables (a corner swapped) miss the kit gate, and the reverse,
    over the cells CI's sample holds at both corners (sg13g2_dfrbp_2 is in it at slow and not at fast)."""
    both = sorted(set(ch.cells("slow")) & set(ch.cells("fast")))
    for ours_pvt, kit_pvt in (("slow", "fast"), ("fast", "slow")):
        _, ours = lc._ours(ch.liberty_file(ours_pvt), ours_pvt)
        ours = {k: v for k, v in ours.items() if k[0] in both}
        v = lc.kit_verdict_from(lc.kit_items_from(ours, lc._kit_tables(both, kit_pvt)))
        assert not v.passed, v.text()


def test_kit_items_value_by_value_and_index_checked():
    """kit_items_from pairs values at the same grid point (no interpolation); a table whose corners
    all differ, transposed in the kit, is caught; an index that differs raises."""
    i1, i2 = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    ours = {("c", "Y", "A", "cell_rise"): (i1, i2, [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 12.0]])}
    kit_same = {("c", "Y", "A", "cell_rise"): (list(i1), list(i2), [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 12.0]])}
    items = lc.kit_items_from(ours, kit_same)
    assert items[("c", "Y", "A", "cell_rise")]["2,50"] == (8.0, 8.0)
    assert items[("c", "Y", "A", "cell_rise")]["4,20"] == (6.0, 6.0)
    assert lc.kit_verdict_from(items).value == 0.0
    kit_t = {("c", "Y", "A", "cell_rise"): (list(i1), list(i2), [[1.0, 3.0, 5.0], [2.0, 7.0, 6.0], [4.0, 8.0, 12.0]])}
    assert lc.kit_verdict_from(lc.kit_items_from(ours, kit_t)).value > 0.1
    for k1, k2 in (([1.0, 2.0, 4.5], i2), (i1, [10.0, 20.0]), (i2, i1)):
        with pytest.raises(lc.CompareError):
            lc.kit_items_from(ours, {("c", "Y", "A", "cell_rise"): (k1, k2, kit_same[("c", "Y", "A", "cell_rise")][2])})
    with pytest.raises(lc.CompareError):
        lc.kit_items_from(ours, {})


def test_kit_items_at_the_kit_points_of_a_finer_index():
    """Our index holds the kit's points and more (a refined transition axis): the kit's values are
    paired with ours at the kit's points only; a kit point that is not ours raises."""
    i1, i2 = [1.0, 1.5, 2.0, 3.0, 4.0], [10.0, 20.0, 50.0]
    vals = [[1.0, 2.0, 4.0], [9.0, 9.5, 9.9], [3.0, 7.0, 8.0], [9.1, 9.2, 9.3], [5.0, 6.0, 12.0]]
    ours = {("c", "Y", "A", "cell_rise"): (i1, i2, vals)}
    kit = {("c", "Y", "A", "cell_rise"): ([1.0, 2.0, 4.0], [10.0, 50.0], [[1.5, 4.0], [3.0, 8.5], [5.0, 12.0]])}
    items = lc.kit_items_from(ours, kit)[("c", "Y", "A", "cell_rise")]
    assert items == {"1,10": (1.0, 1.5), "1,50": (4.0, 4.0), "2,10": (3.0, 3.0), "2,50": (8.0, 8.5),
                     "4,10": (5.0, 5.0), "4,50": (12.0, 12.0)}
    with pytest.raises(lc.CompareError):
        lc.kit_items_from(ours, {("c", "Y", "A", "cell_rise"): ([1.0, 2.5, 4.0], [10.0, 50.0], kit[("c", "Y", "A", "cell_rise")][2])})


# ----------------------------------------------------------------------------- synthetic kit gate
def _median_items(errs, ref=100.0):
    return {f"p{k}": (ref * (1 + e), ref) for k, e in enumerate(errs)}


@pytest.mark.parametrize("sign", [1, -1])
def test_kit_gate_limit_each_side(sign):
    rel = config.accuracy("lib_kit_median_rel_plain")
    good = {("c", "Y", "A", "cell_rise"): _median_items([0.01, -0.02, 0.03])}
    just_in = {**good, ("c", "Y", "A", "cell_fall"): _median_items([sign * (rel - 1e-4)] * 3 + [0.0] * 2)}
    just_out = {**good, ("c", "Y", "A", "cell_fall"): _median_items([sign * (rel + 1e-4)] * 3 + [0.0] * 2)}
    assert lc.kit_verdict_from(just_in).passed
    v = lc.kit_verdict_from(just_out)
    assert not v.passed
    assert v.worst_item == "c/Y/A/cell_fall"
    assert v.value == pytest.approx(rel + 1e-4)


def test_kit_gate_one_table_fails_rest_pass_both_orders():
    rel = config.accuracy("lib_kit_median_rel_plain")
    a = (("c", "Y", "A", "cell_rise"), _median_items([0.01, 0.02, 0.0]))
    b = (("c", "Y", "A", "rise_transition"), _median_items([2 * rel, 2 * rel, 0.0]))
    for order in ([a, b], [b, a]):
        v = lc.kit_verdict_from(dict(order))
        assert not v.passed and v.worst_item == "c/Y/A/rise_transition"


def test_worst_verdict_both_orders():
    lo = gates.Verdict("lo", "k", True, 0.1, 1.0, "x")
    hi = gates.Verdict("hi", "k", True, 0.7, 1.0, "y")
    assert lc.worst_verdict([lo, hi]).name == "hi"
    assert lc.worst_verdict([hi, lo]).name == "hi"
    with pytest.raises(lc.CompareError):
        lc.worst_verdict([])


# ----------------------------------------------------------------------------- synthetic direct gate
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.builds("accuracy.lib_direct_worst")
def test_direct_gate_relative_term(sign):
    rel = config.accuracy("lib_direct_worst_rel")
    ref = 200 * PS          # rel * ref = 10 ps > 2 ps
    ok = {"other": (100 * PS, 100.5 * PS)}
    assert lc.direct_gate("t", dict(ok, x=(ref * (1 + sign * (rel - 1e-4)), ref))).passed
    v = lc.direct_gate("t", dict(ok, x=(ref * (1 + sign * (rel + 1e-4)), ref)))
    assert not v.passed and v.worst_item == "x"


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.builds("accuracy.lib_direct_worst")
def test_direct_gate_absolute_term(sign):
    ab = config.accuracy("lib_direct_worst_abs_ps") * PS
    ref = 20 * PS           # rel * ref = 1 ps < 2 ps
    ok = {"other": (100 * PS, 100.5 * PS)}
    assert lc.direct_gate("t", dict(ok, x=(ref + sign * (ab - 0.01 * PS), ref))).passed
    v = lc.direct_gate("t", dict(ok, x=(ref + sign * (ab + 0.01 * PS), ref)))
    assert not v.passed and v.worst_item == "x"


def test_direct_items_interpolate_the_written_table():
    """direct_items_from reads the table at the point (off the grid in both axes, last interval)."""
    tabs = {("c", "Y", "A", "cell_rise"): ([1.0, 2.0, 4.0], [10.0, 20.0, 50.0],
                                           [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 12.0]])}
    runs = {"c": {(3.5 * 1e-9, 26.0 * 1e-12): {("Y", "A", "cell_rise"): 7.2e-9}}}
    items = lc.direct_items_from(tabs, runs, 1e-9, 1e-12)
    (m, r), = items.values()
    assert m == pytest.approx(7.2e-9) and r == 7.2e-9
    runs = {"c": {(3.5e-9, 26e-12): {("Y", "A", "cell_fall"): 7.2e-9}}}
    with pytest.raises(lc.CompareError):
        lc.direct_items_from(tabs, runs, 1e-9, 1e-12)


@pytest.mark.builds("accuracy.lib_direct_worst")
def test_direct_points_rules():
    s, c = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    lc.check_points([(1.5, 15.0), (3.0, 30.0)], s, c)
    lc.check_gate_points([(1.5, 15.0), (3.0, 30.0)], s, c)
    with pytest.raises(lc.CompareError):
        lc.check_points([(2.0, 15.0), (3.0, 30.0)], s, c)        # on a grid line
    with pytest.raises(lc.CompareError):
        lc.check_points([(1.5, 15.0), (5.0, 30.0)], s, c)        # outside
    with pytest.raises(lc.CompareError):
        lc.check_points([], s, c)
    with pytest.raises(lc.CompareError):
        lc.check_gate_points([(1.5, 15.0), (3.0, 15.0)], s, c)   # none in the last interval of both axes
    with pytest.raises(lc.CompareError):
        lc.check_gate_points([(3.0, 15.0), (3.0, 30.0)], s, c)   # none in the first interval of both axes


# ----------------------------------------------------------------------------- garbled input
def _drop_group(text: str, cell: str, group: str) -> str:
    """The Liberty text with the first `group (...) {...}` of a cell removed."""
    start = text.index(f"cell ({cell})")
    g = text.index(f"{group} (", start)
    depth, k = 0, text.index("{", g)
    while True:
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                break
        k += 1
    return text[:g] + text[k + 1:]


@pytest.mark.parametrize("pvt", PVTS)
def test_liberty_missing_a_table_fails(tmp_path, pvt):
    text = ch.liberty_file(pvt).read_text()
    bad = tmp_path / "missing.lib"
    bad.write_text(_drop_group(text, "sg13g2_inv_1", "cell_fall"))
    with pytest.raises(lc.CompareError):
        lc.kit_items(pvt, bad)
    with pytest.raises(lc.CompareError):
        lc.direct_verdict(pvt, bad)
    with pytest.raises(lc.CompareError):
        lc.edge_verdict(pvt, bad)


@pytest.mark.parametrize("pvt", PVTS)
def test_liberty_missing_a_cell_fails(tmp_path, pvt):
    text = ch.liberty_file(pvt).read_text()
    bad = tmp_path / "nocell.lib"
    bad.write_text(text.replace("cell (sg13g2_buf_4)", "cell (sg13g2_buf_8)"))
    with pytest.raises(lc.CompareError):
        lc.kit_items(pvt, bad)


@pytest.mark.parametrize("pvt", PVTS)
def test_truncated_liberty_fails(tmp_path, pvt):
    text = ch.liberty_file(pvt).read_text()
    bad = tmp_path / "trunc.lib"
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(LibertyParserError):
        lc.kit_items(pvt, bad)


@pytest.mark.parametrize("pvt", PVTS)
def test_kit_missing_a_table_fails(monkeypatch, pvt):
    real = lc._kit_tables

    def fewer(cells, p):
        t = dict(real(cells, p))
        t.pop(("sg13g2_dfrbp_1", "Q", "CLK", "fall_transition"))
        return t
    monkeypatch.setattr(lc, "_kit_tables", fewer)
    with pytest.raises(lc.CompareError):
        lc.kit_items(pvt)


@pytest.mark.parametrize("pvt", PVTS)
def test_header_mismatch_fails(tmp_path, pvt):
    text = ch.liberty_file(pvt).read_text()
    for old, new in (("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;"),
                     (f"nom_temperature : {ch.header(pvt).nom_temperature:g};", "nom_temperature : 0.5;")):
        assert old in text
        bad = tmp_path / "hdr.lib"
        bad.write_text(text.replace(old, new))
        with pytest.raises(lc.CompareError):
            lc.kit_items(pvt, bad)


def test_other_corner_liberty_fails_the_header_check():
    """The typ Liberty read as the slow corner's: its header (nom_voltage, nom_temperature) is not the kit's slow one."""
    with pytest.raises(lc.CompareError):
        lc.kit_items("slow", ch.liberty_file("typ"))


# ----------------------------------------------------------------------------- entry types
@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.parametrize("old,new", [
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;"),      # first arc: inv_1
    ("timing_type : rising_edge;", "timing_type : falling_edge;"),
    ('function : "!A";', 'function : "A";'),
    ('clear : "!RESET_B";', 'clear : "RESET_B";'),
    ('next_state : "D";', 'next_state : "!D";'),
    ('function : "!(A&B)";', 'function : "!(A|B)";'),
    ('function : "IQ";', 'function : "IQN";'),
    ("timing_type : clear;", "timing_type : preset;"),
    ("timing_sense : positive_unate;\n        timing_type : clear;", "timing_sense : negative_unate;\n        timing_type : clear;"),
])
def test_wrong_entry_type_is_caught(tmp_path, old, new, pvt):
    text = ch.liberty_file(pvt).read_text()
    assert old in text
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(old, new, 1))
    assert lc.check_responses(pvt, bad) != []


@pytest.mark.parametrize("pvt", PVTS)
def test_swapped_sense_in_the_response_is_caught(pvt):
    import copy
    resp = copy.deepcopy(lc.response_runs(pvt))
    resp["sg13g2_buf_4"]["senses"]["A"] = "negative_unate"
    assert any("sg13g2_buf_4" in b for b in lc.check_responses(pvt, responses=resp))
    resp = copy.deepcopy(lc.response_runs(pvt))
    resp["sg13g2_dfrbp_1"]["timing_type"] = "unknown"
    assert any("sg13g2_dfrbp_1" in b for b in lc.check_responses(pvt, responses=resp))


def _levels(seq):
    return [dict(zip(("d", "clk", "rst", "q", "qn"), r)) for r in seq]


def test_ff_arc_type_from_sequences():
    # a rising-edge flip-flop with clear, as the response deck steps it
    good = _levels([(0, 0, 0, 0, 1), (0, 0, 1, 0, 1), (1, 0, 1, 0, 1), (1, 1, 1, 1, 0), (0, 1, 1, 1, 0),
                    (0, 0, 1, 1, 0), (0, 1, 1, 0, 1), (1, 1, 1, 0, 1), (1, 0, 1, 0, 1), (1, 1, 1, 1, 0),
                    (1, 1, 0, 0, 1)])
    r = lc.ff_arc_type(good)
    assert r == {"timing_type": "rising_edge", "next_state": "D", "clear": "!RESET_B", "q_n_is_not_q": True}
    # a latch transparent while CLK is high: Q follows D with CLK high
    latch = [dict(x) for x in good]
    latch[4]["q"], latch[4]["qn"] = 0, 1
    latch[5]["q"], latch[5]["qn"] = 0, 1
    assert lc.ff_arc_type(latch)["timing_type"] != "rising_edge"
    # a falling-edge flip-flop: Q moves when CLK falls
    falling = [dict(x) for x in good]
    falling[3]["q"], falling[3]["qn"] = 0, 1
    falling[4]["q"], falling[4]["qn"] = 0, 1
    falling[5]["q"], falling[5]["qn"] = 0, 1
    assert lc.ff_arc_type(falling)["timing_type"] != "rising_edge"
    # no clear: RESET_B low leaves Q high
    noclear = [dict(x) for x in good]
    noclear[10]["q"], noclear[10]["qn"] = 1, 0
    assert lc.ff_arc_type(noclear)["clear"] is None


def test_comb_sense_from_levels():
    v = 1.2
    m = lambda i, o: {**{f"in_{k}": x * v for k, x in enumerate(i)}, **{f"out_{k}": x * v for k, x in enumerate(o)}}
    assert lc.comb_sense(m((0, 1, 0), (1, 0, 1)), v) == "negative_unate"
    assert lc.comb_sense(m((0, 1, 0), (0, 1, 0)), v) == "positive_unate"
    assert lc.comb_sense(m((0, 1, 0), (1, 1, 1)), v) == "constant_1"
    with pytest.raises(lc.CompareError):
        lc.comb_sense(m((0, 1, 0), (1, 0.5, 1)), v)          # output between rails
    with pytest.raises(lc.CompareError):
        lc.comb_sense(m((0, 0, 0), (1, 1, 1)), v)            # input never rose


# ----------------------------------------------------------------------------- swapped edges, factor 2
@pytest.mark.parametrize("pvt", PVTS)
def test_swapped_rise_fall_is_caught_on_every_arc(pvt):
    """For every arc, swapping cell_rise with cell_fall (and rise_transition with fall_transition)
    in the Liberty's values makes the edge check fail wherever the simulated rise and fall differ by more
    than twice the allowance; where they differ by less than the allowance a swap cannot be seen, and
    those pairs are named here (sg13g2_dfrbpq_1's CLK->Q delays are one such pair at typ)."""
    items = lc.edge_items(pvt)
    arcs = {k.rsplit("/", 1)[0] for k in items}
    # the clear/preset arcs carry one edge each (a table on the wrong edge is a missing table, above)
    two_edge = sorted(a for a in arcs if f"{a}/cell_rise" in items and f"{a}/cell_fall" in items)
    one_edge = {a for a in arcs if "RESET_B->" in a}
    assert one_edge and len(two_edge) == len(arcs) - len(one_edge)
    rel = config.accuracy("lib_direct_worst_rel")
    ab = config.accuracy("lib_direct_worst_abs_ps") * 1e-12
    unseen, caught = [], []
    for arc in two_edge:
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            ra, rb = items[f"{arc}/{a}"][1], items[f"{arc}/{b}"][1]
            allow = max(rel * min(abs(ra), abs(rb)), ab)
            sw = dict(items)
            sw[f"{arc}/{a}"] = (items[f"{arc}/{b}"][0], items[f"{arc}/{a}"][1])
            sw[f"{arc}/{b}"] = (items[f"{arc}/{a}"][0], items[f"{arc}/{b}"][1])
            v = lc.direct_gate("swap", sw)
            if abs(ra - rb) > 2 * max(rel * max(abs(ra), abs(rb)), ab):
                assert not v.passed, (arc, a, b)
                assert v.worst_item.startswith(arc)
                caught.append((arc, a))
            elif abs(ra - rb) < allow:
                unseen.append((arc, a))
            elif v.passed:                   # between the two: the check may or may not see it
                unseen.append((arc, a))
            else:
                caught.append((arc, a))
    assert caught and len(caught) > len(unseen), (caught, unseen)
    print(f"{pvt}: rise/fall swap that the edge check cannot see (rise and fall within the allowance): {unseen}")


@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_is_caught(factor, pvt):
    for items in (lc.edge_items(pvt), lc.direct_items_from(*_direct_inputs(pvt))):
        for k in items:
            one = dict(items)
            one[k] = (items[k][0] * factor, items[k][1])
            assert not lc.direct_gate("x2", one).passed, k


# ----------------------------------------------------------------------------- latest edge before an output edge
def _tran(**kw):
    base = {"t_out_rise_lo": 0.0, "t_out_rise_hi": 0.0, "t_out_fall_hi": 0.0, "t_out_fall_lo": 0.0}
    base.update(kw)
    return base


def test_comb_edges_take_the_latest_input_edge_both_orders():
    ns = 1e-9
    # input rises at 1 ns, falls at 5 ns; output falls at 1.2 ns, rises at 5.3 ns
    e = lc._comb_edges(_tran(t_in_rise=1 * ns, t_in_fall=5 * ns, t_out_fall=1.2 * ns, t_out_rise=5.3 * ns), 1.0)
    assert e["cell_fall"] == pytest.approx(0.2 * ns) and e["cell_rise"] == pytest.approx(0.3 * ns)
    # input falls first: the output rise follows the fall, the output fall follows the rise
    e = lc._comb_edges(_tran(t_in_rise=5 * ns, t_in_fall=1 * ns, t_out_rise=1.3 * ns, t_out_fall=5.2 * ns), 1.0)
    assert e["cell_rise"] == pytest.approx(0.3 * ns) and e["cell_fall"] == pytest.approx(0.2 * ns)
    with pytest.raises(lc.CompareError):
        lc._comb_edges(_tran(t_in_rise=5 * ns, t_in_fall=6 * ns, t_out_rise=1.3 * ns, t_out_fall=5.2 * ns), 1.0)


def test_ff_edges_take_the_latest_clock_edge():
    ns = 1e-9
    m = {"t_clk_rise1": 1 * ns, "t_clk_rise2": 5 * ns, "t_rst_fall": 9 * ns,
         "t_q_rise": 1.2 * ns, "t_q_fall": 5.3 * ns, "t_qn_fall": 1.25 * ns, "t_qn_rise": 5.35 * ns,
         "t_q_fall2": 9.4 * ns, "t_qn_rise2": 9.45 * ns}
    for k in ("q_rise", "q_fall", "qn_rise", "qn_fall"):
        node, d = k.split("_")
        lo, hi = (m[f"t_{k}"] - 0.01 * ns, m[f"t_{k}"] + 0.01 * ns) if d == "rise" else \
            (m[f"t_{k}"] + 0.01 * ns, m[f"t_{k}"] - 0.01 * ns)
        m[f"t_{k}_lo"], m[f"t_{k}_hi"] = lo, hi
    m.update({"t_q_fall2_hi": 9.39 * ns, "t_q_fall2_lo": 9.41 * ns, "t_qn_rise2_lo": 9.44 * ns,
              "t_qn_rise2_hi": 9.46 * ns})
    e = lc._ff_edges(m, 0.5)
    assert e[("q", "cell_rise")] == pytest.approx(0.2 * ns)
    assert e[("q", "cell_fall")] == pytest.approx(0.3 * ns)
    assert e[("qn", "cell_fall")] == pytest.approx(0.25 * ns)
    assert e[("qn", "cell_rise")] == pytest.approx(0.35 * ns)
    assert e[("q", "rst_cell_fall")] == pytest.approx(0.4 * ns)
    assert e[("qn", "rst_cell_rise")] == pytest.approx(0.45 * ns)
    assert e[("q", "rise_transition")] == pytest.approx(0.02 * ns / 0.5)
    # Q falls before the second clock edge: the first edge is the one before it
    m2 = dict(m, t_q_fall=4 * ns)
    assert lc._ff_edges(m2, 0.5)[("q", "cell_fall")] == pytest.approx(3 * ns)


def _direct_inputs(pvt):
    lib, tabs = lc._ours(ch.liberty_file(pvt), pvt)
    h = liberty_io.read_header(lib)
    return tabs, lc.direct_runs(pvt, "gate"), h.time_s, h.cap_f


def test_worst_by_point_both_orders():
    """The largest error over allowance per cell and point, whichever order the items come in."""
    ps = 1e-12
    a = {"c/A->Y/cell_rise@1,2": (100 * ps, 100.5 * ps), "c/A->Y/cell_fall@1,2": (100 * ps, 120 * ps),
         "c/A->Y/cell_rise@3,4": (200 * ps, 230 * ps), "c/A->Y/cell_fall@3,4": (200 * ps, 201 * ps)}
    for items in (a, dict(reversed(list(a.items())))):
        w = lc.worst_by_point(lc.direct_gate("t", items))
        assert w[("c", "1,2")][1] == "c/A->Y/cell_fall@1,2"
        assert w[("c", "1,2")][0] == pytest.approx(20 / max(0.05 * 120, 2.0))
        assert w[("c", "3,4")][1] == "c/A->Y/cell_rise@3,4"
        assert w[("c", "3,4")][0] == pytest.approx(30 / max(0.05 * 230, 2.0))


# ----------------------------------------------------------------------------- constant cells
@pytest.mark.parametrize("pvt", PVTS)
def test_tie_cell_written_and_simulated(pvt):
    """sg13g2_tiehi is written with function "1" and no arc; its simulated output sits at the supply."""
    lib = ch.liberty_file(pvt)
    assert ch.tie_cells(pvt) == ["sg13g2_tiehi"]
    lv = lc.tie_levels(pvt)
    assert lv["sg13g2_tiehi"] == pytest.approx(ch._vdd(pvt), abs=ch.SETTLE_BAND * ch._vdd(pvt))
    assert lc.check_ties(pvt, lib) == []
    g = liberty_io.parse_file(lib).get_groups("cell", "sg13g2_tiehi")[0]
    pins = g.get_groups("pin")
    assert len(pins) == 1 and str(pins[0]["function"]).strip('"') == "1" and not pins[0].get_groups("timing")


def test_tie_written_wrong_is_caught(tmp_path):
    pvt = "typ"
    text = ch.liberty_file(pvt).read_text()
    start = text.index("cell (sg13g2_tiehi)")
    body = text[start:]
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:start] + body.replace('function : "1";', 'function : "0";', 1))
    assert lc.check_ties(pvt, bad) != []
    bad.write_text(text[:start] + body.replace("direction : output;", "direction : output;\n      timing () {\n"
                                               '        related_pin : "L_HI";\n      }', 1))
    assert lc.check_ties(pvt, bad) != []


def test_tie_level_band_both_sides():
    """Just inside SETTLE_BAND of a rail reads as that rail; just outside reads as neither."""
    pvt = "typ"
    v, band = ch._vdd(pvt), ch.SETTLE_BAND
    lib = ch.liberty_file(pvt)
    assert ch.rail_of(v * (1 - 0.9 * band), v) == 1 and ch.rail_of(v * (1 - 1.1 * band), v) is None
    assert ch.rail_of(v * 0.9 * band, v) == 0 and ch.rail_of(v * 1.1 * band, v) is None
    assert lc.check_ties(pvt, lib, {"sg13g2_tiehi": v * (1 - 0.9 * band)}) == []
    assert lc.check_ties(pvt, lib, {"sg13g2_tiehi": v * (1 - 1.1 * band)}) != []
    assert lc.check_ties(pvt, lib, {"sg13g2_tiehi": 0.0}) != []


@pytest.mark.parametrize("pvt", PVTS)
def test_response_point_is_a_kit_point(pvt):
    """The response decks sit at the kit's second input transition and its second load
    (combinational) or first load (flip-flop), which are points of our refined grid."""
    for cell in ch.cells(pvt):
        i, j = lc.response_point(pvt, cell)
        slews, loads = ch.grid(pvt, cell)
        ks, kl = ch.kit_grid(pvt, cell)
        assert slews[i] == pytest.approx(ks[1], rel=1e-12)
        assert loads[j] == pytest.approx(kl[1] if cell in ch.COMB else kl[0], rel=1e-12)
