"""SG13G2 layer numbers, read from the kit at run time.

Routing layers, their pin purpose and their label purpose come from the kit's layer map
(sg13g2.map); front-end layers the map does not list (Activ, pSD, Cont, ...) from the kit's
KLayout layer properties (sg13g2.lyp). Purposes used here: drawing, pin, label.
"""
from __future__ import annotations

import functools
import re

from .kit import KitError, LAYER_MAP, LAYER_PROPS, kit_file


def parse_map(text: str) -> dict[tuple[str, str], tuple[int, int]]:
    """Parse sg13g2.map lines 'Name PURPOSES layer datatype'; NAME lines give labels."""
    out: dict[tuple[str, str], tuple[int, int]] = {}
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        f = line.split()
        if len(f) != 4 or not f[2].isdigit() or not f[3].isdigit():
            raise KitError(f"layer map line {n} not understood: {line!r}")
        name, purposes, lay, dt = f[0], f[1].split(","), int(f[2]), int(f[3])
        if name == "NAME":                      # 'NAME Metal1/PIN 8 25': the label layer
            out[(purposes[0].split("/")[0], "label")] = (lay, dt)
            continue
        if "NET" in purposes:
            out[(name, "drawing")] = (lay, dt)
        elif purposes == ["PIN", "LEFPIN"]:
            out[(name, "pin")] = (lay, dt)
        elif "VIA" in purposes:
            out[(name, "drawing")] = (lay, dt)
    return out


def parse_lyp(text: str) -> dict[tuple[str, str], tuple[int, int]]:
    """Parse '<name>Activ.drawing</name> ... <source>1/0</source>' pairs of the .lyp."""
    out: dict[tuple[str, str], tuple[int, int]] = {}
    for m in re.finditer(r"<name>([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>",
                         text):
        purpose = {"text": "label"}.get(m.group(2), m.group(2))
        out.setdefault((m.group(1), purpose), (int(m.group(3)), int(m.group(4))))
    if not out:
        raise KitError("no layers found in the kit's .lyp")
    return out


@functools.lru_cache(maxsize=1)
def table() -> dict[tuple[str, str], tuple[int, int]]:
    merged = parse_lyp(kit_file(LAYER_PROPS).read_text())
    merged.update(parse_map(kit_file(LAYER_MAP).read_text()))   # the map wins where both speak
    return merged


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    try:
        return table()[(name, purpose)]
    except KeyError:
        raise KitError(f"layer {name}.{purpose} is not in the kit's layer map or properties") from None
