# Triplet core layout tests

import json
import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from tisane_tiles.checks import check_cell
from tisane_tiles.checks.straps import check_straps
from tisane_tiles.core import core_cells
from tisane_tiles.core.triplet import TripletCore, read_design
from tisane_tiles.layout.canvas import Canvas
from tisane_tiles.layout.rows import Tracks

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "triplet_sky130.toml"

# Farthest that a p-tap may lie beyond either end of a tail finger's diffusion, in um
TAP_REACH = 3.0


@pytest.fixture(scope="module")
def core(sky130, unit_build):
    """The SKY130 core, built once from the committed parameter file."""
    print("building the SKY130 triplet core")
    cell = TripletCore(sky130)
    cell.build(unit_build / "sky130")
    record = json.loads((unit_build / "sky130" / "place" / "triplet_core.json").read_text())
    return cell, record


def kinds(record):
    """Count the placed units of each kind, a unit's kind being its name without the trailing count."""
    counts = {}
    for device in record["devices"]:
        kind = device["name"].rstrip("0123456789")
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def test_core_places_every_finger_of_the_parameter_file(core):
    print("counting the core's units against the parameter file")
    _, record = core
    values = tomllib.loads(DESIGN.read_text())
    pairs, tails = values["pairs"], values["tails"]
    counts = kinds(record)
    wu, w2, neutralisers = pairs["wu_fingers"], pairs["w2_fingers"], pairs["neutraliser_fingers"]
    expected = {"M1A": pairs["ratio"] * wu, "M1B": wu, "M3A": wu, "M3B": pairs["ratio"] * wu, "M2A": w2, "M2B": w2,
                "MNA": neutralisers, "MNB": neutralisers, "MTA": tails["i1_fingers"], "MTB": tails["i3_fingers"],
                "MDA": tails["diode13_fingers"], "MCA": tails["i1_fingers"], "MCB": tails["i3_fingers"],
                "MRA": tails["diode13_fingers"], "MTC": tails["i2_fingers"], "MDC": tails["diode2_fingers"],
                "MCC": tails["i2_fingers"], "MRC": tails["diode2_fingers"], "RB": 1, "CX": 2}
    for kind, count in expected.items():
        assert counts.get(kind) == count, kind
    dummies = [kind for kind in counts if kind.startswith("MX")]
    print(f"dummy kinds {sorted(dummies)}")
    assert set(counts) - set(expected) == set(dummies)


def test_i2_tail_takes_its_cascode_bias_from_the_ib13_branch(core):
    print("reading the nets of every tail unit: the I2 cascodes' gates on IB13, the IB2 pin on its diode")
    _, record = core
    wanted = {"MTC": {"d": "T2", "g": "IB2", "s": "VSS"}, "MDC": {"d": "X2", "g": "IB2", "s": "VSS"},
              "MCC": {"d": "S2", "g": "IB13", "s": "T2"}, "MRC": {"d": "IB2", "g": "IB13", "s": "X2"},
              "MCA": {"d": "S1", "g": "IB13", "s": "T1"}, "MRA": {"d": "VB13", "g": "IB13", "s": "X13"}}
    for device in record["devices"]:
        kind = device["name"].rstrip("0123456789")
        if kind in wanted:
            assert {end: device["nets"][end] for end in "dgs"} == wanted[kind], device["name"]
    nets = {net for device in record["devices"] for net in device["nets"].values()}
    named = {entry["net"] for entry in record.get("names", [])}
    print(f"nets of the placed units: {sorted(nets)}")
    assert "VB2" not in nets and "VB2" not in named
    assert [device["nets"] for device in record["devices"] if device["name"].startswith("RB")] == \
        [{"p": "IB13", "m": "VB13", "b": "VSS"}]


