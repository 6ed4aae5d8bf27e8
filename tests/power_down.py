import re

POWER_DOWN_UNIT = re.compile(r"^XMSW_c\d+u\d+\s|^XMPD\d_c\d+u\d+\s", re.IGNORECASE)


def without_power_down(text):
    """A core or pair netlist with MSW shorted and MPD1 and MPD2 left out, as hand_core has neither."""
    kept, dropping = [], False
    for line in text.splitlines(keepends=True):
        if not line.startswith("+"):
            dropping = bool(POWER_DOWN_UNIT.match(line))
        if not dropping:
            kept.append(line)
    bare, count = re.subn(r"(?<=\s)s3(?=\s)", "VDD", "".join(kept))
    assert count, "no M3 unit has its source on s3"
    return bare
