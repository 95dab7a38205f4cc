# Schematic netlists from xschem

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .sizing import report
from .sizing import kitdata
from .sizing.kitdata import StudyError

# Devices of the core schematic: the parameter that gives each one's fingers, and its finger group
CORE_GROUPS = (
    ("M1A", "outer", "outer"), ("M1B", "wu", "outer"), ("M2A", "w2", "inner"), ("M2B", "w2", "inner"),
    ("M3A", "wu", "outer"), ("M3B", "outer", "outer"),
    ("MNA", "neutraliser", "neutraliser"), ("MNB", "neutraliser", "neutraliser"),
    ("MT1", "i1", "tail13"), ("MT2", "i2", "tail2"), ("MT3", "i3", "tail13"),
    ("MC1", "i1", "cascode13"), ("MC2", "i2", "cascode2"), ("MC3", "i3", "cascode13"),
    ("MR13", "diode13", "diode"), ("MD13", "diode13", "diode"), ("MR2", "diode2", "diode"), ("MD2", "diode2", "diode"),
)

# Dummies of the core, one instance a finger, and the [dummies] key that counts them
CORE_DUMMIES = (("MXO1", "outer"), ("MXO3", "outer"), ("MXI", "inner"), ("MXN", "neutraliser"),
                ("MXT13", "tail13"), ("MXT2", "tail2"))

# Parameter of the schematic that carries each finger group's size
GROUP_PARAMS = {"outer": "go", "inner": "gi", "neutraliser": "gn", "tail13": "g13", "tail2": "g2", "diode": "gd",
                "cascode13": "gc13", "cascode2": "gc2"}

# Finger counts that each finger group must split
GROUP_FINGERS = {
    "outer": [("pairs", "wu_fingers")], "inner": [("pairs", "w2_fingers")],
    "neutraliser": [("pairs", "neutraliser_fingers")],
    "tail13": [("tails", "i1_fingers"), ("tails", "i3_fingers")], "tail2": [("tails", "i2_fingers")],
    "diode": [("tails", "diode13_fingers"), ("tails", "diode2_fingers")],
    "cascode13": [("tails", "i1_fingers"), ("tails", "i3_fingers")], "cascode2": [("tails", "i2_fingers")],
}

# Finger counts of the parameter file
FINGER_COUNTS = {"pairs": ["ratio", "wu_fingers", "w2_fingers", "neutraliser_fingers"],
                 "tails": ["i1_fingers", "i3_fingers", "i2_fingers", "diode13_fingers", "diode2_fingers"]}

# Sizes of the parameter file, each a positive number, and the .param name of those the schematic draws
SIZES = {
    "pairs": {"l_um": "l", "finger_w_um": "wf"},
    "tails": {"l_um": "lt", "finger_w_um": "wt", "cascode13_w_um": "wc13", "cascode13_l_um": "lc13",
              "cascode2_w_um": "wc2", "cascode2_l_um": "lc2", "bias_w_um": "wb", "bias13_l_um": "lb13",
              "bias13_kohm": None},
    "cx": {"w_um": "wcx", "l_um": "lcx", "pf": None},
}

# Dummy fingers at the two ends of each row
DUMMY_KEYS = ("outer", "inner", "neutraliser", "tail13", "tail2")

# Seconds that one xschem netlist run may take before it counts as failed
XSCHEM_TIMEOUT = 120


class SchematicError(RuntimeError):
    """A schematic, parameter file or netlist that cannot serve."""


@dataclass(frozen=True)
class SchematicKit:
    name: str
    rcfile: str
    device: str
    length_unit: str
    resistor: str
    capacitor: str

    def singles(self):
        """The core's resistor and capacitors, one instance each, and the subcircuit that each calls."""
        return {"RB13": self.resistor, "CX1": self.capacitor, "CX3": self.capacitor}


KITS = {
    "sky130": SchematicKit("sky130", "sky130A/libs.tech/xschem/xschemrc", "sky130_fd_pr__nfet_01v8", "",
                           "sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__cap_mim_m3_1"),
    "sg13g2": SchematicKit("sg13g2", "ihp-sg13g2/libs.tech/xschem/xschemrc", "sg13_lv_nmos", "u",
                           "rppd", "cap_cmim"),
}


def schematic_kit(name):
    """Return a kit of this machine, or refuse a name it does not know."""
    if name not in KITS:
        raise SchematicError(f"kit {name!r} is not on this machine; the schematics know {sorted(KITS)}")
    return KITS[name]