def test_ib13_trunk_reaches_every_cascode_gate_strap(core):
    print("finding an IB13 strap above every cascode row, and the IB13 trunk across all of them")
    cell, record = core
    trunk = cell.trunk_boxes["IB13"]
    straps = sorted(tap[0] for tap in cell.taps["IB13"] if len(tap) == 4)
    rows = sorted({device["y"] for device in record["devices"] if device["name"].startswith(("MCA", "MCC"))})
    print(f"cascode rows at {rows}, IB13 straps at {straps}, trunk from {trunk.bottom} to {trunk.top} um")
    for i, y in enumerate(rows):
        ceiling = rows[i + 1] if i + 1 < len(rows) else math.inf
        assert any(y < strap < ceiling for strap in straps), f"no IB13 strap above the cascode row at {y} um"
    assert trunk.bottom < min(straps) and max(straps) < trunk.top


def test_ib2_port_is_labelled_on_its_trunk(core):
    print("finding the IB2 label on the IB2 trunk, which joins the I2 mirror gates and the IB2 diode's top")
    cell, record = core
    box = cell.trunk_boxes["IB2"]
    label = next(label for label in record["labels"] if label["net"] == "IB2")
    assert box.left <= label["x"] <= box.right and box.bottom <= label["y"] <= box.top
    assert len([tap for tap in cell.taps["IB2"] if len(tap) == 4]) >= 2


def test_every_tail_finger_has_a_tap_beyond_both_ends(core, sky130, unit_build):
    print(f"looking for a p-tap within {TAP_REACH} um beyond both ends of every tail finger")
    _, record = core
    layout = db.Layout()
    layout.read(str(unit_build / "sky130" / "gds" / "triplet_core.gds"))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*sky130.layers[name]))).merged()

    taps = region(sky130.ring["frames"][0][0]) - region("nwell")
    fingers = [device for device in record["devices"]
               if device["name"].startswith(("MT", "MD", "MC", "MR", "MXT", "MXC"))]
    far = []
    for device in fingers:
        left, bottom, right, top_edge = device["diff_um"]
        for low, high in ((top_edge, top_edge + TAP_REACH), (bottom - TAP_REACH, bottom)):
            window = db.Region(db.DBox(left - TAP_REACH, low, right + TAP_REACH, high).to_itype(layout.dbu))
            if (taps & window).is_empty():
                far.append(device["name"])
    print(f"{len(fingers)} tail fingers, {len(far)} without a tap at one end")
    assert fingers and far == []


def test_finger_vias_carry_the_parameter_files_finger_currents(core):
    print("reading the via of every tail finger against the parameter file's current a finger")
    cell, record = core
    currents, tails = cell.values["currents"], cell.values["tails"]
    expected = {"MTA": currents["i1_ma"] / tails["i1_fingers"], "MTB": currents["i3_ma"] / tails["i3_fingers"],
                "MTC": max(currents["i2_ma"]) / tails["i2_fingers"],
                "MDA": tails["ib13_ua"] / 1000 / tails["diode13_fingers"],
                "MDC": max(tails["ib2_ua"]) / 1000 / tails["diode2_fingers"]}
    for mirror, cascode in (("MTA", "MCA"), ("MTB", "MCB"), ("MTC", "MCC"), ("MDA", "MRA"), ("MDC", "MRC")):
        expected[cascode] = expected[mirror]
    found = {}
    for device in record["devices"]:
        kind = device["name"].rstrip("0123456789")
        if kind in expected:
            found[kind] = found.get(kind, 0) + 2
    vias = [entry for entry in record["vias"] if entry["kind"] == "finger"]
    for kind, current in expected.items():
        print(f"{kind}: {current * 1000:.2f} uA a finger")
        loads = [entry for entry in vias if entry["current_ma"] == pytest.approx(current, abs=1e-6)]
        assert len(loads) >= found[kind]
    assert max(entry["current_ma"] / entry["cuts"] / entry["limit_ma_per_cut"] for entry in vias) <= 1.0


