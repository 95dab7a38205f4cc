# Offset Monte Carlo tests

import json
from pathlib import Path

import pytest

from tisane_tiles import montecarlo
from tisane_tiles.montecarlo import MonteCarloError, read_figures, summary

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "offset_signoff_schematic_sky130.json"
DECK = ROOT / "benches" / "offset.sp"

# Agreement with signoff's printed figures, which carry six digits
ALLOWANCE_MV = 1e-5

GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
offset_mv = 0.142425
servo_residual_ua = -1.42425E-05
offset_k7_mv = -0.12812
servo_residual_k7_ua = 1.2812E-05
"""


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The SKY130 core's schematic netlist and bench conditions, built from the committed design."""
    from tisane_tiles.schematic import build_core

    print("\nnetlisting the SKY130 core schematic", flush=True)
    return build_core("sky130", tmp_path_factory.mktemp("montecarlo"), ROOT / "design", ROOT / "xschem")


def run_tool(tmp_path, capsys, cells, conditions, deck=DECK, library="combined", samples=2):
    """Run the tool's command line; return its exit code and its error output."""
    code = montecarlo.main(["--library", library, "--cells", str(cells), "--conditions", str(conditions),
                            "--deck", str(deck), "--out", str(tmp_path / "mc"), "--samples", str(samples),
                            "--jobs", "2"])
    captured = capsys.readouterr()
    print(captured.out + captured.err, end="")
    return code, captured.err


def changed_deck(tmp_path, old, new):
    """The offset bench with one piece of text replaced, refused if the text is not there."""
    text = DECK.read_text()
    assert old in text, f"the offset bench no longer holds {old!r}"
    path = tmp_path / "offset_changed.sp"
    path.write_text(text.replace(old, new))
    return path


def test_combined_library_reproduces_signoff_samples(tmp_path, capsys, schematic):
    netlist, conditions = schematic
    fixture = json.loads(FIXTURE.read_text())
    print(f"running seeds 1 and 2 with the combined library on the schematic, against {fixture['command']}")
    code, _ = run_tool(tmp_path, capsys, netlist, conditions)
    assert code == 0
    report = json.loads((tmp_path / "mc" / "combined" / "report.json").read_text())
    assert report["seeds"] == [1, 2]
    for ours, theirs in zip(report["per_sample"], fixture["samples"], strict=True):
        for figure in ("offset_mv", "offset_k7_mv"):
            print(f"seed {ours['seed']} {figure}: {ours[figure]:.6g} mV here, {theirs[figure]:.6g} mV by signoff")
            assert ours["seed"] == theirs["seed"]
            assert abs(ours[figure] - theirs[figure]) <= ALLOWANCE_MV

    # Check that the two samples differ by far more than the allowance, so that a seed lost in the deck shows
    first, second = fixture["samples"]
    assert abs(first["offset_mv"] - second["offset_mv"]) > 100 * ALLOWANCE_MV

    # Check the run folder's deck: the seed, the start-up lines and the body without its title
    deck = (tmp_path / "mc" / "combined" / "sample_2" / "run.sp").read_text()
    lines = deck.splitlines()
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    assert lines.index(".option seed=2") < lines.index(".temp 27") < lines.index(".param vdd=1.8")
    assert DECK.read_text().splitlines()[0] not in lines
    assert "set num_threads=1" in (tmp_path / "mc" / "combined" / "sample_2" / ".spiceinit").read_text()


def test_per_bin_library_loads_the_per_bin_mismatch_section():
    from tisane_tiles.sizing.kitdata import study_kit

    kit = study_kit("sky130")
    print("reading the model lines of both libraries")
    per_bin = montecarlo.model_lines(kit, "per_bin")
    print(per_bin)
    assert len(per_bin) == 1 and per_bin[0].endswith("/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm")
    combined = montecarlo.model_lines(kit, "combined")
    assert ".param MC_MM_SWITCH=1" in combined and all("/combined/" in line for line in combined if ".include" in line)
    with pytest.raises(MonteCarloError, match="library"):
        montecarlo.model_lines(kit, "per_corner")


def test_statistics_on_hand_computed_values():
    # Mean 0.2 and deviations -0.1, 0.1, -0.4, 0.4: sigma = sqrt(0.34 / 3); mean 3 at k = 7: sigma = sqrt(14 / 3)
    samples = [{"seed": 1, "offset_mv": 0.1, "offset_k7_mv": 1.0}, {"seed": 2, "offset_mv": 0.3, "offset_k7_mv": 2.0},
               {"seed": 3, "offset_mv": -0.2, "offset_k7_mv": 3.0}, {"seed": 4, "offset_mv": 0.6, "offset_k7_mv": 6.0}]
    print("summarising four samples: sigma 0.336650 mV and 2.160247 mV by hand")
    result = summary(samples)
    assert result["offset_mv"]["mean_mv"] == pytest.approx(0.2)
    assert result["offset_mv"]["sigma_mv"] == pytest.approx(0.336650, abs=1e-6)
    assert result["offset_k7_mv"]["mean_mv"] == pytest.approx(3.0)
    assert result["offset_k7_mv"]["sigma_mv"] == pytest.approx(2.160247, abs=1e-6)
    assert (result["offset_mv"]["worst_seed"], result["offset_k7_mv"]["worst_seed"]) == (4, 4)


