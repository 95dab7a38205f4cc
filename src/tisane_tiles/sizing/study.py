# Sizing run of one kit

import json
import math
import os
import pickle
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ..layout.rows import common_centroid_counts
from . import band, candidates, cascode, report, search, squarelaw, sweep, tails, verify
from .fitted import DENSITY, ZERO, CornerModel, Lookup
from .kitdata import RESISTORS, ROOT, StudyError, study_kit
from .mismatch import read_mismatch

RATIO = 8

# Share of the top code's I2 reference that the default code draws when the span starts near zero; the
# I2 mirror is first chosen at this current and checked again at the chosen span's own
I2_SHARE = 3 / 7

# Step of the input common mode over its window
VCM_STEP = 0.05

# Attempts of the whole search, and the rise of the static tuning target after a two-tone miss
ATTEMPTS = 3
TUNING_STEP = 1.0

# Candidates that the benches judge in each attempt, the smallest first
CONFIRMED = 3

# Dummy fingers at the two ends of each row
DUMMIES = {"outer": 2, "inner": 2, "neutraliser": 2, "tail13": 2, "tail2": 2}


def load_functionals(kit, folder, l, sigmas, ratio=RATIO):
    """Corner models of one length at the kit's operating point, with the mismatch sensitivities at tt."""
    result = {}
    for corner in kit.corners():
        finger = sweep.read(folder / sweep.file_name(kit, l, corner))
        model = CornerModel(finger, kit, ratio)
        variance = None
        if corner.name == "tt":
            perturbed = {}
            for name, _, _ in sweep.PERTURBATIONS[kit.name]:
                term = {"voff": "voff_v", "l": "dl_um", "w": "dw_um", "factuo": "factuo_rel"}[name]
                perturbed[term] = sweep.read(folder / sweep.file_name(kit, l, corner, name))
            variance = search.sensitivities(finger, perturbed, sigmas)
        result[corner.name] = search.Functionals(model, variance, corner)
    print(f"sizing: {kit.name} L = {l} um at {kit.vcm} V in, {kit.out_drop} V drop tabulated", flush=True)
    return result


def have_sweeps(kit, folder):
    names = [sweep.file_name(kit, l, corner) for l in kit.lengths for corner in kit.corners()]
    return all((folder / name).is_file() for name in names)


def search_length(kit, sweeps, l, sigmas, tail, reference_a, needs, targets):
    """The smallest met point of one length, with the input common mode and the output drop it needs.

    The common mode walks its window at the smallest drop, and the smallest met point over it is kept
    (the lower common mode on a tie); the walk stops once the pairs run out of headroom. The drop then
    grows while that point still holds every target. Without a met point, the best one.
    """
    drops = kit.drop_candidates()
    tried, found, best = [], None, None
    for vcm in kit.vcm_candidates(VCM_STEP):
        functionals = load_functionals(kit.at(vcm, drops[0]), sweeps, l, sigmas)
        design, figures, feasible = search.run_search(functionals, tail, reference_a, RATIO, needs=needs,
                                                      targets=targets, finger_w=kit.finger_w)
        entry = {"l": l, "vcm": vcm, "drop": drops[0], "design": design, "figures": plain(figures), "feasible": feasible}
        met = entry["figures"]["score"] >= search.MODEL_MARGIN
        tried.append({"vcm": vcm, "drop": drops[0], "score": entry["figures"]["score"], "met": met,
                      "fingers": float(search.area(design)[0])})
        if best is None or entry["figures"]["score"] > best["figures"]["score"]:
            best = entry
        if met and (found is None or search.area(design)[0] < search.area(found["design"])[0]):
            found = entry

        # Stop once the pairs run out of headroom while the tails have theirs
        if (entry["figures"]["pair_headroom_v"] < targets["pair_headroom_v"][1]
                and entry["figures"]["tail_headroom_v"] >= targets["tail_headroom_v"][1]):
            break
    result = found or best

    # Lower the outputs as far as the window lets the point keep every target
    if found:
        for drop in drops[1:]:
            functionals = load_functionals(kit.at(result["vcm"], drop), sweeps, l, sigmas)
            figures = plain(search.judge(functionals, result["design"], tail, reference_a, True, needs, targets))
            tried.append({"vcm": result["vcm"], "drop": drop, "score": figures["score"],
                          "met": figures["score"] >= search.MODEL_MARGIN, "fingers": float(search.area(result["design"])[0])})
            if figures["score"] < search.MODEL_MARGIN:
                break
            result = dict(result, drop=drop, figures=figures)
    result["tried"] = tried
    result["met"] = found is not None
    return result


def _search_length(args):
    return search_length(*args)


def searched(path, jobs, workers=None):
    """Every length's search, read back from an earlier run with the same inputs or run again."""
    key = repr([(job[0].finger_w, DENSITY[0], DENSITY[-1], DENSITY.size,
                 [values.tolist() for values in search.grid(job[0].finger_w)], job[2], job[3], job[4], job[5],
                 sorted(job[6].items()), sorted(job[7].items())) for job in jobs])
    if path.is_file():
        with path.open("rb") as handle:
            stored = pickle.load(handle)
        if stored.get("key") == key:
            print(f"sizing: the search of every length is read back from {path}", flush=True)
            return stored["lengths"]
    with ProcessPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1)) as pool:
        lengths = list(pool.map(_search_length, jobs))
    with path.open("wb") as handle:
        pickle.dump({"key": key, "lengths": lengths}, handle)
    return lengths


