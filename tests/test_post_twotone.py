# Two-tone post script tests

import math

import numpy as np
import pytest

from tisane_tiles import post
from tisane_tiles.post import PostError

# Tones and third-order products in hertz, and the sampled window in seconds
F1, F2 = 700e6, 705e6
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1
START, STEP, ROWS = 20e-9, 200e-9 / post.WINDOW_SAMPLES, post.WINDOW_SAMPLES + 1

# Tone amplitude in volts, and a1 (S) and a3 (A/V^3) of a synthetic stage near -50 dBc
A, A1, A3 = 0.02, 10e-3, 0.1


def write_wrdata(path, names, rows):
    """Write rows under vector names as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    lines = [" " + "".join(f"{name:<18}" for name in names).rstrip()]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def times(rows=ROWS, step=STEP):
    return START + step * np.arange(rows)


def cubic(time, a3, phases=(0.0, 0.0), delay=0.0):
    """Output current of y = a1 x + a3 x^3 driven by two tones of amplitude A."""
    x = sum(A * np.cos(2 * math.pi * f * (time - delay) + phase) for f, phase in zip((F1, F2), phases))
    return A1 * x + a3 * x**3


def lines(time, amplitudes):
    """A sum of cosines, one for each frequency and amplitude."""
    return sum(amplitude * np.cos(2 * math.pi * f * time) for f, amplitude in amplitudes.items())


def expected_dbc(a3):
    return 20 * math.log10(0.75 * abs(a3) * A**3 / abs(A1 * A + 2.25 * a3 * A**3))


def write_record(folder, code, time, iout):
    write_wrdata(folder / f"twotone_k{code}", ["time", "iout"], zip(time, iout))


def write_folder(folder, a3_by_code, tones=(F1, F2)):
    """Write the tone frequencies and one cubic record for each code and its a3."""
    write_wrdata(folder / "twotone_tones", ["v(pf1)", "v(pf2)"], [tones])
    for code, a3 in a3_by_code.items():
        write_record(folder, code, times(), cubic(times(), a3))


def off(phase, target):
    """Distance in degrees between two angles, across the wrap at 180."""
    return abs((phase - target + 180.0) % 360.0 - 180.0)


@pytest.mark.parametrize("a3, phase", [(A3, 0.0), (-A3, 180.0)], ids=["expansive", "compressive"])
@pytest.mark.parametrize("phases, delay", [((0.0, 0.0), 0.0), ((1.1, -2.3), 0.37e-9)], ids=["plain", "shifted"])
def test_cubic(tmp_path, a3, phase, phases, delay):
    print(f"checking a3 = {a3:+g} with tone phases {phases} rad and a delay of {delay:g} s", flush=True)
    write_record(tmp_path, 0, times(), cubic(times(), a3, phases, delay))
    result = post.two_tone_code(tmp_path, 0, F1, F2)
    print(f"  IMD3 {result['dbc']:.4f} dBc against {expected_dbc(a3):.4f}, phases "
          f"{result['phase_low_deg']:.4f} and {result['phase_high_deg']:.4f} deg", flush=True)
    assert result["dbc"] == pytest.approx(expected_dbc(a3), abs=0.01)
    assert -51 < result["dbc"] < -49
    assert off(result["phase_low_deg"], phase) < 0.01
    assert off(result["phase_high_deg"], phase) < 0.01
    assert -180 < result["phase_low_deg"] <= 180 and -180 < result["phase_high_deg"] <= 180


def test_unequal_products(tmp_path):
    print("checking that unequal products give the mean of their magnitudes in both orders", flush=True)

    # Put 1 mA tones and 2 uA products, then an extra 6 uA in phase with one product
    figures = []
    for extra in (LOW, HIGH):
        amplitudes = {F1: 1e-3, F2: 1e-3, LOW: 2e-6, HIGH: 2e-6}
        amplitudes[extra] += 6e-6
        write_record(tmp_path, 0, times(), lines(times(), amplitudes))
        figures.append(post.two_tone_code(tmp_path, 0, F1, F2)["dbc"])
        print(f"  extra line at {extra / 1e6:g} MHz: IMD3 {figures[-1]:.4f} dBc", flush=True)

    # Compare with (8 + 2) / 2 uA over 1 mA, which is -46.02 dBc
    assert figures[0] == pytest.approx(-46.0206, abs=1e-3)
    assert figures[1] == pytest.approx(figures[0], abs=1e-9)


@pytest.mark.parametrize("a3_k0, a3_k7", [(A3, 3 * A3), (3 * A3, A3)], ids=["rising", "falling"])
def test_tuning(tmp_path, a3_k0, a3_k7):
    print(f"checking the tuning figure with a3 {a3_k0:g} at code 0 and {a3_k7:g} at code 7", flush=True)
    write_folder(tmp_path, {0: a3_k0, 3: 2 * A3, 7: a3_k7})
    figures = post.twotone_figures(tmp_path)
    tuning = expected_dbc(a3_k7) - expected_dbc(a3_k0)
    print(f"  imd3_tuning_db = {figures['imd3_tuning_db']:.4f}, expected {tuning:.4f}", flush=True)
    assert figures["imd3_tuning_db"] == pytest.approx(tuning, abs=0.01)
    assert math.copysign(1, figures["imd3_tuning_db"]) == math.copysign(1, a3_k7 - a3_k0)

    # Report the extra code as well
    print(f"  imd3_k3_dbc = {figures['imd3_k3_dbc']:.4f}", flush=True)
    assert figures["imd3_k3_dbc"] == pytest.approx(expected_dbc(2 * A3), abs=0.01)
    assert off(figures["imd3_k3_phase_low_deg"], 0.0) < 0.01


def garble(folder):
    path = folder / "twotone_k7"
    text = path.read_text().splitlines()
    text[100] = " 2.0e-08 -1.5e-05x"
    path.write_text("\n".join(text) + "\n")


def uneven(folder):
    time = times()
    time[2000:] += STEP / 2
    write_record(folder, 7, time, cubic(time, A3))


def impulses(folder):
    # Two equal impulses a quarter window apart cancel exactly at bin 142 and leave the tone bins
    iout = np.zeros(ROWS)
    iout[[0, post.WINDOW_SAMPLES // 4]] = 1e-4
    write_record(folder, 7, times(), iout)


def backwards(folder):
    time = times()
    time[1500], time[1501] = time[1501], time[1500]
    write_record(folder, 7, time, cubic(time, A3))


FAILURES = {
    "a step half as long again as the window's": (uneven, "time step reaches"),
    "step of 200 ns / 4000": (lambda folder: write_record(folder, 7, times(step=200e-9 / 4000), np.ones(ROWS)),
                              "covers"),
    "one row short": (lambda folder: write_record(folder, 7, times(ROWS - 2), cubic(times(ROWS - 2), A3)), "covers"),
    "time points that run back": (backwards, "backwards"),
    "five time points": (lambda folder: write_record(folder, 7, times(5), cubic(times(5), A3)), "too few"),
    "no twotone_k7": (lambda folder: (folder / "twotone_k7").unlink(), "missing"),
    "no twotone_tones": (lambda folder: (folder / "twotone_tones").unlink(), "cannot be read"),
    "garbled line": (garble, "not a number"),
    "flat output": (lambda folder: write_record(folder, 7, times(), np.zeros(ROWS)), "tone is missing"),
    "zero product": (impulses, "exactly zero"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure(tmp_path, case):
    spoil, word = FAILURES[case]
    print(f"checking that a folder with {case} is refused", flush=True)
    write_folder(tmp_path, {0: A3, 7: 3 * A3})
    spoil(tmp_path)
    with pytest.raises(PostError, match=word) as error:
        post.twotone_figures(tmp_path)
    print(f"  {error.value}", flush=True)


def simulator_times(offset=0.48, cuts=25, seed=3):
    """Time points as ngspice takes them: off the window's grid by a fraction of a step, with steps cut short."""
    rng = np.random.default_rng(seed)
    steps = np.full(ROWS + 8 + cuts, STEP)
    for at in rng.choice(np.arange(10, ROWS), cuts, replace=False):
        steps[at] = STEP * rng.choice([1 / 16, 1 / 4, 1 / 2])
    time = START - 4 * STEP + offset * STEP + np.concatenate([[0.0], np.cumsum(steps)])

    # End on the window's last instant, as the simulator does at its stop time
    end = START + 200e-9
    return np.append(time[time < end - 1e-3 * STEP], end)


