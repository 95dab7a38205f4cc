# Current mirror primitives

import math

from ..layout.canvas import Canvas, snap_up
from ..layout.rows import StrapStack, place_row, row_pitch, tie_row, unit_names
from .base import Primitive
from .diff_pair import centroid_order
from .guard_ring import guard_ring, label_ring, land_on_ring, tap_ring

# Mirror finger width and length in um, by kit, device and size. Every size of one device has one W/L, so one
# finger carries the same current at every size. SG13G2's NMOS fingers are narrower than SKY130's: at W/L = 2.5
# their gate-source voltage at ff, 125 C leaves too little for the mirror's and the cascode's drain-source
# voltages together, and the cascode_n rows read up to +3 % (mirror bench, ff_hot_low); at W/L = 1 they read
# within 1.2 % at every corner (schematic runs of the mirror bench over the resistor length)
PMOS_FINGERS = {"small": (3.0, 0.3), "medium": (5.0, 0.5), "large": (10.0, 1.0)}
FINGERS = {
    "sky130": {"nmos": {"small": (2.5, 1.0), "medium": (5.0, 2.0), "large": (10.0, 4.0)}, "pmos": PMOS_FINGERS},
    "sg13g2": {"nmos": {"small": (1.0, 1.0), "medium": (2.0, 2.0), "large": (4.0, 4.0)}, "pmos": PMOS_FINGERS},
}

# Reference and output finger counts by size
COUNTS = {"small": (2, 2), "medium": (2, 4), "large": (2, 8)}

# Cascode finger on each mirror finger, the NMOS one as in the core's I1 and I3 tails
CASCODE = {"nmos": (2.5, 0.25), "pmos": (5.0, 0.25)}

# Current of one finger in uA, and by kit the cascode bias resistor's length in um for two reference fingers:
# on SKY130 the core's IB13 resistor, on SG13G2 the length at which the mirror bench's worst corner is least
UNIT_UA = 10.0
BIAS_L = {"sky130": 25.4, "sg13g2": 20.0}

# Narrowest strap in um, the space of the jumper lanes beside the rows, and the gap between two strap stacks
STRAP_MIN = 0.5
LANE_CLEARANCE = 0.6
LANE_PITCH = 0.8
STACK_GAP = 0.6

# Space between the wiring and the guard ring's tap, and between the rows and the resistor, in um
RING_MARGIN = 0.5
RESISTOR_SPACE = 1.0


