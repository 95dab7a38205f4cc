# RC sign-off configuration tests

import re
import tomllib
from pathlib import Path

import pytest

from tisane_tiles.rcsignoff import RcError, bench_rows, full_rc_config

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "triplet_sky130.limits.toml"
CONFIG = ROOT / "signoff" / "triplet_sky130.toml"


def test_committed_rc_limits_are_the_locked_dc_rows():
    print("writing the dc rows of the locked SKY130 table again and comparing them with the committed file")
    fresh = bench_rows(LOCKED.read_text(), "dc", "sky130")
    assert (ROOT / "signoff" / "triplet_sky130_rc.limits.toml").read_text() == fresh
    locked, rc = tomllib.loads(LOCKED.read_text()), tomllib.loads(fresh)
    dc_rows = [row for row in locked["spec"] if row["figure"].startswith("dc.")]
    print(f"{len(dc_rows)} dc rows: {', '.join(row['name'] for row in dc_rows)}")
    assert rc["spec"] == dc_rows
    assert rc["corner"] == locked["corner"]
    assert (rc["kind"], rc["kit"]) == (locked["kind"], locked["kit"])


def test_rc_configuration_names_the_layout_with_rc_and_the_dc_bench_alone():
    print("reading the CI RC configuration")
    config = tomllib.loads((ROOT / "signoff" / "triplet_sky130_rc.toml").read_text())
    main = tomllib.loads(CONFIG.read_text())
    assert config["cell"][0]["parasitics"] == "rc" and main["cell"][0]["parasitics"] == "c"
    assert config["cell"][0]["layout"] == main["cell"][0]["layout"]
    assert [bench["name"] for bench in config["bench"]] == ["dc"]
    assert config["bench"][0] == [bench for bench in main["bench"] if bench["name"] == "dc"][0]


@pytest.mark.parametrize("damage, message", [
    ("no_corner", "no corner"),
    ("no_dc", "no row of the dc bench"),
    ("other_block", "neither a corner nor a row"),
    ("no_kind", "kind"),
    ("empty", "no \\[\\[corner\\]\\]"),
])
def test_garbled_table_is_refused(damage, message):
    print(f"making the dc limits from a table with {damage}")
    text = LOCKED.read_text()
    if damage == "no_corner":
        text = re.sub(r"(?ms)^\[\[corner\]\].*?(?=^#|^\[\[spec)", "", text)
    elif damage == "no_dc":
        text = text.replace('figure = "dc.', 'figure = "dq.')
    elif damage == "other_block":
        text += "\n[[bench]]\nname = \"x\"\n"
    elif damage == "no_kind":
        text = text.replace('kind = "analog"', 'kind = "cells"')
    elif damage == "empty":
        text = 'kind = "analog"\n'
    with pytest.raises(RcError, match=message):
        bench_rows(text, "dc", "sky130")


def test_full_rc_configuration_keeps_every_row_and_drops_the_faults():
    print("turning the SKY130 core configuration into its RC form")
    text = full_rc_config(CONFIG.read_text(), "triplet_sky130-rc")
    config = tomllib.loads(text)
    main = tomllib.loads(CONFIG.read_text())
    assert config["name"] == "triplet_sky130-rc"
    assert config["cell"][0]["parasitics"] == "rc"
    assert "fault" in main and "fault" not in config
    assert config["bench"] == main["bench"] and config["include"] == main["include"]
    assert config["spice"]["options"] == "abstol=1e-10" and config["spice"]["include"] == main["spice"]["include"]
    assert config["patience"] == 3 and "patience" not in main


@pytest.mark.parametrize("damage, message", [("no_parasitics", 'parasitics = "c"'), ("no_include", "includes no limits"),
                                             ("no_spice", r"no one \[spice\]"), ("own_options", "options or patience")])
def test_configuration_without_c_or_limits_is_refused(damage, message):
    print(f"turning a configuration with {damage} into its RC form")
    text = CONFIG.read_text()
    if damage == "no_parasitics":
        text = text.replace('parasitics = "c"\n', "")
    elif damage == "no_spice":
        text = text.replace("[spice]\n", "")
    elif damage == "own_options":
        text = text.replace("[spice]\n", '[spice]\noptions = "reltol=1e-4"\n')
    else:
        text = re.sub(r"(?m)^include = .*\n", "", text)
    with pytest.raises(RcError, match=message):
        full_rc_config(text, "x")
