# Fitted-curve model of the sized triplet against ngspice

from pathlib import Path

import numpy as np
import pytest

from tisane_tiles.post import read_table
from tisane_tiles.sizing import netlist, report, search, sweep, verify
from tisane_tiles.sizing.fitted import ZERO, CornerModel, gm
from tisane_tiles.sizing.kitdata import study_kit

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


@pytest.fixture(scope="module", params=KITS)
def sized(request, tmp_path_factory):
    """The committed design of a kit and its fitted curves at tt, both kinds of outer pair."""
    design = report.read_design(ROOT / "design" / f"triplet_{request.param}.toml")
    kit = study_kit(request.param).at(design["input_cm_v"], design["output_below_vdd_v"])
    folder = tmp_path_factory.mktemp(kit.name)
    corner = kit.corner("tt")
    l = design["pairs"]["l_um"]
    print(f"\nsweeping the {kit.name} unit finger at L = {l} um, tt", flush=True)
    name = sweep.file_name(kit, l, corner)
    verify.run_all(kit, [(sweep.deck(kit, l, corner, []), folder / "run")])
    sweep.write(folder / name, kit, l, corner, folder / "run" / "sweep.txt")
    finger = sweep.read(folder / name)
    models = {ratio: search.Functionals(CornerModel(finger, kit, ratio)) for ratio in (design["pairs"]["ratio"], 1)}
    return kit, design, folder, models


def point(design, ratio=None):
    pairs, currents = design["pairs"], design["currents"]
    return search.Design(np.array([pairs["wu_fingers"]]), np.array([pairs["w2_fingers"]]),
                         np.array([currents["i1_ma"] * 1e-3]), [np.array([c * 1e-3]) for c in currents["i2_ma"]],
                         ratio or pairs["ratio"])


def test_fitted_gm_matches_a_direct_sweep(sized):
    kit, design, folder, models = sized
    pairs, currents = design["pairs"], design["currents"]
    print(f"sweeping the {kit.name} triplet directly at tt, default code", flush=True)
    sizes = netlist.CoreSizes(pairs["l_um"], pairs["finger_w_um"], pairs["ratio"], pairs["wu_fingers"], pairs["w2_fingers"])
    code = currents["default_code"]
    i1, i2 = currents["i1_ma"] * 1e-3, currents["i2_ma"][code] * 1e-3
    direct = verify.dc_sweeps(kit, folder / "direct", sizes, [(kit.corner("tt"), i1, i2, "tt")])[0]
    slope = np.gradient(direct["iout"], direct["vin"])
    fitted = search.evaluate(models[pairs["ratio"]], point(design), code)
    print(f"gm(0) fitted {fitted['gm0_ms'][0]:.4f} mS, direct {slope[ZERO] * 1e3:.4f} mS")
    assert fitted["gm0_ms"][0] == pytest.approx(slope[ZERO] * 1e3, rel=0.03)
    assert fitted["expansion_p40"][0] == pytest.approx(slope[ZERO + 40] / slope[ZERO], rel=0.03)
    assert fitted["source_min_v"][0] == pytest.approx(direct["sources"][[ZERO - 40, ZERO, ZERO + 40]].min(), abs=0.005)

    # Compare the whole fitted curve as well, over +-100 mV
    curve = gm(models[pairs["ratio"]].model.output(pairs["wu_fingers"], pairs["w2_fingers"], i1, i2))
    assert np.allclose(curve, slope, rtol=0.03, atol=0.03 * slope[ZERO])


def test_ratio_of_one_loses_the_expansion(sized):
    kit, design, _, models = sized
    figures = search.evaluate(models[1], point(design, ratio=1), design["currents"]["default_code"])
    print(f"{kit.name} with A = 1: gm(+40 mV)/gm(0) = {figures['expansion_p40'][0]:.3f}")
    assert figures["expansion_p40"][0] < 1.1
    assert figures["expansion_m40"][0] < 1.1


# Kits whose un-crossed core keeps a positive tuning, a listed miss; none since the 13 um SG13G2 sizing, whose
# un-crossed core reads -21.8 dB (the 5 um point kept +3.6 dB)
UNCROSSED_MISS = {}


def uncrossed_tuning(sized):
    """The static tuning at tt of the sized core, crossed and with the inner pair un-crossed."""
    kit, design, _, models = sized
    f = models[design["pairs"]["ratio"]]
    crossed = [search.evaluate(f, point(design), k)["imd3_dbc"][0] for k in (0, 7)]
    uncrossed = [search.evaluate(f, point(design), k, crossed=False)["imd3_dbc"][0] for k in (0, 7)]
    print(f"{kit.name} tuning crossed {crossed[1] - crossed[0]:.1f} dB, un-crossed {uncrossed[1] - uncrossed[0]:.1f} dB",
          flush=True)
    return crossed[1] - crossed[0], uncrossed[1] - uncrossed[0]


def test_uncrossed_inner_pair_turns_the_tuning_negative(sized):
    kit = sized[0]
    crossed, uncrossed = uncrossed_tuning(sized)
    assert crossed >= search.TARGETS["tuning_db"][1] * 0.99
    if kit.name in UNCROSSED_MISS:
        assert uncrossed >= 0, f"the listed miss of {kit.name} has closed; take it off UNCROSSED_MISS"
        pytest.xfail(UNCROSSED_MISS[kit.name])
    assert uncrossed < 0


def test_uncrossed_inner_pair_falls_below_the_tuning_row(sized):
    crossed, uncrossed = uncrossed_tuning(sized)

    # Judge against the specification's 10 dB row, which signoff's fault inner_uncrossed must fail
    assert crossed >= 10.0
    assert uncrossed < 10.0


