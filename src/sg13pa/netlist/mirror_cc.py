"""Netlist of a mirror_cc from its Jinja2 template: one sg13_lv MOS line per unit, dummies included."""
from __future__ import annotations

import jinja2

from ..prims import mirror_cc as mc

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(p: mc.MirrorParams, block: str) -> str:
    units = [dict(name=u.name, dummy=u.dummy, d=u.group.d if u.group else None, s=u.group.s if u.group else None)
             for u in mc.units(p)]
    return _ENV.get_template("mirror_cc.spice.j2").render(
        name=p.name, block=block, pattern=p.pattern, ports=mc.ports(p), gate=p.gate, bulk=p.bulk,
        model=mc.DEVICES[p.device], units=units, w_um=p.w_um,
        pcell=mc.pcell_params(p.device, p.w_um, p.l_um, p.ng))
