"""Layout of t_wilson_bias: the bias core, pa_output's npn_array and C_b, hierarchical.

Every block is drawn by its own generator as its own cell and placed here with klayout.db:
npn_array (mirrored in x, so that C_REF and VB face the core), the rppd row (R_s, R_r, R_pu,
a dummy at each end), cmp_p, M_ec, cmp_c, cmp_n, M_dn, R_d and the C_d array in one row to its
right, tops aligned; C_b (cmim_array) right above the npn_array.

Routing (top cell): each block's pin rises straight up on its own metal (a ring net on Metal2
from a Via1 onto the ring) into a channel above every block, where each net with more than one
pin has its own horizontal track (Metal5; C_REF on TopMetal2, which the array's collector bus
is on) and a via stack at every crossing with its risers. Widths follow each net's current at
the kit's DC densities (tech/em.py).

C_b: its bottom plates are one Metal5 plane that reaches down over the npn_array's top ring
(via stacks onto it) and is joined by TopVia1 arrays to the array's two emitter buses
(TopMetal1, both GND here), raised to meet it; its top plates (TopMetal1) drop to the middle
of the array's base bar by one strap and a via stack. GND of the core reaches the plane on the
lowest track; the GND pin is on the output emitter bus.
"""
from __future__ import annotations

import dataclasses

import klayout.db as db

from ..tech import export, pcells
from ..tech.draw import Box, metal_rules, width_for
from ..tech.rules import snap
from ..tech.stack import Painter, bbox_of
from . import cmim_array_layout, mos_cap_layout, rppd_row_layout
from . import mirror_cc as mc
from . import npn_array as na
from . import wilson_bias as wb

BLOCK_GAP = 5.0          # between blocks: NWell and ring spacings with room
CHANNEL_GAP = 3.0        # block tops to the first track
SLOT_SPACE = 1.7         # track to track: over TopMetal1's 1.64 um for the stacks' pads
SLOT_MIN_H = 2.2         # a track's slot holds the TopMetal1 pad of a stack (1.26 um cut + enclosure)
TOP_MARGIN = 3.0
SIGNAL_MA = 1.0          # every net of the core but VCC, C_REF, VB and GND: under 1 mA
SINK_MA = 1.0            # M_dn's sink current at most
RING_TAP_W = 1.0
CB_GAP = 2.5             # npn_array's top ring to C_b's plates


@dataclasses.dataclass
class Term:
    net: str
    layer: str
    box: Box
    ring: bool = False


def currents(p: wb.WilsonParams, design: dict) -> dict:
    """DC current of each routed net in mA, from the design's bias; ParamError if an rppd unit is too narrow."""
    i_ref = na.design_i_ref_ma(design)
    wb.check_em(p, i_ref)                    # an rppd unit narrower than its current is refused
    iref = wb.iref_ma(p, i_ref)
    ru = wb.runit_ma(p, i_ref)
    out = {n: SIGNAL_MA for n in ("G", "R", "RPU", "RPM", "ZC", "SEC", "Z", "YD", "Y", "VD")}
    out.update(VCC=ru * (p.sense_units + 1) + iref, C_REF=ru * p.sense_units, VB=SINK_MA + iref,
               GND=SINK_MA + 4 * iref)
    return out


def _pins(dsn) -> dict:
    from laygo2.object.physical import Pin
    out = {}
    for obj in dsn.elements.values():
        if isinstance(obj, Pin):
            (x0, y0), (x1, y1) = obj.xy
            out.setdefault(obj.netname, (obj.layer[0], Box(min(x0, x1) / 1e3, min(y0, y1) / 1e3,
                                                            max(x0, x1) / 1e3, max(y0, y1) / 1e3)))
    return out


def _strip_labels(ly: db.Layout, cell: db.Cell):
    """Sub-cells keep their metal but no pins or labels: the top cell names the nets."""
    from ..tech.layers import table
    for (_, purpose), (ln, dt) in table().items():
        if purpose in ("pin", "label"):
            idx = ly.find_layer(ln, dt)
            if idx is not None:
                cell.shapes(idx).clear()


