"""tm_stub: a top-metal stub, one TopMetal2 line bent into a square single-turn loop.

Drawn (architecture, section 7), origin at the middle of the port gap, loop above it:
- TopMetal2 loop of trace width w around a square opening of side d; the bottom side is cut
  by the port gap s. Outer square: x -(d/2 + w) .. d/2 + w, y 0 .. d + 2w.
- IND marker (27/0) over the outer square, the text `inductor2` on TEXT (63/0) inside it, and
  PWell:block (46/21) over the same square: the kit's LVS deck reads this as `inductor2` with
  w, s, d and nr_r = 1, its substrate terminal on the PWell around the block.
- Ports LA (left) and LB (right) at the gap: IND pins (27/2) with LA/LB labels (27/25) across
  the marker's bottom edge on each line end, and TopMetal2 leads of width w down out of the
  marker, each ending in a TopMetal2 pin with its label (the cell's port).

How the kit's LVS deck measures (its inductor extractor, read, not copied): w is the least
width of the TopMetal2 inside the marker, s its least space, d the marker-clipped metal's
extent along the side opposite the ports less 2 w. So the gap must be the loop's narrowest
space (s < d), else the opening would be read as s. Sizes are validated against the kit
(TopMetal2 rules TM2.a, TM2.b; the slit-free width Slt.c; the inductor2 PCell's Wmin, Smin,
Dmin, read from the PCell at run time) with ParamError naming the parameter and its range;
nothing is drawn for an illegal size.
"""
from __future__ import annotations

import dataclasses
import functools

import klayout.db as db

from ..tech import pcells
from ..tech.draw import Box
from ..tech.layers import layer
from ..tech.rules import rule, snap
from ..tech.stack import Painter
from .params import ParamError

PRIM = "tm_stub"
DEVICE = "inductor2"        # the kit's LVS device name, also the marker's text
METAL = "TopMetal2"
STEP_UM = 0.01              # s and d on 2 grid steps: the loop is symmetric about x = 0 on the 5 nm grid
GRID_UM = 0.005
LEAD_UM = 5.0               # TopMetal2 lead below the marker, to the cell's pin
IND_PIN_H_UM = 1.0          # IND pin from the marker edge into the line, and as far out
# A lumped L-R describes the loop while its mean perimeter 4 (d + w) stays under about a tenth of
# the guided wavelength at 60 GHz: c / (60 GHz x sqrt(4.1)) = 2.47 mm in the oxide, so 250 um.
MAX_PERIMETER_UM = 250.0
EPS = 1e-9


@dataclasses.dataclass(frozen=True)
class StubParams:
    name: str                 # subcircuit name of this size
    w_um: float               # trace width
    s_um: float               # port gap
    d_um: float               # inner side (the opening)

    @property
    def outer(self) -> Box:
        """The loop's outer square, which the marker and the PWell:block cover."""
        h = self.d_um / 2 + self.w_um
        return Box(snap(-h), 0.0, snap(h), snap(self.d_um + 2 * self.w_um))


@functools.lru_cache(maxsize=1)
def pcell_minimum() -> dict:
    """Wmin, Smin and Dmin of the kit's inductor2 PCell in um, read from its declaration."""
    decl = pcells.library().layout().pcell_declaration(DEVICE)
    vals = {p.name: p.default for p in decl.get_parameters()}
    out = {}
    for k in ("Wmin", "Smin", "Dmin"):
        v = vals.get(k)
        if not isinstance(v, str) or not v.endswith("u"):
            raise ParamError(PRIM, k, v, "the kit's inductor2 PCell declares it as '<number>u'")
        out[k] = float(v[:-1])
    return out


def limits() -> dict:
    """Legal ranges in um: w_min, w_max, s_min, d_min (d_max and s_max depend on w and d)."""
    m = pcell_minimum()
    return {"w_min": max(rule("TM2_a"), m["Wmin"]), "w_max": rule("Slt_c"),
            "s_min": max(rule("TM2_b"), m["Smin"]), "d_min": m["Dmin"]}


def d_max(w_um: float) -> float:
    """Largest opening at trace width w: mean perimeter 4 (d + w) at most MAX_PERIMETER_UM."""
    return round(MAX_PERIMETER_UM / 4 - w_um, 6)


def _on(x: float, step: float) -> bool:
    return abs(x / step - round(x / step)) < 1e-6


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and x == x


