"""laygo2 grids for SG13G2: the placement grid of a unit array, and Metal1/Metal2 routing grids
whose vias are the kit's via_stack PCell. Widths and extensions come from the kit's rules.

Coordinates are integers in nm. Routing: m1m2_grid has vertical wires on Metal2 and horizontal
ones on Metal1 (npn_array's base drops); m1v_m2h_grid the other way round, for MOS strips that
rise on Metal1 to Metal2 tracks (mirror_cc).
"""
from __future__ import annotations

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import ParameterizedInstanceTemplate

from . import pcells
from .rules import rule
from .templates import nm


def placement_grid(name: str, pitch_x_um: float, pitch_y_um: float) -> PlacementGrid:
    """One placement site per (pitch_x, pitch_y); mn = [column, row]."""
    return PlacementGrid(name=name,
                         vgrid=OneDimGrid(name=f"{name}_x", scope=[0, nm(pitch_x_um)], elements=[0]),
                         hgrid=OneDimGrid(name=f"{name}_y", scope=[0, nm(pitch_y_um)], elements=[0]))


class FixedPCellTemplate(ParameterizedInstanceTemplate):
    """A PCell template whose parameters are fixed: what a routing grid's via map needs."""

    def __init__(self, cellname: str, params: dict):
        def bbox(params=None):
            x0, y0, x1, y1 = pcells.geometry(cellname, tuple(sorted(params.items())))["bbox"]
            return np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]])
        super().__init__(libname=pcells.LIBRARY, cellname=cellname, bbox_func=bbox, pins_func=lambda params=None: {})
        self.fixed = dict(params)

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        return super().generate(name=name, shape=shape, pitch=pitch, transform=transform,
                                netmap=netmap, params=dict(self.fixed))


def via1(rows: int = 1) -> FixedPCellTemplate:
    """A column of Via1 cuts with their Metal1 and Metal2 enclosures (the kit's via_stack PCell)."""
    return FixedPCellTemplate("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                                            "vn_columns": 1, "vn_rows": rows})


def via1_extent(rows: int = 1, metal: str = "Metal2") -> tuple[float, float]:
    """(width, height) in um of one metal of via1(rows): what a track on that metal must hold."""
    boxes = pcells.geometry("via_stack", tuple(sorted(via1(rows).fixed.items())))["boxes"]
    x0, y0, x1, y1 = boxes[(metal, "drawing")][0]
    return round(x1 - x0, 4), round(y1 - y0, 4)


def m1m2_grid(name: str, x_tracks_um: list[float], x_scope_um: tuple[float, float],
              y_tracks_um: list[float], y_scope_um: tuple[float, float],
              v_width_um: float, h_widths_um: list[float]) -> RoutingGrid:
    """Metal2 vertical tracks at x_tracks (repeating over x_scope), Metal1 horizontal tracks at
    y_tracks (repeating over y_scope), a Via1 at every crossing."""
    if v_width_um < rule("Mn_a") or min(h_widths_um) < rule("M1_a"):
        raise ValueError(f"{name}: a track narrower than the kit's minimum width")
    nv, nh = len(x_tracks_um), len(y_tracks_um)
    enc = nm(rule("V1_c1") + rule("V1_a") / 2)       # wire ends cover the via and its end-cap
    via = via1()
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[nm(x_scope_um[0]), nm(x_scope_um[1])],
                         elements=[nm(x) for x in x_tracks_um]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[nm(y_scope_um[0]), nm(y_scope_um[1])],
                         elements=[nm(y) for y in y_tracks_um]),
        vwidth=CM([nm(v_width_um)] * nv), hwidth=CM([nm(w) for w in h_widths_um]),
        vextension=CM([enc] * nv), hextension=CM([enc] * nh),
        vlayer=CM([["Metal2", "drawing"]] * nv, dtype=object),
        hlayer=CM([["Metal1", "drawing"]] * nh, dtype=object),
        pin_vlayer=CM([["Metal2", "pin"]] * nv, dtype=object),
        pin_hlayer=CM([["Metal1", "pin"]] * nh, dtype=object),
        viamap=CMA(elements=np.array([[via] * nh] * nv, dtype=object), dtype=object),
        xcolor=CM([None] * nv, dtype=object), ycolor=CM([None] * nh, dtype=object),
        primary_grid="vertical",
        vextension0=CM([enc] * nv), hextension0=CM([enc] * nh))


def m1v_m2h_grid(name: str, x_tracks_um: list[float], x_scope_um: tuple[float, float], v_widths_um: list[float],
                 y_tracks_um: list[float], y_scope_um: tuple[float, float], h_widths_um: list[float],
                 via_rows: int = 1) -> RoutingGrid:
    """Metal1 vertical tracks at x_tracks (repeating over x_scope), Metal2 horizontal tracks at
    y_tracks (repeating over y_scope), a via1(via_rows) column at every crossing."""
    if min(v_widths_um) < rule("M1_a") or min(h_widths_um) < rule("Mn_a"):
        raise ValueError(f"{name}: a track narrower than the kit's minimum width")
    nv, nh = len(x_tracks_um), len(y_tracks_um)
    # Metal1 ends cover the via column with its end-cap (V1.c1), whatever the via_stack's own pad
    v_enc = nm(max(via1_extent(via_rows, "Metal1")[1] / 2,
                   (via_rows - 1) * (rule("V1_a") + rule("V1_b")) / 2 + rule("V1_a") / 2 + rule("V1_c1")))
    h_enc = nm(rule("Mn_c1") + rule("V1_a") / 2)
    via = via1(via_rows)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[nm(x_scope_um[0]), nm(x_scope_um[1])],
                         elements=[nm(x) for x in x_tracks_um]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[nm(y_scope_um[0]), nm(y_scope_um[1])],
                         elements=[nm(y) for y in y_tracks_um]),
        vwidth=CM([nm(w) for w in v_widths_um]), hwidth=CM([nm(w) for w in h_widths_um]),
        vextension=CM([v_enc] * nv), hextension=CM([h_enc] * nh),
        vlayer=CM([["Metal1", "drawing"]] * nv, dtype=object),
        hlayer=CM([["Metal2", "drawing"]] * nh, dtype=object),
        pin_vlayer=CM([["Metal1", "pin"]] * nv, dtype=object),
        pin_hlayer=CM([["Metal2", "pin"]] * nh, dtype=object),
        viamap=CMA(elements=np.array([[via] * nh] * nv, dtype=object), dtype=object),
        xcolor=CM([None] * nv, dtype=object), ycolor=CM([None] * nh, dtype=object),
        primary_grid="vertical",
        vextension0=CM([v_enc] * nv), hextension0=CM([h_enc] * nh))
