# Figures from what the bench decks wrote

import math
import os
import sys
from pathlib import Path

import numpy as np

# Half width of the window that a derivative is taken over, in volts of differential input
HALF_WINDOW_V = 0.001

# Input points of the expansion figures and the odd fit's reach, in volts
EXPANSION_V = 0.04
FIT_REACH_V = 0.05

# Reference frequency of the gm band and the band's half height
BAND_REFERENCE_HZ = 10e6
BAND_DB = 3.0

# Samples of the two-tone window and of the laser window, and the FFT bins of their tones and third-order products.
# The laser keeps twice the samples, because its drive peak is read from the samples themselves, and 2048 of them
# read it 2.4 % low.
WINDOW_SAMPLES = 2048
LASER_SAMPLES = 4096
TONE_BINS = (140, 141)
PRODUCT_BINS = (139, 142)

# Time points of the polynomial that resamples a record onto the window's fixed step. A cubic (4) left the
# test's cubic stage 0.6 dB off at -70 dBc on time points cut to 1/16 of a step; a quintic (6) kept it within 0.03 dB
RESAMPLE_POINTS = 6

# Codes of the tuning figure, and every code that the I2 tail is judged at
TUNING_CODES = (0, 7)
CODES = tuple(range(8))

# Least ratio of the two tones, and the IMD3 under which a product is only rounding
TONE_BALANCE = 0.5
PRODUCT_FLOOR_DBC = -160.0


class PostError(RuntimeError):
    """A data file that is missing, garbled or too short to give a figure."""


