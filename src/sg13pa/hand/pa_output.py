# -----------------------------------------------------------------------------
# pa_output.py  hand load line, clamped point and gain of pa_output
# -----------------------------------------------------------------------------
"""Hand analysis of the common-base output stage at f0: load line, clamped point, emitter count,
breakdown and small-signal gain.

Every size comes from design/pa_output.toml and every limit from signoff/pa_output.limits.toml,
read at each call, so the figures follow [load] and the network tables when they change. The
device comes from the kit's cards (sg13pa.hand.vbic, pa_output_device, cmim, tm_stub, rppd).

Clamped point. Once the input current's swing exceeds IQ the mean collector current rises with
the drive, and the collector current swings from about zero to twice its mean. A raised cosine of
that kind has a fundamental equal to its mean (H1_OVER_MEAN = 1). The stage compresses where the
collectors' fundamental swing meets the knee, so at P1dB

    I_dc(P1dB) = (VCCO - V_knee) / (H1_OVER_MEAN |Z|)

with Z the impedance the collectors see at f0: [load] in parallel with the output units' C_out.
The knee is the unit's (pa_output_device) at the clamped peak, 2 I_dc over the output units, at
the junction temperature of that point, so I_dc, V_knee and Tj are solved together. The class-A
estimate there, 1/2 I_dc(P1dB) (VCCO - V_knee), is the hand P1dB (DR-9). Of it, [load] takes
1/2 (VCCO - V_knee)^2 Re(1 / [load]) and C_out the reactive rest. The supply-current ratio at
P1dB is (I_dc + I_core) / (IQ + I_core), with the bias core's I(VCC) unchanged under drive; the
ratio row alone would need only I_need = ratio (IQ + I_core) - I_core, printed beside it.

Drive. The available power for P1dB is the class-A estimate over the small-signal G_P less 1 dB,
raised by the input mismatch of the two-port's small-signal Z_in against the 50 ohm source. Under
drive Z_in moves away from its small-signal value, so this is a first estimate of the drive.

Held to ngspice (tests/test_hand_pa_output.py, one transient at 2.0 V and one at 2.2 V, typ,
27 degC, an ideal tuner at [load] with a 2f0 short, driven from 50 ohm at this available power):
the mean collector current, the fundamental output power against the class-A estimate, the
collectors' fundamental swing against VCCO - V_knee, that swing over |Z| against the mean, the
compression and peak VCB. The swing over |Z| came out at 1.06 to 1.08 times the mean, which
bears out H1_OVER_MEAN. The simulated swing ran about 0.2 V past VCCO - V_knee, which a swing
flattened at the knee can do, since its fundamental exceeds its excursion. The hand's I_dc(P1dB),
current per emitter and peak VCB therefore come out 5 to 6 % and 0.2 V under the simulation's,
and the tests list both as misses.

Reverse VEB is bounded at the ratio row's drive only (an input peak of I_need with no TL_E
current). With an input peak of I_dc(P1dB) the same bound gives 1.4 to 1.6 V, past the 1.0 V row,
while the P1dB transients read -0.04 and +0.02 V, so no figure is printed for that drive.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import sys
import tomllib

import numpy as np

from .. import design as design_mod
from ..prims import cmim_array as ca
from ..prims import tm_stub as stub_prim
from . import cmim, npn_array, rppd, tm_stub, vbic
from . import pa_output_device as dev
from . import wilson_bias as core_hand

BLOCK = "pa_output"
VDD_V = (1.8, 2.0, 2.2)
TEMPS_C = (-40.0, 27.0, 125.0)
TYP_TEMP_C = 27.0
HOT_TEMP_C = 125.0
HBT = "hbt_typ"
CAP = "typ"

# the bias core's I(VCC) in multiples of IREF besides I_ref: once in R_s, twice in R_r, once in
# R_pu (the wilson_bias datasheet, section Sizes)
CORE_IREF_MULTIPLES = 4

ROWS = {"ratio": ("supply_current_ratio_p1db", "min"), "vcb": ("soa_vcb_peak", "max"),
        "veb": ("soa_veb_reverse", "max"), "ic_emitter": ("soa_ic_per_emitter_p1db", "max"),
        "gain": ("power_gain_60ghz", "min")}


class HandError(ValueError):
    """A design table or limit row that the hand analysis cannot read."""


# ---- inputs ----

def limits(path: pathlib.Path | None = None) -> dict[str, float]:
    """The bounds of ROWS from the locked limits file; a missing row or bound is an error."""
    path = path or design_mod.ROOT / "signoff" / f"{BLOCK}.limits.toml"
    with open(path, "rb") as f:
        rows = {r.get("name"): r for r in tomllib.load(f).get("spec", [])}
    out = {}
    for key, (name, bound) in ROWS.items():
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise HandError(f"{path}: row {name!r} has no numeric {bound}")
        out[key] = float(value)
    return out


def _number(dsn: dict, table: str, key: str, positive: bool = True) -> float:
    sec = dsn.get(table)
    if not isinstance(sec, dict) or key not in sec:
        raise HandError(f"design/{BLOCK}.toml: no [{table}] {key}")
    v = sec[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or (positive and not v > 0):
        raise HandError(f"design/{BLOCK}.toml: [{table}] {key} = {v!r} is not a {'positive ' if positive else ''}number")
    return float(v)


@dataclasses.dataclass(frozen=True)
class Stage:
    f0_hz: float
    z_load: complex            # at the collectors, f0, series form
    iq_a: float
    n_out: int                 # output units
    n_ref: int
    nx: int
    i_ref_a: float
    iref_a: float
    sense_drop_v: float
    cin: ca.CmimArrayParams
    cb: ca.CmimArrayParams
    tl_e: stub_prim.StubParams
    tl_2f: stub_prim.StubParams
    c2f: ca.CmimArrayParams
    damp_ohm: float            # C_b's damping resistor as the design draws it
    rd_ohm: float              # the bias core's R_d at VB

    @property
    def emitters(self) -> int:
        return self.n_out * self.nx

    @property
    def core_a(self) -> float:
        """The bias core's quiescent I(VCC)."""
        return self.i_ref_a + CORE_IREF_MULTIPLES * self.iref_a


