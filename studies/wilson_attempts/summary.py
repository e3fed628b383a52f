# -----------------------------------------------------------------------------
# summary.py  phase margin and |Z(VB)| of the three attempts
# -----------------------------------------------------------------------------
"""Reads the run folders of `make -C studies/wilson_attempts` and prints the tables of figures.md.

    summary.py RUN

RUN/<attempt>/<bench>/<point>/figures.txt holds the runner's `name = value` lines; RUN/signoff/
<bench>/<point>/figures.txt the same from signoff's run of attempt 3. A run of attempt 1 or 2 without
figures stands as "no operating point" where its runner.err holds the runner's words for that.
Exits 1 if any other run has no figures, a figure is missing, doubled or not a finite number, a
margin comes without its crossing, or the driver's attempt 3 differs from signoff's by more than
SAME_REL in any figure.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import re
import sys

POINTS = ("fs_-40_2.2", "ff_-40_2.2", "ss_125_1.8", "ff_125_1.8", "tt_27_1.8", "ss_-40_1.8", "sf_125_1.8")
ATTEMPTS = {
    "a1": "1: PMOS-cascoded pull-up, Y dominant, 5.9 pF at VB",
    "a2_cd49": "2: as 1, half-width comparison, R_d 5 ohm + C_d 49 pF",
    "a2_cd98": "2: as 1, half-width comparison, R_d 5 ohm + C_d 98 pF",
    "a3": "3: the current design (cmp_c cascodes, M_pu alone, R_d 5 ohm + C_d 147 pF)",
}
ZBIAS = ("z_max_ohm", "z_quiescent_max_ohm", "z_sinking_max_ohm", "z_1khz_ohm", "z_100mhz_ohm",
         "z_peak_ohm", "z_peak_ghz", "re_z_min_ohm")
SAME_REL = 1e-6
NO_OP = "the operating point fails both ways"          # the runner's words
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class SummaryError(RuntimeError):
    pass


def read_figures(path: pathlib.Path) -> dict[str, float]:
    if not path.is_file():
        raise SummaryError(f"missing {path}")
    out: dict[str, float] = {}
    for ln in path.read_text().splitlines():
        m = FIGURE.match(ln.strip())
        if not m:
            continue
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}: {name} = {text}")
        if name in out:
            raise SummaryError(f"{path}: {name} printed twice")
        out[name] = value
    return out


def read_run(folder: pathlib.Path, attempt: str) -> dict[str, float] | None:
    """A run's figures, or None where the runner found no operating point for attempt 1 or 2."""
    figures = read_figures(folder / "figures.txt")
    if figures:
        return figures
    err = folder / "runner.err"
    if attempt != "a3" and err.is_file() and NO_OP in err.read_text():
        return None
    raise SummaryError(f"{folder}: no figures and no recorded failure to find the operating point")


@dataclasses.dataclass(frozen=True)
class Point:
    point: str
    zbias: dict[str, float] | None
    loop: dict[str, float] | None

    @property
    def pm_deg(self) -> float | None:
        return self.loop.get("pm_deg") if self.loop else None

    @property
    def margin(self) -> str:
        if self.loop is None:
            return "no operating point"
        if self.pm_deg is not None:
            return f"{self.pm_deg:.1f}"
        return "none: T(0) < 0" if self.loop["t_dc"] <= 0 else "none: no crossing"


def read_point(run: pathlib.Path, attempt: str, point: str) -> Point:
    zf, lf = run / attempt / "zbias" / point, run / attempt / "loop" / point
    z = read_run(zf, attempt)
    if z is not None:
        missing = [n for n in ZBIAS if n not in z]
        if missing:
            raise SummaryError(f"{zf}: no {', '.join(missing)}")
    lp = read_run(lf, attempt)
    if lp is not None:
        if "t_dc" not in lp:
            raise SummaryError(f"{lf}: no t_dc")
        if ("pm_deg" in lp) != ("ugf_mhz" in lp):
            raise SummaryError(f"{lf}: pm_deg and ugf_mhz come together or not at all")
        if "pm_deg" in lp and lp["t_dc"] <= 0:
            raise SummaryError(f"{lf}: a margin with T(0) = {lp['t_dc']}")
    return Point(point, z, lp)


def read_attempt(run: pathlib.Path, attempt: str) -> list[Point]:
    return [read_point(run, attempt, p) for p in POINTS]


def least_margin(points: list[Point]) -> Point | None:
    measured = [p for p in points if p.pm_deg is not None]
    return min(measured, key=lambda p: p.pm_deg) if measured else None


