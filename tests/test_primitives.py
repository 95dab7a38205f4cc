# Primitive generator tests

import json
import math
import re

import klayout.db as db
import pytest

from tisane_tiles.checks.straps import check_straps
from tisane_tiles.kits import SizeError
from tisane_tiles.primitives import CurrentMirror, GuardRing, RatioedPair, library
from tisane_tiles.primitives.guard_ring import SIZES as RING_SIZES


def instances(netlist, prefix):
    return [line for line in netlist.splitlines() if line.startswith(prefix)]


@pytest.mark.parametrize("ratio, size, count_b", [
    (8, "small", 1), (8, "medium", 2), (8, "large", 4),
    (1, "small", 2), (1, "medium", 4), (1, "large", 8)])
def test_pair_netlist_has_one_instance_per_finger(kit, ratio, size, count_b):
    print(f"netlisting pair_r{ratio}_{size}")
    pair = RatioedPair(kit, ratio, size)
    netlist = pair.netlist()
    assert f".subckt pair_r{ratio}_{size} GA GB DA DB S VSS" in netlist
    assert len(instances(netlist, "XA")) == ratio * count_b
    assert len(instances(netlist, "XB")) == count_b
    assert len(instances(netlist, "XD")) == 2
    assert not re.search(r"\bm\s*=", netlist)
    for line in instances(netlist, "XD"):
        assert line.split()[1:5] == ["VSS"] * 4


@pytest.mark.parametrize("ratio, size", [(8, "small"), (1, "medium")])
def test_pair_layout_matches_its_parameters(kit, tmp_path, ratio, size):
    print(f"drawing pair_r{ratio}_{size}")
    pair = RatioedPair(kit, ratio, size)
    pair.build(tmp_path)
    record = json.loads((tmp_path / "place" / f"{pair.name}.json").read_text())
    kinds = [device["name"][0] for device in record["devices"]]
    assert kinds.count("A") == pair.count_a
    assert kinds.count("B") == pair.count_b
    assert kinds[0] == kinds[-1] == "D" and kinds.count("D") == 2

    # Every port is labelled in the top cell
    assert {label["net"] for label in record["labels"]} == set(pair.ports)

    # The GDS holds the unit cell as instances of the top cell
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{pair.name}.gds"))
    top = layout.top_cell()
    assert top.name == pair.name
    assert top.child_instances() == pair.count_a + pair.count_b + 2


def test_pair_refuses_unknown_ratio_and_size(kit):
    with pytest.raises(ValueError, match="ratio"):
        RatioedPair(kit, 3, "small")
    with pytest.raises(ValueError, match="size"):
        RatioedPair(kit, 8, "huge")


@pytest.mark.parametrize("nwell", [False, True])
def test_guard_ring_labels_and_netlist(kit, tmp_path, nwell):
    print(f"drawing the small guard ring, n-well ring {nwell}")
    ring = GuardRing(kit, "small", nwell)
    ring.build(tmp_path)
    record = json.loads((tmp_path / "place" / f"{ring.name}.json").read_text())
    assert {label["net"] for label in record["labels"]} == set(ring.ports)
    assert ("VDD" in ring.ports) == nwell
    assert len(instances(ring.netlist(), "XW")) == 1

    # The tap ring's opening is the requested size
    width, height = RING_SIZES["small"]
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{ring.name}.gds"))
    top = layout.top_cell()
    top.flatten(-1, True)
    _, tap = kit.split_active(lambda name: db.Region(top.shapes(layout.layer(*kit.layers[name]))).merged())
    rings = sorted(tap.each(), key=lambda polygon: polygon.area())
    assert len(rings) == (2 if nwell else 1)
    assert all(polygon.holes() == 1 for polygon in rings)
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox().to_dtype(layout.dbu)
    assert (hole.width(), hole.height()) == pytest.approx((width, height))


def test_guard_ring_refuses_unknown_size(kit):
    with pytest.raises(ValueError, match="size"):
        GuardRing(kit, "tiny")


