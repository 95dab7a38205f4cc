# Guard ring check

import klayout.db as db

from . import CellLayout, CheckError, Outcome


def hole_region(polygon):
    """Return the first hole of a polygon as a region of its own."""
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def ring_problem(index, ring, devices):
    """Return what is wrong with one ring's tap, or None."""
    if ring.holes() != 1:
        return f"ring {index} has {ring.holes()} holes"

    # Every device shape must sit inside the opening
    outside = devices.not_inside(hole_region(ring))
    if not outside.is_empty():
        box = outside.bbox()
        return f"ring {index} leaves {outside.count()} device shapes outside its hole, near {box} dbu"
    return None


def check_guard_ring(kit, gds, cell_name):
    """Check that every ring of the cell is closed once in its tap and holds every device.

    Each ring is judged on its tap diffusion alone, so metal tied to a ring on two sides neither opens nor closes
    it. A tap that is one plain rectangle is a strip, not a ring; any other tap shape is a ring.
    """
    cell = CellLayout(kit, gds, cell_name)
    diff, tap = kit.split_active(cell.region)
    devices = ((diff - tap) + cell.region("poly")).merged()
    if devices.is_empty():
        raise CheckError("cell holds no device (no diff or poly)")
    if tap.is_empty():
        raise CheckError("cell has no guard ring, since it holds no tap")

    # Tell rings from tap strips
    shapes = list(tap.each())
    rings = sorted((polygon for polygon in shapes if not polygon.is_box()),
                   key=lambda polygon: (polygon.area(), polygon.bbox().left))
    strips = len(shapes) - len(rings)
    if not rings:
        raise CheckError(f"cell has no guard ring, only {strips} tap strip{'s' if strips != 1 else ''}")

    problems = [problem for index, ring in enumerate(rings, start=1)
                if (problem := ring_problem(index, ring, devices))]
    if problems:
        return Outcome("guard_ring", cell_name, "FAIL", "; ".join(problems))
    count = len(rings)
    detail = (f"{count} ring{'s' if count > 1 else ''} with one hole, "
              f"{devices.count()} device shape{'s' if devices.count() > 1 else ''} inside")
    if strips:
        detail += f", {strips} tap strip{'s' if strips > 1 else ''} apart"
    return Outcome("guard_ring", cell_name, "PASS", detail)
