# Primitive schematic netlists

import re
import shutil
from pathlib import Path

from ..kits import ADAPTERS, get_kit
from ..schematic import SchematicError, check_netlist, run_xschem, schematic_kit
from . import library


def primitive_kits():
    """Kits whose primitives are built, which are those with an adapter."""
    return list(ADAPTERS)


def kind_of(cell):
    """The schematic of a cell's kind: its name, instance counts, parameters, device and single instances."""
    try:
        return cell.schematic()
    except NotImplementedError as error:
        raise SchematicError(str(error)) from None


def subckt_ports(path, cell):
    """The port list of a netlist's subcircuit."""
    match = re.search(rf"^\.subckt {re.escape(cell)}((?:[ \t]+\S+)*)[ \t]*$", Path(path).read_text(), re.M)
    if not match:
        raise SchematicError(f"netlist {path} has no subcircuit {cell}")
    return tuple(match.group(1).split())


def build_schematics(kit_name, build_dir="build", schematic_dir="xschem"):
    """Netlist the schematic of every primitive of one kit; return the netlists' paths."""
    schematic = schematic_kit(kit_name)
    kit = get_kit(kit_name, build_dir)
    out_dir = Path(build_dir) / kit_name / "xschem"
    out_dir.mkdir(parents=True, exist_ok=True)
    netlists = []
    for cell in library(kit):
        # Find the schematic of the cell's kind
        kind = kind_of(cell)
        counts = kind["counts"]
        source = Path(schematic_dir) / kit_name / f"{kind['kind']}.sch"
        if not source.is_file():
            raise SchematicError(f"schematic {source} of {cell.name} is missing")

        # Copy the kind's schematic under the cell's name, which xschem gives the subcircuit
        copy = out_dir / f"{cell.name}.sch"
        shutil.copyfile(source, copy)
        params = " ".join(f"{key}={value:g}{schematic.length_unit}" for key, value in kind["params"].items())
        netlist = run_xschem(schematic, copy, counts, f".param {params}" if params else "", out_dir,
                             f"{cell.name}.spice")

        # Check the fingers and the port order against the cell
        check_netlist(netlist, cell.name, counts, kind["device"], kind.get("singles"))
        ports = subckt_ports(netlist, cell.name)
        if ports != tuple(cell.ports):
            raise SchematicError(f"netlist {netlist} has ports {' '.join(ports)}, "
                                 f"{cell.name} has {' '.join(cell.ports)}")
        instances = " ".join(f"{base}={count}" for base, count in counts.items())
        print(f"netlists: {kit_name} {cell.name} from {kind['kind']}.sch, instances {instances}", flush=True)
        netlists.append(netlist)
    return netlists
