# -----------------------------------------------------------------------------
# pa_output_network.py  output network synthesis and collector impedance
# -----------------------------------------------------------------------------
"""pa_output's output network: its sizes from the load, and the impedance it gives the collectors.

The network (design/pa_output.toml) at the collectors, net C, the devices excluded:

    C --[tl_out]-- VCCO --[cdec]-- GND        feed stub, VCCO an RF ground through its decoupling
    C --[tl_2f]--- T ----[c2f]---- GND        2f0 series trap
    C --[cout]---- RFOUT                      series C_s; at RFOUT the shunt stub [tl_sh] to GND
                                              and the 50 ohm load

A stub is the inductor2 twin (sg13pa.hand.tm_stub) with half its trace capacitance at each port,
as the own extraction writes it. An array is its cap_cmim units in parallel as the kit models
them (sg13pa.hand.cmim: C at the cap corner, R1 per unit, no inductance). The drawn plates' ESL
(sg13pa.hand.cmim_esl) is under 1 % of what each array is in series with (c2f: the trap stub's L;
cout: its own reactance at f0; cdec: the feed stub's L), so it is left out here and main() prints
it. At 2f0 the stub model reads the trap stub's R about 9 % under the filament solve
(sg13pa.hand.tm_stub_check), which is its range of validity, not a term added here.

Z(f0) must lie within TUNE_RADIUS |Z_load| of [load] r_ohm + j x_ohm (series form). The radius is
a stated tolerance, not a load-pull contour: the load-pull study's grid steps 5 ohm. |Z(2f0)| must stay
under V2_OVER_V1 |Z_load| / I2_OVER_I1 at every cap corner: for half-sine collector current pulses
(I2 / I1 = 4 / 3 pi) that holds the 2f0 collector swing to a tenth of the fundamental's, and VCB's
peak with it (design review DR-3). For 20 + j10 ohm the bound is 5.27 ohm.

The proposal keeps [tl_out] as built and reuses C_b's array for cdec while its reactance is under
CDEC_X_FRACTION of the feed stub's. The trap stub is the largest (d on the generator's step, at
[tl_2f]'s w and s) whose worst-corner |Z(2f0)| stays within TRAP_MARGIN of the bound, with c2f
resonating it at 2f0 against half its trace and the output section solved: a larger trap L leaves
less f0 susceptance to tune out, so less loss, and the margin is kept for pa_output's wiring. The
output section follows from the admittance still needed at C: tl_sh's d from its real part (which
rises with d), C_s from the imaginary part. A cmim target is met by the fewest square units of at
most UNIT_MAX_UM a side. A load that no legal size reaches raises NetworkError.
"""
from __future__ import annotations

import cmath
import dataclasses
import functools
import math
import sys

from .. import design
from ..prims import cmim_array as ca
from ..prims import tm_stub as prim
from ..prims.params import ParamError
from . import cmim, tm_stub

R_LOAD_OHM = 50.0
HARMONICS = (1, 2, 3)
CAP_CORNERS = ("typ", "bcs", "wcs")
I2_OVER_I1 = 4 / (3 * math.pi)      # half-sine current pulses
V2_OVER_V1 = 0.1
TRAP_MARGIN = 0.5
TUNE_RADIUS = 0.1                   # of |Z_load|
UNIT_MAX_UM = 18.0                  # C_b's unit, the largest drawn and signed off
CDEC_X_FRACTION = 0.05
SCALE_SPAN = 2.0                    # tolerance search from 1 / SCALE_SPAN to SCALE_SPAN
COARSE_STEP_UM = 1.0                # trap scan, then bisection on the generator's step
SUPPORTED_H2 = ("short",)

CAPS = {"cdec": ("VCCO", "GND"), "c2f": ("T", "GND"), "cout": ("RFOUT", "C")}     # top plate, bottom plate
ELEMENTS = ("tl_out", "cdec", "tl_2f", "c2f", "cout", "tl_sh")
PLATES = CAPS | {"cb": ("VB", "GND")}


class NetworkError(ValueError):
    """A missing or garbled table, or a load that the network cannot reach."""


class OutOfReach(NetworkError):
    """A load that no legal size of the network reaches."""


# ---- elements ----