@pytest.mark.parametrize("a3", [0.1, 0.01])
def test_simulator_time_points_are_resampled_without_a_skirt(tmp_path, a3):
    print(f"checking IMD3 of a cubic stage with a3 = {a3} written at uneven, off-grid time points", flush=True)
    time = simulator_times()
    write_wrdata(tmp_path / "twotone_tones", ["v(pf1)", "v(pf2)"], [(F1, F2)])
    for code in (0, 7):
        write_record(tmp_path, code, time, cubic(time, a3))
    figures = post.twotone_figures(tmp_path)

    # Compare with the hand number, and with linear interpolation of the same points, which must miss it
    grid = time[-1] - 200e-9 + STEP * np.arange(post.WINDOW_SAMPLES)
    linear = post.two_tone_lines(np.interp(grid, time, cubic(time, a3)))["dbc"]
    hand = expected_dbc(a3)
    print(f"  imd3 {figures['imd3_k0_dbc']:.3f} dBc, hand {hand:.3f} dBc, linear interpolation {linear:.3f} dBc",
          flush=True)
    assert figures["imd3_k0_dbc"] == pytest.approx(hand, abs=0.05)
    assert off(figures["imd3_k0_phase_low_deg"], 0.0) < 0.5
    assert abs(linear - hand) > 0.5


