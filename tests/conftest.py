# Shared test fixtures

import pytest

from tisane_tiles.kits import get_kit


@pytest.fixture(scope="session")
def unit_build(tmp_path_factory):
    """A build folder that keeps drawn units for the whole session."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def sky130(unit_build):
    return get_kit("sky130", unit_build)


@pytest.fixture(scope="session")
def sg13g2(unit_build):
    return get_kit("sg13g2", unit_build)


# Run a test once on each kit with an adapter
@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def kit(request, unit_build):
    return get_kit(request.param, unit_build)


# Run the dc, ramp and ac benches of the committed core at tt, once a session for each kit
@pytest.fixture(scope="session")
def bench_runs(tmp_path_factory):
    from pathlib import Path

    from tisane_tiles.post import ac_figures, dc_figures, ramp_figures
    from tisane_tiles.schematic import build_core, deck
    from tisane_tiles.sizing.kitdata import study_kit
    from tisane_tiles.sizing.ngspice import run_all

    root = Path(__file__).resolve().parents[1]
    done = {}

    def runs(kit_name):
        if kit_name in done:
            return done[kit_name]
        kit = study_kit(kit_name)
        build = tmp_path_factory.mktemp(f"benches_{kit_name}")
        netlist, conditions = build_core(kit_name, build, root / "design", root / "xschem")
        corner = kit.corner("tt")
        jobs = [(deck(kit, corner, conditions, netlist, bench, root / "benches"), build / bench)
                for bench in ("dc", "ramp", "ac")]
        print(f"\nrunning the dc, ramp and ac benches of {kit_name} at tt", flush=True)
        run_all(kit, jobs, workers=2)
        done[kit_name] = {"folder": build, "netlist": netlist, "conditions": conditions,
                          "dc": dc_figures(build / "dc"), "ramp": ramp_figures(build / "ramp"),
                          "ac": ac_figures(build / "ac")}
        return done[kit_name]

    return runs
