import pytest

from outrig.magic import CommonCentroidPair, GuardRing

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def pair(**changes):
    params = dict(name="test_pair", device=NFET, w=10, l=8, units=2, pattern="ABBA")
    params.update(changes)
    return CommonCentroidPair(**params)


def test_unknown_kit_device():
    with pytest.raises(ValueError, match="^device:"):
        pair(device="nokit_nfet")


@pytest.mark.parametrize("device, w", [(NFET, 0.41), (PFET, 0.41)])
def test_width_under_minimum(device, w):
    with pytest.raises(ValueError, match="^w:"):
        pair(device=device, w=w)


@pytest.mark.parametrize("device, l", [(NFET, 0.49), (PFET, 0.49)])
def test_length_under_minimum(device, l):
    with pytest.raises(ValueError, match="^l:"):
        pair(device=device, l=l)


def test_minimum_sizes_are_accepted():
    pair(w=0.42, l=0.5)


@pytest.mark.parametrize("pattern", ["ABBA", "ABBA/BAAB"])
def test_odd_unit_count(pattern):
    with pytest.raises(ValueError, match="^units:"):
        pair(units=3, pattern=pattern)


def test_unknown_pattern():
    with pytest.raises(ValueError, match="^pattern:"):
        pair(pattern="ABAB")


def test_width_off_the_centring_grid():
    with pytest.raises(ValueError, match="^w:"):
        pair(w=10.005)


def test_ring_smaller_than_content():
    with pytest.raises(ValueError, match="^inner:"):
        GuardRing("ptap", inner=(0, 0, 10, 10), content=(-1, 0, 9, 9))


def test_ring_just_holds_content():
    GuardRing("ptap", inner=(0, 0, 10, 10), content=(0.3, 0.3, 9.7, 9.7))
    with pytest.raises(ValueError, match="^inner:"):
        GuardRing("ptap", inner=(0, 0, 10, 10), content=(0.295, 0.3, 9.7, 9.7))


def test_ring_tap_type_and_width():
    with pytest.raises(ValueError, match="^tap:"):
        GuardRing("nokit_tap", inner=(0, 0, 10, 10))
    with pytest.raises(ValueError, match="^width:"):
        GuardRing("ntap", inner=(0, 0, 10, 10), width=0.4)


def test_patterns_share_a_centroid():
    for candidate in (pair(units=2), pair(units=4), pair(units=4, pattern="ABBA/BAAB"),
                      pair(units=6, pattern="ABBA/BAAB")):
        centres = {}
        for _, kind, _, _, x, y in candidate.units_placed():
            centres.setdefault(kind, []).append((x, y))
        assert len(centres["A"]) == len(centres["B"]) == candidate.units
        mean = {kind: (sum(p[0] for p in points) / len(points),
                       sum(p[1] for p in points) / len(points))
                for kind, points in centres.items()}
        assert mean["A"] == mean["B"]


def test_every_row_ends_in_dummies():
    for row in pair(units=4, pattern="ABBA/BAAB").rows:
        assert row[0] == row[-1] == "D"
        assert "D" not in row[1:-1]


def test_long_pmos_row_gets_one_tap_column_and_no_more():
    assert not pair(device=PFET, w=12, l=0.5, units=2).centre_tap
    assert pair(device=PFET, w=12, l=4, units=2).centre_tap
    assert not pair(device=NFET, w=12, l=4, units=2).centre_tap
    pair(device=PFET, w=12, l=4, units=4)
    with pytest.raises(ValueError, match="^units:"):
        pair(device=PFET, w=12, l=4, units=6)


def test_pmos_pair_sits_in_an_ntap_ring():
    assert pair(device=PFET, w=12, l=4).tap == "ntap"
    assert pair().tap == "ptap"


@pytest.mark.parametrize("ring_width", [0.4, 0.5025, "0.5", None, True])
def test_pair_ring_width(ring_width):
    with pytest.raises(ValueError, match="^ring_width:"):
        pair(ring_width=ring_width)


def test_pair_ring_width_at_minimum():
    pair(ring_width=0.41)


def test_ring_width_off_the_grid():
    with pytest.raises(ValueError, match="^width:"):
        GuardRing("ptap", inner=(0, 0, 10, 10), width=0.5025)


@pytest.mark.parametrize("width", ["0.5", None, False])
def test_ring_width_not_a_number(width):
    with pytest.raises(ValueError, match="^width:"):
        GuardRing("ptap", inner=(0, 0, 10, 10), width=width)
