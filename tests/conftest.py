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
