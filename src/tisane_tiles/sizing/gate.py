# Gate RC of a pair finger

import math
import tomllib
from dataclasses import dataclass

from .kitdata import StudyError
from .ngspice import printed, run_all

# The kits' gate poly as a resistor: SKY130's n+ poly is the gate's own poly, SG13G2's rsil is salicided GatPoly
GATE_POLY = {
    "sky130": lambda name, a, b, w, l: f"X{name} {a} {b} sky130_fd_pr__res_generic_po w={w:g} l={l:g}",
    "sg13g2": lambda name, a, b, w, l: f"X{name} {a} {b} 0 rsil w={w:g}u l={l:g}u b=0",
}

# A gate contacted at one end acts as a third of its poly resistance in series with its whole capacitance
ONE_END = 3.0

# The pole must stay this many times above the gm band row
POLE_OVER_BAND = 10.0

# Strips of gate poly whose resistance difference gives the sheet resistance, clear of end and width terms
STRIP_W_UM = 10.0
STRIP_L_UM = (100.0, 200.0)


@dataclass
class GateCorner:
    """Sheet resistance and gate capacitance per width of one corner, and the finger they allow."""

    corner: str
    sheet_ohm: float
    cgg_f_per_um: float
    max_w_um: float


def band_row_hz(kit):
    """The gm band row's bound of the locked specification, in Hz."""
    try:
        table = tomllib.loads(kit.limits_file.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"the band row of {kit.name} cannot be read from {kit.limits_file}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == "gm_bandwidth"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise StudyError(f"{kit.limits_file} has no single gm_bandwidth row with a minimum")
    return float(rows[0]["min"]) * 1e9


def pole_hz(sheet_ohm, cgg_f_per_um, w_um, l_um, ends=ONE_END):
    """Gate pole of one finger: its poly resistance over `ends`, times its whole gate capacitance."""
    if min(sheet_ohm, cgg_f_per_um, w_um, l_um, ends) <= 0:
        raise StudyError("a gate pole needs a positive sheet resistance, capacitance, width, length and end factor")
    resistance = sheet_ohm * w_um / l_um / ends
    return 1.0 / (2 * math.pi * resistance * cgg_f_per_um * w_um)


def widest_finger(sheet_ohm, cgg_f_per_um, l_um, pole_min_hz, ends=ONE_END):
    """The widest finger in um whose gate pole is at pole_min_hz, since the pole falls as the width squared."""
    if pole_min_hz <= 0:
        raise StudyError("a gate pole bound must be positive")
    return math.sqrt(pole_hz(sheet_ohm, cgg_f_per_um, 1.0, l_um, ends) / pole_min_hz)


def sheet_deck(kit, corner):
    lines = [f"* Gate poly of {kit.name}, {corner.name}", *kit.corner_models(corner), f".temp {corner.temp}"]
    for index, length in enumerate(STRIP_L_UM):
        lines += [f"v{index} a{index} 0 dc 0.1", GATE_POLY[kit.name](f"r{index}", f"a{index}", "0", STRIP_W_UM, length)]
    lines += [".control", "op"]
    lines += [f"echo \"r{index} = $&@v{index}[i]\"" for index in range(len(STRIP_L_UM))]
    return "\n".join(lines + [".endc", ".end", ""])


def cap_deck(kit, corner, w_um, l_um, vcm, density_a_per_um):
    """One finger on its gate at 1 MHz, its source fed the pair's current density and held by a large capacitor."""
    return "\n".join([
        f"* Gate capacitance of a {w_um:g} um finger of {kit.device}, {corner.name}",
        *kit.corner_models(corner), f".temp {corner.temp}",
        f"vg g 0 dc {vcm} ac 1", f"vd d 0 dc {corner.vdd - kit.out_drop}",
        f"is s 0 dc {density_a_per_um * w_um:.6g}", "cs s 0 1",
        kit.instance("m", "d", "g", "s", "0", w_um, l_um),
        ".control", "ac lin 1 1e6 1e6", "let cgg = imag(i(vg)) / (2 * pi * 1e6)", "echo \"cgg = $&cgg\"",
        ".endc", ".end", ""])


def corners(kit, folder, l_um, vcm, density_a_per_um, w_um=5.0):
    """Sheet resistance, gate capacitance per um and the widest finger at every corner of the specification."""
    row = band_row_hz(kit)
    jobs = []
    for corner in kit.corners():
        jobs.append((sheet_deck(kit, corner), folder / f"sheet_{corner.name}"))
        jobs.append((cap_deck(kit, corner, w_um, l_um, vcm, density_a_per_um), folder / f"cgg_{corner.name}"))
    logs = run_all(kit, jobs)
    found = []
    for index, corner in enumerate(kit.corners()):
        sheet_log, cap_log = logs[2 * index], logs[2 * index + 1]
        currents = [abs(printed(sheet_log, f"r{k}")) for k in range(len(STRIP_L_UM))]
        if min(currents) <= 0:
            raise StudyError(f"gate poly of {kit.name} carried no current at {corner.name}")
        resistances = [0.1 / current for current in currents]
        sheet = (resistances[1] - resistances[0]) / (STRIP_L_UM[1] - STRIP_L_UM[0]) * STRIP_W_UM
        cgg = abs(printed(cap_log, "cgg")) / w_um
        if sheet <= 0 or cgg <= 0:
            raise StudyError(f"{kit.name} at {corner.name} gave a sheet of {sheet} ohm and {cgg} F/um of gate")
        found.append(GateCorner(corner.name, sheet, cgg, widest_finger(sheet, cgg, l_um, POLE_OVER_BAND * row)))
    return found


def check_finger(w_um, found):
    """Refuse a finger wider than the narrowest corner allows; return that corner."""
    if not found:
        raise StudyError("no corner's gate figures to judge a finger against")
    worst = min(found, key=lambda corner: corner.max_w_um)
    if w_um > worst.max_w_um:
        raise StudyError(f"a {w_um:g} um finger puts the gate pole below its bound at {worst.corner}, "
                         f"which allows {worst.max_w_um:.2f} um")
    return worst
