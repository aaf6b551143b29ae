import bisect
import math
import operator

PERCENT = 2.5
FLOOR = 1e-12                       # s, suits delay and slew tables only


# TABLE CHECKS

def _axis(index, name):
    try:
        points = [float(value) for value in index]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if len(points) < 2:
        raise ValueError(f"{name} has {len(points)} point(s), fewer than two")
    for position, value in enumerate(points):
        if not math.isfinite(value):
            raise ValueError(f"{name}[{position}] is not finite ({value})")
    for position in range(1, len(points)):
        if not points[position] > points[position - 1]:
            raise ValueError(f"{name} is not strictly increasing at position {position} "
                             f"({points[position - 1]:g} then {points[position]:g})")
    return points


def _row(values, size, name):
    try:
        row = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if len(row) != size:
        raise ValueError(f"{name} has {len(row)} entries for {size} index points")
    for position, value in enumerate(row):
        if not math.isfinite(value):
            raise ValueError(f"{name}[{position}] is not finite ({value})")
    return row


def _grid(index_1, index_2, values):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    try:
        rows = list(values)
    except TypeError as error:
        raise ValueError("values is not a table") from error
    if len(rows) != len(axis_1):
        raise ValueError(f"values has {len(rows)} rows for {len(axis_1)} index_1 points")
    table = [_row(row, len(axis_2), f"values[{i}]") for i, row in enumerate(rows)]
    return axis_1, axis_2, table


def _point(x, name):
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"lookup point {name} is not finite ({x})")
    return x


def _limits(percent, floor):
    if not (math.isfinite(percent) and percent >= 0):
        raise ValueError(f"percent must be finite and not negative, not {percent}")
    if not (math.isfinite(floor) and floor > 0):
        raise ValueError(f"floor must be finite and positive, not {floor}")


# LOOKUP

