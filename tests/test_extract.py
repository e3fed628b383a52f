# -----------------------------------------------------------------------------
# test_extract.py  the own extraction and its stitcher
# -----------------------------------------------------------------------------
"""The own extraction (sg13pa.extract): schematic names kept, every device present, bench probes resolve;
a missing or garbled LVS or kpex output, or a stub without its trace capacitance, fails."""
import re
import sys
import types

import pytest

from sg13pa.extract import cdl, flow, kpex, lvs, schematic, stitch
from sg13pa.extract.schematic import NetlistError

from conftest import CASES, ROOT

EX = CASES / "extract"


# ---- schematic and its CDL ----

def test_flatten_names_as_signoff():
    f = schematic.flatten(EX / "t_two.spice", "t_two")
    assert [d.name for d in f.devices] == ["X1_XQ1", "X1_XD1"]
    assert f.devices[0].nets == ("A", "B", "X1_n1", "GND")


def test_cdl_drops_shorted_dummy_for_the_kit_deck_only():
    f = schematic.flatten(EX / "t_two.spice", "t_two")
    assert "QX1_XQ1 A B X1_n1 GND npn13G2" in cdl.render(f)
    assert "QX1_XD1" not in cdl.render(f)
    assert "QX1_XD1" in cdl.render(f, keep_shorted=True)


def test_cdl_writes_mos_fingers():
    f = schematic.flatten(EX / "t_two.spice", "t_mos")
    text = cdl.render(f)
    assert "MXM1__f1 D G S B sg13_lv_nmos w=5u l=0.13u" in text
    assert "MXM1__f2 D G S B sg13_lv_nmos w=5u l=0.13u" in text


def _lvs_mos(second_gate="G"):
    devs = (lvs.LayoutDevice("$1", "sg13_lv_nmos", {"S": "S", "G": "G", "D": "D", "B": "B"}, {"W": 5.0, "L": 0.13}),
            lvs.LayoutDevice("$2", "sg13_lv_nmos", {"S": "D", "G": second_gate, "D": "S", "B": "B"},
                             {"W": 5.0, "L": 0.13}))
    nets = {n: n for n in ("D", "G", "S", "B")}
    return lvs.Lvs("t_mos", devs, {"$1": "XM1__F1", "$2": "XM1__F2"}, nets, EX / "none.lvsdb")


def test_stitch_joins_mos_fingers():
    k = kpex.Kpex((kpex.Element("Cext_1", "C", "D", "G", 1e-15),), ("D", "G", "S", "B"), {}, EX / "none.spice")
    st = stitch.stitch(schematic.flatten(EX / "t_two.spice", "t_mos"), _lvs_mos(), k)
    assert [(d.name, d.nodes, d.params) for d in st.devices] == [("XM1", ("D", "G", "S", "B"), "w=10u l=0.13u ng=2")]


def test_stitch_finger_on_another_gate_fails():
    k = kpex.Kpex((kpex.Element("Cext_1", "C", "D", "G", 1e-15),), ("D", "G", "S", "B"), {}, EX / "none.spice")
    with pytest.raises(NetlistError, match="finger"):
        stitch.stitch(schematic.flatten(EX / "t_two.spice", "t_mos"), _lvs_mos(second_gate="D"), k)


def test_unknown_model_fails(tmp_path):
    p = tmp_path / "t_bad.spice"
    p.write_text(".subckt t_bad A B\nX1 A B nokit_res w=1u\n.ends t_bad\n")
    with pytest.raises(NetlistError, match="nokit_res"):
        schematic.flatten(p, "t_bad")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        schematic.flatten(tmp_path / "none.spice", "t_none")


# ---- missing and garbled tool outputs ----

def test_missing_kpex_fails(tmp_path):
    with pytest.raises(lvs.ToolError, match="kpex missing"):
        kpex.kpex_exe(tmp_path)