@pytest.mark.parametrize("order", ["seed order", "reversed"])
def test_worst_sample_is_the_largest_magnitude_in_either_order(order):
    samples = [{"seed": 1, "offset_mv": 0.5, "offset_k7_mv": -0.9}, {"seed": 2, "offset_mv": -0.7, "offset_k7_mv": 0.8}]
    if order == "reversed":
        samples.reverse()
    print(f"picking the worst of two unequal samples in {order}")
    result = summary(samples)
    assert (result["offset_mv"]["worst_seed"], result["offset_mv"]["worst_mv"]) == (2, -0.7)
    assert (result["offset_k7_mv"]["worst_seed"], result["offset_k7_mv"]["worst_mv"]) == (1, -0.9)


def test_summary_refuses_a_single_sample():
    print("summarising one sample, which has no sigma")
    with pytest.raises(MonteCarloError, match="no sigma"):
        summary([{"seed": 1, "offset_mv": 0.1, "offset_k7_mv": 0.2}])


def test_good_log_is_read():
    print("reading a log as ngspice printed it")
    figures = read_figures(GOOD_LOG, "sample 1")
    assert figures["offset_mv"] == 0.142425 and figures["offset_k7_mv"] == -0.12812


@pytest.mark.parametrize("damage, message", [
    ("offset_k7_mv = -0.12812\n", "printed no offset_k7_mv"),
    ("servo_residual_ua = -1.42425E-05\n", "printed no servo_residual_ua"),
    ("offset_mv = 0.142425\n", "printed no offset_mv"),
])
def test_missing_figure_fails(damage, message):
    print(f"reading a log without the line {damage.strip()!r}")
    with pytest.raises(MonteCarloError, match=message):
        read_figures(GOOD_LOG.replace(damage, ""), "sample 1")


@pytest.mark.parametrize("line", ["offset_mv = 0.14x", "offset_mv = nan", "offset_mv 0.142425", "offset_mv = ",
                                  "offset_mv = 0.142425 mV", "offset_mv_extra = 1", "servo_residual_ua = inf"])
def test_garbled_line_fails(line):
    name = line.split()[0].removesuffix("_extra")
    log = "\n".join(line if text.startswith(f"{name} ") else text for text in GOOD_LOG.splitlines())
    print(f"reading a log whose {name} line reads {line!r}")
    with pytest.raises(MonteCarloError, match="garbled|printed no"):
        read_figures(log, "sample 1")


def test_figure_printed_twice_fails():
    print("reading a log that prints offset_mv twice")
    with pytest.raises(MonteCarloError, match="twice"):
        read_figures(GOOD_LOG + "offset_mv = 0.2\n", "sample 1")


@pytest.mark.parametrize("residual, passes", [(0.01, True), (-0.01, True), (0.0100001, False), (-0.0100001, False)])
def test_servo_residual_limit(residual, passes):
    log = GOOD_LOG.replace("servo_residual_k7_ua = 1.2812E-05", f"servo_residual_k7_ua = {residual}")
    print(f"reading a top-code residual of {residual} uA against {montecarlo.RESIDUAL_LIMIT_UA} uA")
    if passes:
        assert read_figures(log, "sample 1")["servo_residual_k7_ua"] == residual
    else:
        with pytest.raises(MonteCarloError, match="did not settle"):
            read_figures(log, "sample 1")


def test_ngspice_failure_fails(tmp_path, capsys, schematic):
    _, conditions = schematic
    cells = ROOT / "tests" / "cases" / "triplet_core_unknown_device.spice"
    print(f"running the bench on {cells.name}, which calls a device the kit lacks")
    code, error = run_tool(tmp_path, capsys, cells, conditions)
    assert code == 2
    assert "ngspice failed" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "mc" / "combined" / "report.json").exists()


def test_deck_without_top_code_figure_fails(tmp_path, capsys, schematic):
    netlist, conditions = schematic
    deck = changed_deck(tmp_path, 'echo "offset_k7_mv = $&offset_k7_mv"\n', "")
    print("running a bench that never prints offset_k7_mv")
    code, error = run_tool(tmp_path, capsys, netlist, conditions, deck)
    assert code == 2 and "printed no offset_k7_mv" in error
    assert not (tmp_path / "mc" / "combined" / "report.json").exists()


def test_deck_with_garbled_figure_fails(tmp_path, capsys, schematic):
    netlist, conditions = schematic
    deck = changed_deck(tmp_path, 'echo "offset_mv = $&offset_mv"', 'echo "offset_mv = $&offset_mv mV"')
    print("running a bench that prints offset_mv with a unit after it")
    code, error = run_tool(tmp_path, capsys, netlist, conditions, deck)
    assert code == 2 and "garbled" in error
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("arguments, message", [
    (["--samples", "1"], "no sigma"), (["--jobs", "0"], "under 1"), (["--kit", "sg13g2"], "not supported"),
    (["--cells", "missing.spice"], "cannot be read"),
])
def test_bad_arguments_fail(tmp_path, capsys, schematic, arguments, message):
    netlist, conditions = schematic
    base = {"--cells": str(netlist), "--conditions": str(conditions), "--out": str(tmp_path / "mc"),
            "--samples": "2", "--jobs": "1"}
    base.update(dict(zip(arguments[::2], arguments[1::2])))
    code = montecarlo.main([part for pair in base.items() for part in pair])
    error = capsys.readouterr().err
    print(f"ran the tool with {' '.join(arguments)}: {error.strip()}")
    assert code == 2 and message in error


def test_cells_without_the_core_fail(tmp_path, capsys, schematic):
    _, conditions = schematic
    cells = tmp_path / "cells.spice"
    cells.write_text("* no core here\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    print("running the tool on cells that hold no triplet_core")
    code, error = run_tool(tmp_path, capsys, cells, conditions)
    assert code == 2 and "no .subckt triplet_core" in error
