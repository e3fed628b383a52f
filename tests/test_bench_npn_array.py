"""The bench's parameter include: I_ref and M come from design/pa_output.toml."""
import copy
import re

import pytest

from sg13pa import design
from sg13pa.netlist import benches
from sg13pa.prims import npn_array as na
from sg13pa.prims.params import ParamError


def _params(text):
    return {k: float(v) for k, v in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def test_include_from_design():
    d = design.load("pa_output")
    p = na.from_design(d)
    got = _params(benches.npn_array_bench(d, p))
    assert got["i_ref"] == pytest.approx(d["bias"]["iq_ma"] / d["bias"]["ratio_m"] * 1e-3)   # A
    assert got["m_ratio"] == pytest.approx(na.emitters(p, "out") / na.emitters(p, "ref"))


def test_ratio_m_must_be_the_drawn_ratio():
    d = copy.deepcopy(design.load("pa_output"))
    p = na.from_design(d)
    d["bias"]["ratio_m"] = 2.0 * (1 + 1e-6)      # just off the drawn 24 / 12
    with pytest.raises(ParamError, match="ratio_m"):
        benches.npn_array_bench(d, p)
