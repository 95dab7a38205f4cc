# Search of the triplet sizes over the corners

from dataclasses import dataclass

import numpy as np

from . import fitted
from .fitted import VIN, ZERO, Lookup
from .kitdata import StudyError
from .squarelaw import imd3_dbc

# Design targets: the specification's limits with the architecture's margins. The tuning target is the
# static estimate's, set well above the 12 dB that the two-tone bench must give at 700 MHz; the headroom
# targets are margins over what the cascode tails and the pairs need at each corner.
TARGETS = {
    "gm0_ms": ("min", 5.5),
    "expansion_p40": ("min", 1.12),
    "expansion_m40": ("min", 1.12),
    "tuning_db": ("min", 13.0),
    "supply_ma": ("max", 3.8),
    "tails_k7_ma": ("max", 3.55),
    "tail_headroom_v": ("min", 0.15),
    "pair_headroom_v": ("min", 0.05),
    "offset_k7_mv": ("max", 1.6),
}

# Thermal voltage per kelvin
BOLTZMANN_OVER_Q = 8.617333e-5

# Codes of I2: eight equal steps, default k = 3
CODES = 8
DEFAULT_CODE = 3
TOP_CODE = CODES - 1
TWO_TONE_AMPLITUDE = 0.02

# Least relative margin on every target for a point to count as met
MODEL_MARGIN = 0.01


def worst(values, sense):
    """Worst value over the corners and its corner, from a dict corner -> value."""
    if not values:
        raise StudyError("no corner values to pick the worst from")
    for corner, value in values.items():
        if not np.isfinite(value):
            raise StudyError(f"figure at {corner} is not a number ({value})")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return values[corner], corner


def meets(value, target):
    """True when a value holds its target, given as (sense, bound)."""
    sense, bound = target
    if not np.isfinite(value):
        return False
    return value >= bound if sense == "min" else value <= bound


def margin(value, target):
    """Signed margin relative to the bound; negative when the target is missed."""
    sense, bound = target
    return (value - bound) / abs(bound) if sense == "min" else (bound - value) / abs(bound)


def code_currents(i2_default, step):
    """I2 at every code, from the default code's current and the step."""
    return [i2_default + (k - DEFAULT_CODE) * step for k in range(CODES)]


class Functionals:
    """Linear figures of the outer and inner pair outputs, tabulated over tail density."""

    def __init__(self, model, sensitivities=None, corner=None):
        outer = model.outer.output - model.outer.output[:, ::-1]
        inner = model.inner.output
        self.outer = self._linear(outer)
        self.inner = self._linear(inner)
        self.corner = corner

        # Keep the lowest and highest source voltage at Vin = 0 and +-40 mV; pair 3 sees the same inputs mirrored
        index = [ZERO - 40, ZERO, ZERO + 40]
        self.outer["source"] = np.min(model.outer.source[:, index], axis=1)
        self.inner["source"] = np.min(model.inner.source[:, index], axis=1)
        self.outer["source_max"] = np.max(model.outer.source[:, index], axis=1)
        self.inner["source_max"] = np.max(model.inner.source[:, index], axis=1)

        # Estimate the saturation voltage of the finger whose gate is 20 mV up, where the source is highest
        thermal = BOLTZMANN_OVER_Q * (273.15 + (corner.temp if corner else 27.0))
        for part, table in (("outer", model.outer), ("inner", model.inner)):
            source = table.source[:, ZERO + 40]
            gate = model.kit.vcm + 0.02
            current = model.finger(gate, source)
            slope = model.finger.gm(gate, source)
            with np.errstate(invalid="ignore", divide="ignore"):
                getattr(self, part)["vdsat"] = np.fmax(2 * current / slope, 4 * thermal)
            if corner is not None:
                vout = corner.vdd - model.kit.out_drop
                getattr(self, part)["vdsat_room"] = vout - getattr(self, part)["source_max"] - getattr(self, part)["vdsat"]
            else:
                getattr(self, part)["vdsat_room"] = np.full(source.shape, np.inf)
        self.outer["g_wide"], self.outer["g_narrow"] = model.outer.g_wide, model.outer.g_narrow
        self.inner["g_finger"] = model.inner.g_narrow
        self.outer["bias"], self.inner["bias"] = model.outer.bias, model.inner.bias
        self.model = model

        # Tabulate the per-finger offset variance from the mismatch terms
        if sensitivities is not None:
            self.outer["offset_var"] = sensitivities(model.kit.vcm, model.outer.bias)
            self.inner["offset_var"] = sensitivities(model.kit.vcm, model.inner.bias)

    @staticmethod
    def _linear(rows):
        slope = fitted.gm(rows)
        inside = np.abs(VIN) <= 0.05 + 1e-9
        basis = np.column_stack([VIN[inside], VIN[inside] ** 3])
        a1, a3 = (rows[:, inside] @ np.linalg.pinv(basis).T).T
        return {"gm0": slope[:, ZERO], "gp40": slope[:, ZERO + 40], "gm40": slope[:, ZERO - 40], "a1": a1, "a3": a3}

    def at(self, part, name, lookup):
        table = self.outer if part == "outer" else self.inner
        return lookup.apply(table[name])