def stage(dsn: dict | None = None) -> Stage:
    """The stage's sizes from design/pa_output.toml; a missing or garbled table is a HandError."""
    dsn = design_mod.load(BLOCK) if dsn is None else dsn
    f0 = _number(dsn, "stage", "f0_ghz") * 1e9
    z = complex(_number(dsn, "load", "r_ohm"), _number(dsn, "load", "x_ohm", positive=False))
    b = npn_array.bench(dsn)
    ratio_iref = _number(dsn, "wilson", "i_ref_over_iref")
    damp = dsn.get("cb", {}).get("damp")
    if not isinstance(damp, dict):
        raise HandError(f"design/{BLOCK}.toml: no [cb.damp]")
    for key in ("w_um", "l_um", "units", "connection"):
        if key not in damp:
            raise HandError(f"design/{BLOCK}.toml: no [cb.damp] {key}")
    comp = dsn.get("wilson", {}).get("comp")
    if not isinstance(comp, dict) or "rd_w_um" not in comp or "rd_l_um" not in comp:
        raise HandError(f"design/{BLOCK}.toml: no [wilson.comp] rd_w_um and rd_l_um")
    return Stage(f0_hz=f0, z_load=z, iq_a=b.iq_ma * 1e-3, n_out=b.k_out, n_ref=b.k_ref, nx=b.nx,
                 i_ref_a=b.i_ref_a, iref_a=b.i_ref_a / ratio_iref,
                 sense_drop_v=_number(dsn, "wilson", "sense_drop_v"),
                 cin=ca.from_design(dsn, "cin", "cmim_array_cin", "RFIN", "E"),
                 cb=ca.from_design(dsn, "cb", "cmim_array_cb", "VB", "GND"),
                 tl_e=stub_prim.from_design(dsn, "tl_e"), tl_2f=stub_prim.from_design(dsn, "tl_2f"),
                 c2f=ca.from_design(dsn, "c2f", "cmim_array_c2f", "T2F", "GND"),
                 damp_ohm=rppd.resistance_ohm(damp["w_um"], damp["l_um"], damp["units"], damp["connection"]),
                 rd_ohm=rppd.resistance_ohm(comp["rd_w_um"], comp["rd_l_um"], 1, "series"))


# ---- quiescent point ----

@dataclasses.dataclass(frozen=True)
class Quiescent:
    vb_v: float
    ic_unit_a: float
    tj_c: float


def quiescent(st: Stage, vdd: float, temp_c: float, unit: dev.Unit | None = None) -> Quiescent:
    """VB with IQ shared by the output units at VCE = VCCO: internal VBE, re and rb drops, TL_E's DC drop."""
    unit = unit or dev.read_unit(st.nx, HBT, temp_c)
    ic = st.iq_a / st.n_out
    vb = 0.8
    tl = tm_stub.model(st.tl_e.w_um, st.tl_e.s_um, st.tl_e.d_um)
    for _ in range(20):                   # VB and VCB agree (count bound)
        pt = vbic.at_collector_current(unit.card, ic, temp_c, vcb_v=vdd - vb)
        r = dev.resistances(unit, pt.tj_c)
        vb_new = pt.vbei_v + (ic + pt.ib_a) * r["re"] + pt.ib_a * r["rb"] + st.n_out * (ic + pt.ib_a) * tl.r_dc_ohm
        if abs(vb_new - vb) < 1e-7:
            return Quiescent(vb_new, ic, pt.tj_c)
        vb = vb_new
    raise RuntimeError("VB did not settle in 20 steps")


# ---- clamped point and load line ----

H1_OVER_MEAN = 1.0             # fundamental over mean of the clamped collector current (raised cosine)
LOAD_LINE_ITER = 60            # count bound of the I_dc, knee and Tj loop
R_SOURCE_OHM = 50.0            # RFIN's source
COMPRESSION_DB = 1.0           # the gain lost at P1dB


def ratio_need_a(iq_a: float, core_a: float, ratio: float) -> float:
    """Mean collector current at P1dB that the supply-current ratio needs: ratio (IQ + I_core) - I_core."""
    if not (iq_a > 0 and core_a >= 0 and ratio >= 1):
        raise ValueError(f"IQ {iq_a!r} A, core {core_a!r} A, ratio {ratio!r}: IQ > 0, core >= 0, ratio >= 1")
    return ratio * (iq_a + core_a) - core_a


