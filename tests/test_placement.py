import pytest

from outrig.magic.placement import half_row, symmetric_row

COUNTS = [(a, b) for a in range(0, 9) for b in range(0, 9) if a + b and not (a % 2 and b % 2)]


@pytest.mark.parametrize("count_a, count_b", COUNTS)
def test_row_is_symmetric_and_complete(count_a, count_b):
    row = symmetric_row(count_a, count_b)
    assert row == row[::-1]
    assert (row.count("A"), row.count("B")) == (count_a, count_b)


@pytest.mark.parametrize("count_a, count_b", [(1, 1), (1, 3), (3, 1), (5, 7)])
def test_two_odd_counts_are_refused(count_a, count_b):
    with pytest.raises(ValueError, match="both odd"):
        symmetric_row(count_a, count_b)


def test_fewer_units_spread_in_either_order():
    # the less numerous kind sits in the middle of its share, whichever kind it is
    assert half_row(1, 2) == "BAB"
    assert half_row(2, 1) == "ABA"
    assert half_row(1, 3) == "BBAB"
    assert half_row(3, 1) == "AABA"
    assert half_row(2, 4) == "BABBAB"
    assert half_row(0, 3) == "BBB"