def plain(figures):
    """Figures of one point as floats."""
    return {name: float(np.asarray(value).ravel()[0]) for name, value in figures.items()}


def gate_area(entry):
    """Pair fingers times their length, the measure that ranks candidates across lengths."""
    return float(search.area(entry["design"])[0]) * entry["l"]


def search_row(item):
    """Chosen point and worst-corner figures of one length's search."""
    score, l, design, figures = item[:4]
    wu, w2, i1, i2 = point_of(design)
    row = {name: float(np.asarray(value).ravel()[0]) for name, value in figures.items()}
    row.update({"wu": wu, "w2": w2, "i1_ma": i1 * 1e3, "i2_min_ma": i2[0] * 1e3, "i2_max_ma": i2[-1] * 1e3})
    return row


def point_of(design):
    """One search point as plain numbers."""
    return int(design.wu[0]), int(design.w2[0]), float(design.i1[0]), [float(c[0]) for c in design.i2]


def single(wu, w2, i1, i2, ratio=RATIO):
    return search.Design(np.array([wu]), np.array([w2]), np.array([i1]), [np.array([c]) for c in i2], ratio)


def corner_figures(functionals, point, crossed=True):
    """Figures of one point at every corner from the fitted curves."""
    rows = {}
    for name, f in functionals.items():
        codes = [search.evaluate(f, point, k, crossed) for k in range(search.CODES)]
        default, low, top = codes[search.DEFAULT_CODE], codes[0], codes[search.TOP_CODE]
        row = {f"gm0_k{k}_ms": float(e["gm0_ms"][0]) for k, e in enumerate(codes)}
        row.update({
            "expansion_p40": float(default["expansion_p40"][0]), "expansion_m40": float(default["expansion_m40"][0]),
            "a1_ms": float(default["a1_ms"][0]), "a3": float(default["a3"][0]),
            "imd3_k0_dbc": float(low["imd3_dbc"][0]), "imd3_k7_dbc": float(top["imd3_dbc"][0]),
            "tuning_db": float(top["imd3_dbc"][0] - low["imd3_dbc"][0]),
            "a3_over_a1": [float(e["a3"][0] / (e["a1_ms"][0] * 1e-3)) for e in codes],
            "source_min_v": float(min(e["source_min_v"][0] for e in codes)),
        })
        rows[name] = row
    return rows


def neutraliser_fingers(kit, folder, l, functionals, point):
    """Neutraliser fingers that null the net gate-drain coupling at 1 GHz, tt, default code."""
    f = functionals["tt"]
    j1 = point.i1[0] / point.wu[0]
    j2 = point.i2[search.DEFAULT_CODE][0] / point.w2[0]
    outer_source = float(f.model.outer.rows(np.array([j1]), f.model.outer.bias)[0])
    inner_source = float(f.model.inner.rows(np.array([j2]), f.model.inner.bias)[0])
    unit = verify.unit_couplings(kit, folder / "neutraliser", l, outer_source, inner_source)

    # Each input drives (ratio + 1) Wu fingers on its own side and W2 fingers on the other
    own = (RATIO + 1) * point.wu[0] * unit["outer"]
    cross = point.w2[0] * unit["inner"]
    # Round to whole finger groups of an even count, so that the netlist keeps few instances and the two
    # neutralisers share one exact centroid
    step = kit.group_max if kit.group_max % 2 == 0 else 2 * kit.group_max
    count = max(0, round((own - cross) / unit["neutraliser"] / step) * step)
    residual = own - cross - count * unit["neutraliser"]
    return count, {"unit_outer_ff": unit["outer"] * 1e15, "unit_inner_ff": unit["inner"] * 1e15,
                   "unit_neutraliser_ff": unit["neutraliser"] * 1e15, "feedthrough_ff": (own - cross) * 1e15,
                   "residual_ff": residual * 1e15, "residual_pct": 100 * residual / (own - cross)}


def confirm(kit, folder, sizes, i1, i2):
    """Direct DC sweeps of the sized triplet with ideal tails at every corner, codes 0, 3 and 7."""
    points = [(corner, i1, i2[k], f"{corner.name}_k{k}") for corner in kit.corners() for k in (0, search.DEFAULT_CODE, search.TOP_CODE)]
    sweeps = verify.dc_sweeps(kit, folder / "confirm", sizes, points)
    rows = {}
    for (corner, _, _, tag), result in zip(points, sweeps):
        vin, iout = result["vin"], result["iout"]
        slope = np.gradient(iout, vin)
        zero = int(np.argmin(np.abs(vin)))
        a1, a3 = squarelaw.odd_fit(vin, iout)
        at = [zero - 40, zero, zero + 40]
        row = rows.setdefault(corner.name, {})
        k = int(tag.rsplit("_k", 1)[1])
        row[f"gm0_k{k}_ms"] = float(slope[zero] * 1e3)
        row[f"imd3_k{k}_dbc"] = float(squarelaw.imd3_dbc(a1, a3, search.TWO_TONE_AMPLITUDE))
        row[f"source_min_k{k}_v"] = float(result["sources"][at].min())
        if k == search.DEFAULT_CODE:
            row["expansion_p40"] = float(slope[zero + 40] / slope[zero])
            row["expansion_m40"] = float(slope[zero - 40] / slope[zero])
    for row in rows.values():
        row["tuning_db"] = row[f"imd3_k{search.TOP_CODE}_dbc"] - row["imd3_k0_dbc"]
        row["source_min_v"] = min(row[f"source_min_k{k}_v"] for k in (0, search.DEFAULT_CODE, search.TOP_CODE))
    return rows


