"""mirror_cc: a common-centroid set of matched sg13_lv MOS units, 1 : N by unit count.

Every unit is one nmos or pmos PCell instance with the same w per finger, l and ng. A group
is a set of units sharing a drain net and a source net; all active units share the gate net;
groups with the same net share that net's straps. A group whose drain net is the gate net is
diode-connected. The pattern is one string per row (bottom row first): a group's letter (its
`name`) for its unit, 'x' for a dummy. Dummies have every terminal on the bulk net: for nmos
the ring's net (GND), for pmos the nwell's, so that the gate on the bulk keeps them off.

Widths: the design gives w per finger (w_um); the PCell and the model take the total width
over the fingers, w = w_um x ng, with ng fingers (pcell_params, read by layout and netlist).

`mirror_params` validates; `mirror_cc` returns the laygo2 design and the netlist parameters.
"""
from __future__ import annotations

import dataclasses
import re

from . import pattern as pat
from .params import ParamError
from .pattern import CENTROID_TOL_PITCH, DUMMY

PRIM = "mirror_cc"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}   # PCell -> model
GRID_UM = 0.005
W_FINE_UM = 0.3            # under this finger width the PCell draws contacts only on a 10 nm multiple
_NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def kit_limits(device: str) -> dict:
    """The kit's PCell limits (sg13g2_tech.json): w per finger and l in um, ng."""
    from ..tech.rules import size_um
    return {"w": (size_um(f"{device}_minW"), size_um(f"{device}_maxW")),
            "l": (size_um(f"{device}_minL"), size_um(f"{device}_maxL")),
            "ng": (1, int(size_um(f"{device}_maxNG")))}


@dataclasses.dataclass(frozen=True)
class Group:
    name: str      # its letter in the pattern
    d: str
    s: str


@dataclasses.dataclass(frozen=True)
class MirrorParams:
    name: str
    device: str
    w_um: float                   # per finger
    l_um: float
    ng: int
    gate: str
    bulk: str
    groups: tuple[Group, ...]
    pattern: tuple[str, ...]      # bottom row first
    ma_per_unit: float            # strap sizing current per unit
    common_centroid: bool = False
    centroid_tol_pitch: float = CENTROID_TOL_PITCH

    @property
    def letters(self) -> str:
        return "".join(g.name for g in self.groups)

    def group(self, letter: str) -> Group:
        return self.groups[self.letters.index(letter)]


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    row: int
    col: int
    group: Group | None           # None: dummy

    @property
    def dummy(self) -> bool:
        return self.group is None


def pcell_params(device: str, w_um: float, l_um: float, ng: int) -> dict:
    """The PCell's instance parameters: w is the total over the ng fingers, as the model's."""
    return {"w": f"{round(w_um * ng, 4):g}u", "l": f"{l_um:g}u", "ng": str(ng)}


def _on_grid(x: float, step: float = GRID_UM) -> bool:
    return abs(x / step - round(x / step)) < 1e-6


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _net(param: str, net) -> str:
    if not isinstance(net, str) or not _NET.match(net):
        raise ParamError(PRIM, param, net, "a net name: a letter, then letters, digits or '_'")
    return net


