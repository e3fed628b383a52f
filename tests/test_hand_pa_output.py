# -----------------------------------------------------------------------------
# test_hand_pa_output.py  pa_output's hand figures against ngspice
# -----------------------------------------------------------------------------
"""The output stage's hand figures (sg13pa.hand.pa_output) held to ngspice, typ, 27 degC: the knee
against a DC sweep of one unit, G_P against an ac run of t_wilson_bias's device set, both at
2.0 V; the clamped mean, the power into [load] and reverse VEB against one transient driven at the
ratio row's need (2.0 V); the load line's point at P1dB (mean current, class-A power, swing, the
fundamental over the mean, compression, peak VCB) against one transient at each of 2.0 and 2.2 V,
driven from 50 ohm at the hand's available power for P1dB. Then the product code: limits just
past, worst and least picks in both orders, missing and garbled inputs. The decks are in
tests/cases/hand_pa_output; the sizes reach them through header.inc and network.inc (ls_p1db.sp,
run by sg13pa.measure.two_pass, takes header.inc only), written here from design/pa_output.toml.
The figures "seen" in the comments are from this file's run on 2026-12-21 (16:38 to 16:41 UTC) at
[load] 20 + j10 ohm, the design tables of commit ba870d7."""
import copy
import dataclasses
import math
import os
import re
import shutil
import subprocess

import pytest

from sg13pa import design
from sg13pa.hand import pa_output as hand
from sg13pa.hand import pa_output_device as dev
from sg13pa.hand import kit, tm_stub, vbic
from sg13pa.measure import two_pass

from conftest import CASES, ROOT

DECKS = CASES / "hand_pa_output"
NETLIST = ROOT / "build" / "netlist" / "t_wilson_bias.spice"
STUB_MODEL = ROOT / "models" / "tm_stub.lib"
VDD, TEMP = 2.0, 27.0
TIMEOUT_S = 120
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)



# ---- running a deck ----

def run_deck(folder, deck: str, header: str, network: str = "") -> dict[str, float]:
    """Copy a deck of tests/cases/hand_pa_output into folder with its includes and run ngspice on one
    thread; every `name = number` line it echoes. A failed run or a non-number fails the test, and so
    does a missing ngspice or test-cell netlist: a comparison that cannot run is not skipped."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"{NETLIST} missing: run make"
    shutil.copy(DECKS / deck, folder / deck)
    (folder / "header.inc").write_text(header)
    (folder / "network.inc").write_text(network)
    osdi = kit.kit_root() / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True,
                       timeout=TIMEOUT_S)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-3000:]
    assert not re.search(r"^Error|simulation\(s\) aborted|could not be simulated", out, re.M), out[-3000:]
    figs = {}
    for name, value in FIGURE.findall(r.stdout):
        figs[name] = float(value)           # a garbled number raises here
        assert math.isfinite(figs[name]), (name, value)
    return figs


def corner_header(extra: str, netlist: bool = True) -> str:
    models = kit.kit_root() / kit.MODELS
    cell = f".include {NETLIST}\n" if netlist else ""
    return (f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
            f".lib {models}/cornerCAP.lib cap_typ\n.lib {models}/cornerHBT.lib hbt_typ\n"
            f"{cell}.include {STUB_MODEL}\n.option seed=1\n.temp {TEMP:g}\n{extra}")


def run_two_pass(folder, deck: str, header: str, vdd: float) -> dict[str, float]:
    """A deck of tests/cases/hand_pa_output run by sg13pa.measure.two_pass (its own operating point
    first, then the deck from it) with header as its header and the test cell as its netlist; every
    `name = number` line. A run that fails, a non-number or a missing ngspice or netlist fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"{NETLIST} missing: run make"
    shutil.copy(DECKS / deck, folder / deck)
    (folder / "header.inc").write_text(header)
    osdi = kit.kit_root() / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n")
    env = {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "SIGNOFF_HEADER": str(folder / "header.inc"),
           "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd:g}",
           "SIGNOFF_TEMP": f"{TEMP:g}"}
    with pytest.MonkeyPatch.context() as mp:
        for k, v in env.items():
            mp.setenv(k, v)
        lines = two_pass.run(folder / deck)
    figs = {}
    for ln in lines:
        name, value = FIGURE.match(ln).groups()
        figs[name] = float(value)            # a garbled number raises here
        assert math.isfinite(figs[name]), ln
    return figs


def input_network(st: hand.Stage, emitter_node: str) -> str:
    """C_in from RFIN to the emitters and TL_E from emitter_node to ground, as the design sizes them."""
    return (f"XCIN rfin eout cap_cmim w={st.cin.w_um:g}u l={st.cin.l_um:g}u m={st.cin.units}\n"
            f"XTLE {emitter_node} 0 0 inductor2 w={st.tl_e.w_um:g}u s={st.tl_e.s_um:g}u d={st.tl_e.d_um:g}u nr_r=1\n")


# ---- the knee ----