def monte_carlo(kit, folder, sizes, i1, i2, samples, voff):
    """Offset sigma of the pairs alone over seeded samples, at the default and top codes."""
    seeds = list(range(1, samples + 1))
    bare = verify.netlist.CoreSizes(sizes.l, sizes.finger_w, sizes.ratio, sizes.wu, sizes.w2, 0)
    codes = [i2[search.DEFAULT_CODE], i2[search.TOP_CODE]]
    tag = "mc_voff" if voff else "mc"
    print(f"sizing: {samples} mismatch samples of {kit.name}" + (" with voff" if voff else ""), flush=True)
    offsets = verify.offset_samples(kit, folder / tag, bare, i1, codes, seeds, voff)
    return {"samples": samples, "seeds": f"1 to {samples}",
            "sigma_mv": float(np.std(offsets[:, 0], ddof=1) * 1e3), "sigma_k7_mv": float(np.std(offsets[:, 1], ddof=1) * 1e3),
            "mean_mv": float(np.mean(offsets[:, 0]) * 1e3), "mean_k7_mv": float(np.mean(offsets[:, 1]) * 1e3)}


def ratio_one_figures(kit, sweeps, l, point):
    """Figures of the point at every corner with A = 1, the planted ratio fault."""
    equal = {}
    for corner in kit.corners():
        finger = sweep.read(sweeps / sweep.file_name(kit, l, corner))
        equal[corner.name] = search.Functionals(CornerModel(finger, kit, 1))
    return corner_figures(equal, search.Design(point.wu, point.w2, point.i1, point.i2, 1))


def prepare(kit_name, build="build", resweep=False):
    """Sweep the unit fingers, choose the cascode tails and read the passives of the kit."""
    kit = study_kit(kit_name)
    folder = Path(build) / "sizing" / kit.name
    sweeps = folder / "sweeps"
    for drop in kit.drop_candidates():
        at_drop = kit.at(kit.vcm, drop)
        if resweep or not have_sweeps(at_drop, sweeps):
            sweep.run_sweeps(at_drop, sweeps)
    mismatch = read_mismatch(kit.name)

    # Choose the cascode tails and read the passives of the kit
    mirror = cascode.MIRROR[kit.name]
    unit = tails.unit_mismatch(kit, folder / "tails", mismatch.terms(mirror["w"], mirror["l"]), tail=mirror)
    unit_a = mirror["unit_ua"] * 1e-6
    reference_a = 2 * cascode.DIODE_FINGERS * unit_a
    print(f"sizing: mirror finger sigma {100 * unit.sigma_rel:.2f} %, gm/ID {unit.gm_over_id:.1f} /V", flush=True)
    resistor = cascode.resistor_fit(kit, folder / "passives")
    mim = cascode.mim_fit(kit, folder / "passives")
    tail13, scan13 = cascode.choose(kit, folder / "tails13", cascode.DIODE_FINGERS * unit_a, resistor)

    # Bias the I2 cascodes from the chosen IB13 branch, whose drop does not move with the code
    bias13 = bias13_of(tail13, cascode.DIODE_FINGERS * unit_a, resistor)
    tail2, scan2 = cascode.choose(kit, folder / "tails2", cascode.DIODE_FINGERS * unit_a * I2_SHARE, resistor,
                                  prefer="error", bias13=bias13)
    needs = cascode.search_needs(tail13.need_v, tail2.need_v)
    parts = {"kit": kit, "folder": folder, "sweeps": sweeps, "mismatch": mismatch, "unit": unit, "unit_a": unit_a,
             "reference_a": reference_a, "resistor": resistor, "mim": mim, "tail13": tail13, "tail2": tail2,
             "scan13": scan13, "scan2": scan2, "needs": needs}
    return parts


def bias13_of(tail13, reference_a, resistor):
    """The IB13 branch of a chosen I1/I3 tail at a reference current, as the I2 check draws it."""
    return cascode.Bias13(tail13.cascode, resistor(tail13.drop_v / reference_a), reference_a)


