"""Hand analysis of npn_array: straps, beta, mismatch, budget; bad inputs fail."""
import copy
import json
import math
import pathlib
import shutil

import pytest

from sg13pa import design as design_mod
from sg13pa.hand import npn_array as hand
from sg13pa.prims.params import ParamError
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
    del doc["nets"]["E"]
    doc["nets"].update({"E_REF": {"kind": "E", "port": "ER:port", "taps": {"XQ1": "ER:XQ1"},
                                  "elements": [{"a": "ER:XQ1", "b": "ER:port", "layer": "Via2", "count": 9}]},
                        "E_OUT": {"kind": "E", "port": "EO:port", "taps": {"XQ2": "EO:XQ2"},
                                  "elements": [{"a": "EO:XQ2", "b": "EO:port", "layer": "Via2", "count": 3}]}})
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
    (lambda d: d["nets"].pop("E"), "no E net E"),                                # the emitter term never dropped
    (lambda d: d["nets"].pop("B"), "no B net B"),
    (lambda d: d["nets"].pop("C_OUT"), "no C net C_OUT"),
    (lambda d: d["nets"]["B"].update(kind="C"), "kind C"),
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


def test_bench_base_current_error_against_ngspice():
    # The bench: I_ref 5 mA, K_ref 12, K_out 24, M 2, every unit at VCB 0.
    # One npn13G2 Nx = 1 in ngspice (tests/cases/npn13g2_beta_vcb0.sp, kit models, typ, 27 degC),
    # diode-connected at 0.416 mA: beta = 746.7. By hand: I_C = 5 mA / (12 + 36 / 746.7) = 0.4150 mA,
    # error = -(1 + 2) / (746.7 + 3) = -0.4002 %. Signoff's bench on the whole array: -0.400066 %.
    b = hand.Bench(i_ref_a=5e-3, m=2.0, k_ref=12, k_out=24, nx=1)
    e = hand.base_current_error(b)
    assert e.beta == pytest.approx(746.7, rel=0.01)
    assert e.ic_unit_a == pytest.approx(0.4150e-3, rel=0.002)
    assert e.pct == pytest.approx(-0.4001, rel=0.01)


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
    assert hand.supply_ratio(5.0, 45.0, 10.0) == pytest.approx(51.0 / 16.0)
    # DR-4's 1:1 turnaround, 2 I_ref beside I_ref: I_bias 15.5 mA; (45 + 15.5) / (10 + 15.5)
    assert hand.supply_ratio(5.0, 45.0, 10.0, turnaround=2.0) == pytest.approx(60.5 / 25.5)
    assert hand.max_bias_ma(45.0, 10.0) == pytest.approx(7.5)              # (45 - 3 x 10) / 2
    assert hand.max_bias_ma(45.0, 9.0) == pytest.approx(9.0)               # (45 - 3 x 9) / 2
    assert hand.supply_ratio(7.5 - 0.5, 45.0, 10.0, turnaround=0.0) == pytest.approx(3.0)


def _design(iq_ma):
    d = copy.deepcopy(design_mod.load("pa_output"))
    d["bias"]["iq_ma"] = iq_ma
    return d


def test_summary_figures_of_the_design():
    lines, errors = hand.summary()
    text = "\n".join(lines)
    assert errors == []
    assert "IQ 10 mA, I_ref 5 mA into K_ref 12 units, K_out 24, Nx 1, M 2, 0.417 mA per emitter" in text
    assert "sigma = 10 % x sqrt(1/12 + 1/24) = 3.54 %" in text
    # I_bias = 1.1 x 5 + 0.5 = 6 mA: (45 + 6) / (10 + 6) = 3.19, (50 + 6) / 16 = 3.50
    assert "ratio 3.19 / 3.50 at I_P1dB 45 / 50 mA" in text
    assert "reference budget, IQ 10 mA" in text


def test_summary_reads_iq_from_the_design():
    # iq_ma 9: I_ref 4.5 mA, 0.375 mA per emitter; I_bias = 1.1 x 4.5 + 0.5 = 5.45 mA,
    # ratio (45 + 5.45) / (9 + 5.45) = 3.49 and (50 + 5.45) / 14.45 = 3.84; budget M 2 row I_ref 4.50
    lines, _ = hand.summary(_design(9.0))
    text = "\n".join(lines)
    assert "IQ 9 mA, I_ref 4.5 mA into K_ref 12 units" in text and "0.375 mA per emitter" in text
    assert "ratio 3.49 / 3.84 at I_P1dB 45 / 50 mA" in text
    assert "reference budget, IQ 9 mA" in text
    assert any(l.split()[:2] == ["2", "4.50"] for l in lines)


def test_design_iq_outside_the_window_refused():
    with pytest.raises(ParamError, match="iq_quiescent"):
        hand.bench(_design(8.0))


def _layout_copy(tmp_path):
    """The built strap networks of both test cells (make builds them before the tests)."""
    for cell in hand.CELLS:
        shutil.copy(design_mod.BUILD_DIR / "layout" / f"{cell}.straps.json", tmp_path)
    return tmp_path


def _edit(path, edit):
    doc = json.loads(path.read_text())
    edit(doc)
    path.write_text(json.dumps(doc))


def _ref_taps(split):
    p = na.from_design(design_mod.load("pa_output"), split_emitters=split)
    return {u.name for u in na.units(p) if u.group is not None and u.group.name == "ref"}


