# ----------------------------------------------------------------------------
# table.py : bilinear lookup in NLDM index space
# ----------------------------------------------------------------------------

import bisect

import numpy as np


class TableError(ValueError):
    pass


def _interval(index, value):
    """Lower end of the interval that holds value; the end intervals extend outward."""
    if len(index) < 2:
        raise TableError("an index needs two points or more")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"index is not rising: {list(index)}")
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def bilinear(index_1, index_2, values, first, second):
    """Value at (first, second) of a table over index_1 by index_2, as OpenSTA looks it up."""
    index_1, index_2 = [float(value) for value in index_1], [float(value) for value in index_2]
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"values are {values.shape}, indices {len(index_1)} by {len(index_2)}")
    row, column = _interval(index_1, first), _interval(index_2, second)
    low_1, high_1 = index_1[row], index_1[row + 1]
    low_2, high_2 = index_2[column], index_2[column + 1]
    share_1 = (first - low_1) / (high_1 - low_1)
    share_2 = (second - low_2) / (high_2 - low_2)
    corner = values[row:row + 2, column:column + 2]
    return float((1 - share_1) * (1 - share_2) * corner[0, 0] + (1 - share_1) * share_2 * corner[0, 1]
                 + share_1 * (1 - share_2) * corner[1, 0] + share_1 * share_2 * corner[1, 1])


def linear(index, values, value):
    """Value at value of a one-axis table, straight between neighbouring slews and beyond the ends, as OpenSTA looks it up."""
    index = [float(point) for point in index]
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index),):
        raise TableError(f"values are {values.shape}, index {len(index)}")
    position = _interval(index, value)
    low, high = index[position], index[position + 1]
    share = (value - low) / (high - low)
    return float((1 - share) * values[position] + share * values[position + 1])
