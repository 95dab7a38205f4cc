# KLayout LVS deck runner tests

import shutil

import klayout.db as db
import pytest

from tisane_tiles import klayout_lvs
from tisane_tiles.klayout_lvs import LvsError, cdl, judge, judge_xref, run_deck, verdict
from tisane_tiles.primitives import MimCap, RatioedPair


class ShortPair(RatioedPair):
    """A pair whose netlist lacks one finger of the wide device, so LVS must fail."""

    def netlist(self):
        lines = super().netlist().splitlines()
        return "\n".join(line for line in lines if not line.startswith("XA1 ")) + "\n"


@pytest.fixture(scope="module")
def built_pair(sg13g2, tmp_path_factory):
    build = tmp_path_factory.mktemp("klayout_lvs")
    pair = RatioedPair(sg13g2, 8, "small")
    print(f"drawing {pair.name} on SG13G2 into {build}")
    pair.build(build / "sg13g2")
    return build, pair


@pytest.fixture(scope="module")
def passed_run(sg13g2, built_pair):
    build, pair = built_pair
    print(f"running the kit's LVS deck on {pair.name}")
    run = run_deck(sg13g2, pair, build)
    return run, judge(pair, run)


def test_cdl_writes_element_lines(sg13g2):
    print("turning kit-device calls into M, R and C lines")
    netlist = ("* a comment\n.subckt demo A B VSS\nXM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
               "XRB A B VSS rppd w=0.5u l=20u b=0\nXC1 A B cap_cmim w=5u l=5u\n.ends\n")
    lines = cdl(netlist, sg13g2.cdl_elements).splitlines()
    assert lines[:2] == ["* a comment", ".subckt demo A B VSS"]
    assert lines[2] == "MM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u"
    assert lines[3] == "RRB A B VSS rppd w=0.5u l=20u b=0"
    assert lines[4] == "CC1 A B cap_cmim w=5u l=5u"
    assert lines[5] == ".ends"


@pytest.mark.parametrize("line", ["XU1 A B own_cell", "XU1 A B", "X"])
def test_cdl_refuses_a_call_that_the_deck_cannot_read(sg13g2, line):
    print(f"refusing {line!r}")
    with pytest.raises(LvsError, match="calls no kit device"):
        cdl(f".subckt demo A B\n{line}\n.ends\n", sg13g2.cdl_elements)


def test_clean_pair_passes_with_its_hand_counted_nets(passed_run):
    run, (ok, line) = passed_run
    print(line)

    # Hand count: GA, GB, DA, DB, S and VSS; the eight A fingers, the B finger and the two dummies in parallel
    assert ok
    assert line == "klayout-lvs: pair_r8_small PASS (3 devices and 6 nets matched)"


def test_short_schematic_fails(sg13g2, built_pair, tmp_path):
    build, pair = built_pair
    gds = tmp_path / "sg13g2" / "gds" / f"{pair.name}.gds"
    gds.parent.mkdir(parents=True)
    shutil.copyfile(build / "sg13g2" / "gds" / f"{pair.name}.gds", gds)
    build = tmp_path
    short = ShortPair(sg13g2, 8, "small")
    print(f"running the deck on {short.name} against a schematic with seven A fingers")
    ok, line = judge(short, run_deck(sg13g2, short, build))
    print(line)
    assert not ok and "netlists differ" in line


def test_missing_gds_fails(sg13g2, tmp_path):
    print("running the deck on a cell that was never built")
    cell = MimCap(sg13g2, "small")
    ok, line = judge(cell, run_deck(sg13g2, cell, tmp_path))
    print(line)
    assert not ok and "no GDS" in line


