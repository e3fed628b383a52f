"""Layout of mirror_cc: MOS units on a laygo2 placement grid, per-net Metal2 straps, Metal3 buses.

Floor plan (each row; the unit's origin is its PCell's, the diffusion's bottom-left corner):
- gate: a GatPoly bar under the fingers with a row of contacts, a Metal1 gate strap across the
  row's active units over the bars, and a Metal2 gate strap on top of it, joined by one Via1 a unit;
- source and drain: every Metal1 strip of a unit rises (on the routing grid) into the channel
  above the row, to the Metal2 strap of its net: sources on even strips, drains on odd ones.
  Every row holds a strap for every source and drain net, in the same place, so that rows
  match; groups on the same net share its strap;
- each strap runs to its net's Metal3 bus beside the array (nets alternate left and right),
  where the pin is; a strap of the bulk net (a source on it) drops instead onto the ring;
- dummies stand at the ends of a row: strips and gate bar shorted by Metal1, tied to the ring;
- the ring is guard_ring's p-tap (nmos) or n-tap (pmos, all inside its NWell) form, on the bulk net.
Strips, straps, buses and their vias are sized for the design's current per unit by the kit's
DC current densities (tech/em.py through tech/draw.py).
"""
from __future__ import annotations

import dataclasses
import math

from ..tech import em, grids
from ..tech.draw import Box, Canvas, cut_rules, cuts_needed, metal_rules, width_for
from ..tech.rules import ceil_to, rule, snap
from ..tech.templates import NMOS, PMOS, MosGeometry, mos_geometry, nm
from . import guard_ring
from . import mirror_cc as mc

UNIT_GAP_X = 0.6          # field between the diffusions of neighbouring units
TRACK_SPACE = 0.24        # Metal2 strap spacing (Mn.e, the wide-line value)
BUS_GAP = 1.0             # array edge to the first bus
BUS_SPACE = 0.5
RING_W = 1.0              # guard ring's diffusion width
RING_GAP = 1.0
NW_ENC = 0.5              # NWell beyond the ring's diffusion
PIN_H = 2.0
V2_EDGE = 0.05            # Via2/Via1 arrays kept this far inside a bus or ring strip (end-caps)
RING_KIND = {"nmos": "p", "pmos": "n"}
DEVICE_TEMPLATES = {"nmos": NMOS, "pmos": PMOS}


def _strip_current(i_unit: float, ng: int) -> float:
    """Largest current in one S/D strip: a strip between two fingers carries two fingers' share."""
    return i_unit if ng == 1 else 2 * i_unit / ng


def _strip_pitch(mg: MosGeometry) -> float:
    return snap(mg.strips[1][0] - mg.strips[0][0])


def unit_limit_ma(device: str, pcell: dict, ng: int) -> tuple[float, str]:
    """Largest current per unit: its busiest strip, widened to the strip pitch less the wide-line
    Metal1 spacing, at the kit's Metal1 DC density."""
    mg = mos_geometry(device, pcell)
    ws_max = snap(_strip_pitch(mg) - rule("M1_e"))
    i_strip = ws_max * em.limit("Metal1")
    share = 1.0 if ng == 1 else ng / 2
    return i_strip * share, (f"a Metal1 strip between fingers at most {ws_max:g} um wide at"
                             f" {em.limit('Metal1'):g} mA/um, {'one strip' if ng == 1 else f'2/{ng} of the unit current'}")


@dataclasses.dataclass
class Plan:
    mg: MosGeometry
    px: float
    py: float
    i_unit_ma: float
    i_strip_ma: float
    ws: float                 # Metal1 strip width, device to strap
    via_rows: int             # Via1 cuts (one column) from a strip to its strap
    bar: Box                  # gate poly bar, unit coordinates
    cont_x: list
    cont_y: tuple
    g_y: tuple                # gate straps (Metal1 and Metal2), y0 and y1
    y_t: dict                 # channel strap centre per net
    w_t: dict                 # channel strap width per net
    strips_y1: float


def _row_current(p: mc.MirrorParams, net: str) -> float:
    worst = 0.0
    for row in p.pattern:
        worst = max(worst, sum(p.ma_per_unit for ch in row if ch != mc.DUMMY and net in (p.group(ch).d, p.group(ch).s)))
    return worst


def _net_current(p: mc.MirrorParams, net: str) -> float:
    return sum(p.ma_per_unit * mc.unit_count(p, g.name) for g in p.groups if net in (g.d, g.s))


