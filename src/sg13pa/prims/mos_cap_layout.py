"""An array of sg13_lv nmos gate capacitors (the kit's nmos PCell): gate on one net, source,
drain and bulk on the ring's net.

Rows of units; under each row a GatPoly bar with contacts joins every unit's fingers to a
Metal1 gate strap, which runs to a Metal2 gate bus inside the ring's left side (its top end
is the pin). Over each row a Metal1 bar joins every source/drain strip and runs out to both
sides of the ring. The ring is guard_ring's p-tap form, as mirror_cc draws it. No DC flows: every
wire is the kit's minimum or the via's enclosure.
"""
from __future__ import annotations

import math

from ..tech.draw import Box, Canvas
from ..tech.rules import rule, snap
from ..tech.templates import NMOS, PTAP1, mos_geometry, nm
from . import guard_ring
from . import mirror_cc as mc

UNIT_GAP_X = 0.6
ROW_SPACE = 0.4
SD_BAR_H = 0.5
BUS_W = 0.5
BUS_GAP = 1.0
RING_W = 1.0
RING_GAP = 1.0
PIN_H = 2.0
TAP_SPACE = 0.4       # poly end to the row's tap diffusion
TAP_H = 0.5


def draw(name: str, w_um: float, l_um: float, ng: int, units: int, gate: str, bulk: str):
    """w_um per finger. Returns (laygo2 design, {net: (layer, Box)}, summary)."""
    cv = Canvas(name)
    pcell = mc.pcell_params("nmos", w_um, l_um, ng)
    mg = mos_geometry("nmos", pcell)
    a, d = rule("Cnt_a"), rule("Cnt_d")
    s_y0, s_y1 = min(s[1] for s in mg.strips), max(s[3] for s in mg.strips)
    p_y0 = min(f[1] for f in mg.fingers)
    c_y1 = snap(min(s_y0 - rule("M1_b") - rule("M1_c1"), p_y0 - d, mg.activ[1] - rule("Cnt_e")))
    c_y0 = snap(c_y1 - a)
    bar = Box(mg.fingers[0][0], snap(c_y0 - d), mg.fingers[-1][2], p_y0)
    pitch = a + rule("Cnt_b")
    n_c = int((bar.w - 2 * d - a) / pitch + 1e-9) + 1
    cx0 = snap(bar.xc - ((n_c - 1) * pitch + a) / 2)
    g0, g1 = snap(c_y0 - rule("M1_c1")), snap(c_y1 + rule("M1_c1"))
    g0 = min(g0, snap(g1 - rule("V1_a") - 2 * rule("V1_c1")))       # room for the Via1 to the gate bus
    # a ptap1 strip over every row, under its source/drain bar: no N+ diffusion is more than a
    # row from a substrate tie (LU.b, 20 um)
    p_y1 = max(f[3] for f in mg.fingers)
    tap0 = snap(p_y1 + TAP_SPACE)
    sd0, sd1 = snap(s_y1 - 0.2), snap(tap0 + TAP_H)
    px = snap(mg.activ[2] - mg.activ[0] + UNIT_GAP_X)
    py = snap(sd1 - min(bar.y0, g0) + ROW_SPACE)
    cols = max(1, min(units, round(math.sqrt(units * py / px))))
    rows = math.ceil(units / cols)

    for k in range(units):
        c, r = k % cols, k // cols
        x, y = c * px, r * py
        inst = NMOS.generate(name=f"XM{k}", params=pcell)
        inst.xy = [nm(x), nm(y)]
        cv.dsn.append(inst)
        cv.rect("GatPoly", bar.moved(x, y))
        for i in range(n_c):
            cv.rect("Cont", Box(snap(x + cx0 + i * pitch), y + c_y0, snap(x + cx0 + i * pitch + a), y + c_y1))
        for s in mg.strips:
            cv.rect("Metal1", Box(x + s[0], y + s[3] - 0.01, x + s[2], y + sd1))

    x_arr0, x_arr1 = min(0.0, bar.x0), (cols - 1) * px + max(mg.bbox[2], bar.x1)
    bus = Box(snap(x_arr0 - BUS_GAP - BUS_W), snap(g0), snap(x_arr0 - BUS_GAP), 0.0)
    y_top = (rows - 1) * py + sd1
    y_pin1 = snap(y_top + 1.0 + PIN_H)
    bus = Box(bus.x0, bus.y0, bus.x1, y_pin1)
    rx0, rx1 = snap(bus.x0 - RING_GAP - RING_W), snap(x_arr1 + RING_GAP)
    ry0, ry1 = snap(g0 - RING_GAP - RING_W), snap(y_pin1 + RING_GAP)
    for r in range(rows):
        y = r * py
        n_row = min(cols, units - r * cols)
        last = (n_row - 1) * px
        cv.rect("Metal1", Box(bus.x0, y + g0, last + bar.x1, y + g1))
        cv.cut_array("Via1", bus.xc, y + (g0 + g1) / 2, 1, 1, 0)
        cv.rect("Metal1", Box(snap(rx0 + RING_W), y + sd0, rx1, y + sd1))
        t = PTAP1.generate(name=f"XRTAP{r}", params={"w": f"{snap(last + mg.activ[2] - mg.activ[0]):g}u", "l": f"{TAP_H:g}u"})
        t.xy = [nm(mg.activ[0]), nm(y + tap0)]
        cv.dsn.append(t)
    cv.rect("Metal2", bus)

    ring = guard_ring.ring_params("p", Box(snap(rx0 + RING_W), snap(ry0 + RING_W), rx1, ry1), RING_W, bulk)
    guard_ring.draw(cv, ring, pin=False)
    pins = {gate: ("Metal2", Box(bus.x0, snap(y_pin1 - PIN_H), bus.x1, y_pin1)),
            bulk: ("Metal1", guard_ring.pin_box(ring))}
    for net, (layer, b) in pins.items():
        cv.pin(layer, b, net)
    summary = {"pcell": pcell, "units": units, "cols": cols, "rows": rows, "unit_pitch_x_um": px, "row_pitch_y_um": py,
               "gate_area_um2": round(units * w_um * ng * l_um, 1),
               "width_um": snap(rx1 + RING_W - rx0), "height_um": snap(ry1 + RING_W - ry0)}
    return cv.dsn, pins, summary