def test_knee_against_dc_sweep(tmp_path):
    # One unit at the clamped peak per unit (2 I_dc(P1dB) / 24 at 2.0 V), self-heated as a DC run
    # is. Tolerances: knee VCE within 0.05 V of the sweep's (a factor of 2 is 0.2 V off), knee VCB
    # within 0.08 V (a factor of 2 or a swapped sign is 0.4 V or more off), I_C at VCB = 0 within
    # 0.5 %. Seen: VCE 0.424 against 0.427 V, VCB -0.792 against
    # -0.735 V.
    st = hand.stage()
    ie = 2 * hand.load_line(st, VDD, TEMP).i_dc_a / st.n_out
    unit = dev.read_unit(st.nx, hand.HBT, TEMP)
    k = dev.knee(unit, ie, TEMP)
    ref = dev.at_vcb(unit, ie, 0.0, TEMP)
    models = kit.kit_root() / kit.MODELS
    p = design.load("pa_output")["unit"]
    header = (f".lib {models}/cornerHBT.lib hbt_typ\n.option seed=1\n.temp {TEMP:g}\n"
              f".param ie_a={ie:.6e} nx={p['nx']} le={p['le_um']}u we={p['we_um']}u\n.csparam loss={dev.KNEE_LOSS}\n")
    sim = run_deck(tmp_path, "knee.sp", header)
    print(f"\nknee VCE {k.vce_v:.3f} V hand, {sim['vce_knee_v']:.3f} V sim; VCB {k.vcb_v:.3f}, {sim['vcb_knee_v']:.3f} V")
    assert abs(k.vce_v - sim["vce_knee_v"]) <= 0.05, (k.vce_v, sim)
    assert abs(k.vcb_v - sim["vcb_knee_v"]) <= 0.08, (k.vcb_v, sim)
    assert ref.ic_a == pytest.approx(sim["ic0_a"], rel=0.005)
    assert k.ic_a == pytest.approx((1 - dev.KNEE_LOSS) * ref.ic_a, rel=1e-6)
    assert k.vcb_v < 0 < k.vce_v < VDD


# ---- G_P at f0 ----

def load_network(z: complex, f0_hz: float) -> str:
    """R + jX from node ld to ground through VLD (its current): L for X > 0, C for X < 0."""
    w = 2 * math.pi * f0_hz
    lines = ["VLD ld ldr 0", f"RLD ldr ldx {z.real:.6g}"]
    if z.imag > 0:
        lines.append(f"LLD ldx 0 {z.imag / w:.6e}")
    elif z.imag < 0:
        lines.append(f"CLD ldx 0 {-1 / (w * z.imag):.6e}")
    else:
        lines.append("VLX ldx 0 0")
    return "\n".join(lines) + "\n"


@pytest.mark.slow
def test_gain_against_ac(tmp_path):
    # t_wilson_bias has no damping resistor yet, so the hand two-port runs undamped, at the IQ the
    # simulation reached. Tolerance 0.5 dB on G_P (a factor of 2 in power is 3 dB) and 15 % on
    # |Z_in|. Seen: 6.19 against 6.21 dB.
    st = hand.stage()
    header = corner_header(f".param vdd={VDD} iref_a={st.iref_a:.6e}\n.csparam f0={st.f0_hz:.6e}\n")
    sim = run_deck(tmp_path, "gp.sp", header, input_network(st, "eout") + load_network(st.z_load, st.f0_hz))
    g = hand.two_port(st, VDD, TEMP, damped=False, iq_a=sim["iq_a"])
    print(f"\nG_P at [load] {g['gp_db']:.2f} dB hand, {sim['gp_db']:.2f} dB sim")
    assert abs(g["gp_db"] - sim["gp_db"]) <= 0.5, (g, sim)
    z_sim = complex(sim["zin_re_ohm"], sim["zin_im_ohm"])
    assert abs(g["z_in"] - z_sim) <= 0.15 * abs(z_sim), (g["z_in"], z_sim)
    assert g["vb_v"] == pytest.approx(sim["vb_v"], abs=0.01)


# ---- one transient at the clamped drive ----

def tuner(z: complex, f0_hz: float, l_trap: float = 100e-12, c_block: float = 100e-12) -> dict[str, float]:
    """Ideal elements that present z at the collectors at f0 and a short at 2 f0: a series L-C trap
    resonant at 2 f0, a DC block into R, and the feed inductor that sets the susceptance left over."""
    w = 2 * math.pi * f0_hz
    y = 1 / z
    c_trap = 1 / ((2 * w) ** 2 * l_trap)
    y_trap = 1 / (1j * (w * l_trap - 1 / (w * c_trap)))
    xc = 1 / (w * c_block)
    assert 4 * (y.real * xc) ** 2 < 1, "block too small for the load's conductance"
    r = (1 + math.sqrt(1 - 4 * (y.real * xc) ** 2)) / (2 * y.real)
    b_feed = (y - y_trap - 1 / complex(r, -xc)).imag
    assert b_feed < 0, f"load {z} needs a capacitive feed: this tuner cannot present it"
    return {"l_trap": l_trap, "c_trap": c_trap, "c_block": c_block, "r": r, "l_feed": -1 / (w * b_feed)}


