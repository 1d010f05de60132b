"""The Liberty set beside a baseline entry by entry (ribboncap.reporting.baseline_compare), on the committed sample
(tests/cases) and copies of it with one value planted just inside or just past its allowance, on each side, for a
constraint value (its search's resolution) and a delay value (0.1 % above 100 ps, 0.1 ps below), a table left out,
and a garbled file."""
from __future__ import annotations

import re

import pytest

from ribboncap.inputs import paths
from ribboncap.reporting import baseline_compare as bc

SAMPLE = paths.ROOT / "tests" / "cases" / "ribboncap_sample_typ_dfrbp_1.lib"


def _plant(tmp_path, group: str, row: int, col: int, delta_ns: float, name: str = "x.lib", source=SAMPLE):
    """A copy of source (the sample) with the value at (row, col) of the first `group` table moved by delta_ns;
    returns the copy and the original value (ns)."""
    text = source.read_text()
    start = text.index(f"{group} (")
    vstart = text.index("values (", start)
    rows = re.compile(r'"([^"]*)"').finditer(text, vstart)
    for _ in range(row + 1):
        m = next(rows)
    nums = m.group(1).split(", ")
    old = float(nums[col])
    nums[col] = f"{old + delta_ns:.10g}"
    new = text[:m.start(1)] + ", ".join(nums) + text[m.end(1):]
    out = tmp_path / name
    out.write_text(new)
    return out, old


def test_a_set_beside_itself_moves_nothing():
    c = bc.compare(SAMPLE, SAMPLE, "typ")
    assert c.compared > 1000 and not c.moved and not c.only_base and not c.only_new and c.caps


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("ratio,moves", [(0.96, False), (1.04, True)])
def test_constraint_value_just_inside_and_past_its_resolution(tmp_path, sign, ratio, moves):
    f, _ = _plant(tmp_path, "rise_constraint", 2, 3, sign * ratio * 0.25e-3)       # resolution 0.25 ps, in ns
    c = bc.compare(SAMPLE, f, "typ")
    assert len(c.moved) == int(moves)
    if moves:
        m = c.moved[0]
        assert m.entry.table == "rise_constraint" and (m.entry.i, m.entry.j) == (2, 3)
        assert m.move == pytest.approx(sign * ratio * 0.25e-12, rel=1e-3)


@pytest.mark.parametrize("row,col", [(12, 12), (0, 0)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("ratio,moves", [(0.96, False), (1.04, True)])
def test_delay_value_each_term_of_its_allowance(tmp_path, row, col, sign, ratio, moves):
    """The last cell_rise value of the first table (0.84 ns: 0.1 % is 0.84 ps) and its first (0.019 ns: 0.1 ps)."""
    _, old = _plant(tmp_path, "cell_rise", row, col, 0.0)
    allow = max(1e-3 * abs(old), 0.1e-3)
    assert (allow > 0.1e-3) == (row == 12)
    f, _ = _plant(tmp_path, "cell_rise", row, col, sign * ratio * allow, "y.lib")
    assert len(bc.compare(SAMPLE, f, "typ").moved) == int(moves), (old, allow)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_move_is_named_in_both_orders(tmp_path, order):
    a, _ = _plant(tmp_path, "rise_constraint", 1, 1, 0.5e-3, "a.lib")
    b, _ = _plant(tmp_path, "fall_constraint", 4, 5, -2.0e-3, "b.lib", source=a)      # the larger move
    base, new = (SAMPLE, b) if order == 0 else (b, SAMPLE)
    c = bc.compare(base, new, "typ")
    assert len(c.moved) == 2
    big = c.moved[0]                       # sorted by move over allowance, largest first
    assert big.entry.table == "fall_constraint" and (big.entry.i, big.entry.j) == (4, 5)
    assert abs(big.move) == pytest.approx(2.0e-12, rel=1e-3)
    assert "largest move " + ("-2.000" if order == 0 else "2.000") + " ps" in "\n".join(bc.lines(c, None))


def test_a_table_left_out_is_named(tmp_path):
    text = SAMPLE.read_text()
    start = text.index("cell_rise (")
    end = text.index("}", start)
    f = tmp_path / "less.lib"
    f.write_text(text[:start] + text[end + 1:])
    c = bc.compare(SAMPLE, f, "typ")
    n = len(re.findall(r"-?[0-9][0-9.]*(?:e-?[0-9]+)?", text[text.index("values", start):end]))
    assert n > 100 and len(c.only_base) == n and not c.only_new
    assert f"values in the baseline only: {n}" in "\n".join(bc.lines(c, None))


def test_a_garbled_file_raises(tmp_path):
    f = tmp_path / "trunc.lib"
    f.write_text(SAMPLE.read_text()[:5000])
    from liberty.parser import LibertyParserError
    with pytest.raises(LibertyParserError):
        bc.compare(SAMPLE, f, "typ")


def test_quarter_step_reruns_agree_with_cis_own_values():
    """quarter_step on two values of CI's own typ Liberty, as if they had moved: a recovery_rising value (its grid
    search rerun at a quarter of the maximum step) and a CLK->Q cell_rise value (its deck rerun so); each rerun
    agrees with the written value within the comparison's allowance, and a value planted 3 allowances off does not."""
    from ribboncap.liberty import characterise as ch
    vals, _, _ = bc.entries(ch.liberty_file("typ"))
    con = next(e for e in vals if e.timing_type == "recovery_rising" and (e.i, e.j) == (2, 3))
    dly = next(e for e in vals if e.cell == "sg13g2_dfrbp_1" and e.table == "cell_rise" and e.related == "CLK"
               and e.pin == "Q" and (e.i, e.j) == (3, 4))
    moved = [bc.Moved(e, vals[e] + 1e-12, vals[e], bc.allowance(e, vals[e])) for e in (con, dly)]
    got = bc.quarter_step(moved, "typ")
    for m in moved:
        assert abs(got[m.entry] - m.new) <= m.allowance, (m.entry.text(), got[m.entry], m.new, m.allowance)
        assert abs(got[m.entry] - (m.new + 3 * m.allowance)) > m.allowance
    lines = "\n".join(bc.lines(bc.Comparison("typ", 2, moved, [], [], {}), got))
    assert lines.count("2 values moved") == 0 and "1 of 1 agree" in lines


def test_an_index_point_that_moved_is_matched_by_place_and_named(tmp_path):
    """A min_pulse_width floor point is found by a search, so its index moves with it: its values are set beside
    each other by their place in the table, and the moved index is named."""
    text = SAMPLE.read_text()
    start = text.index("timing_type : min_pulse_width")
    i = text.index("index_1 (\"", start) + len("index_1 (\"")
    first = text[i:text.index(",", i)]
    f = tmp_path / "moved_index.lib"
    f.write_text(text[:i] + f"{float(first) * 1.01:.7g}" + text[i + len(first):])
    c = bc.compare(SAMPLE, f, "typ")
    assert not c.only_base and not c.only_new and len(c.index_moved) >= 1
    assert "index point moved" in "\n".join(bc.lines(c, None))
