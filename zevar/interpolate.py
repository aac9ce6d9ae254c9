# ---------------------------------------------------------------------------
#  interpolate.py          table axes, refinement and bilinear lookup
# ---------------------------------------------------------------------------

import math

import numpy as np


class InterpolationError(ValueError):
    pass


def log_axis(first, last, count):
    if not (first > 0 and last > first and count >= 2):
        raise InterpolationError(f"no log axis from {first} to {last} in {count} points")
    ratio = (last / first) ** (1.0 / (count - 1))
    axis = [first * ratio ** step for step in range(count)]
    axis[-1] = last
    return axis


def check_axis(axis, name="axis", least=2):
    values = np.asarray(axis, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise InterpolationError(f"{name} needs {least} or more values")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise InterpolationError(f"{name} must rise strictly: {list(values)}")
    return values


# ===========================================================================
#  Refined grid
# ===========================================================================

def refine(axis):
    # Each interval is halved at its arithmetic midpoint, so that a point at
    # the geometric midpoint of a log-spaced interval (slew 0.035 ns between
    # 0.0231 and 0.0532 ns) stays off the refined grid.
    values = check_axis(axis)
    refined = np.empty(2 * values.size - 1)
    refined[0::2] = values
    refined[1::2] = 0.5 * (values[:-1] + values[1:])
    return refined


def refine_table(xs, ys, table):
    # Values of a [x][y] table on the refined grid, linear in each axis.
    xs, ys = check_axis(xs, "first axis"), check_axis(ys, "second axis")
    values = np.asarray(table, dtype=float)
    if values.shape != (xs.size, ys.size):
        raise InterpolationError(f"table of shape {values.shape} does not fit axes of "
                                 f"{xs.size} and {ys.size} values")
    fine_x, fine_y = refine(xs), refine(ys)
    return np.array([[bilinear(xs, ys, values, x, y) for y in fine_y] for x in fine_x])


# ===========================================================================
#  Lookup
# ===========================================================================

def _bracket(axis, value, name, extrapolate):
    if not math.isfinite(value):
        raise InterpolationError(f"{name} {value} is not a number")
    if not extrapolate and not axis[0] <= value <= axis[-1]:
        raise InterpolationError(f"{name} {value} lies outside the table "
                                 f"({axis[0]} to {axis[-1]})")
    if axis.size == 1:
        return 0, 0.0
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), axis.size - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def bilinear(xs, ys, table, x, y, extrapolate=False):
    # Linear in each axis between the bracketing indices. With extrapolate,
    # a value beyond an axis uses its first or last interval and a one-value
    # axis holds the table constant, as OpenSTA reads a Liberty table.
    least = 1 if extrapolate else 2
    xs = check_axis(xs, "first axis", least)
    ys = check_axis(ys, "second axis", least)
    values = np.asarray(table, dtype=float)
    if values.shape != (xs.size, ys.size):
        raise InterpolationError(f"table of shape {values.shape} does not fit axes of "
                                 f"{xs.size} and {ys.size} values")
    i, u = _bracket(xs, float(x), "first index", extrapolate)
    j, v = _bracket(ys, float(y), "second index", extrapolate)
    k, m = min(i + 1, xs.size - 1), min(j + 1, ys.size - 1)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[k, j]
                 + (1 - u) * v * values[i, m] + u * v * values[k, m])


def linear(axis, values, x):
    # A table over one variable, linear in the bracketing interval and in the
    # first or last interval beyond the axis, as OpenSTA reads it.
    axis = check_axis(axis, "axis", 1)
    values = np.asarray(values, dtype=float)
    if values.shape != axis.shape:
        raise InterpolationError(f"{values.size} values do not fit an axis of {axis.size}")
    i, u = _bracket(axis, float(x), "index", True)
    k = min(i + 1, axis.size - 1)
    return float((1 - u) * values[i] + u * values[k])


def point_in_interval(axis, interval, fraction):
    # A point a given share into an interval of an axis, counted from zero.
    values = check_axis(axis)
    if not (0 <= interval < values.size - 1) or not (0.0 <= fraction <= 1.0):
        raise InterpolationError(f"no interval {interval} at fraction {fraction} "
                                 f"on an axis of {values.size} values")
    return float(values[interval] + fraction * (values[interval + 1] - values[interval]))
