# -----------------------------------------------------------------------------
# pa_output.py  schematic netlist of the output stage
# -----------------------------------------------------------------------------
"""pa_output's schematic netlist from its Jinja2 template: the bias core, the mirror array and
the networks, each a subcircuit rendered by its primitive's netlist module from
design/pa_output.toml, and the block that places them.

The block holds no ideal element: `check` refuses any element line other than an X instance of a
kit device, of the stub model inductor2 or of a subcircuit of the same text.
"""
from __future__ import annotations

import jinja2

from ..extract.schematic import KIT_DEVICES
from ..prims import cmim_array as ca
from ..prims import npn_array as na
from ..prims import rppd as rp
from ..prims import tm_stub as ts
from ..prims import wilson_bias as wb
from ..prims.params import ParamError
from . import cmim_array as cn
from . import npn_array as nn
from . import rppd as rn
from . import tm_stub as tn
from . import wilson_bias as wn

BLOCK = "pa_output"
PORTS = ["RFIN", "RFOUT", "VCC", "VCCO", "IREF", "VB", "GND"]
SOURCE = "design/pa_output.toml"

# cmim_array tables: (top plate, bottom plate) as the block joins them
CMIM_TABLES = {"cb": ("VB", "CBR"), "cin": ("RFIN", "E"), "cout": ("C", "RFOUT"), "c2f": ("T2F", "GND"),
               "cdec": ("VCCO", "GND")}
STUB_TABLES = ("tl_e", "tl_out", "tl_sh", "tl_2f")

# Block net of each port of the bias core and of the split mirror array
CORE_NETS = {"VCC": "VCC", "G": "IREF", "VB": "VB", "C_REF": "C_REF", "GND": "GND"}
ARRAY_NETS = {"C_REF": "C_REF", "C_OUT": "C", "B": "VB", "E_REF": "GND", "E_OUT": "E", "GND": "GND"}

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class NetlistRuleError(ValueError):
    """The rendered netlist breaks a rule of the block (an ideal element, an unknown or doubled subcircuit)."""


def _joined(sub_ports: list[str], nets: dict[str, str], what: str) -> list[str]:
    try:
        return [nets[n] for n in sub_ports]
    except KeyError as err:
        raise NetlistRuleError(f"{BLOCK}: {what} port {err} has no net in the block") from None


def _table(table: str, make):
    """make() with its ParamError's parameter prefixed by the table, where the primitive names the key alone."""
    try:
        return make()
    except ParamError as err:
        if table in err.param:
            raise
        raise ParamError(err.prim, f"{table}.{err.param}", err.value, err.legal) from None


def parts(dsg: dict) -> dict:
    """Every part's validated parameters; ParamError names the first missing or illegal table."""
    return {
        "core": wb.from_design(dsg),
        "array": na.from_design(dsg, split_emitters=True),
        "damp": rp.from_design(dsg, "cb.damp", "rppd_damp"),
        "cmim": {t: _table(t, lambda t=t, nets=nets: ca.from_design(dsg, t, f"cmim_array_{t}", *nets))
                 for t, nets in CMIM_TABLES.items()},
        "stub": {t: _table(t, lambda t=t: ts.from_design(dsg, t)) for t in STUB_TABLES},
    }


def render(dsg: dict) -> str:
    """The netlist text; ParamError for a missing or illegal table, NetlistRuleError for a broken rule."""
    p = parts(dsg)
    core, arr = p["core"], p["array"]
    subs = [wn.render(core, BLOCK), nn.render(arr, BLOCK), rn.render(p["damp"], f"{SOURCE} [cb.damp]")]
    subs += [cn.render(c, BLOCK, t) for t, c in p["cmim"].items()]
    subs += [tn.render(s, f"{SOURCE} [{t}]") for t, s in p["stub"].items()]
    text = _ENV.get_template("pa_output.spice.j2").render(
        block=BLOCK, ports=PORTS, subcircuits="\n".join(subs),
        core=core.name, core_nets=_joined(wb.PORTS, CORE_NETS, core.name),
        array=arr.name, array_nets=_joined(na.ports(arr) + [arr.sub], ARRAY_NETS, arr.name),
        output_units=na.unit_count(arr, "out"), damp=p["damp"].name,
        cmim={t: c.name for t, c in p["cmim"].items()}, stub={t: s.name for t, s in p["stub"].items()})
    check(text)
    return text


