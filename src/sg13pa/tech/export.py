"""laygo2 design to klayout.db and GDS.

Rects go to their layer's drawing purpose; a pin is a pin-purpose shape plus a text label on
the same metal (label purpose), with the metal drawn under it, all in the top cell. PCell
instances of library SG13_dev become PCell variants of the kit's library. Cell names are
deterministic: the design's name for the top, the kit's names for PCell variants.
"""
from __future__ import annotations

import pathlib

import klayout.db as db
from laygo2.object.physical import Instance, Pin, Rect, Text

from . import pcells
from .layers import layer, table

_TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
               "MX": db.Trans.M0, "MY": db.Trans.M90}


def _box(xy) -> db.Box:
    (x0, y0), (x1, y1) = xy
    return db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))


def to_layout(dsn, ly: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    ly = ly or pcells.new_layout()
    top = ly.create_cell(dsn.name)

    def li(name, purpose):
        return ly.layer(*layer(name, purpose))

    for obj in dsn.elements.values():
        if isinstance(obj, Pin):
            name = obj.layer[0]
            box = _box(obj.xy)
            top.shapes(li(name, "drawing")).insert(box)
            top.shapes(li(name, "pin")).insert(box)
            c = box.center()
            top.shapes(li(name, "label")).insert(db.Text(obj.netname, db.Trans(c.x, c.y)))
        elif isinstance(obj, Rect):
            # a routed wire is a centre line with extensions: half its width across, end-caps along
            box = _box(obj.xy).enlarged(int(obj.hextension), int(obj.vextension))
            top.shapes(li(str(obj.layer[0]), str(obj.layer[1]))).insert(box)
        elif isinstance(obj, Text):
            x, y = obj.xy[0]
            top.shapes(li(obj.layer[0], obj.layer[1])).insert(db.Text(obj.text, db.Trans(int(x), int(y))))
        elif isinstance(obj, Instance):
            if obj.libname != pcells.LIBRARY:
                raise ValueError(f"instance {obj.name}: only {pcells.LIBRARY} PCells are exported, not {obj.libname}")
            cell = pcells.variant(ly, obj.cellname, obj.params or {})
            x, y = (int(v) for v in obj.xy)
            try:
                rot = _TRANSFORMS[obj.transform]
            except KeyError:
                raise ValueError(f"instance {obj.name}: transform {obj.transform} not supported") from None
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, x, y)))
        else:
            raise ValueError(f"design element {type(obj).__name__} is not exported")
    return ly, top


def labels(ly: db.Layout, top: db.Cell) -> dict[str, list]:
    """Every text label of the top cell by net: [(layer name, position)], as to_layout writes them."""
    found: dict[str, list] = {}
    for (name, purpose), (lay, dt) in table().items():
        idx = ly.find_layer(lay, dt) if purpose == "label" else None
        if idx is None:
            continue
        for sh in top.shapes(idx).each():
            if sh.is_text():
                found.setdefault(sh.text.string, []).append((name, sh.text.trans.disp))
    return found


def write_layout(ly: db.Layout, path: pathlib.Path) -> pathlib.Path:
    """Write a klayout.db layout as GDS; PCell variants are written as static cells."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.write_context_info = False     # no PCell context: the GDS stands without the kit's library
    ly.write(str(path), opts)
    return path


def write_gds(dsn, path: pathlib.Path) -> pathlib.Path:
    """Write the laygo2 design's GDS."""
    ly, _ = to_layout(dsn)
    return write_layout(ly, path)