def supply_ratio(i_dc_a: float, iq_a: float, core_a: float) -> float:
    """(I_dc + I_core) / (IQ + I_core): the supply-current ratio with the core's I(VCC) unchanged."""
    if not (i_dc_a > 0 and iq_a > 0 and core_a >= 0):
        raise ValueError(f"I_dc {i_dc_a!r} A, IQ {iq_a!r} A, core {core_a!r} A: I_dc, IQ > 0, core >= 0")
    return (i_dc_a + core_a) / (iq_a + core_a)


def collector_z(z_load: complex, c_out_f: float, f_hz: float) -> complex:
    """[load] in parallel with the output capacitance: what the collectors' current sees at f_hz."""
    if not (z_load.real > 0 and c_out_f >= 0 and f_hz > 0):
        raise ValueError(f"load {z_load!r} ohm, C_out {c_out_f!r} F, f {f_hz!r} Hz: Re > 0, C_out >= 0, f > 0")
    return 1 / (1 / z_load + 2j * math.pi * f_hz * c_out_f)


def class_a_w(i_dc_a: float, swing_v: float) -> float:
    """1/2 I_dc (VCCO - V_knee): the fundamental equals the mean (DR-9)."""
    if not (i_dc_a > 0 and swing_v > 0):
        raise ValueError(f"I_dc {i_dc_a!r} A, swing {swing_v!r} V: both must be above 0")
    return 0.5 * i_dc_a * swing_v


def load_power_w(swing_v: float, z_load: complex) -> float:
    """1/2 V^2 Re(1 / Z): the part of the collectors' power that [load] takes."""
    if not (swing_v >= 0 and z_load.real > 0):
        raise ValueError(f"swing {swing_v!r} V, load {z_load!r} ohm: swing >= 0, Re > 0")
    return 0.5 * swing_v ** 2 * (1 / z_load).real


def available_power_w(p_out_w: float, gp_db: float, z_in: complex, r_source_ohm: float = R_SOURCE_OHM,
                      compression_db: float = COMPRESSION_DB) -> float:
    """Available power that gives p_out_w at G_P compressed by compression_db, through the source's
    mismatch to z_in."""
    if not (p_out_w > 0 and r_source_ohm > 0 and z_in.real > 0):
        raise ValueError(f"P_out {p_out_w!r} W, source {r_source_ohm!r} ohm, Z_in {z_in!r} ohm: all with Re > 0")
    gamma = (z_in - r_source_ohm) / (z_in + r_source_ohm)
    return p_out_w / 10 ** ((gp_db - compression_db) / 10) / (1 - abs(gamma) ** 2)


def dbm(p_w: float) -> float:
    if not p_w > 0:
        raise ValueError(f"power {p_w!r} W: must be above 0")
    return 10 * math.log10(p_w / 1e-3)


def peak_vcb_v(vcco: float, swing_v: float, vb_v: float) -> float:
    """VCCO + swing - VB: the collector's crest over the base."""
    return vcco + swing_v - vb_v


def output_capacitance_f(st: Stage, vdd: float, vb_v: float, temp_c: float, unit: dev.Unit | None = None) -> float:
    """Collector to RF ground of the output units at the quiescent point: every base-collector
    capacitance (base at RF ground) and the collector-substrate path."""
    unit = unit or dev.read_unit(st.nx, HBT, temp_c)
    ss = dev.small_signal(unit, st.iq_a / st.n_out, vdd - vb_v, temp_c, vcs_v=vdd)
    return st.n_out * (ss.c_mu + ss.c_bcx + ss.c_bco + ss.c_cs)


def z_off_ohm(st: Stage, temp_c: float, unit: dev.Unit | None = None) -> complex:
    """The emitter node with the junctions off: TL_E in parallel with the emitter junctions' capacitance
    (depletion at zero bias, and the overlap). C_in is in series with the drive and does not shunt it."""
    unit = unit or dev.read_unit(st.nx, HBT, temp_c)
    x = unit.x
    c_e = st.n_out * (dev.depletion_c(x["cje"], 0.0, x["pe"], x["me"], x["fc"]) + x["cbeo"])
    w = 2 * math.pi * st.f0_hz
    z_l = tm_stub.model(st.tl_e.w_um, st.tl_e.s_um, st.tl_e.d_um).z_ohm(st.f0_hz)
    return 1 / (1 / z_l + 1j * w * c_e)


def cutoff_vbe_v(st: Stage, unit: dev.Unit, tj_c: float, z_off: complex, vcb_v: float) -> float:
    """VBE at which the output units stop holding the emitter node: where their junction resistance
    nf Vt / I equals |Z_off|. Below that current the node follows the drive, not the junction."""
    vt = vbic.K_OVER_Q * (vbic.T0_K + tj_c)
    i_cut = unit.card.p["nf"] * vt / abs(z_off) / st.n_out
    return vbic.at_collector_current(unit.card, i_cut, tj_c, vcb_v=vcb_v, self_heating=False).vbei_v