def test_missing_lvs_database_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        lvs.read(tmp_path / "t_two.lvsdb", "t_two")


def test_garbled_lvs_database_fails(tmp_path):
    p = tmp_path / "t_two.lvsdb"
    p.write_text("#%lvsdb-klayout\nJ(\n garbled\n")
    with pytest.raises(NetlistError):
        lvs.read(p, "t_two")


def test_missing_kpex_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        kpex.read_netlist(tmp_path / "t_two_k25d_pex_netlist.spice", "t_two")


@pytest.mark.parametrize("case", ["kpex_garbled.spice", "kpex_unknown_line.spice"])
def test_garbled_kpex_netlist_fails(case):
    with pytest.raises(NetlistError):
        kpex.read_netlist(EX / case, "t_two")


# ---- stitch on made-up inputs ----

def _lvs_two():
    dev = lvs.LayoutDevice("$1", "npn13G2", {"C": "A", "B": "B", "E": "$5", "S": "GND"},
                           {"we": 0.07, "le": 0.9, "Nx": 1.0, "m": 1.0})
    return lvs.Lvs("t_two", (dev,), {"$1": "X1_XQ1"}, {"A": "A", "B": "B", "$5": "X1_N1", "GND": "GND"},
                   EX / "none.lvsdb")


def _kpex_two(xref=None):
    ports, els = kpex.read_netlist(EX / "kpex_two_nets.spice", "t_two")
    return kpex.Kpex(els, ports, xref or {}, EX / "kpex_two_nets.spice")


def test_stitch_keeps_schematic_names_and_dummies():
    st = stitch.stitch(schematic.flatten(EX / "t_two.spice", "t_two"), _lvs_two(), _kpex_two())
    names = {d.name: d for d in st.devices}
    assert names["X1_XQ1"].nodes == ("A", "B", "X1_n1", "GND")      # the reader's case undone
    assert "X1_XD1" in names
    assert {c.nodes for c in st.caps} == {("A", "B"), ("A", "0")}     # substrate: node 0, as Magic's
    assert st.wiring_ff() == pytest.approx(4.0)


@pytest.mark.parametrize("swap_nodes", [False, True])
def test_stitch_same_netlist_whatever_kpex_order(swap_nodes):
    # kpex's capacitor order changes between runs; the stitched netlist must not
    k = _kpex_two()
    extra = (kpex.Element("Cext_8", "C", "B", "A", 2e-15), kpex.Element("Cext_9", "C", "A", "B", 1e-15))
    if swap_nodes:
        extra = tuple(kpex.Element(e.name, "C", e.b, e.a, e.value) for e in extra)
    flat = schematic.flatten(EX / "t_two.spice", "t_two")
    forward = stitch.stitch(flat, _lvs_two(), kpex.Kpex(k.elements + extra, k.ports, {}, k.netlist))
    backward = stitch.stitch(flat, _lvs_two(), kpex.Kpex(tuple(reversed(k.elements + extra)), k.ports, {}, k.netlist))
    assert forward.caps == backward.caps
    assert [c.nodes for c in forward.caps if "0" in c.nodes] == [("A", "0")]     # ground last


def test_stitch_kpex_net_without_schematic_name_fails():
    k = _kpex_two()
    k = kpex.Kpex(k.elements + (kpex.Element("Cext_9", "C", "$I3", "A", 1e-15),), k.ports, {}, k.netlist)
    with pytest.raises(NetlistError, match=r"\$I3"):
        stitch.stitch(schematic.flatten(EX / "t_two.spice", "t_two"), _lvs_two(), k)


def _stub_inputs():
    flat = schematic.flatten(EX / "t_stub.spice", "t_stub")
    dev = lvs.LayoutDevice("$1", "inductor2", {"inductor2_1": "LA", "inductor2_2": "LB", "inductor2_sub": "GND"},
                           {"w": 6.0, "s": 10.0, "d": 28.0, "nr_r": 1.0})
    found = lvs.Lvs("t_stub", (dev,), {"$1": "XL1"}, {"LA": "LA", "LB": "LB", "GND": "GND"}, EX / "none.lvsdb")
    k = kpex.Kpex((kpex.Element("Cext_1", "C", "LA", "LB", 1e-15),), ("LA", "LB", "GND"), {}, EX / "none.spice")
    return flat, found, k