def plan(p: mc.MirrorParams) -> Plan:
    mg = mos_geometry(p.device, mc.pcell_params(p.device, p.w_um, p.l_um, p.ng))
    if len(mg.strips) != p.ng + 1 or len(mg.fingers) != p.ng:
        raise ValueError(f"{p.device} PCell drew {len(mg.strips)} strips and {len(mg.fingers)} fingers for ng={p.ng}")
    i_s = _strip_current(p.ma_per_unit, p.ng)
    ws = snap(max(rule("V1_a") + 2 * rule("V1_c"), width_for("Metal1", i_s)))
    via_rows = cuts_needed("Via1", i_s)
    s_y0 = min(s[1] for s in mg.strips)
    s_y1 = max(s[3] for s in mg.strips)
    p_y0 = min(f[1] for f in mg.fingers)
    p_y1 = max(f[3] for f in mg.fingers)
    a, d = rule("Cnt_a"), rule("Cnt_d")
    # gate contacts below the fingers: Metal1 strap clear of the strips, contact inside the
    # poly and clear of the diffusion (Cnt.e)
    c_y1 = snap(min(s_y0 - rule("M1_b") - rule("M1_c1"), p_y0 - d, mg.activ[1] - rule("Cnt_e")))
    c_y0 = snap(c_y1 - a)
    bar = Box(mg.fingers[0][0], snap(c_y0 - d), mg.fingers[-1][2], p_y0)
    if bar.w < a + 2 * d:
        bar = Box(snap(bar.xc - (a + 2 * d) / 2), bar.y0, snap(bar.xc + (a + 2 * d) / 2), bar.y1)
    pitch = a + rule("Cnt_b")
    n = int((bar.w - 2 * d - a) / pitch + 1e-9) + 1
    x0 = snap(bar.xc - ((n - 1) * pitch + a) / 2)
    cont_x = [snap(x0 + k * pitch) for k in range(n)]
    g_y = (snap(c_y0 - rule("M1_c1")), snap(c_y1 + rule("M1_c1")))

    # channel straps above the fingers, one per source and drain net
    via_h = grids.via1_extent(via_rows)[1]
    y_t, w_t, top = {}, {}, p_y1
    for net in mc.strap_nets(p):
        w = snap(max(metal_rules("Metal2")[0], via_h, width_for("Metal2", _row_current(p, net))))
        if net == p.bulk:
            # the bulk strap drops onto each ring side through as many Via1 as its row current needs
            r1 = cut_rules("Via1")
            pitch = r1["a"] + r1["b1"]
            cols = int((RING_W - 2 * V2_EDGE - r1["a"]) / pitch + 1e-9) + 1
            rows = math.ceil(cuts_needed("Via1", _row_current(p, net)) / cols)
            w = snap(max(w, r1["a"] + (rows - 1) * pitch + 2 * rule("V1_c")))
        y_t[net], w_t[net] = snap(top + TRACK_SPACE + w / 2), w
        top = snap(top + TRACK_SPACE + w)
    m1_top = max(y + max(via_h, grids.via1_extent(via_rows, "Metal1")[1]) / 2 + rule("V1_c1") for y in y_t.values())
    py = ceil_to(max(top + TRACK_SPACE - g_y[0], m1_top + rule("M1_e") - g_y[0], p_y1 + rule("Gat_b") - bar.y0), 0.01)
    pad = max(ws, grids.via1_extent(via_rows, "Metal1")[0])
    edge = snap((mg.strips[0][0] + mg.strips[0][2]) / 2 - mg.activ[0]) * 2      # strip centres to the diffusion ends
    px = ceil_to(mg.activ[2] - mg.activ[0] + max(UNIT_GAP_X, pad + rule("M1_e") - edge), 0.01)
    return Plan(mg=mg, px=px, py=py, i_unit_ma=p.ma_per_unit, i_strip_ma=i_s, ws=ws, via_rows=via_rows, bar=bar,
                cont_x=cont_x, cont_y=(c_y0, c_y1), g_y=g_y, y_t=y_t, w_t=w_t, strips_y1=s_y1)


def _via_fill(cut: str, box: Box, edge_x: float, edge_y: float, cuts: int) -> tuple[int, int, float]:
    """Cut array inside box (edge_x, edge_y in from its sides) with at least `cuts` cuts, or raise."""
    r = cut_rules(cut)
    pitch = r["a"] + r["b1"]
    cols = int((box.w - 2 * edge_x - r["a"]) / pitch + 1e-9) + 1
    rows = int((box.h - 2 * edge_y - r["a"]) / pitch + 1e-9) + 1
    if cols < 1 or rows < 1 or cols * rows < cuts:
        raise ValueError(f"{cuts} {cut} cuts do not fit in {box}")
    return cols, rows, pitch


