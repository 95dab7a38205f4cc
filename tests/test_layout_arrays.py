# Common-centroid arrays of unit devices

import tomllib
from pathlib import Path

import pytest

from tisane_tiles.layout.arrays import ArrayError, DUMMY, centroids, plan, split_over_rows, worst_offset

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("rows", [1, 2, 4])
def test_tail_arrays_of_the_parameter_files_share_one_centroid(kit_name, rows):
    tails = tomllib.loads((ROOT / "design" / f"triplet_{kit_name}.toml").read_text())["tails"]
    groups = {"IA": tails["i1_fingers"], "IC": tails["i3_fingers"], "IR": tails["diode13_fingers"]}
    print(f"{kit_name}: planning {groups} in {rows} rows")
    planned = plan(groups, rows)
    assert len({len(row) for row in planned}) == 1
    assert all(row == row[::-1] for row in planned)
    assert worst_offset(planned, groups)[0] == pytest.approx(0.0, abs=1e-9)
    assert {kind: sum(row.count(kind) for row in planned) for kind in groups} == groups


def test_i2_array_of_two_rows_puts_one_reference_finger_in_each():
    print("planning 64 I2 fingers and a two-finger diode in two rows")
    planned = plan({"JO": 64, "JR": 2}, 2)
    assert [row.count("JR") for row in planned] == [1, 1]
    assert all(row[len(row) // 2] == "JR" for row in planned)


def test_rows_are_squared_with_a_centre_dummy_and_end_pairs():
    print("planning 6 A and 2 B in 4 rows, and 5 A and 1 B in one row")
    planned = plan({"A": 6, "B": 2}, 4)
    assert [len(row) for row in planned] == [3, 3, 3, 3]
    assert planned[0] == planned[3] == [DUMMY, "A", DUMMY] and planned[1] == planned[2] == ["A", "B", "A"]
    assert plan({"A": 4, "B": 1, "C": 2}, 1) == [["A", "C", "A", "B", "A", "C", "A"]]


@pytest.mark.parametrize("groups, rows, message", [
    ({"I1": 125, "I3": 125, "IB": 2}, 1, "no exact common centroid"),
    ({"A": 3}, 2, "no two mirrored rows"),
    ({"A": 0}, 1, "at least 1"),
    ({"A": True}, 1, "at least 1"),
    ({"A": 2.0}, 1, "at least 1"),
    ({"A": 2}, 0, "not an array"),
    ({"D": 2}, 1, "dummies"),
    ({}, 1, "at least one group"),
])
def test_counts_without_an_exact_centroid_or_garbled_are_refused(groups, rows, message):
    print(f"planning {groups} in {rows} rows, which must be refused")
    with pytest.raises(ArrayError, match=message):
        plan(groups, rows)


def test_split_gives_mirrored_rows_equal_shares():
    print("splitting 10 fingers over 4 rows, 132 over 4, and 7 over 3")
    assert split_over_rows("A", 10, 4) == [2, 3, 3, 2]
    assert split_over_rows("A", 132, 4) == [32, 34, 34, 32]
    assert split_over_rows("A", 7, 3) == [2, 3, 2]
    assert split_over_rows("A", 2, 4) == [0, 1, 1, 0]


@pytest.mark.parametrize("kinds", [("A", "B", "C"), ("C", "B", "A")])
def test_worst_offset_takes_the_farthest_pair_in_either_order(kinds):
    print(f"judging a plan whose C sits apart, kinds given as {kinds}")
    planned = [["A", "B", "C"], ["B", "A", "C"]]
    found = centroids(planned)
    assert found["A"] == found["B"] == (0.5, 0.5) and found["C"] == (2.0, 0.5)
    distance, pair = worst_offset(planned, kinds)
    assert distance == pytest.approx(1.5) and "C" in pair


def test_worst_offset_refuses_a_kind_that_the_plan_lacks():
    print("judging a plan for a kind it does not hold")
    with pytest.raises(ArrayError, match="no unit of Z"):
        worst_offset([["A", "B", "A"]], ["A", "Z"])
