# -----------------------------------------------------------------------------
# tm_stub_check.py  filament solve of the stub loop against its model
# -----------------------------------------------------------------------------
"""Second calculation of the stub's L and R: partial inductance summed over filaments of the trace.

Independent of the closed forms in sg13pa.hand.tm_stub (centre-line segments, mean distances, a
surface-impedance ladder). Here the drawn loop is cut into five bundles (north, east, west, and the
south side's two halves either side of the port gap); each bundle's cross-section, w by TopMetal2's
thickness, is cut into nw x nt filaments, cosine-spaced so that the filaments at the surface are thin
against the skin depth (about 0.37 um at 60 GHz). Each filament is a bar of sg13pa.hand.inductance;
the filament impedance matrix

    Z = diag(rho l_k / A_k) + j w M          (M: partial inductances of all filament pairs)

is solved for the current sharing with every filament of a bundle between the same two end planes
(equal voltage drop) and the bundles in series; Z_loop = L and R at that frequency. Proximity (current
pushed to the loop's inner edge) and skin effect both come out of the solve; no skin-depth weights.

Corners: mitred at 45 degrees. A filament at distance e from the inner edge runs to the corner's
diagonal, so its length along a full side is d + 2e; the corner's diagonal is one equipotential
plane (a node) where the bundles meet. The port ends are the gap's two end faces; leads beyond the
loop are not included (the model leaves them out as well). No substrate, no capacitance.
How much the corners weigh, one run at w 6 s 10 d 28, 60 GHz: mitred, L 44.57 pH, R 0.834 ohm; every
filament cut to the centre-line length instead (as the centre-line formulas assume), L 47.44 pH,
R 0.755 ohm (those formulas alone: 48.79 pH, 0.761 ohm). The inner edge's shorter path draws the
current in; the model's crowding branch stands in for it, fitted to this calculation (compare).

Pairs of filaments apart (gap between cross-sections at least FAR_RATIO times their largest
side) are summed with a 3-point Gauss rule over both cross-sections of the same filament integral
that sg13pa.hand.inductance uses (its G), vectorised; nearer pairs go through inductance.mutual_ph.
tests/test_tm_stub_check.py holds the fast route to mutual_ph on a sample.

    python -m sg13pa.hand.tm_stub_check 6 10 28      # w s d in um: L, R, Q at 60 GHz
    python -m sg13pa.hand.tm_stub_check --design     # the design sizes against the model, exit 1 past TOL
"""
from __future__ import annotations

import dataclasses
import math
import sys

import numpy as np

from .. import design
from ..prims import tm_stub as prim
from ..tech.kit import KitError
from . import inductance as ind
from . import tm_stub

F_HZ = 60e9
NW, NT = 12, 8            # across width and thickness; w 6 s 10 d 28 at 60 GHz, 8x6 / 12x8 / 16x10:
                          # L 44.66 / 44.57 / 44.54 pH, R 0.842 / 0.834 / 0.834 ohm
FAR_RATIO = 1.0           # the same switch as inductance.py; 3 Gauss points hold 2e-6 there (tests)
N_FAST = 3                # Gauss points per cross-section side, fast route
TOL = 0.08                # model against this calculation at 60 GHz, L and R each
DESIGN_TABLES = ("tl_e", "tl_out", "tl_sh", "tl_2f")


@dataclasses.dataclass(frozen=True)
class Filament:
    bar: ind.Bar
    bundle: int
    sign: float               # +1 when the loop current (LA to LB) runs toward +axis in this bundle


def _topmetal2(stack) -> ind.Level:
    stack = ind._kit_stack() if stack is None else stack
    if "TopMetal2" not in stack:
        raise KitError(f"no TopMetal2 in the BEOL stack; has {sorted(stack)}")
    return stack["TopMetal2"]


