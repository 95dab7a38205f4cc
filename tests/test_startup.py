# Start-up of the tail bias from a cold supply

from pathlib import Path

import pytest

from tisane_tiles.startup import (EXPECTED_PCT, HYSTERESIS_PCT, NODE_SPREAD_MV, NODES, SETTLE_PCT,
                                  SETTLE_SHARE, SOLUTIONS, TOTAL_SPREAD_PCT, TRAN_TO_DC_PCT, StartupError,
                                  check_core, startup_failures, startup_figures)

KITS = ("sky130", "sg13g2")
ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot_low", "ff_cold_high", "ss_cold_low", "ff_hot_low")


def run_corners(kit_name, netlist, conditions, folder):
    """Run the start-up bench at every corner of a kit; return {corner: (figures, seconds)}."""
    from tisane_tiles.schematic import deck
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import run_all

    check_core(netlist)
    kit = study_kit(kit_name)
    corners = kit.corners()
    jobs = [(deck(kit, corner, conditions, netlist, "startup", ROOT / "benches"), Path(folder) / corner.name)
            for corner in corners]
    print(f"\nrunning the start-up bench of {kit_name} at {', '.join(c.name for c in corners)}", flush=True)
    logs = run_all(kit, jobs)

    # Take each run's wall time from its deck, written just before ngspice starts, to its log, written at the end
    done = {}
    for corner, (_, run_folder), log in zip(corners, jobs, logs):
        seconds = (run_folder / "run.out").stat().st_mtime - (run_folder / "run.sp").stat().st_mtime
        figures = startup_figures(log)
        done[corner.name] = (figures, seconds)
        print(f"{kit_name} {corner.name}: {seconds:.1f} s; {summary(figures)}", flush=True)
    return done


def summary(figures):
    return (f"total {figures['tran_total_ua']:.1f} uA at the end, DC {figures['op_total_ua']:.1f} uA, "
            f"expected {figures['expect_ua']:.1f} uA ({figures['expected_error_pct']:+.2f} %); "
            f"end to DC {figures['tran_to_dc_pct']:+.4f} %, settled at {figures['settle_us']:.2f} us "
            f"of {figures['stop_us']:.0f} us, then moves {figures['settle_pct']:.2g} %; "
            f"solutions apart {figures['node_spread_mv']:.3f} mV ({figures['node_spread_at']}) and "
            f"{figures['total_spread_pct']:.4f} %; hysteresis {figures['hysteresis_pct']:.4f} % "
            f"({figures['hysteresis_at']}); tails {figures['tail13_error_pct']:+.2f} % and "
            f"{figures['tail2_error_pct']:+.2f} %; headroom {figures['headroom13_v']:.3f} and "
            f"{figures['headroom2_v']:.3f} V")


@pytest.fixture(scope="module")
def startup_runs(tmp_path_factory):
    from tisane_tiles.schematic import build_core

    done = {}

    def runs(kit_name):
        if kit_name not in done:
            build = tmp_path_factory.mktemp(f"startup_{kit_name}")
            netlist, conditions = build_core(kit_name, build, ROOT / "design", ROOT / "xschem")
            done[kit_name] = run_corners(kit_name, netlist, conditions, build / "runs")
        return done[kit_name]

    return runs


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit_name", KITS)
def test_bias_starts_to_one_state(startup_runs, kit_name, corner):
    runs = startup_runs(kit_name)
    assert corner in runs, f"{kit_name} has no corner {corner} in its limits file"
    figures, _ = runs[corner]
    print(f"{kit_name} {corner}: " + ", ".join(f"{node} {figures['op_' + node]:.4f} V" for node in NODES))
    assert startup_failures(figures) == []


