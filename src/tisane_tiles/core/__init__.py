# Triplet core layout

# Kits whose triplet core is laid out; the others are judged at schematic level until theirs is drawn
LAID_OUT = ("sky130",)


def core_cells(kit):
    """The laid-out core of a kit, as a list of one cell, or an empty list for a kit whose core is not drawn."""
    if kit.name not in LAID_OUT:
        return []
    from .triplet import TripletCore

    return [TripletCore(kit)]
