from bisect import bisect_right

import numpy as np


class LibertyError(Exception):
    pass


def _interval(index, value):
    if len(index) < 2:
        raise LibertyError(f"index {list(index)} has fewer than two points")
    position = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
    outside = value < index[0] or value > index[-1]
    return position, outside


def lookup(index_1, index_2, values, value_1, value_2):
    """Bilinear NLDM lookup; beyond the last index it extrapolates from the last interval and says so."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"table of shape {values.shape} does not fit indices of {len(index_1)} and {len(index_2)}")
    if any(b <= a for a, b in zip(index_1, index_1[1:])) or any(b <= a for a, b in zip(index_2, index_2[1:])):
        raise LibertyError("index values must rise strictly")
    row, outside_1 = _interval(index_1, value_1)
    column, outside_2 = _interval(index_2, value_2)
    x0, x1 = index_1[row], index_1[row + 1]
    y0, y1 = index_2[column], index_2[column + 1]
    u = (value_1 - x0) / (x1 - x0)
    v = (value_2 - y0) / (y1 - y0)
    corners = values[row:row + 2, column:column + 2]
    result = ((1 - u) * (1 - v) * corners[0, 0] + (1 - u) * v * corners[0, 1]
              + u * (1 - v) * corners[1, 0] + u * v * corners[1, 1])
    return float(result), outside_1 or outside_2
