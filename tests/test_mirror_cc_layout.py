"""mirror_cc layout: a pin and label on metal for every net, one PCell instance per unit with the
same parameters, and strip, strap and bus widths from the kit's current densities, by hand."""
import dataclasses

import klayout.db as db
import pytest

from conftest import CASES
from sg13pa.prims import mirror_cc as mc
from sg13pa.prims import mirror_cc_layout as lay
from sg13pa.tech import export, layers

CASE = mc.params_from_toml(CASES / "mirror_cc_two_groups.toml")


@pytest.fixture(scope="module", params=["nmos", "pmos"])
def gds(request, tmp_path_factory):
    p = CASE if request.param == "nmos" else dataclasses.replace(CASE, device="pmos", bulk="VDD")
    dsn, _, _ = mc.mirror_cc(p)
    return p, export.write_gds(dsn, tmp_path_factory.mktemp("gds") / f"{request.param}.gds")




def test_every_net_pinned_on_metal(gds):
    p, path = gds
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    found = export.labels(ly, top)
    assert sorted(found) == sorted(mc.ports(p))          # G S O and the bulk
    for net, places in found.items():
        assert len(places) == 1, net
        metal, at = places[0]
        assert metal.startswith("Metal"), net
        point = db.Region(db.Box(at, at).enlarged(1, 1))
        assert not (db.Region(top.shapes(ly.find_layer(*layers.layer(metal, "pin")))) & point).is_empty(), net
        drawn = db.Region(top.begin_shapes_rec(ly.find_layer(*layers.layer(metal, "drawing"))))
        assert not (drawn & point).is_empty(), f"{net}: no {metal} under the pin"


def test_one_pcell_instance_per_unit(gds):
    p, path = gds
    ly = db.Layout()
    ly.read(str(path))
    names = [ly.cell(i.cell_index).name for i in ly.top_cell().each_inst()]
    devices = [n for n in names if n.startswith(p.device)]
    assert len(devices) == len(mc.units(p)) == 8
    assert len(set(devices)) == 1                        # one variant: the same w, l, ng everywhere
    assert not any(n.startswith(("ptap1", "ntap1")) for n in names)     # the ring is guard_ring's shapes
    ring = db.Region(ly.top_cell().shapes(ly.find_layer(*layers.layer("Activ")))).merged()
    assert [q.holes() for q in ring.each()] == [1]                      # one closed ring in the top cell


def test_pcell_and_model_take_the_total_width():
    assert mc.pcell_params("nmos", 2.0, 0.5, 2) == {"w": "4u", "l": "0.5u", "ng": "2"}
    assert mc.pcell_params("pmos", 0.35, 0.13, 3) == {"w": "1.05u", "l": "0.13u", "ng": "3"}
    dsn, _, _ = mc.mirror_cc(CASE)
    assert dsn.instances["XM1"].params == {"w": "2u", "l": "0.13u", "ng": "2"}


def test_straps_sized_by_hand():
    # l = 1 um, ng = 2, 1 mA a unit: the middle (drain) strip carries 1 mA -> Metal1 1.0 um at
    # 1 mA/um, 3 Via1 cuts at 0.4 mA. One unit per net in a row: 1 mA -> Metal2 0.5 um at 2 mA/um,
    # but the 3-cut Via1 column's Metal2, 3 x 0.19 + 2 x 0.22 + 2 x 0.05 = 1.11 um, sets the strap.
    # Two units per group: 2 mA -> Metal3 bus 1.0 um. GND (A's source, the bulk) drops onto the ring.
    p = dataclasses.replace(CASE, l_um=1.0, ma_per_unit=1.0)
    pl = lay.plan(p)
    assert pl.i_strip_ma == pytest.approx(1.0)
    assert pl.ws == pytest.approx(1.0) and pl.via_rows == 3
    assert pl.w_t["O"] == pytest.approx(1.11) and pl.w_t["S"] == pytest.approx(1.11)
    _, sizes, _ = mc.mirror_cc(p)
    assert sizes["bus_w_um"]["O"] == pytest.approx(1.0)
    assert sizes["bus_w_um"]["S"] == pytest.approx(1.0)
    assert "GND" not in sizes["bus_w_um"]


def test_rows_match_and_units_do_not_overlap():
    pl = lay.plan(CASE)
    assert pl.px >= pl.mg.activ[2] - pl.mg.activ[0] + lay.UNIT_GAP_X
    # every strap lies between the row's fingers and the next row's gate strap
    top = max(y + w / 2 for y, w in zip(pl.y_t.values(), pl.w_t.values()))
    assert top + lay.TRACK_SPACE <= pl.py + pl.g_y[0] + 1e-9


@pytest.mark.parametrize("tmpl,params,pins", [
    ("NMOS", {"w": "4u", "l": "0.5u", "ng": "2"}, {"S": "Metal1", "D": "Metal1", "G": "GatPoly"}),
    ("PMOS", {"w": "4u", "l": "0.5u", "ng": "2"}, {"S": "Metal1", "D": "Metal1", "G": "GatPoly"}),   # no pin shapes in the PCell
    ("NTAP1", {"w": "1u", "l": "2u"}, {"TIE": "Metal1"}),
    ("RPPD", {}, {"P": "Metal1", "M": "Metal1"}),
    ("CMIM", {}, {"c0": "TopMetal1", "c1": "Metal5"}),                                           # plates, no pin shapes
])
def test_template_pins(tmpl, params, pins):
    from sg13pa.tech import templates
    inst = getattr(templates, tmpl).generate(name="X", params=params)
    assert {k: str(v.layer[0]) for k, v in inst.pins.items()} == pins
