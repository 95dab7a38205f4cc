# Triplet core layout

import math
import tomllib
from pathlib import Path

import klayout.db as db

from ..layout.arrays import DUMMY, ArrayError, plan
from ..layout.canvas import Canvas, snap_up
from ..layout.rows import Tracks, place_row, row_pitch, tie_row
from ..primitives.base import DESIGNS, Primitive
from ..primitives.guard_ring import guard_ring, label_ring, land_on_ring, tap_strip

# Rows of the pair section; each outer pair, the inner pair and the neutralisers share them
PAIR_ROWS = 5

# Space in pair pitches between the pair section's three regions
REGION_GAP = 2

# Gap between two rows' strap stacks, and between the tracks and a turned row, in um
STACK_GAP = 0.6

# Narrowest trunk, in um
TRUNK_MIN = 1.0

# Pitch of the trunk columns in the centre of the block, in um
COLUMN_PITCH = 4.0

# Space between the pair section and each Cx plate, and above a plate for its top plate's wire, in um
CX_SPACE = 3.0
CX_WIRE = 1.0

# Share of the pair section's width that the I2 array may take
TAIL2_SHARE = 0.6

# Space between the bias resistor and the I2 array, in um. With 2 um, signoff's reduction of the RC-extracted
# network kept 190 000 resistors on VSS against 5 800 with 5.27 um, the space that the I2 resistor's row used to
# take, and the dc bench on the RC netlist ran about ten times slower
RESISTOR_SPACE = 5.27

# Inset of the substrate tap strips from the ends of their VSS straps, in um
STRIP_INSET = 1.0

# Space between a tail row's edge and the tap islands along it, and their room beside each crossing wire, in um
ISLAND_CLEARANCE = 0.6
ISLAND_MARGIN = 0.3

# Shortest tap island, which still holds a contact, in um
ISLAND_MIN = 1.0

# Space between the drawn core and the guard ring's tap, in um
RING_MARGIN = 1.0

# Nets of each unit kind, as drain, gate and source; the bulk is VSS throughout
PAIR_NETS = {
    "M1A": ("OUTP", "INP", "S1"), "M1B": ("OUTN", "INN", "S1"),
    "M3A": ("OUTP", "INP", "S3"), "M3B": ("OUTN", "INN", "S3"),
    "M2A": ("OUTN", "INP", "S2"), "M2B": ("OUTP", "INN", "S2"),
    "MNA": ("OUTN", "INP", "OUTN"), "MNB": ("OUTP", "INN", "OUTP"),
}
# Tail kinds end in a letter, because the placement record numbers a kind's units from 1 on: MTA, MTB and MDA
# are the I1 and I3 outputs and the IB13 diode, MCA, MCB and MRA their cascodes; MTC and MDC are the I2 output and
# the IB2 diode, MCC and MRC their cascodes. Every cascode gate is on IB13, so the I2 cascodes' bias does not move
# with the I2 code, and the IB2 pin is the top of its own diode stack
TAIL_NETS = {
    "MTA": ("T1", "VB13", "VSS"), "MTB": ("T3", "VB13", "VSS"), "MDA": ("X13", "VB13", "VSS"),
    "MCA": ("S1", "IB13", "T1"), "MCB": ("S3", "IB13", "T3"), "MRA": ("VB13", "IB13", "X13"),
    "MTC": ("T2", "IB2", "VSS"), "MDC": ("X2", "IB2", "VSS"),
    "MCC": ("S2", "IB13", "T2"), "MRC": ("IB2", "IB13", "X2"),
}

# Inner nets that the benches probe, named in the top cell
PROBED = ("S1", "S2", "S3", "T1", "T2", "T3", "VB13", "X13", "X2")

# Cascode kind over each mirror kind
CASCODE_OF = {"MTA": "MCA", "MTB": "MCB", "MDA": "MRA", "MTC": "MCC", "MDC": "MRC"}

# Dummy kinds, all of whose terminals are VSS: pair 1's and pair 3's row ends, the centre's, the tail mirrors'
# and the cascodes'
DUMMIES = ("MXL", "MXR", "MXI", "MXT", "MXC")


