# Bench runs of the sizing study's candidates

import hashlib
import math
import re
from pathlib import Path

from ..post import PostError, ac_figures, dc_figures, twotone_figures
from .kitdata import StudyError
from .ngspice import run_all

# Targets at schematic level that a candidate must hold on the benches at every corner
BENCH_TARGETS = {
    "gm0_ms": ("min", 5.5),
    "expansion_p40": ("min", 1.12),
    "expansion_m40": ("min", 1.12),
    "imd3_tuning_db": ("min", 12.0),
    "supply_ma": ("max", 3.8),
    "tail13_error_pct": ("abs", 4.0),
    "tail2_error_pct": ("abs", 4.0),
}

# gm band at schematic level, the row's bound with 30 % for the layout's wiring
BAND_TARGETS = {"sky130": 1.3, "sg13g2": 3.2}

# Benches that judge a candidate
BENCHES = ("dc", "ac", "twotone")
READERS = {"dc": dc_figures, "ac": ac_figures, "twotone": twotone_figures}


def bench_runs(kit, folder, netlist, conditions, benches=BENCHES):
    """Run the project's benches on a candidate's netlist at every corner; return figures by bench and corner."""
    from ..schematic import deck

    folder = Path(folder)
    jobs, plan = [], []
    for bench in benches:
        for corner in kit.corners():
            run_folder = folder / f"{bench}_{corner.name}"
            jobs.append((deck(kit, corner, conditions, netlist, bench), run_folder))
            plan.append((bench, corner.name, run_folder))
    # Read back a run whose deck, netlist and conditions are unchanged from an earlier sizing run
    inputs = Path(netlist).read_text() + Path(conditions).read_text()
    logs, todo = [None] * len(jobs), []
    for index, (text, run_folder) in enumerate(jobs):
        stamp = hashlib.sha256((text + inputs).encode()).hexdigest()
        stamp_file, log_file = run_folder / "inputs.sha256", run_folder / "run.out"
        if stamp_file.is_file() and log_file.is_file() and stamp_file.read_text() == stamp:
            logs[index] = check_log(log_file.read_text(), run_folder)
        else:
            stamp_file.unlink(missing_ok=True)
            todo.append((index, stamp))
    print(f"sizing: {len(todo)} bench runs in {folder}, {len(jobs) - len(todo)} read back", flush=True)
    for (index, stamp), log in zip(todo, run_all(kit, [jobs[index] for index, _ in todo])):
        logs[index] = log
        (jobs[index][1] / "inputs.sha256").write_text(stamp)
    figures = {}
    for (bench, corner, run_folder), log in zip(plan, logs):
        try:
            values = READERS[bench](run_folder)
        except PostError as error:
            raise StudyError(f"{bench} bench at {corner} in {run_folder}: {error}") from None

        # Add what the deck itself printed, as signoff reads it
        values.update(printed_figures(log))
        figures.setdefault(bench, {})[corner] = values
    return figures


def check_log(log, folder):
    """Refuse a stored log that ngspice's own runner would have refused."""
    from .ngspice import FAILED

    found = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if found:
        raise StudyError(f"ngspice failed in {folder}: {found[0]}")
    return log


def finite_number(value):
    """True for an int or float that is finite; a bool is no number here."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def printed_figures(log):
    """Every 'name = number' line that a deck echoed; a name printed twice is refused."""
    found = {}
    for name, value in re.findall(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        if name in found:
            raise StudyError(f"the deck printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"the deck printed {name} = {value}, which is not a number") from None
    return found


def mirror_row(codes, limit=None):
    """The I2 mirror check's row: the worst error over every code against the tail limit, with its margin.

    codes maps each code to (error in percent, corner, voltage), as cascode.check_codes gives them.
    """
    from .cascode import ERROR_TARGET, codes_within

    bound = ERROR_TARGET if limit is None else limit
    error, code, _ = codes_within(codes, bound)
    corner = codes[code][1]
    return {"value": error, "corner": f"{corner}, code {code}", "margin": (bound - abs(error)) / bound,
            "sense": "abs", "bound": bound}


def judge(figures, kit_name):
    """Every bench target's worst corner, its value and margin, and the least margin over all of them.

    A margin is relative to the bound, negative when missed; an 'abs' target bounds the magnitude.
    """
    rows = {}
    targets = dict(BENCH_TARGETS, gm_bw_ghz=("min", BAND_TARGETS[kit_name]))
    sources = {"gm0_ms": "dc", "expansion_p40": "dc", "expansion_m40": "dc", "supply_ma": "dc",
               "tail13_error_pct": "dc", "tail2_error_pct": "dc", "imd3_tuning_db": "twotone", "gm_bw_ghz": "ac"}
    for name, (sense, bound) in targets.items():
        by_corner = figures[sources[name]]
        worst = None
        for corner, values in by_corner.items():
            if name not in values:
                raise StudyError(f"the {sources[name]} bench printed no {name} at {corner}")
            value = values[name]

            # Refuse a figure that is not a finite number, because a later nan would never be taken for the worst
            if not finite_number(value):
                raise StudyError(f"the {sources[name]} bench gave {name} = {value!r} at {corner}, not a finite number")
            if sense == "min":
                margin = (value - bound) / abs(bound)
            elif sense == "max":
                margin = (bound - value) / abs(bound)
            else:
                margin = (bound - abs(value)) / abs(bound)
            if worst is None or margin < worst[2]:
                worst = (value, corner, margin)
        rows[name] = {"value": worst[0], "corner": worst[1], "margin": worst[2], "sense": sense, "bound": bound}
    least = min(row["margin"] for row in rows.values())
    return rows, least