def read_design(path):
    """Load a parameter file and check the sizes that the schematic needs beyond the study's."""
    path = Path(path)
    try:
        values = report.read_design(path)
    except StudyError as error:
        raise SchematicError(str(error)) from None
    for key in ("kit", "input_cm_v", "output_below_vdd_v"):
        if key not in values:
            raise SchematicError(f"parameter file {path} has no {key}")

    # Look for every key of the schematic, the row length on SG13G2 too
    extra = {"currents": ["i3_ma"], "tails": ["i3_fingers", "ib13_ua", *SIZES["tails"]], "cx": list(SIZES["cx"]),
             "groups": list(GROUP_PARAMS), "dummies": list(DUMMY_KEYS)}
    if values["kit"] == "sg13g2":
        extra["groups"].append("row")
    for table, keys in extra.items():
        found = values.get(table)
        for key in keys:
            if not isinstance(found, dict) or key not in found:
                raise SchematicError(f"parameter file {path} has no {table}.{key}")
    check_sizes(values, path)

    i2 = values["currents"]["i2_ma"]
    if len(i2) != 8:
        raise SchematicError(f"parameter file {path} gives {len(i2)} I2 codes, not 8")

    # Check the laser trim, where make codes has written one
    laser = values.get("laser")
    if laser is not None:
        for key in ("current_gain", "best_code"):
            if key not in laser:
                raise SchematicError(f"parameter file {path} has no laser.{key}")
        if laser["best_code"] not in range(8) or not laser["current_gain"] > 0:
            raise SchematicError(f"parameter file {path} gives a laser trim off the codes or without gain")

    # Refuse codes off equal steps, because the benches rebuild them from the first and the last
    step = (i2[-1] - i2[0]) / 7
    if step <= 0 or any(abs(value - (i2[0] + k * step)) > 1e-4 for k, value in enumerate(i2)):
        raise SchematicError(f"parameter file {path} gives I2 codes {i2} that are not eight equal rising steps")
    return values


def whole_number(values, path, table, key, least):
    """A count of the parameter file, refused unless it is a whole number of at least `least`."""
    value = values[table][key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SchematicError(f"parameter file {path} gives {table}.{key} = {value!r}, not a whole number")
    if value < least:
        raise SchematicError(f"parameter file {path} gives {table}.{key} = {value}, below {least}")
    return value


def check_sizes(values, path):
    """Refuse a size that is not a positive number, and a count or group that the schematic cannot draw."""
    for table, keys in SIZES.items():
        for key in keys:
            value = values[table][key]
            if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                    or value <= 0):
                raise SchematicError(f"parameter file {path} gives {table}.{key} = {value!r}, not a positive number")
    for table, keys in FINGER_COUNTS.items():
        for key in keys:
            whole_number(values, path, table, key, 1)

    # Split every finger count into whole groups
    for group, counted in GROUP_FINGERS.items():
        size = whole_number(values, path, "groups", group, 1)
        for table, key in counted:
            fingers = values[table][key]
            if fingers % size:
                raise SchematicError(f"parameter file {path}: the {fingers} fingers of {table}.{key} "
                                     f"do not split into groups of groups.{group} = {size}")

    # Keep one finger an instance in the reference branches, each cascode finger on its own diode finger
    if values["groups"]["diode"] != 1:
        raise SchematicError(f"parameter file {path} gives groups.diode = {values['groups']['diode']}, "
                             "but the reference branches keep one finger an instance")

    # Put the dummies in equal numbers at the two ends of each row
    for key in DUMMY_KEYS:
        if whole_number(values, path, "dummies", key, 0) % 2:
            raise SchematicError(f"parameter file {path} gives dummies.{key} = {values['dummies'][key]}, "
                                 "an odd count for the two ends of a row")

    # Hold the kit's own limits: the fixed width of SKY130's resistor, whole drain pairs in an SG13G2 row
    if values["kit"] == "sky130":
        width = kitdata.RESISTORS["sky130"][1]
        if abs(values["tails"]["bias_w_um"] - width) > 1e-9:
            raise SchematicError(f"parameter file {path} gives tails.bias_w_um = {values['tails']['bias_w_um']}, "
                                 f"but the SKY130 bias resistor is {width} um wide")
    if values["kit"] == "sg13g2" and whole_number(values, path, "groups", "row", 2) % 2:
        raise SchematicError(f"parameter file {path} gives groups.row = {values['groups']['row']}, "
                             "an odd row that cannot have drains at both ends")


