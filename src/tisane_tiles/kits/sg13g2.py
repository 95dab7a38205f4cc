# SG13G2 kit adapter

import json
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from .base import (KitAdapter, KitError, SizeError, UnitDevice, check_size, derate, read_current_limits,
                   read_layer_map, size_tag)

MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
}

# Doped poly resistor of the mirrors' cascode bias, and the MIM capacitor
RESISTOR = "rppd"
MIM = "cap_cmim"

# Fingers narrower than this must be whole steps of NARROW_STEP, in um, for the PCell to contact them
NARROW_FINGER = 0.3
NARROW_STEP = 0.01

# SG13_dev PCell of each device
PCELLS = {"nmos": "nmos", "pmos": "pmos", RESISTOR: "rppd", MIM: "cmim"}

# Library layer names and the kit's own names for them in its KLayout layer map. SG13G2 draws diffusion and
# taps on one layer, Activ, and contacts both diffusion and poly with Cont, so diff and tap are one layer here
# and licon is Cont; split_active tells them apart.
LAYER_NAMES = {
    "nwell": "NWell.drawing",
    "diff": "Activ.drawing",
    "tap": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "licon": "Cont.drawing",
    "met1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "met2": "Metal2.drawing",
    "via2": "Via2.drawing",
    "met3": "Metal3.drawing",
    "psdm": "pSD.drawing",
    "nsdm": "nSD.drawing",
    "met1.label": "Metal1.text",
    "met1.pin": "Metal1.pin",
    "met2.label": "Metal2.text",
    "met2.pin": "Metal2.pin",
    "met3.label": "Metal3.text",
    "met3.pin": "Metal3.pin",
    "mim": "MIM.drawing",
    "vmim": "Vmim.drawing",
    "met5": "Metal5.drawing",
    "met5.label": "Metal5.text",
    "met5.pin": "Metal5.pin",
    "tm1": "TopMetal1.drawing",
    "tm1.label": "TopMetal1.text",
    "tm1.pin": "TopMetal1.pin",
}

# Library layer names and the kit's own names for them in its technology LEF
CURRENT_LAYERS = {"met1": "Metal1", "via1": "Via1", "met2": "Metal2", "via2": "Via2", "met3": "Metal3"}

# Implants and wells that a row of units is filled with; an NMOS needs none
ROW_FILL = {"nmos": (), "pmos": ("psdm", "nwell")}


def kit_root():
    """Return the folder of the kit, or refuse."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    layers = root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not layers.is_file():
        raise KitError(f"kit sg13g2 is not installed: {layers} is missing")
    return root


def read_rules(path):
    """Read the rule values of the kit's DRC deck, in um, by rule name with '_' for '.'."""
    path = Path(path)
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"rule values {path} cannot be read: {error}") from None
    if not isinstance(rules, dict):
        raise KitError(f"rule values {path} hold no table of rules")
    return rules


def rule(rules, name, path="the kit's rule values"):
    """One rule value, refused unless it is a positive number."""
    value = rules.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise KitError(f"{path} give no positive value for {name}, found {value!r}")
    return float(value)


