# -----------------------------------------------------------------------------
# test_hand_wilson_bias.py  hand IQ and sink need of the bias core
# -----------------------------------------------------------------------------
"""Hand figures of the bias core: IQ and the sink need against numbers worked by hand. The
cross-check's cases are in test_crosscheck_passives.py."""
import pytest

from sg13pa.hand import vbic
from sg13pa.hand import wilson_bias as hw


def test_sink_need_rounds_up_the_margin():
    # 24 units at 45 / 24 = 1.875 mA, VCB = 2.2 - 0.77 = 1.43 V, 125 degC: the kit's card gives
    # -16.1 uA of base current per unit (avalanche over the forward base current), 0.387 mA in all;
    # times 2 for the cycle, 0.774 mA, rounded up to 0.8 mA
    i, need = hw.sink_need_ma(24)
    assert i == pytest.approx(0.387, rel=0.02)
    assert need == pytest.approx(0.8)
    # the same point worked per unit: 24 times one unit's reversed base current (a lost factor of
    # 24 / 12 or of the margin 2 fails), at VCB = VCC - VB
    unit = vbic.at_collector_current(vbic.read_card(1), 45e-3 / 24, 125.0, vcb_v=2.2 - 0.77)
    assert i == pytest.approx(-24 * unit.ib_a * 1e3, rel=1e-9)
    assert need == pytest.approx(round(2 * i + 0.05, 1))


def test_iq_hand_equals_the_mirror_at_equal_vce():
    # with no drop the reference and output units sit at the same VCE: IQ = M I_ref but for the
    # self-heating of the higher output current... here both carry the same density, so exactly M I_ref
    iq, vb = hw.iq_ma(5.0, 12, 24, 2.0, 0.0, 27.0)
    assert iq == pytest.approx(10.0, rel=1e-4)
    assert 0.75 < vb < 0.9


def test_iq_hand_rises_with_the_drop():
    # the reference's VCE 0.4 V under the output's: less Early current and heat in the reference,
    # so IQ exceeds M I_ref (a swapped sign would put it under)
    iq, _ = hw.iq_ma(5.0, 12, 24, 2.0, 0.4, 27.0)
    assert 10.2 < iq < 11.5
