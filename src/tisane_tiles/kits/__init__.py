# Kit adapters

from .base import KitError, SizeError, UnitDevice

# Adapters by kit name
ADAPTERS = {"sky130": "tisane_tiles.kits.sky130:Sky130", "sg13g2": "tisane_tiles.kits.sg13g2:Sg13g2"}


def get_kit(name, build_dir="build"):
    """Return the adapter of a kit that is on this machine, or refuse."""
    if name not in ADAPTERS:
        raise KitError(f"kit {name!r} is not on this machine; the library knows {sorted(ADAPTERS)}")
    module_name, class_name = ADAPTERS[name].split(":")
    module = __import__(module_name, fromlist=[class_name])
    return getattr(module, class_name)(build_dir=build_dir)


__all__ = ["KitError", "SizeError", "UnitDevice", "get_kit"]