def test_tuner_presents_the_load():
    # the tuner's own elements at f0 and 2 f0, in both signs of X
    for z in (complex(20, 10), complex(30, -5)):
        try:
            t = tuner(z, 60e9)
        except AssertionError:
            assert z.imag < 0          # a capacitive load with this trap needs a capacitive feed
            continue
        w = 2 * math.pi * 60e9
        y = (1 / (1j * w * t["l_feed"]) + 1 / complex(t["r"], -1 / (w * t["c_block"]))
             + 1 / (1j * (w * t["l_trap"] - 1 / (w * t["c_trap"]))))
        assert 1 / y == pytest.approx(z, rel=1e-9)
        assert abs(2j * w * t["l_trap"] + 1 / (2j * w * t["c_trap"])) < 1e-6


def unit_names(netlist) -> tuple[list[str], list[str]]:
    """(output, reference) npn13G2 instances of the test cell's array, by their collector net."""
    text = netlist.read_text()
    out = re.findall(r"^(XQ\d+) C_OUT ", text, re.M)
    ref = re.findall(r"^(XQ\d+) C_REF ", text, re.M)
    assert out and ref, f"{netlist}: no output or reference units"
    return out, ref


def thermal_ic(st: hand.Stage, vdd: float, i_dc_a: float, p_out_w: float) -> str:
    """.ic of every unit's thermal node at the hand's rise for that drive point."""
    assert NETLIST.is_file(), f"{NETLIST} missing: run make"
    dt_out, dt_ref = hand.thermal_start_k(st, vdd, TEMP, i_dc_a, p_out_w)
    out, ref = unit_names(NETLIST)
    return ("".join(f".ic v(x1.xarr.{q.lower()}.t)={dt_out:.4g}\n" for q in out)
            + "".join(f".ic v(x1.xarr.{q.lower()}.t)={dt_ref:.4g}\n" for q in ref))


def tuner_lines(st: hand.Stage) -> str:
    t = tuner(st.z_load, st.f0_hz)
    return (f"LFEED feed vcco {t['l_feed']:.6e}\nCBLK vcco ld {t['c_block']:.6e}\nRLD ld 0 {t['r']:.6g}\n"
            f"LTRAP vcco trap {t['l_trap']:.6e}\nCTRAP trap 0 {t['c_trap']:.6e}\n")


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    """One drive point, typ, 27 degC, 2.0 V: the input current's peak at the ratio row's need
    I_need, the thermal nodes started at the hand's rise for that point, the tuner at [load] with
    a 2f0 short; figures over the last 10 of 50 periods."""
    st = hand.stage()
    ll = hand.load_line(st, VDD, TEMP)
    t = tuner(st.z_load, st.f0_hz)
    network = input_network(st, "tle") + tuner_lines(st) + thermal_ic(st, VDD, ll.i_need_a, ll.p_need_w)
    header = corner_header(f".param vdd={VDD} iref_a={st.iref_a:.6e} iin_a={ll.i_need_a:.6e} f0_hz={st.f0_hz:.6e}\n"
                           f".csparam f0={st.f0_hz:.6e}\n.csparam window=10\n.csparam rload={t['r']:.6g}\n")
    sim = run_deck(tmp_path_factory.mktemp("ls"), "ls.sp", header, network)
    return st, ll, sim


@pytest.mark.slow
def test_clamped_mean_current(transient):
    # The clamping argument: the mean collector current rises to about the input current's peak.
    # The junction conducts for part of the cycle only, so the mean stays under the peak: the
    # simulated mean must lie within 0.7 to 1.1 of the input peak (seen: 0.80); a factor
    # of 2 either way falls outside.
    st, ll, sim = transient
    print(f"\nclamped mean {sim['icc_ma']:.2f} mA sim at an input peak of {sim['iin_peak_ma']:.2f} mA")
    assert sim["iin_peak_ma"] == pytest.approx(ll.i_need_a * 1e3, rel=0.01)
    assert 0.7 <= sim["icc_ma"] / (ll.i_need_a * 1e3) <= 1.1, (sim["icc_ma"], ll.i_need_a)
    assert sim["icore_ma"] == pytest.approx(st.core_a * 1e3, rel=0.05)


@pytest.mark.slow
def test_class_a_power_into_the_load(transient):
    # A fundamental of I_need through [load] with C_out: within 1.5 dB of the simulated fundamental
    # power (a factor of 2 is 3 dB; seen: hand 1.03 dB above). Before C_out's share was taken out of
    # the hand figure it was 2.2 dB above at [load] 25 + j0.
    st, ll, sim = transient
    print(f"\nclass-A power into [load] {hand.dbm(ll.p_need_w):.2f} dBm hand, {hand.dbm(sim['pout_w']):.2f} dBm sim")
    assert abs(hand.dbm(ll.p_need_w) - hand.dbm(sim["pout_w"])) <= 1.5, (ll.p_need_w, sim["pout_w"])


