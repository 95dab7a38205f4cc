# Bench post script tests

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tisane_tiles import post
from tisane_tiles.post import PostError

ROOT = Path(__file__).resolve().parents[1]

# Coefficients of the synthetic dc transfer i = A0 + A1 v + A2 v^2 + A3 v^3, in A and V
A0, A1, A2, A3 = -1.2e-6, 8e-3, 2e-3, 0.25
HALF = post.HALF_WINDOW_V

# Slope and zero crossing of each code's sweep
CODE_GM = [5e-3 + 0.5e-3 * code for code in range(8)]
CODE_ZERO_V = [1e-4 * (code - 3) for code in range(8)]

# Tail errors in percent and the source nodes of the good folder
TAIL13_ERRORS = [0.5, -1.2, 0.8]
TAIL2_ERRORS = [2.1, 0.3, -0.6]
THREE_INPUTS = [-0.04, 0.0, 0.04]
RATIO13, RATIO2 = 155.0, 28.5
IB2_MIN, IB2_STEP, DEFAULT_CODE = 0.35e-6, 2.8e-6, 3
IREF13, IREF2 = 20e-6, IB2_MIN + DEFAULT_CODE * IB2_STEP

# I2 errors in percent at zero input at every code, each under the three inputs' worst of 2.1 %, and code 3's as
# the three inputs' zero
CODE2_ERRORS = [0.9, -0.4, 0.2, 0.3, -0.1, 0.5, -0.7, 1.1]
CODE2_COLUMNS = ["total", "iref2", "ratio2", "total_ib2_off", "code_default"]

# Allowance of a code's I2 error in percent: the writer's nine digits of a 3 mA total are 1e-11 A, 1e-4 % of code 0's
# 10 uA
CODE2_TOLERANCE = 1e-3
SOURCE_NODES = ["v(xdut.s1)", "v(xdut.s2)", "v(xdut.s3)"]
SOURCE_FLOOR_V = 0.40


def write_wrdata(path, columns):
    """Write (name, values) columns as ngspice's wrdata does, a complex vector as two columns."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*data):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def cubic(v, a0=A0):
    return a0 + A1 * v + A2 * v**2 + A3 * v**3


def central_gm(v):
    """Exact central difference over +-HALF of the cubic: the slope plus A3 HALF^2."""
    return A1 + 2 * A2 * v + 3 * A3 * v**2 + A3 * HALF**2


def write_dc_sweep(folder, start=-0.2, stop=0.2, a0=A0, slope_sign=1):
    v = np.linspace(start, stop, round((stop - start) / 1e-3) + 1)
    write_wrdata(folder / "dc_sweep", [("v-sweep", v), ("vpin", v), ("iout", slope_sign * cubic(v, a0))])


def write_code(folder, code, zero_v=None):
    v = np.linspace(-0.005, 0.005, 11)
    zero_v = CODE_ZERO_V[code] if zero_v is None else zero_v
    iout = CODE_GM[code] * (v - zero_v)
    write_wrdata(folder / f"dc_code_{code}", [("v-sweep", v), ("vpin", v), ("iout", iout)])


def write_code_wide(folder, zero_v=None):
    """Write the top code's +-50 mV sweep in 5 mV steps, a straight line through its zero."""
    v = np.linspace(-0.05, 0.05, 21)
    zero_v = CODE_ZERO_V[7] if zero_v is None else zero_v
    iout = CODE_GM[7] * (v - zero_v)
    write_wrdata(folder / "dc_code_7_wide", [("v-sweep", v), ("vpin", v), ("iout", iout)])


def write_tails(folder, errors13=TAIL13_ERRORS, errors2=TAIL2_ERRORS, leak2=0.0, overrides=None):
    """Write the two tail sweeps, each tail off the mirror ratio times its reference by its errors.

    An override of iref13 or ratio13 goes into the IB2-off sweep, any other into the sweep with both on.
    """
    i13 = RATIO13 * IREF13 * (1 + np.asarray(errors13) / 100)
    i2 = RATIO2 * IREF2 * (1 + np.asarray(errors2) / 100)
    on = {"total": i13 + i2, "iref2": np.full(3, IREF2), "ratio2": np.full(3, RATIO2)}

    # Let the I2 mirror still leak into the output with IB2 off
    off = {"total": i13 + leak2, "iref13": np.full(3, IREF13), "ratio13": np.full(3, RATIO13)}
    for name, values in (overrides or {}).items():
        (off if name in ("iref13", "ratio13") else on)[name] = values
    write_wrdata(folder / "dc_tails_on", [("v-sweep", THREE_INPUTS)] + list(on.items()))
    write_wrdata(folder / "dc_tails_ib2_off", [("v-sweep", THREE_INPUTS)] + list(off.items()))


def write_tail2_codes(folder, errors=CODE2_ERRORS, leak=0.0, codes=range(8), default_code=DEFAULT_CODE,
                      overrides=None):
    """Write the operating points of every code, I2 off the mirror ratio times its reference by its error."""
    codes = np.asarray(codes, dtype=float)
    iref2 = IB2_MIN + codes * IB2_STEP
    i13 = RATIO13 * IREF13
    columns = {"total": i13 + RATIO2 * iref2 * (1 + np.asarray(errors)[codes.astype(int) % 8] / 100),
               "iref2": iref2, "ratio2": np.full(len(codes), RATIO2),
               "total_ib2_off": np.full(len(codes), i13 + leak),
               "code_default": np.full(len(codes), float(default_code))}
    columns.update(overrides or {})
    write_wrdata(folder / "dc_tail2_codes", [("code", codes)] + list(columns.items()))


def write_sources(folder, name, nodes):
    write_wrdata(folder / name, [("v-sweep", THREE_INPUTS)] + list(zip(SOURCE_NODES, nodes)))


def source_nodes(offset):
    """Three nodes by three inputs, the least of them SOURCE_FLOOR_V + offset, at s1 and -40 mV."""
    return SOURCE_FLOOR_V + offset + 0.01 * np.arange(9, dtype=float).reshape(3, 3)


def write_dc_folder(folder):
    """Lay out every file of the dc bench for the synthetic transfer."""
    folder.mkdir(parents=True, exist_ok=True)
    write_dc_sweep(folder)
    for code in range(8):
        write_code(folder, code)
    write_code_wide(folder)
    write_tails(folder)
    write_tail2_codes(folder)
    write_sources(folder, "dc_sources_default", source_nodes(0.05))
    write_sources(folder, "dc_sources_top", source_nodes(0.0))
    return folder


def ac_frequencies(start=10e6, stop=50e9):
    """50 points a decade from start, up to stop."""
    count = math.floor(50 * math.log10(stop / start) + 1e-9) + 1
    return start * 10 ** (np.arange(count) / 50)


def write_ac(folder, freq, gm, yin=None):
    yin = 1e-6 + 2j * np.pi * freq * 100e-15 if yin is None else yin
    write_wrdata(folder / "ac", [("frequency", freq), ("gm", gm), ("yin", yin)])


