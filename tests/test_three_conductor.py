"""Three-conductor decomposition with the missing-neighbour table: hand evaluation, interpolation off the grid
and in the last interval, present and absent neighbours, the table built from rows, and the judged spacing."""
import copy

import pytest

from ribboncap.inputs import config
from ribboncap.methods import three_conductor as tc
from ribboncap.methods.area_perimeter import JudgedSpacingError, RowError
from ribboncap.methods.wire import Reference, WireCase

REL = config.accuracy("hand_eval_rel")

# A hand-built table with three spacings (a first and a last interval) whose values all differ
TABLE = tc.FamilyTable("Metal2", "two_planes", (1.0, 2.0, 4.0),
                       present={"below": (3.0, 5.0, 6.0), "above": (1.5, 2.5, 4.5)},
                       absent={"below": 11.0, "above": 7.0},
                       coupling=(40.0, 24.0, 14.0))


@pytest.mark.builds("method.hand_eval")
def test_hand_eval_unit_ratios():
    # s = 1 on both sides (the first table spacing)
    d = tc.decompose(TABLE, 1.0, 1.0)
    assert d["C21"] == pytest.approx(6.0, rel=REL)      # 3 + 3
    assert d["C23"] == pytest.approx(3.0, rel=REL)      # 1.5 + 1.5
    assert d["C22"] == pytest.approx(80.0, rel=REL)     # 40 + 40
    assert d["C2"] == pytest.approx(89.0, rel=REL)      # 6 + 3 + 80
    assert d["terms"] == {"below": pytest.approx(6.0, rel=REL), "above": pytest.approx(3.0, rel=REL)}


def test_interpolation_off_grid_first_interval():
    # s = 1.5 between 1 and 2: ground shares linear in s, t = (1.5 - 1)/(2 - 1) = 0.5
    #   below: 3 + 0.5*(5 - 3) = 4;  above: 1.5 + 0.5*(2.5 - 1.5) = 2
    assert tc.share(TABLE, "below", 1.5) == pytest.approx(4.0, rel=REL)
    assert tc.share(TABLE, "above", 1.5) == pytest.approx(2.0, rel=REL)
    # coupling linear in 1/s: t = (1/1.5 - 1/1)/(1/2 - 1/1) = (-1/3)/(-1/2) = 2/3
    #   40 + (2/3)*(24 - 40) = 40 - 32/3 = 88/3
    assert tc.c22(TABLE, 1.5) == pytest.approx(88.0 / 3.0, rel=REL)


def test_interpolation_last_interval():
    # s = 3 between 2 and 4: t = (3 - 2)/(4 - 2) = 0.5
    #   below: 5 + 0.5*(6 - 5) = 5.5;  above: 2.5 + 0.5*(4.5 - 2.5) = 3.5
    assert tc.share(TABLE, "below", 3.0) == pytest.approx(5.5, rel=REL)
    assert tc.share(TABLE, "above", 3.0) == pytest.approx(3.5, rel=REL)
    # coupling: t = (1/3 - 1/2)/(1/4 - 1/2) = (-1/6)/(-1/4) = 2/3
    #   24 + (2/3)*(14 - 24) = 24 - 20/3 = 52/3 (linear in s would give 19)
    assert tc.c22(TABLE, 3.0) == pytest.approx(52.0 / 3.0, rel=REL)
    # the last table spacing itself
    assert tc.share(TABLE, "below", 4.0) == 6.0 and tc.c22(TABLE, 4.0) == 14.0
    # s = 3 on both sides: C21 = 11, C23 = 7, C22 = 104/3, C2 = 18 + 104/3 = 158/3
    assert tc.decompose(TABLE, 3.0, 3.0)["C2"] == pytest.approx(158.0 / 3.0, rel=REL)


@pytest.mark.parametrize("s", [0.99, 4.01, 0.5, 8.0])
def test_no_extrapolation(s):
    with pytest.raises(tc.OutsideTableError, match="outside the table span"):
        tc.share(TABLE, "below", s)
    with pytest.raises(tc.OutsideTableError):
        tc.c22(TABLE, s)
    with pytest.raises(tc.OutsideTableError):
        tc.decompose(TABLE, s, None)


