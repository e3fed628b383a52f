"""A stack of equal rppd units (the kit's PCell), for resistors of a few ohms.

A row (rppd_row_layout) feeds its units from straps that run along the whole row; for a 1 ohm
resistor of about 200 um of total width those straps alone would add ohms. Here the units sit
one above the other, upright, and each pair of neighbours shares the strap between them: no strap
is longer than a unit's head. A strap is Metal1 over unit i's upper pad, the gap and unit i + 1's
lower pad, with Metal2 to Metal5 on the same box and Via1 to Via4 arrays filling it, so that its
sheet resistance is that of five metals in parallel. Straps of port a run left into a bus of the
same five metals, straps of port b right into b's bus; a series joint's strap runs nowhere. A
shorted dummy below and above the units (Metal1 over its body) sits on its strap's net. Each
bus's pin is on Metal3 at its top; ring_net adds a p-tap ring (guard_ring), the substrate tie.
"""
from __future__ import annotations

import dataclasses

from ..tech import pcells
from ..tech.draw import Box, Canvas, cut_rules, width_for
from ..tech.rules import snap
from ..tech.templates import RPPD, nm
from . import guard_ring

PAD_LO = (-0.43, -0.13)     # the PCell's lower Metal1 pad, from the body's lower edge
PAD_HI = (0.13, 0.43)       # upper pad, from the body's upper edge
GAP_Y = 2.4                 # poly to poly between units (the row's 1.2 um doubled: a taller strap)
BUS_GAP = 1.0               # a unit's pads to a bus
BUS_MIN = 4.0
BUS_SCALE = 2.0             # buses twice their EM width: each adds some 2 % to a 1 ohm stack, not 4 % (hand, datasheet)
PIN_H = 2.0
V_EDGE = 0.05
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")
PIN_METAL = "Metal3"
RING_W = 1.0
RING_GAP = 1.0


@dataclasses.dataclass(frozen=True)
class Stack:
    name: str
    w_um: float
    l_um: float
    straps: tuple              # net of each strap, bottom to top: unit i joins straps i and i + 1
    a: str                     # port whose straps run left
    b: str                     # port whose straps run right
    i_ma: float                # current of each port, for the buses
    ring_net: str | None = None


def _params(s: Stack) -> dict:
    return {"w": f"{s.w_um:g}u", "l": f"{s.l_um:g}u", "b": "0"}


def pitch_um(s: Stack) -> float:
    return snap(s.l_um + (PAD_HI[1] - PAD_LO[0]) + GAP_Y)


def _fill(cv: Canvas, cut: str, b: Box) -> int:
    """Cuts filling box b, V_EDGE in from its edges at the large-array pitch."""
    r = cut_rules(cut)
    pitch = r["a"] + r["b1"]
    edge = max(V_EDGE, r["enc_lo"], r["enc_hi"])
    nx = int((b.w - 2 * edge - r["a"]) / pitch + 1e-9) + 1
    ny = int((b.h - 2 * edge - r["a"]) / pitch + 1e-9) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no {cut} fits in {b}")
    cv.cut_array(cut, b.xc, b.yc, nx, ny, pitch)
    return nx * ny


def _metals(cv: Canvas, b: Box) -> int:
    """Metal1 to Metal5 on b with via arrays between; returns the cuts per level."""
    for m in METALS:
        cv.rect(m, b)
    return min(_fill(cv, c, b) for c in CUTS)


def draw(s: Stack):
    """Returns (laygo2 design, {port: (layer, Box)}, summary)."""
    cv = Canvas(s.name)
    n = len(s.straps) - 1
    py = pitch_um(s)
    x0m, x1m = 0.02, snap(s.w_um - 0.02)          # the pads' Metal1 extent
    bus_w = snap(max(BUS_MIN, BUS_SCALE * width_for(PIN_METAL, s.i_ma)))
    xa1 = snap(x0m - BUS_GAP)
    xa0 = snap(xa1 - bus_w)
    xb0 = snap(x1m + BUS_GAP)
    xb1 = snap(xb0 + bus_w)
    # rows: dummy, units 0 .. n - 1, dummy; unit k's body starts at y = k * py (the dummies at -1 and n)
    for k in range(-1, n + 1):
        inst = RPPD.generate(name=f"XR{k + 1}", params=_params(s))
        inst.xy = [0, nm(k * py)]
        cv.dsn.append(inst)
    for k in (-1, n):                                    # dummies: pads shorted over the body
        y = k * py
        cv.rect("Metal1", Box(x0m, snap(y + PAD_LO[0]), x1m, snap(y + s.l_um + PAD_HI[1])))
    cuts = []
    for i, net in enumerate(s.straps):                 # strap i: unit i - 1's upper pad to unit i's lower pad
        y0 = snap((i - 1) * py + s.l_um + PAD_HI[0])
        y1 = snap(i * py + PAD_LO[1])
        lo = xa0 if net == s.a else x0m
        hi = xb1 if net == s.b else x1m
        cuts.append(_metals(cv, Box(lo, y0, hi, y1)))
    y_bot = snap(-py + PAD_LO[0])
    y_top = snap(n * py + s.l_um + PAD_HI[1])
    y_pin1 = snap(y_top + PIN_H + BUS_GAP)
    pins = {}
    for net, (b0, b1) in ((s.a, (xa0, xa1)), (s.b, (xb0, xb1))):
        for m in METALS:
            cv.rect(m, Box(b0, y_bot, b1, y_pin1))
        top = Box(b0, snap(y_pin1 - PIN_H), b1, y_pin1)
        for c in CUTS:
            _fill(cv, c, top)
        cv.pin(PIN_METAL, top, net)
        pins[net] = (PIN_METAL, top)
    x_lo, y_lo, x_hi, y_hi = xa0, y_bot, xb1, y_pin1
    ring = None
    if s.ring_net:
        gb = pcells.geometry("rppd", tuple(sorted(_params(s).items())))["bbox"]
        body = Box(snap(min(x_lo, gb[0])), snap(min(y_lo, -py + gb[1])), snap(max(x_hi, gb[2])),
                   snap(max(y_hi, n * py + gb[3])))
        ring = guard_ring.around("p", body, RING_GAP, RING_W, s.ring_net)
        guard_ring.draw(cv, ring)
        pins[s.ring_net] = ("Metal1", guard_ring.pin_box(ring))
        x_lo, y_lo, x_hi, y_hi = ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.outer.y1
    summary = {"unit": _params(s), "units": n, "dummies": 2, "arrangement": "stack", "pitch_um": py,
               "strap_h_um": snap(py - s.l_um - (PAD_HI[0] - PAD_LO[1])), "bus_w_um": bus_w,
               "strap_cuts_min": min(cuts), "width_um": snap(x_hi - x_lo), "height_um": snap(y_hi - y_lo)}
    if ring:
        summary["ring"] = {"net": s.ring_net, "w_um": ring.w_um,
                           "outer_um": [ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.outer.y1]}
    return cv.dsn, pins, summary