def band_crossing(level_db, ratio_of):
    """Frequency at which ratio_of(f) reaches level_db, by bisection in log f."""
    target = 10 ** (level_db / 20)
    lo, hi = math.log10(10e6), math.log10(50e9)
    below = ratio_of(10**lo) < target
    for _ in range(200):
        mid = (lo + hi) / 2
        if (ratio_of(10**mid) < target) == below:
            lo = mid
        else:
            hi = mid
    return 10**lo


# read_table

def test_read_table_real_and_complex(tmp_path):
    print("checking that a name given twice is read as one complex vector")
    freq = np.array([1e7, 2e7, 3e7])
    gm = np.array([1e-2 + 1e-5j, 2e-2 - 3e-5j, 3e-2 + 0j])
    write_wrdata(tmp_path / "ac", [("frequency", freq), ("gm", gm)])
    table = post.read_table(tmp_path / "ac")
    assert sorted(table) == ["frequency", "gm"]
    assert not np.iscomplexobj(table["frequency"])
    assert np.iscomplexobj(table["gm"])
    assert np.allclose(table["frequency"], freq, rtol=1e-8)
    assert np.allclose(table["gm"], gm, rtol=1e-8, atol=0)


def test_read_table_missing_file(tmp_path):
    print("checking that a missing file is named in the error")
    with pytest.raises(PostError, match=r"dc_sweep: cannot be read"):
        post.read_table(tmp_path / "dc_sweep")


def test_read_table_empty_file(tmp_path):
    print("checking that a file without a header of names is refused")
    (tmp_path / "dc_sweep").write_text("")
    with pytest.raises(PostError, match=r"dc_sweep: no header"):
        post.read_table(tmp_path / "dc_sweep")


@pytest.mark.parametrize("row, message", [
    (" 1.0e-03  2.0e-0x  3.0e-06", r"ramp:3: not a number in '1\.0e-03  2\.0e-0x  3\.0e-06'"),
    (" 1.0e-03  2.0e-03", r"ramp:3: 2 values under 3 names"),
    (" 1.0e-03  2.0e-03  3.0e-06  4.0e-06", r"ramp:3: 4 values under 3 names"),
    (" 1.0e-03  nan  3.0e-06", r"ramp:3: a value is not finite"),
    (" 1.0e-03  -nan  3.0e-06", r"ramp:3: a value is not finite"),
    (" 1.0e-03  inf  3.0e-06", r"ramp:3: a value is not finite"),
    (" 1.0e-03  2.0e-03  -inf", r"ramp:3: a value is not finite"),
], ids=["garbled", "short_row", "long_row", "nan", "minus_nan", "inf", "minus_inf"])
def test_read_table_bad_row(tmp_path, row, message):
    print(f"checking that the row {row.strip()!r} is refused with its line number")
    good = " 0.0e+00  1.0e-03  2.0e-06"
    (tmp_path / "ramp").write_text(f" time vpin iout\n{good}\n{row}\n{good}\n")
    with pytest.raises(PostError, match=message):
        post.read_table(tmp_path / "ramp")


def test_read_table_too_few_rows(tmp_path):
    print("checking that two rows are refused where three are needed")
    write_wrdata(tmp_path / "dc_tails_on", [("v-sweep", [0.0, 0.04]), ("total", [1.0, 1.0])])
    with pytest.raises(PostError, match=r"dc_tails_on: 2 rows, at least 3 needed"):
        post.read_table(tmp_path / "dc_tails_on", 3)


def test_table_without_names_is_refused(tmp_path):
    print("checking that data written without wr_vecnames gives an error naming the missing vector")
    v = np.linspace(-0.2, 0.2, 401)
    rows = [f" {x: .8e} {x: .8e} {A1 * x: .8e}" for x in v]
    (tmp_path / "dc_sweep").write_text("\n".join(rows) + "\n")
    with pytest.raises(PostError, match=r"dc_sweep: no vector vpin"):
        post.dc_figures(tmp_path)


# dc_figures

def test_dc_figures_recover_the_cubic(tmp_path):
    print("checking the dc figures of a synthetic folder against the cubic's closed form")
    figures = post.dc_figures(write_dc_folder(tmp_path))

    # Check gm and the expansion against the exact central difference
    gm0 = central_gm(0.0)
    print(f"  gm0_ms = {figures['gm0_ms']:.9g}, expected {gm0 * 1e3:.9g}")
    assert figures["gm0_ms"] == pytest.approx(gm0 * 1e3, rel=1e-6)
    assert figures["expansion_p40"] == pytest.approx(central_gm(0.04) / gm0, rel=1e-6)
    assert figures["expansion_m40"] == pytest.approx(central_gm(-0.04) / gm0, rel=1e-6)

    # Check that the window term A3 HALF^2 is resolved, so the tolerance is tight
    assert figures["gm0_ms"] != pytest.approx(A1 * 1e3, rel=1e-5)
    assert figures["expansion_p40"] > figures["expansion_m40"]

    # Check the odd fit, which the even part must not disturb
    print(f"  a1_ms = {figures['a1_ms']:.9g}, a3 = {figures['a3']:.9g}")
    assert figures["a1_ms"] == pytest.approx(A1 * 1e3, rel=1e-6)
    assert figures["a3"] == pytest.approx(A3, rel=1e-5)

    # Check the offset against the cubic's root near zero
    roots = np.roots([A3, A2, A1, A0])
    root = min((r.real for r in roots if abs(r.imag) < 1e-12), key=abs)
    print(f"  offset_mv = {figures['offset_mv']:.9g}, root of the cubic {root * 1e3:.9g}")
    # Linear interpolation over 1 mV steps is off by up to |i''| dv^2 / (8 gm), about 7e-5 mV here
    assert figures["offset_mv"] == pytest.approx(root * 1e3, abs=1e-4)

    # Check every code's gm and the top code's offset
    for code in range(8):
        assert figures[f"gm0_k{code}_ms"] == pytest.approx(CODE_GM[code] * 1e3, rel=1e-7)
    assert figures["offset_k7_mv"] == pytest.approx(CODE_ZERO_V[7] * 1e3, abs=1e-7)

    # Check the tails, every code's I2, and the lowest source node
    assert figures["tail13_error_pct"] == pytest.approx(-1.2, abs=1e-5)
    assert figures["tail2_error_pct"] == pytest.approx(2.1, abs=1e-5)
    assert figures["tail2_error_code"] == DEFAULT_CODE
    for code in range(8):
        assert figures[f"tail2_error_k{code}_pct"] == pytest.approx(CODE2_ERRORS[code], abs=CODE2_TOLERANCE)
    assert figures["source_min_v"] == pytest.approx(SOURCE_FLOOR_V, abs=1e-9)


def test_dc_gm_must_be_positive(tmp_path):
    print("checking that a falling transfer (gm(0) < 0) is refused")
    folder = write_dc_folder(tmp_path)
    write_dc_sweep(folder, slope_sign=-1)
    with pytest.raises(PostError, match=r"gm\(0\) of .* is not positive"):
        post.dc_figures(folder)


