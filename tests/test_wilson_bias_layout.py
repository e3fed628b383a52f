"""t_wilson_bias layout: every port pinned on metal, device counts per kind as in the netlist,
and a size just past its limit writes nothing."""
import copy

import klayout.db as db
import pytest

from sg13pa import build, design
from sg13pa.netlist import wilson_bias as nw
from sg13pa.prims import npn_array as na
from sg13pa.prims import wilson_bias as wb
from sg13pa.prims import wilson_bias_layout as wl
from sg13pa.prims.params import ParamError
from sg13pa.tech import export, layers

PORTS = nw.TESTCELL_PORTS
# PCell -> model of the netlist
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd", "cmim": "cap_cmim", "npn13G2": "npn13G2"}


@pytest.fixture(scope="module")
def drawn():
    d = design.load("pa_output")
    p, arr, cb = wb.from_design(d), na.from_design(d, split_emitters=True), wb.cb_from_design(d)
    ly, top, _ = wl.draw(p, arr, cb, d)
    return ly, top, nw.testcell(p, arr, cb)


def test_every_port_pinned_on_metal(drawn):
    ly, top, _ = drawn
    found = export.labels(ly, top)
    assert sorted(found) == sorted(PORTS)
    for net, places in found.items():
        assert len(places) == 1, net
        metal, at = places[0]
        assert "Metal" in metal, net
        point = db.Region(db.Box(at, at).enlarged(1, 1))
        assert not (db.Region(top.shapes(ly.find_layer(*layers.layer(metal, "pin")))) & point).is_empty(), net
        assert not (db.Region(top.begin_shapes_rec(ly.find_layer(*layers.layer(metal)))) & point).is_empty(), net


def _netlist_counts(text: str) -> dict:
    """Device lines per model, each subcircuit expanded as often as it is used."""
    body, cur = {}, None
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0] == ".subckt":
            cur = f[1]
            body[cur] = []
        elif f[0] == ".ends":
            cur = None
        elif cur:
            body[cur].append([w for w in f if "=" not in w][-1])      # the model or subcircuit

    def count(cell):
        out = {}
        for model in body[cell]:
            for k, v in (count(model) if model in body else {model: 1}).items():
                out[k] = out.get(k, 0) + v
        return out
    return count("t_wilson_bias")


def test_device_counts_match_netlist(drawn):
    ly, top, netlist = drawn
    want = _netlist_counts(netlist)
    got = {}
    it = top.begin_instances_rec()
    while not it.at_end():
        name = ly.cell(it.inst_cell().cell_index()).basic_name()
        if name in KINDS:
            got[KINDS[name]] = got.get(KINDS[name], 0) + 1
        it.next()
    # the rppd row's two end dummies are drawn and shorted: LVS drops them, the netlist has none
    assert got.pop("rppd") == want.pop("rppd") + 2
    assert got == want


def _design_with(path: str, value):
    d = copy.deepcopy(design.load("pa_output"))
    sec = d
    *head, key = path.split(".")
    for part in head:
        sec = sec[part]
    sec[key] = value
    return d


@pytest.mark.parametrize("path,value", [
    ("cb.w_um", wb.CMIM_SIDE_RANGE_UM[1] + 0.01),          # a C_b plate past its side range
    ("wilson.runit.w_um", 0.75),                           # under the 0.758 um that 2 IREF needs at 1.2 mA/um
])
def test_past_a_limit_writes_nothing(tmp_path, path, value):
    with pytest.raises(ParamError) as err:
        build.write_wilson_cell(_design_with(path, value), build=tmp_path)
    assert path in str(err.value)
    assert not any(tmp_path.rglob("*"))
