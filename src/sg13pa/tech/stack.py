"""klayout.db drawing in um for cells that laygo2 does not place: rectangles, pins, and via
stacks that fill a crossing of two wires with as many cuts as fit, by the kit's rules."""
from __future__ import annotations

import klayout.db as db

from .draw import Box, cut_rules, metal_rules
from .layers import layer
from .rules import snap

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]      # CUTS[i] joins METALS[i] and METALS[i + 1]
DBU = 0.001


class Painter:
    """Shapes into one cell of a klayout.db layout, in um."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.ly, self.cell = ly, cell

    def rect(self, name: str, b: Box, purpose: str = "drawing"):
        if b.x1 <= b.x0 or b.y1 <= b.y0:
            raise ValueError(f"empty {name} rectangle {b}")
        self.cell.shapes(self.ly.layer(*layer(name, purpose))).insert(
            db.DBox(snap(b.x0), snap(b.y0), snap(b.x1), snap(b.y1)))

    def pin(self, name: str, b: Box, net: str):
        """Metal, pin shape and label: a port of the cell."""
        self.rect(name, b)
        self.rect(name, b, "pin")
        self.cell.shapes(self.ly.layer(*layer(name, "label"))).insert(
            db.DText(net, db.DTrans(snap(b.xc), snap(b.yc))))

    def cuts(self, cut: str, b: Box, enc_lo: float | None = None) -> int:
        """Fill b (less each metal's enclosure) with cuts; returns their count, or raises if none fit."""
        r = cut_rules(cut)
        enc = max(r["enc_lo"], r["enc_hi"]) if enc_lo is None else enc_lo
        pitch = r["a"] + r["b1"]
        nx = int((b.w - 2 * enc - r["a"]) / pitch + 1e-9) + 1
        ny = int((b.h - 2 * enc - r["a"]) / pitch + 1e-9) + 1
        if nx < 1 or ny < 1 or b.w - 2 * enc < r["a"] - 1e-9 or b.h - 2 * enc < r["a"] - 1e-9:
            raise ValueError(f"no {cut} fits in {b}")
        if nx * ny < r["nr"] * r["nr"]:          # small arrays may use the plain spacing
            pitch = r["a"] + r["b"]
            nx = int((b.w - 2 * enc - r["a"]) / pitch + 1e-9) + 1
            ny = int((b.h - 2 * enc - r["a"]) / pitch + 1e-9) + 1
            if nx * ny >= r["nr"] * r["nr"]:
                pitch = r["a"] + r["b1"]
                nx = int((b.w - 2 * enc - r["a"]) / pitch + 1e-9) + 1
                ny = int((b.h - 2 * enc - r["a"]) / pitch + 1e-9) + 1
        x0 = snap(b.xc - ((nx - 1) * pitch + r["a"]) / 2)
        y0 = snap(b.yc - ((ny - 1) * pitch + r["a"]) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(cut, Box(snap(x0 + i * pitch), snap(y0 + j * pitch),
                                   snap(x0 + i * pitch + r["a"]), snap(y0 + j * pitch + r["a"])))
        return nx * ny

    def stack(self, lo: str, hi: str, b: Box) -> int:
        """Metal on every layer from lo to hi over b, grown where a layer's minimum width or one
        cut with its enclosure needs more; cuts between. Returns the fewest cuts of any level."""
        i0, i1 = sorted((METALS.index(lo), METALS.index(hi)))
        inner = {}
        for i in range(i0, i1):
            r = cut_rules(CUTS[i])
            need = r["a"] + 2 * max(r["enc_lo"], r["enc_hi"])
            inner[i] = Box.centred(b.xc, b.yc, max(b.w, need), max(b.h, need))
        for i in range(i0, i1 + 1):
            wmin = metal_rules(METALS[i])[0]
            around = [bx for k, bx in inner.items() if k in (i - 1, i)] + [b]
            w = max(max(bx.w for bx in around), wmin)
            h = max(max(bx.h for bx in around), wmin)
            self.rect(METALS[i], Box.centred(b.xc, b.yc, w, h))
        return min((self.cuts(CUTS[i], inner[i]) for i in range(i0, i1)), default=0)


def bbox_of(ly: db.Layout, cell: db.Cell, name: str) -> Box | None:
    """Extent of one drawn layer of a cell, hierarchy included, in um."""
    idx = ly.find_layer(*layer(name))
    if idx is None:
        return None
    r = db.Region(cell.begin_shapes_rec(idx))
    if r.is_empty():
        return None
    b = r.bbox().to_dtype(DBU)
    return Box(b.left, b.bottom, b.right, b.top)
