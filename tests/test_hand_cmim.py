# -----------------------------------------------------------------------------
# test_hand_cmim.py  hand C of cmim_array and the kit reader
# -----------------------------------------------------------------------------
"""Hand figures of cmim_array against numbers worked by hand, and the kit reader's failures. The
cross-check's cases are in test_crosscheck_passives.py."""
import math
import pathlib

import pytest

from sg13pa.hand import cmim
from sg13pa.hand import crosscheck_cmim as cc
from sg13pa.tech.kit import KitError

REL = 1e-9


def test_c_b_by_hand():
    # 4 units of 18 x 18 um at typ: 4 x (1.5 fF/um2 x 324 um2 + 2 x 0.04 fF/um x 36 um)
    # = 4 x (486 + 2.88) fF = 1955.52 fF; R1 55 mohm / 4; Q = 1 / (2 pi 60 GHz C R)
    by_hand = 4 * (1.5 * 324 + 2 * 0.04 * 36) * 1e-3
    f = cmim.array(18.0, 18.0, 4)
    assert cmim.agrees(f.c_pf, by_hand, REL)
    assert cmim.agrees(f.esr_ohm, 0.055 / 4, REL)
    assert cmim.agrees(f.q, 1 / (2 * math.pi * 60e9 * by_hand * 1e-12 * 0.055 / 4), REL)
    # a factor of 2 either way fails the same comparison, even at the cross-check's 10 %
    for rel in (REL, cc.TOL):
        assert not cmim.agrees(2 * f.c_pf, by_hand, rel)
        assert not cmim.agrees(f.c_pf, 2 * by_hand, rel)


def test_corners_move_only_the_area_term():
    # cap_wcs: 1.1 x 1944 fF + 11.52 fF; cap_bcs: 0.9 x 1944 + 11.52
    assert cmim.agrees(cmim.array(18.0, 18.0, 4, "wcs").c_pf, (1.1 * 1944 + 11.52) * 1e-3, REL)
    assert cmim.agrees(cmim.array(18.0, 18.0, 4, "bcs").c_pf, (0.9 * 1944 + 11.52) * 1e-3, REL)


def test_temperature_by_the_card():
    # 125 degC: 1 + 3.6e-6 x 98 + 2e-9 x 98^2
    k = 1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2
    assert cmim.agrees(cmim.unit_c_f(18.0, 18.0, "typ", 125.0), k * 488.88e-15, REL)


def test_pcell_file_agrees_with_the_model():
    ok, line = cmim.pcell_agrees()
    assert ok, line
    c = cmim.card()
    assert not cmim.pcell_agrees(c, (2 * c.cj("typ"), c.cjsw_f_per_um))[0]


def test_model_card_errors(tmp_path):
    real = pathlib.Path(cmim.card().source)
    corners = real.parent / "cornerCAP.lib"
    text = real.read_text()
    bad = tmp_path / "garbled.lib"
    bad.write_text(text.replace("CJSW=40E-18", "CJSW=forty"))
    with pytest.raises(KitError, match="CJSW"):
        cmim.read_card(bad, corners)
    bad.write_text(text.replace("R1 PLUS 1 r=55m", "R1 PLUS 1 55m"))
    with pytest.raises(KitError, match="R1"):
        cmim.read_card(bad, corners)
    with pytest.raises(KitError, match="missing"):
        cmim.read_card(tmp_path / "nokit.lib", corners)
    bad_corner = tmp_path / "corner.lib"
    bad_corner.write_text(corners.read_text().replace(".LIB cap_wcs", ".LIB cap_wcz"))
    with pytest.raises(KitError, match="cap_wcs"):
        cmim.read_card(real, bad_corner)


def test_crosscheck_compare_factor_two():
    assert cc.compare("x", 1.9555, 1.96)[0]
    assert not cc.compare("x", 2 * 1.9555, 1.96)[0]
    assert not cc.compare("x", 1.9555, 2 * 1.96)[0]
    assert not cc.compare("x", 1.9555, 0.0)[0]
