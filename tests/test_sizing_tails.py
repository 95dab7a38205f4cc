# Cascode tails, source nodes and bench targets of the sizing study

import math

import numpy as np
import pytest

from tisane_tiles.sizing import band, candidates, cascode, kitdata, search
from tisane_tiles.sizing.kitdata import StudyError, finger_geometry, study_kit


def curve(errors, start=0.0, step=0.1):
    """A mirror curve: output voltages and the error at each."""
    voltage = start + step * np.arange(len(errors))
    return voltage, np.array(errors, float)


@pytest.mark.parametrize("order", ["tt first", "ss_hot_low first"])
def test_worst_tail_error_over_the_range_in_both_orders(order):
    print(f"picking the worst tail error over two corners' ranges, {order}")
    curves = {"tt": curve([9.0, 1.0, -2.5, 0.5, 3.0]), "ss_hot_low": curve([9.0, 0.2, 2.0, -3.1, 9.0])}
    ranges = {"tt": (0.1, 0.3), "ss_hot_low": (0.1, 0.3)}
    if order != "tt first":
        ranges = dict(reversed(list(ranges.items())))
    error, corner, voltage = cascode.worst_over_range(curves, ranges)
    assert error == pytest.approx(-3.1) and corner == "ss_hot_low" and voltage == pytest.approx(0.3)


def test_worst_tail_error_takes_the_range_ends_between_points():
    print("checking that a range end between two sweep points is judged by interpolation")
    curves = {"tt": curve([0.0, 2.0, 8.0])}
    error, corner, voltage = cascode.worst_over_range(curves, {"tt": (0.0, 0.15)})
    assert error == pytest.approx(5.0) and voltage == pytest.approx(0.15)


def test_worst_tail_error_is_the_larger_magnitude_of_either_sign():
    print("picking -4.2 % over +4.1 % and then +4.3 % over -4.2 %")
    assert cascode.worst_over_range({"tt": curve([4.1, -4.2])}, {"tt": (0.0, 0.1)})[0] == pytest.approx(-4.2)
    assert cascode.worst_over_range({"tt": curve([-4.2, 4.3])}, {"tt": (0.0, 0.1)})[0] == pytest.approx(4.3)


@pytest.mark.parametrize("curves, ranges, message", [
    ({"tt": curve([1.0, 2.0])}, {"ff_hot_low": (0.0, 0.1)}, "no mirror curve"),
    ({"tt": curve([1.0, 2.0])}, {"tt": (0.0, 0.5)}, "outside the sweep"),
    ({"tt": curve([1.0, 2.0])}, {"tt": (0.1, 0.0)}, "not a range"),
    ({"tt": curve([1.0, float("nan")])}, {"tt": (0.0, 0.1)}, "not a number"),
    ({}, {}, "no output range"),
])
def test_bad_tail_curves_fail(curves, ranges, message):
    print(f"checking that the tail error refuses: {message}")
    with pytest.raises(StudyError, match=message):
        cascode.worst_over_range(curves, ranges)


def test_need_is_where_the_mirror_leaves_its_saturated_line():
    print("finding the need of a mirror that loses current below 0.3 V, against the hand value")
    voltage = np.round(np.arange(0, 1.21, 0.01), 6)
    line = 1e-4 * (1 + 0.05 * voltage)
    current = np.where(voltage >= 0.3, line, line * (1 - 0.2 * (0.3 - voltage) / 0.3))
    need = cascode.need_voltage(voltage, current, 1.2)
    # By hand: 1 % below the line where 0.2 (0.3 - v) / 0.3 = 0.01, at v = 0.285 V
    assert need == pytest.approx(0.285, abs=1e-3)


def test_need_refuses_a_dead_mirror():
    print("checking that a mirror with no current has no need")
    voltage = np.linspace(0, 1.2, 121)
    with pytest.raises(StudyError):
        cascode.need_voltage(voltage, np.zeros_like(voltage), 1.2)


def test_search_needs_keep_the_margin_at_ss_cold_low_only():
    print("checking that the headroom margin applies at ss_cold_low and nowhere else")
    needs = cascode.search_needs({"ss_cold_low": 0.3, "tt": 0.3}, {"ss_cold_low": 0.2, "tt": 0.25})
    assert needs["ss_cold_low"] == pytest.approx((0.3, 0.2))
    assert needs["tt"] == pytest.approx((0.3 - cascode.HEADROOM_TARGET, 0.25 - cascode.HEADROOM_TARGET))


