# -----------------------------------------------------------------------------
# vbic.py  npn13G2 DC currents from the kit's VBIC card
# -----------------------------------------------------------------------------
"""npn13G2 DC currents from the kit's VBIC model card, for hand figures at one bias point.

The card (sg13g2_hbt_mod.lib, subcircuit npn13G2) is read at run time and its expressions are
evaluated with Nx and the corner factors of cornerHBT.lib. What is modelled, as ngspice's VBIC
does it: temperature mapping of is, ibei, iben, ibci, ibcn, nf, pe, pc, avc2; the Early factor
q1 from the depletion charges (ver, vef); high injection q2 (ikf, nkf = 0.5); base currents
ibei/iben and ibci/ibcn; weak avalanche (avc1, avc2) at the internal VBC, which the collector
resistance (rcx + rci, ohmic) moves forward by I_C (rcx + rci); self-heating through rth at the
bias point's power (re enters only that power). Left out: base resistance (it moves VBE, not
beta), quasi-saturation (vo, gamm, hrcf), the parasitic substrate pnp (isp, ibeip, ibcip),
charges.
"""
from __future__ import annotations

import ast
import dataclasses
import math
import operator
import re

from . import kit

HBT_LIB = f"{kit.MODELS}/sg13g2_hbt_mod.lib"
HBT_MISMATCH_LIB = f"{kit.MODELS}/sg13g2_hbt_mod_mismatch.lib"
CORNER_LIB = f"{kit.MODELS}/cornerHBT.lib"
DEVICE = "npn13G2"

K_OVER_Q = 1.380662e-23 / 1.602189e-19    # V/K, the constants ngspice's VBIC uses
T0_K = 273.15
VBE_BRACKET_V = (0.2, 1.3)                # internal VBE search range for a collector current
SELFHEAT_ITER = 60                        # count bound of the junction-temperature loop
SELFHEAT_TOL_K = 1e-6

# Card parameters the DC evaluation needs; a card without one of them is not read.
NEEDED = ("tnom is nf nr ibei nei iben nen ibci nci ibcn ncn ikf ikr ver vef pe me pc mc fc "
          "aje ajc avc1 avc2 tavc xis xii xin ea eaie eaic eane eanc tnf re xre rcx rci xrc rth").split()
DEFAULTS = {"wbe": 1.0, "nkf": 0.5, "xikf": 0.0, "isrr": 1.0}   # VBIC defaults, absent from the card

_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow}


