# Kit adapter tests

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tisane_tiles.kits import KitError, SizeError, get_kit
from tisane_tiles.kits import sky130 as sky130_module
from tisane_tiles.kits.base import read_layer_map

CASES = Path(__file__).parent / "cases"


def fake_kit(root, layer_file):
    """Lay out a kit folder with an empty Magic setup and the given layer map."""
    magic = root / "sky130A" / "libs.tech" / "magic"
    tech = root / "sky130A" / "libs.tech" / "klayout" / "tech"
    magic.mkdir(parents=True)
    tech.mkdir(parents=True)
    (magic / "sky130A.magicrc").write_text("")
    shutil.copy(layer_file, tech / "sky130A.lyp")


def test_unknown_kit_is_refused(tmp_path):
    print("checking that the made-up kit nokit is refused")
    with pytest.raises(KitError, match="nokit.*not on this machine"):
        get_kit("nokit", tmp_path)
    assert not any(tmp_path.iterdir())


def test_both_kits_of_this_machine_have_adapters(tmp_path):
    print("loading the adapter of each kit")
    for name in ("sky130", "sg13g2"):
        assert get_kit(name, tmp_path).name == name


def test_layer_map_is_read_from_the_kit(sky130):
    print("checking the kit's layer map against the SKY130 layer numbers")
    assert sky130.layers["met1"] == (68, 20)
    assert sky130.layers["via1"] == (68, 44)
    assert sky130.layers["met2.label"] == (69, 5)
    assert sky130.layers["licon"] == (66, 44)


@pytest.mark.parametrize("case, message", [
    ("layers_garbled.lyp", "cannot be read"),
    ("layers_without_via.lyp", "lacks .*via.drawing"),
])
def test_bad_layer_map_is_refused(tmp_path, monkeypatch, case, message):
    print(f"checking that the layer map {case} is refused")
    fake_kit(tmp_path / "pdk", CASES / case)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=message):
        get_kit("sky130", tmp_path / "build")


def test_missing_layer_map_is_refused(tmp_path, monkeypatch):
    print("checking that a kit without its layer map is refused")
    fake_kit(tmp_path / "pdk", CASES / "layers_without_via.lyp")
    (tmp_path / "pdk" / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match="cannot be read"):
        get_kit("sky130", tmp_path / "build")


def test_layer_map_keeps_only_wanted_names():
    layers = read_layer_map(CASES / "layers_without_via.lyp", {"metal": "met1.drawing"})
    assert layers == {"metal": (68, 20)}


def test_layer_map_reads_names_beside_sources():
    print("reading a layer map that names each layer beside its source, as SG13G2's does")
    path = CASES / "layers_by_source.lyp"
    wanted = {"met1": "Metal1.drawing", "met1.pin": "Metal1.pin", "via1": "Via1.drawing"}
    assert read_layer_map(path, wanted) == {"met1": (8, 0), "met1.pin": (8, 2), "via1": (19, 0)}

    # Refuse a layer whose source is garbled
    with pytest.raises(KitError, match="lacks Metal2.drawing"):
        read_layer_map(path, {"met2": "Metal2.drawing"})


def test_missing_pdk_is_refused(tmp_path, monkeypatch):
    print("checking that a kit missing from PDK_ROOT is refused")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(KitError, match="not installed"):
        get_kit("sky130", tmp_path)


@pytest.mark.parametrize("w, l, nf, message", [
    (0, 0.15, 1, "must be positive"),
    (-1.0, 0.15, 1, "must be positive"),
    (1.0, 0.15, 1.5, "not a whole number"),
    (1.0, 0.15, 0, "not a whole number"),
    (1.0, 0.15, "2", "not a whole number"),
    (1.0, 0.145, 1, "under the kit's minimum"),
    (0.415, 0.15, 1, "under the kit's minimum"),
    (1.0, 0.152, 1, "not on the 0.005 um grid"),
    ("1", 0.15, 1, "not a number"),
])
def test_bad_sizes_are_refused_and_write_nothing(tmp_path, w, l, nf, message):
    print(f"checking that w={w!r} l={l!r} nf={nf!r} is refused")
    kit = get_kit("sky130", tmp_path)
    with pytest.raises(SizeError, match=message):
        kit.unit("nmos", w, l, nf)
    assert not any(tmp_path.rglob("*"))


