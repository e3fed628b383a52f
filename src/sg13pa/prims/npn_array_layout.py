"""Layout of npn_array: units on a laygo2 placement grid, identical via stacks, per-net straps.

Floor plan (each row; the unit's origin is its emitter centre):
- emitter: Via2-Via4 on the PCell's Metal2 emitter pad, Metal5 jog to the net's slot, TopVia1
  to a TopMetal1 strap over the row (one strap per emitter net, two slots at most);
- collector: Via1 on a Metal1 pad over the C pin, a Metal2 riser to the channel above the
  row, Via2-TopVia2 to a TopMetal2 strap (one per collector net);
- base: Metal1 to the unit's left side, Via1, a Metal2 drop to a Metal1 strap in the channel
  below the row;
- straps of slot 0 run to vertical buses on the left, slot 1 to the right; a ptap1 ring
  around everything is the substrate tie, and dummies are shorted onto it.
Every unit's stack is the same, sized for the largest group current, so that reference and
output emitters see the same stack resistance; straps and buses are sized for their net's
current by the kit's DC current densities. The resistor network of every strap is recorded
for the hand analysis (build/layout/<cell>.straps.json).
"""
from __future__ import annotations

import dataclasses
import math

from ..tech import grids, pcells
from ..tech.draw import (Box, Canvas, array_extent, cut_rules, cuts_needed, metal_rules, width_for)
from ..tech.rules import ceil_to, rule, snap
from ..tech.templates import NPN13G2, nm
from . import guard_ring
from . import npn_array as na

B_STRAP_W = 0.30          # base straps carry base current only (uA)
B_STUB_W = 0.30
B_SLOT_PITCH = 0.90
BUS_GAP_CE = 1.0          # keeps collector and emitter buses from overlapping (C-E capacitance)
RING_W = 0.5              # substrate ring's diffusion width
RING_GAP = 1.0
PIN_H = 2.0
M1_LINK_H = 0.6           # dummy-to-ring Metal1


@dataclasses.dataclass
class UnitGeom:
    bb: Box
    cpin: Box
    bpin: Box
    em2: Box        # Metal2 emitter pad
    em1: Box        # Metal1 emitter contact
    e_via1_cuts: int  # the PCell's own Via1 cuts from the emitter Metal1 to the Metal2 pad


def unit_geometry(params: dict) -> UnitGeom:
    """Pins, emitter pads and the emitter Via1 count of one npn13G2 variant (na.pcell_params)."""
    nx = params["Nx"]
    g = pcells.geometry("npn13G2", tuple(sorted(params.items())))
    epin = Box(*g["pins"]["E"][2])

    def holding(key):
        for b in g["boxes"][key]:
            bx = Box(*b)
            if bx.x0 <= epin.xc <= bx.x1 and bx.y0 <= epin.yc <= bx.y1:
                return bx
        raise ValueError(f"npn13G2 Nx={nx}: no {key} shape under the emitter pin")

    em2 = holding(("Metal2", "drawing"))
    # the Metal1 emitter contacts lie inside the emitter pad's height; the first one takes the dummy short
    em1 = min((Box(*b) for b in g["boxes"][("Metal1", "drawing")] if em2.y0 <= b[1] and b[3] <= em2.y1),
              key=lambda b: b.x0, default=None)
    if em1 is None:
        raise ValueError(f"npn13G2 Nx={nx}: no Metal1 emitter contact")
    cuts = sum(1 for b in g["boxes"].get(("Via1", "drawing"), [])
               if em2.x0 <= b[0] and b[2] <= em2.x1 and em2.y0 <= b[1] and b[3] <= em2.y1)
    if cuts < 1:
        raise ValueError(f"npn13G2 Nx={nx}: no Via1 under the emitter's Metal2 pad")
    return UnitGeom(bb=Box(*g["bbox"]), cpin=Box(*g["pins"]["C"][2]), bpin=Box(*g["pins"]["B"][2]),
                    em2=em2, em1=em1, e_via1_cuts=cuts)


