# Kit adapter basics

import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class KitError(ValueError):
    """A kit that is not on this machine, or a generator that failed."""


class SizeError(ValueError):
    """A device size that the kit cannot draw."""


@dataclass
class UnitDevice:
    """One drawn unit device, as read back from the generator's GDS."""

    kit: str
    device: str
    model: str
    w: float
    l: float
    nf: int
    cell_name: str
    gds: Path
    bbox: db.DBox
    diff: db.DBox
    pins: dict = field(default_factory=dict)
    boxes: dict = field(default_factory=dict)

    def load_into(self, layout):
        """Copy the unit cell into layout once and return that cell."""
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        source = db.Layout()
        source.read(str(self.gds))
        target = layout.create_cell(self.cell_name)
        target.copy_tree(source.cell(self.cell_name))
        return target


def check_size(w, l, nf, l_min, w_min, grid):
    """Refuse a size before anything is drawn or written."""
    # Reject a finger count that is not a whole number
    if isinstance(nf, bool) or not isinstance(nf, (int, float)) or int(nf) != nf or nf < 1:
        raise SizeError(f"finger count nf={nf!r} is not a whole number of at least 1")

    # Reject widths and lengths that no device can have
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeError(f"{name}={value!r} is not a number")
        if not value > 0:
            raise SizeError(f"{name}={value} um must be positive")
    if l < l_min - 1e-9:
        raise SizeError(f"l={l} um is under the kit's minimum of {l_min} um")
    if w < w_min - 1e-9:
        raise SizeError(f"w={w} um is under the kit's minimum of {w_min} um")

    # Reject sizes off the manufacturing grid
    for name, value in (("w", w), ("l", l)):
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise SizeError(f"{name}={value} um is not on the {grid} um grid")
    return int(nf)


def size_tag(value):
    """Spell a size in um for a cell name, as 2p5 for 2.5 um and 5 for 5 um."""
    return f"{value:.3f}".rstrip("0").replace(".", "p").rstrip("p") or "0"


def read_layer_map(path, wanted):
    """Map the library's layer names to (layer, datatype) from a KLayout .lyp file.

    A kit names its layers either as 'name - layer/datatype' in one entry, or as a name beside a source.
    """
    path = Path(path)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"layer map {path} cannot be read: {error}") from None

    # Collect every layer entry of the kit, in either form
    found = {}
    for properties in [*tree.iter("properties"), *tree.iter("group-members")]:
        name = (properties.findtext("name") or "").strip()
        match = re.fullmatch(r"(\S+) - (\d+)/(\d+)", name)
        if match:
            found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
            continue
        source = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (properties.findtext("source") or "").strip())
        if name and source:
            found.setdefault(name, (int(source.group(1)), int(source.group(2))))
    missing = sorted(kit_name for kit_name in wanted.values() if kit_name not in found)
    if missing:
        raise KitError(f"layer map {path} lacks {', '.join(missing)}")
    return {name: found[kit_name] for name, kit_name in wanted.items()}


