# MIM capacitor primitive

from ..layout.canvas import Canvas
from .base import DESIGNS, Primitive, design_numbers

# Plate width and length in um of the library sizes, beside "cx", which takes the core's from its parameter file
SIZES = {"small": (5.0, 5.0), "medium": (12.0, 8.0), "large": (20.0, 20.0)}


def core_plate(path):
    """Width and length in um of the core's Cx, from the [cx] table of a parameter file."""
    return design_numbers(path, "cx", ("w_um", "l_um"))


class MimCap(Primitive):
    """One MIM plate of the kit's own generator, with both plates labelled on the metals the kit brings them
    out on.

    TOP is the top plate, the model's first terminal, and BOT the bottom plate, its second.
    """

    ports = ("TOP", "BOT")
    layout_checks = ()
    layout_checks_reason = ("no MOS device, so nothing to match for the centroid check, and no guard ring "
                            "is asked around a MIM plate on either kit")

    def __init__(self, kit, size, design=None):
        if not getattr(kit, "mim_model", None):
            raise ValueError(f"kit {kit.name!r} has no MIM device in this library")
        if size == "cx":
            self.w, self.l = core_plate(design or DESIGNS / f"triplet_{kit.name}.toml")
        elif size in SIZES:
            self.w, self.l = SIZES[size]
        else:
            raise ValueError(f"MIM size {size!r} is not one of {sorted([*SIZES, 'cx'])}")
        self.kit = kit
        self.size = size
        self.model = kit.mim_model
        self.name = f"mim_{size}"

    def layout(self):
        canvas = Canvas(self.kit, self.name)
        unit = self.kit.mim_cap(self.w, self.l)

        # Put the cell's lower left corner on the origin
        spot = canvas.place(unit, -unit.bbox.left, -unit.bbox.bottom, "C1", {"c0": "TOP", "c1": "BOT"})

        # Label the top plate and the bottom plate's strip on their metals
        canvas.label("TOP", self.kit.mim_metals["top"], spot["pins"]["top"][0])
        canvas.label("BOT", self.kit.mim_metals["bot"], spot["pins"]["bot"][0])
        return canvas

    def schematic(self):
        """The capacitor's schematic kind, with its one plate."""
        return {"kind": "mim", "counts": {"C": 1}, "params": {"w": self.w, "l": self.l}, "device": self.model}

    def netlist(self):
        """Write the subcircuit from the parameters alone: one plate, top plate first."""
        return (f"* MIM capacitor {self.name}, written by tisane_tiles from its parameters\n"
                f".subckt {self.name} {' '.join(self.ports)}\n"
                f"XC1 TOP BOT {self.model} {self.kit.mim_params(self.w, self.l)}\n"
                ".ends\n")
