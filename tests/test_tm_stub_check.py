# -----------------------------------------------------------------------------
# test_tm_stub_check.py  filament solve and the stub model's agreement
# -----------------------------------------------------------------------------
"""The second calculation of the stub (filaments, sg13pa.hand.tm_stub_check): a straight bar against
hand formulas, the loop's DC resistance against the mitred-corner integral, the model (twin and
ngspice) within 8 % of it in L and R at 60 GHz at the design sizes, the window's edges, the model
with a planted R error failing it, the fast mutual route against inductance.mutual_ph, bad input."""
import copy
import json
import math
import os
import random
import subprocess
import sys

import pytest

from sg13pa import design
from sg13pa.hand import inductance as ind, tm_stub, tm_stub_check as chk
from sg13pa.hand.kit import KitError
from sg13pa.prims.params import ParamError

from test_tm_stub_model import SIZES, ac_lr, needs_ngspice, patched_copy, within

F0 = 60e9
PLANTED = ["tm_stub_r_x125.patch", "tm_stub_gmd_sign.patch"]


@pytest.fixture(scope="module")
def solves():
    """The filament solve at DC and 60 GHz at each design size (about 10 to 20 s a size)."""
    return {size: chk.loop_sweep(*size, [1e3, F0]) for size in SIZES}


def rosa_self_ph(l, w, t):
    return 0.2 * l * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def test_fast_route_equals_mutual_ph():
    bars = [f.bar for f in chk.loop_filaments(6, 10, 28, 8, 6)]
    pairs = [(a, b) for i, a in enumerate(bars) for b in bars[i + 1:]
             if a.axis == b.axis and chk._is_far(a, b)]
    random.Random(1).shuffle(pairs)
    pairs = pairs[:60]
    fast = chk._fast_mutual_ph([a for a, _ in pairs], [b for _, b in pairs])
    for (a, b), m in zip(pairs, fast):
        assert m == pytest.approx(ind.mutual_ph(a, b), rel=1e-5)


def test_bar_at_low_frequency_against_hand():
    k = tm_stub.kit_topmetal2()
    for l, w in ((100.0, 6.0), (50.0, 3.0)):
        b = chk.bar_lr(l, w, 1e3, nw=8, nt=6)
        hand_r, hand_l = k.rsh_ohm * l / w, rosa_self_ph(l, w, k.t_um)
        assert within(b.r_ohm, hand_r, 1e-6)
        assert within(b.l_ph, hand_l, 0.02)
        assert not within(2 * b.l_ph, hand_l, 0.02) and not within(b.l_ph / 2, hand_l, 0.02)
        assert not within(2 * b.r_ohm, hand_r, 0.02) and not within(b.r_ohm / 2, hand_r, 0.02)


def test_bar_at_60ghz_against_wheeler():
    # Wheeler's rule on Rosa's formula: R = (2 / pi) Rs (l / (w + t) - 0.2235); the filaments give 4 to 7 % more
    k = tm_stub.kit_topmetal2()
    rs = math.sqrt(math.pi * 60e9 * tm_stub.MU0 * k.rsh_ohm * k.t_um * 1e-6)
    for l, w in ((100.0, 6.0), (50.0, 3.0)):
        hand = 2 / math.pi * rs * (l / (w + k.t_um) - 0.2235)
        r = chk.bar_lr(l, w, 60e9).r_ohm
        assert within(r, hand, 0.10)
        assert not within(2 * r, hand, 0.10) and not within(r / 2, hand, 0.10)


@pytest.mark.parametrize("size", SIZES)
def test_loop_at_dc_and_skin(solves, size):
    dc, hf = solves[size]
    w, s, d = size
    rsh = tm_stub.kit_topmetal2().rsh_ohm
    # mitred corners, each bundle's filaments in parallel: R = Rsh (6 / ln(1 + 2w/d) + 2 / ln((d + 2w - s) / (d - s)))
    hand_r = rsh * (6 / math.log(1 + 2 * w / d) + 2 / math.log((d + 2 * w - s) / (d - s)))
    assert within(dc.r_ohm, hand_r, 0.005)
    assert within(dc.l_ph, tm_stub.model(*size).l_dc_h * 1e12, 0.05)
    assert hf.r_ohm > 3 * dc.r_ohm and hf.l_ph < dc.l_ph      # skin effect and crowding present


def test_window_is_eight_percent():
    assert chk.TOL == 0.08


def check_fails(results) -> list[str]:
    """Quantities past the window at any size, as 'size L' or 'size R'."""
    return [f"{size} {a.quantity}" for size, pair in results for a in pair if not a.ok]


def test_twin_against_filaments(solves):
    got = [(size, chk.compare(m.l_ph(F0), m.r_ohm(F0), solves[size][1]))
           for size, m in ((size, tm_stub.model(*size)) for size in SIZES)]
    assert check_fails(got) == [], got


