# ----------------------------------------------------------------------
# test_characterise_grid.py  Index, interpolation and load search
# ----------------------------------------------------------------------

import math

import pytest

from sorrel.characterise import grid
from sorrel.characterise.grid import GridError

# A table whose four corners all differ, and not a plane
SLEWS  = [10.0, 20.0, 60.0]
LOADS  = [1.0, 3.0, 7.0]
VALUES = [[1.0, 2.0, 5.0],
          [3.0, 7.0, 8.0],
          [4.0, 11.0, 13.0]]


def test_geometric_index():
    index = grid.geometric(5e-12, 1.5e-9)
    assert len(index) == 7
    assert index[0] == 5e-12 and index[-1] == 1.5e-9
    ratios = [b / a for a, b in zip(index, index[1:])]
    assert max(ratios) == pytest.approx(min(ratios))
    assert ratios[0] == pytest.approx(300 ** (1 / 6))


def test_geometric_index_needs_order():
    with pytest.raises(GridError):
        grid.geometric(1.5e-9, 5e-12)


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def test_bilinear_at_grid_points():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_in_both_axes():
    # x = 15: u = 0.5 in [10, 20]; y = 2: v = 0.5 in [1, 3]
    hand = 0.25 * (1.0 + 3.0 + 2.0 + 7.0)
    assert grid.bilinear(SLEWS, LOADS, VALUES, 15.0, 2.0) == pytest.approx(hand)


def test_bilinear_in_the_last_interval_of_both_axes():
    # x = 50: u = 0.75 in [20, 60]; y = 6: v = 0.75 in [3, 7]
    u, v = 0.75, 0.75
    hand = ((1 - u) * (1 - v) * 7.0 + u * (1 - v) * 11.0
            + (1 - u) * v * 8.0 + u * v * 13.0)
    assert grid.bilinear(SLEWS, LOADS, VALUES, 50.0, 6.0) == pytest.approx(hand)
    assert hand == pytest.approx(11.3125)


def test_bilinear_is_not_transposed():
    # Off the diagonal the two axes give different values.
    assert grid.bilinear(SLEWS, LOADS, VALUES, 20.0, 2.0) == pytest.approx(5.0)
    assert grid.bilinear(SLEWS, LOADS, VALUES, 15.0, 3.0) == pytest.approx(4.5)


def test_bilinear_outside_the_index_fails():
    with pytest.raises(GridError, match="outside"):
        grid.bilinear(SLEWS, LOADS, VALUES, 61.0, 2.0)
    with pytest.raises(GridError, match="outside"):
        grid.bilinear(SLEWS, LOADS, VALUES, 20.0, 0.5)


def test_bilinear_on_a_garbled_table_fails():
    with pytest.raises(GridError, match="does not fit"):
        grid.bilinear(SLEWS, LOADS, VALUES[:2], 15.0, 2.0)
    with pytest.raises(GridError, match="not increasing"):
        grid.bilinear([10.0, 60.0, 20.0], LOADS, VALUES, 15.0, 2.0)


# ----------------------------------------------------------------------
# Between points and refinement
# ----------------------------------------------------------------------

def test_between_points_of_a_grid():
    points = grid.between_points(SLEWS, LOADS)
    kinds = [kind for _, _, kind, _, _ in points]
    assert kinds.count("slew") == 2 * 3 and kinds.count("load") == 3 * 2 and kinds.count("centre") == 4
    assert (15.0, 2.0, "centre", 0, 0) in points
    assert (40.0, 7.0, "slew", 1, 2) in points
    assert (60.0, 5.0, "load", 2, 1) in points


def ratios(**changes):
    found = {(kind, i, j): 0.0 for _, _, kind, i, j in grid.between_points(SLEWS, LOADS)}
    for key, value in changes.items():
        kind, i, j = key.split("_")
        found[(kind, int(i), int(j))] = value
    return found


def test_missed_edge_points_split_their_own_axis():
    assert grid.refinement(ratios(slew_1_0=1.2), 1.0) == ({1}, set())
    assert grid.refinement(ratios(load_2_0=1.2), 1.0) == (set(), {0})


def test_point_at_the_limit_splits_nothing():
    assert grid.refinement(ratios(slew_1_0=1.0, centre_0_1=1.0), 1.0) == (set(), set())
    assert grid.refinement(ratios(slew_1_0=1.0001), 1.0) == ({1}, set())


