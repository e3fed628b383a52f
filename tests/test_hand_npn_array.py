"""Hand analysis of npn_array: straps, beta, mismatch, budget; bad inputs fail."""
import json
import math
import pathlib

import pytest

from sg13pa.hand import npn_array as hand
from sg13pa.hand import straps, vbic
from sg13pa.prims import npn_array as na

CASES = pathlib.Path(__file__).parent / "cases"
TWO_TAP = CASES / "npn_array_straps_two_tap.json"


def _two_tap_array():
    groups = (na.Group("ref", c="C_REF", b="B", e="E", strap_ma_per_emitter=0.5),
              na.Group("out", c="C_OUT", b="B", e="E", strap_ma_per_emitter=3.2))
    return na.array_params("t_two_tap", 1, groups, ["AB"])     # XQ1 ref, XQ2 out


def _write(tmp_path, doc):
    path = tmp_path / "straps.json"
    path.write_text(json.dumps(doc))
    return path


def test_one_topmetal1_strap():
    net = straps.load(TWO_TAP)["E"]
    tm1 = next(e for e in net.elements if e.a == "E:XQ2")
    assert tm1.r_ohm == pytest.approx(0.018 * 6.7 / 2.1)       # ohm/sq x length / width (ITF)
    via = next(e for e in net.elements if e.layer == "Via2")
    assert via.r_ohm == pytest.approx(9.0 / 9)                  # ohm per cut / cuts


def test_two_tap_network_by_hand():
    net = straps.load(TWO_TAP)["E"]
    i = 1e-3                                                    # A into each tap
    v = straps.solve(net, {"XQ1": i, "XQ2": i})
    v_n1 = 2 * i * 0.018 * 10.0 / 2.0                           # both currents through the common strap
    assert v["E:n1"] == pytest.approx(v_n1)
    assert v["E:XQ1"] == pytest.approx(v_n1 + i * 1.0)
    assert v["E:XQ2"] == pytest.approx(v_n1 + i * 0.018 * 6.7 / 2.1)


def test_strap_figures_on_two_taps():
    b = hand.Bench(i_ref_a=1e-3, m=1.0, k_ref=1, k_out=1, nx=1)  # 1 mA per unit
    f = hand.strap_figures(_two_tap_array(), b, TWO_TAP)
    r_n1 = 2 * 0.018 * 10.0 / 2.0
    assert f.r_eff_ohm["E"]["XQ1"] == pytest.approx(r_n1 + 1.0)
    assert f.r_eff_ohm["E"]["XQ2"] == pytest.approx(r_n1 + 0.018 * 6.7 / 2.1)
    # reference emitter sits higher: its VBE is smaller, the ratio rises (positive error)
    card = vbic.read_card(1)
    tj = hand.base_current_error(b, card=card).tj_c
    nvt = card.p["nf"] * vbic.K_OVER_Q * (vbic.T0_K + tj)
    assert f.emitter_error_pct == pytest.approx(100 * 1e-3 * (1.0 - 0.018 * 6.7 / 2.1) / nvt)
    assert f.emitter_error_pct > 0
    assert f.em_ok


def test_split_emitters_count_alike(tmp_path):
    # E_REF and E_OUT as separate nets, each with its own port at 0 V (t_npn_array_split)
    doc = json.loads(TWO_TAP.read_text())
    doc["nets"] = {"E_REF": {"kind": "E", "port": "ER:port", "taps": {"XQ1": "ER:XQ1"},
                             "elements": [{"a": "ER:XQ1", "b": "ER:port", "layer": "Via2", "count": 9}]},
                   "E_OUT": {"kind": "E", "port": "EO:port", "taps": {"XQ2": "EO:XQ2"},
                             "elements": [{"a": "EO:XQ2", "b": "EO:port", "layer": "Via2", "count": 3}]}}
    groups = (na.Group("ref", c="C_REF", b="B", e="E_REF", strap_ma_per_emitter=0.5),
              na.Group("out", c="C_OUT", b="B", e="E_OUT", strap_ma_per_emitter=0.5))
    p = na.array_params("t_split", 1, groups, ["AB"])
    b = hand.Bench(i_ref_a=1e-3, m=1.0, k_ref=1, k_out=1, nx=1)
    f = hand.strap_figures(p, b, _write(tmp_path, doc))
    card = vbic.read_card(1)
    nvt = card.p["nf"] * vbic.K_OVER_Q * (vbic.T0_K + hand.base_current_error(b, card=card).tj_c)
    # output emitter 3 ohm up, reference 1 ohm: the output gets less VBE, the ratio falls
    assert f.emitter_error_pct == pytest.approx(100 * 1e-3 * (1.0 - 3.0) / nvt)


def test_em_just_past_the_via_limit(tmp_path):
    doc = json.loads(TWO_TAP.read_text())
    # ref unit at 0.5 mA through one Via2 cut rated 0.4 mA: 125 % of the LEF density
    doc["nets"]["E"]["elements"][0]["count"] = 1
    b = hand.Bench(i_ref_a=1e-3, m=1.0, k_ref=1, k_out=1, nx=1)
    f = hand.strap_figures(_two_tap_array(), b, _write(tmp_path, doc))
    assert f.em_worst["E"][1] == pytest.approx(0.5 / 0.4)
    assert not f.em_ok


