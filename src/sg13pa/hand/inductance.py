"""Partial inductance of drawn metal: straight rectangular bars, uniform (DC) current, no substrate.

A Bar is a box in um carrying current along x or y. mutual_ph(a, b) is the partial mutual inductance
    M = mu0 / (4 pi) / (S_a S_b) * integral over both volumes of dV_a dV_b / R      (S: cross-section)
in pH; self_ph(bar) is the same with b = a; matrix_ph and loop_ph sum w_i w_j M_ij over a list of bars.
Bars at right angles couple by 0 (orthogonal currents). Vertical (via) currents are not modelled.

The length integral is closed (parallel filaments, G below). The cross-section mean is taken in
double precision by one of two routes, chosen so that no sum cancels badly:
- far apart (gap between cross-sections >= their largest side): Gauss-Legendre over both cross-sections
  of the exact filament sum; the integrand is smooth there.
- near or overlapping: for each length offset u, Hoer and Love's closed form ("Exact inductance
  equations for rectangular conductors with applications to more complicated geometries",
  J. Res. NBS 69C, 1965) if |u| < K_ASYM times the cross-section extent, else the series of G in
  rho/u to rho^6/u^5 with the exact mean log distance (geometric mean distance) of two rectangles
  and exact moments. Hoer and Love's sum alone loses (l/w)^2 (l/t)^2 of its digits for a long bar.

Heights and thicknesses come from the kit's KLayout 2.5-D BEOL view (the "BEOL 2.5D Viewer"
macro of the SG13G2 KLayout technology), read at run time.
"""
from __future__ import annotations

import dataclasses
import functools
import math
import numbers
import pathlib
import re
from typing import Iterable

import numpy as np

from ..tech.kit import KitError, kit_file

PH_PER_UM = 0.1          # mu0 / 4 pi = 1e-7 H/m = 0.1 pH/um
AXES = ("x", "y")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2")
BEOL_VIEW = "libs.tech/klayout/tech/d25/sg13g2_beol.lyd25"
K_ASYM = 10.0            # series in (rho/u)^2 used for |u| >= K_ASYM * extent: first dropped term < 1e-8 u
N_GAUSS = 10             # nodes per cross-section side, far route


@dataclasses.dataclass(frozen=True)
class Bar:
    """Plan-view rectangle x0..x1, y0..y1 (um), bottom at z_um, thickness t_um, current along axis."""
    x0: float
    y0: float
    x1: float
    y1: float
    z_um: float
    t_um: float
    axis: str

    def __post_init__(self):
        if self.axis not in AXES:
            raise ValueError(f"bar axis {self.axis!r}: current along one of {AXES}")
        vals = (self.x0, self.y0, self.x1, self.y1, self.z_um, self.t_um)
        if not all(isinstance(v, numbers.Real) and math.isfinite(v) for v in vals):
            raise ValueError(f"bar {vals}: every coordinate a finite number of um")
        if self.x1 <= self.x0 or self.y1 <= self.y0 or self.t_um <= 0:
            raise ValueError(f"bar x {self.x0}..{self.x1}, y {self.y0}..{self.y1}, t {self.t_um} um:"
                             " zero or negative size")

    def frame(self) -> tuple[tuple[float, float], tuple[float, float], tuple[float, float]]:
        """(along the current, across in plan, height) intervals in um."""
        z = (self.z_um, self.z_um + self.t_um)
        if self.axis == "x":
            return (self.x0, self.x1), (self.y0, self.y1), z
        return (self.y0, self.y1), (self.x0, self.x1), z


# ---- kit: metal heights and thicknesses ----

@dataclasses.dataclass(frozen=True)
class Level:
    z_um: float              # bottom
    t_um: float              # thickness


_Z_LINE = re.compile(r'^\s*z\(\s*\w+\s*,\s*name:\s*"([^"]+)"\s*,\s*zstart:\s*([^,\s]+)\s*,'
                     r'\s*height:\s*([^,\s)]+)\s*[,)]')


