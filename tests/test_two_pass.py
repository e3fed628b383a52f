"""The two-pass runner of t_wilson_bias's benches: what it keeps, and that a bad input fails."""
import pathlib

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


def test_split_keeps_elements_and_control():
    title, body, control = tp.split_deck(DECK)
    assert title == "bench title"
    assert body == ["VCC vcc 0 {vdd}", "X1 vcc 0 t_cell"]
    assert control.startswith(".control") and control.endswith(".endc")


def test_include_with_control_goes_to_the_measuring_pass(tmp_path):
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
    with pytest.raises(tp.RunError):
        tp.nodesets("* nothing written\n")


def test_pass1_sweeps_from_the_lowest_supply():
    deck = tp.pass1("t", ["VCC vcc 0 {vdd}"], "h.spice", "n.spice", 2.2, pathlib.Path("n.txt"))
    assert "dc VCC 1.8 2.2000 0.05" in deck and "wrnodev n.txt" in deck


def test_figures_only_name_equals_number():
    out = "Note: x\nz_max_ohm = 0.76\nbad line = \nre_z = -1e-3\n"
    assert tp.figures(out) == ["z_max_ohm = 0.76", "re_z = -1e-3"]


def test_missing_environment_fails(monkeypatch, tmp_path, capsys):
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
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
                 "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "2.0"}.items():
        monkeypatch.setenv(k, str(v))
    assert tp.main([str(deck)]) == 1
