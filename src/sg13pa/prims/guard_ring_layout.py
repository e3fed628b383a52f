"""Layout of t_guard_ring, the test cell of guard_ring (sizes: design/t_guard_ring.toml).

npn13G2 units in a row at the PCell's pitch, joined in parallel by straight bars on their own
pins (C and B on Metal1, E on Metal2), inside one p-tap ring on GND. To the right, one
sg13_lv PMOS with a poly pad and contact for its gate, inside an n-tap ring (its NWell over
both) tied to the source by a Metal1 link. Ports: C B E D G S GND.
"""
from __future__ import annotations

import dataclasses

from ..tech.draw import Box, Canvas
from ..tech.rules import rule, snap
from ..tech.templates import NPN13G2, PMOS, mos_geometry, nm
from ..tech import pcells
from . import guard_ring
from . import mirror_cc as mc
from . import npn_array as na
from .params import ParamError

PRIM = "t_guard_ring"
PORTS = ["C", "B", "E", "D", "G", "S", "GND"]


@dataclasses.dataclass(frozen=True)
class CellParams:
    units: int
    nx: int
    pitch_um: float
    npn_ring_w_um: float
    npn_ring_gap_um: float
    w_um: float
    l_um: float
    ng: int
    pmos_ring_w_um: float
    pmos_ring_gap_um: float
    nwell_enc_um: float
    ring_space_um: float

    @property
    def npn_pcell(self) -> dict:
        return na.pcell_params(self.nx, na.LE_UM, na.WE_UM)

    @property
    def pmos_pcell(self) -> dict:
        return mc.pcell_params("pmos", self.w_um, self.l_um, self.ng)


def from_design(d: dict) -> CellParams:
    try:
        n, m = d["npn"], d["pmos"]
        p = CellParams(units=n["units"], nx=n["nx"], pitch_um=n["pitch_um"], npn_ring_w_um=n["ring_w_um"],
                       npn_ring_gap_um=n["ring_gap_um"], w_um=m["w_um"], l_um=m["l_um"], ng=m["ng"],
                       pmos_ring_w_um=m["ring_w_um"], pmos_ring_gap_um=m["ring_gap_um"],
                       nwell_enc_um=m["nwell_enc_um"], ring_space_um=m["ring_space_um"])
    except KeyError as e:
        raise ParamError(PRIM, str(e.args[0]), None, "present in design/t_guard_ring.toml") from None
    if not isinstance(p.units, int) or not 1 <= p.units <= 8:
        raise ParamError(PRIM, "npn.units", p.units, "1 to 8")
    if p.ng != 1:
        raise ParamError(PRIM, "pmos.ng", p.ng, "1 (one gate pad)")
    bbox = pcells.geometry("npn13G2", tuple(sorted(p.npn_pcell.items())))["bbox"]
    if p.pitch_um < snap(bbox[2] - bbox[0]):
        raise ParamError(PRIM, "npn.pitch_um", p.pitch_um, f">= {snap(bbox[2] - bbox[0]):g} um (the PCell's width)")
    return p


def _grow(b: Box, d: float) -> Box:
    return Box(snap(b.x0 - d), snap(b.y0 - d), snap(b.x1 + d), snap(b.y1 + d))


def draw(p: CellParams, cell: str = "t_guard_ring"):
    """Returns (laygo2 design, sizes)."""
    cv = Canvas(cell)
    g = pcells.geometry("npn13G2", tuple(sorted(p.npn_pcell.items())))
    for k in range(p.units):
        inst = NPN13G2.generate(name=f"XQ{k + 1}", params=p.npn_pcell)
        inst.xy = [nm(k * p.pitch_um), 0]
        cv.dsn.append(inst)
    span = (p.units - 1) * p.pitch_um
    for net in ("C", "B", "E"):
        layer, _, (x0, y0, x1, y1) = g["pins"][net]
        bar = Box(x0, y0, snap(x1 + span), y1)
        cv.pin(layer, bar, net)
    bx = g["bbox"]
    npn = Box(bx[0], bx[1], snap(bx[2] + span), bx[3])
    p_ring = guard_ring.ring_params("p", _grow(npn, p.npn_ring_gap_um), p.npn_ring_w_um, "GND")
    guard_ring.draw(cv, p_ring)

    # PMOS: origin placed so that its NWell starts ring_space_um right of the p ring
    mg = mos_geometry("pmos", p.pmos_pcell)
    a, d = rule("Cnt_a"), rule("Cnt_d")
    f = mg.fingers[0]
    s_top = max(s[3] for s in mg.strips)
    c_y0 = snap(max(mg.activ[3] + rule("Cnt_e"), s_top + rule("M1_b") + rule("M1_c1")))
    xc = (f[0] + f[2]) / 2
    cont = Box(snap(xc - a / 2), c_y0, snap(xc + a / 2), snap(c_y0 + a))
    pad = Box(snap(cont.x0 - d), snap(min(f[3], mg.activ[3] + rule("Gat_d") + 0.01)), snap(cont.x1 + d),
              snap(cont.y1 + d))
    m1_h = max(a + 2 * rule("M1_c1"), rule("M1_d") / pad.w)
    g_m1 = Box(pad.x0, snap(cont.y0 - rule("M1_c1")), pad.x1, snap(cont.y0 - rule("M1_c1") + snap(m1_h + 0.005)))
    body = Box(mg.bbox[0], mg.bbox[1], mg.bbox[2], max(mg.bbox[3], g_m1.y1))
    inner0 = _grow(body, p.pmos_ring_gap_um)
    ox = snap(p_ring.outer.x1 + p.ring_space_um + p.nwell_enc_um + p.pmos_ring_w_um - inner0.x0)
    oy = snap(npn.yc - body.yc)
    n_ring = guard_ring.ring_params("n", inner0.moved(ox, oy), p.pmos_ring_w_um, "S", nwell_enc_um=p.nwell_enc_um)
    inst = PMOS.generate(name="XMP", params=p.pmos_pcell)
    inst.xy = [nm(ox), nm(oy)]
    cv.dsn.append(inst)
    cv.rect("GatPoly", pad.moved(ox, oy))
    cv.rect("Cont", cont.moved(ox, oy))
    cv.pin("Metal1", g_m1.moved(ox, oy), "G")
    s, dr = mg.strips[0], mg.strips[-1]
    cv.pin("Metal1", Box(s[0], s[1], s[2], s[3]).moved(ox, oy), "S")
    cv.pin("Metal1", Box(dr[0], dr[1], dr[2], dr[3]).moved(ox, oy), "D")
    link_y = snap(oy + (s[1] + s[3]) / 2)
    cv.rect("Metal1", Box(n_ring.inner.x0, snap(link_y - 0.2), snap(ox + s[2]), snap(link_y + 0.2)))
    guard_ring.draw(cv, n_ring)

    o1, o2 = p_ring.outer, n_ring.outer
    sizes = {"width_um": snap(o2.x1 + p.nwell_enc_um - o1.x0), "height_um": snap(max(o1.y1, o2.y1) - min(o1.y0, o2.y0)),
             "p_ring": {"outer_um": [o1.x0, o1.y0, o1.x1, o1.y1], "w_um": p_ring.w_um, "contact_rows": p_ring.rows,
                        "contacts": len(guard_ring.contacts(p_ring))},
             "n_ring": {"outer_um": [o2.x0, o2.y0, o2.x1, o2.y1], "w_um": n_ring.w_um, "contact_rows": n_ring.rows,
                        "contacts": len(guard_ring.contacts(n_ring))}}
    return cv.dsn, sizes
