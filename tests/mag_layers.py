import re

import numpy


def read_mag(path):
    """Rectangles of each layer of a Magic .mag file, in internal units."""
    layers, layer = {}, None
    for line in path.read_text().splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
        elif line.startswith("rect ") and layer:
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return layers


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def covered(rects, target):
    """Whether the rectangles cover every point of the target Rect."""
    grid = numpy.zeros((target.height, target.width), dtype=bool)
    for x0, y0, x1, y1 in rects:
        x0, x1 = max(x0, target.x0), min(x1, target.x1)
        y0, y1 = max(y0, target.y0), min(y1, target.y1)
        if x0 < x1 and y0 < y1:
            grid[y0 - target.y0:y1 - target.y0, x0 - target.x0:x1 - target.x0] = True
    return grid.all()