@dataclasses.dataclass(frozen=True)
class Stub:
    table: str
    p: prim.StubParams
    model: tm_stub.StubModel
    trace_f: float

    def z(self, f_hz: float, scale: float = 1.0) -> complex:
        return scale * self.model.z_ohm(f_hz)

    def half_trace_y(self, f_hz: float) -> complex:
        return 1j * 2 * math.pi * f_hz * self.trace_f / 2


@dataclasses.dataclass(frozen=True)
class Cap:
    table: str
    p: ca.CmimArrayParams

    def c_f(self, corner: str = "typ", scale: float = 1.0) -> float:
        return scale * self.p.units * cmim.unit_c_f(self.p.w_um, self.p.l_um, corner)

    def z(self, f_hz: float, corner: str = "typ", scale: float = 1.0, esl_h: float = 0.0) -> complex:
        jw = 1j * 2 * math.pi * f_hz
        return cmim.card().r1_ohm / self.p.units + 1 / (jw * self.c_f(corner, scale)) + jw * esl_h


@functools.lru_cache(maxsize=1)
def _kit() -> tuple[tm_stub.TopMetal2, tm_stub.CapCoeffs]:
    return tm_stub.kit_topmetal2(), tm_stub.kit_cap_coeffs()


def stub(table: str, w_um: float, s_um: float, d_um: float, on_step: bool = True) -> Stub:
    """A stub of legal size; on_step=False lets a search take d between the generator's steps."""
    name = f"{prim.PRIM}_{table}"
    p = prim.stub_params(name, w_um, s_um, d_um) if on_step else prim.StubParams(name, w_um, s_um, d_um)
    metal, coeffs = _kit()
    return Stub(table, p, tm_stub.model(p.w_um, p.s_um, p.d_um, kit=metal),
                tm_stub.trace_cap_ff(p.w_um, p.s_um, p.d_um, coeffs) * 1e-15)


@dataclasses.dataclass(frozen=True)
class Network:
    f0_hz: float
    z_load: complex
    tl_out: Stub
    cdec: Cap
    tl_2f: Stub
    c2f: Cap
    cout: Cap
    tl_sh: Stub

    def element(self, name: str):
        if name not in ELEMENTS:
            raise NetworkError(f"no element {name!r}; the network's are {', '.join(ELEMENTS)}")
        return getattr(self, name)


def par(*z: complex) -> complex:
    return 1 / sum(1 / x for x in z)


# ---- the design's tables ----

def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _table(dsg: dict, name: str) -> dict:
    t = dsg.get(name) if isinstance(dsg, dict) else None
    if not isinstance(t, dict):
        raise NetworkError(f"design/pa_output.toml: no table [{name}]")
    return t


def _value(dsg: dict, table: str, key: str) -> float:
    v = _table(dsg, table).get(key)
    if not _number(v):
        raise NetworkError(f"design/pa_output.toml: [{table}] {key} = {v!r}, not a number")
    return float(v)


def target(dsg: dict) -> tuple[float, complex]:
    """(f0 in Hz, Z_load) from [stage] and [load]; f0 and R above 0, the 2f0 termination one this code sizes."""
    f0 = _value(dsg, "stage", "f0_ghz")
    r, x = _value(dsg, "load", "r_ohm"), _value(dsg, "load", "x_ohm")
    if f0 <= 0:
        raise NetworkError(f"[stage] f0_ghz = {f0}: above 0")
    if r <= 0:
        raise NetworkError(f"[load] r_ohm = {r}: above 0 (a load that takes power)")
    h2 = _table(dsg, "load").get("h2")
    if h2 not in SUPPORTED_H2:
        raise NetworkError(f"[load] h2 = {h2!r}: this network sizes {', '.join(SUPPORTED_H2)}")
    return f0 * 1e9, complex(r, x)


def z2_max_ohm(z_load: complex) -> float:
    return V2_OVER_V1 * abs(z_load) / I2_OVER_I1


def _stub_from_design(dsg: dict, table: str) -> Stub:
    _table(dsg, table)
    try:
        p = prim.from_design(dsg, table)
    except ParamError as err:
        raise NetworkError(f"[{table}]: {err}") from None
    return stub(table, p.w_um, p.s_um, p.d_um)