def test_operating_point_outside_the_windows_is_refused():
    print("checking the common-mode and drop windows of both kits, just inside and just past")
    for name in ("sky130", "sg13g2"):
        kit = study_kit(name)
        low, high = kit.vcm_window
        assert kit.at(high, kit.drop_window[0]).vcm == high
        with pytest.raises(StudyError, match="common mode"):
            kit.at(high + 1e-3, kit.drop_window[0])
        with pytest.raises(StudyError, match="common mode"):
            kit.at(low - 1e-3, kit.drop_window[0])
        with pytest.raises(StudyError, match="drop"):
            kit.at(low, kit.drop_window[1] + 1e-3)


def test_sky130_finger_shares_match_the_symbol_expressions():
    print("comparing one finger's diffusion with the SKY130 symbol's expressions for nf = 4 and 5")
    for nf in (4, 5):
        w = 5.0
        total_w = w * nf
        sources_at_ends = finger_geometry("sky130", w, nf, drains_at_ends=False)
        assert sources_at_ends["ad"] * nf == pytest.approx(int((nf + 1) / 2) * total_w / nf * 0.29)
        assert sources_at_ends["as"] * nf == pytest.approx(int((nf + 2) / 2) * total_w / nf * 0.29)
        drains_at_ends = finger_geometry("sky130", w, nf, drains_at_ends=True)
        assert drains_at_ends["ad"] == pytest.approx(sources_at_ends["as"])
        assert drains_at_ends["ps"] == pytest.approx(sources_at_ends["pd"])


def test_sg13g2_finger_shares_match_the_model_wrapper():
    print("comparing a row of two SG13G2 fingers with the sg13_lv_nmos wrapper's own areas for ng = 2")
    z1, z2 = kitdata.read_diffusion("sg13g2")
    w = 5.0
    # The wrapper puts the sources at the ends for an even ng: as = w/ng (2 z1), ad = w/ng z2/2 ng
    wrapper_as, wrapper_ad = w * 2 * z1, w * z2 / 2 * 2
    shares = finger_geometry("sg13g2", w, 2, drains_at_ends=False)
    assert 2 * shares["as"] == pytest.approx(wrapper_as)
    assert 2 * shares["ad"] == pytest.approx(wrapper_ad)
    with pytest.raises(StudyError, match="drains at both ends"):
        finger_geometry("sg13g2", w, 3, drains_at_ends=True)


def node(**change):
    """A source node of round numbers: 8 mS and 1 mS, 1.2 on the source, capacitance in proportion."""
    values = dict(gm_wide=8e-3, gm_narrow=1e-3, gs_wide=9.6e-3, gs_narrow=1.2e-3, csg_wide=0.8e-12, csg_narrow=0.1e-12,
                  css_wide=1.6e-12, css_narrow=0.2e-12, cds_wide=0.0, cds_narrow=0.0, c_cascode=0.2e-12, c_wiring=0.0)
    values.update(change)
    return band.SourceNode(**values)


def test_gm_response_at_low_frequency_is_the_hand_value():
    print("comparing the band model's gm at 10 MHz with the hand value of two unequal pairs less the inner pair")
    n = node()
    # By hand: vs = (8 - 1) / 2 / (9.6 + 1.2) per volt; each pair gives (8 + 1) / 2 - (9.6 - 1.2) vs
    source = 3.5e-3 / 10.8e-3
    hand = 2 * (4.5e-3 - 8.4e-3 * source) - 2e-3
    assert abs(band.gm_response(n, 2e-3, 0.0)[0]) == pytest.approx(hand, rel=1e-3)


def test_source_capacitance_raises_gm_and_cx_holds_it():
    print("checking that C_S makes gm rise, that the hand Cx flattens it, and that twice that makes it fall")
    n = node()
    edge, how = band.band_edge(band.FREQUENCIES, band.gm_response(n, 2e-3, 0.0))
    assert how == "rise" and edge < 5e9

    # By hand: the source moves as at DC when (csgA - csgB + Cx) / (cssA + cssB + Cc + Cx) = 2 vs(DC)
    moves = 2 * 3.5e-3 / 10.8e-3
    exact = (moves * (1.8e-12 + 0.2e-12) - 0.7e-12) / (1 - moves)
    flat = band.band_edge(band.FREQUENCIES, band.gm_response(n, 2e-3, exact))
    assert flat[1] == "none"
    over = band.band_edge(band.FREQUENCIES, band.gm_response(n, 2e-3, 2 * exact))
    assert over[1] == "fall" and over[0] < 5e9
    choice = band.choose_cx({"tt": n}, {"tt": 2e-3}, {"tt": 1.0}, 1e9)
    assert choice["band_hz"] > 10 * edge
    assert choice["edge_f"] is not None and choice["edge_f"] > choice["cx_f"]


