# Bench figures against a second path

import re
from pathlib import Path

import pytest

KITS = ["sky130", "sg13g2"]
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("kit_name", KITS)
def test_dc_gm_matches_the_ramp(bench_runs, kit_name):
    runs = bench_runs(kit_name)
    dc, ramp = runs["dc"], runs["ramp"]
    print(f"{kit_name} tt: gm(0) dc {dc['gm0_ms']:.4f} mS, ramp {ramp['gm0_ms']:.4f} mS; "
          f"expansion +40 dc {dc['expansion_p40']:.4f}, ramp {ramp['expansion_p40']:.4f}")
    assert ramp["gm0_ms"] == pytest.approx(dc["gm0_ms"], rel=0.02)
    assert ramp["expansion_p40"] == pytest.approx(dc["expansion_p40"], rel=0.02)
    assert ramp["expansion_m40"] == pytest.approx(dc["expansion_m40"], rel=0.02)


# Figures of the dc bench's default-code sweep that its step moves, and the offset's allowance in mV
STEP_FIGURES = ("gm0_ms", "expansion_p40", "expansion_m40", "a1_ms", "a3")
STEP_OFFSET_MV = 0.005

# A listed miss: on the committed SG13G2 core the 4 mV sweep puts the systematic offset 8.4 uV from the 1 mV sweep's,
# past the 5 uV allowance (0.84 % of the row's 1 mV), while gm(0), the expansion and the fit stay within 2 %
STEP_OFFSET_MISS = {"sg13g2": "the SG13G2 4 mV sweep reads the offset 8.4 uV from the 1 mV sweep, against 5 uV"}


@pytest.mark.parametrize("kit_name", KITS)
def test_dc_step_matches_a_1mv_sweep(bench_runs, kit_name):
    from tisane_tiles.post import dc_figures
    from tisane_tiles.schematic import deck
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import run_all

    runs = bench_runs(kit_name)
    kit = study_kit(kit_name)
    coarse = "dc vdif -0.2 0.2 0.004"
    text = deck(kit, kit.corner("tt"), runs["conditions"], runs["netlist"], "dc", ROOT / "benches")
    assert coarse in text, "the dc bench no longer sweeps in the 4 mV steps that this test compares"
    print(f"running the {kit_name} dc bench at tt again in 1 mV steps")
    folder = runs["folder"] / "dc_1mv"
    run_all(kit, [(text.replace(coarse, "dc vdif -0.2 0.2 0.001"), folder)], workers=1)
    fine, dc = dc_figures(folder), runs["dc"]

    # Hold the 4 mV sweep to the second path's 2 % against the 1 mV one, and the offset within 5 uV
    for name in STEP_FIGURES:
        print(f"{name}: 4 mV {dc[name]:.6g}, 1 mV {fine[name]:.6g}")
        assert dc[name] == pytest.approx(fine[name], rel=0.02)
    step_offset = abs(dc["offset_mv"] - fine["offset_mv"])
    print(f"offset_mv: 4 mV {dc['offset_mv']:.6g}, 1 mV {fine['offset_mv']:.6g}")
    if kit_name in STEP_OFFSET_MISS:
        assert step_offset > STEP_OFFSET_MV, f"the listed miss of {kit_name} has closed"
        pytest.xfail(STEP_OFFSET_MISS[kit_name])
    assert step_offset <= STEP_OFFSET_MV


# A listed miss: on the committed SG13G2 core, whose gm(v) curves more, gm(0) read from the 4 mV sweep is 0.19 %
# below the default code's +-5 mV sweep in 1 mV steps (8.705 against 8.721 mS at tt), past this test's 0.1 %
MIDDLE_CODE_MISS = {"sg13g2": "the SG13G2 4 mV sweep reads gm(0) 0.19 % below the default code's 1 mV sweep"}


@pytest.mark.parametrize("kit_name", KITS)
def test_default_code_gm_is_the_middle_of_the_codes(bench_runs, kit_name):
    dc = bench_runs(kit_name)["dc"]
    codes = [dc[f"gm0_k{code}_ms"] for code in range(8)]
    print(f"{kit_name} tt: gm(0) over the codes {[round(value, 3) for value in codes]} mS")

    # Check that gm falls as I2 rises, and that the sweep's gm(0) is the default code's
    assert all(later < earlier for earlier, later in zip(codes, codes[1:]))
    if kit_name in MIDDLE_CODE_MISS:
        assert dc["gm0_ms"] != pytest.approx(dc["gm0_k3_ms"], rel=1e-3), f"the listed miss of {kit_name} has closed"
        pytest.xfail(MIDDLE_CODE_MISS[kit_name])
    assert dc["gm0_ms"] == pytest.approx(dc["gm0_k3_ms"], rel=1e-3)


