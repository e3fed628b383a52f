# -----------------------------------------------------------------------------
# test_hand_rppd.py  hand R of rppd and the kit's model card
# -----------------------------------------------------------------------------
"""Hand R of rppd against numbers worked by hand, and the kit's model card against the PCell
technology file. The cross-check's cases are in test_crosscheck_passives.py."""
import pathlib
import shutil

import pytest

from sg13pa.hand import crosscheck_rppd as cx
from sg13pa.hand import rppd as hand
from sg13pa.tech import em, kit
from sg13pa.tech.rules import _params


def test_damping_resistor_by_hand():
    # [cb.damp], typ, 27 degC: 260 ohm/sq x 0.5 / (20 + 0.006 + 0.006) + 2 x 35 ohm um / 20
    # = 6.49610 + 3.5 = 9.99610 ohm per unit, ten in parallel: 0.999610 ohm
    r = hand.resistance_ohm(20.0, 0.5, 10, "parallel", temp_c=27.0)
    assert r == pytest.approx(0.999610, rel=1e-5)
    # a factor of 2 (five units for ten, say) fails the cross-check's comparison both ways
    assert cx.compare(r, r)[0]
    assert not cx.compare(2 * r, r)[0]
    assert not cx.compare(r / 2, r)[0]


def test_series_unit_hot_by_hand():
    # the bias core's unit 2 x 3.1 um at 125 degC (dT = 98 K), three in series:
    # body 260 x 3.1 / 2.012 = 400.596 ohm x (1 + 98 x 170e-6 + 98^2 x 0.4e-6) = 408.810 ohm,
    # heads 2 x 35 / 2 = 35 ohm x (1 - 98 x 950e-6) = 31.742 ohm: 440.552 ohm per unit
    assert hand.resistance_ohm(2.0, 3.1, 3, "series", temp_c=125.0) == pytest.approx(3 * 440.552, rel=1e-5)


def test_compare_just_past_the_tolerance():
    assert cx.compare(1.0999, 1.0)[0] and cx.compare(0.9001, 1.0)[0]
    assert not cx.compare(1.1001, 1.0)[0] and not cx.compare(0.8999, 1.0)[0]
    assert not cx.compare(1.0, 0.0)[0]


def test_corner_sheets():
    # cornerRES.lib: 234 (bcs), 260 (typ), 286 (wcs) ohm/sq
    assert [hand.read_card(c).rsh_ohm for c in ("bcs", "typ", "wcs")] == [234.0, 260.0, 286.0]
    with pytest.raises(kit.KitError, match="nokit"):
        hand.read_card("nokit")


def test_card_holds_the_pcell_technology_values():
    # which of the technology file's keys the model uses: rppdG2_rspec, rppd_rzspec, rppdG2_lwd
    card, tech = hand.read_card(), _params()
    assert card.rsh_ohm == pytest.approx(float(tech["rppdG2_rspec"]))
    assert card.rz_ohm_um == pytest.approx(float(tech["rppd_rzspec"]) * 1e6)
    assert card.dw_sub_um == pytest.approx(float(tech["rppdG2_lwd"].rstrip("u")))
    assert card.xw_um == pytest.approx(0.006)
    assert em.rppd_ma_per_um() == pytest.approx(1.2)


def test_ratio_sigma_by_hand():
    # 2 x 3.1 um: rsh 1.5 %um / sqrt(3.1 x 2.012) = 0.6007 %, w 0.01 / sqrt(3.1) / 2.012 = 0.2823 %,
    # l 0.01 / sqrt(2.012) / 3.1 = 0.2274 %: body 0.7017 %, times the body's share 400.6 / 435.6:
    # 0.6453 % per unit; against six in parallel x sqrt(1 + 1/6): 0.697 %
    assert hand.ratio_sigma_pct(2.0, 3.1, 6) == pytest.approx(0.697, rel=2e-3)


def _models(tmp_path, edit):
    src = kit.kit_root() / "libs.tech/ngspice/models"
    for name in ("resistors_mod.lib", "cornerRES.lib"):
        shutil.copy(src / name, tmp_path / name)
    path = tmp_path / "resistors_mod.lib"
    path.write_text(edit(path.read_text()))
    return tmp_path


def test_missing_or_garbled_card_raises(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        hand.read_card("typ", models=tmp_path)
    with pytest.raises(kit.KitError, match="weff"):
        hand.read_card("typ", models=_models(tmp_path, lambda t: t.replace("+weff=w+0.006e-6", "+weff=w*1.01")))
    with pytest.raises(kit.KitError, match="rzspec"):
        hand.read_card("typ", models=_models(tmp_path, lambda t: t.replace("+rzspec=35e-6", "+rzspec=thirty")))
    with pytest.raises(kit.KitError, match="no block"):
        hand.read_card("typ", models=_models(tmp_path, lambda t: t.replace(".subckt rppd", ".subckt rppx")))
    assert hand.read_card("typ", models=_models(tmp_path, lambda t: t)).rsh_ohm == 260.0


def test_density_missing_or_garbled():
    with pytest.raises(kit.KitError, match="rppdG2_ipspec"):
        em.rppd_ma_per_um({})
    with pytest.raises(kit.KitError, match="not a number"):
        em.rppd_ma_per_um({"rppdG2_ipspec": "1.2k"})
