# -----------------------------------------------------------------------------
# test_kit_missing.py  a missing kit ends make in one line
# -----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT


def _env(**extra):
    env = {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return {**env, **extra}


def _make_kit(env):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    return subprocess.run([make, "-s", "kit"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_unset_pdk_root_is_one_line():
    r = _make_kit(_env())
    assert r.returncode != 0
    assert r.stdout.splitlines() == [r.stdout.splitlines()[0]] and r.stdout.startswith("error: PDK_ROOT is not set")
    assert "Traceback" not in r.stdout + r.stderr


def test_pdk_root_without_the_kit_is_one_line(tmp_path):
    r = _make_kit(_env(PDK_ROOT=str(tmp_path / "nokit")))
    assert r.returncode != 0
    assert len(r.stdout.splitlines()) == 1 and "no SG13G2 kit at" in r.stdout and "nokit" in r.stdout


def test_kit_present_passes():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set in the test run: the kit check cannot be shown to pass")
    r = _make_kit(_env(PDK_ROOT=os.environ["PDK_ROOT"]))
    assert r.returncode == 0 and r.stdout == "", r.stdout + r.stderr


def test_build_without_the_kit_is_one_line():
    r = subprocess.run([sys.executable, "-m", "sg13pa.build"], cwd=ROOT, env=_env(), capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 1
    assert "Traceback" not in r.stderr and r.stderr.strip().count("\n") == 0
    assert r.stderr.startswith("error: PDK_ROOT is not set")
