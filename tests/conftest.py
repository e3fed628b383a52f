import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_generator():
    """Run the npn_array generator as `make` users do; returns (exit code, stderr)."""
    def run(params: pathlib.Path, gds: pathlib.Path):
        r = subprocess.run([sys.executable, "-m", "sg13pa.prims.npn_array", str(params), str(gds)],
                           capture_output=True, text=True, cwd=ROOT)
        return r.returncode, r.stderr
    return run
