import bisect


class TableLookupError(ValueError):
    pass


def _interval(index, x, axis):
    if len(index) < 2:
        raise TableLookupError(f"{axis} needs two entries to interpolate, has {len(index)}")
    if not index[0] <= x <= index[-1]:
        raise TableLookupError(f"{axis} value {x:g} lies outside {index[0]:g} to {index[-1]:g}")
    i = min(bisect.bisect_right(index, x) - 1, len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def bilinear(index_1, index_2, values, x1, x2):
    """Liberty's lookup between grid points: linear in each axis, row i for index_1[i]."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableLookupError(f"values are not {len(index_1)} rows of {len(index_2)}")
    i, u = _interval(index_1, x1, "index_1")
    j, v = _interval(index_2, x2, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
