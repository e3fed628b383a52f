# -----------------------------------------------------------------------------
# wilson_bias.py  hand sink current and IQ of the bias core
# -----------------------------------------------------------------------------
"""Hand analysis of the bias core (wilson_bias): the reversed base current it must sink, and IQ
with self-heating, Early effect and avalanche. There is no hand Z(VB) or loop crossover here.

Figures are held to the signed-off simulation by sg13pa.hand.crosscheck_wilson after signoff.
"""
from __future__ import annotations

import math

from . import vbic

# pa_output at P1dB (pa_output design rules, the load-line plan): the clamped mean collector current and
# the hot supply corner where avalanche is largest.
P1DB_IC_MA = 45.0            # mean I(VCCO) at P1dB that the supply-current ratio of 3 needs (npn_array budget)
P1DB_VCC_V = 2.2
P1DB_TEMP_C = 125.0
WAVEFORM_MARGIN = 2.0        # avalanche is convex in VCB: the cycle's mean exceeds the mean point's by up to 2x (hand bound)
SINK_ROUND_MA = 0.1


def reversed_base_current_ma(n_out_units: int, ic_total_ma: float, vcb_v: float, temp_c: float,
                             corner: str = "hbt_typ") -> float:
    """Base current flowing out of the output groups' bases into VB (positive = reversed), from the
    kit's VBIC card at one mean bias point per unit: weak avalanche minus the forward base current."""
    card = vbic.read_card(1, corner)
    pt = vbic.at_collector_current(card, ic_total_ma * 1e-3 / n_out_units, temp_c, vcb_v=vcb_v)
    return -pt.ib_a * 1e3 * n_out_units


def sink_need_ma(n_out_units: int, vb_v: float = 0.77) -> tuple[float, float]:
    """(mean-point reversed base current at P1dB, the sink row's figure with the waveform margin,
    rounded up to 0.1 mA). VCB is VCC - VB at the hot corner."""
    i = reversed_base_current_ma(n_out_units, P1DB_IC_MA, P1DB_VCC_V - vb_v, P1DB_TEMP_C)
    need = math.ceil(i * WAVEFORM_MARGIN / SINK_ROUND_MA - 1e-9) * SINK_ROUND_MA
    return i, need


IQ_BRACKET_MA = (0.01, 3.0)      # per output unit: the search range of the output current


def iq_ma(i_ref_ma: float, n_ref: int, n_out: int, vcc_v: float, drop_v: float, temp_c: float,
          corner: str = "hbt_typ") -> tuple[float, float]:
    """(IQ, VB) by hand: the reference units carry I_ref / n_ref at VCE = VCC - drop (the core holds
    their collectors there); the output units share their internal VBE at VCE = VCC. Each unit at its
    own junction temperature (the kit's rth, no coupling), Early effect and weak avalanche in the
    base current, as sg13pa.hand.vbic evaluates them. Emitter and base resistance drops are the same
    per unit at equal density and are left out."""
    from scipy.optimize import brentq
    card = vbic.read_card(1, corner)
    vb = 0.85
    for _ in range(20):                                   # VB and the reference's VCB agree (count bound)
        ref = vbic.at_collector_current(card, i_ref_ma * 1e-3 / n_ref, temp_c, vcb_v=vcc_v - drop_v - vb)
        if abs(ref.vbei_v - vb) < 1e-6:
            break
        vb = ref.vbei_v

    def err(ic_ma):
        return vbic.at_collector_current(card, ic_ma * 1e-3, temp_c, vcb_v=vcc_v - vb).vbei_v - ref.vbei_v
    ic_out = brentq(err, *IQ_BRACKET_MA, xtol=1e-9)
    return n_out * ic_out, vb
