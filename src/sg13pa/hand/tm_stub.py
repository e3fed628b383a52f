# -----------------------------------------------------------------------------
# tm_stub.py  Python twin of the inductor2 loop model
# -----------------------------------------------------------------------------
"""Python twin of models/tm_stub.lib: the TopMetal2 single-turn square loop `inductor2` (nr_r = 1).

Same formulas as the SPICE model, term for term (names as there), so that the hand analysis sees what
the benches simulate; tests/test_tm_stub_model.py runs the model in ngspice and holds it to this.

Geometry (section 7 of the architecture): inner square side d, trace width w, port gap s centred in
one side; the centre line is a square of side a = d + w, the current path from LA to LB is
len = 4 a - s long (with 45-degree mitred corners the centre line is the mean filament length).

- L_dc = lloop(a): partial inductances of five centre-line segments (three sides of a, the gapped
  side as two halves of (a - s) / 2): self terms by Rosa/Grover's rectangular-bar formula (geometric
  mean distance 0.2235 (w + t)), mutual terms of parallel segments by Grover's filament formula at
  the centre-line distance (a across the loop; 0.2235 (w + t) for the two collinear halves). Right
  angles couple by 0.
- R_dc = Rsh len / w.
- R_hf(f): Wheeler's incremental-inductance rule on the self terms, R_hf = (2 / pi) Rs (len / (w + t)
  - 5 x 0.2235), Rs = sqrt(pi f mu0 rho), rho = Rsh t. Target of the skin branches R_t(f) =
  sqrt(R_dc^2 + R_hf(f)^2).
- Skin branches R1 || L1 (corner f0 / 2) and R2 || L2 (corner 2 f0), f0 = 60 GHz: R1, R2 solve
  R(f0) = R_t(f0) and d ln R / d ln f = d ln R_t / d ln f at f0 (at 2 and 1/2 of a branch's corner
  its R is 4/5 and 1/5 of R_k, both slopes 8/25 of R_k); L_k = R_k / (2 pi f_k).
- Crowding branch R3 || L3: at the corners and toward the opposite side the current crowds to the
  loop's inner edge, which the centre-line formulas miss (L 10 % high, R 10 % low at 60 GHz against
  sg13pa.hand.tm_stub_check). L3 = L_dc - lloop(d + KAPPA w), the inductance lost when the current's
  centre line moves in to d + KAPPA w, and R3 = 2 pi F_CROWD L3. KAPPA and F_CROWD were fitted to
  the filament solve at the design sizes (studies/tm_stub_fit); validity is stated there.
- L0 = L_dc - L1 - L2 - L3, so L(0) = L_dc. At f0, R = R_t + R3 x^2 / (1 + x^2), x = f0 / F_CROWD.

Kit numbers: TopMetal2's RPSQ and THICKNESS from the kit's ITF (typical), read here at run time;
the model file holds them as numbers and a test checks the two agree.

Trace capacitance (not in the model, DR-1): trace_cap_ff, area and perimeter coefficients of
TopMetal2 to substrate from the kit's Magic extraction rules (nominal variant, `defaultareacap` and
`defaultperimeter` of metal7), the same coefficients signoff's Magic extraction applies.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import re
import sys

from ..prims.params import ParamError
from ..tech.kit import ITF, KitError, kit_file
from ..tech.rules import rule

MU0 = 4e-7 * math.pi            # H/m
F0_HZ = 60e9
GMD = 0.2235                    # geometric mean distance of a rectangle from itself, per (w + t)
N_SEG = 5
KAPPA = 0.68                    # fitted: crowded centre line d + KAPPA w
F_CROWD_HZ = 2.5e9              # fitted: corner of the crowding branch
PRIM = "inductor2"
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"


# ---- kit ----

@dataclasses.dataclass(frozen=True)
class TopMetal2:
    rsh_ohm: float            # ohm/sq
    t_um: float
    source: pathlib.Path


def kit_topmetal2(path: pathlib.Path | None = None) -> TopMetal2:
    """RPSQ and THICKNESS of CONDUCTOR TopMetal2 in the kit's ITF (typical)."""
    path = path or kit_file(ITF)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    m = re.search(r"^\s*CONDUCTOR\s+TopMetal2\s*\{([^}]*)\}", path.read_text(), re.M)
    if not m:
        raise KitError(f"{path}: no CONDUCTOR TopMetal2")
    vals = {}
    for key in ("RPSQ", "THICKNESS"):
        k = re.search(rf"\b{key}\s*=\s*([^\s}}]+)", m.group(1))
        try:
            vals[key] = float(k.group(1)) if k else None
        except ValueError:
            vals[key] = None
        if vals[key] is None or not math.isfinite(vals[key]) or vals[key] <= 0:
            raise KitError(f"{path}: CONDUCTOR TopMetal2 {key} missing or not a positive number")
    return TopMetal2(vals["RPSQ"], vals["THICKNESS"], path)