@pytest.mark.parametrize("kit_name", KITS)
def test_slow_two_tone_matches_the_dc_fit(bench_runs, kit_name, tmp_path):
    import math

    from tisane_tiles.post import tone_frequencies, two_tone_code
    from tisane_tiles.schematic import deck, read_design
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import run

    runs = bench_runs(kit_name)
    dc, netlist, conditions = runs["dc"], runs["netlist"], runs["conditions"]
    kit = study_kit(kit_name)
    code = read_design(ROOT / "design" / f"triplet_{kit_name}.toml")["currents"]["default_code"]

    # Scale the tones and the time grid down by 100, and run the default code alone
    text = deck(kit, kit.corner("tt"), conditions, netlist, "twotone", ROOT / "benches")
    for old, new in [(".param f1=700meg", ".param f1=7meg"), (".param f2=705meg", ".param f2=7.05meg"),
                     (".param tsettle=20n", ".param tsettle=2u"), (".param twindow=200n", ".param twindow=20u"),
                     ("foreach k 0 7", f"foreach k {code}")]:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    print(f"\nrunning the two-tone bench of {kit_name} at 7.00 and 7.05 MHz, code {code}, tt", flush=True)
    run(kit, text, tmp_path / "slow")
    measured = two_tone_code(tmp_path / "slow", code, *tone_frequencies(tmp_path / "slow"))["dbc"]

    # Predict IMD3 of two 20 mV tones from the dc bench's odd fit
    a1, a3, amplitude = dc["a1_ms"] * 1e-3, dc["a3"], 0.02
    predicted = 20 * math.log10(0.75 * abs(a3) * amplitude ** 3 / abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3))
    print(f"{kit_name} tt code {code}: IMD3 at 7 MHz {measured:.2f} dBc, from the dc fit {predicted:.2f} dBc", flush=True)
    assert measured == pytest.approx(predicted, abs=3.0)


