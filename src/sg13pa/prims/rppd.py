"""rppd: a resistor of equal rppd units (the kit's SG13_dev PCell), in series or in parallel,
with a shorted dummy at each end, drawn as a row (rppd_row_layout, the bias core's units) or as
a stack (rppd_stack_layout, for a few ohms: no strap longer than a unit's head).

A resistor runs from net a to net b; every unit's body terminal is the substrate net sub.
Row, parallel: every unit from a (upper pad) to b (lower pad); row, series: a chain from a to b
whose joints alternate below and above the row. Stack: unit i joins strap i and strap i + 1,
the straps alternating a, b (parallel) or running a, joints, b (series). The unit width follows the current: a unit carries
i_ma (series) or i_ma / units (parallel) at the kit's rppd density (1.2 mA/um, tech.em), and a
narrower w is refused; with no w given the primitive takes the narrowest legal one.

`params` validates (ParamError names the parameter and its legal range; nothing is drawn or
written for an illegal one); `rppd` returns the laygo2 design. `from_design` reads pa_output's
C_b damping resistor ([cb.damp]); `ratio_from_design` the bias core's R_s and R_r ([wilson]).
"""
from __future__ import annotations

import dataclasses
import math
import re

from .params import ParamError

PRIM = "rppd"
CONNECTIONS = ("series", "parallel")
ARRANGEMENTS = ("row", "stack")
UNITS_RANGE = (1, 64)          # one row; 64 units of the narrowest pitch is a 110 um row
I_MAX_MA = 100.0               # twice pa_output's clamped mean current (30 to 50 mA)
GRID_UM = 0.005
DAMP_TOL = 0.03                # [cb.damp]: the drawn units' hand R within 3 % of r_ohm
_NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
KEYS = {"w_um", "l_um", "units", "connection", "a", "b", "sub", "i_ma", "arrangement"}
OPTIONAL = {"w_um", "sub", "arrangement"}


def kit_limits() -> dict:
    """w and l of the kit's rppd PCell (sg13g2_tech.json), in um."""
    from ..tech.rules import size_um
    return {"w": (size_um("rppd_minW"), size_um("rppd_maxW")), "l": (size_um("rppd_minL"), size_um("rppd_maxL"))}


@dataclasses.dataclass(frozen=True)
class RppdParams:
    name: str
    w_um: float
    l_um: float
    units: int
    connection: str
    a: str
    b: str
    sub: str
    i_ma: float                # current the resistor carries (DC, or rms where the row says so)
    arrangement: str = "row"

    @property
    def unit_ma(self) -> float:
        return self.i_ma if self.connection == "series" else self.i_ma / self.units


def _on_grid(x: float) -> bool:
    return abs(x / GRID_UM - round(x / GRID_UM)) < 1e-6


def _number(x) -> bool:
    return not isinstance(x, bool) and isinstance(x, (int, float)) and math.isfinite(x)


def em_width_um(unit_ma: float) -> float:
    """Narrowest unit width that carries unit_ma at the kit's rppd density, on the grid, at least
    the PCell's minimum."""
    from ..tech import em
    from ..tech.rules import ceil_to
    return max(kit_limits()["w"][0], ceil_to(unit_ma / em.rppd_ma_per_um()))


def params(name: str, l_um, units, connection, a, b, i_ma, w_um=None, sub="GND", arrangement="row",
           where: str = "") -> RppdParams:
    """Validated parameters; ParamError names the first illegal one (prefixed by `where`)."""
    pre = f"{where}." if where else ""
    lim = kit_limits()
    if not isinstance(name, str) or not _NET.match(name):
        raise ParamError(PRIM, "name", name, "a cell name: a letter, then letters, digits or '_'")
    if connection not in CONNECTIONS:
        raise ParamError(PRIM, f"{pre}connection", connection, "'series' or 'parallel'")
    if arrangement not in ARRANGEMENTS:
        raise ParamError(PRIM, f"{pre}arrangement", arrangement, "'row' or 'stack'")
    lo, hi = UNITS_RANGE
    if isinstance(units, bool) or not isinstance(units, int) or not lo <= units <= hi:
        raise ParamError(PRIM, f"{pre}units", units, f"an integer from {lo} to {hi}")
    for key, net in (("a", a), ("b", b), ("sub", sub)):
        if not isinstance(net, str) or not _NET.match(net):
            raise ParamError(PRIM, f"{pre}{key}", net, "a net name: a letter, then letters, digits or '_'")
    if b == a:
        raise ParamError(PRIM, f"{pre}b", b, f"a net other than a = {a}")
    if sub in (a, b):
        raise ParamError(PRIM, f"{pre}sub", sub, f"the substrate net, other than a = {a} and b = {b}")
    if not _number(i_ma) or not 0 < i_ma <= I_MAX_MA:
        raise ParamError(PRIM, f"{pre}i_ma", i_ma, f"a current over 0 and at most {I_MAX_MA:g} mA")
    if not _number(l_um) or not lim["l"][0] <= l_um <= lim["l"][1] or not _on_grid(l_um):
        raise ParamError(PRIM, f"{pre}l_um", l_um, f"the PCell's {lim['l'][0]:g} to {lim['l'][1]:g} um, on the {GRID_UM} um grid")
    unit_ma = i_ma if connection == "series" else i_ma / units
    w_em = em_width_um(unit_ma)
    if w_um is None:
        w_um = w_em
    if not _number(w_um) or not lim["w"][0] <= w_um <= lim["w"][1] or not _on_grid(w_um):
        raise ParamError(PRIM, f"{pre}w_um", w_um, f"the PCell's {lim['w'][0]:g} to {lim['w'][1]:g} um, on the {GRID_UM} um grid")
    if w_um < w_em - 1e-9:
        from ..tech import em
        raise ParamError(PRIM, f"{pre}w_um", w_um,
                         f">= {w_em:g} um: {unit_ma:.4g} mA per unit at {em.rppd_ma_per_um():g} mA/um (the kit's rppd density)")
    return RppdParams(name=name, w_um=float(w_um), l_um=float(l_um), units=units, connection=connection,
                      a=a, b=b, sub=sub, i_ma=float(i_ma), arrangement=arrangement)


