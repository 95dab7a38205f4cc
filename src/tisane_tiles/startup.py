# Start-up figures of the triplet core

import math
import re
from pathlib import Path

# Bias nodes that the start-up bench reads in every solution
NODES = ("ib13", "vb13", "x13", "t1", "t3", "s1", "s3", "ib2", "x2", "t2", "s2")

# Solutions of the bench: the plain operating point, the end of the cold start, and the two nodeset starts
SOLUTIONS = ("op", "tran", "low", "high")

# Reference sweeps up from zero and down from nominal, of IB13 with IB2 scaled along and of IB2 alone
SWEEPS = ("13", "2")

# Limits of the checks
TRAN_TO_DC_PCT = 2.0
NODE_SPREAD_MV = 1.0
TOTAL_SPREAD_PCT = 0.1
SETTLE_PCT = 0.1
SETTLE_SHARE = 0.9
HYSTERESIS_PCT = 0.1
EXPECTED_PCT = 5.0

# Lines of a run that failed: a control step that leaves an echo empty or stale, or a singular matrix, which
# is what a bias node missing from the core gives, because the bench's helper then makes a floating node of it
FAILED = re.compile(r"is not available or has zero length|no such variable|^\s*Error\b|RHS .* invalid|"
                    r"singular matrix", re.M | re.I)


class StartupError(RuntimeError):
    """A start-up log that lacks a figure, holds a garbled one, or shows a failed control block."""