def test_library_lists_three_sizes_of_each(kit):
    names = [cell.name for cell in library(kit)]
    assert len(names) == len(set(names)) == 28
    stems = ("pair_r8", "pair_r1", "mirror_n", "mirror_p", "cascode_n", "cascode_p", "guard_ring", "guard_ring_nw",
             "mim")
    for stem in stems:
        assert {f"{stem}_{size}" for size in ("small", "medium", "large")} <= set(names)


@pytest.mark.parametrize("device, size, count_in, count_out", [
    ("nmos", "small", 2, 2), ("nmos", "medium", 2, 4), ("nmos", "large", 2, 8),
    ("pmos", "small", 2, 2), ("pmos", "medium", 2, 4), ("pmos", "large", 2, 8)])
def test_simple_mirror_netlist_has_one_instance_per_finger(kit, device, size, count_in, count_out):
    print(f"netlisting the simple {device} mirror, {size}")
    mirror = CurrentMirror(kit, device, size)
    rail = "VSS" if device == "nmos" else "VDD"
    netlist = mirror.netlist()
    assert f".subckt mirror_{device[0]}_{size} IN OUT {rail}" in netlist
    assert [line.split()[1:5] for line in instances(netlist, "XR")] == [["IN", "IN", rail, rail]] * count_in
    assert [line.split()[1:5] for line in instances(netlist, "XO")] == [["OUT", "IN", rail, rail]] * count_out
    assert [line.split()[1:5] for line in instances(netlist, "XD")] == [[rail] * 4] * 2
    assert all(kit.models[device] in line for line in instances(netlist, "X"))
    assert not re.search(r"\bm\s*=", netlist)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_cascode_mirror_netlist_biases_its_cascodes_from_in(kit, device):
    print(f"netlisting the large cascode {device} mirror")
    mirror = CurrentMirror(kit, device, "large", cascode=True)
    rail = mirror.rail
    netlist = mirror.netlist()
    assert f".subckt cascode_{device[0]}_large IN OUT {rail}" in netlist
    assert [line.split()[1:5] for line in instances(netlist, "XMR")] == [["X", "VB", rail, rail]] * 2
    assert [line.split()[1:5] for line in instances(netlist, "XMO")] == [["T", "VB", rail, rail]] * 8
    assert [line.split()[1:5] for line in instances(netlist, "XCR")] == [["VB", "IN", "X", rail]] * 2
    assert [line.split()[1:5] for line in instances(netlist, "XCO")] == [["OUT", "IN", "T", rail]] * 8
    assert len(instances(netlist, "XMD")) == len(instances(netlist, "XCD")) == 2
    resistor = instances(netlist, "XRB")
    assert len(resistor) == 1 and resistor[0].split()[1:5] == ["VB", "IN", rail, kit.resistor_model]

    # The mirror and cascode fingers differ in size, so the centroid check never compares them
    assert (mirror.w, mirror.l) != (mirror.wc, mirror.lc)


@pytest.mark.parametrize("device, cascode", [("nmos", False), ("pmos", False), ("nmos", True), ("pmos", True)])
def test_mirror_layout_matches_its_parameters(kit, tmp_path, device, cascode):
    mirror = CurrentMirror(kit, device, "small", cascode)
    print(f"drawing {mirror.name}")
    mirror.build(tmp_path)
    record = json.loads((tmp_path / "place" / f"{mirror.name}.json").read_text())
    names = [entry["name"] for entry in record["devices"]]
    rows = 2 if cascode else 1
    assert len([name for name in names if "R" in name[1:2]]) == mirror.count_in * rows
    assert len([name for name in names if "O" in name[1:2]]) == mirror.count_out * rows
    assert len([name for name in names if "D" in name[1:2]]) == 2 * rows
    assert ("RB" in names) == cascode
    assert {label["net"] for label in record["labels"]} == set(mirror.ports)

    # Each row is one palindrome of reference and output fingers between its dummies
    kinds = [name[1] for name in names[:mirror.count_in + mirror.count_out + 2]]
    assert kinds == kinds[::-1] and kinds[0] == kinds[-1] == "D"


