# Offset servo against the zero-output search

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]

# Mismatch sample of both paths, and their allowance in mV; the sample's offsets must be well above it, so that
# a factor of 2 or a wrong sign in either path falls outside
SEED = 3
ALLOWANCE_MV = 0.005
FIGURES = ("offset_mv", "offset_k7_mv")


def sample_deck(kit, corner, conditions, netlist, body_path):
    """One deck of an offset path at one mismatch sample, as signoff would run it."""
    body = Path(body_path).read_text().split("\n", 1)[1]
    header = [f"* offset path {Path(body_path).name}, {kit.name}, {corner.name}, seed {SEED}",
              *kit.models(corner.process, mismatch=True), f".option seed={SEED}", f".temp {corner.temp}",
              f".param vdd={corner.vdd}", f".include {conditions.resolve()}", f".include {netlist.resolve()}"]
    return "\n".join(header) + "\n" + body


@pytest.mark.parametrize("kit_name", KITS)
def test_servo_offset_matches_the_zero_output_search(kit_name, tmp_path):
    from tisane_tiles.schematic import build_core
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import printed, run_all

    kit = study_kit(kit_name)
    corner = kit.corner("tt")
    netlist, conditions = build_core(kit_name, tmp_path / "build", ROOT / "design", ROOT / "xschem")
    paths = {"servo": ROOT / "benches" / "offset.sp", "sweep": ROOT / "tests" / "cases" / "offset_sweep.sp"}
    print(f"running the {kit_name} offset servo and the zero-output search at tt, seed {SEED}", flush=True)
    logs = dict(zip(paths, run_all(kit, [(sample_deck(kit, corner, conditions, netlist, path), tmp_path / name)
                                         for name, path in paths.items()], workers=2)))

    # Hold the servo to the search, on a sample whose offsets a factor of 2 or a sign would move past the allowance
    for figure in FIGURES:
        servo, sweep = printed(logs["servo"], figure), printed(logs["sweep"], figure)
        print(f"{kit_name} {figure}: servo {servo:.6f}, search {sweep:.6f}")
        assert abs(sweep) > 2 * ALLOWANCE_MV, f"seed {SEED} gives too small an offset to tell a factor of 2"
        assert abs(servo - sweep) <= ALLOWANCE_MV
        assert abs(2 * servo - sweep) > ALLOWANCE_MV and abs(-servo - sweep) > ALLOWANCE_MV

    # Check that the loop settled: its output current difference is far below gm times the allowance
    for name in ("servo_residual_ua", "servo_residual_k7_ua"):
        residual = printed(logs["servo"], name)
        print(f"{kit_name} {name}: {residual:.3g} uA")
        assert abs(residual) < 1e-3


def test_offset_servo_refuses_a_log_without_its_figure():
    from tisane_tiles.sizing.kitdata import StudyError
    from tisane_tiles.sizing.ngspice import printed

    print("reading an offset log that lost its top-code line, and one with a garbled value")
    with pytest.raises(StudyError):
        printed("offset_mv = -0.25\nservo_residual_ua = 1e-6\n", "offset_k7_mv")
    with pytest.raises(StudyError):
        printed("offset_k7_mv = nan-ish\n", "offset_k7_mv")
