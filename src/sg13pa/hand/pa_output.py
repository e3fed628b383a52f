# -----------------------------------------------------------------------------
# pa_output.py  hand load line, clamped point and gain of pa_output
# -----------------------------------------------------------------------------
"""Hand analysis of the common-base output stage at f0: load line, clamped point, emitter count,
breakdown and small-signal gain.

Every size comes from design/pa_output.toml and every limit from signoff/pa_output.limits.toml,
read at each call, so the figures follow [load] and the network tables when they change. The
device comes from the kit's cards (sg13pa.hand.vbic, pa_output_device, cmim, tm_stub, rppd).

Clamped point. The supply-current ratio row asks for a mean I(VCC) + I(VCCO) at P1dB of `ratio`
times the quiescent total. With the bias core's I(VCC) unchanged under drive, the collectors must
carry I_dc = ratio (IQ + I_core) - I_core. By the clamping argument the mean
collector current rises to about the peak of the input current, so the input peak at P1dB is
I_dc too, and the collector current swings from about 0 to 2 I_dc: class A with a fundamental of
I_dc. The class-A power there is 1/2 I_dc (VCCO - V_knee) with R_opt = (VCCO - V_knee) / I_dc.

Knee. The unit's knee (pa_output_device) is taken at the peak collector current per unit, 2 I_dc
over the output units, and at the junction temperature of the clamped point.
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

def clamped_current_a(iq_a: float, core_a: float, ratio: float) -> float:
    """Mean collector current at P1dB that the supply-current ratio needs: ratio (IQ + I_core) - I_core."""
    if not (iq_a > 0 and core_a >= 0 and ratio >= 1):
        raise ValueError(f"IQ {iq_a!r} A, core {core_a!r} A, ratio {ratio!r}: IQ > 0, core >= 0, ratio >= 1")
    return ratio * (iq_a + core_a) - core_a


def class_a_w(i_dc_a: float, swing_v: float) -> float:
    """1/2 I_dc (VCCO - V_knee): the fundamental equals the mean (DR-9)."""
    if not (i_dc_a > 0 and swing_v > 0):
        raise ValueError(f"I_dc {i_dc_a!r} A, swing {swing_v!r} V: both must be above 0")
    return 0.5 * i_dc_a * swing_v


def dbm(p_w: float) -> float:
    if not p_w > 0:
        raise ValueError(f"power {p_w!r} W: must be above 0")
    return 10 * math.log10(p_w / 1e-3)


def peak_vcb_v(vcco: float, swing_v: float, vb_v: float) -> float:
    """VCCO + swing - VB: the collector's crest over the base."""
    return vcco + swing_v - vb_v


def series_form(g_s: float, b_s: float) -> complex:
    """Z = 1 / (G + jB)."""
    y = complex(g_s, b_s)
    if y == 0:
        raise ValueError("admittance 0 has no series form")
    return 1 / y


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
    i_dc_a: float              # mean collector current at P1dB
    tj_c: float                # output units at the clamped point
    v_knee_v: float
    swing_v: float
    vb_v: float
    vcb_peak_v: float          # at the largest swing
    p_class_a_w: float         # at R_opt
    r_opt_ohm: float           # parallel form
    c_out_f: float
    z_opt: complex             # series form with C_out resonated
    p_load_w: float            # class-A current into [load]
    swing_load_v: float        # collector amplitude at [load]
    vcb_peak_load_v: float
    vbe_cut_v: float
    veb_reverse_v: float       # upper bound: the input peak with no TL_E current


def dissipation_w(vdd: float, i_dc_a: float, p_out_w: float, n_out: int) -> float:
    """Mean dissipation per output unit: supply power less the output power."""
    return (vdd * i_dc_a - p_out_w) / n_out


def load_line(st: Stage, vdd: float, temp_c: float, lim: dict | None = None, iq_a: float | None = None) -> LoadLine:
    """The clamped point, knee, swing, powers and breakdown figures at one supply and ambient."""
    lim = lim or limits()
    unit = dev.read_unit(st.nx, HBT, temp_c)
    q = quiescent(st, vdd, temp_c, unit)
    i_dc = clamped_current_a(st.iq_a if iq_a is None else iq_a, st.core_a, lim["ratio"])
    c_out = output_capacitance_f(st, vdd, q.vb_v, temp_c, unit)
    w = 2 * math.pi * st.f0_hz
    y_total = 1 / st.z_load + 1j * w * c_out
    r_load_p = 1 / y_total.real
    z_p = abs(1 / y_total)
    # junction temperature from the power into [load]; the knee at the clamped peak per unit
    tj = temp_c
    for _ in range(30):                 # knee, power and dissipation agree (count bound)
        k = dev.knee(unit, 2 * i_dc / st.n_out, temp_c, tj_c=tj)
        swing = vdd - k.vce_v
        p_load = min(0.5 * i_dc ** 2 * r_load_p, 0.5 * swing ** 2 / r_load_p)
        tj_new = temp_c + unit.x["rth"] * dissipation_w(vdd, i_dc, p_load, st.n_out)
        if abs(tj_new - tj) < 1e-3:
            break
        tj = tj_new
    else:
        raise RuntimeError("junction temperature of the clamped point did not settle in 30 steps")
    r_opt = swing / i_dc
    swing_load = min(i_dc * z_p, swing)
    z_off = z_off_ohm(st, temp_c, unit)
    vbe_cut = cutoff_vbe_v(st, unit, tj, z_off, vdd - q.vb_v)
    return LoadLine(vdd, temp_c, i_dc, tj, k.vce_v, swing, q.vb_v, peak_vcb_v(vdd, swing, q.vb_v),
                    class_a_w(i_dc, swing), r_opt, c_out, series_form(1 / r_opt, -w * c_out),
                    p_load, swing_load, peak_vcb_v(vdd, swing_load, q.vb_v),
                    vbe_cut, reverse_veb_v(i_dc, 0.0, z_off, vbe_cut))