def test_f_source_is_the_hand_value():
    print("checking f_S = (gmA + gmB) / (2 pi C_S)")
    n = node()
    assert n.f_source == pytest.approx(9e-3 / (2 * math.pi * (1.8e-12 - 0.9e-12 + 0.2e-12)))


def bench_figures(tuning=(13.0, 12.5), band_ghz=(3.0, 1.5), tail13=(1.0, -4.5)):
    corners = ("tt", "ss_hot_low")
    dc = {c: {"gm0_ms": 7.0, "expansion_p40": 1.15, "expansion_m40": 1.15, "supply_ma": 3.5,
              "tail13_error_pct": t, "tail2_error_pct": 0.5} for c, t in zip(corners, tail13)}
    return {"dc": dc, "twotone": {c: {"imd3_tuning_db": t} for c, t in zip(corners, tuning)},
            "ac": {c: {"gm_bw_ghz": b} for c, b in zip(corners, band_ghz)}}


def test_bench_judge_takes_the_worst_corner_in_both_orders():
    print("judging bench figures with the worst corner first and last")
    rows, least = candidates.judge(bench_figures(), "sky130")
    assert rows["imd3_tuning_db"]["corner"] == "ss_hot_low" and rows["gm_bw_ghz"]["value"] == 1.5
    rows, _ = candidates.judge(bench_figures(tuning=(12.5, 13.0), band_ghz=(1.5, 3.0)), "sky130")
    assert rows["imd3_tuning_db"]["corner"] == "tt" and rows["gm_bw_ghz"]["corner"] == "tt"


def test_bench_judge_bounds_the_tail_error_by_magnitude():
    print("checking that a tail error of -4.5 % misses and one of +3.9 % holds")
    rows, least = candidates.judge(bench_figures(tail13=(1.0, -4.5)), "sky130")
    assert rows["tail13_error_pct"]["margin"] < 0 and least < 0
    rows, least = candidates.judge(bench_figures(tail13=(3.9, -1.0)), "sky130")
    assert rows["tail13_error_pct"]["margin"] > 0


def test_bench_judge_just_past_the_band_and_the_tuning():
    print("checking the band at 1.3 GHz and just under, and the tuning at 12 dB and just under")
    rows, _ = candidates.judge(bench_figures(tuning=(12.0, 12.0), band_ghz=(1.3, 1.3)), "sky130")
    assert rows["gm_bw_ghz"]["margin"] == pytest.approx(0) and rows["imd3_tuning_db"]["margin"] == pytest.approx(0)
    rows, least = candidates.judge(bench_figures(tuning=(12.0, 11.99), band_ghz=(1.3, 1.299)), "sky130")
    assert rows["gm_bw_ghz"]["margin"] < 0 and rows["imd3_tuning_db"]["margin"] < 0 and least < 0
    rows, _ = candidates.judge(bench_figures(band_ghz=(3.3, 3.19)), "sg13g2")
    assert rows["gm_bw_ghz"]["margin"] < 0


def test_bench_judge_refuses_a_missing_figure():
    print("checking that a corner without its tuning figure is refused")
    figures = bench_figures()
    del figures["twotone"]["tt"]["imd3_tuning_db"]
    with pytest.raises(StudyError, match="imd3_tuning_db"):
        candidates.judge(figures, "sky130")