def params_from_dict(sec, name: str, where: str) -> RppdParams:
    """Parameters from a table (KEYS; w_um and sub optional); `where` names it in errors."""
    if not isinstance(sec, dict):
        raise ParamError(PRIM, f"[{where}]", sec, "a table")
    unknown = sorted(set(sec) - KEYS)
    if unknown:
        raise ParamError(PRIM, f"{where}.{unknown[0]}", sec[unknown[0]], f"no such key; [{where}] holds {', '.join(sorted(KEYS))}")
    missing = sorted(KEYS - OPTIONAL - set(sec))
    if missing:
        raise ParamError(PRIM, f"{where}.{missing[0]}", None, "a required key")
    return params(name, sec["l_um"], sec["units"], sec["connection"], sec["a"], sec["b"], sec["i_ma"],
                  w_um=sec.get("w_um"), sub=sec.get("sub", "GND"), arrangement=sec.get("arrangement", "row"),
                  where=where)


def params_from_toml(path) -> RppdParams:
    """Parameters from a TOML file: name and KEYS."""
    import tomllib
    with open(path, "rb") as f:
        d = tomllib.load(f)
    name = d.pop("name", None)
    if not isinstance(name, str) or not _NET.match(name):
        raise ParamError(PRIM, "name", name, "a cell name: a letter, then letters, digits or '_'")
    return params_from_dict(d, name, "file")


def straps(p: RppdParams) -> list[str]:
    """Stack: the net of each strap, bottom to top (units + 1 of them)."""
    if p.connection == "parallel":
        return [p.a if i % 2 == 0 else p.b for i in range(p.units + 1)]
    return [p.a] + [f"{p.a}_{p.b}_J{k}" for k in range(1, p.units)] + [p.b]


def unit_nets(p: RppdParams) -> list[tuple[str, str]]:
    """(upper pad, lower pad) net of every unit, left to right (row) or bottom to top (stack).
    Series joints are named <a>_<b>_J<k> (k = 1 .. units - 1)."""
    if p.arrangement == "stack":
        s = straps(p)
        return [(s[i + 1], s[i]) for i in range(p.units)]
    if p.connection == "parallel":
        return [(p.a, p.b)] * p.units
    nodes = [p.a] + [f"{p.a}_{p.b}_J{k}" for k in range(1, p.units)] + [p.b]
    out = []
    for k in range(p.units):
        lo_hi = (nodes[k], nodes[k + 1])
        out.append(lo_hi if k % 2 == 0 else lo_hi[::-1])      # even units: P on the chain's near end
    return out


def row(name: str, resistors: list[RppdParams], dummy_net: str, ring: bool = True):
    """One row of the resistors' units (left to right, in the order given), a shorted dummy at
    each end on dummy_net, and a p-tap ring on their substrate net. Every resistor has the same
    unit (w, l) and substrate net."""
    from . import rppd_row_layout as rl
    first = resistors[0]
    for r in resistors:
        if r.arrangement != "row":
            raise ParamError(PRIM, f"{r.name}.arrangement", r.arrangement, "'row' for a resistor in a row of several")
    for r in resistors[1:]:
        for key in ("w_um", "l_um", "sub"):
            if getattr(r, key) != getattr(first, key):
                raise ParamError(PRIM, f"{r.name}.{key}", getattr(r, key),
                                 f"{getattr(first, key)}, as {first.name}'s: one row holds one unit and one substrate")
    nets = [n for r in resistors for n in (r.a, r.b)]
    if dummy_net not in nets:
        raise ParamError(PRIM, "dummy_net", dummy_net, f"one of the resistors' nets {sorted(set(nets))}")
    units, net_ma = [], {}
    for r in resistors:
        units += unit_nets(r)
        for n in {r.a, r.b}:
            net_ma[n] = net_ma.get(n, 0.0) + r.i_ma
        for up, down in unit_nets(r):
            for n in (up, down):
                net_ma.setdefault(n, r.i_ma)
    ports = tuple(dict.fromkeys(nets))
    return rl.Row(name, first.w_um, first.l_um, tuple(units), ports, dummy_net, net_ma,
                  max(r.unit_ma for r in resistors), first.sub if ring else None)