def read_table(path, min_rows=1):
    """Read a file of ngspice's wrdata with vector names; a name given twice is a complex vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PostError(f"{path.name}: cannot be read: {error}") from None
    if not lines or not lines[0].split():
        raise PostError(f"{path.name}: no header of vector names")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise PostError(f"{path.name}:{number}: {len(fields)} values under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path.name}:{number}: a value is not finite in {line.strip()!r}")
        rows.append(values)
    if len(rows) < min_rows:
        raise PostError(f"{path.name}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def need(table, path, *names):
    """The named vectors of a table, or an error naming the one that is missing."""
    for name in names:
        if name not in table:
            raise PostError(f"{Path(path).name}: no vector {name}")
    return [table[name] for name in names]


def central_slope(v, i, at, half=HALF_WINDOW_V):
    """dI/dV at one input from the two swept points half a window either side of it."""
    order = np.argsort(v)
    v, i = v[order], i[order]
    if at - half < v[0] - 1e-9 or at + half > v[-1] + 1e-9:
        raise PostError(f"the sweep from {v[0]:g} to {v[-1]:g} V does not reach {at:g} +- {half:g} V")
    upper, lower = np.interp(at + half, v, i), np.interp(at - half, v, i)
    return (upper - lower) / (2 * half)


def fitted_slope(v, i, at, half=HALF_WINDOW_V, min_points=5):
    """dI/dV at one input from a straight line fitted to every point within half a window of it."""
    inside = np.abs(v - at) <= half
    if inside.sum() < min_points:
        raise PostError(f"{inside.sum()} ramp points within {half:g} V of {at:g} V, {min_points} needed")
    slope, _ = np.polyfit(v[inside], i[inside], 1)
    return slope


def zero_crossing(v, i):
    """The input at which the output current crosses zero, by linear interpolation."""
    order = np.argsort(v)
    v, i = v[order], i[order]
    for k in range(len(v) - 1):
        if i[k] == 0:
            return v[k]
        if i[k] * i[k + 1] < 0:
            return v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k])
    if i[-1] == 0:
        return v[-1]
    raise PostError(f"the output current does not cross zero between {v[0]:g} and {v[-1]:g} V")


def odd_fit(v, i, reach=FIT_REACH_V):
    """a1 and a3 of the odd part of I(V), fitted by least squares over |V| <= reach."""
    order = np.argsort(v)
    v, i = v[order], i[order]
    points = v[(v > 1e-9) & (v <= reach + 1e-9)]
    if len(points) < 3 or v[0] > -reach + 1e-9 or v[-1] < reach - 1e-9:
        raise PostError(f"the sweep from {v[0]:g} to {v[-1]:g} V does not cover +-{reach:g} V for the odd fit")
    odd = (np.interp(points, v, i) - np.interp(-points, v, i)) / 2
    basis = np.column_stack([points, points**3])
    (a1, a3), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return a1, a3


def worst(errors):
    """The error of largest magnitude, with its sign; the first such one on a tie."""
    if len(errors) == 0:
        raise PostError("no tail errors to pick from")
    return max(errors, key=abs)


def worst_with_code(pairs):
    """The (error, code) pair of largest error magnitude, sign kept; the first such one on a tie."""
    if len(pairs) == 0:
        raise PostError("no tail errors to pick from")
    return max(pairs, key=lambda pair: abs(pair[0]))


def tail_error(measured, expected):
    """Worst error in percent of a measured tail current against the mirror ratio times the reference."""
    measured, expected = np.asarray(measured), np.asarray(expected)
    if len(measured) != len(expected) or len(measured) == 0:
        raise PostError(f"{len(measured)} tail currents against {len(expected)} expected ones")
    if np.any(expected <= 0):
        raise PostError("an expected tail current is not positive")
    return worst([float(e) for e in 100 * (measured / expected - 1)])


def tail_errors(folder):
    """I1 + I3 as the output current left with IB2 off, and I2 as the drop in output current when IB2 is turned off.

    The I2 cascodes take their bias from IB13, so IB13 cannot be turned off to read I2 alone. The little that the
    I2 mirror leaks with IB2 off is read as part of I1 + I3.
    """
    folder = Path(folder)
    names = ("dc_tails_on", "dc_tails_ib2_off")
    tables = {name: read_table(folder / name, 3) for name in names}
    inputs = [need(tables[name], folder / name, "v-sweep")[0] for name in names]
    if any(len(v) != len(inputs[0]) or np.any(np.abs(v - inputs[0]) > 1e-9) for v in inputs):
        raise PostError("the two tail sweeps do not share their input points")
    total, iref2, ratio2 = need(tables["dc_tails_on"], folder / "dc_tails_on", "total", "iref2", "ratio2")
    without2, iref13, ratio13 = need(tables["dc_tails_ib2_off"], folder / "dc_tails_ib2_off", "total", "iref13",
                                     "ratio13")
    return (tail_error(without2, ratio13 * iref13),
            tail_error(total - without2, ratio2 * iref2))


def tail2_code_errors(folder):
    """I2 at zero input at every code, each the drop in output current when IB2 is turned off, and the default code."""
    path = Path(folder) / "dc_tail2_codes"
    table = read_table(path, 1)
    code, total, iref2, ratio2, without2, default = need(table, path, "code", "total", "iref2", "ratio2",
                                                         "total_ib2_off", "code_default")

    # Hold the rows to the codes 0 to 7, each once
    if np.any(np.abs(code - np.round(code)) > 1e-9):
        raise PostError(f"{path.name}: a code is not a whole number in {list(code)}")
    codes = [int(round(value)) for value in code]
    missing = [k for k in CODES if k not in codes]
    if missing or len(codes) != len(CODES):
        raise PostError(f"{path.name}: the codes {codes} are not {list(CODES)} once each"
                        + (f", so code {missing[0]} is missing" if missing else ""))

    # Take the one IB2-off current and the default code, which every row repeats
    if np.any(without2 != without2[0]) or np.any(default != default[0]):
        raise PostError(f"{path.name}: the rows differ in total_ib2_off or code_default, which are one value each")
    if default[0] not in CODES:
        raise PostError(f"{path.name}: the default code {default[0]:g} is not one of {list(CODES)}")

    # Take each code's error against its own reference
    errors = {}
    for row, k in sorted(enumerate(codes), key=lambda pair: pair[1]):
        try:
            errors[k] = tail_error([total[row] - without2[row]], [ratio2[row] * iref2[row]])
        except PostError as error:
            raise PostError(f"{path.name}: code {k}: {error}") from None
    return errors, int(default[0])


def top_code_offset(folder, vpin, iout):
    """The top code's offset from its fine sweep, or from its wide sweep where the fine one does not cross zero.

    The bench writes the wide sweep only where the fine one ends on one side of zero, so it must be there then.
    """
    # Read the fine sweep where it crosses; past its span, interpolate the wide sweep's 5 mV steps
    try:
        return zero_crossing(vpin, iout)
    except PostError as fine:
        path = folder / "dc_code_7_wide"
        wide_v, wide_i = need(read_table(path, 3), path, "vpin", "iout")
        try:
            return zero_crossing(wide_v, wide_i)
        except PostError as wide:
            raise PostError(f"code 7: {fine}; {path.name}: {wide}") from None


def dc_figures(folder):
    """Figures of the dc bench from its data files."""
    folder = Path(folder)
    figures = {}

    # Take gm, the expansion and the odd fit from the default code's sweep
    path = folder / "dc_sweep"
    vpin, iout = need(read_table(path, 3), path, "vpin", "iout")
    gm0 = central_slope(vpin, iout, 0.0)
    if gm0 <= 0:
        raise PostError(f"gm(0) of {gm0:g} S is not positive")
    figures["gm0_ms"] = gm0 * 1e3
    figures["expansion_p40"] = central_slope(vpin, iout, EXPANSION_V) / gm0
    figures["expansion_m40"] = central_slope(vpin, iout, -EXPANSION_V) / gm0
    figures["offset_mv"] = zero_crossing(vpin, iout) * 1e3
    a1, a3 = odd_fit(vpin, iout)
    figures["a1_ms"] = a1 * 1e3
    figures["a3"] = a3

    # Take gm(0) at every code, and the top code's offset
    for code in range(8):
        path = folder / f"dc_code_{code}"
        vpin, iout = need(read_table(path, 3), path, "vpin", "iout")
        figures[f"gm0_k{code}_ms"] = central_slope(vpin, iout, 0.0) * 1e3
        if code == 7:
            figures["offset_k7_mv"] = top_code_offset(folder, vpin, iout) * 1e3

    # Pick the worst tail error of the three inputs
    figures["tail13_error_pct"], default_error = tail_errors(folder)

    # Pick the worst I2 error over the three inputs and every code, with its code; a tie goes to the three inputs
    code_errors, default_code = tail2_code_errors(folder)
    for code, error in code_errors.items():
        figures[f"tail2_error_k{code}_pct"] = error
    candidates = [(default_error, default_code), *((error, code) for code, error in code_errors.items())]
    figures["tail2_error_pct"], figures["tail2_error_code"] = worst_with_code(candidates)

    # Take the lowest source node over both codes and the three inputs
    lowest = []
    for name in ("dc_sources_default", "dc_sources_top"):
        path = folder / name
        nodes = need(read_table(path, 3), path, "v(xdut.s1)", "v(xdut.s2)", "v(xdut.s3)")
        lowest.append(min(float(node.min()) for node in nodes))
    figures["source_min_v"] = min(lowest)
    return figures


def ramp_figures(folder):
    """Figures of the ramp bench: gm from the ramp's derivative."""
    path = Path(folder) / "ramp"
    time, vpin, iout = need(read_table(path, 10), path, "time", "vpin", "iout")

    # Refuse a record whose time points repeat or run back, and one that stops short of the expansion points
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise PostError(f"{path.name}: the time point {time[where + 1]:g} s follows {time[where]:g} s, "
                        "so the ramp's time points repeat or run back")
    reach = EXPANSION_V + HALF_WINDOW_V
    if vpin.min() > -reach + 1e-9 or vpin.max() < reach - 1e-9:
        raise PostError(f"{path.name}: the ramp spans {vpin.min():g} to {vpin.max():g} V and does not reach "
                        f"+-{reach:g} V")
    gm0 = fitted_slope(vpin, iout, 0.0)
    if gm0 <= 0:
        raise PostError(f"gm(0) of {gm0:g} S from the ramp is not positive")
    return {
        "gm0_ms": gm0 * 1e3,
        "expansion_p40": fitted_slope(vpin, iout, EXPANSION_V) / gm0,
        "expansion_m40": fitted_slope(vpin, iout, -EXPANSION_V) / gm0,
    }


