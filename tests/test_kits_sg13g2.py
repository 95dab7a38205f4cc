# SG13G2 kit adapter tests

import json
import shutil
import subprocess

import klayout.db as db
import pytest

from tisane_tiles.kits import KitError, SizeError, get_kit
from tisane_tiles.kits import sg13g2 as sg13g2_module


def test_layer_map_is_read_from_the_kit(sg13g2):
    print("checking the kit's layer map against the SG13G2 layer numbers")
    assert sg13g2.layers["met1"] == (8, 0)
    assert sg13g2.layers["via1"] == (19, 0)
    assert sg13g2.layers["licon"] == (6, 0)
    assert sg13g2.layers["diff"] == sg13g2.layers["tap"] == (1, 0)
    assert sg13g2.layers["met1.label"] == (8, 25)
    assert sg13g2.layers["met1.pin"] == (8, 2)


def test_rules_and_ring_come_from_the_kit(sg13g2):
    print("checking the rules that the adapter reads against the kit's rule values")
    assert sg13g2.rules["grid"] == pytest.approx(0.005)
    assert sg13g2.rules["l_min"] == pytest.approx(0.13)
    assert sg13g2.rules["w_min"] == pytest.approx(0.15)

    # Hand check: a 0.16 um contact with 0.07 um of Activ each side, and 0.05 um of Metal1 at its ends
    frames = dict(sg13g2.ring["frames"])
    assert frames["tap"] == pytest.approx(0.30)
    assert frames["met1"] == pytest.approx(0.26)
    assert sg13g2.rated_limits["met2"] == pytest.approx(2.0)


@pytest.mark.parametrize("name, value", [("Cnt_a", None), ("Cnt_a", 0), ("Cnt_a", "0.16"), ("Gat_a", True)])
def test_missing_or_garbled_rule_is_refused(tmp_path, name, value):
    print(f"checking that rule {name} = {value!r} is refused")
    source = sg13g2_module.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    values = json.loads((source / "sg13g2_tech_default.json").read_text())
    if value is None:
        del values["drc_rules"][name]
    else:
        values["drc_rules"][name] = value
    fake = tmp_path / "sg13g2_tech_default.json"
    fake.write_text(json.dumps(values))
    kit = get_kit("sg13g2", tmp_path / "build")
    kit.drc = sg13g2_module.read_rules(fake)
    with pytest.raises(KitError, match=name):
        kit._layout_rules(str(fake))


def test_garbled_rule_file_is_refused(tmp_path):
    print("checking that a rule file that is not JSON is refused")
    garbled = tmp_path / "rules.json"
    garbled.write_text("{ not json")
    with pytest.raises(KitError, match="cannot be read"):
        sg13g2_module.read_rules(garbled)
    with pytest.raises(KitError, match="cannot be read"):
        sg13g2_module.read_rules(tmp_path / "absent.json")


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    print("checking that a PDK_ROOT without the kit is refused")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2 is not installed"):
        get_kit("sg13g2", tmp_path / "build")


@pytest.mark.parametrize("w, l, nf, message", [
    (0, 0.13, 1, "must be positive"),
    (1.0, 0.13, 1.5, "not a whole number"),
    (1.0, 0.125, 1, "under the kit's minimum"),
    (0.145, 0.13, 1, "under the kit's minimum"),
    (1.0, 0.132, 1, "not on the 0.005 um grid"),
    (0.155, 0.13, 1, "without contacts"),
    (0.295, 0.13, 1, "without contacts"),
])
def test_bad_sizes_are_refused_and_write_nothing(tmp_path, w, l, nf, message):
    print(f"checking that w={w!r} l={l!r} nf={nf!r} is refused")
    kit = get_kit("sg13g2", tmp_path)
    with pytest.raises(SizeError, match=message):
        kit.unit("nmos", w, l, nf)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("w", [0.15, 0.3, 0.305])
def test_sizes_just_inside_the_limits_are_drawn(sg13g2, w):
    print(f"drawing a unit of w={w} um at the kit's minimum length")
    unit = sg13g2.unit("nmos", w, 0.13, 1)
    assert unit.w == w and unit.l == 0.13

    # Measure the gate, since the PCell widens a narrow finger's diffusion to hold its contacts
    layout = db.Layout()
    layout.read(str(unit.gds))
    top = layout.cell(unit.cell_name)
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layers[name]))).merged()
              for name in ("diff", "poly")}
    gates = [polygon.bbox().to_dtype(layout.dbu) for polygon in (region["diff"] & region["poly"]).each()]
    assert len(gates) == 1
    assert (gates[0].height(), gates[0].width()) == pytest.approx((w, 0.13), abs=1e-6)


