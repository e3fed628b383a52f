# -----------------------------------------------------------------------------
# test_tian.py  the loop bench's Tian probe on a known loop
# -----------------------------------------------------------------------------
"""The loop bench's Tian probe on a loop whose return ratio is known: the control section of
benches/prims/wilson_loop.sp runs on a toy loop with its node and source names.

Toy: CS drives a transconductance of 10 mS into R 1 kohm || C 1 pF, an ideal buffer returns it
through Ro = 100 ohm to CQ, and CS is loaded by Rb = 1 kohm. The return ratio is
T = 10 x 1000/1100 / (1 + j f/159.15 MHz): T(0) = 9.091, |T| = 1 at 159.15 MHz x sqrt(9.091^2 - 1)
= 1.438 GHz, where the phase is -atan(9.036) = -83.7 deg: pm_deg = 96.3."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOY = """tian toy
G1 n 0 cs 0 10m
R1 n 0 1k
C1 n 0 1p
E1 ao 0 n 0 1
Ro ao cq 100
Rb cs 0 1k
VI cs cq dc 0 ac 1
II 0 cs dc 0 ac 0
"""


def _control() -> str:
    text = (ROOT / "benches/prims/wilson_loop.sp").read_text()
    m = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert m, "no .control section in the loop bench"
    return m.group(0)


def _figures(deck: str, tmp_path) -> dict:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the Tian check cannot run")
    p = tmp_path / "tian.sp"
    p.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, cwd=tmp_path).stdout
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def test_known_loop(tmp_path):
    f = _figures(TOY + _control() + "\n.end\n", tmp_path)
    assert f["t_dc"] == pytest.approx(10 * 1000 / 1100, rel=1e-3)
    assert f["ugf_mhz"] == pytest.approx(1438.0, rel=0.05)          # 50 points per decade: one step
    assert f["pm_deg"] == pytest.approx(96.3, abs=1.0)


def test_positive_feedback_gives_no_margin(tmp_path):
    # the transconductance's sign swapped: T(0) is negative and no phase margin near 96 deg is printed
    f = _figures(TOY.replace("G1 n 0 cs 0 10m", "G1 0 n cs 0 10m") + _control() + "\n.end\n", tmp_path)
    assert f["t_dc"] < 0
    assert abs(f.get("pm_deg", 0.0) - 96.3) > 10


def test_no_fall_through_one_gives_no_margin(tmp_path):
    # 100 S: |T| = 1 near 1.4 THz, past the sweep's 20 GHz, so no crossing and no margin is printed
    f = _figures(TOY.replace("G1 n 0 cs 0 10m", "G1 n 0 cs 0 100") + _control() + "\n.end\n", tmp_path)
    assert f["t_dc"] > 1000 and "pm_deg" not in f and "ugf_mhz" not in f
