"""Netlist of a cmim_array from its Jinja2 template: one cap_cmim line per unit, top plate first."""
from __future__ import annotations

import jinja2

from ..prims import cmim_array as ca

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(p: ca.CmimArrayParams, block: str, table: str) -> str:
    if p.c_target_pf is None:
        sized = f"{p.units} units as the design gives them"
    else:
        sized = (f"{p.units} units: the count that meets the design's {p.c_target_pf:g} pF"
                 f" with units of {ca.unit_c_pf(p.w_um, p.l_um):.4g} pF (the model's coefficients, typ)")
    return _ENV.get_template("cmim_array.spice.j2").render(
        name=p.name, block=block, table=table, units=p.units, pcell=p.pcell, top=p.top, bottom=p.bottom,
        sized=sized)
