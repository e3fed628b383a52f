"""The ESL of a plates record: the falling current of a plate fed from one edge stores a third of
the energy of an even current (by hand: the integral of (1 - y/l)^2 over the length is l/3), the
self-resonance formula at one point, and a broken record refused."""
import math

import pytest

from sg13pa.hand import cmim_esl, inductance as ind
from sg13pa.tech.draw import Box


def plate_record(w=100.0, l=300.0, feed_h=2.0):
    return {"cell": "case", "mim": [[0.0, 0.0, w, l]], "top_plates": [{"layer": "TopMetal1", "box": [0.0, 0.0, w, l]}],
            "feed": {"layer": "TopMetal1", "box": [0.0, -feed_h, w, 0.0]}, "bridges": [], "c_hand_pf": 1.0}


def test_tapered_current_a_third_of_even():
    rec = plate_record()
    taper = cmim_esl.esl_ph(rec, seg_um=10.0)
    y0 = -1.0                                     # the feed's middle: where the segments start
    even = ind.loop_ph([(ind.layer_bar("TopMetal1", Box(0, y0, 100, 300), "y"), 1.0),
                        (ind.layer_bar("Metal5", Box(0, y0, 100, 300), "y"), -1.0)])
    assert taper / even == pytest.approx(1 / 3, rel=0.05)
    assert not taper / (2 * even) == pytest.approx(1 / 3, rel=0.05)       # a factor of 2 fails


def test_mim_plate_lower_than_cover():
    rec = plate_record(w=18.0, l=18.0)
    assert 0 < cmim_esl.esl_ph(rec, "MIM") < cmim_esl.esl_ph(rec, "TopMetal1")


def test_srf_by_hand():
    assert cmim_esl.srf_ghz(1.0, 1.0) == pytest.approx(1e3 / (2 * math.pi), rel=1e-9)     # 159.2 GHz


def test_broken_records_refused():
    rec = plate_record()
    with pytest.raises(ValueError):
        cmim_esl.esl_ph(rec | {"mim": []})
    two = plate_record(w=18.0, l=18.0)
    two["mim"].append([0.0, 20.4, 18.0, 38.4])
    two["top_plates"].append({"layer": "TopMetal1", "box": [0.0, 20.4, 18.0, 38.4]})
    with pytest.raises(ValueError, match="no bridge"):
        cmim_esl.esl_ph(two)
    with pytest.raises(ValueError):
        cmim_esl.esl_ph(rec, seg_um=0)
