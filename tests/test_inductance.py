"""Partial inductance of bars: hand formulas, identities, illegal bars, and the kit's heights."""
import math

import numpy as np
import pytest

from sg13pa.hand import inductance as ind
from sg13pa.hand.kit import KitError
from sg13pa.tech.draw import Box

from conftest import CASES

STACK = CASES / "inductance" / "stack_two_metals.lyd25"
MU0_2PI_PH_PER_UM = 0.2


def close(value, ref, tol):
    return abs(value / ref - 1) <= tol


def rosa_self_ph(l, w, t):
    """Grover/Rosa, straight bar, l >> w, t."""
    return MU0_2PI_PH_PER_UM * l * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def filament_mutual_ph(l, d):
    """Grover, two equal parallel filaments side by side at distance d."""
    return MU0_2PI_PH_PER_UM * l * (math.log(l / d + math.sqrt(1 + l**2 / d**2)) - math.sqrt(1 + d**2 / l**2) + d / l)


def test_self_against_rosa():
    L = ind.self_ph(ind.Bar(0, 0, 1000, 3, 6.43, 2.0, "x"))      # 1 mm TopMetal1-like bar
    hand = rosa_self_ph(1000, 3, 2.0)
    assert close(L, hand, 0.03)
    assert not close(2 * L, hand, 0.03) and not close(L / 2, hand, 0.03)


def test_self_of_long_thin_bar_against_rosa():
    # l / w = 5000: the series route; a Hoer-Love sum alone would have no digits left here
    L = ind.self_ph(ind.Bar(0, 0, 0.2, 1000, 2.0, 0.49, "y"))
    assert close(L, rosa_self_ph(1000, 0.2, 0.49), 0.03)


def test_mutual_of_thin_bars_against_filaments():
    l, d, s = 100.0, 5.0, 0.01
    M = ind.mutual_ph(ind.Bar(0, 0, l, s, 0, s, "x"), ind.Bar(0, d, l, d + s, 0, s, "x"))
    hand = filament_mutual_ph(l, d)
    assert close(M, hand, 0.01)
    assert not close(2 * M, hand, 0.01) and not close(M / 2, hand, 0.01)


def test_both_routes_agree_where_both_hold():
    a = ind.Bar(0, 0, 300, 2, 0, 0.49, "x")
    for gap in (2.0, 3.0):                         # at and just past the switch (gap = largest side, 2 um)
        b = ind.Bar(50, 2 + gap, 400, 4 + gap, 1.0, 2.0, "x")
        assert ind._near(a.frame(), b.frame()) == pytest.approx(ind._far(a.frame(), b.frame()), rel=1e-9)


def test_series_agrees_with_hoer_love_where_both_hold(monkeypatch):
    # cross-section extent 2.06 um, so K_ASYM x extent = 20.6 um: l = 4 um lies below the switch
    # (Hoer-Love), 21 and 40 um past it (series). Up to 40 um Hoer-Love alone holds 1e-11 (at 100 um
    # only 3e-10, the loss the series avoids), so there the two routes must agree
    for bar in (ind.Bar(0, 0, 4, 2, 0, 0.49, "x"), ind.Bar(0, 0, 21, 2, 0, 0.49, "x"),
                ind.Bar(0, 0, 2, 40, 0, 0.49, "y")):
        mixed = ind.self_ph(bar)
        monkeypatch.setattr(ind, "K_ASYM", math.inf)
        assert ind.self_ph(bar) == pytest.approx(mixed, rel=1e-10)
        monkeypatch.undo()


def test_symmetry_and_rotation():
    a = ind.Bar(0, 0, 40, 3, 6.43, 2.0, "x")
    near, far = ind.Bar(10, 1, 70, 9, 5.09, 0.49, "x"), ind.Bar(-20, 30, 15, 32, 5.09, 0.49, "x")
    for b in (near, far):
        assert ind.mutual_ph(a, b) == pytest.approx(ind.mutual_ph(b, a), rel=1e-9)   # rounding of the near route
        turned = [ind.Bar(p.y0, p.x0, p.y1, p.x1, p.z_um, p.t_um, "y") for p in (a, b)]
        assert ind.mutual_ph(*turned) == pytest.approx(ind.mutual_ph(a, b), rel=1e-9)
    assert ind.mutual_ph(a, a) == ind.self_ph(a)


def test_perpendicular_bars_do_not_couple():
    assert ind.mutual_ph(ind.Bar(0, 0, 20, 2, 0, 1, "x"), ind.Bar(0, 0, 2, 20, 0, 1, "y")) == 0.0