def test_dc_sweep_short_of_expansion_point(tmp_path):
    print("checking that a sweep ending at +40 mV cannot give the slope at +40 mV")
    folder = write_dc_folder(tmp_path)
    write_dc_sweep(folder, stop=0.04)
    with pytest.raises(PostError, match=r"does not reach 0\.04 \+- 0\.001 V"):
        post.dc_figures(folder)


def test_odd_fit_needs_both_ends(tmp_path):
    print("checking that a sweep ending at +45 mV is refused for the odd fit over +-50 mV")
    folder = write_dc_folder(tmp_path)
    write_dc_sweep(folder, stop=0.045)
    with pytest.raises(PostError, match=r"does not cover \+-0\.05 V for the odd fit"):
        post.dc_figures(folder)


@pytest.mark.parametrize("tail", ["tail13", "tail2"])
@pytest.mark.parametrize("errors, worst", [
    ([-3.0, 4.0, 1.0], 4.0),
    ([4.0, -3.0, 1.0], 4.0),
    ([-5.0, 2.0, 1.0], -5.0),
    ([2.0, 1.0, -5.0], -5.0),
], ids=["pos_last", "pos_first", "neg_first", "neg_last"])
def test_worst_tail_error_keeps_sign(tmp_path, tail, errors, worst):
    print(f"checking that {tail} errors {errors} give {worst:+g} %, and the other tail keeps its own")
    folder = write_dc_folder(tmp_path)
    if tail == "tail13":
        write_tails(folder, errors13=errors)
        expected = {"tail13_error_pct": worst, "tail2_error_pct": 2.1}
    else:
        write_tails(folder, errors2=errors)
        expected = {"tail13_error_pct": -1.2, "tail2_error_pct": worst}
    figures = post.dc_figures(folder)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-5)
    assert figures["tail2_error_code"] == DEFAULT_CODE


def test_worst_takes_the_first_of_a_tie():
    print("checking that a tie of magnitude goes to the first error, sign kept")
    assert post.worst([1.0, -4.0, 4.0]) == -4.0
    assert post.worst([4.0, -4.0, 1.0]) == 4.0
    with pytest.raises(PostError, match=r"no tail errors"):
        post.worst([])


def test_leak_with_ib2_off_moves_from_i2_to_i13(tmp_path):
    print("checking that 30 uA leaking from the I2 mirror with IB2 off is read into I1 + I3 and out of I2")
    folder = write_dc_folder(tmp_path)
    write_tails(folder, leak2=30e-6)
    figures = post.dc_figures(folder)

    # Expect the current left with IB2 off to gain the leak, and the drop that IB2 gives to lose it
    i13 = RATIO13 * IREF13 * (1 + np.array(TAIL13_ERRORS) / 100)
    i2 = RATIO2 * IREF2 * (1 + np.array(TAIL2_ERRORS) / 100)
    worst13 = post.worst(list(100 * ((i13 + 30e-6) / (RATIO13 * IREF13) - 1)))
    worst2 = post.worst(list(100 * ((i2 - 30e-6) / (RATIO2 * IREF2) - 1)))
    print(f"  tail13_error_pct = {figures['tail13_error_pct']:.4f}, expected {worst13:.4f}")
    print(f"  tail2_error_pct = {figures['tail2_error_pct']:.4f}, expected {worst2:.4f}")
    assert figures["tail13_error_pct"] == pytest.approx(worst13, abs=1e-5)
    assert figures["tail2_error_pct"] == pytest.approx(worst2, abs=1e-5)


def test_leak_with_ib2_off_stays_with_each_code(tmp_path):
    print("checking that 0.1 uA leaking with IB2 off takes the same current from every code's I2")
    folder = write_dc_folder(tmp_path)
    write_tail2_codes(folder, leak=0.1e-6)
    figures = post.dc_figures(folder)
    for code in range(8):
        expected2 = RATIO2 * (IB2_MIN + code * IB2_STEP)
        error = 100 * ((expected2 * (1 + CODE2_ERRORS[code] / 100) - 0.1e-6) / expected2 - 1)
        print(f"  code {code}: {figures[f'tail2_error_k{code}_pct']:+.4f} %, expected {error:+.4f} %")
        assert figures[f"tail2_error_k{code}_pct"] == pytest.approx(error, abs=CODE2_TOLERANCE)


@pytest.mark.parametrize("column", ["iref13", "iref2", "ratio13", "ratio2"])
@pytest.mark.parametrize("middle", [0.0, -1.0], ids=["zero", "negative"])
def test_tail_expected_must_be_positive(tmp_path, column, middle):
    print(f"checking that {column} of {middle:g} times its nominal, so an expected current <= 0, is refused")
    folder = write_dc_folder(tmp_path)
    nominal = {"iref13": IREF13, "iref2": IREF2, "ratio13": RATIO13, "ratio2": RATIO2}[column]
    write_tails(folder, overrides={column: np.array([1.0, middle, 1.0]) * nominal})
    with pytest.raises(PostError, match=r"an expected tail current is not positive"):
        post.dc_figures(folder)


@pytest.mark.parametrize("inputs", [[-0.04, 0.0, 0.05], [-0.04, 0.0, 0.04, 0.08]], ids=["moved", "longer"])
def test_tail_sweeps_must_share_inputs(tmp_path, inputs):
    print(f"checking that a tail sweep over {inputs} V is refused against {THREE_INPUTS} V")
    folder = write_dc_folder(tmp_path)
    write_wrdata(folder / "dc_tails_ib2_off", [("v-sweep", inputs), ("total", np.full(len(inputs), 3.1e-3)),
                                               ("iref13", np.full(len(inputs), IREF13)),
                                               ("ratio13", np.full(len(inputs), RATIO13))])
    with pytest.raises(PostError, match=r"the two tail sweeps do not share their input points"):
        post.dc_figures(folder)


# A tail record worked by hand: IB13 = 20 uA and ratio13 = 100 expect 2 mA of I1 + I3, which reads 1.98, 2.03 and
# 2.01 mA with IB2 off (-1, +1.5 and +0.5 %). IB2 = 7 uA at code 3 and ratio2 = 30 expect 210 uA of I2, which
# drops 207.9, 210 and 214.2 uA when IB2 is turned off (-1, 0 and +2 %). At zero input the codes expect 30 to
# 450 uA, and code 0 reads 30.3 uA (+1 %) and code 7 445.5 uA (-1 %).
HAND_RECORD = {
    "dc_tails_on": """\
 v-sweep total iref2 ratio2
 -4.0e-02 2.1879e-03 7.0e-06 30
 0.0e+00 2.2400e-03 7.0e-06 30
 4.0e-02 2.2242e-03 7.0e-06 30
""",
    "dc_tails_ib2_off": """\
 v-sweep total iref13 ratio13
 -4.0e-02 1.980e-03 2.0e-05 100
 0.0e+00 2.030e-03 2.0e-05 100
 4.0e-02 2.010e-03 2.0e-05 100
""",
    "dc_tail2_codes": """\
 code total iref2 ratio2 total_ib2_off code_default
 0 2.0603e-03 1.0e-06 30 2.030e-03 3
 1 2.1200e-03 3.0e-06 30 2.030e-03 3
 2 2.1800e-03 5.0e-06 30 2.030e-03 3
 3 2.2400e-03 7.0e-06 30 2.030e-03 3
 4 2.3000e-03 9.0e-06 30 2.030e-03 3
 5 2.3600e-03 1.1e-05 30 2.030e-03 3
 6 2.4200e-03 1.3e-05 30 2.030e-03 3
 7 2.4755e-03 1.5e-05 30 2.030e-03 3
""",
}
HAND_COLUMNS = [(name, column) for name, columns in (("dc_tails_on", ("v-sweep", "total", "iref2", "ratio2")),
                                                    ("dc_tails_ib2_off", ("v-sweep", "total", "iref13", "ratio13")))
                for column in columns]


