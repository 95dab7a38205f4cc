# Kit mismatch reader tests

import math
import shutil
from pathlib import Path

import pytest

from tisane_tiles.sizing.mismatch import MismatchError, read_mismatch

CASES = Path(__file__).parent / "cases"
PLACES = {
    "sky130": {
        "mismatch_sky130_fet.spice": "sky130A/libs.tech/combined/continuous/models_fet.spice",
        "mismatch_sky130_global.spice": "sky130A/libs.tech/combined/continuous/models_global.spice",
        "mismatch_sky130_corner.spice":
            "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice",
        "mismatch_sky130_cards.spice": "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice",
    },
    "sg13g2": {
        "mismatch_sg13g2_values.lib": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
        "mismatch_sg13g2_models.lib": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib",
    },
}


def fake_kit(root, kit, case=None, old=None, new=None):
    """Lay out a kit folder from the hand-written cases, one of them edited or left out."""
    for name, place in PLACES[kit].items():
        if name == case and old is None:
            continue
        text = (CASES / name).read_text()
        if name == case:
            assert old in text
            text = text.replace(old, new)
        (root / place).parent.mkdir(parents=True, exist_ok=True)
        (root / place).write_text(text)
    return root


def test_sky130_terms_from_the_kit():
    print("reading the SKY130 nfet_01v8 mismatch at w = 5 um, l = 0.15 um")
    mismatch = read_mismatch("sky130")
    terms = mismatch.terms(5, 0.15)
    geometry = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / (5 * 0.15) + 0.999)
    assert terms["vth_v"] == pytest.approx(3.356e-3 / math.sqrt(0.75) * geometry, rel=1e-12)
    assert terms["voff_v"] == pytest.approx(0.007 / math.sqrt(0.75), rel=1e-12)
    assert mismatch.reference_terms(5, 0.15)["vth_v"] == pytest.approx(3.356e-3 / math.sqrt(0.75), rel=1e-12)
    assert mismatch.source["vth_v"].startswith("sky130A/libs.tech/combined/continuous/models_global.spice: ")


def test_sg13g2_terms_from_the_kit():
    print("reading the SG13G2 sg13_lv_nmos mismatch at w = 5 um, l = 0.13 um")
    mismatch = read_mismatch("sg13g2")
    terms = mismatch.terms(5, 0.13)
    assert terms["vth_v"] == pytest.approx(0.0039 / math.sqrt(0.65), rel=1e-12)
    assert terms["factuo_rel"] == pytest.approx(0.005 / math.sqrt(0.65), rel=1e-12)
    assert terms["dw_um"] == pytest.approx(0.004, rel=1e-12)
    assert terms["dl_um"] == pytest.approx(0.002, rel=1e-12)
    assert mismatch.source["dl_um"].endswith("sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dl_mm")


def test_numbers_follow_the_files(tmp_path):
    print("reading the hand-written kit folders, whose numbers differ from the kits'")
    sky130 = read_mismatch("sky130", fake_kit(tmp_path / "sky130", "sky130"))
    terms = sky130.terms(2, 0.5)
    assert terms["vth_v"] == pytest.approx(2e-3 / math.sqrt(1) * (0.1 / 0.5 + 0.99) * (0.08 / 2 + 0.98))
    assert terms["voff_v"] == pytest.approx(0.010)
    assert sky130.reference_terms(2, 0.5)["vth_v"] == pytest.approx(2.5e-3)
    sg13g2 = read_mismatch("sg13g2", fake_kit(tmp_path / "sg13g2", "sg13g2")).terms(4, 0.25)
    assert sg13g2 == pytest.approx({"vth_v": 0.005, "factuo_rel": 0.008, "dw_um": 0.006, "dl_um": 0.003})


@pytest.mark.parametrize("kit, case, old, new, message", [
    ("sky130", "mismatch_sky130_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.000e-03 ;  Nmos VT\n", "",
     "models_global.spice: parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8 is not defined"),
    ("sky130", "mismatch_sky130_corner.spice", "voff_slope=0.010", "voff_slope=0.0l0",
     "corner.spice: parameter .*voff_slope .*not a number"),
    ("sky130", "mismatch_sky130_cards.spice", None, None, "tt.pm3.spice: cannot be read"),
    ("sky130", "mismatch_sky130_fet.spice", "delvto = {swx_vth*(", "delvto = {swx_vth+(",
     "models_fet.spice: .*not swx_vth times a factor"),
    ("sky130", "mismatch_sky130_fet.spice", "1)/sqrt(l*w*mult)}\nM", "1)/sqrt(w*mult)}\nM",
     "models_fet.spice: .*is not sw_mm_vth0_sky130_fd_pr__nfet_01v8/sqrt"),
    ("sky130", "mismatch_sky130_cards.spice", "AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__voff_slope",
     "(sky130_fd_pr__nfet_01v8__voff_slope", "tt.pm3.spice: .*expected one term AGAUSS"),
    ("sg13g2", "mismatch_sg13g2_values.lib", ".param sg13g2_lv_nmos_factuo_mm  = 0.008\n", "",
     "sg13g2_moslv_mismatch.lib: parameter sg13g2_lv_nmos_factuo_mm is not defined"),
    ("sg13g2", "mismatch_sg13g2_values.lib", "= 0.0050", "= 0.00.50", "mismatch.lib: .*delvto_mm .*not a number"),
    ("sg13g2", "mismatch_sg13g2_models.lib", None, None, "sg13g2_moslv_mod_mismatch.lib: cannot be read"),
    ("sg13g2", "mismatch_sg13g2_models.lib", "delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/sqrt(m*l*w)",
     "mod_mismatch.lib: sg13g2_lv_nmos_delvto_mm .*form"),
])
def test_broken_kit_is_refused(tmp_path, kit, case, old, new, message):
    change = "left out" if old is None else f"{old.strip()!r} made {new.strip()!r}"
    if old and not new:
        change = f"{old.strip()!r} removed"
    print(f"checking that {kit} with {case} {change} is refused")
    with pytest.raises(MismatchError, match=message):
        read_mismatch(kit, fake_kit(tmp_path, kit, case, old, new))


def test_unknown_kit_is_refused():
    print("checking that the made-up kit nokit is refused")
    with pytest.raises(MismatchError, match="nokit.*not on this machine"):
        read_mismatch("nokit")
