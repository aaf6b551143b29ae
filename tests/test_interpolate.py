import math

import numpy as np
import pytest

from ufleak import interpolate

SLEWS = [1e-11, 5e-11, 2e-10, 6e-10]                # s
LOADS = [1e-15, 4e-15, 1.6e-14]                     # F


def plane(x1, x2):
    """Bilinear in slew and load with four different coefficients."""
    return 2e-11 + 0.3 * x1 + 1500 * x2 + 4e13 * x1 * x2


def plane_table():
    return [[plane(x1, x2) for x2 in LOADS] for x1 in SLEWS]


# Not one bilinear surface, so the cell that is picked matters
HAND_SLEWS = [1e-11, 5e-11, 2e-10]
HAND_LOADS = [1e-15, 5e-15, 2e-14]
HAND_TABLE = [[1e-11, 2e-11, 5e-11],
              [2e-11, 3e-11, 7e-11],
              [4e-11, 6e-11, 1.2e-10]]


def flat(value, rows=2, columns=2):
    """A table of one value on a grid from 0 to 100 ps and 0 to 10 fF."""
    index_1 = [1e-10 * k / (rows - 1) for k in range(rows)]
    index_2 = [1e-14 * k / (columns - 1) for k in range(columns)]
    return index_1, index_2, [[value] * columns for _ in range(rows)]


# LINEAR

def test_linear_inside_on_points_and_outside():
    index, values = [1.0, 2.0, 4.0], [10.0, 20.0, 60.0]
    assert interpolate.linear(index, values, 3.0) == pytest.approx(40.0)
    assert interpolate.linear(index, values, 2.0) == 20.0
    assert interpolate.linear(index, values, 4.0) == 60.0
    assert interpolate.linear(index, values, 5.0) == pytest.approx(80.0)
    assert interpolate.linear(index, values, 0.0) == pytest.approx(0.0, abs=1e-12)


# BILINEAR

@pytest.mark.parametrize("x1, x2", [
    (3e-11, 2.5e-15),               # first cell, off both axes
    (1.2e-10, 7e-15),               # interior cell
    (4e-10, 1e-14),                 # last interval of both axes
    (1e-12, 1e-16),                 # below both ends
    (1e-9, 3e-14),                  # above both ends
    (1e-12, 3e-14),                 # below on one axis, above on the other
])
def test_bilinear_reproduces_a_bilinear_surface(x1, x2):
    value = interpolate.bilinear(SLEWS, LOADS, plane_table(), x1, x2)
    assert value == pytest.approx(plane(x1, x2), rel=1e-12, abs=0)


def test_bilinear_on_a_table_worked_by_hand():
    # First cell at a quarter of the way along both axes
    assert interpolate.bilinear(HAND_SLEWS, HAND_LOADS, HAND_TABLE, 2e-11, 2e-15) == \
        pytest.approx(1.5e-11, rel=1e-12, abs=0)

    # Last cell at 0.2 along index_1 and 0.6 along index_2
    # 0.32 * 30 ps + 0.08 * 60 ps + 0.12 * 120 ps + 0.48 * 70 ps
    assert interpolate.bilinear(HAND_SLEWS, HAND_LOADS, HAND_TABLE, 8e-11, 1.4e-14) == \
        pytest.approx(6.24e-11, rel=1e-12, abs=0)

    # Past the last slew (fraction 2) and below the first load (fraction -0.25)
    # -2.5 * 20 ps + 2.5 * 40 ps - 0.5 * 60 ps + 0.25 * 30 ps
    assert interpolate.bilinear(HAND_SLEWS, HAND_LOADS, HAND_TABLE, 3.5e-10, 0.0) == \
        pytest.approx(5.25e-11, rel=1e-12, abs=0)


def test_grid_points_give_the_table_value_exactly():
    table = plane_table()
    for i, x1 in enumerate(SLEWS):
        for j, x2 in enumerate(LOADS):
            assert interpolate.bilinear(SLEWS, LOADS, table, x1, x2) == table[i][j]
    assert interpolate.bilinear(HAND_SLEWS, HAND_LOADS, HAND_TABLE, 2e-10, 2e-14) == 1.2e-10