def size(kit_name, build="build", resweep=False, workers=None):
    """Sweep, choose the tails, search every length and confirm the smallest candidates on the benches."""
    parts = prepare(kit_name, build, resweep)
    kit, folder, sweeps, mismatch = parts["kit"], parts["folder"], parts["sweeps"], parts["mismatch"]
    unit, unit_a, reference_a, needs = parts["unit"], parts["unit_a"], parts["reference_a"], parts["needs"]

    # Search and confirm, raising the static tuning target after a two-tone miss
    targets = dict(search.TARGETS)
    attempts = []
    for attempt in range(1, ATTEMPTS + 1):
        print(f"sizing: attempt {attempt} with a static tuning target of {targets['tuning_db'][1]:g} dB", flush=True)
        jobs = [(kit, sweeps, l, mismatch.terms(kit.finger_w, l), (unit.sigma_rel, unit_a), reference_a, needs, targets)
                for l in kit.lengths]
        lengths = searched(folder / f"search_{attempt}.pickle", jobs, workers)
        ranked = sorted((entry for entry in lengths if entry["met"]), key=gate_area)
        confirmed = [confirm_or_fail(parts, entry, f"a{attempt}_l{entry['l']:g}") for entry in ranked[:CONFIRMED]]
        record = {"attempt": attempt, "static_tuning_db": targets["tuning_db"][1], "lengths": lengths, "confirmed": confirmed}
        attempts.append(record)
        passing = [item for item in confirmed if item["least_margin"] >= 0]

        # Put a point whose lowered outputs missed the tuning on the benches again with its outputs at their highest
        if not passing:
            for item in lowered_misses(confirmed, min(kit.drop_candidates())):
                raised = at_highest_outputs(parts, item["entry"], targets)
                confirmed.append(confirm_or_fail(parts, raised, f"a{attempt}_l{raised['l']:g}_high"))
            passing = [item for item in confirmed if item["least_margin"] >= 0]
        if passing:
            record["chosen"] = passing[0]
            break
        record["chosen"] = max(confirmed, key=lambda item: item["least_margin"]) if confirmed else None
        missed = [item for item in confirmed if tuning_missed(item)]
        if not missed and confirmed:
            break
        targets["tuning_db"] = ("min", targets["tuning_db"][1] + TUNING_STEP)
    chosen = next((record["chosen"] for record in reversed(attempts) if record.get("chosen")), None)
    if chosen is None:
        raise StudyError(f"no length of {kit.name} gave a point to put on the benches")
    parts.update(attempts=attempts, chosen=chosen, targets=targets)
    return parts


def given_point(kit, text):
    """A point written as L, Wu, W2, I1 in mA, lowest and highest I2 in mA, input common mode and output drop."""
    try:
        l, wu, w2, i1, i2_low, i2_high, vcm, drop = [float(part) for part in text.split(",")]
    except ValueError:
        raise StudyError(f"point {text!r} is not L,WU,W2,I1_MA,I2_LOW_MA,I2_HIGH_MA,VCM,DROP") from None
    if l not in kit.lengths:
        raise StudyError(f"length {l} um is not one of the study's lengths {kit.lengths} on {kit.name}")
    if wu != int(wu) or w2 != int(w2) or wu < 1 or w2 < 1:
        raise StudyError(f"point {text!r} has Wu and W2 that are not whole finger counts")
    if not 0 < i2_low < i2_high:
        raise StudyError(f"point {text!r} has no rising I2 span")
    kit.at(vcm, drop)
    step = (i2_high - i2_low) / (search.CODES - 1)
    i2 = [1e-3 * (i2_low + k * step) for k in range(search.CODES)]
    return {"l": l, "vcm": vcm, "drop": drop, "design": single(int(wu), int(w2), i1 * 1e-3, i2)}


def check(kit_name, text, build="build", resweep=False):
    """Judge one given point by the study's model and confirm it on the benches, in place of the search."""
    parts = prepare(kit_name, build, resweep)
    kit = parts["kit"]
    entry = given_point(kit, text)
    targets = dict(search.TARGETS)
    sigmas = parts["mismatch"].terms(kit.finger_w, entry["l"])

    # Judge the point at every corner as the search judges its own
    functionals = load_functionals(kit.at(entry["vcm"], entry["drop"]), parts["sweeps"], entry["l"], sigmas)
    figures = plain(search.judge(functionals, entry["design"], (parts["unit"].sigma_rel, parts["unit_a"]),
                                 parts["reference_a"], True, parts["needs"], targets))
    entry.update(figures=figures, met=figures["score"] >= search.MODEL_MARGIN,
                 tried=[{"vcm": entry["vcm"], "drop": entry["drop"], "score": figures["score"],
                         "met": figures["score"] >= search.MODEL_MARGIN, "fingers": float(search.area(entry["design"])[0])}])

    # Put it on the benches
    parts["checked"] = text
    item = confirm_or_fail(parts, entry, f"check_l{entry['l']:g}")
    record = {"attempt": "check", "static_tuning_db": targets["tuning_db"][1], "lengths": [entry],
              "confirmed": [item], "chosen": item}
    if "failed" in item:
        raise StudyError(f"the given point could not be put on the benches: {item['failed']}")
    parts.update(attempts=[record], chosen=item, targets=targets)
    return parts