@pytest.mark.parametrize("left, right", [(2.0, None), (None, 2.0)])
def test_present_and_absent_not_swapped(left, right):
    # one neighbour at 2, the other side open, either order:
    #   C21 = present 5 + absent 11 = 16;  C23 = 2.5 + 7 = 9.5;  C22 = 24 + 0 = 24
    d = tc.decompose(TABLE, left, right)
    assert (d["C21"], d["C23"], d["C22"]) == pytest.approx((16.0, 9.5, 24.0), rel=REL)
    # the same with absent shares below the present ones (1 and 0.5):
    #   C21 = 5 + 1 = 6;  C23 = 2.5 + 0.5 = 3
    low = tc.FamilyTable("Metal2", "two_planes", TABLE.spacings_um, TABLE.present, {"below": 1.0, "above": 0.5},
                         TABLE.coupling)
    d = tc.decompose(low, left, right)
    assert (d["C21"], d["C23"], d["C22"]) == pytest.approx((6.0, 3.0, 24.0), rel=REL)


def test_both_absent():
    # C21 = 11 + 11 = 22;  C23 = 7 + 7 = 14;  C22 = 0
    d = tc.decompose(TABLE, None, None)
    assert (d["C21"], d["C23"], d["C22"], d["C2"]) == pytest.approx((22.0, 14.0, 0.0, 36.0), rel=REL)


def test_no_plane_above():
    t = tc.FamilyTable("Metal2", "substrate", (1.0, 2.0), {"substrate": (3.0, 5.0)}, {"substrate": 9.0}, (40.0, 24.0))
    d = tc.decompose(t, 1.0, None)
    # C21 = 3 + 9 = 12 (to the substrate: no plane below);  C23 = 0 and not a term
    assert d["C21"] == pytest.approx(12.0, rel=REL) and d["C23"] == 0.0
    assert set(d["terms"]) == {"substrate"}


def test_bad_table_raises():
    with pytest.raises(tc.TableError, match="increasing"):
        tc.FamilyTable("Metal2", "substrate", (2.0, 1.0), {"substrate": (1.0, 2.0)}, {"substrate": 1.0}, (1.0, 2.0))
    with pytest.raises(tc.TableError, match="length"):
        tc.FamilyTable("Metal2", "substrate", (1.0, 2.0), {"substrate": (1.0,)}, {"substrate": 1.0}, (1.0, 2.0))
    with pytest.raises(tc.TableError, match="roles"):
        tc.FamilyTable("Metal2", "substrate", (1.0, 2.0), {"substrate": (1.0, 2.0)}, {"below": 1.0}, (1.0, 2.0))
    with pytest.raises(tc.TableError, match="no reference 'above'"):
        tc.share(tc.FamilyTable("M", "substrate", (1.0,), {"substrate": (1.0,)}, {"substrate": 1.0}, (1.0,)),
                 "above", 1.0)


# --- the table from Magic-shaped rows -------------------------------------------------------------------

def _row(k, s, v, a, b, av, vb):
    return {"layer": "Metal2", "surrounding": "substrate", "spacing_multiple": k, "width_um": 0.2, "space_um": s,
            "planes": {}, "cg": {"A": {"substrate": a}, "V": {"substrate": v}, "B": {"substrate": b}},
            "cm": {"A-V": av, "V-B": vb, "A-B": None}}


