# -----------------------------------------------------------------------------
# test_bench_wilson.py  the bias core's dc and zbias measurements on toys
# -----------------------------------------------------------------------------
"""The control sections of benches/prims/wilson_dc.sp (sink capacity) and wilson_zbias.sp (the
impedance peak above 100 MHz) on toys whose answers are known by hand."""
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _section(bench: str, start: str, end: str) -> str:
    text = (ROOT / "benches/prims" / bench).read_text()
    i, j = text.index(start), text.index(end)
    return text[i:j + len(end)]


def _figures(deck: str, tmp_path) -> dict:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench check cannot run")
    p = tmp_path / "toy.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, cwd=tmp_path)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}


# sink capacity: VB rises by r_lo x I up to 2 mA, then by r_hi x (I - 2 mA) more
SINK_TOY = """sink toy
IFORCE 0 n dc 0
VS n 0 0
BVB vb 0 V = {r_lo}*i(VS) + {r_hi}*max(i(VS) - 2m, 0)
"""


def _sink(r_lo: float, r_hi: float, tmp_path) -> float:
    ctl = ".control\n" + _section("wilson_dc.sp", "dc IFORCE 0 4m 50u", 'echo "sink_ma = $&sink_ma"') + "\n.endc\n"
    toy = SINK_TOY.replace("{r_lo}", str(r_lo)).replace("{r_hi}", str(r_hi))
    return _figures(toy + ctl + ".end\n", tmp_path)["sink_ma"]


def test_sink_holds_to_the_sweeps_end(tmp_path):
    # 0.45 ohm: 1.8 mV at 4 mA, under 2 mV, and every slope under 1.5 ohm
    assert _sink(0.45, 0.0, tmp_path) == pytest.approx(4.0)


def test_sink_just_past_the_rise(tmp_path):
    # 0.55 ohm: 2 mV is passed at 3.65 mA (73 steps), the last point held is 3.6 mA
    assert _sink(0.55, 0.0, tmp_path) == pytest.approx(3.6)


def test_sink_just_past_the_slope(tmp_path):
    # 0.2 + 1.31 ohm above 2 mA: a slope of 1.51 ohm at 2.05 mA, where VB has risen 0.47 mV
    assert _sink(0.2, 1.31, tmp_path) == pytest.approx(2.0)
    # 0.2 + 1.29 ohm: a slope of 1.49 ohm, so the 2 mV rise decides: 0.2 I + 1.29 (I - 2 mA) > 2 mV
    # from I = 3.08 mA on, and the last point held is 3.05 mA
    assert _sink(0.2, 1.29, tmp_path) == pytest.approx(3.05)


# zbias: a tank at VB (7 ohm, 1 nH with 1 mohm in series, 40 pF), resonant at 1/(2 pi sqrt(L C)),
# and across it a conductance that the sinking load point's DC current (through VSENSE) moves
ZB_TOY = """zbias toy
.param i_rev_a = 1m
.csparam i_rev = {i_rev_a}
IAC 0 vb dc 0 ac 1
IREV 0 vb dc 0
RP vb 0 7
LP vb m 1n
RLS m s 1m
VSENSE s 0 0
CP vb 0 40p
BG vb 0 I = v(vb) * ({g_quiet} + {g_step}*i(VSENSE)/1m)
"""


def _tank(f: float, g: float = 0.0) -> float:
    w = 2 * math.pi * f
    return abs(1 / (1 / 7 + g + 1j * w * 40e-12 + 1 / (1e-3 + 1j * w * 1e-9)))


def _zbias(g_quiet: float, g_sink: float, tmp_path) -> dict:
    toy = ZB_TOY.replace("{g_quiet}", f"{g_quiet:g}").replace("{g_step}", f"{g_sink - g_quiet:g}")
    return _figures(toy + _section("wilson_zbias.sp", ".control", ".endc") + "\n.end\n", tmp_path)


def test_zbias_peak_and_its_frequency(tmp_path):
    f0 = 1 / (2 * math.pi * math.sqrt(1e-9 * 40e-12))          # 796 MHz
    f = _zbias(0.0, 0.0, tmp_path)
    assert f["z_peak_ghz"] == pytest.approx(f0 / 1e9, rel=0.03)   # 100 points per decade: 2.3 % a step
    assert f["z_peak_ohm"] == pytest.approx(_tank(f0), rel=0.03)
    assert f["z_1khz_ohm"] == pytest.approx(_tank(1e3), rel=1e-3)
    # |Z| rises to the window's end, 100 MHz, which the quiescent sweep's points miss by 2.1 %
    assert f["z_quiescent_max_ohm"] == pytest.approx(_tank(100e6), rel=1e-4)
    assert f["z_max_ohm"] == pytest.approx(_tank(100e6), rel=1e-4)


def test_zbias_worst_load_point_in_both_orders(tmp_path):
    f = _zbias(0.5, 0.1, tmp_path)          # sinking lowers the conductance: the sinking point is worse
    assert f["z_sinking_max_ohm"] == pytest.approx(_tank(100e6, 0.1), rel=1e-3)
    assert f["z_max_ohm"] == pytest.approx(f["z_sinking_max_ohm"]) and f["z_max_ohm"] > f["z_quiescent_max_ohm"]
    f = _zbias(0.1, 0.5, tmp_path)          # and the other way round
    assert f["z_quiescent_max_ohm"] == pytest.approx(_tank(100e6, 0.1), rel=1e-3)
    assert f["z_max_ohm"] == pytest.approx(f["z_quiescent_max_ohm"]) and f["z_max_ohm"] > f["z_sinking_max_ohm"]
