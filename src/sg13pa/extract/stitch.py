# -----------------------------------------------------------------------------
# stitch.py  own extracted netlist from LVS devices and kpex
# -----------------------------------------------------------------------------
"""Stitch the own extracted netlist: the kit LVS's devices, kpex's wiring capacitors, the stub traces'
capacitors, every net and device under the schematic's flattened name (DR-8, DR-1).
"""
from __future__ import annotations

import dataclasses

from .cdl import FINGER
from .kpex import Kpex
from .lvs import LayoutDevice, Lvs
from .schematic import Device, Flat, NetlistError

SUBSTRATE = ("VSUBS", "sub!")   # kpex's substrate net where its LVS ties the substrate to no net
GROUND = "0"                     # Magic ties an untied substrate to 0 as well (1 mOhm)
MIN_CAP_F = 1e-18                # the kit deck's min_caps: smaller is noise

# terminal order of the kit's ngspice subcircuits, by the deck's terminal names
ORDER = {"npn13G2": ("C", "B", "E", "S"), "cap_cmim": ("mim_top", "mim_btm"),
         "sg13_lv_nmos": ("D", "G", "S", "B"), "sg13_lv_pmos": ("D", "G", "S", "B")}


class StubError(NetlistError):
    """A cell with a stub cannot be stitched without the trace capacitance."""


@dataclasses.dataclass(frozen=True)
class Line:
    name: str
    nodes: tuple[str, ...]
    model: str                   # subcircuit name, or "" for a capacitor
    params: str                  # "le=0.9u we=0.07u Nx=1", or the capacitance in F
    note: str = ""


@dataclasses.dataclass(frozen=True)
class Stitched:
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Line, ...]
    caps: tuple[Line, ...]

    def wiring_ff(self) -> float:
        return sum(float(c.params) for c in self.caps) * 1e15


def _terminals(d: LayoutDevice, model: str) -> tuple[str, ...]:
    names = tuple(d.terminals)
    order = ORDER.get(model)
    if order is None:                # rppd, inductor2: <class>_1, <class>_2, <class>_sub
        ends = [n for n in names if n.endswith("_1")] + [n for n in names if n.endswith("_2")] \
            + [n for n in names if n.endswith("_sub")]
        order = tuple(ends)
    if sorted(order) != sorted(names):
        raise NetlistError(f"device {d.name} ({d.model}): terminals {names}, expected {order}")
    return order


def _um(v: float) -> str:
    return f"{v:.6g}u"


def _params(d: LayoutDevice, model: str) -> str:
    p = d.params
    try:
        if model == "npn13G2":
            s = f"Nx={int(round(p['Nx']))} le={_um(p['le'])} we={_um(p['we'])}"
        elif model == "cap_cmim":
            s = f"w={_um(p['w'])} l={_um(p['l'])}"
        elif model == "rppd":
            s = f"w={_um(p['w'])} l={_um(p['l'])} b={int(round(p['b']))}"
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            s = f"w={_um(p['W'])} l={_um(p['L'])} ng=1"
        elif model == "inductor2":
            s = f"w={_um(p['w'])} s={_um(p['s'])} d={_um(p['d'])} nr_r={int(round(p['nr_r']))}"
        else:
            raise NetlistError(f"device {d.name}: no parameter map for model {model}")
    except KeyError as e:
        raise NetlistError(f"device {d.name} ({model}): the LVS gave no parameter {e}") from None
    m = p.get("m", 1.0)
    return s if abs(m - 1.0) < 1e-9 else f"{s} m={int(round(m))}"


def _spelling(names) -> dict[str, str]:
    """The deck's reader may change case: map back to the schematic's spelling."""
    out: dict[str, str] = {}
    for n in names:
        if n.upper() in out and out[n.upper()] != n:
            raise NetlistError(f"schematic names differ only in case: {n}, {out[n.upper()]}")
        out[n.upper()] = n
    return out


def _pair(a: str, b: str) -> tuple[str, str]:
    """A capacitor's nodes in a fixed order: ground last, else by name."""
    if a == GROUND or (b != GROUND and b < a):
        return b, a
    return a, b


def stub_caps(dev: Line) -> list[Line]:
    """Half the trace's capacitance to the substrate at each port (pi), from tm_stub.trace_cap_ff."""
    try:
        from ..hand.tm_stub import trace_cap_ff
    except ImportError as e:
        raise StubError(f"{dev.name} is an inductor2 stub: its trace capacitance needs "
                        f"sg13pa.hand.tm_stub.trace_cap_ff, which cannot be imported ({e})") from None
    vals = dict(kv.split("=") for kv in dev.params.split())
    w, s, d = (float(vals[k].rstrip("u")) for k in ("w", "s", "d"))
    c_ff = trace_cap_ff(w, s, d)
    if not c_ff > 0:
        raise StubError(f"{dev.name}: trace_cap_ff({w}, {s}, {d}) = {c_ff}, not a capacitance")
    la, lb, sub = dev.nodes
    note = f"stub trace {dev.name}: trace_cap_ff(w={w:g}, s={s:g}, d={d:g}) = {c_ff:.4g} fF, half at each port"
    return [Line(f"Cstub_{dev.name}_{i}", (n, sub), "", f"{c_ff * 0.5e-15:.6g}", note if i == "LA" else "")
            for i, n in (("LA", la), ("LB", lb))]


