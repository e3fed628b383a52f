# -----------------------------------------------------------------------------
# fit.py  crowding branch of the stub model fitted to filaments
# -----------------------------------------------------------------------------
"""Fits KAPPA and F_CROWD of sg13pa.hand.tm_stub to the filament solve (sg13pa.hand.tm_stub_check)
at the design sizes, 60 GHz, and prints model against solve at those and at the check sizes.
Exits 1 if the model as committed is more than FIT_TOL off at a design size.

    fit.py        (filament solves take 10 to 40 s a size)
"""
from __future__ import annotations

import sys

from scipy.optimize import least_squares

from sg13pa.hand import tm_stub
from sg13pa.hand import tm_stub_check as chk

F_HZ = 60e9
BAND_HZ = (1e3, 30e9, 60e9, 120e9)          # 1 kHz stands for DC
FIT_TOL = 0.05
# (tag, w, s, d) um: the former design sizes, the smallest and largest legal d at both design widths,
# the narrowest trace at both ends of d, and the widest trace at its largest d
CHECK_SIZES = [
    ("old tl_e", 6.0, 4.0, 26.0), ("old tl_out", 10.0, 6.0, 44.0),
    ("w6 d_min", 6.0, 4.0, 15.48), ("w6 d_max", 6.0, 4.0, 56.5),
    ("w10 d_min", 10.0, 6.0, 15.48), ("w10 d_max", 10.0, 6.0, 52.5),
    ("w2 d_min", 2.0, 2.1, 15.48), ("w2 d_max", 2.0, 2.1, 60.5),
    ("w30 d_max", 30.0, 2.1, 32.5),
]


def deviations(sizes, solves, kappa: float, f_crowd_hz: float) -> list[float]:
    """L and R deviations of the model from the solves at F_HZ, size by size."""
    out = []
    for (w, s, d), c in zip(sizes, solves, strict=True):
        m = tm_stub.model(w, s, d, kappa=kappa, f_crowd_hz=f_crowd_hz)
        out += [a.deviation for a in chk.compare(m.l_ph(F_HZ), m.r_ohm(F_HZ), c)]
    return out


def fit(sizes, solves) -> tuple[float, float]:
    """Least squares of the four deviations over (kappa, f_crowd)."""
    if len(sizes) != 2 or len(solves) != 2:
        raise ValueError(f"{len(sizes)} sizes and {len(solves)} solves: the fit takes the two design sizes")
    r = least_squares(lambda p: deviations(sizes, solves, p[0], p[1] * 1e9), [tm_stub.KAPPA, tm_stub.F_CROWD_HZ / 1e9],
                      bounds=([0.0, 0.1], [0.99, 60.0]))
    if not r.success:
        raise RuntimeError(f"fit did not converge: {r.message}")
    return float(r.x[0]), float(r.x[1]) * 1e9


def row(tag, w, s, d, c) -> tuple[str, float, float]:
    m = tm_stub.model(w, s, d)
    a_l, a_r = chk.compare(m.l_ph(c.f_hz), m.r_ohm(c.f_hz), c)
    f = "DC" if c.f_hz < 1e6 else f"{c.f_hz / 1e9:g}"
    line = (f"| {tag} | {w:g} / {s:g} / {d:g} | {f} | {c.l_ph:.2f} | {a_l.model:.2f} | {a_l.deviation:+.1%}"
            f" | {c.r_ohm:.4f} | {a_r.model:.4f} | {a_r.deviation:+.1%} | {c.q:.1f} | {m.q(c.f_hz):.1f} |")
    return line, a_l.deviation, a_r.deviation


def main() -> int:
    design = [(t, w, s, d) for t, w, s, d in chk.design_sizes()]
    bands = {sz: chk.loop_sweep(*sz[1:], BAND_HZ) for sz in design}
    at60 = [next(c for c in bands[sz] if c.f_hz == F_HZ) for sz in design]
    kappa, f_crowd = fit([sz[1:] for sz in design], at60)
    print(f"fitted at {', '.join(f'{t} ({w:g}, {s:g}, {d:g})' for t, w, s, d in design)}: "
          f"kappa {kappa:.4f}, f_crowd {f_crowd / 1e9:.3f} GHz; the model holds "
          f"{tm_stub.KAPPA:g} and {tm_stub.F_CROWD_HZ / 1e9:g} GHz")
    print()
    print("| size | w / s / d, um | f, GHz | filament L, pH | model L, pH | L dev. | filament R, ohm | model R, ohm"
          " | R dev. | filament Q | model Q |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    worst_design = 0.0
    for sz in design:
        for c in bands[sz]:
            line, dl, dr = row(*sz, c)
            print(line)
            if c.f_hz == F_HZ:
                worst_design = max(worst_design, abs(dl), abs(dr))
    for sz in CHECK_SIZES:
        print(row(*sz, chk.loop_lr(*sz[1:], F_HZ))[0])
    ok = worst_design <= FIT_TOL
    print(f"\nlargest deviation at the design sizes, 60 GHz: {worst_design:.1%} "
          f"({'within' if ok else 'PAST'} {FIT_TOL:.0%})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