def test_longer_record_is_read_over_its_last_window(tmp_path):
    print("checking that a record with 100 more rows before its window gives the same figures", flush=True)
    write_folder(tmp_path, {0: A3, 7: 3 * A3})
    short = post.twotone_figures(tmp_path)
    longer = START + STEP * np.arange(-100, ROWS)
    write_record(tmp_path, 7, longer, cubic(longer, 3 * A3))
    figures = post.twotone_figures(tmp_path)
    print(f"  imd3_k7_dbc {short['imd3_k7_dbc']:.5f} and {figures['imd3_k7_dbc']:.5f}", flush=True)
    assert figures["imd3_k7_dbc"] == pytest.approx(short["imd3_k7_dbc"], abs=1e-6)


# Coverage of the window's ends

END = START + 200e-9
GRID = END - 200e-9 + STEP * np.arange(post.WINDOW_SAMPLES)


def gapped_times(start_gap=1.0, end_gap=1.0):
    """Time points off the window's grid at most a step apart, but for a step of start_gap steps centred on the
    window's first sample and one of end_gap steps that ends on the record's last point."""
    before = GRID[0] - STEP * (0.5 * start_gap + np.arange(4)[::-1])
    first, last = GRID[0] + 0.5 * start_gap * STEP, END - end_gap * STEP
    middle = np.linspace(first, last, math.ceil((last - first) / STEP) + 1)
    return np.concatenate([before, middle, [END]])


def unit_cosine(time):
    return np.cos(2 * math.pi * F1 * time)