def tuning_missed(item):
    """A candidate that ran on the benches and missed the tuning at 700 MHz; one without a tuning margin is refused."""
    if "failed" in item:
        return False
    bench = item.get("bench")
    row = bench.get("imd3_tuning_db") if isinstance(bench, dict) else None
    margin = row.get("margin") if isinstance(row, dict) else None
    if not candidates.finite_number(margin):
        raise StudyError(f"candidate {item.get('tag', '(untagged)')} has no finite tuning margin on the benches "
                         f"(imd3_tuning_db row {row!r})")
    return margin < 0


def lowered_misses(confirmed, lowest_drop):
    """The candidates that missed the tuning with their outputs below the highest, to be retried at the highest."""
    retried = []
    for item in confirmed:
        if not tuning_missed(item):
            continue

        # Refuse a drop that no window gives, so that a garbled entry is not taken for one at the highest outputs
        entry = item.get("entry")
        drop = entry.get("drop") if isinstance(entry, dict) else None
        if not candidates.finite_number(drop) or drop < lowest_drop - 1e-9:
            raise StudyError(f"candidate {item.get('tag', '(untagged)')} has an output drop of {drop!r}, "
                             f"not a number from {lowest_drop} V up")
        if drop > lowest_drop:
            retried.append(item)
    return retried


def at_highest_outputs(parts, entry, targets):
    """The same searched point with the outputs at their highest, judged again by the study's model there."""
    base = parts["kit"]
    drop = min(base.drop_candidates())
    sigmas = parts["mismatch"].terms(base.finger_w, entry["l"])
    functionals = load_functionals(base.at(entry["vcm"], drop), parts["sweeps"], entry["l"], sigmas)
    figures = plain(search.judge(functionals, entry["design"], (parts["unit"].sigma_rel, parts["unit_a"]),
                                 parts["reference_a"], True, parts["needs"], targets))
    return dict(entry, drop=drop, figures=figures)


def output_ranges(functionals, point):
    """Each tail's output range at each corner: S1 over +-40 mV at the default code, S2 over every code."""
    ranges13, ranges2 = {}, {}
    index = [ZERO - 40, ZERO, ZERO + 40]
    for corner, f in functionals.items():
        j1 = Lookup(point.i1 / point.wu)
        sources = j1.apply(f.model.outer.source)[0][index]
        ranges13[corner] = (float(np.min(sources)), float(np.max(sources)))
        inner = [Lookup(current / point.w2).apply(f.model.inner.source)[0][index] for current in point.i2]
        ranges2[corner] = (float(np.min(inner)), float(np.max(inner)))
    return ranges13, ranges2


def design_values(kit, l, point, neutralisers, parts, cx_side=None, cx_f=None):
    """The parameter file's values of a point, its tails and its Cx."""
    wu, w2, i1, i2 = point_of(point)
    tail13, tail2, resistor = parts["tail13"], parts["tail2"], parts["resistor"]
    mirror = cascode.MIRROR[kit.name]
    diode = cascode.DIODE_FINGERS
    i1_fingers = tails.fingers_for(i1, kit)
    unit_a = i1 / i1_fingers
    i2_fingers = tails.i2_fingers_for(i2[-1], unit_a)

    # Refuse pair counts that leave a matched set of the layout without an exact common centroid
    sets = [{"A": RATIO * wu, "B": wu}, {"M2A": w2, "M2B": w2}, {"I2": i2_fingers, "IB2": diode}]
    if neutralisers:
        sets.append({"MNA": int(neutralisers), "MNB": int(neutralisers)})
    for counts in sets:
        try:
            common_centroid_counts(counts)
        except ValueError as error:
            raise StudyError(f"point of {kit.name}: {error}") from None
    ib2 = [c * 1e6 * diode / i2_fingers for c in i2]
    r13 = tail13.drop_v / (diode * unit_a)
    values = {
        "operating": {"input_cm_v": kit.vcm, "output_below_vdd_v": kit.out_drop},
        "pairs": {"l_um": l, "finger_w_um": kit.finger_w, "ratio": RATIO, "wu_fingers": wu, "w2_fingers": w2,
                  "neutraliser_fingers": neutralisers},
        "currents": {"i1_ma": i1 * 1e3, "i2_ma": [c * 1e3 for c in i2], "default_code": search.DEFAULT_CODE},
        "tails": {"l_um": mirror["l"], "finger_w_um": mirror["w"], "unit_ua": unit_a * 1e6,
                  "diode13_fingers": diode, "i1_fingers": i1_fingers, "ib13_ua": diode * unit_a * 1e6,
                  "diode2_fingers": diode, "i2_fingers": i2_fingers, "ib2_ua": ib2,
                  "cascode13_w_um": tail13.cascode[0], "cascode13_l_um": tail13.cascode[1],
                  "cascode2_w_um": tail2.cascode[0], "cascode2_l_um": tail2.cascode[1],
                  "bias_w_um": kit_resistor_width(kit), "bias13_l_um": resistor(r13), "bias13_kohm": r13 / 1e3},
        "dummies": dict(DUMMIES),
    }
    if cx_side is not None:
        values["cx"] = {"w_um": cx_side, "l_um": cx_side, "pf": cx_f * 1e12}
    return values


def kit_resistor_width(kit):
    return RESISTORS[kit.name][1]


