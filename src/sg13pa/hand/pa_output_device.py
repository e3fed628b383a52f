# -----------------------------------------------------------------------------
# pa_output_device.py  npn13G2 knee and small signal from the card
# -----------------------------------------------------------------------------
"""The npn13G2 unit as the output stage sees it, from the kit's VBIC card read at run time.

sg13pa.hand.vbic evaluates the transport and base currents at internal junction voltages. This
module adds what the load line and the gain need from the same card: the terminal resistances
(re, rbx + rbi, rcx), the epi collector of VBIC (rci with conductivity modulation gamm and
velocity saturation vo, hrcf, as ngspice's VBIC computes it), the depletion capacitances and the
forward transit time. Temperature mapping as VBIC: resistances by rT^x (xre, xrb, xrc), vo by
rT^xvo, gamm by rT^xis exp(-ea (1 - rT) / Vt). The parasitic pnp and the substrate resistance are
left out. At the knee the pnp takes some of the emitter's current to the substrate (1.8 % of I_C
in the knee test's sweep at 3.6 mA, one run with a probe on the substrate), so the hand knee lies
a little beyond the simulated one.

Knee. With the emitter current held, the collector current falls once the internal base-collector
junction is forward biased far enough that reverse transport and the BC diode take a share of the
emitter's current. The knee is the VCE at which I_C has fallen KNEE_LOSS (10 %) below its value
at VCB = 0. The reason for 10 %: a current peak clipped by 10 % loses about 1 dB of it, the
compression that defines P1dB, so a swing down to the knee is one the stage can make before P1dB.
"""
from __future__ import annotations

import dataclasses
import math

from . import kit, vbic

KNEE_LOSS = 0.10               # I_C loss against VCB = 0 at the knee
VBCI_LOW_V = -1.5              # internal VBC search range: from here up to the first of
VBCI_HIGH_V = (1.2, 0.5, 0.025)  # (top, bottom, step) where the epi still carries I_C
VRCI_BRACKET_V = (-3.0, 3.0)   # drop across rci for a collector current
SELFHEAT_ITER = 60             # count bound of the junction-temperature loop
SELFHEAT_TOL_K = 1e-6

EXTRA = ("rbx rbi re rcx rci vo gamm hrcf xrb xvo xrc xre xis ea cje cjc cjep cjcp cbeo cbco "
         "pe me pc mc ps ms fc tf rth").split()
SUBSTRATE_C = "csub"           # the subcircuit's substrate capacitor, in series with cjcp


@dataclasses.dataclass(frozen=True)
class Unit:
    """One npn13G2 instance: the DC card of sg13pa.hand.vbic and the parameters added here."""
    card: vbic.Card
    x: dict[str, float]
    temp_c: float              # circuit temperature (the transit time's temper)


def _resolve(nx: int, corner: str, temp_c: float, path=None, corner_path=None) -> tuple[dict, str, list[str]]:
    """Names of the npn13G2 subcircuit evaluated for Nx and corner, its .model text and body lines."""
    path = path or kit.kit_file(vbic.HBT_LIB)
    body = vbic._subckt(path.read_text(encoding="latin-1"), vbic.DEVICE, path)
    names = dict(vbic.corner_factors(corner, corner_path))
    for s in body:
        if s.lower().startswith(".param"):
            for k, v in vbic._PAIR.findall(s):
                names[k.lower()] = None if k.lower() == "nx" else v
    names["nx"] = float(nx)
    names["temper"] = float(temp_c)
    for k, v in list(names.items()):
        if isinstance(v, str):
            names[k] = vbic.evaluate(v, names)
    model = next((s for s in body if s.lower().startswith(".model")), None)
    if model is None:
        raise kit.KitError(f"{path}: .subckt {vbic.DEVICE} has no .model card")
    return names, model, body