def check_core(netlist):
    """Refuse a core netlist without a bias node that the bench reads, or without its reference cascodes.

    Both reference cascodes take their gates on IB13: MR13 from VB13 to X13, and MR2 from the IB2 pin to X2.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt triplet_core\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise StartupError(f"{netlist} has no subcircuit triplet_core")
    core = match.group(0)
    nodes = set(core.lower().split())
    missing = [node for node in NODES if node not in nodes]
    if missing:
        raise StartupError(f"the core in {netlist} has no node {', '.join(missing)}")
    for cascode, drain, gate, source in (("MR13", "VB13", "IB13", "X13"), ("MR2", "IB2", "IB13", "X2")):
        if not re.search(rf"^X{cascode}\S*\s+{drain}\s+{gate}\s+{source}\s", core, re.M | re.I):
            raise StartupError(f"the core in {netlist} has no {cascode} from {drain} to {source} "
                               f"with its gate on {gate}")


def figure(log, name):
    """Read the one 'name = value' line of a figure; refuse none, several, or one that is not a finite number."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.M)
    if not found:
        raise StartupError(f"the start-up log has no {name}")
    if len(found) > 1:
        raise StartupError(f"the start-up log has {len(found)} lines of {name}")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise StartupError(f"the start-up log gives {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise StartupError(f"the start-up log gives {name} = {value}")
    return value


def sweep(log, name):
    """Read one reference sweep as (reference, total) points in uA; refuse a gap in its point numbers."""
    indices = sorted(int(index) for index in re.findall(rf"^total_{re.escape(name)}_(\d+) = ", log, re.M))
    if len(indices) < 2 or indices != list(range(len(indices))):
        raise StartupError(f"the start-up log has sweep {name} at points {indices}, not 0 to n")
    return [(figure(log, f"ref_{name}_{index}"), figure(log, f"total_{name}_{index}")) for index in indices]


def spread(values):
    """Largest minus smallest of a mapping's values, with the names of the two."""
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    return values[high] - values[low], high, low


def startup_figures(log):
    """Read a start-up log into its judged figures; a missing or garbled figure raises StartupError."""
    failed = FAILED.search(log)
    if failed:
        raise StartupError(f"the start-up run failed: {failed.group(0).strip()!r}")
    figures = {}

    # Read the expected total and the totals of the four solutions
    expected = figure(log, "expect_ua")
    if expected <= 0:
        raise StartupError(f"the expected total current is {expected} uA, not positive")
    totals = {solution: figure(log, f"{solution}_total_ua") for solution in SOLUTIONS}
    dc = totals["op"]
    if dc == 0:
        raise StartupError("the operating point carries no output current")
    figures["expect_ua"] = expected
    figures.update({f"{solution}_total_ua": total for solution, total in totals.items()})
    figures["tran_to_dc_pct"] = 100 * (totals["tran"] - dc) / dc
    figures["expected_error_pct"] = 100 * (totals["tran"] - expected) / expected
    difference, high, low = spread(totals)
    figures["total_spread_pct"] = 100 * difference / abs(dc)
    figures["total_spread_between"] = f"{high}/{low}"

    # Pick the node whose solutions lie furthest apart
    worst = (-1.0, "", "", "")
    for node in NODES:
        levels = {solution: figure(log, f"{solution}_{node}") for solution in SOLUTIONS}
        figures.update({f"{solution}_{node}": level for solution, level in levels.items()})
        difference, high, low = spread(levels)
        if difference > worst[0]:
            worst = (difference, node, high, low)
    figures["node_spread_mv"] = worst[0] * 1e3
    figures["node_spread_at"] = f"{worst[1]} {worst[2]}/{worst[3]}"
    figures["settle_pct"] = figure(log, "tran_settle_pct")
    figures["settle_us"] = figure(log, "tran_settle_us")
    figures["stop_us"] = figure(log, "tran_stop_us")

    # Compare each sweep up with the same sweep down, point by point on the same reference
    worst = (-1.0, "")
    ups = {}
    for name in SWEEPS:
        up, down = sweep(log, f"up{name}"), sweep(log, f"down{name}")[::-1]
        nominal = up[-1][0]
        if len(up) != len(down) or nominal <= 0:
            raise StartupError(f"sweep {name} has {len(up)} points up and {len(down)} down, up to {nominal} uA")
        for index, ((ref_up, total_up), (ref_down, total_down)) in enumerate(zip(up, down)):
            if abs(ref_up - ref_down) > 1e-4 * nominal:
                raise StartupError(f"sweep {name} meets {ref_up} uA up and {ref_down} uA down at point {index}")
            difference = abs(total_up - total_down)
            if difference > worst[0]:
                worst = (difference, f"IB{name} at {ref_up:.4g} uA")
        if abs(up[0][0]) > 1e-4 * nominal:
            raise StartupError(f"sweep {name} starts at {up[0][0]} uA, not zero")
        ups[name] = up
    figures["hysteresis_pct"] = 100 * worst[0] / abs(dc)
    figures["hysteresis_at"] = worst[1]

    # Take I2 as the drop of the total when IB2 is turned off and I1 + I3 as the total left, as the dc bench does.
    # The IB13 sweep turns IB2 off with it, so it gives neither tail alone.
    (_, without2), (nominal2, total) = ups["2"][0], ups["2"][-1]
    figures["tail13_error_pct"] = 100 * (without2 / (figure(log, "ratio13") * ups["13"][-1][0]) - 1)
    figures["tail2_error_pct"] = 100 * ((total - without2) / (figure(log, "ratio2") * nominal2) - 1)

    # Keep the headroom of the references below VDD, which an ideal source does not need
    vdd = figure(log, "vdd")
    figures["headroom13_v"] = vdd - figures["op_ib13"]
    figures["headroom2_v"] = vdd - figures["op_ib2"]
    return figures


def startup_failures(figures):
    """The checks that a set of start-up figures misses, each as a sentence; empty when all pass."""
    checks = [
        (abs(figures["tran_to_dc_pct"]) <= TRAN_TO_DC_PCT,
         f"the total at the end of the cold start is {figures['tran_to_dc_pct']:+.3f} % off the DC solution "
         f"(limit {TRAN_TO_DC_PCT} %)"),
        (figures["node_spread_mv"] <= NODE_SPREAD_MV,
         f"the solutions lie {figures['node_spread_mv']:.3f} mV apart at {figures['node_spread_at']} "
         f"(limit {NODE_SPREAD_MV} mV)"),
        (figures["total_spread_pct"] <= TOTAL_SPREAD_PCT,
         f"the solutions' totals lie {figures['total_spread_pct']:.4f} % apart ({figures['total_spread_between']}, "
         f"limit {TOTAL_SPREAD_PCT} %)"),
        (figures["settle_pct"] <= SETTLE_PCT,
         f"the total still moves {figures['settle_pct']:.4f} % over the last tenth of the transient "
         f"(limit {SETTLE_PCT} %)"),
        (figures["settle_us"] <= SETTLE_SHARE * figures["stop_us"],
         f"the bias comes within {NODE_SPREAD_MV} mV and {TOTAL_SPREAD_PCT} % of its end only at "
         f"{figures['settle_us']:.2f} us of {figures['stop_us']:.2f} us (limit {SETTLE_SHARE:.0%} of the stop)"),
        (figures["hysteresis_pct"] <= HYSTERESIS_PCT,
         f"the sweeps up and down part by {figures['hysteresis_pct']:.4f} % of the total at "
         f"{figures['hysteresis_at']} (limit {HYSTERESIS_PCT} %)"),
        (abs(figures["expected_error_pct"]) <= EXPECTED_PCT,
         f"the total at the end is {figures['expected_error_pct']:+.3f} % off ratio13 * IB13 + ratio2 * IB2 "
         f"(limit {EXPECTED_PCT} %)"),
    ]
    return [message for passed, message in checks if not passed]
