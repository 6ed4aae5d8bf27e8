import klayout.db as kdb

from .extract import LayoutError

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}


def device_region(extraction):
    """Every device body that a guard ring must surround."""
    return (extraction.layer("diff") + extraction.layer("capm")
            + (extraction.layer("poly") & extraction.layer("poly_res"))).merged()


def rings(extraction, tap):
    """Pieces of tap of one type that close round a hole, with the region inside each."""
    taps = (extraction.layer("tap") & extraction.layer(IMPLANTS[tap])).merged()
    found = []
    for piece in taps.each():
        if piece.holes() == 0:
            continue
        hull = kdb.Region(kdb.Polygon(list(piece.each_point_hull())))
        found.append((piece, hull - kdb.Region(piece)))
    return taps, found


def check_ring(extraction, tap):
    """(passed, words): a closed ring of the declared tap type holds every device of the cell."""
    if tap is None:
        return False, "the cell declares no guard ring"
    if tap not in IMPLANTS:
        raise ValueError(f"tap: {tap!r} is not one of {', '.join(IMPLANTS)}")
    devices = device_region(extraction)
    if devices.is_empty():
        raise LayoutError("no device in the cell for a ring to surround")
    taps, found = rings(extraction, tap)
    for piece, inside in found:
        if (devices - inside).is_empty():
            box = piece.bbox()
            dbu = extraction.layout.dbu
            return True, (f"closed {tap} ring of {box.width() * dbu:.2f} x "
                          f"{box.height() * dbu:.2f} um round every device")
    other = next(name for name in IMPLANTS if name != tap)
    if any((devices - inside).is_empty() for _, inside in rings(extraction, other)[1]):
        return False, f"the ring round the devices is {other}, not the declared {tap}"
    if taps.is_empty():
        return False, f"no {tap} in the cell"
    if not found:
        return False, f"the {tap} does not close: no piece of it has a hole"
    return False, f"no closed {tap} ring holds every device"
