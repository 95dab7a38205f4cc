# Common-centroid check

import json
import math
import re
from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from . import CellLayout, CheckError, Outcome


@dataclass
class Finger:
    """One gate of a MOS unit, with its nets in the flattened cell."""

    kind: str
    w: int
    l: int
    gate: int
    diffusions: tuple
    x: Fraction
    y: Fraction


def connect_nets(cell):
    """Extract the nets of the flattened cell; return the extractor and its gate and diffusion layers."""
    layout, top, kit = cell.layout, cell.top, cell.kit
    stack = tuple(kit.stack)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    raw = {name: extractor.make_layer(cell.layer_index(name), name) for name in kit.active_layers}
    layers = {name: extractor.make_layer(cell.layer_index(name), name) for name in ("poly",) + stack}

    # Tell the device diffusion from the taps the way the kit marks them, keeping a derived layer for the extractor
    layers["diff"], layers["tap"] = kit.split_active(raw.__getitem__)
    for name in ("diff", "tap"):
        if not extractor.is_persisted(layers[name]):
            extractor.register(layers[name], f"{name}_split")

    # Split the diffusion at the poly into gates and source/drain pieces
    gate = layers["diff"] & layers["poly"]
    diffusion = layers["diff"] - layers["poly"]
    extractor.register(gate, "gate")
    extractor.register(diffusion, "sd")

    # Connect the contact and metal stack, and the gates through their poly
    for region in list(layers.values()) + [gate, diffusion]:
        extractor.connect(region)
    extractor.connect(layers["poly"], gate)
    for lower in ("poly", "tap"):
        extractor.connect(layers[lower], layers["licon"])
    extractor.connect(diffusion, layers["licon"])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])

    # Name nets from the labels on metal
    for label, metal in kit.label_layers:
        texts = extractor.make_text_layer(cell.layer_index(label), label)
        extractor.connect(layers[metal], texts)

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"net extraction of {top.name} gave no circuit")
    return extractor, circuit, gate, diffusion


def device_kind(finger, nsdm, psdm, nwell):
    """Tell an NMOS from a PMOS gate by the implant over it, or else by the well."""
    region = db.Region(finger)
    in_n = (region - nsdm).is_empty()
    in_p = (region - psdm).is_empty()
    if in_n and in_p:
        raise CheckError(f"gate at {finger.bbox()} dbu lies under both nsdm and psdm")
    if in_p:
        return "pmos"
    if in_n:
        return "nmos"
    return "pmos" if (region - nwell).is_empty() else "nmos"


def extract_fingers(cell):
    """Find every MOS finger of the cell with its type, size, nets and gate centre."""
    extractor, circuit, gate, diffusion = connect_nets(cell)
    nsdm, psdm, nwell = (cell.region(name) for name in ("nsdm", "psdm", "nwell"))

    # Collect the gate and diffusion shapes of every net
    gates, pieces, names = [], [], {}
    for net in circuit.each_net():
        names[net.cluster_id] = net.expanded_name()
        for polygon in extractor.shapes_of_net(net, gate, True).merged().each():
            gates.append((net.cluster_id, polygon))
        own = extractor.shapes_of_net(net, diffusion, True).merged()
        if not own.is_empty():
            pieces.append((net.cluster_id, own))

    fingers = []
    for gate_net, polygon in gates:
        region = db.Region(polygon)
        edges = region.edges()

        # Find the source and drain pieces that share an edge with the gate
        sides, shared = [], 0
        for net, own in pieces:
            if not own.bbox().touches(polygon.bbox()):
                continue
            for piece in own.interacting(region).each():
                length = (edges & db.Region(piece).edges()).length()
                if length > 0:
                    sides.append(net)
                    shared += length
        if len(sides) != 2:
            raise CheckError(f"gate at {polygon.bbox()} dbu borders {len(sides)} diffusion pieces, not 2")

        # Take W from the two diffusion edges and L from the area
        w = shared // 2
        if w <= 0:
            raise CheckError(f"gate at {polygon.bbox()} dbu has no width")
        length = round(polygon.area() / w)
        box = polygon.bbox()
        fingers.append(Finger(
            kind=device_kind(polygon, nsdm, psdm, nwell), w=w, l=length, gate=gate_net,
            diffusions=tuple(sorted(sides)),
            x=Fraction(box.left + box.right, 2), y=Fraction(box.bottom + box.top, 2)))
    return fingers, names


