# ---------------------------------------------------------------------------
#  test_interpolate.py     axes, refined grid and bilinear lookup
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from zevar import interpolate
from zevar.interpolate import InterpolationError

SLEWS = interpolate.log_axis(0.01, 1.5, 7)
XS = [1.0, 2.0, 4.0]
YS = [10.0, 30.0, 70.0, 150.0]
# every corner of every cell differs
TABLE = np.array([[1.0, 2.0, 5.0, 11.0],
                  [3.0, 7.0, 13.0, 17.0],
                  [4.0, 9.0, 19.0, 31.0]])


def by_hand(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return f00 * (1 - u) * (1 - v) + f10 * u * (1 - v) + f01 * (1 - u) * v + f11 * u * v


# ===========================================================================
#  Axes
# ===========================================================================

def test_log_axis_runs_end_to_end_with_one_ratio():
    assert SLEWS[0] == 0.01 and SLEWS[-1] == 1.5
    ratios = np.array(SLEWS[1:]) / np.array(SLEWS[:-1])
    assert np.allclose(ratios, 150 ** (1 / 6))


@pytest.mark.parametrize("first, last, count", [(0.0, 1.5, 7), (1.5, 0.01, 7), (0.01, 1.5, 1)])
def test_a_log_axis_that_cannot_exist_fails(first, last, count):
    with pytest.raises(InterpolationError, match="no log axis"):
        interpolate.log_axis(first, last, count)


@pytest.mark.parametrize("axis, message", [
    ([1.0],               "2 or more values"),
    ([1.0, 1.0, 2.0],     "rise strictly"),
    ([2.0, 1.0],          "rise strictly"),
    ([1.0, float("nan")], "rise strictly"),
])
def test_a_garbled_axis_fails(axis, message):
    with pytest.raises(InterpolationError, match=message):
        interpolate.check_axis(axis)


def test_refine_halves_each_interval_at_its_arithmetic_midpoint():
    fine = interpolate.refine(SLEWS)
    assert fine.size == 13
    assert np.allclose(fine[0::2], SLEWS)
    assert np.allclose(fine[1::2], (np.array(SLEWS[:-1]) + np.array(SLEWS[1:])) / 2)


def test_proof_point_a_slew_is_off_the_refined_grid():
    # On a geometric refinement 0.035 ns would be a grid point.
    fine = interpolate.refine(SLEWS)
    assert np.sqrt(SLEWS[1] * SLEWS[2]) == pytest.approx(0.035, rel=0.01)
    below = fine[fine < 0.035][-1]
    above = fine[fine > 0.035][0]
    share = (0.035 - below) / (above - below)
    assert 0.1 < share < 0.9


def test_point_in_interval_counts_from_zero():
    assert interpolate.point_in_interval(YS, 1, 0.25) == pytest.approx(40.0)
    assert interpolate.point_in_interval(YS, 2, 1.0) == pytest.approx(150.0)
    with pytest.raises(InterpolationError, match="no interval 3"):
        interpolate.point_in_interval(YS, 3, 0.5)


# ===========================================================================
#  Lookup
# ===========================================================================

def test_bilinear_is_exact_at_the_nodes():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert interpolate.bilinear(XS, YS, TABLE, x, y) == TABLE[i, j]


def test_bilinear_off_the_grid_in_both_axes():
    value = interpolate.bilinear(XS, YS, TABLE, 1.3, 22.0)
    assert value == pytest.approx(by_hand(1, 2, 10, 30, 1, 3, 2, 7, 1.3, 22.0))


def test_bilinear_in_the_last_interval_of_both_axes():
    value = interpolate.bilinear(XS, YS, TABLE, 3.5, 130.0)
    assert value == pytest.approx(by_hand(2, 4, 70, 150, 13, 19, 17, 31, 3.5, 130.0))


def test_bilinear_keeps_the_axes_apart():
    # Swapped axes would give another value on this table.
    value = interpolate.bilinear(XS, YS, TABLE, 1.5, 50.0)
    assert value == pytest.approx(by_hand(1, 2, 30, 70, 2, 7, 5, 13, 1.5, 50.0))
    assert interpolate.bilinear(YS, XS, TABLE.T, 50.0, 1.5) == pytest.approx(value)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.0), (2.0, 151.0)])