def _cap_from_design(dsg: dict, table: str) -> Cap:
    top, bottom = PLATES[table]
    try:
        return Cap(table, ca.from_design(dsg, table, f"{ca.PRIM}_{table}", top, bottom))
    except ParamError as err:
        raise NetworkError(f"[{table}]: {err}") from None


def from_design(dsg: dict) -> Network:
    """The network as the design's tables size it, each size validated as its generator does."""
    f0, zl = target(dsg)
    return Network(f0, zl, _stub_from_design(dsg, "tl_out"), _cap_from_design(dsg, "cdec"),
                   _stub_from_design(dsg, "tl_2f"), _cap_from_design(dsg, "c2f"), _cap_from_design(dsg, "cout"),
                   _stub_from_design(dsg, "tl_sh"))


# ---- evaluation ----

def through_stub(s: Stub, z_end: complex, f_hz: float, scale: float = 1.0) -> complex:
    """A stub from C to a far end of impedance z_end to GND, with the far half of its trace there."""
    return s.z(f_hz, scale) + par(z_end, 1 / s.half_trace_y(f_hz))


def branches(net: Network, f_hz: float, corner: str = "typ", scale: dict | None = None,
             esl_h: dict | None = None) -> dict[str, complex]:
    """Impedance of each branch from C to GND, the RFOUT node's, and the admittance of the trace halves at C."""
    if corner not in CAP_CORNERS:
        raise NetworkError(f"cap corner {corner!r}: one of {', '.join(CAP_CORNERS)}")
    k = {name: 1.0 for name in ELEMENTS} | (scale or {})
    esl = esl_h or {}

    def cz(c: Cap) -> complex:
        return c.z(f_hz, corner, k[c.table], esl.get(c.table, 0.0))
    z_rf = par(R_LOAD_OHM, net.tl_sh.z(f_hz, k["tl_sh"]), 1 / net.tl_sh.half_trace_y(f_hz))
    return {"feed": through_stub(net.tl_out, cz(net.cdec), f_hz, k["tl_out"]),
            "trap": through_stub(net.tl_2f, cz(net.c2f), f_hz, k["tl_2f"]),
            "out": cz(net.cout) + z_rf,
            "rf": z_rf,
            "y_c": net.tl_out.half_trace_y(f_hz) + net.tl_2f.half_trace_y(f_hz)}


def z_collector(net: Network, f_hz: float, corner: str = "typ", scale: dict | None = None,
                esl_h: dict | None = None) -> complex:
    """Z at the collectors looking out, 50 ohm at RFOUT."""
    b = branches(net, f_hz, corner, scale, esl_h)
    return 1 / (1 / b["feed"] + 1 / b["trap"] + 1 / b["out"] + b["y_c"])


def efficiency(net: Network, corner: str = "typ") -> float:
    """Power into the 50 ohm load over power into the network at C, at f0."""
    b = branches(net, net.f0_hz, corner)
    z = z_collector(net, net.f0_hz, corner)
    v_rf = z / b["out"] * b["rf"]                      # 1 A into C
    return abs(v_rf) ** 2 / R_LOAD_OHM / z.real


def evaluate(net: Network) -> dict[tuple[str, int], complex]:
    """Z at the collectors, (cap corner, harmonic) -> ohm."""
    return {(c, h): z_collector(net, h * net.f0_hz, c) for c in CAP_CORNERS for h in HARMONICS}


def judge(z_f0: complex, z_2f0: dict, z_load: complex) -> list[tuple[bool, str]]:
    """Z(f0) at typ within the circle; |Z(2f0)| under the bound at every cap corner. A corner
    without a finite value fails."""
    radius, bound = TUNE_RADIUS * abs(z_load), z2_max_ohm(z_load)
    if not cmath.isfinite(z_f0):
        out = [(False, f"Z(f0) {z_f0!r}: no finite value")]
    else:
        err = abs(z_f0 - z_load)
        out = [(err <= radius, f"Z(f0) {fmt(z_f0)} lies {err:.3f} ohm from the load {fmt(z_load)} "
                               f"(circle {radius:.2f} ohm)")]
    for c in CAP_CORNERS:
        z = z_2f0.get(c)
        if not isinstance(z, complex) or not cmath.isfinite(z):
            out.append((False, f"|Z(2f0)| at cap_{c}: no finite value ({z!r})"))
            continue
        out.append((abs(z) <= bound, f"|Z(2f0)| at cap_{c} {abs(z):.3f} ohm (bound {bound:.2f} ohm)"))
    return out