def read_design(path):
    """Read the core's parameter file, refusing a missing table or key."""
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"parameter file {path} cannot be read: {error}") from None
    wanted = {"pairs": ("l_um", "finger_w_um", "ratio", "wu_fingers", "w2_fingers", "neutraliser_fingers"),
              "currents": ("i1_ma", "i3_ma", "i2_ma"),
              "tails": ("l_um", "finger_w_um", "unit_ua", "diode13_fingers", "i1_fingers", "i3_fingers", "ib13_ua",
                        "diode2_fingers", "i2_fingers", "ib2_ua", "cascode13_w_um", "cascode13_l_um",
                        "cascode2_w_um", "cascode2_l_um", "bias13_l_um"),
              "cx": ("w_um", "l_um")}
    for table, keys in wanted.items():
        found = values.get(table)
        if not isinstance(found, dict):
            raise ValueError(f"parameter file {path} has no [{table}] table")
        missing = [key for key in keys if key not in found]
        if missing:
            raise ValueError(f"parameter file {path} has no {', '.join(f'{table}.{key}' for key in missing)}")
    return values


def arrange(counts, rows):
    """Rows of unit kinds about one exact common centroid, or, for counts that admit none, as near as it goes.

    Counts with two or more odd kinds have no exact centroid in any array. Their even part is planned about the
    centre, and the one finger left of each odd kind sits at an end of the middle row, so the layout is still
    drawn and the centroid check reports how far it is off.
    """
    try:
        return plan(counts, rows)
    except ArrayError:
        odd = [kind for kind, count in counts.items() if count % 2]
        if len(odd) < 2:
            raise
    even = {kind: count - (count % 2) for kind, count in counts.items() if count - (count % 2)}
    planned = plan(even, rows)
    print(f"layout: fingers {counts} admit no exact common centroid; one finger of each of {', '.join(odd)} "
          "sits at an end of the middle row", flush=True)
    ends = [odd[i::2] for i in range(2)]
    middle = rows // 2
    grown = []
    for r, row in enumerate(planned):
        if r == middle:
            left, right = ends[0], ends[1][::-1]
        else:
            left, right = [DUMMY] * len(ends[0]), [DUMMY] * len(ends[1])
        grown.append(left + row + right)
    return grown