def test_summary_fails_on_a_missing_strap_file(tmp_path, monkeypatch):
    layout = _layout_copy(tmp_path)
    (layout / "t_npn_array_split.straps.json").unlink()
    with pytest.raises(straps.StrapError, match="no strap file"):
        hand.summary(layout_dir=layout)
    monkeypatch.setattr(design_mod, "BUILD_DIR", tmp_path.parent / "empty_build")
    assert hand.main() == 1


def test_summary_fails_without_the_e_net(tmp_path):
    layout = _layout_copy(tmp_path)
    _edit(layout / "t_npn_array.straps.json", lambda d: d["nets"].pop("E"))
    with pytest.raises(straps.StrapError, match="no E net E"):
        hand.summary(layout_dir=layout)


def test_summary_fails_on_em_over_the_density(tmp_path):
    # one output unit's PCell emitter Via1 with 4 cuts instead of 8: 3.2 mA at 200 %
    layout = _layout_copy(tmp_path)

    def four_cuts(d):
        e = next(e for e in d["nets"]["E"]["elements"] if e["layer"] == "Via1" and e["a"] == "E:XQ2")
        e["count"] = 4
    _edit(layout / "t_npn_array.straps.json", four_cuts)
    _, errors = hand.summary(layout_dir=layout)
    assert any("EM E" in e and "200.0 %" in e for e in errors), errors


def test_summary_fails_on_a_ratio_over_the_limit(tmp_path):
    # the reference units' PCell emitter Via1 cut to 2 cuts: 9 / 2 - 9 / 8 = 3.4 ohm more at
    # 0.415 mA, 1.4 mV, about +5 % of ratio; 0.5 mA through 2 cuts is 63 % EM, within
    layout = _layout_copy(tmp_path)
    refs = _ref_taps(False)

    def thin_ref(d):
        for e in d["nets"]["E"]["elements"]:
            if e["layer"] == "Via1" and e["a"].split(":")[1] in refs and e["a"].count(":") == 1:
                e["count"] = 2
    _edit(layout / "t_npn_array.straps.json", thin_ref)
    _, errors = hand.summary(layout_dir=layout)
    assert len(errors) == 1 and "t_npn_array: ratio error" in errors[0], errors
    assert 4.0 < float(errors[0].split("drops ")[1].split(" %")[0]) < 6.0


def _two_tap_lines(tmp_path, length_um):
    """_strap_lines on the two-tap network with XQ2's TopMetal1 strap at length_um: (lines, errors)."""
    doc = json.loads(TWO_TAP.read_text())
    doc["nets"]["E"]["elements"][1]["length_um"] = length_um
    errors = []
    b = hand.Bench(i_ref_a=1e-3, m=1.0, k_ref=1, k_out=1, nx=1)
    path = tmp_path / f"straps_{length_um:.6f}.json"
    path.write_text(json.dumps(doc))
    return hand._strap_lines("t_two_tap", _two_tap_array(), b, path, errors), errors


@pytest.mark.parametrize("target", [2.01, 1.99, -1.99, -2.01])
def test_ratio_with_strap_drops_just_past_the_limit(tmp_path, target):
    # The total is linear in XQ2's strap length: find the length that puts it at target %
    def total(length):
        lines, _ = _two_tap_lines(tmp_path, length)
        line = next(l for l in lines if "with base currents" in l)
        return float(line.split("27 degC: ")[1].split(" %")[0])
    l0, l1 = 1.0, 200.0
    t0, t1 = total(l0), total(l1)
    length = l0 + (target - t0) * (l1 - l0) / (t1 - t0)
    assert length > 0
    _, errors = _two_tap_lines(tmp_path, length)
    assert (len(errors) == 1) is (abs(target) > hand.RATIO_ERROR_LIMIT_PCT), errors


def test_em_just_past_the_bus_density(tmp_path):
    # C_OUT's bus carries 24 x 3.2 = 76.8 mA at 4.8 um of TopMetal2 (16 mA/um): 100 %, within;
    # 0.3 % narrower it is over
    layout = _layout_copy(tmp_path)
    assert hand.summary(layout_dir=layout)[1] == []

    def narrower(d):
        for e in d["nets"]["C_OUT"]["elements"]:
            if e["layer"] == "TopMetal2" and e.get("width_um") == 4.8:
                e["width_um"] = 4.785
    _edit(layout / "t_npn_array.straps.json", narrower)
    _, errors = hand.summary(layout_dir=layout)
    assert any("EM C_OUT" in e and "TopMetal2" in e for e in errors), errors


@pytest.mark.parametrize("reverse", [False, True])
def test_em_worst_in_both_orders(tmp_path, reverse):
    # E: XQ1's Via2 at 1 cut carries 0.5 mA (125 %); the TopMetal1 elements carry far less
    doc = json.loads(TWO_TAP.read_text())
    doc["nets"]["E"]["elements"][0]["count"] = 1
    if reverse:
        doc["nets"]["E"]["elements"].reverse()
    b = hand.Bench(i_ref_a=1e-3, m=1.0, k_ref=1, k_out=1, nx=1)
    f = hand.strap_figures(_two_tap_array(), b, _write(tmp_path, doc))
    assert f.em_worst["E"] == ("Via2 E:XQ1-E:n1", pytest.approx(0.5 / 0.4))
