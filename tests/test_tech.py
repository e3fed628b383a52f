"""The SG13G2 technology readers: real kit values, and missing or garbled inputs fail."""
import pytest

from sg13pa.tech import draw, em, kit, layers, rules


def test_layers_from_kit():
    assert layers.layer("Metal1") == (8, 0)
    assert layers.layer("Metal1", "pin") == (8, 2)
    assert layers.layer("TopMetal2", "label") == (134, 25)
    assert layers.layer("Activ") == (1, 0)


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError):
        layers.layer("Metal9")


def test_garbled_map_line_fails():
    with pytest.raises(kit.KitError, match="line 2"):
        layers.parse_map("Metal1 NET,PIN 8 0\nMetal2 NET 10\n")


def test_missing_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no kit"):
        kit.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_rules_and_grid():
    assert rules.rule("grid") == rules.GRID_UM
    assert rules.rule("TM1_a") == pytest.approx(1.64)
    with pytest.raises(kit.KitError):
        rules.rule("NoSuchRule_z")


def test_em_densities_and_sizing(tmp_path):
    assert em.limit("TopMetal1") == 15.0 and em.limit("Via1") == 0.4
    assert draw.cuts_needed("Via1", 3.2) == 8            # 3.2 mA / 0.4 mA per cut
    assert draw.cuts_needed("Via1", 3.21) == 9
    assert draw.width_for("TopMetal1", 30.0) == pytest.approx(2.0)   # 30 mA / 15 mA/um
    assert draw.width_for("TopMetal1", 3.0) == pytest.approx(1.64)   # the minimum width binds
    lef = tmp_path / "tech.lef"
    lef.write_text("LAYER Metal1\n  TYPE ROUTING ;\n  WIDTH 0.16 ;\nEND Metal1\n")
    with pytest.raises(kit.KitError, match="no DCCURRENTDENSITY"):
        em.read_lef_current_density(lef)


def test_placement_and_routing_grids(tmp_path):
    import klayout.db as kdb
    from laygo2.object.database import Design

    from sg13pa.tech import export, grids
    pg = grids.placement_grid("p", 6.7, 11.5)
    assert list(pg[2, 3]) == [13400, 34500]
    g = grids.m1m2_grid("r", [1.0], (0.0, 6.7), [2.0, 5.0], (0.0, 11.5), 0.3, [0.3, 0.24])
    objs = g.route(mn=[[1, 3], [1, 2]], via_tag=[True, True])      # column 1, row 1: y 16.5 down to 13.5 um
    vias = [o for o in objs if type(o).__name__ == "Instance"]
    assert [list(v.xy) for v in vias] == [[7700, 16500], [7700, 13500]]
    assert all(v.cellname == "via_stack" and v.params["vn_columns"] == 1 for v in vias)
    dsn = Design(name="routed", libname="t")
    for o in objs:
        dsn.append(o)
    ly, top = export.to_layout(dsn)
    m2 = kdb.Region(top.shapes(ly.layer(*layers.layer("Metal2"))))
    # a routed wire keeps its width (0.3 um) and covers both vias with their end-caps
    assert m2.bbox() == kdb.Box(7550, 13355, 7850, 16645)


def test_narrow_track_refused():
    from sg13pa.tech import grids
    with pytest.raises(ValueError, match="narrower"):
        grids.m1m2_grid("r", [1.0], (0.0, 6.7), [2.0], (0.0, 11.5), 0.19, [0.3])


def test_ceil_to_grid():
    # just past a grid step rounds up; float noise on an exact step does not (76.8 / 15 = 5.12)
    assert rules.ceil_to(5.1201) == pytest.approx(5.125)
    assert rules.ceil_to(76.8 / 15) == pytest.approx(5.12)
    assert rules.ceil_to(11.4999, 0.1) == pytest.approx(11.5)
    assert rules.ceil_to(11.5001, 0.1) == pytest.approx(11.6)
