# SKY130 kit adapter

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from .base import (KitAdapter, KitError, SizeError, UnitDevice, check_size, derate, read_current_limits,
                   read_layer_map, size_tag)

MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}

# High-resistance poly resistor of the mirrors' cascode bias
RESISTOR = "sky130_fd_pr__res_high_po_0p69"

# Library layer names and the kit's own names for them in its KLayout layer map
LAYER_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "poly": "poly.drawing",
    "licon": "licon1.drawing",
    "li": "li1.drawing",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "npc": "npc.drawing",
    "met1.label": "met1.label",
    "met1.pin": "met1.pin",
    "met2.label": "met2.label",
    "met2.pin": "met2.pin",
    "met3.label": "met3.label",
    "met3.pin": "met3.pin",
    "capm": "capm.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4.label": "met4.label",
    "met4.pin": "met4.pin",
}

# Library layer names and the kit's own names for them in its technology LEF
CURRENT_LAYERS = {"mcon": "mcon", "met1": "met1", "via1": "via", "met2": "met2", "via2": "via2", "met3": "met3"}

# Rule values in um, from the SKY130 periphery rules
RULES = {
    "grid": 0.005,
    "l_min": 0.15,
    "w_min": 0.42,
    "diff_space": 0.27,
    "implant_enclosure": 0.125,
    "via": 0.15,
    "via_space": 0.17,
    "via_enclosure": 0.055,
    "via_enclosure_end": 0.085,
}

# Cuts between the metals of the core's wiring: cut size and space, and the enclosure that the lower and the
# upper metal give it on every side (the larger of each rule's two values), from the SKY130 periphery rules
VIAS = {
    "via1": {"lower": "met1", "upper": "met2", "size": 0.15, "space": 0.17, "enclosure": (0.085, 0.085)},
    "via2": {"lower": "met2", "upper": "met3", "size": 0.2, "space": 0.2, "enclosure": (0.085, 0.065)},
    "via3": {"lower": "met3", "upper": "met4", "size": 0.2, "space": 0.2, "enclosure": (0.09, 0.065)},
}

# Narrowest width and space of each metal, in um, from the same rules
METALS = {"met1": (0.14, 0.14), "met2": (0.14, 0.14), "met3": (0.3, 0.3), "met4": (0.3, 0.3)}

# Guard ring stack, as frames of (layer, width) and cuts of (layer, size, space).
# The tap is 0.41 um so that a 0.17 um contact has 0.12 um of tap on each side,
# and the well is 0.91 um so that it clears the tap by more than 0.18 um.
RING = {
    "frames": (("tap", 0.41), ("li", 0.33), ("met1", 0.29)),
    "cuts": (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)),
    "implant": {"ptap": "psdm", "ntap": "nsdm"},
    "well": {"ntap": "nwell"},
    "well_width": 0.91,
    "ring_gap": 0.4,
}

# Implants and wells that a row of units is filled with
ROW_FILL = {"nmos": ("nsdm",), "pmos": ("psdm", "nwell")}