def reverse_veb_v(i_peak_a: float, i_mean_a: float, z_off: complex, vbe_cut_v: float) -> float:
    """Peak V_E - V_B in the cut-off part of the cycle. The emitter leaves the junction's hold at
    VB - vbe_cut; from there the input current's excess over the TL_E current (the mean emitter
    current) drives the off node."""
    if not (i_peak_a > 0 and i_mean_a >= 0):
        raise ValueError(f"input peak {i_peak_a!r} A, mean {i_mean_a!r} A: peak > 0, mean >= 0")
    return max(i_peak_a - i_mean_a, 0.0) * abs(z_off) - vbe_cut_v


@dataclasses.dataclass(frozen=True)
class LoadLine:
    vdd_v: float
    temp_c: float
    i_dc_a: float              # mean collector current at P1dB, from the load line
    i_need_a: float            # the least mean current the ratio row needs at P1dB
    iq_a: float
    ratio: float               # supply-current ratio at P1dB
    tj_c: float                # output units at P1dB
    v_knee_v: float
    swing_v: float             # VCCO - V_knee: the collectors' fundamental at P1dB
    vb_v: float
    vcb_peak_v: float          # at that swing, no 2f0
    p_class_a_w: float         # P1dB, 1/2 I_dc swing
    p_load_w: float            # of it into [load]
    c_out_f: float
    z_c: complex               # [load] with C_out, at the collectors
    p_need_w: float            # into [load] with a fundamental of I_need
    vbe_cut_v: float
    veb_reverse_v: float       # upper bound at the ratio row's drive: input peak I_need, no TL_E current


def dissipation_w(vdd: float, i_dc_a: float, p_out_w: float, n_out: int) -> float:
    """Mean dissipation per output unit: supply power less the output power."""
    return (vdd * i_dc_a - p_out_w) / n_out


def load_line(st: Stage, vdd: float, temp_c: float, lim: dict | None = None, iq_a: float | None = None) -> LoadLine:
    """The clamped point at P1dB, its knee, swing, powers, ratio and breakdown figures at one supply
    and ambient; iq_a (default the design's IQ) is what the ratio is taken against."""
    lim = lim or limits()
    unit = dev.read_unit(st.nx, HBT, temp_c)
    q = quiescent(st, vdd, temp_c, unit)
    iq = st.iq_a if iq_a is None else iq_a
    i_need = ratio_need_a(iq, st.core_a, lim["ratio"])
    c_out = output_capacitance_f(st, vdd, q.vb_v, temp_c, unit)
    z_c = collector_z(st.z_load, c_out, st.f0_hz)

    # I_dc, knee and junction temperature together, from the ratio row's need
    i_dc, tj = i_need, temp_c
    for _ in range(LOAD_LINE_ITER):
        k = dev.knee(unit, (1 + H1_OVER_MEAN) * i_dc / st.n_out, temp_c, tj_c=tj)
        swing = vdd - k.vce_v
        if not swing > 0:
            raise ValueError(f"{vdd:g} V, {temp_c:g} degC: the knee {k.vce_v:.3f} V leaves no swing")
        i_new = swing / (H1_OVER_MEAN * abs(z_c))
        p_load = load_power_w(swing, st.z_load)
        tj_new = temp_c + unit.x["rth"] * dissipation_w(vdd, i_new, p_load, st.n_out)
        done = abs(i_new - i_dc) < 1e-7 and abs(tj_new - tj) < 1e-3
        i_dc, tj = i_new, tj_new
        if done:
            break
    else:
        raise RuntimeError(f"the clamped point did not settle in {LOAD_LINE_ITER} steps")

    z_off = z_off_ohm(st, temp_c, unit)
    vbe_cut = cutoff_vbe_v(st, unit, tj, z_off, vdd - q.vb_v)
    p_need = load_power_w(min(H1_OVER_MEAN * i_need * abs(z_c), swing), st.z_load)
    return LoadLine(vdd, temp_c, i_dc, i_need, iq, supply_ratio(i_dc, iq, st.core_a), tj, k.vce_v, swing,
                    q.vb_v, peak_vcb_v(vdd, swing, q.vb_v), class_a_w(i_dc, swing), p_load, c_out, z_c,
                    p_need, vbe_cut, reverse_veb_v(i_need, 0.0, z_off, vbe_cut))


def thermal_start_k(st: Stage, vdd: float, temp_c: float, i_dc_a: float, p_out_w: float) -> tuple[float, float]:
    """Thermal node rise (K) of an output and of a reference unit at a drive point with mean collector
    current i_dc_a and output power p_out_w, rth times the mean dissipation: the start of a transient
    at that drive (pa_output design rules, thermal balance)."""
    unit = dev.read_unit(st.nx, HBT, temp_c)
    q = quiescent(st, vdd, temp_c, unit)
    i_ref_unit = st.i_ref_a / st.n_ref
    pt = vbic.at_collector_current(unit.card, i_ref_unit, temp_c, vcb_v=vdd - st.sense_drop_v - q.vb_v)
    p_ref = i_ref_unit * (vdd - st.sense_drop_v) + pt.ib_a * q.vb_v
    return unit.x["rth"] * dissipation_w(vdd, i_dc_a, p_out_w, st.n_out), unit.x["rth"] * p_ref


