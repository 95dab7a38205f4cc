# Kit adapter basics

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class KitError(ValueError):
    """A kit that is not on this machine, or a generator that failed."""


class SizeError(ValueError):
    """A device size that the kit cannot draw."""


@dataclass
class UnitDevice:
    """One drawn unit device, as read back from the generator's GDS."""

    kit: str
    device: str
    model: str
    w: float
    l: float
    nf: int
    cell_name: str
    gds: Path
    bbox: db.DBox
    diff: db.DBox
    pins: dict = field(default_factory=dict)
    boxes: dict = field(default_factory=dict)

    def load_into(self, layout):
        """Copy the unit cell into layout once and return that cell."""
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        source = db.Layout()
        source.read(str(self.gds))
        target = layout.create_cell(self.cell_name)
        target.copy_tree(source.cell(self.cell_name))
        return target


def check_size(w, l, nf, l_min, w_min, grid):
    """Refuse a size before anything is drawn or written."""
    # Reject a finger count that is not a whole number
    if isinstance(nf, bool) or not isinstance(nf, (int, float)) or int(nf) != nf or nf < 1:
        raise SizeError(f"finger count nf={nf!r} is not a whole number of at least 1")

    # Reject widths and lengths that no device can have
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeError(f"{name}={value!r} is not a number")
        if not value > 0:
            raise SizeError(f"{name}={value} um must be positive")
    if l < l_min - 1e-9:
        raise SizeError(f"l={l} um is under the kit's minimum of {l_min} um")
    if w < w_min - 1e-9:
        raise SizeError(f"w={w} um is under the kit's minimum of {w_min} um")

    # Reject sizes off the manufacturing grid
    for name, value in (("w", w), ("l", l)):
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise SizeError(f"{name}={value} um is not on the {grid} um grid")
    return int(nf)


def size_tag(value):
    """Spell a size in um for a cell name, as 5p00 for 5 um."""
    return f"{value:.3f}".rstrip("0").replace(".", "p").rstrip("p") or "0"
