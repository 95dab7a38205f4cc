# Ratioed differential pair primitive

import klayout.db as db

from ..layout.canvas import Canvas
from ..layout.rows import StrapStack, place_row, tie_row, unit_names
from .base import Primitive
from .guard_ring import guard_ring, label_ring, land_on_ring

# Finger width in um and unit count of the narrow side, by ratio and size
SIZES = {
    8: {"small": (1.0, 1), "medium": (2.5, 2), "large": (5.0, 4)},
    1: {"small": (1.0, 2), "medium": (2.5, 4), "large": (5.0, 8)},
}

# Space between the strapped row and the guard ring's tap, in um
RING_MARGIN = 0.5


def spread(count_a, count_b):
    """Interleave two unit counts evenly, the minority spaced across the majority."""
    total = count_a + count_b
    minority, majority = ("B", "A") if count_b <= count_a else ("A", "B")
    fewer = min(count_a, count_b)
    slots = {int((i + 0.5) * total / fewer) for i in range(fewer)} if fewer else set()
    return [minority if i in slots else majority for i in range(total)]


def centroid_order(count_a, count_b):
    """Return a mirror-symmetric unit order, so both devices share one centroid."""
    odd = [name for name, count in (("A", count_a), ("B", count_b)) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"counts {count_a} and {count_b} are both odd: no common centroid in one row")
    half = spread(count_a // 2, count_b // 2)
    return half + odd + half[::-1]


class RatioedPair(Primitive):
    """Two NMOS devices with a width ratio A:1 and a common source."""

    ports = ("GA", "GB", "DA", "DB", "S", "VSS")
    matched_sets = (("A", "B"),)

    def __init__(self, kit, ratio, size):
        if ratio not in SIZES:
            raise ValueError(f"pair ratio {ratio!r} is not one of {sorted(SIZES)}")
        if size not in SIZES[ratio]:
            raise ValueError(f"pair size {size!r} is not one of {sorted(SIZES[ratio])}")
        self.kit = kit
        self.ratio = ratio
        self.size = size
        self.w, self.count_b = SIZES[ratio][size]
        self.count_a = ratio * self.count_b
        self.l = kit.rules["l_min"]
        self.name = f"pair_r{ratio}_{size}"

    def order(self):
        return ["D"] + centroid_order(self.count_a, self.count_b) + ["D"]

    def layout(self):
        kit = self.kit
        canvas = Canvas(kit, self.name)
        unit = kit.unit("nmos", self.w, self.l, 1)

        # Name each unit and give it its nets
        nets_of = {
            "A": {"d": "DA", "g": "GA", "s": "S", "b": "VSS"},
            "B": {"d": "DB", "g": "GB", "s": "S", "b": "VSS"},
            "D": {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"},
        }
        kinds = self.order()
        nets = [nets_of[kind] for kind in kinds]
        placed = place_row(canvas, unit, unit_names(kinds), nets)

        # Stack drain and source straps above the row, gate straps below
        left = placed[0]["bbox"].left
        right = placed[-1]["bbox"].right
        top = StrapStack(canvas, ["S", "DA", "DB", "VSS"], placed[0]["bbox"].top, +1, left, right)
        bottom = StrapStack(canvas, ["GA", "GB", "VSS"], placed[0]["bbox"].bottom, -1, left, right)

        # Tie each unit's source, drain and gate to its strap
        tie_row(placed, nets, top, bottom)

        # Close the guard ring and land both VSS straps on its sides
        inner = db.DBox(left, bottom.outer, right, top.outer).enlarged(RING_MARGIN, RING_MARGIN)
        ring = guard_ring(canvas, inner)["VSS"]
        land_on_ring(canvas, (top, bottom), "VSS", ring)

        # Label the ports on their straps and the ring
        for stack, port_names in ((top, ("S", "DA", "DB")), (bottom, ("GA", "GB"))):
            for net in port_names:
                canvas.label(net, stack.layer, stack.boxes[net])
        label_ring(canvas, "VSS", ring)
        return canvas

    def schematic(self):
        """The pair's schematic kind, finger counts and sizes."""
        return {"kind": "pair", "counts": {"A": self.count_a, "B": self.count_b, "D": 2},
                "params": {"w": self.w, "l": self.l}, "device": self.kit.models["nmos"]}

    def netlist(self):
        """Write the subcircuit from the parameters alone, one instance per unit finger."""
        model = self.kit.models["nmos"]
        size = self.kit.mos_params(self.w, self.l)
        lines = [f"* Ratioed pair {self.name}, written by tisane_tiles from its parameters",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for i in range(self.count_a):
            lines.append(f"XA{i + 1} DA GA S VSS {model} {size}")
        for i in range(self.count_b):
            lines.append(f"XB{i + 1} DB GB S VSS {model} {size}")
        for i in range(2):
            lines.append(f"XD{i + 1} VSS VSS VSS VSS {model} {size}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
