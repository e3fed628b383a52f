"""The exporter's GDS of a two-unit array: each port's label on its metal's label layer, over a pin shape."""
import klayout.db as db
import pytest

from sg13pa.prims import npn_array as na
from sg13pa.tech import export, layers
from conftest import CASES

EXPECTED = {"C1": "TopMetal2", "C2": "TopMetal2", "B": "Metal2", "E": "TopMetal1", "GND": "Metal1"}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    p = na.params_from_toml(CASES / "npn_array_two_units.toml")
    dsn, _, _, _ = na.npn_array(p)
    return export.write_gds(dsn, tmp_path_factory.mktemp("gds") / "two_units.gds")




def test_labels_on_expected_layers(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    assert top.name == "two_units"
    found = export.labels(ly, top)
    assert sorted(found) == sorted(EXPECTED)
    for net, metal in EXPECTED.items():
        assert [m for m, _ in found[net]] == [metal], net
        pin = db.Region(top.shapes(ly.find_layer(*layers.layer(metal, "pin"))))
        drawn = db.Region(top.begin_shapes_rec(ly.find_layer(*layers.layer(metal, "drawing"))))
        point = db.Box(found[net][0][1], found[net][0][1]).enlarged(1, 1)
        assert not (pin & db.Region(point)).is_empty(), f"{net}: label not on a pin shape"
        assert not (drawn & db.Region(point)).is_empty(), f"{net}: no {metal} under the pin"


def test_two_npn13g2_instances(gds):
    ly = db.Layout()
    ly.read(str(gds))
    names = [ly.cell(i.cell_index).name for i in ly.top_cell().each_inst()]
    assert sum(n.startswith("npn13G2") for n in names) == 2
    assert not any(n.startswith("ptap1") for n in names)          # the ring is guard_ring's shapes
    ring = db.Region(ly.top_cell().shapes(ly.find_layer(*layers.layer("Activ")))).merged()
    assert [p.holes() for p in ring.each()] == [1]                 # one closed ring in the top cell
