# Direct ngspice runs of the sized triplet

import math

import numpy as np

from . import netlist
from .kitdata import StudyError
from .ngspice import run_all

PROBE = ["i(vap)", "i(van)", "v(xcore.s1)", "v(xcore.s2)", "v(xcore.s3)"]


def read_columns(path, count):
    """Read a wrdata file of `count` vectors, refusing a missing or garbled one."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"ngspice output {path} cannot be read: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise StudyError(f"ngspice output {path} holds {data.shape} values, not {2 * count} finite columns")
    return data[:, 0], data[:, 1::2]


def dc_sweeps(kit, folder, sizes, points):
    """DC sweeps of Vin from -100 to 100 mV in 1 mV steps; points are (corner, i1, i2, tag)."""
    jobs = []
    for corner, i1, i2, tag in points:
        control = ["dc vdif -0.1 0.1 0.001", f"wrdata sweep.txt {' '.join(PROBE)}"]
        jobs.append((netlist.bench(kit, corner, sizes, i1, i2, control), folder / f"dc_{tag}"))
    run_all(kit, jobs)
    results = []
    for (_, run_dir) in jobs:
        vin, columns = read_columns(run_dir / "sweep.txt", len(PROBE))
        results.append({"vin": vin, "iout": columns[:, 0] - columns[:, 1], "sources": columns[:, 2:]})
    return results


def offset_samples(kit, folder, sizes, i1, i2_codes, seeds, voff=False):
    """Input offset of mismatch samples at each I2 current, one ngspice run a seed."""
    corner = kit.corner("tt")
    jobs = []
    for seed in seeds:
        control = []
        for index, i2 in enumerate(i2_codes):
            control += [f"alter @i.xcore.i2[dc] = {i2:.6g}", "dc vdif -0.02 0.02 0.0002",
                        f"wrdata offset{index}.txt i(vap) i(van)"]
        deck = netlist.bench(kit, corner, sizes, i1, i2_codes[0], control, mismatch=True, voff=voff, seed=seed)
        jobs.append((deck, folder / f"mc_{seed}"))
    run_all(kit, jobs)
    offsets = []
    for seed, (_, run_dir) in zip(seeds, jobs):
        row = []
        for index in range(len(i2_codes)):
            vin, columns = read_columns(run_dir / f"offset{index}.txt", 2)
            row.append(zero_crossing(vin, columns[:, 0] - columns[:, 1], f"seed {seed}"))
        offsets.append(row)
    return np.array(offsets)


def zero_crossing(vin, iout, what):
    """Input where the output current crosses zero, by linear interpolation."""
    sign = np.sign(iout)
    change = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if change.size != 1:
        raise StudyError(f"output of {what} crosses zero {change.size} times in the swept range")
    k = change[0]
    return vin[k] - iout[k] * (vin[k + 1] - vin[k]) / (iout[k + 1] - iout[k])


def band_edge(frequency, gm, low=10e6):
    """Lowest frequency where |gm| leaves +-3 dB of its value at `low`, by a fall or a rise."""
    magnitude = 20 * np.log10(np.abs(gm))
    reference = np.interp(math.log10(low), np.log10(frequency), magnitude)
    outside = np.flatnonzero((np.abs(magnitude - reference) > 3) & (frequency > low))
    if outside.size == 0:
        return float("inf"), "none"
    k = outside[0]
    edge = reference + 3 * np.sign(magnitude[k] - reference)
    fraction = (edge - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    found = 10 ** (np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1])))
    return float(found), "rise" if magnitude[k] > reference else "fall"


def ac_runs(kit, folder, variants, i1, i2):
    """gm(f) of the core at tt for each (tag, sizes), from 10 MHz to 50 GHz."""
    corner = kit.corner("tt")
    jobs = []
    for tag, sizes in variants:
        control = ["ac dec 40 1meg 50g", "wrdata ac.txt i(vap) i(van)"]
        jobs.append((netlist.bench(kit, corner, sizes, i1, i2, control), folder / f"ac_{tag}"))
    run_all(kit, jobs)
    results = {}
    for (tag, _), (_, run_dir) in zip(variants, jobs):
        data = np.loadtxt(run_dir / "ac.txt", ndmin=2)
        if data.shape[1] != 6:
            raise StudyError(f"ac output of {tag} has {data.shape[1]} columns, not 6")
        gm = (data[:, 1] + 1j * data[:, 2]) - (data[:, 4] + 1j * data[:, 5])
        results[tag] = band_edge(data[:, 0], gm) + (abs(np.interp(10e6, data[:, 0], np.abs(gm))),)
    return results


def coupling_deck(kit, corner, l, gate, drain, source, control):
    lines = [f"* Gate to drain coupling of one finger, {corner.name}", *kit.models(corner.process),
             f".temp {corner.temp}", f"vg g 0 dc {gate:.4f} ac 1", f"vd d 0 {drain:.4f}",
             f"vs s 0 {source:.4f}" if source is not None else "vs s d 0",
             kit.instance("m", "d", "g", "s", "0", kit.finger_w, l),
             ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def unit_couplings(kit, folder, l, outer_source, inner_source):
    """Capacitance in F from gate to drain of one finger at 1 GHz: outer and inner on, neutraliser off."""
    corner = kit.corner("tt")
    vd = corner.vdd - kit.out_drop
    control = ["ac lin 1 1g 1g", "let coupling = imag(i(vd))", "echo \"coupling = $&coupling\""]
    cases = {"outer": (outer_source, False), "inner": (inner_source, False), "neutraliser": (None, True)}
    jobs = [(coupling_deck(kit, corner, l, kit.vcm, vd, source, control), folder / f"coupling_{name}")
            for name, (source, _) in cases.items()]
    logs = run_all(kit, jobs)
    from .ngspice import printed
    omega = 2 * math.pi * 1e9
    result = {}
    for (name, (_, off)), log in zip(cases.items(), logs):
        # The off finger has drain and source on one node, which vd alone feeds
        result[name] = abs(printed(log, "coupling")) / omega
    return result