def read_unit(nx: int = 1, corner: str = "hbt_typ", temp_c: float = 27.0, path=None,
              corner_path=None) -> Unit:
    """The card of one npn13G2 of Nx at a cornerHBT.lib section; a missing parameter is a KitError."""
    card = vbic.read_card(nx, corner, path, corner_path)
    names, model, body = _resolve(nx, corner, temp_c, path, corner_path)
    words = model.split(None, 3)
    raw = {k.lower(): v for k, v in vbic._PAIR.findall(words[3] if len(words) > 3 else "")}
    x = {}
    for k in EXTRA:
        if k not in raw:
            raise kit.KitError(f"npn13G2 card has no {k}")
        x[k] = vbic.evaluate(raw[k], names)
    sub = [s for s in body if s.split()[0].lower() == SUBSTRATE_C]
    if len(sub) != 1 or "=" not in sub[0]:
        raise kit.KitError(f"npn13G2 subcircuit: no single substrate capacitor {SUBSTRATE_C}")
    x[SUBSTRATE_C] = vbic.evaluate(sub[0].split("=", 1)[1], names)
    for k in ("rbx", "rbi", "re", "rcx", "rci", "vo", "hrcf", "cje", "tf", "rth", SUBSTRATE_C):
        if not x[k] > 0:
            raise kit.KitError(f"npn13G2 card: {k} = {x[k]!r} is not above 0")
    return Unit(card, x, temp_c)


# ---- temperature mapping ----

def _rt(u: Unit, tj_c: float) -> float:
    return (vbic.T0_K + tj_c) / (vbic.T0_K + u.card.p["tnom"])


def resistances(u: Unit, tj_c: float) -> dict[str, float]:
    """re, rb (rbx + rbi), rcx, rci at the junction temperature, ohm."""
    rt, x = _rt(u, tj_c), u.x
    return {"re": x["re"] * rt ** x["xre"], "rb": (x["rbx"] + x["rbi"]) * rt ** x["xrb"],
            "rbx": x["rbx"] * rt ** x["xrb"], "rbi": x["rbi"] * rt ** x["xrb"],
            "rcx": x["rcx"] * rt ** x["xrc"], "rci": x["rci"] * rt ** x["xrc"]}


def epi_current(u: Unit, vrci: float, vbci: float, vbcx: float, tj_c: float) -> float:
    """VBIC's intrinsic collector current through rci (Kull: conductivity modulation, velocity saturation)."""
    x, rt = u.x, _rt(u, tj_c)
    vt = vbic.K_OVER_Q * (vbic.T0_K + tj_c)
    rci = x["rci"] * rt ** x["xrc"]
    gamm = x["gamm"] * rt ** x["xis"] * math.exp(-x["ea"] * (1.0 - rt) / vt)
    vo = x["vo"] * rt ** x["xvo"]
    kbci = math.sqrt(1.0 + gamm * math.exp(vbci / vt))
    kbcx = math.sqrt(1.0 + gamm * math.exp(vbcx / vt))
    iohm = (vrci + vt * (kbci - kbcx - math.log((kbci + 1.0) / (kbcx + 1.0)))) / rci
    derf = rci * iohm / vo / (1.0 + 0.5 / vo / x["hrcf"] * math.sqrt(vrci * vrci + 0.01))
    return iohm / math.sqrt(1.0 + derf * derf)


# ---- DC at a held emitter current ----

@dataclasses.dataclass(frozen=True)
class Bias:
    ie_a: float
    ic_a: float
    ib_a: float
    vbei_v: float
    vbci_v: float
    vcb_v: float               # external
    vbe_v: float               # external
    tj_c: float

    @property
    def vce_v(self) -> float:
        return self.vbe_v + self.vcb_v


