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