def test_grid_lines_follow_the_row_and_column():
    x1, x2 = 2e-10, 9e-15
    along_row = interpolate.linear(LOADS, plane_table()[2], x2)
    assert interpolate.bilinear(SLEWS, LOADS, plane_table(), x1, x2) == pytest.approx(along_row, rel=1e-12, abs=0)
    column = [row[2] for row in HAND_TABLE]
    along_column = interpolate.linear(HAND_SLEWS, column, 1e-10)
    assert interpolate.bilinear(HAND_SLEWS, HAND_LOADS, HAND_TABLE, 1e-10, 2e-14) == \
        pytest.approx(along_column, rel=1e-12, abs=0)


def test_numpy_input_gives_plain_float():
    value = interpolate.bilinear(np.array(SLEWS), np.array(LOADS), np.array(plane_table()),
                                 np.float64(3e-11), np.float64(2.5e-15))
    assert type(value) is float
    assert value == pytest.approx(plane(3e-11, 2.5e-15), rel=1e-12, abs=0)


# CENTRES

def test_centres_are_arithmetic_midpoints():
    cells = interpolate.centres([1e-12, 1e-10, 3e-10], [1e-15, 3e-15])
    assert [(i, j) for i, j, _, _ in cells] == [(0, 0), (1, 0)]
    assert cells[0][2:] == pytest.approx((5.05e-11, 2e-15), rel=1e-12, abs=0)
    assert cells[1][2:] == pytest.approx((2e-10, 2e-15), rel=1e-12, abs=0)


def test_surface_sampled_at_centres_has_no_misses():
    simulated = {(i, j): plane(x1, x2) for i, j, x1, x2 in interpolate.centres(SLEWS, LOADS)}
    assert interpolate.centre_misses(SLEWS, LOADS, plane_table(), simulated) == []


# MISS DECISION

@pytest.mark.parametrize("value, simulated, missed", [
    (102.49e-12, 100e-12, False),   # 2.49 %
    (102.51e-12, 100e-12, True),    # 2.51 %
    (97.51e-12, 100e-12, False),
    (97.49e-12, 100e-12, True),
    (20.99e-12, 20e-12, False),     # 4.95 %, inside the 1 ps floor
    (21.01e-12, 20e-12, True),
    (0.99e-12, 0.0, False),
    (1.01e-12, 0.0, True),
])
def test_miss_at_the_percent_limit_and_the_floor(value, simulated, missed):
    index_1, index_2, table = flat(value)
    misses = interpolate.centre_misses(index_1, index_2, table, {(0, 0): simulated})
    assert bool(misses) is missed
    if missed:
        i, j, interpolated, echoed, ratio = misses[0]
        assert (i, j, echoed) == (0, 0, simulated)
        assert interpolated == pytest.approx(value, rel=1e-12, abs=0)
        assert 1 < ratio < 1.02


def test_ratio_to_bound():
    assert interpolate.ratio_to_bound(100e-12, 105e-12) == pytest.approx(2.0)
    assert interpolate.ratio_to_bound(20e-12, 20.5e-12) == pytest.approx(0.5)
    assert interpolate.ratio_to_bound(100e-12, 105e-12, percent=5.0) == pytest.approx(1.0)
    assert interpolate.ratio_to_bound(1e-12, 1.05e-12, floor=1e-13) == pytest.approx(0.5)
    assert interpolate.ratio_to_bound(float("nan"), 1e-12) == math.inf
    assert interpolate.ratio_to_bound(1e-12, float("nan")) == math.inf
    assert interpolate.ratio_to_bound(math.inf, 1e-12) == math.inf
    assert interpolate.ratio_to_bound(math.inf, math.inf) == math.inf
    with pytest.raises(ValueError, match="floor"):
        interpolate.ratio_to_bound(0.0, 1e-12, floor=0.0)


# ORDERING

def test_misses_come_back_worst_first_in_either_order():
    index_1, index_2, table = flat(100e-12, columns=3)
    given = [((0, 0), 90e-12), ((0, 1), 50e-12)]  # ratios about 4.4 and 40
    for pairs in (given, given[::-1]):
        misses = interpolate.centre_misses(index_1, index_2, table, dict(pairs))
        assert [(i, j) for i, j, *_ in misses] == [(0, 1), (0, 0)]
        assert misses[0][4] > misses[1][4]