def test_go_and_return_loop():
    a, b = ind.Bar(0, 0, 20, 10, 6.43, 2.0, "x"), ind.Bar(0, 0, 20, 10, 5.09, 0.49, "x")
    L1, L2, M = ind.self_ph(a), ind.self_ph(b), ind.mutual_ph(a, b)
    loop = ind.loop_ph([(a, +1), (b, -1)])
    assert loop == pytest.approx(L1 + L2 - 2 * M, rel=1e-12)
    assert 0 < loop < min(L1, L2)
    assert np.allclose(ind.matrix_ph([a, b]), [[L1, M], [M, L2]], rtol=1e-12)


def test_split_bar_sums_to_whole():
    # uniform current: a bar split across its width, each part carrying its share, is the same bar
    whole = ind.self_ph(ind.Bar(0, 0, 500, 10, 5.09, 0.49, "x"))
    parts = [(ind.Bar(0, 0, 500, 4, 5.09, 0.49, "x"), 0.4), (ind.Bar(0, 4, 500, 10, 5.09, 0.49, "x"), 0.6)]
    assert ind.loop_ph(parts) == pytest.approx(whole, rel=1e-9)


def test_wide_plates_tend_to_parallel_plate():
    # w >> gap: mu0 l (gap + (t1 + t2) / 3) / w, the last term the field inside uniformly fed plates
    l, w = 10000.0, 1000.0
    loop = ind.loop_ph([(ind.Bar(0, 0, l, w, 6.43, 2.0, "x"), 1), (ind.Bar(0, 0, l, w, 5.09, 0.49, "x"), -1)])
    h_eff = (6.43 - 5.58) + (2.0 + 0.49) / 3
    assert close(loop, 2 * math.pi * MU0_2PI_PH_PER_UM * l * h_eff / w, 0.02)


@pytest.mark.parametrize("args", [
    (0, 0, 0, 2, 0, 1, "x"),            # zero length
    (0, 2, 10, 1, 0, 1, "x"),           # y1 < y0
    (0, 0, 10, 2, 0, 0, "x"),           # zero thickness
    (0, 0, 10, 2, 0, -0.5, "y"),        # negative thickness
    (0, 0, 10, 2, 0, 1, "z"),           # no vertical bars
    (0, 0, math.nan, 2, 0, 1, "x"),
])
def test_illegal_bars_refused(args):
    with pytest.raises(ValueError):
        ind.Bar(*args)


def test_illegal_loops_refused():
    with pytest.raises(ValueError, match="no bars"):
        ind.loop_ph([])
    with pytest.raises(ValueError, match="finite"):
        ind.loop_ph([(ind.Bar(0, 0, 10, 2, 0, 1, "x"), math.inf)])


def test_stack_reader_own_case():
    st = ind.read_beol_stack(STACK)
    assert st["TopMetal1"] == ind.Level(3.0, 1.5) and st["Metal5"] == ind.Level(2.0, 0.25)
    bar = ind.layer_bar("Metal5", Box(1, 2, 11, 4), "x", stack=st)
    assert bar == ind.Bar(1, 2, 11, 4, 2.0, 0.25, "x")
    with pytest.raises(KitError, match="Metal3"):
        ind.layer_bar("Metal3", Box(1, 2, 11, 4), "x", stack=st)
    with pytest.raises(ValueError, match="Metal9"):
        ind.layer_bar("Metal9", Box(1, 2, 11, 4), "x", stack=st)


@pytest.mark.parametrize("old,new,msg", [
    ("height: 0.250", "height: 0.2S0", "not a number"),
    ("zstart: 2.000", "zstart 2.000", "not in the form"),
    ("height: 0.250", "height: 0", "positive height"),
    ('name:"Via4"', 'name:"Metal5"', "twice"),
    ("z(", "zz(", "no z"),
])
def test_stack_reader_garbled(tmp_path, old, new, msg):
    bad = tmp_path / "bad.lyd25"
    bad.write_text(STACK.read_text().replace(old, new))
    with pytest.raises(KitError, match=msg):
        ind.read_beol_stack(bad)


def test_stack_reader_missing_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        ind.read_beol_stack(tmp_path / "none.lyd25")


def test_kit_stack():
    # read at run time from the kit's 2.5-D BEOL view
    tm1 = ind.layer_bar("TopMetal1", Box(0, 0, 20, 10), "x")
    m5 = ind.layer_bar("Metal5", Box(0, 0, 20, 10), "x")
    assert (tm1.z_um, tm1.t_um) == pytest.approx((6.43, 2.0))
    assert (m5.z_um, m5.t_um) == pytest.approx((5.09, 0.49))
