# Primitive library

from .diff_pair import RatioedPair
from .guard_ring import GuardRing

SIZE_NAMES = ("small", "medium", "large")


def library(kit):
    """Return every primitive of the library at every size, for one kit."""
    cells = []
    for ratio in (8, 1):
        cells += [RatioedPair(kit, ratio, size) for size in SIZE_NAMES]
    for nwell in (False, True):
        cells += [GuardRing(kit, size, nwell) for size in SIZE_NAMES]
    return cells


__all__ = ["GuardRing", "RatioedPair", "library"]
