# -----------------------------------------------------------------------------
# test_two_pass.py  start and measuring run of the bias core's benches
# -----------------------------------------------------------------------------
import math
import os
import pathlib
import shutil

import pytest

from sg13pa.measure import two_pass as tp

DECK = """bench title
VCC vcc 0 {vdd}
X1 vcc 0 t_cell
.control
op
echo "a_v = 1"
.endc
.end
"""

# one level of hierarchy, a capacitor line, a dummy on ground and a unit of Nx = 2
NETLIST = """* cells
.subckt arr C B E GND
XQ1 C B E GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 GND GND GND GND npn13G2 nx=2
.ends arr
.subckt t_cell VCC GND
XARR VCC VB EI GND arr
XR VCC VB GND rppd w=2u l=3u
C1 VB GND 1f
.ends t_cell
"""

# the card's IS (4.81e-17 (Nx / 4) vbic_is) and tVcrit = vt ln(vt / (sqrt2 IS)), by hand
IS_TYP = 4.81e-17 * 0.25
VT_27 = 1.380662e-23 / 1.602189e-19 * 300.15


def test_split_keeps_elements_and_control():
    title, body, control = tp.split_deck(DECK)
    assert title == "bench title"
    assert body == ["VCC vcc 0 {vdd}", "X1 vcc 0 t_cell"]
    assert control.startswith(".control") and control.endswith(".endc")


def test_include_with_control_goes_to_the_measuring_run(tmp_path):
    inc = tmp_path / "lv.inc"
    inc.write_text(".control\necho \"x = 1\"\n.endc\n")
    par = tmp_path / "p.inc"
    par.write_text(".param a = 1\n")
    _, body, control = tp.split_deck(DECK.replace(".control\nop", f'.include "{par}"\n.include "{inc}"\n.control\nop'))
    assert any(str(par) in ln for ln in body)
    assert str(inc) in control


def test_deck_without_supply_or_with_open_control_fails(tmp_path):
    with pytest.raises(tp.RunError, match="VCC"):
        tp.split_deck(DECK.replace("VCC vcc 0 {vdd}", "VDD vcc 0 {vdd}"))
    with pytest.raises(tp.RunError, match="endc"):
        tp.split_deck(DECK.replace(".endc\n", ""))
    with pytest.raises(tp.RunError, match="missing include"):
        tp.split_deck(DECK.replace(".control\nop", f'.include "{tmp_path}/none.inc"\n.control\nop'))


def test_nodesets_from_wrnodev():
    text = "* Intermediate Transient Solution\n.ic v(vcc) = 2.2\n.ic v(x1.xq1.t) = 8.5\n"
    assert tp.nodesets(text) == ".nodeset v(vcc) = 2.2\n.nodeset v(x1.xq1.t) = 8.5"
    assert tp.node_voltages(text) == {"vcc": 2.2, "x1.xq1.t": 8.5}
    with pytest.raises(tp.RunError):
        tp.nodesets("* nothing written\n")
    with pytest.raises(tp.RunError, match="not a number"):
        tp.nodesets(text + ".ic v(x1.xq1.s1) = nan\n")