def test_missed_centre_splits_the_axis_that_misses_more():
    slew_worse = ratios(centre_0_1=1.5, slew_0_2=0.9, load_1_1=0.4)
    load_worse = ratios(centre_0_1=1.5, slew_0_2=0.4, load_1_1=0.9)
    assert grid.refinement(slew_worse, 1.0) == ({0}, set())
    assert grid.refinement(load_worse, 1.0) == (set(), {1})


def test_refine_adds_geometric_middles():
    index = grid.refine([1.0, 4.0, 16.0], {1})
    assert index == [1.0, 4.0, 8.0, 16.0]


# ----------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------

def linear(offset, slope, calls):
    def slew_at(load):
        calls.append(load)
        return offset + slope * load
    return slew_at


def test_search_finds_the_load_of_the_target():
    calls = []
    load = grid.search_load(linear(0.2e-9, 1e4, calls), 50e-15, 200e-15, 1.5e-9, steps=12)
    assert load == pytest.approx(130e-15, rel=5e-3, abs=0)
    assert load <= 130e-15
    assert calls[:2] == [50e-15, 200e-15] and len(calls) == 14


def test_search_bracket_below_the_target_fails():
    with pytest.raises(GridError, match="high end stays below"):
        grid.search_load(linear(0.2e-9, 1e4, []), 10e-15, 100e-15, 1.5e-9)


def test_search_bracket_above_the_target_fails():
    with pytest.raises(GridError, match="low end already reaches"):
        grid.search_load(linear(0.2e-9, 1e4, []), 140e-15, 300e-15, 1.5e-9)


def test_search_bracket_just_either_side():
    target = 1.5e-9
    slew_at = linear(0.0, 1e4, [])
    assert grid.search_load(slew_at, 149.9e-15, 150.1e-15, target, steps=4) < 150e-15
    with pytest.raises(GridError):
        grid.search_load(slew_at, 150e-15, 151e-15, target, steps=4)
    with pytest.raises(GridError):
        grid.search_load(slew_at, 148e-15, 149.99e-15, target, steps=4)


# ----------------------------------------------------------------------
# Predicted misses
# ----------------------------------------------------------------------

X = [1.0, 2.0, 4.0, 8.0]
Y = [10.0, 30.0, 60.0]


def table(function):
    return [[function(x, y) for y in Y] for x in X]


@pytest.mark.parametrize("i", [0, 1, 2])
def test_quadratic_along_slew_is_predicted_exactly(i):
    values = table(lambda x, y: 3.0 * x * x + 0.1 * y)
    j = 1
    middle = (X[i] + X[i + 1]) / 2
    actual = grid.bilinear(X, Y, values, middle, Y[j]) - (3.0 * middle ** 2 + 0.1 * Y[j])
    assert grid.predicted_miss(X, Y, values, "slew", i, j) == pytest.approx(abs(actual))


@pytest.mark.parametrize("j", [0, 1])
def test_quadratic_along_load_is_predicted_exactly_in_the_last_interval_too(j):
    values = table(lambda x, y: 0.5 * x + 0.02 * y * y)
    i = 3
    middle = (Y[j] + Y[j + 1]) / 2
    actual = grid.bilinear(X, Y, values, X[i], middle) - (0.5 * X[i] + 0.02 * middle ** 2)
    assert grid.predicted_miss(X, Y, values, "load", i, j) == pytest.approx(abs(actual))


def test_bilinear_surface_predicts_no_miss_anywhere():
    values = table(lambda x, y: 2.0 + 0.3 * x + 0.01 * y + 0.05 * x * y)
    assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4
    for x, y, kind, i, j in grid.between_points(X, Y):
        assert grid.predicted_miss(X, Y, values, kind, i, j) == pytest.approx(0.0, abs=1e-12)


def test_centre_adds_both_axes():
    values = table(lambda x, y: x * x + y * y)
    centre = grid.predicted_miss(X, Y, values, "centre", 1, 0)
    along_slew = max(grid.predicted_miss(X, Y, values, "slew", 1, j) for j in (0, 1))
    along_load = max(grid.predicted_miss(X, Y, values, "load", i, 0) for i in (1, 2))
    assert centre == pytest.approx(along_slew + along_load)
