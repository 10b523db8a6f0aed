# ----------------------------------------------------------------------
# grid.py  Table index, interpolation and load search
# ----------------------------------------------------------------------

import math
from bisect import bisect_right

# Index of every table, in seconds and farads
POINTS       = 7
SLEW_LOW     = 5e-12
SLEW_HIGH    = 1.5e-9
LOAD_LOW     = 0.5e-15

# Bisection of max_capacitance, on a logarithmic scale
SEARCH_STEPS = 12

# Refinement rounds of the between-point check
ROUNDS       = 3


class GridError(RuntimeError):
    pass


def geometric(low, high, count=POINTS):
    if not (0.0 < low < high) or count < 2:
        raise GridError(f"no geometric index from {low} to {high} in {count} points")
    ratio = (high / low) ** (1.0 / (count - 1))
    values = [low * ratio ** k for k in range(count)]
    values[-1] = high
    return values


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def _interval(index, value, axis):
    if len(index) < 2:
        raise GridError(f"{axis} index has {len(index)} points")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise GridError(f"{axis} index is not increasing: {index}")
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{axis} {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    k = min(bisect_right(index, value) - 1, len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, x, y):
    """Table value at (x, y) as a Liberty reader takes it, linear in
    each index between the four points around it."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GridError(f"table of {len(values)} rows does not fit its "
                        f"{len(index_1)} by {len(index_2)} index")
    i, u = _interval(index_1, x, "index_1")
    j, v = _interval(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# ----------------------------------------------------------------------
# Between-point checks
# ----------------------------------------------------------------------

def between_points(index_1, index_2):
    """Midpoints that the grid does not hold, as (x, y, kind, i, j). A
    "slew" point lies in interval i of index_1 on line j of index_2, a
    "load" point on line i of index_1 in interval j of index_2, and a
    "centre" point in interval i of index_1 and interval j of index_2."""
    middle_1 = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
    middle_2 = [(a + b) / 2 for a, b in zip(index_2, index_2[1:])]
    points = []
    for i, x in enumerate(middle_1):
        for j, y in enumerate(index_2):
            points.append((x, y, "slew", i, j))
    for j, y in enumerate(middle_2):
        for i, x in enumerate(index_1):
            points.append((x, y, "load", i, j))
    for i, x in enumerate(middle_1):
        for j, y in enumerate(middle_2):
            points.append((x, y, "centre", i, j))
    return points


def _second_difference(index, values, a):
    """Second divided difference over index points a, a + 1, a + 2."""
    x0, x1, x2 = index[a:a + 3]
    f0, f1, f2 = values[a:a + 3]
    return ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)


def midpoint_miss(index, values, k):
    """Predicted miss of linear interpolation at the middle of interval K:
    a quadratic through three neighbouring points departs from the chord
    there by |f[x0, x1, x2]| h^2 / 4. The larger of the two quadratics
    that hold the interval is taken."""
    if len(index) < 3:
        return 0.0
    h = index[k + 1] - index[k]
    starts = [a for a in (k - 1, k) if 0 <= a <= len(index) - 3]
    return max(abs(_second_difference(index, values, a)) for a in starts) * h * h / 4.0


def predicted_miss(index_1, index_2, values, kind, i, j):
    """Predicted miss of a between point of between_points in one table."""
    column = lambda b: [row[b] for row in values]
    if kind == "slew":
        return midpoint_miss(index_1, column(j), i)
    if kind == "load":
        return midpoint_miss(index_2, values[i], j)
    along_1 = max(midpoint_miss(index_1, column(b), i) for b in (j, j + 1))
    along_2 = max(midpoint_miss(index_2, values[a], j) for a in (i, i + 1))
    return along_1 + along_2


def refinement(ratios, limit):
    """Intervals of each index to split, from RATIOS {(kind, i, j): miss
    over bound} of the points of between_points. A missed slew or load
    point splits its interval. A missed centre splits the interval of
    the axis whose edge midpoints around that cell miss more."""
    split_1, split_2 = set(), set()
    for (kind, i, j), ratio in ratios.items():
        if ratio <= limit:
            continue
        if kind == "slew":
            split_1.add(i)
        elif kind == "load":
            split_2.add(j)
        else:
            along_1 = max(ratios.get(("slew", i, j), 0.0), ratios.get(("slew", i, j + 1), 0.0))
            along_2 = max(ratios.get(("load", i, j), 0.0), ratios.get(("load", i + 1, j), 0.0))
            if along_1 >= along_2:
                split_1.add(i)
            else:
                split_2.add(j)
    return split_1, split_2


def refine(index, intervals):
    """Index with the geometric middle of each named interval added."""
    added = sorted({math.sqrt(index[k] * index[k + 1]) for k in intervals})
    return sorted(set(index) | set(added))


# ----------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------

def search_load(slew_at, low, high, target, steps=SEARCH_STEPS):
    """Load at which SLEW_AT(load) reaches TARGET, by bisection on a
    logarithmic scale. Both bracket ends are simulated first and must
    lie on either side of the target. Returns the last load below it."""
    if not 0.0 < low < high:
        raise GridError(f"load bracket {low:g} to {high:g} F is empty")
    at_low, at_high = slew_at(low), slew_at(high)
    if at_low >= target:
        raise GridError(f"load bracket {low:g} to {high:g} F: slew {at_low:g} s at "
                        f"the low end already reaches {target:g} s")
    if at_high < target:
        raise GridError(f"load bracket {low:g} to {high:g} F: slew {at_high:g} s at "
                        f"the high end stays below {target:g} s")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if slew_at(middle) < target:
            low = middle
        else:
            high = middle
    return low
