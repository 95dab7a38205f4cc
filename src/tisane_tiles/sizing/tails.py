# Tail mirrors of the triplet core

import math
from dataclasses import dataclass

from ..layout.rows import common_centroid_counts
from .kitdata import StudyError
from .ngspice import printed, run_all
from .sweep import INNER, model_name

# Mirror finger of every tail and reference, and its current at the density of the 10 uA, 10 um finger that
# it replaced. It is long for the matching of I1 against I3; the cascode above it keeps its drain still. The
# width is the widest that the reference budget allows: the two references take about 40 uA times the width
# over 10 um at k = 7, so 25 um reaches their 0.1 mA.
TAIL = {
    "sky130": {"w": 25.0, "l": 4.0, "unit_ua": 25.0},
    "sg13g2": {"w": 25.0, "l": 4.0, "unit_ua": 25.0},
}

# Fingers of each reference diode; two, so that a lost finger doubles the tails
DIODE_FINGERS = 2


@dataclass
class TailUnit:
    """Mismatch of one tail finger against another at the same gate and drain voltage."""

    sigma_rel: float
    gm_over_id: float
    terms: dict


def unit_deck(kit, corner, drain, lines=(), tail=None):
    tail = tail or TAIL[kit.name]
    return "\n".join([
        f"* Tail finger of {kit.device} at {tail['unit_ua']} uA, {corner.name}",
        *kit.models(corner.process),
        f".temp {corner.temp}",
        f"iref 0 g {tail['unit_ua']}u",
        kit.instance("d", "g", "g", "0", "0", tail["w"], tail["l"]),
        "vshift gs g 0",
        f"vd d 0 {drain}",
        kit.instance("o", "d", "gs", "0", "0", tail["w"], tail["l"]),
        ".control",
        "op",
        "echo \"id = $&i(vd)\"",
        *lines,
        ".endc",
        ".end",
        ""])


def unit_mismatch(kit, folder, sigmas, drain=0.3, tail=None):
    """Relative current sigma of one tail finger against another at tt, from the kit's mismatch terms."""
    corner = kit.corner("tt")
    tail = tail or TAIL[kit.name]
    inner = INNER[kit.name].replace(".xm.", ".xo.")

    # Find the output finger's model and its nominal current
    listing = [f"showmod {inner} : voff"] if kit.name == "sky130" else []
    base = run_all(kit, [(unit_deck(kit, corner, drain, listing, tail), folder / "tail_unit")])[0]
    current = -printed(base, "id")

    # Move each term of the output finger alone by a small step; a lower gate stands for a higher threshold
    steps = {"vth_v": ("alter vshift dc = {}", -0.001, 0.0)}
    if kit.name == "sky130":
        model, voff = model_name(base, inner)
        steps["voff_v"] = (f"altermod {model} voff = {{}}", 0.005, voff)
    else:
        steps["dl_um"] = (f"alter @{inner}[l] = {{}}", 1e-9, tail["l"] * 1e-6)
        steps["dw_um"] = (f"alter @{inner}[w] = {{}}", 10e-9, tail["w"] * 1e-6)
        steps["factuo_rel"] = (f"alter @{inner}[factuo] = {{}}", 0.01, 1.0)
    jobs = []
    for name, (command, delta, nominal) in steps.items():
        lines = [command.format(f"{nominal + delta:.9g}"), "op", "echo \"moved = $&i(vd)\""]
        jobs.append((unit_deck(kit, corner, drain, lines, tail), folder / f"tail_{name}"))
    logs = run_all(kit, jobs)

    # Add the relative current errors of every term in quadrature
    terms = {}
    for (name, (_, delta, _)), log in zip(steps.items(), logs):
        per_unit = (-printed(log, "moved") - current) / current / abs(delta)
        scale = 1e-6 if name in ("dl_um", "dw_um") else 1.0
        terms[name] = abs(per_unit) * sigmas[name] * scale
    gm_over_id = terms["vth_v"] / sigmas["vth_v"]
    return TailUnit(math.sqrt(sum(value**2 for value in terms.values())), gm_over_id, terms)


def fingers_for(current, kit, diode=DIODE_FINGERS):
    """Output fingers of a tail: the fewest at or under the unit density that keep the count rule.

    I1 and I3 share one array with their reference diode, so the count must give the three groups one exact
    common centroid as well (tisane_tiles.layout.rows.common_centroid_counts). A finger then carries the
    tail over its count, at most the unit current, so the gate area is never below the tail's at unit density.
    """
    unit = TAIL[kit.name]["unit_ua"] * 1e-6
    if not math.isfinite(current) or current <= 0:
        raise StudyError(f"tail of {current * 1e3:.4f} mA is not a positive current")
    count = max(1, math.ceil(current / unit - 1e-6))
    for extra in range(4):
        try:
            common_centroid_counts({"I1": count + extra, "I3": count + extra, "IB13": diode})
        except ValueError:
            continue
        return count + extra
    raise StudyError(f"tail of {current * 1e3:.4f} mA: no count from {count} to {count + 3} admits an exact centroid "
                     f"with a {diode}-finger diode")


def unit_current(current, kit, diode=DIODE_FINGERS):
    """The current of one mirror finger of the I1 and I3 tails, in A."""
    return current / fingers_for(current, kit, diode)


def i2_fingers_for(top, unit, diode=DIODE_FINGERS):
    """Output fingers of the I2 tail: the fewest that carry the top code at the unit current with an exact centroid."""
    count = max(1, math.ceil(top / unit - 1e-6))
    for extra in range(4):
        try:
            common_centroid_counts({"I2": count + extra, "IB2": diode})
        except ValueError:
            continue
        return count + extra
    raise StudyError(f"I2 of {top * 1e3:.4f} mA: no count from {count} to {count + 3} admits an exact centroid")
