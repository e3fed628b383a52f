# -----------------------------------------------------------------------------
# npn_array.py  groups of npn13G2 units at equal emitter density
# -----------------------------------------------------------------------------
"""npn_array: groups of npn13G2 unit instances at equal emitter current density.

Every unit has the same Nx, le and we. A group is a set of units sharing collector, base
and emitter nets; groups with the same net share that net's straps. The pattern is one
string per row (bottom row first): the i-th capital letter is the i-th group, 'x' a dummy
(all terminals on the substrate net). `array_params` validates; `npn_array` returns the
laygo2 design and the netlist parameters. A dummy between two units of a row is legal in the
netlist but cannot be drawn (the layout ties dummies to the ring from the row's ends), so
`npn_array` refuses it.

pa_output's mirror has two output groups, out_a and out_b, on the same nets: a count of the
group name "out" (unit_count, emitters) takes both, as the mirror's output is their sum.

Common centroid: where an array declares it (design/pa_output.toml [mirror] common_centroid),
the centroid of every group, in unit pitches, must lie within centroid_tol_pitch of every other
group's in x and in y, or the pattern is refused: a linear gradient across the array then moves
every group alike.
"""
from __future__ import annotations

import dataclasses
import string

from . import pattern as pat
from .params import ParamError
from .pattern import CENTROID_TOL_PITCH, CENTROID_TOL_RANGE, DUMMY, centroid_offset, centroids  # noqa: F401

PRIM = "npn_array"
NX_RANGE = (1, 10)            # npn13G2 PCell and model: Nx 1 to 10 per instance
ICMAX_MA = 3.5                # SG13G2 Process Specification, npn13G2 ICMAX per emitter
                              # (the PCell's own emitter Via1 may carry less: emitter_limit_ma)
MAX_NETS_PER_KIND = 2         # two strap slots per terminal kind (section "layout" below)
LE_UM = 0.9                   # the only emitter length the npn13G2 model and PCell are drawn for
WE_UM = 0.07


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    c: str
    b: str
    e: str
    strap_ma_per_emitter: float   # current the straps are sized for, per emitter


@dataclasses.dataclass(frozen=True)
class ArrayParams:
    name: str
    nx: int
    groups: tuple[Group, ...]
    pattern: tuple[str, ...]      # bottom row first
    sub: str = "GND"
    le_um: float = LE_UM
    we_um: float = WE_UM
    e_bus_scale: float = 1.0      # emitter bus width over what EM needs
    common_centroid: bool = False
    centroid_tol_pitch: float = CENTROID_TOL_PITCH


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    row: int
    col: int
    group: Group | None           # None: dummy

    @property
    def dummy(self) -> bool:
        return self.group is None


E_BUS_SCALE_RANGE = (1.0, 10.0)

# Group names that a count of another name takes together
GROUP_SETS = {"out": ("out_a", "out_b")}


def nets(groups, kind: str) -> list[str]:
    """Distinct nets of one terminal kind ('c', 'b' or 'e'), in group order."""
    out: list[str] = []
    for g in groups:
        if getattr(g, kind) not in out:
            out.append(getattr(g, kind))
    return out


def pcell_params(nx: int, le_um: float, we_um: float) -> dict:
    """The npn13G2 PCell's and model's instance parameters: read by both layout and netlist."""
    return {"Nx": nx, "le": f"{le_um:g}u", "we": f"{we_um:g}u"}


def emitter_limit_ma(nx: int, le_um: float = LE_UM, we_um: float = WE_UM) -> tuple[float, str]:
    """Largest current per emitter: the smaller of ICMAX and what the PCell's own emitter Via1
    cuts carry at the kit's DC density (8 cuts x 0.4 mA = 3.2 mA per emitter in SG13G2 0.3.0)."""
    from ..tech import em
    from .npn_array_layout import unit_geometry
    ug = unit_geometry(pcell_params(nx, le_um, we_um))
    cuts = ug.e_via1_cuts / nx
    via1_ma = cuts * em.limit("Via1")
    if via1_ma < ICMAX_MA:
        return via1_ma, f"the PCell's {cuts:g} emitter Via1 cuts per emitter at {em.limit('Via1'):g} mA each"
    return ICMAX_MA, "ICMAX"