def test_parameter_file_holds_the_budgets(sized):
    kit, design, _, _ = sized
    tails, currents = design["tails"], design["currents"]
    supply = 2 * currents["i1_ma"] + currents["i2_ma"][-1] + (tails["ib13_ua"] + tails["ib2_ua"][-1]) * 1e-3
    print(f"{kit.name} supply at k = 7 from the parameter file: {supply:.3f} mA")
    assert supply <= 3.8
    assert tails["diode13_fingers"] >= 2 and tails["diode2_fingers"] >= 2

    # Allow the unit current's rounding to four places, times the finger count
    assert tails["i1_fingers"] * tails["unit_ua"] == pytest.approx(currents["i1_ma"] * 1e3, abs=tails["i1_fingers"] * 5e-5)
    assert np.allclose(np.diff(np.diff(currents["i2_ma"])), 0, atol=1e-6)
    assert (ROOT / "design" / f"triplet_{kit.name}.toml").read_text().startswith("# Generated by the sizing run")


def test_dc_bench_gm_matches_the_study_at_the_bench_tails(sized, bench_runs):
    kit, design, folder, models = sized
    runs = bench_runs(kit.name)
    on = read_table(runs["folder"] / "dc" / "dc_tails_on")
    without2 = read_table(runs["folder"] / "dc" / "dc_tails_ib2_off")

    # Take the tails that the mirrors gave at zero input, the middle of the three points. I1 + I3 is the current
    # left with IB2 off, and I2 is the drop that turning IB2 off gives.
    i13 = float(without2["total"][1])
    i2 = float(on["total"][1] - without2["total"][1])
    pairs = design["pairs"]
    study = search.Design(np.array([pairs["wu_fingers"]]), np.array([pairs["w2_fingers"]]), np.array([i13 / 2]),
                          [np.array([i2])] * 8, pairs["ratio"])
    fitted = search.evaluate(models[pairs["ratio"]], study, 0)
    print(f"{kit.name} tt with the bench's tails (I1 = I3 = {i13 / 2 * 1e3:.4f} mA, I2 = {i2 * 1e3:.4f} mA): "
          f"gm(0) study {fitted['gm0_ms'][0]:.4f} mS, dc bench {runs['dc']['gm0_ms']:.4f} mS")
    assert fitted["gm0_ms"][0] == pytest.approx(runs["dc"]["gm0_ms"], rel=0.02)


# Kits whose band estimate misses the ac bench at tt by more than the test's 25 %, a listed miss; none since the
# 13 um SG13G2 sizing at L = 0.2 um (38.6 GHz estimated against 43.6 GHz on the bench)
BAND_MISS = {}


def test_band_estimate_matches_the_ac_bench(sized, bench_runs):
    from tisane_tiles.post import ac_figures
    from tisane_tiles.schematic import deck
    from tisane_tiles.sizing import band, cascode, tails
    from tisane_tiles.sizing.fitted import Lookup
    from tisane_tiles.sizing.ngspice import run

    kit, design, folder, models = sized
    runs = bench_runs(kit.name)
    corner = kit.corner("tt")
    pairs, currents, tail, groups = design["pairs"], design["currents"], design["tails"], design["groups"]

    # Run the ac bench on the committed netlist at tt
    print(f"\nrunning the ac bench of {kit.name} at tt", flush=True)
    run(kit, deck(kit, corner, runs["conditions"], runs["netlist"], "ac", ROOT / "benches"), folder / "ac")
    measured = ac_figures(folder / "ac")["gm_bw_ghz"]

    # Estimate the band the study's way, from the fitted pairs, the mirror check and the unit fingers
    f = models[pairs["ratio"]]
    j1 = Lookup(np.array([currents["i1_ma"] * 1e-3 / pairs["wu_fingers"]]))
    j2 = Lookup(np.array([currents["i2_ma"][currents["default_code"]] * 1e-3 / pairs["w2_fingers"]]))
    source = float(j1.apply(f.model.outer.bias)[0])
    reference = tail["diode13_fingers"] * tail["unit_ua"] * 1e-6
    resistor = cascode.resistor_fit(kit, folder / "passives")
    drop = (resistor.offset_ohm + resistor.ohm_per_um * tail["bias13_l_um"]) * reference
    check = cascode.check(kit, folder / "mirror", (tail["cascode13_w_um"], tail["cascode13_l_um"]), drop, reference,
                          lambda ohm: tail["bias13_l_um"])
    row = groups["outer"] if kit.name == "sky130" else groups["row"]
    cascode_group = groups["cascode13"] if kit.name == "sky130" else groups["row"]
    node = band.measure(kit, folder / "node", pairs["l_um"], corner, (kit.vcm, source, corner.vdd - kit.out_drop), row,
                        (tail["cascode13_w_um"], tail["cascode13_l_um"]), tails.TAIL[kit.name],
                        check.bias("tt", source), cascode_group, pairs["ratio"] * pairs["wu_fingers"],
                        pairs["wu_fingers"], tail["i1_fingers"])

    # Leave the wiring allowance out, since the schematic has no wiring
    node.c_wiring = 0.0
    inner = float(pairs["w2_fingers"] * f.at("inner", "gm0", j2)[0])
    estimate, how = band.band_edge(band.FREQUENCIES, band.gm_response(node, inner, design["cx"]["pf"] * 1e-12))
    print(f"{kit.name} tt: band estimate {estimate / 1e9:.3f} GHz ({how}), ac bench {measured:.3f} GHz")
    if kit.name in BAND_MISS:
        assert estimate / 1e9 != pytest.approx(measured, rel=0.25), f"the listed miss of {kit.name} has closed"
        pytest.xfail(BAND_MISS[kit.name])
    assert estimate / 1e9 == pytest.approx(measured, rel=0.25)
