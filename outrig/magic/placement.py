def half_row(count_a, count_b):
    """One half of a symmetric row of A and B units, read from the row end inwards.

    The less numerous kind is spread evenly, each unit in the middle of its share of the half.
    """
    if count_a == 0 or count_b == 0:
        return "A" * count_a + "B" * count_b
    if count_b <= count_a:
        minority, majority, count = "B", "A", count_b
    else:
        minority, majority, count = "A", "B", count_a
    length = count_a + count_b
    spots = {(2 * index + 1) * length // (2 * count) for index in range(count)}
    return "".join(minority if spot in spots else majority for spot in range(length))


def symmetric_row(count_a, count_b):
    """A row that reads the same from either end, so that the centroids of A and B coincide."""
    if count_a % 2 and count_b % 2:
        raise ValueError(f"{count_a} A and {count_b} B units are both odd, so no row of them "
                         f"is symmetric about its centre")
    middle = "A" if count_a % 2 else "B" if count_b % 2 else ""
    half = half_row(count_a // 2, count_b // 2)
    return half + middle + half[::-1]