def test_garbled_cached_unit_fails(tmp_path):
    print("checking that a garbled cached GDS is an error")
    kit = get_kit("sg13g2", tmp_path)
    kit.unit_dir.mkdir(parents=True)
    (kit.unit_dir / "tt_sg13_lv_nmos_w1_l0p13_nf1.gds").write_bytes(b"not a stream file\n")
    with pytest.raises(KitError, match="not a readable GDS"):
        kit.unit("nmos", 1.0, 0.13, 1)


def test_failed_pcell_is_an_error(tmp_path, monkeypatch):
    print("checking that a PCell run that writes no GDS is an error")
    kit = get_kit("sg13g2", tmp_path)

    def silent(command, **kwargs):
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(sg13g2_module.subprocess, "run", silent)
    with pytest.raises(KitError, match="could not draw"):
        kit.unit("nmos", 1.0, 0.13, 1)
    assert not list(kit.unit_dir.glob("*.gds"))


def test_unknown_pcell_is_an_error(tmp_path):
    print("asking KLayout for a PCell that the kit's library lacks")
    kit = get_kit("sg13g2", tmp_path)
    with pytest.raises(KitError, match="could not draw"):
        kit._generate("nokit_device", {"w": "1u"}, "tt_nokit", tmp_path / "tt_nokit.gds")


def test_bias_resistor_and_its_limits(sg13g2):
    print("drawing a 20 um rppd and one under the kit's shortest")
    resistor = sg13g2.resistor(20.0)
    assert resistor.w == pytest.approx(0.5)
    assert len(resistor.pins["ends"]) == 2
    assert sg13g2.resistor_params(20.0) == "w=0.5u l=20u b=0"
    with pytest.raises(SizeError, match="minimum"):
        sg13g2.resistor(0.495)


def test_mim_plate_and_its_limits(sg13g2):
    print("drawing a 5 by 5 um cmim and refusing plates past the kit's limits")
    plate = sg13g2.mim_cap(5.0, 5.0)
    assert plate.diff.width() == pytest.approx(5.0) and plate.diff.height() == pytest.approx(5.0)
    assert len(plate.pins["top"]) == len(plate.pins["bot"]) == 1
    with pytest.raises(SizeError, match="minimum"):
        sg13g2.mim_cap(1.135, 5.0)

    # A 75 by 75 um plate is the largest area, Mim.g; one grid step more is refused
    with pytest.raises(SizeError, match="largest plate"):
        sg13g2.mim_cap(75.0, 75.005)


# Active shapes of each kind, by implant and well, in um
ACTIVE = {"nmos": (0, 0, 1, 1), "pmos": (2, 0, 3, 1), "ptap": (4, 0, 5, 1), "ntap": (6, 0, 7, 1)}


@pytest.mark.parametrize("order", [("nmos", "pmos", "ptap", "ntap"), ("ntap", "ptap", "pmos", "nmos")])
def test_split_active_tells_taps_from_devices(sg13g2, order):
    print(f"splitting Activ drawn in the order {order}")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("split")
    for kind in order:
        box = db.DBox(*ACTIVE[kind])
        cell.shapes(layout.layer(*sg13g2.layers["diff"])).insert(box)
        if kind in ("pmos", "ptap"):
            cell.shapes(layout.layer(*sg13g2.layers["psdm"])).insert(box.enlarged(0.2, 0.2))
        if kind in ("pmos", "ntap"):
            cell.shapes(layout.layer(*sg13g2.layers["nwell"])).insert(box.enlarged(0.5, 0.5))

    def region(name):
        return db.Region(cell.shapes(layout.layer(*sg13g2.layers[name]))).merged()

    diff, tap = sg13g2.split_active(region)
    lefts = lambda found: sorted(round(polygon.bbox().left * layout.dbu) for polygon in found.each())
    assert lefts(diff) == [0, 2]
    assert lefts(tap) == [4, 6]


def test_cdl_letters_cover_every_device(sg13g2):
    print("checking that the KLayout deck's netlist letters cover the kit's devices")
    assert sg13g2.cdl_elements == {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}
    assert sg13g2.lvs_deck.is_file()
    assert shutil.which("klayout")