# ---- element rule -------------------------------------------------------------

_KIT = {k.lower(): (k, n) for k, n in KIT_DEVICES.items()}


def _lines(text: str) -> list[tuple[int, list[str]]]:
    out: list[tuple[int, list[str]]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistRuleError(f"line {no}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + line[1:].split())
        else:
            out.append((no, line.split()))
    return out


def subcircuits(text: str) -> dict[str, list[str]]:
    """Subcircuit name (lower case) -> ports; a name defined twice is refused."""
    subs: dict[str, list[str]] = {}
    for no, words in _lines(text):
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistRuleError(f"line {no}: .subckt without a name")
            name = words[1].lower()
            if name in subs:
                raise NetlistRuleError(f"line {no}: subcircuit {words[1]} defined twice")
            subs[name] = [w for w in words[2:] if "=" not in w]
    return subs


def check(text: str) -> None:
    """Refuse an element line that is not an X instance of a kit device (npn13G2, cap_cmim, rppd,
    sg13_lv_nmos, sg13_lv_pmos), of inductor2 or of a subcircuit defined in the text, with its
    terminal count; a control line other than .subckt and .ends; an element outside a subcircuit;
    a missing pa_output subcircuit or a port list other than PORTS."""
    subs = subcircuits(text)
    inside = None
    for no, words in _lines(text):
        key = words[0].lower()
        if key == ".subckt":
            if inside is not None:
                raise NetlistRuleError(f"line {no}: .subckt {words[1]} inside {inside}")
            inside = words[1]
            continue
        if key == ".ends":
            if inside is None:
                raise NetlistRuleError(f"line {no}: .ends outside a subcircuit")
            inside = None
            continue
        if key.startswith("."):
            raise NetlistRuleError(f"line {no}: control line '{' '.join(words)}': the block holds subcircuits only")
        if inside is None:
            raise NetlistRuleError(f"line {no}: element outside any subcircuit: '{' '.join(words)}'")
        if key[0] != "x":
            raise NetlistRuleError(f"line {no}: '{' '.join(words)}' in {inside} is an ideal element, not a subcircuit"
                                   " instance of a kit device")
        pos = [w for w in words[1:] if "=" not in w]
        if len(pos) < 2:
            raise NetlistRuleError(f"line {no}: instance without nets or subcircuit: '{' '.join(words)}'")
        model, nets = pos[-1].lower(), pos[:-1]
        if model in _KIT:
            need = _KIT[model][1]
        elif model in subs:
            need = len(subs[model])
        else:
            raise NetlistRuleError(f"line {no}: '{pos[-1]}' in {inside} is neither a kit device"
                                   f" ({', '.join(KIT_DEVICES)}) nor a subcircuit of the netlist")
        if len(nets) != need:
            raise NetlistRuleError(f"line {no}: {words[0]} gives {pos[-1]} {len(nets)} nets, it has {need} terminals")
    if inside is not None:
        raise NetlistRuleError(f"subcircuit {inside} has no .ends")
    if subs.get(BLOCK) != PORTS:
        raise NetlistRuleError(f"subcircuit {BLOCK} with ports {PORTS}: found {subs.get(BLOCK)}")


def instances(text: str, cell: str = BLOCK) -> dict[str, tuple[list[str], str]]:
    """Instance name -> (nets, subcircuit or device) inside one subcircuit of the text."""
    out, inside = {}, False
    for _, words in _lines(text):
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif key == ".ends":
            inside = False
        elif inside:
            pos = [w for w in words[1:] if "=" not in w]
            out[words[0]] = (pos[:-1], pos[-1])
    return out