@pytest.mark.parametrize("kit_name", KITS)
def test_laser_bench_matches_the_hand_number_behind_an_ideal_core(bench_runs, kit_name, tmp_path):
    import math

    from tisane_tiles.post import laser_figures
    from tisane_tiles.schematic import deck
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import run

    kit = study_kit(kit_name)
    conditions = bench_runs(kit_name)["conditions"]
    gain = float(next(line.split("=")[1] for line in conditions.read_text().splitlines()
                      if line.startswith(".param laser_gain=")))

    # Stand a 10 mS transconductor with no capacitance in for the core, so the pins see the sources. A cubic
    # term at about -100 dBc keeps its own products above the post script's numerical floor.
    netlist = tmp_path / "ideal_core.spice"
    netlist.write_text(".subckt triplet_core INP INN OUTP OUTN IB13 IB2 VDD VSS\n"
                       "bcore OUTP OUTN i = v(INP, INN) * (5m + 1.67e-4 * v(INP, INN) * v(INP, INN))\n"
                       "r13 IB13 VSS 1k\nr2 IB2 VSS 1k\n.ends\n")
    print(f"\nrunning the laser bench of {kit_name} behind an ideal 10 mS core, tt", flush=True)
    run(kit, deck(kit, kit.corner("tt"), conditions, netlist, "laser", ROOT / "benches"), tmp_path / "laser")
    figures = laser_figures(tmp_path / "laser")

    # Take the laser's IMD3 at a tone of gain x 10 mS x 20 mV, from its k1 and k3
    k1, k3, tone = 0.0098, -0.5655, gain * 10e-3 * 0.02
    hand = 20 * math.log10(0.75 * abs(k3) * tone ** 3 / abs(k1 * tone + 2.25 * k3 * tone ** 3))
    print(f"{kit_name}: gain {gain:.3f}, laser IMD3 behind the linear gm {figures['imd3_laser_linear_dbc']:.3f} dBc, "
          f"behind the ideal core {figures['imd3_laser_core_dbc']:.3f} dBc, hand {hand:.3f} dBc", flush=True)
    assert figures["imd3_laser_linear_dbc"] == pytest.approx(hand, abs=0.1)
    assert figures["imd3_cancel_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["drive_peak_ma"] == pytest.approx(2 * tone * 1e3, rel=0.01)


# A listed miss: the SG13G2 I2 mirror leaves the study's 4 % at code 0, where its 25 um finger carries 1.4 uA at a
# gate voltage of 0.05 to 0.23 V over the corners, and its drain current moves about 10 % for the 0.15 V between
# the diode's drain and the output's (about +9.6 % at tt on the committed point)
TAIL2_CODE_MISS = {"sg13g2": "the SG13G2 I2 mirror reads about +9.6 % at code 0 at tt, past the study's 4 %"}


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_i2_tail_holds_the_study_limit_at_every_code(bench_runs, kit_name):
    from tisane_tiles.sizing.candidates import BENCH_TARGETS

    dc = bench_runs(kit_name)["dc"]
    errors = [dc[f"tail2_error_k{code}_pct"] for code in range(8)]
    _, bound = BENCH_TARGETS["tail2_error_pct"]
    print(f"{kit_name} tt: I2 error over the codes {[round(value, 3) for value in errors]} %, "
          f"worst {dc['tail2_error_pct']:+.3f} % at code {dc['tail2_error_code']:g}, against {bound:g} %")
    if kit_name in TAIL2_CODE_MISS:
        assert abs(dc["tail2_error_pct"]) > bound, f"the listed miss of {kit_name} has closed"
        pytest.xfail(TAIL2_CODE_MISS[kit_name])
    assert bound == 4.0 and all(abs(error) <= bound for error in errors)


def dc_deck_tail_reltol(text):
    """The relative tolerance that the dc deck sets before it first reads the tail currents at the codes."""
    start = text.find("let {$codeplot}.total[$k]")
    if start < 0:
        raise ValueError("the dc deck reads no tail current at the codes")
    settings = re.findall(r"^option\s+reltol=(\S+)\s*$", text[:start], re.M)
    if not settings:
        raise ValueError("the dc deck sets no reltol before its tail readings")
    return float(settings[-1])


def tail_wander_pct(reltol, total, tail):
    """Widest error in percent of a tail read as the difference of two currents, each converged to reltol."""
    return 100 * 2 * reltol * total / tail


def test_tail_wander_against_the_hand_number():
    print("checking the tail wander against 2 x 1e-3 x 2.74 mA over 5 uA = 109.6 %")
    assert tail_wander_pct(1e-3, 2.74e-3, 5e-6) == pytest.approx(109.6, rel=1e-9)


@pytest.mark.parametrize("kit_name", KITS)
def test_dc_deck_reads_i2_at_code_0_within_a_tenth_of_the_study_limit(bench_runs, kit_name):
    from tisane_tiles import post
    from tisane_tiles.sizing.candidates import BENCH_TARGETS

    path = bench_runs(kit_name)["folder"] / "dc" / "dc_tail2_codes"
    code, total, iref2, ratio2 = post.need(post.read_table(path, 8), path, "code", "total", "iref2", "ratio2")
    reltol = dc_deck_tail_reltol((ROOT / "benches" / "dc.sp").read_text())
    row = list(code).index(0)
    wander = tail_wander_pct(reltol, total[row], ratio2[row] * iref2[row])
    _, bound = BENCH_TARGETS["tail2_error_pct"]
    print(f"{kit_name} tt: reltol {reltol:g} lets I2 at code 0 ({1e6 * ratio2[row] * iref2[row]:.2f} uA of "
          f"{1e3 * total[row]:.3f} mA) wander {wander:.3f} %, against a tenth of {bound:g} %")
    assert wander <= bound / 10


@pytest.mark.parametrize("text, message", [
    ("option reltol=4e-6\nsetplot new\nlet {$codeplot}.total[$k] = i(vap) + i(van)\n", None),
    ("setplot new\nlet {$codeplot}.total[$k] = i(vap) + i(van)\noption reltol=1e-6\n", "sets no reltol"),
    ("option reltol=1e-6x\nlet {$codeplot}.total[$k] = i(vap) + i(van)\n", "could not convert"),
    ("option reltol=1e-6\n", "reads no tail current"),
], ids=["just_past_the_bound", "set_after_the_readings", "garbled", "no_readings"])
def test_dc_deck_reltol_reader_cases(text, message):
    print("checking the dc deck's reltol reader on a tolerance just past the bound and on broken decks")
    if message:
        with pytest.raises(ValueError, match=message):
            dc_deck_tail_reltol(text)
        return
    assert tail_wander_pct(dc_deck_tail_reltol(text), 2.74e-3, 5e-6) > 0.4
