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


def spec_window(config: str, row: str, signoff_dir: pathlib.Path | None = None) -> tuple[float, float]:
    """(min, max) of one [[spec]] row of the specification, signoff/<config>.limits.toml.
    A missing file, row or bound is an error: a design is never judged against a default."""
    path = (signoff_dir or ROOT / "signoff") / f"{config}.limits.toml"
    with open(path, "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == row]
    if len(rows) != 1:
        raise KeyError(f"{path}: {len(rows)} [[spec]] rows named {row!r}, expected one")
    lo, hi = rows[0].get("min"), rows[0].get("max")
    if not isinstance(lo, (int, float)) or not isinstance(hi, (int, float)):
        raise KeyError(f"{path}: row {row!r} lacks a numeric min and max")
    return float(lo), float(hi)