def array_params(name: str, nx, groups, pattern, sub: str = "GND",
                 le_um: float = LE_UM, we_um: float = WE_UM, e_bus_scale: float = 1.0,
                 common_centroid: bool = False, centroid_tol_pitch: float = CENTROID_TOL_PITCH) -> ArrayParams:
    """Validate and freeze; raise ParamError naming the first illegal parameter."""
    if not isinstance(nx, int) or isinstance(nx, bool) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise ParamError(PRIM, "nx", nx, f"integer {NX_RANGE[0]} to {NX_RANGE[1]}")
    if abs(le_um - LE_UM) > 1e-9 or abs(we_um - WE_UM) > 1e-9:
        raise ParamError(PRIM, "le_um/we_um", (le_um, we_um), f"{LE_UM} um / {WE_UM} um (npn13G2)")
    groups = tuple(groups)
    if len(groups) < 1:
        raise ParamError(PRIM, "groups", len(groups), ">= 1 group")
    if len(groups) > 26:
        raise ParamError(PRIM, "groups", len(groups), "1 to 26 groups (one capital letter each)")
    i_max, why = emitter_limit_ma(nx, le_um, we_um)
    for g in groups:
        if not isinstance(g.strap_ma_per_emitter, (int, float)) or not 0 < g.strap_ma_per_emitter <= i_max + 1e-9:
            raise ParamError(PRIM, f"groups[{g.name}].strap_ma_per_emitter", g.strap_ma_per_emitter,
                             f"above 0 and at most {i_max:g} mA per emitter ({why})")
        for net in (g.c, g.b, g.e):
            if not net or not all(ch.isalnum() or ch == "_" for ch in net) or net == sub:
                raise ParamError(PRIM, f"groups[{g.name}] net", net,
                                 f"a name of letters, digits and '_', not the substrate net {sub}")
    for kind in "cbe":
        if len(nets(groups, kind)) > MAX_NETS_PER_KIND:
            raise ParamError(PRIM, f"groups ({kind.upper()} nets)", nets(groups, kind),
                             f"at most {MAX_NETS_PER_KIND} distinct {kind.upper()} nets per array")
    letters = string.ascii_uppercase[:len(groups)]
    pattern = pat.check(PRIM, pattern, letters, inner_dummies=True)
    if not isinstance(e_bus_scale, (int, float)) or not E_BUS_SCALE_RANGE[0] <= e_bus_scale <= E_BUS_SCALE_RANGE[1]:
        raise ParamError(PRIM, "e_bus_scale", e_bus_scale, f"{E_BUS_SCALE_RANGE[0]:g} to {E_BUS_SCALE_RANGE[1]:g}")
    pat.check_tolerance(PRIM, common_centroid, centroid_tol_pitch)
    if common_centroid:
        pat.check_centroid(PRIM, pattern, letters, centroid_tol_pitch)
    return ArrayParams(name=name, nx=nx, groups=groups, pattern=pattern, sub=sub, le_um=le_um, we_um=we_um,
                       e_bus_scale=float(e_bus_scale), common_centroid=common_centroid,
                       centroid_tol_pitch=float(centroid_tol_pitch))


def units(p: ArrayParams) -> list[Unit]:
    """Units in pattern order, bottom row first, left to right; named XQ<n> and XD<n> (dummies)."""
    out, nq, nd = [], 0, 0
    for r, row in enumerate(p.pattern):
        for c, ch in enumerate(row):
            if ch == DUMMY:
                nd += 1
                out.append(Unit(f"XD{nd}", r, c, None))
            else:
                nq += 1
                out.append(Unit(f"XQ{nq}", r, c, p.groups[string.ascii_uppercase.index(ch)]))
    return out