@pytest.mark.slow
def test_reverse_veb(transient):
    # The bound (the whole input peak into the off node) lies above the simulated peak V_E - V_B,
    # and the estimate from the simulated excess of the input peak over the TL_E current lies within
    # 0.08 V of it (seen: -0.468 against -0.464 V; with |Z_off| doubled or halved it is 0.14 V or more off, with
    # the cut-off VBE's sign swapped 1.4 V).
    st, ll, sim = transient
    assert sim["veb_peak_v"] <= ll.veb_reverse_v
    z = hand.z_off_ohm(st, TEMP)
    est = hand.reverse_veb_v(sim["iin_peak_ma"] * 1e-3, sim["itle_ma"] * 1e-3, z, ll.vbe_cut_v)
    print(f"\nreverse VEB bound {ll.veb_reverse_v:.3f} V, estimate {est:.3f} V, sim {sim['veb_peak_v']:.3f} V")
    assert abs(est - sim["veb_peak_v"]) <= 0.08, (est, sim)


# ---- the load line's point at P1dB, one transient per supply ----

P1DB_VDD = (2.0, 2.2)


@pytest.fixture(scope="module", params=P1DB_VDD, ids=lambda v: f"{v:g}V")
def p1db(request, tmp_path_factory):
    """One drive point, typ, 27 degC: a 50 ohm source at the hand's P_av for P1dB (t_wilson_bias has
    no damping resistor, so the two-port runs undamped), the thermal nodes at the hand's rise at
    P1dB, the tuner at [load] with a 2f0 short; figures over the last 10 of 50 periods."""
    vdd = request.param
    st = hand.stage()
    drive = hand.p1db_drive(st, vdd, TEMP, damped=False)
    ll = drive["load_line"]
    vs = math.sqrt(8 * hand.R_SOURCE_OHM * drive["p_av_w"])
    t = tuner(st.z_load, st.f0_hz)
    network = input_network(st, "tle") + tuner_lines(st) + thermal_ic(st, vdd, ll.i_dc_a, ll.p_load_w)
    header = corner_header(f".param vdd={vdd} iref_a={st.iref_a:.6e} vs_v={vs:.6e} rs_ohm={hand.R_SOURCE_OHM:g}"
                           f" f0_hz={st.f0_hz:.6e}\n.csparam f0={st.f0_hz:.6e}\n.csparam window=10\n"
                           f".csparam rload={t['r']:.6g}\n", netlist=False) + network
    sim = run_two_pass(tmp_path_factory.mktemp("ls_p1db"), "ls_p1db.sp", header, vdd)
    return st, drive, sim


@pytest.mark.slow
def test_p1db_mean_current(p1db):
    # The simulated mean collector current at the hand's P1dB drive within 0.8 to 1.25 of the hand
    # I_dc(P1dB) (a factor of 2 either way falls outside; the ratio row's need, 0.61 of it at
    # 2.0 V, too). Seen: 61.6 against 63.4 mA at 2.0 V, 68.2 against 69.7 mA at 2.2 V.
    st, drive, sim = p1db
    ll = drive["load_line"]
    print(f"\nI_dc(P1dB) {ll.i_dc_a * 1e3:.1f} mA hand, {sim['icc_ma']:.1f} mA sim")
    assert 0.8 <= sim["icc_ma"] / (ll.i_dc_a * 1e3) <= 1.25, (sim["icc_ma"], ll.i_dc_a)
    assert sim["icore_ma"] == pytest.approx(st.core_a * 1e3, rel=0.05)


@pytest.mark.slow
def test_p1db_power_against_class_a(p1db):
    # DR-9: the simulated fundamental output power within 2 dB of 1/2 I_dc(P1dB) (VCCO - V_knee).
    # Seen: 17.74 against 16.98 dBm at 2.0 V, 18.57 against 17.81 dBm at
    # 2.2 V.
    st, drive, sim = p1db
    print(f"\nP1dB class A {hand.dbm(drive['load_line'].p_class_a_w):.2f} dBm hand, {hand.dbm(sim['pout_w']):.2f} dBm sim")
    assert abs(hand.dbm(sim["pout_w"]) - hand.dbm(drive["load_line"].p_class_a_w)) <= 2.0, (sim, drive)


@pytest.mark.slow
def test_p1db_swing_at_the_knee(p1db):
    # The collectors' fundamental amplitude within 0.3 V of VCCO - V_knee (a doubled or halved swing
    # is 0.7 V or more off), and that amplitude over |Z| against the mean within 0.85 to 1.2 of
    # H1_OVER_MEAN (a half-sine pulse train's pi / 2 falls outside). Seen: 1.724 against 1.575 V at
    # 2.0 V, 1.897 against 1.734 V at 2.2 V.
    st, drive, sim = p1db
    ll = drive["load_line"]
    print(f"\nswing {ll.swing_v:.3f} V hand, {sim['swing_v']:.3f} V sim")
    assert abs(sim["swing_v"] - ll.swing_v) <= 0.3, (sim["swing_v"], ll.swing_v)
    h1 = sim["swing_v"] / abs(ll.z_c) / (sim["icc_ma"] * 1e-3)
    assert 0.85 <= h1 / hand.H1_OVER_MEAN <= 1.2, h1


