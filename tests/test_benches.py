# Bench figures against a second path

import pytest

KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit_name", KITS)
def test_dc_gm_matches_the_ramp(bench_runs, kit_name):
    runs = bench_runs(kit_name)
    dc, ramp = runs["dc"], runs["ramp"]
    print(f"{kit_name} tt: gm(0) dc {dc['gm0_ms']:.4f} mS, ramp {ramp['gm0_ms']:.4f} mS; "
          f"expansion +40 dc {dc['expansion_p40']:.4f}, ramp {ramp['expansion_p40']:.4f}")
    assert ramp["gm0_ms"] == pytest.approx(dc["gm0_ms"], rel=0.02)
    assert ramp["expansion_p40"] == pytest.approx(dc["expansion_p40"], rel=0.02)
    assert ramp["expansion_m40"] == pytest.approx(dc["expansion_m40"], rel=0.02)


@pytest.mark.parametrize("kit_name", KITS)
def test_default_code_gm_is_the_middle_of_the_codes(bench_runs, kit_name):
    dc = bench_runs(kit_name)["dc"]
    codes = [dc[f"gm0_k{code}_ms"] for code in range(8)]
    print(f"{kit_name} tt: gm(0) over the codes {[round(value, 3) for value in codes]} mS")

    # Check that gm falls as I2 rises, and that the sweep's gm(0) is the default code's
    assert all(later < earlier for earlier, later in zip(codes, codes[1:]))
    assert dc["gm0_ms"] == pytest.approx(dc["gm0_k3_ms"], rel=1e-3)