def _edges(lo: float, hi: float, n: int) -> np.ndarray:
    """n cells from lo to hi, cosine-spaced: thin at both faces where the skin current runs."""
    return lo + (hi - lo) * (1 - np.cos(np.pi * np.arange(n + 1) / n)) / 2


def _cells(lo: float, hi: float, n: int) -> list[tuple[float, float]]:
    e = _edges(lo, hi, n)
    return list(zip(e[:-1], e[1:]))


def loop_filaments(w_um: float, s_um: float, d_um: float, nw: int = NW, nt: int = NT,
                   stack=None) -> list[Filament]:
    """Filaments of the drawn loop: inner square side d, trace w, gap s centred in the south side.

    Loop current from LA (west end of the gap) runs west, north up the west side, east along the
    north side, south down the east side, west to LB (east end of the gap).
    """
    tm2 = _topmetal2(stack)
    tm_stub.check_size(w_um, s_um, d_um)
    h = d_um / 2
    zc = _cells(tm2.z_um, tm2.z_um + tm2.t_um, nt)
    across = _cells(h, h + w_um, nw)                   # distance from the centre, inner to outer edge
    out = []
    for (z0, z1) in zc:
        t = z1 - z0
        for (r0, r1) in across:
            r = (r0 + r1) / 2                              # a filament's ends lie on the diagonals |x| = |y| = r
            out.append(Filament(ind.Bar(-r, r0, r, r1, z0, t, "x"), 0, +1.0))            # north
            out.append(Filament(ind.Bar(r0, -r, r1, r, z0, t, "y"), 1, -1.0))            # east
            out.append(Filament(ind.Bar(-r1, -r, -r0, r, z0, t, "y"), 2, +1.0))          # west
            out.append(Filament(ind.Bar(-r, -r1, -s_um / 2, -r0, z0, t, "x"), 3, -1.0))  # south, LA half
            out.append(Filament(ind.Bar(s_um / 2, -r1, r, -r0, z0, t, "x"), 4, -1.0))    # south, LB half
    return out


def _fast_mutual_ph(a: list[ind.Bar], b: list[ind.Bar]) -> np.ndarray:
    """Mutual partial inductance, pH, of bar pairs (a[i], b[i]) apart from each other, same axis."""
    fa = np.array([sum(x.frame(), ()) for x in a])          # l0 l1 y0 y1 z0 z1
    fb = np.array([sum(x.frame(), ()) for x in b])
    t, wts = np.polynomial.legendre.leggauss(N_FAST)

    def nodes(f, i):
        return ((f[:, i] + f[:, i + 1]) / 2)[:, None] + ((f[:, i + 1] - f[:, i]) / 2)[:, None] * t[None, :]

    ya, za, yb, zb = nodes(fa, 2), nodes(fa, 4), nodes(fb, 2), nodes(fb, 4)
    dy = yb[:, :, None] - ya[:, None, :]                     # pair, node b, node a
    dz = zb[:, :, None] - za[:, None, :]
    rho = np.hypot(dy[:, :, :, None, None], dz[:, None, None, :, :])
    ww = np.einsum("i,j,k,l->ijkl", wts, wts, wts, wts) / 16
    (la0, la1), (lb0, lb1) = (fa[:, 0], fa[:, 1]), (fb[:, 0], fb[:, 1])
    total = np.zeros(len(a))
    for u, sgn in ((lb1 - la0, 1), (lb0 - la1, 1), (lb1 - la1, -1), (lb0 - la0, -1)):
        g = ind._g(u[:, None, None, None, None], rho)
        total += sgn * np.einsum("pijkl,ijkl->p", g, ww)
    return ind.PH_PER_UM * total


def _is_far(a: ind.Bar, b: ind.Bar) -> bool:
    gap, size = ind._gap(a.frame(), b.frame())
    return gap >= FAR_RATIO * size