class CurrentMirror(Primitive):
    """A ratioed current mirror, simple or wide-swing cascode, NMOS or PMOS, in one common-centroid row.

    The reference branch takes its current at IN. The cascode form biases its cascode gates from IN and its
    mirror gates from VB, one resistor below IN, as the core's tails do.
    """

    def __init__(self, kit, device, size, cascode=False, counts=None, unit_ua=UNIT_UA):
        if kit.name not in FINGERS:
            raise ValueError(f"kit {kit.name!r} has no mirror sizes in this library")
        fingers = FINGERS[kit.name]
        if device not in fingers:
            raise ValueError(f"mirror device {device!r} is not one of {sorted(fingers)}")
        if size not in fingers[device]:
            raise ValueError(f"mirror size {size!r} is not one of {sorted(fingers[device])}")
        self.kit = kit
        self.device = device
        self.size = size
        self.cascode = cascode
        self.w, self.l = fingers[device][size]
        self.wc, self.lc = CASCODE[device]
        self.count_in, self.count_out = counts or COUNTS[size]
        if self.count_in % 2 or self.count_out % 2:
            raise ValueError(f"finger counts {self.count_in} and {self.count_out} must both be even "
                             "for one common centroid in a row")
        self.unit_ua = unit_ua
        self.lr = BIAS_L[kit.name]
        self.rail = "VSS" if device == "nmos" else "VDD"
        self.ports = ("IN", "OUT", self.rail)
        self.matched_sets = (("MR", "MO"), ("CR", "CO")) if cascode else (("MR", "MO"),)
        kind = "cascode" if cascode else "mirror"
        self.name = f"{kind}_{device[0]}_{size}"

    def order(self):
        """Unit order of a row: R for the reference, O for the output, D for the dummies at the ends."""
        mapping = {"A": "R", "B": "O"}
        return ["D"] + [mapping[kind] for kind in centroid_order(self.count_in, self.count_out)] + ["D"]

    def nets(self):
        """Nets of the mirror row's units and, for the cascode, of the cascode row's units."""
        rail = self.rail
        dummy = {"d": rail, "g": rail, "s": rail, "b": rail}
        if not self.cascode:
            return {"R": {"d": "IN", "g": "IN", "s": rail, "b": rail},
                    "O": {"d": "OUT", "g": "IN", "s": rail, "b": rail}, "D": dummy}, None
        mirror = {"R": {"d": "X", "g": "VB", "s": rail, "b": rail},
                  "O": {"d": "T", "g": "VB", "s": rail, "b": rail}, "D": dummy}
        cascode = {"R": {"d": "VB", "g": "IN", "s": "X", "b": rail},
                   "O": {"d": "OUT", "g": "IN", "s": "T", "b": rail}, "D": dummy}
        return mirror, cascode

    def strap_currents(self):
        """DC current of each strap and jumper in mA, by net, at the cell's finger current."""
        unit = self.unit_ua / 1000
        into, out = self.count_in * unit, self.count_out * unit
        currents = {self.rail: into + out, "IN": into, "OUT": out}
        if self.cascode:
            currents.update({"X": into, "T": out, "VB": into})
        return currents

    def widths(self, layer):
        """Width of each net's strap on one metal: the narrowest strap, or wider where the kit's limit asks."""
        limit = self.kit.current_limits[layer]
        grid = self.kit.rules["grid"]
        return {net: max(STRAP_MIN, snap_up(current / limit, grid)) for net, current in self.strap_currents().items()}

    def via_cuts(self, net):
        """Cuts that one via of a net takes, for the net's whole current within the derated via limit."""
        current = self.strap_currents().get(net, 0.0)
        return max(1, math.ceil(current / self.kit.current_limits["via1"] - 1e-9))

    def record_via(self, canvas, net, kind, x, y, cuts):
        """Write a via column's cuts, current and limit into the placement record."""
        canvas.record_via(net, kind, "via1", x, y, cuts, self.strap_currents().get(net, 0.0))

    def record_strap(self, canvas, net, layer, box, vertical=False):
        """Write a strap's width, current and current density into the placement record."""
        canvas.record_strap(net, layer, box, self.strap_currents().get(net, 0.0), vertical)

    def layout(self):
        kit = self.kit
        canvas = Canvas(kit, self.name)
        mirror_nets, cascode_nets = self.nets()
        mirror_unit = kit.unit(self.device, self.w, self.l, 1)
        cascode_unit = kit.unit(self.device, self.wc, self.lc, 1) if self.cascode else None
        pitch = row_pitch(kit, mirror_unit)
        if cascode_unit is not None:
            pitch = max(pitch, row_pitch(kit, cascode_unit))
        widths = self.widths("met2")

        # Name the units of the mirror row and place it
        kinds = self.order()
        nets = [mirror_nets[kind] for kind in kinds]
        mirror_row = place_row(canvas, mirror_unit, unit_names([f"M{kind}" for kind in kinds]), nets, pitch=pitch)
        row_left = mirror_row[0]["bbox"].left
        row_right = mirror_row[-1]["bbox"].right

        # Open lanes beside the rows, two on each side of a cascode, the last for the resistor's VB end
        left_lanes = 2 if self.cascode else 1
        right_lanes = 2 if self.cascode else 0
        lanes_left = [row_left - LANE_CLEARANCE - i * LANE_PITCH for i in range(left_lanes)]
        lanes_right = [row_right + LANE_CLEARANCE + i * LANE_PITCH for i in range(right_lanes)]
        left = min(lanes_left) - LANE_CLEARANCE
        right = (max(lanes_right) + LANE_CLEARANCE) if lanes_right else row_right

        # Stack the mirror row's gate straps below it and its source and drain straps above
        rail = self.rail
        mirror_bottom = mirror_row[0]["bbox"].bottom
        mirror_top = mirror_row[0]["bbox"].top
        gate_net = "VB" if self.cascode else "IN"
        below = StrapStack(canvas, [gate_net, rail], mirror_bottom, -1, left, right)
        above_nets = [rail, "X", "T"] if self.cascode else [rail, "IN", "OUT"]
        above = StrapStack(canvas, above_nets, mirror_top, +1, left, right, heights=widths)
        tie_row(mirror_row, nets, above, below)
        stacks = [below, above]

        if self.cascode:
            stacks += self.cascode_rows(canvas, cascode_unit, cascode_nets, kinds, pitch, above, left, right, widths)
            jumpers = [("X", above, stacks[2], lanes_left[0]), ("VB", below, stacks[2], lanes_left[1]),
                       ("T", above, stacks[2], lanes_right[0])]
        else:
            jumpers = [("IN", below, above, lanes_left[0])]

        # Join the straps of one net that lie on both sides of a row
        for net, first, second, x in jumpers:
            self.jumper(canvas, net, x, first.y[net], second.y[net])

        # Draw the cascode's bias resistor and tie it between IN and VB
        if self.cascode:
            self.bias_resistor(canvas, stacks, left, lanes_right[1])

        # Close the ring around everything drawn and land every rail strap on it
        inner = canvas.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        ring = self.ring(canvas, inner)
        cuts = self.via_cuts(rail)
        for x, y in land_on_ring(canvas, stacks, rail, ring, cuts):
            self.record_via(canvas, rail, "landing", x, y, cuts)

        # Label the ports and record every strap that carries current
        port_stack = stacks[-1] if self.cascode else above
        canvas.label("IN", port_stack.layer, port_stack.boxes["IN"])
        out_stack = stacks[2] if self.cascode else above
        canvas.label("OUT", out_stack.layer, out_stack.boxes["OUT"])
        label_ring(canvas, rail, ring)
        for stack in stacks:
            for net, box in stack.boxes.items():
                if net in self.strap_currents():
                    self.record_strap(canvas, net, stack.layer, box)
        return canvas

    def cascode_rows(self, canvas, unit, nets, kinds, pitch, above, left, right, widths):
        """Place the cascode row, turned so its gates face up, and its straps; return the two new stacks."""
        rail = self.rail

        # Leave room for the straps between the rows, then turn each cascode over its mirror finger
        under_nets = ["OUT", "VB", "X", "T", rail]
        room = StrapStack.depth(under_nets, widths)
        bottom = snap_up(above.outer + STACK_GAP + room, self.kit.rules["grid"])
        row_nets = [nets[kind] for kind in kinds]
        spots = place_row(canvas, unit, unit_names([f"C{kind}" for kind in kinds]), row_nets,
                          y0=bottom + unit.bbox.top, pitch=pitch, turned=True)
        first = spots[0]["bbox"]

        # Stack its source and drain straps below it and its gate straps above
        under = StrapStack(canvas, under_nets, first.bottom, -1, left, right, heights=widths)
        over = StrapStack(canvas, ["IN", rail], first.top, +1, left, right)
        tie_row(spots, row_nets, under, over)
        return [under, over]

    def jumper(self, canvas, net, x, y_from, y_to):
        """Run a vertical first-metal jumper between two straps of one net, with a via at each end."""
        limit = self.kit.current_limits["met1"]
        grid = self.kit.rules["grid"]
        pad = canvas.via_pad_height() / 2
        # Snap the width to two grid steps, so that both edges of a centred jumper land on the grid
        width = max(2 * (self.kit.rules["via"] / 2 + self.kit.rules["via_enclosure"]),
                    snap_up(self.strap_currents().get(net, 0.0) / limit, 2 * grid))
        low, high = sorted((y_from, y_to))
        cuts = self.via_cuts(net)
        reach = (cuts - 1) / 2 * (self.kit.rules["via"] + self.kit.rules["via_space"]) + pad
        box = canvas.rect("met1", x - width / 2, low - reach, x + width / 2, high + reach)
        for y in (y_from, y_to):
            canvas.via_column(x, y, cuts)
            self.record_via(canvas, net, "jumper", x, y, cuts)
        if net in self.strap_currents():
            self.record_strap(canvas, net, "met1", box, vertical=True)

    def bias_resistor(self, canvas, stacks, left, lane):
        """Lay the bias resistor along the top of the cell and tie its left end to IN, its right end to VB."""
        kit = self.kit
        resistor = kit.resistor(self.lr)
        over = stacks[-1]
        under = stacks[2]
        pad = canvas.via_pad_height() / 2
        side = kit.rules["via"] / 2 + kit.rules["via_enclosure"]

        # Turn it flat above the gate straps of the cascodes, its left end over the straps' left end; a quarter
        # turn takes the unit's top edge to its left and its left edge to its bottom, wherever its origin lies
        x = left + resistor.bbox.top
        y = over.outer + RESISTOR_SPACE - resistor.bbox.left
        spot = canvas.place(resistor, x, y, "RB", {"p": "IN", "m": "VB", "b": self.rail}, rotation=90)
        left_pad, right_pad = spot["pins"]["ends"]

        # Drop the left end onto the IN strap
        x_in = canvas.snap(left_pad.center().x)
        canvas.rect("met1", x_in - side, over.y["IN"] - pad, x_in + side, left_pad.center().y)
        canvas.via(x_in, over.y["IN"])

        # Run the right end along the top to its lane and down to the VB strap under the cascodes
        middle = right_pad.center().y
        canvas.rect("met1", min(right_pad.left, lane - side), middle - pad, max(right_pad.right, lane + side),
                    middle + pad)
        canvas.rect("met1", lane - side, under.y["VB"] - pad, lane + side, middle + pad)
        canvas.via(lane, under.y["VB"])

    def ring(self, canvas, inner):
        """Close a p-tap ring to VSS around an NMOS mirror, an n-tap ring in a filled n-well around a PMOS one."""
        if self.device == "nmos":
            return guard_ring(canvas, inner)["VSS"]
        centre = tap_ring(canvas, inner, "ntap")
        well = self.kit.ring["well_width"] / 2
        canvas.rect("nwell", centre.left - well, centre.bottom - well, centre.right + well, centre.top + well)
        return centre

    def schematic(self):
        """The mirror's schematic kind, finger counts and sizes."""
        model = self.kit.models[self.device]
        kind = f"{'cascode' if self.cascode else 'mirror'}_{self.device[0]}"
        if not self.cascode:
            return {"kind": kind, "counts": {"R": self.count_in, "O": self.count_out, "D": 2},
                    "params": {"w": self.w, "l": self.l}, "device": model}
        return {"kind": kind,
                "counts": {"MR": self.count_in, "MO": self.count_out, "MD": 2,
                           "CR": self.count_in, "CO": self.count_out, "CD": 2},
                "params": {"w": self.w, "l": self.l, "wc": self.wc, "lc": self.lc, "lr": self.lr},
                "device": model, "singles": {"RB": self.kit.resistor_model}}

    def netlist(self):
        """Write the subcircuit from the parameters alone, one instance per unit finger."""
        model = self.kit.models[self.device]
        rail = self.rail
        mirror = f"{model} {self.kit.mos_params(self.w, self.l)}"
        kind = "Cascode" if self.cascode else "Simple"
        lines = [f"* {kind} current mirror {self.name}, written by tisane_tiles from its parameters",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        if not self.cascode:
            lines += [f"XR{i + 1} IN IN {rail} {rail} {mirror}" for i in range(self.count_in)]
            lines += [f"XO{i + 1} OUT IN {rail} {rail} {mirror}" for i in range(self.count_out)]
            lines += [f"XD{i + 1} {rail} {rail} {rail} {rail} {mirror}" for i in range(2)]
        else:
            cascode = f"{model} {self.kit.mos_params(self.wc, self.lc)}"
            lines += [f"XMR{i + 1} X VB {rail} {rail} {mirror}" for i in range(self.count_in)]
            lines += [f"XMO{i + 1} T VB {rail} {rail} {mirror}" for i in range(self.count_out)]
            lines += [f"XMD{i + 1} {rail} {rail} {rail} {rail} {mirror}" for i in range(2)]
            lines += [f"XCR{i + 1} VB IN X {rail} {cascode}" for i in range(self.count_in)]
            lines += [f"XCO{i + 1} OUT IN T {rail} {cascode}" for i in range(self.count_out)]
            lines += [f"XCD{i + 1} {rail} {rail} {rail} {rail} {cascode}" for i in range(2)]
            lines.append(f"XRB VB IN {rail} {self.kit.resistor_model} {self.kit.resistor_params(self.lr)}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