@pytest.mark.parametrize("change, message", [
    (lambda d: d["nets"]["E"]["elements"][0].update(b="E:n9"), "not connected"),  # XQ1 on an island
    (lambda d: d["nets"]["E"]["elements"].pop(0), "on no element"),              # XQ1's tap unwired
    (lambda d: d["nets"]["E"]["elements"][1].update(layer="Metal9"), "unknown layer"),
    (lambda d: d["nets"]["E"]["elements"][1].pop("width_um"), "width_um"),
    (lambda d: d["nets"]["E"]["elements"][0].update(count=0), "count"),
    (lambda d: d["nets"]["E"].pop("port"), "port"),
    (lambda d: d["nets"]["E"]["taps"].update(XQ7="E:n1"), "XQ7"),
])
def test_bad_strap_networks_raise(tmp_path, change, message):
    doc = json.loads(TWO_TAP.read_text())
    change(doc)
    b = hand.Bench(i_ref_a=1e-3, m=1.0, k_ref=1, k_out=1, nx=1)
    with pytest.raises(straps.StrapError, match=message):
        hand.strap_figures(_two_tap_array(), b, _write(tmp_path, doc))


def test_garbled_and_missing_strap_files(tmp_path):
    bad = tmp_path / "straps.json"
    bad.write_text(TWO_TAP.read_text()[:80])
    with pytest.raises(straps.StrapError, match="not JSON"):
        straps.load(bad)
    with pytest.raises(straps.StrapError, match="no strap file"):
        straps.load(tmp_path / "none.json")


def test_beta_at_half_a_milliamp():
    # one npn13G2 Nx=1 in ngspice, op at 0.5 mA, VCE 1.5 V, 27 degC: Ic/Ib = 846 (VBE about 0.84 V)
    assert 846 * 0.8 < vbic.beta(0.5e-3, 27.0, vcb_v=1.5 - 0.84) < 846 * 1.25
    # at VCB 0, no avalanche current offsets the base current: lower, same order
    assert 500 < vbic.beta(0.5e-3, 27.0) < 846


def test_beta_falls_with_temperature_and_slow_corner():
    b27, b125 = vbic.beta(0.417e-3, 27.0), vbic.beta(0.417e-3, 125.0)
    assert b125 < b27
    assert vbic.beta(0.417e-3, 27.0, corner="hbt_wcs") < b27


def test_bench_base_current_error():
    b = hand.Bench(i_ref_a=5e-3, m=2.0, k_ref=12, k_out=24, nx=1)
    e = hand.base_current_error(b)
    assert e.pct == pytest.approx(-100 * 3 / (e.beta + 3))
    assert e.ic_unit_a == pytest.approx(5e-3 / (12 + 36 / e.beta))


def test_mismatch_formula():
    assert vbic.area_sigma() == pytest.approx(0.1)           # agauss(1, 0.1) per instance
    assert hand.mismatch_sigma_pct(12, 24) == pytest.approx(10 * math.sqrt(1 / 12 + 1 / 24))
    with pytest.raises(ValueError, match="k_ref"):
        hand.mismatch_sigma_pct(0, 24)


def test_smallest_k_ref_just_past_the_limit():
    # M = 2: K_ref 9 gives 10 % sqrt(1/9 + 1/18) = 4.08 %, just past 4 %; 10 gives 3.87 %
    assert hand.mismatch_sigma_pct(9, 18) > hand.SIGMA_LIMIT_PCT
    assert hand.smallest_k_ref(2.0) == 10
    # M = 1.5 needs K_out = 1.5 K_ref whole: 10/15 is 4.08 %, so 12/18
    assert hand.smallest_k_ref(1.5) == 12
    # with one standard error of a 30-sample sigma as margin, M = 2 needs the design's 12
    assert hand.smallest_k_ref(2.0, margin=hand.sample_margin()) == 12


def test_supply_ratio_by_hand():
    # I_ref 5 mA, 1:10 turnaround 0.5 mA, bleed 0.5 mA: I_bias 6 mA; (45 + 6) / (10 + 6)
    assert hand.supply_ratio(5.0, 45.0) == pytest.approx(51.0 / 16.0)
    # DR-4's 1:1 turnaround, 2 I_ref beside I_ref: I_bias 15.5 mA; (45 + 15.5) / (10 + 15.5)
    assert hand.supply_ratio(5.0, 45.0, turnaround=2.0) == pytest.approx(60.5 / 25.5)
    assert hand.max_bias_ma(45.0) == pytest.approx(7.5)
    assert hand.supply_ratio(7.5 - 0.5, 45.0, turnaround=0.0) == pytest.approx(3.0)


def test_summary_prints():
    lines = hand.summary()
    assert any("mismatch" in l for l in lines)
    assert any(l.strip().startswith("typ") for l in lines)