def read_current_limits(path, wanted):
    """Map the library's layer names to the DC current limit of a technology LEF.

    Wires give mA per um of width, cuts mA per cut, both as the LEF's DCCURRENTDENSITY AVERAGE.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"technology LEF {path} cannot be read: {error}") from None

    # Read the average DC limit of each LAYER block
    found = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        limit = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", match.group(2))
        if limit:
            found[match.group(1)] = float(limit.group(1))
    missing = sorted(lef_name for lef_name in wanted.values() if lef_name not in found)
    if missing:
        raise KitError(f"technology LEF {path} gives no DC current limit for {', '.join(missing)}")
    return {name: found[lef_name] for name, lef_name in wanted.items()}


# Derate the kits' DC limits, which SKY130's LEF gives for a 90 C junction and SG13G2's for no stated
# temperature, to the specification's 125 C by Black's equation (current exponent 2, activation energy 0.9 eV),
# for the same lifetime
RATED_C = 90.0
HOT_C = 125.0
BLACK_EXPONENT = 2.0
BLACK_ENERGY_EV = 0.9
BOLTZMANN_EV_PER_K = 8.617333e-5


def derating(rated_c=RATED_C, hot_c=HOT_C):
    """Ratio of the current density at hot_c to the one at rated_c that gives the same electromigration life."""
    kelvin = 273.15
    exponent = BLACK_ENERGY_EV / (BLACK_EXPONENT * BOLTZMANN_EV_PER_K)
    return math.exp(exponent * (1 / (hot_c + kelvin) - 1 / (rated_c + kelvin)))


def derate(limits, factor=None):
    """Derate every DC limit of a kit to the hottest corner."""
    factor = derating() if factor is None else factor
    return {name: limit * factor for name, limit in limits.items()}


class KitAdapter:
    """Readers of drawn units that every kit adapter shares.

    An adapter maps the library's layer names (diff, poly, licon, met1 and so on) to its kit's layers, so
    these readers work on the GDS of any kit.
    """

    name = ""
    layers = {}

    # Layers that split_active reads
    active_layers = ("diff", "tap")

    # The kit's KLayout LVS deck, where the library runs one beside signoff's, and the element letter of each
    # kit device in the netlist that the deck reads
    lvs_deck = None
    cdl_elements = {}

    def unchecked_layers(self):
        """Layers of the contact and metal stack that carry current but have no limit in the kit."""
        return [layer for layer in self.stack if layer not in self.current_limits]

    def limits_note(self):
        """How the placement record's limits were made, for the record itself."""
        return {"rated_c": RATED_C, "derated_to_c": HOT_C, "factor": round(derating(), 4),
                "unchecked_layers": self.unchecked_layers()}

    def split_active(self, region):
        """Return the device diffusion and the tap of a cell, given a reader of its merged layers."""
        return region("diff"), region("tap")

    def _open(self, gds, cell_name):
        """Read a drawn unit's GDS and return its layout and cell, or refuse."""
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise KitError(f"{gds} is not a readable GDS: {error}") from None
        if not layout.has_cell(cell_name):
            raise KitError(f"{gds} holds no cell {cell_name}")
        return layout, layout.cell(cell_name)

    def _boxes(self, layout, cell):
        """Keep the outline of every drawn layer of a unit, for fills around rows."""
        boxes = {}
        for name, pair in self.layers.items():
            index = layout.find_layer(*pair)
            if index is not None and not cell.bbox(index).empty():
                boxes[name] = cell.dbbox(index)
        return boxes

    def _read_resistor(self, model, w, l, cell_name, gds):
        """Read a resistor's outline and its two terminal pads on metal 1."""
        layout, cell = self._open(gds, cell_name)
        index = layout.find_layer(*self.layers["met1"])
        if index is None:
            raise KitError(f"{gds} has no met1 layer")
        pads = sorted((p.bbox().to_dtype(layout.dbu) for p in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                      key=lambda box: box.center().y)
        if len(pads) != 2:
            raise KitError(f"{gds}: found {len(pads)} terminal pads on met1, expected 2")
        boxes = self._boxes(layout, cell)
        return UnitDevice(kit=self.name, device="resistor", model=model, w=w, l=l, nf=1, cell_name=cell_name,
                          gds=gds, bbox=cell.dbbox(), diff=cell.dbbox(), boxes=boxes,
                          pins={"ends": pads})

    def _read(self, device, model, w, l, nf, cell_name, gds):
        """Read the unit's outline, diffusion and pin shapes from its GDS."""
        layout, cell = self._open(gds, cell_name)
        dbu = layout.dbu

        def region(name):
            index = layout.find_layer(*self.layers[name])
            if index is None:
                raise KitError(f"{gds} has no {name} layer {self.layers[name]}")
            return db.Region(cell.begin_shapes_rec(index)).merged()

        diff = region("diff")
        poly = region("poly")
        licon = region("licon")
        met1 = region("met1")

        # Split metal 1 into gate pads and source/drain stripes
        gate_contacts = (licon & poly) - diff
        gates = sorted((p.bbox() for p in met1.interacting(gate_contacts).each()), key=lambda b: b.left)
        stripes = sorted((p.bbox() for p in met1.interacting(diff).each()), key=lambda b: b.left)
        if len(stripes) != nf + 1 or len(gates) != nf:
            raise KitError(f"{gds}: found {len(stripes)} source/drain stripes and {len(gates)} "
                           f"gate pads, expected {nf + 1} and {nf}")
        boxes = self._boxes(layout, cell)
        return UnitDevice(
            kit=self.name, device=device, model=model, w=w, l=l, nf=nf,
            cell_name=cell_name, gds=gds,
            bbox=cell.dbbox(), diff=diff.bbox().to_dtype(dbu), boxes=boxes,
            pins={"sd": [b.to_dtype(dbu) for b in stripes], "g": [b.to_dtype(dbu) for b in gates]})