class Sg13g2(KitAdapter):
    name = "sg13g2"
    models = MODELS
    row_fill = ROW_FILL
    routing = ("met1", "via1", "met2")
    resistor_model = RESISTOR
    mim_model = MIM
    length_unit = "u"

    # Contact and metal stack from the diffusion up, and the label layers with their metals
    stack = ("licon", "met1", "via1", "met2", "via2", "met3")
    label_layers = (("met1.label", "met1"), ("met2.label", "met2"), ("met3.label", "met3"))

    # Metals that carry the MIM's plates out: the top plate on TopMetal1 through Vmim, the bottom plate on Metal5
    mim_metals = {"top": "tm1", "bot": "met5"}

    def __init__(self, build_dir="build"):
        self.root = kit_root()
        self.klayout_path = self.root / "libs.tech" / "klayout"
        self.unit_dir = Path(build_dir) / "sg13g2" / "units"
        self.layer_properties = self.klayout_path / "tech" / "sg13g2.lyp"
        self.lvs_deck = self.klayout_path / "tech" / "lvs" / "run_lvs.py"
        self.cdl_elements = {**{model: "M" for model in MODELS.values()}, RESISTOR: "R", MIM: "C"}
        self.layers = read_layer_map(self.layer_properties, LAYER_NAMES)
        self.rated_limits = read_current_limits(
            self.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef", CURRENT_LAYERS)
        self.current_limits = derate(self.rated_limits)
        rules_path = self.klayout_path / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        self.drc = read_rules(rules_path)
        self.rules, self.ring = self._layout_rules(str(rules_path))

    def _layout_rules(self, path):
        """Turn the kit's rule values into the library's rules and guard ring stack."""
        def value(name):
            return rule(self.drc, name, path)

        rules = {
            "grid": value("grid"),
            "l_min": value("Gat_a"),
            "w_min": value("Act_a"),
            "diff_space": value("Act_b"),
            "implant_enclosure": value("pSD_c"),
            "via": value("V1_a"),
            "via_space": value("V1_b"),
            "via_enclosure": max(value("V1_c"), value("Mn_c")),
            "via_enclosure_end": value("V1_c1"),
        }

        # Size the ring's tap to hold a contact row, and its metal to end-enclose it
        contact, space = value("Cnt_a"), value("Cnt_b")
        tap = contact + 2 * value("Cnt_c")
        metal = max(value("M1_a"), contact + 2 * value("M1_c1"))
        ring = {
            "frames": (("tap", tap), ("met1", metal)),
            "cuts": (("licon", contact, space),),
            "implant": {"ptap": "psdm"},
            "well": {"ntap": "nwell"},
            "well_width": tap + 2 * value("NW_e"),
            "ring_gap": value("NW_f") + value("pSD_c"),
        }
        return rules, ring

    # Layers that split_active reads
    active_layers = ("diff", "psdm", "nwell")

    def split_active(self, region):
        """Tell taps from device diffusion on Activ: a p-tap carries pSD outside the n-well, an n-tap lies in the
        n-well without pSD."""
        activ, psd, nwell = region("diff"), region("psdm"), region("nwell")
        tap = ((activ & psd) - nwell) + ((activ & nwell) - psd)
        return activ - tap, tap

    def mos_params(self, w, l):
        """Instance parameters of one MOS finger in the kit's netlist units."""
        return f"w={w:g}u l={l:g}u"

    def resistor_params(self, l):
        """Instance parameters of one bias resistor segment at the kit's narrowest width, without bends."""
        return f"w={rule(self.drc, 'Rppd_a'):g}u l={l:g}u b=0"

    def mim_params(self, w, l):
        """Instance parameters of one MIM plate."""
        return f"w={w:g}u l={l:g}u"

    def unit(self, device, w, l, nf=1):
        """Return a unit device, drawn from the kit's PCell with a gate contact below each finger."""
        if device not in MODELS:
            raise KitError(f"device {device!r} is not one of {sorted(MODELS)}")
        nf = check_size(w, l, nf, self.rules["l_min"], self.rules["w_min"], self.rules["grid"])

        # Refuse a narrow finger off the 10 nm steps, which the PCell draws without contacts
        if w < NARROW_FINGER - 1e-9 and abs(w / NARROW_STEP - round(w / NARROW_STEP)) > 1e-6:
            raise SizeError(f"w={w} um is under {NARROW_FINGER} um and not a multiple of {NARROW_STEP} um, "
                            "so the kit's PCell would draw it without contacts")
        model = MODELS[device]
        cell_name = f"tt_{model}_w{size_tag(w)}_l{size_tag(l)}_nf{nf}"
        gds = self.unit_dir / f"{cell_name}.gds"
        if not gds.is_file():
            params = {"w": f"{w * nf:g}u", "l": f"{l:g}u", "ng": str(nf)}
            self._generate(PCELLS[device], params, cell_name, gds, self._add_gate_contacts)
        return self._read(device, model, w, l, nf, cell_name, gds)

    def resistor(self, l):
        """Return a poly resistor of one segment at the kit's narrowest width, drawn from its PCell."""
        w, l_min = rule(self.drc, "Rppd_a"), rule(self.drc, "Rppd_e")
        check_size(w, l, 1, l_min, w, self.rules["grid"])
        cell_name = f"tt_{RESISTOR}_l{size_tag(l)}"
        gds = self.unit_dir / f"{cell_name}.gds"
        if not gds.is_file():
            self._generate(PCELLS[RESISTOR], {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, cell_name, gds)
        return self._read_resistor(RESISTOR, w, l, cell_name, gds)

    def mim_cap(self, w, l):
        """Return a MIM capacitor of one w by l um plate, drawn from the kit's cmim PCell."""
        side_min = rule(self.drc, "Mim_a")
        check_size(w, l, 1, side_min, side_min, self.rules["grid"])
        area_max = rule(self.drc, "Mim_g")
        if w * l > area_max + 1e-9:
            raise SizeError(f"a {w} by {l} um MIM plate is over the kit's largest plate of {area_max:g} um2 (Mim.g)")
        cell_name = f"tt_{MIM}_w{size_tag(w)}_l{size_tag(l)}"
        gds = self.unit_dir / f"{cell_name}.gds"
        if not gds.is_file():
            self._generate(PCELLS[MIM], {"w": f"{w:g}u", "l": f"{l:g}u"}, cell_name, gds)

        # Read the plate, the Metal5 bottom plate and the TopMetal1 top plate back
        layout, cell = self._open(gds, cell_name)
        regions = {}
        for name in ("mim", "met5", "tm1"):
            index = layout.find_layer(*self.layers[name])
            if index is None:
                raise KitError(f"{gds} has no {name} layer {self.layers[name]}")
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        plates = [polygon.bbox().to_dtype(layout.dbu) for polygon in regions["mim"].each()]
        if len(plates) != 1 or not regions["mim"].is_box():
            raise KitError(f"{gds}: found {len(plates)} MIM shapes, expected one rectangle")
        plate = plates[0]
        if abs(plate.width() - w) > 1e-6 or abs(plate.height() - l) > 1e-6:
            raise KitError(f"{gds}: the MIM plate is {plate.width():g} by {plate.height():g} um, not {w} by {l} um")
        top = [p.bbox().to_dtype(layout.dbu) for p in regions["tm1"].interacting(regions["mim"]).each()]
        bottom = [p.bbox().to_dtype(layout.dbu) for p in regions["met5"].interacting(regions["mim"]).each()]
        if len(top) != 1 or len(bottom) != 1:
            raise KitError(f"{gds}: found {len(top)} top plate and {len(bottom)} bottom plate shapes, "
                           "expected one of each")

        # Offer the bottom plate's margin left of the MIM as its pin, where no top metal lies over it
        margin = db.DBox(bottom[0].left, bottom[0].bottom, plate.left, bottom[0].top)
        if margin.width() <= 0:
            raise KitError(f"{gds}: the Metal5 bottom plate has no margin beside the MIM plate")
        boxes = self._boxes(layout, cell)
        return UnitDevice(kit=self.name, device="mim", model=MIM, w=w, l=l, nf=1, cell_name=cell_name, gds=gds,
                          bbox=cell.dbbox(), diff=plate, boxes=boxes, pins={"top": top, "bot": [margin]})

    def _generate(self, pcell, params, cell_name, gds, finish=None):
        """Run the kit's PCell in KLayout in batch, finish the unit on request and move it into the cache."""
        self.unit_dir.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{cell_name}-", dir=self.unit_dir)).resolve()
        drawn = work / f"{cell_name}.gds"
        script = Path(__file__).with_name("sg13g2_pcell.py")
        command = ["klayout", "-zz", "-r", str(script), "-rd", f"pcell={pcell}", "-rd", f"params={json.dumps(params)}",
                   "-rd", f"cell={cell_name}", "-rd", f"out={drawn}"]
        environment = dict(os.environ, KLAYOUT_PATH=str(self.klayout_path), PYTHONPYCACHEPREFIX=str(work))
        result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True)
        if result.returncode != 0 or "PCELL ERROR" in result.stdout or not drawn.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
            shutil.rmtree(work, ignore_errors=True)
            raise KitError(f"KLayout could not draw {cell_name} from the PCell {pcell}:\n{tail}")

        # Drop the PCell's own pin shapes (datatype 2 on every SG13G2 layer) and texts, so only the cell's labels
        # name nets
        layout, cell = self._open(drawn, cell_name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype == 2 or (info.layer, info.datatype) == (63, 0):
                layout.clear_layer(index)
        if finish is not None:
            finish(layout, cell)
        layout.write(str(drawn))

        # Move the finished GDS in last, so a crash leaves no half unit
        os.replace(drawn, gds)
        shutil.rmtree(work, ignore_errors=True)

    def _add_gate_contacts(self, layout, cell):
        """Contact each gate below the diffusion, with a poly head and a first-metal pad.

        The PCell draws no gate contact. The pad clears the source and drain metal by the metal space, and the
        contact clears the diffusion by Cnt.e.
        """
        grid = self.rules["grid"]

        def value(name):
            return rule(self.drc, name)

        def region(name):
            return db.Region(cell.shapes(layout.layer(*self.layers[name]))).merged()

        def insert(name, box):
            cell.shapes(layout.layer(*self.layers[name])).insert(box)

        activ, poly, metal = region("diff"), region("poly"), region("met1")
        if activ.is_empty() or poly.is_empty() or metal.is_empty():
            raise KitError(f"PCell unit {cell.name} lacks Activ, GatPoly or Metal1")
        gates = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in poly.interacting(activ).each()),
                       key=lambda box: box.left)
        diff_bottom = activ.bbox().to_dtype(layout.dbu).bottom
        stripes_bottom = metal.interacting(activ).bbox().to_dtype(layout.dbu).bottom
        contact, poly_over, metal_end = value("Cnt_a"), value("Cnt_d"), value("M1_c1")

        # Drop the contact so its pad clears the metal stripes and the contact clears the diffusion
        contact_top = math.floor(min(stripes_bottom - value("M1_b") - metal_end,
                                     diff_bottom - value("Cnt_e")) / grid + 1e-6) * grid
        contact_bottom = contact_top - contact

        # Make the pad as wide as the poly head and tall enough for the metal area rule
        pad_width = contact + 2 * poly_over
        pad_height = max(contact + 2 * metal_end, math.ceil(value("M1_d") / pad_width / grid - 1e-6) * grid)
        for gate in gates:
            middle = round(gate.center().x / grid) * grid
            reach = contact / 2 + poly_over
            insert("poly", db.DBox(min(gate.left, middle - reach), contact_bottom - poly_over,
                                   max(gate.right, middle + reach), max(gate.bottom, contact_top + poly_over)))
            insert("licon", db.DBox(middle - contact / 2, contact_bottom, middle + contact / 2, contact_top))
            pad_top = contact_top + metal_end
            insert("met1", db.DBox(middle - pad_width / 2, pad_top - pad_height, middle + pad_width / 2, pad_top))

        # Stretch the PCell's implant and well down over the heads, by the margin they keep below the gate
        drop = min(gate.bottom for gate in gates) - (contact_bottom - poly_over)
        for name in ("psdm", "nwell"):
            shapes = region(name)
            if shapes.is_empty():
                continue
            outline = shapes.bbox().to_dtype(layout.dbu)
            insert(name, db.DBox(outline.left, outline.bottom - drop, outline.right, outline.top))
