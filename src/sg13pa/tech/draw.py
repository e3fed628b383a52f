"""Drawing on a laygo2 design in um: rectangles, via arrays sized by current, pins, and the
resistor network of every strap drawn (for the hand analysis of strap resistance)."""
from __future__ import annotations

import dataclasses
import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from . import em
from .rules import ceil_to, rule, snap
from .templates import nm


def cut_rules(cut: str) -> dict:
    """size, space, space in large arrays, enclosure below, enclosure above (um)."""
    if cut in ("Via1", "Via2", "Via3", "Via4"):
        return dict(a=rule("Vn_a"), b=rule("Vn_b"), b1=rule("Vn_b1"), nr=int(rule("Vn_b1_nr")),
                    enc_lo=rule("Vn_c1"), enc_hi=rule("Vn_c1"))
    if cut == "TopVia1":
        return dict(a=rule("TV1_a"), b=rule("TV1_b"), b1=rule("TV1_b"), nr=99,
                    enc_lo=rule("TV1_c"), enc_hi=rule("TV1_d"))
    if cut == "TopVia2":
        return dict(a=rule("TV2_a"), b=rule("TV2_b"), b1=rule("TV2_b"), nr=99,
                    enc_lo=rule("TV2_c"), enc_hi=rule("TV2_d"))
    raise KeyError(cut)


def metal_rules(metal: str) -> tuple[float, float]:
    """(minimum width, spacing used here) in um; M2-M5 spacing is the wide-line value."""
    return {"Metal1": (rule("M1_a"), rule("M1_e")), "TopMetal1": (rule("TM1_a"), rule("TM1_b")),
            "TopMetal2": (rule("TM2_a"), rule("TM2_b"))}.get(metal, (rule("Mn_a"), rule("Mn_e")))


def cuts_needed(cut: str, i_ma: float) -> int:
    return max(1, math.ceil(i_ma / em.limit(cut) - 1e-9))


def width_for(metal: str, i_ma: float) -> float:
    """Smallest legal width that carries i_ma by the kit's DC density."""
    return snap(max(metal_rules(metal)[0], ceil_to(i_ma / em.limit(metal))))


def array_extent(cut: str, cols: int, rows: int, pitch: float) -> tuple[float, float]:
    a = cut_rules(cut)["a"]
    return snap(a + (cols - 1) * pitch), snap(a + (rows - 1) * pitch)


@dataclasses.dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @staticmethod
    def centred(xc, yc, w, h):
        return Box(snap(xc - w / 2), snap(yc - h / 2), snap(xc + w / 2), snap(yc + h / 2))


class Canvas:
    """A laygo2 design plus the strap network, drawn in um."""

    def __init__(self, name: str, libname: str = "sg13pa"):
        self.dsn = Design(name=name, libname=libname)
        self.nets: dict[str, dict] = {}
        self._n = 0

    def rect(self, layer: str, b: Box, purpose: str = "drawing"):
        if b.x1 <= b.x0 or b.y1 <= b.y0:
            raise ValueError(f"empty {layer} rectangle {b}")
        self._n += 1
        self.dsn.append(Rect(xy=np.array([[nm(snap(b.x0)), nm(snap(b.y0))], [nm(snap(b.x1)), nm(snap(b.y1))]]),
                             layer=[layer, purpose], name=f"R{self._n}"))

    def pin(self, layer: str, b: Box, net: str):
        self._n += 1
        self.dsn.append(Pin(xy=np.array([[nm(b.x0), nm(b.y0)], [nm(b.x1), nm(b.y1)]]), layer=[layer, "pin"],
                            netname=net, name=f"P{self._n}_{net}"))

    def cut_array(self, cut: str, xc: float, yc: float, cols: int, rows: int, pitch: float) -> Box:
        """Cuts centred at (xc, yc); returns the array's extent."""
        a = cut_rules(cut)["a"]
        w, h = array_extent(cut, cols, rows, pitch)
        x0, y0 = snap(xc - w / 2), snap(yc - h / 2)
        for i in range(cols):
            for j in range(rows):
                self.rect(cut, Box(snap(x0 + i * pitch), snap(y0 + j * pitch),
                                   snap(x0 + i * pitch + a), snap(y0 + j * pitch + a)))
        return Box(x0, y0, snap(x0 + w), snap(y0 + h))

    # strap network for the hand analysis
    def net(self, name: str, kind: str) -> dict:
        return self.nets.setdefault(name, {"kind": kind, "port": f"{name}:port", "taps": {}, "elements": []})

    def seg(self, net: str, a: str, b: str, layer: str, length_um: float, width_um: float):
        if length_um <= 0 or width_um <= 0:
            raise ValueError(f"{net}: strap {a}-{b} on {layer} has no length or width")
        self.nets[net]["elements"].append({"a": a, "b": b, "layer": layer,
                                           "length_um": round(length_um, 4), "width_um": round(width_um, 4)})

    def via(self, net: str, a: str, b: str, cut: str, count: int):
        self.nets[net]["elements"].append({"a": a, "b": b, "layer": cut, "count": int(count)})

