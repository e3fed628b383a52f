# -----------------------------------------------------------------------------
# test_measure.py  short tests of the load-pull measurements and tuner
# -----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lp  # noqa: E402
import measure  # noqa: E402
import tuner  # noqa: E402

PP = 64


def wave(periods, *harmonics):
    n = np.arange(periods * PP)
    return sum(a * np.cos(2 * np.pi * k * n / PP + ph) for k, a, ph in harmonics)


# ---- FFT power

def test_power_of_known_sinusoid():
    v = wave(16, (1, 2.0, 0.3), (2, 0.5, 1.0), (3, 0.2, 0.0)) + 1.8
    i = wave(16, (1, 0.05, 0.3 - 0.4), (3, 0.01, 2.0)) + 0.03
    assert measure.power_w(v, i, 16) == pytest.approx(0.5 * 2.0 * 0.05 * math.cos(0.4), rel=1e-9)
    assert abs(measure.phasor(v, 16, 2)) == pytest.approx(0.5, rel=1e-9)
    assert measure.dbm(measure.power_w(v, i, 16)) == pytest.approx(10 * math.log10(0.05 * math.cos(0.4) / 1e-3))


def test_window_keeps_whole_periods():
    x = np.arange(50 * PP + 1, dtype=float)
    assert len(measure.window(x, 16, PP)) == 16 * PP
    with pytest.raises(measure.MeasureError):
        measure.window(x[:10 * PP], 16, PP)
    with pytest.raises(measure.MeasureError):
        measure.phasor(np.ones(16 * PP + 3), 16)