def mirror_params(name: str, device, w_um, l_um, ng, gate, bulk, groups, pattern, ma_per_unit,
                  common_centroid=False, centroid_tol_pitch=CENTROID_TOL_PITCH) -> MirrorParams:
    """Validate and freeze; raise ParamError naming the first illegal parameter."""
    if device not in DEVICES:
        raise ParamError(PRIM, "device", device, " or ".join(f"'{d}'" for d in DEVICES))
    lim = kit_limits(device)
    (wlo, whi), (llo, lhi), (nlo, nhi) = lim["w"], lim["l"], lim["ng"]
    if not _number(w_um) or not wlo - 1e-9 <= w_um <= whi + 1e-9 or not _on_grid(w_um) \
            or (w_um < W_FINE_UM - 1e-9 and not _on_grid(w_um, 0.01)):
        raise ParamError(PRIM, "w_um", w_um, f"{wlo:g} to {whi:g} um per finger on the {GRID_UM * 1e3:g} nm grid,"
                         f" a multiple of 10 nm under {W_FINE_UM:g} um (the PCell draws no contacts otherwise)")
    if not _number(l_um) or not llo - 1e-9 <= l_um <= lhi + 1e-9 or not _on_grid(l_um):
        raise ParamError(PRIM, "l_um", l_um, f"{llo:g} to {lhi:g} um on the {GRID_UM * 1e3:g} nm grid")
    if not isinstance(ng, int) or isinstance(ng, bool) or not nlo <= ng <= nhi:
        raise ParamError(PRIM, "ng", ng, f"integer {nlo} to {nhi} (the kit's {device} PCell)")
    gate, bulk = _net("gate", gate), _net("bulk", bulk)
    if gate == bulk:
        raise ParamError(PRIM, "gate", gate, f"a net other than the bulk net {bulk}")
    groups = tuple(groups)
    if not 1 <= len(groups) <= 26:
        raise ParamError(PRIM, "groups", len(groups), "1 to 26 groups")
    seen = set()
    for g in groups:
        if not isinstance(g.name, str) or len(g.name) != 1 or not "A" <= g.name <= "Z" or g.name in seen:
            raise ParamError(PRIM, "groups name", g.name, "one capital letter per group, each letter once")
        seen.add(g.name)
        _net(f"groups[{g.name}].d", g.d)
        _net(f"groups[{g.name}].s", g.s)
        if g.d == bulk:
            raise ParamError(PRIM, f"groups[{g.name}].d", g.d, f"a net other than the bulk net {bulk}")
        if g.s == g.d or g.s == gate:
            raise ParamError(PRIM, f"groups[{g.name}].s", g.s, "a net other than the group's drain and the gate"
                             " (the bulk net is legal)")
    letters = "".join(g.name for g in groups)
    pattern = pat.check(PRIM, pattern, letters)
    pat.check_tolerance(PRIM, common_centroid, centroid_tol_pitch)
    if common_centroid:
        pat.check_centroid(PRIM, pattern, letters, centroid_tol_pitch)
    from .mirror_cc_layout import unit_limit_ma
    i_max, why = unit_limit_ma(device, pcell_params(device, w_um, l_um, ng), ng)
    if not _number(ma_per_unit) or not 0 < ma_per_unit <= i_max + 1e-9:
        raise ParamError(PRIM, "ma_per_unit", ma_per_unit, f"above 0 and at most {i_max:.3g} mA per unit ({why})")
    return MirrorParams(name=name, device=device, w_um=float(w_um), l_um=float(l_um), ng=ng, gate=gate, bulk=bulk,
                        groups=groups, pattern=pattern, ma_per_unit=float(ma_per_unit),
                        common_centroid=common_centroid, centroid_tol_pitch=float(centroid_tol_pitch))


def units(p: MirrorParams) -> list[Unit]:
    """Units in pattern order, bottom row first, left to right; named XM<n> and XMD<n> (dummies)."""
    out, nm_, nd = [], 0, 0
    for r, row in enumerate(p.pattern):
        for c, ch in enumerate(row):
            if ch == DUMMY:
                nd += 1
                out.append(Unit(f"XMD{nd}", r, c, None))
            else:
                nm_ += 1
                out.append(Unit(f"XM{nm_}", r, c, p.group(ch)))
    return out


def strap_nets(p: MirrorParams) -> list[str]:
    """Nets with a strap over every row: sources, then drains, in group order, each once."""
    out: list[str] = []
    for kind in ("s", "d"):
        for g in p.groups:
            if getattr(g, kind) not in out:
                out.append(getattr(g, kind))
    return out


def ports(p: MirrorParams) -> list[str]:
    """Subcircuit ports: the gate, sources, drains (each net once, group order), the bulk last."""
    out = [p.gate]
    for n in strap_nets(p):
        if n not in out and n != p.bulk:
            out.append(n)
    return out + [p.bulk]