def test_stub_without_trace_cap_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "sg13pa.hand.tm_stub", types.ModuleType("sg13pa.hand.tm_stub"))
    with pytest.raises(stitch.StubError, match="trace_cap_ff"):
        stitch.stitch(*_stub_inputs())


def test_stub_trace_cap_half_at_each_port(monkeypatch):
    fake = types.ModuleType("sg13pa.hand.tm_stub")
    fake.trace_cap_ff = lambda w, s, d: 10.0 if (w, s, d) == (6.0, 10.0, 28.0) else -1.0
    monkeypatch.setitem(sys.modules, "sg13pa.hand.tm_stub", fake)
    st = stitch.stitch(*_stub_inputs())
    stub = [c for c in st.caps if c.name.startswith("Cstub")]
    assert {c.nodes for c in stub} == {("LA", "GND"), ("LB", "GND")}
    assert st.wiring_ff() == pytest.approx(1.0 + 10.0)


# ---- the kit's LVS and kpex on t_npn_array (built by `make`); they fail, not skip, without the tools ----

@pytest.fixture(scope="module")
def npn():
    out = flow.extract("t_npn_array", ROOT)
    flat = schematic.flatten(ROOT / "build/netlist/t_npn_array.spice", "t_npn_array")
    found = lvs.read(ROOT / "build/extract/t_npn_array.run/lvs/t_npn_array.lvsdb", "t_npn_array")
    return out.read_text(), flat, found


def _elements(text):
    return {ln.split()[0]: ln.split() for ln in text.splitlines() if ln and ln[0] in "XC"}


def test_every_lvs_and_schematic_device_present(npn):
    text, flat, found = npn
    els = _elements(text)
    assert {found.device_xref[d.name] for d in found.devices} <= set(els)
    assert {d.name for d in flat.devices} <= set(els)
    assert sum(1 for e in els.values() if e[0][0] == "X") == len(flat.devices)


def test_every_node_the_bench_names_exists(npn):
    text, flat, _ = npn
    sub = re.search(r"^\.subckt t_npn_array (.*)$", text, re.M)
    assert sub and tuple(sub.group(1).split()) == flat.ports
    bench = (ROOT / "benches/prims/npn_array.sp").read_text()
    inst = re.search(r"^(X\w+)\s+(.*?)\s+t_npn_array\s*$", bench, re.M | re.I)
    assert inst and len(inst.group(2).split()) == len(flat.ports)
    x = inst.group(1).lower()
    nodes = {n.lower() for e in _elements(text).values() for n in e[1:] if "=" not in n}
    devices = {name.lower() for name in _elements(text)}
    for probe in re.findall(rf"v\({x}\.(\w+)\)", bench, re.I):
        assert probe.lower() in nodes
    for probe in re.findall(rf"@\w\.{x}\.(\w+)", bench, re.I):
        assert probe.lower() in devices


def test_lvs_mismatch_fails(tmp_path):
    flat = schematic.flatten(ROOT / "build/netlist/t_npn_array.spice", "t_npn_array")
    first = next(d for d in flat.devices if not cdl.shorted(d))
    short = schematic.Flat(flat.cell, flat.ports, tuple(d for d in flat.devices if d is not first))
    c = tmp_path / "t_npn_array.cdl"
    c.write_text(cdl.render(short))
    db = lvs.run(ROOT / "build/gds/t_npn_array.gds", c, "t_npn_array", tmp_path / "lvs")
    with pytest.raises(NetlistError, match="do not match"):
        lvs.read(db, "t_npn_array")
