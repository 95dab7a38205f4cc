# Schematic netlist tests

import ast
import math
import operator
import re
import shlex
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from tisane_tiles.kits import get_kit
from tisane_tiles.primitives import library
from tisane_tiles.primitives.schematics import build_schematics
from tisane_tiles.schematic import (SchematicError, build_core, check_netlist, read_design, run_xschem,
                                    schematic_kit)
from tisane_tiles.sizing.kitdata import finger_geometry, pdk_root
from tisane_tiles.variants import ideal_tails, scale_tails

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem"
DESIGNS = ROOT / "design"

# Scale factors of the SPICE number suffixes
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.I)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
FUNCTIONS = {"int": math.trunc}

# Device settings that size a finger group, by kit
SIZE_KEYS = {"sky130": ("w", "l", "nf"), "sg13g2": ("w", "l", "ng")}

CELL_NAMES = [cell.name for cell in library(get_kit("sky130"))]

# Kits of the core and primitive schematics, and the core's ports in order
KIT_NAMES = ("sky130", "sg13g2")
CORE_PORTS = ("INP", "INN", "OUTP", "OUTN", "IB13", "IB2", "VDD", "VSS")

# One um in each kit's netlist units
UNIT = {"sky130": 1.0, "sg13g2": 1e-6}

# Devices that repeat one finger by the kit device's m instead of a multi-finger instance, by kit
REPEATED = {"sky130": set(), "sg13g2": {"MNA", "MNB", "MC1", "MC2", "MC3", "MT1", "MT2", "MT3"}}

# Kit symbol of an NMOS finger, and a parameter block that sizes it, for the garbled schematics
NMOS_SYMBOLS = {"sky130": "sky130_fd_pr/nfet_01v8.sym", "sg13g2": "sg13g2_pr/sg13_lv_nmos.sym"}
PAIR_PARAMS = {"sky130": ".param w=1 l=0.15", "sg13g2": ".param w=1u l=0.13u"}
CASCODE_PARAMS = {"sky130": ".param w=2.5 l=1 wc=2.5 lc=0.25 lr=25.4",
                  "sg13g2": ".param w=1u l=1u wc=2.5u lc=0.25u lr=20u"}

