# Sizing study tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tisane_tiles.sizing import report, search, sweep, verify
from tisane_tiles.sizing.fitted import CornerModel, Lookup
from tisane_tiles.sizing.kitdata import StudyError, study_kit

ROOT = Path(__file__).resolve().parents[1]


def small_sweep(path, rows=None, header=None):
    """Write a sweep file of 5 gate by 4 source points with a square-law current."""
    vg = 0.99 + np.arange(5) * sweep.STEP
    vs = np.arange(4) * sweep.STEP
    header = header or (f"# sweep kit=sky130 l=0.15 corner=tt vg={vg[0]:.4f}:5 vs={vs[0]:.4f}:4 step={sweep.STEP} "
                        "perturbation=none delta=0")
    if rows is None:
        rows = [f"{g:.6f} {s:.6f} {1e-4 * (g - s - 0.5) ** 2:.9e}" for s in vs for g in vg]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_sweep_file_reads_back(tmp_path):
    print("reading a small sweep file")
    finger = sweep.read(small_sweep(tmp_path / "good.txt"))
    assert finger.current.shape == (5, 4)
    assert finger(1.0, 0.005) == pytest.approx(1e-4 * (1.0 - 0.005 - 0.5) ** 2, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing"),
    ("header", "no header"),
    ("garbled", "not three numbers"),
    ("short", "not 20 finite rows"),
    ("nan", "not 20 finite rows"),
    ("grid", "header"),
])
def test_bad_sweep_file_fails(tmp_path, damage, message):
    print(f"checking that a {damage} sweep file is refused")
    path = small_sweep(tmp_path / "sweep.txt")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text("\n".join(lines[1:]))
    elif damage == "garbled":
        path.write_text("\n".join(lines[:5] + ["0.99 0.0 one"] + lines[6:]))
    elif damage == "short":
        path.write_text("\n".join(lines[:-1]))
    elif damage == "nan":
        path.write_text("\n".join(lines[:3] + ["1.0 0.0 nan"] + lines[4:]))
    elif damage == "grid":
        path.write_text("\n".join([lines[0].replace("vg=0.9900", "vg=0.9000")] + lines[1:]))
    with pytest.raises(StudyError, match=message):
        sweep.read(path)


@pytest.mark.parametrize("sense, values, expected", [
    ("min", {"tt": 6.0, "ss_hot_low": 5.2}, ("ss_hot_low", 5.2)),
    ("min", {"ss_hot_low": 5.2, "tt": 6.0}, ("ss_hot_low", 5.2)),
    ("max", {"tt": 3.1, "ff_cold_high": 3.6}, ("ff_cold_high", 3.6)),
    ("max", {"ff_cold_high": 3.6, "tt": 3.1}, ("ff_cold_high", 3.6)),
])
def test_worst_corner_pick_in_both_orders(sense, values, expected):
    print(f"picking the {sense} of {values}")
    value, corner = search.worst(values, sense)
    assert (corner, value) == expected


def test_worst_corner_refuses_missing_values():
    print("checking that a missing or NaN corner value fails")
    with pytest.raises(StudyError):
        search.worst({}, "min")
    with pytest.raises(StudyError, match="ss_hot_low"):
        search.worst({"tt": 6.0, "ss_hot_low": float("nan")}, "min")


@pytest.mark.parametrize("name", list(search.TARGETS))
def test_case_just_past_each_target_fails(name):
    sense, bound = search.TARGETS[name]
    past = bound * (1 - 1e-4) if sense == "min" else bound * (1 + 1e-4)
    print(f"checking {name} at {bound} and just past it at {past}")
    assert search.meets(bound, search.TARGETS[name])
    assert not search.meets(past, search.TARGETS[name])
    assert search.margin(past, search.TARGETS[name]) < 0 < search.margin(bound * 1.01 if sense == "min" else bound * 0.99,
                                                                         search.TARGETS[name])
    assert not search.meets(float("nan"), search.TARGETS[name])


def test_codes_step_evenly():
    print("checking the I2 codes")
    codes = search.code_currents(0.4e-3, 0.1e-3)
    assert codes[search.DEFAULT_CODE] == pytest.approx(0.4e-3)
    assert np.allclose(np.diff(codes), 0.1e-3)
    assert len(codes) == 8


def test_density_outside_the_table_fails():
    print("checking that a tail density off the table is refused")
    with pytest.raises(StudyError, match="outside the table"):
        Lookup(np.array([1.0]))


class FlatTables:
    """Stand-in functionals whose tables do not depend on the tail density."""

    def __init__(self, outer, inner):
        self.outer = outer
        self.inner = inner

    def at(self, part, name, lookup):
        value = (self.outer if part == "outer" else self.inner)[name]
        return np.full(lookup.index.shape, value)


