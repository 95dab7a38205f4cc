# Placement and wiring tests

import klayout.db as db
import pytest

from tisane_tiles.layout.canvas import Canvas, snap_up
from tisane_tiles.layout.rows import StrapStack, common_centroid_counts, place_row, row_pitch
from tisane_tiles.primitives.diff_pair import centroid_order, spread


def centroid(order, name):
    positions = [i for i, kind in enumerate(order) if kind == name]
    return sum(positions) / len(positions)


@pytest.mark.parametrize("count_a, count_b", [(8, 1), (16, 2), (32, 4), (2, 2), (4, 4), (8, 8), (3, 4), (4, 3)])
def test_centroid_order_shares_one_centroid(count_a, count_b):
    print(f"ordering {count_a} A units and {count_b} B units")
    order = centroid_order(count_a, count_b)
    assert order == order[::-1]
    assert order.count("A") == count_a and order.count("B") == count_b
    assert centroid(order, "A") == centroid(order, "B")


def test_centroid_order_interleaves():
    assert centroid_order(8, 1) == list("AAAABAAAA")
    assert centroid_order(2, 2) == list("ABBA")
    assert centroid_order(16, 2) == list("AAAABAAAAAAAABAAAA")


def test_both_counts_odd_are_refused():
    with pytest.raises(ValueError, match="both odd"):
        centroid_order(3, 1)


@pytest.mark.parametrize("counts, centre_dummy, total", [
    ({"I1": 126, "I3": 126, "IB13": 2}, False, 254),
    ({"I1": 126, "I3": 126, "IB13": 2}, True, 255),
    ({"I1": 125, "I3": 126, "IB13": 2}, False, 253),
    ({"I2": 57, "IB2": 2}, False, 59)])
def test_counts_with_an_exact_centroid_are_taken(counts, centre_dummy, total):
    print(f"finger counts {counts}, centre dummy {centre_dummy}")
    assert common_centroid_counts(counts, centre_dummy) == total


@pytest.mark.parametrize("counts, centre_dummy", [
    ({"I1": 125, "I3": 125, "IB13": 2}, False),
    ({"I1": 105, "I3": 105, "IB13": 2}, False),
    ({"I1": 125, "I3": 126, "IB13": 2}, True),
    ({"I1": 126, "I3": 126, "IB13": 1, "X": 3}, False)])
def test_counts_without_an_exact_centroid_are_refused(counts, centre_dummy):
    print(f"finger counts {counts}, centre dummy {centre_dummy}")
    with pytest.raises(ValueError, match="no exact common centroid"):
        common_centroid_counts(counts, centre_dummy)


@pytest.mark.parametrize("counts", [{"I1": 0, "I3": 2}, {"I1": 2.0}, {"I1": True}, {"I1": "126"}])
def test_garbled_counts_are_refused(counts):
    with pytest.raises(ValueError, match="whole numbers"):
        common_centroid_counts(counts)


def test_spread_puts_the_minority_apart():
    assert spread(4, 0) == list("AAAA")
    assert spread(1, 1) == list("AB")
    assert spread(0, 3) == list("BBB")
    assert spread(1, 3) == list("BBAB")


def test_snap_up():
    assert snap_up(1.0, 0.005) == pytest.approx(1.0)
    assert snap_up(1.0001, 0.005) == pytest.approx(1.005)


def test_rect_snaps_and_refuses_empty(sky130):
    canvas = Canvas(sky130, "t_rect")
    box = canvas.rect("met1", 0.0011, 0.0, 1.0024, 0.5)
    assert box == db.DBox(0.0, 0.0, 1.0, 0.5)
    with pytest.raises(ValueError, match="empty"):
        canvas.rect("met1", 0.0, 0.0, 0.0, 1.0)


def test_via_pads_meet_the_enclosures(sky130):
    print("checking via pads against a hand calculation")
    canvas = Canvas(sky130, "t_via")
    canvas.via(1.0, 2.0)
    layout = canvas.layout
    cut = db.Region(canvas.top.shapes(layout.layer(*sky130.layers["via1"])))
    lower = db.Region(canvas.top.shapes(layout.layer(*sky130.layers["met1"])))
    upper = db.Region(canvas.top.shapes(layout.layer(*sky130.layers["met2"])))

    # Hand values: 0.15 cut, 0.055 on the sides, 0.085 on the ends
    assert cut.bbox().to_dtype(layout.dbu) == db.DBox(0.925, 1.925, 1.075, 2.075)
    for pad in (lower, upper):
        assert pad.bbox().to_dtype(layout.dbu) == db.DBox(0.87, 1.84, 1.13, 2.16)


def test_row_pitch_by_hand(sky130):
    unit = sky130.unit("nmos", 1.0, 0.15, 1)
    # Hand value: 0.73 um of diffusion and 0.27 um of space
    assert unit.diff.width() == pytest.approx(0.73)
    assert row_pitch(sky130, unit) == pytest.approx(1.0)


def test_row_and_straps(sky130):
    print("placing a row of four units and strapping them")
    canvas = Canvas(sky130, "t_row")
    unit = sky130.unit("nmos", 1.0, 0.15, 1)
    nets = [{"d": "D", "g": "G", "s": "S", "b": "VSS"}] * 4
    placed = place_row(canvas, unit, ["A1", "A2", "A3", "A4"], nets)
    assert [spot["diff"].left for spot in placed] == pytest.approx([-0.365, 0.635, 1.635, 2.635])

    # One implant box spans the whole row
    implant = db.Region(canvas.top.shapes(canvas.layout.layer(*sky130.layers["nsdm"])))
    assert implant.count() == 1
    assert implant.bbox().width() * canvas.layout.dbu == pytest.approx(3 * 1.0 + 0.98)

    stack = StrapStack(canvas, ["S", "D"], placed[0]["bbox"].top, +1, -0.5, 3.5)
    assert stack.y["D"] - stack.y["S"] == pytest.approx(0.8)
    point = stack.connect(placed[0]["pins"]["sd"][1], "D")
    assert point.y == pytest.approx(stack.y["D"])
    assert canvas.placements[0]["nets"]["d"] == "D"