@pytest.mark.slow
def test_p1db_drive_compresses(p1db):
    # The drive is near P1dB: the simulated G_P there within 1 dB of the hand small-signal G_P less
    # 1 dB (a drive 3 dB off either way moves it further). Seen: 5.62 against 5.26 dB at 2.0 V, 5.71 against 5.27 dB at 2.2 V.
    st, drive, sim = p1db
    gp_sim = 10 * math.log10(sim["pout_w"] / sim["pin_w"])
    gp_hand = drive["gain"]["gp_db"]
    print(f"\nG_P at the P1dB drive {gp_hand - hand.COMPRESSION_DB:.2f} dB hand, {gp_sim:.2f} dB sim")
    assert abs(gp_sim - (gp_hand - hand.COMPRESSION_DB)) <= 1.0, (gp_sim, gp_hand)


@pytest.mark.slow
def test_p1db_peak_vcb(p1db):
    # VCCO + (VCCO - V_knee) - VB, the tuner's 2f0 short leaving no ripple, within 0.3 V of the
    # simulated peak (a doubled or halved swing is 0.7 V off, a swapped sign 3 V); VB within 20 mV.
    # Seen: 2.741 against 2.677 V at 2.0 V, 3.101 against 3.025 V at 2.2 V.
    st, drive, sim = p1db
    ll = drive["load_line"]
    print(f"\npeak VCB {ll.vcb_peak_v:.3f} V hand, {sim['vcb_peak_v']:.3f} V sim")
    assert abs(ll.vcb_peak_v - sim["vcb_peak_v"]) <= 0.3, (ll.vcb_peak_v, sim)
    assert ll.vb_v == pytest.approx(sim["vb_mean_v"], abs=0.02)



@pytest.mark.slow
def test_p1db_mean_current_not_under_the_simulated(p1db):
    # ICMAX is a row: the hand's current per emitter at P1dB should not lie under the simulation's
    # (seen: 2.2 to 2.9 % over at the hand's drive; at [load] 25 + j0 it was 5 to 6 % under)
    st, drive, sim = p1db
    assert drive["load_line"].i_dc_a * 1e3 >= sim["icc_ma"], (drive["load_line"].i_dc_a, sim["icc_ma"])


@pytest.mark.slow
def test_p1db_peak_vcb_not_under_the_simulated(p1db):
    # BVCBO is a row: the hand's peak VCB at P1dB should not lie under the simulation's (seen:
    # 0.06 and 0.08 V over; at [load] 25 + j0 it was 0.18 and 0.21 V under)
    st, drive, sim = p1db
    assert drive["load_line"].vcb_peak_v >= sim["vcb_peak_v"], (drive["load_line"].vcb_peak_v, sim["vcb_peak_v"])

# ---- product code: limits, picks, inputs ----

def test_ratio_need_and_ratio_by_hand():
    # 3 (10 + 6.818) - 6.818 = 43.64 mA, and back to 3; a ratio under 1 or no IQ is refused
    core = 5e-3 * 15 / 11
    need = hand.ratio_need_a(10e-3, core, 3.0)
    assert need == pytest.approx(43.636e-3, rel=1e-4)
    assert hand.supply_ratio(need, 10e-3, core) == pytest.approx(3.0, rel=1e-12)
    assert hand.supply_ratio(71.3e-3, 10e-3, core) == pytest.approx((71.3 + 6.818) / 16.818, rel=1e-4)
    for args in ((0.0, 6e-3, 3.0), (10e-3, -1e-3, 3.0), (10e-3, 6e-3, 0.9)):
        with pytest.raises(ValueError):
            hand.ratio_need_a(*args)
    for args in ((0.0, 10e-3, 6e-3), (70e-3, 0.0, 6e-3), (70e-3, 10e-3, -1e-3)):
        with pytest.raises(ValueError):
            hand.supply_ratio(*args)


def test_class_a_and_peak_vcb_by_hand():
    assert hand.class_a_w(40e-3, 1.5) == pytest.approx(0.030)
    assert hand.dbm(0.030) == pytest.approx(14.771, abs=1e-3)
    assert hand.peak_vcb_v(2.2, 1.9, 0.83) == pytest.approx(3.27)      # + swing, - VB
    for args in ((0.0, 1.5), (40e-3, 0.0)):
        with pytest.raises(ValueError):
            hand.class_a_w(*args)
    with pytest.raises(ValueError):
        hand.dbm(0.0)


def test_collector_z_and_load_power_by_hand():
    # 25 ohm with 64 fF at 60 GHz: 1 / |0.04 + j 0.02413| = 21.41 ohm; no C_out leaves [load]
    z = hand.collector_z(complex(25, 0), 64e-15, 60e9)
    assert abs(z) == pytest.approx(1 / abs(complex(0.04, 2 * math.pi * 60e9 * 64e-15)), rel=1e-12)
    assert abs(z) == pytest.approx(21.41, abs=0.01) and z.imag < 0
    assert hand.collector_z(complex(20, 10), 0.0, 60e9) == pytest.approx(complex(20, 10))
    # the load's share of a swing: 1/2 V^2 Re(1 / Z), 20 + j10 takes 0.8 of 20 ohm's
    assert hand.load_power_w(1.5, complex(25, 0)) == pytest.approx(0.045)
    assert hand.load_power_w(1.5, complex(20, 10)) == pytest.approx(0.5 * 2.25 * 0.04)
    for args in ((complex(0, 10), 64e-15, 60e9), (complex(25, 0), -1e-15, 60e9), (complex(25, 0), 64e-15, 0.0)):
        with pytest.raises(ValueError):
            hand.collector_z(*args)
    for args in ((-0.1, complex(25, 0)), (1.5, complex(0, 5))):
        with pytest.raises(ValueError):
            hand.load_power_w(*args)