def test_offset_budget_against_hand_calculation():
    print("comparing the offset budget with a hand calculation")
    # Outer devices 2 mS wide and 0.5 mS narrow per Wu unit, inner 1 mS a finger, 1 mV^2 a finger
    outer = {"gm0": 1e-3, "gp40": 0, "gm40": 0, "a1": 1e-3, "a3": 0.1, "source": 0.3, "vdsat_room": 0.3, "g_wide": 2e-3,
             "g_narrow": 0.5e-3, "offset_var": 1e-6}
    inner = {"gm0": 0.0, "gp40": 0, "gm40": 0, "a1": 0.0, "a3": 0, "source": 0.3, "vdsat_room": 0.3, "g_finger": 1e-3,
             "offset_var": 1e-6}
    design = search.Design(np.array([1]), np.array([4]), np.array([1e-5]), [np.array([1e-5])] * 8, ratio=4)
    parts = search.offset(FlatTables(outer, inner), design, 3, tail_sigma_rel=0.01)

    # Hand: gm0 = 1 mS; each outer pair 2 g1 g2/(g1+g2) = 0.8 mS with 1/4 + 1 finger variances
    outer_hand = np.sqrt(2 * 0.8e-3**2 * 1e-6 * (1 / 4 + 1)) / 1e-3
    inner_hand = np.sqrt((4e-3) ** 2 * 1e-6 * (2 / 4)) / 1e-3
    tail_hand = (1.5 / 2.5) * np.sqrt(2) * 0.01 * 1e-5 / 1e-3
    assert parts["outer_mv"][0] == pytest.approx(outer_hand * 1e3)
    assert parts["inner_mv"][0] == pytest.approx(inner_hand * 1e3)
    assert parts["tail13_mv"][0] == pytest.approx(tail_hand * 1e3)
    assert parts["total_mv"][0] == pytest.approx(1e3 * np.sqrt(outer_hand**2 + inner_hand**2 + tail_hand**2))


def test_band_edge_of_a_pole_and_of_a_rise():
    print("finding the band edge of a single pole and of a rising response")
    frequency = np.logspace(6, 11, 2001)
    pole = 1 / (1 + 1j * frequency / 2e9)
    edge, how = verify.band_edge(frequency, pole)
    assert how == "fall" and edge == pytest.approx(2e9, rel=0.01)
    rise = 1 + 1j * frequency / 3e9
    edge, how = verify.band_edge(frequency, rise)
    assert how == "rise" and edge == pytest.approx(3e9, rel=0.01)


def test_zero_crossing():
    print("finding the zero of a line and refusing a curve with two")
    vin = np.linspace(-0.01, 0.01, 101)
    assert verify.zero_crossing(vin, 2e-3 * (vin - 1.3e-3), "a line") == pytest.approx(1.3e-3)
    with pytest.raises(StudyError, match="2 times"):
        verify.zero_crossing(vin, vin**2 - 1e-5, "a parabola")


def test_garbled_simulation_output_fails(tmp_path):
    print("checking that a short or garbled ngspice output is refused")
    (tmp_path / "bad.txt").write_text("1 2 3\n4 5 x\n")
    with pytest.raises(StudyError):
        verify.read_columns(tmp_path / "bad.txt", 2)
    with pytest.raises(StudyError):
        verify.read_columns(tmp_path / "missing.txt", 2)


def test_unknown_kit_is_refused():
    print("checking that the study refuses the made-up kit nokit")
    with pytest.raises(StudyError, match="nokit"):
        study_kit("nokit")
    done = subprocess.run([sys.executable, "-m", "tisane_tiles.sizing", "--kit", "nokit"], capture_output=True, text=True)
    assert done.returncode == 2 and "nokit" in done.stderr


def test_parameter_file_missing_a_size_fails(tmp_path):
    print("checking that a parameter file without Wu is refused")
    text = (ROOT / "design" / "triplet_sky130.toml").read_text()
    (tmp_path / "cut.toml").write_text(text.replace("wu_fingers", "wu_count"))
    with pytest.raises(StudyError, match="pairs.wu_fingers"):
        report.read_design(tmp_path / "cut.toml")
    with pytest.raises(StudyError, match="cannot be read"):
        report.read_design(tmp_path / "none.toml")