def test_equal_ratios_are_ordered_by_cell():
    index_1, index_2, table = flat(100e-12, rows=3, columns=3)
    simulated = {(1, 1): 50e-12, (0, 1): 50e-12, (1, 0): 100e-12, (0, 0): 50e-12}
    misses = interpolate.centre_misses(index_1, index_2, table, simulated)
    assert [(i, j) for i, j, *_ in misses] == [(0, 0), (0, 1), (1, 1)]


# FAILURES

def test_missing_centre_is_an_error():
    index_1, index_2, table = flat(100e-12, columns=3)
    with pytest.raises(ValueError, match=r"no simulated value .* \(0, 1\)"):
        interpolate.centre_misses(index_1, index_2, table, {(0, 0): 100e-12})


def test_centre_outside_the_grid_is_an_error():
    index_1, index_2, table = flat(100e-12)
    with pytest.raises(ValueError, match="outside"):
        interpolate.centre_misses(index_1, index_2, table, {(0, 0): 100e-12, (0, 1): 100e-12})


def test_nan_simulated_value_is_a_miss():
    index_1, index_2, table = flat(100e-12, columns=3)
    misses = interpolate.centre_misses(index_1, index_2, table,
                                       {(0, 0): 100e-12, (0, 1): float("nan")})
    assert len(misses) == 1
    i, j, interpolated, simulated, ratio = misses[0]
    assert (i, j, ratio) == (0, 1, math.inf)
    assert math.isnan(simulated)


BAD_TABLES = [
    ([1e-11, 5e-11, 5e-11], [1e-15, 4e-15], [[1, 2], [3, 4], [5, 6]], "strictly increasing"),
    ([1e-11, 5e-11, 2e-11], [1e-15, 4e-15], [[1, 2], [3, 4], [5, 6]], "strictly increasing"),
    ([1e-11, 5e-11], [1e-15, 4e-15], [[1, 2], [3]], r"values\[1\] has 1 entries"),
    ([1e-11, 5e-11], [1e-15, 4e-15], [[1, 2], [3, 4], [5, 6]], "3 rows for 2"),
    ([1e-11, 5e-11], [1e-15, 4e-15], [1, 2], "not a list of numbers"),
    ([1e-11], [1e-15, 4e-15], [[1, 2]], "fewer than two"),
    ([1e-11, 5e-11], [1e-15], [[1], [2]], "fewer than two"),
    ([1e-11, 5e-11], [1e-15, 4e-15], [[1, 2], [3, float("nan")]], "not finite"),
    ([1e-11, float("inf")], [1e-15, 4e-15], [[1, 2], [3, 4]], "not finite"),
]


@pytest.mark.parametrize("index_1, index_2, values, message", BAD_TABLES)
def test_bad_tables_are_refused(index_1, index_2, values, message):
    with pytest.raises(ValueError, match=message):
        interpolate.bilinear(index_1, index_2, values, 2e-11, 2e-15)
    with pytest.raises(ValueError, match=message):
        interpolate.centre_misses(index_1, index_2, values, {})


def test_bad_axes_are_refused_everywhere():
    with pytest.raises(ValueError, match="fewer than two"):
        interpolate.linear([1e-11], [1.0], 1e-11)
    with pytest.raises(ValueError, match="strictly increasing"):
        interpolate.linear([1e-11, 1e-11], [1.0, 2.0], 1e-11)
    with pytest.raises(ValueError, match="entries for 2"):
        interpolate.linear([1e-11, 2e-11], [1.0, 2.0, 3.0], 1e-11)
    with pytest.raises(ValueError, match="strictly increasing"):
        interpolate.centres([1e-11, 2e-11], [2e-15, 1e-15])
    with pytest.raises(ValueError, match="fewer than two"):
        interpolate.refined([1e-11], [1e-15, 2e-15], [])


# REFINEMENT