def checks(net: Network) -> list[tuple[bool, str]]:
    z = evaluate(net)
    return judge(z[("typ", 1)], {c: z[(c, 2)] for c in CAP_CORNERS}, net.z_load)


def fmt(z: complex) -> str:
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm"


# ---- proposal ----

def unit_side_um(c_f: float) -> float:
    """Side of a square cap_cmim unit of C c_f at typ: CJ s^2 + 4 CJSW s = C."""
    card = cmim.card()
    a, b = card.cj("typ"), 4 * card.cjsw_f_per_um
    return (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)


def propose_cmim(table: str, c_f: float) -> Cap:
    """The fewest square units of at most UNIT_MAX_UM a side that meet c_f, side on the grid."""
    if not (_number(c_f) and c_f > 0):
        raise NetworkError(f"[{table}]: target C {c_f!r} F, above 0")
    for units in range(1, ca.MAX_UNITS + 1):
        side = round(unit_side_um(c_f / units) / ca.GRID_UM) * ca.GRID_UM
        if side <= UNIT_MAX_UM:
            break
    top, bottom = CAPS[table]
    try:
        return Cap(table, ca.params(f"{ca.PRIM}_{table}", round(side, 3), round(side, 3), top, bottom, units=units))
    except ParamError as err:
        raise NetworkError(f"[{table}]: no cmim_array meets {c_f * 1e12:.4g} pF: {err}") from None


def propose_cdec(dsg: dict, feed: Stub, f0_hz: float) -> Cap:
    """C_b's array ([cb]) while its reactance is under CDEC_X_FRACTION of the feed stub's; else more of its unit."""
    cb = _cap_from_design(dsg, "cb")
    x_feed = feed.z(f0_hz).imag
    top, bottom = CAPS["cdec"]
    for units in range(cb.p.units, ca.MAX_UNITS + 1):
        c = Cap("cdec", ca.params(f"{ca.PRIM}_cdec", cb.p.w_um, cb.p.l_um, top, bottom, units=units))
        if abs(c.z(f0_hz).imag) <= CDEC_X_FRACTION * x_feed:
            return c
    raise NetworkError(f"[cdec]: no count of [cb]'s unit holds VCCO within {CDEC_X_FRACTION:.0%} of the feed stub")


def trap_cap(table: str, trap: Stub, f_hz: float) -> Cap:
    """c2f that resonates the trap stub at f_hz with half its trace capacitance at T."""
    c_total = 1 / (2 * math.pi * f_hz * trap.z(f_hz).imag)
    return propose_cmim(table, c_total - trap.trace_f / 2)


def solve_output(f0_hz: float, z_load: complex, feed: Stub, cdec: Cap, trap: Stub, c2f: Cap,
                 w_um: float, s_um: float) -> tuple[Stub, Cap]:
    """tl_sh (d at w, s) and cout such that Z(f0) = z_load, with the feed and trap given."""
    y_rest = (1 / through_stub(feed, cdec.z(f0_hz), f0_hz) + 1 / through_stub(trap, c2f.z(f0_hz), f0_hz)
              + feed.half_trace_y(f0_hz) + trap.half_trace_y(f0_hz))
    y_out = 1 / z_load - y_rest
    if y_out.real <= 0:
        raise OutOfReach(f"load {fmt(z_load)} cannot be reached: the feed and trap alone take "
                           f"{y_rest.real * 1e3:.2f} mS at C, the load {(1 / z_load).real * 1e3:.2f} mS")
    z_out = 1 / y_out

    def re_out(d: float, esr: float) -> float:
        sh = stub("tl_sh", w_um, s_um, d, on_step=False)
        return par(R_LOAD_OHM, sh.z(f0_hz), 1 / sh.half_trace_y(f0_hz)).real + esr - z_out.real

    d_lo, d_hi = prim.limits()["d_min"], prim.d_max(w_um)
    esr = cmim.card().r1_ohm
    for _ in range(2):                                   # the unit count sets the ESR
        if not re_out(d_lo, esr) < 0 < re_out(d_hi, esr):
            raise OutOfReach(
                f"load {fmt(z_load)} cannot be reached: the output section needs Re Z {z_out.real:.2f} ohm toward "
                f"RFOUT, and tl_sh at w {w_um:g} s {s_um:g} um gives {re_out(d_lo, esr) + z_out.real:.2f} to "
                f"{re_out(d_hi, esr) + z_out.real:.2f} ohm over its legal d ({d_lo:g} to {d_hi:g} um)")
        lo, hi = d_lo, d_hi
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if re_out(mid, esr) < 0 else (lo, mid)
        d = min(max(round((lo + hi) / 2 / prim.STEP_UM) * prim.STEP_UM, d_lo), d_hi)
        sh = stub("tl_sh", w_um, s_um, round(d, 2))
        z_rf = par(R_LOAD_OHM, sh.z(f0_hz), 1 / sh.half_trace_y(f0_hz))
        x_cs = z_rf.imag - z_out.imag
        if x_cs <= 0:
            raise OutOfReach(f"load {fmt(z_load)} cannot be reached: the output section needs a series "
                               f"reactance of {-x_cs:+.2f} ohm, inductive, and C_s is a capacitor")
        cout = propose_cmim("cout", 1 / (2 * math.pi * f0_hz * x_cs))
        if math.isclose(esr, cmim.card().r1_ohm / cout.p.units):
            break
        esr = cmim.card().r1_ohm / cout.p.units
    return sh, cout


