# Parameter file checks of the core schematic

import math
import re
import tomllib
from pathlib import Path

import pytest

from tisane_tiles.layout.rows import common_centroid_counts
from tisane_tiles.schematic import SchematicError, read_design

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "design"
KIT_NAMES = ("sky130", "sg13g2")

# Keys that the core schematic needs beyond the sizing study's, on both kits
NEW_KEYS = [
    ("tails", "cascode13_w_um"), ("tails", "cascode13_l_um"), ("tails", "cascode2_w_um"), ("tails", "cascode2_l_um"),
    ("tails", "bias_w_um"), ("tails", "bias13_l_um"), ("tails", "bias13_kohm"),
    ("cx", "w_um"), ("cx", "l_um"), ("cx", "pf"),
    ("groups", "cascode13"), ("groups", "cascode2"),
    ("dummies", "outer"), ("dummies", "inner"), ("dummies", "neutraliser"), ("dummies", "tail13"),
    ("dummies", "tail2"),
]

# Garbled values of either kit and the words of their refusal; a group one larger than its fingers never
# splits them, and a value that is a function takes the kit's [tails] table
GARBLED = [
    ("tails", "cascode13_w_um", '"wide"', "not a positive number"),
    ("tails", "cascode2_l_um", "0", "not a positive number"),
    ("tails", "bias13_kohm", "-12.0", "not a positive number"),
    ("tails", "bias13_l_um", "true", "not a positive number"),
    ("tails", "bias13_kohm", "nan", "not a positive number"),
    ("cx", "pf", "inf", "not a positive number"),
    ("cx", "w_um", "[35.0]", "not a positive number"),
    ("groups", "cascode13", "2.5", "not a whole number"),
    ("groups", "cascode2", "0", "below 1"),
    ("groups", "cascode13", lambda tails: tails["i1_fingers"] + 1, "do not split"),
    ("groups", "cascode2", lambda tails: tails["i2_fingers"] + 1, "do not split"),
    ("groups", "diode", "2", "one finger an instance"),
    ("dummies", "outer", "3", "odd count"),
    ("dummies", "tail2", "-2", "below 0"),
    ("dummies", "inner", "2.0", "not a whole number"),
    ("dummies", "neutraliser", '"two"', "not a whole number"),
]

# Values just inside each bound, which must pass on either kit
INSIDE = [
    ("tails", "cascode13_w_um", "0.001"),
    ("cx", "pf", "1e-6"),
    ("groups", "cascode13", "1"),
    ("groups", "cascode13", lambda tails: math.gcd(tails["i1_fingers"], tails["i3_fingers"])),
    ("groups", "cascode2", lambda tails: tails["i2_fingers"]),
    ("dummies", "outer", "0"),
    ("dummies", "tail13", "2"),
]


def edit(text, table, key, value):
    """The text of a parameter file with one key of one table set to a value, or dropped for None."""
    section = re.search(rf"^\[{table}\]\n(?:(?!\[).*\n?)*", text, re.M)
    assert section, f"the parameter file has no [{table}] table"
    line = "" if value is None else f"{key} = {value}\n"
    body, changes = re.subn(rf"^{key} = .*(?:\n|$)", lambda _: line, section.group(0), flags=re.M)
    assert changes == 1, f"the parameter file has no {table}.{key}"
    return text[:section.start()] + body + text[section.end():]


def fill(value, kit_name):
    """A value as TOML text, taken from the kit's [tails] table where it is a function."""
    if not callable(value):
        return value
    return str(value(tomllib.loads((DESIGNS / f"triplet_{kit_name}.toml").read_text())["tails"]))


def read_changed(tmp_path, kit_name, table, key, value):
    """Read a copy of the kit's parameter file with one key changed."""
    source = DESIGNS / f"triplet_{kit_name}.toml"
    changed = tmp_path / source.name
    changed.write_text(edit(source.read_text(), table, key, value))
    return read_design(changed)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_parameter_file_passes_as_written(kit_name):
    print(f"reading the {kit_name} parameter file")
    values = read_design(DESIGNS / f"triplet_{kit_name}.toml")
    assert all(key in values[table] for table, key in NEW_KEYS)