def stitch(flat: Flat, lvs: Lvs, kp: Kpex, mim_plates: int = 0) -> Stitched:
    """mim_plates: kpex ran without Vmim, so each cap_cmim top plate is one floating kpex net whose
    capacitors are the model's and are dropped; their count must equal the cap_cmim count."""
    nets = _spelling(flat.nets())
    devs = {d.name.upper(): d for d in flat.devices}

    def sch_net(n: str, where: str) -> str:
        if n.upper() not in nets:
            raise NetlistError(f"{where}: net {n} is not a net of the schematic of {flat.cell}")
        return nets[n.upper()]

    lines: list[Line] = []
    seen: set[str] = set()
    fingers: dict[str, list[tuple[LayoutDevice, tuple[str, ...]]]] = {}
    for d in lvs.devices:
        paired = lvs.device_xref[d.name].upper()
        base = paired.split(FINGER.upper())[0]
        sdev = devs.get(base)
        if sdev is None:
            raise NetlistError(f"layout device {d.name} pairs with {lvs.device_xref[d.name]}, not in the schematic")
        order = _terminals(d, sdev.model)
        nodes = []
        for t in order:
            ln = d.terminals[t]
            if ln not in lvs.net_xref:
                raise NetlistError(f"layout net {ln} (device {d.name}) has no schematic net in the LVS cross-reference")
            nodes.append(sch_net(lvs.net_xref[ln], f"device {sdev.name}"))
        if base != paired:
            fingers.setdefault(sdev.name, []).append((d, tuple(nodes)))
            continue
        lines.append(Line(sdev.name, tuple(nodes), sdev.model, _params(d, sdev.model)))
        seen.add(sdev.name)
    for name, fs in fingers.items():     # one MOS again: the schematic's drain and source, w summed
        sdev = devs[name.upper()]
        d, g, src, b = sdev.nets
        for f, nodes in fs:          # the deck's drain and source may swap from finger to finger
            if nodes[1] != g or nodes[3] != b or {nodes[0], nodes[2]} != {d, src}:
                raise NetlistError(f"{name}: finger {f.name} on {nodes}, the schematic has {sdev.nets}")
        ls = {f[0].params["L"] for f in fs}
        if len(ls) != 1:
            raise NetlistError(f"{name}: fingers of unequal l {sorted(ls)}")
        w = sum(f[0].params["W"] for f in fs)
        lines.append(Line(name, sdev.nets, sdev.model, f"w={_um(w)} l={_um(ls.pop())} ng={len(fs)}"))
        seen.add(name)
    for sdev in flat.devices:        # shorted dummies: the deck extracts none, the schematic lists them
        if sdev.name not in seen:
            if len(set(sdev.nets)) != 1:
                raise NetlistError(f"schematic device {sdev.name} ({sdev.model}) has no layout device")
            ps = " ".join(f"{k}={v}" for k, v in sdev.params.items())
            lines.append(Line(sdev.name, sdev.nets, sdev.model, ps, "shorted dummy, from the schematic"))
    n_cmim = sum(1 for ln in lines if ln.model == "cap_cmim" and not ln.note)
    if mim_plates and mim_plates != n_cmim:
        raise NetlistError(f"mim_plates = {mim_plates}, but the LVS found {n_cmim} cap_cmim")

    def kp_net(n: str) -> str | None:
        n = n.replace("\\$", "$")
        if n in kp.net_xref:
            return sch_net(kp.net_xref[n], f"kpex net {n}")
        if n.upper() in nets:
            return nets[n.upper()]
        if n in SUBSTRATE:
            return GROUND
        return None

    found: list[tuple[str, str, float]] = []
    floating: set[str] = set()
    for e in kp.elements:
        if e.kind != "C":
            raise NetlistError(f"{kp.netlist}: {e.name} is a resistor; the stitch takes kpex's capacitors only (--mode CC)")
        a, b = kp_net(e.a), kp_net(e.b)
        for raw, got in ((e.a, a), (e.b, b)):
            if got is None:
                floating.add(raw)
        if a is None or b is None or a == b or e.value < MIN_CAP_F:
            continue
        found.append((*_pair(a, b), e.value))
    # kpex lists its capacitors in no fixed order: sorted, the netlist is the same every run
    caps = [Line(f"Cw{k}", (a, b), "", f"{v:.6g}") for k, (a, b, v) in enumerate(sorted(found))]
    if len(floating) != (mim_plates if mim_plates else 0):
        raise NetlistError(f"{kp.netlist}: kpex nets with no schematic net: {', '.join(sorted(floating))}"
                           f" ({mim_plates} MIM top plates expected)")
    if not caps:
        raise NetlistError(f"{kp.netlist}: no wiring capacitor left after renaming")
    for ln in list(lines):
        if ln.model == "inductor2":
            caps += stub_caps(ln)
    return Stitched(flat.cell, flat.ports, tuple(lines), tuple(caps))