ROWS = [_row(1, 0.21, 7.0, 40.0, 41.0, 227.0, 229.0), _row(4, 0.84, 17.0, 45.0, 44.0, 50.0, 52.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_build_table_in_both_orders(order):
    t = tc.build_table(ROWS[::order], (1, 4))[("Metal2", "substrate")]
    # spacings: least 0.21 first, greatest 0.84 last, whatever the rows' order
    assert t.spacings_um == (0.21, 0.84)
    # present share = V / 2: 7/2 = 3.5, 17/2 = 8.5
    assert t.present == {"substrate": pytest.approx((3.5, 8.5), rel=REL)}
    # absent share = outer line - V/2, mean over A, B and both spacings:
    #   (40 - 3.5) + (41 - 3.5) + (45 - 8.5) + (44 - 8.5) = 36.5 + 37.5 + 36.5 + 35.5 = 146;  146 / 4 = 36.5
    assert t.absent == {"substrate": pytest.approx(36.5, rel=REL)}
    # coupling: mean of A-V and V-B: (227 + 229)/2 = 228, (50 + 52)/2 = 51
    assert t.coupling == pytest.approx((228.0, 51.0), rel=REL)


def _case(s, surrounding="substrate", refs=(Reference("substrate", "substrate", 2.0, 4.0),)):
    return WireCase("Metal2", surrounding, 2, 0.2, s, 0.49, refs, 4.0)


def test_caps_from_rows():
    tables = tc.build_table(ROWS, (1, 4))
    got = tc.caps(_case(0.21), tables)
    # both neighbours at 0.21: cg = 3.5 + 3.5 = 7 (Magic's victim value back), cm = 228
    assert got.method == "three_conductor" and got.in_range
    assert (got.cg_af_um, got.cm_af_um) == pytest.approx((7.0, 228.0), rel=REL)
    assert got.cg_terms == {"substrate": pytest.approx(7.0, rel=REL)}
    # s = 0.42: t = (0.42 - 0.21)/(0.84 - 0.21) = 1/3;  share = 3.5 + (8.5 - 3.5)/3 = 31/6;  cg = 31/3
    #   coupling: t = (1/0.42 - 1/0.21)/(1/0.84 - 1/0.21) = (-1/0.42)/(-3/0.84) = 2/3;  228 + (2/3)(51 - 228) = 110
    got = tc.caps(_case(0.42), tables)
    assert (got.cg_af_um, got.cm_af_um) == pytest.approx((31.0 / 3.0, 110.0), rel=REL)
    assert got.ratios == pytest.approx({"s/s_min": 2.0, "s/s_max": 0.5}, rel=REL)


def test_caps_range_and_family():
    tables = tc.build_table(ROWS, (1, 4))
    assert tc.in_range(_case(0.84), tables) and not tc.in_range(_case(0.85), tables)
    assert not tc.in_range(_case(0.2), tables)
    with pytest.raises(tc.OutsideTableError):
        tc.caps(_case(0.85), tables)
    with pytest.raises(tc.TableError, match="no table"):
        tc.caps(_case(0.42, surrounding="one_plane"), tables)
    other_refs = (Reference("below", "Metal1", 1.0, 4.0),)
    assert not tc.in_range(_case(0.42, refs=other_refs), tables)
    with pytest.raises(tc.TableError, match="references"):
        tc.caps(_case(0.42, refs=other_refs), tables)


def test_judged_row_raises():
    rows = ROWS + [_row(2, 0.42, 10.4, 42.0, 42.0, 105.0, 105.0)]
    with pytest.raises(JudgedSpacingError, match="2x"):
        tc.build_table(rows, (1, 4))


def test_three_fit_spacings_table():
    """With 1x, 2x and 4x all fit spacings the table has three columns (the caller's choice, not the default)."""
    rows = ROWS + [_row(2, 0.42, 10.0, 42.0, 43.0, 105.0, 107.0)]
    t = tc.build_table(rows, (1, 2, 4))[("Metal2", "substrate")]
    assert t.spacings_um == (0.21, 0.42, 0.84)
    assert t.coupling == pytest.approx((228.0, 106.0, 51.0), rel=REL)


def test_bad_rows_raise():
    with pytest.raises(tc.TableError, match="one spacing"):
        tc.build_table(ROWS + [copy.deepcopy(ROWS[0])], (1, 4))
    bad = copy.deepcopy(ROWS)
    bad[1]["cg"]["V"]["substrate"] = None
    with pytest.raises(RowError, match="is None"):
        tc.build_table(bad, (1, 4))
    bad = copy.deepcopy(ROWS)
    del bad[0]["cm"]["V-B"]
    with pytest.raises(RowError, match="'V-B' missing"):
        tc.build_table(bad, (1, 4))
    with pytest.raises(tc.TableError, match="no rows"):
        tc.build_table([], (1, 4))
