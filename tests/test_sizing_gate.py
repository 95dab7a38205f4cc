# Gate RC rule of the pair fingers

import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]

# Grid on which the study's finger is the widest that the rule allows
FINGER_GRID_UM = 0.5


def test_pole_matches_a_hand_calculation():
    from tisane_tiles.sizing.gate import pole_hz, widest_finger

    # Take 50 ohm/sq over 10 / 0.25 um, a third of it for one contacted end, and 2 fF/um of gate
    hand = 1 / (2 * math.pi * (50 * 10 / 0.25 / 3) * (2e-15 * 10))
    print(f"hand pole {hand / 1e9:.4f} GHz")
    assert pole_hz(50, 2e-15, 10, 0.25) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(11.937e9, rel=1e-3)
    assert widest_finger(50, 2e-15, 0.25, hand) == pytest.approx(10, rel=1e-9)


def test_pole_of_one_contacted_end_matches_an_rc_ladder(tmp_path):
    from tisane_tiles.sizing.gate import ONE_END
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import printed, run

    # Drive a gate line of 40 segments from one end, open at the other, at a frequency far below its pole; each
    # segment's capacitance sits at its middle, so the line starts with half a segment of resistance
    total_r, total_c, segments, frequency = 1000.0, 20e-15, 40, 1e6
    lines = ["* Gate line as an RC ladder", "vin n0 0 dc 0 ac 1", f"r0 n0 n1 {total_r / segments / 2}"]
    for k in range(1, segments + 1):
        lines.append(f"c{k} n{k} 0 {total_c / segments}")
        if k < segments:
            lines.append(f"r{k} n{k} n{k + 1} {total_r / segments}")
    lines += [".control", f"ac lin 1 {frequency} {frequency}", "let z = -1 / i(vin)",
              "let zr = real(z)", "echo \"series_ohm = $&zr\"", ".endc", ".end", ""]
    print("running an RC ladder of 40 segments in ngspice")
    series = printed(run(study_kit("sky130"), "\n".join(lines), tmp_path / "ladder"), "series_ohm")
    print(f"ladder series resistance {series:.2f} ohm against {total_r / ONE_END:.2f} ohm for a third")

    # Hold the series term to a third of the line within 3 %, which a half or a twelfth would miss
    assert series == pytest.approx(total_r / ONE_END, rel=0.03)


def corner(name, width):
    from tisane_tiles.sizing.gate import GateCorner

    return GateCorner(name, 50.0, 2e-15, width)


def test_check_takes_the_narrowest_corner_in_either_order():
    from tisane_tiles.sizing.gate import check_finger

    print("judging a finger against corners of 12 and 11 um in both orders")
    for found in ([corner("a", 12.0), corner("b", 11.0)], [corner("b", 11.0), corner("a", 12.0)]):
        assert check_finger(11.0, found).corner == "b"


def test_check_refuses_a_finger_just_past_the_limit():
    from tisane_tiles.sizing.gate import check_finger
    from tisane_tiles.sizing.kitdata import StudyError

    print("judging a finger 0.01 um past an 11 um limit, and against no corner")
    with pytest.raises(StudyError):
        check_finger(11.01, [corner("a", 12.0), corner("b", 11.0)])
    with pytest.raises(StudyError):
        check_finger(5.0, [])


def test_pole_refuses_nonsense_inputs():
    from tisane_tiles.sizing.gate import pole_hz, widest_finger
    from tisane_tiles.sizing.kitdata import StudyError

    print("asking for poles with a zero sheet resistance, a negative width and a zero bound")
    with pytest.raises(StudyError):
        pole_hz(0, 2e-15, 10, 0.25)
    with pytest.raises(StudyError):
        pole_hz(50, 2e-15, -10, 0.25)
    with pytest.raises(StudyError):
        widest_finger(50, 2e-15, 0.25, 0)


def test_band_row_refuses_a_limits_file_without_it(tmp_path):
    from tisane_tiles.sizing import gate, kitdata

    print("reading the band row from a limits file that lacks it, and from a garbled one")
    missing = tmp_path / "missing.toml"
    missing.write_text('[[spec]]\nname = "gm_zero"\nfigure = "dc.gm0_ms"\nmin = 5.0\n')
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    for path in (missing, garbled):
        kit = type("Kit", (), {"name": "nokit", "limits_file": path})()
        with pytest.raises(kitdata.StudyError):
            gate.band_row_hz(kit)


@pytest.mark.parametrize("kit_name", KITS)
def test_study_finger_is_the_widest_that_every_length_allows(kit_name, tmp_path):
    from tisane_tiles.sizing import gate
    from tisane_tiles.sizing.kitdata import study_kit

    kit = study_kit(kit_name)
    design = tomllib.loads((ROOT / "design" / f"triplet_{kit_name}.toml").read_text())
    pairs, currents = design["pairs"], design["currents"]
    density = currents["i1_ma"] * 1e-3 / ((pairs["ratio"] + 1) * pairs["wu_um"])
    narrowest = {}
    for l in kit.lengths:
        print(f"measuring the {kit_name} gate poly and gate capacitance at L = {l} um over the corners", flush=True)
        found = gate.corners(kit, tmp_path / f"l{l}", l, design["input_cm_v"], density)
        worst = gate.check_finger(kit.finger_w, found)
        narrowest[l] = worst.max_w_um
        print(f"{kit_name} L = {l} um: {worst.max_w_um:.2f} um at {worst.corner}")

    # Check the committed pairs' finger at their length, and that the next grid step misses at some length
    assert pairs["finger_w_um"] == kit.finger_w
    assert kit.finger_w <= narrowest[pairs["l_um"]]
    assert min(narrowest.values()) < kit.finger_w + FINGER_GRID_UM
