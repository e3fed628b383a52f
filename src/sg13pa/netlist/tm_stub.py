"""Netlist of a tm_stub from its Jinja2 template: one inductor line with the drawn w, s, d and nr_r = 1.

Two forms of the same line, as the kit's schematic symbol has a simulation and an LVS format:
- "spice": `XL1 LA LB SUB inductor2 ...`, the subcircuit call that the stub's model
  (architecture, section 7: `.subckt inductor2 LA LB SUB w s d nr_r`) takes in ngspice; the test
  cells' schematics. signoff's lvs reads it (it runs the kit's KLayout deck for inductor2) and
  compares w, s and d;
- "lvs": `L1 LA LB SUB inductor ...`, what the kit's KLayout LVS deck reads when run by itself
  (run_lvs.py): its reader takes inductors only as L elements, and its extractor names the device
  class `inductor`. Given the X call, that deck read an empty schematic (studies/tm_stub_lvs).
"""
from __future__ import annotations

import jinja2

from ..prims import tm_stub as ts

FORMS = ("spice", "lvs")

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(p: ts.StubParams, source: str, la: str = "LA", lb: str = "LB", sub: str = "GND",
           form: str = "spice") -> str:
    """The subcircuit <name> la lb sub; `source` names where the sizes came from (a design table)."""
    if form not in FORMS:
        raise ValueError(f"tm_stub netlist form {form!r}: one of {FORMS}")
    return _ENV.get_template("tm_stub.spice.j2").render(
        name=p.name, la=la, lb=lb, sub=sub, w=f"{p.w_um:g}u", s=f"{p.s_um:g}u", d=f"{p.d_um:g}u", source=source,
        form=form)
