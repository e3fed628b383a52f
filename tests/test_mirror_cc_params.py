"""mirror_cc refuses each illegal parameter, one case just past each limit, and writes no GDS;
the netlist holds one line per unit with the right nets."""
import copy
import tomllib

import pytest

from conftest import CASES
from sg13pa import design
from sg13pa.netlist import mirror_cc as mn
from sg13pa.prims import mirror_cc as mc
from sg13pa.prims import mirror_cc_layout as lay
from sg13pa.prims import pattern

BASE = tomllib.loads((CASES / "mirror_cc_two_groups.toml").read_text())


def toml_value(v):
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + "}"
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    return repr(v)


def write(tmp_path, d):
    path = tmp_path / "params.toml"
    path.write_text("".join(f"{k} = {toml_value(v)}\n" for k, v in d.items()))
    return path


def variant(**change):
    d = copy.deepcopy(BASE)
    for key, value in change.items():
        if key.startswith("gB_"):
            d["groups"][1][key[3:]] = value
        elif value is None:
            del d[key]
        else:
            d[key] = value
    return d


def run(tmp_path, capsys, d):
    """The generator's command line, in process: (exit code, stderr, whether a GDS was written)."""
    gds = tmp_path / "out.gds"
    code = mc.main([str(write(tmp_path, d)), str(gds)])
    return code, capsys.readouterr().err, gds.exists()


# x offset 1/3 pitch: A at columns 0,3,1,2,1,3 (mean 5/3), B at 1,2,0,3,0,2 (mean 4/3); rows equal
OFF_X = ["ABBA", "BAAB", "BABA"]
OFF_Y = ["ABB", "BAA", "BAB", "ABA"]            # the same, transposed: y offset 1/3 pitch
SWAP = str.maketrans("AB", "BA")

ILLEGAL = [
    ("w under the kit's 0.15 um", dict(w_um=0.14), "w_um"),
    ("w over the kit's 10 um", dict(w_um=10.005), "w_um"),
    ("w off the 5 nm grid", dict(w_um=1.002), "w_um"),
    ("w under 0.3 um not on 10 nm", dict(w_um=0.295), "w_um"),
    ("l under 0.13 um", dict(l_um=0.125), "l_um"),
    ("l over 10 um", dict(l_um=10.005), "l_um"),
    ("l off the grid", dict(l_um=0.502), "l_um"),
    ("ng 0", dict(ng=0), "ng"),
    ("ng over the kit's 100", dict(ng=101), "ng"),
    ("ng not an integer", dict(ng=2.0), "ng"),
    ("unknown pattern letter", dict(pattern=["xACx", "xBAx"]), "pattern"),
    ("lower-case letter", dict(pattern=["xAbx", "xBAx"]), "pattern"),
    ("group never placed", dict(pattern=["xAAx", "xAAx"]), "pattern"),
    ("rows of unequal length", dict(pattern=["xABx", "xBA"]), "pattern"),
    ("dummy inside a row", dict(pattern=["AxB", "BxA"]), "pattern"),
    ("centroids 1/3 pitch apart in x", dict(pattern=OFF_X, centroid_tol_pitch=0.33), "pattern"),
    ("centroids 1/3 pitch apart in y", dict(pattern=OFF_Y, centroid_tol_pitch=0.33), "pattern"),
    ("x, groups swapped", dict(pattern=[r.translate(SWAP) for r in OFF_X], centroid_tol_pitch=0.33), "pattern"),
    ("y, groups swapped", dict(pattern=[r.translate(SWAP) for r in OFF_Y], centroid_tol_pitch=0.33), "pattern"),
    ("centroid tolerance", dict(centroid_tol_pitch=0.51), "centroid_tol_pitch"),
    ("unknown key", dict(k_out=3), "k_out"),
    ("missing key", dict(ma_per_unit=None), "ma_per_unit"),
    ("bad device", dict(device="nmosHV"), "device"),
    ("bad device case", dict(device="NMOS"), "device"),
    ("no current", dict(ma_per_unit=0.0), "ma_per_unit"),
    ("gate on the bulk", dict(gate="GND"), "gate"),
    ("drain on the bulk", dict(gB_d="GND"), "groups[B].d"),
    ("source on the gate", dict(gB_s="G"), "groups[B].s"),
    ("group letter twice", dict(gB_name="A"), "groups name"),
    ("unknown group key", dict(groups=[{"name": "A", "d": "G", "s": "GND"}, {"name": "B", "d": "O", "s": "S", "m": 2}]),
     "groups"),
]


@pytest.mark.parametrize("what,change,param", ILLEGAL, ids=[w for w, _, _ in ILLEGAL])
def test_illegal_parameter_refused_no_gds(tmp_path, capsys, what, change, param):
    code, err, written = run(tmp_path, capsys, variant(**change))
    assert code == 2
    assert param in err and "legal" in err, err
    assert not written


