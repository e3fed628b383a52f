"""The second calculation of the stub (filaments, sg13pa.hand.tm_stub_check): a straight bar against
hand formulas, the loop's DC resistance against the mitred-corner integral, the loop at two sizes
within 15 % of the model at 60 GHz, the fast mutual route against inductance.mutual_ph, bad input."""
import math
import random

import pytest

from sg13pa.hand import inductance as ind, tm_stub, tm_stub_check as chk
from sg13pa.hand.kit import KitError
from sg13pa.prims.params import ParamError

from test_tm_stub_model import SIZES, within

CROSS_TOL = 0.15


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
def test_loop_against_model(size):
    dc, hf = chk.loop_sweep(*size, [1e3, 60e9])
    w, s, d = size
    rsh = tm_stub.kit_topmetal2().rsh_ohm
    # mitred corners, each bundle's filaments in parallel: R = Rsh (6 / ln(1 + 2w/d) + 2 / ln((d + 2w - s) / (d - s)))
    hand_r = rsh * (6 / math.log(1 + 2 * w / d) + 2 / math.log((d + 2 * w - s) / (d - s)))
    assert within(dc.r_ohm, hand_r, 0.005)
    m = tm_stub.model(*size)
    assert within(dc.l_ph, m.l_dc_h * 1e12, 0.05)               # at DC the two L agree closer still
    for x, ref in ((hf.l_ph, m.l_ph(60e9)), (hf.r_ohm, m.r_ohm(60e9))):
        assert within(x, ref, CROSS_TOL), (size, x, ref)
        assert not within(2 * x, ref, CROSS_TOL) and not within(x / 2, ref, CROSS_TOL)
    assert hf.r_ohm > 3 * dc.r_ohm and hf.l_ph < dc.l_ph      # skin effect and crowding present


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
