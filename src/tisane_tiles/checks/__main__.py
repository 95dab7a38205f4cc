# Layout checks of a built library

import argparse
import sys

from ..core import core_cells
from ..kits import KitError, get_kit
from ..primitives import library, pick
from . import check_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check-layout",
                                     description="Run the centroid and guard ring checks on built GDS: the "
                                                 "primitives and, where it is drawn, the core.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", nargs="+", metavar="NAME", help="check only these cells of the library")
    args = parser.parse_args(argv)

    # Load the kit and pick the cells
    try:
        kit = get_kit(args.kit, args.build)
        cells = pick(library(kit) + core_cells(kit), args.cells, args.kit)
    except (KitError, ValueError) as error:
        print(f"check-layout: {error}", file=sys.stderr)
        return 2

    # Check every cell and print one line for each check
    counts = {"PASS": 0, "FAIL": 0, "N/A": 0}
    for cell in cells:
        for outcome in check_cell(kit, cell, args.build):
            print(outcome.line(), flush=True)
            counts[outcome.status] += 1

    # Fail a run in which no check passed, since nothing was shown to hold
    failed = counts["FAIL"] > 0 or counts["PASS"] == 0
    print(f"check-layout: {args.kit} {len(cells)} cells, {counts['PASS']} passed, {counts['FAIL']} failed, "
          f"{counts['N/A']} not applicable: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
