"""ESL of a drawn cmim_array from its plates record (build/layout/<cell>.plates.json).

The kit's cap_cmim model has a series R and no L, and Magic's extraction adds only C, so this is
the only figure that sees the plates' inductance. Both pins are on the array's south edge: the
current enters the top plates along the feed, runs north through each column of plates (and the
bridges between them), and returns south in the Metal5 plane beneath. Each unit takes an equal
share of the displacement current, spread evenly over its MIM area, so the current in a column
falls as it passes each plate. The column is cut into segments along y; each segment is a top bar
and a return bar of the same plan under it, carrying the current at its middle, and

    ESL = sum_i sum_j I_i I_j M_ij / I^2        (sg13pa.hand.inductance, mutual terms included)

which is the magnetic energy of that current distribution. Two bounds: the top electrode's current
in TopMetal1 (its Vmim-joined cover, the higher of the two: the upper figure) or in the MIM plate
itself (just over Metal5, across the MIM dielectric: the lower). Heights from the kit's stack. Uniform (DC) current in each bar; no skin effect; the
feeds beyond the pins are not included.

    python -m sg13pa.hand.cmim_esl build/layout/t_cmim_array.plates.json
"""
from __future__ import annotations

import json
import math
import pathlib
import sys

from ..tech.draw import Box
from . import inductance as ind

SEG_UM = 2.0
RETURN = "Metal5"


def _box(b) -> Box:
    x0, y0, x1, y1 = b
    return Box(x0, y0, x1, y1)


def _columns(rec: dict) -> list[dict]:
    """Columns of plates by x-range, bottom to top, with their MIM boxes and the bridges between them."""
    mims = [_box(m) for m in rec["mim"]]
    tops = [_box(t["box"]) for t in rec["top_plates"]]
    if len(mims) != len(tops) or not tops:
        raise ValueError("plates record: the MIM boxes and top plates must pair up, at least one")
    cols: dict[tuple, list[int]] = {}
    for k, t in enumerate(tops):
        cols.setdefault((round(t.x0, 3), round(t.x1, 3)), []).append(k)
    bridges = {tuple(sorted(b["joins"])): _box(b["box"]) for b in rec.get("bridges", [])}
    out = []
    for (x0, x1), ks in sorted(cols.items()):
        ks.sort(key=lambda k: tops[k].y0)
        out.append({"x": (x0, x1), "units": ks, "tops": [tops[k] for k in ks], "mims": [mims[k] for k in ks],
                    "bridges": [bridges.get(tuple(sorted((a, b)))) for a, b in zip(ks, ks[1:])]})
    return out


def segments(rec: dict, seg_um: float = SEG_UM) -> list[tuple[Box, float]]:
    """(plan box, current as a fraction of the array's) of every segment of the top conductor."""
    if seg_um <= 0:
        raise ValueError(f"segment length {seg_um} um: positive")
    n_units = len(rec["mim"])
    feed = _box(rec["feed"]["box"])
    out = []
    for col in _columns(rec):
        tops, mims, bridges = col["tops"], col["mims"], col["bridges"]
        y0, y1 = feed.yc, tops[-1].y1

        def current(y):
            """Current still to go north of y: each unit's share times its MIM area above y."""
            i = 0.0
            for m in mims:
                i += min(1.0, max(0.0, (m.y1 - y) / m.h)) / n_units
            return i

        def plan(y):
            for t in tops:
                if t.y0 <= y <= t.y1:
                    return t.x0, t.x1
            for t_lo, t_hi, br in zip(tops, tops[1:], bridges):
                if t_lo.y1 < y < t_hi.y0:
                    if br is None:
                        raise ValueError(f"plates record: no bridge between plates at y = {y:.2f} um")
                    return br.x0, br.x1
            return tops[0].x0, tops[0].x1                      # feed strip, under the first plate
        n = max(1, math.ceil((y1 - y0) / seg_um))
        h = (y1 - y0) / n
        for k in range(n):
            ya, yb = y0 + k * h, y0 + (k + 1) * h
            x0, x1 = plan((ya + yb) / 2)
            out.append((Box(x0, ya, x1, yb), current((ya + yb) / 2)))
    return out


def esl_ph(rec: dict, top_layer: str = "TopMetal1", seg_um: float = SEG_UM, stack=None) -> float:
    bars = []
    for box, i in segments(rec, seg_um):
        if i <= 0:
            continue
        bars.append((ind.layer_bar(top_layer, box, "y", stack), i))
        bars.append((ind.layer_bar(RETURN, box, "y", stack), -i))
    if not bars:
        raise ValueError("plates record: no current-carrying segment")
    return ind.loop_ph(bars)


def srf_ghz(esl_ph_: float, c_pf: float) -> float:
    return 1e3 / (2 * math.pi * math.sqrt(esl_ph_ * c_pf))


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python -m sg13pa.hand.cmim_esl PLATES.json ...", file=sys.stderr)
        return 2
    for a in args:
        rec = json.loads(pathlib.Path(a).read_text())
        hi, lo = esl_ph(rec, "TopMetal1"), esl_ph(rec, "MIM")
        c = rec["c_hand_pf"]
        print(f"{rec['cell']}: ESL {lo:.2f} to {hi:.2f} pH (MIM plate to TopMetal1 cover), C {c:.3f} pF, "
              f"self-resonance {srf_ghz(hi, c):.0f} to {srf_ghz(lo, c):.0f} GHz")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