@dataclasses.dataclass(frozen=True)
class CapCoeffs:
    area_af_um2: float
    perim_af_um: float
    source: pathlib.Path


def kit_cap_coeffs(path: pathlib.Path | None = None) -> CapCoeffs:
    """metal7 (TopMetal2) to substrate in the nominal variant of the kit's Magic extraction rules."""
    path = path or kit_file(MAGIC_EXTRACT)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    area = perim = None
    nominal = False
    for line in path.read_text().splitlines():
        v = re.match(r"^\s*variants\s+(.*?)\s*$", line)
        if v:
            nominal = v.group(1) == "()"
            continue
        if not nominal:
            continue
        m = re.match(r"^\s*default(areacap|perimeter)\s+allm7\s+metal7\s+(\S+)\s*$", line)
        if m:
            try:
                x = float(m.group(2))
            except ValueError:
                raise KitError(f"{path}: default{m.group(1)} of metal7 {m.group(2)!r} is not a number") from None
            if m.group(1) == "areacap":
                area = x
            else:
                perim = x
    if area is None or perim is None or area <= 0 or perim <= 0:
        raise KitError(f"{path}: no positive defaultareacap and defaultperimeter of metal7 in variants ()")
    return CapCoeffs(area, perim, path)


# ---- sizes ----