@dataclass
class Design:
    """One point of the search: finger counts and currents in A."""

    wu: np.ndarray
    w2: np.ndarray
    i1: np.ndarray
    i2: list
    ratio: int = 8

    def pick(self, index):
        return Design(self.wu[index], self.w2[index], self.i1[index], [c[index] for c in self.i2], self.ratio)


def evaluate(functionals, design, code, crossed=True):
    """gm0, expansions, a1, a3 and source minimum of designs at one code and one corner."""
    f = functionals
    j1 = Lookup(design.i1 / design.wu)
    j2 = Lookup(design.i2[code] / design.w2)
    sign = -1 if crossed else 1

    # Combine the outer and inner parts of each linear figure
    combined = {}
    for name in ("gm0", "gp40", "gm40", "a1", "a3"):
        combined[name] = design.wu * f.at("outer", name, j1) + sign * design.w2 * f.at("inner", name, j2)
    gm0 = combined["gm0"]
    return {
        "gm0_ms": gm0 * 1e3,
        "expansion_p40": combined["gp40"] / gm0,
        "expansion_m40": combined["gm40"] / gm0,
        "a1_ms": combined["a1"] * 1e3,
        "a3": combined["a3"],
        "imd3_dbc": imd3_dbc(combined["a1"], combined["a3"], TWO_TONE_AMPLITUDE),
        "source_min_v": np.minimum(f.at("outer", "source", j1), f.at("inner", "source", j2)),
        "outer_source_min_v": f.at("outer", "source", j1),
        "inner_source_min_v": f.at("inner", "source", j2),
        "pair_headroom_v": np.minimum(f.at("outer", "vdsat_room", j1), f.at("inner", "vdsat_room", j2)),
    }


def offset(functionals, design, code, tail_sigma_rel):
    """Input-referred offset sigma in mV by contribution, at one code."""
    f = functionals
    j1 = Lookup(design.i1 / design.wu)
    j2 = Lookup(design.i2[code] / design.w2)
    gm0 = evaluate(functionals, design, code)["gm0_ms"] * 1e-3

    # Refer each device's equivalent gate offset through its pair to the output
    g_wide = design.wu * f.at("outer", "g_wide", j1)
    g_narrow = design.wu * f.at("outer", "g_narrow", j1)
    gain_outer = 2 * g_wide * g_narrow / (g_wide + g_narrow)
    var_outer = f.at("outer", "offset_var", j1)
    outer = gain_outer**2 * var_outer * (1 / (design.ratio * design.wu) + 1 / design.wu)
    g_inner = design.w2 * f.at("inner", "g_finger", j2)
    inner = g_inner**2 * f.at("inner", "offset_var", j2) * (2 / design.w2)
    pairs = np.sqrt(2 * outer + inner) / gm0

    # Refer I1 against I3 through the unbalance of the ratioed pairs
    unbalance = (g_wide - g_narrow) / (g_wide + g_narrow)
    tails = unbalance * np.sqrt(2) * tail_sigma_rel * design.i1 / gm0

    # I2 moves no output at zero input while the inner pair is balanced
    inner_tail = np.zeros_like(pairs)
    total = np.sqrt(pairs**2 + tails**2 + inner_tail**2)
    return {"pairs_mv": pairs * 1e3, "outer_mv": np.sqrt(2 * outer) / gm0 * 1e3, "inner_mv": np.sqrt(inner) / gm0 * 1e3,
            "tail13_mv": tails * 1e3, "tail2_mv": inner_tail * 1e3, "total_mv": total * 1e3}