def band_edge(freq, gain):
    """The lowest frequency at which |gain| leaves +-3 dB of its value at the first point, and how."""
    if not abs(gain[0]) > 0:
        raise PostError("the gain is zero at the first point, so it sets no band")
    level = 20 * np.log10(np.abs(gain) / abs(gain[0]))
    for k in range(1, len(freq)):
        if abs(level[k]) > BAND_DB:
            bound = BAND_DB if level[k] > 0 else -BAND_DB
            lo, hi = math.log10(freq[k - 1]), math.log10(freq[k])
            part = (bound - level[k - 1]) / (level[k] - level[k - 1])
            return 10 ** (lo + part * (hi - lo)), "rise" if bound > 0 else "fall"
    return float(freq[-1]), "none"


def ac_figures(folder):
    """Figures of the ac bench: the gm band and the input capacitance."""
    path = Path(folder) / "ac"
    freq, gm, yin = need(read_table(path, 2), path, "frequency", "gm", "yin")
    freq = np.real(freq)
    if abs(freq[0] - BAND_REFERENCE_HZ) > 1e-6 * BAND_REFERENCE_HZ:
        raise PostError(f"{path.name}: the sweep starts at {freq[0]:g} Hz, not {BAND_REFERENCE_HZ:g} Hz")
    if not (np.iscomplexobj(gm) and np.iscomplexobj(yin)):
        raise PostError(f"{path.name}: gm and yin must be complex vectors")
    edge, how = band_edge(freq, gm)
    if how == "none":
        print(f"note: |gm| stays within {BAND_DB:g} dB up to the sweep's end, {edge:g} Hz", file=sys.stderr)
    return {
        "gm_10mhz_ms": abs(gm[0]) * 1e3,
        "gm_bw_ghz": edge / 1e9,
        "gm_bw_rise": 1.0 if how == "rise" else 0.0,
        "cin_ff": float(np.imag(yin[0])) / (2 * math.pi * freq[0]) * 1e15,
    }


