# -----------------------------------------------------------------------------
# tuner.py  ideal collector tuner: element values and impedances
# -----------------------------------------------------------------------------
# The feed is a short at DC and open at f0, 2f0 and 3f0 (tanks in series), not a large choke: the
# clamped stage's mean current steps from 10 to over 100 mA with drive, and a large choke would
# hold the old current while the collector node's capacitance supplied the step. R_b and the f0
# path's reactance are solved so that the collectors see exactly R + jX at f0 with the 2f0 path
# beside it.
# Ideal parts: valid in the load-pull study only.
from __future__ import annotations

import dataclasses
import math

L_SERIES = 0.5e-9                # the f0 and 2f0 paths' inductance before the reactance
L_CHOKE = 0.5e-9
R_CHOKE = 20.0                   # damps the feed at the envelope's frequencies, open to harmonics
L_TANK = (0.1e-9, 0.05e-9, 0.03e-9)


@dataclasses.dataclass(frozen=True)
class Tuner:
    f0: float
    r: float
    x: float
    z2: str                      # "short", "open" or a reactance in ohm such as "+20" or "-20"
    r_b: float
    l_f: float
    c_f: float
    l_2: float | None
    c_2: float | None

    def tanks(self) -> list[tuple[float, float]]:
        return [(lt, 1.0 / ((2 * math.pi * (k + 1) * self.f0) ** 2 * lt)) for k, lt in enumerate(L_TANK)]


def z2_reactance(z2: str) -> float | None:
    """None for an open 2f0 (path removed), else the reactance at 2f0 in ohm."""
    if z2 == "open":
        return None
    if z2 == "short":
        return 0.0
    try:
        return float(z2)
    except ValueError:
        raise ValueError(f"2f0 termination {z2!r} is not short, open or a reactance in ohm") from None


def series_lc(x: float, w: float) -> tuple[float, float]:
    """Series L and C with reactance x at w, starting from L_SERIES resonant at w."""
    x_l = w * L_SERIES
    if x >= 0:
        return L_SERIES + x / w, 1.0 / (w * x_l)
    if x_l - x <= 0:
        raise ValueError(f"reactance {x} ohm cannot be made")
    return L_SERIES, 1.0 / (w * (x_l - x))


def design(r: float, x: float, z2: str, f0: float = 60e9) -> Tuner:
    if not (r > 0 and math.isfinite(r) and math.isfinite(x)):
        raise ValueError(f"load R = {r}, X = {x} is not a passive load")
    w = 2 * math.pi * f0
    x2 = z2_reactance(z2)
    l_2 = c_2 = None
    y_2 = 0j
    if x2 is not None:
        l_2, c_2 = series_lc(x2, 2 * w)
        y_2 = 1.0 / (1j * (w * l_2 - 1.0 / (w * c_2)))
    z_b = 1.0 / (1.0 / complex(r, x) - y_2)
    if z_b.real <= 0:
        raise ValueError(f"load {r} {x:+} j ohm cannot be made beside the 2f0 path")
    l_f, c_f = series_lc(z_b.imag, w)
    return Tuner(f0, r, x, z2, z_b.real, l_f, c_f, l_2, c_2)


def impedance(t: Tuner, f: float) -> complex:
    """What the collectors see at f: 0 where a path is a short, inf where every path is open."""
    w = 2 * math.pi * f
    paths = [complex(t.r_b, w * t.l_f - 1.0 / (w * t.c_f))]
    if t.l_2 is not None:
        paths.append(complex(0.0, w * t.l_2 - 1.0 / (w * t.c_2)))
    z_feed = 1.0 / (1.0 / R_CHOKE + 1.0 / (1j * w * L_CHOKE))
    for lt, ct in t.tanks():
        b = 1.0 / (w * lt) - w * ct
        if abs(b) * lt * w < 1e-9:           # a tank at its resonance
            z_feed = None
            break
        z_feed += 1.0 / (-1j * b)
    if z_feed is not None:
        paths.append(z_feed)
    if any(abs(z) < 1e-9 for z in paths):
        return 0j
    return 1.0 / sum(1.0 / z for z in paths)


def netlist(t: Tuner) -> str:
    """The tuner as SPICE lines between the collector node c, the supply node vdd's source and GND."""
    lines = [f"* tuner: R {t.r:g} ohm, X {t.x:+g} ohm at f0, 2f0 {t.z2}; written by lp.py",
             "VFEED feed 0 {vdd}",
             f"RCH feed f1 {R_CHOKE:.6g}",
             f"LCH feed f1 {L_CHOKE:.6g}"]
    nodes = ["f1", "f2", "f3", "c"]
    for k, (lt, ct) in enumerate(t.tanks()):
        lines += [f"LT{k + 1} {nodes[k]} {nodes[k + 1]} {lt:.6g}", f"CT{k + 1} {nodes[k]} {nodes[k + 1]} {ct:.6g}"]
    lines += [f"LF c nf {t.l_f:.9g}", f"CF nf rl {t.c_f:.9g}", f"RB rl 0 {t.r_b:.9g}"]
    if t.l_2 is not None:
        lines += [f"L2F c n2 {t.l_2:.9g}", f"C2F n2 0 {t.c_2:.9g}"]
    return "\n".join(lines) + "\n"
