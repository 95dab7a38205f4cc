# Primitive library

from .diff_pair import RatioedPair
from .guard_ring import GuardRing
from .mim import MimCap
from .mirror import CurrentMirror

SIZE_NAMES = ("small", "medium", "large")


def library(kit):
    """Return every primitive of the library at every size, for one kit."""
    cells = []
    for ratio in (8, 1):
        cells += [RatioedPair(kit, ratio, size) for size in SIZE_NAMES]
    for cascode in (False, True):
        for device in ("nmos", "pmos"):
            cells += [CurrentMirror(kit, device, size, cascode) for size in SIZE_NAMES]
    for nwell in (False, True):
        cells += [GuardRing(kit, size, nwell) for size in SIZE_NAMES]
    cells += [MimCap(kit, size) for size in (*SIZE_NAMES, "cx")]
    return cells


def pick(cells, names, kit_name):
    """Return the cells of the given names in library order, all of them for no names, or refuse an unknown one."""
    if not names:
        return cells
    known = {cell.name for cell in cells}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"{', '.join(unknown)} not in the {kit_name} library ({', '.join(sorted(known))})")
    return [cell for cell in cells if cell.name in names]


__all__ = ["CurrentMirror", "GuardRing", "MimCap", "RatioedPair", "library", "pick"]
