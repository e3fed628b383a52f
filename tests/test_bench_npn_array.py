"""The bench's parameter include: I_ref and M come from design/pa_output.toml (numbers by hand)."""
import copy
import re

import pytest

from sg13pa import design
from sg13pa.netlist import benches
from sg13pa.prims import npn_array as na
from sg13pa.prims.params import ParamError


def _params(text):
    return {k: float(v) for k, v in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def _include(**bias):
    d = copy.deepcopy(design.load("pa_output"))
    d["bias"].update(bias)
    return benches.npn_array_bench(d, na.from_design(d))


def test_include_of_the_design():
    # iq_ma 10, ratio_m 2, pattern 12 A / 24 B: I_ref = 10 / 2 = 5 mA, m_ratio 24 / 12 = 2
    text = _include()
    assert _params(text) == {"i_ref": pytest.approx(5.0e-3), "m_ratio": pytest.approx(2.0)}
    assert "0.417 mA per emitter" in text           # 5 mA / 12 emitters


def test_include_follows_iq():
    # iq_ma 9: I_ref 4.5 mA, 0.375 mA per emitter
    text = _include(iq_ma=9.0)
    assert _params(text)["i_ref"] == pytest.approx(4.5e-3)
    assert "0.375 mA per emitter" in text


def test_include_follows_the_pattern():
    # 4 A and 12 B (common centroid: A at the four corners of a 4 x 4 grid), ratio_m 3, iq 9 mA:
    # I_ref 3 mA, 0.75 mA per emitter, m_ratio 3
    d = copy.deepcopy(design.load("pa_output"))
    d["mirror"]["pattern"] = ["ABBA", "BBBB", "BBBB", "ABBA"]
    d["bias"].update(iq_ma=9.0, ratio_m=3.0)
    text = benches.npn_array_bench(d, na.from_design(d))
    assert _params(text) == {"i_ref": pytest.approx(3.0e-3), "m_ratio": pytest.approx(3.0)}
    assert "0.750 mA per emitter" in text


def test_ratio_m_must_be_the_drawn_ratio():
    with pytest.raises(ParamError, match="ratio_m"):
        _include(ratio_m=2.0 * (1 + 1e-6))           # just off the drawn 24 / 12


@pytest.mark.parametrize("iq", [8.0, 8.49, 11.51])
def test_iq_outside_the_specification_window_refused(iq):
    with pytest.raises(ParamError, match="iq_quiescent"):
        _include(iq_ma=iq)
