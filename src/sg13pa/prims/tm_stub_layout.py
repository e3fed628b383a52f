# -----------------------------------------------------------------------------
# tm_stub_layout.py  stub test cells inside a p-tap ring
# -----------------------------------------------------------------------------
"""Layout of the tm_stub test cells t_tm_stub (TL_E, design [tl_e]), t_tm_stub_out (the feed stub,
[tl_out]), t_tm_stub_sh (the shunt stub at RFOUT, [tl_sh]) and t_tm_stub_2f (the 2f0 trap's stub,
[tl_2f]): the stub alone, ports LA and LB on its leads, inside a p-tap ring on GND.

The ring ties the substrate that the kit's LVS deck gives the inductor2 as its third terminal
(the PWell around the stub's PWell:block), so the schematic's `XL1 LA LB GND inductor2 ...`
matches. It stands RING_GAP_UM clear of the stub so that it adds little to the loop's field.
"""
from __future__ import annotations


from ..tech import pcells
from ..tech.rules import snap
from ..tech.stack import Painter
from . import guard_ring
from . import tm_stub as ts

PORTS = ["LA", "LB", "GND"]
# test cell -> its table in design/pa_output.toml
CELLS = {"t_tm_stub": "tl_e", "t_tm_stub_out": "tl_out", "t_tm_stub_sh": "tl_sh", "t_tm_stub_2f": "tl_2f"}
RING_GAP_UM = 10.0          # stub (loop and leads) to the ring's diffusion
RING_W_UM = 1.0


def draw(p: ts.StubParams, cell: str):
    """Returns (klayout.db layout, top cell, sizes); p was validated by tm_stub.stub_params."""
    ly = pcells.new_layout()
    top = ly.create_cell(cell)
    pt = Painter(ly, top)
    ext = ts.draw(pt, p)
    ring = guard_ring.around("p", ext, RING_GAP_UM, RING_W_UM, "GND")
    guard_ring.draw(pt, ring)
    o = ring.outer
    sizes = {"width_um": snap(o.x1 - o.x0), "height_um": snap(o.y1 - o.y0), "w_um": p.w_um, "s_um": p.s_um,
             "d_um": p.d_um, "outer_um": [p.outer.x0, p.outer.y0, p.outer.x1, p.outer.y1],
             "ring_outer_um": [o.x0, o.y0, o.x1, o.y1]}
    return ly, top, sizes