def p1db_drive(st: Stage, vdd: float, temp_c: float, lim: dict | None = None, damped: bool = True) -> dict:
    """The load line's point, the small-signal two-port (G_P, Z_in) and the available power for P1dB."""
    ll = load_line(st, vdd, temp_c, lim)
    g = two_port(st, vdd, temp_c, damped=damped)
    return {"load_line": ll, "gain": g, "p_av_w": available_power_w(ll.p_class_a_w, g["gp_db"], g["z_in"])}


# ---- second harmonic ----

H2_OVER_MEAN = 2 / 3           # 2f0 over the mean of a half-sine current pulse train


def trap_z_ohm(st: Stage, f_hz: float, temp_c: float = TYP_TEMP_C) -> complex:
    """The 2f0 trap from the collectors to ground: tl_2f's model in series with c2f (cmim model)."""
    c = cmim.array(st.c2f.w_um, st.c2f.l_um, st.c2f.units, CAP, temp_c, f_hz / 1e9)
    return tm_stub.model(st.tl_2f.w_um, st.tl_2f.s_um, st.tl_2f.d_um).z_ohm(f_hz) + complex(c.esr_ohm, -c.x_ohm)


def trap_resonance_hz(st: Stage) -> float:
    """Series resonance of the trap, searched from f0 to 4 f0."""
    from scipy.optimize import brentq
    f = lambda x: trap_z_ohm(st, x).imag
    lo, hi = st.f0_hz, 4 * st.f0_hz
    if f(lo) > 0 or f(hi) < 0:
        raise ValueError(f"the 2f0 trap has no series resonance from {lo / 1e9:g} to {hi / 1e9:g} GHz")
    return brentq(f, lo, hi, xtol=1e3)


def h2_ripple_v(i_dc_a: float, z_2f0: complex) -> float:
    """2f0 amplitude at the collectors when the clamped current is a half-sine pulse train of mean
    i_dc_a (2f0 current 2/3 of the mean), the most 2f0 the clamping leaves in it."""
    return H2_OVER_MEAN * i_dc_a * abs(z_2f0)


# ---- emitter count ----

def per_emitter_a(i_dc_a: float, emitters: int) -> float:
    if isinstance(emitters, bool) or not isinstance(emitters, int) or emitters < 1:
        raise ValueError(f"emitters = {emitters!r}: a whole number of at least 1")
    return i_dc_a / emitters


def smallest_emitters(i_dc_a: float, icmax_a: float) -> int:
    """The fewest emitters that carry i_dc_a within icmax_a each."""
    if not (i_dc_a > 0 and icmax_a > 0):
        raise ValueError(f"I_dc {i_dc_a!r} A, ICMAX {icmax_a!r} A: both must be above 0")
    return math.ceil(i_dc_a / icmax_a - 1e-12)


def hot_iq_a(st: Stage, vdd: float, temp_c: float = HOT_TEMP_C) -> float:
    """IQ by the bias core's hand model (sg13pa.hand.wilson_bias) at vdd and temp_c."""
    iq_ma, _ = core_hand.iq_ma(st.i_ref_a * 1e3, st.n_ref, st.n_out, vdd, st.sense_drop_v, temp_c)
    return iq_ma * 1e-3


def iq_a(st: Stage, vdd: float, temp_c: float, hbt: str = HBT) -> float:
    """IQ by the bias core's hand model with TL_E's DC resistance in the output emitters' path, which
    the reference's emitters do not share (R2-2): the output units' internal VBE sits n_out (I_C + I_B)
    R_dc under the reference's."""
    from scipy.optimize import brentq
    card = vbic.read_card(st.nx, hbt)
    _, vb = core_hand.iq_ma(st.i_ref_a * 1e3, st.n_ref, st.n_out, vdd, st.sense_drop_v, temp_c, hbt)
    ref = vbic.at_collector_current(card, st.i_ref_a / st.n_ref, temp_c, vcb_v=vdd - st.sense_drop_v - vb)
    r_dc = tm_stub.model(st.tl_e.w_um, st.tl_e.s_um, st.tl_e.d_um).r_dc_ohm

    def err(ic: float) -> float:
        pt = vbic.at_collector_current(card, ic, temp_c, vcb_v=vdd - vb)
        return pt.vbei_v + st.n_out * (ic + pt.ib_a) * r_dc - ref.vbei_v
    lo, hi = (x * 1e-3 for x in core_hand.IQ_BRACKET_MA)
    return st.n_out * brentq(err, lo, hi, xtol=1e-12)


# ---- small-signal gain at f0 ----

NODES = ("rfin", "e", "ei", "bi", "bx", "b", "ci", "cx", "c")


