# Schematic netlist tests

import ast
import operator
import re
import shlex
from collections import Counter
from pathlib import Path

import pytest

from tisane_tiles.kits import KitError, get_kit
from tisane_tiles.primitives import library
from tisane_tiles.primitives.schematics import build_schematics
from tisane_tiles.schematic import (SchematicError, build_core, check_netlist, core_counts, read_design,
                                    run_xschem, schematic_kit)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem"
DESIGNS = ROOT / "design"

# Scale factors of the SPICE number suffixes
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.I)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

# Device settings that size a finger group, by kit
SIZE_KEYS = {"sky130": ("w", "l", "nf"), "sg13g2": ("w", "l", "ng")}

CELL_NAMES = [cell.name for cell in library(get_kit("sky130"))]


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AssertionError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, params):
    """Value of a plain number or of a {expression} over the .param values."""
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise AssertionError(f"parameter {node.id} of {text} is not set")
            return params[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise AssertionError(f"cannot evaluate {text}")

    return walk(ast.parse(text[1:-1], mode="eval").body)


def read_netlist(text):
    """Sort a netlist's lines into its subcircuit, parameters and devices; refuse any other line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise AssertionError(f"continuation with nothing to continue: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckt, params, devices = None, {}, []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = shlex.split(stripped)
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise AssertionError(f"second subcircuit: {line}")
            subckt = (words[1], tuple(words[2:]))
        elif head == ".param":
            for word in words[1:]:
                key, value = word.split("=", 1)
                params[key.lower()] = number(value)
        elif head == ".ends":
            continue
        elif head.startswith("x") and len(words) >= 6:
            settings = {}
            for word in words[6:]:
                if "=" not in word:
                    raise AssertionError(f"unparsed setting {word!r} in: {line}")
                key, value = word.split("=", 1)
                settings[key.lower()] = value
            devices.append({"name": words[0], "nodes": tuple(words[1:5]), "model": words[5], "settings": settings})
        else:
            raise AssertionError(f"unparsed netlist line: {line}")
    if subckt is None:
        raise AssertionError("netlist has no subcircuit")
    return subckt, params, devices


def device_set(text):
    """The subcircuit and the multiset of (drain, gate, source, bulk, model, w, l, nf) of a netlist."""
    subckt, params, devices = read_netlist(text)
    found = Counter()
    for device in devices:
        settings = device["settings"]
        size = tuple(round(evaluate(settings[key], params), 9) for key in ("w", "l"))
        fingers = round(evaluate(settings.get("nf", "1"), params))
        found[device["nodes"] + (device["model"],) + size + (fingers,)] += 1
    return subckt, found


@pytest.fixture(scope="module")
def primitive_netlists(tmp_path_factory):
    build = tmp_path_factory.mktemp("schematics")
    print(f"netlisting every SKY130 primitive schematic into {build}")
    paths = build_schematics("sky130", build, SCHEMATICS)
    return {path.stem: path for path in paths}


def test_every_primitive_has_a_schematic_netlist(primitive_netlists):
    print(f"{len(primitive_netlists)} netlists for {len(CELL_NAMES)} primitives")
    assert sorted(primitive_netlists) == sorted(CELL_NAMES)
    for path in primitive_netlists.values():
        assert path.with_suffix(".sch").is_file()


@pytest.mark.parametrize("name", CELL_NAMES)
def test_schematic_matches_python_netlist(sky130, primitive_netlists, name):
    print(f"comparing the xschem and Python netlists of {name}")
    cell = {cell.name: cell for cell in library(sky130)}[name]
    drawn_subckt, drawn = device_set(primitive_netlists[name].read_text())
    written_subckt, written = device_set(cell.netlist())
    assert drawn_subckt == written_subckt == (name, tuple(cell.ports))
    assert drawn == written
    assert sum(drawn.values()) > 0


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_core_netlist_follows_parameter_file(tmp_path, kit_name):
    print(f"netlisting the {kit_name} core")
    netlist, _ = build_core(kit_name, tmp_path, DESIGNS, SCHEMATICS)
    expected = core_counts(read_design(DESIGNS / f"triplet_{kit_name}.toml"))
    (name, _), params, devices = read_netlist(netlist.read_text())
    assert name == "triplet_core"

    # Count the instances of every device group
    found = Counter()
    for device in devices:
        match = re.fullmatch(r"X(\w+)\[\d+\]", device["name"])
        assert match, f"instance {device['name']} is not part of a counted vector"
        found[match.group(1)] += 1
    assert dict(found) == expected
    print(f"{kit_name} core holds {sum(found.values())} instances in {len(found)} groups")

    # Size every device from the parameter block alone
    for device in devices:
        for key in SIZE_KEYS[kit_name]:
            value = device["settings"].get(key)
            assert value is not None, f"{device['name']} has no {key}"
            assert re.fullmatch(r"\{[^{}]+\}", value), f"{device['name']} is sized by hand: {key}={value}"
            assert evaluate(value, params) > 0


def test_counts_naming_a_missing_instance_are_refused(tmp_path):
    print("netlisting the pair with a count for an instance Q that it lacks")
    kit = schematic_kit("sky130")
    with pytest.raises(SchematicError, match="no instance Q"):
        run_xschem(kit, SCHEMATICS / "sky130" / "pair.sch", {"A": 8, "B": 1, "D": 2, "Q": 1},
                   ".param w=1 l=0.15", tmp_path, "pair.spice")


def test_device_without_count_is_refused(tmp_path):
    print("netlisting a copy of the pair with an extra device E and no count for it")
    text = (SCHEMATICS / "sky130" / "pair.sch").read_text()
    dummy = re.search(r"^C \{sky130_fd_pr/nfet_01v8\.sym\} 400 0 0 0 \{name=D\n.*?spiceprefix=X\}\n",
                      text, re.M | re.S)
    assert dummy, "pair.sch has no dummy D at 400 0"
    extra = dummy.group(0).replace("400 0 0 0 {name=D\n", "600 0 0 0 {name=E\n")
    copy = tmp_path / "pair.sch"
    copy.write_text(text + extra)
    with pytest.raises(SchematicError, match="device E has no finger count"):
        run_xschem(schematic_kit("sky130"), copy, {"A": 8, "B": 1, "D": 2}, ".param w=1 l=0.15",
                   tmp_path / "out", "pair.spice")


def test_schematic_without_devices_keeps_its_ports(tmp_path):
    print("netlisting a copy of guard_ring_nw.sch stripped of its witness device")
    text = (SCHEMATICS / "sky130" / "guard_ring_nw.sch").read_text()
    text = re.sub(r"^C \{sky130_fd_pr/nfet_01v8\.sym\}.*?spiceprefix=X\}\n", "", text, flags=re.M | re.S)
    text = "".join(line for line in text.splitlines(keepends=True) if "name=l_W_" not in line)
    assert "nfet_01v8" not in text
    copy = tmp_path / "guard_ring_nw.sch"
    copy.write_text(text)
    kit = schematic_kit("sky130")
    netlist = run_xschem(kit, copy, {}, "", tmp_path / "out", "guard_ring_nw.spice")
    assert check_netlist(netlist, "guard_ring_nw", {}, kit.device) == {}
    subckt, _, devices = read_netlist(netlist.read_text())
    assert subckt == ("guard_ring_nw", ("D", "G", "S", "VSS", "VDD"))
    assert devices == []


def test_unknown_kit_is_refused(tmp_path):
    print("asking for kit nokit")
    with pytest.raises(SchematicError, match="nokit"):
        schematic_kit("nokit")
    with pytest.raises(SchematicError, match="nokit"):
        build_core("nokit", tmp_path, DESIGNS, SCHEMATICS)
    with pytest.raises(SchematicError, match="nokit"):
        build_schematics("nokit", tmp_path, SCHEMATICS)


def test_primitives_of_sg13g2_are_refused(tmp_path):
    print("asking for the sg13g2 primitive schematics")
    with pytest.raises(KitError, match="sg13g2"):
        build_schematics("sg13g2", tmp_path, SCHEMATICS)


def test_groups_that_do_not_split_the_fingers_are_refused(tmp_path):
    source = DESIGNS / "triplet_sky130.toml"
    design = read_design(source)
    fingers = (design["pairs"]["wu_fingers"], design["pairs"]["ratio"] * design["pairs"]["wu_fingers"])
    size = next(size for size in range(2, 100) if any(count % size for count in fingers))
    print(f"netlisting the sky130 core with outer groups of {size}, against {fingers} fingers")

    # Change the outer group size in a copy of the parameter file
    text, changes = re.subn(r"(^\[groups\]\n(?:[^\[\n]*\n)*?outer = )\d+", rf"\g<1>{size}", source.read_text(),
                            flags=re.M)
    assert changes == 1, "no outer group size in the parameter file"
    designs = tmp_path / "design"
    designs.mkdir()
    (designs / source.name).write_text(text)
    with pytest.raises(SchematicError, match="do not split"):
        build_core("sky130", tmp_path / "build", designs, SCHEMATICS)


@pytest.mark.parametrize("codes, accepted", [
    ("[0.0100, 0.0900, 0.1700, 0.2500, 0.3300, 0.4100, 0.4900, 0.5700]", True),
    ("[0.0100, 0.0900, 0.1700, 0.2600, 0.3300, 0.4100, 0.4900, 0.5700]", False),
    ("[0.5700, 0.4900, 0.4100, 0.3300, 0.2500, 0.1700, 0.0900, 0.0100]", False),
    ("[0.0100, 0.0900, 0.1700, 0.2500, 0.3300, 0.4100, 0.4900]", False),
])
def test_i2_codes_must_be_eight_equal_rising_steps(tmp_path, codes, accepted):
    print(f"reading a parameter file with I2 codes {codes}")
    source = DESIGNS / "triplet_sky130.toml"
    text, changes = re.subn(r"^i2_ma = \[.*\]$", f"i2_ma = {codes}", source.read_text(), flags=re.M)
    assert changes == 1, "no I2 codes in the parameter file"
    changed = tmp_path / source.name
    changed.write_text(text)
    if accepted:
        assert len(read_design(changed)["currents"]["i2_ma"]) == 8
    else:
        with pytest.raises(SchematicError, match="I2 codes"):
            read_design(changed)
