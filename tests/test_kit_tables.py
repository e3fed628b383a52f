"""Kit tables read at run time: values, and failures on missing or garbled files."""
import pathlib

import pytest

from sg13pa.hand import kit
from sg13pa.tech import em


def test_itf_sheet_and_via_resistance():
    t = kit.read_itf()
    assert t.sheet_ohm("TopMetal1") == pytest.approx(0.018)     # ohm/sq, sg13g2_typ.itf
    assert t.sheet_ohm("Metal1") == pytest.approx(0.110)
    assert t.via_ohm("Via2") == pytest.approx(9.0)              # ohm per cut
    assert t.via_ohm("TopVia2") == pytest.approx(1.1)


def test_lef_current_densities():
    j = em.read_lef_current_density()
    assert (j["Metal1"].value, j["Metal1"].per) == (1.0, "um")      # mA/um
    assert (j["TopMetal1"].value, j["TopMetal1"].per) == (15.0, "um")
    assert (j["Via1"].value, j["Via1"].per) == (0.4, "cut")         # mA per cut
    assert (j["TopVia2"].value, j["TopVia2"].per) == (10.0, "cut")


def test_unknown_layer_raises():
    with pytest.raises(kit.KitError, match="Metal9"):
        kit.read_itf().sheet_ohm("Metal9")
    with pytest.raises(kit.KitError, match="Cont"):
        em.current_density("Cont")          # the LEF gives contacts no density


def test_wrong_kit_and_unset_root(monkeypatch):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root(kit="nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_files_raise(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.read_itf(tmp_path / "none.itf")
    with pytest.raises(kit.KitError, match="missing"):
        em.read_lef_current_density(tmp_path / "none.lef")


def test_garbled_itf_raises(tmp_path):
    bad = tmp_path / "bad.itf"
    bad.write_text("CONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.0l8 }\nVIA Via1 { RPV=9 }\n")
    with pytest.raises(kit.KitError, match="RPSQ"):
        kit.read_itf(bad)
    bad.write_text("CONDUCTOR TopMetal1 {THICKNESS=2.0 }\nVIA Via1 { RPV=9 }\n")
    with pytest.raises(kit.KitError, match="no RPSQ"):
        kit.read_itf(bad)
    bad.write_text("not an ITF at all\n")
    with pytest.raises(kit.KitError, match="not an ITF"):
        kit.read_itf(bad)


def test_garbled_lef_raises(tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text("LAYER Metal1\n  TYPE ROUTING ;\n  DCCURRENTDENSITY AVERAGE one ;\nEND Metal1\n")
    with pytest.raises(kit.KitError, match="not a number"):
        em.read_lef_current_density(bad)
    bad.write_text("LAYER Metal1\n  TYPE ROUTING ;\n  DCCURRENTDENSITY PEAK 3 ;\nEND Metal1\n")
    with pytest.raises(kit.KitError, match="AVERAGE"):
        em.read_lef_current_density(bad)
    bad.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(kit.KitError, match="no DCCURRENTDENSITY"):
        em.read_lef_current_density(bad)