def thermal_start_k(st: Stage, vdd: float, temp_c: float, lim: dict | None = None) -> tuple[float, float]:
    """Thermal node rise (K) of an output and of a reference unit at the clamped point, rth times the
    mean dissipation: the start of a transient at that drive (pa_output design rules, thermal balance)."""
    ll = load_line(st, vdd, temp_c, lim)
    unit = dev.read_unit(st.nx, HBT, temp_c)
    i_ref_unit = st.i_ref_a / st.n_ref
    pt = vbic.at_collector_current(unit.card, i_ref_unit, temp_c, vcb_v=vdd - st.sense_drop_v - ll.vb_v)
    p_ref = i_ref_unit * (vdd - st.sense_drop_v) + pt.ib_a * ll.vb_v
    return ll.tj_c - temp_c, unit.x["rth"] * p_ref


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


# ---- small-signal gain at f0 ----

NODES = ("rfin", "e", "ei", "bi", "bx", "b", "ci", "cx", "c")


def two_port(st: Stage, vdd: float, temp_c: float, damped: bool = True, z_load: complex | None = None,
             iq_a: float | None = None) -> dict[str, complex | float]:
    """Operating power gain P_load / P_in at f0 of the output units in common base: the unit's
    hybrid-pi (transport derivatives of the card, C_pi = C_je + tf gm, C_mu, the extrinsic cjep,
    overlaps, collector-substrate), re, rbx + rbi, rcx + rci scaled by the unit count; C_in and TL_E
    by their models; the base to ground through C_b (with its damping resistor when damped) in
    parallel with the bias core's R_d; the load at the collectors. Solved by nodal analysis with
    1 A into RFIN, so the source impedance does not enter."""
    unit = dev.read_unit(st.nx, HBT, temp_c)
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

    cin = cmim.array(st.cin.w_um, st.cin.l_um, st.cin.units, CAP, temp_c, st.f0_hz / 1e9)
    admit("rfin", "e", 1 / complex(cin.esr_ohm, -cin.x_ohm))
    admit("e", None, 1 / tm_stub.model(st.tl_e.w_um, st.tl_e.s_um, st.tl_e.d_um).z_ohm(st.f0_hz))
    cb = cmim.array(st.cb.w_um, st.cb.l_um, st.cb.units, CAP, temp_c, st.f0_hz / 1e9)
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
        temps = [load_line(st, vdd, t, lim) for t in TEMPS_C]
        typ = next(x for x in temps if x.temp_c == TYP_TEMP_C)
        vcb, veb = worst(temps, "vcb_peak_v"), worst(temps, "veb_reverse_v")
        hot_iq = hot_iq_a(st, vdd)
        hot = load_line(st, vdd, HOT_TEMP_C, lim, iq_a=hot_iq)
        gain = two_port(st, vdd, TYP_TEMP_C)
        out["by_vdd"][vdd] = {
            "i_dc_ma": typ.i_dc_a * 1e3, "v_knee_v": typ.v_knee_v, "swing_v": typ.swing_v, "vb_v": typ.vb_v,
            "tj_c": typ.tj_c, "p_class_a_dbm": dbm(typ.p_class_a_w), "r_opt_ohm": typ.r_opt_ohm,
            "c_out_ff": typ.c_out_f * 1e15, "z_opt_ohm": (typ.z_opt.real, typ.z_opt.imag),
            "p_load_dbm": dbm(typ.p_load_w), "swing_load_v": typ.swing_load_v,
            "vcb_peak_class_a_v": vcb.vcb_peak_v, "h2_ripple_v": h2_ripple_v(vcb.i_dc_a, z2),
            "vcb_peak_v": vcb.vcb_peak_v + h2_ripple_v(vcb.i_dc_a, z2), "vcb_peak_temp_c": vcb.temp_c,
            "veb_reverse_v": veb.veb_reverse_v, "veb_reverse_temp_c": veb.temp_c,
            "hot_iq_ma": hot_iq * 1e3, "hot_i_dc_ma": hot.i_dc_a * 1e3, "hot_tj_c": hot.tj_c,
            "ic_per_emitter_ma": per_emitter_a(hot.i_dc_a, st.emitters) * 1e3,
            "emitters_needed": smallest_emitters(hot.i_dc_a, lim["ic_emitter"] * 1e-3),
            "gp_db": gain["gp_db"], "gp_undamped_db": two_port(st, vdd, TYP_TEMP_C, damped=False)["gp_db"],
            "f_alpha_ghz": gain["f_alpha_ghz"]}
    return out