def confirm_or_fail(parts, entry, tag):
    """A candidate on the benches, or one that could not be run, kept as a failed candidate with its reason."""
    try:
        return confirm_candidate(parts, entry, tag)
    except StudyError as error:
        print(f"sizing: candidate {tag} failed: {error}", flush=True)
        return {"tag": tag, "entry": entry, "failed": str(error), "least_margin": -math.inf, "bench": {}}


def confirm_candidate(parts, entry, tag):
    """Size the tails and Cx of a searched point, write its parameter file, netlist it and run the benches."""
    from ..schematic import build_core

    base, folder, sweeps = parts["kit"], parts["folder"], parts["sweeps"]
    kit = base.at(entry["vcm"], entry["drop"])
    l = entry["l"]
    functionals = load_functionals(kit, sweeps, l, parts["mismatch"].terms(kit.finger_w, l))
    point = entry["design"]
    work = folder / "candidates" / tag
    print(f"sizing: candidate {tag}: Wu {int(point.wu[0])}, W2 {int(point.w2[0])}, I1 {point.i1[0] * 1e3:.3f} mA, "
          f"VCM {kit.vcm} V, drop {kit.out_drop} V", flush=True)

    # Null the gate-drain feedthrough
    count, coupling = neutraliser_fingers(kit, work, l, functionals, point)
    values = design_values(kit, l, point, count, parts)
    groups = report.finger_groups(values, kit.group_max, kit.name)

    # Check both tails at this point's references over the output ranges that it gives them, I2 at every code
    ranges13, ranges2 = output_ranges(functionals, point)
    reference13 = values["tails"]["ib13_ua"] * 1e-6
    tail13 = cascode.check(kit, work / "tail13", parts["tail13"].cascode, parts["tail13"].drop_v, reference13,
                           parts["resistor"])
    error13 = tail13.worst_error(ranges13)
    bias13 = cascode.Bias13(parts["tail13"].cascode, values["tails"]["bias13_l_um"], reference13)
    codes2 = cascode.check_codes(kit, work / "tail2", parts["tail2"].cascode, bias13,
                                 [current * 1e-6 for current in values["tails"]["ib2_ua"]], ranges2)
    error2, error2_top = codes2[search.DEFAULT_CODE], codes2[search.TOP_CODE]
    worst2, worst2_code, held2 = cascode.codes_within(codes2)

    # Measure the source nodes at every corner and choose Cx
    nodes, inner = {}, {}
    row = groups["outer"] if kit.name == "sky130" else groups["row"]
    cascode_group = groups["cascode13"] if kit.name == "sky130" else groups["row"]
    for corner in kit.corners():
        f = functionals[corner.name]
        j1, j2 = Lookup(point.i1 / point.wu), Lookup(point.i2[search.DEFAULT_CODE] / point.w2)
        source = float(j1.apply(f.model.outer.bias)[0])
        vout = corner.vdd - kit.out_drop
        nodes[corner.name] = band.measure(kit, work / "nodes", l, corner, (kit.vcm, source, vout), row,
                                          parts["tail13"].cascode, cascode.MIRROR[kit.name],
                                          parts["tail13"].bias(corner.name, source), cascode_group,
                                          RATIO * int(point.wu[0]), int(point.wu[0]), values["tails"]["i1_fingers"])
        inner[corner.name] = float(point.w2[0] * f.at("inner", "gm0", j2)[0])
    scale = cascode.mim_scale(kit, work / "mim")
    target = candidates.BAND_TARGETS[kit.name] * 1e9
    cx = band.choose_cx(nodes, inner, scale, target)
    side = parts["mim"](cx["cx_f"])
    cx_f = parts["mim"].farad_of(side)
    values = design_values(kit, l, point, count, parts, side, cx_f)
    estimate = {corner: band.band_edge(band.FREQUENCIES, band.gm_response(node, inner[corner], cx_f * scale[corner]))
                for corner, node in nodes.items()}

    # Write the parameter file, netlist it and run the benches
    design_dir = work / "design"
    design_dir.mkdir(parents=True, exist_ok=True)
    (design_dir / f"triplet_{kit.name}.toml").write_text(report.design_text(kit, values, parts.get("checked")))
    netlist, conditions = build_core(kit.name, work / "build", design_dir, ROOT / "xschem")
    figures = candidates.bench_runs(kit, work / "benches", netlist, conditions)
    rows, least = candidates.judge(figures, kit.name)

    # Hold the I2 mirror check to its limit at every code beside the benches
    rows["tail2_mirror_pct"] = candidates.mirror_row(codes2)
    least = min(least, rows["tail2_mirror_pct"]["margin"])
    print(f"sizing: candidate {tag} I2 mirror worst {worst2:+.2f} % at code {worst2_code} "
          f"({'within' if held2 else 'past'} {cascode.ERROR_TARGET:g} %)", flush=True)
    print(f"sizing: candidate {tag} least bench margin {100 * least:.1f} %", flush=True)
    return {"tag": tag, "entry": entry, "values": values, "coupling": coupling, "groups": groups,
            "tail13_error": error13, "tail2_error": error2, "tail2_top_error": error2_top,
            "tail2_codes": {code: list(value) for code, value in codes2.items()}, "ranges13": ranges13,
            "ranges2": ranges2, "nodes": {c: node_summary(n) for c, n in nodes.items()}, "inner_gm": inner,
            "cx": {k: v for k, v in cx.items() if k != "sweep"}, "cx_sweep": cx["sweep"], "cx_scale": scale,
            "band_estimate": estimate, "bench": rows, "figures": figures, "least_margin": least,
            "design_text": report.design_text(kit, values, parts.get("checked"))}