def core_counts(design):
    """Instance count of every device of the core: its fingers over its finger group, or its dummy fingers."""
    pairs, tails = design["pairs"], design["tails"]
    per_role = {
        "outer": pairs["ratio"] * pairs["wu_fingers"],
        "wu": pairs["wu_fingers"],
        "w2": pairs["w2_fingers"],
        "neutraliser": pairs["neutraliser_fingers"],
        "i1": tails["i1_fingers"],
        "i2": tails["i2_fingers"],
        "i3": tails["i3_fingers"],
        "diode13": tails["diode13_fingers"],
        "diode2": tails["diode2_fingers"],
    }
    counts = {}
    for name, role, group in CORE_GROUPS:
        fingers, size = per_role[role], design["groups"][group]
        if not isinstance(fingers, int) or fingers < 1:
            raise SchematicError(f"{name} would have {fingers!r} fingers")
        if not isinstance(size, int) or size < 1 or fingers % size:
            raise SchematicError(f"{name}'s {fingers} fingers do not split into groups of {size!r}")
        counts[name] = fingers // size
    for name, key in CORE_DUMMIES:
        count = design["dummies"][key]
        if not isinstance(count, int) or count < 0 or count % 2:
            raise SchematicError(f"{name} would have {count!r} dummy fingers")
        counts[name] = count
    return counts


def core_params(design, kit):
    """The .param block of the core: the sizes of every device, its finger groups, and on SG13G2 its rows."""
    unit = kit.length_unit
    sizes = {param: design[table][key] for table, keys in SIZES.items() for key, param in keys.items() if param}

    # Drop the resistor width on SKY130, whose resistor has a fixed one
    if kit.name == "sky130":
        del sizes["wb"]

    # Take the end and shared diffusion lengths of an SG13G2 finger from the kit's model card
    if kit.name == "sg13g2":
        try:
            sizes["z1"], sizes["z2"] = kitdata.read_diffusion("sg13g2")
        except StudyError as error:
            raise SchematicError(str(error)) from None
    groups = {param: design["groups"][group] for group, param in GROUP_PARAMS.items()}
    if kit.name == "sg13g2":
        groups["row"] = design["groups"]["row"]

    def line(names):
        return ".param " + " ".join(f"{name}={sizes[name]:g}{unit}" for name in names if name in sizes)

    return "\n".join([
        line(["l", "wf", "lt", "wt"]),
        line(["wc13", "lc13", "wc2", "lc2", "wb", "lb13", "wcx", "lcx", "z1", "z2"]),
        ".param " + " ".join(f"{name}={size}" for name, size in groups.items()),
    ])


def bench_params(design, kit, source):
    """The bench conditions of the core as .param lines, for every bench deck of the kit."""
    currents, tails = design["currents"], design["tails"]
    ratio13 = (tails["i1_fingers"] + tails["i3_fingers"]) / tails["diode13_fingers"]
    ratio2 = tails["i2_fingers"] / tails["diode2_fingers"]
    i2 = currents["i2_ma"]
    step = (i2[-1] - i2[0]) / 7
    lines = [
        f"* Bench conditions of the triplet core on {kit.name}",
        f"* Generated by tisane_tiles.schematic from {source}; do not edit by hand",
        f".param vcm={design['input_cm_v']:g}",
        f".param vout_drop={design['output_below_vdd_v']:g}",
        f".param code_default={currents['default_code']}",
        ".param code_top=7",
        f".param ib13_nom={tails['ib13_ua']:.6g}u",
        f".param ib2_min={i2[0] / ratio2 * 1e3:.6g}u",
        f".param ib2_step={step / ratio2 * 1e3:.6g}u",
        f".param ratio13={ratio13:.6g}",
        f".param ratio2={ratio2:.6g}",
    ]

    # Add the laser trim, which make codes writes once the core is sized
    laser = design.get("laser")
    if laser:
        lines += [f".param laser_gain={laser['current_gain']:.6g}", f".param laser_code={laser['best_code']}"]
    else:
        lines.append("* No laser trim in the parameter file yet, so the laser bench cannot run (make codes)")
    return "\n".join(lines) + "\n"


def deck(kit, corner, conditions, netlist, bench, benches=Path("benches")):
    """A bench deck with the models, corner and bench conditions that signoff would give it."""
    body = (Path(benches) / f"{bench}.sp").read_text().split("\n", 1)[1]
    header = [f"* {bench} bench of the core, {kit.name}, {corner.name}", *kit.corner_models(corner),
              f".temp {corner.temp}", f".param vdd={corner.vdd}", f".include {conditions.resolve()}",
              f".include {netlist.resolve()}"]
    return "\n".join(header) + "\n" + body


