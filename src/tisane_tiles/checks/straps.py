# Strap current density check

from . import CheckError

# Fields that every strap entry of a placement record holds
FIELDS = ("net", "layer", "width_um", "current_ma", "limit_ma_per_um")


def number(entry, key, index):
    """One positive number of a strap entry, or refuse the record."""
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        if key == "current_ma" and value == 0:
            return 0.0
        raise CheckError(f"strap {index} gives {key} = {value!r}, not a positive number")
    return float(value)


def check_straps(record):
    """Judge every strap of a placement record against its derated limit; return the worst load and its strap.

    A strap's load is its current over its width and its limit, so a load above 1 fails.
    """
    straps = record.get("straps") if isinstance(record, dict) else None
    if not isinstance(straps, list) or not straps:
        raise CheckError("the placement record holds no straps")
    note = record.get("current_limits")
    if not isinstance(note, dict) or "derated_to_c" not in note:
        raise CheckError("the placement record does not say to which temperature its limits are derated")

    # Find the most loaded strap, and every one over its limit
    worst, over = None, []
    for index, entry in enumerate(straps, start=1):
        if not isinstance(entry, dict) or any(key not in entry for key in FIELDS):
            raise CheckError(f"strap {index} lacks one of {', '.join(FIELDS)}")
        load = number(entry, "current_ma", index) / number(entry, "width_um", index) / number(
            entry, "limit_ma_per_um", index)
        if worst is None or load > worst[0]:
            worst = (load, index, entry)
        if load > 1.0:
            over.append(f"strap {index} ({entry['net']} on {entry['layer']}) at {load:.3f} of its limit")
    return worst, over