def test_available_power_by_hand():
    # matched input: P_out over G_P less 1 dB; 5 - j3 ohm from 50 ohm: 1 - |G|^2 = 200 / 2034
    p = hand.available_power_w(0.05, 5.0, complex(50, 0))
    assert p == pytest.approx(0.05 / 10 ** 0.4)
    p = hand.available_power_w(0.05, 5.0, complex(5, -3))
    assert p == pytest.approx(0.05 / 10 ** 0.4 * (55 ** 2 + 9) / (4 * 50 * 5))
    assert hand.available_power_w(0.05, 5.0, complex(50, 0), compression_db=0.0) == pytest.approx(0.05 / 10 ** 0.5)
    for args in ((0.0, 5.0, complex(5, -3)), (0.05, 5.0, complex(0, -3)), (0.05, 5.0, complex(-1, 0))):
        with pytest.raises(ValueError):
            hand.available_power_w(*args)
    with pytest.raises(ValueError):
        hand.available_power_w(0.05, 5.0, complex(5, -3), r_source_ohm=0.0)


def test_load_line_meets_the_knee():
    # the point's own relations: I_dc |Z| = VCCO - V_knee, the knee at 2 I_dc per unit and Tj,
    # Tj = ambient + rth x dissipation, the ratio from I_dc
    st = hand.stage()
    ll = hand.load_line(st, VDD, TEMP)
    assert ll.i_dc_a * abs(ll.z_c) * hand.H1_OVER_MEAN == pytest.approx(ll.swing_v, rel=1e-5)
    assert ll.swing_v == pytest.approx(VDD - ll.v_knee_v)
    unit = dev.read_unit(st.nx, hand.HBT, TEMP)
    k = dev.knee(unit, 2 * ll.i_dc_a / st.n_out, TEMP, tj_c=ll.tj_c)
    assert k.vce_v == pytest.approx(ll.v_knee_v, abs=1e-4)
    rise = unit.x["rth"] * hand.dissipation_w(VDD, ll.i_dc_a, ll.p_load_w, st.n_out)
    assert ll.tj_c - TEMP == pytest.approx(rise, abs=2e-3)
    assert ll.ratio == pytest.approx(hand.supply_ratio(ll.i_dc_a, st.iq_a, st.core_a))
    assert ll.p_load_w < ll.p_class_a_w          # C_out takes the reactive rest


@pytest.mark.parametrize("i_ma, need", [(45.5, 13), (45.6, 14), (3.5, 1), (3.6, 2)])
def test_smallest_emitters_just_past(i_ma, need):
    assert hand.smallest_emitters(i_ma * 1e-3, 3.5e-3) == need


def test_emitter_inputs_refused():
    for args in ((0.0, 3.5e-3), (45e-3, 0.0)):
        with pytest.raises(ValueError):
            hand.smallest_emitters(*args)
    for n in (0, -24, True, 24.0):
        with pytest.raises(ValueError):
            hand.per_emitter_a(45e-3, n)
    assert hand.per_emitter_a(45e-3, 24) == pytest.approx(1.875e-3)


def test_reverse_veb_takes_the_excess_only():
    z = complex(3.0, 30.0)
    assert hand.reverse_veb_v(40e-3, 30e-3, z, 0.7) == pytest.approx(10e-3 * abs(z) - 0.7)
    assert hand.reverse_veb_v(30e-3, 40e-3, z, 0.7) == pytest.approx(-0.7)     # no excess: never negative
    with pytest.raises(ValueError):
        hand.reverse_veb_v(0.0, 0.0, z, 0.8)


class Point:
    def __init__(self, temp_c, v):
        self.temp_c, self.vcb_peak_v = temp_c, v



def test_p1db_drive_by_hand():
    # the class-A P1dB over the undamped two-port's G_P less 1 dB, raised by its input mismatch
    st = hand.stage()
    drive = hand.p1db_drive(st, VDD, TEMP, damped=False)
    g, ll = drive["gain"], drive["load_line"]
    assert g["gp_db"] == pytest.approx(hand.two_port(st, VDD, TEMP, damped=False)["gp_db"], abs=1e-12)
    assert drive["p_av_w"] == pytest.approx(hand.available_power_w(ll.p_class_a_w, g["gp_db"], g["z_in"]), rel=1e-12)
    assert drive["p_av_w"] > ll.p_class_a_w / 10 ** ((g["gp_db"] - 1) / 10)

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_both_orders(order):
    pts = {1: Point(-40.0, 3.1), 2: Point(125.0, 3.4)}
    assert hand.worst([pts[k] for k in order], "vcb_peak_v").temp_c == 125.0
    with pytest.raises(ValueError):
        hand.worst([], "vcb_peak_v")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_in_both_orders(order):
    pts = {1: Point(-40.0, 3.1), 2: Point(125.0, 3.4)}
    assert hand.least([pts[k] for k in order], "vcb_peak_v").temp_c == -40.0
    with pytest.raises(ValueError):
        hand.least([], "vcb_peak_v")