def write_hand_record(folder, drop=None, replace=None):
    """Write the hand-worked tail record over a synthetic dc folder, less one (file, column) or with one edit."""
    write_dc_folder(folder)
    for name, text in HAND_RECORD.items():
        rows = [line.split() for line in text.splitlines()]
        if drop and drop[0] == name:
            column = rows[0].index(drop[1])
            rows = [row[:column] + row[column + 1:] for row in rows]
        text = "\n".join(" " + " ".join(row) for row in rows) + "\n"
        if replace and replace[0] == name:
            assert replace[1] in text
            text = text.replace(replace[1], replace[2], 1)
        (folder / name).write_text(text)
    return folder


def test_tails_of_a_hand_record(tmp_path):
    print("checking I1 + I3 and I2 of the hand-worked record against their hand numbers")
    folder = write_hand_record(tmp_path)
    tail13, tail2 = post.tail_errors(folder)
    print(f"  I1 + I3 left with IB2 off: {tail13:+.6f} %, by hand +1.5 %")
    print(f"  I2 dropped with IB2 off: {tail2:+.6f} %, by hand +2 %")
    assert tail13 == pytest.approx(1.5, abs=1e-9)
    assert tail2 == pytest.approx(2.0, abs=1e-9)

    # Check the figures, where the three inputs' +2 % at code 3 outweighs every code's own
    figures = post.dc_figures(folder)
    codes = [figures[f"tail2_error_k{code}_pct"] for code in range(8)]
    print(f"  tail13_error_pct = {figures['tail13_error_pct']:+.6f}, tail2_error_pct = "
          f"{figures['tail2_error_pct']:+.6f} at code {figures['tail2_error_code']}, codes "
          f"{', '.join(f'{error:+.3f}' for error in codes)} %")
    assert figures["tail13_error_pct"] == pytest.approx(1.5, abs=1e-9)
    assert figures["tail2_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["tail2_error_code"] == 3
    assert codes == pytest.approx([1.0, 0, 0, 0, 0, 0, 0, -1.0], abs=1e-9)

    # Read 31.5 uA at code 0, +5 %, which then takes the I2 figure and leaves I1 + I3 alone
    print("  moving code 0 to 31.5 uA, +5 %")
    folder = write_hand_record(tmp_path / "code0", replace=("dc_tail2_codes", "2.0603e-03", "2.0615e-03"))
    figures = post.dc_figures(folder)
    print(f"  tail13_error_pct = {figures['tail13_error_pct']:+.6f}, tail2_error_pct = "
          f"{figures['tail2_error_pct']:+.6f} at code {figures['tail2_error_code']}")
    assert figures["tail13_error_pct"] == pytest.approx(1.5, abs=1e-9)
    assert figures["tail2_error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["tail2_error_code"] == 0


@pytest.mark.parametrize("name, column", HAND_COLUMNS, ids=[f"{n}-{c}" for n, c in HAND_COLUMNS])
def test_hand_record_without_a_column_fails(tmp_path, name, column):
    print(f"checking that the hand-worked record without {column} in {name} is refused")
    folder = write_hand_record(tmp_path, drop=(name, column))
    with pytest.raises(PostError, match=rf"{name}: no vector {re.escape(column)}"):
        post.tail_errors(folder)
    with pytest.raises(PostError, match=rf"{name}: no vector {re.escape(column)}"):
        post.dc_figures(folder)


@pytest.mark.parametrize("name", ["dc_tails_on", "dc_tails_ib2_off"])
def test_hand_record_without_a_file_fails(tmp_path, name):
    print(f"checking that the hand-worked record without {name} is refused")
    folder = write_hand_record(tmp_path)
    (folder / name).unlink()
    with pytest.raises(PostError, match=rf"{name}: cannot be read"):
        post.dc_figures(folder)


@pytest.mark.parametrize("name, old, new, message", [
    ("dc_tails_ib2_off", "2.030e-03", "2.030e-0x", r"dc_tails_ib2_off:3: not a number"),
    ("dc_tails_on", " 2.2242e-03 7.0e-06 30", " 2.2242e-03 7.0e-06", r"dc_tails_on:4: 3 values under 4 names"),
    ("dc_tails_ib2_off", " 4.0e-02 2.010e-03 2.0e-05 100\n", "", r"dc_tails_ib2_off: 2 rows, at least 3 needed"),
], ids=["garbled", "short_row", "missing_row"])
def test_hand_record_garbled_fails(tmp_path, name, old, new, message):
    print(f"checking that {name} with {old.strip()!r} made {new.strip()!r} is refused")
    folder = write_hand_record(tmp_path, replace=(name, old, new))
    with pytest.raises(PostError, match=message):
        post.dc_figures(folder)


# Worst I2 error over the three inputs and the codes

@pytest.mark.parametrize("inputs, codes, worst, code", [
    ([2.1, 0.3, -0.6], {0: -3.5}, -3.5, 0),
    ([-3.5, 0.3, -0.6], {0: 2.1}, -3.5, DEFAULT_CODE),
    ([-3.0, 0.3, 1.0], {1: 4.2}, 4.2, 1),
    ([4.2, 0.3, 1.0], {6: -3.0}, 4.2, DEFAULT_CODE),
    ([2.1, 0.3, -0.6], {0: 3.0, 7: -4.0}, -4.0, 7),
    ([2.1, 0.3, -0.6], {0: -4.0, 7: 3.0}, -4.0, 0),
    ([2.1, 0.3, -0.6], {5: -2.09}, 2.1, DEFAULT_CODE),
    ([2.1, 0.3, -0.6], {5: -2.11}, -2.11, 5),
], ids=["low_code", "default_code", "low_code_pos", "default_code_pos", "top_code_worse", "code_0_worse",
        "code_just_under", "code_just_over"])
def test_tail2_worst_over_inputs_and_codes(tmp_path, inputs, codes, worst, code):
    print(f"checking that three-input errors {inputs} and code errors {codes} give {worst:+g} % at code {code}")
    folder = write_dc_folder(tmp_path)
    write_tails(folder, errors2=inputs)
    errors = list(CODE2_ERRORS)
    for k, error in codes.items():
        errors[k] = error
    write_tail2_codes(folder, errors=errors)
    figures = post.dc_figures(folder)
    print(f"  tail2_error_pct = {figures['tail2_error_pct']:+.6f}, tail2_error_code = {figures['tail2_error_code']}")
    assert figures["tail2_error_pct"] == pytest.approx(worst, abs=CODE2_TOLERANCE)
    assert figures["tail2_error_code"] == code
    for k, error in codes.items():
        assert figures[f"tail2_error_k{k}_pct"] == pytest.approx(error, abs=CODE2_TOLERANCE)


def test_worst_with_code_takes_the_first_of_a_tie():
    print("checking that a tie of magnitude goes to the first pair, the three inputs' at the default code")
    assert post.worst_with_code([(2.1, 3), (-2.1, 5), (1.0, 0)]) == (2.1, 3)
    assert post.worst_with_code([(-2.1, 3), (2.1, 5)]) == (-2.1, 3)
    assert post.worst_with_code([(1.0, 3), (-2.1, 5), (2.1, 0)]) == (-2.1, 5)
    with pytest.raises(PostError, match=r"no tail errors"):
        post.worst_with_code([])


def tail2_row():
    """The locked limits of the tail2_error row."""
    limits = tomllib.loads((ROOT / "signoff" / "triplet_sky130.limits.toml").read_text())
    return next(row for row in limits["spec"] if row["name"] == "tail2_error")


@pytest.mark.parametrize("code, error", [(0, 5.01), (7, -5.01), (DEFAULT_CODE, 5.01)])
def test_tail2_code_just_past_the_row_is_the_figure(tmp_path, code, error):
    row = tail2_row()
    print(f"checking that {error:+g} % at code {code} is the figure, outside the row's {row['min']:g} to "
          f"{row['max']:g} %")
    folder = write_dc_folder(tmp_path)
    errors = list(CODE2_ERRORS)
    errors[code] = error
    write_tail2_codes(folder, errors=errors)
    figures = post.dc_figures(folder)
    print(f"  tail2_error_pct = {figures['tail2_error_pct']:+.6f}, tail2_error_code = {figures['tail2_error_code']}")
    assert figures["tail2_error_pct"] == pytest.approx(error, abs=CODE2_TOLERANCE)
    assert figures["tail2_error_code"] == code
    assert not row["min"] <= figures["tail2_error_pct"] <= row["max"]


@pytest.mark.parametrize("codes, message", [
    ([0, 1, 2, 3, 5, 6, 7], r"code 4 is missing"),
    ([0, 1, 2, 3, 4, 5, 6, 6], r"code 7 is missing"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 7], r"not \[0, 1, 2, 3, 4, 5, 6, 7\] once each$"),
    ([0, 1, 2, 3, 4.5, 5, 6, 7], r"a code is not a whole number"),
    ([], r"0 rows, at least 1 needed"),
], ids=["gap", "repeat", "extra", "fraction", "empty"])
def test_tail2_codes_must_be_every_code_once(tmp_path, codes, message):
    print(f"checking that the codes {codes} are refused")
    folder = write_dc_folder(tmp_path)
    write_tail2_codes(folder, codes=codes)
    with pytest.raises(PostError, match=rf"dc_tail2_codes: .*{message}"):
        post.dc_figures(folder)


@pytest.mark.parametrize("column", CODE2_COLUMNS)
def test_tail2_codes_need_every_column(tmp_path, column):
    print(f"checking that dc_tail2_codes without {column} is refused")
    folder = write_dc_folder(tmp_path)
    path = folder / "dc_tail2_codes"
    table = post.read_table(path)
    write_wrdata(path, [(name, values) for name, values in table.items() if name != column])
    with pytest.raises(PostError, match=rf"dc_tail2_codes: no vector {column}"):
        post.dc_figures(folder)


@pytest.mark.parametrize("name, fine_zero_v", [("dc_tail2_codes", None), ("dc_code_5", None),
                                               ("dc_code_7_wide", 0.008)])
def test_missing_dc_file_is_named(tmp_path, name, fine_zero_v):
    print(f"checking that a folder without {name} is refused and names it")
    folder = write_dc_folder(tmp_path)

    # Move the top code's zero past its fine sweep where the wide sweep is the one taken away
    if fine_zero_v is not None:
        write_code(folder, 7, zero_v=fine_zero_v)
    (folder / name).unlink()
    with pytest.raises(PostError, match=rf"{name}: cannot be read"):
        post.dc_figures(folder)


@pytest.mark.parametrize("old, new, message", [
    ("2.8", "2.8x", r"dc_tail2_codes:\d+: not a number"),
    ("e-03 ", "e-03 1.0 ", r"dc_tail2_codes:\d+: 7 values under 6 names"),
], ids=["garbled", "long_row"])
def test_tail2_codes_garbled_row(tmp_path, old, new, message):
    print(f"checking that a row of dc_tail2_codes with {old!r} made {new!r} is refused")
    folder = write_dc_folder(tmp_path)
    path = folder / "dc_tail2_codes"
    lines = path.read_text().splitlines()
    assert old in lines[3]
    lines[3] = lines[3].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match=message):
        post.dc_figures(folder)


