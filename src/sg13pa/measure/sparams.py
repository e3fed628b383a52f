# -----------------------------------------------------------------------------
# sparams.py  gain and stability figures from S-parameters
# -----------------------------------------------------------------------------
"""G_P, Rollett K and Edwards-Sinsky mu of a two-port from ngspice's wrdata of s_1_1 s_2_1 s_1_2 s_2_2.

    python -m sg13pa.measure.sparams sp_curve.txt [F0_HZ]

wrdata writes each complex vector as three columns (frequency, real, imaginary), the four vectors side
by side. G_P is the operating power gain with a 50 ohm load, |S21|^2 / (1 - |S11|^2).
"""
from __future__ import annotations

import dataclasses
import pathlib
import sys

import numpy as np

COLUMNS = 12                     # four complex vectors, three columns each
F0_HZ = 60e9


class SparError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    f_hz: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s12: np.ndarray
    s22: np.ndarray


def read_wrdata(path: pathlib.Path) -> Sweep:
    """The four S-parameters on one frequency grid; a short, garbled or ragged file fails."""
    rows = []
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise SparError(f"{path}:{n}: not a row of numbers") from None
        if len(vals) != COLUMNS:
            raise SparError(f"{path}:{n}: {len(vals)} columns, expected {COLUMNS}")
        rows.append(vals)
    if len(rows) < 2:
        raise SparError(f"{path}: {len(rows)} frequency points")
    a = np.array(rows)
    f = a[:, 0]
    if not (np.allclose(a[:, 3], f) and np.allclose(a[:, 6], f) and np.allclose(a[:, 9], f)):
        raise SparError(f"{path}: the four vectors do not share one frequency grid")
    if np.any(np.diff(f) <= 0):
        raise SparError(f"{path}: frequencies not rising")
    s = [a[:, 1 + 3 * k] + 1j * a[:, 2 + 3 * k] for k in range(4)]
    return Sweep(f, *s)


def rollett_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu (load side): the distance from the origin of the Smith chart to the
    nearest unstable source point; mu > 1 alone means unconditional stability."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def gp_db(s11, s21):
    return 10 * np.log10(abs(s21) ** 2 / (1 - abs(s11) ** 2))


@dataclasses.dataclass(frozen=True)
class Figures:
    gp_db: float
    k_min: float
    k_min_ghz: float
    mu_min: float
    mu_min_ghz: float


def figures(sw: Sweep, f0_hz: float = F0_HZ) -> Figures:
    """G_P at f0 (linear interpolation between grid points) and the least K and mu over the grid."""
    if not sw.f_hz[0] <= f0_hz <= sw.f_hz[-1]:
        raise SparError(f"f0 {f0_hz / 1e9:g} GHz lies outside the sweep")
    g = gp_db(sw.s11, sw.s21)
    k = rollett_k(sw.s11, sw.s21, sw.s12, sw.s22)
    m = mu(sw.s11, sw.s21, sw.s12, sw.s22)
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(m)) and np.all(np.isfinite(g))):
        raise SparError("a figure is not finite (S12 S21 = 0 or |S11| = 1)")
    ik, im = int(np.argmin(k)), int(np.argmin(m))
    return Figures(float(np.interp(f0_hz, sw.f_hz, g)), float(k[ik]), float(sw.f_hz[ik] / 1e9),
                   float(m[im]), float(sw.f_hz[im] / 1e9))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python -m sg13pa.measure.sparams SP_CURVE.txt [F0_HZ]", file=sys.stderr)
        return 2
    try:
        fig = figures(read_wrdata(pathlib.Path(args[0])), float(args[1]) if len(args) == 2 else F0_HZ)
    except (OSError, SparError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for k, v in dataclasses.asdict(fig).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