def two_port(st: Stage, vdd: float, temp_c: float, damped: bool = True, z_load: complex | None = None,
             iq_a: float | None = None, hbt: str = HBT, cap: str = CAP) -> dict[str, complex | float]:
    """Operating power gain P_load / P_in at f0 of the output units in common base: the unit's
    hybrid-pi (transport derivatives of the card, C_pi = C_je + tf gm, C_mu, the extrinsic cjep,
    overlaps, collector-substrate), re, rbx + rbi, rcx + rci scaled by the unit count; C_in and TL_E
    by their models; the base to ground through C_b (with its damping resistor when damped) in
    parallel with the bias core's R_d; the load at the collectors. Solved by nodal analysis with
    1 A into RFIN, so the source impedance does not enter. hbt and cap name the kit's corner sections."""
    unit = dev.read_unit(st.nx, hbt, temp_c)
    q = quiescent(st, vdd, temp_c, unit)
    iq = st.iq_a if iq_a is None else iq_a
    ss = dev.small_signal(unit, iq / st.n_out, vdd - q.vb_v, temp_c, vcs_v=vdd)
    n, w = st.n_out, 2 * math.pi * st.f0_hz
    z_load = st.z_load if z_load is None else z_load
    idx = {name: k for k, name in enumerate(NODES)}
    y = [[0j] * len(NODES) for _ in NODES]

    def admit(a: str, b: str | None, value: complex) -> None:
        i = idx[a]
        y[i][i] += value
        if b is not None:
            j = idx[b]
            y[j][j] += value
            y[i][j] -= value
            y[j][i] -= value

    cin = cmim.array(st.cin.w_um, st.cin.l_um, st.cin.units, cap, temp_c, st.f0_hz / 1e9)
    admit("rfin", "e", 1 / complex(cin.esr_ohm, -cin.x_ohm))
    admit("e", None, 1 / tm_stub.model(st.tl_e.w_um, st.tl_e.s_um, st.tl_e.d_um).z_ohm(st.f0_hz))
    cb = cmim.array(st.cb.w_um, st.cb.l_um, st.cb.units, cap, temp_c, st.f0_hz / 1e9)
    admit("b", None, 1 / complex(cb.esr_ohm + (st.damp_ohm if damped else 0.0), -cb.x_ohm) + 1 / st.rd_ohm)
    r = ss.r
    admit("e", "ei", n / r["re"])
    admit("b", "bx", n / r["rbx"])
    admit("bx", "bi", n / r["rbi"])
    admit("ci", "cx", n / r["rci"])
    admit("cx", "c", n / r["rcx"])
    admit("bi", "ei", 1j * w * n * ss.c_pi)
    admit("bi", "ci", 1j * w * n * ss.c_mu)
    admit("bx", "cx", 1j * w * n * ss.c_bcx)
    admit("b", "e", 1j * w * n * ss.c_beo)
    admit("b", "c", 1j * w * n * ss.c_bco)
    admit("cx", None, 1j * w * n * ss.c_cs)
    admit("c", None, 1 / z_load)
    # transport: I_C into ci and I_B into bi, functions of vbe = V(bi) - V(ei), vbc = V(bi) - V(ci)
    g = {k: n * v for k, v in ss.g.items()}
    bi, ei, ci = idx["bi"], idx["ei"], idx["ci"]
    for row, dbe, dbc in ((ci, g["ce"], g["cc"]), (bi, g["be"], g["bc"]),
                          (ei, -(g["ce"] + g["be"]), -(g["cc"] + g["bc"]))):
        y[row][bi] += dbe + dbc
        y[row][ei] -= dbe
        y[row][ci] -= dbc
    rhs = np.zeros(len(NODES), complex)
    rhs[idx["rfin"]] = 1.0
    v = np.linalg.solve(np.array(y), rhs)
    p_in = 0.5 * v[idx["rfin"]].real
    i_load = v[idx["c"]] / z_load
    p_load = 0.5 * abs(i_load) ** 2 * z_load.real
    if not p_in > 0:
        raise ValueError(f"input takes no power ({p_in!r} W): the two-port is active at the input")
    gp = p_load / p_in
    return {"gp_db": 10 * math.log10(gp), "z_in": complex(v[idx["rfin"]]), "vb_v": q.vb_v,
            "f_alpha_ghz": ss.f_alpha_hz() / 1e9,
            "c_out_ff": n * (ss.c_mu + ss.c_bcx + ss.c_bco + ss.c_cs) * 1e15}


# ---- the figures ----

def worst(points: list, key: str):
    """The point with the greatest `key` (the first of equals); an empty list is an error."""
    if not points:
        raise ValueError(f"no points to take the worst {key} of")
    best = points[0]
    for p in points[1:]:
        if getattr(p, key) > getattr(best, key):
            best = p
    return best


def least(points: list, key: str):
    """The point with the smallest `key` (the first of equals); an empty list is an error."""
    if not points:
        raise ValueError(f"no points to take the least {key} of")
    best = points[0]
    for p in points[1:]:
        if getattr(p, key) < getattr(best, key):
            best = p
    return best


