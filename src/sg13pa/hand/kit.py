"""Kit tables read at run time from $PDK_ROOT/ihp-sg13g2; nothing of the kit is copied here.

Sheet and via resistance come from the kit's ITF (typical corner); DC current densities are in
sg13pa.tech.em. A missing file, a missing table or a value that does not parse raises KitError:
a hand figure is never made from a default.
"""
from __future__ import annotations

import dataclasses
import pathlib
import re

from ..tech.em import _float
from ..tech.kit import ITF, KIT, MODELS, KitError, kit_file, kit_root  # noqa: F401  one place for the kit


@dataclasses.dataclass(frozen=True)
class ItfTables:
    rpsq_ohm: dict[str, float]        # conductor -> sheet resistance, ohm/sq
    rpv_ohm: dict[str, float]         # via -> resistance per cut, ohm
    source: pathlib.Path

    def sheet_ohm(self, layer: str) -> float:
        if layer not in self.rpsq_ohm:
            raise KitError(f"{self.source}: no conductor {layer!r}; has {sorted(self.rpsq_ohm)}")
        return self.rpsq_ohm[layer]

    def via_ohm(self, layer: str) -> float:
        if layer not in self.rpv_ohm:
            raise KitError(f"{self.source}: no via {layer!r}; has {sorted(self.rpv_ohm)}")
        return self.rpv_ohm[layer]


_ITF_ENTRY = re.compile(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", re.M)


def read_itf(path: pathlib.Path | None = None) -> ItfTables:
    """RPSQ of every CONDUCTOR and RPV of every VIA in the kit's ITF."""
    path = path or kit_file(ITF)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    rpsq, rpv = {}, {}
    for kind, name, body in _ITF_ENTRY.findall(path.read_text()):
        key = "RPSQ" if kind == "CONDUCTOR" else "RPV"
        m = re.search(rf"\b{key}\s*=\s*(\S+)", body)
        if not m:
            raise KitError(f"{path}: {kind} {name} has no {key}")
        (rpsq if kind == "CONDUCTOR" else rpv)[name] = _float(m.group(1), f"{name} {key}", path)
    if not rpsq or not rpv:
        raise KitError(f"{path}: no CONDUCTOR or no VIA entries: not an ITF this code reads")
    return ItfTables(rpsq, rpv, path)