def test_missing_and_garbled_database_fail(passed_run, tmp_path):
    (work, _, _), _ = passed_run
    log_text = (work / "pair_r8_small.log").read_text()
    print("judging a run without its database")
    with pytest.raises(LvsError, match="wrote no"):
        verdict(tmp_path / "pair_r8_small.lvsdb", log_text, "pair_r8_small")

    print("judging a garbled database")
    garbled = tmp_path / "pair_r8_small.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nnot a database (\n")
    with pytest.raises(LvsError, match="cannot be read|holds"):
        verdict(garbled, log_text, "pair_r8_small")

    print("judging a database for another cell name")
    with pytest.raises(LvsError, match="0 layout circuits named pair_r1_small"):
        verdict(work / "pair_r8_small.lvsdb", log_text, "pair_r1_small")


def test_log_that_does_not_say_match_fails(passed_run):
    (work, _, _), _ = passed_run
    print("judging a matched database whose log lacks the deck's verdict, or says the opposite")
    with pytest.raises(LvsError, match="log does not say"):
        verdict(work / "pair_r8_small.lvsdb", "", "pair_r8_small")
    with pytest.raises(LvsError, match="log does not say"):
        verdict(work / "pair_r8_small.lvsdb", "Congratulations! Netlists match.\nERROR : Netlists don't match",
                "pair_r8_small")


def bridge(branches):
    """A netlist of one circuit QUAD with pins A and B and a resistor on each (net, net, ohms) branch."""
    netlist = db.Netlist()
    resistor = db.DeviceClassResistor()
    resistor.name = "RES"
    netlist.add(resistor)
    circuit = db.Circuit()
    circuit.name = "QUAD"
    netlist.add(circuit)
    nets = {}
    for name in ("A", "B"):
        nets[name] = circuit.create_net(name)
        circuit.connect_pin(circuit.create_pin(name), nets[name])
    for number, (first, second, ohms) in enumerate(branches, start=1):
        device = circuit.create_device(resistor, f"R{number}")
        device.set_parameter("R", ohms)
        for terminal, name in (("A", first), ("B", second)):
            if name not in nets:
                nets[name] = circuit.create_net(name)
            device.connect_terminal(terminal, nets[name])
    return netlist


def compared(layout_ohms, schematic_ohms):
    """Compare two four-resistor bridges from A to B, over inner nets N1 and N2 in the layout and X and Y in the
    schematic, and return the cross-reference and the two netlists."""
    layout = bridge(zip(("A", "N1", "A", "N2"), ("N1", "B", "N2", "B"), layout_ohms))
    schematic = bridge(zip(("A", "X", "A", "Y"), ("X", "B", "Y", "B"), schematic_ohms))
    xref = db.NetlistCrossReference()
    db.NetlistComparer().compare(layout, schematic, xref)

    # Hand the netlists back as well, because the cross-reference refuses to be read once they are freed
    return xref, layout, schematic


def net_statuses(xref):
    pair = next(iter(xref.each_circuit_pair()))
    return {net.first().name: str(net.status()) for net in xref.each_net_pair(pair)}


MATCHED_LOG = "Congratulations! Netlists match.\n"


def test_bridge_of_unequal_resistors_passes():
    print("comparing a bridge of 1, 2, 3 and 4 kohm with itself")
    xref, *netlists = compared((1e3, 2e3, 3e3, 4e3), (1e3, 2e3, 3e3, 4e3))
    assert net_statuses(xref) == {"A": "Match", "B": "Match", "N1": "Match", "N2": "Match"}
    assert judge_xref(xref, MATCHED_LOG, "QUAD") == "4 devices and 4 nets matched"


def test_bridge_with_a_swapped_pair_fails():
    print("comparing a bridge whose 2 and 4 kohm resistors are swapped in the layout")
    xref, *netlists = compared((1e3, 4e3, 3e3, 2e3), (1e3, 2e3, 3e3, 4e3))
    with pytest.raises(LvsError, match="netlists differ: 2 nets, 0 devices and 0 pins unmatched"):
        judge_xref(xref, MATCHED_LOG, "QUAD")


