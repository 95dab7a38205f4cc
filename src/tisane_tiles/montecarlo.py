# Offset Monte Carlo of the extracted core

import argparse
import json
import math
import os
import re
import shutil
import statistics
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from .sizing import ngspice
from .sizing.kitdata import ROOT, StudyError, study_kit

# Libraries that draw the samples, and the kits that the tool runs on
LIBRARIES = ("per_bin", "combined")
KITS = ("sky130",)

# Figures of the offset bench at each code, with the servo residual printed beside each
FIGURES = {"offset_mv": "servo_residual_ua", "offset_k7_mv": "servo_residual_k7_ua"}
PRINTED = re.compile(rf"^\s*({'|'.join(list(FIGURES) + list(FIGURES.values()))})\b(.*)$")
NUMBER = re.compile(r"^\s*=\s*(\S+)\s*$")

# Largest servo residual in uA. The loop holds the residual at the offset over kservo (1e-7 uA per mV), so
# 0.01 uA stands for a 100 mV offset, and through a gm near 6 mS it moves the input by under 2 uV.
RESIDUAL_LIMIT_UA = 0.01

# Extracted core of signoff's own offset run, relative to the build folder
DEFAULT_CELLS = "signoff/triplet_sky130/spec/offset/tt_sample_1/cells.spice"


class MonteCarloError(RuntimeError):
    """An input that is missing or cannot be read, or a sample that failed."""


def model_lines(kit, library):
    """Lines that load the kit's models at tt with mismatch from one library."""
    if library == "per_bin":
        return kit.models("tt", mismatch=True, voff=True)
    if library != "combined":
        raise MonteCarloError(f"library {library!r} is none of {', '.join(LIBRARIES)}")

    # Load the combined library file by file as signoff does, with its mismatch switch on
    lines = kit.models("tt", res="typical", cap="typical")
    switched = [".param MC_MM_SWITCH=1" if line == ".param MC_MM_SWITCH=0" else line for line in lines]
    if switched == lines:
        raise MonteCarloError("the combined library's model lines carry no MC_MM_SWITCH=0 to switch on")
    return switched


def read_inputs(cells, conditions, deck):
    """Check the cells, bench conditions and deck; return the deck's body and the default code."""
    # Read the three inputs
    texts = {}
    for what, path in (("cells", cells), ("bench conditions", conditions), ("deck", deck)):
        try:
            texts[what] = Path(path).read_text()
        except OSError as error:
            raise MonteCarloError(f"the {what} {path} cannot be read: {error.strerror or error}") from None
    if not re.search(r"^\.subckt\s+triplet_core\s", texts["cells"], re.M | re.I):
        raise MonteCarloError(f"the cells {cells} hold no .subckt triplet_core")
    code = re.search(r"^\.param\s+code_default\s*=\s*(\d+)\s*$", texts["bench conditions"], re.M)
    if not code:
        raise MonteCarloError(f"the bench conditions {conditions} give no code_default")

    # Drop the deck's title line, which signoff replaces by its own
    title, _, body = texts["deck"].partition("\n")
    if not title.startswith("*") or ".control" not in body:
        raise MonteCarloError(f"the deck {deck} has no title line or no .control block")
    return body, int(code.group(1))


def sample_deck(models, corner, seed, conditions, cells, body, library):
    """One sample's deck, laid out as signoff lays out its own runs."""
    header = [f"* offset sample {seed} of triplet_core, {library} library, {corner.name}, "
              f"{corner.vdd:g} V, {corner.temp:g} C",
              *models,
              f".option seed={seed}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}",
              f'.include "{Path(conditions).resolve()}"',
              f'.include "{Path(cells).resolve()}"']
    return "\n".join(header) + "\n" + body


def read_figures(log, where):
    """The offsets of one sample from ngspice's output, each printed once, with a small servo residual."""
    # Read every line that names a figure, each name once
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, rest = match.groups()
        number = NUMBER.match(rest)
        try:
            value = float(number.group(1)) if number else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MonteCarloError(f"{where}: garbled line {line.strip()!r}")
        if name in found:
            raise MonteCarloError(f"{where}: ngspice printed {name} twice")
        found[name] = value

    # Require every offset and its residual
    for figure, residual in FIGURES.items():
        for name in (figure, residual):
            if name not in found:
                raise MonteCarloError(f"{where}: ngspice printed no {name}")
        if abs(found[residual]) > RESIDUAL_LIMIT_UA:
            raise MonteCarloError(f"{where}: {residual} = {found[residual]:g} uA, above {RESIDUAL_LIMIT_UA:g} uA, "
                                  "so the servo did not settle")
    return found


def summary(samples):
    """Mean, sigma (ddof=1) and worst sample of each offset over samples of {'seed', figure: mV}."""
    if len(samples) < 2:
        raise MonteCarloError(f"{len(samples)} samples give no sigma")
    result = {}
    for figure in FIGURES:
        values = [sample[figure] for sample in samples]

        # Take the largest magnitude, the lowest seed among equals
        worst = min(samples, key=lambda sample: (-abs(sample[figure]), sample["seed"]))
        result[figure] = {"mean_mv": statistics.fmean(values), "sigma_mv": statistics.stdev(values),
                          "worst_seed": worst["seed"], "worst_mv": worst[figure]}
    return result


