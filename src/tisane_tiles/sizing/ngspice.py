# ngspice runs of the sizing study

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kitdata import StudyError

# Lines of a log that make a run worthless
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|"
                    r"is not a valid .* line|could not find a valid modelname|unknown subckt", re.M)


def run(kit, deck, folder):
    """Run one deck in its own folder with one thread; return the log, or raise on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")
    (folder / "run.sp").write_text(deck)

    # Run in batch from the run folder, so wrdata files land there
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / "run.out").write_text(log)
    found = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise StudyError(f"ngspice failed in {folder}: {reason}")
    return log


def run_all(kit, jobs, workers=None):
    """Run (deck, folder) pairs on a pool of workers, one ngspice process each."""
    workers = workers or int(os.environ.get("SIZING_JOBS", os.cpu_count() or 2))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: run(kit, *job), jobs))


def printed(log, name):
    """Read one 'name = value' figure that a deck echoed."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise StudyError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise StudyError(f"ngspice printed {name} = {match.group(1)!r}, not a number") from None