def figures(dsn: dict | None = None) -> dict:
    """Every hand figure of the stage, by supply: a dict for the datasheet."""
    st = stage(dsn)
    lim = limits()
    z2 = trap_z_ohm(st, 2 * st.f0_hz)
    out = {"limits": lim, "core_ma": st.core_a * 1e3, "iq_ma": st.iq_a * 1e3, "emitters": st.emitters,
           "load_ohm": (st.z_load.real, st.z_load.imag), "f0_ghz": st.f0_hz / 1e9,
           "trap_resonance_ghz": trap_resonance_hz(st) / 1e9, "trap_z_2f0_ohm": (z2.real, z2.imag),
           "trap_z_f0_ohm": (trap_z_ohm(st, st.f0_hz).real, trap_z_ohm(st, st.f0_hz).imag), "by_vdd": {}}
    for vdd in VDD_V:
        # the ratio at 125 degC is taken against the bias core's own IQ there
        hot_iq = hot_iq_a(st, vdd)
        drive = p1db_drive(st, vdd, TYP_TEMP_C, lim)
        temps = [drive["load_line"] if t == TYP_TEMP_C else load_line(st, vdd, t, lim, iq_a=hot_iq if t == HOT_TEMP_C else None)
                 for t in TEMPS_C]
        typ, gain = drive["load_line"], drive["gain"]
        cold = next(x for x in temps if x.temp_c == min(TEMPS_C))
        hot = next(x for x in temps if x.temp_c == HOT_TEMP_C)
        vcb, veb, most = worst(temps, "vcb_peak_v"), worst(temps, "veb_reverse_v"), worst(temps, "i_dc_a")
        low = least(temps, "ratio")
        out["by_vdd"][vdd] = {
            "i_dc_ma": typ.i_dc_a * 1e3, "z_c_ohm": abs(typ.z_c), "c_out_ff": typ.c_out_f * 1e15,
            "v_knee_v": typ.v_knee_v, "swing_v": typ.swing_v, "vb_v": typ.vb_v,
            "p1db_dbm": dbm(typ.p_class_a_w), "p_load_dbm": dbm(typ.p_load_w),
            "gp_db": gain["gp_db"], "gp_undamped_db": two_port(st, vdd, TYP_TEMP_C, damped=False)["gp_db"],
            "z_in_ohm": (gain["z_in"].real, gain["z_in"].imag), "p_av_dbm": dbm(drive["p_av_w"]),
            "i_need_ma": typ.i_need_a * 1e3, "need_over": typ.i_dc_a / typ.i_need_a,
            "p_need_dbm": dbm(typ.p_need_w), "ratio": typ.ratio,
            "ratio_min": low.ratio, "ratio_min_temp_c": low.temp_c, "hot_iq_ma": hot_iq * 1e3,
            "iq_ma": iq_a(st, vdd, TYP_TEMP_C) * 1e3,
            "tj_c": typ.tj_c, "hot_tj_c": hot.tj_c,
            "cold_ic_per_emitter_ma": per_emitter_a(cold.i_dc_a, st.emitters) * 1e3,
            "hot_ic_per_emitter_ma": per_emitter_a(hot.i_dc_a, st.emitters) * 1e3,
            "ic_per_emitter_ma": per_emitter_a(most.i_dc_a, st.emitters) * 1e3, "ic_per_emitter_temp_c": most.temp_c,
            "emitters_needed": smallest_emitters(most.i_dc_a, lim["ic_emitter"] * 1e-3),
            "vcb_peak_class_a_v": vcb.vcb_peak_v, "h2_ripple_v": h2_ripple_v(vcb.i_dc_a, z2),
            "vcb_peak_v": vcb.vcb_peak_v + h2_ripple_v(vcb.i_dc_a, z2), "vcb_peak_temp_c": vcb.temp_c,
            "veb_reverse_v": veb.veb_reverse_v, "veb_reverse_temp_c": veb.temp_c,
            "f_alpha_ghz": gain["f_alpha_ghz"]}
    return out


def errors(fig: dict) -> list[str]:
    """Every figure past its limit, by supply."""
    lim, out = fig["limits"], []
    for vdd, f in fig["by_vdd"].items():
        checks = (("peak VCB", f["vcb_peak_v"], lim["vcb"], " V", 1), ("reverse VEB", f["veb_reverse_v"], lim["veb"], " V", 1),
                  ("I_C per emitter", f["ic_per_emitter_ma"], lim["ic_emitter"], " mA", 1),
                  ("G_P at [load]", f["gp_db"], lim["gain"], " dB", -1),
                  ("supply-current ratio at P1dB", f["ratio_min"], lim["ratio"], "", -1))
        for name, value, bound, unit, sense in checks:
            if sense * (value - bound) > 0:
                out.append(f"{vdd:g} V: {name} {value:.3f}{unit} is past its limit {bound:g}{unit}")
    return out


