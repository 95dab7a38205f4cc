# Centroid and guard ring check tests

import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from tisane_tiles.checks import check_cell, run_check
from tisane_tiles.checks.__main__ import main as check_main
from tisane_tiles.core import core_cells
from tisane_tiles.kits import KitError, get_kit
from tisane_tiles.primitives import library

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


class Drawing:
    """A small synthetic cell drawn with the kit's library layers, in um."""

    def __init__(self, kit, name="synthetic"):
        self.kit = kit
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*self.kit.layers[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def units(self, units):
        """Draw MOS fingers as (x, y, w, l, gate, left, right, kind) and a met1 bus for each net."""
        risers = []
        for x, y, w, l, gate, left, right, kind in units:
            # Draw the diffusion, the gate and the implant
            self.box("diff", x - l / 2 - 0.5, y - w / 2, x + l / 2 + 0.5, y + w / 2)
            self.box("poly", x - l / 2, y - w / 2 - 0.15, x + l / 2, y + w / 2 + 0.5)
            self.box("nsdm" if kind == "nmos" else "psdm", x - l / 2 - 0.7, y - w / 2 - 0.2,
                     x + l / 2 + 0.7, y + w / 2 + 0.2)
            if kind == "pmos":
                self.box("nwell", x - l / 2 - 1.0, y - w / 2 - 0.5, x + l / 2 + 1.0, y + w / 2 + 0.9)

            # Contact both diffusions and the gate's end
            for net, centre in ((left, x - l / 2 - 0.3), (right, x + l / 2 + 0.3)):
                self.box("licon", centre - 0.05, y - 0.05, centre + 0.05, y + 0.05)
                risers.append((net, centre, y - 0.05))
            self.box("licon", x - 0.05, y + w / 2 + 0.3, x + 0.05, y + w / 2 + 0.4)
            risers.append((gate, x, y + w / 2 + 0.3))

        # Run li up from every contact to the bus of its net
        nets = sorted({net for net, _, _ in risers})
        ceiling = max(y + w / 2 + 1.0 for _, y, w, *_ in units)
        west = min(x for x, *_ in units) - 1.0
        east = max(x for x, *_ in units) + 1.0
        for net, x, bottom in risers:
            bus = ceiling + 0.5 * nets.index(net)
            self.box("li", x - 0.05, bottom, x + 0.05, bus + 0.05)
            self.box("mcon", x - 0.05, bus - 0.05, x + 0.05, bus + 0.05)
        for i, net in enumerate(nets):
            bus = ceiling + 0.5 * i
            self.box("met1", west, bus - 0.1, east, bus + 0.1)
            index = self.layout.layer(*self.kit.layers["met1.label"])
            self.top.shapes(index).insert(db.DText(net, db.DTrans(west + 0.1, bus)))
        return self

    def ring(self, left, bottom, right, top, gap=None, gap_layers=("tap", "li", "met1")):
        """Draw a tap ring whose opening is the box; gap=(side, width) cuts one side in the middle."""
        for layer, width in (("tap", 0.4), ("li", 0.3), ("met1", 0.3)):
            inset = (0.4 - width) / 2
            outer = db.DBox(left - 0.4 + inset, bottom - 0.4 + inset, right + 0.4 - inset, top + 0.4 - inset)
            inner = db.DBox(left - inset, bottom - inset, right + inset, top + inset)
            frame = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(inner.to_itype(self.layout.dbu))
            if gap is not None and layer in gap_layers:
                side, size = gap
                middle = (bottom + top) / 2
                cut = {"right": db.DBox(right - 1, middle - size / 2, right + 1, middle + size / 2),
                       "left": db.DBox(left - 1, middle - size / 2, left + 1, middle + size / 2)}[side]
                frame -= db.Region(cut.to_itype(self.layout.dbu))
            self.top.shapes(self.layout.layer(*self.kit.layers[layer])).insert(frame)

        # Contact the bottom side of the ring
        y = bottom - 0.2
        x = left
        while x + 0.17 < right:
            self.box("licon", x, y - 0.085, x + 0.17, y + 0.085)
            self.box("mcon", x, y - 0.085, x + 0.17, y + 0.085)
            x += 0.5
        return self

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def run(kit, check, path, name="synthetic"):
    outcome = run_check(check, kit, path, name)
    print(outcome.line())
    return outcome


def pair(b_shift=(0.0, 0.0), a_shift=(0.0, 0.0), w_b=1.0):
    """Two A fingers around one B finger, sharing the source S."""
    ax, ay = a_shift
    bx, by = b_shift
    return [(0.0 + ax, ay, 1.0, 0.15, "GA", "S", "DA", "nmos"),
            (4.0 + ax, ay, 1.0, 0.15, "GA", "S", "DA", "nmos"),
            (2.0 + bx, by, w_b, 0.15, "GB", "S", "DB", "nmos")]


# Centroid limits and the worst pair

@pytest.mark.parametrize("shift, status, worst", [
    ((0.0, 0.0), "PASS", "0.000"),
    ((0.005, 0.0), "PASS", "0.005"),
    ((0.003, 0.004), "PASS", "0.005"),
    ((0.006, 0.0), "FAIL", "0.006"),
    ((0.004, 0.004), "FAIL", "0.006")])
def test_centroid_limit_is_one_grid_step(sky130, tmp_path, shift, status, worst):
    print(f"B finger off by {shift} um, expecting {status}")
    path = Drawing(sky130).units(pair(b_shift=shift)).write(tmp_path)
    outcome = run(sky130, "centroid", path)
    assert outcome.status == status
    assert f"worst {worst} um, DA/DB, limit 0.005 um" in outcome.detail


def test_grid_of_one_database_unit_is_taken(sky130, tmp_path):
    print("a kit whose manufacturing grid is exactly one database unit")
    kit = copy.copy(sky130)
    kit.rules = {**sky130.rules, "grid": 0.001}
    outcome = run(kit, "centroid", Drawing(sky130).units(pair(b_shift=(0.001, 0.0))).write(tmp_path))
    assert outcome.status == "PASS"
    assert "worst 0.001 um, DA/DB, limit 0.001 um" in outcome.detail


@pytest.mark.parametrize("a_shift, b_shift", [((0.006, 0.0), (0.0, 0.0)), ((0.0, 0.0), (0.006, 0.0))])
def test_centroid_fails_whichever_group_is_off(sky130, tmp_path, a_shift, b_shift):
    print(f"A off by {a_shift} um against B off by {b_shift} um")
    path = Drawing(sky130).units(pair(b_shift=b_shift, a_shift=a_shift)).write(tmp_path)
    outcome = run(sky130, "centroid", path)
    assert outcome.status == "FAIL"
    assert "worst 0.006 um" in outcome.detail


@pytest.mark.parametrize("off", ["first", "second"])
def test_centroid_reports_the_worst_of_two_pairs(sky130, tmp_path, off):
    print(f"two matched pairs, the {off} one off by 0.2 um")
    first = pair(b_shift=(0.2, 0.0) if off == "first" else (0.0, 0.0))
    second = [(x + 10.0, y, w, l, gate.replace("GA", "GC").replace("GB", "GD"), "S2",
               right.replace("DA", "DC").replace("DB", "DD"), kind)
              for x, y, w, l, gate, _, right, kind in pair(b_shift=(0.2, 0.0) if off == "second" else (0.0, 0.0))]
    path = Drawing(sky130).units(first + second).write(tmp_path)
    outcome = run(sky130, "centroid", path)
    assert outcome.status == "FAIL"
    assert "worst 0.200 um" in outcome.detail
    assert ("DA/DB" if off == "first" else "DC/DD") in outcome.detail


def unit_record(folder, units, names):
    """Write a placement record that names each drawn unit and gives its diffusion."""
    devices = [{"name": name, "diff_um": [x - l / 2 - 0.5, y - w / 2, x + l / 2 + 0.5, y + w / 2]}
               for name, (x, y, w, l, *_) in zip(names, units)]
    path = Path(folder) / "synthetic.json"
    path.write_text(json.dumps({"cell": "synthetic", "devices": devices}))
    return path


def two_pairs(off):
    """The pair of A1, A2 and B1 beside a second pair of C1, C2 and E1, the one named off by 0.2 um."""
    first = pair(b_shift=(0.2, 0.0) if off == "first" else (0.0, 0.0))
    second = [(x + 10.0, y, w, l, gate.replace("GA", "GC").replace("GB", "GD"), "S2",
               right.replace("DA", "DC").replace("DB", "DD"), kind)
              for x, y, w, l, gate, _, right, kind in pair(b_shift=(0.2, 0.0) if off == "second" else (0.0, 0.0))]
    return first + second, ["A1", "A2", "B1", "C1", "C2", "E1"]


def declared(kit, folder, units, names, sets):
    path = Drawing(kit).units(units).write(folder)
    outcome = run_check("centroid", kit, path, "synthetic", matched_sets=sets,
                        record_path=unit_record(folder, units, names))
    print(outcome.line())
    return outcome


def test_declared_sets_alone_are_compared(sky130, tmp_path):
    print("two pairs, the second off by 0.2 um, only the first declared")
    units, names = two_pairs("second")
    outcome = declared(sky130, tmp_path, units, names, (("A", "B"),))
    assert outcome.status == "PASS"
    assert outcome.detail == "worst 0.000 um, A/B, limit 0.005 um"


@pytest.mark.parametrize("sets", [(("A", "B"), ("C", "E")), (("C", "E"), ("A", "B"))])
@pytest.mark.parametrize("off", ["first", "second"])
def test_declared_sets_report_the_worst(sky130, tmp_path, sets, off):
    print(f"two declared pairs in the order {sets}, the {off} one off by 0.2 um")
    units, names = two_pairs(off)
    outcome = declared(sky130, tmp_path, units, names, sets)
    assert outcome.status == "FAIL"

    # Hand check: B moves 0.2 um and the two A fingers stay, so the centroids part by 0.2 um
    label = "A/B" if off == "first" else "C/E"
    assert outcome.detail == f"worst 0.200 um, {label}, limit 0.005 um"


def test_declared_kind_without_fingers_fails(sky130, tmp_path):
    print("a declared set whose second kind is not in the record")
    units, names = two_pairs("none")
    outcome = declared(sky130, tmp_path, units, names, (("A", "Z"),))
    assert outcome.status == "FAIL"
    assert "has no finger of Z" in outcome.detail


@pytest.mark.parametrize("text", [None, "{not json", '{"devices": [{"name": "A1"}]}'])
def test_missing_or_garbled_record_fails(sky130, tmp_path, text):
    print(f"declared sets with a record of {text!r}")
    path = Drawing(sky130).units(pair()).write(tmp_path)
    record = tmp_path / "synthetic.json"
    if text is not None:
        record.write_text(text)
    outcome = run_check("centroid", sky130, path, "synthetic", matched_sets=(("A", "B"),), record_path=record)
    print(outcome.line())
    assert outcome.status == "FAIL"
    assert "cannot be read" in outcome.detail


def test_centroid_matches_a_mirror_by_its_gate(sky130, tmp_path):
    print("a diode finger between two output fingers, one gate net")
    units = [(0.0, 0.0, 1.0, 0.5, "G", "VSS", "OUT", "nmos"),
             (2.0, 0.0, 1.0, 0.5, "G", "VSS", "G", "nmos"),
             (4.0, 0.0, 1.0, 0.5, "G", "VSS", "OUT", "nmos")]
    outcome = run(sky130, "centroid", Drawing(sky130).units(units).write(tmp_path))
    assert outcome.status == "PASS"
    assert "G/OUT" in outcome.detail


@pytest.mark.parametrize("case, units, message", [
    ("sizes differ", pair(w_b=1.5), "no matched pair"),
    ("types differ", pair()[:2] + [(2.0, 0.0, 1.0, 0.15, "GB", "S", "DB", "pmos")], "no matched pair"),
    ("only dummies", [(0.0, 0.0, 1.0, 0.15, "VSS", "VSS", "VSS", "nmos")], "is a dummy")])
def test_centroid_fails_without_a_matched_pair(sky130, tmp_path, case, units, message):
    print(f"centroid with {case}")
    outcome = run(sky130, "centroid", Drawing(sky130).units(units).write(tmp_path))
    assert outcome.status == "FAIL"
    assert message in outcome.detail


# Guard ring geometry

def ringed(kit, gap=None, gap_layers=("tap", "li", "met1"), outside=False):
    drawing = Drawing(kit).units(pair())
    drawing.ring(-2.0, -2.0, 6.0, 5.0, gap, gap_layers)
    if outside:
        drawing.box("poly", 8.0, 0.0, 8.15, 1.0)
    return drawing


def test_guard_ring_passes_a_closed_ring(sky130, tmp_path):
    print("closed ring around a pair")
    outcome = run(sky130, "guard_ring", ringed(sky130).write(tmp_path))
    assert outcome.status == "PASS"
    assert outcome.detail.startswith("1 ring with one hole")


def test_guard_ring_fails_a_one_grid_gap(sky130, tmp_path):
    print("ring with a 0.005 um gap in its right side")
    outcome = run(sky130, "guard_ring", ringed(sky130, gap=("right", 0.005)).write(tmp_path))
    assert outcome.status == "FAIL"
    assert outcome.detail == "ring 1 has 0 holes"


def test_guard_ring_fails_a_tap_gap_that_metal_closes(sky130, tmp_path):
    print("ring with a gap in the tap alone, closed by li and met1")
    outcome = run(sky130, "guard_ring", ringed(sky130, ("left", 0.005), ("tap",)).write(tmp_path))
    assert outcome.status == "FAIL"
    assert outcome.detail == "ring 1 has 0 holes"


def test_guard_ring_passes_a_strap_tied_on_two_sides(sky130, tmp_path):
    print("closed ring with a met1 strap across the cell, tied to the ring's metal on both sides")
    drawing = ringed(sky130)
    drawing.box("met1", -2.4, -1.0, 6.4, -0.7)
    outcome = run(sky130, "guard_ring", drawing.write(tmp_path))
    assert outcome.status == "PASS"
    assert outcome.detail.startswith("1 ring with one hole")


def test_guard_ring_does_not_take_a_tap_strip_for_a_ring(sky130, tmp_path):
    print("closed ring with a tap strip inside it")
    drawing = ringed(sky130)
    drawing.box("tap", -1.0, -1.5, 5.0, -1.1)
    outcome = run(sky130, "guard_ring", drawing.write(tmp_path))
    assert outcome.status == "PASS"
    assert outcome.detail == "1 ring with one hole, 3 device shapes inside, 1 tap strip apart"

    print("a tap strip and no ring")
    drawing = Drawing(sky130).units(pair())
    drawing.box("tap", -1.0, -1.5, 5.0, -1.1)
    outcome = run(sky130, "guard_ring", drawing.write(tmp_path))
    assert outcome.status == "FAIL"
    assert outcome.detail == "cell has no guard ring, only 1 tap strip"


def test_guard_ring_fails_a_device_outside(sky130, tmp_path):
    print("ring that leaves one poly shape outside")
    outcome = run(sky130, "guard_ring", ringed(sky130, outside=True).write(tmp_path))
    assert outcome.status == "FAIL"
    assert "ring 1 leaves 1 device shapes outside its hole" in outcome.detail


@pytest.mark.parametrize("open_ring", [1, 2])
def test_guard_ring_names_the_open_ring_of_two(sky130, tmp_path, open_ring):
    print(f"two nested rings, ring {open_ring} open")
    drawing = Drawing(sky130).units(pair())
    drawing.ring(-2.0, -2.0, 6.0, 5.0, ("right", 0.01) if open_ring == 1 else None)
    drawing.ring(-3.0, -3.0, 7.0, 6.0, ("right", 0.01) if open_ring == 2 else None)
    outcome = run(sky130, "guard_ring", drawing.write(tmp_path))
    assert outcome.status == "FAIL"
    assert outcome.detail == f"ring {open_ring} has 0 holes"


def test_guard_ring_fails_a_cell_without_ring(sky130, tmp_path):
    print("pair with no ring")
    outcome = run(sky130, "guard_ring", Drawing(sky130).units(pair()).write(tmp_path))
    assert outcome.status == "FAIL"
    assert "no guard ring" in outcome.detail


# Inputs that cannot be checked

def empty_cell(kit, folder):
    drawing = Drawing(kit)
    drawing.box("met1", 0, 0, 1, 1)
    return drawing.write(folder)


@pytest.mark.parametrize("check", ["centroid", "guard_ring"])
def test_cell_without_devices_fails(sky130, tmp_path, check):
    print(f"{check} on a cell with no devices")
    outcome = run(sky130, check, empty_cell(sky130, tmp_path))
    assert outcome.status == "FAIL"
    assert "no MOS device" in outcome.detail or "no device" in outcome.detail


@pytest.mark.parametrize("check", ["centroid", "guard_ring"])
def test_missing_garbled_and_wrong_cell_fail(sky130, tmp_path, check):
    print(f"{check} on a missing GDS")
    outcome = run(sky130, check, tmp_path / "absent.gds")
    assert outcome.status == "FAIL" and "no GDS at" in outcome.detail

    print(f"{check} on garbled bytes")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    outcome = run(sky130, check, garbled)
    assert outcome.status == "FAIL" and "not a readable GDS" in outcome.detail

    print(f"{check} on a GDS cut short")
    whole = ringed(sky130).write(tmp_path).read_bytes()
    short = tmp_path / "short.gds"
    short.write_bytes(whole[:len(whole) // 2])
    outcome = run(sky130, check, short)
    assert outcome.status == "FAIL"

    print(f"{check} on a GDS without the named cell")
    outcome = run(sky130, check, ringed(sky130).write(tmp_path), "pair_r8_small")
    assert outcome.status == "FAIL" and "holds no cell pair_r8_small" in outcome.detail


@pytest.mark.parametrize("check", ["centroid", "guard_ring"])
def test_layer_missing_from_the_kit_fails(sky130, tmp_path, check):
    print(f"{check} with a kit adapter that lacks the tap layer")
    path = ringed(sky130).write(tmp_path)
    kit = copy.copy(sky130)
    kit.layers = {name: pair for name, pair in sky130.layers.items() if name != "tap"}
    outcome = run(kit, check, path)
    assert outcome.status == "FAIL"
    assert "has no tap layer" in outcome.detail


@pytest.mark.parametrize("check", ["centroid", "guard_ring"])
def test_kit_without_grid_and_a_crash_fail(sky130, tmp_path, check):
    path = ringed(sky130).write(tmp_path)
    print(f"{check} with a kit adapter that gives no grid")
    kit = SimpleNamespace(name="sky130", layers=sky130.layers, rules={})
    outcome = run(kit, check, path)
    assert outcome.status == "FAIL" and "no manufacturing grid" in outcome.detail

    print(f"{check} with a layer map that crashes the reader")
    kit = SimpleNamespace(name="sky130", layers={name: ("x", "y") for name in sky130.layers}, rules=sky130.rules)
    outcome = run(kit, check, path)
    assert outcome.status == "FAIL" and "check crashed" in outcome.detail


def test_empty_file_fails(sky130, tmp_path):
    print("centroid on an empty file")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    outcome = run(sky130, "centroid", empty)
    assert outcome.status == "FAIL" and "not a readable GDS" in outcome.detail


def test_unknown_kit_is_refused():
    print("asking for the kit nokit")
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


# Cells that say which checks apply

def test_cell_declarations(sky130, tmp_path):
    print("a cell without layout_checks")
    bare = SimpleNamespace(name="bare")
    outcomes = check_cell(sky130, bare, tmp_path)
    assert [o.status for o in outcomes] == ["FAIL"] and "declares no layout_checks" in outcomes[0].detail

    print("a cell with no check and a reason")
    plate = SimpleNamespace(name="plate", layout_checks=(), layout_checks_reason="no MOS device and no ring")
    outcomes = check_cell(sky130, plate, tmp_path)
    assert [o.line() for o in outcomes] == ["check-layout: none plate N/A (no MOS device and no ring)"]

    print("a cell that leaves a check out without a reason, and one with an unknown check")
    silent = SimpleNamespace(name="silent", layout_checks=("guard_ring",), layout_checks_reason="")
    assert [o.status for o in check_cell(sky130, silent, tmp_path)] == ["FAIL"]
    odd = SimpleNamespace(name="odd", layout_checks=("symmetry",), layout_checks_reason="")
    assert [o.status for o in check_cell(sky130, odd, tmp_path)] == ["FAIL"]
    loose = SimpleNamespace(name="loose", layout_checks=None, layout_checks_reason="")
    assert [o.status for o in check_cell(sky130, loose, tmp_path)] == ["FAIL"]


# The built library

@pytest.fixture(scope="module")
def built(sky130, tmp_path_factory):
    build = tmp_path_factory.mktemp("checked")
    for cell in library(sky130) + core_cells(sky130):
        print(f"building {cell.name}", flush=True)
        cell.build(build / "sky130")
    return build


def test_every_primitive_passes_its_checks(sky130, built):
    for cell in library(sky130):
        outcomes = check_cell(sky130, cell, built)
        for outcome in outcomes:
            print(outcome.line())
        assert not [o for o in outcomes if o.failed]
        assert {o.check for o in outcomes if o.status == "PASS"} == set(cell.layout_checks)

        # A cell that no check applies to says why, and only such a cell runs none
        if not cell.layout_checks:
            assert cell.layout_checks_reason and [o for o in outcomes if o.status == "N/A"]
        else:
            assert [o for o in outcomes if o.status == "PASS"], f"{cell.name} ran no check"


def command(*args, cwd=ROOT, source=ROOT / "src"):
    env = dict(os.environ, PYTHONPATH=str(source))
    result = subprocess.run([sys.executable, "-m", "tisane_tiles.checks", *args], cwd=cwd, env=env,
                            capture_output=True, text=True)
    print(f"check-layout {' '.join(args)}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result


def test_command_exit_codes(built, tmp_path):
    result = command("--kit", "sky130", "--build", str(built))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert all(" PASS (" in line or " N/A (" in line for line in lines[:-1])
    assert "check-layout: centroid pair_r8_small PASS (worst 0.000 um, A/B, limit 0.005 um)" in lines
    assert any(line.startswith("check-layout: centroid triplet_core PASS") for line in lines)
    assert lines[-1].endswith(": PASS")

    # Fail a cell whose GDS was never built
    partial = tmp_path / "partial"
    for folder in ("gds", "place"):
        shutil.copytree(built / "sky130" / folder, partial / "sky130" / folder)
    (partial / "sky130" / "gds" / "guard_ring_small.gds").unlink()
    result = command("--kit", "sky130", "--build", str(partial), "--cells", "pair_r8_small", "guard_ring_small")
    assert result.returncode == 1
    assert "check-layout: guard_ring guard_ring_small FAIL (no GDS at" in result.stdout
    assert "check-layout: centroid pair_r8_small PASS" in result.stdout

    # Refuse a kit that is not on this machine and a cell that is not in the library
    assert command("--kit", "nokit", "--build", str(built)).returncode == 2
    assert command("--kit", "sky130", "--build", str(built), "--cells", "pair_r9_tiny").returncode == 2


def test_run_with_no_passing_check_fails(built, tmp_path, capsys):
    print("check-layout on mim_small alone, whose only outcome is N/A")
    assert check_main(["--kit", "sky130", "--build", str(tmp_path), "--cells", "mim_small"]) == 1
    out = capsys.readouterr().out
    assert "check-layout: none mim_small N/A (" in out
    assert out.splitlines()[-1] == "check-layout: sky130 1 cells, 0 passed, 0 failed, 1 not applicable: FAIL"

    print("check-layout on mim_small and guard_ring_small, one N/A and one pass")
    assert check_main(["--kit", "sky130", "--build", str(built), "--cells", "mim_small", "guard_ring_small"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "check-layout: sky130 2 cells, 1 passed, 0 failed, 2 not applicable: PASS"


# Planted faults

def build_copy(tmp_path, patch):
    """Copy the sources, apply a fault patch, and build two cells with the copy."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    shutil.copytree(ROOT / "design", copy / "design")
    if patch:
        print(f"applying {patch}")
        subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True)
    script = ("from tisane_tiles.kits import get_kit\n"
              "from tisane_tiles.primitives import library\n"
              "kit = get_kit('sky130', 'build')\n"
              "for cell in library(kit):\n"
              "    if cell.name in ('pair_r8_small', 'guard_ring_small'):\n"
              "        print('building', cell.name, flush=True)\n"
              "        cell.build('build/sky130')\n")
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    subprocess.run([sys.executable, "-c", script], cwd=copy, env=env, check=True)
    return copy


@pytest.mark.parametrize("patch, expected", [
    (None, ["check-layout: centroid pair_r8_small PASS (worst 0.000 um, A/B, limit 0.005 um)",
            "check-layout: guard_ring guard_ring_small PASS"]),
    ("ring_open_sky130.patch", ["check-layout: guard_ring guard_ring_small FAIL (ring 1 has 0 holes)",
                                "check-layout: guard_ring pair_r8_small FAIL (ring 1 has 0 holes)"]),
    ("centroid_reordered_sky130.patch",
     ["check-layout: centroid pair_r8_small FAIL (worst 1.125 um, A/B, limit 0.005 um)"])])
def test_fault_is_caught(tmp_path, patch, expected):
    if patch:
        assert (FAULTS / patch).read_text().startswith("Deliberate test bug")
    copy = build_copy(tmp_path, patch)
    result = command("--kit", "sky130", "--build", "build", "--cells", "pair_r8_small", "guard_ring_small",
                     cwd=copy, source=copy / "src")
    assert result.returncode == (0 if patch is None else 1)
    for text in expected:
        assert text in result.stdout
