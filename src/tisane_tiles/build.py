# Build the layouts and netlists of a kit

import argparse
import sys
from pathlib import Path

from .kits import KitError, get_kit
from .primitives import library
from .primitives.schematics import build_schematics, primitive_kits
from .schematic import SchematicError, build_core


def build_primitives(kit_name, build_dir="build"):
    """Draw every primitive of the library and write its GDS, netlist and placement."""
    kit = get_kit(kit_name, build_dir)
    out_dir = Path(build_dir) / kit_name
    names = []
    for cell in library(kit):
        print(f"build: {kit_name} {cell.name}", flush=True)
        names.append(cell.build(out_dir))
    return names


def build_triplet(kit_name, build_dir="build"):
    """Draw the triplet core of a kit from its parameter file and write its GDS and placement record."""
    from .core import core_cells

    kit = get_kit(kit_name, build_dir)
    cells = core_cells(kit)
    if not cells:
        raise ValueError(f"the {kit_name} core is not laid out yet; only its schematic is signed off")
    core = cells[0]
    print(f"build: {kit_name} {core.name} from {core.design}", flush=True)
    return core.build(Path(build_dir) / kit_name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tisane-tiles")
    parser.add_argument("target", choices=["primitives", "netlists", "core"])
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        if args.target == "netlists":
            build_core(args.kit, args.build)
            if args.kit in primitive_kits():
                build_schematics(args.kit, args.build)
            return 0
        if args.target == "core":
            build_triplet(args.kit, args.build)
            return 0
        names = build_primitives(args.kit, args.build)
    except (KitError, SchematicError, ValueError) as error:
        print(f"tisane-tiles: {error}", file=sys.stderr)
        return 2
    print(f"build: {len(names)} cells in {args.build}/{args.kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
