# Guard ring primitive

import klayout.db as db

from ..layout.canvas import Canvas
from .base import Primitive

# Inner opening of the stand-alone ring, in um
SIZES = {"small": (4.0, 4.0), "medium": (12.0, 8.0), "large": (30.0, 16.0)}

# Finger width of the NMOS unit that a stand-alone ring encloses, in um
WITNESS_W = 1.0

# Metal added below the witness gate pad, in um
GATE_TAIL = 0.3


def frame(canvas, layer, centre, width):
    """Draw a closed rectangular frame of one width around a centre line."""
    half = width / 2
    left, bottom, right, top = centre.left, centre.bottom, centre.right, centre.top
    canvas.rect(layer, left - half, bottom - half, right + half, bottom + half)
    canvas.rect(layer, left - half, top - half, right + half, top + half)
    canvas.rect(layer, left - half, bottom + half, left + half, top - half)
    canvas.rect(layer, right - half, bottom + half, right + half, top - half)


def cut_row(canvas, layer, size, space, start, stop, fixed, horizontal):
    """Spread square cuts evenly between two points of one side."""
    if stop < start:
        return
    pitch = size + space
    count = int((stop - start) // pitch) + 1
    first = canvas.snap((start + stop) / 2 - (count - 1) * pitch / 2)
    half = size / 2
    for i in range(count):
        along = first + i * pitch
        if horizontal:
            canvas.rect(layer, along - half, fixed - half, along + half, fixed + half)
        else:
            canvas.rect(layer, fixed - half, along - half, fixed + half, along + half)


def tap_ring(canvas, inner, kind):
    """Draw one closed tap ring whose tap starts at the inner box; return its centre line."""
    ring = canvas.kit.ring
    tap_width = ring["frames"][0][1]
    centre = inner.enlarged(tap_width / 2, tap_width / 2)

    # Draw the tap and metal frames, and the implant where the kit marks this kind of tap with one
    for layer, width in ring["frames"]:
        frame(canvas, layer, centre, width)
    if kind in ring["implant"]:
        frame(canvas, ring["implant"][kind], centre, tap_width + 2 * canvas.kit.rules["implant_enclosure"])
    if kind in ring["well"]:
        frame(canvas, ring["well"][kind], centre, ring["well_width"])

    # Spread contacts along every side, keeping clear of the corner cuts
    for layer, size, space in ring["cuts"]:
        pitch = size + space
        for y in (centre.bottom, centre.top):
            cut_row(canvas, layer, size, space, centre.left, centre.right, y, True)
        for x in (centre.left, centre.right):
            cut_row(canvas, layer, size, space, centre.bottom + pitch, centre.top - pitch, x, False)
    return centre


def tap_strip(canvas, y, left, right, kind="ptap"):
    """Draw a straight tap strip centred on y from left to right, with the ring's frames, cuts and implant."""
    ring = canvas.kit.ring
    tap_width = ring["frames"][0][1]
    for layer, width in ring["frames"]:
        canvas.rect(layer, left, y - width / 2, right, y + width / 2)
    if kind in ring["implant"]:
        enclosure = canvas.kit.rules["implant_enclosure"]
        canvas.rect(ring["implant"][kind], left - enclosure, y - tap_width / 2 - enclosure, right + enclosure,
                    y + tap_width / 2 + enclosure)
    for layer, size, space in ring["cuts"]:
        cut_row(canvas, layer, size, space, left + size + space, right - size - space, y, True)


def guard_ring(canvas, inner, nwell=False):
    """Close a p-tap ring around inner and, on request, an n-well ring outside it."""
    rings = {"VSS": tap_ring(canvas, inner, "ptap")}
    if nwell:
        ring = canvas.kit.ring
        tap_width = ring["frames"][0][1]
        well_margin = (ring["well_width"] - tap_width) / 2
        gap = tap_width + ring["ring_gap"] + well_margin
        rings["VDD"] = tap_ring(canvas, inner.enlarged(gap, gap), "ntap")
    return rings


def land_on_ring(canvas, stacks, net, ring, cuts=1):
    """Run each stack's strap of a net out to both sides of a ring's centre line and land it on each side with a
    column of cuts; return each landing's position."""
    landings = []
    for stack in stacks:
        if net in stack.y:
            y, half = stack.y[net], stack.heights[net] / 2
            canvas.rect(stack.layer, ring.left, y - half, ring.right, y + half)
            for x in (ring.left, ring.right):
                canvas.via_column(x, y, cuts)
                landings.append((x, y))
    return landings


def label_ring(canvas, net, centre, length=1.0):
    """Label a ring on its metal, at the middle of its bottom side."""
    metal, width = canvas.kit.ring["frames"][-1]
    middle = centre.center().x
    box = db.DBox(canvas.snap(middle - length / 2), canvas.snap(centre.bottom - width / 2),
                  canvas.snap(middle + length / 2), canvas.snap(centre.bottom + width / 2))
    canvas.label(net, metal, box)


class GuardRing(Primitive):
    """A stand-alone guard ring around one NMOS unit.

    The unit is there so that LVS sees a body terminal: its bulk reaches VSS only
    through the substrate and the ring's taps.
    """

    layout_checks = ("guard_ring",)
    layout_checks_reason = "one witness device, so no matched devices for the centroid check"

    def __init__(self, kit, size, nwell=False):
        if size not in SIZES:
            raise ValueError(f"guard ring size {size!r} is not one of {sorted(SIZES)}")
        self.kit = kit
        self.size = size
        self.nwell = nwell
        self.width, self.height = SIZES[size]
        self.name = f"guard_ring{'_nw' if nwell else ''}_{size}"
        self.ports = ("D", "G", "S", "VSS", "VDD") if nwell else ("D", "G", "S", "VSS")
        self.w = WITNESS_W
        self.l = kit.rules["l_min"]

    def layout(self):
        canvas = Canvas(self.kit, self.name)
        inner = db.DBox(0, 0, self.width, self.height)

        # Centre the witness unit in the opening and label its pins
        unit = self.kit.unit("nmos", self.w, self.l, 1)
        middle = inner.center() - unit.bbox.center()
        spot = canvas.place(unit, middle.x, middle.y, "W1", {"d": "D", "g": "G", "s": "S", "b": "VSS"})
        source, drain = spot["pins"]["sd"]
        pad = spot["pins"]["g"][0]

        # Lengthen the gate pad, which alone is under the metal area rule
        gate = canvas.rect("met1", pad.left, pad.bottom - GATE_TAIL, pad.right, pad.top)
        for net, box in (("S", source), ("D", drain), ("G", gate)):
            canvas.label(net, "met1", box)

        for net, centre in guard_ring(canvas, inner, self.nwell).items():
            label_ring(canvas, net, centre)
        return canvas

    def schematic(self):
        """The ring's schematic kind, with its witness device."""
        return {"kind": "guard_ring_nw" if self.nwell else "guard_ring", "counts": {"W": 1},
                "params": {"w": self.w, "l": self.l}, "device": self.kit.models["nmos"]}

    def netlist(self):
        """Write the subcircuit from the parameters: the witness unit and the ring's nets."""
        model = self.kit.models["nmos"]
        return (f"* Guard ring {self.name}, written by tisane_tiles from its parameters\n"
                f".subckt {self.name} {' '.join(self.ports)}\n"
                f"XW1 D G S VSS {model} {self.kit.mos_params(self.w, self.l)}\n"
                ".ends\n")