def inductance_matrix_ph(bars: list[ind.Bar]) -> np.ndarray:
    n = len(bars)
    m = np.zeros((n, n))
    far_i, far_j = [], []
    for i in range(n):
        m[i, i] = ind.self_ph(bars[i])
        for j in range(i + 1, n):
            if bars[i].axis != bars[j].axis:
                continue
            if _is_far(bars[i], bars[j]):
                far_i.append(i)
                far_j.append(j)
            else:
                m[i, j] = m[j, i] = ind.mutual_ph(bars[i], bars[j])
    if far_i:
        v = _fast_mutual_ph([bars[i] for i in far_i], [bars[j] for j in far_j])
        m[far_i, far_j] = v
        m[far_j, far_i] = v
    return m


def bundle_impedance_ohm(fils: list[Filament], f_hz: float, rho_ohm_um: float,
                         m_ph: np.ndarray | None = None) -> complex:
    """Z between the loop's ends: each bundle's filaments in parallel between its end planes, bundles in series."""
    if f_hz < 0 or rho_ohm_um <= 0:
        raise ValueError(f"frequency {f_hz} Hz, resistivity {rho_ohm_um} ohm um: f >= 0, rho > 0")
    bars = [f.bar for f in fils]
    if m_ph is None:
        m_ph = inductance_matrix_ph(bars)
    r = np.array([rho_ohm_um * (b.frame()[0][1] - b.frame()[0][0]) / ((b.frame()[1][1] - b.frame()[1][0]) * b.t_um)
                  for b in bars])
    sgn = np.array([f.sign for f in fils])
    z = np.diag(r) + 1j * 2 * math.pi * f_hz * m_ph * 1e-12
    z = z * np.outer(sgn, sgn)                               # along the loop current in every filament
    nb = max(f.bundle for f in fils) + 1
    B = np.zeros((len(fils), nb))
    B[np.arange(len(fils)), [f.bundle for f in fils]] = 1.0
    y_b = B.T @ np.linalg.solve(z, B)                        # bundle drops -> bundle currents
    return complex(np.ones(nb) @ np.linalg.solve(y_b, np.ones(nb)))


def rho_ohm_um(itf=None) -> float:
    """TopMetal2 resistivity: the kit ITF's sheet resistance times its thickness (ohm um)."""
    k = tm_stub.kit_topmetal2(itf)
    return k.rsh_ohm * k.t_um


@dataclasses.dataclass(frozen=True)
class CheckResult:
    f_hz: float
    l_ph: float
    r_ohm: float

    @property
    def q(self) -> float:
        return 2 * math.pi * self.f_hz * self.l_ph * 1e-12 / self.r_ohm


def loop_sweep(w_um: float, s_um: float, d_um: float, freqs_hz, nw: int = NW, nt: int = NT,
               stack=None, itf=None) -> list[CheckResult]:
    """L and R of the drawn loop at each frequency (> 0); the filament matrix is built once."""
    fils = loop_filaments(w_um, s_um, d_um, nw, nt, stack)
    m = inductance_matrix_ph([f.bar for f in fils])
    rho = rho_ohm_um(itf)
    out = []
    for f in freqs_hz:
        if not f > 0:
            raise ValueError(f"frequency {f} Hz: positive")
        z = bundle_impedance_ohm(fils, f, rho, m)
        out.append(CheckResult(f, z.imag / (2 * math.pi * f) * 1e12, z.real))
    return out


def loop_lr(w_um: float, s_um: float, d_um: float, f_hz: float = F_HZ, nw: int = NW, nt: int = NT,
            stack=None, itf=None) -> CheckResult:
    return loop_sweep(w_um, s_um, d_um, [f_hz], nw, nt, stack, itf)[0]