def errors(fig: dict) -> list[str]:
    """Every figure past its limit, by supply."""
    lim, out = fig["limits"], []
    for vdd, f in fig["by_vdd"].items():
        checks = (("peak VCB", f["vcb_peak_v"], lim["vcb"], "V", 1), ("reverse VEB", f["veb_reverse_v"], lim["veb"], "V", 1),
                  ("I_C per emitter", f["ic_per_emitter_ma"], lim["ic_emitter"], "mA", 1),
                  ("G_P at [load]", f["gp_db"], lim["gain"], "dB", -1))
        for name, value, bound, unit, sense in checks:
            if sense * (value - bound) > 0:
                out.append(f"{vdd:g} V: {name} {value:.3f} {unit} is past its limit {bound:g} {unit}")
    return out


def lines(fig: dict) -> list[str]:
    lim = fig["limits"]
    r, x = fig["load_ohm"]
    out = [f"pa_output hand analysis (design/{BLOCK}.toml, kit cards at {HBT} and cap {CAP}; [load] {r:g} {x:+g}j ohm"
           f" at {fig['f0_ghz']:g} GHz)",
           f"  IQ {fig['iq_ma']:g} mA, bias core {fig['core_ma']:.2f} mA, {fig['emitters']} output emitters;"
           f" the ratio row (>= {lim['ratio']:g} at P1dB) sets I_dc below"]
    vdds = list(fig["by_vdd"])
    rows = [("I_dc(P1dB), mean collector current", "mA", "i_dc_ma", "{:.1f}"),
            ("knee VCE at 2 I_dc per unit, 27 degC ambient", "V", "v_knee_v", "{:.3f}"),
            ("largest swing VCCO - V_knee", "V", "swing_v", "{:.3f}"),
            ("VB, quiescent", "V", "vb_v", "{:.3f}"),
            ("class-A P = 1/2 I_dc (VCCO - V_knee)", "dBm", "p_class_a_dbm", "{:.2f}"),
            ("R_opt, parallel", "ohm", "r_opt_ohm", "{:.1f}"),
            ("C_out of the output units", "fF", "c_out_ff", "{:.1f}"),
            ("class-A P into [load]", "dBm", "p_load_dbm", "{:.2f}"),
            ("peak VCB at the largest swing (worst temp)", "V", "vcb_peak_class_a_v", "{:.3f}"),
            ("2f0 ripple of the clamped current on the trap", "V", "h2_ripple_v", "{:.3f}"),
            ("peak VCB with the ripple", "V", "vcb_peak_v", "{:.3f}"),
            ("reverse VEB bound (worst temp)", "V", "veb_reverse_v", "{:.3f}"),
            ("IQ at 125 degC (bias core hand model)", "mA", "hot_iq_ma", "{:.2f}"),
            ("I_dc(P1dB) at 125 degC", "mA", "hot_i_dc_ma", "{:.1f}"),
            ("Tj at P1dB, 125 degC", "degC", "hot_tj_c", "{:.1f}"),
            ("I_C per emitter at P1dB, 125 degC", "mA", "ic_per_emitter_ma", "{:.3f}"),
            ("fewest emitters for that current", "", "emitters_needed", "{:d}"),
            ("f_alpha = gm / C_pi at IQ (card)", "GHz", "f_alpha_ghz", "{:.0f}"),
            ("G_P at [load], C_b damped (27 degC)", "dB", "gp_db", "{:.2f}"),
            ("G_P at [load], C_b undamped", "dB", "gp_undamped_db", "{:.2f}")]
    out.append(f"  {'figure':<46}{'unit':<6}" + "".join(f"{v:>9g} V" for v in vdds))
    for name, unit, key, fmt in rows:
        out.append(f"  {name:<46}{unit:<6}" + "".join(f"{fmt.format(fig['by_vdd'][v][key]):>11}" for v in vdds))
    z = "  ".join(f"{fig['by_vdd'][v]['z_opt_ohm'][0]:.1f}{fig['by_vdd'][v]['z_opt_ohm'][1]:+.1f}j" for v in vdds)
    out.append(f"  {'R_opt with C_out resonated, series form':<46}{'ohm':<6}  {z}")
    z2, z1 = fig["trap_z_2f0_ohm"], fig["trap_z_f0_ohm"]
    out.append(f"  2f0 trap (tl_2f, c2f): series resonance {fig['trap_resonance_ghz']:.1f} GHz, Z {z2[0]:.2f} {z2[1]:+.2f}j ohm"
               f" at 2f0, {z1[0]:.2f} {z1[1]:+.1f}j ohm at f0 (part of what the network presents as [load])")
    out.append(f"  limits: peak VCB {lim['vcb']:g} V, reverse VEB {lim['veb']:g} V, {lim['ic_emitter']:g} mA per emitter,"
               f" G_P {lim['gain']:g} dB (the row's figure is at 50 ohm through the network, which only adds loss)")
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