@pytest.mark.parametrize("column", ["iref2", "ratio2"])
@pytest.mark.parametrize("scale", [0.0, -1.0], ids=["zero", "negative"])
def test_tail2_code_expected_must_be_positive(tmp_path, column, scale):
    print(f"checking that {column} of {scale:g} times its value at code 2 is refused")
    folder = write_dc_folder(tmp_path)
    values = (IB2_MIN + np.arange(8) * IB2_STEP) if column == "iref2" else np.full(8, RATIO2)
    values[2] *= scale
    write_tail2_codes(folder, overrides={column: values})
    with pytest.raises(PostError, match=r"dc_tail2_codes: code 2: an expected tail current is not positive"):
        post.dc_figures(folder)


@pytest.mark.parametrize("column, values, message", [
    ("total_ib2_off", RATIO13 * IREF13 + np.array([0, 0, 0, 0, 0, 1e-9, 0, 0]), r"the rows differ"),
    ("code_default", np.array([3.0, 3, 3, 3, 4, 3, 3, 3]), r"the rows differ"),
    ("code_default", np.full(8, 8.0), r"the default code 8 is not one of"),
], ids=["off_current", "default_code", "default_out_of_range"])
def test_tail2_codes_shared_values(tmp_path, column, values, message):
    print(f"checking that {column} = {values.tolist()} is refused")
    folder = write_dc_folder(tmp_path)
    write_tail2_codes(folder, overrides={column: values})
    with pytest.raises(PostError, match=rf"dc_tail2_codes: {message}"):
        post.dc_figures(folder)


@pytest.mark.parametrize("node", range(3))
@pytest.mark.parametrize("least, other", [
    ("dc_sources_default", "dc_sources_top"),
    ("dc_sources_top", "dc_sources_default"),
])
def test_source_min_over_files_and_nodes(tmp_path, least, other, node):
    print(f"checking that the least source node is found in {least} at {SOURCE_NODES[node]}")
    folder = write_dc_folder(tmp_path)

    # Put the least value in one file and node, and near misses beside it
    nodes = {least: source_nodes(0.1), other: source_nodes(0.1)}
    row = (node + 1) % 3
    nodes[least][node, row] = 0.21
    nodes[least][(node + 1) % 3, row] = 0.24
    nodes[other][node, row] = 0.26
    for name, values in nodes.items():
        write_sources(folder, name, values)
    assert post.dc_figures(folder)["source_min_v"] == pytest.approx(0.21, abs=1e-9)