def bar_lr(l_um: float, w_um: float, f_hz: float, nw: int = NW, nt: int = NT, stack=None, itf=None) -> CheckResult:
    """One straight TopMetal2 bar, all filaments in parallel between its end faces (the hand-formula test)."""
    tm2 = _topmetal2(stack)
    if not (l_um > 0 and w_um > 0):
        raise ValueError(f"bar {l_um} x {w_um} um: positive length and width")
    fils = [Filament(ind.Bar(0.0, y0, l_um, y1, z0, z1 - z0, "x"), 0, 1.0)
            for (z0, z1) in _cells(tm2.z_um, tm2.z_um + tm2.t_um, nt) for (y0, y1) in _cells(0.0, w_um, nw)]
    if not f_hz > 0:
        raise ValueError(f"frequency {f_hz} Hz: positive")
    z = bundle_impedance_ohm(fils, f_hz, rho_ohm_um(itf))
    return CheckResult(f_hz, z.imag / (2 * math.pi * f_hz) * 1e12, z.real)


# ---- model against this calculation ----

@dataclasses.dataclass(frozen=True)
class Agreement:
    quantity: str             # "L" (pH) or "R" (ohm)
    model: float
    solve: float
    tol: float

    @property
    def deviation(self) -> float:
        return self.model / self.solve - 1

    @property
    def ok(self) -> bool:
        return abs(self.deviation) <= self.tol


def _positive(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0


def compare(l_ph: float, r_ohm: float, solve: CheckResult, tol: float = TOL) -> tuple[Agreement, Agreement]:
    """The model's L and R against the filament solve's at the same size and frequency."""
    for name, v in (("model L", l_ph), ("model R", r_ohm), ("solve L", solve.l_ph), ("solve R", solve.r_ohm)):
        if not _positive(v):
            raise ValueError(f"{name} {v!r}: a positive finite number")
    if not (_positive(tol) and tol < 1):
        raise ValueError(f"tolerance {tol!r}: between 0 and 1")
    return Agreement("L", l_ph, solve.l_ph, tol), Agreement("R", r_ohm, solve.r_ohm, tol)


def design_sizes(dsg: dict | None = None) -> list[tuple[str, float, float, float]]:
    """(table, w, s, d) of the design's stubs, validated as the generator does."""
    dsg = design.load("pa_output") if dsg is None else dsg
    out = []
    for table in DESIGN_TABLES:
        p = prim.from_design(dsg, table)
        out.append((table, p.w_um, p.s_um, p.d_um))
    return out


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args == ["--design"]:
        return design_main()
    if len(args) != 3:
        print("usage: python -m sg13pa.hand.tm_stub_check W S D   (um), or --design", file=sys.stderr)
        return 2
    w, s, d = (float(a) for a in args)
    c = loop_lr(w, s, d)
    m = tm_stub.model(w, s, d)
    print(f"inductor2 w={w:g}u s={s:g}u d={d:g}u at {F_HZ / 1e9:g} GHz, filaments {NW} x {NT} per side: "
          f"L {c.l_ph:.2f} pH, R {c.r_ohm:.4f} ohm, Q {c.q:.1f}; model L {m.l_ph(F_HZ):.2f} pH "
          f"({m.l_ph(F_HZ) / c.l_ph - 1:+.1%}), R {m.r_ohm(F_HZ):.4f} ohm ({m.r_ohm(F_HZ) / c.r_ohm - 1:+.1%}), "
          f"Q {m.q(F_HZ):.1f}")
    return 0


def design_main(dsg: dict | None = None) -> int:
    """The design sizes at 60 GHz, model (twin) against this calculation; 1 if any is past TOL."""
    bad = 0
    for table, w, s, d in design_sizes(dsg):
        c = loop_lr(w, s, d)
        m = tm_stub.model(w, s, d)
        for a in compare(m.l_ph(F_HZ), m.r_ohm(F_HZ), c):
            bad += not a.ok
            print(f"[{table}] w={w:g} s={s:g} d={d:g} {a.quantity}: model {a.model:.4g}, filaments {a.solve:.4g}, "
                  f"{a.deviation:+.1%} ({'within' if a.ok else 'PAST'} {a.tol:.0%})")
        print(f"[{table}] Q: model {m.q(F_HZ):.1f}, filaments {c.q:.1f}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