def test_search_targets_hold_the_budgets():
    print("checking the search's targets against the budgets of the plan")
    assert search.TARGETS["expansion_p40"] == ("min", 1.12) and search.TARGETS["tails_k7_ma"] == ("max", 3.55)
    assert search.TARGETS["tuning_db"][1] > 12.0 and search.TARGETS["tail_headroom_v"] == ("min", 0.15)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tail_fingers_keep_the_centroid_count_rule(kit_name):
    from tisane_tiles.sizing import tails

    kit = study_kit(kit_name)
    print(f"{kit_name}: I1 of 1.36 mA on 25 um fingers at 25 uA takes 56 (54.4 rounded up to an even count)")
    assert tails.fingers_for(1.36e-3, kit) == 56
    assert tails.unit_current(1.36e-3, kit) == pytest.approx(1.36e-3 / 56)
    print(f"{kit_name}: 1.35 mA takes 54 and 1.375 mA (55, odd) takes 56")
    assert tails.fingers_for(1.35e-3, kit) == 54
    assert tails.fingers_for(1.375e-3, kit) == 56
    print(f"{kit_name}: a finger never carries more than the unit current")
    for current in np.arange(0.8e-3, 1.8e-3, 0.01e-3):
        count = tails.fingers_for(current, kit)
        assert count % 2 == 0 and current / count <= 25e-6 * (1 + 1e-6)
    print(f"{kit_name}: a current that is not positive is refused")
    for current in (0.0, -1e-3, float("nan")):
        with pytest.raises(StudyError, match="not a positive current"):
            tails.fingers_for(current, kit)


def test_i2_fingers_carry_the_top_code():
    from tisane_tiles.sizing import tails

    print("I2 of 0.635 mA at 24.29 uA a finger takes 27 fingers (26.15 rounded up), 0.595 mA at 24.17 uA takes 25")
    assert tails.i2_fingers_for(0.635e-3, 1.36e-3 / 56) == 27
    assert tails.i2_fingers_for(0.595e-3, 1.16e-3 / 48) == 25


def code_errors(**changed):
    """Every code's I2 mirror error as the every-code check gives it, 1 % unless changed."""
    errors = {code: (1.0, "tt", 0.5) for code in cascode.CODES}
    errors.update({int(name[1:]): (value, "ss_cold_low", 0.4) for name, value in changed.items()})
    return errors


@pytest.mark.parametrize("error", [4.01, -4.01])
def test_i2_mirror_just_past_the_limit_fails(error):
    print(f"checking that {error:+.2f} % at code 0 misses the 4 % limit")
    worst, code, held = cascode.codes_within(code_errors(k0=error))
    assert (worst, code, held) == (error, 0, False)
    row = candidates.mirror_row(code_errors(k0=error))
    assert row["margin"] < 0 and row["corner"] == "ss_cold_low, code 0"


@pytest.mark.parametrize("error", [3.99, -3.99, 4.0])
def test_i2_mirror_just_inside_the_limit_holds(error):
    print(f"checking that {error:+.2f} % at code 7 holds the 4 % limit")
    worst, code, held = cascode.codes_within(code_errors(k7=error))
    assert (worst, code, held) == (error, 7, True)
    assert candidates.mirror_row(code_errors(k7=error))["margin"] >= 0


def test_i2_mirror_worst_code_in_both_orders():
    print("picking the worst code with the larger error first and last")
    assert cascode.codes_within(code_errors(k1=-3.0, k6=2.0))[:2] == (-3.0, 1)
    assert cascode.codes_within(code_errors(k1=2.0, k6=-3.0))[:2] == (-3.0, 6)


def test_i2_mirror_missing_or_garbled_code_fails():
    print("checking that a missing code and a code that is not a number are refused")
    errors = code_errors()
    del errors[3]
    with pytest.raises(StudyError, match="code 3"):
        cascode.codes_within(errors)
    with pytest.raises(StudyError, match="not a number"):
        cascode.codes_within(code_errors(k5=float("nan")))


@pytest.mark.parametrize("finger_w", [5.0, 10.5, 13.0])
def test_search_grid_walks_even_tails_and_whole_fingers(finger_w):
    print(f"walking the search grid at {finger_w} um fingers")
    wu, w2, i1, _, _ = search.grid(finger_w)
    counts = np.round(i1 / 10e-6).astype(int)
    assert np.all(counts % 2 == 0) and np.allclose(counts * 10e-6, i1)
    assert wu.min() >= 1 and w2.min() >= 1 and np.all(w2 % 2 == 0)
    assert wu.min() * finger_w == pytest.approx(40, abs=finger_w / 2)
    assert wu.max() * finger_w == pytest.approx(960, abs=finger_w / 2)
    assert w2.max() * finger_w == pytest.approx(1280, abs=finger_w / 2)