def node_summary(node):
    """The source node's terms as plain numbers."""
    return {"gm_wide": node.gm_wide, "gm_narrow": node.gm_narrow, "c_pairs": node.c_pairs, "c_cascode": node.c_cascode,
            "c_wiring": node.c_wiring, "c_source": node.c_source, "f_source": node.f_source, "csg_wide": node.csg_wide,
            "cds_wide": node.cds_wide}


def run(kit_name, build="build", samples=40, resweep=False, design_dir="design", guide="doc/sizing.md", point=None):
    """The whole sizing run of one kit: tails, search (or the check of a given point), bench confirmation,
    checks, parameter file and tables."""
    parts = check(kit_name, point, build, resweep) if point else size(kit_name, build, resweep)
    return finish(parts, samples=samples, design_dir=design_dir, guide=guide)


def finish(parts, samples=40, design_dir="design", guide="doc/sizing.md"):
    """Check the chosen point directly and write the parameter file and the tables."""
    chosen = parts["chosen"]
    entry = chosen["entry"]
    kit = parts["kit"].at(entry["vcm"], entry["drop"])
    folder, l = parts["folder"], entry["l"]
    functionals = load_functionals(kit, parts["sweeps"], l, parts["mismatch"].terms(kit.finger_w, l))
    wu, w2, i1, i2 = point_of(entry["design"])
    point = single(wu, w2, i1, i2)
    print(f"sizing: chose L = {l} um, Wu = {wu} fingers, W2 = {w2} fingers, I1 = {i1 * 1e3:.3f} mA, "
          f"I2 = {i2[0] * 1e3:.3f} to {i2[-1] * 1e3:.3f} mA, VCM {kit.vcm} V, drop {kit.out_drop} V", flush=True)

    # Tabulate the chosen point at every corner
    model_rows = corner_figures(functionals, point)
    uncrossed_rows = corner_figures(functionals, point, crossed=False)
    ratio_one_rows = ratio_one_figures(kit, parts["sweeps"], l, point)

    # Compare a3/a1 with the square law, its K taken from the narrow device at tt
    outer = functionals["tt"].model.outer
    density = np.array([i1 / wu])
    g_narrow = wu * float(outer.rows(density, outer.g_narrow)[0])
    i_narrow = wu * float(outer.rows(density, outer.i_narrow)[0])
    k_unit = g_narrow**2 / (4 * i_narrow)
    square = [float(squarelaw.a3_over_a1(c / i1, i1, k_unit, k_unit * w2 / wu, RATIO)) for c in i2]
    distortion = {"i2_over_i1": [c / i1 for c in i2], "square_law": square, "k_unit": k_unit}

    # Confirm the fitted figures with direct sweeps of the pairs on ideal tails
    bare = verify.netlist.CoreSizes(l, kit.finger_w, RATIO, wu, w2, 0)
    direct = confirm(kit, folder, bare, i1, i2)

    # Budget the offset at tt by contribution
    unit = parts["unit"]
    tail_sigma = unit.sigma_rel / math.sqrt(chosen["values"]["tails"]["i1_fingers"])
    budget = {}
    for code in (search.DEFAULT_CODE, search.TOP_CODE):
        contributions = search.offset(functionals["tt"], point, code, tail_sigma)
        budget[f"k{code}"] = {name: float(value[0]) for name, value in contributions.items()}

    # Name where each mismatch term of one pair finger came from
    mismatch = parts["mismatch"]
    terms = {name: {"sigma": value, "source": mismatch.source[name]}
             for name, value in mismatch.terms(kit.finger_w, l).items()}

    # Check the pairs' offset with the kit's own mismatch draws
    mc = {"combined": monte_carlo(kit, folder, bare, i1, i2, samples, voff=False)}
    if kit.name == "sky130":
        mc["per_bin"] = monte_carlo(kit, folder, bare, i1, i2, samples, voff=True)

    # Take f_S of every length's point at tt, for the length trade-off
    trade = length_trade(parts)

    values = chosen["values"]
    tail = values["tails"]
    supply = (2 * i1 + i2[-1]) * 1e3 + (tail["ib13_ua"] + tail["ib2_ua"][-1]) * 1e-3
    summary = {"kit": kit.name, "values": values, "operating": {"vcm": kit.vcm, "drop": kit.out_drop},
               "attempts": [attempt_summary(record) for record in parts["attempts"]],
               "model": model_rows, "direct": direct, "uncrossed": uncrossed_rows, "ratio_one": ratio_one_rows,
               "budget": budget, "tail_unit": {"sigma_rel": unit.sigma_rel, "gm_over_id": unit.gm_over_id, **unit.terms},
               "tail_sigma_rel": tail_sigma, "mismatch_terms": terms, "mc": mc, "supply_ma": supply,
               "a3_over_a1": distortion, "needs13": parts["tail13"].need_v, "needs2": parts["tail2"].need_v,
               "scan13": scan_summary(parts["scan13"]), "scan2": scan_summary(parts["scan2"]),
               "resistor": {"ohm_per_um": parts["resistor"].ohm_per_um, "offset_ohm": parts["resistor"].offset_ohm},
               "chosen": {k: v for k, v in chosen.items() if k not in ("entry", "figures", "design_text")},
               "bench_figures": chosen["figures"], "trade": trade, "targets": {k: list(v) for k, v in parts["targets"].items()},
               "checked": parts.get("checked")}

    # Write the parameter file, the report and the guide's tables
    Path(design_dir).mkdir(parents=True, exist_ok=True)
    (Path(design_dir) / f"triplet_{kit.name}.toml").write_text(chosen["design_text"])
    (folder / "report.json").write_text(json.dumps(summary, indent=1, default=json_default))
    generated = report.CHECKED % parts["checked"] if parts.get("checked") else report.GENERATED
    report.replace_block(guide, kit.name, report.tables(kit, summary), generated=generated)
    print(f"sizing: wrote {design_dir}/triplet_{kit.name}.toml and the {kit.name} tables of {guide}", flush=True)
    return summary


