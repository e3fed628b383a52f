"""guard_ring: a closed tap ring around a box, the one generator of every ring in the library.

Drawn as plain shapes (no PCell), so the diffusion closes at the corners:
- kind "p": substrate tie. Activ annulus, pSD over it (pSD.c1 beyond each edge), contacts,
  Metal1 strap; tied to GND (or the ring net the cell names).
- kind "n": well tie for sg13_lv PMOS. Activ annulus without pSD, contacts, Metal1 strap, and
  one NWell box over the ring and everything inside it (NW.e beyond the diffusion at least).

The ring is four abutting rectangles per layer: bottom and top over the full outer width, left
and right between them. Contacts fill a lane inset from the diffusion (Cnt.c) and from the strap
(M1.c1); the side lanes stop Cnt.b short of the corner squares, whose contacts belong to the
top and bottom rows. A pin with the ring's net sits on the left strap.

Parameters are validated against the kit's rules (read at run time), with ParamError naming
the parameter and its legal range; nothing is drawn for an illegal ring.
"""
from __future__ import annotations

import dataclasses
import math

from ..tech.draw import Box
from ..tech.rules import rule, snap
from .params import ParamError

PRIM = "guard_ring"
KINDS = ("p", "n")
PIN_OFFSET = 1.0          # pin on the left strap, this far above the inner corner
PIN_H = 2.0
NWELL_ENC_DEFAULT = 0.5   # NWell beyond the n ring's diffusion (the bias core's wells)
GRID = 0.005
EPS = 1e-9


def w_min() -> float:
    """Narrowest ring: one contact with the Activ enclosure on both sides (Cnt.a + 2 Cnt.c)."""
    return snap(rule("Cnt_a") + 2 * rule("Cnt_c"))


def pitch_min(rows: int) -> float:
    """Contact pitch: Cnt.a + Cnt.b, or Cnt.a + Cnt.b1 in arrays of more than Cnt.b1's row count."""
    space = rule("Cnt_b1") if rows > int(rule("Cnt_b1_nr")) else rule("Cnt_b")
    return snap(rule("Cnt_a") + space)


def m1_endcap() -> float:
    return rule("M1_c1")


@dataclasses.dataclass(frozen=True)
class RingParams:
    kind: str
    inner: Box                # clear area inside the diffusion
    w_um: float               # diffusion width
    net: str
    pitch_um: float           # contact pitch, along and across
    m1_w_um: float            # Metal1 strap width, centred on the diffusion
    nwell_enc_um: float       # n ring: NWell beyond the diffusion

    @property
    def outer(self) -> Box:
        i, w = self.inner, self.w_um
        return Box(snap(i.x0 - w), snap(i.y0 - w), snap(i.x1 + w), snap(i.y1 + w))

    @property
    def rows(self) -> int:
        """Contact rows across the ring."""
        return _rows(self.w_um, self.m1_w_um, self.pitch_um)


def _lane_inset(w: float, m1_w: float) -> float:
    """Contact lane's inset from the diffusion's edges: Cnt.c from Activ, M1.c1 from the strap."""
    return max(rule("Cnt_c"), (w - m1_w) / 2 + m1_endcap())


def _rows(w: float, m1_w: float, pitch: float) -> int:
    lane = w - 2 * _lane_inset(w, m1_w)
    return int(math.floor((lane - rule("Cnt_a")) / pitch + EPS)) + 1


def _on_grid(x: float) -> bool:
    return abs(x / GRID - round(x / GRID)) < 1e-6


def ring_params(kind: str, inner: Box, w_um: float, net: str, pitch_um: float | None = None,
                m1_w_um: float | None = None, nwell_enc_um: float | None = None) -> RingParams:
    """Validated ring parameters; ParamError names the first illegal one and its range."""
    if kind not in KINDS:
        raise ParamError(PRIM, "kind", kind, "'p' (substrate tie) or 'n' (well tie)")
    if not isinstance(net, str) or not net or not (net[0].isalpha() and net.replace("_", "").isalnum()):
        raise ParamError(PRIM, "net", net, "a net name: a letter, then letters, digits or '_'")
    for name, v in (("inner.x0", inner.x0), ("inner.y0", inner.y0), ("inner.x1", inner.x1), ("inner.y1", inner.y1)):
        if not _on_grid(v):
            raise ParamError(PRIM, name, v, f"on the {GRID} um grid")
    if inner.w <= 0 or inner.h <= 0:
        raise ParamError(PRIM, "inner", (inner.x0, inner.y0, inner.x1, inner.y1), "a box of positive width and height")
    wmin = w_min()
    if not isinstance(w_um, (int, float)) or w_um < wmin - EPS or not _on_grid(w_um):
        raise ParamError(PRIM, "w_um", w_um, f">= {wmin:g} um (Cnt.a + 2 Cnt.c), on the {GRID} um grid")
    m1_lo = max(rule("M1_a"), rule("Cnt_a") + 2 * m1_endcap())
    m1_w = w_um if m1_w_um is None else m1_w_um
    if not isinstance(m1_w, (int, float)) or m1_w < m1_lo - EPS or m1_w > w_um + EPS or not _on_grid(m1_w):
        raise ParamError(PRIM, "m1_w_um", m1_w,
                         f"{m1_lo:g} um (a contact with M1.c1 each side) to w_um = {w_um:g} um, on the grid")
    pitch = pitch_min(int(rule("Cnt_b1_nr")) + 1) if pitch_um is None else pitch_um
    if not isinstance(pitch, (int, float)) or pitch <= 0 or not _on_grid(pitch):
        raise ParamError(PRIM, "pitch_um", pitch, f"a positive pitch on the {GRID} um grid")
    rows = _rows(w_um, m1_w, pitch)
    if pitch < pitch_min(1) - EPS:
        raise ParamError(PRIM, "pitch_um", pitch, f">= {pitch_min(1):g} um (Cnt.a + Cnt.b)")
    if pitch < pitch_min(rows) - EPS:
        raise ParamError(PRIM, "pitch_um", pitch,
                         f">= {pitch_min(rows):g} um (Cnt.a + Cnt.b1) with {rows} contact rows")
    enc = NWELL_ENC_DEFAULT if nwell_enc_um is None else nwell_enc_um
    if kind == "n" and (not isinstance(enc, (int, float)) or enc < rule("NW_e") - EPS or not _on_grid(enc)):
        raise ParamError(PRIM, "nwell_enc_um", enc, f">= {rule('NW_e'):g} um (NW.e), on the grid")
    return RingParams(kind=kind, inner=inner, w_um=float(w_um), net=net, pitch_um=float(pitch), m1_w_um=float(m1_w),
                      nwell_enc_um=float(enc))