def ports(p: ArrayParams) -> list[str]:
    """Subcircuit ports: collector nets, then base nets, then emitter nets, in group order; substrate last."""
    return [n for kind in "cbe" for n in nets(p.groups, kind)]


def role(name: str) -> str:
    """The name a group is counted under: "out" for out_a and out_b, else its own."""
    for key, members in GROUP_SETS.items():
        if name in members:
            return key
    return name


def unit_count(p: ArrayParams, group: str) -> int:
    """Units of the group, or of every group counted under that name ("out": out_a and out_b)."""
    return sum(1 for u in units(p) if u.group is not None and group in (u.group.name, role(u.group.name)))


def emitters(p: ArrayParams, group: str) -> int:
    return p.nx * unit_count(p, group)


# The keys of design/pa_output.toml that this primitive reads, and only these: a size written
# there that nothing reads (a unit count beside the pattern, say) is refused, not ignored.
DESIGN_KEYS = {
    "bias": {"iq_ma", "ratio_m"},
    "unit": {"nx", "le_um", "we_um"},
    "mirror": {"pattern", "common_centroid", "centroid_tol_pitch", "strap_ma_per_emitter_ref",
               "strap_ma_per_emitter_out", "emitter_bus_scale"},
}
DESIGN_OPTIONAL = {"mirror": {"common_centroid", "centroid_tol_pitch"}}


def _section(design: dict, name: str) -> dict:
    """One section of the design, every key known and every required key present."""
    sec = design.get(name)
    if not isinstance(sec, dict):
        raise ParamError(PRIM, f"[{name}]", sec, "a section of the design file")
    unknown = sorted(set(sec) - DESIGN_KEYS[name])
    if unknown:
        raise ParamError(PRIM, f"{name}.{unknown[0]}", sec[unknown[0]],
                         f"no such key; [{name}] holds {', '.join(sorted(DESIGN_KEYS[name]))}"
                         + ("; unit counts are the pattern's" if name == "mirror" else ""))
    missing = sorted(DESIGN_KEYS[name] - DESIGN_OPTIONAL.get(name, set()) - set(sec))
    if missing:
        raise ParamError(PRIM, f"{name}.{missing[0]}", None, "a required key of the design file")
    return sec


def design_iq_ma(design: dict) -> float:
    """[bias] iq_ma, refused outside the specification's iq_quiescent window."""
    from .. import design as design_mod
    iq = _section(design, "bias")["iq_ma"]
    lo, hi = design_mod.spec_window("pa_output", "iq_quiescent")
    if isinstance(iq, bool) or not isinstance(iq, (int, float)) or not lo <= iq <= hi:
        raise ParamError(PRIM, "bias.iq_ma", iq, f"{lo:g} to {hi:g} mA, the specification's iq_quiescent window")
    return float(iq)


def design_i_ref_ma(design: dict) -> float:
    """The reference current I_ref = [bias] iq_ma / ratio_m that the bias core holds."""
    return design_iq_ma(design) / float(_section(design, "bias")["ratio_m"])


def mirror_ratio(p: ArrayParams, design: dict) -> float:
    """M = emitters_out / emitters_ref as drawn; design [bias] ratio_m must equal it."""
    e_ref, e_out = emitters(p, "ref"), emitters(p, "out")
    m = e_out / e_ref
    ratio_m = float(_section(design, "bias")["ratio_m"])
    if abs(ratio_m - m) > 1e-9 * m:
        raise ParamError(PRIM, "bias.ratio_m", ratio_m,
                         f"the drawn emitters_out / emitters_ref = {e_out} / {e_ref} = {m:g}")
    return m


