# Sizing run of one kit

import json
import math
from pathlib import Path

import numpy as np

from . import report, search, squarelaw, sweep, tails, verify
from .fitted import CornerModel
from .kitdata import StudyError, study_kit
from .mismatch import read_mismatch

RATIO = 8


def load_functionals(kit, folder, l, sigmas, ratio=RATIO):
    """Corner models of one length, with the mismatch sensitivities at tt."""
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
        result[corner.name] = search.Functionals(model, variance)
        print(f"sizing: {kit.name} L = {l} um {corner.name} tabulated", flush=True)
    return result


def have_sweeps(kit, folder):
    names = [sweep.file_name(kit, l, corner) for l in kit.lengths for corner in kit.corners()]
    return all((folder / name).is_file() for name in names)


def size(kit_name, build="build", resweep=False):
    """Sweep, search and write the sizes of one kit; return the chosen point and its figures."""
    kit = study_kit(kit_name)
    folder = Path(build) / "sizing" / kit.name
    sweeps = folder / "sweeps"
    if resweep or not have_sweeps(kit, sweeps):
        sweep.run_sweeps(kit, sweeps)
    mismatch = read_mismatch(kit.name)

    # Find the tail finger's mismatch and the reference currents
    tail = tails.TAIL[kit.name]
    unit = tails.unit_mismatch(kit, folder / "tails", mismatch.terms(tail["w"], tail["l"]))
    unit_a = tail["unit_ua"] * 1e-6
    reference_a = 2 * tails.DIODE_FINGERS * unit_a
    print(f"sizing: tail finger sigma {100 * unit.sigma_rel:.2f} %, gm/ID {unit.gm_over_id:.1f} /V", flush=True)

    # Search every length, then take the smallest met point, or the best when none is met
    results = []
    for l in kit.lengths:
        sigmas = mismatch.terms(kit.finger_w, l)
        functionals = load_functionals(kit, sweeps, l, sigmas)
        design, figures, feasible = search.run_search(functionals, (unit.sigma_rel, unit_a), reference_a, RATIO)
        print(f"sizing: L = {l} um best score {figures['score']:.4f}, {feasible} points pass the default code", flush=True)
        results.append((figures["score"], l, design, figures, functionals, sigmas))
    met = [item for item in results if item[0] >= search.MODEL_MARGIN]
    if met:
        chosen = min(met, key=lambda item: item[1] * (2 * (RATIO + 1) * item[2].wu[0] + 2 * item[2].w2[0]))
    else:
        chosen = max(results, key=lambda item: item[0])
    score, l, design, figures, functionals, sigmas = chosen
    return kit, l, design, figures, functionals, unit, results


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
    count = max(0, round((own - cross) / unit["neutraliser"]))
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


def run(kit_name, build="build", samples=40, resweep=False, design_dir="design", guide="doc/sizing.md"):
    """The whole sizing run of one kit: search, checks, parameter file and tables."""
    found = size(kit_name, build, resweep)
    return finish(*found, build=build, samples=samples, design_dir=design_dir, guide=guide)


