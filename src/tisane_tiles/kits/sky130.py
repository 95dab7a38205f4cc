# SKY130 kit adapter

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from .base import KitError, UnitDevice, check_size, read_layer_map, size_tag

MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}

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
}

# Rule values in um, from the SKY130 periphery rules
RULES = {
    "grid": 0.005,
    "l_min": 0.15,
    "w_min": 0.42,
    "diff_space": 0.27,
    "implant_enclosure": 0.125,
    "via": 0.15,
    "via_enclosure": 0.055,
    "via_enclosure_end": 0.085,
}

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


class Sky130:
    name = "sky130"
    rules = RULES
    models = MODELS
    row_fill = ROW_FILL
    ring = RING
    routing = ("met1", "via1", "met2")

    def __init__(self, build_dir="build"):
        self.root = pdk_root()
        self.magicrc = self.root / "libs.tech" / "magic" / "sky130A.magicrc"
        self.unit_dir = Path(build_dir) / "sky130" / "units"
        self.layers = read_layer_map(self.root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp", LAYER_NAMES)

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
        """Run Magic's device generator in batch and keep its GDS."""
        self.unit_dir.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{cell_name}-", dir=self.unit_dir))
        params = (f"w {w} l {l} nf {nf} m 1 guard 0 topc 0 botc 1 full_metal 1 "
                  "viasrc 100 viadrn 100 viagate 100")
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

    def _read(self, device, model, w, l, nf, cell_name, gds):
        """Read the unit's outline, diffusion and pin shapes from its GDS."""
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise KitError(f"{gds} is not a readable GDS: {error}") from None
        if not layout.has_cell(cell_name):
            raise KitError(f"{gds} holds no cell {cell_name}")
        cell = layout.cell(cell_name)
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
        # Keep the outline of every drawn layer for fills around rows
        boxes = {}
        for name, pair in self.layers.items():
            index = layout.find_layer(*pair)
            if index is not None and not cell.bbox(index).empty():
                boxes[name] = cell.dbbox(index)
        return UnitDevice(
            kit=self.name, device=device, model=model, w=w, l=l, nf=nf,
            cell_name=cell_name, gds=gds,
            bbox=cell.dbbox(), diff=diff.bbox().to_dtype(dbu), boxes=boxes,
            pins={"sd": [b.to_dtype(dbu) for b in stripes], "g": [b.to_dtype(dbu) for b in gates]})
