"""laygo2 templates over the SG13_dev PCells: bounding box and pins from a scratch klayout.db instance.

Coordinates in laygo2 objects are integers in nm (the GDS database unit).
"""
from __future__ import annotations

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


def _pins(cellname):
    def f(params):
        out = {}
        for label, (lay, _purpose, (x0, y0, x1, y1)) in pcells.geometry(cellname, _key(params))["pins"].items():
            out[label] = Pin(xy=np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]]), layer=[lay, "pin"],
                             netname=label, name=label)
        return out
    return f


def template(cellname: str) -> ParameterizedInstanceTemplate:
    """Template of one SG13_dev PCell (npn13G2, ptap1, ...)."""
    return ParameterizedInstanceTemplate(libname=pcells.LIBRARY, cellname=cellname,
                                         bbox_func=_bbox(cellname), pins_func=_pins(cellname))


NPN13G2 = template("npn13G2")
PTAP1 = template("ptap1")