# Kit symbols whose shown value gives the nominal value of the core's resistors and capacitors
VALUE_SYMBOLS = {
    ("sky130", "resistor"): "sky130A/libs.tech/xschem/sky130_fd_pr/res_high_po_0p69.sym",
    ("sky130", "capacitor"): "sky130A/libs.tech/xschem/sky130_fd_pr/cap_mim_m3_1.sym",
    ("sg13g2", "resistor"): "ihp-sg13g2/libs.tech/xschem/sg13g2_pr/rppd.sym",
    ("sg13g2", "capacitor"): "ihp-sg13g2/libs.tech/xschem/sg13g2_pr/cap_cmim.sym",
}


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AssertionError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, params):
    """Value of a plain number, or of an expression ({...} or a kit symbol's) over the .param values."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    elif NUMBER.fullmatch(text):
        return number(text)

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise AssertionError(f"parameter {node.id} of {text} is not set")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and len(node.args) == 1):
            return FUNCTIONS[node.func.id](walk(node.args[0]))
        raise AssertionError(f"cannot evaluate {text}")

    return walk(ast.parse(text, mode="eval").body)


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
        elif head.startswith("x") and any("=" in word for word in words):
            first = next(index for index, word in enumerate(words) if "=" in word)
            if first < 4:
                raise AssertionError(f"instance with too few nodes: {line}")
            settings = {}
            for word in words[first:]:
                if "=" not in word:
                    raise AssertionError(f"unparsed setting {word!r} in: {line}")
                key, value = word.split("=", 1)
                settings[key.lower()] = value
            devices.append({"name": words[0], "nodes": tuple(words[1:first - 1]), "model": words[first - 1],
                            "settings": settings})
        else:
            raise AssertionError(f"unparsed netlist line: {line}")
    if subckt is None:
        raise AssertionError("netlist has no subcircuit")
    return subckt, params, devices


def device_set(text, fingers_key="nf"):
    """The subcircuit and the multiset of (drain, gate, source, bulk, model, w, l, fingers, m, b) of a netlist.

    A missing finger count or m counts as 1, a missing w, l or bend count b as None.
    """
    subckt, params, devices = read_netlist(text)
    found = Counter()
    for device in devices:
        settings = device["settings"]
        size = tuple(round(evaluate(settings[key], params), 9) if key in settings else None for key in ("w", "l"))
        counts = tuple(round(evaluate(settings.get(key, "1"), params)) for key in (fingers_key, "m"))
        bends = round(evaluate(settings["b"], params)) if "b" in settings else None
        found[device["nodes"] + (device["model"],) + size + counts + (bends,)] += 1
    return subckt, found


@pytest.fixture(scope="module")
def primitive_netlists(tmp_path_factory):
    """The netlists of every primitive schematic, by kit and cell."""
    build = tmp_path_factory.mktemp("schematics")
    netlists = {}
    for kit_name in KIT_NAMES:
        print(f"netlisting every {kit_name} primitive schematic into {build}")
        paths = build_schematics(kit_name, build, SCHEMATICS)
        netlists[kit_name] = {path.stem: path for path in paths}
    return netlists


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_every_primitive_has_a_schematic_netlist(request, primitive_netlists, kit_name):
    netlists = primitive_netlists[kit_name]
    names = [cell.name for cell in library(request.getfixturevalue(kit_name))]
    print(f"{len(netlists)} {kit_name} netlists for {len(names)} primitives")
    assert sorted(netlists) == sorted(names) == sorted(CELL_NAMES)
    for path in netlists.values():
        assert path.with_suffix(".sch").is_file()


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("name", CELL_NAMES)
def test_schematic_matches_python_netlist(request, primitive_netlists, kit_name, name):
    print(f"comparing the xschem and Python netlists of {name} on {kit_name}")
    cell = {cell.name: cell for cell in library(request.getfixturevalue(kit_name))}[name]
    fingers_key = SIZE_KEYS[kit_name][2]
    drawn_subckt, drawn = device_set(primitive_netlists[kit_name][name].read_text(), fingers_key)
    written_subckt, written = device_set(cell.netlist(), fingers_key)
    assert drawn_subckt == written_subckt == (name, tuple(cell.ports))
    assert drawn == written
    assert sum(drawn.values()) > 0


def symbol_value(kit_name, part, properties):
    """The nominal value that a kit symbol shows for the given properties, by the symbol's own formula."""
    path = Path(pdk_root()) / VALUE_SYMBOLS[(kit_name, part)]
    text = path.read_text()
    match = re.search(r"tcleval\([RC]=\[ev \\\{(.*?)\\\}\]\)", text) or re.search(r'expr_eng\((.*?)\)\\\\"', text)
    assert match, f"{path} shows no value formula"
    formula = re.sub(r"@(\w+)", lambda name: repr(float(properties[name.group(1)])), match.group(1))
    return evaluate("{" + formula + "}", {})


