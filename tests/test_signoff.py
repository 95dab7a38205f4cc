# Sign-off of the primitive libraries

import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_primitive_library_signs_off(kit, capsys):
    with capsys.disabled():
        print(f"\nsignoff: building every {kit} primitive at three sizes", flush=True)
        subprocess.run([sys.executable, "-m", "tisane_tiles.build", "primitives", "--kit", kit],
                       cwd=ROOT, check=True)

        # Run the whole configuration and judge it by its exit status alone
        config = f"signoff/primitives_{kit}.toml"
        print(f"signoff: signoff run {config}", flush=True)
        started = time.monotonic()
        result = subprocess.run(["signoff", "run", config], cwd=ROOT)
        print(f"signoff: {config} took {time.monotonic() - started:.0f} s wall time", flush=True)
    assert result.returncode == 0, f"signoff run {config} exited {result.returncode}"
