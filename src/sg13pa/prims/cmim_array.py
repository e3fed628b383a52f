"""cmim_array: equal cap_cmim units (the kit's cmim PCell) in parallel, one top-plate net and one
bottom-plate net.

Sized by the unit (w_um x l_um) and either a count (units) or a target capacitance (c_pf), from
which the count follows by the model's area and perimeter coefficients (sg13pa.hand.cmim); a target
that no whole number of units meets within TOTAL_TOL is refused. Limits are the kit's PCell
limits, read at run time: cmim_minLW to cmim_maxLW per side, at most cmim_maxC per unit.

`params` validates (ParamError names the parameter and its legal range; nothing is drawn or
written); `cmim_array` returns the laygo2 design, the layout record (plates, bridges, feed and
pins, boxes in um with their layers, for the ESL calculation) and the netlist parameters.
Layout: sg13pa.prims.cmim_array_layout; netlist: sg13pa.netlist.cmim_array.
"""
from __future__ import annotations

import dataclasses
import math
import re

from ..hand import cmim as hand
from .params import ParamError

PRIM = "cmim_array"
MAX_UNITS = 64              # an 8 x 8 grid at most: beyond it the far plates sit 8 pitches from the feed
TOTAL_TOL = 0.05            # a target c_pf must be met this closely by a whole number of units
GRID_UM = 0.005
_NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
DESIGN_KEYS = {"w_um", "l_um", "units", "c_pf"}


@dataclasses.dataclass(frozen=True)
class CmimArrayParams:
    name: str
    w_um: float
    l_um: float
    units: int
    top: str                    # the top-plate net (TopMetal1), the model's PLUS
    bottom: str                 # the bottom-plate net (Metal5 plane), MINUS
    c_target_pf: float | None = None

    @property
    def pcell(self) -> dict:
        """The PCell's and the model's w and l (strings, as the PCell takes them)."""
        return {"w": f"{self.w_um:g}u", "l": f"{self.l_um:g}u"}


def kit_limits() -> dict:
    """The cmim PCell's limits from the kit's PCell technology file: side in um, C per unit in pF."""
    from ..tech.rules import raw
    where = "the kit's PCell technology file"
    lo = hand.si_number(raw("cmim_minLW"), "cmim_minLW", where) * 1e6
    hi = hand.si_number(raw("cmim_maxLW"), "cmim_maxLW", where) * 1e6
    cmax = hand.si_number(raw("cmim_maxC"), "cmim_maxC", where) * 1e12
    return {"side_um": (lo, hi), "c_max_pf": cmax}


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _on_grid(x: float) -> bool:
    return abs(x / GRID_UM - round(x / GRID_UM)) < 1e-6


def unit_c_pf(w_um: float, l_um: float) -> float:
    """One unit at typ, 27 degC (the model's TNOM), pF."""
    return hand.unit_c_f(w_um, l_um) * 1e12


def params(name: str, w_um, l_um, top, bottom, units=None, c_pf=None) -> CmimArrayParams:
    """Validate and freeze; raise ParamError naming the first illegal parameter."""
    lim = kit_limits()
    (lo, hi), cmax = lim["side_um"], lim["c_max_pf"]
    for pname, v in (("w_um", w_um), ("l_um", l_um)):
        if not _number(v) or not lo - 1e-9 <= v <= hi + 1e-9 or not _on_grid(v):
            raise ParamError(PRIM, pname, v, f"{lo:g} to {hi:g} um on the {GRID_UM * 1e3:g} nm grid"
                             " (the kit's cmim_minLW, cmim_maxLW)")
    cu = unit_c_pf(w_um, l_um)
    if cu > cmax * (1 + 1e-9):
        raise ParamError(PRIM, "w_um x l_um", f"{w_um:g} x {l_um:g} um ({cu:.4g} pF)",
                         f"a unit of at most {cmax:g} pF (the kit's cmim_maxC)")
    for pname, net in (("top", top), ("bottom", bottom)):
        if not isinstance(net, str) or not _NET.match(net):
            raise ParamError(PRIM, pname, net, "a net name: a letter, then letters, digits or '_'")
    if top == bottom:
        raise ParamError(PRIM, "bottom", bottom, f"a net other than the top plate's {top}")
    if (units is None) == (c_pf is None):
        raise ParamError(PRIM, "units, c_pf", (units, c_pf), "exactly one of the two: a count or a target C")
    if c_pf is not None:
        if not _number(c_pf) or c_pf <= 0:
            raise ParamError(PRIM, "c_pf", c_pf, "a capacitance above 0 pF")
        n = max(1, round(c_pf / cu))
        if n > MAX_UNITS or abs(n * cu / c_pf - 1) > TOTAL_TOL:
            raise ParamError(PRIM, "c_pf", c_pf,
                             f"a target met within {100 * TOTAL_TOL:g} % by 1 to {MAX_UNITS} units of"
                             f" {cu:.4g} pF ({w_um:g} x {l_um:g} um): k x {cu:.4g} pF")
        units = n
    elif isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= MAX_UNITS:
        raise ParamError(PRIM, "units", units, f"an integer from 1 to {MAX_UNITS}")
    return CmimArrayParams(name=name, w_um=float(w_um), l_um=float(l_um), units=units, top=top, bottom=bottom,
                           c_target_pf=None if c_pf is None else float(c_pf))


