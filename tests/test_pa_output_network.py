# -----------------------------------------------------------------------------
# test_pa_output_network.py  output network synthesis against ngspice
# -----------------------------------------------------------------------------
"""The output network alone in ngspice (the netlists' cap_cmim and inductor2 subcircuits, the stub
traces as the own extraction writes them) against the hand evaluation at f0, 2f0 and 3f0 at each
cap corner; the bounds the code decides, each just past; loads out of reach; missing and garbled
tables; the design's tables, rows and shared test cells against the synthesis."""
import cmath
import copy
import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from sg13pa import build, design
from sg13pa.hand import cmim, cmim_esl, tm_stub
from sg13pa.hand import pa_output_network as pon
from sg13pa.netlist import cmim_array as cn
from sg13pa.netlist import tm_stub as tn
from sg13pa.prims import cmim_array as ca
from sg13pa.prims import tm_stub_layout as tsl
from sg13pa.tech.kit import kit_file

from conftest import ROOT

REL = 0.10
DEG = 3.0
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

# the network's elements: instance, nodes (first port, second port)
STUB_NODES = {"tl_out": ("C", "VCCO"), "tl_2f": ("C", "T"), "tl_sh": ("RFOUT", "0")}
CAP_NODES = {"cdec": ("VCCO", "0"), "c2f": ("T", "0"), "cout": ("RFOUT", "C")}
ROWS = {"tm_stub_inductance_out": "tl_out", "tm_stub_inductance_sh": "tl_sh", "tm_stub_inductance_2f": "tl_2f",
        "cmim_array_capacitance_cout": "cout", "cmim_array_capacitance_c2f": "c2f"}


@pytest.fixture(scope="module")
def dsg():
    return design.load("pa_output")


@pytest.fixture(scope="module")
def net(dsg):
    return pon.from_design(dsg)


@pytest.fixture(scope="module")
def proposal(dsg):
    return pon.propose(dsg)


# ---- ngspice

def deck(net: pon.Network, corner: str) -> str:
    lines = ["pa_output output network alone", f".lib {kit_file(cmim.CAP_CORNERS)} cap_{corner}",
             f".include {ROOT / 'models' / 'tm_stub.lib'}"]
    for name in STUB_NODES:
        lines.append(tn.render(net.element(name).p, f"design/pa_output.toml [{name}]"))
    for name in CAP_NODES:
        lines.append(cn.render(net.element(name).p, "pa_output", name))
    for name, (a, b) in STUB_NODES.items():
        s = net.element(name)
        lines.append(f"X{name} {a} {b} 0 {s.p.name}")
        lines += [f"Cstub_{name}_{n} {n} 0 {s.trace_f * 0.5:.6g}" for n in (a, b) if n != "0"]
    for name, (a, b) in CAP_NODES.items():
        lines.append(f"X{name} {a} {b} {net.element(name).p.name}")
    lines += ["RL RFOUT 0 50", "IC 0 C dc 0 ac 1", ".control", "set num_threads=1"]
    for h in pon.HARMONICS:
        f = h * net.f0_hz
        lines += [f"ac lin 1 {f:g} {f:g}", f"let zr{h} = real(v(c))", f"let zi{h} = imag(v(c))",
                  f'echo "zr{h} = $&zr{h}"', f'echo "zi{h} = $&zi{h}"']
    return "\n".join(lines + [".endc", ".end", ""])


def run_network(tmp_path, net, corner) -> dict[int, complex]:
    folder = tmp_path / corner
    folder.mkdir()
    (folder / ".spiceinit").write_text("* empty: no user settings in this run\n")
    (folder / "deck.sp").write_text(deck(net, corner))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=folder, env=env, timeout=60)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    vals = {k: float(v) for k, v in re.findall(r"^(z[ri]\d) = (\S+)$", out, re.M)}
    assert len(vals) == 2 * len(pon.HARMONICS), f"ngspice printed no value for every harmonic:\n{out}"
    return {h: complex(vals[f"zr{h}"], vals[f"zi{h}"]) for h in pon.HARMONICS}


def agree(sim: complex, hand: complex) -> bool:
    return (abs(abs(sim) / abs(hand) - 1) <= REL and abs(sim - hand) <= REL * abs(hand)
            and abs(math.degrees(cmath.phase(sim / hand))) <= DEG)


