"""Layout sizing of npn_array: where it picks the busiest row or the largest current, both orders
give the same; every unit is tapped on each of its nets; the strap network is solvable."""
import dataclasses
import json

import pytest

from conftest import CASES
from sg13pa import design
from sg13pa.hand import straps
from sg13pa.netlist import npn_array as nn
from sg13pa.prims import npn_array as na
from sg13pa.prims import npn_array_layout as lay


def plan_of(groups, pattern, nx=1):
    p = na.array_params("t", nx, groups, pattern)
    return p, lay.plan(p, lay.unit_geometry(na.pcell_params(nx, p.le_um, p.we_um)))


HEAVY = na.Group("a", "C", "B", "E", 3.2)


def test_strap_width_from_the_busiest_row_in_both_orders():
    # 3 units x 10 emitters x 3.2 mA = 96 mA in the busy row: TopMetal1 96 / 15 = 6.4 um, above
    # the 2.1 um the TopVia1 array needs; TopMetal2 96 / 16 = 6.0 um
    _, busy_first = plan_of([HEAVY], ["AAA", "Axx"], nx=10)
    _, busy_last = plan_of([HEAVY], ["Axx", "AAA"], nx=10)
    assert busy_first.w_e["E"] == busy_last.w_e["E"] == pytest.approx(6.4)
    assert busy_first.w_c["C"] == busy_last.w_c["C"] == pytest.approx(6.0)


def test_unit_stacks_from_the_largest_group_in_both_orders():
    low, high = na.Group("r", "CR", "B", "E", 0.5), na.Group("o", "CO", "B", "E", 3.2)
    _, a = plan_of([low, high], ["AB"])
    _, b = plan_of([high, low], ["AB"])
    assert a.i_unit_ma == b.i_unit_ma == pytest.approx(3.2)
    assert a.c_v1 == b.c_v1 and a.e_fill == b.e_fill and a.c_via == b.c_via


def _e_bus_widths(p):
    _, _, sizes, _ = na.npn_array(p)
    return {k.split(":")[1]: v for k, v in sizes["bus_w_um"].items() if k.startswith("e:")}


@pytest.mark.parametrize("order", [0, 1])
def test_emitter_buses_matched_per_unit(order):
    # 1 reference unit (0.5 mA) and 3 output units (3.2 mA per emitter), Nx = 10, e_bus_scale 1:
    # E_OUT carries 3 x 10 x 3.2 = 96 mA, TopMetal1 96 / 15 = 6.4 um, 2.133 um per unit;
    # E_REF carries 5 mA (1.64 um, the minimum) but gets 2.133 um for its one unit, rounded up
    # to the 5 nm grid: 2.135 um. Unmatched, it would be 1.64 um.
    ref, out = na.Group("ref", "C_REF", "B", "E_REF", 0.5), na.Group("out", "C_OUT", "B", "E_OUT", 3.2)
    groups, pattern = ([ref, out], ["ABBB"]) if order == 0 else ([out, ref], ["BAAA"])
    w = _e_bus_widths(na.array_params("t", 10, groups, pattern))
    assert w["E_OUT"] == pytest.approx(6.4, abs=0.003)
    assert w["E_REF"] == pytest.approx(2.135, abs=0.003)


def test_split_cell_emitter_buses_by_hand():
    # t_npn_array_split: E_OUT 24 x 3.2 = 76.8 mA, 76.8 / 15 = 5.12 um, x 2 (emitter_bus_scale)
    # = 10.24 um; E_REF holds 12 of the 24 units' width: 5.12 um (unmatched it would be 2 x 1.64)
    w = _e_bus_widths(na.from_design(design.load("pa_output"), split_emitters=True))
    assert w["E_OUT"] == pytest.approx(10.24, abs=0.006)
    assert w["E_REF"] == pytest.approx(5.12, abs=0.006)


def test_pcell_parameters_read_by_layout_and_netlist():
    # le and we come from the parameters in both views (a we the model does not take, drawn only here)
    p = dataclasses.replace(na.params_from_toml(CASES / "npn_array_two_units.toml"), we_um=0.08)
    dsn, _, _, _ = na.npn_array(p)
    assert dsn.instances["XQ1"].params == {"Nx": 1, "le": "0.9u", "we": "0.08u"}
    assert "le=0.9u we=0.08u" in nn.render(p, "t")


def test_pcell_emitter_via1_in_the_strap_network():
    # each unit's emitter network starts with the PCell's own 8 Via1 cuts
    p = na.params_from_toml(CASES / "npn_array_two_units.toml")
    _, nets, _, _ = na.npn_array(p)
    first = [e for e in nets["E"]["elements"] if e["a"] in nets["E"]["taps"].values()]
    assert sorted((e["a"], e["layer"], e["count"]) for e in first) == [("E:XQ1", "Via1", 8), ("E:XQ2", "Via1", 8)]


def test_every_unit_tapped_and_network_solvable(tmp_path):
    p = na.params_from_toml(CASES / "npn_array_two_units.toml")
    _, nets, _, _ = na.npn_array(p)
    path = tmp_path / "straps.json"
    path.write_text(json.dumps({"cell": p.name, "nets": nets}))
    loaded = straps.load(path)
    for net, kind in (("C1", "C"), ("C2", "C"), ("B", "B"), ("E", "E")):
        assert loaded[net].kind == kind
    assert set(loaded["E"].taps) == set(loaded["B"].taps) == {"XQ1", "XQ2"}
    v = straps.solve(loaded["E"], {"XQ1": 1e-3, "XQ2": 1e-3})
    assert all(v[t] > 0 for t in loaded["E"].taps.values())