def test_design_without_the_second_resistor_keys_is_drawn(sky130, tmp_path):
    print("laying out the core from the parameter file without any bias2 key")
    design = tmp_path / "no_bias2.toml"
    design.write_text("".join(line for line in DESIGN.read_text().splitlines(keepends=True)
                              if not line.startswith("bias2_")))
    cell = TripletCore(sky130, design)
    cell.build(tmp_path / "sky130")
    record = json.loads((tmp_path / "sky130" / "place" / "triplet_core.json").read_text())
    assert kinds(record)["RB"] == 1


def test_core_labels_every_port_on_metal(core):
    print("reading the core's port labels")
    cell, record = core
    labelled = sorted(label["net"] for label in record["labels"])
    assert labelled == sorted(cell.ports)
    assert all(label["net"] in cell.ports for label in record["labels"])


def test_core_passes_the_centroid_and_guard_ring_checks(core, sky130, unit_build):
    cell, _ = core
    outcomes = check_cell(sky130, cell, unit_build)
    for outcome in outcomes:
        print(outcome.line())
    assert [outcome.status for outcome in outcomes] == ["PASS", "PASS"]


def test_core_straps_and_vias_hold_their_limits(core):
    print("judging every strap, trunk and via of the core against its derated limit")
    _, record = core
    worst, over = check_straps(record)
    print(f"worst load {worst[0]:.3f} on {worst[2]['net']} {worst[2]['layer']}")
    assert over == []
    nets = {entry["net"] for entry in record["straps"]}
    assert {"S1", "S3", "S2", "OUTP", "OUTN", "VSS", "T1", "T3"} <= nets


def test_core_carries_the_tails_vss_current(core):
    print("finding the VSS trunks' current against the tails' sum")
    cell, record = core
    values = cell.values
    tails = sum(values["currents"][key] if key != "i2_ma" else max(values["currents"]["i2_ma"])
                for key in ("i1_ma", "i3_ma", "i2_ma"))
    trunks = [entry for entry in record["straps"] if entry["net"] == "VSS" and entry["layer"] == "met3"]
    assert len(trunks) == 2
    assert all(entry["current_ma"] >= tails for entry in trunks)


def test_core_pairs_are_mirror_images_about_the_axis(core):
    print("comparing pair 1's units with pair 3's mirrored about x = 0")
    _, record = core
    swap = {"M1A": "M3B", "M1B": "M3A"}
    first = {(round(-d["x"], 3), round(d["y"], 3), swap[d["name"].rstrip("0123456789")])
             for d in record["devices"] if d["name"].rstrip("0123456789") in swap}
    third = {(round(d["x"], 3), round(d["y"], 3), d["name"].rstrip("0123456789"))
             for d in record["devices"] if d["name"].rstrip("0123456789") in ("M3A", "M3B")}
    assert first == third


def test_matched_trunks_have_equal_lengths(core):
    print("comparing the lengths of the INP and INN, and the OUTP and OUTN trunks")
    cell, _ = core
    boxes = cell.trunk_boxes
    for first, second in (("INP", "INN"), ("OUTP", "OUTN")):
        assert boxes[first].height() == pytest.approx(boxes[second].height())
        assert -boxes[first].center().x == pytest.approx(boxes[second].center().x)


def test_design_missing_a_table_or_key_fails(tmp_path):
    print("reading parameter files without a table, without a key and garbled")
    text = DESIGN.read_text()
    cases = {"no_cx.toml": text.replace("[cx]", "[cy]"),
             "no_key.toml": text.replace("w2_fingers =", "w2_count ="),
             "garbled.toml": text.replace("[pairs]", "[pairs")}
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        with pytest.raises(ValueError, match="parameter file"):
            read_design(tmp_path / name)
    with pytest.raises(ValueError, match="cannot be read"):
        read_design(tmp_path / "missing.toml")


