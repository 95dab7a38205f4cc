# LVS with the kit's KLayout deck

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .kits import KitError, get_kit
from .primitives import library, pick


class LvsError(Exception):
    """A cell that the deck could not judge; it counts as a failure, never as a pass."""


def cdl(netlist, elements):
    """Turn a subcircuit's kit-device calls into the element lines that the kit's deck reads.

    Every X line must call one of the kit's devices in elements, which maps each model to its SPICE
    element letter; any other call is refused, since the deck would read it as an empty subcircuit.
    """
    lines = []
    for number, line in enumerate(netlist.splitlines(), start=1):
        words = line.split()
        if not words or not words[0][:1].upper() == "X":
            lines.append(line)
            continue

        # Find the model as the first word that names a kit device, after at least two nets
        model = next((word for word in words[3:] if word in elements), None)
        if model is None:
            raise LvsError(f"line {number} calls no kit device that the deck reads: {line.strip()}")
        lines.append(elements[model] + line.lstrip()[1:])
    return "\n".join(lines) + "\n"


def verdict(lvsdb, log_text, cell_name):
    """Read the deck's cross-reference of one cell; return the detail of a match or raise LvsError."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise LvsError(f"the deck wrote no {lvsdb.name}")
    result = db.LayoutVsSchematic()
    try:
        result.read(str(lvsdb))
    except RuntimeError as error:
        raise LvsError(f"{lvsdb.name} cannot be read: {str(error).splitlines()[0]}") from None
    xref = result.xref()
    if xref is None:
        raise LvsError(f"{lvsdb.name} holds no cross-reference")

    return judge_xref(xref, log_text, cell_name)


def judge_xref(xref, log_text, cell_name):
    """Judge the top cell's pair of circuits in a cross-reference; return plain text only."""
    pairs = [pair for pair in xref.each_circuit_pair()
             if pair.first() is not None and pair.first().name == cell_name]
    if len(pairs) != 1:
        raise LvsError(f"the cross-reference holds {len(pairs)} layout circuits named {cell_name}, not one")
    pair = pairs[0]
    if pair.second() is None:
        raise LvsError(f"the schematic has no circuit {cell_name}")

    # Count what did not match, so a failure says where to look; Circuit.each_net on a read database corrupts
    # KLayout 0.30.8's heap, so the pairs are counted instead
    match, warning = db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning
    net_pairs = [net.status() for net in xref.each_net_pair(pair)]
    device_pairs = [device.status() for device in xref.each_device_pair(pair)]
    pin_pairs = [pin.status() for pin in xref.each_pin_pair(pair)]
    pins, nets, devices = (sum(1 for status in statuses if status not in (match, warning))
                           for statuses in (pin_pairs, net_pairs, device_pairs))
    matched = pair.status() in (match, warning)
    counts = (len(device_pairs), len(net_pairs))
    if not matched or nets or devices or pins:
        raise LvsError(f"netlists differ: {nets} nets, {devices} devices and {pins} pins unmatched")

    # Refuse a match with warning as well. KLayout gives it to symmetric nets that it paired by an arbitrary
    # choice, so the deck could not tell the two nets apart and a layout with them swapped would pass too.
    pins, nets, devices = (statuses.count(warning) for statuses in (pin_pairs, net_pairs, device_pairs))
    if pair.status() == warning or nets or devices or pins:
        raise LvsError(f"netlists match only ambiguously: {nets} nets, {devices} devices and {pins} pins "
                       f"matched with a warning")
    if "Netlists don't match" in log_text or "Congratulations! Netlists match." not in log_text:
        raise LvsError("the cross-reference matches but the deck's log does not say that the netlists match")
    return f"{counts[0]} device{'s' if counts[0] != 1 else ''} and {counts[1]} nets matched"


def run_deck(kit, cell, build_dir):
    """Write the cell's CDL and run the kit's deck on its GDS; return the run folder, or the reason it failed.

    This part runs in a worker thread and so touches no klayout.db object, which is not safe across threads.
    """
    build = Path(build_dir).resolve()
    gds = build / kit.name / "gds" / f"{cell.name}.gds"
    work = build / kit.name / "klayout_lvs" / cell.name
    try:
        if not gds.is_file():
            raise LvsError(f"no GDS at {gds}")
        work.mkdir(parents=True, exist_ok=True)
        for old in work.iterdir():
            if old.is_file():
                old.unlink()
        netlist = work / f"{cell.name}.cdl"
        netlist.write_text(cdl(cell.netlist(), kit.cdl_elements))

        # Run the deck in deep mode, as the kit's guide asks for a cell with many units
        command = [sys.executable, str(kit.lvs_deck), f"--layout={gds}", f"--netlist={netlist}",
                   f"--topcell={cell.name}", f"--run_dir={work}", "--run_mode=deep"]
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (work / "run_lvs.out").write_text(result.stdout + result.stderr)
        return work, result.returncode, (result.stdout + result.stderr).strip().splitlines()[-3:]
    except (LvsError, OSError) as error:
        return None, None, str(error)


def judge(cell, run):
    """Turn one finished run into its report line and verdict."""
    work, returncode, said = run
    try:
        if work is None:
            raise LvsError(said)
        log = work / f"{cell.name}.log"
        log_text = log.read_text(errors="replace") if log.is_file() else ""
        if returncode != 0 and not log_text:
            raise LvsError(f"the deck exited with {returncode}: {' / '.join(said)}")
        detail = verdict(work / f"{cell.name}.lvsdb", log_text, cell.name)
        if returncode != 0:
            raise LvsError(f"the deck exited with {returncode} after a match")
        return True, f"klayout-lvs: {cell.name} PASS ({detail})"
    except (LvsError, OSError) as error:
        return False, f"klayout-lvs: {cell.name} FAIL ({error})"

    # Turn a crash into a failure line too, so that it never reads as a pass
    except Exception as error:
        return False, f"klayout-lvs: {cell.name} FAIL (run crashed: {type(error).__name__}: {error})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="klayout-lvs",
                                     description="Run the kit's KLayout LVS deck on every built primitive.")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1, help="cells run at once, each in its own folder")
    parser.add_argument("--cells", nargs="+", metavar="NAME", help="run only these cells of the library")
    args = parser.parse_args(argv)

    # Load the kit and its deck, and pick the cells
    try:
        kit = get_kit(args.kit, args.build)
        if getattr(kit, "lvs_deck", None) is None:
            raise KitError(f"kit {args.kit!r} has no KLayout LVS deck in this library; its LVS is signoff's")
        if not Path(kit.lvs_deck).is_file():
            raise KitError(f"the kit's LVS deck {kit.lvs_deck} is missing")
        cells = pick(library(kit), args.cells, args.kit)
    except (KitError, ValueError) as error:
        print(f"klayout-lvs: {error}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print(f"klayout-lvs: --jobs {args.jobs} is under 1", file=sys.stderr)
        return 2

    # Run the deck on every cell in worker threads, and judge each run in this thread, in the cells' order
    print(f"klayout-lvs: {args.kit} {len(cells)} cells with {kit.lvs_deck}, {args.jobs} at once", flush=True)
    passed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = pool.map(lambda cell: run_deck(kit, cell, args.build), cells)
        for cell, run in zip(cells, runs):
            ok, line = judge(cell, run)
            print(line, flush=True)
            passed += ok
    failed = passed != len(cells) or not cells
    print(f"klayout-lvs: {args.kit} {len(cells)} cells, {passed} passed, {len(cells) - passed} failed: "
          f"{'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
