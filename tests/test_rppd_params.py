"""rppd refuses each illegal parameter, one case just past each limit, and writes no GDS; the
limits themselves pass; the netlist holds one line per unit on the right nets."""
import copy
import math
import tomllib

import pytest

from conftest import CASES
from sg13pa import design
from sg13pa.netlist import rppd as rn
from sg13pa.netlist import testcells
from sg13pa.prims import rppd as rp
from sg13pa.prims.params import ParamError

BASE = tomllib.loads((CASES / "rppd_two_parallel.toml").read_text())


def toml_value(v):
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, float) and math.isnan(v):
        return "nan"
    return repr(v)


def run(tmp_path, capsys, **change):
    """The generator's command line, in process: (exit code, stderr, whether a GDS was written)."""
    d = copy.deepcopy(BASE)
    for k, v in change.items():
        if v is None:
            del d[k]
        else:
            d[k] = v
    params = tmp_path / "params.toml"
    params.write_text("".join(f"{k} = {toml_value(v)}\n" for k, v in d.items()))
    gds = tmp_path / "out.gds"
    code = rp.main([str(params), str(gds)])
    return code, capsys.readouterr().err, gds.exists()


ILLEGAL = [
    ("w under the PCell's 0.5 um", dict(w_um=0.495), "w_um"),
    ("w over the PCell's 1000 um", dict(w_um=1000.005), "w_um"),
    ("w off the 5 nm grid", dict(w_um=2.002), "w_um"),
    ("l under the PCell's 0.5 um", dict(l_um=0.495), "l_um"),
    ("l over the PCell's 1000 um", dict(l_um=1000.005), "l_um"),
    ("l off the grid", dict(l_um=3.102), "l_um"),
    ("no units", dict(units=0), "units"),
    ("65 units", dict(units=65), "units"),
    ("units not an integer", dict(units=2.0), "units"),
    ("units a boolean", dict(units=True), "units"),
    ("connection", dict(connection="Parallel"), "connection"),
    ("arrangement", dict(arrangement="column"), "arrangement"),
    ("net a not a name", dict(a="1A"), "a ="),
    ("net b the same as a", dict(b="A"), "b ="),
    ("substrate on a", dict(sub="A"), "sub"),
    ("no current", dict(i_ma=0.0), "i_ma"),
    ("current over 100 mA", dict(i_ma=100.001), "i_ma"),
    ("current not a number", dict(i_ma=float("nan")), "i_ma"),
    ("unknown key", dict(bends=1), "bends"),
    ("missing key", dict(l_um=None), "l_um"),
    ("no name", dict(name=None), "name"),
]


@pytest.mark.parametrize("what,change,param", ILLEGAL, ids=[w for w, _, _ in ILLEGAL])
def test_illegal_parameter_refused_no_gds(tmp_path, capsys, what, change, param):
    code, err, written = run(tmp_path, capsys, **change)
    assert code == 2
    assert param in err and "legal" in err, err
    assert not written


def test_width_just_under_the_current_refused(tmp_path, capsys):
    # one unit at 20 mA: 20 / 1.2 = 16.667 um, on the 5 nm grid 16.67 um
    assert rp.em_width_um(20.0) == pytest.approx(16.67)
    code, err, written = run(tmp_path, capsys, units=1, i_ma=20.0, w_um=16.665)
    assert code == 2 and "w_um" in err and "1.2 mA/um" in err and not written
    assert rp.params("r", 3.1, 1, "parallel", "A", "B", 20.0, w_um=16.67).w_um == 16.67
    # in parallel each unit carries its share: two units at 20 mA need 8.335 -> 8.335 um each
    assert rp.params("r", 3.1, 2, "parallel", "A", "B", 20.0, w_um=8.335).unit_ma == pytest.approx(10.0)
    with pytest.raises(ParamError, match="w_um"):
        rp.params("r", 3.1, 2, "parallel", "A", "B", 20.0, w_um=8.33)
    # in series every unit carries the whole current
    with pytest.raises(ParamError, match="w_um"):
        rp.params("r", 3.1, 2, "series", "A", "B", 20.0, w_um=8.335)


def test_width_from_the_current():
    # no w given: the narrowest legal unit, but never under the PCell's 0.5 um
    assert rp.params("r", 3.1, 4, "parallel", "A", "B", 12.0).w_um == pytest.approx(2.5)
    assert rp.params("r", 3.1, 4, "parallel", "A", "B", 0.1).w_um == pytest.approx(0.5)


