"""The kit's SG13_dev PCells in a scratch klayout.db layout: geometry for templates and export."""
from __future__ import annotations

import contextlib
import functools
import io
import sys

import klayout.db as db

from .kit import KitError, kit_root
from .layers import layer

LIBRARY = "SG13_dev"
DBU_UM = 0.001
# Layers read from a variant. Pins: the kit's MOS PCells put the gate pin on GatPoly and the
# ntap1 its well pin on NWell; pmos and cmim draw no pin shapes at all (templates.py names
# those from their drawn shapes).
DRAWN = ("Metal1", "Metal2", "Metal5", "TopMetal1", "Activ", "pSD", "NWell", "GatPoly", "Cont", "Via1",
         "EmWind", "MIM")
PINNED = ("Metal1", "Metal2", "GatPoly", "NWell")


@functools.lru_cache(maxsize=1)
def library() -> db.Library:
    """Load the kit's PyCell library (as the kit's KLayout autorun macro does) and return SG13_dev."""
    base = kit_root() / "libs.tech/klayout/python"
    for p in (base, base / "pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    with contextlib.redirect_stdout(io.StringIO()):     # the library greets on stdout
        import pya  # noqa: F401  the PyCell API imports it by this name
        import sg13g2_pycell_lib  # noqa: F401
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise KitError(f"PCell library {LIBRARY} did not register")
    return lib


def new_layout() -> db.Layout:
    library()
    ly = db.Layout()
    ly.dbu = DBU_UM
    ly.technology_name = "sg13g2"
    return ly


def variant(ly: db.Layout, cellname: str, params: dict) -> db.Cell:
    """A PCell variant in `ly`; parameters as the PCells take them (strings such as '0.9u')."""
    library()
    cell = ly.create_cell(cellname, LIBRARY, dict(params))
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {cellname}")
    return cell


@functools.lru_cache(maxsize=64)
def geometry(cellname: str, params: tuple) -> dict:
    """Bounding box, pins and per-layer boxes of one PCell variant, in um, cached per parameter set.

    pins: {label: (layer name, purpose, box)} from pin-purpose shapes, named by the kit's TEXT
    label that lies on them (npn13G2: C, B, E); unlabelled pins are named by their layer
    (templates.py names those of the PCells it uses).
    """
    ly = new_layout()
    cell = variant(ly, cellname, dict(params))
    bbox = cell.dbbox()
    texts = []
    t_idx = ly.find_layer(*layer("TEXT"))
    if t_idx is not None:
        it = cell.begin_shapes_rec(t_idx)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, db.DPoint(t.x * DBU_UM, t.y * DBU_UM)))
            it.next()
    pins, boxes = {}, {}
    for name in DRAWN:
        for purpose in ("drawing", "pin"):
            if purpose == "pin" and name not in PINNED:
                continue
            idx = ly.find_layer(*layer(name, purpose))
            if idx is None:
                continue
            region = db.Region(cell.begin_shapes_rec(idx)).merged()
            found = [p.bbox().to_dtype(DBU_UM) for p in region.each()]
            if not found:
                continue
            boxes[(name, purpose)] = [(b.left, b.bottom, b.right, b.top) for b in found]
            if purpose != "pin":
                continue
            for i, b in enumerate(found):
                label = next((s for s, pt in texts if b.contains(pt) and len(s) <= 3), f"{name}_{i}")
                pins[label] = (name, "drawing", (b.left, b.bottom, b.right, b.top))
    def r(b):
        return tuple(round(v, 4) for v in b)
    return {"bbox": r((bbox.left, bbox.bottom, bbox.right, bbox.top)),
            "pins": {k: (n, p, r(b)) for k, (n, p, b) in pins.items()},
            "boxes": {k: [r(b) for b in v] for k, v in boxes.items()}}
