# Primitive base class

import math
import tomllib
from pathlib import Path

# Folder of the core's parameter files
DESIGNS = Path(__file__).resolve().parents[3] / "design"


def design_numbers(path, table, keys):
    """Read numbers from one table of a core parameter file, refusing a missing table, key or number."""
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"parameter file {path} cannot be read: {error}") from None
    found = values.get(table)
    if not isinstance(found, dict):
        raise ValueError(f"parameter file {path} has no [{table}] table")

    # Refuse a missing key, and one that is not a number
    numbers = []
    for key in keys:
        if key not in found:
            raise ValueError(f"parameter file {path} has no {table}.{key}")
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter file {path} gives {table}.{key} = {value!r}, not a number")
        numbers.append(float(value))
    return tuple(numbers)


class Primitive:
    """A cell that draws its layout and, apart from it, writes its subcircuit."""

    name = ""

    # Layout checks that apply to the cell, and why any does not
    layout_checks = ("centroid", "guard_ring")
    layout_checks_reason = ""

    # Sets of unit kinds, by their names in the placement record, whose centroids must agree
    matched_sets = ()

    def layout(self):
        raise NotImplementedError

    def netlist(self):
        raise NotImplementedError

    def schematic(self):
        """The cell's schematic kind, instance counts, parameters, device and single instances."""
        raise NotImplementedError(f"primitive {self.name} has no schematic kind")

    def build(self, out_dir):
        """Write the GDS, the placement record and the SPICE subcircuit."""
        out_dir = Path(out_dir)
        self.layout().write(out_dir / "gds" / f"{self.name}.gds", out_dir / "place" / f"{self.name}.json")
        spice = out_dir / "spice" / f"{self.name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(self.netlist())
        return self.name