def xschem_env():
    """The environment of an xschem run, with the folder that it needs in HOME."""
    env = dict(os.environ)
    home = Path(env.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env["HOME"] = str(home)
    return env


def pdk_root():
    root = Path(kitdata.pdk_root())
    if not root.is_dir():
        raise SchematicError(f"PDK_ROOT {root} is not a folder")
    return root


def run_xschem(kit, schematic, counts, params, out_dir, name):
    """Netlist one schematic with its finger counts and parameters; return the netlist's path."""
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    if not schematic.is_file():
        raise SchematicError(f"schematic {schematic} is missing")
    rcfile = pdk_root() / kit.rcfile
    if not rcfile.is_file():
        raise SchematicError(f"the kit's xschemrc {rcfile} is missing")
    script = Path(__file__).resolve().parents[2] / "xschem" / "netlist.tcl"
    if not script.is_file():
        raise SchematicError(f"the netlist script {script} is missing")
    counts_list = " ".join(f"{base} {count}" for base, count in counts.items())
    setup = (f"set undo_type memory; set bespice_listen_port {{}}; "
             f"set tt_counts {{{counts_list}}}; set tt_params {{{params}}}; set tt_name {{{name}}}")
    target = out_dir / name
    target.unlink(missing_ok=True)
    command = ["xschem", "-r", "--pipe", "-s", "-x", "-q", "--rcfile", str(rcfile), "-o", str(out_dir),
               "--tcl", setup, "--script", str(script), str(schematic)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT,
                              env=xschem_env(), stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SchematicError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem took over {XSCHEM_TIMEOUT} s on {schematic}") from None
    if done.returncode != 0 or not target.is_file():
        raise SchematicError(f"xschem failed on {schematic} (exit {done.returncode}):\n{done.stderr[-2000:]}")
    return target


def check_netlist(path, cell, counts, device, singles=None):
    """Refuse a netlist that lacks the subcircuit, has another number of fingers than asked, or another instance.

    A count of 0 asks for no instance. singles names the instances that stand alone, each with the subcircuit
    that it calls.
    """
    text = Path(path).read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M):
        raise SchematicError(f"netlist {path} has no subcircuit {cell}")
    singles = singles or {}
    found, alone = {}, {}
    for line in text.splitlines():
        if not line.strip() or line[0] in "*.+":
            continue
        vector = re.match(r"X(\w+)\[\d+\]\s", line)
        single = re.match(r"X(\w+)\s", line)
        if vector and f" {device} " in line:
            found[vector.group(1)] = found.get(vector.group(1), 0) + 1
        elif single and single.group(1) in singles and f" {singles[single.group(1)]} " in f"{line} ":
            alone[single.group(1)] = alone.get(single.group(1), 0) + 1
        else:
            raise SchematicError(f"netlist {path} holds an instance that no parameter asks for: {line[:120]}")
    asked = {name: count for name, count in counts.items() if count}
    if found != asked:
        raise SchematicError(f"netlist {path} holds fingers {found}, the parameters ask {asked}")
    if alone != {name: 1 for name in singles}:
        raise SchematicError(f"netlist {path} holds {alone} of the single instances {sorted(singles)}")
    return found


def build_core(kit_name, build_dir="build", design_dir="design", schematic_dir="xschem"):
    """Write the core's schematic netlist and its bench conditions for one kit."""
    kit = schematic_kit(kit_name)
    design_path = Path(design_dir) / f"triplet_{kit_name}.toml"
    design = read_design(design_path)
    if design.get("kit") != kit_name:
        raise SchematicError(f"parameter file {design_path} is for kit {design.get('kit')!r}")
    counts = core_counts(design)
    out_dir = Path(build_dir) / kit_name / "spice"
    netlist = run_xschem(kit, Path(schematic_dir) / kit_name / "triplet_core.sch", counts,
                         core_params(design, kit), out_dir, "triplet_core.spice")
    check_netlist(netlist, "triplet_core", counts, kit.device, kit.singles())
    bench = Path(build_dir) / kit_name / "triplet_bench.spice"
    bench.write_text(bench_params(design, kit, design_path.as_posix()))
    total = sum(counts.values()) + len(kit.singles())
    print(f"netlists: {kit_name} triplet_core with {total} instances, {netlist}", flush=True)
    return netlist, bench