@needs_ngspice
@pytest.mark.parametrize("corner", pon.CAP_CORNERS)
def test_ngspice_holds_the_hand_evaluation(tmp_path, net, corner):
    sim = run_network(tmp_path, net, corner)
    for h, z in sim.items():
        hand = pon.z_collector(net, h * net.f0_hz, corner)
        assert agree(z, hand), (corner, h, z, hand)
        assert not agree(2 * z, hand) and not agree(z / 2, hand)          # a factor of 2 fails
        if abs(cmath.phase(hand)) > math.radians(DEG):
            assert not agree(z.conjugate(), hand)                          # so does a swapped sign


def test_agreement_window_just_past():
    hand = 10 + 10j
    assert agree(hand * 1.099, hand) and not agree(hand * 1.101, hand)
    turn = cmath.exp(1j * math.radians(2.99))
    assert agree(hand * turn, hand) and not agree(hand * turn * cmath.exp(1j * math.radians(0.02)), hand)


# ---- the design against the synthesis

def test_design_holds_the_proposal(dsg, proposal):
    for table, sizes in proposal.tables().items():
        assert {k: dsg[table][k] for k in sizes} == sizes, table


def test_design_meets_its_bounds(net):
    results = pon.checks(net)
    assert all(ok for ok, _ in results), results
    assert len(results) == 1 + len(pon.CAP_CORNERS)


def test_proposal_meets_the_load(proposal, net):
    assert abs(pon.z_collector(net, net.f0_hz) - net.z_load) < 0.05
    assert proposal.worst_z2_ohm <= pon.TRAP_MARGIN * pon.z2_max_ohm(net.z_load)


def test_trap_is_the_largest_within_the_margin(dsg, proposal):
    # one generator step more of tl_2f's d leaves the trap's margin at the worst cap corner
    net = proposal.net
    feed, cdec = net.tl_out, net.cdec
    bound = pon.TRAP_MARGIN * pon.z2_max_ohm(net.z_load)
    same = pon._candidate(dsg, net.f0_hz, net.z_load, feed, cdec, net.tl_2f.p.d_um)
    longer = pon._candidate(dsg, net.f0_hz, net.z_load, feed, cdec, net.tl_2f.p.d_um + 0.01)
    assert pon.worst_z2(same) <= bound < pon.worst_z2(longer)


def test_every_size_is_legal_as_its_generator_takes_it(net):
    for name in pon.ELEMENTS:
        el = net.element(name)
        if isinstance(el, pon.Stub):
            assert el.p == pon.stub(name, el.p.w_um, el.p.s_um, el.p.d_um).p
        else:
            assert el.p == ca.params(el.p.name, el.p.w_um, el.p.l_um, el.p.top, el.p.bottom, units=el.p.units)


def test_cdec_shares_c_b_array(dsg):
    # t_cmim_array stands for [cdec] only while the sizes are [cb]'s
    assert {k: dsg["cdec"][k] for k in ("w_um", "l_um", "units")} == {k: dsg["cb"][k] for k in ("w_um", "l_um", "units")}
    assert "cdec" not in {t for t, _, _ in build.CMIM_ARRAY_CELLS.values()}


def test_new_sizes_have_their_own_test_cells(dsg):
    stubs = {t: (dsg[t]["w_um"], dsg[t]["s_um"], dsg[t]["d_um"]) for t in tsl.CELLS.values()}
    assert len(set(stubs.values())) == len(stubs), "a stub size equal to another's shares its test cell"
    assert {"tl_sh", "tl_2f"} <= set(tsl.CELLS.values())
    assert {"cout", "c2f"} <= {t for t, _, _ in build.CMIM_ARRAY_CELLS.values()}


def test_rows_hold_the_synthesis_windows(net):
    with open(ROOT / "signoff" / "prims.toml", "rb") as f:
        rows = {r["name"]: r for r in tomllib.load(f)["spec"]}
    for row, name in ROWS.items():
        lo, hi = pon.window(net, name).row_rounded()
        assert (rows[row]["min"], rows[row]["max"]) == pytest.approx((lo, hi), abs=1e-9), row