def read_beol_stack(path: pathlib.Path | None = None) -> dict[str, Level]:
    """Every z(...) entry of the kit's KLayout 2.5-D BEOL view: name -> bottom and thickness in um."""
    path = path or kit_file(BEOL_VIEW)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    out: dict[str, Level] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not re.match(r"^\s*z\(", line):
            continue
        m = _Z_LINE.match(line)
        if not m:
            raise KitError(f"{path}:{n}: z(...) entry not in the form z(L, name:\"N\", zstart: Z, height: T, ...)")
        name, z, t = m.groups()
        try:
            level = Level(float(z), float(t))
        except ValueError:
            raise KitError(f"{path}:{n}: {name} zstart {z!r} or height {t!r} is not a number") from None
        if not (math.isfinite(level.z_um) and math.isfinite(level.t_um)) or level.t_um <= 0:
            raise KitError(f"{path}:{n}: {name} zstart {z}, height {t}: not a finite layer of positive height")
        if name in out:
            raise KitError(f"{path}:{n}: {name} given twice")
        out[name] = level
    if not out:
        raise KitError(f"{path}: no z(...) entries: not a KLayout 2.5-D stack this code reads")
    return out


@functools.lru_cache(maxsize=1)
def _kit_stack() -> dict[str, Level]:
    return read_beol_stack()


def layer_bar(layer: str, box, axis: str, stack: dict[str, Level] | None = None) -> Bar:
    """A Bar of a kit metal over a sg13pa.tech.draw.Box; height and thickness from the kit (or stack)."""
    if layer not in METALS:
        raise ValueError(f"layer {layer!r}: one of {METALS}")
    stack = _kit_stack() if stack is None else stack
    if layer not in stack:
        raise KitError(f"no height and thickness of {layer} in the BEOL stack; has {sorted(stack)}")
    lv = stack[layer]
    return Bar(box.x0, box.y0, box.x1, box.y1, lv.z_um, lv.t_um, axis)


# ---- the Neumann integral, mean over both cross-sections, in um ----

def _diffs(a: tuple[float, float], b: tuple[float, float]) -> tuple[tuple[float, int], ...]:
    """Offsets and signs of the double integral over a and b of h(s_b - s_a) in terms of H'' = h."""
    (a0, a1), (b0, b1) = a, b
    return (b1 - a0, 1), (b0 - a1, 1), (b1 - a1, -1), (b0 - a0, -1)


def _g(u, rho):
    """Double integral along two parallel filaments at distance rho: second antiderivative of 1/R."""
    return u * np.arcsinh(u / rho) - np.hypot(u, rho)


def _hoer_love(x: float, y: float, z: float) -> float:
    """Hoer and Love's f: d6 f / dx2 dy2 dz2 = 1 / sqrt(x2 + y2 + z2); even in each argument."""
    x, y, z = abs(x), abs(y), abs(z)
    r = math.sqrt(x * x + y * y + z * z)
    s = (x**4 + y**4 + z**4 - 3 * (x * x * y * y + y * y * z * z + z * z * x * x)) * r / 60
    for a, b, c in ((x, y, z), (y, x, z), (z, x, y)):
        q = math.hypot(b, c)
        if a > 0 and q > 0:
            s += (b * b * c * c / 4 - b**4 / 24 - c**4 / 24) * a * math.asinh(a / q)
    for a, b, c in ((x, y, z), (x, z, y), (y, z, x)):
        if a * b * c > 0:
            s -= a * b * c**3 / 6 * math.atan2(a * b, c * r)
    return s


def _gmd_phi(x: float, y: float) -> float:
    """d4 phi / dx2 dy2 = ln sqrt(x2 + y2): the 4x4 sum over two rectangles is their mean log distance."""
    x, y = abs(x), abs(y)
    r2 = x * x + y * y
    s = x**3 * y / 6 * math.atan2(y, x) + x * y**3 / 6 * math.atan2(x, y) - 25 / 48 * x * x * y * y
    if r2 > 0:
        s += (x * x * y * y / 4 - x**4 / 24 - y**4 / 24) * 0.5 * math.log(r2)
    return s


def _moments(a: tuple[float, float], b: tuple[float, float]) -> dict[int, float]:
    """E[(s_b - s_a)^n], n = 2, 4, 6, for s_a, s_b uniform on a and b; all terms non-negative."""
    d = (b[0] + b[1]) / 2 - (a[0] + a[1]) / 2
    ha, hb = (a[1] - a[0]) / 2, (b[1] - b[0]) / 2
    ev = {k: sum(math.comb(k, j) * hb**j / (j + 1) * ha**(k - j) / (k - j + 1) for j in range(0, k + 1, 2))
          for k in (0, 2, 4, 6)}
    return {n: sum(math.comb(n, k) * d**(n - k) * ev[k] for k in range(0, n + 1, 2)) for n in (2, 4, 6)}