def test_mirror_straps_record_their_current_density(kit, tmp_path):
    print("drawing the large NMOS cascode mirror and reading its strap record")
    mirror = CurrentMirror(kit, "nmos", "large", cascode=True)
    mirror.build(tmp_path)
    straps = json.loads((tmp_path / "place" / f"{mirror.name}.json").read_text())["straps"]
    by_net = {}
    for strap in straps:
        by_net.setdefault(strap["net"], []).append(strap)

    # The rail carries all ten fingers at 10 uA, the output eight, on the kit's metal 2 limit
    rail = max(by_net["VSS"], key=lambda strap: strap["current_ma"])
    assert rail["current_ma"] == pytest.approx(0.1)
    assert rail["density_ma_per_um"] == pytest.approx(0.1 / rail["width_um"])
    assert by_net["OUT"][0]["current_ma"] == pytest.approx(0.08)
    assert all(strap["density_ma_per_um"] <= strap["limit_ma_per_um"] for strap in straps)
    assert {strap["limit_ma_per_um"] for strap in straps if strap["layer"] == "met2"} == {
        round(kit.current_limits["met2"], 6)}

    # Judge the record as the core's will be judged: the T jumper's 0.08 mA, on narrow metal 1 or through one via
    # cut, is the most loaded; the rail's landings take the cuts that 0.1 mA needs
    record = json.loads((tmp_path / "place" / f"{mirror.name}.json").read_text())
    worst, over = check_straps(record)
    assert over == []
    load, _, entry = worst
    jumper = [strap for strap in straps if strap["net"] == "T" and strap["layer"] == "met1"][0]
    assert entry["net"] == "T"
    assert load == pytest.approx(max(0.08 / jumper["width_um"] / kit.current_limits["met1"],
                                     0.08 / kit.current_limits["via1"]), rel=1e-4)
    landings = [via for via in record["vias"] if via["kind"] == "landing"]
    assert landings and {via["cuts"] for via in landings} == {math.ceil(0.1 / kit.current_limits["via1"])}


# Rated metal 2 limit in mA/um, the rail's width for 1.28 mA and the rail's and output's widths for ten times the
# current, in um, by hand: each current over the limit derated to 125 C (x 0.2825), snapped up to the 5 nm grid
WIDE_STRAPS = {"sky130": (2.8, 1.62, 16.185, 15.93), "sg13g2": (2.0, 2.27, 22.655, 22.305)}


def test_mirror_straps_widen_for_the_core_tails(kit):
    print(f"sizing the straps of a {kit.name} mirror with the core's 125 output fingers of the I1 tail")
    limit, narrow, rail, output = WIDE_STRAPS[kit.name]
    assert kit.rated_limits["met2"] == pytest.approx(limit)
    mirror = CurrentMirror(kit, "nmos", "large", cascode=True, counts=(2, 126))
    widths = mirror.widths("met2")

    # Widen the rail for 1.28 mA where the limit asks, and much more for ten times that
    assert widths["VSS"] == pytest.approx(narrow)
    wide = CurrentMirror(kit, "nmos", "large", cascode=True, counts=(2, 126), unit_ua=100.0)
    assert wide.widths("met2")["VSS"] == pytest.approx(rail)
    assert wide.widths("met2")["OUT"] == pytest.approx(output)


def test_mirror_refuses_unknown_device_size_and_odd_counts(kit):
    with pytest.raises(ValueError, match="device"):
        CurrentMirror(kit, "npn", "small")
    with pytest.raises(ValueError, match="size"):
        CurrentMirror(kit, "nmos", "huge")
    with pytest.raises(ValueError, match="even"):
        CurrentMirror(kit, "nmos", "small", counts=(2, 3))


def test_bias_resistor_takes_the_generator_limits(sky130):
    print("drawing the bias resistor and one just under the generator's shortest")
    resistor = sky130.resistor(25.4)
    assert resistor.w == pytest.approx(0.69)
    assert len(resistor.pins["ends"]) == 2
    with pytest.raises(SizeError, match="minimum"):
        sky130.resistor(0.495)


def test_mirror_refuses_a_kit_without_sizes(sky130, monkeypatch):
    print("asking for a mirror on a kit that the size table lacks")
    monkeypatch.setattr(sky130, "name", "nokit")
    with pytest.raises(ValueError, match="nokit"):
        CurrentMirror(sky130, "nmos", "small")
