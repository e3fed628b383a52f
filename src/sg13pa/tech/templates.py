"""laygo2 templates over the SG13_dev PCells: bounding box and pins from a scratch klayout.db instance.

Coordinates in laygo2 objects are integers in nm (the GDS database unit).

Pin names: npn13G2 pins carry the kit's labels (C, B, E). The other PCells draw no label on
their pins, and pmos and cmim no pin shapes at all, so their pins are named here from the
drawn shapes, with the names of the kit's schematic symbols:
- nmos, pmos: S the first Metal1 strip (x order), D the second, G the first GatPoly finger;
  strips alternate S, D, S, ... and every finger is a separate poly line (mos_geometry);
- ntap1, ptap1: TIE on the Metal1 pad;
- rppd: P the upper Metal1 contact pad, M the lower;
- cmim: c0 the top plate (TopMetal1 over the MIM), c1 the bottom plate (Metal5).
"""
from __future__ import annotations

import dataclasses

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from . import pcells

NM_PER_UM = 1000


def nm(x_um: float) -> int:
    return int(round(x_um * NM_PER_UM))


def _key(params: dict) -> tuple:
    return tuple(sorted(params.items()))


def _bbox(cellname):
    def f(params):
        x0, y0, x1, y1 = pcells.geometry(cellname, _key(params))["bbox"]
        return np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]])
    return f


def _labelled(g: dict) -> dict:
    return {label: (lay, box) for label, (lay, _purpose, box) in g["pins"].items()}


def _drawn(g: dict, layer: str) -> list[tuple]:
    return sorted(g["boxes"].get((layer, "drawing"), []))


def _mos(g: dict) -> dict:
    m1, poly = _drawn(g, "Metal1"), _drawn(g, "GatPoly")
    return {"S": ("Metal1", m1[0]), "D": ("Metal1", m1[1]), "G": ("GatPoly", poly[0])}


def _tap(g: dict) -> dict:
    return {"TIE": ("Metal1", _drawn(g, "Metal1")[0])}


def _rppd(g: dict) -> dict:
    ends = sorted(_drawn(g, "Metal1"), key=lambda b: b[1])
    return {"M": ("Metal1", ends[0]), "P": ("Metal1", ends[-1])}


def _cmim(g: dict) -> dict:
    return {"c0": ("TopMetal1", _drawn(g, "TopMetal1")[0]), "c1": ("Metal5", _drawn(g, "Metal5")[0])}


PIN_NAMES = {"nmos": _mos, "pmos": _mos, "ntap1": _tap, "ptap1": _tap, "rppd": _rppd, "cmim": _cmim}


def _pins(cellname):
    name_pins = PIN_NAMES.get(cellname, _labelled)

    def f(params):
        out = {}
        for label, (lay, (x0, y0, x1, y1)) in name_pins(pcells.geometry(cellname, _key(params))).items():
            out[label] = Pin(xy=np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]]), layer=[lay, "pin"],
                             netname=label, name=label)
        return out
    return f


def template(cellname: str) -> ParameterizedInstanceTemplate:
    """Template of one SG13_dev PCell (npn13G2, nmos, ptap1, ...)."""
    return ParameterizedInstanceTemplate(libname=pcells.LIBRARY, cellname=cellname,
                                         bbox_func=_bbox(cellname), pins_func=_pins(cellname))


@dataclasses.dataclass(frozen=True)
class MosGeometry:
    """One nmos/pmos variant in um, origin at the PCell's: what a layout around it needs."""
    activ: tuple                  # (x0, y0, x1, y1) of the whole diffusion
    strips: tuple                 # Metal1 S/D strips in x order: S, D, S, ...
    fingers: tuple                # GatPoly fingers in x order, one per gate
    bbox: tuple
    psd: tuple | None             # pmos: extent of the PCell's pSD


def mos_geometry(cellname: str, params: dict) -> MosGeometry:
    g = pcells.geometry(cellname, _key(params))
    act = _drawn(g, "Activ")
    activ = (min(b[0] for b in act), min(b[1] for b in act), max(b[2] for b in act), max(b[3] for b in act))
    psd = _drawn(g, "pSD")
    return MosGeometry(activ=activ, strips=tuple(_drawn(g, "Metal1")), fingers=tuple(_drawn(g, "GatPoly")),
                       bbox=g["bbox"], psd=(min(b[0] for b in psd), min(b[1] for b in psd), max(b[2] for b in psd),
                                            max(b[3] for b in psd)) if psd else None)


NPN13G2 = template("npn13G2")
PTAP1 = template("ptap1")
NTAP1 = template("ntap1")
NMOS = template("nmos")
PMOS = template("pmos")
RPPD = template("rppd")
CMIM = template("cmim")
