"""The generator refuses each illegal parameter, one case just past each limit, and writes no GDS."""
import tomllib

import pytest

from sg13pa.prims import npn_array as na
from conftest import CASES

BASE = tomllib.loads((CASES / "npn_array_two_units.toml").read_text())


def write(tmp_path, d):
    lines = [f'name = "{d["name"]}"', f'nx = {d["nx"]!r}', f'pattern = {list(d["pattern"])!r}'.replace("'", '"')]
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
    ("current per emitter", dict(g1_strap_ma_per_emitter=3.51), "strap_ma_per_emitter"),
    ("current per emitter", dict(g1_strap_ma_per_emitter=0.0), "strap_ma_per_emitter"),
    ("unknown pattern letter", dict(pattern=["AC"]), "pattern"),
    ("group never placed", dict(pattern=["AA"]), "pattern"),
    ("dummy inside a row", dict(pattern=["AxB"]), "pattern"),
    ("rows of unequal length", dict(pattern=["AB", "A"]), "pattern"),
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
    """nx = 10 with 3.5 mA per emitter, both at their limits, is legal and drawn."""
    gds = tmp_path / "out.gds"
    code, err = run_generator(write(tmp_path, variant(nx=10, g1_strap_ma_per_emitter=3.5)), gds)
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