def pdk_root():
    """Return the folder of the kit, or refuse."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    rc = root / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise KitError(f"kit sky130 is not installed: {rc} is missing")
    return root


class Sky130(KitAdapter):
    name = "sky130"
    rules = RULES
    vias = VIAS
    metals = METALS
    models = MODELS
    row_fill = ROW_FILL
    ring = RING
    routing = ("met1", "via1", "met2")
    resistor_model = RESISTOR
    mim_model = "sky130_fd_pr__cap_mim_m3_1"
    length_unit = ""

    # Contact and metal stack from the diffusion up, and the label layers with their metals
    stack = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
    label_layers = (("met1.label", "met1"), ("met2.label", "met2"), ("met3.label", "met3"))

    # Metals that carry the MIM's plates out, both on metal 4
    mim_metals = {"top": "met4", "bot": "met4"}

    def __init__(self, build_dir="build"):
        self.root = pdk_root()
        self.magicrc = self.root / "libs.tech" / "magic" / "sky130A.magicrc"
        self.unit_dir = Path(build_dir) / "sky130" / "units"
        self.layer_properties = self.root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
        self.layers = read_layer_map(self.layer_properties, LAYER_NAMES)
        self.rated_limits = read_current_limits(
            self.root / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef", CURRENT_LAYERS)
        self.current_limits = derate(self.rated_limits)

    def mos_params(self, w, l):
        """Instance parameters of one MOS finger in the kit's netlist units."""
        return f"w={w:g} l={l:g}"

    def resistor_params(self, l):
        """Instance parameters of one bias resistor segment, which the model draws at its fixed width."""
        return f"l={l:g}"

    def mim_params(self, w, l):
        """Instance parameters of one MIM plate."""
        return f"W={w:g} L={l:g} MF=1 m=1"

    def unit(self, device, w, l, nf=1):
        """Return a unit device, drawing it with Magic on the first call."""
        if device not in MODELS:
            raise KitError(f"device {device!r} is not one of {sorted(MODELS)}")
        nf = check_size(w, l, nf, RULES["l_min"], RULES["w_min"], RULES["grid"])
        model = MODELS[device]
        cell_name = f"tt_{model.split('__')[1]}_w{size_tag(w)}_l{size_tag(l)}_nf{nf}"
        gds = self.unit_dir / f"{cell_name}.gds"
        if not gds.is_file():
            self._draw(model, w, l, nf, cell_name, gds)
        return self._read(device, model, w, l, nf, cell_name, gds)

    def _draw(self, model, w, l, nf, cell_name, gds):
        """Draw one MOS unit with Magic's device generator."""
        params = (f"w {w} l {l} nf {nf} m 1 guard 0 topc 0 botc 1 full_metal 1 "
                  "viasrc 100 viadrn 100 viagate 100")
        self._generate(model, params, cell_name, gds)

    def _generator_minimum(self, model):
        """Read the smallest width and length that Magic's generator of a device allows, from its defaults."""
        source = self.root / "libs.tech" / "magic" / "sky130A.tcl"
        try:
            text = source.read_text()
        except OSError as error:
            raise KitError(f"Magic's device generators {source} cannot be read: {error}") from None
        start = text.find(f"proc sky130::{model}_defaults {{}} {{")
        body = text.find("return {", start) if start >= 0 else -1
        end = text.find("}", body) if body >= 0 else -1
        words = text[body + len("return {"):end].replace("\\\n", " ").split() if end >= 0 else []
        defaults = dict(zip(words[::2], words[1::2]))
        try:
            return float(defaults["wmin"]), float(defaults["lmin"])
        except (KeyError, ValueError):
            raise KitError(f"{source} gives no wmin and lmin for {model}") from None

    def resistor(self, l):
        """Return a poly resistor of one segment at its model's width, drawn with Magic on the first call."""
        model = RESISTOR
        w, l_min = self._generator_minimum(model)
        check_size(w, l, 1, l_min, w, RULES["grid"])
        cell_name = f"tt_{model.split('__')[1]}_l{size_tag(l)}"
        gds = self.unit_dir / f"{cell_name}.gds"
        if not gds.is_file():
            params = f"w {w} l {l} m 1 nx 1 guard 0 snake 0 full_metal 1 vias 1"
            self._generate(model, params, cell_name, gds)
        return self._read_resistor(model, w, l, cell_name, gds)

    def _generate(self, model, params, cell_name, gds):
        """Run one of Magic's device generators in batch with its defaults and the given parameters."""
        self.unit_dir.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{cell_name}-", dir=self.unit_dir))
        script = work / "draw.tcl"
        script.write_text(
            "if {[catch {\n"
            f"    load {cell_name} -silent\n"
            "    box values 0 0 0 0\n"
            f"    set p [dict merge [sky130::{model}_defaults] {{{params}}}]\n"
            f"    sky130::{model}_draw $p\n"
            f"    save {cell_name}\n"
            f"    gds write {cell_name}.gds\n"
            "} err]} {\n"
            "    puts \"GENERATOR ERROR: $err\"\n"
            "}\n"
            "quit -noprompt\n")
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(self.magicrc), "draw.tcl"],
            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        drawn = work / f"{cell_name}.gds"
        if result.returncode != 0 or "GENERATOR ERROR" in result.stdout or not drawn.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
            shutil.rmtree(work, ignore_errors=True)
            raise KitError(f"Magic could not draw {cell_name}:\n{tail}")

        # Move the finished GDS in last, so a crash leaves no half unit
        os.replace(drawn, gds)
        shutil.rmtree(work, ignore_errors=True)

    def mim_cap(self, w, l):
        """Return a MIM capacitor of one w by l um plate, drawn with Magic on the first call.

        The plate is read back with the shapes of its top plate and of its bottom plate's contact strip, both
        on metal 4. The generator's dialog holds a side to 30 um, but neither the kit's rule decks nor its
        models bound the side, and the core's Cx is larger. A plate is therefore held to the generator's
        minimum and to capm.6's aspect ratio only.
        """
        model = self.mim_model
        w_min, l_min = self._generator_minimum(model)

        # Hold both sides to twice the grid, because the generator centres the plate on the origin
        check_size(w, l, 1, l_min, w_min, 2 * RULES["grid"])
        if max(w, l) > 20 * min(w, l) + 1e-9:
            raise SizeError(f"a {w} by {l} um MIM plate is over the kit's maximum aspect ratio of 20 (capm.6)")

        # Draw the plate once, both plates brought out on metal 4, the top plate contacted all over
        cell_name = f"tt_{model.split('__')[1]}_w{size_tag(w)}_l{size_tag(l)}"
        gds = self.unit_dir / f"{cell_name}.gds"
        if not gds.is_file():
            self._generate(model, f"w {w:g} l {l:g} nx 1 ny 1 bconnect 1 tconnect 1", cell_name, gds)

        # Read the plate, the metal 3 bottom plate and the two metal 4 terminals back
        layout, cell = self._open(gds, cell_name)
        regions = {}
        for name in ("capm", "met3", "via3", "met4"):
            index = layout.find_layer(*self.layers[name])
            if index is None:
                raise KitError(f"{gds} has no {name} layer {self.layers[name]}")
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        plates = [polygon.bbox().to_dtype(layout.dbu) for polygon in regions["capm"].each()]
        if len(plates) != 1 or not regions["capm"].is_box():
            raise KitError(f"{gds}: found {len(plates)} capm shapes, expected one rectangle")
        plate = plates[0]
        if abs(plate.width() - w) > 1e-6 or abs(plate.height() - l) > 1e-6:
            raise KitError(f"{gds}: the capm plate is {plate.width():g} by {plate.height():g} um, not {w} by {l} um")
        if not regions["met3"].interacting(regions["capm"]).count() == 1:
            raise KitError(f"{gds}: no single metal 3 bottom plate under the capm plate")

        # Tell the top plate, on the capm, from the bottom plate's strip beside it
        top = [p.bbox().to_dtype(layout.dbu) for p in regions["met4"].interacting(regions["capm"]).each()]
        strip = regions["met4"].not_interacting(regions["capm"]).interacting(regions["via3"])
        bottom = [p.bbox().to_dtype(layout.dbu) for p in strip.each()]
        if len(top) != 1 or len(bottom) != 1:
            raise KitError(f"{gds}: found {len(top)} top plate and {len(bottom)} bottom contact shapes on met4, "
                           "expected one of each")
        boxes = self._boxes(layout, cell)
        return UnitDevice(kit=self.name, device="mim", model=model, w=w, l=l, nf=1, cell_name=cell_name, gds=gds,
                          bbox=cell.dbbox(), diff=plate, boxes=boxes, pins={"top": top, "bot": bottom})
