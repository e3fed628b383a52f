"""python -m sg13pa.extract CELL [CELL ...]: the own extracted netlist of each cell, build/extract/CELL.spice."""
from __future__ import annotations

import pathlib
import sys

from .flow import extract
from .lvs import ToolError
from .schematic import NetlistError
from ..tech.kit import KitError


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python -m sg13pa.extract CELL [CELL ...]", file=sys.stderr)
        return 2
    status = 0
    for cell in argv:
        try:
            out = extract(cell, pathlib.Path("."))
        except (ToolError, NetlistError, KitError) as e:
            print(f"extract {cell}: FAILED: {e}", file=sys.stderr)
            status = 1
            continue
        print(f"extract {cell}: {out}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