@pytest.mark.parametrize("name", ["dc_code_7", "dc_sweep"])
def test_missing_zero_crossing_fails(tmp_path, name):
    print(f"checking that {name} without a zero crossing is refused, not read as 0 mV")
    folder = write_dc_folder(tmp_path)
    if name == "dc_code_7":
        write_code(folder, 7, zero_v=0.08)
        write_code_wide(folder, zero_v=0.08)
        span = r"-0\.05 and 0\.05 V"
    else:
        write_dc_sweep(folder, a0=4e-3)
        span = r"-0\.2 and 0\.2 V"
    with pytest.raises(PostError, match=rf"does not cross zero between {span}"):
        post.dc_figures(folder)


@pytest.mark.parametrize("zero_mv", [5.5, -5.5, 8.0])
def test_top_code_offset_past_the_fine_sweep_is_read_from_the_wide_one(tmp_path, zero_mv):
    print(f"checking that a top-code offset of {zero_mv:+g} mV, past the +-5 mV sweep, reads as {zero_mv:+g} mV")
    folder = write_dc_folder(tmp_path)
    write_code(folder, 7, zero_v=zero_mv * 1e-3)
    write_code_wide(folder, zero_v=zero_mv * 1e-3)
    assert post.dc_figures(folder)["offset_k7_mv"] == pytest.approx(zero_mv, abs=1e-6)


@pytest.mark.parametrize("fine_mv, wide_mv", [(2.0, 3.0), (3.0, 2.0)])
def test_top_code_offset_takes_the_fine_sweep_where_it_crosses(tmp_path, fine_mv, wide_mv):
    print(f"checking that the fine sweep's {fine_mv:g} mV stands against the wide sweep's {wide_mv:g} mV")
    folder = write_dc_folder(tmp_path)
    write_code(folder, 7, zero_v=fine_mv * 1e-3)
    write_code_wide(folder, zero_v=wide_mv * 1e-3)
    assert post.dc_figures(folder)["offset_k7_mv"] == pytest.approx(fine_mv, abs=1e-6)


def test_top_code_with_a_garbled_wide_sweep_fails(tmp_path):
    print("checking that a garbled wide sweep is refused where the fine one does not cross zero")
    folder = write_dc_folder(tmp_path)
    write_code(folder, 7, zero_v=0.008)
    write_wrdata(folder / "dc_code_7_wide", [("v-sweep", np.zeros(5)), ("vpin", np.zeros(5))])
    with pytest.raises(PostError, match=r"dc_code_7_wide: no vector iout"):
        post.dc_figures(folder)


def test_top_code_without_a_wide_sweep_reads_the_fine_one(tmp_path):
    print("checking that the fine sweep's crossing stands where the bench wrote no wide sweep")
    folder = write_dc_folder(tmp_path)
    (folder / "dc_code_7_wide").unlink()
    assert post.dc_figures(folder)["offset_k7_mv"] == pytest.approx(CODE_ZERO_V[7] * 1e3, abs=1e-7)


# ramp_figures

def write_ramp(folder, count=2001, gap=None):
    v = np.linspace(-0.1, 0.1, count)
    time = np.linspace(0, 10e-6, count)

    # Add a deterministic ripple of 1 nA, about a thousandth of the current step between points
    ripple = 1e-9 * np.sin(2 * np.pi * 0.37 * np.arange(count))
    i = cubic(v) + ripple
    if gap is not None:
        keep = np.abs(v - gap) > 0.0025
        time, v, i = time[keep], v[keep], i[keep]
    write_wrdata(folder / "ramp", [("time", time), ("vpin", v), ("iout", i)])


def test_ramp_figures_follow_the_cubic(tmp_path):
    print("checking the ramp's expansion against the closed form gm(v) = A1 + 2 A2 v + 3 A3 v^2")
    write_ramp(tmp_path)
    figures = post.ramp_figures(tmp_path)

    # Compare with the slope itself, since the fitted line's window term A3 * 6.6e-7 S is 2e-5 of gm
    def gm(v):
        return A1 + 2 * A2 * v + 3 * A3 * v**2

    print(f"  expansion_p40 = {figures['expansion_p40']:.7f}, closed form {gm(0.04) / gm(0):.7f}")
    print(f"  expansion_m40 = {figures['expansion_m40']:.7f}, closed form {gm(-0.04) / gm(0):.7f}")
    assert figures["gm0_ms"] == pytest.approx(gm(0) * 1e3, rel=1e-4)
    assert figures["expansion_p40"] == pytest.approx(gm(0.04) / gm(0), abs=1e-4)
    assert figures["expansion_m40"] == pytest.approx(gm(-0.04) / gm(0), abs=1e-4)


@pytest.mark.parametrize("count, gap, where", [
    (21, None, r"within 0\.001 V of 0 V"),
    (2001, 0.04, r"within 0\.001 V of 0\.04 V"),
    (2001, -0.04, r"within 0\.001 V of -0\.04 V"),
], ids=["coarse", "gap_p40", "gap_m40"])
def test_ramp_too_sparse_fails(tmp_path, count, gap, where):
    print(f"checking that a ramp of {count} points, gap at {gap}, is refused")
    write_ramp(tmp_path, count=count, gap=gap)
    with pytest.raises(PostError, match=rf"ramp points {where}, 5 needed"):
        post.ramp_figures(tmp_path)


# A tanh pair with a cubic beside it, whose expansion at 40 mV is known in closed form
TANH_I0 = 1.2e-3
TANH_V0 = 0.15
TANH_C3 = 0.41


def tanh_cubic_gm(v):
    return TANH_I0 / TANH_V0 / np.cosh(v / TANH_V0) ** 2 + 3 * TANH_C3 * v**2


def write_tanh_ramp(folder, span, step, drop=None, repeat_at=None):
    """A ramp of tanh plus cubic from -span to +span in equal input steps, written as the bench writes it."""
    v = np.linspace(-span, span, round(2 * span / step) + 1)
    time = np.linspace(0, 6e-6 * span / 0.06, len(v))
    i = TANH_I0 * np.tanh(v / TANH_V0) + TANH_C3 * v**3
    if repeat_at is not None:
        k = int(np.argmin(np.abs(v - repeat_at)))
        time, v, i = np.insert(time, k, time[k]), np.insert(v, k, v[k]), np.insert(i, k, i[k])
    columns = [("time", time), ("vpin", v), ("iout", i)]
    write_wrdata(folder / "ramp", [column for column in columns if column[0] != drop])


