# Guard ring check

import klayout.db as db

from . import CellLayout, CheckError, Outcome

def ring_layers(kit):
    """Return the layers drawn over the tap that belong to a ring: its frames above the tap, and its cuts."""
    frames = [layer for layer, _ in kit.ring["frames"] if layer != "tap"]
    return tuple(dict.fromkeys(frames + [layer for layer, _, _ in kit.ring["cuts"]]))


def hole_region(polygon):
    """Return the first hole of a polygon as a region of its own."""
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def ring_problem(index, ring, tap, devices):
    """Return what is wrong with one merged ring, or None."""
    if ring.holes() != 1:
        return f"ring {index} has {ring.holes()} holes"

    # Check the tap alone, so that metal cannot close a side without diffusion
    own_tap = (tap & db.Region(ring)).merged()
    if own_tap.count() != 1:
        return f"ring {index} tap is {own_tap.count()} polygons"
    tap_polygon = next(own_tap.each())
    if tap_polygon.holes() != 1:
        return f"ring {index} tap has {tap_polygon.holes()} holes"

    # Every device shape must sit inside the opening
    outside = devices.not_inside(hole_region(ring))
    if not outside.is_empty():
        box = outside.bbox()
        return f"ring {index} leaves {outside.count()} device shapes outside its hole, near {box} dbu"
    return None


def check_guard_ring(kit, gds, cell_name):
    """Check that every ring of the cell is closed once and holds every device."""
    cell = CellLayout(kit, gds, cell_name)
    diff, tap = kit.split_active(cell.region)
    devices = ((diff - tap) + cell.region("poly")).merged()
    if devices.is_empty():
        raise CheckError("cell holds no device (no diff or poly)")
    if tap.is_empty():
        raise CheckError("cell has no guard ring, since it holds no tap")

    # Merge the tap with the contacts and metal drawn over it
    stack = tap.dup()
    for name in ring_layers(kit):
        stack += cell.region(name).overlapping(tap)
    rings = sorted(stack.merged().each(), key=lambda polygon: (polygon.area(), polygon.bbox().left))

    problems = [problem for index, ring in enumerate(rings, start=1)
                if (problem := ring_problem(index, ring, tap, devices))]
    if problems:
        return Outcome("guard_ring", cell_name, "FAIL", "; ".join(problems))
    count = len(rings)
    return Outcome("guard_ring", cell_name, "PASS",
                   f"{count} ring{'s' if count > 1 else ''} with one hole, "
                   f"{devices.count()} device shape{'s' if devices.count() > 1 else ''} inside")