def test_symmetric_nets_matched_with_a_warning_fail():
    print("comparing a bridge of four equal 1 kohm resistors, whose inner nets KLayout cannot tell apart")
    xref, *netlists = compared((1e3,) * 4, (1e3,) * 4)
    statuses = net_statuses(xref)
    print(f"  net statuses {statuses}")
    assert statuses == {"A": "Match", "B": "Match", "N1": "MatchWithWarning", "N2": "MatchWithWarning"}
    with pytest.raises(LvsError, match="match only ambiguously: 2 nets, 0 devices and 0 pins matched with a warning"):
        judge_xref(xref, MATCHED_LOG, "QUAD")


def test_failed_exit_after_a_match_fails(built_pair, passed_run):
    _, pair = built_pair
    (work, _, said), _ = passed_run
    print("judging a matched run whose deck exited with 1")
    ok, line = judge(pair, (work, 1, said))
    print(line)
    assert not ok and "exited with 1 after a match" in line


def test_deck_that_cannot_start_fails(sg13g2, built_pair, monkeypatch, tmp_path):
    _, pair = built_pair
    build = tmp_path
    gds = build / "sg13g2" / "gds" / f"{pair.name}.gds"
    gds.parent.mkdir(parents=True)
    shutil.copyfile(built_pair[0] / "sg13g2" / "gds" / f"{pair.name}.gds", gds)
    print("running a deck that is not there")
    monkeypatch.setattr(sg13g2, "lvs_deck", build / "absent_run_lvs.py")
    ok, line = judge(pair, run_deck(sg13g2, pair, build))
    print(line)
    assert not ok and "exited with" in line


def test_command_exits_0_on_a_passing_cell_and_1_on_a_failing_one(built_pair, tmp_path, capsys):
    _, pair = built_pair
    gds = tmp_path / "sg13g2" / "gds" / f"{pair.name}.gds"
    gds.parent.mkdir(parents=True)
    shutil.copyfile(built_pair[0] / "sg13g2" / "gds" / f"{pair.name}.gds", gds)
    print(f"calling klayout-lvs on {pair.name}, which is built")
    assert klayout_lvs.main(["--kit", "sg13g2", "--build", str(tmp_path), "--cells", pair.name]) == 0
    out = capsys.readouterr().out
    assert "klayout-lvs: pair_r8_small PASS (3 devices and 6 nets matched)" in out
    assert out.splitlines()[-1] == "klayout-lvs: sg13g2 1 cells, 1 passed, 0 failed: PASS"

    print(f"calling klayout-lvs on {pair.name} and mim_small, which has no GDS")
    assert klayout_lvs.main(["--kit", "sg13g2", "--build", str(tmp_path), "--jobs", "2",
                             "--cells", pair.name, "mim_small"]) == 1
    out = capsys.readouterr().out
    assert "klayout-lvs: pair_r8_small PASS" in out and "klayout-lvs: mim_small FAIL (no GDS at" in out
    assert out.splitlines()[-1] == "klayout-lvs: sg13g2 2 cells, 1 passed, 1 failed: FAIL"

    print("calling klayout-lvs on mim_small alone")
    assert klayout_lvs.main(["--kit", "sg13g2", "--build", str(tmp_path), "--cells", "mim_small"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "klayout-lvs: sg13g2 1 cells, 0 passed, 1 failed: FAIL"


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "nokit"),
    (["--kit", "sky130"], "no KLayout LVS deck"),
    (["--kit", "sg13g2", "--jobs", "0"], "under 1"),
    (["--kit", "sg13g2", "--cells", "pair_r8_huge"], "pair_r8_huge"),
])
def test_bad_requests_are_refused(tmp_path, capsys, arguments, message):
    print(f"calling klayout-lvs {' '.join(arguments)}")
    assert klayout_lvs.main([*arguments, "--build", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


def test_klayout_is_installed():
    assert shutil.which("klayout")
