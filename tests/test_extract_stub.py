# -----------------------------------------------------------------------------
# test_extract_stub.py  own extraction of the stub cells
# -----------------------------------------------------------------------------
"""The own extraction of a cell with a stub: kpex maps no inductor, so its CSV netlist is read, and
only for that one error; the stub's trace capacitance is written half at each port (DR-1)."""
import pytest

from sg13pa import design
from sg13pa.extract import flow, kpex
from sg13pa.extract.schematic import NetlistError
from sg13pa.hand.tm_stub import trace_cap_ff

from conftest import ROOT

LOG_INDUCTOR = """[05:21:07] INFO     (134, 0) -> (topmetal2_con)
[05:21:07] ERROR    The device model mappings of the tech info are missing or invalid for these LVS device classes:
                      - inductor (1 devices): no mapping
"""


def test_only_the_inductor_mapping_error_is_taken():
    assert kpex.only_inductor_unmapped(LOG_INDUCTOR)
    other = LOG_INDUCTOR.replace("- inductor (1 devices)", "- varicap (1 devices)")
    assert not kpex.only_inductor_unmapped(other)
    two = LOG_INDUCTOR + "                      - varicap (2 devices): no mapping\n"
    assert not kpex.only_inductor_unmapped(two)
    crash = LOG_INDUCTOR + "[05:21:08] ERROR    Traceback (most recent call last):\n"
    assert not kpex.only_inductor_unmapped(crash)
    assert not kpex.only_inductor_unmapped("")


def test_csv_read_and_refused(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;GND;VSUBS;19.793;\nC2;LA;LB;0.096;\n")
    els = kpex.read_csv(good)
    assert [(e.a, e.b) for e in els] == [("GND", "VSUBS"), ("LA", "LB")]
    assert els[0].value == pytest.approx(19.793e-15)
    for name, text in (("header.csv", "Name;A;B\nC1;GND;VSUBS;1.0;\n"),
                       ("number.csv", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nC1;GND;VSUBS;one;\n"),
                       ("resistor.csv", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\nR1;GND;VSUBS;;5.0\n"),
                       ("empty.csv", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]\n")):
        p = tmp_path / name
        p.write_text(text)
        with pytest.raises(NetlistError):
            kpex.read_csv(p)
    with pytest.raises(NetlistError):
        kpex.read_csv(tmp_path / "absent.csv")


def test_t_tm_stub_extracted_with_its_trace():
    out = flow.extract("t_tm_stub", ROOT)
    lines = [ln.split() for ln in out.read_text().splitlines() if ln and ln[0] in "XC."]
    assert [".subckt", "t_tm_stub", "LA", "LB", "GND"] in lines
    stub = [ln for ln in lines if ln[0].startswith("X")]
    tl_e = design.load("pa_output")["tl_e"]
    w, s, d = tl_e["w_um"], tl_e["s_um"], tl_e["d_um"]
    assert stub == [["X1_XL1", "LA", "LB", "GND", "inductor2", f"w={w:g}u", f"s={s:g}u", f"d={d:g}u", "nr_r=1"]]
    trace = {ln[1]: float(ln[3]) for ln in lines if ln[0].startswith("Cstub_")}
    half = trace_cap_ff(w, s, d) * 0.5e-15
    assert trace == pytest.approx({"LA": half, "LB": half}, rel=1e-5)