def figure(vdd=2.2, **over):
    f = {"vcb_peak_v": 3.0, "veb_reverse_v": 0.5, "ic_per_emitter_ma": 2.0, "gp_db": 6.0, "ratio_min": 4.5}
    f.update(over)
    return {"limits": {"vcb": 3.8, "veb": 1.0, "ic_emitter": 3.5, "gain": 4.0, "ratio": 3.0},
            "by_vdd": {vdd: f}}


@pytest.mark.parametrize("key, inside, past", [("vcb_peak_v", 3.8, 3.801), ("veb_reverse_v", 1.0, 1.001),
                                               ("ic_per_emitter_ma", 3.5, 3.501), ("gp_db", 4.0, 3.999),
                                               ("ratio_min", 3.0, 2.999)])
def test_errors_just_past_each_limit(key, inside, past):
    assert hand.errors(figure(**{key: inside})) == []
    errs = hand.errors(figure(**{key: past}))
    assert len(errs) == 1 and "past its limit" in errs[0]


@pytest.mark.parametrize("row, bound", [("soa_vcb_peak", "max = 3.8\n"), ("supply_current_ratio_p1db", "min = 3.0\n")])
def test_limits_read_and_refused(tmp_path, row, bound):
    lim = hand.limits()
    assert lim == {"ratio": 3.0, "vcb": 3.8, "veb": 1.0, "ic_emitter": 3.5, "gain": 4.0}
    src = (ROOT / "signoff" / "pa_output.limits.toml").read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(src.replace(f'name = "{row}"', f'name = "{row}_gone"'))
    with pytest.raises(hand.HandError, match=row):
        hand.limits(missing)
    garbled = tmp_path / "garbled.toml"
    text = src.split(f'name = "{row}"')
    assert len(text) == 2 and bound in text[1], f"{row}: the limits file changed, this case needs updating"
    garbled.write_text(text[0] + f'name = "{row}"' + text[1].replace(bound, bound.replace("= ", '= "').replace("\n", '"\n'), 1))
    with pytest.raises(hand.HandError, match=row):
        hand.limits(garbled)


def test_load_line_refuses_no_swing_and_an_unsettled_point(monkeypatch):
    # a knee at or above VCCO leaves no swing; a loop cut to one step does not settle
    st = hand.stage()
    real = dev.knee
    monkeypatch.setattr(hand.dev, "knee", lambda *a, **k: dataclasses.replace(real(*a, **k), vcb_v=VDD))
    with pytest.raises(ValueError, match="no swing"):
        hand.load_line(st, VDD, TEMP)
    monkeypatch.setattr(hand.dev, "knee", real)
    monkeypatch.setattr(hand, "LOAD_LINE_ITER", 1)
    with pytest.raises(RuntimeError, match="did not settle"):
        hand.load_line(st, VDD, TEMP)


@pytest.mark.parametrize("table, key, value", [("load", "r_ohm", None), ("load", "x_ohm", "ten"),
                                               ("stage", "f0_ghz", None), ("stage", "f0_ghz", -60.0),
                                               ("load", "r_ohm", 0.0), ("wilson", "i_ref_over_iref", None)])
def test_stage_refuses_missing_or_garbled_design(table, key, value):
    dsn = copy.deepcopy(design.load("pa_output"))
    if value is None:
        del dsn[table][key]
    else:
        dsn[table][key] = value
    with pytest.raises(hand.HandError, match=key):
        hand.stage(dsn)


def test_stage_refuses_missing_damping_table():
    dsn = copy.deepcopy(design.load("pa_output"))
    del dsn["cb"]["damp"]
    with pytest.raises(hand.HandError, match="cb.damp"):
        hand.stage(dsn)


def test_figures_follow_the_load():
    # the gain and the clamped point are read from [load] at each call: twice the resistance and
    # 10 ohm more reactance move G_P and I_dc(P1dB) both
    dsn = copy.deepcopy(design.load("pa_output"))
    dsn["load"]["r_ohm"], dsn["load"]["x_ohm"] = 20.0, 10.0          # own load: a reactive part to flip
    before = hand.stage(dsn)
    a = hand.two_port(before, VDD, TEMP)["gp_db"]
    dsn["load"]["r_ohm"] *= 2
    dsn["load"]["x_ohm"] += 10.0
    st = hand.stage(dsn)
    b = hand.two_port(st, VDD, TEMP)["gp_db"]
    assert st.z_load == complex(2 * before.z_load.real, before.z_load.imag + 10.0)
    assert b == pytest.approx(hand.two_port(before, VDD, TEMP, z_load=st.z_load)["gp_db"], abs=1e-9)
    assert abs(a - b) > 0.1
    assert hand.load_line(st, VDD, TEMP).i_dc_a < 0.8 * hand.load_line(before, VDD, TEMP).i_dc_a


