# Cascode tail mirrors of the triplet core

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kitdata import StudyError, finger_geometry
from .ngspice import printed, run_all
from .tails import DIODE_FINGERS, TAIL as MIRROR

# Cascode fingers that the study tries, W and L in um, one for each mirror finger; their widths follow the
# mirror finger's, at the current density of the 10 um finger's 2.5 to 10 um cascodes
CASCODES = {
    "sky130": [(6.25, 0.25), (6.25, 0.5), (12.5, 0.5), (12.5, 1.0)],
    "sg13g2": [(6.25, 0.25), (12.5, 0.5), (12.5, 1.0), (25.0, 1.0)],
}

# Drops of the bias resistor at the reference current that the study tries, in V
DROPS = [0.15, 0.2, 0.25, 0.3]

# Fingers of the output in the check
CHECK_FINGERS = 20

# Worst tail error over a tail's output range, in percent, and the output's spare voltage over its need
ERROR_TARGET = 4.0
HEADROOM_TARGET = 0.15

# Share of the output current at the top of the swept range that marks the mirror's need
NEED_SHARE = 0.99

# Output sweep of the check, in V, and its step
SWEEP_STEP = 0.01

# Codes at which the I2 mirror is checked
CODES = tuple(range(8))


@dataclass
class Bias13:
    """The IB13 reference branch that biases the I2 cascodes: its cascode finger, resistor and current."""

    cascode: tuple
    resistor_um: float
    reference_a: float


@dataclass
class TailChoice:
    """A cascode mirror: the cascode finger, the bias resistor's drop and what it does at each corner."""

    cascode: tuple
    drop_v: float
    reference_ua: float
    need_v: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)

    def bias(self, corner, output_v):
        """The cascode gate, mirror gate and mirror drain voltages at one output voltage of one corner."""
        voltage, mirror_drain, mirror_gate, cascode_gate = self.nodes[corner]
        return tuple(float(np.interp(output_v, voltage, column)) for column in (cascode_gate, mirror_gate, mirror_drain))

    def worst_error(self, ranges):
        """Worst error over each corner's output range, as (error in percent, corner, voltage)."""
        return worst_over_range(self.curves, ranges)


def worst_over_range(curves, ranges):
    """The error of largest magnitude over every corner's (low, high) output range; the first on a tie.

    curves maps a corner to (output voltages, errors in percent); a corner without a curve, a range
    outside the sweep or a range with no point in it is refused.
    """
    found = None
    for corner, (low, high) in ranges.items():
        if corner not in curves:
            raise StudyError(f"no mirror curve at {corner}")
        voltage, error = curves[corner]
        if not (np.isfinite(low) and np.isfinite(high)) or low > high:
            raise StudyError(f"output range {low} to {high} V at {corner} is not a range")
        if low < voltage[0] - 1e-9 or high > voltage[-1] + 1e-9:
            raise StudyError(f"output range {low:.3f} to {high:.3f} V at {corner} is outside the sweep")
        inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
        points = list(zip(voltage[inside], error[inside]))
        points += [(v, float(np.interp(v, voltage, error))) for v in (low, high)]
        for v, e in points:
            if not np.isfinite(e):
                raise StudyError(f"mirror error at {corner}, {v:.3f} V is not a number")
            if found is None or abs(e) > abs(found[0]):
                found = (float(e), corner, float(v))
    if found is None:
        raise StudyError("no output range to judge the mirror over")
    return found


def need_voltage(voltage, current, top, share=NEED_SHARE):
    """The lowest output voltage from which the current stays within `share` of the mirror's saturated line.

    The line is fitted to the upper half of the sweep below `top`, where the cascode holds the mirror, so a
    finite output resistance does not count as a loss of headroom.
    """
    upper = (voltage >= top / 2) & (voltage <= top + 1e-9)
    if upper.sum() < 3:
        raise StudyError(f"the mirror sweep has no upper half below {top:.3f} V")
    slope, offset = np.polyfit(voltage[upper], current[upper], 1)
    line = slope * voltage + offset
    if not np.all(line[upper] > 0):
        raise StudyError(f"the mirror carries no current below {top:.3f} V")
    low = (current < share * line) & (voltage <= top)
    below = np.flatnonzero(low)
    if below.size == 0:
        return float(voltage[0])
    k = below[-1]
    if k + 1 >= voltage.size or voltage[k] >= top / 2:
        raise StudyError("the mirror does not reach its saturated line in the lower half of the sweep")

    # Interpolate the crossing between the last low point and the next
    gap = current - share * line
    fraction = -gap[k] / (gap[k + 1] - gap[k])
    return float(voltage[k] + fraction * (voltage[k + 1] - voltage[k]))