@pytest.mark.parametrize("w,l,units,i", [(0.5, 0.5, 1, 0.6), (1000.0, 1000.0, 64, 100.0)], ids=["least", "most"])
def test_limits_themselves_accepted(w, l, units, i):
    p = rp.params("r", l, units, "series", "A", "B", i, w_um=w)
    assert (p.w_um, p.l_um, p.units) == (w, l, units)


def test_one_row_holds_one_unit():
    a = rp.params("ra", 3.1, 2, "parallel", "VCC", "X", 1.0, w_um=2.0)
    b = rp.params("rb", 3.2, 1, "parallel", "VCC", "Y", 0.5, w_um=2.0)
    with pytest.raises(ParamError, match="l_um"):
        rp.row("t", [a, b], "VCC")
    s = rp.params("rs", 3.1, 2, "parallel", "VCC", "Y", 1.0, w_um=2.0, arrangement="stack")
    with pytest.raises(ParamError, match="arrangement"):
        rp.row("t", [a, s], "VCC")


def test_damping_table_read_and_refused():
    d = design.load("pa_output")
    p = rp.from_design(d)
    assert (p.w_um, p.l_um, p.units, p.connection, p.arrangement, p.i_ma) == (20.0, 0.5, 10, "parallel", "stack", 20.0)
    # nine units give 1.11 ohm, 11 % over r_ohm: refused
    bad = copy.deepcopy(d)
    bad["cb"]["damp"]["units"] = 9
    with pytest.raises(ParamError, match=r"cb\.damp\.units"):
        rp.from_design(bad)
    bad = copy.deepcopy(d)
    bad["cb"]["damp"]["ohms"] = 1.0
    with pytest.raises(ParamError, match=r"cb\.damp\.ohms"):
        rp.from_design(bad)


def _lines(text):
    return [ln.split() for ln in text.splitlines() if ln.startswith("XR") and ln.split()[4:5] == ["rppd"]]


def test_netlist_parallel_row():
    p = rp.params_from_toml(CASES / "rppd_two_parallel.toml")
    text = rn.render(p, "a test")
    assert ".subckt rppd_two A B GND" in text
    assert _lines(text) == [["XR0", "A", "B", "GND", "rppd", "w=2u", "l=3.1u", "m=1", "b=0"],
                            ["XR1", "A", "B", "GND", "rppd", "w=2u", "l=3.1u", "m=1", "b=0"]]


def test_netlist_series_row_and_stack():
    # a chain A -> J1 -> J2 -> B: every joint joins exactly two units, the ends one each
    for arrangement in ("row", "stack"):
        p = rp.params("ser", 1.0, 3, "series", "A", "B", 0.5, arrangement=arrangement)
        lines = _lines(rn.render(p, "a test"))
        assert len(lines) == 3
        ends = [n for ln in lines for n in ln[1:3]]
        assert {n: ends.count(n) for n in set(ends)} == {"A": 1, "B": 1, "A_B_J1": 2, "A_B_J2": 2}
        assert all(ln[3:5] == ["GND", "rppd"] for ln in lines)


def test_netlist_parallel_stack_alternates():
    # a stack in parallel: unit i joins straps i and i + 1, which alternate A, B
    p = rp.params("st", 0.5, 3, "parallel", "A", "B", 3.0, w_um=20.0, arrangement="stack")
    assert rp.straps(p) == ["A", "B", "A", "B"]
    assert [ln[1:3] for ln in _lines(rn.render(p, "a test"))] == [["B", "A"], ["A", "B"], ["B", "A"]]


def test_testcell_netlists():
    d = design.load("pa_output")
    text = testcells.rppd_cell(rp.from_design(d))
    assert ".subckt t_rppd A B GND" in text and "X1 A B GND rppd_damp" in text
    assert len(_lines(text)) == 10
    r_s, r_r = rp.ratio_from_design(d)
    text = testcells.rppd_ratio_cell(r_s, r_r)
    assert ".subckt t_rppd_ratio VCC RS RR GND" in text
    lines = _lines(text)
    assert sum(ln[1:3] == ["VCC", "RS"] for ln in lines) == 6 and sum(ln[1:3] == ["VCC", "RR"] for ln in lines) == 1
    assert all(ln[5:7] == ["w=2u", "l=3.1u"] for ln in lines)
    # every unit at the core's balance current 2 IREF = 2 x 5 mA / 11
    assert r_r.unit_ma == pytest.approx(10 / 11) and r_s.unit_ma == pytest.approx(10 / 11)