@pytest.mark.parametrize("start_gap, end_gap", [(1.0, 1.0), (1.0, 0.5), (0.5, 1.0)])
def test_steps_of_one_window_step_across_its_ends_pass(start_gap, end_gap):
    print(f"resampling a unit cosine with steps of {start_gap} and {end_gap} window steps across the window's ends")
    time = gapped_times(start_gap, end_gap)
    window = post.coherent_window(time, unit_cosine(time), F1, F2)
    error = np.max(np.abs(window - unit_cosine(GRID)))
    print(f"  worst error {error:.3g}")
    assert error < 1e-3


@pytest.mark.parametrize("start_gap, end_gap, widest", [
    (1.001, 1.0, 1.001), (1.0, 1.001, 1.001), (20.0, 1.0, 20.0), (1.0, 20.0, 20.0), (1.5, 3.0, 3.0), (3.0, 1.5, 3.0)])
def test_gap_across_either_end_of_the_window_fails(start_gap, end_gap, widest):
    print(f"resampling a record with steps of {start_gap} and {end_gap} window steps across the window's ends")
    time = gapped_times(start_gap, end_gap)
    with pytest.raises(PostError, match=rf"time step reaches {1e12 * widest * STEP:.4g} ps") as error:
        post.coherent_window(time, unit_cosine(time), F1, F2)
    print(f"  {error.value}")


def test_coarse_points_that_the_first_sample_is_interpolated_from_fail():
    print("resampling a record whose points before the window, which the first sample leans on, are 40 steps apart")
    time = gapped_times()
    before = time[time < GRID[0]]
    coarse = before[-1] - 40 * STEP * np.arange(1, 4)[::-1]
    time = np.concatenate([coarse, time[time >= before[-1]]])
    with pytest.raises(PostError, match=rf"time step reaches {1e12 * 40 * STEP:.4g} ps") as error:
        post.coherent_window(time, unit_cosine(time), F1, F2)
    print(f"  {error.value}")


def test_record_with_two_points_in_its_window_fails():
    print("resampling a record of fine points up to the window and two points at its end")
    time = np.concatenate([GRID[0] - 2 * STEP - STEP * np.arange(8)[::-1], [END - STEP / 2, END]])
    with pytest.raises(PostError, match="time step reaches") as error:
        post.coherent_window(time, unit_cosine(time), F1, F2)
    print(f"  {error.value}")


def test_tones_disagree(tmp_path):
    print("checking that tones of 700 and 710 MHz are refused against a 700 and 705 MHz record", flush=True)
    write_folder(tmp_path, {0: A3, 7: 3 * A3}, tones=(700e6, 710e6))
    with pytest.raises(PostError, match="periods") as error:
        post.twotone_figures(tmp_path)
    print(f"  {error.value}", flush=True)


