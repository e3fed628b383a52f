"""Electromigration limits (DC average) of the SG13G2 metals and vias, read from the kit's tech LEF.

Metals in mA per um of width, cuts in mA per cut (the kit's DCCURRENTDENSITY AVERAGE).
"""
from __future__ import annotations

import functools
import re

from .kit import KitError, kit_file

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def parse_lef(text: str) -> dict[str, float]:
    out: dict[str, float] = {}
    for m in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        d = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", m.group(2))
        if d:
            out[m.group(1)] = float(d.group(1))
    if not out:
        raise KitError("no DCCURRENTDENSITY found in the kit's tech LEF")
    return out


@functools.lru_cache(maxsize=1)
def table() -> dict[str, float]:
    return parse_lef(kit_file(TECH_LEF).read_text())


def limit(layer: str) -> float:
    try:
        return table()[layer]
    except KeyError:
        raise KitError(f"no DC current limit for {layer} in the kit's tech LEF") from None