def _at_vbci(u: Unit, ie_a: float, vbci: float, tj_c: float) -> Bias:
    """Terminal voltages of the unit carrying ie_a out of its emitter, at internal vbci and tj_c."""
    from scipy.optimize import brentq

    def emitter(v):
        ic, ib = vbic.currents(u.card, v, vbci, tj_c)
        return ic + ib - ie_a
    lo, hi = vbic.VBE_BRACKET_V
    if emitter(lo) > 0 or emitter(hi) < 0:
        raise ValueError(f"emitter current {ie_a:g} A not reached for internal VBE in {vbic.VBE_BRACKET_V} V")
    vbei = brentq(emitter, lo, hi, xtol=1e-12)
    ic, ib = vbic.currents(u.card, vbei, vbci, tj_c)
    vrci = brentq(lambda v: epi_current(u, v, vbci, vbci - v, tj_c) - ic, *VRCI_BRACKET_V, xtol=1e-12)
    r = resistances(u, tj_c)
    vcb = -vbci + vrci + ic * r["rcx"] - ib * r["rb"]
    vbe = vbei + ib * r["rb"] + ie_a * r["re"]
    return Bias(ie_a, ic, ib, vbei, vbci, vcb, vbe, tj_c)


def at_vbci(u: Unit, ie_a: float, vbci: float, temp_c: float, tj_c: float | None = None) -> Bias:
    """The unit at internal vbci: junction at tj_c if given, else self-heated from ambient temp_c
    (rth times I_C VCE + I_B VBE, as a DC run of the kit's model balances it)."""
    if not ie_a > 0:
        raise ValueError(f"emitter current {ie_a!r} A: must be above 0")
    if tj_c is not None:
        return _at_vbci(u, ie_a, vbci, tj_c)
    tj = temp_c
    for _ in range(SELFHEAT_ITER):
        b = _at_vbci(u, ie_a, vbci, tj)
        tj_new = temp_c + u.x["rth"] * (b.ic_a * b.vce_v + b.ib_a * b.vbe_v)
        if abs(tj_new - tj) < SELFHEAT_TOL_K:
            return b
        tj = tj_new
    raise RuntimeError(f"junction temperature did not settle in {SELFHEAT_ITER} steps")


def _vbci_high(u: Unit, ie_a: float, temp_c: float, tj_c: float | None) -> Bias:
    """The unit at the highest internal VBC on the VBCI_HIGH_V grid where the solve holds: deep in
    saturation the reverse current outruns what the epi can carry, or the avalanche term overflows."""
    top, bottom, step = VBCI_HIGH_V
    for k in range(round((top - bottom) / step) + 1):
        try:
            return at_vbci(u, ie_a, top - k * step, temp_c, tj_c)
        except (ValueError, OverflowError):
            continue
    raise ValueError(f"no internal VBC from {bottom} to {top} V carries {ie_a:g} A")


def at_vcb(u: Unit, ie_a: float, vcb_v: float, temp_c: float, tj_c: float | None = None) -> Bias:
    """The unit at external VCB carrying ie_a out of its emitter."""
    from scipy.optimize import brentq
    f = lambda v: at_vbci(u, ie_a, v, temp_c, tj_c).vcb_v - vcb_v
    high = _vbci_high(u, ie_a, temp_c, tj_c)
    if f(VBCI_LOW_V) < 0 or high.vcb_v > vcb_v:
        raise ValueError(f"VCB {vcb_v:g} V not reached for internal VBC from {VBCI_LOW_V} to {high.vbci_v:.3f} V")
    return at_vbci(u, ie_a, brentq(f, VBCI_LOW_V, high.vbci_v, xtol=1e-9), temp_c, tj_c)


def knee(u: Unit, ie_a: float, temp_c: float, tj_c: float | None = None, loss: float = KNEE_LOSS) -> Bias:
    """The point where I_C has fallen `loss` below I_C at VCB = 0, emitter current held."""
    from scipy.optimize import brentq
    if not 0 < loss < 1:
        raise ValueError(f"knee loss {loss!r}: a fraction between 0 and 1")
    ref = at_vcb(u, ie_a, 0.0, temp_c, tj_c)
    target = (1.0 - loss) * ref.ic_a
    f = lambda v: at_vbci(u, ie_a, v, temp_c, tj_c).ic_a - target
    high = _vbci_high(u, ie_a, temp_c, tj_c)
    if high.ic_a > target:
        raise ValueError(f"I_C does not fall {100 * loss:g} % for internal VBC up to {high.vbci_v:.3f} V")
    return at_vbci(u, ie_a, brentq(f, ref.vbci_v, high.vbci_v, xtol=1e-9), temp_c, tj_c)