@pytest.mark.parametrize("span, step", [(0.06, 0.4e-3), (0.1, 0.1e-3)], ids=["new_step", "old_step"])
def test_ramp_expansion_of_tanh_plus_cubic(tmp_path, span, step):
    print(f"checking the ramp's expansion of tanh plus cubic over +-{span * 1e3:g} mV in {step * 1e3:g} mV steps")
    write_tanh_ramp(tmp_path, span, step)
    figures = post.ramp_figures(tmp_path)
    expansion = tanh_cubic_gm(0.04) / tanh_cubic_gm(0.0)
    print(f"  expansion_p40 = {figures['expansion_p40']:.6f}, m40 = {figures['expansion_m40']:.6f}, "
          f"closed form {expansion:.6f}")
    assert expansion == pytest.approx(1.18, abs=0.01)
    assert figures["gm0_ms"] == pytest.approx(tanh_cubic_gm(0.0) * 1e3, rel=1e-3)
    assert figures["expansion_p40"] == pytest.approx(expansion, rel=1e-3)
    assert figures["expansion_m40"] == pytest.approx(expansion, rel=1e-3)


@pytest.mark.parametrize("span", [0.04, 0.0405])
def test_ramp_short_of_the_expansion_points_fails(tmp_path, span):
    print(f"checking that a ramp of +-{span * 1e3:g} mV, short of 40 mV and its fit window, is refused")
    write_tanh_ramp(tmp_path, span, 0.1e-3)
    with pytest.raises(PostError, match=r"does not reach \+-0\.041 V"):
        post.ramp_figures(tmp_path)


@pytest.mark.parametrize("drop", ["time", "vpin", "iout"])
def test_ramp_without_a_column_fails(tmp_path, drop):
    print(f"checking that a ramp record without {drop} is refused")
    write_tanh_ramp(tmp_path, 0.06, 0.4e-3, drop=drop)
    with pytest.raises(PostError, match=rf"ramp: no vector {drop}"):
        post.ramp_figures(tmp_path)


def test_ramp_with_a_repeated_time_point_fails(tmp_path):
    print("checking that a ramp record with a repeated time point is refused")
    write_tanh_ramp(tmp_path, 0.06, 0.4e-3, repeat_at=0.02)
    with pytest.raises(PostError, match=r"time points repeat or run back"):
        post.ramp_figures(tmp_path)


def ramp_deck_step(text):
    """The ramp deck's span and input step in V, from its source and its transient line."""
    ramp = re.search(r"^vdif\s+dif\s+0\s+pwl\(0\s+(\S+)\s+(\S+)\s+(\S+)\)", text, re.M)
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", text, re.M)
    if not ramp or not tran:
        raise ValueError("the ramp deck has no pwl ramp or no transient line of the form that this test reads")
    start, stop = float(ramp.group(1)), float(ramp.group(3))
    seconds = float(ramp.group(2).rstrip("u")) * 1e-6
    tmax = float(tran.group(3).rstrip("n")) * 1e-9
    return start, stop, (stop - start) * tmax / seconds


def test_ramp_deck_keeps_five_points_in_every_fit_window():
    print("checking that benches/ramp.sp spans +-60 mV and leaves five points in every window of the fit")
    text = (ROOT / "benches" / "ramp.sp").read_text()
    start, stop, step = ramp_deck_step(text)
    print(f"  ramp {start * 1e3:g} to {stop * 1e3:g} mV, {step * 1e3:.4g} mV a step")
    assert start <= -0.06 and stop >= 0.06
    assert math.floor(2 * post.HALF_WINDOW_V / step + 1e-9) >= 5


@pytest.mark.parametrize("text, message", [
    ("vdif dif 0 pwl(0 -0.06 6u 0.06)\ntran 24n 6u 0 24n\n", None),
    ("vdif dif 0 dc 0\ntran 20n 6u 0 20n\n", "no pwl ramp"),
], ids=["step_past_the_fit", "no_ramp"])
def test_ramp_deck_reader_cases(text, message):
    print("checking the ramp deck reader on a step just past the fit's need and on a deck without a ramp")
    if message:
        with pytest.raises(ValueError, match=message):
            ramp_deck_step(text)
        return
    _, _, step = ramp_deck_step(text)
    assert math.floor(2 * post.HALF_WINDOW_V / step + 1e-9) < 5


# band_edge and ac_figures

def test_band_edge_single_pole_fall(tmp_path):
    print("checking that a single pole at 2 GHz ends the band near 2 GHz as a fall")
    g0, pole = 10e-3, 2e9
    freq = ac_frequencies()
    gm = g0 / (1 + 1j * freq / pole)
    edge, how = post.band_edge(freq, gm)
    exact = band_crossing(-3.0, lambda f: abs(1 / (1 + 1j * f / pole)) / abs(1 / (1 + 1j * 10e6 / pole)))
    print(f"  edge {edge / 1e9:.5f} GHz, pole {pole / 1e9:g} GHz, exact -3 dB point {exact / 1e9:.5f} GHz")
    assert how == "fall"
    assert edge == pytest.approx(pole, rel=0.01)
    assert edge == pytest.approx(exact, rel=1e-3)

    # Check the same through the ac file
    write_ac(tmp_path, freq, gm)
    figures = post.ac_figures(tmp_path)
    assert figures["gm_bw_ghz"] == pytest.approx(edge / 1e9, rel=1e-6)
    assert figures["gm_bw_rise"] == 0.0
    assert figures["gm_10mhz_ms"] == pytest.approx(abs(gm[0]) * 1e3, rel=1e-7)


def test_band_edge_feedthrough_rise(tmp_path):
    print("checking that gm = g0 + j 2 pi f C rises through +3 dB near g0 / (2 pi C)")
    g0, cap = 10e-3, 80e-15
    freq = ac_frequencies()
    gm = g0 + 2j * np.pi * freq * cap
    hand = g0 / (2 * math.pi * cap)
    edge, how = post.band_edge(freq, gm)
    print(f"  edge {edge / 1e9:.5f} GHz, g0 / (2 pi C) = {hand / 1e9:.5f} GHz")
    assert how == "rise"
    assert edge == pytest.approx(hand, rel=0.01)

    # Check the same through the ac file
    write_ac(tmp_path, freq, gm)
    figures = post.ac_figures(tmp_path)
    assert figures["gm_bw_rise"] == 1.0
    assert figures["gm_bw_ghz"] == pytest.approx(hand / 1e9, rel=0.01)


def test_band_edge_flat_gain(tmp_path, capsys):
    print("checking that a gain within 3 dB everywhere gives the sweep's top and the kind none")
    freq = ac_frequencies()
    gm = 10e-3 * (1 + 0.1 * np.sin(np.log10(freq) * 3)) * np.exp(-1j * freq / 1e11)
    edge, how = post.band_edge(freq, gm)
    assert how == "none"
    assert edge == freq[-1]

    # Check the figures and the note on stderr
    write_ac(tmp_path, freq, gm)
    figures = post.ac_figures(tmp_path)
    assert figures["gm_bw_ghz"] == pytest.approx(freq[-1] / 1e9, rel=1e-8)
    assert figures["gm_bw_rise"] == 0.0
    assert "stays within 3 dB" in capsys.readouterr().err


