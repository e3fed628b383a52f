# -----------------------------------------------------------------------------
# compare.py  kit rppd unit against sg13pa.hand.rppd
# -----------------------------------------------------------------------------
"""Reads the ngspice logs of rppd_unit.sp, one per resistor corner, and compares each R with
sg13pa.hand.rppd.resistance_ohm for one unit of the design's [cb.damp] size.

    compare.py typ=RUN/typ/rppd_unit.log wcs=RUN/wcs/rppd_unit.log bcs=RUN/bcs/rppd_unit.log

Prints a Markdown table and the worst relative difference. Exits 1 if a log is missing or does not
hold exactly the unit line and the three temperatures with both currents, if the deck's unit is not
the design's, or if any |difference| exceeds LIMIT_REL.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import re
import sys

from sg13pa import design
from sg13pa.hand import rppd as hand
from sg13pa.prims import rppd as prim
from sg13pa.tech.kit import KitError

TEMPS_C = (-40.0, 27.0, 125.0)
CURRENTS = ("r_low", "r_bench")          # 10 uA and 2 mA in the deck
LIMIT_REL = 1e-5

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
UNIT = re.compile(rf"^unit w_um = {NUM} l_um = {NUM}\s*$")
TEMP = re.compile(rf"^temp_c = {NUM}\s*$")
VALUE = re.compile(rf"^(r_low|r_bench) = {NUM}\s*$")


class CompareError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    current: str
    sim_ohm: float
    hand_ohm: float

    @property
    def rel(self) -> float:
        return self.sim_ohm / self.hand_ohm - 1


def read_log(text: str) -> tuple[tuple[float, float], dict[tuple[float, str], float]]:
    """((w_um, l_um), {(temp_c, current): ohm}) from one log; anything short or doubled fails."""
    unit, values, temp = None, {}, None
    for ln in text.splitlines():
        ln = ln.strip()
        if m := UNIT.match(ln):
            if unit is not None:
                raise CompareError("two unit lines")
            unit = (float(m.group(1)), float(m.group(2)))
        elif m := TEMP.match(ln):
            temp = float(m.group(1))
        elif m := VALUE.match(ln):
            if temp is None:
                raise CompareError(f"{m.group(1)} before any temp_c line")
            key = (temp, m.group(1))
            if key in values:
                raise CompareError(f"{key} printed twice")
            r = float(m.group(2))
            if not (math.isfinite(r) and r > 0):
                raise CompareError(f"{key}: R = {r} ohm is not a positive number")
            values[key] = r
        elif ln.startswith(("r_low", "r_bench", "temp_c", "unit ")):
            raise CompareError(f"unreadable line: {ln!r}")
    if unit is None:
        raise CompareError("no unit line")
    want = {(t, c) for t in TEMPS_C for c in CURRENTS}
    if set(values) != want:
        raise CompareError(f"points {sorted(values)}, expected {sorted(want)}")
    return unit, values


def compare(logs: dict[str, str], w_um: float, l_um: float, cards: dict | None = None) -> list[Point]:
    points = []
    for corner, text in logs.items():
        (w, l), values = read_log(text)
        if not (math.isclose(w, w_um, rel_tol=1e-9) and math.isclose(l, l_um, rel_tol=1e-9)):
            raise CompareError(f"{corner}: the deck's unit is {w} x {l} um, the design's {w_um} x {l_um} um")
        card = (cards or {}).get(corner) or hand.read_card(corner)
        for (t, cur), r in sorted(values.items(), key=lambda kv: (kv[0][0], CURRENTS.index(kv[0][1]))):
            points.append(Point(corner, t, cur, r, hand.resistance_ohm(w_um, l_um, 1, "series", t, card)))
    return points


def worst(points: list[Point]) -> Point:
    if not points:
        raise CompareError("no points")
    return max(points, key=lambda p: abs(p.rel))


def table(points: list[Point]) -> str:
    rows = ["| corner | temp, degC | current | ngspice, ohm | hand, ohm | relative difference |",
            "|---|---|---|---|---|---|"]
    for p in points:
        cur = "10 uA" if p.current == "r_low" else "2 mA"
        rows.append(f"| {p.corner} | {p.temp_c:g} | {cur} | {p.sim_ohm:.8f} | {p.hand_ohm:.8f} | {p.rel:.2e} |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or any("=" not in a for a in args):
        print("usage: compare.py CORNER=LOG ...", file=sys.stderr)
        return 2
    try:
        logs = {}
        for a in args:
            corner, path = a.split("=", 1)
            if corner not in hand.CORNERS:
                raise CompareError(f"corner {corner!r}: not one of {sorted(hand.CORNERS)}")
            logs[corner] = pathlib.Path(path).read_text()
        unit = prim.from_design(design.load("pa_output"))
        points = compare(logs, unit.w_um, unit.l_um)
        w = worst(points)
    except (CompareError, KitError, OSError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(table(points))
    print(f"\nworst |difference| {abs(w.rel):.2e} at {w.corner}, {w.temp_c:g} degC, "
          f"{'10 uA' if w.current == 'r_low' else '2 mA'} (limit {LIMIT_REL:g})")
    return 0 if abs(w.rel) <= LIMIT_REL else 1


if __name__ == "__main__":
    sys.exit(main())
