"""A row of equal rppd units (the kit's PCell), optionally a shorted dummy at each end.

Each unit's upper pad (P) and lower pad (M) rise on Metal1 to a Metal2 strap of its net:
nets of upper pads on straps above the row, of lower pads below it, one strap level per net.
A port net's strap runs to a Metal3 bus beside the row (ports alternate left and right) whose
top end is the pin; a net that is no port (a series joint) keeps its strap between its units, and
joints whose straps lie apart along the row share a strap level (a series chain of n units then
needs one joint level above and one below, not n - 1). Ports and the dummy net keep a level each.
A dummy's pads are shorted by Metal1 over its body and tied to the dummy net, so that LVS drops
it. Widths of stubs, straps and buses follow each net's current (tech/em.py). With ring_net the
row gets a p-tap ring (guard_ring) on that net, the substrate tie of a cell that holds only the row.
"""
from __future__ import annotations

import dataclasses

from ..tech import pcells
from ..tech.draw import Box, Canvas, cut_rules, cuts_needed, metal_rules, width_for
from ..tech.rules import snap
from ..tech.templates import RPPD, nm
from . import guard_ring

GAP_X = 1.2           # poly to poly between units: clear of pSD (pSD.b) and room for Metal1 stubs
STRAP_SPACE = 0.4
BUS_GAP = 1.0
BUS_SPACE = 0.5
PIN_H = 2.0
V_EDGE = 0.05
RING_W = 1.0          # p-tap ring width, as mirror_cc's rings
RING_GAP = 1.0        # every layer of the row (PCell implants and blocks included) to the ring's diffusion


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    w_um: float
    l_um: float
    units: tuple               # ((upper net, lower net), ...) left to right
    ports: tuple               # nets with a bus and a pin
    dummy_net: str | None      # None: no dummies
    net_ma: dict               # current of each net, for widths
    unit_ma: float             # current of one unit, for its stubs
    ring_net: str | None = None   # None: no ring (the row sits inside a cell's own rings)


def _params(r: Row) -> dict:
    return {"w": f"{r.w_um:g}u", "l": f"{r.l_um:g}u", "b": "0"}


