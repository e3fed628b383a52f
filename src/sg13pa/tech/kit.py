"""Where the SG13G2 kit lies. Everything of the kit is read from there at run time, never copied."""
from __future__ import annotations

import os
import pathlib

KIT = "ihp-sg13g2"
KLAYOUT_TECH = "libs.tech/klayout/tech"
LAYER_MAP = f"{KLAYOUT_TECH}/sg13g2.map"
LAYER_PROPS = f"{KLAYOUT_TECH}/sg13g2.lyp"
PCELL_TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
MODELS = "libs.tech/ngspice/models"


class KitError(RuntimeError):
    """The kit, or a file of it that the project reads, is missing or holds what this code cannot read."""


def kit_root(pdk_root: str | os.PathLike | None = None, kit: str = KIT) -> pathlib.Path:
    """$PDK_ROOT/<kit>; raise if PDK_ROOT is unset or the kit is not installed there."""
    base = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; the SG13G2 kit is read from $PDK_ROOT/ihp-sg13g2 at run time")
    root = pathlib.Path(base) / kit
    if not root.is_dir():
        raise KitError(f"no kit {kit} under {base}")
    return root


def kit_file(rel: str, root: pathlib.Path | None = None) -> pathlib.Path:
    path = (root or kit_root()) / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path
