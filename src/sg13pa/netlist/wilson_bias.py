"""Netlists of the bias core (wilson_bias) and its test cell t_wilson_bias, from Jinja2 templates."""
from __future__ import annotations

import jinja2

from ..prims import mirror_cc as mc
from ..prims import npn_array as na
from ..prims import wilson_bias as wb
from . import mirror_cc as mn
from . import npn_array as nn

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _um(x: float) -> str:
    return f"{x:g}u"


def _mos(m: wb.Mos) -> dict:
    return {"w": _um(round(m.w_total_um, 4)), "l": _um(m.l_um), "ng": m.ng}


def render(p: wb.WilsonParams, block: str = "pa_output") -> str:
    """The three mirror_cc subcircuits, then the bias core's."""
    subs = "".join(mn.render(m, block) + "\n" for m in (p.cmp_p, p.cmp_n, p.cmp_c))
    mirror = {k: {"name": m.name, "ports": mc.ports(m)} for k, m in (("cmp_p", p.cmp_p), ("cmp_n", p.cmp_n), ("cmp_c", p.cmp_c))}
    return subs + _ENV.get_template("wilson_bias.spice.j2").render(
        name=p.name, ports=wb.PORTS, block=block, k=p.k, drop=p.drop_v, n_s=p.sense_units, ru_w=p.runit_w_um, ru_l=p.runit_l_um,
        ru={"w": _um(p.runit_w_um), "l": _um(p.runit_l_um)}, casc_p=_mos(p.casc_p), sink=_mos(p.sink),
        rd={"w": _um(p.rd_w_um), "l": _um(p.rd_l_um)}, cd=_mos(p.cd), cd_units=p.cd_units, **mirror)


def testcell(p: wb.WilsonParams, arr: na.ArrayParams, cb: wb.CbParams, cell: str = "t_wilson_bias",
             block: str = "pa_output") -> str:
    """t_wilson_bias VCC VCCO IREF VB E_OUT CQ CS GND: the bias core, pa_output's npn_array (split
    emitters: the reference's on GND, the output's on the E_OUT pin, where pa_output's emitter line
    meets them; the output collectors on VCCO) and C_b (cap_cmim units, VB to GND).

    The loop is open inside the cell between CQ, the reference group's collectors, and CS, the
    core's sense node: a bench joins them, with a 0 V source (I_ref) or with Tian's loop probe."""
    arr_ports = na.ports(arr) + [arr.sub]
    conn = {"C_REF": "CQ", "C_OUT": "VCCO", "B": "VB", "E_REF": "GND", "E_OUT": "E_OUT", "GND": "GND"}
    try:
        arr_nets = [conn[n] for n in arr_ports]
    except KeyError as err:
        raise ValueError(f"{cell}: npn_array net {err} has no place in the test cell") from None
    lines = [f"* {cell}: test cell of wilson_bias with pa_output's npn_array and C_b, sizes from design/{block}.toml",
             f".subckt {cell} {' '.join(TESTCELL_PORTS)}",
             f"XBIAS {' '.join(CORE_IN_CELL[n] for n in wb.PORTS)} {p.name}",
             f"XARR {' '.join(arr_nets)} {arr.name}"]
    lines += [f"XCB{i} VB GND cap_cmim w={_um(cb.w_um)} l={_um(cb.l_um)} m=1" for i in range(cb.units)]
    lines.append(f".ends {cell}")
    return render(p, block) + "\n" + nn.render(arr, block) + "\n" + "\n".join(lines) + "\n"


TESTCELL_PORTS = ["VCC", "VCCO", "IREF", "VB", "E_OUT", "CQ", "CS", "GND"]
CORE_IN_CELL = {"VCC": "VCC", "G": "IREF", "VB": "VB", "C_REF": "CS", "GND": "GND"}   # core port -> test-cell net
