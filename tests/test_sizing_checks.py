# Second simulations of the study's small-signal figures

import numpy as np
import pytest

from tisane_tiles.sizing import tails, verify
from tisane_tiles.sizing.kitdata import study_kit
from tisane_tiles.sizing.mismatch import read_mismatch
from tisane_tiles.sizing.ngspice import printed, run_all


@pytest.mark.parametrize("kit_name, l", [("sky130", 0.25), ("sg13g2", 0.13)])
def test_neutraliser_coupling_against_a_ramp(tmp_path, kit_name, l):
    kit = study_kit(kit_name)
    corner = kit.corner("tt")
    vd = corner.vdd - kit.out_drop
    print(f"\nmeasuring the off finger's coupling of {kit_name} at 1 GHz and by a gate ramp", flush=True)
    ac = verify.unit_couplings(kit, tmp_path, l, 0.3, 0.3)["neutraliser"]

    # Ramp the gate by 10 mV in 10 ns and read the displacement current, i = C dv/dt
    control = ["tran 0.1n 10n", "meas tran ramp avg i(vd) from=4n to=8n", "echo \"ramp_current = $&ramp\""]
    deck = verify.coupling_deck(kit, corner, l, kit.vcm, vd, None, control).replace(
        f"vg g 0 dc {kit.vcm:.4f} ac 1", f"vg g 0 pwl(0 {kit.vcm:.4f} 10n {kit.vcm + 0.01:.4f})")
    log = run_all(kit, [(deck, tmp_path / "ramp")])[0]
    ramp = abs(printed(log, "ramp_current")) / (0.01 / 10e-9)
    print(f"coupling {ac * 1e15:.3f} fF at 1 GHz, {ramp * 1e15:.3f} fF from the ramp")
    assert ac == pytest.approx(ramp, rel=0.05)


def test_tail_threshold_term_against_operating_point(tmp_path):
    kit = study_kit("sky130")
    tail = tails.TAIL["sky130"]
    sigmas = read_mismatch("sky130").terms(tail["w"], tail["l"])
    print("\ncomparing the tail finger's threshold term with gm/ID of its operating point", flush=True)
    unit = tails.unit_mismatch(kit, tmp_path, sigmas)

    # Read gm and ID of the output finger from the operating point
    inner = "m.xo.msky130_fd_pr__nfet_01v8"
    lines = ["echo \"gm = $&@" + inner + "[gm]\"", "echo \"current = $&@" + inner + "[id]\""]
    log = run_all(kit, [(tails.unit_deck(kit, kit.corner("tt"), 0.3, lines), tmp_path / "op")])[0]
    gm_over_id = printed(log, "gm") / printed(log, "current")
    print(f"gm/ID {unit.gm_over_id:.3f} /V from the gate step, {gm_over_id:.3f} /V from the operating point")
    assert unit.gm_over_id == pytest.approx(gm_over_id, rel=0.02)
    assert unit.terms["vth_v"] == pytest.approx(gm_over_id * sigmas["vth_v"], rel=0.02)
    assert np.isfinite(unit.sigma_rel) and unit.sigma_rel >= unit.terms["vth_v"]