def unit_count(p: MirrorParams, letter: str) -> int:
    return sum(row.count(letter) for row in p.pattern)


# The keys of a design section ([wilson.cmp_p], ...) or parameter file that this primitive
# reads, and only these: a key that nothing reads is refused, not ignored.
DESIGN_KEYS = {"device", "w_um", "l_um", "ng", "gate", "bulk", "groups", "pattern", "common_centroid",
               "centroid_tol_pitch", "ma_per_unit"}
DESIGN_OPTIONAL = {"common_centroid", "centroid_tol_pitch"}
GROUP_KEYS = {"name", "d", "s"}


def params_from_dict(sec, name: str, where: str) -> MirrorParams:
    """Parameters from one section (a design table or a parameter file); `where` names it in errors."""
    if not isinstance(sec, dict):
        raise ParamError(PRIM, f"[{where}]", sec, "a table of the design file")
    unknown = sorted(set(sec) - DESIGN_KEYS)
    if unknown:
        raise ParamError(PRIM, f"{where}.{unknown[0]}", sec[unknown[0]],
                         f"no such key; [{where}] holds {', '.join(sorted(DESIGN_KEYS))}; unit counts are the pattern's")
    missing = sorted(DESIGN_KEYS - DESIGN_OPTIONAL - set(sec))
    if missing:
        raise ParamError(PRIM, f"{where}.{missing[0]}", None, "a required key")
    groups = sec["groups"]
    if not isinstance(groups, list) or not all(isinstance(g, dict) for g in groups):
        raise ParamError(PRIM, f"{where}.groups", groups, "a list of tables {name, d, s}")
    for g in groups:
        if set(g) != GROUP_KEYS:
            raise ParamError(PRIM, f"{where}.groups", g, "tables with exactly the keys name, d, s")
    return mirror_params(name, sec["device"], sec["w_um"], sec["l_um"], sec["ng"], sec["gate"], sec["bulk"],
                         [Group(g["name"], g["d"], g["s"]) for g in groups], sec["pattern"], sec["ma_per_unit"],
                         common_centroid=sec.get("common_centroid", False),
                         centroid_tol_pitch=sec.get("centroid_tol_pitch", CENTROID_TOL_PITCH))


def from_design(design: dict, path: str, name: str) -> MirrorParams:
    """One mirror_cc table of the design, by its dotted path (e.g. 'wilson.cmp_p')."""
    sec = design
    for part in path.split("."):
        sec = sec.get(part) if isinstance(sec, dict) else None
    return params_from_dict(sec, name, path)


def mirror_cc(p: MirrorParams, cell: str | None = None):
    """The entry function: validated parameters in, (laygo2 design, sizes, netlist parameters) out."""
    from . import mirror_cc_layout
    dsn, sizes = mirror_cc_layout.draw(p, cell)
    return dsn, sizes, {"ports": ports(p), "units": units(p)}


def params_from_toml(path) -> MirrorParams:
    """Parameters from a TOML file: name and the keys of a design section (DESIGN_KEYS)."""
    import tomllib
    with open(path, "rb") as f:
        d = tomllib.load(f)
    name = d.pop("name", None)
    if not isinstance(name, str) or not _NET.match(name):
        raise ParamError(PRIM, "name", name, "a cell name: a letter, then letters, digits or '_'")
    return params_from_dict(d, name, "file")


def main(argv=None) -> int:
    """python -m sg13pa.prims.mirror_cc PARAMS.toml OUT.gds: an illegal parameter exits 2 and writes nothing."""
    from .params import gds_cli

    def draw(p):
        dsn, sizes, _ = mirror_cc(p)
        return dsn, sizes
    return gds_cli("sg13pa.prims.mirror_cc", argv, params_from_toml, draw)


if __name__ == "__main__":
    raise SystemExit(main())
