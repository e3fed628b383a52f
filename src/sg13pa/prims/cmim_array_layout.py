"""An array of equal cap_cmim units (the kit's cmim PCell), all in parallel.

Units stand in a near-square grid. The bottom plates (Metal5) are one plane under the whole
array, wider by `margin_um` on every side for the return path; the top plates (TopMetal1) are
joined by bridges half a plate wide. Pins: the top plate net on TopMetal1, the bottom plate
net on Metal5.
"""
from __future__ import annotations

import math

from ..tech.draw import Box, Canvas
from ..tech.rules import rule, snap
from ..tech.templates import CMIM, nm

GAP_UM = 2.4          # MIM to MIM: over Mim.b, and the bottom plates' 0.6 um rims merge into the plane


def grid(units: int) -> tuple[int, int]:
    cols = math.ceil(math.sqrt(units))
    return cols, math.ceil(units / cols)


def draw(name: str, w_um: float, l_um: float, units: int, top_net: str, bottom_net: str, margin_um: float = 1.0):
    """Returns (laygo2 design, {'plane': Box, 'top': [Box per unit], 'pins': {net: (layer, Box)}})."""
    cv = Canvas(name)
    cols, _ = grid(units)
    px, py = snap(w_um + GAP_UM), snap(l_um + GAP_UM)
    tops = []
    params = {"w": f"{w_um:g}u", "l": f"{l_um:g}u"}
    for k in range(units):
        c, r = k % cols, k // cols
        inst = CMIM.generate(name=f"XC{k}", params=params)
        inst.xy = [nm(c * px), nm(r * py)]
        cv.dsn.append(inst)
        tops.append(Box(snap(c * px + 0.18), snap(r * py + 0.18), snap(c * px + w_um - 0.18), snap(r * py + l_um - 0.18)))
    rim = rule("Mim_c")
    x1 = max(b.x1 for b in tops) + 0.18
    y1 = max(b.y1 for b in tops) + 0.18
    plane = Box(snap(-rim - margin_um), snap(-rim - margin_um), snap(x1 + rim + margin_um), snap(y1 + rim + margin_um))
    cv.rect("Metal5", plane)
    for k, b in enumerate(tops):
        c = k % cols
        right = k + 1 if c + 1 < cols and k + 1 < units else None
        above = k + cols if k + cols < units else None
        if right is not None:
            cv.rect("TopMetal1", Box(b.x1, snap(b.yc - b.h / 4), tops[right].x0, snap(b.yc + b.h / 4)))
        if above is not None:
            cv.rect("TopMetal1", Box(snap(b.xc - b.w / 4), b.y1, snap(b.xc + b.w / 4), tops[above].y0))
    pins = {top_net: ("TopMetal1", Box.centred(tops[0].xc, tops[0].yc, 2.0, 2.0)),
            bottom_net: ("Metal5", Box(plane.x0, plane.y0, snap(plane.x0 + margin_um), snap(plane.y0 + 2.0)))}
    for net, (layer, b) in pins.items():
        cv.pin(layer, b, net)
    return cv.dsn, {"plane": plane, "top": tops, "pins": pins}
