"""TopMetal2 beside wide lines (the kit's TM2.bR): at least 5.0 um of space wherever a line wider than
5.0 um runs beside other TopMetal2 for more than 50.0 um."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

TOPMETAL2 = (134, 0)
# the kit's TM2.bR, um
SPACE = 5.0
WIDE = 5.0
RUN = 50.0


class WideMetalError(ValueError):
    pass


@dataclass
class Violation:
    x: float
    y: float
    run: float
    space: float


def intervals_length(intervals):
    """Length of the union of (lo, hi) intervals."""
    total = 0
    end = None
    for lo, hi in sorted(intervals):
        if end is None or lo > end:
            total += hi - lo
            end = hi
        elif hi > end:
            total += hi - end
            end = hi
    return total


def along(box, horizontal):
    return (box.left, box.right) if horizontal else (box.bottom, box.top)


def strip(edge, depth):
    """The box in front of a hull edge, on its outer side (KLayout hulls run clockwise)."""
    (x1, y1), (x2, y2) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
    if x1 != x2 and y1 != y2:
        raise WideMetalError(f"TopMetal2 edge {edge} is not Manhattan")
    if x1 == x2:
        side = -1 if y2 > y1 else 1
        return kdb.Box(x1, min(y1, y2), x1 + side * depth, max(y1, y2))
    side = 1 if x2 > x1 else -1
    return kdb.Box(min(x1, x2), y1, max(x1, x2), y1 + side * depth)


def violations(region, dbu):
    """Each place where a wide part of TopMetal2 and other TopMetal2 face each other closer than SPACE
    for more than RUN, counted once for the two edges that see it."""
    metal = region.merged()
    space = round(SPACE / dbu)
    half = round(WIDE / dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    markers = []
    for polygon in metal.each():
        for edge in polygon.each_edge():
            front = kdb.Region(strip(edge, space - 1))
            near = metal & front
            if near.is_empty():
                continue
            horizontal = edge.p1.y == edge.p2.y
            boxes = [shape.bbox() for shape in near.each()]
            own_wide = wide & kdb.Region(strip(edge, -1))
            # facing wide metal, or wide metal of its own facing any
            facing = [along(shape.bbox(), horizontal) for shape in (near & wide).each()]
            if not own_wide.is_empty():
                spans = [along(shape.bbox(), horizontal) for shape in own_wide.each()]
                for box in boxes:
                    lo, hi = along(box, horizontal)
                    facing += [(max(lo, a), min(hi, b)) for a, b in spans if min(hi, b) > max(lo, a)]
            run = intervals_length(facing)
            if run * dbu <= RUN:
                continue
            if horizontal:
                gap = min(min(abs(box.bottom - edge.p1.y), abs(box.top - edge.p1.y)) for box in boxes)
            else:
                gap = min(min(abs(box.left - edge.p1.x), abs(box.right - edge.p1.x)) for box in boxes)
            markers.append((kdb.Box(edge.p1, edge.p2) + near.bbox(), run * dbu, gap * dbu))
    found = []
    for merged in kdb.Region([marker for marker, _, _ in markers]).merged().each():
        box = merged.bbox()
        inside = [(run, gap) for marker, run, gap in markers if box.contains(marker.center())]
        found.append(Violation(x=box.center().x * dbu, y=box.center().y * dbu,
                               run=max(run for run, _ in inside), space=min(gap for _, gap in inside)))
    return sorted(found, key=lambda item: (item.x, item.y))


def read(path, cell):
    """TopMetal2 of cell in a GDS file, flattened, and the file's database unit; no such file, cell or
    TopMetal2 raises."""
    if not Path(path).is_file():
        raise WideMetalError(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideMetalError(f"{path} is no readable GDS: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise WideMetalError(f"{path} holds no cell {cell}")
    # merged here, while the layout that the shapes point into still exists
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged()
    if region.is_empty():
        raise WideMetalError(f"{cell} in {path} has no TopMetal2")
    return region, layout.dbu


def main(arguments):
    """Each argument is FILE.gds:CELL; exits 1 on any violation, 2 when a layout can't be read."""
    if not arguments:
        print("usage: python -m nampath.wide_metal FILE.gds:CELL ...")
        return 2
    failed = False
    for argument in arguments:
        path, _, cell = argument.rpartition(":")
        try:
            found = violations(*read(path, cell))
        except WideMetalError as error:
            print(f"{cell}: TM2.bR not judged: {error}")
            return 2
        for item in found:
            print(f"{cell}: TM2.bR at ({item.x:.2f}, {item.y:.2f}): {item.space:.2f} um of space over a "
                  f"run of {item.run:.2f} um")
        print(f"{cell}: TM2.bR {'FAIL' if found else 'pass'}, {len(found)} places")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
