# Code search and laser trim tests

from pathlib import Path

import pytest

from tisane_tiles import codes
from tisane_tiles.post import PostError
from tisane_tiles.schematic import SchematicError, bench_params, read_design
from tisane_tiles.sizing.kitdata import study_kit

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "design" / "triplet_sky130.toml"


def test_current_gain_matches_the_hand_number():
    print("checking the laser gain for gm(0) = 10 mS")
    # Give 25 mA at 40 mV behind 10 mS: 25e-3 / (10e-3 * 0.04) = 62.5
    assert codes.current_gain(10.0) == pytest.approx(62.5)
    with pytest.raises(PostError, match="no laser gain"):
        codes.current_gain(0.0)


@pytest.mark.parametrize("cancellations, best", [
    ({0: -5.0, 7: -2.0}, 7),
    ({0: -2.0, 7: -5.0}, 0),
    ({3: 12.0, 1: 12.0, 5: 4.0}, 1),
])
def test_best_code_takes_the_largest_cancellation(cancellations, best):
    print(f"picking the best code of {cancellations}")
    assert codes.best_code(cancellations) == best


def test_best_code_of_nothing_fails():
    with pytest.raises(PostError, match="no cancellation"):
        codes.best_code({})


def test_store_trim_replaces_an_earlier_trim(tmp_path):
    print("storing the laser trim twice in a copy of the parameter file")
    path = tmp_path / SOURCE.name
    path.write_text(codes.LASER_TABLE.sub("", SOURCE.read_text()))
    codes.store_trim(path, codes.laser_text("sky130", 61.0, 2, 10.0))
    codes.store_trim(path, codes.laser_text("sky130", 63.0, 5, 10.5))
    text = path.read_text()
    assert text.count("[laser]") == 1 and "best_code = 5" in text and "current_gain = 63.0000" in text
    design = read_design(path)
    assert design["laser"]["best_code"] == 5
    assert design["groups"] == read_design(SOURCE)["groups"]


def test_bench_conditions_carry_the_trim_or_say_it_is_missing():
    print("writing the bench conditions with and without the laser trim")
    kit = study_kit("sky130")
    design = read_design(SOURCE)
    trimmed = bench_params(dict(design, laser={"current_gain": 61.5, "best_code": 4}), kit, "x")
    assert ".param laser_gain=61.5" in trimmed and ".param laser_code=4" in trimmed
    untrimmed = bench_params({key: value for key, value in design.items() if key != "laser"}, kit, "x")
    assert ".param laser" not in untrimmed and "make codes" in untrimmed


@pytest.mark.parametrize("trim, message", [
    ("[laser]\ncurrent_gain = 61.0\nbest_code = 8\n", "off the codes"),
    ("[laser]\ncurrent_gain = 0.0\nbest_code = 2\n", "without gain"),
    ("[laser]\nbest_code = 2\n", "laser.current_gain"),
])
def test_bad_trim_is_refused(tmp_path, trim, message):
    print(f"reading a parameter file with the trim {trim!r}")
    path = tmp_path / SOURCE.name
    path.write_text(codes.LASER_TABLE.sub("", SOURCE.read_text()) + "\n" + trim)
    with pytest.raises(SchematicError, match=message):
        read_design(path)


@pytest.mark.parametrize("copies", [0, 2])
def test_deck_line_must_stand_once(copies):
    print(f"replacing a deck line that stands {copies} times")
    with pytest.raises(SchematicError, match="not one"):
        codes.replace_once("* deck\n" + "foreach k 0 7\n" * copies, codes.TWOTONE_CODES, "foreach k 3")