@needs_ngspice
def test_model_in_ngspice_against_filaments(tmp_path, solves):
    got = [(size, chk.compare(l_ph, r_ohm, solves[size][1])) for size, (l_ph, r_ohm) in zip(SIZES, ac_lr(tmp_path, SIZES, F0))]
    assert check_fails(got) == [], got


@pytest.mark.parametrize("quantity", ["L", "R"])
@pytest.mark.parametrize("factor, ok", [(1.079, True), (0.921, True), (1.081, False), (0.919, False)])
def test_window_edges(quantity, factor, ok):
    solve = chk.CheckResult(F0, 48.0, 0.88)
    l_ph, r_ohm = (48.0 * factor, 0.88) if quantity == "L" else (48.0, 0.88 * factor)
    a_l, a_r = chk.compare(l_ph, r_ohm, solve)
    assert (a_l.quantity, a_r.quantity) == ("L", "R")
    moved, kept = (a_l, a_r) if quantity == "L" else (a_r, a_l)
    assert moved.ok is ok and kept.ok
    assert moved.deviation == pytest.approx(factor - 1, rel=1e-9)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -48.0, None, True, "48"])
def test_compare_refuses_garbled_values(bad):
    good = chk.CheckResult(F0, 48.0, 0.88)
    for args in ((bad, 0.88, good), (48.0, bad, good), (48.0, 0.88, chk.CheckResult(F0, bad, 0.88)),
                 (48.0, 0.88, chk.CheckResult(F0, 48.0, bad))):
        with pytest.raises(ValueError):
            chk.compare(*args)


@pytest.mark.parametrize("tol", [0.0, 1.0, -0.08, float("nan")])
def test_compare_refuses_a_bad_window(tol):
    with pytest.raises(ValueError, match="tolerance"):
        chk.compare(48.0, 0.88, chk.CheckResult(F0, 48.0, 0.88), tol)


TWIN_SCRIPT = """
import json, sys
from sg13pa.hand import tm_stub
sizes = json.loads(sys.argv[1])
print(json.dumps({"file": tm_stub.__file__, "lr": [[m.l_ph(60e9), m.r_ohm(60e9)] for m in (tm_stub.model(*s) for s in sizes)]}))
"""


@needs_ngspice
@pytest.mark.parametrize("patch", PLANTED)
def test_planted_r_error_fails_the_check(tmp_path, solves, patch):
    root = patched_copy(tmp_path, patch)
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    r = subprocess.run([sys.executable, "-c", TWIN_SCRIPT, json.dumps(SIZES)], capture_output=True, text=True,
                       env=env, timeout=120)
    assert r.returncode == 0, r.stderr
    twin = json.loads(r.stdout)
    assert twin["file"].startswith(str(root))                    # the patched copy, not the installed source
    spice = ac_lr(tmp_path, SIZES, F0, model=root / "models" / "tm_stub.lib")
    for got in (twin["lr"], spice):
        fails = check_fails([(size, chk.compare(l_ph, r_ohm, solves[size][1])) for size, (l_ph, r_ohm) in zip(SIZES, got)])
        assert fails and all(f.endswith(" R") for f in fails), (patch, got, fails)


def test_design_check_reads_the_design(monkeypatch, capsys):
    # the filament solve replaced by the twin's own values times a factor: within, then past the window
    def fake(factor):
        def loop_lr(w, s, d):
            m = tm_stub.model(w, s, d)
            return chk.CheckResult(F0, m.l_ph(F0), m.r_ohm(F0) * factor)
        return loop_lr
    monkeypatch.setattr(chk, "loop_lr", fake(1.0))
    assert chk.design_main() == 0
    out = capsys.readouterr().out
    for w, s, d in SIZES:
        assert f"w={w:g} s={s:g} d={d:g} R" in out
    monkeypatch.setattr(chk, "loop_lr", fake(1 / 1.09))
    assert chk.design_main() == 1 and "PAST" in capsys.readouterr().out
    dsg = copy.deepcopy(design.load("pa_output"))
    del dsg["tl_out"]["d_um"]
    with pytest.raises(ParamError):
        chk.design_main(dsg)


def test_bad_input_fails():
    with pytest.raises(ParamError):
        chk.loop_filaments(6, 30, 28)
    with pytest.raises(KitError, match="TopMetal2"):
        chk.loop_filaments(6, 10, 28, stack={"Metal5": ind.Level(4.0, 0.49)})
    with pytest.raises(ValueError):
        chk.loop_sweep(6, 10, 28, [0.0], nw=2, nt=2)
    with pytest.raises(ValueError):
        chk.bar_lr(-1.0, 6.0, 60e9)
    fils = chk.loop_filaments(6, 10, 28, 2, 2)
    with pytest.raises(ValueError):
        chk.bundle_impedance_ohm(fils, 60e9, 0.0)


def test_kit_thickness_one_figure():
    # filament heights come from the kit's 2.5-D view, resistivity from its ITF: the two must agree
    assert ind._kit_stack()["TopMetal2"].t_um == pytest.approx(tm_stub.kit_topmetal2().t_um, rel=1e-9)
