"""Layout sizing of npn_array: where it picks the busiest row or the largest current, both orders
give the same; every unit is tapped on each of its nets; the strap network is solvable."""
import json

import pytest

from sg13pa.hand import straps
from sg13pa.prims import npn_array as na
from sg13pa.prims import npn_array_layout as lay


def plan_of(groups, pattern, nx=1):
    p = na.array_params("t", nx, groups, pattern)
    return p, lay.plan(p, lay.unit_geometry(nx))


HEAVY = na.Group("a", "C", "B", "E", 3.5)


def test_strap_width_from_the_busiest_row_in_both_orders():
    # 3 units x 10 emitters x 3.5 mA = 105 mA in the busy row: TopMetal1 7.0 um, above the 2.1 um minimum
    _, busy_first = plan_of([HEAVY], ["AAA", "Axx"], nx=10)
    _, busy_last = plan_of([HEAVY], ["Axx", "AAA"], nx=10)
    assert busy_first.w_e["E"] == busy_last.w_e["E"] == pytest.approx(7.0)
    assert busy_first.w_c["C"] == busy_last.w_c["C"] == pytest.approx(6.565)   # 105 mA / 16 mA/um


def test_unit_stacks_from_the_largest_group_in_both_orders():
    low, high = na.Group("r", "CR", "B", "E", 0.5), na.Group("o", "CO", "B", "E", 3.2)
    _, a = plan_of([low, high], ["AB"])
    _, b = plan_of([high, low], ["AB"])
    assert a.i_unit_ma == b.i_unit_ma == pytest.approx(3.2)
    assert a.c_v1 == b.c_v1 and a.e_fill == b.e_fill and a.c_via == b.c_via


@pytest.mark.parametrize("order", [0, 1])
def test_emitter_buses_matched_per_unit(order):
    ref, out = na.Group("ref", "C_REF", "B", "E_REF", 0.5), na.Group("out", "C_OUT", "B", "E_OUT", 3.2)
    groups = [ref, out] if order == 0 else [out, ref]
    letters = "AB" if order == 0 else "BA"
    p = na.array_params("t", 1, groups, [f"{letters[0]}{letters[1]}{letters[1]}{letters[0]}"])
    _, _, sizes, _ = na.npn_array(p)
    w = {k.split(":")[1]: v for k, v in sizes["bus_w_um"].items() if k.startswith("e:")}
    # 2 reference and 2 output units: the same bus width per unit on both emitter nets
    assert w["E_REF"] / 2 == pytest.approx(w["E_OUT"] / 2, abs=0.005)


def test_every_unit_tapped_and_network_solvable(tmp_path):
    p = na.params_from_toml(__import__("conftest").CASES / "npn_array_two_units.toml")
    _, nets, _, _ = na.npn_array(p)
    path = tmp_path / "straps.json"
    path.write_text(json.dumps({"cell": p.name, "nets": nets}))
    loaded = straps.load(path)
    for net, kind in (("C1", "C"), ("C2", "C"), ("B", "B"), ("E", "E")):
        assert loaded[net].kind == kind
    assert set(loaded["E"].taps) == set(loaded["B"].taps) == {"XQ1", "XQ2"}
    v = straps.solve(loaded["E"], {"XQ1": 1e-3, "XQ2": 1e-3})
    assert all(v[t] > 0 for t in loaded["E"].taps.values())
