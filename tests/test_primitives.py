# Primitive generator tests

import json
import re

import klayout.db as db
import pytest

from tisane_tiles.primitives import GuardRing, RatioedPair, library
from tisane_tiles.primitives.guard_ring import SIZES as RING_SIZES


def instances(netlist, prefix):
    return [line for line in netlist.splitlines() if line.startswith(prefix)]


@pytest.mark.parametrize("ratio, size, count_b", [
    (8, "small", 1), (8, "medium", 2), (8, "large", 4),
    (1, "small", 2), (1, "medium", 4), (1, "large", 8)])
def test_pair_netlist_has_one_instance_per_finger(sky130, ratio, size, count_b):
    print(f"netlisting pair_r{ratio}_{size}")
    pair = RatioedPair(sky130, ratio, size)
    netlist = pair.netlist()
    assert f".subckt pair_r{ratio}_{size} GA GB DA DB S VSS" in netlist
    assert len(instances(netlist, "XA")) == ratio * count_b
    assert len(instances(netlist, "XB")) == count_b
    assert len(instances(netlist, "XD")) == 2
    assert not re.search(r"\bm\s*=", netlist)
    for line in instances(netlist, "XD"):
        assert line.split()[1:5] == ["VSS"] * 4


@pytest.mark.parametrize("ratio, size", [(8, "small"), (1, "medium")])
def test_pair_layout_matches_its_parameters(sky130, tmp_path, ratio, size):
    print(f"drawing pair_r{ratio}_{size}")
    pair = RatioedPair(sky130, ratio, size)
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


def test_pair_refuses_unknown_ratio_and_size(sky130):
    with pytest.raises(ValueError, match="ratio"):
        RatioedPair(sky130, 3, "small")
    with pytest.raises(ValueError, match="size"):
        RatioedPair(sky130, 8, "huge")


@pytest.mark.parametrize("nwell", [False, True])
def test_guard_ring_labels_and_netlist(sky130, tmp_path, nwell):
    print(f"drawing the small guard ring, n-well ring {nwell}")
    ring = GuardRing(sky130, "small", nwell)
    ring.build(tmp_path)
    record = json.loads((tmp_path / "place" / f"{ring.name}.json").read_text())
    assert {label["net"] for label in record["labels"]} == set(ring.ports)
    assert ("VDD" in ring.ports) == nwell
    assert len(instances(ring.netlist(), "XW")) == 1

    # The tap ring's opening is the requested size
    width, height = RING_SIZES["small"]
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{ring.name}.gds"))
    tap = db.Region(layout.top_cell().shapes(layout.layer(*sky130.layers["tap"]))).merged()
    rings = sorted(tap.each(), key=lambda polygon: polygon.area())
    assert len(rings) == (2 if nwell else 1)
    assert all(polygon.holes() == 1 for polygon in rings)
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox().to_dtype(layout.dbu)
    assert (hole.width(), hole.height()) == pytest.approx((width, height))


def test_guard_ring_refuses_unknown_size(sky130):
    with pytest.raises(ValueError, match="size"):
        GuardRing(sky130, "tiny")


def test_library_lists_three_sizes_of_each(sky130):
    names = [cell.name for cell in library(sky130)]
    assert len(names) == len(set(names)) == 12
    for stem in ("pair_r8", "pair_r1", "guard_ring", "guard_ring_nw"):
        assert {f"{stem}_{size}" for size in ("small", "medium", "large")} <= set(names)