def draw(p: mc.MirrorParams, cell: str | None = None) -> tuple:
    """Draw the mirror; returns the laygo2 design and a summary of sizes."""
    pl = plan(p)
    mg = pl.mg
    cv = Canvas(cell or p.name)
    pcell = mc.pcell_params(p.device, p.w_um, p.l_um, p.ng)
    units = mc.units(p)
    nrows, ncols = len(p.pattern), len(p.pattern[0])
    pg = grids.placement_grid("mirror_cc_units", pl.px, pl.py)

    # strip routing grid: a Metal1 track on every strip, Metal2 tracks at the strips' top and at
    # every channel strap (laygo2's grids repeat from 0, so tracks are taken modulo the pitch)
    xs = [snap((s[0] + s[2]) / 2) for s in mg.strips]
    y_offsets = {"top": pl.strips_y1, **pl.y_t}
    y_tracks = sorted({snap(v % pl.py) for v in y_offsets.values()})
    rg = grids.m1v_m2h_grid("mirror_cc_strips", xs, (0.0, pl.px), [pl.ws] * len(xs), y_tracks, (0.0, pl.py),
                            [max(metal_rules("Metal2")[0], pl.w_t.get(n, 0.0)) for n in _by_track(y_offsets, y_tracks, pl.py)],
                            pl.via_rows)

    def track(row: int, offset: float) -> int:
        return (row + math.floor(offset / pl.py)) * len(y_tracks) + y_tracks.index(snap(offset % pl.py))

    gvia = grids.via1(1)
    g0, g1 = pl.g_y
    tmpl = DEVICE_TEMPLATES[p.device]
    for u in units:
        cv.dsn.place(inst=tmpl.generate(name=u.name, params=pcell), grid=pg, mn=[u.col, u.row])
        x, y = u.col * pl.px, u.row * pl.py
        cv.rect("GatPoly", pl.bar.moved(x, y))
        for cx in pl.cont_x:
            cv.rect("Cont", Box(x + cx, y + pl.cont_y[0], snap(x + cx + rule("Cnt_a")), y + pl.cont_y[1]))
        if u.dummy:
            # strips, gate and (by the ring) bulk shorted
            cv.rect("Metal1", Box(x + mg.strips[0][0], y + g0, x + mg.strips[-1][2], y + g1))
            for s in mg.strips:
                cv.rect("Metal1", Box(x + s[0], y + g0, x + s[2], y + s[3]))
            continue
        for k, s in enumerate(mg.strips):
            net = u.group.s if k % 2 == 0 else u.group.d
            if pl.ws > s[2] - s[0]:
                cv.rect("Metal1", Box.centred(x + xs[k], y + (s[1] + s[3]) / 2, pl.ws, s[3] - s[1]))
            col = u.col * len(xs) + k
            for obj in rg.route(mn=[[col, track(u.row, pl.strips_y1)], [col, track(u.row, pl.y_t[net])]],
                                via_tag=[False, True]):
                cv.dsn.append(obj)
        v = gvia.generate(name=f"VG_{u.name}")
        v.xy = [nm(x + pl.bar.xc), nm(y + (g0 + g1) / 2)]
        cv.dsn.append(v)

    # extents of the unit array
    x_arr0 = min(mg.bbox[0], pl.bar.x0, 0.0)
    x_arr1 = (ncols - 1) * pl.px + max(mg.bbox[2], pl.bar.x1)
    y_lo = snap(g0 - 0.1)
    y_top = (nrows - 1) * pl.py + max([pl.y_t[n] + pl.w_t[n] / 2 for n in pl.y_t] + [pl.strips_y1])
    y_pin1 = snap(y_top + 1.0 + PIN_H)

    # buses: the gate, then every strap net but the bulk's, alternating left and right
    bus_nets = [p.gate] + [n for n in mc.strap_nets(p) if n not in (p.gate, p.bulk)]
    r2 = cut_rules("Via2")
    pitch2 = r2["a"] + r2["b1"]
    buses, edge = {}, {0: snap(x_arr0 - BUS_GAP), 1: snap(x_arr1 + BUS_GAP)}
    for i, net in enumerate(bus_nets):
        side = i % 2
        # crossings of the bus with its straps: (strap width, Via2 cuts)
        crossings = ([(g1 - g0, 1)] if net == p.gate else []) + \
            ([(pl.w_t[net], cuts_needed("Via2", _row_current(p, net)))] if net in pl.w_t else [])
        cols = max(math.ceil(cuts / (int((tw - 2 * rule("Vn_c") - r2["a"]) / pitch2 + 1e-9) + 1))
                   for tw, cuts in crossings)
        w = snap(max(metal_rules("Metal3")[0], width_for("Metal3", _net_current(p, net)),
                     r2["a"] + (cols - 1) * pitch2 + 2 * V2_EDGE))
        x0, x1 = (snap(edge[side] - w), edge[side]) if side == 0 else (edge[side], snap(edge[side] + w))
        buses[net] = (side, Box(x0, y_lo, x1, y_pin1))
        edge[side] = snap(x0 - BUS_SPACE) if side == 0 else snap(x1 + BUS_SPACE)
    outer = {0: min([x_arr0] + [b.x0 for s, b in buses.values() if s == 0]),
             1: max([x_arr1] + [b.x1 for s, b in buses.values() if s == 1])}
    rx0, rx1 = snap(outer[0] - RING_GAP - RING_W), snap(outer[1] + RING_GAP)
    ry0, ry1 = snap(y_lo - RING_GAP - RING_W), snap(y_pin1 + RING_GAP)

    def strap_span(net: str) -> tuple[float, float]:
        if net == p.bulk:
            return rx0, snap(rx1 + RING_W)
        side, b = buses[net]
        return (b.x0, snap(x_arr1)) if side == 0 else (snap(x_arr0), b.x1)

    def drop(net: str, y0: float, y1: float, cuts: int):
        """Via2 onto the net's bus, or Via1 onto both ring sides for the bulk net."""
        if net == p.bulk:
            for rx in (rx0, rx1):
                box = Box(rx, y0, snap(rx + RING_W), y1)
                cols, rows, pitch = _via_fill("Via1", box, V2_EDGE, rule("V1_c"), cuts)
                cv.cut_array("Via1", box.xc, box.yc, cols, rows, pitch)
            return
        _, b = buses[net]
        box = Box(b.x0, y0, b.x1, y1)
        cols, rows, pitch = _via_fill("Via2", box, V2_EDGE, rule("Vn_c"), cuts)
        cv.cut_array("Via2", box.xc, box.yc, cols, rows, pitch)

    for r in range(nrows):
        yr = r * pl.py
        row = p.pattern[r]
        active = [c for c, ch in enumerate(row) if ch != mc.DUMMY]
        if active:
            # gate straps: Metal1 over the bars of the row's active units, Metal2 on top to the bus
            cv.rect("Metal1", Box(active[0] * pl.px + pl.bar.x0, yr + g0, active[-1] * pl.px + pl.bar.x1, yr + g1))
            gx0, gx1 = strap_span(p.gate)
            cv.rect("Metal2", Box(gx0, yr + g0, gx1, yr + g1))
            drop(p.gate, yr + g0, yr + g1, 1)
        for net, yc in pl.y_t.items():
            sx0, sx1 = strap_span(net)
            b = Box(sx0, snap(yr + yc - pl.w_t[net] / 2), sx1, snap(yr + yc + pl.w_t[net] / 2))
            cv.rect("Metal2", b)
            drop(net, b.y0, b.y1, cuts_needed("Via1" if net == p.bulk else "Via2", _row_current(p, net)))
        # dummies: Metal1 from the gate-strap level to the ring on their side
        lead = len(row) - len(row.lstrip(mc.DUMMY))
        for c, ch in enumerate(row):
            if ch != mc.DUMMY:
                continue
            x = c * pl.px
            if c < lead:
                cv.rect("Metal1", Box(snap(rx0 + RING_W), yr + g0, x + mg.strips[-1][2], yr + g1))
            else:
                cv.rect("Metal1", Box(x + mg.strips[0][0], yr + g0, rx1, yr + g1))

    pins = []
    for net, (side, b) in buses.items():
        cv.rect("Metal3", b)
        pins.append(("Metal3", Box(b.x0, snap(y_pin1 - PIN_H), b.x1, y_pin1), net))

    # guard ring on the bulk net: p-tap around nmos, n-tap (with one NWell over everything) around pmos
    guard_ring.draw(cv, guard_ring.ring_params(RING_KIND[p.device], Box(snap(rx0 + RING_W), snap(ry0 + RING_W), rx1, ry1),
                                               RING_W, p.bulk, nwell_enc_um=NW_ENC))
    if p.device == "pmos":
        # one pSD over each row's units: no pSD gaps between neighbours
        psd = mg.psd
        for r in range(nrows):
            cv.rect("pSD", Box(psd[0], r * pl.py + psd[1], (ncols - 1) * pl.px + psd[2], r * pl.py + psd[3]))
    for layer, box, net in pins:
        cv.pin(layer, box, net)

    summary = dict(device=p.device, pcell=pcell, unit_pitch_x_um=pl.px, row_pitch_y_um=pl.py,
                   ma_per_unit=pl.i_unit_ma, strip_ma=round(pl.i_strip_ma, 4), strip_w_um=pl.ws,
                   strip_via1_cuts=pl.via_rows, strap_w_um=pl.w_t,
                   bus_w_um={n: snap(b.w) for n, (_, b) in buses.items()},
                   width_um=snap(rx1 + RING_W - rx0), height_um=snap(ry1 + RING_W - ry0))
    return cv.dsn, summary


def _by_track(y_offsets: dict, y_tracks: list, py: float) -> list:
    """The net (or 'top') of each routing-grid y track, in track order."""
    out = []
    for t in y_tracks:
        out.append(next(n for n, v in y_offsets.items() if snap(v % py) == t))
    return out