def from_dict(sec, name: str, where: str, top: str, bottom: str) -> CmimArrayParams:
    """From one table (design/<block>.toml [where], or a parameter file): w_um, l_um and units or c_pf."""
    if not isinstance(sec, dict):
        raise ParamError(PRIM, f"[{where}]", sec, "a table of the design file")
    unknown = sorted(k for k in set(sec) - DESIGN_KEYS if not isinstance(sec[k], dict))   # sub-tables: other parts
    if unknown:
        raise ParamError(PRIM, f"{where}.{unknown[0]}", sec[unknown[0]],
                         f"no such key; [{where}] holds w_um, l_um and units or c_pf")
    for key in ("w_um", "l_um"):
        if key not in sec:
            raise ParamError(PRIM, f"{where}.{key}", None, "a required key")
    return params(name, sec["w_um"], sec["l_um"], top, bottom, units=sec.get("units"), c_pf=sec.get("c_pf"))


def from_design(design: dict, table: str, name: str, top: str, bottom: str) -> CmimArrayParams:
    return from_dict(design.get(table), name, table, top, bottom)


def c_hand_pf(p: CmimArrayParams, corner: str = "typ", temp_c: float = 27.0) -> float:
    return hand.array(p.w_um, p.l_um, p.units, corner, temp_c).c_pf


def cmim_array(p: CmimArrayParams, cell: str | None = None):
    """The entry function: validated parameters in, (laygo2 design, layout record, netlist parameters) out."""
    from . import cmim_array_layout as lay
    cell = cell or p.name
    dsn, geo = lay.draw(cell, p.w_um, p.l_um, p.units, p.top, p.bottom)
    rec = lay.record(geo, cell)
    rec["c_hand_pf"] = round(c_hand_pf(p), 5)
    return dsn, rec, {"ports": [p.top, p.bottom], "units": p.units, "pcell": p.pcell}


def params_from_toml(path) -> CmimArrayParams:
    """A parameter file: name, top, bottom and the keys of a design table (w_um, l_um, units or c_pf)."""
    import tomllib
    with open(path, "rb") as f:
        d = tomllib.load(f)
    name = d.pop("name", None)
    if not isinstance(name, str) or not _NET.match(name):
        raise ParamError(PRIM, "name", name, "a cell name: a letter, then letters, digits or '_'")
    top, bottom = d.pop("top", None), d.pop("bottom", None)
    return from_dict(d, name, "file", top, bottom)


def main(argv=None) -> int:
    """python -m sg13pa.prims.cmim_array PARAMS.toml OUT.gds: writes OUT.gds and OUT.plates.json;
    an illegal parameter exits 2 and writes nothing."""
    import json
    import pathlib
    import sys
    from ..tech import export
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m sg13pa.prims.cmim_array PARAMS.toml OUT.gds", file=sys.stderr)
        return 2
    try:
        p = params_from_toml(args[0])
        dsn, rec, _ = cmim_array(p)
    except ParamError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    gds = pathlib.Path(args[1])
    export.write_gds(dsn, gds)
    gds.with_suffix(".plates.json").write_text(json.dumps(rec, indent=1))
    print(f"{p.name}: {p.units} x {p.w_um:g} x {p.l_um:g} um, {rec['c_hand_pf']:.4g} pF (hand),"
          f" {rec['width_um']:.2f} x {rec['height_um']:.2f} um -> {gds}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
