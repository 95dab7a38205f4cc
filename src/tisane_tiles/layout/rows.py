# Rows of unit devices and their straps

import klayout.db as db

from .canvas import snap_up


def row_pitch(kit, unit):
    """Return the unit pitch of a row of separate diffusions."""
    return snap_up(unit.diff.width() + kit.rules["diff_space"], kit.rules["grid"])


def common_centroid_counts(counts, centre_dummy=False):
    """Refuse the finger counts of groups that share one full array when they admit no exact common centroid.

    Every group must take point-symmetric pairs of positions about the array's centre, so a group of odd count
    needs the centre position itself, and an array has one centre only when its total is odd. So at most one
    group, or the centre dummy, may be odd.
    """
    named = dict(counts)
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in named.values()):
        raise ValueError(f"finger counts {named} must be whole numbers of at least 1")
    odd = sorted(name for name, count in named.items() if count % 2)
    if centre_dummy:
        odd.append("centre dummy")
    if len(odd) > 1:
        listed = " + ".join(str(count) for count in named.values())
        raise ValueError(f"finger counts {listed} admit no exact common centroid: {', '.join(odd)} are odd, "
                         "and an array has one centre position")
    return sum(named.values()) + (1 if centre_dummy else 0)


def unit_names(kinds):
    """Number the units of each kind in row order, as A1, A2, B1 for the kinds A, A, B."""
    seen = {}
    names = []
    for kind in kinds:
        seen[kind] = seen.get(kind, 0) + 1
        names.append(f"{kind}{seen[kind]}")
    return names


def place_row(canvas, unit, names, nets, x0=0.0, y0=0.0, pitch=None, turned=False):
    """Place one unit for each name, left to right, turned by 180 degrees on request, and fill their implants."""
    pitch = pitch or row_pitch(canvas.kit, unit)
    rotation = 180 if turned else 0

    # Shift a turned unit so that it spans the same x as an unturned one at x0, wherever its origin lies
    if turned:
        x0 += unit.bbox.left + unit.bbox.right
    placed = []
    for i, name in enumerate(names):
        placed.append(canvas.place(unit, x0 + i * pitch, y0, name, nets[i], rotation=rotation))

    # Fill implants and wells across the row so neighbours never leave a notch
    last = x0 + (len(names) - 1) * pitch
    for layer in canvas.kit.row_fill[unit.device]:
        if layer in unit.boxes:
            box = unit.boxes[layer]
            if turned:
                canvas.rect(layer, x0 - box.right, y0 - box.top, last - box.left, y0 - box.bottom)
            else:
                canvas.rect(layer, x0 + box.left, y0 + box.bottom, last + box.right, y0 + box.top)
    return placed


def tie_row(placed, nets, sd_stack, gate_stack):
    """Tie each placed unit's source and drain to one strap stack and its gate to another; return each unit's
    source and drain via."""
    landings = []
    for unit_nets, spot in zip(nets, placed):
        source, drain = spot["pins"]["sd"]
        landings.append((sd_stack.connect(source, unit_nets["s"]), sd_stack.connect(drain, unit_nets["d"])))
        gate_stack.connect(spot["pins"]["g"][0], unit_nets["g"])
    return landings


class StrapStack:
    """Horizontal straps on the upper metal, stacked away from a row edge.

    Each strap is height um wide unless heights gives its net another width.
    """

    @staticmethod
    def depth(nets, heights=None, height=0.5, space=0.3, clearance=0.6):
        """Room that a stack of these nets takes from its row edge to its far side, in um."""
        widths = [(heights or {}).get(net, height) for net in nets]
        return clearance + sum(widths) + space * (len(nets) - 1)

    def __init__(self, canvas, nets, edge, direction, left, right, height=0.5, space=0.3,
                 clearance=0.6, layer="met2", heights=None):
        self.canvas = canvas
        self.layer = layer
        self.height = height
        self.heights = {net: (heights or {}).get(net, height) for net in nets}
        self.left = left
        self.right = right
        self.y = {}
        self.boxes = {}

        # Stack the straps outward from the edge, each after the last one's far side
        near = edge + direction * clearance
        for net in nets:
            half = self.heights[net] / 2
            self.y[net] = canvas.snap(near + direction * half)
            self.boxes[net] = canvas.rect(layer, left, self.y[net] - half, right, self.y[net] + half)
            near = self.y[net] + direction * (half + space)
        self.outer = max(self.y[net] + self.heights[net] / 2 for net in nets) if direction > 0 else \
            min(self.y[net] - self.heights[net] / 2 for net in nets)

    def connect(self, pin, net):
        """Run a lower-metal stripe from a pin to the strap of its net and drop a via."""
        canvas = self.canvas
        y = self.y[net]
        x = pin.center().x
        pad = canvas.via_pad_height() / 2
        if y > pin.top:
            canvas.rect("met1", pin.left, pin.bottom, pin.right, y + pad)
        else:
            canvas.rect("met1", pin.left, y - pad, pin.right, pin.top)
        canvas.via(x, y)
        return db.DPoint(x, y)


class Tracks:
    """Horizontal straps in tracks stacked away from a row edge, where a track holds one net across the row or
    several nets side by side.

    levels lists the tracks from the edge outward, each as a list of (net, left, right) segments; heights gives
    a net a wider strap than height. The attributes y, heights and layer serve land_on_ring as a StrapStack's do.
    """

    def __init__(self, canvas, levels, edge, direction, height=0.5, space=0.3, clearance=0.6, layer="met2",
                 heights=None):
        self.canvas = canvas
        self.layer = layer
        self.y, self.heights, self.boxes = {}, {}, {}

        # Stack the tracks outward, each as wide as its widest strap
        near = edge + direction * clearance
        for level in levels:
            width = max(snap_up((heights or {}).get(net, height), canvas.grid) for net, _, _ in level)
            centre = canvas.snap(near + direction * width / 2)
            for net, left, right in level:
                if net in self.y:
                    raise ValueError(f"net {net} has two tracks in one stack of {canvas.name}")
                half = snap_up((heights or {}).get(net, height), canvas.grid) / 2
                self.y[net] = centre
                self.heights[net] = 2 * half
                self.boxes[net] = canvas.rect(layer, left, centre - half, right, centre + half)
            near = centre + direction * (width / 2 + space)
        self.outer = near - direction * space

    @staticmethod
    def depth(levels, heights=None, height=0.5, space=0.3, clearance=0.6):
        """Room that a stack of these tracks takes from its row edge to its far side, in um."""
        widths = [max((heights or {}).get(net, height) for net in level) for level in levels]
        return clearance + sum(widths) + space * (len(levels) - 1)

    def connect(self, pin, net):
        """Run a lower-metal stripe from a pin to the strap of its net and drop a via."""
        return StrapStack.connect(self, pin, net)