def _fill(cut: str, box: Box, enc: float) -> tuple[int, int, float]:
    """Largest cut array inside box with the given enclosure."""
    r = cut_rules(cut)
    for space in (r["b"], r["b1"]):
        pitch = r["a"] + space
        cols = int((box.w - 2 * enc - r["a"]) / pitch + 1e-9) + 1
        rows = int((box.h - 2 * enc - r["a"]) / pitch + 1e-9) + 1
        if cols < 1 or rows < 1:
            raise ValueError(f"no {cut} fits in {box}")
        if space == r["b1"] or not (cols > r["nr"] and rows > r["nr"]):
            return cols, rows, pitch
    raise AssertionError


def _square(cut: str, n: int) -> tuple[int, int, float]:
    r = cut_rules(cut)
    side = math.ceil(math.sqrt(n))
    return side, side, r["a"] + (r["b1"] if side > r["nr"] else r["b"])


@dataclasses.dataclass
class Plan:
    px: float
    py: float
    i_unit_ma: float
    y_e: dict
    w_e: dict
    y_c: dict
    w_c: dict
    y_b: dict
    e_fill: tuple
    tv1_fill: tuple
    c_v1: tuple
    c_via: tuple
    c_tv1: tuple
    c_tv2: tuple
    c_m5: float
    c_m34: float
    c_tm1: float
    c_via_y0: float
    x_b: float


def _row_current(p: na.ArrayParams, units, kind: str, net: str) -> float:
    worst = 0.0
    for r in range(len(p.pattern)):
        s = sum(u.group.strap_ma_per_emitter * p.nx for u in units
                if u.row == r and u.group and getattr(u.group, kind) == net)
        worst = max(worst, s)
    return worst


def _net_current(p: na.ArrayParams, units, kind: str, net: str) -> float:
    return sum(u.group.strap_ma_per_emitter * p.nx for u in units if u.group and getattr(u.group, kind) == net)