def tone_frequencies(folder, name="twotone_tones"):
    """The two tone frequencies that the deck wrote, in hertz."""
    path = Path(folder) / name
    f1, f2 = need(read_table(path, 1), path, "v(pf1)", "v(pf2)")
    return float(f1[0]), float(f2[0])


def lagrange_resample(time, signal, grid, points=RESAMPLE_POINTS):
    """The signal at the grid's times, each from the polynomial through the time points around it."""
    index = np.clip(np.searchsorted(time, grid, side="right") - points // 2, 0, len(time) - points)
    values = np.zeros(len(grid))
    for a in range(points):
        term = signal[index + a].astype(float)
        for b in range(points):
            if b != a:
                term = term * (grid - time[index + b]) / (time[index + a] - time[index + b])
        values += term

    # Take a time point's own value where the grid falls on it within rounding
    nearest = np.clip(np.searchsorted(time, grid), 1, len(time) - 1)
    nearest = np.where(np.abs(time[nearest - 1] - grid) < np.abs(time[nearest] - grid), nearest - 1, nearest)
    spacing = np.min(np.diff(time))
    on = np.abs(time[nearest] - grid) <= 1e-9 * spacing
    values[on] = signal[nearest[on]]
    return values


def coherent_window(time, signal, f1, f2, samples=WINDOW_SAMPLES):
    """The last window of the record that holds TONE_BINS periods of the tones, resampled to a fixed step.

    The decks write the simulator's own time points. ngspice's linearize would interpolate them linearly, and
    wherever the simulator cut its step the error changes, which spreads the tones over their neighbouring bins;
    on the RC-extracted SKY130 core that skirt reached -50 dBc, at the products' bins.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    span = TONE_BINS[0] / f1
    periods = f2 * span
    if abs(periods - TONE_BINS[1]) > 1e-6 * TONE_BINS[1]:
        raise PostError(f"a window of {TONE_BINS[0]} periods of {f1:g} Hz holds {periods:.6g} periods of "
                        f"{f2:g} Hz, not {TONE_BINS[1]}")

    # Drop the repeated time points that the simulator writes at a breakpoint, and refuse any that run back
    if len(time) < RESAMPLE_POINTS:
        raise PostError(f"{len(time)} time points, too few to resample")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise PostError("the time points run backwards")
    keep = np.concatenate([steps > 0, [True]])
    time, signal = time[keep], signal[keep]

    # Lay the window's grid back from the last time point and check that the record covers it finely enough
    step = span / samples
    grid = time[-1] - span + step * np.arange(samples)
    if time[0] > grid[0] + 1e-6 * step:
        raise PostError(f"the record covers {1e9 * (time[-1] - time[0]):.4g} ns, the window needs "
                        f"{1e9 * span:.4g} ns")

    # Measure every step from the first point that the window's first sample is interpolated from, or from a step
    # before that sample if it is earlier, to the record's end. The stencil reaches back past the last point before
    # the window, so a gap across the window's start counts, and since the window ends a step before the last
    # point, the gap across its end is among these steps as well.
    stencil = np.searchsorted(time, grid[0], side="right") - RESAMPLE_POINTS // 2
    first = max(0, min(stencil, np.searchsorted(time, grid[0] - step, side="left")))
    covering = time[first:]
    widest = np.max(np.diff(covering)) if len(covering) > 1 else np.inf
    if widest > step * (1 + 1e-6):
        raise PostError(f"the record's time step reaches {1e12 * widest:.4g} ps, over the window's "
                        f"{1e12 * step:.4g} ps")
    return lagrange_resample(time, signal, grid)


def wrapped_degrees(angle):
    """An angle in radians as degrees in (-180, 180]."""
    degrees = math.degrees(angle) % 360.0
    return degrees - 360.0 if degrees > 180.0 else degrees


def two_tone_lines(signal):
    """IMD3 in dBc and the phases of the lower and upper products against 2 phi1 - phi2 and 2 phi2 - phi1."""
    lines = np.fft.rfft(signal) * 2 / len(signal)
    tone1, tone2 = (lines[b] for b in TONE_BINS)
    low, high = (lines[b] for b in PRODUCT_BINS)
    if not (abs(tone1) > 0 and abs(tone2) > 0):
        raise PostError("a tone is missing from the output")
    if not TONE_BALANCE < abs(tone1) / abs(tone2) < 1 / TONE_BALANCE:
        raise PostError(f"the tones differ by {20 * math.log10(abs(tone1) / abs(tone2)):.1f} dB, so one is missing")
    if not (abs(low) > 0 and abs(high) > 0):
        raise PostError("a third-order product is exactly zero, so IMD3 has no value")
    imd3 = 20 * math.log10((abs(low) + abs(high)) / (abs(tone1) + abs(tone2)))
    if imd3 < PRODUCT_FLOOR_DBC:
        raise PostError(f"the third-order products are at {imd3:.1f} dBc, under the numerical floor of "
                        f"{PRODUCT_FLOOR_DBC:g} dBc")
    phase1, phase2 = np.angle(tone1), np.angle(tone2)
    return {
        "dbc": imd3,
        "tone": (abs(tone1) + abs(tone2)) / 2,
        "phase_low_deg": wrapped_degrees(np.angle(low) - 2 * phase1 + phase2),
        "phase_high_deg": wrapped_degrees(np.angle(high) - 2 * phase2 + phase1),
    }


def two_tone_code(folder, code, f1, f2):
    """IMD3 and product phases of one code's record."""
    path = Path(folder) / f"twotone_k{code}"
    time, signal = need(read_table(path, 2), path, "time", "iout")
    try:
        return two_tone_lines(coherent_window(time, signal, f1, f2))
    except PostError as error:
        raise PostError(f"{path.name}: {error}") from None


def twotone_figures(folder):
    """Figures of the two-tone bench: IMD3 and product phases at every code run, and the tuning."""
    folder = Path(folder)
    f1, f2 = tone_frequencies(folder)
    codes = sorted(int(path.name.rsplit("_k", 1)[1]) for path in folder.glob("twotone_k[0-7]"))
    for code in TUNING_CODES:
        if code not in codes:
            raise PostError(f"twotone_k{code}: the record of code {code} is missing")
    figures = {}
    for code in codes:
        lines = two_tone_code(folder, code, f1, f2)
        figures[f"imd3_k{code}_dbc"] = lines["dbc"]
        figures[f"imd3_k{code}_phase_low_deg"] = lines["phase_low_deg"]
        figures[f"imd3_k{code}_phase_high_deg"] = lines["phase_high_deg"]
    low, high = TUNING_CODES
    figures["imd3_tuning_db"] = figures[f"imd3_k{high}_dbc"] - figures[f"imd3_k{low}_dbc"]
    return figures


def laser_figures(folder):
    """Figures of the laser bench: the laser's IMD3 behind the core and behind the linear transconductor."""
    folder = Path(folder)
    f1, f2 = tone_frequencies(folder, "laser_tones")
    path = folder / "laser_records"
    time, iout, laser, linear, drive = need(read_table(path, 2), path, "time", "iout", "pd", "pd_linear", "drive")
    try:
        core = two_tone_lines(coherent_window(time, laser, f1, f2, LASER_SAMPLES))
        reference = two_tone_lines(coherent_window(time, linear, f1, f2, LASER_SAMPLES))
        generator = two_tone_lines(coherent_window(time, iout, f1, f2, LASER_SAMPLES))
        peak = float(np.max(np.abs(coherent_window(time, drive, f1, f2, LASER_SAMPLES))))
    except PostError as error:
        raise PostError(f"{path.name}: {error}") from None
    return {
        "imd3_core_dbc": generator["dbc"],
        "imd3_laser_core_dbc": core["dbc"],
        "imd3_laser_linear_dbc": reference["dbc"],
        "imd3_cancel_db": reference["dbc"] - core["dbc"],
        "laser_phase_low_deg": core["phase_low_deg"],
        "laser_phase_high_deg": core["phase_high_deg"],
        "laser_carrier_db": 20 * math.log10(core["tone"] / reference["tone"]),
        "drive_peak_ma": peak * 1e3,
    }


BENCHES = {"dc": dc_figures, "ramp": ramp_figures, "ac": ac_figures, "twotone": twotone_figures,
           "laser": laser_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m tisane_tiles.post {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
    except PostError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