def lines(fig: dict) -> list[str]:
    lim = fig["limits"]
    r, x = fig["load_ohm"]
    out = [f"pa_output hand analysis (design/{BLOCK}.toml, kit cards at {HBT} and cap {CAP}; [load] {r:g} {x:+g}j ohm"
           f" at {fig['f0_ghz']:g} GHz)",
           f"  IQ {fig['iq_ma']:g} mA, bias core {fig['core_ma']:.2f} mA, {fig['emitters']} output emitters;"
           f" P1dB where the collectors' swing meets the knee, fundamental = mean (27 degC unless named)"]
    vdds = list(fig["by_vdd"])
    rows = [("I_dc(P1dB) = (VCCO - V_knee) / |Z|", "mA", "i_dc_ma", "{:.1f}"),
            ("|Z| at the collectors, [load] with C_out", "ohm", "z_c_ohm", "{:.2f}"),
            ("C_out of the output units", "fF", "c_out_ff", "{:.1f}"),
            ("knee VCE at 2 I_dc per unit", "V", "v_knee_v", "{:.3f}"),
            ("swing VCCO - V_knee", "V", "swing_v", "{:.3f}"),
            ("VB, quiescent", "V", "vb_v", "{:.3f}"),
            ("P1dB, class A 1/2 I_dc (VCCO - V_knee)", "dBm", "p1db_dbm", "{:.2f}"),
            ("of it into [load]", "dBm", "p_load_dbm", "{:.2f}"),
            ("G_P at [load], C_b damped", "dB", "gp_db", "{:.2f}"),
            ("G_P at [load], C_b undamped", "dB", "gp_undamped_db", "{:.2f}"),
            ("P_av at P1dB, 50 ohm source", "dBm", "p_av_dbm", "{:.2f}"),
            ("least I_dc the ratio row needs", "mA", "i_need_ma", "{:.1f}"),
            ("I_dc(P1dB) over that need", "", "need_over", "{:.2f}"),
            ("P into [load] where the row is just met", "dBm", "p_need_dbm", "{:.2f}"),
            ("supply-current ratio at P1dB", "", "ratio", "{:.2f}"),
            ("least ratio (over temps)", "", "ratio_min", "{:.2f}"),
            ("IQ with TL_E's DC drop, 27 degC", "mA", "iq_ma", "{:.2f}"),
            ("IQ at 125 degC (bias core hand model)", "mA", "hot_iq_ma", "{:.2f}"),
            ("Tj at P1dB", "degC", "tj_c", "{:.1f}"),
            ("Tj at P1dB, 125 degC", "degC", "hot_tj_c", "{:.1f}"),
            ("I_C per emitter at P1dB, -40 degC", "mA", "cold_ic_per_emitter_ma", "{:.3f}"),
            ("I_C per emitter at P1dB, 125 degC", "mA", "hot_ic_per_emitter_ma", "{:.3f}"),
            ("fewest emitters for the most (over temps)", "", "emitters_needed", "{:d}"),
            ("peak VCB at the P1dB swing (worst temp)", "V", "vcb_peak_class_a_v", "{:.3f}"),
            ("2f0 ripple of the clamped current on the trap", "V", "h2_ripple_v", "{:.3f}"),
            ("peak VCB with the ripple", "V", "vcb_peak_v", "{:.3f}"),
            ("reverse VEB bound, ratio row's drive", "V", "veb_reverse_v", "{:.3f}"),
            ("f_alpha = gm / C_pi at IQ (card)", "GHz", "f_alpha_ghz", "{:.0f}")]
    out.append(f"  {'figure':<46}{'unit':<6}" + "".join(f"{v:>9g} V" for v in vdds))
    for name, unit, key, fmt in rows:
        out.append(f"  {name:<46}{unit:<6}" + "".join(f"{fmt.format(fig['by_vdd'][v][key]):>11}" for v in vdds))
    z = "  ".join(f"{fig['by_vdd'][v]['z_in_ohm'][0]:.2f}{fig['by_vdd'][v]['z_in_ohm'][1]:+.2f}j" for v in vdds)
    out.append(f"  {'Z_in at RFIN, small signal':<46}{'ohm':<6}  {z}")
    for vdd in vdds:
        f = fig["by_vdd"][vdd]
        larger = "the load line's" if f["need_over"] > 1 else "the ratio row's need"
        out.append(f"  {vdd:g} V: {larger} I_dc is the larger; least ratio at {f['ratio_min_temp_c']:g} degC, most current per"
                   f" emitter at {f['ic_per_emitter_temp_c']:g} degC, peak VCB at {f['vcb_peak_temp_c']:g} degC")
    z2, z1 = fig["trap_z_2f0_ohm"], fig["trap_z_f0_ohm"]
    out.append(f"  2f0 trap (tl_2f, c2f): series resonance {fig['trap_resonance_ghz']:.1f} GHz, Z {z2[0]:.2f} {z2[1]:+.2f}j ohm"
               f" at 2f0, {z1[0]:.2f} {z1[1]:+.1f}j ohm at f0 (part of what the network presents as [load])")
    out.append(f"  limits: peak VCB {lim['vcb']:g} V, reverse VEB {lim['veb']:g} V, {lim['ic_emitter']:g} mA per emitter,"
               f" G_P {lim['gain']:g} dB (the row's figure is at 50 ohm through the network, which only adds loss),"
               f" ratio {lim['ratio']:g}")
    return out


def main(argv: list[str] | None = None) -> int:
    """Print the figures; exit 1 on a figure past its limit or an input that cannot be read."""
    from ..prims.params import ParamError
    from ..tech.kit import KitError
    try:
        fig = figures()
    except (HandError, ParamError, KitError, OSError, ValueError, RuntimeError) as err:
        print(f"error: pa_output hand analysis: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(fig)))
    errs = errors(fig)
    for e in errs:
        print(f"error: pa_output hand analysis: {e}", file=sys.stderr)
    return 1 if errs else 0


if __name__ == "__main__":
    raise SystemExit(main())