def plan(p: na.ArrayParams, ug: UnitGeom) -> Plan:
    units = na.units(p)
    i_u = max(g.strap_ma_per_emitter for g in p.groups) * p.nx
    tm1_w, tm1_s = metal_rules("TopMetal1")
    tm2_w, tm2_s = metal_rules("TopMetal2")
    _, mn_s = metal_rules("Metal2")
    tv1, tv2 = cut_rules("TopVia1"), cut_rules("TopVia2")

    # emitter stack: fill the PCell's pad; TopVia1 pad the same size as the emitter pad
    e_fill = _fill("Via2", ug.em2, cut_rules("Via2")["enc_lo"])
    tv1_fill = _fill("TopVia1", ug.em2, tv1["enc_lo"])
    for cut, (c, r, _) in (("Via2", e_fill), ("TopVia1", tv1_fill)):
        if c * r < cuts_needed(cut, i_u):
            raise na.ParamError(na.PRIM, "strap_ma_per_emitter x nx", i_u,
                                f"at most what the emitter pad's {c * r} {cut} cuts carry")
    tv1_ext = array_extent("TopVia1", *tv1_fill)
    e_strap_min = snap(tv1_ext[1] + 2 * tv1["enc_hi"])        # the strap runs along x: its width holds the array's height

    e_nets = na.nets(p.groups, "e")
    w_e = {n: max(e_strap_min, width_for("TopMetal1", _row_current(p, units, "e", n))) for n in e_nets}
    if len(e_nets) == 1:
        y_e = {e_nets[0]: snap(ug.em2.yc)}
    else:
        d = snap((sum(w_e.values()) / 2 + tm1_s) / 2 + 0.005)
        y_e = {e_nets[0]: snap(ug.em2.yc - d), e_nets[1]: snap(ug.em2.yc + d)}
    e_top = max(y_e[n] + w_e[n] / 2 for n in e_nets)
    e_bot = min(y_e[n] - w_e[n] / 2 for n in e_nets)
    e_m5_top = max(max(y_e.values()) + ug.em2.h / 2, ug.em2.y1)

    # collector stack
    c_v1 = _fill("Via1", Box(ug.cpin.x0, 0, ug.cpin.x1, 10), cut_rules("Via1")["enc_lo"])
    c_v1 = (c_v1[0], math.ceil(cuts_needed("Via1", i_u) / c_v1[0]), c_v1[2])
    c_via = _square("Via2", cuts_needed("Via2", i_u))
    c_tv1 = _square("TopVia1", cuts_needed("TopVia1", i_u))
    c_tv2 = _square("TopVia2", cuts_needed("TopVia2", i_u))
    c_m34 = snap(array_extent("Via2", *c_via)[0] + 2 * cut_rules("Via2")["enc_lo"])
    c_m5 = snap(max(c_m34, array_extent("TopVia1", *c_tv1)[0] + 2 * tv1["enc_lo"]))
    c_tm1 = snap(max(tm1_w, array_extent("TopVia1", *c_tv1)[0] + 2 * tv1["enc_hi"],
                     array_extent("TopVia2", *c_tv2)[0] + 2 * tv2["enc_lo"]))
    tv2_min_tm2 = array_extent("TopVia2", *c_tv2)[0] + 2 * tv2["enc_hi"]
    if width_for("Metal2", i_u) > ug.cpin.w:
        raise na.ParamError(na.PRIM, "strap_ma_per_emitter x nx", i_u, "at most what a Metal2 riser as wide as the C pin carries")
    c_via_y0 = snap(max(ug.cpin.y0 + cut_rules("Via1")["enc_lo"], ug.em2.y1 + mn_s + cut_rules("Via1")["enc_hi"]))

    c_nets = na.nets(p.groups, "c")
    w_c = {n: snap(max(tm2_w, tv2_min_tm2, width_for("TopMetal2", _row_current(p, units, "c", n)))) for n in c_nets}
    y_c, prev = {}, None
    for n in c_nets:
        if prev is None:
            y = max(e_top + tm1_s + c_tm1 / 2, e_m5_top + mn_s + c_m5 / 2)
        else:
            y = y_c[prev] + max((w_c[prev] + w_c[n]) / 2 + tm2_s, c_tm1 + tm1_s)
        y_c[n], prev = snap(y + 0.005), n
    c_top = y_c[prev] + max(c_tm1, w_c[prev]) / 2

    b_nets = na.nets(p.groups, "b")
    y_b = {n: snap(ug.bb.y0 - 0.5 - k * B_SLOT_PITCH) for k, n in enumerate(b_nets)}

    py = ceil_to(c_top + tm1_s - e_bot, 0.1)
    return Plan(px=snap(ug.bb.w), py=py, i_unit_ma=i_u, y_e=y_e, w_e=w_e, y_c=y_c, w_c=w_c, y_b=y_b,
                e_fill=e_fill, tv1_fill=tv1_fill, c_v1=c_v1, c_via=c_via, c_tv1=c_tv1, c_tv2=c_tv2,
                c_m5=c_m5, c_m34=c_m34, c_tm1=c_tm1, c_via_y0=c_via_y0, x_b=snap(ug.bb.x0 + 0.9))