# A stand-in core whose references sink an N-shaped current, ib + k (v - 0.6)^3 - m (v - 0.6). IB13 sees two
# stable states at 0.3 and 0.9 V at its nominal 20 uA. IB2's curve is centred on 10 uA, so at its nominal 20 uA
# it has one state, and between its folds at 5 and 15 uA a sweep up and a sweep down take different branches.
# As in the core, the IB2 branch sinks only while IB13 flows: its curve is scaled by the current through RB13
# against the nominal 20 uA, so the IB13 sweep, which scales IB2 along, keeps IB2 at one state. RL2 keeps the
# IB2 pin from floating with both references off.
TOY_CORE = """.subckt triplet_core INP INN OUTP OUTN IB13 IB2 VDD VSS
RB13 IB13 VB13 12k
GN13 VB13 VSS cur='20u + 1.111m*(v(vb13,vss)-0.6)*(v(vb13,vss)-0.6)*(v(vb13,vss)-0.6) - 100u*(v(vb13,vss)-0.6)'
CB13 VB13 VSS 10p
GN2 IB2 VSS cur='v(ib13,vb13)/0.24*(10u + 481u*(v(ib2,vss)-0.6)*(v(ib2,vss)-0.6)*(v(ib2,vss)-0.6) - 43.3u*(v(ib2,vss)-0.6))'
CB2 IB2 VSS 10p
RL2 IB2 VSS 100meg
GOUT OUTP VSS cur='1m*(v(vb13,vss) + v(ib2,vss))'
ROUTN OUTN VSS 1meg
RX13 X13 VSS 1k
RT1 T1 VSS 1k
RT3 T3 VSS 1k
RS1 S1 VSS 1k
RS3 S3 VSS 1k
RX2 X2 VSS 1k
RT2 T2 VSS 1k
RS2 S2 VSS 1k
.ends
"""

TOY_CONDITIONS = """.param vcm=0.9 vout_drop=0.4 code_default=3 code_top=7
.param ib13_nom=20u ib2_min=2u ib2_step=6u ratio13=50 ratio2=50
"""


def test_bench_finds_a_second_state_and_hysteresis(tmp_path):
    from tisane_tiles.schematic import deck
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import run

    kit = study_kit("sky130")
    (tmp_path / "toy_core.spice").write_text(TOY_CORE)
    (tmp_path / "toy_bench.spice").write_text(TOY_CONDITIONS)
    text = deck(kit, kit.corner("tt"), tmp_path / "toy_bench.spice", tmp_path / "toy_core.spice", "startup",
                ROOT / "benches")
    print("\nrunning the start-up bench on a stand-in core with a second state and hysteresis", flush=True)
    figures = startup_figures(run(kit, text, tmp_path / "run"))
    print(summary(figures))

    # Check that the start near VDD reaches the upper state of IB13, and that the IB2 sweeps part
    assert figures["op_vb13"] == pytest.approx(0.3, abs=0.01)
    assert figures["high_vb13"] == pytest.approx(0.9, abs=0.01)
    failures = startup_failures(figures)
    assert any("apart at ib13" in failure or "apart at vb13" in failure for failure in failures), failures
    assert figures["hysteresis_at"].startswith("IB2 "), figures["hysteresis_at"]
    assert figures["hysteresis_pct"] > 10 * HYSTERESIS_PCT


# Figures of a start-up log that passes every check, as the deck would echo them
def clean_figures():
    values = {"expect_ua": 3350.0, "ratio13": 155.0, "ratio2": 28.5, "vdd": 1.8, "tran_settle_pct": 1e-5,
              "tran_settle_us": 4.5, "tran_stop_us": 10.0}
    levels = dict(zip(NODES, (0.96, 0.72, 0.177, 0.173, 0.173, 0.46, 0.46, 0.66, 0.111, 0.109, 0.51)))
    for solution in SOLUTIONS:
        values[f"{solution}_total_ua"] = 3334.0
        values.update({f"{solution}_{node}": level for node, level in levels.items()})
    # Sweep IB13 with IB2 scaled along, from no current at all, and IB2 alone from the 3085 uA of I1 + I3
    for name, nominal, other in (("13", 20.0, 0.0), ("2", 8.77, 3085.0)):
        up = [(nominal * k / 10, other + (3334.0 - other) * k / 10) for k in range(11)]
        for way, points in (("up", up), ("down", up[::-1])):
            for index, (ref, total) in enumerate(points):
                values[f"ref_{way}{name}_{index}"] = ref
                values[f"total_{way}{name}_{index}"] = total
    return values