# ---- small signal ----

def depletion_c(c0: float, v: float, pj: float, mj: float, fc: float) -> float:
    """dQ/dV of VBIC's depletion charge (aj < 0: linear above fc pj), F."""
    if v < fc * pj:
        return c0 * (1.0 - v / pj) ** (-mj)
    return c0 * (1.0 - fc) ** (-1.0 - mj) * (1.0 - fc * (1.0 + mj) + mj * v / pj)


@dataclasses.dataclass(frozen=True)
class SmallSignal:
    """One unit at its operating point: transport derivatives (S) and capacitances (F)."""
    ic_a: float
    tj_c: float
    g: dict[str, float]        # ce dIc/dvbe, cc dIc/dvbc, be dIb/dvbe, bc dIb/dvbc (internal junctions)
    r: dict[str, float]        # re, rbx, rbi, rcx, rci at tj
    c_pi: float                # bi-ei: depletion plus diffusion
    c_mu: float                # bi-ci, intrinsic
    c_bcx: float               # bx-cx, extrinsic (cjep)
    c_beo: float               # b-e overlap
    c_bco: float               # b-c overlap
    c_cs: float                # cx to ground: cjcp in series with the substrate capacitor

    def f_alpha_hz(self) -> float:
        """Intrinsic alpha corner: gm / (2 pi C_pi)."""
        return self.g["ce"] / (2 * math.pi * self.c_pi)


def small_signal(u: Unit, ic_a: float, vcb_v: float, temp_c: float, vcs_v: float) -> SmallSignal:
    """Small-signal unit at collector current ic_a, external VCB and collector-substrate voltage vcs_v,
    self-heated from ambient temp_c. Thermal response is left out: at 60 GHz the junction holds its mean."""
    pt = vbic.at_collector_current(u.card, ic_a, temp_c, vcb_v=vcb_v)
    tj, x = pt.tj_c, u.x
    r = resistances(u, tj)
    vbci = -vcb_v + ic_a * (r["rcx"] + r["rci"])
    dv = 1e-6
    g = {}
    for junction, (dbe, dbc) in (("e", (dv, 0.0)), ("c", (0.0, dv))):
        hi = vbic.currents(u.card, pt.vbei_v + dbe, vbci + dbc, tj)
        lo = vbic.currents(u.card, pt.vbei_v - dbe, vbci - dbc, tj)
        g["c" + junction] = (hi[0] - lo[0]) / (2 * dv)
        g["b" + junction] = (hi[1] - lo[1]) / (2 * dv)
    rt = _rt(u, tj)
    vt = vbic.K_OVER_Q * (vbic.T0_K + tj)
    pe = vbic._junction_potential(x["pe"], u.card.p["eaie"], rt, vt)
    pc = vbic._junction_potential(x["pc"], u.card.p["eaic"], rt, vt)
    c_je = depletion_c(x["cje"], pt.vbei_v, pe, x["me"], x["fc"])
    c_pi = c_je + x["tf"] * g["ce"]
    c_mu = depletion_c(x["cjc"], vbci, pc, x["mc"], x["fc"])
    c_bcx = depletion_c(x["cjep"], -vcb_v, pc, x["mc"], x["fc"])
    c_sj = depletion_c(x["cjcp"], -vcs_v, x["ps"], x["ms"], x["fc"])
    c_cs = c_sj * x[SUBSTRATE_C] / (c_sj + x[SUBSTRATE_C])
    return SmallSignal(ic_a, tj, g, r, c_pi, c_mu, c_bcx, x["cbeo"], x["cbco"], c_cs)