def test_no_dbm_of_zero_or_negative_power():
    for p in (0.0, -1e-3, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.dbm(p)


# ---- P1dB

GAIN = [6.0, 6.0, 5.9, 5.7, 5.4]
POUT = [0.0, 3.0, 6.0, 9.0, 12.0]


def test_p1db_just_past_one_db():
    p1, idx = measure.p1db(POUT + [14.0], GAIN + [4.99])
    u = (1.0 - 0.6) / (1.01 - 0.6)
    assert p1 == pytest.approx(12.0 + u * 2.0)
    assert idx == pytest.approx(4 + u)


def test_p1db_short_of_one_db_fails():
    with pytest.raises(measure.MeasureError):
        measure.p1db(POUT + [14.0], GAIN + [5.01])


def test_p1db_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.p1db([1.0, 2.0], [5.0])
    with pytest.raises(measure.MeasureError):
        measure.small_signal_gain([5.0])


def test_small_signal_check_sign():
    assert measure.small_signal_gain([6.0, 5.88]) == (6.0, pytest.approx(-0.12))


# ---- Psat and flattening

PAV = [0.0, 4.0, 8.0, 10.0, 12.0]


def test_psat_unequal_maxima_both_orders():
    a = measure.saturation(PAV, [5.0, 9.0, 12.0, 13.0, 13.05])
    b = measure.saturation(PAV, [5.0, 9.0, 12.0, 13.05, 13.0])
    assert a.psat_dbm == b.psat_dbm == 13.05
    assert (a.index, b.index) == (4, 3)
    assert a.flattened and b.flattened
    assert (a.last_slope, b.last_slope) == (pytest.approx(0.025), pytest.approx(-0.025))
    assert a.last_two_below_db == pytest.approx(0.05) and b.last_two_below_db == pytest.approx(0.05)


def test_flattened_just_inside_and_just_past():
    inside = measure.saturation(PAV, [5.0, 9.0, 12.9, 13.0, 12.901])
    assert inside.flattened
    past_level = measure.saturation(PAV, [5.0, 9.0, 12.0, 13.0, 12.89])
    assert not past_level.flattened


def test_slope_just_under_and_over_limit():
    under = measure.saturation(PAV, [5.0, 9.0, 12.0, 12.95, 12.95 + 2 * 0.049])
    over = measure.saturation(PAV, [5.0, 9.0, 12.0, 12.95, 12.95 + 2 * 0.051])
    assert under.last_two_below_db < 0.1 and under.flattened
    assert not over.flattened


def test_rapp_like_sweep_cut_early_is_not_flattened():
    p_av = [0.0, 2.0, 4.0, 6.0]
    assert not measure.saturation(p_av, [10.0, 11.5, 12.3, 12.6]).flattened


def test_saturation_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.saturation([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.saturation([0.0, 2.0, 1.0], [1.0, 2.0, 3.0])


# ---- thermal balance

def test_balance_limit_both_sides():
    rth = measure.RTH_NX1
    ok = measure.balance({"a": 10.0, "b": 5.0}, {"a": (10.0 - 0.49) / rth, "b": 5.0 / rth})
    assert ok.balanced and ok.worst_unit == "a"
    bad = measure.balance({"a": 10.0, "b": 5.0}, {"a": 10.0 / rth, "b": (5.0 + 0.51) / rth})
    assert not bad.balanced and bad.worst_unit == "b"
    assert bad.target["b"] == pytest.approx(5.51)


def test_balance_worst_in_both_orders():
    rth = measure.RTH_NX1
    p = {"a": 10.3 / rth, "b": 4.6 / rth}
    assert measure.balance({"a": 10.0, "b": 5.0}, p).worst_unit == "b"
    p = {"a": 10.4 / rth, "b": 4.7 / rth}
    assert measure.balance({"a": 10.0, "b": 5.0}, p).worst_unit == "a"


def test_balance_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.balance({"a": 1.0}, {"b": 1e-4})
    with pytest.raises(measure.MeasureError):
        measure.balance({"a": float("nan")}, {"a": 1e-4})
    with pytest.raises(measure.MeasureError):
        measure.balance({}, {})


# ---- rows

GOOD = dict(gp_ss_db=5.0, icc_ratio_p1db=3.5, psat_minus_p1db_db=1.2, vcb_peak_v=3.0, veb_reverse_peak_v=0.5,
            ic_per_emitter_p1db_ma=3.0, flattened=True)


def test_rows_met_and_each_just_past():
    assert measure.missed(GOOD) == []
    past = dict(gp_ss_db=3.99, icc_ratio_p1db=2.99, psat_minus_p1db_db=1.51, vcb_peak_v=3.81,
                veb_reverse_peak_v=1.01, ic_per_emitter_p1db_ma=3.51)
    for name, value in past.items():
        assert measure.missed({**GOOD, name: value}) == [name]


def test_rows_missing_figure_or_not_flattened_miss():
    assert measure.missed({**GOOD, "icc_ratio_p1db": None}) == ["icc_ratio_p1db"]
    assert measure.missed({**GOOD, "vcb_peak_v": float("nan")}) == ["vcb_peak_v"]
    assert measure.missed({**GOOD, "flattened": False}) == ["psat_minus_p1db_db"]


def point(p_av, p_load_mw, p_in_mw, balanced=True):
    return dict(p_av_dbm=p_av, p_load_w=p_load_mw * 1e-3, p_in_w=p_in_mw * 1e-3, balanced=balanced,
                vcb_peak_v=2.0, veb_reverse_peak_v=-0.5, t_out_k=20.0, ic_peak_per_emitter_ma=3.0, runs=2,
                worst_imbalance_k=0.2, dvb_mv=0.1, settle_pct=0.1, i_supply_ma=40.0, ic_ma=33.0, p_dc_w=0.08)


def test_load_figures_of_a_compressing_sweep():
    p_av = [-6.0, -3.0, 0.0, 3.0, 6.0, 8.0, 10.0]
    p_out = [0.0, 3.0, 6.0, 8.5, 10.0, 10.4, 10.38]          # dBm; P_in = P_av: G 6, 6, 6, 5.5, 4 dB
    pts = [point(a, 10 ** (o / 10), 10 ** (a / 10)) for a, o in zip(p_av, p_out)]
    for k, p in enumerate(pts):
        p.update(vcb_peak_v=2.0 + 0.1 * k, i_supply_ma=20.0 + 10 * k, ic_ma=12.0 + 10 * k)
    pts[-1]["vcb_peak_v"] = 5.0                              # past the Psat point: not counted
    f = measure.load_figures(pts, 16.0, 27.0)
    assert f["gp_ss_db"] == pytest.approx(6.0) and f["gp_ss_check_db"] == pytest.approx(0.0, abs=1e-9)
    u = 0.5 / 1.5                                            # 0.5 dB at 3 dBm, 2 dB at 6 dBm
    assert f["p1db_dbm"] == pytest.approx(8.5 + u * 1.5)
    assert f["icc_ratio_p1db"] == pytest.approx((50.0 + u * 10) / 16.0)
    assert f["ic_per_emitter_p1db_ma"] == pytest.approx((42.0 + u * 10) / 24)
    assert f["psat_dbm"] == 10.4 and f["flattened"]
    assert f["psat_minus_p1db_db"] == pytest.approx(10.4 - 8.5 - u * 1.5)
    assert f["vcb_peak_v"] == pytest.approx(2.5) and f["vcb_peak_p1db_v"] == pytest.approx(2.4)
    assert f["missed"] == []
    pts[3]["i_supply_ma"] = pts[4]["i_supply_ma"] = 44.0     # ratio at P1dB 44 / 16 = 2.75
    assert measure.load_figures(pts, 16.0, 27.0)["missed"] == ["icc_ratio_p1db"]


def test_load_figures_fails_on_unbalanced_point():
    pts = [point(0, 4, 1), point(3, 8, 2), point(6, 16, 4, balanced=False)]
    with pytest.raises(measure.MeasureError):
        measure.load_figures(pts, 16.4, 27.0)
    with pytest.raises(measure.MeasureError):
        measure.load_figures(pts[:2], 0.0, 27.0)


# ---- ngspice raw file

def raw_bytes(names, data):
    head = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes()


def test_read_raw(tmp_path):
    f = tmp_path / "a.raw"
    f.write_bytes(raw_bytes(["time", "v(c)"], [[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]]))
    d = measure.read_raw(f)
    assert list(d) == ["time", "v(c)"] and d["v(c)"].tolist() == [1.0, 2.0, 3.0]


def test_read_raw_garbled_fails(tmp_path):
    f = tmp_path / "a.raw"
    good = raw_bytes(["time", "v(c)"], [[0.0, 1.0], [1.0, 2.0]])
    for bad in (good[:-4], good.replace(b"Binary:", b"Binery:"), good.replace(b"No. Points: 2", b"No. Points: x"),
                raw_bytes(["time", "v(c)"], [[0.0, 1.0], [1.0, float("nan")]]),
                good.replace(b"No. Variables: 2", b"No. Variables: 3")):
        f.write_bytes(bad)
        with pytest.raises(measure.MeasureError):
            measure.read_raw(f)


# ---- tuner

@pytest.mark.parametrize("z2", ["short", "open", "-20", "+15"])
def test_tuner_presents_the_load_at_f0(z2):
    t = tuner.design(20.0, 10.0, z2)
    assert tuner.impedance(t, 60e9) == pytest.approx(complex(20.0, 10.0), abs=1e-6)


def test_tuner_short_at_2f0_and_bad_terminations():
    assert tuner.impedance(tuner.design(15.0, -5.0, "short"), 120e9) == 0
    for r, x, z2 in ((0.0, 0.0, "short"), (-5.0, 0.0, "short"), (20.0, 0.0, "shrt"), (20.0, float("nan"), "open")):
        with pytest.raises(ValueError):
            tuner.design(r, x, z2)


# ---- pa_output on its schematic

def test_load_power_of_known_sinusoid():
    v = wave(16, (1, 3.0, 0.7), (2, 0.4, 0.0), (3, 0.1, 1.0)) + 0.2
    assert measure.load_power_w(v, 50.0, 16) == pytest.approx(9.0 / 100.0, rel=1e-9)
    assert measure.load_power_w(v, 50.0, 16, 2) == pytest.approx(0.16 / 100.0, rel=1e-9)
    assert measure.load_power_w(np.full(16 * PP, 1.3), 50.0, 16) == pytest.approx(0.0, abs=1e-20)


def test_load_power_garbled_input_fails():
    v = wave(16, (1, 1.0, 0.0))
    for r in (0.0, -50.0, float("nan"), float("inf")):
        with pytest.raises(measure.MeasureError):
            measure.load_power_w(v, r, 16)
    with pytest.raises(measure.MeasureError):
        measure.load_power_w(np.append(v, [0.0, 0.0, 0.0]), 50.0, 16)
    bad = v.copy()
    bad[5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.load_power_w(bad, 50.0, 16)


def sweep_points(values):
    p_av = [-6.0, -3.0, 0.0, 3.0, 6.0]
    p_out = [0.0, 3.0, 6.0, 8.5, 10.0]                       # G 6, 6, 6, 5.5, 4 dB: P1dB a third past 3 dBm
    return [dict(p_av_dbm=a, p_load_w=1e-3 * 10 ** (o / 10), p_in_w=1e-3 * 10 ** (a / 10), peak=v)
            for a, o, v in zip(p_av, p_out, values)]


def test_at_p1db_interpolates_in_both_orders():
    u = 0.5 / 1.5
    assert measure.at_p1db(sweep_points([1.0, 1.0, 1.0, 2.0, 5.0]), ["peak"])["peak"] == pytest.approx(2.0 + 3 * u)
    assert measure.at_p1db(sweep_points([1.0, 1.0, 1.0, 5.0, 2.0]), ["peak"])["peak"] == pytest.approx(5.0 - 3 * u)


def test_at_p1db_garbled_input_fails():
    pts = sweep_points([1.0, 1.0, 1.0, 2.0, 5.0])
    with pytest.raises(measure.MeasureError):
        measure.at_p1db(pts, ["missing"])
    with pytest.raises(measure.MeasureError):
        measure.at_p1db(pts[:3], ["peak"])                   # never compresses by 1 dB
    pts[1]["peak"] = None
    with pytest.raises(measure.MeasureError):
        measure.at_p1db(pts, ["peak"])
    pts = sweep_points([1.0] * 5)
    pts[0]["p_in_w"] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.at_p1db(pts, ["peak"])


def pa_run(**change):
    """A run's vectors with known waveforms: Ic 24 mA + 50 mA at f0 into 20 ohm, 2 V peak at RFOUT."""
    n = np.arange(lp.PERIODS * PP + 1)
    th = 2 * np.pi * n / PP
    d = {"time": n * 1e-12, "v(rfout)": 2.0 * np.cos(th), "v(rfin)": 0.1 * np.cos(th),
         "i(vsi)": 0.02 * np.cos(th + 0.3), "v(vb)": np.full(len(n), 0.85), "v(x1.c)": 2.0 - 1.0 * np.cos(th),
         "v(x1.c_ref)": np.full(len(n), 1.8), "v(x1.e)": 0.05 + 0.3 * np.cos(th), "i(vscc)": np.full(len(n), 0.007),
         "i(vscco)": np.full(len(n), 0.024)}
    i_c = 0.024 + 0.05 * np.cos(th)
    shunt, trap = 0.01 * np.sin(th), 0.005 * np.cos(2 * th)
    d["i(l.x1.xtls.xl1.l0)"] = shunt
    d["i(l.x1.xtl2.xl1.l0)"] = trap
    d["i(l.x1.xtlo.xl1.l0)"] = -(i_c + trap + d["v(rfout)"] / 50.0 + shunt)
    d["i(l.x1.xtle.xl1.l0)"] = 0.0245 + 0.05 * np.cos(th) + d["i(vsi)"]
    for unit, p_w in (("x1.xarr.xq1", 0.6e-3), ("x1.xarr.xq2", 1.0e-3)):
        d[f"@q.{unit}.qnpn13g2[p]"] = np.full(len(n), p_w)
        d[f"v({unit}.t)"] = np.full(len(n), measure.RTH_NX1 * p_w)
    d.update(change)
    return d


PA_UNITS = ["x1.xarr.xq1", "x1.xarr.xq2"]
PA_GROUPS = {"out": ["x1.xarr.xq2"], "ref": ["x1.xarr.xq1"], "dummy": []}


def test_pa_point_figures_of_known_run():
    f = lp.pa_point_figures(pa_run(), PA_UNITS, PA_GROUPS, 2.0)
    assert f["p_load_w"] == pytest.approx(0.04, rel=1e-9)
    assert f["p_in_w"] == pytest.approx(0.5 * 0.1 * 0.02 * math.cos(0.3), rel=1e-9)
    assert f["ic_ma"] == pytest.approx(24.0) and f["ic_per_emitter_ma"] == pytest.approx(1.0)
    assert f["ic_peak_per_emitter_ma"] == pytest.approx(74.0 / 24)
    assert f["ib_out_ma"] == pytest.approx(0.5)
    assert f["i_supply_ma"] == pytest.approx(31.0) and f["p_dc_w"] == pytest.approx(0.062)
    assert f["z_f0"] == pytest.approx([20.0, 0.0], abs=1e-9)
    assert f["p_del_w"] == pytest.approx(0.5 * 1.0 * 0.05, rel=1e-9)
    assert f["vcb_peak_v"] == pytest.approx(2.15) and f["veb_reverse_peak_v"] == pytest.approx(-0.5)
    assert f["balance"].balanced and f["t_out_k"] == pytest.approx(measure.RTH_NX1 * 1e-3)


def test_pa_point_figures_peaks_in_both_orders():
    flat = np.full(lp.PERIODS * PP + 1, 1.0)
    f = lp.pa_point_figures(pa_run(**{"v(x1.c_ref)": flat * 3.1}), PA_UNITS, PA_GROUPS, 2.0)
    assert f["vcb_peak_v"] == pytest.approx(3.1 - 0.85)
    f = lp.pa_point_figures(pa_run(**{"v(vb)": flat * -0.2}), PA_UNITS, PA_GROUPS, 2.0)
    assert f["veb_reverse_peak_v"] == pytest.approx(0.35 + 0.2)
    assert f["vcb_peak_v"] == pytest.approx(3.0 + 0.2)
    f = lp.pa_point_figures(pa_run(**{"v(vb)": flat * -0.5, "v(x1.e)": flat * -0.4}), PA_UNITS, PA_GROUPS, 2.0)
    assert f["veb_reverse_peak_v"] == pytest.approx(0.5)


def test_pa_point_figures_missing_or_short_run_fails():
    d = pa_run()
    d.pop("i(l.x1.xtl2.xl1.l0)")
    with pytest.raises(lp.RunFailed):
        lp.pa_point_figures(d, PA_UNITS, PA_GROUPS, 2.0)
    d = pa_run()
    d.pop("v(x1.xarr.xq2.t)")
    with pytest.raises(lp.RunFailed):
        lp.pa_point_figures(d, PA_UNITS, PA_GROUPS, 2.0)
    d = {k: v[:-PP] for k, v in pa_run().items()}
    with pytest.raises(lp.RunFailed):
        lp.pa_point_figures(d, PA_UNITS, PA_GROUPS, 2.0)


def test_pa_run_without_raw_output_fails(tmp_path):
    (tmp_path / "silent.sp").write_text("silent: writes no raw file\nV1 a 0 1\nR1 a 0 1\n.op\n.end\n")
    with pytest.raises(lp.RunFailed):
        lp.run_once(tmp_path, None, {}, tmp_path / "silent.sp")


def test_pa_tables_without_a_sweep_fail(tmp_path):
    with pytest.raises(lp.RunFailed):
        lp.pa_tables(tmp_path, tmp_path / "f.csv", tmp_path / "p.csv", "test")