def make_log(values):
    lines = ["Circuit: * startup bench of the core", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    return "\n".join(lines + [f"{name} = {value:.6g}" for name, value in values.items()]) + "\n"


def judge(values):
    return startup_failures(startup_figures(make_log(values)))


def test_clean_figures_pass():
    print("checking that a log that passes every check gives no failure")
    assert judge(clean_figures()) == []


@pytest.mark.parametrize("past", [1.001, -1.001])
def test_end_off_the_dc_solution_fails(past):
    print(f"checking that the end of the cold start {past:+g} times the limit off the DC solution fails")
    values = clean_figures()

    # Move the end of the transient alone, so only the 2 % and 5 % checks can see it
    values["tran_total_ua"] = 3334.0 * (1 + past * TRAN_TO_DC_PCT / 100)
    failures = judge(values)
    assert any("off the DC solution" in failure for failure in failures), failures
    values["tran_total_ua"] = 3334.0 * (1 + 0.999 * past * TRAN_TO_DC_PCT / 100)
    assert not any("off the DC solution" in failure for failure in judge(values))


@pytest.mark.parametrize("solution", SOLUTIONS)
@pytest.mark.parametrize("sign", [1, -1])
def test_node_apart_by_one_millivolt_fails(solution, sign):
    print(f"checking that x2 {1.01 * sign:+.2f} mV off in the {solution} solution fails, "
          f"and {0.99 * sign:+.2f} mV passes")
    values = clean_figures()
    values[f"{solution}_x2"] += sign * NODE_SPREAD_MV * 1.01e-3
    failures = judge(values)
    assert len(failures) == 1 and "x2" in failures[0], failures
    values[f"{solution}_x2"] = clean_figures()[f"{solution}_x2"] + sign * NODE_SPREAD_MV * 0.99e-3
    assert judge(values) == []


def test_worst_node_is_picked_in_both_orders():
    print("checking that the node furthest apart is picked whichever solution it is in")
    for first, second in (("op", "high"), ("high", "op")):
        values = clean_figures()
        values[f"{first}_x13"] += 0.4e-3
        values[f"{second}_t2"] -= 1.2e-3
        figures = startup_figures(make_log(values))
        assert figures["node_spread_at"].startswith("t2 ")
        assert figures["node_spread_mv"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("solution", ["op", "low", "high"])
@pytest.mark.parametrize("sign", [1, -1])
def test_totals_apart_by_a_tenth_of_a_percent_fails(solution, sign):
    print(f"checking that the {solution} total {0.101 * sign:+.3f} % off the others fails, "
          f"and {0.099 * sign:+.3f} % passes")
    values = clean_figures()
    values[f"{solution}_total_ua"] = 3334.0 * (1 + sign * TOTAL_SPREAD_PCT * 1.01 / 100)
    failures = judge(values)
    assert any("totals lie" in failure for failure in failures), failures
    values[f"{solution}_total_ua"] = 3334.0 * (1 + sign * TOTAL_SPREAD_PCT * 0.99 / 100)
    assert not any("totals lie" in failure for failure in judge(values))


def test_unsettled_transient_fails():
    print("checking that a total still moving 0.101 % over the last tenth fails, and 0.099 % passes")
    values = clean_figures()
    values["tran_settle_pct"] = SETTLE_PCT * 1.01
    assert any("still moves" in failure for failure in judge(values))
    values["tran_settle_pct"] = SETTLE_PCT * 0.99
    assert judge(values) == []


def test_late_settling_fails():
    print("checking that settling past 90 % of the transient fails, and just before it passes")
    values = clean_figures()
    values["tran_settle_us"] = SETTLE_SHARE * 10.0 * 1.001
    failures = judge(values)
    assert len(failures) == 1 and "only at" in failures[0], failures
    values["tran_settle_us"] = SETTLE_SHARE * 10.0 * 0.999
    assert judge(values) == []


@pytest.mark.parametrize("way", ["up", "down"])
@pytest.mark.parametrize("name", ["13", "2"])
def test_hysteresis_past_a_tenth_of_a_percent_fails(way, name):
    print(f"checking that the {way} sweep of IB{name} parting by 0.101 % fails, and 0.099 % passes")
    values = clean_figures()
    index = 4 if way == "up" else 6
    values[f"total_{way}{name}_{index}"] += 3334.0 * HYSTERESIS_PCT * 1.01 / 100
    failures = judge(values)
    assert len(failures) == 1 and f"IB{name}" in failures[0], failures
    values[f"total_{way}{name}_{index}"] = (clean_figures()[f"total_{way}{name}_{index}"]
                                            + 3334.0 * HYSTERESIS_PCT * 0.99 / 100)
    assert judge(values) == []


def test_worst_hysteresis_is_picked_in_both_orders():
    print("checking that the sweep that parts most is picked in either order")
    for first, second in (("13", "2"), ("2", "13")):
        values = clean_figures()
        values[f"total_up{first}_3"] += 1.0
        values[f"total_down{second}_2"] -= 2.0
        figures = startup_figures(make_log(values))
        assert figures["hysteresis_pct"] == pytest.approx(100 * 2.0 / 3334.0, rel=1e-3)
        assert figures["hysteresis_at"].startswith(f"IB{second} ")


@pytest.mark.parametrize("sign", [1, -1])
def test_total_off_the_mirror_ratios_fails(sign):
    print(f"checking that a total {5.005 * sign:+.3f} % off the mirror ratios fails, and {4.995 * sign:+.3f} % passes")
    values = clean_figures()

    # Move every solution and the sweeps' tops together, so only the 5 % check can see it
    values["expect_ua"] = 3334.0 / (1 + sign * EXPECTED_PCT * 1.001 / 100)
    failures = judge(values)
    assert len(failures) == 1 and "ratio13" in failures[0], failures
    values["expect_ua"] = 3334.0 / (1 + sign * EXPECTED_PCT * 0.999 / 100)
    assert judge(values) == []


def test_bias_stuck_at_zero_reads_minus_hundred_percent():
    print("checking that a bias stuck at zero reads -100 % against the mirror ratios and fails")
    values = clean_figures()
    for solution in SOLUTIONS:
        values[f"{solution}_total_ua"] = 1e-6
    figures = startup_figures(make_log(values))
    assert figures["expected_error_pct"] == pytest.approx(-100, abs=1e-3)
    assert any("ratio13" in failure for failure in startup_failures(figures))


@pytest.mark.parametrize("name", ["expect_ua", "tran_total_ua", "high_s3", "tran_settle_pct", "tran_settle_us",
                                  "ratio13", "ratio2", "total_down13_10", "total_up2_0", "ref_up2_0", "vdd"])
def test_missing_figure_raises(name):
    print(f"checking that a log without {name} is refused")
    values = clean_figures()
    del values[name]
    with pytest.raises(StartupError):
        startup_figures(make_log(values))


@pytest.mark.parametrize("garbled", ["", "nan", "3.3.4", "1e400", "= 2"])
def test_garbled_figure_raises(garbled):
    print(f"checking that low_t1 = {garbled!r} is refused")
    log = make_log(clean_figures()).replace("low_t1 = 0.173\n", f"low_t1 = {garbled}\n")
    assert "low_t1 = 0.173" not in log
    with pytest.raises(StartupError):
        startup_figures(log)


def test_repeated_figure_raises():
    print("checking that a figure given twice is refused")
    log = make_log(clean_figures()) + "op_total_ua = 3334\n"
    with pytest.raises(StartupError):
        startup_figures(log)


@pytest.mark.parametrize("line", ["Warning from checkvalid: vector late is not available or has zero length.",
                                  "Error: RHS \"time ge 0.9 * stop\" invalid",
                                  "Warning: singular matrix:  check node nhigh_x13"])
def test_failed_run_raises(line):
    print(f"checking that a log with {line!r} is refused")
    log = make_log(clean_figures()) + line + "\n"
    with pytest.raises(StartupError):
        startup_figures(log)


def test_sweeps_on_other_points_raise():
    print("checking that sweeps up and down on different references, or with a point missing, are refused")
    values = clean_figures()
    values["ref_down2_3"] += 0.1
    with pytest.raises(StartupError):
        startup_figures(make_log(values))
    values = clean_figures()
    del values["total_up13_10"], values["ref_up13_10"]
    with pytest.raises(StartupError):
        startup_figures(make_log(values))


def test_tails_are_read_as_the_dc_bench_reads_them():
    print("checking that I1 + I3 is the total left with IB2 off and I2 the drop, each against its mirror ratio")
    values = clean_figures()
    figures = startup_figures(make_log(values))
    tail13 = 100 * (3085.0 / (155.0 * 20.0) - 1)
    tail2 = 100 * ((3334.0 - 3085.0) / (28.5 * 8.77) - 1)
    print(f"  tail13_error_pct {figures['tail13_error_pct']:+.4f} %, by hand {tail13:+.4f} %")
    print(f"  tail2_error_pct {figures['tail2_error_pct']:+.4f} %, by hand {tail2:+.4f} %")
    assert figures["tail13_error_pct"] == pytest.approx(tail13, abs=1e-4)
    assert figures["tail2_error_pct"] == pytest.approx(tail2, abs=1e-4)

    # Leave 250 uA at the bottom of the IB13 sweep, which turns IB2 off as well and so sets neither tail
    print("  leaving 250 uA at the bottom of the IB13 sweep")
    values["total_up13_0"] = values["total_down13_10"] = 250.0
    figures = startup_figures(make_log(values))
    assert figures["tail13_error_pct"] == pytest.approx(tail13, abs=1e-4)
    assert figures["tail2_error_pct"] == pytest.approx(tail2, abs=1e-4)


@pytest.mark.parametrize("name", ["13", "2"])
def test_sweep_that_does_not_start_at_zero_raises(name):
    values = clean_figures()
    nominal = values[f"ref_up{name}_10"]
    for share, fails in ((1.01e-4, True), (0.99e-4, False)):
        print(f"checking that sweep {name} starting at {share:g} of its nominal {nominal:g} uA "
              f"{'is refused' if fails else 'passes'}")
        values[f"ref_up{name}_0"] = values[f"ref_down{name}_10"] = share * nominal
        if fails:
            with pytest.raises(StartupError, match=rf"sweep {name} starts at .* uA, not zero"):
                startup_figures(make_log(values))
        else:
            assert judge(values) == []


# A core as the netlister writes it, cut down to the tails and one pair device
CORE = """.subckt triplet_core INP INN OUTP OUTN IB13 IB2 VDD VSS
XM1A[0] OUTP INP S1 VSS nfet w=5 l=0.25
XM3B[0] OUTN INN S3 VSS nfet w=5 l=0.25
XM2A[0] OUTN INP S2 VSS nfet w=5 l=0.25
RB13 IB13 VB13 12000
XMR13[0] VB13 IB13 X13 VSS nfet w=2.5 l=0.25
XMD13[0] X13 VB13 VSS VSS nfet w=10 l=4
XMT1[0] T1 VB13 VSS VSS nfet w=10 l=4
XMC1[0] S1 IB13 T1 VSS nfet w=2.5 l=0.25
XMT3[0] T3 VB13 VSS VSS nfet w=10 l=4
XMC3[0] S3 IB13 T3 VSS nfet w=2.5 l=0.25
XMR2[0] IB2 IB13 X2 VSS nfet w=2.5 l=0.25
XMD2[0] X2 IB2 VSS VSS nfet w=10 l=4
XMT2[0] T2 IB2 VSS VSS nfet w=10 l=4
XMC2[0] S2 IB13 T2 VSS nfet w=2.5 l=0.25
.ends
"""

# The I2 reference before its cascodes took their bias from IB13, with RB2 from the IB2 pin to VB2
OLD_I2_REFERENCE = """RB2 IB2 VB2 20000
XMR2[0] VB2 IB2 X2 VSS nfet w=2.5 l=0.25
XMD2[0] X2 VB2 VSS VSS nfet w=10 l=4
XMT2[0] T2 VB2 VSS VSS nfet w=10 l=4
XMC2[0] S2 IB2 T2 VSS nfet w=2.5 l=0.25
"""


def test_core_with_cascoded_tails_passes(tmp_path):
    print("checking that a core with both reference cascodes gated by IB13 passes")
    (tmp_path / "core.spice").write_text(CORE)
    check_core(tmp_path / "core.spice")


@pytest.mark.parametrize("cut", ["XMR13[0] VB13 IB13 X13 VSS nfet w=2.5 l=0.25\n",
                                 "XMR2[0] IB2 IB13 X2 VSS nfet w=2.5 l=0.25\n",
                                 "XMT3[0] T3 VB13 VSS VSS nfet w=10 l=4\nXMC3[0] S3 IB13 T3 VSS nfet w=2.5 l=0.25\n"],
                         ids=["MR13", "MR2", "T3"])
def test_core_without_a_cascode_or_node_raises(tmp_path, cut):
    print(f"checking that the core without {cut.split()[0]} is refused")
    assert cut in CORE
    (tmp_path / "core.spice").write_text(CORE.replace(cut, ""))
    with pytest.raises(StartupError):
        check_core(tmp_path / "core.spice")


@pytest.mark.parametrize("old, new, message", [
    ("XMR2[0] IB2 IB13 X2 ", "XMR2[0] IB2 IB2 X2 ", r"no MR2 from IB2 to X2 with its gate on IB13"),
    ("XMR2[0] IB2 IB13 X2 ", "XMR2[0] X2 IB13 IB2 ", r"no MR2 from IB2 to X2 with its gate on IB13"),
    ("XMR13[0] VB13 IB13 X13 ", "XMR13[0] VB13 VB13 X13 ", r"no MR13 from VB13 to X13 with its gate on IB13"),
], ids=["MR2_gate_on_IB2", "MR2_turned", "MR13_gate_on_VB13"])
def test_core_with_a_cascode_on_the_wrong_nets_raises(tmp_path, old, new, message):
    print(f"checking that the core with {new.strip()!r} in place of {old.strip()!r} is refused")
    assert CORE.count(old) == 1
    (tmp_path / "core.spice").write_text(CORE.replace(old, new))
    with pytest.raises(StartupError, match=message):
        check_core(tmp_path / "core.spice")


def test_core_with_the_old_i2_reference_raises(tmp_path):
    print("checking that the I2 reference with RB2 and its cascode gate on IB2 is refused")
    start = CORE.index("XMR2[0]")
    end = CORE.index(".ends")
    (tmp_path / "core.spice").write_text(CORE[:start] + OLD_I2_REFERENCE + CORE[end:])
    with pytest.raises(StartupError, match=r"no MR2 from IB2 to X2 with its gate on IB13"):
        check_core(tmp_path / "core.spice")


def test_core_of_simple_mirrors_raises(tmp_path):
    print("checking that a core of simple mirrors without cascodes is refused")
    simple = """.subckt triplet_core INP INN OUTP OUTN IB13 IB2 VDD VSS
XMD13[0] IB13 IB13 VSS VSS nfet w=10 l=4
XMT1[0] S1 IB13 VSS VSS nfet w=10 l=4
XMT3[0] S3 IB13 VSS VSS nfet w=10 l=4
XMD2[0] IB2 IB2 VSS VSS nfet w=10 l=4
XMT2[0] S2 IB2 VSS VSS nfet w=10 l=4
.ends
"""
    (tmp_path / "core.spice").write_text(simple)
    with pytest.raises(StartupError):
        check_core(tmp_path / "core.spice")