@pytest.mark.parametrize("kit_name, table, key",
                         [(kit_name, table, key) for kit_name in KIT_NAMES for table, key in NEW_KEYS]
                         + [("sg13g2", "groups", "row")])
def test_missing_key_is_refused(tmp_path, kit_name, table, key):
    print(f"reading the {kit_name} parameter file without {table}.{key}")
    with pytest.raises(SchematicError, match=rf"has no {table}\.{key}$"):
        read_changed(tmp_path, kit_name, table, key, None)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("table, key, value, refusal", GARBLED)
def test_garbled_value_is_refused(tmp_path, kit_name, table, key, value, refusal):
    value = fill(value, kit_name)
    print(f"reading the {kit_name} parameter file with {table}.{key} = {value}")
    with pytest.raises(SchematicError, match=refusal) as caught:
        read_changed(tmp_path, kit_name, table, key, value)
    assert f"{table}.{key}" in str(caught.value)


@pytest.mark.parametrize("value, refusal", [("7", "odd row"), ("0", "below 2"), ("2.0", "not a whole number")])
def test_odd_or_garbled_row_is_refused(tmp_path, value, refusal):
    print(f"reading the sg13g2 parameter file with groups.row = {value}")
    with pytest.raises(SchematicError, match=refusal) as caught:
        read_changed(tmp_path, "sg13g2", "groups", "row", value)
    assert "groups.row" in str(caught.value)


def test_sky130_resistor_keeps_its_width(tmp_path):
    print("reading the sky130 parameter file with a bias resistor 0.5 um wide")
    with pytest.raises(SchematicError, match="tails.bias_w_um = 0.5"):
        read_changed(tmp_path, "sky130", "tails", "bias_w_um", "0.5")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("table, key, value", INSIDE)
def test_value_inside_its_bound_passes(tmp_path, kit_name, table, key, value):
    value = fill(value, kit_name)
    print(f"reading the {kit_name} parameter file with {table}.{key} = {value}")
    values = read_changed(tmp_path, kit_name, table, key, value)
    assert values[table][key] == tomllib.loads(f"x = {value}")["x"]


def test_shortest_row_passes(tmp_path):
    print("reading the sg13g2 parameter file with groups.row = 2")
    assert read_changed(tmp_path, "sg13g2", "groups", "row", "2")["groups"]["row"] == 2


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_pair_arrays_admit_an_exact_centroid(kit_name):
    pairs = tomllib.loads((DESIGNS / f"triplet_{kit_name}.toml").read_text())["pairs"]
    sets = {"pair 1": {"M1A": pairs["ratio"] * pairs["wu_fingers"], "M1B": pairs["wu_fingers"]},
            "pair 3": {"M3A": pairs["wu_fingers"], "M3B": pairs["ratio"] * pairs["wu_fingers"]},
            "inner pair": {"M2A": pairs["w2_fingers"], "M2B": pairs["w2_fingers"]},
            "neutralisers": {"MNA": pairs["neutraliser_fingers"], "MNB": pairs["neutraliser_fingers"]}}
    for name, counts in sets.items():
        print(f"{kit_name} {name} fingers {counts}")
        common_centroid_counts(counts)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_tail13_array_admits_an_exact_centroid(kit_name):
    tails = tomllib.loads((DESIGNS / f"triplet_{kit_name}.toml").read_text())["tails"]
    counts = {"I1": tails["i1_fingers"], "I3": tails["i3_fingers"], "IB13": tails["diode13_fingers"]}
    print(f"{kit_name} I1, I3 and IB13 fingers {counts}")
    common_centroid_counts(counts)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_tail2_array_admits_an_exact_centroid(kit_name):
    tails = tomllib.loads((DESIGNS / f"triplet_{kit_name}.toml").read_text())["tails"]
    counts = {"I2": tails["i2_fingers"], "IB2": tails["diode2_fingers"]}
    print(f"{kit_name} I2 and IB2 fingers {counts}")
    common_centroid_counts(counts)