def rppd(p: RppdParams, cell: str | None = None):
    """The entry function: validated parameters in, (laygo2 design, {port: (layer, box)}, sizes) out.
    Ports a, b on Metal3 and sub on the ring's Metal1; dummies on a (row) or their strap's net (stack)."""
    if p.arrangement == "stack":
        from . import rppd_stack_layout as sl
        return sl.draw(sl.Stack(cell or p.name, p.w_um, p.l_um, tuple(straps(p)), p.a, p.b, p.i_ma, p.sub))
    from . import rppd_row_layout as rl
    return rl.draw(row(cell or p.name, [p], p.a))


def from_design(design: dict, path: str = "cb.damp", name: str = "rppd_damp") -> RppdParams:
    """pa_output's C_b damping resistor, design/pa_output.toml [cb.damp]: units in parallel from
    A to B; its drawn hand R (typ, 27 degC) must lie within DAMP_TOL of r_ohm."""
    sec = design
    for part in path.split("."):
        sec = sec.get(part) if isinstance(sec, dict) else None
    keys = {"r_ohm", "i_rms_ma", "w_um", "l_um", "units", "connection", "arrangement"}
    if not isinstance(sec, dict):
        raise ParamError(PRIM, f"[{path}]", sec, "a table of the design file")
    extra, missing = sorted(set(sec) - keys), sorted(keys - set(sec))
    if extra:
        raise ParamError(PRIM, f"{path}.{extra[0]}", sec[extra[0]], f"no such key; [{path}] holds {', '.join(sorted(keys))}")
    if missing:
        raise ParamError(PRIM, f"{path}.{missing[0]}", None, "a required key")
    p = params(name, sec["l_um"], sec["units"], sec["connection"], "A", "B", sec["i_rms_ma"], w_um=sec["w_um"],
               sub="GND", arrangement=sec["arrangement"], where=path)
    r_ohm = sec["r_ohm"]
    if not _number(r_ohm) or r_ohm <= 0:
        raise ParamError(PRIM, f"{path}.r_ohm", r_ohm, "a resistance over 0 ohm")
    from ..hand import rppd as hand
    got = hand.resistance_ohm(p.w_um, p.l_um, p.units, p.connection)
    if abs(got / r_ohm - 1) > DAMP_TOL:
        raise ParamError(PRIM, f"{path}.units", p.units,
                         f"w, l and units whose hand R (typ, 27 degC) lies within {100 * DAMP_TOL:g} % of "
                         f"r_ohm = {r_ohm:g} ohm; these give {got:.4g} ohm")
    return p


RATIO_NETS = ("VCC", "RS", "RR", "GND")       # t_rppd_ratio's ports: common top, R_s and R_r bottoms, substrate


def ratio_from_design(design: dict) -> tuple[RppdParams, RppdParams]:
    """The bias core's R_s (sense_units units in parallel) and R_r (one unit) of [wilson.runit],
    each unit at the core's balance current 2 IREF (sg13pa.prims.wilson_bias.runit_ma)."""
    from . import npn_array as na
    from . import wilson_bias as wb
    w = wb.from_design(design)
    i_unit = wb.runit_ma(w, na.design_i_ref_ma(design))
    vcc, rs, rr, gnd = RATIO_NETS
    r_s = params("rppd_rs", w.runit_l_um, w.sense_units, "parallel", vcc, rs, i_unit * w.sense_units,
                 w_um=w.runit_w_um, sub=gnd, where="wilson.runit")
    r_r = params("rppd_rr", w.runit_l_um, 1, "parallel", vcc, rr, i_unit, w_um=w.runit_w_um, sub=gnd,
                 where="wilson.runit")
    return r_s, r_r


def main(argv=None) -> int:
    """python -m sg13pa.prims.rppd PARAMS.toml OUT.gds: an illegal parameter exits 2 and writes nothing."""
    from .params import gds_cli

    def draw(p):
        dsn, _, sizes = rppd(p)
        return dsn, sizes
    return gds_cli("sg13pa.prims.rppd", argv, params_from_toml, draw)


if __name__ == "__main__":
    raise SystemExit(main())