def test_esl_left_out_is_small(net):
    # the drawn plates' ESL (TopMetal1 bound) against what each array is in series with: under 1 %
    def esl(name):
        _, rec, _ = ca.cmim_array(net.element(name).p)
        return cmim_esl.esl_ph(rec, "TopMetal1")
    f0 = net.f0_hz
    assert esl("c2f") < 0.01 * net.tl_2f.model.l_ph(2 * f0)
    assert 2 * math.pi * f0 * esl("cout") * 1e-12 < 0.01 * -net.cout.z(f0).imag
    assert esl("cdec") < 0.01 * net.tl_out.model.l_ph(f0)


# ---- the bounds, each just past

def test_z2_bound_follows_the_load():
    assert pon.z2_max_ohm(20 + 10j) == pytest.approx(0.1 * math.hypot(20, 10) * 3 * math.pi / 4)
    assert 5.2 < pon.z2_max_ohm(20 + 10j) < 5.3


@pytest.mark.parametrize("factor, ok", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_circle_just_past(factor, ok):
    zl = 20 + 10j
    z = zl + pon.TUNE_RADIUS * abs(zl) * factor * cmath.exp(0.7j)
    results = pon.judge(z, {c: 1 + 0j for c in pon.CAP_CORNERS}, zl)
    assert results[0][0] is ok and all(good for good, _ in results[1:])


@pytest.mark.parametrize("factor, ok", [(1 - 1e-6, True), (1 + 1e-6, False)])
@pytest.mark.parametrize("corner", pon.CAP_CORNERS)
def test_2f0_bound_just_past_at_each_corner(factor, ok, corner):
    zl = 20 + 10j
    z2 = {c: 1 + 1j for c in pon.CAP_CORNERS} | {corner: pon.z2_max_ohm(zl) * factor * cmath.exp(-1.1j)}
    results = pon.judge(zl, z2, zl)
    assert [good for good, _ in results] == [True] + [c != corner or ok for c in pon.CAP_CORNERS]


@pytest.mark.parametrize("z", [None, complex("nan"), 3.0])
def test_2f0_value_missing_or_garbled_fails(z):
    z2 = {c: 1 + 0j for c in pon.CAP_CORNERS} | {"wcs": z}
    results = pon.judge(20 + 10j, z2, 20 + 10j)
    assert [good for good, _ in results] == [True, True, True, False] and "no finite value" in results[-1][1]


def test_f0_value_garbled_fails():
    assert not pon.judge(complex("nan"), {c: 1 + 0j for c in pon.CAP_CORNERS}, 20 + 10j)[0][0]


def test_worst_corner_in_either_order(net, monkeypatch):
    values = [abs(pon.z_collector(net, 2 * net.f0_hz, c)) for c in pon.CAP_CORNERS]
    assert len(set(values)) == len(values)
    assert pon.worst_z2(net) == max(values)
    monkeypatch.setattr(pon, "CAP_CORNERS", tuple(reversed(pon.CAP_CORNERS)))
    assert pon.worst_z2(net) == max(values)


@pytest.mark.parametrize("unit", ["pH", "pF"])
@pytest.mark.parametrize("order", [("typ", "bcs", "wcs"), ("wcs", "bcs", "typ")])
def test_row_window_in_either_order(unit, order):
    low = {"typ": 1.0, "bcs": 0.8, "wcs": 1.1}
    high = {"typ": 2.0, "bcs": 1.7, "wcs": 2.3}
    win = pon.Window("x", unit, {}, {c: low[c] for c in order}, {c: high[c] for c in order})
    # a stub reads the same at every corner: the span all corners tolerate; an array: the hull
    assert win.row == ((1.1, 1.7) if unit == "pH" else (0.8, 2.3))


def test_row_window_with_an_open_end():
    win = pon.Window("x", "pF", {}, {"typ": 1.0, "bcs": None}, {"typ": 2.0, "bcs": 3.0})
    assert win.row == (None, 3.0)
    win = pon.Window("x", "pH", {}, {"typ": 1.0, "bcs": None}, {"typ": None, "bcs": None})
    assert win.row == (1.0, None)


def test_row_window_rounds_inward():
    assert pon.Window("x", "pH", {}, {"typ": 104.11}, {"typ": 112.66}).row_rounded() == pytest.approx((104.2, 112.6))
    assert pon.Window("x", "pF", {}, {"typ": 0.03921}, {"typ": 0.055043}).row_rounded() == pytest.approx((0.0393, 0.055))


def test_tolerance_ends_just_past(net):
    lo, hi = pon.tolerance(net, "c2f")
    assert pon.holds(net, {"c2f": hi * (1 - 1e-6)}) and not pon.holds(net, {"c2f": hi * (1 + 1e-6)})
    assert pon.holds(net, {"c2f": lo * (1 + 1e-6)}) and not pon.holds(net, {"c2f": lo * (1 - 1e-6)})


def test_tolerance_open_where_the_search_ends(net):
    assert pon.tolerance(net, "cdec") == (None, None)
    with pytest.raises(pon.NetworkError, match="no element"):
        pon.tolerance(net, "cb")


# ---- loads out of reach, missing and garbled tables

def _with(dsg, table, key, value):
    d = copy.deepcopy(dsg)
    if value is KeyError:
        del d[table][key]
    else:
        d[table][key] = value
    return d


@pytest.mark.parametrize("r, x, says", [(45.0, 0.0, "Re Z"), (20.0, 40.0, "Re Z"), (5.0, 0.0, "worst-corner")])
def test_load_out_of_reach_fails_clearly(dsg, r, x, says):
    with pytest.raises(pon.OutOfReach, match="cannot be reached") as err:
        pon.propose(_with(_with(dsg, "load", "r_ohm", r), "load", "x_ohm", x))
    assert says in str(err.value)


@pytest.mark.parametrize("table, key, value, says", [
    ("load", "r_ohm", KeyError, "r_ohm"), ("load", "r_ohm", "20", "not a number"), ("load", "r_ohm", 0.0, "above 0"),
    ("load", "x_ohm", float("nan"), "not a number"), ("load", "h2", "open", "h2"), ("load", "r_ohm", True, "not a number"),
    ("stage", "f0_ghz", -60.0, "above 0"), ("stage", "f0_ghz", KeyError, "f0_ghz"),
])
def test_garbled_target_fails(dsg, table, key, value, says):
    with pytest.raises(pon.NetworkError, match=says):
        pon.target(_with(dsg, table, key, value))


@pytest.mark.parametrize("table", ["load", "stage", "tl_out", "tl_sh", "tl_2f", "cout", "c2f", "cdec"])
def test_missing_table_fails(dsg, table):
    d = copy.deepcopy(dsg)
    del d[table]
    with pytest.raises(pon.NetworkError, match=table):
        pon.from_design(d)


@pytest.mark.parametrize("table, key, value", [("tl_sh", "d_um", 52.51), ("tl_2f", "s_um", 21.79), ("c2f", "units", 0),
                                               ("cout", "w_um", 1.0), ("cdec", "l_um", "18u"), ("tl_sh", "d_um", KeyError)])
def test_illegal_size_fails(dsg, table, key, value):
    with pytest.raises(pon.NetworkError, match=rf"\[{table}\]"):
        pon.from_design(_with(dsg, table, key, value))


def test_missing_cb_for_cdec_fails(dsg):
    d = copy.deepcopy(dsg)
    del d["cb"]
    with pytest.raises(pon.NetworkError, match=r"\[cb\]"):
        pon.propose(d)


def test_main_prints_and_passes(capsys):
    assert pon.main([]) == 0
    out = capsys.readouterr().out
    assert "design tables hold the proposal" in out and out.count("PASS ") == 1 + len(pon.CAP_CORNERS)


def test_main_fails_on_a_design_off_its_proposal(monkeypatch, dsg, capsys):
    off = _with(dsg, "cout", "w_um", dsg["cout"]["w_um"] + 0.5)
    monkeypatch.setattr(design, "load", lambda block: off)
    assert pon.main([]) == 1
    assert "DIFFER FROM the proposal" in capsys.readouterr().out


def test_twin_trace_halves_as_the_extraction(net):
    # the evaluation's trace capacitance is trace_cap_ff, half at each port, as sg13pa.extract writes it
    s = net.tl_sh
    assert s.trace_f == pytest.approx(tm_stub.trace_cap_ff(s.p.w_um, s.p.s_um, s.p.d_um) * 1e-15)
    assert s.half_trace_y(1e9) == pytest.approx(1j * math.pi * 1e9 * s.trace_f)