def worst_impedance(points: list[Point]) -> Point | None:
    run = [p for p in points if p.zbias is not None]
    return max(run, key=lambda p: p.zbias["z_max_ohm"]) if run else None


def least_real_part(points: list[Point]) -> Point | None:
    run = [p for p in points if p.zbias is not None]
    return min(run, key=lambda p: p.zbias["re_z_min_ohm"]) if run else None


def same(run: pathlib.Path) -> list[str]:
    """Where the driver's attempt 3 and signoff's differ (an empty list: they agree)."""
    out = []
    for bench in ("zbias", "loop"):
        for p in POINTS:
            a = read_figures(run / "a3" / bench / p / "figures.txt")
            b = read_figures(run / "signoff" / bench / p / "figures.txt")
            if set(a) != set(b):
                out.append(f"{bench} {p}: figures {sorted(a)} against signoff's {sorted(b)}")
                continue
            for n in a:
                if abs(a[n] - b[n]) > SAME_REL * max(abs(a[n]), abs(b[n])):
                    out.append(f"{bench} {p}: {n} {a[n]} against signoff's {b[n]}")
    return out


def point_label(point: str) -> str:
    process, temp, vdd = point.split("_")
    return f"{process}/{temp}/{vdd}"


def _at(p: Point, value: str) -> str:
    return f"{value} at {point_label(p.point)}"


def tables(attempts: dict[str, list[Point]]) -> str:
    rows = ["The worst of each attempt over the seven points (|Z| from 1 Hz to 100 MHz, quiescent and with",
            "0.8 mA forced into VB; the margin by Tian's probe, where T(0) > 0):", "",
            "| attempt | least phase margin, deg | no margin: T(0) < 0 | no margin: no crossing | no operating point (zbias / loop) | worst \\|Z(VB)\\|, ohm | least Re Z above 100 MHz, ohm |",
            "|---|---|---|---|---|---|---|"]
    for a, pts in attempts.items():
        lm, wz, rz = least_margin(pts), worst_impedance(pts), least_real_part(pts)
        neg = sum(p.loop is not None and p.loop["t_dc"] <= 0 for p in pts)
        nox = sum(p.loop is not None and p.loop["t_dc"] > 0 and p.pm_deg is None for p in pts)
        noz = sum(p.zbias is None for p in pts)
        nol = sum(p.loop is None for p in pts)
        pm = _at(lm, f"{lm.pm_deg:.1f}") if lm else "none measured"
        zmax = _at(wz, f"{wz.zbias['z_max_ohm']:.2f}") if wz else "none run"
        rez = _at(rz, f"{rz.zbias['re_z_min_ohm']:.2f}") if rz else "none run"
        rows.append(f"| {ATTEMPTS[a]} | {pm} | {neg} | {nox} | {noz} / {nol} | {zmax} | {rez} |")
    for a, pts in attempts.items():
        rows += ["", f"Attempt {ATTEMPTS[a]}, each point:", "",
                 "| point | T(0) | crossing, MHz | margin, deg | \\|Z\\| max, ohm (quiescent / sinking) | \\|Z\\| at 100 MHz, ohm | peak above 100 MHz, ohm at GHz | least Re Z, ohm |",
                 "|---|---|---|---|---|---|---|---|"]
        for p in pts:
            t0 = f"{p.loop['t_dc']:.4g}" if p.loop else "-"
            ugf = f"{p.loop['ugf_mhz']:.0f}" if p.loop and "ugf_mhz" in p.loop else "-"
            if p.zbias is None:
                zcols = "no operating point | - | - | -"
            else:
                z = p.zbias
                zcols = (f"{z['z_max_ohm']:.3f} ({z['z_quiescent_max_ohm']:.3f} / {z['z_sinking_max_ohm']:.3f}) | "
                         f"{z['z_100mhz_ohm']:.3f} | {z['z_peak_ohm']:.2f} at {z['z_peak_ghz']:.2f} | {z['re_z_min_ohm']:.2f}")
            rows.append(f"| {point_label(p.point)} | {t0} | {ugf} | {p.margin} | {zcols} |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: summary.py RUN", file=sys.stderr)
        return 2
    run = pathlib.Path(args[0])
    try:
        attempts = {a: read_attempt(run, a) for a in ATTEMPTS}
        differ = same(run)
    except SummaryError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(tables(attempts))
    print(f"\nAttempt 3 by this study's driver and by `signoff sim --schematic`: "
          f"{'equal in every figure' if not differ else 'different'} (tolerance {SAME_REL:g} relative).")
    for d in differ:
        print(f"error: {d}", file=sys.stderr)
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
