"""wilson_bias: parameters refused just past each limit, the netlist and bench includes it writes."""
import copy

import pytest

from sg13pa import design
from sg13pa.netlist import benches
from sg13pa.netlist import wilson_bias as nw
from sg13pa.prims import npn_array as na
from sg13pa.prims import wilson_bias as wb
from sg13pa.prims.params import ParamError


@pytest.fixture(scope="module")
def dsn():
    return design.load("pa_output")


def _with(dsn, path, value):
    d = copy.deepcopy(dsn)
    sec = d
    *head, last = path.split(".")
    for k in head:
        sec = sec[k]
    sec[last] = value
    return d


def test_design_reads(dsn):
    p = wb.from_design(dsn)
    assert (p.k, p.sense_units, p.pullup_units) == (11, 6, 2)
    assert wb.iref_ma(p, 5.0) == pytest.approx(5.0 / 11)
    assert wb.runit_ma(p, 5.0) == pytest.approx(10.0 / 11)


@pytest.mark.parametrize("path,value", [
    ("wilson.i_ref_over_iref", 9),          # IREF more than a tenth of I_ref
    ("wilson.i_ref_over_iref", 12),         # even: R_s is no whole number of units
    ("wilson.sense_units", 5),              # not (k + 1) / 2
    ("wilson.sense_drop_v", 0.099),
    ("wilson.sense_drop_v", 0.451),
    ("wilson.pullup_units", 3),
    ("wilson.runit.w_um", 0.49),
    ("wilson.comp.cd_units", 0),
    ("wilson.sink.ng", 0),
    ("wilson.cmp_p.pattern", ["xABCDx", "xDCBAx", "xAAx"]),   # more A than B, C, D
    ("wilson.cmp_n.pattern", ["xABBx", "xBAAx", "xBx"]),      # not 1 : 1
])
def test_refused_just_past_limit(dsn, path, value):
    with pytest.raises(ParamError):
        wb.from_design(_with(dsn, path, value))


def test_unknown_key_and_wrong_net_refused(dsn):
    with pytest.raises(ParamError, match="no such key"):
        wb.from_design(_with(dsn, "wilson.bleed_ohm", 100.0))
    groups = copy.deepcopy(dsn["wilson"]["cmp_p"]["groups"])
    groups[3]["d"] = "Y"
    with pytest.raises(ParamError, match="circuit"):
        wb.from_design(_with(dsn, "wilson.cmp_p.groups", groups))


def test_rppd_width_for_current(dsn):
    p = wb.from_design(dsn)
    need = wb.runit_ma(p, 5.0) / wb.RPPD_MA_PER_UM          # 0.758 um at 0.909 mA
    wb.check_em(_params(dsn, need + 0.001), 5.0)
    with pytest.raises(ParamError):
        wb.check_em(_params(dsn, need - 0.001), 5.0)


def _params(dsn, w_um):
    return wb.from_design(_with(dsn, "wilson.runit.w_um", round(w_um, 4)))


def test_cb_side_refused(dsn):
    with pytest.raises(ParamError):
        wb.cb_from_design(_with(dsn, "cb.w_um", 60.01))
    with pytest.raises(ParamError):
        wb.cb_from_design(_with(dsn, "cb.units", 0))


def test_testcell_netlist(dsn):
    p, arr, cb = wb.from_design(dsn), na.from_design(dsn, split_emitters=True), wb.cb_from_design(dsn)
    text = nw.testcell(p, arr, cb)
    assert ".subckt t_wilson_bias VCC VCCO IREF VB E_OUT CQ CS GND" in text
    assert "XBIAS VCC IREF VB CS GND wilson_bias" in text
    assert "XARR CQ VCCO VB GND E_OUT GND npn_array_mirror" in text
    assert sum(ln.startswith("XRS") for ln in text.splitlines()) == 6
    assert sum(ln.startswith("XCB") for ln in text.splitlines()) == cb.units
    assert sum(ln.startswith("XMCD") for ln in text.splitlines()) == p.cd_units


def test_bench_includes(dsn):
    params, lv = benches.wilson_bench(dsn, 0.8)
    assert ".param iref_a = 4.545455e-04" in params          # 5 mA / 11
    assert ".param i_rev_a = 8.000000e-04" in params
    assert "v(0)" not in lv                                    # ground is 0, not a vector
    pairs = [ln for ln in lv.splitlines() if ln.startswith("let lvt")]
    # 11 terminal sets, each with at most six distinct pairs
    assert 11 <= len(pairs) <= 66
    assert "lv_pair_max_v" in lv
