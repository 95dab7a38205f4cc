# Schematic netlists from xschem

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
    ("MD13", "diode13", "diode"), ("MD2", "diode2", "diode"),
)

# Parameter of the schematic that carries each finger group's size
GROUP_PARAMS = {"outer": "go", "inner": "gi", "neutraliser": "gn", "tail13": "g13", "tail2": "g2", "diode": "gd"}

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


KITS = {
    "sky130": SchematicKit("sky130", "sky130A/libs.tech/xschem/xschemrc", "sky130_fd_pr__nfet_01v8", ""),
    "sg13g2": SchematicKit("sg13g2", "ihp-sg13g2/libs.tech/xschem/xschemrc", "sg13_lv_nmos", "u"),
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
    extra = {"currents": ["i3_ma"], "tails": ["i3_fingers", "ib13_ua"], "groups": list(GROUP_PARAMS)}
    for table, keys in extra.items():
        for key in keys:
            if key not in values.get(table, {}):
                raise SchematicError(f"parameter file {path} has no {table}.{key}")
    for key in ("kit", "input_cm_v", "output_below_vdd_v"):
        if key not in values:
            raise SchematicError(f"parameter file {path} has no {key}")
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


def core_counts(design):
    """Instance count of every device of the core: its fingers over its finger group."""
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
    return counts


def core_params(design, kit):
    """The .param block of the core: lengths, finger widths and finger groups of the pairs and the tails."""
    unit = kit.length_unit
    pairs, tails = design["pairs"], design["tails"]
    groups = " ".join(f"{param}={design['groups'][group]}" for group, param in GROUP_PARAMS.items())
    return (f".param l={pairs['l_um']:g}{unit} wf={pairs['finger_w_um']:g}{unit} "
            f"lt={tails['l_um']:g}{unit} wt={tails['finger_w_um']:g}{unit} {groups}")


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
    header = [f"* {bench} bench of the core, {kit.name}, {corner.name}", *kit.models(corner.process),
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


def check_netlist(path, cell, counts, device):
    """Refuse a netlist that lacks the subcircuit or has another number of fingers than asked."""
    text = Path(path).read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M):
        raise SchematicError(f"netlist {path} has no subcircuit {cell}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"X(\w+)\[\d+\]\s", line)
        if match and f" {device} " in line:
            found[match.group(1)] = found.get(match.group(1), 0) + 1
    if found != counts:
        raise SchematicError(f"netlist {path} holds fingers {found}, the parameters ask {counts}")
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
    check_netlist(netlist, "triplet_core", counts, kit.device)
    bench = Path(build_dir) / kit_name / "triplet_bench.spice"
    bench.write_text(bench_params(design, kit, design_path.as_posix()))
    print(f"netlists: {kit_name} triplet_core with {sum(counts.values())} instances, {netlist}", flush=True)
    return netlist, bench
