import pytest

from adkin.liberty.lookup import TableLookupError, bilinear

INDEX_1 = [5.0, 40.0, 320.0]
INDEX_2 = [10.0, 80.0, 160.0]
VALUES = [[1.0, 3.0, 11.0],
          [2.0, 7.0, 13.0],
          [5.0, 17.0, 29.0]]


def test_grid_points_come_back_unchanged():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x1, x2) == VALUES[i][j]


def test_off_the_grid_in_both_axes_by_hand():
    # index_1 22.5 is half way from 5 to 40, index_2 45 half way from 10 to 80
    assert bilinear(INDEX_1, INDEX_2, VALUES, 22.5, 45.0) == pytest.approx((1 + 3 + 2 + 7) / 4, abs=1e-12)
    # a quarter into the first interval of index_1 and three quarters into the first of index_2
    expected = 0.75 * 0.25 * 1 + 0.25 * 0.25 * 2 + 0.75 * 0.75 * 3 + 0.25 * 0.75 * 7
    assert bilinear(INDEX_1, INDEX_2, VALUES, 13.75, 62.5) == pytest.approx(expected, abs=1e-12)


def test_last_interval_of_both_axes_by_hand():
    # index_1 250 is 0.75 of the way from 40 to 320, index_2 100 is 0.25 from 80 to 160
    expected = 0.25 * 0.75 * 7 + 0.75 * 0.75 * 17 + 0.25 * 0.25 * 13 + 0.75 * 0.25 * 29
    assert bilinear(INDEX_1, INDEX_2, VALUES, 250.0, 100.0) == pytest.approx(expected, abs=1e-12)


def test_last_interval_of_one_axis_and_first_of_the_other_by_hand():
    # index_1 110 is 0.25 of the way from 40 to 320, index_2 27.5 is 0.25 from 10 to 80
    expected = 0.75 * 0.75 * 2 + 0.25 * 0.75 * 5 + 0.75 * 0.25 * 7 + 0.25 * 0.25 * 17
    assert bilinear(INDEX_1, INDEX_2, VALUES, 110.0, 27.5) == pytest.approx(expected, abs=1e-12)
    # index_1 31.25 is 0.75 of the way from 5 to 40, index_2 140 is 0.75 from 80 to 160
    expected = 0.25 * 0.25 * 3 + 0.75 * 0.25 * 7 + 0.25 * 0.75 * 11 + 0.75 * 0.75 * 13
    assert bilinear(INDEX_1, INDEX_2, VALUES, 31.25, 140.0) == pytest.approx(expected, abs=1e-12)

def test_axes_are_not_interchangeable():
    transposed = [list(row) for row in zip(*VALUES)]
    assert bilinear(INDEX_1, INDEX_2, VALUES, 40.0, 160.0) == 13.0
    assert bilinear(INDEX_2, INDEX_1, transposed, 160.0, 40.0) == 13.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 40.0, 10.0) != bilinear(INDEX_1, INDEX_2, transposed, 40.0, 10.0)


@pytest.mark.parametrize("x1, x2", [(4.9, 80.0), (320.1, 80.0), (40.0, 9.9), (40.0, 160.1)])
def test_outside_the_grid_fails(x1, x2):
    with pytest.raises(TableLookupError, match="lies outside"):
        bilinear(INDEX_1, INDEX_2, VALUES, x1, x2)


def test_ragged_values_fail():
    with pytest.raises(TableLookupError, match="not 3 rows of 3"):
        bilinear(INDEX_1, INDEX_2, [[1, 2, 3], [4, 5], [6, 7, 8]], 10.0, 20.0)
