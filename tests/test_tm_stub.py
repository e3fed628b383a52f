# -----------------------------------------------------------------------------
# test_tm_stub.py  tm_stub generator limits, drawing and netlist forms
# -----------------------------------------------------------------------------
"""tm_stub refuses each size just past its limit and writes nothing; the drawn loop is closed but
for the gap, with the IND marker, pins and labels on the layers the kit's LVS deck reads."""
import copy

import klayout.db as db
import pytest

from sg13pa import build, design
from sg13pa.netlist import testcells
from sg13pa.prims import tm_stub as ts
from sg13pa.prims import tm_stub_layout as tsl
from sg13pa.prims.params import ParamError
from sg13pa.tech.layers import layer

OK = dict(name="tm_stub_x", w_um=6.0, s_um=4.0, d_um=25.0)


def test_limits_from_the_kit():
    # TM2.a = TM2.b = 2.0 um, Slt.c = 30 um; inductor2 PCell Wmin 2u, Smin 2.1u, Dmin 15.48u
    assert ts.limits() == {"w_min": 2.0, "w_max": 30.0, "s_min": 2.1, "d_min": 15.48}
    assert ts.d_max(6.0) == 56.5


@pytest.mark.parametrize("kw, param", [
    (dict(w_um=1.995), "w_um"), (dict(w_um=30.005), "w_um"), (dict(w_um=4.002), "w_um"),
    (dict(w_um=True), "w_um"), (dict(w_um=float("nan")), "w_um"),
    (dict(d_um=15.47), "d_um"), (dict(d_um=56.51), "d_um"), (dict(d_um=25.005), "d_um"), (dict(d_um="25u"), "d_um"),
    (dict(s_um=2.09), "s_um"), (dict(s_um=25.0), "s_um"), (dict(s_um=4.005), "s_um"),
    (dict(name="1x"), "name"),
])
def test_refused_just_past_each_limit(kw, param):
    with pytest.raises(ParamError) as e:
        ts.stub_params(**(OK | kw))
    assert e.value.param == param


@pytest.mark.parametrize("kw", [dict(w_um=2.0), dict(w_um=30.0, d_um=32.5), dict(d_um=15.48), dict(d_um=56.5),
                                dict(s_um=2.1), dict(s_um=24.99), dict(w_um=4.005)])
def test_accepted_at_each_limit(kw):
    ts.stub_params(**(OK | kw))


def test_nothing_written_for_an_illegal_size(tmp_path):
    dsg = copy.deepcopy(design.load("pa_output"))
    dsg["tl_out"]["s_um"] = dsg["tl_out"]["d_um"]        # t_tm_stub (legal) comes first, t_tm_stub_out fails
    with pytest.raises(ParamError):
        build.write_tm_stub_cells(dsg, build=tmp_path)
    assert not any(tmp_path.rglob("*"))


@pytest.mark.parametrize("drop", ["w_um", "s_um", "d_um"])
def test_missing_size_fails(drop):
    dsg = copy.deepcopy(design.load("pa_output"))
    del dsg["tl_e"][drop]
    with pytest.raises(ParamError):
        ts.from_design(dsg, "tl_e")
    with pytest.raises(ParamError):
        ts.from_design({}, "tl_e")


def drawn(p):
    ly, top, _ = tsl.draw(p, "t_tm_stub")
    def region(name, purpose="drawing"):
        return db.Region(top.begin_shapes_rec(ly.layer(*layer(name, purpose)))).merged()
    def texts(name, purpose):
        it = top.begin_shapes_rec(ly.layer(*layer(name, purpose)))
        out = []
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return out
    return region, texts


@pytest.mark.parametrize("w, s, d", [(6.0, 4.0, 25.0), (2.0, 60.49, 60.5), (30.0, 2.1, 32.5)])
def test_loop_closed_but_for_the_gap(w, s, d):
    p = ts.stub_params("tm_stub_x", w, s, d)
    region, texts = drawn(p)
    ind = region("IND")
    o = p.outer
    box = db.Box(round(o.x0 * 1000), round(o.y0 * 1000), round(o.x1 * 1000), round(o.y1 * 1000))
    assert (ind ^ db.Region(box)).is_empty() and (region("PWell", "block") ^ db.Region(box)).is_empty()
    loop = region("TopMetal2") & ind
    polys = list(loop.each())
    assert len(polys) == 1 and polys[0].holes() == 0                    # open: one C-shaped line
    gap = db.Region(db.Box(round(-s * 500), 0, round(s * 500), round(w * 1000)))
    closed = list((loop + gap).merged().each())
    assert len(closed) == 1 and closed[0].holes() == 1                  # the gap closes it
    hole = db.Polygon(list(closed[0].each_point_hole(0)))
    assert hole.bbox().width() == hole.bbox().height() == round(d * 1000)
    assert (loop & gap).is_empty()


def test_marker_pins_and_labels():
    p = ts.stub_params(**OK)
    region, texts = drawn(p)
    assert [t[0] for t in texts("TEXT", "drawing")] == ["inductor2"]
    pins = list(region("IND", "pin").each())
    assert len(pins) == 2
    tm2 = region("TopMetal2")
    for pin in pins:
        b = pin.bbox()
        assert b.bottom < 0 < b.top                                    # across the marker's bottom edge
        assert not (tm2 & db.Region(pin)).is_empty()
    labels = {t[0]: t for t in texts("IND", "label")}
    assert set(labels) == {"LA", "LB"} and labels["LA"][1] < 0 < labels["LB"][1]   # LA left of the gap
    for net, x, y in labels.values():
        assert any(pin.bbox().contains(db.Point(x, y)) for pin in pins)
    ports = {t[0] for t in texts("TopMetal2", "label")}
    assert ports == {"LA", "LB"} and not region("TopMetal2", "pin").is_empty()
    assert {t[0] for t in texts("Metal1", "label")} == {"GND"}


def test_netlist_forms():
    p = ts.from_design(design.load("pa_output"), "tl_e")
    sim = testcells.tm_stub_cell(p, "t_tm_stub", "design/pa_output.toml [tl_e]")
    lvs = testcells.tm_stub_cell(p, "t_tm_stub", "design/pa_output.toml [tl_e]", form="lvs")
    size = f"w={p.w_um:g}u s={p.s_um:g}u d={p.d_um:g}u nr_r=1"
    assert f"XL1 LA LB GND inductor2 {size}\n" in sim
    assert f"L1 LA LB GND inductor {size}\n" in lvs and "XL1" not in lvs
    assert ".subckt t_tm_stub LA LB GND\nX1 LA LB GND tm_stub_tl_e\n" in sim
    with pytest.raises(ValueError):
        testcells.tm_stub_cell(p, "t_tm_stub", "x", form="cdl")
