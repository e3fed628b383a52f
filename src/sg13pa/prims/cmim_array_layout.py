"""An array of equal cap_cmim units (the kit's cmim PCell), all in parallel.

Units stand in a near-square grid, row 0 at the bottom. The bottom plates (Metal5) are one plane
under the whole array, wider by `margin_um` on every side; the top plates (TopMetal1, as the PCell
draws them) are joined by bridges half a plate wide, and the bottom row by a feed strip along its
lower edge. Both pins lie on that lower (south) edge, so that the current enters and leaves on one
side and its loop closes through the plates: the top-plate pin is the feed strip (TopMetal1), the
bottom-plate pin the plane's whole south margin (Metal5), a wide edge rather than a tab, because
C_b's loop inductance decides pa_output's stability.

`draw` returns the laygo2 design and the drawn geometry (Boxes, um); `record` turns the geometry
into the layout record (build/layout/<cell>.plates.json) from which the ESL is to be taken.
"""
from __future__ import annotations

import math

from ..tech import pcells
from ..tech.draw import Box, Canvas
from ..tech.rules import rule, snap
from ..tech.templates import CMIM, _key, nm

GAP_UM = 2.4          # MIM to MIM: over Mim.b, and the bottom plates' 0.6 um rims merge into the plane
FEED_H_UM = 2.0       # the feed strip along the bottom row (TopMetal1), at most a plate high
TOP, BOTTOM, DIELECTRIC = "TopMetal1", "Metal5", "MIM"


def grid(units: int) -> tuple[int, int]:
    cols = math.ceil(math.sqrt(units))
    return cols, math.ceil(units / cols)


def _unit_boxes(w_um: float, l_um: float) -> tuple[Box, Box]:
    """(MIM, top plate) of one PCell variant at its own origin, as the kit draws them."""
    g = pcells.geometry("cmim", _key({"w": f"{w_um:g}u", "l": f"{l_um:g}u"}))
    (mim,), (tm1,) = g["boxes"][(DIELECTRIC, "drawing")], g["boxes"][(TOP, "drawing")]
    return Box(*mim), Box(*tm1)


def draw(name: str, w_um: float, l_um: float, units: int, top_net: str, bottom_net: str, margin_um: float = 1.0):
    """Returns (laygo2 design, geometry): geometry holds 'plane' (Box), 'top' and 'mim' (a Box per
    unit), 'bridges' [(unit, unit, Box)], 'feed' ([units], Box), 'pins' {net: (layer, Box)}, 'grid'."""
    cv = Canvas(name)
    cols, rows = grid(units)
    px, py = snap(w_um + GAP_UM), snap(l_um + GAP_UM)
    mim0, tm0 = _unit_boxes(w_um, l_um)
    tops, mims = [], []
    params = {"w": f"{w_um:g}u", "l": f"{l_um:g}u"}
    for k in range(units):
        c, r = k % cols, k // cols
        inst = CMIM.generate(name=f"XC{k}", params=params)
        inst.xy = [nm(c * px), nm(r * py)]
        cv.dsn.append(inst)
        tops.append(tm0.moved(snap(c * px), snap(r * py)))
        mims.append(mim0.moved(snap(c * px), snap(r * py)))
    rim = rule("Mim_c")
    x1 = max(b.x1 for b in mims)
    y1 = max(b.y1 for b in mims)
    plane = Box(snap(-rim - margin_um), snap(-rim - margin_um), snap(x1 + rim + margin_um), snap(y1 + rim + margin_um))
    cv.rect(BOTTOM, plane)
    tm1_min, tm1_space = rule("TM1_a"), rule("TM1_b")
    row0 = list(range(min(cols, units)))
    feed = Box(tops[0].x0, tops[0].y0, tops[row0[-1]].x1, snap(tops[0].y0 + min(FEED_H_UM, tops[0].h)))
    bridges = []
    for k, b in enumerate(tops):
        c = k % cols
        right = k + 1 if c + 1 < cols and k + 1 < units else None
        above = k + cols if k + cols < units else None
        if right is not None:
            h = min(b.h, max(tm1_min, snap(b.h / 2)))
            y0 = snap(b.yc - h / 2)
            if k in row0 and y0 - feed.y1 < tm1_space:      # no slot under TM1.b between bridge and feed
                y0 = feed.y0
            bridges.append((k, right, Box(b.x1, y0, tops[right].x0, snap(b.yc + h / 2))))
        if above is not None:
            w = min(b.w, max(tm1_min, snap(b.w / 2)))
            bridges.append((k, above, Box(snap(b.xc - w / 2), b.y1, snap(b.xc + w / 2), tops[above].y0)))
    for _, _, bb in bridges:
        cv.rect(TOP, bb)
    if len(row0) > 1:
        cv.rect(TOP, feed)
    pins = {top_net: (TOP, feed),
            bottom_net: (BOTTOM, Box(plane.x0, plane.y0, plane.x1, snap(plane.y0 + margin_um)))}
    for net, (layer, b) in pins.items():
        cv.pin(layer, b, net)
    return cv.dsn, {"plane": plane, "top": tops, "mim": mims, "bridges": bridges, "feed": (row0, feed),
                    "pins": pins, "grid": (cols, rows)}


def _b(b: Box) -> list[float]:
    return [round(v, 4) for v in (b.x0, b.y0, b.x1, b.y1)]


def record(geo: dict, cell: str) -> dict:
    """The drawn geometry as JSON: boxes [x0, y0, x1, y1] in um, in the cell's coordinates."""
    plane = geo["plane"]
    row0, feed = geo["feed"]
    return {
        "cell": cell, "generator": "src/sg13pa/prims/cmim_array_layout.py",
        "units": len(geo["top"]), "grid": {"cols": geo["grid"][0], "rows": geo["grid"][1]},
        "width_um": round(plane.w, 4), "height_um": round(plane.h, 4),
        "layers": {"top": TOP, "bottom": BOTTOM, "dielectric": DIELECTRIC},
        "mim": [_b(b) for b in geo["mim"]],
        "top_plates": [{"layer": TOP, "box": _b(b)} for b in geo["top"]],
        "plane": {"layer": BOTTOM, "box": _b(plane)},
        "bridges": [{"layer": TOP, "box": _b(b), "joins": [i, j]} for i, j, b in geo["bridges"]],
        "feed": {"layer": TOP, "box": _b(feed), "joins": row0},
        "pins": {net: {"layer": layer, "box": _b(b)} for net, (layer, b) in geo["pins"].items()},
    }