def test_current_just_past_the_strip_limit(tmp_path, capsys):
    # l = 0.13 um: strip pitch 0.51 um less 0.22 um Metal1 spacing = 0.29 um at 1 mA/um;
    # with ng = 2 the middle strip carries the whole unit current: 0.29 mA per unit
    limit, _ = lay.unit_limit_ma("nmos", mc.pcell_params("nmos", 1.0, 0.13, 2), 2)
    assert limit == pytest.approx(0.29)
    code, err, written = run(tmp_path, capsys, variant(ma_per_unit=0.291))
    assert code == 2 and "ma_per_unit" in err and not written
    code, err, written = run(tmp_path, capsys, variant(ma_per_unit=0.29))
    assert code == 0 and written, err


@pytest.mark.parametrize("change", [dict(w_um=0.15), dict(w_um=10.0, l_um=10.0), dict(l_um=0.13, w_um=0.3)],
                         ids=["w min", "w and l max", "w 0.3"])
def test_limits_themselves_accepted(change):
    d = variant(**change)
    name = d.pop("name")
    assert mc.params_from_dict(d, name, "file").w_um == change["w_um"]


def test_ng_limits_accepted():
    d = variant()
    name = d.pop("name")
    for ng in (1, 100):
        d["ng"] = ng
        assert mc.params_from_dict(d, name, "file").ng == ng


@pytest.mark.parametrize("pattern", [OFF_X, OFF_Y, [r.translate(SWAP) for r in OFF_X]], ids=["x", "y", "x swapped"])
def test_centroid_tolerance_just_inside(pattern):
    d = variant(pattern=pattern, centroid_tol_pitch=0.34)
    name = d.pop("name")
    mc.params_from_dict(d, name, "file")
    d.update(centroid_tol_pitch=0.33, common_centroid=False)      # not declared: not checked
    mc.params_from_dict(d, name, "file")


def _design(path, **change):
    d = copy.deepcopy(design.load("pa_output"))
    sec = d
    for part in path.split("."):
        sec = sec[part]
    sec.update(change)
    return d


@pytest.mark.parametrize("path,change,param", [
    ("wilson.cmp_p", dict(k_ref=4), "wilson.cmp_p.k_ref"),           # a count beside the pattern: refused
    ("wilson.cmp_n", dict(units=8), "wilson.cmp_n.units"),
    ("wilson.cmp_n", dict(pattern=["xAABx", "xBBAx"]), "pattern"),   # centroids 1/2 pitch apart in x
    ("wilson.cmp_p", dict(device="pmos_hv"), "device"),
])
def test_design_table_refused(path, change, param):
    with pytest.raises(mc.ParamError, match=param.replace(".", r"\.")):
        mc.from_design(_design(path, **change), path, "m")


def test_design_tables_read():
    d = design.load("pa_output")
    p, n = mc.from_design(d, "wilson.cmp_p", "p"), mc.from_design(d, "wilson.cmp_n", "n")
    assert mc.ports(p) == ["G", "C_REF", "RPU", "ZC", "SEC", "VB", "R"]
    assert mc.ports(n) == ["Z", "YD", "GND"]
    assert pattern.centroids(p.pattern, p.letters) == {ch: (2.5, 0.5) for ch in "ABCD"}


def _lines(p):
    return [ln.split() for ln in mn.render(p, "t").splitlines() if ln.startswith("XM")]


def test_netlist_units_and_nets():
    p = mc.params_from_toml(CASES / "mirror_cc_two_groups.toml")
    text = mn.render(p, "t")
    assert ".subckt mcc_two G S O GND" in text                     # gate, sources, drains, bulk last
    lines = _lines(p)
    assert len(lines) == 8                                          # 4 units and 4 dummies
    active = [ln for ln in lines if not ln[0].startswith("XMD")]
    dummies = [ln for ln in lines if ln[0].startswith("XMD")]
    assert len(active) == 4 and len(dummies) == 4
    assert all(ln[1:6] == ["GND", "GND", "GND", "GND", "sg13_lv_nmos"] for ln in dummies)
    a = [ln for ln in active if ln[1] == "G"]                       # diode-connected: drain on the gate
    b = [ln for ln in active if ln[1] == "O"]
    assert len(a) == len(b) == 2
    assert all(ln[2:5] == ["G", "GND", "GND"] for ln in a)
    assert all(ln[2:5] == ["G", "S", "GND"] for ln in b)
    # w is the total over the fingers: 1 um per finger x 2 fingers
    assert all(ln[6:] == ["w=2u", "l=0.13u", "ng=2"] for ln in lines)


def test_pmos_netlist_bulk_and_model():
    p = mc.from_design(design.load("pa_output"), "wilson.cmp_p", "p")
    lines = _lines(p)
    assert len(lines) == 12 and sum(ln[0].startswith("XMD") for ln in lines) == 4
    assert all(ln[4] == "R" and ln[5] == "sg13_lv_pmos" for ln in lines)
    counts = {g.name: sum(1 for ln in lines if (ln[1], ln[3]) == (g.d, g.s)) for g in p.groups}
    assert counts == {"A": 2, "B": 2, "C": 2, "D": 2}