def expected_transistors(design):
    """Nodes, finger width and length in um, fingers an instance, instance count and junction of each transistor.

    A junction of "single" is an isolated finger's, which only the SG13G2 devices that repeat by m write.
    """
    pairs, tails, groups, dummies = (design[key] for key in ("pairs", "tails", "groups", "dummies"))
    pair = (pairs["finger_w_um"], pairs["l_um"])
    mirror = (tails["finger_w_um"], tails["l_um"])
    cascode13 = (tails["cascode13_w_um"], tails["cascode13_l_um"])
    cascode2 = (tails["cascode2_w_um"], tails["cascode2_l_um"])
    outer, wu, w2 = pairs["ratio"] * pairs["wu_fingers"], pairs["wu_fingers"], pairs["w2_fingers"]
    neutraliser = pairs["neutraliser_fingers"]
    i1, i2, i3 = tails["i1_fingers"], tails["i2_fingers"], tails["i3_fingers"]
    d13, d2 = tails["diode13_fingers"], tails["diode2_fingers"]
    rows = [
        ("M1A", "OUTP", "INP", "S1", pair, outer, groups["outer"], "pair"),
        ("M1B", "OUTN", "INN", "S1", pair, wu, groups["outer"], "pair"),
        ("M2A", "OUTN", "INP", "S2", pair, w2, groups["inner"], "pair"),
        ("M2B", "OUTP", "INN", "S2", pair, w2, groups["inner"], "pair"),
        ("M3A", "OUTP", "INP", "S3", pair, wu, groups["outer"], "pair"),
        ("M3B", "OUTN", "INN", "S3", pair, outer, groups["outer"], "pair"),
        ("MNA", "OUTN", "INP", "OUTN", pair, neutraliser, groups["neutraliser"], "single"),
        ("MNB", "OUTP", "INN", "OUTP", pair, neutraliser, groups["neutraliser"], "single"),
        ("MC1", "S1", "IB13", "T1", cascode13, i1, groups["cascode13"], "cascode"),
        ("MC3", "S3", "IB13", "T3", cascode13, i3, groups["cascode13"], "cascode"),
        ("MC2", "S2", "IB13", "T2", cascode2, i2, groups["cascode2"], "cascode"),
        ("MT1", "T1", "VB13", "VSS", mirror, i1, groups["tail13"], "single"),
        ("MT3", "T3", "VB13", "VSS", mirror, i3, groups["tail13"], "single"),
        ("MT2", "T2", "IB2", "VSS", mirror, i2, groups["tail2"], "single"),
        ("MR13", "VB13", "IB13", "X13", cascode13, d13, 1, None),
        ("MD13", "X13", "VB13", "VSS", mirror, d13, 1, None),
        ("MR2", "IB2", "IB13", "X2", cascode2, d2, 1, None),
        ("MD2", "X2", "IB2", "VSS", mirror, d2, 1, None),
        ("MXO1", "VSS", "VSS", "VSS", pair, dummies["outer"], 1, None),
        ("MXO3", "VSS", "VSS", "VSS", pair, dummies["outer"], 1, None),
        ("MXI", "VSS", "VSS", "VSS", pair, dummies["inner"], 1, None),
        ("MXN", "VSS", "VSS", "VSS", pair, dummies["neutraliser"], 1, None),
        ("MXT13", "VSS", "VSS", "VSS", mirror, dummies["tail13"], 1, None),
        ("MXT2", "VSS", "VSS", "VSS", mirror, dummies["tail2"], 1, None),
    ]
    expected = {}
    for name, drain, gate, source, (w, l), fingers, group, junction in rows:
        assert fingers % group == 0, f"{name}'s {fingers} fingers do not split into groups of {group}"
        repeat = group if name in REPEATED[design["kit"]] else 1
        if design["kit"] == "sky130" and junction == "single":
            junction = None
        expected[name] = {"nodes": (drain, gate, source, "VSS"), "w": w, "l": l, "group": group // repeat,
                          "repeat": repeat, "count": fingers // group, "junction": junction}
    return expected


def junctions(kit_name, design, device, expected, params):
    """The netlist's and the expected ad, as, pd and ps of one instance, in um2 and um."""
    settings, unit = device["settings"], UNIT[kit_name]
    if kit_name == "sky130":
        local = dict(params, w=evaluate(settings["w"], params), nf=evaluate(settings["nf"], params))
        drawn = {key: evaluate(settings[key], local) for key in ("ad", "as", "pd", "ps")}
        share = finger_geometry("sky130", expected["w"], expected["group"], expected["junction"] == "pair")
    else:
        if expected["junction"] is None:
            return None
        drawn = {"ad": evaluate(settings["ad"], params) / unit ** 2, "as": evaluate(settings["as"], params) / unit ** 2,
                 "pd": evaluate(settings["pd"], params) / unit, "ps": evaluate(settings["ps"], params) / unit}
        row = 1 if expected["junction"] == "single" else design["groups"]["row"]
        share = finger_geometry("sg13g2", expected["w"], row, expected["junction"] == "pair")
    return drawn, {key: value * expected["group"] for key, value in share.items()}


@pytest.fixture(scope="module")
def cores(tmp_path_factory):
    """Both cores, netlisted from copies of the parameter files in a design folder of their own."""
    folder = tmp_path_factory.mktemp("cores")
    designs = folder / "design"
    designs.mkdir()
    built = {}
    for kit_name in KIT_NAMES:
        source = Path(shutil.copy(DESIGNS / f"triplet_{kit_name}.toml", designs))
        print(f"netlisting the {kit_name} core from a copy of {source.name}")
        netlist, _ = build_core(kit_name, folder / "build", designs, SCHEMATICS)
        built[kit_name] = (read_design(source), netlist)
    return built


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_core_netlist_follows_parameter_file(cores, kit_name):
    design, netlist = cores[kit_name]
    kit, unit = schematic_kit(kit_name), UNIT[kit_name]
    subckt, params, devices = read_netlist(netlist.read_text())
    assert subckt == ("triplet_core", CORE_PORTS)
    expected = expected_transistors(design)

    # Count the instances of every transistor and check its nodes
    found, singles = Counter(), {}
    for device in devices:
        assert "VDD" not in device["nodes"], f"{device['name']} is on VDD"
        match = re.fullmatch(r"X(\w+)\[\d+\]", device["name"])
        if not match:
            singles[device["name"]] = device
            continue
        name = match.group(1)
        assert name in expected, f"instance {device['name']} is not a device of the core"
        assert device["nodes"] == expected[name]["nodes"], f"{device['name']} sits on {device['nodes']}"
        assert device["model"] == kit.device
        found[name] += 1
    assert dict(found) == {name: item["count"] for name, item in expected.items() if item["count"]}
    print(f"{kit_name} core holds {sum(found.values())} transistor instances in {len(found)} groups "
          f"and {len(singles)} single instances")

    # Size every transistor from the parameter block alone
    fingers_key = SIZE_KEYS[kit_name][2]
    for device in devices:
        match = re.fullmatch(r"X(\w+)\[\d+\]", device["name"])
        if not match:
            continue
        item, settings = expected[match.group(1)], device["settings"]
        for key in ("w", "l"):
            assert re.fullmatch(r"\{[^{}]+\}", settings[key]), f"{device['name']} is sized by hand: {settings[key]}"
        assert evaluate(settings[fingers_key], params) == item["group"]
        assert evaluate(settings.get("m", "1"), params) == item["repeat"], f"{device['name']} carries m={settings.get('m')}"
        assert evaluate(settings["w"], params) == pytest.approx(item["w"] * item["group"] * unit, rel=1e-9)
        assert evaluate(settings["l"], params) == pytest.approx(item["l"] * unit, rel=1e-9)

        # Put the drains of the pair devices at the row ends, the other way round for the cascodes
        found_junctions = junctions(kit_name, design, device, item, params)
        if found_junctions is None:
            assert "as" not in settings and "ad" not in settings, f"{device['name']} has its own diffusions"
            continue
        drawn, wanted = found_junctions
        for key in ("ad", "as", "pd", "ps"):
            assert drawn[key] == pytest.approx(wanted[key], rel=1e-9), f"{device['name']} {key}"

    # Check the bias resistor, from the IB13 pin to VB13, body on VSS; the IB2 branch has none
    tails = design["tails"]
    assert sorted(singles) == ["XCX1", "XCX3", "XRB13"]
    resistor = singles["XRB13"]
    settings = resistor["settings"]
    assert resistor["model"] == kit.resistor
    assert sorted(resistor["nodes"][:2]) == ["IB13", "VB13"]
    assert resistor["nodes"][2:] == ("VSS",)
    assert re.fullmatch(r"\{[^{}]+\}", settings["l"]), "XRB13 is sized by hand"
    length = evaluate(settings["l"], params)
    assert length == pytest.approx(tails["bias13_l_um"] * unit, rel=1e-9)
    if kit_name == "sg13g2":
        width = evaluate(settings["w"], params)
        assert width == pytest.approx(tails["bias_w_um"] * unit, rel=1e-9)
        assert settings["b"] == "0"

    # Check the input capacitors: on SKY130 the top plate on the source node and the metal 3 bottom plate on the
    # input, as the layout draws them; on SG13G2, not laid out yet, the first terminal on the input
    cx = design["cx"]
    for index, plus in (("1", "INP"), ("3", "INN")):
        capacitor = singles[f"XCX{index}"]
        settings = capacitor["settings"]
        assert capacitor["model"] == kit.capacitor
        wanted = (f"S{index}", plus) if kit_name == "sky130" else (plus, f"S{index}")
        assert capacitor["nodes"] == wanted
        sides = [evaluate(settings[key], params) for key in ("w", "l")]
        assert sides == [pytest.approx(cx["w_um"] * unit, rel=1e-9), pytest.approx(cx["l_um"] * unit, rel=1e-9)]
        if kit_name == "sky130":
            properties = {"W": sides[0], "L": sides[1], "MF": 1}
        else:
            properties = {"w": sides[0], "l": sides[1], "m": 1}
        value = symbol_value(kit_name, "capacitor", properties)
        print(f"{kit_name} CX{index}: {value * 1e12:.3f} pF against {cx['pf']}")
        assert value == pytest.approx(cx["pf"] * 1e-12, rel=0.03)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_bias_resistors_match_the_symbol_formula(cores, kit_name):
    design, netlist = cores[kit_name]
    unit = UNIT[kit_name]
    _, params, devices = read_netlist(netlist.read_text())
    singles = {device["name"]: device for device in devices if not re.fullmatch(r"X\w+\[\d+\]", device["name"])}
    tails = design["tails"]

    # Allow 3 %, because the parameter file rounds the value that the sizing chose
    for branch in ("13",):
        settings = singles[f"XRB{branch}"]["settings"]
        length = evaluate(settings["l"], params)
        if kit_name == "sky130":
            properties = {"L": length, "mult": 1}
        else:
            properties = {"w": evaluate(settings["w"], params), "l": length, "b": 0, "m": 1}
        value = symbol_value(kit_name, "resistor", properties)
        print(f"{kit_name} RB{branch}: {value / 1e3:.3f} kohm against {tails[f'bias{branch}_kohm']}", flush=True)
        assert value == pytest.approx(tails[f"bias{branch}_kohm"] * 1e3, rel=0.03)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_variants_change_only_the_tails(cores, kit_name):
    design, netlist = cores[kit_name]
    text = netlist.read_text()
    _, params, _ = read_netlist(text)

    # Keep the pairs, neutralisers, their dummies and the input capacitors under ideal tails, end the IB13 pin
    # in a resistor and the IB2 pin in the 0 V source whose current sets the I2 sink
    print(f"putting ideal tails into the {kit_name} core")
    changed = ideal_tails(design)(text)
    assert len(re.findall(r"^IT[13] S[13] VSS ", changed, re.M)) == 2
    assert re.findall(r"^FT2 S2 VSS VT2 \S+$", changed, re.M) and re.findall(r"^VT2 IB2 VSS 0$", changed, re.M)
    assert re.findall(r"^RT\w+ (IB\w+) VSS 10k$", changed, re.M) == ["IB13"]
    _, _, kept = read_netlist(re.sub(r"^(IT[13]|FT2|VT2|RT13) .*\n", "", changed, flags=re.M))
    bases = {re.sub(r"\[\d+\]$", "", device["name"]) for device in kept}
    assert bases == {"XM1A", "XM1B", "XM2A", "XM2B", "XM3A", "XM3B", "XMNA", "XMNB",
                     "XMXO1", "XMXO3", "XMXI", "XMXN", "XCX1", "XCX3"}

    # Scale the mirrors' lt and wt, and nothing else
    print(f"halving the {kit_name} mirrors")
    _, scaled, _ = read_netlist(scale_tails(0.5)(text))
    assert set(scaled) == set(params)
    for name, value in params.items():
        assert scaled[name] == pytest.approx(value * (0.5 if name in ("lt", "wt") else 1.0), rel=1e-9), name


def test_rows_without_dummies_leave_them_out(tmp_path):
    source = DESIGNS / "triplet_sky130.toml"
    text = source.read_text()
    table = re.search(r"^\[dummies\]\n(?:(?!\[).*\n?)*", text, re.M)
    assert table, "no [dummies] table in the parameter file"
    emptied = re.sub(r"^(\w+) = \d+$", r"\g<1> = 0", table.group(0), flags=re.M)
    designs = tmp_path / "design"
    designs.mkdir()
    (designs / source.name).write_text(text[:table.start()] + emptied + text[table.end():])
    print("netlisting the sky130 core with no dummies")
    netlist, _ = build_core("sky130", tmp_path / "build", designs, SCHEMATICS)
    _, _, devices = read_netlist(netlist.read_text())
    assert devices and not [device["name"] for device in devices if device["name"].startswith("XMX")]


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_inner_uncrossed_fault_swaps_the_inner_drains(tmp_path, kit_name):
    patch = ROOT / "tests" / "faults" / f"inner_uncrossed_{kit_name}.patch"
    copy = tmp_path / "copy"
    shutil.copytree(SCHEMATICS, copy / "xschem")
    # Copy the core generator too, which the SKY130 patch also turns
    shutil.copytree(ROOT / "src" / "tisane_tiles" / "core", copy / "src" / "tisane_tiles" / "core")
    print(f"applying {patch.name} to a copy of the schematics and the core generator")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist, _ = build_core(kit_name, tmp_path / "build", DESIGNS, copy / "xschem")
    _, _, devices = read_netlist(netlist.read_text())
    drains = {re.sub(r"\[\d+\]$", "", device["name"]): device["nodes"][0] for device in devices
              if re.match(r"XM2[AB]\[", device["name"])}
    assert drains == {"XM2A": "OUTP", "XM2B": "OUTN"}


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_counts_naming_a_missing_instance_are_refused(tmp_path, kit_name):
    print(f"netlisting the {kit_name} pair with a count for an instance Q that it lacks")
    kit = schematic_kit(kit_name)
    with pytest.raises(SchematicError, match="no instance Q"):
        run_xschem(kit, SCHEMATICS / kit_name / "pair.sch", {"A": 8, "B": 1, "D": 2, "Q": 1},
                   PAIR_PARAMS[kit_name], tmp_path, "pair.spice")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_device_without_count_is_refused(tmp_path, kit_name):
    print(f"netlisting a copy of the {kit_name} pair with an extra device E and no count for it")
    text = (SCHEMATICS / kit_name / "pair.sch").read_text()
    symbol = re.escape(NMOS_SYMBOLS[kit_name])
    dummy = re.search(rf"^C \{{{symbol}\}} 400 0 0 0 \{{name=D\n.*?spiceprefix=X\}}\n", text, re.M | re.S)
    assert dummy, "pair.sch has no dummy D at 400 0"
    extra = dummy.group(0).replace("400 0 0 0 {name=D\n", "600 0 0 0 {name=E\n")
    copy = tmp_path / "pair.sch"
    copy.write_text(text + extra)
    with pytest.raises(SchematicError, match="device E has no finger count"):
        run_xschem(schematic_kit(kit_name), copy, {"A": 8, "B": 1, "D": 2}, PAIR_PARAMS[kit_name],
                   tmp_path / "out", "pair.spice")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_device_whose_count_is_left_out_is_refused(tmp_path, kit_name):
    print(f"netlisting the {kit_name} pair without the count of its dummies D")
    with pytest.raises(SchematicError, match="device D has no finger count"):
        run_xschem(schematic_kit(kit_name), SCHEMATICS / kit_name / "pair.sch", {"A": 8, "B": 1},
                   PAIR_PARAMS[kit_name], tmp_path, "pair.spice")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_extra_resistor_is_refused(tmp_path, kit_name):
    print(f"netlisting a copy of the {kit_name} cascode_n with a second bias resistor RC")
    text = (SCHEMATICS / kit_name / "cascode_n.sch").read_text()
    resistor = re.search(r"^C \{\w+/\w+\.sym\} -200 0 0 0 \{name=RB\n.*?m(?:ult)?=1\}\n", text, re.M | re.S)
    assert resistor, "cascode_n.sch has no resistor RB at -200 0"
    extra = resistor.group(0).replace("-200 0 0 0 {name=RB\n", "-400 0 0 0 {name=RC\n")
    copy = tmp_path / "cascode_n.sch"
    copy.write_text(text + extra)

    # Netlist it, which xschem allows, and refuse the netlist
    kit = schematic_kit(kit_name)
    counts = {"MR": 2, "MO": 2, "MD": 2, "CR": 2, "CO": 2, "CD": 2}
    netlist = run_xschem(kit, copy, counts, CASCODE_PARAMS[kit_name], tmp_path / "out", "cascode_n.spice")
    with pytest.raises(SchematicError, match="no parameter asks for: XRC "):
        check_netlist(netlist, "cascode_n", counts, kit.device, {"RB": kit.resistor})


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_schematic_without_devices_keeps_its_ports(tmp_path, kit_name):
    print(f"netlisting a copy of the {kit_name} guard_ring_nw.sch stripped of its witness device")
    text = (SCHEMATICS / kit_name / "guard_ring_nw.sch").read_text()
    symbol = NMOS_SYMBOLS[kit_name]
    text = re.sub(rf"^C \{{{re.escape(symbol)}\}}.*?spiceprefix=X\}}\n", "", text, flags=re.M | re.S)
    text = "".join(line for line in text.splitlines(keepends=True) if "name=l_W_" not in line)
    assert symbol not in text
    copy = tmp_path / "guard_ring_nw.sch"
    copy.write_text(text)
    kit = schematic_kit(kit_name)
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