def test_main(tmp_path, capsys):
    print("checking the exit codes of the twotone command", flush=True)
    write_folder(tmp_path, {0: A3, 7: 3 * A3})
    assert post.main(["twotone", str(tmp_path)]) == 0
    assert "imd3_tuning_db = " in capsys.readouterr().out

    # Garble one record
    garble(tmp_path)
    assert post.main(["twotone", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


# Tone balance and the numerical floor of the products

@pytest.mark.parametrize("ratio, accepted", [(0.51, True), (0.49, False), (1 / 0.51, True), (1 / 0.49, False)])
def test_tones_out_of_balance_are_refused(ratio, accepted):
    print(f"reading a record whose second tone is {ratio:.3f} times the first")
    time = times()[:post.WINDOW_SAMPLES]
    signal = lines(time, {F1: 1e-3, F2: ratio * 1e-3, LOW: 1e-6, HIGH: 1e-6})
    if accepted:
        assert post.two_tone_lines(signal)["dbc"] == pytest.approx(20 * math.log10(2e-6 / (1e-3 * (1 + ratio))), abs=1e-6)
    else:
        with pytest.raises(PostError, match="tones differ"):
            post.two_tone_lines(signal)


@pytest.mark.parametrize("dbc, accepted", [(-159.0, True), (-161.0, False)])
def test_products_under_the_floor_are_refused(dbc, accepted):
    print(f"reading a record with products at {dbc} dBc")
    time = times()[:post.WINDOW_SAMPLES]
    product = 1e-3 * 10 ** (dbc / 20)
    signal = lines(time, {F1: 1e-3, F2: 1e-3, LOW: product, HIGH: product})
    if accepted:
        assert post.two_tone_lines(signal)["dbc"] == pytest.approx(dbc, abs=0.05)
    else:
        with pytest.raises(PostError, match="floor"):
            post.two_tone_lines(signal)


# Laser bench

K1, K3 = 0.0098, -0.5655
GAIN = 60.0


def laser(drive):
    """Photodetected current of the laser model with its odd terms only."""
    return K1 * drive + K3 * drive**3


def write_laser(folder, a3, rows=post.LASER_SAMPLES + 1):
    """Write the laser bench's records for a cubic core and a linear transconductor of gm a1."""
    time = times(rows, 200e-9 / post.LASER_SAMPLES)
    x = sum(A * np.cos(2 * math.pi * f * time) for f in (F1, F2))
    core = cubic(time, a3)
    write_wrdata(folder / "laser_tones", ["v(pf1)", "v(pf2)"], [(F1, F2)])
    write_wrdata(folder / "laser_records", ["time", "iout", "pd", "pd_linear", "drive"],
                 zip(time, core, laser(GAIN * core), laser(GAIN * A1 * x), GAIN * A1 * x))


def test_laser_behind_a_linear_gm_matches_the_hand_number(tmp_path):
    print("reading the laser bench's records of a linear drive")
    write_laser(tmp_path, 0.1)
    figures = post.laser_figures(tmp_path)

    # Take the laser's own IMD3 at tone amplitude GAIN a1 A
    tone = GAIN * A1 * A
    hand = 20 * math.log10(0.75 * abs(K3) * tone**3 / abs(K1 * tone + 2.25 * K3 * tone**3))
    print(f"laser IMD3 behind the linear gm: {figures['imd3_laser_linear_dbc']:.3f} dBc, hand {hand:.3f} dBc")
    assert figures["imd3_laser_linear_dbc"] == pytest.approx(hand, abs=0.01)
    assert figures["drive_peak_ma"] == pytest.approx(2 * tone * 1e3, rel=1e-3)
    assert figures["imd3_cancel_db"] == pytest.approx(figures["imd3_laser_linear_dbc"] - figures["imd3_laser_core_dbc"])


def test_expansive_core_cancels_and_compressive_core_adds(tmp_path):
    # Take the a3 that cancels the laser's cubic term, k1 a3 + k3 G^2 a1^3 = 0; the fifth-order rest stays
    cancelling = -K3 * GAIN**2 * A1**3 / K1
    results = {}
    for name, a3 in [("expansive", cancelling), ("compressive", -cancelling)]:
        folder = tmp_path / name
        folder.mkdir()
        write_laser(folder, a3)
        results[name] = post.laser_figures(folder)["imd3_cancel_db"]
        print(f"{name} core with a3 = {a3:+.3f} A/V^3: cancellation {results[name]:+.2f} dB")
    assert results["expansive"] > 15
    assert results["compressive"] < 0


@pytest.mark.parametrize("damage", ["missing", "column", "garbled", "short"])
def test_laser_records_that_are_damaged_fail(tmp_path, damage):
    print(f"reading laser records that are {damage}")
    write_laser(tmp_path, 0.1)
    path = tmp_path / "laser_records"
    text = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text("\n".join(text).replace("pd_linear", "pd_other"))
    elif damage == "garbled":
        path.write_text("\n".join(text[:100] + ["0.1 0.2 nan? 0.4 0.5"] + text[101:]))
    else:
        path.write_text("\n".join(text[:-2]))
    with pytest.raises(PostError):
        post.laser_figures(tmp_path)
