# -----------------------------------------------------------------------------
# schematic.py  the cell's schematic read and flattened
# -----------------------------------------------------------------------------
"""The cell's schematic (build/netlist/<cell>.spice) read and flattened to kit devices.

Flattened names follow signoff's rule for nets (x1/n becomes x1_n) and the same for devices:
X1 / XQ2 becomes X1_XQ2, so that a bench's probe finds one name in every extracted netlist.
"""
from __future__ import annotations

import dataclasses
import pathlib
import re

# Kit primitives the project places, each with its terminal count (the kit's ngspice subcircuits)
KIT_DEVICES = {"npn13G2": 4, "cap_cmim": 2, "rppd": 3, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "inductor2": 3}
_KIT_LOWER = {k.lower(): k for k in KIT_DEVICES}


class NetlistError(RuntimeError):
    """A netlist (schematic, LVS or kpex output) is missing or holds what this code cannot read."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str                       # flattened, e.g. X1_XQ2
    model: str                      # kit spelling, e.g. npn13G2
    nets: tuple[str, ...]           # in the kit subcircuit's terminal order
    params: dict[str, str]          # as written, e.g. {"le": "0.9u"}


@dataclasses.dataclass(frozen=True)
class Flat:
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def nets(self) -> set[str]:
        return set(self.ports) | {n for d in self.devices for n in d.nets}


@dataclasses.dataclass
class _Subckt:
    name: str
    ports: list[str]
    lines: list[tuple[int, list[str]]]


def _logical_lines(text: str, where: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"{where}:{no}: continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((no, line.strip()))
    return out


def read_subckts(path: pathlib.Path) -> dict[str, _Subckt]:
    if not path.is_file():
        raise NetlistError(f"schematic missing: {path} (run `python -m sg13pa.build` first)")
    where = str(path)
    subs: dict[str, _Subckt] = {}
    cur: _Subckt | None = None
    for no, line in _logical_lines(path.read_text(), where):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None or len(words) < 2:
                raise NetlistError(f"{where}:{no}: unexpected '{line}'")
            cur = _Subckt(words[1], [w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if cur is None:
                raise NetlistError(f"{where}:{no}: .ends without .subckt")
            subs[cur.name.lower()] = cur
            cur = None
        elif key.startswith("."):
            continue                     # .include, .param, .end: not part of a cell
        elif cur is None:
            raise NetlistError(f"{where}:{no}: element outside any .subckt: '{line}'")
        else:
            cur.lines.append((no, words))
    if cur is not None:
        raise NetlistError(f"{where}: .subckt {cur.name} has no .ends")
    return subs


def _split_call(words: list[str]) -> tuple[list[str], str, dict[str, str]]:
    pos = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if not pos:
        raise NetlistError(f"instance with no subcircuit name: '{' '.join(words)}'")
    return pos[:-1], pos[-1], params


def flatten(path: pathlib.Path, cell: str, sep: str = "_", kit_only: bool = True) -> Flat:
    """sep joins instance names and nets (ngspice's own names take "."); with kit_only False,
    elements other than X instances and models other than kit devices and subcircuits are passed
    over (an extracted netlist's wiring capacitors)."""
    subs = read_subckts(path)
    if cell.lower() not in subs:
        raise NetlistError(f"{path}: no .subckt {cell}")
    top = subs[cell.lower()]
    devices: list[Device] = []

    def walk(sub: _Subckt, prefix: str, netmap: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise NetlistError(f"{path}: subcircuits nested deeper than 20 (a loop?) at {sub.name}")

        def net(n: str) -> str:
            if n in netmap:
                return netmap[n]
            if n == "0":
                return n
            return f"{prefix}{n}"

        for no, words in sub.lines:
            if words[0][0].upper() != "X":
                if not kit_only:
                    continue
                raise NetlistError(f"{path}:{no}: only X instances of kit devices or subcircuits are read: '{' '.join(words)}'")
            nets, model, params = _split_call(words)
            name = f"{prefix}{words[0]}"
            if model.lower() in _KIT_LOWER:
                kit = _KIT_LOWER[model.lower()]
                if len(nets) != KIT_DEVICES[kit]:
                    raise NetlistError(f"{path}:{no}: {kit} needs {KIT_DEVICES[kit]} nets, got {len(nets)}")
                devices.append(Device(name, kit, tuple(net(n) for n in nets), params))
            elif model.lower() in subs:
                child = subs[model.lower()]
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{path}:{no}: {model} has {len(child.ports)} ports, got {len(nets)} nets")
                walk(child, f"{name}{sep}", {p: net(n) for p, n in zip(child.ports, nets)}, depth + 1)
            elif not kit_only:
                continue
            else:
                raise NetlistError(f"{path}:{no}: '{model}' is neither a kit device the extraction knows "
                                   f"({', '.join(KIT_DEVICES)}) nor a subcircuit of the file")

    walk(top, "", {p: p for p in top.ports}, 0)
    if not devices:
        raise NetlistError(f"{path}: {cell} holds no kit device")
    names = [d.name for d in devices]
    if len(set(n.lower() for n in names)) != len(names):
        raise NetlistError(f"{path}: flattened device names collide in {cell}")
    return Flat(top.name, tuple(top.ports), tuple(devices))


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def si(text: str, where: str = "") -> float:
    """SPICE number with an optional scale suffix: '0.9u' -> 9e-7."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip(), re.I)
    if not m:
        raise NetlistError(f"{where}: not a number: '{text}'")
    return float(m.group(1)) * (_SI[m.group(2).lower()] if m.group(2) else 1.0)