def finish(kit, l, design, figures, functionals, unit, results, build="build", samples=40, design_dir="design",
           guide="doc/sizing.md"):
    """Check the chosen point directly and write the parameter file and the tables."""
    folder = Path(build) / "sizing" / kit.name
    wu, w2, i1, i2 = point_of(design)
    point = single(wu, w2, i1, i2)
    print(f"sizing: chose L = {l} um, Wu = {wu} fingers, W2 = {w2} fingers, I1 = {i1 * 1e3:.3f} mA, "
          f"I2 = {i2[0] * 1e3:.3f} to {i2[-1] * 1e3:.3f} mA", flush=True)

    # Tabulate the chosen point at every corner
    model_rows = corner_figures(functionals, point)
    uncrossed_rows = corner_figures(functionals, point, crossed=False)
    ratio_one_rows = ratio_one_figures(kit, folder / "sweeps", l, point)

    # Compare a3/a1 with the square law, its K taken from the narrow device at tt
    outer = functionals["tt"].model.outer
    density = np.array([i1 / wu])
    g_narrow = wu * float(outer.rows(density, outer.g_narrow)[0])
    i_narrow = wu * float(outer.rows(density, outer.i_narrow)[0])
    k_unit = g_narrow**2 / (4 * i_narrow)
    square = [float(squarelaw.a3_over_a1(c / i1, i1, k_unit, k_unit * w2 / wu, RATIO)) for c in i2]
    distortion = {"i2_over_i1": [c / i1 for c in i2], "square_law": square, "k_unit": k_unit}

    # Null the gate-drain feedthrough and look at the band with and without it
    count, coupling = neutraliser_fingers(kit, folder, l, functionals, point)
    sizes = verify.netlist.CoreSizes(l, kit.finger_w, RATIO, wu, w2, count)
    bare = verify.netlist.CoreSizes(l, kit.finger_w, RATIO, wu, w2, 0)
    print(f"sizing: {count} neutraliser fingers leave {coupling['residual_pct']:.1f} % of the feedthrough", flush=True)
    band = verify.ac_runs(kit, folder / "ac", [("neutralised", sizes), ("bare", bare)], i1, i2[search.DEFAULT_CODE])

    # Confirm the fitted figures with direct sweeps
    direct = confirm(kit, folder, bare, i1, i2)

    # Choose the tail finger from the mirror error at each corner's lowest source voltage
    drains = {name: row["source_min_v"] for name, row in direct.items()}
    tail_scan, tail = tails.scan(kit, folder / "tails_scan", drains)
    unit_a = tail["unit_ua"] * 1e-6
    i1_fingers = tails.fingers_for(i1, kit)
    i2_fingers = math.ceil(i2[-1] / unit_a - 1e-9)
    mirror13 = tails.mirror_errors(kit, folder / "tails13", i1_fingers, drains, tail)
    mirror2 = tails.mirror_errors(kit, folder / "tails2", i2_fingers, drains, tail)
    if tail != tails.TAIL[kit.name]:
        mismatch = read_mismatch(kit.name)
        unit = tails.unit_mismatch(kit, folder / "tails_chosen", mismatch.terms(tail["w"], tail["l"]), tail=tail)
    print(f"sizing: tail finger W = {tail['w']} um, L = {tail['l']} um, worst mirror error "
          f"{max(list(mirror13.values()) + list(mirror2.values()), key=abs):.2f} %", flush=True)

    # Budget the offset at tt by contribution
    tail_sigma = unit.sigma_rel / math.sqrt(i1 / unit_a)
    budget = {}
    for code in (search.DEFAULT_CODE, search.TOP_CODE):
        parts = search.offset(functionals["tt"], point, code, tail_sigma)
        budget[f"k{code}"] = {name: float(value[0]) for name, value in parts.items()}

    # Name where each mismatch term of one pair finger came from
    mismatch = read_mismatch(kit.name)
    terms = {name: {"sigma": value, "source": mismatch.source[name]}
             for name, value in mismatch.terms(kit.finger_w, l).items()}

    # Check the pairs' offset with the kit's own mismatch draws
    mc = {"combined": monte_carlo(kit, folder, bare, i1, i2, samples, voff=False)}
    if kit.name == "sky130":
        mc["per_bin"] = monte_carlo(kit, folder, bare, i1, i2, samples, voff=True)

    values = {
        "pairs": {"l_um": l, "finger_w_um": kit.finger_w, "ratio": RATIO, "wu_fingers": wu, "w2_fingers": w2,
                  "neutraliser_fingers": count},
        "currents": {"i1_ma": i1 * 1e3, "i2_ma": [c * 1e3 for c in i2], "default_code": search.DEFAULT_CODE},
        "tails": {"l_um": tail["l"], "finger_w_um": tail["w"], "unit_ua": tail["unit_ua"],
                  "diode13_fingers": tails.DIODE_FINGERS, "i1_fingers": i1_fingers,
                  "ib13_ua": tails.DIODE_FINGERS * tail["unit_ua"], "diode2_fingers": tails.DIODE_FINGERS,
                  "i2_fingers": i2_fingers, "ib2_ua": [c * 1e6 * tails.DIODE_FINGERS / i2_fingers for c in i2]},
    }
    supply = (2 * i1 + i2[-1]) * 1e3 + (values["tails"]["ib13_ua"] + values["tails"]["ib2_ua"][-1]) * 1e-3
    summary = {"kit": kit.name, "values": values, "search": {str(item[1]): search_row(item) for item in results},
               "model": model_rows, "direct": direct, "uncrossed": uncrossed_rows, "ratio_one": ratio_one_rows,
               "budget": budget, "tail_unit": {"sigma_rel": unit.sigma_rel, "gm_over_id": unit.gm_over_id, **unit.terms},
               "tail_sigma_rel": tail_sigma, "coupling": coupling, "band": band, "mirror13_pct": mirror13,
               "mirror2_pct": mirror2, "tail_scan_pct": tail_scan, "mismatch_terms": terms, "mc": mc, "supply_ma": supply, "a3_over_a1": distortion}

    # Write the parameter file, the report and the guide's tables
    Path(design_dir).mkdir(parents=True, exist_ok=True)
    (Path(design_dir) / f"triplet_{kit.name}.toml").write_text(report.design_text(kit, values))
    (folder / "report.json").write_text(json.dumps(summary, indent=1, default=float))
    report.replace_block(guide, kit.name, report.tables(kit, summary))
    print(f"sizing: wrote {design_dir}/triplet_{kit.name}.toml and the {kit.name} tables of {guide}", flush=True)
    return summary
