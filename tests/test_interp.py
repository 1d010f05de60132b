"""interp.bilinear on a 3x3 table whose cell corners all differ, against values written out as arithmetic in the test."""
import math

import pytest

from ribboncap.liberty import interp

I1 = [1.0, 2.0, 4.0]
I2 = [10.0, 20.0, 50.0]
V = [[1.0, 2.0, 4.0],
     [3.0, 7.0, 8.0],
     [5.0, 6.0, 12.0]]


def test_on_grid_points_return_the_table():
    for i, x in enumerate(I1):
        for j, y in enumerate(I2):
            assert interp.bilinear(I1, I2, V, x, y) == pytest.approx(V[i][j], abs=1e-12)


@pytest.mark.builds("accuracy.interpolation")
def test_first_cell_off_grid_in_both_axes():
    # x = 1.5 (tx 0.5), y = 12 (ty 0.2): 0.4*1 + 0.1*2 + 0.4*3 + 0.1*7
    assert interp.bilinear(I1, I2, V, 1.5, 12.0) == pytest.approx(2.5, abs=1e-12)


@pytest.mark.builds("accuracy.interpolation")
def test_last_interval_of_both_axes():
    # x = 3.5 (tx 0.75), y = 26 (ty 0.2): 0.2*7 + 0.05*8 + 0.6*6 + 0.15*12
    assert interp.bilinear(I1, I2, V, 3.5, 26.0) == pytest.approx(7.2, abs=1e-12)


@pytest.mark.builds("accuracy.interpolation")
def test_axes_are_not_swapped():
    # the table is not symmetric: index_1 runs down the rows, index_2 along them
    assert interp.bilinear(I1, I2, V, 2.0, 10.0) == pytest.approx(3.0)
    assert interp.bilinear(I1, I2, V, 1.0, 20.0) == pytest.approx(2.0)
    # transposed values at the same point give another number
    vt = [list(r) for r in zip(*V)]
    assert interp.bilinear(I1, I2, vt, 3.5, 26.0) != pytest.approx(7.2)


def test_extrapolation_is_linear_from_the_end_interval():
    # above both ranges: x = 5 (tx 1.5 of [2, 4]), y = 60 (ty 4/3 of [20, 50])
    want = (-0.5) * (-1 / 3) * 7 + (-0.5) * (4 / 3) * 8 + 1.5 * (-1 / 3) * 6 + 1.5 * (4 / 3) * 12
    assert interp.bilinear(I1, I2, V, 5.0, 60.0) == pytest.approx(want, abs=1e-12)
    # below both ranges: x = 0.5 (tx -0.5 of [1, 2]), y = 5 (ty -0.5 of [10, 20])
    want = 1.5 * 1.5 * 1 + 1.5 * (-0.5) * 2 + (-0.5) * 1.5 * 3 + 0.25 * 7
    assert interp.bilinear(I1, I2, V, 0.5, 5.0) == pytest.approx(want, abs=1e-12)


def test_interval_choice():
    assert interp.interval(I1, 0.0) == 0
    assert interp.interval(I1, 1.5) == 0
    assert interp.interval(I1, 2.0) == 1
    assert interp.interval(I1, 3.9) == 1
    assert interp.interval(I1, 4.0) == 1
    assert interp.interval(I1, 9.0) == 1


@pytest.mark.parametrize("i1,i2,v", [
    ([1.0, 1.0, 4.0], I2, V),                 # not strictly increasing
    ([4.0, 2.0, 1.0], I2, V),                 # decreasing
    ([1.0], [10.0], [[1.0]]),                 # one point
    (I1, I2, V[:2]),                          # a row missing
    (I1, I2, [r[:2] for r in V]),             # a column missing
    (I1, I2, [[1.0, 2.0, math.nan], V[1], V[2]]),
])
def test_garbled_table_raises(i1, i2, v):
    with pytest.raises(interp.InterpError):
        interp.bilinear(i1, i2, v, 1.5, 15.0)


def test_point_not_finite_raises():
    with pytest.raises(interp.InterpError):
        interp.bilinear(I1, I2, V, math.nan, 15.0)
