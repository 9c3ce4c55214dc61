# ----------------------------------------------------------------------------
# test_table.py : bilinear NLDM lookup and extrapolation
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from arc_ledger.table import TableError, bilinear

# Uneven steps, bilinear surface
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.02, 0.1]

# Table that is not bilinear
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0, 80.0]
VALUES  = [[1.0,  2.0,  4.0,  8.0],
           [3.0,  5.0,  9.0, 17.0],
           [7.0, 12.0, 20.0, 40.0]]


def surface(first, second):
    return 1 + 2 * first + 3 * second + 5 * first * second


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [
    (0.02,  0.002),
    (0.13,  0.011),
    (0.17,  0.07),
    (0.03,  0.09),
    (0.05,  0.004),
    (0.2,   0.1),
    (0.001, 0.0005),
    (0.5,   0.3),
    (0.001, 0.3),
])
def test_bilinear_surface(first, second):
    values = [[surface(slew, load) for load in LOADS] for slew in SLEWS]
    assert np.array(values).shape == (3, 4)
    assert len({value for row in values for value in row}) == 12
    assert bilinear(SLEWS, LOADS, values, first, second) == pytest.approx(surface(first, second), rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second, value", [
    (3.0,  30.0,  11.5),
    (1.5,  15.0,   2.75),
    (3.0,  60.0,  21.5),
    (2.0,  40.0,   9.0),
    (4.0,  80.0,  40.0),
    (1.0,  10.0,   1.0),
    (4.0,  20.0,  12.0),
    (6.0, 100.0,  79.0),
    (0.0,   5.0,  -1.0),
    (0.5, 100.0,   4.5),
    (5.0,  15.0,  12.25),
])
def test_bilinear_worked_points(first, second, value):
    assert bilinear(INDEX_1, INDEX_2, VALUES, first, second) == pytest.approx(value, rel=1e-6, abs=0)


def test_bilinear_transposed():
    transposed = np.transpose(VALUES)
    for first, second in [(3.0, 60.0), (6.0, 100.0), (0.0, 5.0)]:
        assert (bilinear(INDEX_2, INDEX_1, transposed, second, first)
                == pytest.approx(bilinear(INDEX_1, INDEX_2, VALUES, first, second), rel=1e-6, abs=0))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("index_1, index_2, values, words", [
    (INDEX_1,         INDEX_2,                  np.zeros((4, 3)), r"values are \(4, 3\), indices 3 by 4"),
    (INDEX_1,         INDEX_2[:3],              VALUES,           r"values are \(3, 4\), indices 3 by 3"),
    ([1.0],           INDEX_2,                  [VALUES[0]],      "two points or more"),
    ([1.0, 4.0, 2.0], INDEX_2,                  VALUES,           r"index is not rising: \[1.0, 4.0, 2.0\]"),
    (INDEX_1,         [10.0, 20.0, 20.0, 80.0], VALUES,           "index is not rising"),
])
def test_bad_table(index_1, index_2, values, words):
    with pytest.raises(TableError, match=words):
        bilinear(index_1, index_2, values, 2.0, 30.0)
