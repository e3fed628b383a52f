"""Where the SG13G2 kit lies. Everything of the kit is read from there at run time, never copied."""
from __future__ import annotations

import os
import pathlib

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit, or a file of it that the project reads, is missing or unreadable."""


def kit_root() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; the SG13G2 kit is read from $PDK_ROOT/ihp-sg13g2")
    path = pathlib.Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no kit at {path}")
    return path


def kit_file(rel: str) -> pathlib.Path:
    path = kit_root() / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


KLAYOUT_TECH = "libs.tech/klayout/tech"
LAYER_MAP = f"{KLAYOUT_TECH}/sg13g2.map"
LAYER_PROPS = f"{KLAYOUT_TECH}/sg13g2.lyp"
PCELL_TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
