# -----------------------------------------------------------------------------
# make_cases.py  GDS and netlist cases of the guard-ring check
# -----------------------------------------------------------------------------
"""Generator of the guard-ring check's GDS cases and their schematic netlists; both are written
by this script (at test time, into a scratch folder) and are not committed.

Each case is one top cell 'case' with kit PCells (npn13G2, nmos, pmos) and rings drawn here as
plain boxes, not by prims/guard_ring, so the check is not judged by the generator it guards.

    python tests/cases/guard_ring/make_cases.py OUT_DIR
"""
from __future__ import annotations

import pathlib
import sys

import klayout.db as db

from sg13pa.tech import pcells
from sg13pa.tech.layers import layer

W = 0.5            # ring diffusion width, um
CONT = 0.16
PITCH = 0.5
NPN_BOX = (-3.35, -3.33, 3.35, 3.78)     # npn13G2 Nx=1 extent
GAP = 1.0


def _li(ly, name, purpose="drawing"):
    return ly.layer(*layer(name, purpose))


def _box(cell, ly, name, x0, y0, x1, y1, purpose="drawing"):
    cell.shapes(_li(ly, name, purpose)).insert(db.DBox(x0, y0, x1, y1))


def ring(cell, ly, x0, y0, x1, y1, kind="p", net="GND", contacts=True, gap=False, sides_only=False, hole=None):
    """A ring whose diffusion's inner edge is (x0, y0, x1, y1); gap: the right strip is cut;
    sides_only: contacts on the left and right strips only, 0.17 um inside their outer edges;
    net None: no label; hole (n form): the ring's NWell is a frame around this box instead of
    one box over everything inside."""
    strips = [(x0 - W, y0 - W, x1 + W, y0), (x0 - W, y1, x1 + W, y1 + W), (x0 - W, y0, x0, y1)]
    if gap:
        ym = (y0 + y1) / 2
        strips += [(x1, y0, x1 + W, ym - 0.5), (x1, ym + 0.5, x1 + W, y1)]
    else:
        strips.append((x1, y0, x1 + W, y1))
    for s in strips:
        _box(cell, ly, "Activ", *s)
        _box(cell, ly, "Metal1", *s)
        if kind == "p":
            _box(cell, ly, "pSD", s[0] - 0.03, s[1] - 0.03, s[2] + 0.03, s[3] + 0.03)
        if contacts and not (sides_only and s[2] - s[0] > W):
            cx0, cy0, cx1, cy1 = s[0] + 0.17, s[1] + 0.17, s[2] - 0.17, s[3] - 0.17
            nx, ny = int((cx1 - cx0 - CONT) / PITCH) + 1, int((cy1 - cy0 - CONT) / PITCH) + 1
            for i in range(max(nx, 1)):
                for j in range(max(ny, 1)):
                    x, y = cx0 + i * PITCH, cy0 + j * PITCH
                    _box(cell, ly, "Cont", x, y, x + CONT, y + CONT)
    if kind == "n":
        outer = (x0 - W - 0.5, y0 - W - 0.5, x1 + W + 0.5, y1 + W + 0.5)
        if hole is None:
            _box(cell, ly, "NWell", *outer)
        else:
            frame = db.Region(db.DBox(*outer).to_itype(ly.dbu)) - db.Region(db.DBox(*hole).to_itype(ly.dbu))
            cell.shapes(_li(ly, "NWell")).insert(frame)
    if net is not None:
        label(cell, ly, net, x0 - W / 2, (y0 + y1) / 2)


def label(cell, ly, net, x, y):
    cell.shapes(_li(ly, "Metal1", "label")).insert(db.DText(net, db.DTrans(x, y)))