def stub_params(name: str, w_um: float, s_um: float, d_um: float) -> StubParams:
    """Validated stub size; ParamError names the first illegal parameter and its range."""
    if not isinstance(name, str) or not name or not (name[0].isalpha() and name.replace("_", "").isalnum()):
        raise ParamError(PRIM, "name", name, "a subcircuit name: a letter, then letters, digits or '_'")
    lim = limits()
    if not _number(w_um) or not lim["w_min"] - EPS <= w_um <= lim["w_max"] + EPS or not _on(w_um, GRID_UM):
        raise ParamError(PRIM, "w_um", w_um, f"{lim['w_min']:g} um (TM2.a, PCell Wmin) to {lim['w_max']:g} um"
                         f" (Slt.c: no slits), on the {GRID_UM} um grid")
    dmax = d_max(w_um)
    if not _number(d_um) or not lim["d_min"] - EPS <= d_um <= dmax + EPS or not _on(d_um, STEP_UM):
        raise ParamError(PRIM, "d_um", d_um, f"{lim['d_min']:g} um (PCell Dmin) to {dmax:g} um (mean perimeter"
                         f" 4 (d + w) <= {MAX_PERIMETER_UM:g} um), on the {STEP_UM} um step")
    if not _number(s_um) or not lim["s_min"] - EPS <= s_um < d_um - EPS or not _on(s_um, STEP_UM):
        raise ParamError(PRIM, "s_um", s_um, f"{lim['s_min']:g} um (TM2.b, PCell Smin) to under d = {d_um:g} um"
                         f" (the LVS deck reads the least space as s), on the {STEP_UM} um step")
    return StubParams(name=name, w_um=float(w_um), s_um=float(s_um), d_um=float(d_um))


def from_design(dsg: dict, table: str) -> StubParams:
    """The stub of one design table ([tl_e], [tl_out]) with w_um, s_um, d_um."""
    t = dsg.get(table)
    if not isinstance(t, dict):
        raise ParamError(PRIM, table, None, "a table of the design")
    for k in ("w_um", "s_um", "d_um"):
        if k not in t:
            raise ParamError(PRIM, f"{table}.{k}", None, "present in the design table")
    return stub_params(f"{PRIM}_{table}", t["w_um"], t["s_um"], t["d_um"])


def metal(p: StubParams) -> list[Box]:
    """The TopMetal2 loop as boxes: top, left, right, and the bottom side's two halves."""
    o, w, hs = p.outer, p.w_um, p.s_um / 2
    return [Box(o.x0, snap(o.y1 - w), o.x1, o.y1), Box(o.x0, snap(w), snap(o.x0 + w), snap(o.y1 - w)),
            Box(snap(o.x1 - w), snap(w), o.x1, snap(o.y1 - w)),
            Box(o.x0, 0.0, snap(-hs), snap(w)), Box(snap(hs), 0.0, o.x1, snap(w))]


def leads(p: StubParams) -> dict[str, Box]:
    """TopMetal2 leads below the marker, on the line ends: LA left, LB right."""
    hs, w = p.s_um / 2, p.w_um
    return {"LA": Box(snap(-hs - w), -LEAD_UM, snap(-hs), 0.0), "LB": Box(snap(hs), -LEAD_UM, snap(hs + w), 0.0)}


def ind_pins(p: StubParams) -> dict[str, Box]:
    """IND pins across the marker's bottom edge, on each line end."""
    h = min(IND_PIN_H_UM, p.w_um / 2)
    return {net: Box(b.x0, -h, b.x1, h) for net, b in leads(p).items()}


def bbox(p: StubParams) -> Box:
    """Everything drawn: the loop and its leads."""
    o = p.outer
    return Box(o.x0, -LEAD_UM, o.x1, o.y1)


def _text(pt: Painter, name: str, purpose: str, s: str, x: float, y: float):
    pt.cell.shapes(pt.ly.layer(*layer(name, purpose))).insert(db.DText(s, db.DTrans(snap(x), snap(y))))


def draw(pt: Painter, p: StubParams, pins: bool = True) -> Box:
    """Draw the stub with a Painter (origin at the gap's middle); pins=True gives the cell ports
    LA and LB on the lead ends. Returns the drawn extent."""
    for b in metal(p):
        pt.rect(METAL, b)
    o = p.outer
    pt.rect("IND", o)
    pt.rect("PWell", o, "block")
    _text(pt, "TEXT", "drawing", DEVICE, o.xc, o.yc)
    for net, b in ind_pins(p).items():
        pt.rect("IND", b, "pin")
        _text(pt, "IND", "label", net, b.xc, b.yc)
    for net, b in leads(p).items():
        pt.rect(METAL, b)
        if pins:
            h = min(b.h, max(p.w_um, rule("TM2_a")))
            pt.pin(METAL, Box(b.x0, b.y0, b.x1, snap(b.y0 + h)), net)
    return bbox(p)