def test_judge_keeps_a_missing_corner_as_a_miss():
    print("checking that a corner without a figure fails the point in the search")
    table = {"gm0": 1e-2, "gp40": 1.2e-2, "gm40": 1.2e-2, "a1": 1e-2, "a3": 1.0, "source": 0.3, "vdsat_room": 0.3, "g_wide": 2e-3,
             "g_narrow": 0.5e-3, "g_finger": 1e-3, "offset_var": 1e-8}
    broken = dict(table, source=float("nan"))
    design = search.Design(np.array([10]), np.array([10]), np.array([1e-4]),
                           [np.array([1e-5 * (k + 1)]) for k in range(8)], ratio=8)
    inner = dict(table, gm0=0.5e-2, gp40=0.4e-2, gm40=0.4e-2, a1=0.5e-2, a3=0.5)
    good = search.judge({"tt": FlatTables(table, inner)}, design, (0.01, 1e-5), 4e-5)
    bad = search.judge({"tt": FlatTables(table, inner), "ss_hot_low": FlatTables(broken, inner)}, design, (0.01, 1e-5), 4e-5)
    assert np.isfinite(good["source_min_v"][0])
    assert np.isnan(bad["source_min_v"][0]) and bad["score"][0] == -np.inf


def test_given_point_spreads_i2_over_the_codes():
    from tisane_tiles.sizing.study import given_point
    print("reading a given point to check in place of the search")
    kit = study_kit("sky130")
    entry = given_point(kit, "0.35,25,70,1.36,0.005,0.635,1.3,0.2")
    design = entry["design"]
    assert (int(design.wu[0]), int(design.w2[0])) == (25, 70)
    assert design.i1[0] == pytest.approx(1.36e-3)
    i2 = [float(c[0]) for c in design.i2]
    assert len(i2) == search.CODES
    assert i2[0] == pytest.approx(5e-6) and i2[-1] == pytest.approx(0.635e-3)
    assert i2[search.DEFAULT_CODE] == pytest.approx(0.275e-3)
    assert (entry["l"], entry["vcm"], entry["drop"]) == (0.35, 1.3, 0.2)


@pytest.mark.parametrize("text, message", [
    ("0.35,25,70,1.36,0.005,0.635,1.3", "is not"),
    ("0.35,25,seventy,1.36,0.005,0.635,1.3,0.2", "is not"),
    ("0.36,25,70,1.36,0.005,0.635,1.3,0.2", "not one of the study's lengths"),
    ("0.35,25,70.5,1.36,0.005,0.635,1.3,0.2", "whole finger counts"),
    ("0.35,25,70,1.36,0.635,0.005,1.3,0.2", "no rising I2 span"),
    ("0.35,25,70,1.36,0.005,0.635,3.0,0.2", "outside"),
])
def test_garbled_given_point_fails(text, message):
    from tisane_tiles.sizing.study import given_point
    print(f"checking that the point {text} is refused")
    with pytest.raises(StudyError, match=message):
        given_point(study_kit("sky130"), text)


@pytest.mark.parametrize("margin, missed", [(-0.003, True), (0.0, False), (0.01, False)])
def test_tuning_missed_reads_the_tuning_margin(margin, missed):
    from tisane_tiles.sizing.study import tuning_missed
    print(f"judging a candidate with a tuning margin of {margin}")
    item = {"bench": {"imd3_tuning_db": {"margin": margin}, "gm0_ms": {"margin": -0.5}}}
    assert tuning_missed(item) is missed


def test_failed_candidate_is_no_tuning_miss():
    from tisane_tiles.sizing.study import tuning_missed
    print("checking that a candidate that never ran is not taken for a tuning miss")
    assert not tuning_missed({"failed": "ngspice stopped", "bench": {}})


def bench_item(tuning, drop=0.3, tag="a1_l0.25"):
    """A candidate judged from hand-made bench figures at two corners, every figure met but the tuning."""
    from tisane_tiles.sizing import candidates
    corners = ("tt", "ss_hot_low")
    dc = {c: {"gm0_ms": 7.0, "expansion_p40": 1.15, "expansion_m40": 1.15, "supply_ma": 3.5,
              "tail13_error_pct": 1.0, "tail2_error_pct": 0.5} for c in corners}
    figures = {"dc": dc, "twotone": {c: {"imd3_tuning_db": t} for c, t in zip(corners, tuning)},
               "ac": {c: {"gm_bw_ghz": 3.0} for c in corners}}
    rows, least = candidates.judge(figures, "sky130")
    return {"tag": tag, "entry": {"l": 0.25, "drop": drop}, "bench": rows, "least_margin": least}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