def draw(p: na.ArrayParams, cell: str | None = None) -> tuple[Canvas, dict]:
    """Draw the array; returns the canvas (laygo2 design + strap network) and a summary of sizes."""
    ug = unit_geometry(na.pcell_params(p.nx, p.le_um, p.we_um))
    pl = plan(p, ug)
    cv = Canvas(cell or p.name)
    units = na.units(p)
    nrows, ncols = len(p.pattern), len(p.pattern[0])
    pg = grids.placement_grid("npn_array_units", pl.px, pl.py)
    # base routing grid: a Metal2 track at x_b in every column, Metal1 tracks at the B pin and at
    # each base strap of every row
    # (laygo2's grids repeat from 0, so tracks are taken modulo the row pitch)
    b_offsets = [ug.bpin.yc] + list(pl.y_b.values())
    b_tracks = sorted(snap(t % pl.py) for t in b_offsets)
    b_grid = grids.m1m2_grid("npn_array_base", [pl.x_b % pl.px], (0.0, pl.px), b_tracks, (0.0, pl.py),
                             B_STUB_W, [ug.bpin.h if t == snap(ug.bpin.yc % pl.py) else B_STRAP_W
                                        for t in b_tracks])

    def b_track(row: int, offset: float) -> int:
        """Index on b_grid of the track `offset` um above row `row`'s origin."""
        return (row + math.floor(offset / pl.py)) * len(b_tracks) + b_tracks.index(snap(offset % pl.py))

    b_col = math.floor(pl.x_b / pl.px)
    v = {c: cut_rules(c) for c in ("Via1", "Via2", "TopVia1", "TopVia2")}
    slot = {k: {n: i for i, n in enumerate(na.nets(p.groups, k))} for k in "ceb"}
    taps: dict[tuple, list] = {}           # (kind, net, row) -> [(x, node)]

    for u in units:
        inst = NPN13G2.generate(name=u.name, params=na.pcell_params(p.nx, p.le_um, p.we_um))
        cv.dsn.place(inst=inst, grid=pg, mn=[u.col, u.row])
        x, y = u.col * pl.px, u.row * pl.py
        em2, cpin, bpin = ug.em2.moved(x, y), ug.cpin.moved(x, y), ug.bpin.moved(x, y)
        if u.dummy:
            em1 = ug.em1.moved(x, y)
            cv.rect("Metal1", Box(em1.x0, bpin.y0, em1.x1, cpin.y1))     # C, B, E shorted
            continue
        g = u.group
        # emitter stack, from the PCell's emitter Metal1 through its own Via1 to the Metal2 pad
        ne = cv.net(g.e, "E")
        node = f"{g.e}:{u.name}"
        ne["taps"][u.name] = node
        cv.via(g.e, node, f"{node}:Metal2", "Via1", ug.e_via1_cuts)
        node = f"{node}:Metal2"
        cols, rows, pitch = pl.e_fill
        for lo, cut, hi in (("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")):
            cv.cut_array(cut, em2.xc, em2.yc, cols, rows, pitch)
            cv.rect(hi, em2)
            cv.via(g.e, node, f"{node}:{hi}", cut, cols * rows)
            node = f"{node}:{hi}"
        ye = y + pl.y_e[g.e]
        pad = Box(em2.x0, snap(ye - em2.h / 2), em2.x1, snap(ye + em2.h / 2))
        cv.rect("Metal5", Box(em2.x0, min(em2.y0, pad.y0), em2.x1, max(em2.y1, pad.y1)))
        if abs(ye - em2.yc) > 0.01:                 # a jog, not the grid snap of the pad's centre
            cv.seg(g.e, node, f"{node}:jog", "Metal5", abs(ye - em2.yc), em2.w)
            node = f"{node}:jog"
        cols, rows, pitch = pl.tv1_fill
        cv.cut_array("TopVia1", em2.xc, ye, cols, rows, pitch)
        tap = f"{g.e}:r{u.row}:c{u.col}"
        cv.via(g.e, node, tap, "TopVia1", cols * rows)
        taps.setdefault(("e", g.e, u.row), []).append((em2.xc, tap))

        # collector: Metal1 pad, Via1, Metal2 riser, stack to TopMetal2
        nc = cv.net(g.c, "C")
        node = f"{g.c}:{u.name}"
        nc["taps"][u.name] = node
        cols, rows, pitch = pl.c_v1
        vy0 = y + pl.c_via_y0
        ext = array_extent("Via1", cols, rows, pitch)
        v1box = cv.cut_array("Via1", cpin.xc, vy0 + ext[1] / 2, cols, rows, pitch)
        cv.rect("Metal1", Box(cpin.x0, cpin.y0, cpin.x1, max(cpin.y1, v1box.y1 + v["Via1"]["enc_lo"])))
        yc = y + pl.y_c[g.c]
        riser = Box(cpin.x0, v1box.y0 - v["Via1"]["enc_hi"], cpin.x1, yc + pl.c_m34 / 2)
        cv.rect("Metal2", riser)
        cv.via(g.c, node, f"{node}:Metal2", "Via1", cols * rows)
        cv.seg(g.c, f"{node}:Metal2", f"{node}:riser", "Metal2", yc - v1box.yc, cpin.w)
        node = f"{node}:riser"
        cols, rows, pitch = pl.c_via
        for cut, hi, size in (("Via2", "Metal3", pl.c_m34), ("Via3", "Metal4", pl.c_m34), ("Via4", "Metal5", pl.c_m5)):
            cv.cut_array(cut, cpin.xc, yc, cols, rows, pitch)
            cv.rect(hi, Box.centred(cpin.xc, yc, size, size))
            cv.via(g.c, node, f"{node}:{hi}", cut, cols * rows)
            node = f"{node}:{hi}"
        cols, rows, pitch = pl.c_tv1
        cv.cut_array("TopVia1", cpin.xc, yc, cols, rows, pitch)
        cv.rect("TopMetal1", Box.centred(cpin.xc, yc, pl.c_tm1, pl.c_tm1))
        cv.via(g.c, node, f"{node}:TopMetal1", "TopVia1", cols * rows)
        node = f"{node}:TopMetal1"
        cols, rows, pitch = pl.c_tv2
        cv.cut_array("TopVia2", cpin.xc, yc, cols, rows, pitch)
        tap = f"{g.c}:r{u.row}:c{u.col}"
        cv.via(g.c, node, tap, "TopVia2", cols * rows)
        taps.setdefault(("c", g.c, u.row), []).append((cpin.xc, tap))

        # base: Metal1 to the left, Via1, Metal2 drop, Via1 onto the strap
        nb = cv.net(g.b, "B")
        node = f"{g.b}:{u.name}"
        nb["taps"][u.name] = node
        xb = x + pl.x_b
        a1, e1 = v["Via1"]["a"], v["Via1"]["enc_lo"]
        cv.rect("Metal1", Box(snap(xb - a1 / 2 - e1), bpin.y0, bpin.x0 + 0.05, bpin.y1))
        ybs = y + pl.y_b[g.b]
        # Metal2 drop with a Via1 at each end, on the base routing grid
        k_pin, k_strap = b_track(u.row, ug.bpin.yc), b_track(u.row, pl.y_b[g.b])
        for obj in b_grid.route(mn=[[u.col + b_col, k_pin], [u.col + b_col, k_strap]], via_tag=[True, True]):
            cv.dsn.append(obj)
        cv.seg(g.b, node, f"{node}:m1", "Metal1", bpin.x0 - xb, bpin.h)
        cv.via(g.b, f"{node}:m1", f"{node}:Metal2", "Via1", 1)
        tap = f"{g.b}:r{u.row}:c{u.col}"
        cv.seg(g.b, f"{node}:Metal2", f"{node}:drop", "Metal2", bpin.yc - ybs, B_STUB_W)
        cv.via(g.b, f"{node}:drop", tap, "Via1", 1)
        taps.setdefault(("b", g.b, u.row), []).append((xb, tap))

    # Buses. A kind with two nets: slot 0 on the left, slot 1 on the right. A kind with one net:
    # both sides, joined by a bar over the top with the port at its centre, so that every row
    # strap is fed from both ends. Outwards from the array: emitter, collector (clear of the
    # emitter bus), base.
    real = [u for u in units if not u.dummy]
    c_min, c_max = min(u.col for u in real), max(u.col for u in real)
    tm1_s, tm2_s = metal_rules("TopMetal1")[1], metal_rules("TopMetal2")[1]
    e_half = max(pl.c_tm1, array_extent("TopVia1", *pl.tv1_fill)[0] + 2 * v["TopVia1"]["enc_hi"]) / 2
    c_half = max(pl.c_tm1, max(pl.w_c.values())) / 2
    inset = max(e_half, c_half) + max(tm1_s, tm2_s)      # clear of the other slot's strap ends
    x_in = {0: snap(c_min * pl.px + ug.em2.xc - inset), 1: snap(c_max * pl.px + ug.em2.xc + inset)}
    x_b_in = {0: snap(ug.bb.x0 - 0.3), 1: snap((ncols - 1) * pl.px + ug.bb.x1 + 0.3)}
    y_lo = snap(min(min(pl.y_b.values()) - B_STRAP_W, min(pl.y_e[n] - pl.w_e[n] / 2 for n in pl.y_e)) - 0.5)
    y_top = (nrows - 1) * pl.py + max(pl.y_c[n] + max(pl.w_c[n], pl.c_tm1) / 2 for n in pl.y_c)
    layer_of = {"e": "TopMetal1", "c": "TopMetal2", "b": "Metal2"}
    strap_layer = {"e": "TopMetal1", "c": "TopMetal2", "b": "Metal1"}
    sides = {(k, n): ((0, 1) if len(slot[k]) == 1 else (s,)) for k in "ecb" for n, s in slot[k].items()}
    width = {(k, n): (0.5 if k == "b" else width_for(layer_of[k], _net_current(p, units, k, n)))
             for (k, n) in sides}
    # Emitter buses: e_bus_scale x the EM width, and the same width per unit on every emitter net,
    # so that at equal emitter density the bus drops of reference and output match.
    n_units = {n: sum(1 for u in real if u.group.e == n) for n in slot["e"]}
    per_unit = max(width[("e", n)] * p.e_bus_scale / n_units[n] for n in slot["e"])
    for n in slot["e"]:
        width[("e", n)] = ceil_to(per_unit * n_units[n])
    y_bar = snap(y_top + max(tm1_s, tm2_s))          # clear of the top row's collector pads and straps
    bar_h = max((width[kn] for kn, sd in sides.items() if len(sd) == 2), default=0.0)
    y_pin1 = snap(y_bar + bar_h + 1.0 + PIN_H)
    buses, pins, outer = {}, [], dict(x_b_in)
    for side in (0, 1):
        edge = x_in[side]
        for kind in ("e", "c"):
            for net in [n for n in slot[kind] if side in sides[(kind, n)]]:
                w = width[(kind, net)]
                x0, x1 = (snap(edge - w), edge) if side == 0 else (edge, snap(edge + w))
                buses[(kind, net, side)] = Box(x0, y_lo, x1, y_pin1 if len(sides[(kind, net)]) == 1
                                               else snap(y_bar + w))
                edge = snap(x0 - BUS_GAP_CE) if side == 0 else snap(x1 + BUS_GAP_CE)
                outer[side] = min(outer[side], x0) if side == 0 else max(outer[side], x1)
        for net in [n for n in slot["b"] if side in sides[("b", n)]]:
            w = width[("b", net)]
            x0, x1 = (snap(x_b_in[side] - w), x_b_in[side]) if side == 0 else (x_b_in[side], snap(x_b_in[side] + w))
            buses[("b", net, side)] = Box(x0, y_lo, x1, y_pin1 if len(sides[("b", net)]) == 1 else snap(y_bar + w))
            outer[side] = min(outer[side], x0) if side == 0 else max(outer[side], x1)
    for (kind, net, side), box in buses.items():
        cv.rect(layer_of[kind], box)
        if len(sides[(kind, net)]) == 1:
            pins.append((layer_of[kind], Box(box.x0, snap(y_pin1 - PIN_H), box.x1, y_pin1), net))
    port_y = {}
    for (kind, net), sd in sides.items():
        if len(sd) == 2:
            left, right, w = buses[(kind, net, 0)], buses[(kind, net, 1)], width[(kind, net)]
            bar = Box(left.x0, y_bar, right.x1, snap(y_bar + w))
            cv.rect(layer_of[kind], bar)
            pins.append((layer_of[kind], Box.centred(bar.xc, bar.yc, min(PIN_H, bar.w), w), net))
            port_y[(kind, net)] = bar.yc
            for side, bb_ in ((0, left), (1, right)):
                cv.seg(net, f"{net}:bus{side}:top", f"{net}:port", layer_of[kind], abs(bar.xc - bb_.xc), w)
        else:
            port_y[(kind, net)] = y_pin1 - PIN_H / 2

    # straps per row, and their network
    ystrap = {"e": pl.y_e, "c": pl.y_c, "b": pl.y_b}
    for (kind, net, row), pts in sorted(taps.items()):
        pts.sort()
        sd = sides[(kind, net)]
        ys = row * pl.py + ystrap[kind][net]
        w = {"e": pl.w_e.get(net), "c": pl.w_c.get(net), "b": B_STRAP_W}[kind]
        end_half = {"e": e_half, "c": max(pl.c_tm1, w) / 2,
                    "b": v["Via1"]["a"] / 2 + v["Via1"]["enc_lo"]}[kind]
        x0 = buses[(kind, net, 0)].x0 if 0 in sd else pts[0][0] - end_half
        x1 = buses[(kind, net, 1)].x1 if 1 in sd else pts[-1][0] + end_half
        cv.rect(strap_layer[kind], Box(snap(x0), snap(ys - w / 2), snap(x1), snap(ys + w / 2)))
        for (xa, na_), (xb_, nb_) in zip(pts, pts[1:]):
            cv.seg(net, na_, nb_, strap_layer[kind], xb_ - xa, w)
        for side in sd:
            bx = buses[(kind, net, side)]
            near = pts[0] if side == 0 else pts[-1]
            bnode = f"{net}:bus{side}:r{row}"
            if kind == "b":
                cv.cut_array("Via1", bx.xc, ys, 1, 1, 0)
                cv.seg(net, near[1], f"{bnode}:m1", strap_layer[kind], abs(near[0] - bx.xc), w)
                cv.via(net, f"{bnode}:m1", bnode, "Via1", 1)
            else:
                cv.seg(net, near[1], bnode, strap_layer[kind], abs(near[0] - bx.xc), w)
    for (kind, net, side), bx in buses.items():
        rows_with = sorted({r for (k, n, r) in taps if k == kind and n == net})
        ys = {r: r * pl.py + ystrap[kind][net] for r in rows_with}
        for ra, rb in zip(rows_with, rows_with[1:]):
            cv.seg(net, f"{net}:bus{side}:r{ra}", f"{net}:bus{side}:r{rb}", layer_of[kind], ys[rb] - ys[ra], bx.w)
        top = rows_with[-1]
        if len(sides[(kind, net)]) == 2:
            cv.seg(net, f"{net}:bus{side}:r{top}", f"{net}:bus{side}:top", layer_of[kind],
                   port_y[(kind, net)] - ys[top], bx.w)
        else:
            cv.seg(net, f"{net}:bus{side}:r{top}", f"{net}:port", layer_of[kind], port_y[(kind, net)] - ys[top], bx.w)

    # substrate ring (guard_ring, p form) on the substrate net; dummies tied onto it
    rx0, rx1 = snap(outer[0] - RING_GAP - RING_W), snap(outer[1] + RING_GAP)
    ry0, ry1 = snap(y_lo - RING_GAP - RING_W), snap(y_pin1 + RING_GAP)
    guard_ring.draw(cv, guard_ring.ring_params("p", Box(snap(rx0 + RING_W), snap(ry0 + RING_W), rx1, ry1),
                                               RING_W, p.sub))
    for u in units:
        if not u.dummy:
            continue
        row = p.pattern[u.row]
        x, y = u.col * pl.px, u.row * pl.py
        em1 = ug.em1.moved(x, y)
        left = u.col < len(row) - len(row.lstrip(na.DUMMY))        # in the row's leading run
        xa, xb_ = (rx0 + RING_W, em1.x1) if left else (em1.x0, rx1)
        cv.rect("Metal1", Box(snap(xa), snap(em1.yc - M1_LINK_H / 2), snap(xb_), snap(em1.yc + M1_LINK_H / 2)))
    for layer, box, net in pins:
        cv.pin(layer, box, net)

    summary = dict(unit_pitch_x_um=pl.px, row_pitch_y_um=pl.py, unit_strap_ma=pl.i_unit_ma,
                   width_um=snap(rx1 + RING_W - rx0), height_um=snap(ry1 + RING_W - ry0),
                   emitter_strap_w_um=pl.w_e, collector_strap_w_um=pl.w_c,
                   bus_w_um={f"{k}:{n}:{'left' if sd == 0 else 'right'}": b_.w for (k, n, sd), b_ in buses.items()})
    return cv, summary
