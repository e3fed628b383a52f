"""Netlist of an rppd resistor from its Jinja2 template: one rppd line per unit, upper pad first."""
from __future__ import annotations

import jinja2

from ..prims import rppd as rp

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(p: rp.RppdParams, source: str) -> str:
    """The subcircuit <name> a b sub; `source` names where the sizes came from (a design table)."""
    return _ENV.get_template("rppd.spice.j2").render(
        name=p.name, a=p.a, b=p.b, sub=p.sub, connection=p.connection, units=rp.unit_nets(p),
        w=f"{p.w_um:g}u", l=f"{p.l_um:g}u", source=source)