def _tbox(b: Box, t: db.DTrans) -> Box:
    d = db.DBox(b.x0, b.y0, b.x1, b.y1).transformed(t)
    return Box(snap(d.left), snap(d.bottom), snap(d.right), snap(d.top))


def blocks(p: wb.WilsonParams, cur: dict):
    """(cell name, laygo2 design, pins, kind) of each core block, left to right."""
    iref = cur["VB"] - SINK_MA
    mec = mc.mirror_params("wb_mec", "pmos", p.casc_p.w_um, p.casc_p.l_um, p.casc_p.ng, "Z", "SEC",
                           [mc.Group("A", "Y", "SEC")], ["A"], max(iref, 0.05))
    mdn = mc.mirror_params("wb_mdn", "nmos", p.sink.w_um, p.sink.l_um, p.sink.ng, "Y", "GND",
                           [mc.Group("A", "VB", "GND")], ["A"], SINK_MA)
    ru = cur["C_REF"] / p.sense_units
    rrow = rppd_row_layout.Row("wb_rppd", p.runit_w_um, p.runit_l_um,
                               tuple([("VCC", "C_REF")] * p.sense_units + [("VCC", "R"), ("VCC", "RPM"), ("RPU", "RPM")]),
                               ("VCC", "C_REF", "R", "RPU"), "VCC", cur, ru)
    rd = rppd_row_layout.Row("wb_rd", p.rd_w_um, p.rd_l_um, (("VB", "VD"),), ("VB", "VD"), None, cur, SINK_MA)
    out = []
    dsn, pins, _ = rppd_row_layout.draw(rrow)
    out.append(("wb_rppd", dsn, pins, None))
    for m, name in ((p.cmp_p, "wb_cmp_p"), (mec, "wb_mec"), (p.cmp_c, "wb_cmp_c"), (p.cmp_n, "wb_cmp_n"), (mdn, "wb_mdn")):
        dsn, _, _ = mc.mirror_cc(m, name)
        out.append((name, dsn, _pins(dsn), m.bulk))
    dsn, pins, _ = rppd_row_layout.draw(rd)
    out.append(("wb_rd", dsn, pins, None))
    dsn, pins, _ = mos_cap_layout.draw("wb_cd", p.cd.w_um, p.cd.l_um, p.cd.ng, p.cd_units, "VD", "GND")
    out.append(("wb_cd", dsn, pins, "GND"))
    return out


