# Strap current density tests

import copy
import math

import pytest

from tisane_tiles.checks import CheckError
from tisane_tiles.checks.straps import check_straps
from tisane_tiles.kits.base import derating

NOTE = {"rated_c": 90.0, "derated_to_c": 125.0, "factor": 0.2825, "unchecked_layers": ["licon", "li"]}


def record(*entries):
    """A placement record of straps given as (net, width in um, current in mA, limit in mA/um)."""
    straps = [{"net": net, "layer": "met2", "width_um": width, "current_ma": current, "limit_ma_per_um": limit}
              for net, width, current, limit in entries]
    return {"cell": "demo", "straps": straps, "current_limits": NOTE}


def test_derating_matches_the_hand_calculation():
    print("derating 90 C limits to 125 C by Black's equation, n = 2 and 0.9 eV")

    # Hand calculation: 0.9 / (2 x 8.617e-5) x (1/398.15 - 1/363.15) = -1.2641, and e to that is 0.2825
    assert derating() == pytest.approx(0.2825, abs=5e-4)
    assert derating(90.0, 90.0) == pytest.approx(1.0)
    assert derating(90.0, 60.0) > 1.0


def test_kits_carry_derated_limits_and_name_their_unchecked_layers(sky130, sg13g2):
    print("reading both kits' derated limits and unchecked layers")
    assert sky130.current_limits["met1"] == pytest.approx(2.8 * derating())
    assert sky130.rated_limits["mcon"] == pytest.approx(0.36)
    assert sky130.unchecked_layers() == ["licon", "li"]
    assert sg13g2.current_limits["met2"] == pytest.approx(2.0 * derating())
    assert sg13g2.unchecked_layers() == ["licon"]
    assert sky130.limits_note()["derated_to_c"] == 125.0


@pytest.mark.parametrize("scale, failed", [(0.999, False), (1.0, False), (1.001, True)])
def test_strap_just_past_its_limit_fails(scale, failed):
    limit = 2.8 * derating()
    print(f"one strap at {scale} of its derated limit of {limit:.4f} mA/um")
    worst, over = check_straps(record(("VSS", 2.0, 2.0 * limit * scale, limit)))
    assert worst[0] == pytest.approx(scale)
    assert bool(over) == failed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_strap_is_found_in_either_order(order):
    print(f"two straps at 0.4 and 0.9 of their limits, order {order}")
    entries = [("A", 1.0, 0.4, 1.0), ("B", 1.0, 0.9, 1.0)][::order]
    worst, over = check_straps(record(*entries))
    assert worst[2]["net"] == "B" and worst[0] == pytest.approx(0.9)
    assert over == []


@pytest.mark.parametrize("cuts, failed", [(2, False), (1, True)])
def test_via_column_needs_cuts_for_its_current(cuts, failed):
    limit = 0.29 * derating()
    print(f"0.1 mA through {cuts} cuts of {limit:.4f} mA each")
    garbled = record(("VSS", 1.0, 0.1, 2.8 * derating()))
    garbled["vias"] = [{"net": "VSS", "layer": "via1", "cuts": cuts, "current_ma": 0.1, "limit_ma_per_cut": limit}]
    worst, over = check_straps(garbled)
    assert worst[0] == pytest.approx(0.1 / cuts / limit)
    assert bool(over) == failed


def test_zero_current_is_a_load_of_zero():
    print("one strap that carries 0 mA, as an int and as a float")
    for current in (0, 0.0):
        worst, over = check_straps(record(("VSS", 1.0, current, 1.0)))
        assert worst[0] == 0.0 and over == []


@pytest.mark.parametrize("damage, message", [
    (lambda r: r.update(vias={"VSS": 1}), "not a list"),
    (lambda r: r.update(vias=[{"net": "VSS", "layer": "via1", "current_ma": 0.1, "limit_ma_per_cut": 0.08}]),
     "via 1 lacks"),
    (lambda r: r.pop("straps"), "no straps"),
    (lambda r: r.update(straps=[]), "no straps"),
    (lambda r: r.pop("current_limits"), "derated"),
    (lambda r: r["straps"][0].pop("width_um"), "lacks"),
    (lambda r: r["straps"][0].update(width_um=0), "not a positive number"),
    (lambda r: r["straps"][0].update(limit_ma_per_um="2.8"), "not a positive number"),
    (lambda r: r["straps"][0].update(current_ma=math.nan), "not a positive number"),
    (lambda r: r["straps"][0].update(current_ma=False), r"current_ma = False, not a positive number"),
    (lambda r: r["straps"][0].update(current_ma=True), r"current_ma = True, not a positive number"),
    (lambda r: r["straps"][0].update(current_ma=-0.1), r"current_ma = -0.1, not a positive number"),
    (lambda r: r.update(vias=[{"net": "VSS", "layer": "via1", "cuts": 2, "current_ma": False,
                               "limit_ma_per_cut": 0.08}]), r"via 1 gives current_ma = False"),
    (lambda r: r["straps"][0].update(width_um=True), r"width_um = True, not a positive number"),
])
def test_missing_or_garbled_record_fails(damage, message):
    garbled = copy.deepcopy(record(("VSS", 1.0, 0.1, 1.0)))
    damage(garbled)
    print(f"checking a garbled record, expecting {message!r}")
    with pytest.raises(CheckError, match=message):
        check_straps(garbled)
