# -----------------------------------------------------------------------------
# test_tm_stub_fit.py  the crowding-branch fit of the stub study
# -----------------------------------------------------------------------------
"""studies/tm_stub_fit/fit.py: the fit recovers known KAPPA and F_CROWD from solves made by the twin
itself; other than two sizes, or a garbled solve, fails."""
import importlib.util
import pathlib

import pytest

from sg13pa import design
from sg13pa.hand import tm_stub, tm_stub_check as chk
from sg13pa.prims import tm_stub as prim

# the two sizes the crowding branch was fitted at (studies/tm_stub_fit): TL_E and the feed stub
SIZES = [(p.w_um, p.s_um, p.d_um) for p in (prim.from_design(design.load("pa_output"), t) for t in ("tl_e", "tl_out"))]

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("tm_stub_fit", ROOT / "studies" / "tm_stub_fit" / "fit.py")
fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fit)


def twin_solves(kappa, f_crowd_hz):
    out = []
    for size in SIZES:
        m = tm_stub.model(*size, kappa=kappa, f_crowd_hz=f_crowd_hz)
        out.append(chk.CheckResult(fit.F_HZ, m.l_ph(fit.F_HZ), m.r_ohm(fit.F_HZ)))
    return out


@pytest.mark.parametrize("kappa, f_crowd_hz", [(0.6, 3.0e9), (0.75, 2.0e9)])
def test_recovers_known_values(kappa, f_crowd_hz):
    got = fit.fit(SIZES, twin_solves(kappa, f_crowd_hz))
    assert got[0] == pytest.approx(kappa, abs=1e-4) and got[1] == pytest.approx(f_crowd_hz, rel=1e-3)


def test_deviations_zero_at_the_source_values():
    devs = fit.deviations(SIZES, twin_solves(0.6, 3.0e9), 0.6, 3.0e9)
    assert len(devs) == 4 and max(abs(x) for x in devs) < 1e-12


def test_other_than_two_sizes_fails():
    with pytest.raises(ValueError, match="two design sizes"):
        fit.fit(SIZES[:1], twin_solves(0.6, 3.0e9)[:1])


def test_garbled_solve_fails():
    solves = twin_solves(0.6, 3.0e9)
    solves[1] = chk.CheckResult(fit.F_HZ, float("nan"), solves[1].r_ohm)
    with pytest.raises(ValueError):
        fit.fit(SIZES, solves)