def _near(fa, fb) -> float:
    """Mean Neumann integral, cross-sections near or overlapping (see the module text)."""
    (la, ya, za), (lb, yb, zb) = fa, fb
    area = (ya[1] - ya[0]) * (za[1] - za[0]) * (yb[1] - yb[0]) * (zb[1] - zb[0])
    yz = [(Y, Z, sy * sz) for Y, sy in _diffs(ya, yb) for Z, sz in _diffs(za, zb)]
    extent = math.hypot(max(abs(Y) for Y, _, _ in yz), max(abs(Z) for _, Z, _ in yz))
    series = None
    total = 0.0
    for u, su in _diffs(la, lb):
        u = abs(u)
        if u < K_ASYM * extent:
            total += su * sum(s * _hoer_love(u, Y, Z) for Y, Z, s in yz) / area
            continue
        if series is None:
            ln_rho = sum(s * _gmd_phi(Y, Z) for Y, Z, s in yz) / area
            my, mz = _moments(ya, yb), _moments(za, zb)
            r2 = my[2] + mz[2]
            r4 = my[4] + 2 * my[2] * mz[2] + mz[4]
            r6 = my[6] + 3 * my[4] * mz[2] + 3 * my[2] * mz[4] + mz[6]
            series = ln_rho, r2, r4, r6
        ln_rho, r2, r4, r6 = series
        total += su * (u * math.log(2 * u) - u - u * ln_rho - r2 / (4 * u) + r4 / (32 * u**3) - r6 / (96 * u**5))
    return total


def _far(fa, fb) -> float:
    """Mean Neumann integral by Gauss-Legendre over both cross-sections (smooth when they are apart)."""
    (la, ya, za), (lb, yb, zb) = fa, fb
    t, w = np.polynomial.legendre.leggauss(N_GAUSS)

    def nodes(iv):
        return (iv[0] + iv[1]) / 2 + (iv[1] - iv[0]) / 2 * t

    dy = nodes(yb)[:, None] - nodes(ya)[None, :]
    dz = nodes(zb)[:, None] - nodes(za)[None, :]
    ww = np.outer(w, w) / 4                    # weights of one mean over a pair of intervals
    rho = np.hypot(dy[:, :, None, None], dz[None, None, :, :])
    f = sum(s * _g(u, rho) for u, s in _diffs(la, lb))
    return float(np.einsum("ij,ijkl,kl->", ww, f, ww))


def _gap(fa, fb) -> tuple[float, float]:
    """(distance between the two cross-sections, their largest side), um."""
    (_, ya, za), (_, yb, zb) = fa, fb
    gy = max(0.0, yb[0] - ya[1], ya[0] - yb[1])
    gz = max(0.0, zb[0] - za[1], za[0] - zb[1])
    size = max(ya[1] - ya[0], za[1] - za[0], yb[1] - yb[0], zb[1] - zb[0])
    return math.hypot(gy, gz), size


def mutual_ph(a: Bar, b: Bar) -> float:
    """Partial mutual inductance of a and b, pH, both currents toward +axis; 0 at right angles."""
    if a.axis != b.axis:
        return 0.0
    fa, fb = a.frame(), b.frame()
    gap, size = _gap(fa, fb)
    return PH_PER_UM * (_far(fa, fb) if gap >= size else _near(fa, fb))


def self_ph(bar: Bar) -> float:
    """Partial self inductance of a bar, pH."""
    return PH_PER_UM * _near(bar.frame(), bar.frame())


def matrix_ph(bars: list[Bar]) -> np.ndarray:
    """Partial inductance matrix of the bars, pH (symmetric)."""
    n = len(bars)
    m = np.zeros((n, n))
    for i in range(n):
        m[i, i] = self_ph(bars[i])
        for j in range(i + 1, n):
            m[i, j] = m[j, i] = mutual_ph(bars[i], bars[j])
    return m


def loop_ph(bars_with_weights: Iterable[tuple[Bar, float]]) -> float:
    """L = sum_i sum_j w_i w_j M_ij, pH: w_i the current of bar i along +axis per unit loop current."""
    pairs = list(bars_with_weights)
    if not pairs:
        raise ValueError("loop of no bars")
    w = np.array([float(wi) for _, wi in pairs])
    if not np.all(np.isfinite(w)):
        raise ValueError(f"current weights {w.tolist()}: every weight a finite number")
    return float(w @ matrix_ph([b for b, _ in pairs]) @ w)