def draw(r: Row):
    """Returns (laygo2 design, {port: (layer, Box)}, summary)."""
    cv = Canvas(r.name)
    cols = ([(None, None)] if r.dummy_net else []) + list(r.units) + ([(None, None)] if r.dummy_net else [])
    px = snap(r.w_um + GAP_X)
    pad_lo = (-0.43, -0.13)
    pad_hi = (r.l_um + 0.13, r.l_um + 0.43)
    ws = snap(min(r.w_um - 0.04, max(0.5, width_for("Metal1", r.unit_ma))))
    vcuts = cuts_needed("Via1", r.unit_ma)

    v1 = cut_rules("Via1")
    v1_pitch = v1["a"] + v1["b"]
    v1_cols = max(1, int((ws - 2 * v1["enc_lo"] - v1["a"]) / v1_pitch + 1e-9) + 1)
    v1_rows = -(-vcuts // v1_cols)
    strap_min = snap(v1["a"] + (v1_rows - 1) * v1_pitch + 2 * v1["enc_lo"])     # the stub's Via1 array with end-caps

    def net_w(net, metal):
        return snap(max(0.5, strap_min if metal == "Metal2" else 0.0, width_for(metal, r.net_ma.get(net, r.unit_ma))))

    up = [n for n in dict.fromkeys(u[0] for u in cols if u[0])]
    down = [n for n in dict.fromkeys(u[1] for u in cols if u[1])]
    if r.dummy_net and r.dummy_net not in up:
        up.append(r.dummy_net)
    hw_tap = max(ws, cut_rules("Via1")["a"] + 2 * V_EDGE) / 2
    span = {}                                         # (side, net) -> x extent of its strap's taps
    for c, (nu, nd) in enumerate(cols):
        xc = snap(c * px + r.w_um / 2)
        for key in (("u", nu or r.dummy_net), ("d", nd)):
            if key[1]:
                lo, hi = span.get(key, (xc, xc))
                span[key] = (min(lo, xc), max(hi, xc))
    m2_space = metal_rules("Metal2")[1]

    def joint_level(levels, key, w):
        """An earlier joint level (y, width, spans) this joint fits on, clear of its straps."""
        lo, hi = span[key][0] - hw_tap, span[key][1] + hw_tap
        for lv in levels:
            if w <= lv[1] and all(hi + m2_space <= a or b + m2_space <= lo for a, b in lv[2]):
                lv[2].append((lo, hi))
                return lv
        return None

    y_t, w_t = {}, {}
    edge = {"u": pad_hi[1], "d": pad_lo[0]}
    levels = {"u": [], "d": []}
    for side, nets in (("u", up), ("d", down)):
        sign = 1 if side == "u" else -1
        for n in nets:
            w = net_w(n, "Metal2")
            joint = n not in r.ports and n != r.dummy_net
            lv = joint_level(levels[side], (side, n), w) if joint else None
            if lv is None:
                y = snap(edge[side] + sign * (STRAP_SPACE + w / 2))
                edge[side] = snap(edge[side] + sign * (STRAP_SPACE + w))
                if joint:
                    lo, hi = span[(side, n)]
                    levels[side].append((y, w, [(lo - hw_tap, hi + hw_tap)]))
            else:
                y = lv[0]
            y_t[(side, n)], w_t[(side, n)] = y, w
    top, bot = edge["u"], edge["d"]

    taps: dict = {}
    for c, (nu, nd) in enumerate(cols):
        x = c * px
        inst = RPPD.generate(name=f"XR{c}", params=_params(r))
        inst.xy = [nm(x), 0]
        cv.dsn.append(inst)
        xc = snap(x + r.w_um / 2)
        if nu is None:                   # dummy: pads shorted over the body, then to the dummy net
            cv.rect("Metal1", Box.centred(xc, r.l_um / 2, ws, r.l_um + 0.86))
            nu = r.dummy_net
        ends = [("u", nu, pad_hi)] + ([("d", nd, pad_lo)] if nd else [])
        for side, net, (p0, p1) in ends:
            ys = y_t[(side, net)]
            hw = w_t[(side, net)] / 2
            y0, y1 = (p0, ys + hw) if side == "u" else (ys - hw, p1)
            cv.rect("Metal1", Box(snap(xc - ws / 2), snap(y0), snap(xc + ws / 2), snap(y1)))
            cv.cut_array("Via1", xc, ys, v1_cols, v1_rows, v1_pitch)
            taps.setdefault((side, net), []).append(xc)

    x_arr0, x_arr1 = -0.2, (len(cols) - 1) * px + r.w_um + 0.2
    y_pin1 = snap(top + BUS_GAP + PIN_H)
    buses, edge = {}, {0: snap(x_arr0 - BUS_GAP), 1: snap(x_arr1 + BUS_GAP)}
    for i, net in enumerate(n for n in dict.fromkeys(up + down) if n in r.ports):
        side = i % 2
        w = net_w(net, "Metal3")
        x0, x1 = (snap(edge[0] - w), edge[0]) if side == 0 else (edge[1], snap(edge[1] + w))
        lows = [y_t[k] - w_t[k] / 2 for k in y_t if k[1] == net]
        buses[net] = (side, Box(x0, snap(min(lows)), x1, y_pin1))
        edge[side] = snap(x0 - BUS_SPACE) if side == 0 else snap(x1 + BUS_SPACE)
    for (side, net), xs in taps.items():
        ys, w = y_t[(side, net)], w_t[(side, net)]
        hw = max(ws, cut_rules("Via1")["a"] + 2 * V_EDGE) / 2
        x0, x1 = min(xs) - hw, max(xs) + hw
        if net in buses:
            s, b = buses[net]
            x0, x1 = (b.x0, x1) if s == 0 else (x0, b.x1)
            cv.rect("Metal3", b)
            box = Box(b.x0, snap(ys - w / 2), b.x1, snap(ys + w / 2))
            r2 = cut_rules("Via2")
            pitch = r2["a"] + r2["b1"]
            nx = max(1, int((box.w - 2 * V_EDGE - r2["a"]) / pitch + 1e-9) + 1)
            ny = max(1, int((box.h - 2 * V_EDGE - r2["a"]) / pitch + 1e-9) + 1)
            cv.cut_array("Via2", box.xc, box.yc, nx, ny, pitch)
        cv.rect("Metal2", Box(snap(x0), snap(ys - w / 2), snap(x1), snap(ys + w / 2)))
    pins = {net: ("Metal3", Box(b.x0, snap(y_pin1 - PIN_H), b.x1, y_pin1)) for net, (_, b) in buses.items()}
    for net, (layer, b) in pins.items():
        cv.pin(layer, b, net)
    x_lo = min([x_arr0] + [b.x0 for _, b in buses.values()])
    x_hi = max([x_arr1] + [b.x1 for _, b in buses.values()])
    y_lo, y_hi = bot, y_pin1
    ring = None
    if r.ring_net:
        gb = pcells.geometry("rppd", tuple(sorted(_params(r).items())))["bbox"]
        body = Box(snap(min(x_lo, gb[0])), snap(min(bot, gb[1])), snap(max(x_hi, (len(cols) - 1) * px + gb[2])),
                   snap(max(y_pin1, gb[3])))
        ring = guard_ring.around("p", body, RING_GAP, RING_W, r.ring_net)
        guard_ring.draw(cv, ring)
        x_lo, y_lo, x_hi, y_hi = ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.outer.y1
        pins[r.ring_net] = ("Metal1", guard_ring.pin_box(ring))
    summary = {"unit": _params(r), "units": len(r.units), "dummies": 2 if r.dummy_net else 0,
               "strap_w_um": {f"{k[0]}:{k[1]}": v for k, v in w_t.items()},
               "bus_w_um": {n: snap(b.w) for n, (_, b) in buses.items()},
               "width_um": snap(x_hi - x_lo), "height_um": snap(y_hi - y_lo)}
    if ring:
        summary["ring"] = {"net": r.ring_net, "w_um": ring.w_um, "outer_um": [ring.outer.x0, ring.outer.y0,
                                                                              ring.outer.x1, ring.outer.y1]}
    return cv.dsn, pins, summary