def json_default(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if hasattr(value, "__dict__"):
        return str(value)
    return float(value)


def attempt_summary(record):
    """One attempt as plain numbers: every length's point and every confirmed candidate's bench figures."""
    lengths = []
    for entry in record["lengths"]:
        wu, w2, i1, i2 = point_of(entry["design"])
        lengths.append({"l": entry["l"], "vcm": entry["vcm"], "drop": entry["drop"], "met": entry["met"], "wu": wu,
                        "w2": w2, "i1_ma": i1 * 1e3, "i2_min_ma": i2[0] * 1e3, "i2_max_ma": i2[-1] * 1e3,
                        "figures": entry["figures"], "tried": entry["tried"]})
    confirmed = [{"tag": item["tag"], "l": item["entry"]["l"], "bench": item["bench"], "least_margin": item["least_margin"],
                  "cx": item.get("cx"), "band_estimate": item.get("band_estimate"), "failed": item.get("failed")}
                 for item in record["confirmed"]]
    chosen = record.get("chosen")
    return {"attempt": record["attempt"], "static_tuning_db": record["static_tuning_db"], "lengths": lengths,
            "confirmed": confirmed, "chosen": chosen["tag"] if chosen else None}


def scan_summary(results):
    return [{"cascode": list(item["cascode"]), "drop_v": item["drop_v"], "error_pct": item["error_pct"],
             "corner": item["corner"], "need_v": item["need_v"], "ok": item["ok"]} for item in results]


def length_trade(parts):
    """f_S, offset and inversion of every length's point at tt, from the last attempt's search."""
    kit0 = parts["kit"]
    rows = []
    record = parts["attempts"][-1]
    for entry in record["lengths"]:
        kit = kit0.at(entry["vcm"], entry["drop"])
        l = entry["l"]
        functionals = load_functionals(kit, parts["sweeps"], l, parts["mismatch"].terms(kit.finger_w, l))
        wu, w2, i1, i2 = point_of(entry["design"])
        point = single(wu, w2, i1, i2)
        f = functionals["tt"]
        corner = kit.corner("tt")
        j1 = Lookup(point.i1 / point.wu)
        source = float(j1.apply(f.model.outer.bias)[0])
        group = report.group_size(wu, kit.group_max) if kit.name == "sky130" else report.row_size(wu, w2)
        cascode_group = report.group_size(tails.fingers_for(i1, kit), kit.group_max) if kit.name == "sky130" else group
        node = band.measure(kit, parts["folder"] / "trade" / f"l{l:g}", l, corner, (kit.vcm, source, corner.vdd - kit.out_drop),
                            group, parts["tail13"].cascode, cascode.MIRROR[kit.name], parts["tail13"].bias("tt", source),
                            cascode_group, RATIO * wu, wu, tails.fingers_for(i1, kit))
        narrow_i = float(f.model.outer.rows(np.array([i1 / wu]), f.model.outer.i_narrow)[0])
        narrow_g = float(f.model.outer.rows(np.array([i1 / wu]), f.model.outer.g_narrow)[0])
        gm0 = entry["figures"]["gm0_ms"]
        rows.append({"l": l, "met": entry["met"], "wu": wu, "w2": w2, "i1_ma": i1 * 1e3, "vcm": entry["vcm"],
                     "gm_over_id": narrow_g / narrow_i, "gm0_ms": gm0,
                     "gm_per_mm": gm0 / (search.area(point)[0] * kit.finger_w * 1e-3), "offset_k7_mv": entry["figures"]["offset_k7_mv"],
                     "expansion": entry["figures"]["expansion_p40"], "c_source_pf": node.c_source * 1e12,
                     "f_source_ghz": node.f_source / 1e9})
    return rows
