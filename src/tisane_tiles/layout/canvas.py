# Placement and wiring on a klayout.db cell

import json
import math
from pathlib import Path

import klayout.db as db


def snap_up(value, grid):
    """Round a length up to the manufacturing grid."""
    return math.ceil(round(value / grid, 6)) * grid


class Canvas:
    """A top cell that unit devices, straps, vias and labels go into."""

    def __init__(self, kit, name):
        self.kit = kit
        self.grid = kit.rules["grid"]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.placements = []
        self.labels = []
        self.names = []
        self.straps = []
        self.vias = []

    def snap(self, value):
        return round(value / self.grid) * self.grid

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*self.kit.layers[layer]))

    def rect(self, layer, left, bottom, right, top):
        """Draw one rectangle, in um, snapped to the grid."""
        box = db.DBox(self.snap(left), self.snap(bottom), self.snap(right), self.snap(top))
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle {box} in {self.name}")
        self.shapes(layer).insert(box)
        return box

    def place(self, unit, x, y, name, nets, rotation=0):
        """Place a unit device with its origin at (x, y), turned anticlockwise by rotation degrees, and record its nets."""
        cell = unit.load_into(self.layout)
        turns = {0: db.DTrans.R0, 90: db.DTrans.R90, 180: db.DTrans.R180, 270: db.DTrans.R270}
        if rotation not in turns:
            raise ValueError(f"rotation {rotation} is not one of {sorted(turns)}")
        shift = db.DTrans(turns[rotation], self.snap(x), self.snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), shift))

        # Keep pins in left-to-right order whichever way the unit is turned
        pins = {kind: sorted((shift * box for box in boxes), key=lambda box: (box.left, box.bottom))
                for kind, boxes in unit.pins.items()}
        diff = shift * unit.diff
        self.placements.append({
            "name": name, "device": unit.device, "model": unit.model,
            "w": unit.w, "l": unit.l, "nf": unit.nf, "x": self.snap(x), "y": self.snap(y),
            "rotation": rotation, "nets": nets,
            "diff_um": [round(value, 4) for value in (diff.left, diff.bottom, diff.right, diff.top)],
        })
        return {"pins": pins, "diff": shift * unit.diff, "bbox": shift * unit.bbox}

    def via(self, x, y, lower="met1", upper="met2", cut="via1"):
        """Drop one via centred at (x, y) with end-enclosed pads in y on both metals."""
        rules = self.kit.rules
        x, y = self.snap(x), self.snap(y)
        half = rules["via"] / 2
        side = half + rules["via_enclosure"]
        end = half + rules["via_enclosure_end"]
        self.rect(cut, x - half, y - half, x + half, y + half)
        self.rect(lower, x - side, y - end, x + side, y + end)
        self.rect(upper, x - side, y - end, x + side, y + end)

    def via_column(self, x, y, cuts):
        """Drop a column of vias centred at (x, y), one cut pitch apart in y; return the cut centres."""
        pitch = self.kit.rules["via"] + self.kit.rules["via_space"]
        grid = self.kit.rules["grid"]
        pitch = math.ceil(pitch / grid - 1e-9) * grid
        centres = [y + (i - (cuts - 1) / 2) * pitch for i in range(cuts)]
        for centre in centres:
            self.via(x, centre)
        return centres

    def cut_array(self, cut, x, y, nx=1, ny=1):
        """Draw an nx by ny array of one cut layer centred at (x, y), with both metals' pads around it; return
        the pads' box."""
        rule = self.kit.vias[cut]
        size, space = rule["size"], rule["space"]
        pitch = math.ceil((size + space) / self.grid - 1e-9) * self.grid
        x, y = self.snap(x), self.snap(y)
        span_x, span_y = (nx - 1) * pitch + size, (ny - 1) * pitch + size
        left, bottom = x - span_x / 2, y - span_y / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        for metal, enclosure in zip((rule["lower"], rule["upper"]), rule["enclosure"]):
            self.rect(metal, left - enclosure, bottom - enclosure, left + span_x + enclosure, bottom + span_y + enclosure)
        return db.DBox(left, bottom, left + span_x, bottom + span_y)

    def cuts_across(self, cut, width):
        """How many cuts of one layer fit side by side in a wire of the given width, with the wider enclosure."""
        rule = self.kit.vias[cut]
        room = width - 2 * max(rule["enclosure"]) + rule["space"]
        return max(0, int(room / (rule["size"] + rule["space"]) + 1e-9))

    def via_pad_height(self):
        rules = self.kit.rules
        return rules["via"] + 2 * rules["via_enclosure_end"]

    def label(self, net, metal, box):
        """Label a port on metal in the top cell, with a pin shape under the text."""
        centre = box.center()
        self.shapes(f"{metal}.label").insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        self.shapes(f"{metal}.pin").insert(box)
        self.labels.append({"net": net, "metal": metal, "x": centre.x, "y": centre.y})

    def record_strap(self, net, layer, box, current, vertical=False):
        """Write a strap's width, current and current density against the kit's derated limit into the record."""
        width = box.width() if vertical else box.height()
        self.straps.append({
            "net": net, "layer": layer, "width_um": round(width, 4),
            "current_ma": round(current, 6), "density_ma_per_um": round(current / width, 6),
            "limit_ma_per_um": round(self.kit.current_limits[layer], 6),
            "rated_limit_ma_per_um": self.kit.rated_limits[layer],
            "box_um": [round(value, 4) for value in (box.left, box.bottom, box.right, box.top)],
        })

    def record_via(self, net, kind, layer, x, y, cuts, current):
        """Write a via array's cuts and current against the kit's derated limit a cut into the record."""
        self.vias.append({
            "net": net, "kind": kind, "layer": layer, "cuts": cuts, "current_ma": round(current, 6),
            "limit_ma_per_cut": round(self.kit.current_limits[layer], 6),
            "rated_limit_ma_per_cut": self.kit.rated_limits[layer], "x_um": round(x, 4), "y_um": round(y, 4),
        })

    def name_net(self, net, metal, box):
        """Name an inner net with a text on its metal, without a pin, so simulations can probe it by name."""
        centre = box.center()
        self.shapes(f"{metal}.label").insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        self.names.append({"net": net, "metal": metal, "x": centre.x, "y": centre.y})

    def bbox(self):
        return self.top.dbbox()

    def write(self, gds_path, record_path=None):
        """Write the GDS and, on request, the placement record."""
        gds_path = Path(gds_path)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds_path))
        if record_path is not None:
            record_path = Path(record_path)
            record_path.parent.mkdir(parents=True, exist_ok=True)
            box = self.bbox()
            record = {
                "cell": self.name, "kit": self.kit.name,
                "bbox_um": [box.left, box.bottom, box.right, box.top],
                "devices": self.placements, "labels": self.labels,
            }
            if self.names:
                record["names"] = self.names
            if self.vias:
                record["vias"] = self.vias
            if self.straps:
                record["straps"] = self.straps
                record["current_limits"] = self.kit.limits_note()
            record_path.write_text(json.dumps(record, indent=1) + "\n")