class TripletCore(Primitive):
    """The triplet core, laid out whole from the library's units, rows, rings and MIM plate.

    Pairs 1 and 3 sit left and right of the inner pair and the neutralisers in the pair section, mirror images
    about the vertical axis; the I1, I3 and IB13 tail array, the I2 and IB2 tail array and the IB13 bias
    resistor sit below it. Every row's straps run on metal 2 and join their nets on metal 3 trunks.
    """

    name = "triplet_core"
    ports = ("INP", "INN", "OUTP", "OUTN", "IB13", "IB2", "VDD", "VSS")
    matched_sets = (("M1A", "M1B"), ("M3A", "M3B"), ("M2A", "M2B"), ("MNA", "MNB"), ("MTA", "MTB", "MDA"),
                    ("MCA", "MCB", "MRA"), ("MTC", "MDC"), ("MCC", "MRC"))

    def __init__(self, kit, design=None):
        for attribute in ("vias", "metals", "mim_model"):
            if not getattr(kit, attribute, None):
                raise ValueError(f"kit {kit.name!r} gives no {attribute} for the core's layout")
        self.kit = kit
        self.design = Path(design or DESIGNS / f"triplet_{kit.name}.toml")
        self.values = read_design(self.design)
        pairs, tails = self.values["pairs"], self.values["tails"]
        self.counts = {
            "pair1": {"M1A": int(pairs["ratio"] * pairs["wu_fingers"]), "M1B": int(pairs["wu_fingers"])},
            "centre": {"M2A": int(pairs["w2_fingers"]), "M2B": int(pairs["w2_fingers"]),
                       "MNA": int(pairs["neutraliser_fingers"]), "MNB": int(pairs["neutraliser_fingers"])},
            "tail13": {"MTA": int(tails["i1_fingers"]), "MTB": int(tails["i3_fingers"]),
                       "MDA": int(tails["diode13_fingers"])},
            "tail2": {"MTC": int(tails["i2_fingers"]), "MDC": int(tails["diode2_fingers"])},
        }
        self.finger_ma, self.net_ma = self.currents()
        self.numbers = {}

    def currents(self):
        """The most DC current in mA that one finger of each kind carries, and that each net carries whole."""
        c, t = self.values["currents"], self.values["tails"]
        i1, i3, i2 = c["i1_ma"], c["i3_ma"], max(c["i2_ma"])
        ib13, ib2 = t["ib13_ua"] / 1000, max(t["ib2_ua"]) / 1000
        n = self.counts
        finger = {"M1A": i1 / n["pair1"]["M1A"], "M1B": i1 / n["pair1"]["M1B"],
                  "M3A": i3 / n["pair1"]["M1B"], "M3B": i3 / n["pair1"]["M1A"],
                  "M2A": i2 / n["centre"]["M2A"], "M2B": i2 / n["centre"]["M2B"], "MNA": 0.0, "MNB": 0.0,
                  "MTA": i1 / n["tail13"]["MTA"], "MTB": i3 / n["tail13"]["MTB"], "MDA": ib13 / n["tail13"]["MDA"],
                  "MTC": i2 / n["tail2"]["MTC"], "MDC": ib2 / n["tail2"]["MDC"]}
        for mirror, cascode in CASCODE_OF.items():
            finger[cascode] = finger[mirror]
        finger.update({kind: 0.0 for kind in DUMMIES})
        net = {"S1": i1, "S3": i3, "S2": i2, "T1": i1, "T3": i3, "T2": i2, "OUTP": i1 + i3 + i2, "OUTN": i1 + i3 + i2,
               "VSS": i1 + i3 + i2 + ib13 + ib2, "X13": ib13, "VB13": ib13, "IB13": ib13, "X2": ib2, "IB2": ib2,
               "INP": 0.0, "INN": 0.0}
        return finger, net

    # Rows

    def row_currents(self, kinds, nets_of):
        """DC current in mA of each net's strap in one row: its fingers at their most, held to the net's whole."""
        totals = {}
        for kind in kinds:
            d, _, s = nets_of(kind)
            for net in {d, s}:
                totals[net] = totals.get(net, 0.0) + self.finger_ma[kind]
        return {net: min(value, self.net_ma.get(net, value)) for net, value in totals.items()}

    def strap_width(self, current):
        limit = self.kit.current_limits["met2"]
        return max(0.5, snap_up(current / limit, 2 * self.kit.rules["grid"]))

    def name_units(self, kinds):
        names = []
        for kind in kinds:
            self.numbers[kind] = self.numbers.get(kind, 0) + 1
            names.append(f"{kind}{self.numbers[kind]}")
        return names

    def place_units(self, canvas, unit, kinds, nets_of, x0, y0, pitch, turned=False):
        """Place one row of units and return their spots and nets."""
        nets = [dict(zip(("d", "g", "s"), nets_of(kind)), b="VSS") for kind in kinds]
        spots = place_row(canvas, unit, self.name_units(kinds), nets, x0=x0, y0=y0, pitch=pitch, turned=turned)
        return spots, nets

    def record_strap(self, canvas, net, layer, box, current, vertical=False):
        """Write a strap that carries current into the placement record."""
        if current > 0:
            canvas.record_strap(net, layer, box, current, vertical)

    def record_via(self, canvas, net, kind, layer, x, y, cuts, current):
        """Write a via array that carries current into the placement record."""
        if current > 0:
            canvas.record_via(net, kind, layer, x, y, cuts, current)

    def strip_under(self, canvas, tracks):
        """Lay a p-tap strip under a stack's outermost VSS strap, so every device lies near a substrate tap."""
        box = tracks.boxes["VSS"]
        tap_strip(canvas, tracks.y["VSS"], box.left + STRIP_INSET, box.right - STRIP_INSET)

    def tap_islands(self, canvas, y, left, right, spots):
        """Lay p-tap islands centred on y from left to right in the gaps between the placed units' source and
        drain wires, which cross that height on metal 1.

        A strip under a stack's outer VSS strap is too far from the far end of a long finger, so each tail row
        also gets taps along its edge that faces the shared tracks.
        """
        wires = sorted((pin.left - ISLAND_MARGIN, pin.right + ISLAND_MARGIN)
                       for spot in spots for pin in spot["pins"]["sd"])
        start = left
        for low, high in wires + [(right, right)]:
            if low - start >= ISLAND_MIN:
                tap_strip(canvas, y, start, low)
            start = max(start, high)

    def record_fingers(self, canvas, landings, nets, kinds):
        """Write each finger's source and drain via on its strap, with the finger's current, into the record."""
        for points, unit_nets, kind in zip(landings, nets, kinds):
            for end, point in zip(("s", "d"), points):
                self.record_via(canvas, unit_nets[end], "finger", "via1", point.x, point.y, 1, self.finger_ma[kind])

    def add_taps(self, tracks, currents, nets=None):
        """Keep where each net's strap of a stack lies, for the trunk that joins it."""
        for net in nets or tracks.y:
            if net == "VSS" and net not in currents:
                continue
            box = tracks.boxes[net]
            self.taps.setdefault(net, []).append((tracks.y[net], box.left, box.right, currents.get(net, 0.0)))

    def pair_geometry(self):
        """Plan the pair rows and find the three regions of the pair section; return the unit, pitch and plans."""
        kit = self.kit
        pairs = self.values["pairs"]
        unit = kit.unit("nmos", pairs["finger_w_um"], pairs["l_um"], 1)
        pitch = row_pitch(kit, unit)
        outer = arrange(self.counts["pair1"], PAIR_ROWS)
        centre = arrange(self.counts["centre"], PAIR_ROWS)
        n_outer, n_centre = len(outer[0]) + 2, len(centre[0]) + 2
        half_centre = self.kit_snap(n_centre * pitch / 2)
        gap = REGION_GAP * pitch
        starts = {"left": -half_centre - gap - n_outer * pitch, "centre": -half_centre, "right": half_centre + gap}
        self.regions = {"left": (starts["left"], starts["left"] + n_outer * pitch),
                        "centre": (-half_centre, half_centre), "right": (starts["right"], starts["right"] + n_outer * pitch)}
        self.span = (self.regions["left"][0], self.regions["right"][1])
        return unit, pitch, outer, centre, starts

    def pair_section(self, canvas, y_bottom):
        """Place the pair rows from y_bottom up; return the stacks and the section's top."""
        kit = self.kit
        unit, pitch, outer, centre, starts = self.pair_geometry()
        left, right = self.span
        mirror = {"M1A": "M3B", "M1B": "M3A", "MXL": "MXR"}

        def nets_of(kind):
            return PAIR_NETS.get(kind, ("VSS", "VSS", "VSS"))

        # Give every row the widest strap that any row's current asks for each net, so the rows keep one pitch
        every = []
        for r in range(PAIR_ROWS):
            rows = {"left": ["MXL"] + [k if k != DUMMY else "MXL" for k in outer[r]] + ["MXL"],
                    "centre": ["MXI"] + [k if k != DUMMY else "MXI" for k in centre[r]] + ["MXI"]}
            rows["right"] = [mirror[k] for k in rows["left"]]
            every.append((rows, self.row_currents(rows["left"] + rows["centre"] + rows["right"], nets_of)))
        heights = {net: max(self.strap_width(currents.get(net, 0.0)) for _, currents in every)
                   for net in ("S1", "S2", "S3", "OUTP", "OUTN", "VSS")}

        stacks = []
        y = y_bottom
        for rows, currents in every:

            # Stack the gate tracks, place the row over them, and stack the drain and source tracks above
            below_levels = [[("INP", left, right)], [("INN", left, right)], [("VSS", left, right)]]
            y_row = snap_up(y + Tracks.depth(below_levels) - unit.bbox.bottom, kit.rules["grid"])
            below = Tracks(canvas, below_levels, y_row + unit.bbox.bottom, -1)
            placed = {}
            for region in ("left", "centre", "right"):
                placed[region] = self.place_units(canvas, unit, rows[region], nets_of, starts[region] + pitch / 2,
                                                  y_row, pitch)
            source_level = [("S1", *self.regions["left"]), ("S2", *self.regions["centre"]),
                            ("S3", *self.regions["right"])]
            above_levels = [source_level, [("OUTP", left, right)], [("OUTN", left, right)], [("VSS", left, right)]]
            above = Tracks(canvas, above_levels, y_row + unit.bbox.top, +1, heights=heights)
            for region, (spots, nets) in placed.items():
                self.record_fingers(canvas, tie_row(spots, nets, above, below), nets, rows[region])
            self.strip_under(canvas, below)
            self.strip_under(canvas, above)
            for net in ("S1", "S2", "S3", "OUTP", "OUTN"):
                self.record_strap(canvas, net, "met2", above.boxes[net], currents.get(net, 0.0))
            self.add_taps(above, currents, ("S1", "S2", "S3", "OUTP", "OUTN"))
            self.add_taps(below, currents, ("INP", "INN"))
            stacks += [below, above]
            y = above.outer + STACK_GAP
        return stacks, y - STACK_GAP

    def tail_array(self, canvas, y_bottom, counts, nets, mirror_size, cascode_size, rows, dummies):
        """Place a tail array's double rows, each a mirror row under a turned cascode row, from y_bottom up."""
        kit = self.kit
        mirror = kit.unit("nmos", *mirror_size, 1)
        cascode = kit.unit("nmos", *cascode_size, 1)
        pitch = max(row_pitch(kit, mirror), row_pitch(kit, cascode))
        planned = arrange(counts, rows)
        width = (len(planned[0]) + 2) * pitch
        x0 = -width / 2 + pitch / 2
        mirror_dummy, cascode_dummy = dummies
        out, tail, diode, ref, gate, cgate = (nets[key] for key in ("out", "tail", "diode", "ref", "gate", "cgate"))
        left, right = self.span

        def nets_of(kind):
            return TAIL_NETS.get(kind, ("VSS", "VSS", "VSS"))

        # Keep a band along each edge of the shared tracks for tap islands, the tap and a clearance each side
        tap = kit.ring["frames"][0][1]
        band = 2 * ISLAND_CLEARANCE + tap

        # Give every double row the widest strap that any row's current asks for each net, so the rows keep one pitch
        every = []
        for row in planned:
            kinds = [mirror_dummy] + [k if k != DUMMY else mirror_dummy for k in row] + [mirror_dummy]
            ckinds = [CASCODE_OF.get(k, cascode_dummy) for k in kinds]
            every.append((kinds, ckinds, self.row_currents(kinds + ckinds, nets_of)))
        heights = {}
        for _, _, currents in every:
            for net, value in currents.items():
                heights[net] = max(heights.get(net, 0.0), self.strap_width(value))

        stacks = []
        y = y_bottom
        for kinds, ckinds, currents in every:

            # Stack the mirror gates, place the mirror row, the shared tracks, the cascode row and its gates
            below_levels = [[(gate, left, right)], [("VSS", left, right)]]
            y_row = snap_up(y + Tracks.depth(below_levels) - mirror.bbox.bottom, kit.rules["grid"])
            below = Tracks(canvas, below_levels, y_row + mirror.bbox.bottom, -1)
            spots, row_nets = self.place_units(canvas, mirror, kinds, nets_of, x0, y_row, pitch)
            middle_nets = ["VSS", diode, *tail, ref, *out]
            between = Tracks(canvas, [[(net, left, right)] for net in middle_nets], y_row + mirror.bbox.top, +1,
                             heights=heights, clearance=band)
            y_cascode = snap_up(between.outer + band + cascode.bbox.top, kit.rules["grid"])
            cspots, cnets = self.place_units(canvas, cascode, ckinds, nets_of, x0, y_cascode, pitch, turned=True)
            over = Tracks(canvas, [[(cgate, left, right)], [("VSS", left, right)]],
                          y_cascode - cascode.bbox.bottom, +1)
            self.record_fingers(canvas, tie_row(spots, row_nets, between, below), row_nets, kinds)
            self.record_fingers(canvas, tie_row(cspots, cnets, between, over), cnets, ckinds)
            self.strip_under(canvas, below)
            self.strip_under(canvas, over)

            # Lay tap islands along both rows' inner edges, between the wires that cross there
            y_mirror_taps = self.kit_snap(y_row + mirror.bbox.top + band / 2)
            y_cascode_taps = self.kit_snap(y_cascode - cascode.bbox.top - band / 2)
            self.tap_islands(canvas, y_mirror_taps, -width / 2, width / 2, spots)
            self.tap_islands(canvas, y_cascode_taps, -width / 2, width / 2, cspots)

            # Record the shared straps and keep where every strap lies for its trunk
            for net in middle_nets:
                self.record_strap(canvas, net, "met2", between.boxes[net], currents.get(net, 0.0))
            self.add_taps(between, currents)
            self.add_taps(below, currents, (gate,))
            self.add_taps(over, currents, (cgate,))
            stacks += [below, between, over]
            y = over.outer + STACK_GAP
        return stacks, y - STACK_GAP, width

    def resistor_row(self, canvas, y_bottom, length, ends):
        """Lay one bias resistor flat, centred on the axis, and run each end on metal 2 toward its trunk."""
        kit = self.kit
        resistor = kit.resistor(length)
        y = snap_up(y_bottom - resistor.bbox.left, kit.rules["grid"])
        x = -(resistor.bbox.top + resistor.bbox.bottom) / 2
        spot = canvas.place(resistor, x, y, f"RB{len(self.resistors) + 1}",
                            {"p": ends[0], "m": ends[1], "b": "VSS"}, rotation=90)
        self.resistors.append((spot, ends))
        return spot["bbox"].top

    def join_resistors(self, canvas):
        """Run each resistor end on metal 2 to its trunk's column and drop a via at the end's pad."""
        for spot, ends in self.resistors:
            # Take the left end to the net whose trunk lies further left, so the two wires never cross
            pads = sorted(spot["pins"]["ends"], key=lambda box: box.left)
            for pad, net in zip(pads, sorted(ends, key=lambda name: self.columns[name])):
                x_pad, y_pad = pad.center().x, pad.center().y
                canvas.cut_array("via1", x_pad, y_pad)
                x_trunk = self.columns[net]
                half, reach = 0.25, TRUNK_MIN
                box = canvas.rect("met2", min(x_pad - half, x_trunk - reach), y_pad - half,
                                  max(x_pad + half, x_trunk + reach), y_pad + half)
                self.taps.setdefault(net, []).append((y_pad, box.left, box.right, self.net_ma[net]))

    def cx_plates(self, canvas, y_low, y_high):
        """Place each Cx beside its pair, its bottom plate on the input and its top plate on the source node."""
        kit = self.kit
        plate = kit.mim_cap(self.values["cx"]["w_um"], self.values["cx"]["l_um"])
        y = (y_low + y_high) / 2 - (plate.bbox.top + plate.bbox.bottom) / 2
        for side, (net_in, net_s, region) in ((-1, ("INP", "S1", "left")), (+1, ("INN", "S3", "right"))):
            edge = self.regions[region][0 if side < 0 else 1]
            if side < 0:
                x = edge - CX_SPACE - plate.bbox.right
                spot = canvas.place(plate, x, y, f"CX{1 if side < 0 else 3}", {"c0": net_s, "c1": net_in})
                bottom = db.DBox(x + plate.boxes["met3"].left, y + plate.boxes["met3"].bottom,
                                 x + plate.boxes["met3"].right, y + plate.boxes["met3"].top)
            else:
                # Turn the plate so its bottom plate's strip faces the pairs, at the same height as the left one
                x = edge + CX_SPACE + plate.bbox.right
                y_turned = (y_low + y_high) / 2 + (plate.bbox.top + plate.bbox.bottom) / 2
                spot = canvas.place(plate, x, y_turned, "CX3", {"c0": net_s, "c1": net_in}, rotation=180)
                m3 = plate.boxes["met3"]
                bottom = db.DBox(x - m3.right, y_turned - m3.top, x - m3.left, y_turned - m3.bottom)

            # Run the bottom plate on metal 3 to the input's trunk
            x_in = self.columns[net_in]
            centre = bottom.center().y
            near = bottom.right if side < 0 else bottom.left
            box = canvas.rect("met3", min(near, x_in) - 0.5, centre - 1.0, max(near, x_in) + 0.5, centre + 1.0)
            self.taps.setdefault(net_in, []).append((centre, box.left, box.right, 0.0, "met3"))

            # Lift the top plate on metal 4 over the bottom plate's strip to the source node's trunk
            top, strip = spot["pins"]["top"][0], spot["pins"]["bot"][0]
            rise = max(top.top, strip.top) + kit.metals["met4"][1] + CX_WIRE / 2
            x_start = top.center().x
            canvas.rect("met4", x_start - CX_WIRE / 2, top.top - CX_WIRE, x_start + CX_WIRE / 2, rise + CX_WIRE / 2)
            x_s = self.columns[net_s]
            canvas.rect("met4", min(x_start, x_s) - CX_WIRE / 2, rise - CX_WIRE / 2, max(x_start, x_s) + CX_WIRE / 2,
                        rise + CX_WIRE / 2)
            canvas.cut_array("via3", x_s, rise)
            self.taps.setdefault(net_s, []).append((rise, x_s - 1, x_s + 1, 0.0, "met4"))

    def choose_columns(self):
        """Give every trunk its own column: the pair nets in their regions, the tail nets about the axis."""
        left, right = self.regions["left"], self.regions["right"]

        # Spread the input, output and source trunks over a quarter, a half and three quarters of each outer
        # region, the input outermost so that Cx's bottom plate reaches it without crossing another trunk
        quarter = (left[1] - left[0]) / 4
        columns = {"S2": 0.0}
        for i, (first, third) in enumerate((("INP", "INN"), ("OUTP", "OUTN"), ("S1", "S3")), start=1):
            columns[first] = left[0] + i * quarter
            columns[third] = right[1] - i * quarter
        centre = ["T1", "T3", "X13", "VB13", "IB13", "T2", "X2", "IB2", "VSS", "VSSR"]
        for i, net in enumerate(centre):
            side = -1 if i % 2 == 0 else 1
            columns[net] = side * COLUMN_PITCH * (i // 2 + 1)
        return {net: self.kit_snap(x) for net, x in columns.items()}

    def kit_snap(self, x):
        grid = 2 * self.kit.rules["grid"]
        return round(x / grid) * grid

    def via2_cuts(self, current):
        """Cuts that a via2 array takes for a current within the derated limit a cut."""
        return max(1, math.ceil(current / self.kit.current_limits["via2"] - 1e-9))

    def trunk_width(self, current, taps):
        """Width of a trunk: its net's current within the metal 3 limit, and room for its widest via2 array."""
        rule = self.kit.vias["via2"]
        cuts = max(self.via2_cuts(tap[3]) for tap in taps)
        needed = cuts * (rule["size"] + rule["space"]) - rule["space"] + 2 * max(rule["enclosure"])
        return max(TRUNK_MIN, snap_up(current / self.kit.current_limits["met3"], 2 * self.kit.rules["grid"]),
                   snap_up(needed, 0.01))

    def trunks(self, canvas):
        """Join every net's straps with a vertical metal 3 trunk in its column and record it."""
        for net, taps in sorted(self.taps.items()):
            if net == "VSS":
                continue
            x = self.columns[net]
            current = self.net_ma[net]
            width = self.trunk_width(current, taps)
            low = min(tap[0] for tap in taps) - 0.5
            high = max(tap[0] for tap in taps) + 0.5
            box = canvas.rect("met3", x - width / 2, low, x + width / 2, high)
            self.trunk_boxes[net] = box
            self.record_strap(canvas, net, "met3", box, current, vertical=True)
            for tap in taps:
                y, tap_left, tap_right, tap_ma = tap[:4]
                if len(tap) > 4:
                    continue
                if not (tap_left <= x - width / 2 and x + width / 2 <= tap_right):
                    raise ValueError(f"trunk of {net} at x = {x} um misses its strap at y = {y} um")
                n = self.via2_cuts(tap_ma)
                canvas.cut_array("via2", x, y, n, 1)
                self.record_via(canvas, net, "trunk", "via2", x, y, n, tap_ma)

    def check_trunks(self):
        """Refuse trunks of different nets that touch or lie closer than the metal 3 space where they overlap."""
        space = self.kit.metals["met3"][1]
        boxes = sorted(self.trunk_boxes.items(), key=lambda item: item[1].left)
        for i, (net, box) in enumerate(boxes):
            for other, second in boxes[i + 1:]:
                if second.left - box.right >= space:
                    break
                if net != other and second.bottom < box.top + space and box.bottom < second.top + space:
                    raise ValueError(f"the metal 3 trunks of {net} and {other} lie closer than {space} um")

    def vss_trunks(self, canvas):
        """Join the tail rows' VSS straps with two trunks, one each side of the axis, that carry the tails' VSS."""
        taps = self.taps.get("VSS", [])
        current = self.net_ma["VSS"]
        width = self.trunk_width(current, taps)
        boxes = []
        for name in ("VSS", "VSSR"):
            x = self.columns[name]
            low = min(tap[0] for tap in taps) - 0.5
            high = max(tap[0] for tap in taps) + 0.5
            box = canvas.rect("met3", x - width / 2, low, x + width / 2, high)
            boxes.append(box)
            self.trunk_boxes[name] = box
            self.record_strap(canvas, "VSS", "met3", box, current, vertical=True)
            for y, _, _, tap_ma in taps:
                n = min(self.via2_cuts(tap_ma), canvas.cuts_across("via2", width))
                canvas.cut_array("via2", x, y, n, 1)
                self.record_via(canvas, "VSS", "trunk", "via2", x, y, n, tap_ma)
        return boxes

    def layout(self):
        kit = self.kit
        canvas = Canvas(kit, self.name)
        tails = self.values["tails"]
        self.taps, self.trunk_boxes, self.resistors = {}, {}, []
        self.span = (0.0, 0.0)

        # Find the pair section's regions and the trunk columns, then draw from the bottom up: the resistor, the
        # I2 array, the I1 and I3 array and the pair rows
        self.pair_geometry()
        self.columns = self.choose_columns()
        width = self.span[1] - self.span[0]
        mirror = (tails["finger_w_um"], tails["l_um"])
        pitch = row_pitch(kit, kit.unit("nmos", *mirror, 1))
        y = 0.0
        y = self.resistor_row(canvas, y, tails["bias13_l_um"], ("IB13", "VB13")) + RESISTOR_SPACE
        nets2 = {"out": ("S2",), "tail": ("T2",), "diode": "X2", "ref": "IB2", "gate": "IB2", "cgate": "IB13"}
        rows2 = self.rows_that_fit(self.counts["tail2"], TAIL2_SHARE * width, pitch)
        stacks2, y, _ = self.tail_array(canvas, y, self.counts["tail2"], nets2, mirror,
                                        (tails["cascode2_w_um"], tails["cascode2_l_um"]), rows2, ("MXT", "MXC"))
        y += STACK_GAP
        nets13 = {"out": ("S1", "S3"), "tail": ("T1", "T3"), "diode": "X13", "ref": "VB13", "gate": "VB13",
                  "cgate": "IB13"}
        rows13 = self.rows_that_fit(self.counts["tail13"], width, pitch)
        stacks13, y, _ = self.tail_array(canvas, y, self.counts["tail13"], nets13, mirror,
                                         (tails["cascode13_w_um"], tails["cascode13_l_um"]), rows13, ("MXT", "MXC"))
        y += STACK_GAP
        y_pairs = y
        stacks, y_top = self.pair_section(canvas, y)

        # Bring in Cx and the resistor ends, then join every net on its trunk
        self.cx_plates(canvas, y_pairs, y_top)
        self.join_resistors(canvas)
        self.trunks(canvas)
        vss = self.vss_trunks(canvas)
        self.check_trunks()

        # Close the p-tap ring and the n-well ring to VDD, and land every VSS strap on the p-tap ring
        inner = canvas.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        rings = guard_ring(canvas, inner, nwell=True)
        for stack in stacks + stacks2 + stacks13:
            if "VSS" in stack.y:
                land_on_ring(canvas, [stack], "VSS", rings["VSS"])

        # Label the ports on their trunks and rings
        for net in ("INP", "INN", "OUTP", "OUTN"):
            box = self.trunk_boxes[net]
            canvas.label(net, "met3", db.DBox(box.left, box.top - 1.0, box.right, box.top))
        for net in ("IB13", "IB2"):
            box = self.trunk_boxes[net]
            canvas.label(net, "met3", db.DBox(box.left, box.bottom, box.right, box.bottom + 1.0))
        canvas.label("VSS", "met3", db.DBox(vss[0].left, vss[0].bottom, vss[0].right, vss[0].bottom + 1.0))
        label_ring(canvas, "VDD", rings["VDD"])

        # Name the inner nets that the benches probe on their trunks, so a patched copy's extraction keeps them
        for net in PROBED:
            box = self.trunk_boxes[net]
            canvas.name_net(net, "met3", db.DBox(box.left, box.center().y - 0.5, box.right, box.center().y + 0.5))
        return canvas

    def rows_that_fit(self, counts, width, pitch):
        """The fewest rows whose plan fits the width, its rows at the given unit pitch with two end dummies."""
        for rows in range(1, 40):
            try:
                planned = arrange(counts, rows)
            except ValueError:
                continue
            if (len(planned[0]) + 2) * pitch <= width:
                return rows
        raise ValueError(f"no plan of {counts} fits {width:.1f} um")

    def build(self, out_dir):
        """Write the GDS and the placement record; the core's netlist comes from its schematic."""
        out_dir = Path(out_dir)
        self.layout().write(out_dir / "gds" / f"{self.name}.gds", out_dir / "place" / f"{self.name}.json")
        return self.name
