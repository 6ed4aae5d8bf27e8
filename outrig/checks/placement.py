from .extract import LayoutError


def groups(units):
    """Units joined through nets that carry no label, as a series stack is."""
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first_on = {}
    for index, unit in enumerate(units):
        for terminal in unit.terminals:
            if terminal.names:
                continue
            if terminal.net in first_on:
                parent[root(index)] = root(first_on[terminal.net])
            else:
                first_on[terminal.net] = index
    members = {}
    for index in range(len(units)):
        members.setdefault(root(index), []).append(index)
    return list(members.values())


def sections_of(units, sections):
    """The section letter of each unit: the one whose port its group reaches, D for none."""
    letters = [None] * len(units)
    for members in groups(units):
        names = set()
        for index in members:
            for terminal in units[index].terminals:
                names |= terminal.names
        hits = sorted(letter for letter, port in sections.items() if port in names)
        if len(hits) > 1:
            unit = units[members[0]]
            ports = ", ".join(sections[letter] for letter in hits)
            raise LayoutError(f"the unit at ({unit.x2 / 2}, {unit.y2 / 2}) dbu reaches {ports} "
                              f"at once")
        for index in members:
            letters[index] = hits[0] if hits else "D"
    return letters


def unit_rows(units, letters):
    """Letters of the units row by row, bottom row first, each row left to right."""
    rows = {}
    for unit, letter in zip(units, letters):
        rows.setdefault(unit.y2, []).append((unit.x2, letter))
    return ["".join(letter for _, letter in sorted(rows[y])) for y in sorted(rows)]


def centroid_gap(units, letters, first, second):
    """Twice the gap between the centroids of two sections in x and y, each over the scale."""
    picked = {first: [], second: []}
    for unit, letter in zip(units, letters):
        if letter in picked:
            picked[letter].append(unit)
    count_a, count_b = len(picked[first]), len(picked[second])
    sums = {letter: (sum(u.x2 for u in group), sum(u.y2 for u in group))
            for letter, group in picked.items()}
    # cross-multiplied so that the comparison stays in integers
    dx = sums[first][0] * count_b - sums[second][0] * count_a
    dy = sums[first][1] * count_b - sums[second][1] * count_a
    return dx, dy, count_a * count_b


def check_placement(extraction, declaration):
    """(passed, words): units in the declared order, dummies in place, centroids together."""
    units = extraction.units(declaration.kind)
    if not units:
        raise LayoutError(f"no {declaration.kind} unit in the cell")
    letters = sections_of(units, declaration.sections)
    found = unit_rows(units, letters)
    wanted = declaration.unit_rows
    if len(found) != len(wanted):
        return False, (f"{len(found)} rows of units where {len(wanted)} are declared "
                       f"({'/'.join(found)} against {'/'.join(wanted)})")
    for index, (row, declared) in enumerate(zip(found, wanted)):
        if row != declared:
            return False, f"unit row {index} reads {row}, declared {declared}"
    order = "/".join(found)
    if len(declaration.sections) < 2:
        return True, f"{order} as declared; one section, no centroids to compare"
    dx, dy, scale = centroid_gap(units, letters, "A", "B")
    if scale == 0:
        raise LayoutError("the declaration has two sections but a row holds only one")
    grid = extraction.grid
    dbu_nm = extraction.layout.dbu * 1000
    gap = (f"{abs(dx) / scale / 2 * dbu_nm:.2f} nm in x and "
           f"{abs(dy) / scale / 2 * dbu_nm:.2f} nm in y")
    if abs(dx) >= 2 * grid * scale or abs(dy) >= 2 * grid * scale:
        return False, (f"{order} as declared, but the centroids of A and B are {gap} apart, "
                       f"one grid step ({grid * dbu_nm:.0f} nm) or more")
    return True, f"{order} as declared; centroids of A and B {gap} apart"