def sensitivities(base, perturbed, sigmas):
    """Per-finger variance of the equivalent gate offset, as a function of gate and source voltage."""
    def variance(vg, vs):
        total = np.full(np.shape(vs), sigmas["vth_v"] ** 2)
        slope = base.gm(vg, vs)
        for term, sweep in perturbed.items():
            delta = float(sweep.header["delta"])
            per_unit = (sweep(vg, vs) - base(vg, vs)) / delta / slope
            sigma = sigmas[term] * (1e-6 if term.endswith("_um") else 1.0)
            total = total + (per_unit * sigma) ** 2
        return total
    return variance


def grid(finger_w=5.0):
    """Finger counts and currents in A that the search walks.

    Wu walks 40 to 960 um and W2 40 to 1280 um, both in 20 um steps and rounded to whole fingers, W2 to an
    even count: the inner pair's two equal halves share one exact centroid only with an even count
    each, while a ratioed pair's wide half (ratio x Wu) is even whatever Wu is. I1 walks in steps of four
    10 uA tail fingers, so that the I1 and I3 outputs stay even and share one array with the two-finger IB13
    diode about one exact centroid.
    """
    wu = np.unique(np.maximum(1, np.round(np.arange(40, 961, 20) / finger_w))).astype(int)
    w2 = np.unique(2 * np.maximum(1, np.round(np.arange(40, 1281, 20) / finger_w / 2))).astype(int)
    i1 = np.round(np.arange(0.8, 1.8001, 0.04), 3) * 1e-3
    i2 = np.round(np.arange(0.05, 1.2001, 0.025), 4) * 1e-3
    steps = np.round(np.arange(0.01, 0.3001, 0.01), 3) * 1e-3
    return wu, w2, i1, i2, steps


def area(design):
    """Pair fingers of designs, the measure that the search keeps small."""
    return 2 * (design.ratio + 1) * design.wu + 2 * design.w2


def run_search(functionals, tail, reference_a, ratio=8, crossed=True, block=20000, needs=None, targets=None,
               finger_w=5.0):
    """Walk the grid at every corner; return the chosen point, its figures and the feasible count.

    functionals maps corner name to Functionals (tt first); tail is the relative sigma of one tail finger
    and its unit current in A, as (sigma, unit); needs maps each corner to what the tails need, as judge()
    takes it; finger_w is the pair finger in um that the grid divides. The chosen point is the smallest met
    one, the larger margin first on a tie, or the best one when none is met.
    """
    targets = targets or TARGETS
    wu, w2, i1, i2, steps = grid(finger_w)
    mesh = [x.ravel() for x in np.meshgrid(wu, w2, i1, i2, indexing="ij")]
    first = Design(mesh[0], mesh[1], mesh[2], [None] * DEFAULT_CODE + [mesh[3]] + [None] * (CODES - DEFAULT_CODE - 1), ratio)
    print(f"sizing: stage 1 walks {first.wu.size} points at {len(functionals)} corners", flush=True)

    # Keep the points that hold gm, expansion and both headrooms at the default code
    keep = np.ones(first.wu.size, bool)
    for corner, f in functionals.items():
        e = evaluate(f, first, DEFAULT_CODE, crossed)
        need13 = (needs or {}).get(corner, (0.0, 0.0))[0]
        with np.errstate(invalid="ignore"):
            keep &= (e["gm0_ms"] >= 0.98 * targets["gm0_ms"][1]) & (e["expansion_p40"] >= 0.99 * targets["expansion_p40"][1])
            keep &= (e["expansion_m40"] >= 0.99 * targets["expansion_m40"][1])
            keep &= e["outer_source_min_v"] - need13 >= targets["tail_headroom_v"][1]
            keep &= e["pair_headroom_v"] >= targets["pair_headroom_v"][1]
    survivors = np.flatnonzero(keep)
    if survivors.size == 0:
        # Keep the best few by their worst default-code margin, so the search still reports its best point
        score = np.full(first.wu.size, np.inf)
        for corner, f in functionals.items():
            e = evaluate(f, first, DEFAULT_CODE, crossed)
            need13 = (needs or {}).get(corner, (0.0, 0.0))[0]
            e["tail_headroom_v"] = e["outer_source_min_v"] - need13
            for name in ("gm0_ms", "expansion_p40", "expansion_m40", "tail_headroom_v", "pair_headroom_v"):
                score = np.fmin(score, margin(e[name], targets[name]))
        survivors = np.argsort(np.nan_to_num(-score, nan=np.inf))[:2000]
    print(f"sizing: stage 2 walks {survivors.size} points with up to {steps.size} code steps", flush=True)

    # Walk the code step of every survivor whose lowest code still conducts
    lowest = first.i2[DEFAULT_CODE][survivors, None] - DEFAULT_CODE * steps[None, :]
    pairs = np.argwhere(lowest >= 5e-6)
    pairs[:, 0] = survivors[pairs[:, 0]]
    best, smallest = None, None
    for start in range(0, len(pairs), block):
        chunk = pairs[start:start + block]
        index, step = chunk[:, 0], steps[chunk[:, 1]]
        base = Design(first.wu[index], first.w2[index], first.i1[index], [None] * CODES, ratio)
        base.i2 = code_currents(first.i2[DEFAULT_CODE][index], step)
        with np.errstate(invalid="ignore", divide="ignore"):
            result = judge(functionals, base, tail, reference_a, crossed, needs, targets)
        score = np.where(np.isfinite(result["score"]), result["score"], -np.inf)
        top = int(np.argmax(score))
        if best is None or score[top] > best[1]["score"]:
            best = base.pick(np.array([top])), {name: value[top] for name, value in result.items()}

        # Keep the smallest pair area among points with the model margin on every target
        fingers = np.where(score >= MODEL_MARGIN, area(base), np.inf)
        low = int(np.argmin(fingers + 1e-6 * (1 - np.clip(score, -1, 1))))
        if np.isfinite(fingers[low]) and (smallest is None or fingers[low] < smallest[2]):
            smallest = base.pick(np.array([low])), {name: value[low] for name, value in result.items()}, fingers[low]
    design, figures = smallest[:2] if smallest else best
    return design, figures, int(keep.sum())