def draw(p: wb.WilsonParams, arr: na.ArrayParams, cb: wb.CbParams, design: dict, cell: str = "t_wilson_bias"):
    """Returns (klayout layout, top cell, summary)."""
    cur = currents(p, design)
    ly = pcells.new_layout()
    top = ly.create_cell(cell)
    pt = Painter(ly, top)
    terms: list[Term] = []

    # npn_array, mirrored in x, left edge at 0
    ndsn, _, nsizes, _ = na.npn_array(arr, "wb_npn_array")
    npins = _pins(ndsn)
    _, ncell = export.to_layout(ndsn, ly)
    _strip_labels(ly, ncell)
    nb = ncell.dbbox()
    tn = db.DTrans(db.DTrans.M90, nb.right, -nb.bottom)
    top.insert(db.DCellInstArray(ncell.cell_index(), tn))
    nbox = _tbox(Box(nb.left, nb.bottom, nb.right, nb.top), tn)
    np_ = {n: (lay, _tbox(b, tn)) for n, (lay, b) in npins.items()}
    y_top = nbox.y1

    # core blocks in a row, tops at the array's top
    x = nbox.x1 + BLOCK_GAP
    placed = {}
    for name, dsn, pins, ring in blocks(p, cur):
        _, c = export.to_layout(dsn, ly)
        _strip_labels(ly, c)
        b = c.dbbox()
        t = db.DTrans(snap(x - b.left), snap(y_top - b.top))
        top.insert(db.DCellInstArray(c.cell_index(), t))
        bb = _tbox(Box(b.left, b.bottom, b.right, b.top), t)
        placed[name] = bb
        for net, (lay, pb) in pins.items():
            if net == ring:
                m1 = bbox_of(ly, c, "Metal1")
                m1 = _tbox(m1, t)
                terms.append(Term(net, "Metal1", Box(m1.x0, snap(m1.y1 - 0.5), snap(m1.x0 + RING_TAP_W), m1.y1), ring=True))
            else:
                terms.append(Term(net, lay, _tbox(pb, t)))
        x = bb.x1 + BLOCK_GAP

    # npn_array's ports: C_REF, B (the bar's pin), E_REF / E_OUT, C_OUT
    c_ref = np_["C_REF"][1]
    b_pin = np_["B"][1]
    e_out, e_ref, c_out = np_["E_OUT"][1], np_["E_REF"][1], np_["C_OUT"][1]
    ring_top = Box(nbox.x0, snap(nbox.y1 - 0.5), nbox.x1, nbox.y1)

    # C_b above the array, its plane reaching down over the ring
    cdsn, cgeo = cmim_array_layout.draw("wb_cb", cb.w_um, cb.l_um, cb.units, "VB", "GND", margin_um=1.0)
    _, ccell = export.to_layout(cdsn, ly)
    _strip_labels(ly, ccell)
    cbb = ccell.dbbox()
    plane = cgeo["plane"]
    tm1_s = metal_rules("TopMetal1")[1]
    e_top = snap(ring_top.y1 + CB_GAP)                       # emitter buses rise to here
    cx = snap(b_pin.xc - cgeo["top"][0].xc)                 # the first plate right over the base bar
    cy = snap(e_top + tm1_s + 0.5 - (cgeo["top"][0].y0) )
    tcb = db.DTrans(cx, cy)
    top.insert(db.DCellInstArray(ccell.cell_index(), tcb))
    plane_t = _tbox(plane, tcb)
    tops_t = [_tbox(b, tcb) for b in cgeo["top"]]
    strip = Box(min(e_out.x0, plane_t.x0), ring_top.y0, max(e_ref.x1, plane_t.x1), plane_t.y0 + 1.0)
    pt.rect("Metal5", strip)
    # the reference emitters (GND) meet the plane; the output emitters stay apart on their E_OUT pin
    for eb in (e_out, e_ref):
        ext = Box(eb.x0, eb.y0, eb.x1, e_top)
        pt.rect("TopMetal1", ext)
    pt.cuts("TopVia1", Box(e_ref.x0, max(ring_top.y0, e_ref.y1), e_ref.x1, e_top), enc_lo=0.42)
    avoid = (b_pin.xc - 3.0, b_pin.xc + 3.0)
    n_ring_vias = 0
    for xs in (strip.x0 + 0.25 * strip.w, strip.x0 + 0.75 * strip.w):
        if avoid[0] < xs < avoid[1]:
            continue
        pt.stack("Metal1", "Metal5", Box.centred(xs, ring_top.yc, 3.0, 0.5))
        n_ring_vias += 1
    # top plates to the base bar: Metal2-Metal4 on the bar, Metal4 up, Metal4-TopMetal1, a TopMetal1 strap
    bar = Box.centred(b_pin.xc, b_pin.yc, 2.0, b_pin.h)
    pt.stack("Metal2", "Metal4", bar)
    yv = snap(b_pin.y1 + 1.0)
    pt.rect("Metal4", Box(bar.x0, bar.y0, bar.x1, snap(yv + 1.0)))
    pt.stack("Metal4", "TopMetal1", Box.centred(bar.xc, yv + 0.5, 2.0, 1.26))
    lowest = tops_t[0]
    pt.rect("TopMetal1", Box(bar.x0, snap(yv - 0.5), bar.x1, snap(lowest.y0 + 1.0)))

    # terminals of the array for the channel
    # the loop opens here: the reference collectors on CQ, the core's sense node (C_REF) on CS
    terms.append(Term("CQ", "TopMetal2", c_ref))
    terms.append(Term("VB", "Metal2", Box.centred(b_pin.xc, b_pin.yc, 0.5, b_pin.h)))

    # channel: one slot per net with two or more pins; single-pin port nets rise to the top
    nets = list(dict.fromkeys(t.net for t in terms))
    multi = [n for n in nets if sum(t.net == n for t in terms) > 1 or n == "GND"]
    multi.sort(key=lambda n: (n != "GND", n))
    y0 = snap(max(y_top, plane_t.y1) + CHANNEL_GAP)
    track, slot_y = {}, y0
    for n in multi:
        layer = "TopMetal2" if n == "C_REF" else "Metal5"
        w = snap(max(0.6, metal_rules(layer)[0], width_for(layer, cur.get(n, SIGNAL_MA))))
        h = max(w, SLOT_MIN_H)
        track[n] = (layer, snap(slot_y + h / 2), w)
        slot_y = snap(slot_y + h + SLOT_SPACE)
    y_end = snap(slot_y + TOP_MARGIN)

    for t in terms:
        riser_layer, b = t.layer, t.box
        if t.ring:
            w = snap(max(RING_TAP_W, width_for("Metal2", cur.get(t.net, SIGNAL_MA))))
            b = Box(b.x0, b.y0, snap(b.x0 + w), b.y1)
            pt.cuts("Via1", b)
            riser_layer = "Metal2"
        if t.net in track:
            layer, yt, w = track[t.net]
            y1 = snap(yt + w / 2)
            pt.rect(riser_layer, Box(b.x0, b.y0, b.x1, y1))
            pt.stack(riser_layer, layer, Box(b.x0, snap(yt - w / 2), b.x1, y1))
        else:
            pt.rect(riser_layer, Box(b.x0, b.y0, b.x1, y_end))
    ports = {"VCC": None, "IREF": None, "VB": None, "VCCO": None, "E_OUT": None, "CQ": None, "CS": None, "GND": None}
    for n, (layer, yt, w) in track.items():
        xs = [t.box.xc for t in terms if t.net == n]
        hw = max(t.box.w for t in terms if t.net == n) / 2 + 0.5
        x0, x1 = snap(min(xs) - hw), snap(max(xs) + hw)
        if n == "GND":
            x0 = min(x0, snap(plane_t.x1 - 3.0))
            pt.rect("Metal5", Box(snap(plane_t.x1 - 3.0), plane_t.y1 - 1.0, plane_t.x1, snap(yt)))
        pt.rect(layer, Box(x0, snap(yt - w / 2), x1, snap(yt + w / 2)))
        if n in ("VB", "C_REF"):
            ports["VB" if n == "VB" else "CS"] = (layer, Box(snap(x1 - 2.0), snap(yt - w / 2), x1, snap(yt + w / 2)))
    for t in terms:
        if t.net in ("VCC", "G", "CQ") and t.net not in track:
            ports[{"VCC": "VCC", "G": "IREF", "CQ": "CQ"}[t.net]] = (t.layer, Box(t.box.x0, snap(y_end - 2.0), t.box.x1, y_end))
    pt.rect("TopMetal2", Box(c_out.x0, c_out.y0, c_out.x1, y_end))
    ports["VCCO"] = ("TopMetal2", Box(c_out.x0, snap(y_end - 2.0), c_out.x1, y_end))
    ports["E_OUT"] = ("TopMetal1", Box(e_out.x0, snap(e_top - 2.0), e_out.x1, e_top))
    ports["GND"] = ("TopMetal1", Box(e_ref.x0, snap(e_top - 2.0), e_ref.x1, e_top))
    missing = [n for n, v in ports.items() if v is None]
    if missing:
        raise ValueError(f"{cell}: no pin drawn for {missing}")
    for net, (layer, b) in ports.items():
        pt.pin(layer, b, net)

    bb = top.dbbox()
    summary = {"width_um": round(bb.width(), 2), "height_um": round(bb.height(), 2),
               "net_ma": {k: round(v, 3) for k, v in cur.items()},
               "tracks": {n: {"layer": l, "w_um": w} for n, (l, _, w) in track.items()},
               "vcco_w_um": snap(c_out.w), "npn_array": nsizes,
               "cb_return": {"plane_w_um": snap(strip.w), "strip_h_um": snap(strip.h),
                             "plates_to_emitter_bus_um": snap(max(0.0, lowest.y0 - e_top)),
                             "ring_stacks": n_ring_vias},
               "blocks": {k: [v.x0, v.y0, v.x1, v.y1] for k, v in placed.items()}}
    return ly, top, summary

