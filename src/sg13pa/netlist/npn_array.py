"""Netlist of an npn_array from its Jinja2 template."""
from __future__ import annotations

import jinja2

from ..prims import npn_array as na

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(p: na.ArrayParams, block: str) -> str:
    units = [dict(name=u.name, dummy=u.dummy,
                  c=u.group.c if u.group else None, b=u.group.b if u.group else None,
                  e=u.group.e if u.group else None) for u in na.units(p)]
    return _ENV.get_template("npn_array.spice.j2").render(
        name=p.name, block=block, pattern=p.pattern, ports=na.ports(p), sub=p.sub,
        units=units, pcell=na.pcell_params(p.nx, p.le_um, p.we_um))
