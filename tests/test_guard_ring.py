"""guard_ring refuses a width, pitch, strap or well enclosure just past each kit rule, and
draws a closed ring whose contacts keep the kit's sizes, spaces and enclosures."""
import itertools

import klayout.db as db
import pytest

from sg13pa import design
from sg13pa.prims import guard_ring as gr
from sg13pa.prims import guard_ring_layout as grl
from sg13pa.prims.params import ParamError
from sg13pa.tech.draw import Box
from sg13pa.tech.rules import rule

INNER = Box(0.0, 0.0, 12.0, 8.0)


@pytest.mark.parametrize("kw, param", [
    (dict(w_um=0.295), "w_um"),                        # Cnt.a + 2 Cnt.c = 0.30 um
    (dict(w_um=1.0, pitch_um=0.335), "pitch_um"),      # Cnt.a + Cnt.b = 0.34 um
    (dict(w_um=2.0, pitch_um=0.355), "pitch_um"),      # 6 rows: Cnt.a + Cnt.b1 = 0.36 um
    (dict(w_um=1.0, m1_w_um=0.255), "m1_w_um"),        # a contact with M1.c1 each side: 0.26 um
    (dict(w_um=1.0, m1_w_um=1.005), "m1_w_um"),        # wider than the diffusion
    (dict(kind="n", w_um=1.0, nwell_enc_um=0.235), "nwell_enc_um"),   # NW.e = 0.24 um
    (dict(w_um=0.5, kind="x"), "kind"),
    (dict(w_um=0.5, net="1GND"), "net"),
    (dict(w_um=0.5, inner=Box(0.0, 0.0, 12.0025, 8.0)), "inner.x1"),
    (dict(w_um=0.5, inner=Box(0.0, 0.0, 0.0, 8.0)), "inner"),
])
def test_refused_just_past_each_rule(kw, param):
    args = dict(kind="p", inner=INNER, net="GND") | kw
    with pytest.raises(ParamError) as e:
        gr.ring_params(**args)
    assert e.value.param == param


@pytest.mark.parametrize("kw", [dict(w_um=0.30), dict(w_um=1.0, pitch_um=0.34), dict(w_um=2.0, pitch_um=0.36),
                                dict(w_um=1.0, m1_w_um=0.26), dict(kind="n", w_um=1.0, nwell_enc_um=0.24)])
def test_accepted_at_each_rule(kw):
    gr.ring_params(**(dict(kind="p", inner=INNER, net="GND") | kw))


def region(shapes, name):
    r = db.Region()
    for layer, b in shapes:
        if layer == name:
            r.insert(db.Box(round(b.x0 * 1000), round(b.y0 * 1000), round(b.x1 * 1000), round(b.y1 * 1000)))
    return r.merged()


@pytest.mark.parametrize("kind, w, m1_w", [("p", 0.5, None), ("n", 1.0, None), ("p", 2.0, 1.2)])
def test_ring_closed_and_contacts_legal(kind, w, m1_w):
    p = gr.ring_params(kind, INNER, w, "GND", m1_w_um=m1_w)
    sh = gr.shapes(p)
    activ, m1, cont = region(sh, "Activ"), region(sh, "Metal1"), region(sh, "Cont")
    polys = list(activ.each())
    assert len(polys) == 1 and polys[0].holes() == 1                      # closed at the corners
    assert len(list(m1.each())) == 1 and next(m1.each()).holes() == 1
    cuts = [c for layer, c in gr.shapes(p) if layer == "Cont"]
    a = rule("Cnt_a")
    assert all(abs(c.w - a) < 1e-6 and abs(c.h - a) < 1e-6 for c in cuts)
    assert (cont - activ.sized(-round(rule("Cnt_c") * 1000))).is_empty()            # Cnt.c
    assert (cont - m1.sized(-round(rule("M1_c1") * 1000))).is_empty()              # M1.c1 all round
    space = min(max(max(c.x0 - d.x1, d.x0 - c.x1), max(c.y0 - d.y1, d.y0 - c.y1))
                for c, d in itertools.combinations(cuts, 2))
    assert space >= rule("Cnt_b") - 1e-6
    # every point of the ring is near a contact: the check's reach, with room
    assert (activ - cont.sized(2000)).is_empty()
    if kind == "p":
        psd = region(sh, "pSD")
        assert (activ.sized(round(rule("pSD_c1") * 1000)) - psd).is_empty()
        assert region(sh, "NWell").is_empty()
    else:
        nw = region(sh, "NWell")
        assert (activ.sized(round(p.nwell_enc_um * 1000)) - nw).is_empty() and region(sh, "pSD").is_empty()


def test_pin_on_the_strap():
    p = gr.ring_params("p", INNER, 0.5, "GND")
    b = gr.pin_box(p)
    assert p.outer.x0 <= b.x0 and b.x1 <= p.inner.x0 and p.inner.y0 <= b.y0 < b.y1 <= p.inner.y1


def test_test_cell_refuses_bad_sizes():
    d = design.load("t_guard_ring")
    grl.from_design(d)
    with pytest.raises(ParamError) as e:
        grl.from_design(d | {"pmos": d["pmos"] | {"ng": 2}})
    assert e.value.param == "pmos.ng"
    with pytest.raises(ParamError) as e:
        grl.from_design(d | {"npn": d["npn"] | {"pitch_um": 6.695}})
    assert e.value.param == "npn.pitch_um"