def table(report):
    """The report as a short Markdown table."""
    seeds = report["seeds"]
    lines = [f"Offset over {report['samples']} samples (seeds {seeds[0]} to {seeds[-1]}), {report['library']} "
             f"library, {report['corner']}, on {report['cells']}",
             "",
             "| Code | Mean (mV) | Sigma (mV) | Worst sample (mV) | Worst seed |",
             "|---|---|---|---|---|"]
    for figure, label in (("offset_mv", f"default ({report['code_default']})"), ("offset_k7_mv", "top (7)")):
        row = report["figures"][figure]
        lines.append(f"| {label} | {row['mean_mv']:.4f} | {row['sigma_mv']:.4f} | {row['worst_mv']:.4f} "
                     f"| {row['worst_seed']} |")
    return "\n".join(lines) + "\n"


def run_sample(kit, deck, folder, seed):
    """Run one sample and read its figures."""
    started = time.monotonic()
    try:
        log = ngspice.run(kit, deck, folder)
    except StudyError as error:
        raise MonteCarloError(f"sample {seed}: {error}") from None
    figures = read_figures(log, f"sample {seed} ({folder})")
    return {"seed": seed, **figures, "seconds": round(time.monotonic() - started, 1)}


def run_samples(kit, decks, jobs):
    """Run (seed, deck, folder) on a pool of workers; stop at the first failure."""
    done = []
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        pending = {pool.submit(run_sample, kit, deck, folder, seed) for seed, deck, folder in decks}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                sample = future.result()
                done.append(sample)
                print(f"offset-mc: sample {sample['seed']} done ({len(done)} of {len(decks)}), "
                      f"offset_mv {sample['offset_mv']:.6g}, offset_k7_mv {sample['offset_k7_mv']:.6g}, "
                      f"{sample['seconds']:.1f} s", flush=True)
    finally:
        # Drop the queued samples after a failure, so that it ends the run at once
        pool.shutdown(wait=True, cancel_futures=True)
    return sorted(done, key=lambda sample: sample["seed"])


def monte_carlo(kit_name, library, cells, conditions, deck, out, samples, jobs):
    """Run the samples of one library and write its report; return the report."""
    # Refuse a kit, a count or a pool that cannot serve
    if kit_name not in KITS:
        raise MonteCarloError(f"kit {kit_name!r} is not supported; the tool runs on {', '.join(KITS)}")
    if samples < 2:
        raise MonteCarloError(f"--samples {samples} gives no sigma; it must be at least 2")
    if jobs < 1:
        raise MonteCarloError(f"--jobs {jobs} is under 1")
    try:
        kit = study_kit(kit_name)
        corner = kit.corner("tt")
    except StudyError as error:
        raise MonteCarloError(str(error)) from None

    # Load the inputs and the library's model lines
    models = model_lines(kit, library)
    body, code_default = read_inputs(cells, conditions, deck)

    # Empty the library's folder, so that no sample of an earlier run stays beside the new ones
    folder = Path(out) / library
    shutil.rmtree(folder, ignore_errors=True)
    seeds = list(range(1, samples + 1))
    decks = [(seed, sample_deck(models, corner, seed, conditions, cells, body, library), folder / f"sample_{seed}")
             for seed in seeds]

    # Run the samples
    print(f"offset-mc: {samples} samples of {cells} with the {library} library at {corner.name}, "
          f"{jobs} at once", flush=True)
    started = time.monotonic()
    done = run_samples(kit, decks, jobs)
    seconds = round(time.monotonic() - started, 1)

    # Write the report and its table
    report = {"kit": kit_name, "library": library, "corner": corner.name, "cells": str(cells),
              "conditions": str(conditions), "deck": str(deck), "code_default": code_default,
              "samples": samples, "seeds": seeds, "jobs": jobs, "seconds": seconds,
              "figures": summary(done), "per_sample": done}
    (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / "table.md").write_text(table(report))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisane_tiles.montecarlo",
                                     description="Offset Monte Carlo of the extracted triplet core.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--build", default="build")
    parser.add_argument("--library", choices=LIBRARIES, default="per_bin")
    parser.add_argument("--cells", help=f"the extracted core (default BUILD/{DEFAULT_CELLS})")
    parser.add_argument("--conditions", help="bench conditions (default BUILD/KIT/triplet_bench.spice)")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "offset.sp"))
    parser.add_argument("--out", help="folder of the libraries' runs (default BUILD/offset_mc)")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="samples run at once, one ngspice thread each (default: the cores this process may use)")
    args = parser.parse_args(argv)
    build = Path(args.build)
    cells = Path(args.cells) if args.cells else build / DEFAULT_CELLS
    conditions = Path(args.conditions) if args.conditions else build / args.kit / "triplet_bench.spice"
    out = Path(args.out) if args.out else build / "offset_mc"

    # Turn every failure into one line and exit code 2
    try:
        report = monte_carlo(args.kit, args.library, cells, conditions, Path(args.deck), out, args.samples, args.jobs)
    except (MonteCarloError, OSError) as error:
        print(f"offset-mc: FAIL: {str(error).splitlines()[0] if str(error) else type(error).__name__}",
              file=sys.stderr)
        return 2
    print(table(report), end="")
    print(f"offset-mc: {report['samples']} samples in {report['seconds']:.1f} s, "
          f"report in {out / args.library / 'report.json'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
