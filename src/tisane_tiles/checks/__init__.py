# Layout checks of built cells

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Project checks, in the order they run on a cell
CHECK_NAMES = ("centroid", "guard_ring")


class CheckError(Exception):
    """A layout that cannot be checked; it counts as a failure, never as a pass."""


@dataclass
class Outcome:
    """One line of the check report: a check on one cell and its verdict."""

    check: str
    cell: str
    status: str
    detail: str

    @property
    def failed(self):
        return self.status == "FAIL"

    def line(self):
        return f"check-layout: {self.check} {self.cell} {self.status} ({self.detail})"


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else "no message"


class CellLayout:
    """One cell of a GDS, flattened, with its shapes looked up by library layer name."""

    def __init__(self, kit, gds, cell_name):
        self.kit = kit
        self.gds = Path(gds)
        self.name = cell_name

        # Read the file and find the cell
        if not self.gds.is_file():
            raise CheckError(f"no GDS at {self.gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.gds))
        except RuntimeError as error:
            reason = first_line(error).removesuffix(" in Layout.read")
            raise CheckError(f"{self.gds} is not a readable GDS: {reason}") from None
        if not self.layout.has_cell(cell_name):
            raise CheckError(f"{self.gds} holds no cell {cell_name}")
        self.top = self.layout.cell(cell_name)

        # Flatten so that every unit finger and every net sits in the top cell
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu
        self.grid = self.grid_steps()

    def grid_steps(self):
        """Return the kit's manufacturing grid in database units, as a whole number."""
        try:
            grid = float(self.kit.rules["grid"])
        except (AttributeError, KeyError, TypeError, ValueError):
            raise CheckError(f"kit {self.kit_name()} gives no manufacturing grid") from None
        steps = round(grid / self.dbu)
        if steps < 1 or abs(steps - grid / self.dbu) > 1e-6:
            raise CheckError(f"grid {grid} um is not a whole number of {self.dbu} um database units")
        return steps

    def kit_name(self):
        return getattr(self.kit, "name", "?")

    def layer_index(self, name):
        """Return the layout's layer index of a library layer, adding it empty if the GDS lacks it."""
        try:
            layer, datatype = self.kit.layers[name]
        except (AttributeError, KeyError, TypeError, ValueError):
            raise CheckError(f"kit {self.kit_name()} has no {name} layer in its layer map") from None
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            index = self.layout.layer(layer, datatype)
        return index

    def region(self, name):
        """Return the merged shapes of one library layer."""
        return db.Region(self.top.begin_shapes_rec(self.layer_index(name))).merged()

    def um(self, value):
        return value * self.dbu


def run_check(check, kit, gds, cell_name, **options):
    """Run one check on one cell; a layout that cannot be read or checked fails."""
    # Turn a crash into a failure line too, so that it never reads as a pass
    try:
        return CHECKS[check](kit, gds, cell_name, **options)
    except CheckError as error:
        return Outcome(check, cell_name, "FAIL", str(error))
    except Exception as error:
        return Outcome(check, cell_name, "FAIL", f"check crashed: {type(error).__name__}: {first_line(error)}")


def check_cell(kit, cell, build_dir):
    """Run every check that a library cell asks for on its built GDS."""
    name = getattr(cell, "name", type(cell).__name__)

    # Refuse a cell that does not say which checks apply to it
    try:
        checks = getattr(cell, "layout_checks")
    except AttributeError:
        return [Outcome("layout_checks", name, "FAIL", f"{type(cell).__name__} declares no layout_checks")]
    if not isinstance(checks, (tuple, list)) or not all(isinstance(check, str) for check in checks):
        return [Outcome("layout_checks", name, "FAIL", f"layout_checks {checks!r} is not a tuple of names")]
    unknown = [check for check in checks if check not in CHECK_NAMES]
    if unknown:
        return [Outcome("layout_checks", name, "FAIL",
                        f"unknown checks {', '.join(unknown)}; the checks are {', '.join(CHECK_NAMES)}")]
    reason = str(getattr(cell, "layout_checks_reason", "") or "").strip()
    left_out = [check for check in CHECK_NAMES if check not in checks]
    if left_out and not reason:
        return [Outcome("layout_checks", name, "FAIL",
                        f"{type(cell).__name__} leaves out {', '.join(left_out)} without a layout_checks_reason")]

    # Say once when nothing applies
    if not checks:
        return [Outcome("none", name, "N/A", reason)]

    # Hand the centroid check the cell's declared matched sets and its placement record
    gds = Path(build_dir) / kit.name / "gds" / f"{name}.gds"
    options = {"centroid": {"matched_sets": getattr(cell, "matched_sets", None),
                            "record_path": Path(build_dir) / kit.name / "place" / f"{name}.json"}}
    outcomes = []
    for check in CHECK_NAMES:
        if check in checks:
            outcomes.append(run_check(check, kit, gds, name, **options.get(check, {})))
        else:
            outcomes.append(Outcome(check, name, "N/A", reason))
    return outcomes


# Import the checks last, because they use the reader above
from .centroid import check_centroid
from .guard_ring import check_guard_ring

CHECKS = {"centroid": check_centroid, "guard_ring": check_guard_ring}

__all__ = ["CHECKS", "CHECK_NAMES", "CellLayout", "CheckError", "Outcome", "check_cell",
           "check_centroid", "check_guard_ring", "run_check"]