def test_bilinear_never_extrapolates_unless_asked(x, y):
    with pytest.raises(InterpolationError, match="lies outside the table"):
        interpolate.bilinear(XS, YS, TABLE, x, y)


@pytest.mark.parametrize("x, y", [(float("nan"), 20.0), (2.0, float("inf"))])
@pytest.mark.parametrize("extrapolate", [False, True])
def test_bilinear_of_no_number_fails(x, y, extrapolate):
    with pytest.raises(InterpolationError, match="is not a number"):
        interpolate.bilinear(XS, YS, TABLE, x, y, extrapolate=extrapolate)


@pytest.mark.parametrize("x, y", [(1.3, 22.0), (3.5, 130.0), (2.0, 70.0)])
def test_extrapolating_bilinear_agrees_inside_the_table(x, y):
    assert interpolate.bilinear(XS, YS, TABLE, x, y, extrapolate=True) == \
        interpolate.bilinear(XS, YS, TABLE, x, y)


@pytest.mark.parametrize("x, y, expected", [
    # beyond the last point of both axes, along the last interval of each
    (5.0, 190.0, by_hand(2, 4, 70, 150, 13, 19, 17, 31, 5.0, 190.0)),
    # below the first point of both axes, along the first interval of each
    (0.5, 5.0,   by_hand(1, 2, 10, 30, 1, 3, 2, 7, 0.5, 5.0)),
    # beyond one axis only, in either order
    (5.0, 22.0,  by_hand(2, 4, 10, 30, 3, 4, 7, 9, 5.0, 22.0)),
    (1.3, 190.0, by_hand(1, 2, 70, 150, 5, 13, 11, 17, 1.3, 190.0)),
])
def test_bilinear_extrapolates_as_opensta_does(x, y, expected):
    value = interpolate.bilinear(XS, YS, TABLE, x, y, extrapolate=True)
    assert value == pytest.approx(expected, rel=1e-12)


def test_a_one_value_axis_holds_the_table_constant_along_it():
    # one slew, four loads; the slew is anywhere, the loads interpolate
    row = TABLE[1:2, :]
    value = interpolate.bilinear([2.0], YS, row, 9.0, 110.0, extrapolate=True)
    assert value == pytest.approx(13.0 + (110.0 - 70.0) / (150.0 - 70.0) * (17.0 - 13.0))
    column = TABLE[:, 2:3]
    value = interpolate.bilinear(XS, [70.0], column, 3.0, 1.0, extrapolate=True)
    assert value == pytest.approx(13.0 + (3.0 - 2.0) / (4.0 - 2.0) * (19.0 - 13.0))
    with pytest.raises(InterpolationError, match="2 or more values"):
        interpolate.bilinear([2.0], YS, row, 2.0, 110.0)


def test_a_table_that_does_not_fit_its_axes_fails():
    with pytest.raises(InterpolationError, match=r"shape \(4, 3\) does not fit"):
        interpolate.bilinear(XS, YS, TABLE.T, 2.0, 20.0)
    with pytest.raises(InterpolationError, match=r"shape \(3, 3\) does not fit"):
        interpolate.refine_table(XS, YS, TABLE[:, :3])


def test_refine_table_holds_the_nodes_and_midpoints():
    fine = interpolate.refine_table(XS, YS, TABLE)
    assert fine.shape == (5, 7)
    assert np.allclose(fine[0::2, 0::2], TABLE)
    # midpoint in both axes of the last cell
    assert fine[3, 5] == pytest.approx((13 + 19 + 17 + 31) / 4)
    # midpoint of the first cell, in one axis only
    assert fine[1, 0] == pytest.approx((1 + 3) / 2)


def test_refine_table_reproduces_a_bilinear_surface():
    xs, ys = np.array(SLEWS), np.array(interpolate.log_axis(0.5, 140.0, 7))
    surface = lambda x, y: 2.0 + 3.0 * x - 0.5 * y + 0.25 * x * y
    table = surface(xs[:, None], ys[None, :])
    fine = interpolate.refine_table(xs, ys, table)
    fx, fy = interpolate.refine(xs), interpolate.refine(ys)
    assert np.allclose(fine, surface(fx[:, None], fy[None, :]))