def test_counts_without_a_centroid_are_drawn_and_fail_the_check(sky130, tmp_path):
    print("laying out a core whose inner pair has 69 + 69 fingers, and checking its centroids")
    design = tmp_path / "odd.toml"
    values = tomllib.loads(DESIGN.read_text())
    design.write_text(DESIGN.read_text().replace(f"w2_fingers = {values['pairs']['w2_fingers']}", "w2_fingers = 69"))
    cell = TripletCore(sky130, design)
    cell.build(tmp_path / "sky130")
    record = json.loads((tmp_path / "sky130" / "place" / "triplet_core.json").read_text())
    assert kinds(record)["M2A"] == 69 and kinds(record)["M2B"] == 69
    outcomes = check_cell(sky130, cell, tmp_path)
    for outcome in outcomes:
        print(outcome.line())
    assert outcomes[0].check == "centroid" and outcomes[0].status == "FAIL" and "M2A/M2B" in outcomes[0].detail


def test_kit_without_a_core_layout_is_refused(sg13g2):
    print("asking for the SG13G2 core, which is not laid out yet")
    assert core_cells(sg13g2) == []
    with pytest.raises(ValueError, match="gives no vias"):
        TripletCore(sg13g2)


def test_cut_array_against_the_rules(sky130):
    print("drawing a 3 by 1 array of via2 and measuring its pads")
    canvas = Canvas(sky130, "cuts")
    pads = canvas.cut_array("via2", 0.0, 0.0, 3, 1)
    rule = sky130.vias["via2"]

    # Hand calculation: 3 cuts of 0.2 um at 0.4 um pitch span 1.0 um; metal 2 adds 0.085 um and metal 3 0.065 um
    assert pads.width() == pytest.approx(1.0) and pads.height() == pytest.approx(0.2)
    cuts = db.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*sky130.layers["via2"])))
    assert cuts.count() == 3
    for metal, enclosure in zip(("met2", "met3"), rule["enclosure"]):
        box = db.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*sky130.layers[metal]))).bbox()
        assert box.width() * canvas.layout.dbu == pytest.approx(1.0 + 2 * enclosure)
    assert canvas.cuts_across("via2", 1.0) == 2
    assert canvas.cuts_across("via2", 1.17) == 3


def test_tracks_refuse_a_net_on_two_tracks(sky130):
    print("stacking one net on two tracks of one stack")
    canvas = Canvas(sky130, "tracks")
    with pytest.raises(ValueError, match="two tracks"):
        Tracks(canvas, [[("A", 0, 10)], [("A", 0, 10)]], 0.0, +1)


def test_ratio_one_core_is_drawn_with_apart_trunks(sky130, tmp_path):
    print("laying out the core with A = 1, as the fault outer_ratio_one does")
    design = tmp_path / "ratio_one.toml"
    design.write_text(DESIGN.read_text().replace("ratio = 8", "ratio = 1"))
    cell = TripletCore(sky130, design)
    cell.build(tmp_path / "sky130")
    record = json.loads((tmp_path / "sky130" / "place" / "triplet_core.json").read_text())
    assert kinds(record)["M1A"] == kinds(record)["M1B"] == tomllib.loads(DESIGN.read_text())["pairs"]["wu_fingers"]
    boxes = cell.trunk_boxes
    for first, second in (("INP", "OUTP"), ("OUTP", "S1"), ("INN", "OUTN"), ("OUTN", "S3")):
        gap = max(boxes[second].left - boxes[first].right, boxes[first].left - boxes[second].right)
        print(f"{first} to {second}: {gap:.3f} um")
        assert gap >= sky130.metals["met3"][1]


@pytest.mark.parametrize("gap, refused", [(0.3, False), (0.295, True), (-1.0, True)])
def test_trunks_closer_than_the_metal_space_are_refused(core, gap, refused):
    print(f"two trunks of different nets {gap} um apart")
    cell, _ = core
    saved = cell.trunk_boxes
    cell.trunk_boxes = {"A": db.DBox(0, 0, 1, 10), "B": db.DBox(1 + gap, 5, 2 + gap, 20)}
    try:
        if refused:
            with pytest.raises(ValueError, match="closer than"):
                cell.check_trunks()
        else:
            cell.check_trunks()
    finally:
        cell.trunk_boxes = saved