def from_design(design: dict, name: str = "npn_array_mirror", split_emitters: bool = False) -> ArrayParams:
    """The pa_output mirror array as design/pa_output.toml sizes it: groups ref (A), out_a (B)
    and out_b (C), the two output groups on the same nets. A pattern without C gives ref and
    out_a alone (the emitter fault removes out_b); A and B are required.

    split_emitters: the reference emitters on E_REF and the output emitters on E_OUT, as in
    pa_output, where the output emitters feed the emitter line and the reference's go to ground.
    """
    m, u = _section(design, "mirror"), _section(design, "unit")
    _section(design, "bias")
    e_ref, e_out = ("E_REF", "E_OUT") if split_emitters else ("E", "E")
    groups = [Group("ref", c="C_REF", b="B", e=e_ref, strap_ma_per_emitter=m["strap_ma_per_emitter_ref"])]
    groups += [Group(g, c="C_OUT", b="B", e=e_out, strap_ma_per_emitter=m["strap_ma_per_emitter_out"])
               for g in GROUP_SETS["out"]]
    rows = m["pattern"] if isinstance(m["pattern"], (list, tuple)) else []
    if not any(isinstance(r, str) and "C" in r for r in rows):
        groups.pop()                  # out_b not placed
    return array_params(name, u["nx"], groups, m["pattern"], le_um=u["le_um"], we_um=u["we_um"],
                        e_bus_scale=m["emitter_bus_scale"], common_centroid=m.get("common_centroid", False),
                        centroid_tol_pitch=m.get("centroid_tol_pitch", CENTROID_TOL_PITCH))


def npn_array(p: ArrayParams, cell: str | None = None):
    """The entry function: validated parameters in, (laygo2 design, strap network, sizes, netlist parameters) out."""
    from . import npn_array_layout
    inner = pat.inner_dummy_rows(p.pattern)
    if inner:
        raise ParamError(PRIM, "pattern", inner[0], f"dummies '{DUMMY}' only at the ends of a row, where the layout"
                         " ties them to the ring")
    canvas, sizes = npn_array_layout.draw(p, cell)
    return canvas.dsn, canvas.nets, sizes, {"ports": ports(p) + [p.sub], "units": units(p)}


TOML_KEYS = {"name", "nx", "pattern", "sub", "e_bus_scale", "common_centroid", "centroid_tol_pitch", "group"}


def params_from_toml(path) -> ArrayParams:
    """Parameters from a TOML file: name, nx, pattern, [[group]] name c b e strap_ma_per_emitter;
    optional sub, e_bus_scale, common_centroid, centroid_tol_pitch."""
    import tomllib
    with open(path, "rb") as f:
        d = tomllib.load(f)
    unknown = sorted(set(d) - TOML_KEYS)
    if unknown:
        raise ParamError(PRIM, unknown[0], d[unknown[0]], f"no such key; the file holds {', '.join(sorted(TOML_KEYS))}")
    try:
        groups = [Group(g["name"], g["c"], g["b"], g["e"], g["strap_ma_per_emitter"]) for g in d.get("group", [])]
        return array_params(d["name"], d["nx"], groups, d["pattern"], sub=d.get("sub", "GND"),
                            e_bus_scale=d.get("e_bus_scale", 1.0), common_centroid=d.get("common_centroid", False),
                            centroid_tol_pitch=d.get("centroid_tol_pitch", CENTROID_TOL_PITCH))
    except KeyError as err:
        raise ParamError(PRIM, str(err.args[0]), None, "a required key of the parameter file") from None


def main(argv=None) -> int:
    """python -m sg13pa.prims.npn_array PARAMS.toml OUT.gds: an illegal parameter exits 2 and writes nothing."""
    import pathlib
    import sys
    from ..tech import export
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m sg13pa.prims.npn_array PARAMS.toml OUT.gds", file=sys.stderr)
        return 2
    try:
        p = params_from_toml(args[0])
        dsn, _, sizes, _ = npn_array(p)
    except ParamError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    export.write_gds(dsn, pathlib.Path(args[1]))
    print(f"{p.name}: {sizes['width_um']:.2f} x {sizes['height_um']:.2f} um -> {args[1]}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
