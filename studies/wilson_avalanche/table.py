# -----------------------------------------------------------------------------
# table.py  array base-node conductance table from array_gb logs
# -----------------------------------------------------------------------------
"""Reads the ngspice logs of array_gb.sp, one per HBT corner, and prints the Markdown table.

    table.py hbt_bcs=RUN/hbt_bcs/array_gb.log hbt_typ=... hbt_wcs=...

Exits 1 if a log is missing, if it lacks a point of the grid or holds one twice, if a point line
cannot be read, or if the sweep's slope and the central difference disagree by more than
AGREE_REL of the latter plus AGREE_ABS_MS.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import re
import sys

VCCO_V = (1.8, 2.0, 2.2)
TEMPS_C = (-40.0, 27.0, 125.0)
CORNERS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
AGREE_REL = 0.05
AGREE_ABS_MS = 0.001
FIELDS = ("vcco_v", "temp_c", "vb_v", "ic_ma", "ib_ua", "g_deriv_ms", "g_cdiff_ms")

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
POINT = re.compile(r"^point " + " ".join(f"{f} = {NUM}" for f in FIELDS) + r"\s*$")


class TableError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    vcco_v: float
    temp_c: float
    vb_v: float
    ic_ma: float
    ib_ua: float
    g_deriv_ms: float
    g_cdiff_ms: float

    def agrees(self) -> bool:
        return abs(self.g_deriv_ms - self.g_cdiff_ms) <= AGREE_REL * abs(self.g_cdiff_ms) + AGREE_ABS_MS


def read_log(corner: str, text: str) -> list[Point]:
    """The grid's nine points of one corner, in the grid's order."""
    found = {}
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln.startswith("point"):
            continue
        m = POINT.match(ln)
        if not m:
            raise TableError(f"{corner}: unreadable line {ln!r}")
        values = [float(v) for v in m.groups()]
        if not all(math.isfinite(v) for v in values):
            raise TableError(f"{corner}: a value that is not a number in {ln!r}")
        p = Point(corner, *values)
        key = (p.vcco_v, p.temp_c)
        if key in found:
            raise TableError(f"{corner}: point {key} printed twice")
        found[key] = p
    want = [(v, t) for v in VCCO_V for t in TEMPS_C]
    missing = [k for k in want if k not in found]
    if missing or len(found) != len(want):
        raise TableError(f"{corner}: points missing {missing} or not on the grid {sorted(set(found) - set(want))}")
    return [found[k] for k in want]


def table(points: list[Point]) -> str:
    rows = ["| HBT corner | VCCO, V | temp, degC | VB, V | I_B, uA | dI_B/dVB, mS (sweep) | dI_B/dVB, mS (+-2 mV) |",
            "|---|---|---|---|---|---|---|"]
    for p in points:
        rows.append(f"| {p.corner} | {p.vcco_v:.1f} | {p.temp_c:g} | {p.vb_v:.4f} | {p.ib_ua:.1f} | "
                    f"{p.g_deriv_ms:.3f} | {p.g_cdiff_ms:.3f} |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or any("=" not in a for a in args):
        print("usage: table.py CORNER=LOG ...", file=sys.stderr)
        return 2
    try:
        points = []
        for a in args:
            corner, path = a.split("=", 1)
            if corner not in CORNERS:
                raise TableError(f"corner {corner!r}: not one of {CORNERS}")
            points += read_log(corner, pathlib.Path(path).read_text())
    except (TableError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(table(points))
    bad = [p for p in points if not p.agrees()]
    for p in bad:
        print(f"error: {p.corner} {p.vcco_v:g} V {p.temp_c:g} degC: the sweep's slope {p.g_deriv_ms} mS and the "
              f"central difference {p.g_cdiff_ms} mS disagree", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
