"""Layout rules (um) from the kit's PCell technology file, read at run time.

Names are those of the SG13G2 Layout Rules (M1.a -> 'M1_a', Mn.b -> 'Mn_b', TV1.a -> 'TV1_a').
"""
from __future__ import annotations

import functools
import json
import math

from .kit import KitError, PCELL_TECH_JSON, kit_file


@functools.lru_cache(maxsize=1)
def _params() -> dict:
    data = json.loads(kit_file(PCELL_TECH_JSON).read_text())
    try:
        return data["techParams"]
    except KeyError:
        raise KitError("the kit's PCell technology file has no techParams") from None


def raw(name: str):
    """A value of the PCell technology file as written there ('8p', '1.5m', 0.6)."""
    if name not in _params():
        raise KitError(f"{name} not found in the kit's PCell technology file")
    return _params()[name]


def rule(name: str) -> float:
    value = _params().get(name)
    if not isinstance(value, (int, float)):
        raise KitError(f"layout rule {name} not found in the kit's PCell technology file")
    return float(value)


GRID_UM = 0.005   # manufacturing grid; checked against the kit in tests


def snap(x_um: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(x_um / GRID_UM) * GRID_UM, 6)


def ceil_to(x_um: float, step_um: float = GRID_UM) -> float:
    """Round up to a multiple of step_um, on the grid. The 1e-9 keeps float noise
    (76.8 / 15 / 0.005 = 1024.0000000000002) from adding a whole step."""
    return snap(math.ceil(x_um / step_um - 1e-9) * step_um)


def size_um(name: str) -> float:
    """A PCell size limit of the technology file, written as a string with its unit ('0.15u',
    '10u') or as a bare number ('nmos_maxNG': 100), in um or as the number."""
    value = _params().get(name)
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    try:
        if isinstance(value, str) and value[-1:] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"PCell limit {name} = {value!r} in the kit's PCell technology file is not a size") from None