def evaluate(expr: str, names: dict[str, float]) -> float:
    """Evaluate a SPICE parameter expression of numbers, names, + - * / ** and parentheses."""
    try:
        tree = ast.parse(expr.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise kit.KitError(f"cannot read expression {expr!r}") from None

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise kit.KitError(f"expression {expr!r}: unknown name {node.id}")
            return names[key]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = ev(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        raise kit.KitError(f"expression {expr!r}: {type(node).__name__} is not read")

    return ev(tree)


_PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def _statements(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined, comments dropped."""
    out: list[str] = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _subckt(text: str, name: str, path) -> list[str]:
    body, inside = [], False
    for s in _statements(text):
        words = s.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(s)
    raise kit.KitError(f"{path}: no complete .subckt {name}")


@dataclasses.dataclass(frozen=True)
class Card:
    """The npn13G2 VBIC parameters, evaluated for one Nx and one corner."""
    p: dict[str, float]
    nx: int
    corner: str


def corner_factors(section: str = "hbt_typ", path=None) -> dict[str, float]:
    """The vbic_* factors of one .LIB section of cornerHBT.lib (hbt_typ, hbt_wcs, hbt_bcs)."""
    path = path or kit.kit_file(CORNER_LIB)
    text = path.read_text(encoding="latin-1")
    m = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, re.M | re.S | re.I)
    if not m:
        raise kit.KitError(f"{path}: no section {section}")
    out = {}
    for s in _statements(m.group(1)):
        if s.lower().startswith(".param"):
            for k, v in _PAIR.findall(s):
                if k.lower().startswith("vbic_"):
                    out[k.lower()] = evaluate(v, {})
    if not out:
        raise kit.KitError(f"{path}: section {section} sets no vbic_* factor")
    return out


def read_card(nx: int = 1, corner: str = "hbt_typ", path=None, corner_path=None) -> Card:
    """Evaluate the npn13G2 model card for Nx at a corner section of cornerHBT.lib."""
    path = path or kit.kit_file(HBT_LIB)
    body = _subckt(path.read_text(encoding="latin-1"), DEVICE, path)
    names = dict(corner_factors(corner, corner_path))
    for s in body:
        if s.lower().startswith(".param"):
            for k, v in _PAIR.findall(s):
                names[k.lower()] = None if k.lower() == "nx" else v
    names["nx"] = float(nx)
    names["temper"] = float("nan")        # only the transit time reads it; DC never does
    model = next((s for s in body if s.lower().startswith(".model")), None)
    if model is None:
        raise kit.KitError(f"{path}: .subckt {DEVICE} has no .model card")
    # subcircuit .params may refer to each other (El = le*1e6): resolve in order
    for k, v in list(names.items()):
        if isinstance(v, str):
            names[k] = evaluate(v, names)
    raw = {k.lower(): v for k, v in _PAIR.findall(model.split(None, 3)[3] if len(model.split()) > 3 else "")}
    p = dict(DEFAULTS)
    for k in NEEDED:
        if k not in raw:
            raise kit.KitError(f"{path}: npn13G2 card has no {k}")
        p[k] = evaluate(raw[k], names)
    for k in ("wbe", "nkf", "xikf", "isrr"):
        if k in raw:
            p[k] = evaluate(raw[k], names)
    return Card(p, nx, corner)


def area_sigma(path=None) -> float:
    """Relative sigma of the per-instance area factor agauss(nominal, abs, n) in the mismatch card."""
    path = path or kit.kit_file(HBT_MISMATCH_LIB)
    body = _subckt(path.read_text(encoding="latin-1"), DEVICE, path)
    for s in body:
        m = re.search(r"agauss\(\s*([^,]+),\s*([^,]+),", s)
        if m and "area" in s.lower():
            nom, dev = evaluate(m.group(1), {}), evaluate(m.group(2), {})
            return dev / nom
    raise kit.KitError(f"{path}: npn13G2 has no agauss area factor")


def _junction_potential(p0: float, ea: float, rt: float, vt: float) -> float:
    """VBIC's temperature mapping of a built-in potential."""
    psiio = 2.0 * (vt / rt) * math.log(math.exp(0.5 * p0 * rt / vt) - math.exp(-0.5 * p0 * rt / vt))
    psiin = psiio * rt - 3.0 * vt * math.log(rt) - ea * (rt - 1.0)
    return psiin + 2.0 * vt * math.log(0.5 * (1.0 + math.sqrt(1.0 + 4.0 * math.exp(-psiin / vt))))


def _depletion_charge(v: float, pj: float, mj: float, fc: float) -> float:
    """Normalised depletion charge (V), linear capacitance above fc*pj (aj <= 0 in VBIC)."""
    dvh = v - pj * fc
    if dvh > 0.0:
        pwq = (1.0 - fc) ** (-1.0 - mj)
        return pj * (1.0 - pwq * (1.0 - fc) ** 2) / (1.0 - mj) + dvh * (1.0 - fc + 0.5 * mj * dvh / pj) * pwq
    return pj * (1.0 - (1.0 - v / pj) ** (1.0 - mj)) / (1.0 - mj)


@dataclasses.dataclass(frozen=True)
class Point:
    ic_a: float                # terminal collector current
    ib_a: float                # terminal base current
    vbei_v: float              # internal base-emitter voltage
    tj_c: float                # junction temperature

    @property
    def beta(self) -> float:
        return self.ic_a / self.ib_a


def currents(card: Card, vbei: float, vbci: float, tj_c: float) -> tuple[float, float]:
    """(I_C, I_B) at internal junction voltages and junction temperature."""
    p = card.p
    if "aje" in p and (p["aje"] > 0 or p["ajc"] > 0):
        raise kit.KitError("aje or ajc > 0: the smoothed depletion charge is not modelled here")
    tini, tdev = T0_K + p["tnom"], T0_K + tj_c
    rt, dt, vt = tdev / tini, tdev - tini, K_OVER_Q * tdev

    def sat(i0, xi, ea, n):
        return i0 * (rt ** xi * math.exp(-ea * (1.0 - rt) / vt)) ** (1.0 / n)

    nf, nr = p["nf"] * (1 + dt * p["tnf"]), p["nr"] * (1 + dt * p["tnf"])
    is_t = sat(p["is"], p["xis"], p["ea"], p["nf"])
    ibei = sat(p["ibei"], p["xii"], p["eaie"], p["nei"])
    iben = sat(p["iben"], p["xin"], p["eane"], p["nen"])
    ibci = sat(p["ibci"], p["xii"], p["eaic"], p["nci"])
    ibcn = sat(p["ibcn"], p["xin"], p["eanc"], p["ncn"])
    pe = _junction_potential(p["pe"], p["eaie"], rt, vt)
    pc = _junction_potential(p["pc"], p["eaic"], rt, vt)
    ikf = p["ikf"] * rt ** p["xikf"]

    q1z = (1.0 + _depletion_charge(vbei, pe, p["me"], p["fc"]) / p["ver"]
           + _depletion_charge(vbci, pc, p["mc"], p["fc"]) / p["vef"])
    q1 = 0.5 * (math.sqrt((q1z - 1e-4) ** 2 + 1e-8) + q1z - 1e-4) + 1e-4
    ifi = is_t * math.expm1(vbei / (nf * vt))
    iri = is_t * p["isrr"] * math.expm1(vbci / (nr * vt))
    q2 = ifi / ikf + iri / p["ikr"]
    nkf = p["nkf"]
    qb = 0.5 * (q1 + (q1 ** (1.0 / nkf) + 4.0 * q2) ** nkf)
    itzf, itzr = ifi / qb, iri / qb
    ibe = p["wbe"] * (ibei * math.expm1(vbei / (p["nei"] * vt)) + iben * math.expm1(vbei / (p["nen"] * vt)))
    ibcj = ibci * math.expm1(vbci / (p["nci"] * vt)) + ibcn * math.expm1(vbci / (p["ncn"] * vt))
    vl = 0.5 * (math.sqrt((pc - vbci) ** 2 + 0.01) + (pc - vbci))
    avc2 = p["avc2"] * (1 + dt * p["tavc"])
    igc = (itzf - itzr - ibcj) * p["avc1"] * vl * math.exp(-avc2 * vl ** (p["mc"] - 1.0))
    return itzf - itzr - ibcj + igc, ibe + ibcj - igc


def at_collector_current(card: Card, ic_a: float, temp_c: float, vcb_v: float = 0.0,
                         self_heating: bool = True) -> Point:
    """Bias point at collector current ic_a, collector-base voltage vcb_v, ambient temp_c.

    With self_heating, the junction sits at temp_c + rth (I_C VCE + I_B VBE), VCE = VBE + VCB,
    VBE = vbei + re I_E: the point the kit's model reaches in a DC run.
    """
    # imported here: scipy takes a second to load, and the benches read only the card
    from scipy.optimize import brentq
    if not ic_a > 0:
        raise ValueError(f"collector current {ic_a!r} A: must be above 0")
    if not -0.3 <= vcb_v <= 5.0:
        raise ValueError(f"vcb {vcb_v!r} V: outside -0.3 to 5 V, where this DC evaluation holds")
    tj = temp_c
    ic_guess = ic_a
    for _ in range(SELFHEAT_ITER):
        rt = (T0_K + tj) / (T0_K + card.p["tnom"])
        vbci = -vcb_v + ic_guess * (card.p["rcx"] + card.p["rci"]) * rt ** card.p["xrc"]
        f = lambda v: currents(card, v, vbci, tj)[0] / ic_a - 1.0
        lo, hi = VBE_BRACKET_V
        if f(lo) > 0 or f(hi) < 0:
            raise ValueError(f"collector current {ic_a:g} A not reached for internal VBE in {VBE_BRACKET_V} V")
        vbei = brentq(f, lo, hi, xtol=1e-12)
        ic, ib = currents(card, vbei, vbci, tj)
        if not self_heating:
            return Point(ic, ib, vbei, tj)
        ic_guess = ic
        vbe = vbei + card.p["re"] * rt ** card.p["xre"] * (ic + ib)
        tj_new = temp_c + card.p["rth"] * (ic * (vbe + vcb_v) + ib * vbe)
        if abs(tj_new - tj) < SELFHEAT_TOL_K:
            return Point(ic, ib, vbei, tj_new)
        tj = tj_new
    raise RuntimeError(f"junction temperature did not settle in {SELFHEAT_ITER} steps")


def beta(ic_a: float, temp_c: float, nx: int = 1, vcb_v: float = 0.0, corner: str = "hbt_typ",
         self_heating: bool = True) -> float:
    """Ic/Ib of one npn13G2 at collector current ic_a (A) and ambient temp_c (degC)."""
    return at_collector_current(read_card(nx, corner), ic_a, temp_c, vcb_v, self_heating).beta