def test_units_found_through_the_hierarchy(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(NETLIST)
    units = tp.npn_units(net, ["VCC vcc 0 {vdd}", "X1 vcc 0 t_cell"])
    assert [(u.path, u.base, u.emitter, u.nx) for u in units] == [
        ("x1.xarr.xq1", "x1.vb", "x1.ei", 1), ("x1.xarr.xq2", "0", "0", 2)]
    assert units[0].off() == "alter @q.x1.xarr.xq1.qnpn13g2[off]=1"


def test_garbled_netlist_fails(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(NETLIST.replace(".ends t_cell\n", ""))
    with pytest.raises(tp.RunError, match="no .ends"):
        tp.npn_units(net, ["X1 vcc 0 t_cell"])
    with pytest.raises(tp.RunError, match="ports"):
        net.write_text(NETLIST.replace("XARR VCC VB EI GND arr", "XARR VCC VB GND arr"))
        tp.npn_units(net, ["X1 vcc 0 t_cell"])


def test_start_voltage_against_hand():
    vt = VT_27
    assert tp.start_voltage_v(27.0) == pytest.approx(vt * math.log(vt / (math.sqrt(2) * IS_TYP)), abs=1e-3)
    assert tp.start_voltage_v(27.0) == pytest.approx(0.904, abs=2e-3)
    # hot: far over the units' 0.73 to 0.76 V; cold: under their 0.88 V
    assert tp.start_voltage_v(125.0) == pytest.approx(1.209, abs=3e-3)
    assert tp.start_voltage_v(-40.0) == pytest.approx(0.697, abs=3e-3)
    # a larger IS (hbt_bcs) starts lower
    assert tp.start_voltage_v(125.0, corner="hbt_bcs") < tp.start_voltage_v(125.0, corner="hbt_wcs")


def test_units_off_just_under_and_just_over_tvcrit():
    u = [tp.Unit("x1.xq1", "b", "e", 1), tp.Unit("x1.xq2", "b2", "0", 1)]
    vcrit = {1: 0.9}
    assert tp.units_off(u, {"b": 0.8995, "e": 0.0, "b2": 0.9005}, vcrit) == [u[0]]
    assert tp.units_off(u, {"b": 0.9005, "e": 0.0, "b2": 0.8995}, vcrit) == [u[1]]
    with pytest.raises(tp.RunError, match="no start voltage"):
        tp.units_off(u, {"b": 0.8}, vcrit)


def test_hbt_section_read_once():
    head = "* typ\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerHBT.lib hbt_wcs\n"
    assert tp.hbt_section(head) == "hbt_wcs"
    with pytest.raises(tp.RunError):
        tp.hbt_section(head.replace("cornerHBT", "cornerRES"))
    with pytest.raises(tp.RunError):
        tp.hbt_section(head + ".lib /k/cornerHBT.lib hbt_bcs\n")


def test_decks_carry_the_start():
    units = [tp.Unit("x1.xq1", "b", "e", 1)]
    start = tp.start_deck("t", "h.spice", "n.spice", ["VCC vcc 0 {vdd}"], units, pathlib.Path("s.nodes"))
    assert "optran 1 0 1 0 0 0" in start and units[0].off() in start and "wrnodev s.nodes" in start
    sweep = tp.pass1("t", "h.spice", "n.spice", ["VCC vcc 0 {vdd}"], units, 2.2, pathlib.Path("n.txt"))
    assert "dc VCC 0 2.2000 0.05" in sweep and units[0].off() in sweep and "wrnodev n.txt" in sweep
    meas = tp.measure_deck("t", "h.spice", "n.spice", ["VCC vcc 0 {vdd}"], ".control\nop\n.endc", ".nodeset v(b) = 1", units)
    assert meas.index(units[0].off()) < meas.index("\nop\n") and ".nodeset v(b) = 1" in meas and "optran" not in meas


def test_ngspice_failures_read():
    assert tp.failed(0, "Note: fine\n") == []
    assert tp.failed(1, "quiet\n") == ["exit 1"]
    assert tp.failed(0, "Error: The operating point could not be simulated successfully.\n")
    assert tp.NO_CONVERGENCE.search("doAnalyses: Too many iterations without convergence")
    assert not tp.NO_CONVERGENCE.search("Error on line 3: unknown model")
    assert tp.iterations("Total iterations = 9\nTotal iterations = 18\n") == 18
    assert len(tp.STEPPING.findall("Note: Starting dynamic gmin stepping\nNote: Starting true gmin stepping\n")) == 1
    with pytest.raises(tp.RunError):
        tp.iterations("nothing\n")


def test_figures_only_name_equals_number():
    out = "Note: x\nz_max_ohm = 0.76\nbad line = \nre_z = -1e-3\nTotal iterations = 9\n"
    assert tp.figures(out) == ["z_max_ohm = 0.76", "re_z = -1e-3"]


def test_missing_environment_fails(monkeypatch, tmp_path, capsys):
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(v, raising=False)
    deck = tmp_path / "d.sp"
    deck.write_text(DECK)
    assert tp.main([str(deck)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text(DECK)
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=2.0\n")
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "none.spice",
                 "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "2.0", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(k, str(v))
    assert tp.main([str(deck)]) == 1


# one unit with its base held by a stiff source, the case where Newton fails from scratch at 125 degC
ONE_UNIT = """.subckt t_one C B GND
XQ1 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends t_one
"""
ONE_DECK = """one unit: its collector current at VBE = 0.734 V
VCC vcc 0 {vdd}
VBB b 0 0.734
X1 vcc b 0 t_one
.control
set num_threads=1
op
let ic_ua = -1e6*i(vcc)
echo "ic_ua = $&ic_ua"
.endc
.end
"""


def _hot_unit(monkeypatch, tmp_path) -> pathlib.Path:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the start cannot be tried")
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerHBT.lib hbt_typ\n.temp 125\n.param vdd=2.2\n")
    net = tmp_path / "cells.spice"
    net.write_text(ONE_UNIT)
    deck = tmp_path / "one.sp"
    deck.write_text(ONE_DECK)
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": net, "SIGNOFF_DIR": tmp_path,
                 "SIGNOFF_VDD": "2.2", "SIGNOFF_TEMP": "125"}.items():
        monkeypatch.setenv(k, str(v))
    return deck


def test_hot_unit_runs_by_plain_newton(monkeypatch, tmp_path):
    deck = _hot_unit(monkeypatch, tmp_path)
    figs = tp.run(deck)
    log = (tmp_path / "start.log").read_text()
    assert "operating point from scratch:" in log and "1 of 1 units off" in log
    assert "0 operating points fell back" in log
    measured = int(log.split("units off, ")[1].split()[0])
    assert measured <= 20
    # the continuous DC sweep of the same unit gave 343 uA at 0.734 V (typ, 125 degC)
    ic = float(figs[0].split("=")[1])
    assert ic == pytest.approx(343.0, rel=0.02)


def test_hot_unit_without_off_fails(monkeypatch, tmp_path):
    """The cause: from the node set alone, with the unit started at tVcrit, Newton fails and ngspice falls back."""
    deck = _hot_unit(monkeypatch, tmp_path)
    monkeypatch.setattr(tp, "units_off", lambda units, volts, vcrit: [])
    tp.run(deck)
    assert "1 operating points fell back" in (tmp_path / "start.log").read_text()


def _plain_newton_from_scratch(title, header, netlist, body, units, nodes_file):
    """The start without its remedy: the unit at tVcrit, Newton alone, which fails at 125 degC."""
    ctl = [".control", "optran 1 0 0 0 0 0", "op", f"wrnodev {nodes_file}", "rusage totiter", ".endc"]
    return tp._deck(title, header, netlist, body, *ctl)


def test_pass1_runs_where_the_start_fails(monkeypatch, tmp_path):
    deck = _hot_unit(monkeypatch, tmp_path)
    monkeypatch.setattr(tp, "start_deck", _plain_newton_from_scratch)
    figs = tp.run(deck)
    log = (tmp_path / "start.log").read_text()
    assert "no convergence; pass 1" in log and "pass 1:" in log
    assert float(figs[0].split("=")[1]) == pytest.approx(343.0, rel=0.02)


def test_start_failing_both_ways_fails_the_run(monkeypatch, tmp_path):
    deck = _hot_unit(monkeypatch, tmp_path)
    monkeypatch.setattr(tp, "start_deck", _plain_newton_from_scratch)
    monkeypatch.setattr(tp, "pass1", lambda title, header, netlist, body, units, vdd, nodes_file:
                        _plain_newton_from_scratch(title, header, netlist, body, units, nodes_file))
    with pytest.raises(tp.RunError, match="fails both ways"):
        tp.run(deck)