def check_size(w_um: float, s_um: float, d_um: float, nr_r: int = 1) -> None:
    """Legal: nr_r = 1; w at least TopMetal2's minimum width, s at least its minimum space, s < d."""
    if nr_r != 1:
        raise ParamError(PRIM, "nr_r", nr_r, "1 (single turn only)")
    for name, v in (("w", w_um), ("s", s_um), ("d", d_um)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ParamError(PRIM, name, v, "a finite number of um")
    if w_um < rule("TM2_a"):
        raise ParamError(PRIM, "w", w_um, f">= {rule('TM2_a')} um (TopMetal2 minimum width)")
    if s_um < rule("TM2_b"):
        raise ParamError(PRIM, "s", s_um, f">= {rule('TM2_b')} um (TopMetal2 minimum space)")
    if not d_um > s_um:
        raise ParamError(PRIM, "d", d_um, f"> s = {s_um} um (the gap lies within one side)")


# ---- the model's formulas (models/tm_stub.lib, same names) ----

def _fil(l1: float, l2: float, l3: float, l4: float, dist: float) -> float:
    """Grover: mutual of parallel filaments [l1, l2] and [l3, l4] at distance dist, H (m in)."""
    def g(u):
        return u * math.asinh(u / dist) - math.hypot(u, dist)
    return 1e-7 * (g(l4 - l1) - g(l3 - l1) - g(l4 - l2) + g(l3 - l2))


def _self(l: float, wt: float) -> float:
    """Rosa/Grover: straight bar of length l, width + thickness wt, H (m in)."""
    return 2e-7 * l * (math.log(2 * l / wt) + 0.5 + GMD * wt / l)


def lloop(a: float, s: float, wt: float) -> float:
    """L of the five centre-line segments on a square of side a, H (m in)."""
    b = (a - s) / 2                            # each half of the gapped side
    l_self = 3 * _self(a, wt) + 2 * _self(b, wt)
    m_we = _fil(0, a, 0, a, a)                                   # west and east sides, opposite currents
    m_ns = _fil(-a / 2, a / 2, -a / 2, -s / 2, a)                # north and one south half, opposite
    m_ss = _fil(-a / 2, -s / 2, s / 2, a / 2, GMD * wt)          # the two south halves, same direction
    return l_self - 2 * m_we - 4 * m_ns + 2 * m_ss


@dataclasses.dataclass(frozen=True)
class StubModel:
    """Element values of the subcircuit for one size (SI units)."""
    w_um: float
    s_um: float
    d_um: float
    rsh_ohm: float
    t_um: float
    len_m: float
    l_dc_h: float
    r_dc_ohm: float
    r_hf0_ohm: float          # Wheeler's R_hf at f0
    r_t0_ohm: float           # skin target at f0
    r1_ohm: float
    l1_h: float
    r2_ohm: float
    l2_h: float
    r3_ohm: float             # crowding branch
    l3_h: float
    l0_h: float

    def z_ohm(self, f_hz: float) -> complex:
        """Impedance LA to LB: R_dc + j w L0 + (R1 || j w L1) + (R2 || j w L2) + (R3 || j w L3)."""
        jw = 2j * math.pi * f_hz
        z = self.r_dc_ohm + jw * self.l0_h
        for r, l in ((self.r1_ohm, self.l1_h), (self.r2_ohm, self.l2_h), (self.r3_ohm, self.l3_h)):
            z += r * jw * l / (r + jw * l)
        return z

    def l_ph(self, f_hz: float = F0_HZ) -> float:
        return self.z_ohm(f_hz).imag / (2 * math.pi * f_hz) * 1e12 if f_hz > 0 else self.l_dc_h * 1e12

    def r_ohm(self, f_hz: float = F0_HZ) -> float:
        return self.z_ohm(f_hz).real

    def q(self, f_hz: float = F0_HZ) -> float:
        z = self.z_ohm(f_hz)
        return z.imag / z.real

    def r_target_ohm(self, f_hz: float) -> float:
        """sqrt(R_dc^2 + R_hf(f)^2), R_hf scaling as sqrt(f): what the skin branches stand in for."""
        return math.hypot(self.r_dc_ohm, self.r_hf0_ohm * math.sqrt(f_hz / F0_HZ))


def model(w_um: float, s_um: float, d_um: float, nr_r: int = 1, kit: TopMetal2 | None = None,
          kappa: float = KAPPA, f_crowd_hz: float = F_CROWD_HZ) -> StubModel:
    """The model at one size; kappa and f_crowd_hz other than the fitted values are for the fit study."""
    check_size(w_um, s_um, d_um, nr_r)
    kit = kit or kit_topmetal2()
    um = 1e-6
    w, s, d, t = w_um * um, s_um * um, d_um * um, kit.t_um * um
    a = d + w                                  # centre-line side
    wt = w + t
    length = 4 * a - s
    l_dc = lloop(a, s, wt)
    r_dc = kit.rsh_ohm * length / w
    rho = kit.rsh_ohm * t
    rs0 = math.sqrt(math.pi * F0_HZ * MU0 * rho)
    r_hf0 = 2 / math.pi * rs0 * (length / wt - N_SEG * GMD)
    r_t0 = math.hypot(r_dc, r_hf0)
    slope = 25 * r_hf0**2 / (16 * r_t0)        # dR/dlnf of the target at f0, over 8/25
    r1 = (r_t0 - r_dc - slope / 5) / (3 / 5)
    r2 = slope - r1
    l1 = r1 / (2 * math.pi * F0_HZ / 2)
    l2 = r2 / (2 * math.pi * F0_HZ * 2)
    l3 = l_dc - lloop(d + kappa * w, s, wt)
    r3 = 2 * math.pi * f_crowd_hz * l3
    l0 = l_dc - l1 - l2 - l3
    if min(r1, r2, l3, l0) <= 0:
        raise ParamError(PRIM, "w, s, d", (w_um, s_um, d_um),
                         f"sizes where every ladder element is positive (R1 {r1:.3g}, R2 {r2:.3g} ohm, "
                         f"L3 {l3:.3g}, L0 {l0:.3g} H)")
    return StubModel(w_um, s_um, d_um, kit.rsh_ohm, kit.t_um, length, l_dc, r_dc, r_hf0, r_t0,
                     r1, l1, r2, l2, r3, l3, l0)


# ---- trace capacitance to substrate (for the extraction's explicit capacitors) ----

def trace_area_um2(w_um: float, s_um: float, d_um: float) -> float:
    """TopMetal2 of the loop: outer square less inner square less the gap."""
    check_size(w_um, s_um, d_um)
    return (d_um + 2 * w_um) ** 2 - d_um**2 - s_um * w_um


def trace_perimeter_um(w_um: float, s_um: float, d_um: float) -> float:
    """Outer and inner edges less the gap on each, plus the gap's two end faces."""
    check_size(w_um, s_um, d_um)
    return 4 * (d_um + 2 * w_um) + 4 * d_um - 2 * s_um + 2 * w_um


def trace_cap_ff(w_um: float, s_um: float, d_um: float, coeffs: CapCoeffs | None = None) -> float:
    """Loop to substrate, area plus fringe, fF (Magic's nominal metal7 coefficients; leads not included)."""
    c = coeffs or kit_cap_coeffs()
    return (c.area_af_um2 * trace_area_um2(w_um, s_um, d_um)
            + c.perim_af_um * trace_perimeter_um(w_um, s_um, d_um)) * 1e-3


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print("usage: python -m sg13pa.hand.tm_stub W S D   (um)", file=sys.stderr)
        return 2
    w, s, d = (float(a) for a in args)
    m = model(w, s, d)
    print(f"inductor2 w={w:g}u s={s:g}u d={d:g}u: L_dc {m.l_dc_h * 1e12:.2f} pH, R_dc {m.r_dc_ohm:.4f} ohm; "
          f"at {F0_HZ / 1e9:g} GHz L {m.l_ph():.2f} pH, R {m.r_ohm():.4f} ohm, Q {m.q():.1f}; "
          f"trace to substrate {trace_cap_ff(w, s, d):.2f} fF")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
