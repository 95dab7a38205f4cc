# Strap current density check

from . import CheckError

# Fields that every strap and every via entry of a placement record holds
FIELDS = ("net", "layer", "width_um", "current_ma", "limit_ma_per_um")
VIA_FIELDS = ("net", "layer", "cuts", "current_ma", "limit_ma_per_cut")


def number(entry, key, where):
    """One positive number of an entry, or refuse the record; a current may be zero."""
    value = entry.get(key)
    if key == "current_ma" and value == 0 and not isinstance(value, bool):
        return 0.0
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CheckError(f"{where} gives {key} = {value!r}, not a positive number")
    return float(value)


def check_straps(record):
    """Judge every strap and via of a placement record against its derated limit; return the worst load, the
    entry's index and the entry, and what is over its limit.

    A strap's load is its current over its width and its limit, a via's its current over its cuts and its limit
    per cut, so a load above 1 fails.
    """
    straps = record.get("straps") if isinstance(record, dict) else None
    if not isinstance(straps, list) or not straps:
        raise CheckError("the placement record holds no straps")
    note = record.get("current_limits")
    if not isinstance(note, dict) or "derated_to_c" not in note:
        raise CheckError("the placement record does not say to which temperature its limits are derated")

    # Find the most loaded strap or via, and every one over its limit
    entries = [("strap", index, entry, FIELDS, "width_um", "limit_ma_per_um")
               for index, entry in enumerate(straps, start=1)]
    vias = record.get("vias", [])
    if not isinstance(vias, list):
        raise CheckError("the placement record's vias are not a list")
    entries += [("via", index, entry, VIA_FIELDS, "cuts", "limit_ma_per_cut") for index, entry in enumerate(vias, 1)]
    worst, over = None, []
    for kind, index, entry, fields, size, limit in entries:
        if not isinstance(entry, dict) or any(key not in entry for key in fields):
            raise CheckError(f"{kind} {index} lacks one of {', '.join(fields)}")
        load = (number(entry, "current_ma", f"{kind} {index}") / number(entry, size, f"{kind} {index}")
                / number(entry, limit, f"{kind} {index}"))
        if worst is None or load > worst[0]:
            worst = (load, index, entry)
        if load > 1.0:
            over.append(f"{kind} {index} ({entry['net']} on {entry['layer']}) at {load:.3f} of its limit")
    return worst, over
