# -----------------------------------------------------------------------------
# test_npn_array_params.py  illegal npn_array parameters refused
# -----------------------------------------------------------------------------
"""The generator refuses each illegal parameter, one case just past each limit, and writes no GDS."""
import copy
import tomllib

import pytest

from sg13pa import design
from sg13pa.prims import npn_array as na
from conftest import CASES

BASE = tomllib.loads((CASES / "npn_array_two_units.toml").read_text())


def toml_value(v):
    if isinstance(v, bool):
        return str(v).lower()
    return repr(v).replace("'", '"')


def write(tmp_path, d):
    lines = [f'name = "{d["name"]}"', f'nx = {d["nx"]!r}', f'pattern = {list(d["pattern"])!r}'.replace("'", '"')]
    lines += [f"{k} = {toml_value(v)}" for k, v in d.items() if k not in ("name", "nx", "pattern", "group")]
    for g in d["group"]:
        lines += ["[[group]]"] + [f'{k} = "{v}"' if isinstance(v, str) else f"{k} = {v!r}" for k, v in g.items()]
    path = tmp_path / "params.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def variant(**change):
    d = {k: (list(v) if isinstance(v, list) else v) for k, v in BASE.items()}
    d["group"] = [dict(g) for g in BASE["group"]]
    for key, value in change.items():
        if key.startswith("g1_"):
            d["group"][1][key[3:]] = value
        else:
            d[key] = value
    return d


ILLEGAL = [
    ("nx", dict(nx=0), "nx"),
    ("nx", dict(nx=11), "nx"),
    # the PCell's emitter Via1 (8 cuts x 0.4 mA = 3.2 mA) is the true limit, under ICMAX 3.5 mA
    ("current per emitter", dict(g1_strap_ma_per_emitter=3.21), "strap_ma_per_emitter"),
    ("current per emitter at ICMAX", dict(g1_strap_ma_per_emitter=3.5), "strap_ma_per_emitter"),
    ("current per emitter", dict(g1_strap_ma_per_emitter=0.0), "strap_ma_per_emitter"),
    ("unknown pattern letter", dict(pattern=["AC"]), "pattern"),
    ("group never placed", dict(pattern=["AA"]), "pattern"),
    ("dummy inside a row", dict(pattern=["AxB"]), "pattern"),
    ("rows of unequal length", dict(pattern=["AB", "A"]), "pattern"),
    # the case: all reference units in two columns, common centroid declared
    ("centroids apart", dict(pattern=["xAABBBBx"] * 6, common_centroid=True), "pattern"),
    ("centroid tolerance", dict(centroid_tol_pitch=0.51), "centroid_tol_pitch"),
    ("unknown key", dict(k_ref=10), "k_ref"),
]


@pytest.mark.parametrize("what,change,param", ILLEGAL, ids=[f"{w}:{c}" for w, c, _ in ILLEGAL])
def test_illegal_parameter_refused_no_gds(tmp_path, run_generator, what, change, param):
    gds = tmp_path / "out.gds"
    code, err = run_generator(write(tmp_path, variant(**change)), gds)
    assert code == 2
    assert param in err and "legal" in err
    assert not gds.exists()


def test_no_group_refused(tmp_path, run_generator):
    d = variant()
    d["group"] = []
    gds = tmp_path / "out.gds"
    code, err = run_generator(write(tmp_path, d), gds)
    assert code == 2 and "groups" in err and not gds.exists()


def test_limits_themselves_accepted(tmp_path, run_generator):
    """nx = 10 with 3.2 mA per emitter (the PCell's emitter Via1), both at their limits, is legal and drawn."""
    gds = tmp_path / "out.gds"
    code, err = run_generator(write(tmp_path, variant(nx=10, g1_strap_ma_per_emitter=3.2)), gds)
    assert code == 0, err
    assert gds.is_file()


def test_three_collector_nets_refused():
    gs = [na.Group(n, f"C{n}", "B", "E", 1.0) for n in "abc"]
    with pytest.raises(na.ParamError, match="C nets"):
        na.array_params("x", 1, gs, ["ABC"])


def test_missing_key_refused(tmp_path, run_generator):
    path = tmp_path / "params.toml"
    path.write_text('name = "x"\npattern = ["A"]\n')
    code, err = run_generator(path, tmp_path / "out.gds")
    assert code == 2 and "nx" in err


def test_emitter_limit_from_the_pcell_via1():
    # 8 Via1 cuts per emitter in the PCell, 0.4 mA per cut (tech LEF): 3.2 mA, below ICMAX 3.5 mA
    for nx in (1, 10):
        limit, why = na.emitter_limit_ma(nx)
        assert limit == pytest.approx(3.2) and "Via1" in why


# x offset 1/3 pitch: A at columns 0,3,1,2,1,3 (mean 5/3), B at 1,2,0,3,0,2 (mean 4/3); rows equal
OFF_X = ["ABBA", "BAAB", "BABA"]
OFF_Y = ["ABB", "BAA", "BAB", "ABA"]            # the same, transposed: y offset 1/3 pitch
SWAP = str.maketrans("AB", "BA")


@pytest.mark.parametrize("pattern", [OFF_X, OFF_Y, [r.translate(SWAP) for r in OFF_X],
                                     [r.translate(SWAP) for r in OFF_Y]],
                         ids=["x", "y", "x groups swapped", "y groups swapped"])
def test_centroid_tolerance_just_past(pattern):
    groups = [na.Group("ref", "C1", "B", "E", 0.5), na.Group("out", "C2", "B", "E", 0.5)]
    assert max(na.centroid_offset(pattern, "AB")) == pytest.approx(1 / 3)
    na.array_params("t", 1, groups, pattern, common_centroid=True, centroid_tol_pitch=0.34)
    with pytest.raises(na.ParamError, match="centroid"):
        na.array_params("t", 1, groups, pattern, common_centroid=True, centroid_tol_pitch=0.33)
    na.array_params("t", 1, groups, pattern, common_centroid=False, centroid_tol_pitch=0.33)


def test_design_pattern_is_common_centroid():
    d = design.load("pa_output")
    p = na.from_design(d)
    assert p.common_centroid
    assert na.centroids(p.pattern, "ABC") == {"A": (3.5, 2.5), "B": (3.5, 2.5), "C": (3.5, 2.5)}


def _design(**change):
    d = copy.deepcopy(design.load("pa_output"))
    for key, value in change.items():
        sec, name = key.split("__")
        if value is None:
            del d[sec][name]
        else:
            d[sec][name] = value
    return d


@pytest.mark.parametrize("change, param", [
    (dict(mirror__k_ref=10), "mirror.k_ref"),                     # a count beside the pattern: refused
    (dict(mirror__k_out=99), "mirror.k_out"),
    (dict(mirror__pattern=["xAABBBBx"] * 6), "pattern"),           # centroids 3 pitches apart
    (dict(mirror__emitter_bus_scale=None), "mirror.emitter_bus_scale"),
    (dict(unit__nx=None), "unit.nx"),
])
def test_design_file_refused(change, param):
    with pytest.raises(na.ParamError, match=param.replace(".", r"\.")):
        na.from_design(_design(**change))


@pytest.mark.parametrize("iq, ok", [(8.49, False), (8.5, True), (11.5, True), (11.51, False), (8.0, False)])
def test_design_iq_inside_the_specification_window(iq, ok):
    d = _design(bias__iq_ma=iq)
    if ok:
        assert na.design_iq_ma(d) == iq
    else:
        with pytest.raises(na.ParamError, match="iq_quiescent"):
            na.design_iq_ma(d)