def test_sizes_just_inside_the_limits_are_drawn(sky130):
    print("drawing a unit at the kit's minimum width and length")
    unit = sky130.unit("nmos", 0.42, 0.15, 1)
    assert unit.w == 0.42 and unit.l == 0.15


def test_unknown_device_is_refused(tmp_path):
    kit = get_kit("sky130", tmp_path)
    with pytest.raises(KitError, match="device"):
        kit.unit("npn", 1.0, 0.15)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_unit_pins_match_the_drawn_size(kit, device):
    l = kit.rules["l_min"]
    print(f"drawing a 5 um {kit.name} {device} unit at l = {l} um and reading its pins back")
    unit = kit.unit(device, 5.0, l, 1)
    assert unit.model == kit.models[device]
    source, drain = unit.pins["sd"]

    # Hand check: stripes as tall as the finger, gate as long as l between them, its pad below the diffusion
    assert source.height() == pytest.approx(5.0, abs=1e-6)
    assert drain.height() == pytest.approx(5.0, abs=1e-6)
    assert unit.diff.height() == pytest.approx(5.0, abs=1e-6)
    assert source.right < drain.left
    assert drain.left - source.right > l
    gate = unit.pins["g"][0]
    assert gate.top < unit.diff.bottom
    assert source.right < gate.center().x < drain.left


def test_two_finger_unit_has_three_stripes(kit):
    unit = kit.unit("nmos", 1.0, kit.rules["l_min"], 2)
    assert len(unit.pins["sd"]) == 3
    assert len(unit.pins["g"]) == 2


def test_unit_is_drawn_once(kit, monkeypatch):
    print(f"checking that a second request reuses the cached {kit.name} unit")
    first = kit.unit("nmos", 2.0, kit.rules["l_min"], 1)
    stamp = first.gds.stat().st_mtime_ns

    def refuse(*args, **kwargs):
        raise AssertionError("the generator ran again for a cached unit")

    monkeypatch.setattr(subprocess, "run", refuse)
    second = kit.unit("nmos", 2.0, kit.rules["l_min"], 1)
    assert second.gds == first.gds
    assert second.gds.stat().st_mtime_ns == stamp


def test_garbled_cached_unit_fails(tmp_path):
    print("checking that a garbled cached GDS is an error")
    kit = get_kit("sky130", tmp_path)
    kit.unit_dir.mkdir(parents=True)
    (kit.unit_dir / "tt_nfet_01v8_w1_l0p15_nf1.gds").write_bytes(b"not a stream file\n")
    with pytest.raises(KitError, match="not a readable GDS"):
        kit.unit("nmos", 1.0, 0.15, 1)


def test_unit_without_metal_fails(tmp_path):
    print("checking that a unit GDS without metal 1 is an error")
    kit = get_kit("sky130", tmp_path)
    kit.unit_dir.mkdir(parents=True)
    layout = db.Layout()
    cell = layout.create_cell("tt_nfet_01v8_w1_l0p15_nf1")
    for name in ("diff", "poly", "licon"):
        cell.shapes(layout.layer(*kit.layers[name])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(kit.unit_dir / "tt_nfet_01v8_w1_l0p15_nf1.gds"))
    with pytest.raises(KitError, match="met1"):
        kit.unit("nmos", 1.0, 0.15, 1)


def test_failed_generator_is_an_error(tmp_path, monkeypatch):
    print("checking that a generator that writes no GDS is an error")
    kit = get_kit("sky130", tmp_path)

    def silent(command, **kwargs):
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(sky130_module.subprocess, "run", silent)
    with pytest.raises(KitError, match="could not draw"):
        kit.unit("nmos", 1.0, 0.15, 1)
    assert not list(kit.unit_dir.glob("*.gds"))