def around(kind: str, box: Box, gap_um: float, w_um: float, net: str, **kw) -> RingParams:
    """A ring gap_um clear of box on every side."""
    inner = Box(snap(box.x0 - gap_um), snap(box.y0 - gap_um), snap(box.x1 + gap_um), snap(box.y1 + gap_um))
    return ring_params(kind, inner, w_um, net, **kw)


def _strips(p: RingParams, grow: float = 0.0) -> list[Box]:
    """Bottom, top, left, right: the annulus as four abutting boxes, grown by `grow` each way."""
    i, o = p.inner, p.outer
    g = grow
    return [Box(o.x0 - g, o.y0 - g, o.x1 + g, i.y0 + g), Box(o.x0 - g, i.y1 - g, o.x1 + g, o.y1 + g),
            Box(o.x0 - g, i.y0 + g, i.x0 + g, i.y1 - g), Box(i.x1 - g, i.y0 + g, o.x1 + g, i.y1 - g)]


def _fill(lane: Box, pitch: float) -> list[Box]:
    """Contacts centred in the lane at the pitch; none if the lane is too small."""
    a = rule("Cnt_a")
    nx = int(math.floor((lane.w - a) / pitch + EPS)) + 1 if lane.w >= a - EPS else 0
    ny = int(math.floor((lane.h - a) / pitch + EPS)) + 1 if lane.h >= a - EPS else 0
    if nx <= 0 or ny <= 0:
        return []
    x0 = snap(lane.xc - ((nx - 1) * pitch + a) / 2)
    y0 = snap(lane.yc - ((ny - 1) * pitch + a) / 2)
    return [Box(snap(x0 + i * pitch), snap(y0 + j * pitch), snap(x0 + i * pitch + a), snap(y0 + j * pitch + a))
            for i in range(nx) for j in range(ny)]


def contacts(p: RingParams) -> list[Box]:
    i, o = p.inner, p.outer
    e = _lane_inset(p.w_um, p.m1_w_um)
    side = rule("Cnt_b") + e        # side lanes stop short of the corner rows' contacts
    lanes = [Box(o.x0 + e, o.y0 + e, o.x1 - e, i.y0 - e), Box(o.x0 + e, i.y1 + e, o.x1 - e, o.y1 - e),
             Box(o.x0 + e, i.y0 + side - e, i.x0 - e, i.y1 - side + e),
             Box(i.x1 + e, i.y0 + side - e, o.x1 - e, i.y1 - side + e)]
    return [c for lane in lanes for c in _fill(lane, p.pitch_um)]


def pin_box(p: RingParams) -> Box:
    """The ring net's pin: on the left strap's Metal1."""
    i, o = p.inner, p.outer
    inset = (p.w_um - p.m1_w_um) / 2
    y0 = snap(min(i.y0 + PIN_OFFSET, i.yc - PIN_H / 4))
    y1 = snap(min(y0 + PIN_H, i.y1))
    return Box(snap(o.x0 + inset), y0, snap(o.x0 + inset + p.m1_w_um), y1)


def shapes(p: RingParams) -> list[tuple[str, Box]]:
    """Every shape of the ring as (layer, box), in um."""
    out = [("Activ", b) for b in _strips(p)]
    if p.kind == "p":
        out += [("pSD", b) for b in _strips(p, rule("pSD_c1"))]
    else:
        o, g = p.outer, p.nwell_enc_um
        out.append(("NWell", Box(o.x0 - g, o.y0 - g, o.x1 + g, o.y1 + g)))
    inset = (p.w_um - p.m1_w_um) / 2
    out += [("Metal1", b) for b in _strips(p, -inset)]
    out += [("Cont", c) for c in contacts(p)]
    return [(layer, Box(snap(b.x0), snap(b.y0), snap(b.x1), snap(b.y1))) for layer, b in out]


def draw(target, p: RingParams, pin: bool = True) -> Box:
    """Draw the ring on a Canvas (laygo2) or a Painter (klayout.db): both take rect(layer, box)
    and pin(layer, box, net). Returns the ring's outer box (diffusion)."""
    for layer, b in shapes(p):
        target.rect(layer, b)
    if pin:
        target.pin("Metal1", pin_box(p), p.net)
    return p.outer