def mirror_deck(kit, corner, cascode, resistor_um, reference_a, top_v, mirror=None, bias13=None):
    """Reference branch and an output of CHECK_FINGERS fingers, its drain swept with and without the reference.

    Without bias13 the mirror biases itself, its resistor from the reference pin to the mirror gate. With
    bias13 (the I2 tail) an IB13 branch of its own biases both cascodes, and the reference pin is the top of
    the diode; resistor_um is then unused.
    """
    mirror = mirror or MIRROR[kit.name]
    w, l = cascode
    lines = [f"* Cascode mirror check, cascode {w:g}/{l:g} um, {corner.name}", *kit.corner_models(corner),
             f".temp {corner.temp}", f"iref vss vb dc {reference_a:.6g}" if bias13 else f"iref vss vc dc {reference_a:.6g}",
             "vground vss 0 0"]
    if bias13:
        w13, l13 = bias13.cascode
        lines += [f"iref13 vss vc dc {bias13.reference_a:.6g}",
                  kit.resistor("rb13", "vc", "vb13", "vss", bias13.resistor_um)]
        for i in range(DIODE_FINGERS):
            lines.append(kit.instance(f"mr13_{i}", "vb13", "vc", "x13", "vss", w13, l13))
            lines.append(kit.instance(f"md13_{i}", "x13", "vb13", "vss", "vss", mirror["w"], mirror["l"]))
    else:
        lines.append(kit.resistor("rb", "vc", "vb", "vss", resistor_um))
    for i in range(DIODE_FINGERS):
        lines.append(kit.instance(f"mr{i}", "vb", "vc", "x", "vss", w, l))
        lines.append(kit.instance(f"md{i}", "x", "vb", "vss", "vss", mirror["w"], mirror["l"]))
    cascode_shape = finger_geometry(kit.name, w, 2, drains_at_ends=False)
    for i in range(CHECK_FINGERS):
        lines.append(kit.instance(f"mc{i}", "out", "vc", "t", "vss", w, l, cascode_shape))
        lines.append(kit.instance(f"mt{i}", "t", "vb", "vss", "vss", mirror["w"], mirror["l"]))
    # Start the solver near the on state: without it the SG13G2 reference at ss_cold_low settled at -2.6e14 V
    nodeset = ".nodeset v(vc)=0.7 v(vb)=0.5 v(x)=0.2" + (" v(vb13)=0.45 v(x13)=0.2" if bias13 else "")
    lines += [f"vout out 0 {top_v:.4f}", nodeset, ".control", "set wr_singlescale",
              "set wr_vecnames",
              f"dc vout 0 {top_v:.4f} {SWEEP_STEP}", "wrdata mirror.txt i(vout) v(t) v(x) v(vb) v(vc)",
              "alter iref dc = 0", f"dc vout 0 {top_v:.4f} {SWEEP_STEP}", "wrdata leak.txt i(vout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_mirror(folder, reference_a):
    """Output voltage, output current less its leakage, and the error against the finger ratio, in percent."""
    folder = Path(folder)
    try:
        data = np.loadtxt(folder / "mirror.txt", skiprows=1, ndmin=2)
        leak = np.loadtxt(folder / "leak.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"mirror check in {folder} cannot be read: {error}") from None
    if data.shape[1] != 6 or leak.shape != (data.shape[0], 2) or data.shape[0] < 5 or not np.all(np.isfinite(data)):
        raise StudyError(f"mirror check in {folder} holds {data.shape} and {leak.shape} values")
    if np.any(np.abs(data[:, 2:]) > 5.0):
        raise StudyError(f"mirror check in {folder} converged to node voltages of {np.abs(data[:, 2:]).max():.3g} V")
    voltage = data[:, 0]
    current = -(data[:, 1] - leak[:, 1])
    ideal = reference_a * CHECK_FINGERS / DIODE_FINGERS
    return voltage, current, 100 * (current / ideal - 1), data


def check(kit, folder, cascode, drop_v, reference_a, resistor, top_v=None, bias13=None):
    """Run the mirror check at every corner; return a TailChoice with its curves and needs.

    resistor turns a resistance in ohm into the kit resistor's length in um. With bias13 the cascodes take
    their gate from that IB13 branch, and drop_v is the IB13 resistor's drop.
    """
    top_v = top_v or {corner.name: corner.vdd - 0.2 for corner in kit.corners()}
    length = 0.0 if bias13 else resistor(drop_v / reference_a)
    corners = kit.corners()
    tag = "b13_" if bias13 else ""
    jobs = [(mirror_deck(kit, corner, cascode, length, reference_a, top_v[corner.name], bias13=bias13),
             Path(folder) / f"{tag}c{cascode[0]:g}_{cascode[1]:g}_d{drop_v:g}_i{reference_a * 1e6:.4g}_{corner.name}")
            for corner in corners]
    run_all(kit, jobs)
    choice = TailChoice(cascode, drop_v, reference_a * 1e6)
    for corner, (_, run_dir) in zip(corners, jobs):
        voltage, current, error, data = read_mirror(run_dir, reference_a)
        choice.curves[corner.name] = (voltage, error)
        choice.nodes[corner.name] = (voltage, data[:, 2], data[:, 4], data[:, 5])
        choice.need_v[corner.name] = need_voltage(voltage, current, top_v[corner.name])
    return choice


def choose(kit, folder, reference_a, resistor, span=0.3, candidates=None, drops=DROPS, need_limit=None,
           prefer="width", bias13=None):
    """Try every cascode finger and resistor drop; keep those whose error holds over a span above their need.

    With prefer="width" the kept candidate has the narrowest cascode finger (the least drain capacitance
    on a source node), then the lowest need at ss_cold_low; with prefer="error" the smallest worst error.
    Returns (chosen, every candidate with its figures).
    """
    candidates = candidates or CASCODES[kit.name]
    results = []
    for cascode in candidates:
        for drop in drops:
            if bias13 and drop != drops[0]:
                continue
            # Keep a candidate that ngspice cannot solve as a failed one
            try:
                choice = check(kit, folder, cascode, drop, reference_a, resistor, bias13=bias13)
            except StudyError as error:
                results.append({"cascode": cascode, "drop_v": drop, "error_pct": float("nan"), "corner": "none",
                                "at_v": float("nan"), "need_v": float("nan"), "ok": False, "choice": None})
                print(f"sizing: cascode {cascode[0]:g}/{cascode[1]:g} um, drop {drop:g} V: not solved ({error})", flush=True)
                continue
            ranges = {name: (need + HEADROOM_TARGET, min(need + HEADROOM_TARGET + span, choice.curves[name][0][-1]))
                      for name, need in choice.need_v.items()}
            error, corner, voltage = choice.worst_error(ranges)
            worst_need = max(choice.need_v.values())
            ok = abs(error) <= ERROR_TARGET and (need_limit is None or worst_need <= need_limit)
            results.append({"cascode": cascode, "drop_v": drop, "error_pct": error, "corner": corner,
                            "at_v": voltage, "need_v": worst_need, "ok": ok, "choice": choice})
            print(f"sizing: cascode {cascode[0]:g}/{cascode[1]:g} um, drop {drop:g} V: worst error {error:+.2f} % "
                  f"at {corner} {voltage:.3f} V, need up to {worst_need:.3f} V", flush=True)
    kept = [item for item in results if item["ok"]]
    if not kept:
        solved = [item for item in results if item["choice"] is not None]
        if not solved:
            raise StudyError(f"no cascode mirror of {kit.name} could be solved")
        best = min(solved, key=lambda item: abs(item["error_pct"]))
        return best["choice"], results
    if prefer == "error":
        pick = min(kept, key=lambda item: abs(item["error_pct"]))
    else:
        pick = min(kept, key=lambda item: (item["cascode"][0], item["choice"].need_v["ss_cold_low"]))
    return pick["choice"], results


def check_codes(kit, folder, cascode, bias13, references_a, ranges):
    """Run the I2 mirror check at every code; return {code: (worst error in percent, corner, voltage)}."""
    worst = {}
    for code, reference_a in zip(CODES, references_a):
        choice = check(kit, Path(folder) / f"k{code}", cascode, 0.0, reference_a, None, bias13=bias13)
        worst[code] = choice.worst_error(ranges)
    return worst


def codes_within(errors, limit=ERROR_TARGET):
    """The worst I2 error over the codes, with its code, and whether every code holds the limit.

    errors maps each code to (error in percent, corner, voltage); every code of CODES must be there, each
    a finite number. The worst is the error of largest magnitude, the lowest code on a tie.
    """
    missing = [code for code in CODES if code not in errors]
    if missing:
        raise StudyError(f"the I2 mirror has no error at code {missing[0]}")
    worst = None
    for code in CODES:
        error = errors[code][0]
        if not math.isfinite(error):
            raise StudyError(f"the I2 mirror error at code {code} is not a number")
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, code)
    return worst[0], worst[1], abs(worst[0]) <= limit


def search_needs(need13, need2, margin_corner="ss_cold_low"):
    """What each tail needs at each corner, as the search judges the source nodes against it.

    The source nodes must clear the need by the headroom target at ss_cold_low, and only reach it at the
    other corners, where the tail error over the output range judges the mirror; so the need at those
    corners is lowered by the target before the search adds it back.
    """
    needs = {}
    for corner in need13:
        lower = 0.0 if corner == margin_corner else HEADROOM_TARGET
        needs[corner] = (need13[corner] - lower, need2[corner] - lower)
    return needs


def mim_scale(kit, folder, side=20.0):
    """The MIM plate's capacitance at each corner over its value at tt."""
    jobs = []
    for corner in kit.corners():
        deck = "\n".join([f"* MIM plate of {side:g} um, {corner.name}", *kit.corner_models(corner), f".temp {corner.temp}",
                          "vp p 0 dc 0 ac 1", kit.mim("c", "p", "0", side, side), ".control", "ac lin 1 1meg 1meg",
                          "let c = imag(i(vp)) / (2 * 3.14159265358979 * 1e6)", "echo \"cap = $&c\"", ".endc", ".end", ""])
        jobs.append((deck, Path(folder) / f"mim_{corner.name}"))
    logs = run_all(kit, jobs)
    values = {corner.name: abs(printed(log, "cap")) for corner, log in zip(kit.corners(), logs)}
    return {name: value / values["tt"] for name, value in values.items()}


def resistor_fit(kit, folder, lengths=(10.0, 40.0)):
    """The kit resistor's resistance at tt as a + b * length; return a function from ohm to length in um."""
    corner = kit.corner("tt")
    jobs = []
    for length in lengths:
        deck = "\n".join([f"* Bias resistor of {length:g} um, tt", *kit.corner_models(corner), f".temp {corner.temp}",
                          "vp p 0 0.1", "vground vss 0 0", kit.resistor("r", "p", "vss", "vss", length),
                          ".control", "op", "echo \"current = $&i(vp)\"", ".endc", ".end", ""])
        jobs.append((deck, Path(folder) / f"resistor_{length:g}"))
    logs = run_all(kit, jobs)
    values = [0.1 / abs(printed(log, "current")) for log in logs]
    slope = (values[1] - values[0]) / (lengths[1] - lengths[0])
    offset = values[0] - slope * lengths[0]
    if not slope > 0:
        raise StudyError(f"the {kit.name} bias resistor does not grow with its length ({values})")

    def length_for(ohm):
        length = (ohm - offset) / slope
        if length < 1.0:
            raise StudyError(f"a bias resistor of {ohm:.0f} ohm is shorter than 1 um on {kit.name}")
        return round(length / 0.05) * 0.05

    length_for.ohm_per_um = slope
    length_for.offset_ohm = offset
    return length_for


def mim_fit(kit, folder, sides=(10.0, 30.0)):
    """The kit MIM capacitance at tt of a square plate; return a function from farad to the side in um."""
    corner = kit.corner("tt")
    jobs = []
    for side in sides:
        deck = "\n".join([f"* MIM plate of {side:g} um, tt", *kit.corner_models(corner), f".temp {corner.temp}",
                          "vp p 0 dc 0 ac 1", kit.mim("c", "p", "0", side, side), ".control", "ac lin 1 1meg 1meg",
                          "let c = imag(i(vp)) / (2 * 3.14159265358979 * 1e6)", "echo \"cap = $&c\"", ".endc", ".end", ""])
        jobs.append((deck, Path(folder) / f"mim_{side:g}"))
    logs = run_all(kit, jobs)
    roots = [math.sqrt(abs(printed(log, "cap"))) for log in logs]
    slope = (roots[1] - roots[0]) / (sides[1] - sides[0])
    offset = roots[0] / slope - sides[0]

    def side_for(farad):
        side = math.sqrt(farad) / slope - offset
        if side < 2.0:
            raise StudyError(f"a MIM plate of {farad * 1e15:.0f} fF is under 2 um on {kit.name}")
        return round(side / 0.05) * 0.05

    def farad_of(side):
        return (slope * (side + offset)) ** 2

    side_for.farad_of = farad_of
    return side_for