def judge(functionals, design, tail, reference_a, crossed=True, needs=None, targets=None):
    """Worst-corner figures and the smallest relative margin of designs.

    needs maps each corner to the output voltage that the I1/I3 and the I2 tails need, (need13, need2);
    without it the tail headroom is judged against zero.
    """
    sigma, unit = tail
    figures = {}

    for corner, f in functionals.items():
        default = evaluate(f, design, DEFAULT_CODE, crossed)
        low = evaluate(f, design, 0, crossed)
        top = evaluate(f, design, TOP_CODE, crossed)
        need13, need2 = (needs or {}).get(corner, (0.0, 0.0))
        outer = default["outer_source_min_v"] - need13
        inner = np.minimum(np.minimum(default["inner_source_min_v"], top["inner_source_min_v"]), low["inner_source_min_v"]) - need2
        values = {
            "gm0_ms": default["gm0_ms"], "expansion_p40": default["expansion_p40"],
            "expansion_m40": default["expansion_m40"], "tuning_db": top["imd3_dbc"] - low["imd3_dbc"],
            "source_min_v": np.minimum(np.minimum(default["source_min_v"], top["source_min_v"]), low["source_min_v"]),
            "tail_headroom_v": np.minimum(outer, inner),
            "pair_headroom_v": np.minimum(np.minimum(default["pair_headroom_v"], top["pair_headroom_v"]), low["pair_headroom_v"]),
            "gm0_k7_ms": top["gm0_ms"],
        }
        # Take the worst corner; a figure that is not a number at any corner stays so
        for name, value in values.items():
            sense = TARGETS.get(name, ("min",))[0]
            if name not in figures:
                figures[name] = value
            else:
                figures[name] = np.minimum(figures[name], value) if sense == "min" else np.maximum(figures[name], value)

    # Add supply, tails and offset, which the ideal tails make corner-free or tt-only
    figures["tails_k7_ma"] = (2 * design.i1 + design.i2[TOP_CODE]) * 1e3
    figures["supply_ma"] = (2 * design.i1 + design.i2[TOP_CODE] + reference_a) * 1e3
    tt = functionals["tt"]
    tail_sigma = sigma / np.sqrt(design.i1 / unit)
    figures["offset_k7_mv"] = offset(tt, design, TOP_CODE, tail_sigma)["total_mv"]
    figures["offset_mv"] = offset(tt, design, DEFAULT_CODE, tail_sigma)["total_mv"]
    score = np.full(design.wu.shape, np.inf)
    for name, target in (targets or TARGETS).items():
        score = np.fmin(score, np.where(np.isfinite(figures[name]), margin(figures[name], target), -np.inf))
    figures["score"] = score
    return figures