def _locate(axis, x):
    """Interval holding x and the fraction of the way across it."""
    # Points outside the index are clamped to the edge interval and the fraction runs past
    # 0 or 1, which gives OpenSTA's linear extrapolation.
    lower = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    fraction = (x - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def _lookup(axis_1, axis_2, table, x1, x2):
    i, t1 = _locate(axis_1, x1)
    j, t2 = _locate(axis_2, x2)
    return ((1 - t1) * (1 - t2) * table[i][j] + t1 * (1 - t2) * table[i + 1][j]
            + t1 * t2 * table[i + 1][j + 1] + (1 - t1) * t2 * table[i][j + 1])


def linear(index, values, x):
    axis = _axis(index, "index")
    row = _row(values, len(axis), "values")
    lower, fraction = _locate(axis, _point(x, "x"))
    return (1 - fraction) * row[lower] + fraction * row[lower + 1]


def bilinear(index_1, index_2, values, x1, x2):
    """NLDM lookup, with values[i][j] at index_1[i] and index_2[j]."""
    axis_1, axis_2, table = _grid(index_1, index_2, values)
    return _lookup(axis_1, axis_2, table, _point(x1, "x1"), _point(x2, "x2"))


# CENTRE CHECK

def centres(index_1, index_2):
    """(i, j, x1, x2) at the middle of every grid cell."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")

    # Arithmetic midpoints even on a log-spaced index, because the lookup is linear in the
    # index values.
    return [(i, j, (axis_1[i] + axis_1[i + 1]) / 2, (axis_2[j] + axis_2[j + 1]) / 2)
            for i in range(len(axis_1) - 1) for j in range(len(axis_2) - 1)]


def ratio_to_bound(simulated, interpolated, percent=PERCENT, floor=FLOOR):
    """Error over the larger of percent of the simulated value and the floor; NaN gives inf."""
    _limits(percent, floor)
    simulated = float(simulated)
    interpolated = float(interpolated)
    ratio = abs(interpolated - simulated) / max(percent / 100 * abs(simulated), floor)
    return ratio if math.isfinite(ratio) else math.inf


def centre_misses(index_1, index_2, values, simulated, percent=PERCENT, floor=FLOOR):
    """Cells whose centre misses the bound, as (i, j, interpolated, simulated, ratio), worst first."""
    axis_1, axis_2, table = _grid(index_1, index_2, values)
    _limits(percent, floor)
    cells = centres(axis_1, axis_2)

    # Simulated centres against the grid
    expected = {(i, j) for i, j, _, _ in cells}
    missing = sorted(expected - set(simulated))
    if missing:
        shown = ", ".join(str(cell) for cell in missing[:3])
        raise ValueError(f"no simulated value at {len(missing)} cell centre(s), first {shown}")
    unknown = sorted(set(simulated) - expected, key=repr)
    if unknown:
        shown = ", ".join(repr(cell) for cell in unknown[:3])
        raise ValueError(f"simulated values for {len(unknown)} cell(s) outside the "
                         f"{len(axis_1) - 1} by {len(axis_2) - 1} grid, first {shown}")

    # Bound at every centre
    misses = []
    for i, j, x1, x2 in cells:
        value = float(simulated[(i, j)])
        interpolated = _lookup(axis_1, axis_2, table, x1, x2)
        ratio = ratio_to_bound(value, interpolated, percent, floor)
        if ratio > 1:
            misses.append((i, j, interpolated, value, ratio))
    misses.sort(key=lambda miss: (-miss[4], miss[0], miss[1]))
    return misses


# REFINEMENT

def refined(index_1, index_2, misses):
    """Both indices with the midpoint of every missed cell's intervals added."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    rows, columns = set(), set()
    for miss in misses:
        try:
            i, j = operator.index(miss[0]), operator.index(miss[1])
        except (TypeError, IndexError) as error:
            raise ValueError(f"miss {miss!r} does not begin with integer cell indices") from error
        if not (0 <= i < len(axis_1) - 1 and 0 <= j < len(axis_2) - 1):
            raise ValueError(f"miss at cell ({i}, {j}) is outside the "
                             f"{len(axis_1) - 1} by {len(axis_2) - 1} grid")
        rows.add(i)
        columns.add(j)
    return _split(axis_1, rows), _split(axis_2, columns)


def _second_difference(axis, values, k):
    """Second divided difference of values over axis points k-1, k and k+1."""
    left = (values[k] - values[k - 1]) / (axis[k] - axis[k - 1])
    right = (values[k + 1] - values[k]) / (axis[k + 1] - axis[k])
    return 2 * (right - left) / (axis[k + 1] - axis[k - 1])


def _interval_term(axis, rows, k):
    """Estimated bilinear error at the middle of interval k of one axis, h^2/8 times the
    curvature, from the rows that bound the cell. None for a two-point axis."""
    if len(axis) < 3:
        return None
    ends = [end for end in (k, k + 1) if 1 <= end <= len(axis) - 2]
    curvatures = [abs(_second_difference(axis, row, end)) for row in rows for end in ends]
    width = axis[k + 1] - axis[k]
    return width * width / 8 * sum(curvatures) / len(curvatures)


def split_axes(index_1, index_2, values, i, j, bound):
    """Which axes of cell (i, j) to split: the one with the larger curvature term, and the
    other as well where its own term passes half the bound."""
    axis_1, axis_2, table = _grid(index_1, index_2, values)
    along_1 = _interval_term(axis_1, [[row[j] for row in table], [row[j + 1] for row in table]], i)
    along_2 = _interval_term(axis_2, [table[i], table[i + 1]], j)
    if along_1 is None or along_2 is None:
        return True, True
    first = along_1 >= along_2 or along_1 > bound / 2
    second = along_2 > along_1 or along_2 > bound / 2
    return first, second


def refined_by_axis(index_1, index_2, rows, columns):
    """Both indices with the midpoints of the named index_1 and index_2 intervals added."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    for name, axis, intervals in (("index_1", axis_1, rows), ("index_2", axis_2, columns)):
        for k in intervals:
            if not 0 <= operator.index(k) < len(axis) - 1:
                raise ValueError(f"{name} interval {k} is outside its {len(axis) - 1} intervals")
    return _split(axis_1, rows), _split(axis_2, columns)


def _split(axis, intervals):
    points = set(axis)
    points.update((axis[k] + axis[k + 1]) / 2 for k in intervals)
    return sorted(points)