def garbled_card(tmp_path, old: str, new: str):
    src = kit.kit_file(vbic.HBT_LIB).read_text(encoding="latin-1")
    assert old in src, f"the kit's card has no {old!r}: this case needs updating"
    path = tmp_path / "hbt.lib"
    path.write_text(src.replace(old, new, 1), encoding="latin-1")
    return path


@pytest.mark.parametrize("old, new", [("+ rbi = ", "+ rbi_gone = "), ("+ gamm = ", "+ gamm_gone = "),
                                      ("Csub s1 bn", "Cgone s1 bn"), ("+ rci = '1.29E+01", "+ rci = '1.29E+01*(")])
def test_card_missing_or_garbled(tmp_path, old, new):
    with pytest.raises(kit.KitError):
        dev.read_unit(1, hand.HBT, TEMP, path=garbled_card(tmp_path, old, new))


def test_knee_refuses_a_loss_outside_0_1():
    unit = dev.read_unit(1, hand.HBT, TEMP)
    for loss in (0.0, 1.0, -0.1):
        with pytest.raises(ValueError):
            dev.knee(unit, 3e-3, TEMP, loss=loss)


def test_knee_moves_out_with_current():
    # more current through the collector resistance: the knee's VCE rises (an edge taken on the
    # wrong side of the sweep would not)
    unit = dev.read_unit(1, hand.HBT, TEMP)
    lo, hi = (dev.knee(unit, i, TEMP, tj_c=50.0) for i in (1e-3, 4e-3))
    assert 0 < lo.vce_v < hi.vce_v


def test_main_prints_and_fails_past_a_limit(monkeypatch, capsys):
    assert hand.main() == 0
    out = capsys.readouterr().out
    assert "I_dc(P1dB)" in out and "G_P at [load]" in out
    real = hand.limits
    monkeypatch.setattr(hand, "limits", lambda path=None: {**real(path), "vcb": 1.0})
    assert hand.main() == 1
    assert "peak VCB" in capsys.readouterr().err


def test_trap_resonates_near_2f0_and_refuses_none():
    # the design's trap: its series resonance from tl_2f and c2f's models within 10 % of 2 f0, its
    # impedance at 2 f0 small against [load]; with c2f ten times larger it resonates under f0
    st = hand.stage()
    f = hand.trap_resonance_hz(st)
    assert abs(f / (2 * st.f0_hz) - 1) < 0.1
    assert abs(hand.trap_z_ohm(st, f).imag) < 1e-3
    assert abs(hand.trap_z_ohm(st, 2 * st.f0_hz)) < 0.2 * abs(st.z_load)
    dsn = copy.deepcopy(design.load("pa_output"))
    dsn["c2f"]["units"] *= 10
    with pytest.raises(ValueError, match="no series resonance"):
        hand.trap_resonance_hz(hand.stage(dsn))


def test_thermal_start_by_hand():
    # reference: rth x I_ref / 12 x (VCC - 0.4 V) and a little base power; output: rth x the
    # dissipation per unit, at P1dB the load line's own rise
    st = hand.stage()
    ll = hand.load_line(st, VDD, TEMP)
    out, ref = hand.thermal_start_k(st, VDD, TEMP, ll.i_dc_a, ll.p_load_w)
    rth = dev.read_unit(1, hand.HBT, TEMP).x["rth"]
    assert ref == pytest.approx(rth * st.i_ref_a / st.n_ref * (VDD - st.sense_drop_v), rel=0.01)
    assert out == pytest.approx(ll.tj_c - TEMP, abs=2e-3)
    assert hand.thermal_start_k(st, VDD, TEMP, 48e-3, 24e-3)[0] == pytest.approx(rth * (VDD * 48e-3 - 24e-3) / 24)
    assert out > ref > 0


def test_h2_ripple_by_hand():
    assert hand.h2_ripple_v(45e-3, complex(3, 4)) == pytest.approx(2 / 3 * 45e-3 * 5)


@pytest.mark.parametrize("table", ["c2f", "tl_2f", "cin", "tl_e"])
def test_stage_refuses_a_missing_network_table(table):
    dsn = copy.deepcopy(design.load("pa_output"))
    del dsn[table]
    with pytest.raises(ValueError):
        hand.stage(dsn)


def test_iq_falls_with_the_emitter_stub_resistance(monkeypatch):
    """The drop in TL_E lowers IQ; with no resistance the core's own hand IQ comes back."""
    st = hand.stage()
    base = hand.iq_a(st, 2.0, 27.0)
    core = hand.hot_iq_a(st, 2.0, 27.0)
    assert base < core
    real_model = hand.tm_stub.model

    def scaled(k):
        def model(*args, **kwargs):
            m = real_model(*args, **kwargs)
            return type("M", (), {"r_dc_ohm": k * m.r_dc_ohm})()
        return model
    monkeypatch.setattr(hand.tm_stub, "model", scaled(2.0))
    assert hand.iq_a(st, 2.0, 27.0) < base
    monkeypatch.setattr(hand.tm_stub, "model", scaled(0.0))
    assert hand.iq_a(st, 2.0, 27.0) == pytest.approx(core, rel=1e-3)