def npn(cell, ly, x, y):
    v = pcells.variant(ly, "npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    cell.insert(db.DCellInstArray(v.cell_index(), db.DTrans(db.DVector(x, y))))
    return (x + NPN_BOX[0] - GAP, y + NPN_BOX[1] - GAP, x + NPN_BOX[2] + GAP, y + NPN_BOX[3] + GAP)


def mos(cell, ly, kind, x, y, inner_w=None, tie="S"):
    """A 1 um / 0.13 um MOS at (x, y); returns its ring's inner box (inner_w wide if given).
    tie: the strip strapped to the ring, the source (left, to the left strap), the drain (right,
    to the right strap), or None."""
    v = pcells.variant(ly, kind, {"w": "1u", "l": "0.13u", "ng": "1"})
    cell.insert(db.DCellInstArray(v.cell_index(), db.DTrans(db.DVector(x, y))))
    x0 = x - 0.31 - GAP
    x1 = x0 + inner_w if inner_w else x + 1.12 + GAP
    if tie == "S":
        _box(cell, ly, "Metal1", x0 - W / 2, y + 0.3, x + 0.23, y + 0.7)
    elif tie == "D":
        _box(cell, ly, "Metal1", x + 0.58, y + 0.3, x1 + W / 2, y + 0.7)
    return (x0, y - 0.31 - GAP, x1, y + 1.31 + GAP)


def diode(cell, ly, x, y):
    """Gate of the MOS at (x, y) tied to its drain: a poly pad above the channel, one contact,
    Metal1 over to the drain strip."""
    _box(cell, ly, "GatPoly", x + 0.29, y + 1.18, x + 0.52, y + 1.52)
    _box(cell, ly, "Cont", x + 0.325, y + 1.28, x + 0.485, y + 1.44)
    _box(cell, ly, "Metal1", x + 0.29, y + 1.24, x + 0.74, y + 1.50)
    _box(cell, ly, "Metal1", x + 0.58, y + 1.0, x + 0.74, y + 1.50)


def flat_npn(cell, ly, x, y):
    """An npn13G2 whose PCell shapes are copied into `cell` (no instance of its own)."""
    v = pcells.variant(ly, "npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    inst = cell.insert(db.DCellInstArray(v.cell_index(), db.DTrans(db.DVector(x, y))))
    inst.flatten()


def _new():
    ly = pcells.new_layout()
    return ly, ly.create_cell("case")


def cases() -> dict:
    """name -> klayout.db Layout with top cell 'case'."""
    out = {}
    ly, c = _new(); ring(c, ly, *npn(c, ly, 0, 0)); out["ring_present"] = ly
    ly, c = _new(); npn(c, ly, 0, 0); out["ring_removed"] = ly
    ly, c = _new(); ring(c, ly, *npn(c, ly, 0, 0), gap=True); out["one_gap"] = ly
    ly, c = _new(); ring(c, ly, *npn(c, ly, 0, 0), contacts=False); out["no_contacts"] = ly
    ly, c = _new(); ring(c, ly, *npn(c, ly, 0, 0), net="VCC"); out["wrong_net"] = ly
    # a second label, VCC, on the ring's right strap
    ly, c = _new(); b = npn(c, ly, 0, 0); ring(c, ly, *b); label(c, ly, "VCC", b[2] + W / 2, 0); out["ring_net_shorted"] = ly
    ly, c = _new(); ring(c, ly, *npn(c, ly, 0, 0)); npn(c, ly, 20, 0); out["two_ringed_first"] = ly
    ly, c = _new(); npn(c, ly, 0, 0); ring(c, ly, *npn(c, ly, 20, 0)); out["two_ringed_second"] = ly
    ly, c = _new(); ring(c, ly, *npn(c, ly, 0, 0), kind="n", net="GND"); out["npn_in_n_ring"] = ly
    # the ring drawn where the npn13G2 was, the npn13G2 30 um to the right of it
    ly, c = _new(); b = npn(c, ly, 30, 0); ring(c, ly, *(v - d for v, d in zip(b, (30, 0, 30, 0)))); out["npn_moved_out"] = ly
    ly, c = _new(); flat_npn(c, ly, 0, 0); out["npn_flat_no_ring"] = ly
    # two drawn rings around one npn13G2: the inner one good and the outer one uncontacted, and the reverse
    ly, c = _new(); b = npn(c, ly, 0, 0); ring(c, ly, *b); ring(c, ly, *(v + d for v, d in zip(b, (-3, -3, 3, 3))),
                                                              contacts=False, net="GND2"); out["good_in_bad"] = ly
    ly, c = _new(); b = npn(c, ly, 0, 0); ring(c, ly, *b, contacts=False, net="GND2")
    ring(c, ly, *(v + d for v, d in zip(b, (-3, -3, 3, 3)))); out["bad_in_good"] = ly
    ly, c = _new(); ring(c, ly, *mos(c, ly, "pmos", 0, 0), kind="n", net="S"); out["pmos_in_n_ring"] = ly
    ly, c = _new(); ring(c, ly, *mos(c, ly, "nmos", 0, 0), kind="p", net="GND"); out["nmos_in_p_ring"] = ly

    # the pmos's own NWell is (-0.31, -0.31, 1.12, 1.31); the ring's NWell a frame whose hole is
    # that box grown by 0.5 um, by 0.005 um (one step of the 5 nm grid apart), or the box itself (touching)
    pmos_well = (-0.31, -0.31, 1.12, 1.31)
    for name, grow in (("pmos_separate_well", 0.5), ("pmos_well_apart", 0.005), ("pmos_well_touching", 0.0)):
        ly, c = _new(); b = mos(c, ly, "pmos", 0, 0)
        ring(c, ly, *b, kind="n", net="S", hole=tuple(v + d for v, d in zip(pmos_well, (-grow, -grow, grow, grow))))
        out[name] = ly

    # n rings tied to the drain: labelled D only, or labelled S (as a ring's own pin would be) and so shorted to D
    ly, c = _new(); ring(c, ly, *mos(c, ly, "pmos", 0, 0, tie="D"), kind="n", net="D"); label(c, ly, "S", 0.15, 0.5)
    out["pmos_ring_on_drain"] = ly
    ly, c = _new(); ring(c, ly, *mos(c, ly, "pmos", 0, 0, tie="D"), kind="n", net="S"); label(c, ly, "D", 0.66, 0.5)
    out["pmos_ring_on_drain_short"] = ly

    # no labels: a diode-connected pmos, its ring on the source (the bulk) or on the drain and gate
    for name, tie in (("pmos_diode_on_source", "S"), ("pmos_diode_on_drain", "D")):
        ly, c = _new(); ring(c, ly, *mos(c, ly, "pmos", 0, 0, tie=tie), kind="n", net=None); diode(c, ly, 0, 0)
        out[name] = ly
    ly, c = _new(); ring(c, ly, *mos(c, ly, "pmos", 0, 0, tie="D"), kind="n", net=None); out["pmos_plain_on_drain"] = ly

    # two pmos, each in its own ring on its source; the rings' labels as the schematic has them, and swapped
    for name, nets in (("pmos_two_rings", ("VCC", "R")), ("pmos_two_rings_swapped", ("R", "VCC"))):
        ly, c = _new()
        for k, (x, net) in enumerate(zip((0, 20), nets)):
            ring(c, ly, *mos(c, ly, "pmos", x, 0), kind="n", net=net)
            label(c, ly, f"D{k + 1}", x + 0.66, 0.5)
        out[name] = ly

    # contacts on the side strips only: the top and bottom strips' middle lies (inner width + 0.34 um) / 2
    # from the nearest contact; 19.6 um inside the check's 10 um reach, 19.72 um just past it
    ly, c = _new(); ring(c, ly, *mos(c, ly, "nmos", 0, 0, inner_w=19.6), sides_only=True); out["reach_inside"] = ly
    ly, c = _new(); ring(c, ly, *mos(c, ly, "nmos", 0, 0, inner_w=19.72), sides_only=True); out["reach_past"] = ly
    ly, c = _new(); _box(c, ly, "Metal1", 0, 0, 5, 5); out["empty"] = ly
    return out


PMOS = "sg13_lv_pmos w=1u l=0.13u ng=1"


def _deck(ports: str, *devices: str) -> str:
    return "\n".join(["* case: guard-ring check case", f".subckt case {ports}", *devices, ".ends case", ""])


def netlists() -> dict:
    """name -> the schematic of that case (cells with a pmos)."""
    plain = _deck("D G S", f"XM1 D G S S {PMOS}")
    out = {name: plain for name in ("pmos_in_n_ring", "pmos_separate_well", "pmos_well_apart", "pmos_well_touching",
                                     "pmos_ring_on_drain", "pmos_ring_on_drain_short", "pmos_plain_on_drain")}
    out["pmos_diode_on_source"] = out["pmos_diode_on_drain"] = _deck("G S", f"XM1 G G S S {PMOS}")
    out["pmos_two_rings"] = out["pmos_two_rings_swapped"] = _deck(
        "D1 D2 G1 G2 VCC R", f"XM1 D1 G1 VCC VCC {PMOS}", f"XM2 D2 G2 R R {PMOS}")
    return out


def write_all(out_dir: pathlib.Path) -> list[pathlib.Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.format, opts.write_context_info = "GDS2", False
    paths = []
    for name, ly in cases().items():
        path = out_dir / f"{name}.gds"
        ly.write(str(path), opts)
        paths.append(path)
    for name, text in netlists().items():
        path = out_dir / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    (out_dir / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream" * 4)
    return paths


if __name__ == "__main__":
    for p in write_all(pathlib.Path(sys.argv[1])):
        print(p)