@pytest.mark.parametrize("offset, missed", [(-0.01, True), (0.01, False)])
def test_tuning_missed_just_past_and_just_inside_the_budget(offset, missed, order):
    from tisane_tiles.sizing.candidates import BENCH_TARGETS
    from tisane_tiles.sizing.study import tuning_missed
    sense, budget = BENCH_TARGETS["imd3_tuning_db"]
    assert sense == "min"
    tuning = (budget + offset, budget + 1.0)
    if order == "worst last":
        tuning = tuning[::-1]
    print(f"judging a tuning of {tuning} dB against the {budget:g} dB budget, {order}")
    assert tuning_missed(bench_item(tuning)) is missed


@pytest.mark.parametrize("damage", ["no bench", "no tuning row", "no margin", "margin None", "margin text",
                                    "margin bool", "margin nan", "margin inf"])
def test_tuning_missed_refuses_a_missing_or_garbled_margin(damage):
    from tisane_tiles.sizing.study import tuning_missed
    print(f"checking that a candidate with {damage} is refused")
    item = bench_item((13.0, 13.5))
    row = item["bench"]["imd3_tuning_db"]
    if damage == "no bench":
        del item["bench"]
    elif damage == "no tuning row":
        del item["bench"]["imd3_tuning_db"]
    elif damage == "no margin":
        del row["margin"]
    else:
        row["margin"] = {"margin None": None, "margin text": "-0.1", "margin bool": True,
                         "margin nan": float("nan"), "margin inf": float("inf")}[damage]
    with pytest.raises(StudyError, match="tuning margin"):
        tuning_missed(item)


@pytest.mark.parametrize("figure", [float("nan"), float("inf"), "13.0", None])
@pytest.mark.parametrize("corner", [0, 1])
def test_garbled_tuning_figure_at_either_corner_fails(figure, corner):
    print(f"checking that a tuning figure of {figure!r} at corner {corner} is refused")
    tuning = [13.0, 13.0]
    tuning[corner] = figure
    with pytest.raises(StudyError, match="imd3_tuning_db"):
        bench_item(tuning)


def test_retry_takes_only_tuning_misses_at_lowered_outputs():
    from tisane_tiles.sizing.candidates import BENCH_TARGETS
    from tisane_tiles.sizing.study import lowered_misses
    drops = study_kit("sky130").drop_candidates()
    lowest, raised = min(drops), sorted(drops)[1]
    budget = BENCH_TARGETS["imd3_tuning_db"][1]
    print(f"picking the candidates to retry at a {lowest} V drop from misses and passes at {raised} and {lowest} V")
    missed_raised = bench_item((budget - 0.01, budget + 1.0), raised, "missed at the raised drop")
    met_raised = bench_item((budget + 0.01, budget + 1.0), raised, "met at the raised drop")
    missed_lowest = bench_item((budget - 0.01, budget + 1.0), lowest, "missed at the lowest drop")
    failed = {"tag": "failed", "entry": {"l": 0.25, "drop": raised}, "failed": "ngspice stopped",
              "least_margin": -np.inf, "bench": {}}
    confirmed = [met_raised, missed_lowest, missed_raised, failed]
    assert lowered_misses(confirmed, lowest) == [missed_raised]
    assert lowered_misses(confirmed[::-1], lowest) == [missed_raised]
    assert lowered_misses([met_raised, missed_lowest, failed], lowest) == []


@pytest.mark.parametrize("drop", [None, "0.3", float("nan"), 0.1])
def test_retry_refuses_a_missing_or_garbled_drop(drop):
    from tisane_tiles.sizing.study import lowered_misses
    print(f"checking that a tuning miss with an output drop of {drop!r} is refused")
    item = bench_item((11.0, 13.0))
    if drop is None:
        del item["entry"]["drop"]
    else:
        item["entry"]["drop"] = drop
    with pytest.raises(StudyError, match="output drop"):
        lowered_misses([item], min(study_kit("sky130").drop_candidates()))


@pytest.mark.parametrize("log, message", [
    ("gm0_ms = 8.5\nexpansion_p40 = e\n", r"expansion_p40 = e, which is not a number"),
    ("gm0_ms = 8.5\ngm0_ms = 8.6\n", r"printed gm0_ms twice"),
], ids=["not_a_number", "twice"])
def test_printed_figures_refuse_a_garbled_line(log, message):
    from tisane_tiles.sizing.candidates import printed_figures

    print(f"checking that a deck's printed figures are refused: {message}")
    with pytest.raises(StudyError, match=message):
        printed_figures(log)


def test_printed_figures_read_each_number():
    from tisane_tiles.sizing.candidates import printed_figures

    print("checking that a deck's printed figures are read once each, as numbers")
    assert printed_figures("gm0_ms = 8.5\n  expansion_p40 = 1.18e0\nnote = text\n") == {"gm0_ms": 8.5,
                                                                                        "expansion_p40": 1.18}