@dataclasses.dataclass(frozen=True)
class Proposal:
    net: Network
    worst_z2_ohm: float

    def tables(self) -> dict[str, dict]:
        out = {}
        for name in ("tl_sh", "tl_2f"):
            p = self.net.element(name).p
            out[name] = {"w_um": p.w_um, "s_um": p.s_um, "d_um": p.d_um}
        for name in ("cout", "c2f", "cdec"):
            p = self.net.element(name).p
            out[name] = {"w_um": p.w_um, "l_um": p.l_um, "units": p.units}
        return out


def worst_z2(net: Network) -> float:
    return max(abs(z_collector(net, 2 * net.f0_hz, c)) for c in CAP_CORNERS)


def _candidate(dsg: dict, f0: float, zl: complex, feed: Stub, cdec: Cap, d_2f: float) -> Network:
    w2, s2 = _value(dsg, "tl_2f", "w_um"), _value(dsg, "tl_2f", "s_um")
    wsh, ssh = _value(dsg, "tl_sh", "w_um"), _value(dsg, "tl_sh", "s_um")
    try:
        trap = stub("tl_2f", w2, s2, round(d_2f, 2))
    except ParamError as err:
        raise NetworkError(f"[tl_2f]: {err}") from None
    c2f = trap_cap("c2f", trap, 2 * f0)
    try:
        sh, cout = solve_output(f0, zl, feed, cdec, trap, c2f, wsh, ssh)
    except ParamError as err:
        raise NetworkError(f"[tl_sh]: {err}") from None
    return Network(f0, zl, feed, cdec, trap, c2f, cout, sh)