@pytest.mark.parametrize("plateau_db, how", [
    (2.99, "none"), (3.01, "rise"), (-2.99, "none"), (-3.01, "fall"),
])
def test_band_edge_threshold(plateau_db, how):
    print(f"checking that a plateau at {plateau_db:+.2f} dB gives the kind {how}")
    freq = ac_frequencies()

    # Step the level smoothly around 1 GHz up to the plateau
    level = plateau_db / (1 + np.exp(-8 * (np.log10(freq) - 9)))
    gm = 10e-3 * 10 ** (level / 20) * np.exp(1j * 0.1)
    edge, kind = post.band_edge(freq, gm)
    assert kind == how
    if how == "none":
        assert edge == freq[-1]
    else:
        print(f"  edge at {edge / 1e9:.4f} GHz")
        assert 1e9 < edge < 10e9


@pytest.mark.parametrize("start", [9e6, 10.1e6, 1e6])
def test_ac_sweep_must_start_at_10mhz(tmp_path, start):
    print(f"checking that a sweep from {start:g} Hz is refused")
    freq = ac_frequencies(start=start)
    write_ac(tmp_path, freq, 10e-3 + 0j * freq)
    with pytest.raises(PostError, match=r"ac: the sweep starts at .* Hz, not 1e\+07 Hz"):
        post.ac_figures(tmp_path)


def test_ac_cin_from_yin(tmp_path):
    print("checking that yin = G + j 2 pi f C gives C in fF")
    freq = ac_frequencies()
    cap = 250e-15
    yin = 2e-6 + 2j * np.pi * freq * cap
    write_ac(tmp_path, freq, 10e-3 / (1 + 1j * freq / 5e9), yin)
    figures = post.ac_figures(tmp_path)
    print(f"  cin_ff = {figures['cin_ff']:.6g}")
    assert figures["cin_ff"] == pytest.approx(250.0, rel=1e-6)


def test_ac_vectors_must_be_complex(tmp_path):
    print("checking that a real gm vector is refused")
    freq = ac_frequencies()
    write_wrdata(tmp_path / "ac", [("frequency", freq), ("gm", np.full(len(freq), 10e-3)),
                                   ("yin", 2j * np.pi * freq * 1e-13)])
    with pytest.raises(PostError, match=r"gm and yin must be complex"):
        post.ac_figures(tmp_path)


def test_ac_zero_gm_at_reference_fails(tmp_path):
    print("checking that a gm of zero at 10 MHz gives no band rather than the sweep's top")
    freq = ac_frequencies()
    write_ac(tmp_path, freq, np.zeros(len(freq), dtype=complex))
    with pytest.raises(PostError, match=r"gain is zero at the first point"):
        post.ac_figures(tmp_path)


# Command line

def run_post(*args):
    return subprocess.run([sys.executable, "-m", "tisane_tiles.post", *args],
                          capture_output=True, text=True, timeout=120)


def test_command_line_good_folder(tmp_path):
    print("checking that post dc on a good folder exits 0 and prints every figure")
    folder = write_dc_folder(tmp_path / "dc")
    result = run_post("dc", str(folder))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert result.stdout.startswith("gm0_ms = ")
    assert set(printed) == set(post.dc_figures(folder))
    assert float(printed["gm0_ms"]) == pytest.approx(central_gm(0.0) * 1e3, rel=1e-5)


def test_command_line_missing_file(tmp_path):
    print("checking that post dc on a folder without dc_tails_ib2_off exits non-zero and names the file")
    folder = write_dc_folder(tmp_path / "dc")
    (folder / "dc_tails_ib2_off").unlink()
    result = run_post("dc", str(folder))
    assert result.returncode != 0
    assert "dc_tails_ib2_off" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("args", [["nobench", "."], []], ids=["unknown", "none"])
def test_command_line_unknown_bench(args):
    print(f"checking that post with the arguments {args} exits non-zero")
    result = run_post(*args)
    assert result.returncode != 0
    assert "usage" in result.stderr


# Hand comparison with ngspice

STAND_IN = """\
.subckt triplet_core inp inn outp outn ib13 ib2 vdd vss
* Sink gm/2 vd from OUTP and -gm/2 vd from OUTN
gp outp vss inp inn {gm_half}
gn outn vss inn inp {gm_half}
* Feed each input across to the opposite output
cfp inp outn {feed}
cfn inn outp {feed}
* Load each input to VSS
cip inp vss {load}
cin inn vss {load}
* Keep the bias pins from floating
rb13 ib13 vss 1k
rb2 ib2 vss 1k
.ends
"""


def test_ac_bench_against_hand_values(tmp_path):
    print("checking benches/ac.sp through ngspice with an ideal stand-in against hand values")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the hand comparison cannot run"

    # Hand calculation, with OUTP and OUTN at AC ground through the ammeters vap and van.
    # gp sinks gm/2 vd from OUTP, so i(vap) = +gm/2 vd, and gn gives i(van) = -gm/2 vd: the real part
    # of i(vap) - i(van) is g0 vd. The capacitor from INP to OUTN carries j w C v(inp) into OUTN, which
    # leaves through van, so i(van) gains -j w C v(inp), and likewise i(vap) gains -j w C v(inn).
    # Then gm = g0 + j w C, and |gm| is 3 dB up where w C = g0 sqrt(10^0.3 - 1), that is
    # f = 0.9976 g0 / (2 pi C) = 15.88 GHz against the hand value g0 / (2 pi C) = 15.92 GHz.
    # INP sees its load to VSS and the feedthrough capacitor to the held OUTN, so cin = 200 + 100 fF.
    g0, feed, load = 10e-3, 100e-15, 200e-15
    hand_bw = g0 / (2 * math.pi * feed)
    hand_cin = (load + feed) * 1e15

    # Build the deck from the project's own bench, unchanged after its title line
    body = (ROOT / "benches" / "ac.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([
        "* AC bench with an ideal stand-in for the triplet core",
        ".param vdd=1.8",
        ".param vcm=1 vout_drop=0.5 code_default=3 code_top=7",
        ".param ib13_nom=20u ib2_min=0.35u ib2_step=2.8u ratio13=155 ratio2=28.5",
        STAND_IN.format(gm_half=g0 / 2, feed=feed, load=load),
        body,
    ])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    # Run ngspice and read what it wrote
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "ac").exists(), "ngspice wrote no ac file\n" + result.stdout + result.stderr
    figures = post.ac_figures(tmp_path)
    print(f"  gm_bw_ghz: hand {hand_bw / 1e9:.4f}, bench {figures['gm_bw_ghz']:.4f}")
    print(f"  cin_ff: hand {hand_cin:.2f}, bench {figures['cin_ff']:.2f}")
    print(f"  gm_10mhz_ms: hand {g0 * 1e3:.4f}, bench {figures['gm_10mhz_ms']:.4f}")
    assert figures["gm_bw_ghz"] == pytest.approx(hand_bw / 1e9, rel=0.02)
    assert figures["gm_bw_rise"] == 1.0
    assert figures["cin_ff"] == pytest.approx(hand_cin, rel=0.02)
    assert figures["gm_10mhz_ms"] == pytest.approx(g0 * 1e3, rel=0.001)

    # Check the signs, which the magnitudes above cannot see
    table = post.read_table(tmp_path / "ac")
    assert table["gm"][0].real > 0
    assert table["gm"][-1].imag > 0
    assert table["yin"][0].imag > 0