def group_label(group, other, names):
    """Name a group by the diffusion nets, or else the gate, that its partner lacks."""
    own = [names[net] for net in group[4] if net not in other[4]]
    if not own and group[3] != other[3]:
        own = [names[group[3]]]
    return ",".join(sorted(set(own))) or names[group[3]]


def unit_boxes(record_path):
    """Read each unit's kind and drawn diffusion from a placement record.

    A unit's kind is its name without the trailing count (A3 is of kind A, MR2 of kind MR).
    """
    record_path = Path(record_path)
    try:
        devices = json.loads(record_path.read_text())["devices"]
        boxes = [(re.sub(r"\d+$", "", device["name"]), [float(value) for value in device["diff_um"]])
                 for device in devices]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"placement record {record_path} cannot be read: {type(error).__name__}: {error}") from None
    return boxes


def check_centroid(kit, gds, cell_name, matched_sets=None, record_path=None):
    """Compare the gate centroids of matched finger groups: the declared sets, or else every matched pair.

    matched_sets lists sets of unit kinds of the placement record, such as (("A", "B"),) for a pair.
    """
    cell = CellLayout(kit, gds, cell_name)
    fingers, names = extract_fingers(cell)
    if not fingers:
        raise CheckError("cell holds no MOS device")
    if matched_sets:
        return compare_declared(cell, cell_name, fingers, matched_sets, unit_boxes(record_path))

    # Drop dummies and group the rest by type, size and nets
    groups = {}
    for finger in fingers:
        if set(finger.diffusions) == {finger.gate}:
            continue
        key = (finger.kind, finger.w, finger.l, finger.gate, finger.diffusions)
        groups.setdefault(key, []).append(finger)
    if not groups:
        raise CheckError(f"every one of the {len(fingers)} MOS fingers of the cell is a dummy")

    # Take the mean gate centre of each group
    centres = {key: centre(members) for key, members in groups.items()}

    # Compare groups of one type and size that share the gate or a diffusion net
    order = sorted(groups, key=lambda key: (key[0], key[1], key[2], names[key[3]],
                                            sorted(names[net] for net in key[4])))
    worst = None
    for first, second in combinations(order, 2):
        if first[:3] != second[:3]:
            continue
        if first[3] != second[3] and not set(first[4]) & set(second[4]):
            continue
        distance = squared(centres[first], centres[second])
        if worst is None or distance > worst[0]:
            label = f"{group_label(first, second, names)}/{group_label(second, first, names)}"
            worst = (distance, label)
    if worst is None:
        raise CheckError(f"no matched pair among {len(groups)} device groups")
    return judge(cell, cell_name, worst)


def centre(members):
    """Mean gate centre of a group of fingers, exactly."""
    return (sum(f.x for f in members) / len(members), sum(f.y for f in members) / len(members))


def squared(first, second):
    """Squared distance of two centres."""
    return (first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2


def compare_declared(cell, cell_name, fingers, matched_sets, boxes):
    """Compare the centroids of the declared unit kinds within each set; the rest of the cell is not compared."""
    dbu = cell.dbu

    # Give each finger the kind of the unit whose diffusion holds its gate centre
    members = {}
    for finger in fingers:
        x, y = float(finger.x) * dbu, float(finger.y) * dbu
        kinds = {kind for kind, (left, bottom, right, top) in boxes
                 if left - 1e-6 <= x <= right + 1e-6 and bottom - 1e-6 <= y <= top + 1e-6}
        if len(kinds) > 1:
            raise CheckError(f"the finger at ({x:.3f}, {y:.3f}) um lies in units of kinds {', '.join(sorted(kinds))}")
        if kinds:
            members.setdefault(kinds.pop(), []).append(finger)

    # Compare every two kinds of each set
    worst = None
    for matched in matched_sets:
        missing = [kind for kind in matched if kind not in members]
        if missing:
            raise CheckError(f"matched set {'/'.join(matched)} has no finger of {', '.join(missing)} in the layout")
        for first, second in combinations(matched, 2):
            distance = squared(centre(members[first]), centre(members[second]))
            if worst is None or distance > worst[0]:
                worst = (distance, f"{first}/{second}")
    if worst is None:
        raise CheckError("the cell declares no set of two unit kinds")
    return judge(cell, cell_name, worst)


def judge(cell, cell_name, worst):
    """Judge the worst pair against one grid step, exactly."""
    distance, label = worst
    passed = distance <= cell.grid ** 2
    detail = (f"worst {cell.um(math.sqrt(distance)):.3f} um, {label}, "
              f"limit {cell.um(cell.grid):.3f} um")
    return Outcome("centroid", cell_name, "PASS" if passed else "FAIL", detail)