def test_refined_inserts_each_midpoint_once():
    index_1, index_2 = [1e-11, 3e-11, 7e-11], [1e-15, 3e-15, 9e-15]
    misses = [(0, 1, 0.0, 0.0, 3.0), (0, 0, 0.0, 0.0, 2.0), (1, 1, 0.0, 0.0, 1.5)]
    new_1, new_2 = interpolate.refined(index_1, index_2, misses)
    assert new_1 == pytest.approx([1e-11, 2e-11, 3e-11, 5e-11, 7e-11], rel=1e-12, abs=0)
    assert new_2 == pytest.approx([1e-15, 2e-15, 3e-15, 6e-15, 9e-15], rel=1e-12, abs=0)
    assert len(set(new_1)) == len(new_1) and len(set(new_2)) == len(new_2)


def test_refined_one_cell_and_none():
    index_1, index_2 = [1e-11, 3e-11, 7e-11], [1e-15, 3e-15, 9e-15]
    new_1, new_2 = interpolate.refined(index_1, index_2, [(1, 0, 0.0, 0.0, 1.2)])
    assert new_1 == pytest.approx([1e-11, 3e-11, 5e-11, 7e-11], rel=1e-12, abs=0)
    assert new_2 == pytest.approx([1e-15, 2e-15, 3e-15, 9e-15], rel=1e-12, abs=0)
    assert interpolate.refined(index_1, index_2, []) == (index_1, index_2)
    with pytest.raises(ValueError, match="outside"):
        interpolate.refined(index_1, index_2, [(2, 0, 0.0, 0.0, 1.2)])


def test_refinement_round_trip():
    simulated = {(i, j): plane(x1, x2) * 1.1 for i, j, x1, x2 in interpolate.centres(SLEWS, LOADS)}
    misses = interpolate.centre_misses(SLEWS, LOADS, plane_table(), simulated)
    assert len(misses) == (len(SLEWS) - 1) * (len(LOADS) - 1)
    new_1, new_2 = interpolate.refined(SLEWS, LOADS, misses)
    assert len(new_1) == 2 * len(SLEWS) - 1 and len(new_2) == 2 * len(LOADS) - 1
    assert set(SLEWS) <= set(new_1) and set(LOADS) <= set(new_2)


# AXIS CHOICE

AXIS = [1.0, 2.0, 4.0, 8.0]


def curved(first, second):
    """first * x1^2 + second * x2^2 over AXIS by AXIS."""
    return [[first * x1 * x1 + second * x2 * x2 for x2 in AXIS] for x1 in AXIS]


def test_the_curved_axis_is_split_in_either_order():
    assert interpolate.split_axes(AXIS, AXIS, curved(1.0, 0.0), 1, 1, 100.0) == (True, False)
    assert interpolate.split_axes(AXIS, AXIS, curved(0.0, 1.0), 1, 1, 100.0) == (False, True)
    assert interpolate.split_axes(AXIS, AXIS, curved(1.0, 0.5), 1, 1, 100.0) == (True, False)
    assert interpolate.split_axes(AXIS, AXIS, curved(0.5, 1.0), 1, 1, 100.0) == (False, True)


def test_the_lesser_axis_is_split_past_half_the_bound():
    # cell (1, 1) spans 2 to 4 on both axes: the term is 2^2 / 8 times the curvature of 2 per unit
    term = 4 / 8 * 2 * 0.5
    table = curved(1.0, 0.5)
    assert interpolate.split_axes(AXIS, AXIS, table, 1, 1, 2 * term * 1.001) == (True, False)
    assert interpolate.split_axes(AXIS, AXIS, table, 1, 1, 2 * term * 0.999) == (True, True)


def test_a_two_point_axis_is_always_split():
    table = [[1.0, 2.0], [3.0, 5.0], [9.0, 12.0], [20.0, 30.0]]
    assert interpolate.split_axes(AXIS, [1.0, 2.0], table, 1, 0, 1.0) == (True, True)


def test_refined_by_axis_splits_only_the_named_intervals():
    new_1, new_2 = interpolate.refined_by_axis(AXIS, AXIS, {0, 2}, set())
    assert new_1 == [1.0, 1.5, 2.0, 4.0, 6.0, 8.0] and new_2 == AXIS
    with pytest.raises(ValueError, match="index_2 interval 3"):
        interpolate.refined_by_axis(AXIS, AXIS, set(), {3})
    with pytest.raises(ValueError, match="not strictly increasing"):
        interpolate.refined_by_axis([1.0, 1.0, 2.0], AXIS, {0}, set())
