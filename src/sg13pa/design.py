"""Read the shared sizes in design/<block>.toml: the one source for netlist, layout and hand analysis."""
from __future__ import annotations

import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
DESIGN_DIR = ROOT / "design"
BUILD_DIR = ROOT / "build"


def load(block: str, design_dir: pathlib.Path | None = None) -> dict:
    """Return design/<block>.toml as a dict; a missing file is an error, never an empty design."""
    path = (design_dir or DESIGN_DIR) / f"{block}.toml"
    with open(path, "rb") as f:
        return tomllib.load(f)