def propose(dsg: dict) -> Proposal:
    """Sizes of tl_sh, cout, tl_2f, c2f and cdec for [load] at [stage] f0, [tl_out] as built."""
    f0, zl = target(dsg)
    feed = _stub_from_design(dsg, "tl_out")
    cdec = propose_cdec(dsg, feed, f0)
    bound = TRAP_MARGIN * z2_max_ohm(zl)
    w2 = _value(dsg, "tl_2f", "w_um")
    d_min, d_max = prim.limits()["d_min"], prim.d_max(w2)

    reasons = {}

    def worst(d: float) -> float | None:
        try:
            return worst_z2(_candidate(dsg, f0, zl, feed, cdec, d))
        except OutOfReach as err:
            reasons[d] = str(err)
            return None
    steps = int((d_max - d_min) // COARSE_STEP_UM)
    scan = [(d, worst(d)) for d in (round(d_min + k * COARSE_STEP_UM, 2) for k in range(steps + 1))]
    good = [d for d, z in scan if z is not None and z <= bound]
    if not good:
        reached = [z for _, z in scan if z is not None]
        if reached:
            raise OutOfReach(f"load {fmt(zl)} cannot be reached with a 2f0 trap: the least worst-corner "
                               f"|Z(2f0)| over tl_2f's d is {min(reached):.2f} ohm, over {bound:.2f} ohm")
        last = max(reasons)
        raise OutOfReach(f"{reasons[last]} (at tl_2f's d {last:g} um, the least f0 load of the trap sizes "
                           f"{d_min:g} to {d_max:g} um)")
    lo = max(good)
    hi = next((d for d, _ in scan if d > lo), None)
    if hi is not None:
        n_lo, n_hi = round(lo / prim.STEP_UM), round(hi / prim.STEP_UM)
        while n_hi - n_lo > 1:
            mid = (n_lo + n_hi) // 2
            z = worst(mid * prim.STEP_UM)
            n_lo, n_hi = (mid, n_hi) if z is not None and z <= bound else (n_lo, mid)
        lo = n_lo * prim.STEP_UM
    net = _candidate(dsg, f0, zl, feed, cdec, lo)
    return Proposal(net, worst_z2(net))


# ---- tolerance of each element ----

def holds(net: Network, scale: dict, corner: str = "typ") -> bool:
    """Z(f0) within the circle and |Z(2f0)| under the bound at one cap corner, these elements scaled."""
    z1 = z_collector(net, net.f0_hz, corner, scale)
    z2 = z_collector(net, 2 * net.f0_hz, corner, scale)
    return abs(z1 - net.z_load) <= TUNE_RADIUS * abs(net.z_load) and abs(z2) <= z2_max_ohm(net.z_load)


def tolerance(net: Network, name: str, corner: str = "typ") -> tuple[float | None, float | None]:
    """(least, greatest) scale of one element (a stub's impedance, an array's C at that corner) that
    still holds, the rest at the same cap corner; None where it holds out to 1 / SCALE_SPAN or SCALE_SPAN."""
    net.element(name)
    if not holds(net, {}, corner):
        raise NetworkError(f"the design misses its circle or its 2f0 bound at cap_{corner}: no tolerance")
    out = []
    for edge in (1 / SCALE_SPAN, SCALE_SPAN):
        if holds(net, {name: edge}, corner):
            out.append(None)
            continue
        inside, outside = 1.0, edge
        for _ in range(50):
            mid = math.sqrt(inside * outside)
            inside, outside = (mid, outside) if holds(net, {name: mid}, corner) else (inside, mid)
        out.append(inside)
    return out[0], out[1]


def apparent_l_ph(s: Stub, f_hz: float, scale: float = 1.0) -> float:
    """L as the stub bench reads it: LA driven, LB on ground, half the trace at LA (the test cell's lead left out)."""
    z = par(s.z(f_hz, scale), 1 / s.half_trace_y(f_hz))
    return z.imag / (2 * math.pi * f_hz) * 1e12


@dataclasses.dataclass(frozen=True)
class Window:
    """One element's tolerated span at each cap corner, in its row's unit (stubs: pH as the stub
    bench reads them; arrays: pF), None where the search ran out.

    A row holds one window for every corner. A stub reads the same at every corner, so its window
    is the span tolerated at all of them; an array's C moves with the corner, so its window runs
    from the least value tolerated at any corner to the greatest."""
    name: str
    unit: str
    value: dict                 # corner -> the design's value
    low: dict                   # corner -> least tolerated value, or None
    high: dict                  # corner -> greatest tolerated value, or None

    @property
    def row(self) -> tuple[float | None, float | None]:
        lows, highs = list(self.low.values()), list(self.high.values())
        if self.unit == "pH":
            return (max((v for v in lows if v is not None), default=None),
                    min((v for v in highs if v is not None), default=None))
        return (None if None in lows else min(lows), None if None in highs else max(highs))

    def row_rounded(self) -> tuple[float | None, float | None]:
        """The row's limits rounded inward: 0.1 pH, or 0.1 fF written in pF."""
        step = 0.1 if self.unit == "pH" else 1e-4
        lo, hi = self.row
        return (None if lo is None else math.ceil(lo / step - 1e-9) * step,
                None if hi is None else math.floor(hi / step + 1e-9) * step)


def window(net: Network, name: str) -> Window:
    el = net.element(name)
    value, low, high = {}, {}, {}
    for c in CAP_CORNERS:
        if isinstance(el, Stub):
            unit, val = "pH", (lambda k: apparent_l_ph(el, net.f0_hz, k))
        else:
            unit, val = "pF", (lambda k, c=c: el.c_f(c, k) * 1e12)
        lo, hi = tolerance(net, name, c)
        value[c], low[c], high[c] = val(1.0), None if lo is None else val(lo), None if hi is None else val(hi)
    return Window(name, unit, value, low, high)


# ---- printout ----

def _esl_ph(c: Cap) -> float | None:
    from . import cmim_esl
    try:
        _, rec, _ = ca.cmim_array(c.p)
    except Exception as err:                            # no layout here: the figure is left out, and said
        print(f"  [{c.table}] ESL not computed: {err}")
        return None
    return cmim_esl.esl_ph(rec, "TopMetal1")


def _bound(v: float | None) -> str:
    return "out of search" if v is None else f"{v:.5g}"


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args:
        print("usage: python -m sg13pa.hand.pa_output_network", file=sys.stderr)
        return 2
    try:
        dsg = design.load("pa_output")
        prop = propose(dsg)
        net = from_design(dsg)
    except (NetworkError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    f0 = net.f0_hz
    print(f"pa_output network: load {fmt(net.z_load)} at {f0 / 1e9:g} GHz, |Z(2f0)| bound "
          f"{z2_max_ohm(net.z_load):.2f} ohm, Z(f0) circle {TUNE_RADIUS * abs(net.z_load):.2f} ohm")

    print("proposal ([tl_out] as built):")
    for name, t in prop.tables().items():
        el = prop.net.element(name)
        sizes = ", ".join(f"{k} = {v:g}" for k, v in t.items())
        if isinstance(el, Stub):
            fig = (f"L {el.model.l_ph(f0):.2f} pH and R {el.model.r_ohm(f0):.3f} ohm at f0, trace "
                   f"{el.trace_f * 1e15:.2f} fF, {apparent_l_ph(el, f0):.2f} pH with half the trace at LA")
        else:
            fig = f"C {el.c_f() * 1e12:.4f} pF at typ"
        print(f"  [{name}] {sizes}: {fig}")
    print(f"  worst-corner |Z(2f0)| {prop.worst_z2_ohm:.3f} ohm (trap sized within "
          f"{TRAP_MARGIN * z2_max_ohm(net.z_load):.2f} ohm)")

    same = prop.tables() == {k: {kk: dsg[k].get(kk) for kk in v} for k, v in prop.tables().items()}
    print(f"design tables {'hold' if same else 'DIFFER FROM'} the proposal")

    z = evaluate(net)
    print("Z at the collectors, design sizes:")
    for c in CAP_CORNERS:
        row = ", ".join(f"{h}f0 {fmt(z[(c, h)])} (|Z| {abs(z[(c, h)]):.2f}, "
                        f"{math.degrees(cmath.phase(z[(c, h)])):+.1f} deg)" for h in HARMONICS)
        print(f"  cap_{c}: {row}")
    print(f"  efficiency at f0 (power into 50 ohm over power into C, typ): {efficiency(net):.3f}")

    esl = {name: _esl_ph(net.element(name)) for name in CAPS}
    if all(v is not None for v in esl.values()):
        z2 = z_collector(net, 2 * f0, "typ", esl_h={k: v * 1e-12 for k, v in esl.items()})
        print("  drawn plates' ESL (TopMetal1 bound): " + ", ".join(f"[{k}] {v:.2f} pH" for k, v in esl.items())
              + f"; with it |Z(2f0)| {abs(z2):.3f} ohm at typ")

    print("tolerated span of each element alone, the rest at the same cap corner (Z(f0) in its circle, "
          "|Z(2f0)| under its bound); stubs in pH as the stub bench reads them:")
    for name in ELEMENTS:
        win = window(net, name)
        spans = "; ".join(f"cap_{c} {win.value[c]:.4g}: {_bound(win.low[c])} to {_bound(win.high[c])}"
                          for c in CAP_CORNERS)
        lo, hi = win.row_rounded()
        print(f"  [{name}] {win.unit}, {spans}; row window {_bound(lo)} to {_bound(hi)}")

    ok = same
    for passed, line in checks(net):
        ok &= passed
        print(f"{'PASS' if passed else 'FAIL'} {line}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
