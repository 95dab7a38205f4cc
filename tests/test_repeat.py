# Repeated SG13G2 fingers

import pytest

from tisane_tiles.sizing.kitdata import StudyError, finger_geometry, study_kit
from tisane_tiles.sizing.ngspice import printed, run

# One finger of the core's pairs, width and length in um
FINGER_W, FINGER_L = 5.0, 0.2

# Fingers that one instance repeats
REPEAT = 4


def finger(kit, name, drain, gate, count, ng=False):
    """One instance of `count` isolated fingers, repeated by m or drawn as one multi-finger device."""
    one = finger_geometry(kit.name, FINGER_W, 1, False)
    if not ng:
        return kit.instance(name, drain, gate, "0", "0", FINGER_W, FINGER_L, one) + f" m={count}"
    whole = {key: value * count for key, value in one.items()}
    line = kit.instance(name, drain, gate, "0", "0", FINGER_W * count, FINGER_L, whole)
    assert " ng=1 " in line, line
    return line.replace(" ng=1 ", f" ng={count} ")


def repeat_deck(kit):
    """One finger on, its drain current and gate admittance at 1 GHz, for three ways of drawing four fingers."""
    lines = ["* four fingers drawn three ways", *kit.corner_models(kit.corner("tt")), ".temp 27"]
    for way in ("m", "one", "ng"):
        lines += [f"vg_{way} g_{way} 0 dc 0.85 ac 1", f"vd_{way} d_{way} 0 dc 1.0"]
    lines.append(finger(kit, "m", "d_m", "g_m", REPEAT))
    lines += [finger(kit, f"one{index}", "d_one", "g_one", 1) for index in range(REPEAT)]
    lines.append(finger(kit, "ng", "d_ng", "g_ng", REPEAT, ng=True))
    lines += [".control", "op"]
    lines += [f'echo "id_{way} = $&i(vd_{way})"' for way in ("m", "one", "ng")]
    lines += ["ac lin 1 1e9 1e9"]
    lines += [f"let c_{way} = -imag(i(vg_{way})) / (2 * pi * 1e9)" for way in ("m", "one", "ng")]
    lines += [f'echo "c_{way} = $&c_{way}"' for way in ("m", "one", "ng")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def repeat_log(tmp_path_factory):
    kit = study_kit("sg13g2")
    print("running four SG13G2 fingers as m = 4, as four instances and as ng = 4, at tt", flush=True)
    return run(kit, repeat_deck(kit), tmp_path_factory.mktemp("repeat"))


def test_m_repeats_one_finger_exactly(repeat_log):
    current = {way: printed(repeat_log, f"id_{way}") for way in ("m", "one")}
    gate = {way: printed(repeat_log, f"c_{way}") for way in ("m", "one")}
    print(f"drain current {current}, gate capacitance at 1 GHz {gate}")
    assert abs(current["one"]) > 1e-4
    assert current["m"] == pytest.approx(current["one"], rel=1e-6)
    assert gate["one"] > 1e-14
    assert gate["m"] == pytest.approx(gate["one"], rel=1e-6)


def test_multi_finger_instance_is_not_the_same(repeat_log):
    gate = {way: printed(repeat_log, f"c_{way}") for way in ("ng", "one")}
    less = 1 - gate["ng"] / gate["one"]
    print(f"one ng = {REPEAT} instance shows {100 * less:.1f} % less gate capacitance than {REPEAT} one-finger ones")
    assert 0.05 < less < 0.25


def test_missing_figure_fails():
    print("reading a figure that the log does not print")
    with pytest.raises(StudyError):
        printed("id_m = 1e-3\n", "c_m")
