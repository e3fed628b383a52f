"""Electromigration limits (DC average) of the SG13G2 metals and vias, read from the kit's tech LEF.

Metals in mA per um of width, cuts in mA per cut (the kit's DCCURRENTDENSITY AVERAGE). A missing
file or a value that does not parse raises KitError: a width is never sized from a default.
"""
from __future__ import annotations

import dataclasses
import functools
import pathlib
import re

from .kit import TECH_LEF, KitError, kit_file


def _float(text: str, what: str, path: pathlib.Path) -> float:
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}: {what} = {text!r} is not a number") from None


@dataclasses.dataclass(frozen=True)
class CurrentDensity:
    value: float
    per: str                          # "um" (mA per um of width, ROUTING) or "cut" (mA per cut, CUT)


_LEF_LAYER = re.compile(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)


def read_lef_current_density(path: pathlib.Path | None = None) -> dict[str, CurrentDensity]:
    """DCCURRENTDENSITY AVERAGE of every ROUTING and CUT layer that has one, in mA/um or mA per cut."""
    path = path or kit_file(TECH_LEF)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    out = {}
    for name, body in _LEF_LAYER.findall(path.read_text()):
        body = re.sub(r"#[^\n]*", "", body)
        m = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;", body, re.M)
        if not m:
            if "DCCURRENTDENSITY" in body:
                raise KitError(f"{path}: layer {name}: DCCURRENTDENSITY not in the form 'AVERAGE <mA> ;'")
            continue
        t = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        kind = t.group(1) if t else ""
        if kind not in ("ROUTING", "CUT"):
            raise KitError(f"{path}: layer {name} has a current density but TYPE {kind!r}")
        out[name] = CurrentDensity(_float(m.group(1), f"{name} DCCURRENTDENSITY", path),
                                   "um" if kind == "ROUTING" else "cut")
    if not out:
        raise KitError(f"{path}: no DCCURRENTDENSITY found: not a technology LEF this code reads")
    return out


def current_density(layer: str, table: dict[str, CurrentDensity] | None = None) -> CurrentDensity:
    table = table if table is not None else read_lef_current_density()
    if layer not in table:
        raise KitError(f"no DC current density for layer {layer!r}; has {sorted(table)}")
    return table[layer]


@functools.lru_cache(maxsize=1)
def _table() -> dict[str, CurrentDensity]:
    return read_lef_current_density()


def limit(layer: str) -> float:
    """mA per um (metal) or mA per cut (via) of the kit's LEF."""
    return current_density(layer, _table()).value


# rppd is no layer of the tech LEF. The kit's PCell technology file gives its DC current density
# per width as rppdG2_ipspec in A/m (1.2e3 A/m = 1.2 mA/um, the Process Specification's figure).
RPPD_DENSITY_KEY = "rppdG2_ipspec"


def rppd_ma_per_um(tech_params: dict | None = None) -> float:
    """rppd's DC current density in mA per um of width, read from the kit's PCell technology file."""
    from .rules import _params
    params = _params() if tech_params is None else tech_params
    if RPPD_DENSITY_KEY not in params:
        raise KitError(f"the kit's PCell technology file has no {RPPD_DENSITY_KEY} (rppd current density)")
    raw = params[RPPD_DENSITY_KEY]
    try:
        a_per_m = float(raw)
    except (TypeError, ValueError):
        raise KitError(f"{RPPD_DENSITY_KEY} = {raw!r} in the kit's PCell technology file is not a number") from None
    if not a_per_m > 0:
        raise KitError(f"{RPPD_DENSITY_KEY} = {raw!r}: not a positive current density")
    return a_per_m * 1e-3             # A/m -> mA/um
