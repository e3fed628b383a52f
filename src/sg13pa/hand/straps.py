"""Strap networks of a drawn array: resistance from the layout's straps.json, solved with numpy.

build/layout/<cell>.straps.json, written by the layout generator, lists per net its port node,
one tap node per unit and the strap elements between nodes: metal (layer, length_um, width_um;
R = RPSQ length / width) or via (layer, count; R = RPV / count), RPSQ and RPV from the kit's ITF.
Any missing field, unknown layer, unknown node or node not connected to the port raises.
"""
from __future__ import annotations

import dataclasses
import json
import pathlib

import numpy as np

from . import kit

NET_KINDS = ("C", "B", "E")


class StrapError(ValueError):
    """straps.json is missing, garbled, or describes a network that cannot be solved."""


@dataclasses.dataclass(frozen=True)
class Element:
    a: str
    b: str
    layer: str
    r_ohm: float
    width_um: float | None        # metal only
    count: int | None             # via only


@dataclasses.dataclass(frozen=True)
class Net:
    name: str
    kind: str
    port: str
    taps: dict[str, str]          # unit name -> node
    elements: tuple[Element, ...]


def _field(d: dict, key: str, where: str):
    if not isinstance(d, dict) or key not in d:
        raise StrapError(f"{where}: missing field {key!r}")
    return d[key]


def _positive(v, what: str, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise StrapError(f"{where}: {what} = {v!r}, must be a number above 0")
    return float(v)


def _element(e: dict, where: str, itf: kit.ItfTables) -> Element:
    a, b, layer = (_field(e, k, where) for k in ("a", "b", "layer"))
    if not all(isinstance(x, str) and x for x in (a, b, layer)):
        raise StrapError(f"{where}: a, b and layer must be non-empty strings")
    if a == b:
        raise StrapError(f"{where}: element from {a} to itself")
    if layer in itf.rpv_ohm:
        count = _field(e, "count", where)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise StrapError(f"{where}: via count = {count!r}, must be an integer >= 1")
        return Element(a, b, layer, itf.via_ohm(layer) / count, None, count)
    if layer in itf.rpsq_ohm:
        length = _positive(_field(e, "length_um", where), "length_um", where)
        width = _positive(_field(e, "width_um", where), "width_um", where)
        return Element(a, b, layer, itf.sheet_ohm(layer) * length / width, width, None)
    raise StrapError(f"{where}: unknown layer {layer!r} (not a conductor or via of {itf.source.name})")


def load(path: pathlib.Path, itf: kit.ItfTables | None = None) -> dict[str, Net]:
    """Read straps.json into nets with element resistances."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StrapError(f"no strap file {path}: the layout generator writes it")
    try:
        doc = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise StrapError(f"{path}: not JSON ({err})") from None
    return parse(doc, str(path), itf)


def parse(doc: dict, where: str, itf: kit.ItfTables | None = None) -> dict[str, Net]:
    """Nets with element resistances from a strap document ({"nets": ...}) as the layout writes it."""
    itf = itf or kit.read_itf()
    nets = _field(doc, "nets", where)
    if not isinstance(nets, dict) or not nets:
        raise StrapError(f"{where}: 'nets' must be a non-empty object")
    out = {}
    for name, n in nets.items():
        at = f"{where}: net {name}"
        kind, port, taps, elems = (_field(n, k, at) for k in ("kind", "port", "taps", "elements"))
        if kind not in NET_KINDS:
            raise StrapError(f"{at}: kind {kind!r}, must be one of {NET_KINDS}")
        if not isinstance(taps, dict) or not taps or not isinstance(elems, list) or not elems:
            raise StrapError(f"{at}: taps must be a non-empty object and elements a non-empty list")
        els = tuple(_element(e, f"{at} element {i}", itf) for i, e in enumerate(elems))
        out[name] = Net(name, kind, port, dict(taps), els)
    return out


def solve(net: Net, tap_current_a: dict[str, float]) -> dict[str, float]:
    """Node voltages (V, port at 0 V) with tap_current_a[unit] flowing into each unit's tap
    node and out at the port. Raises on a tap node absent from the network or a node cut off
    from the port."""
    nodes = sorted({e.a for e in net.elements} | {e.b for e in net.elements})
    if net.port not in nodes:
        raise StrapError(f"net {net.name}: port node {net.port} is on no element")
    for unit in tap_current_a:
        if unit not in net.taps:
            raise StrapError(f"net {net.name}: no tap for unit {unit}")
        if net.taps[unit] not in nodes:
            raise StrapError(f"net {net.name}: tap node {net.taps[unit]} of {unit} is on no element")
    # every node must reach the port, or the matrix is singular
    adj = {n: set() for n in nodes}
    for e in net.elements:
        adj[e.a].add(e.b)
        adj[e.b].add(e.a)
    seen, queue = {net.port}, [net.port]
    while queue:
        for m in adj[queue.pop()] - seen:
            seen.add(m)
            queue.append(m)
    cut = sorted(set(nodes) - seen)
    if cut:
        raise StrapError(f"net {net.name}: nodes not connected to the port {net.port}: {', '.join(cut)}")
    free = [n for n in nodes if n != net.port]
    idx = {n: i for i, n in enumerate(free)}
    g = np.zeros((len(free), len(free)))
    for e in net.elements:
        y = 1.0 / e.r_ohm
        for x, z in ((e.a, e.b), (e.b, e.a)):
            if x in idx:
                g[idx[x], idx[x]] += y
                if z in idx:
                    g[idx[x], idx[z]] -= y
    i = np.zeros(len(free))
    for unit, cur in tap_current_a.items():
        node = net.taps[unit]
        if node in idx:
            i[idx[node]] += cur
    v = np.linalg.solve(g, i) if free else np.zeros(0)
    out = {n: float(v[idx[n]]) for n in free}
    out[net.port] = 0.0
    return out


def element_currents(net: Net, volts: dict[str, float]) -> list[tuple[Element, float]]:
    """Current (A, magnitude) through each element at the solved node voltages."""
    return [(e, abs(volts[e.a] - volts[e.b]) / e.r_ohm) for e in net.elements]
