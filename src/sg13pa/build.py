"""`make`: every netlist and layout of the default design into build/, then the hand-analysis summary."""
from __future__ import annotations

import json
import sys

from . import design
from .netlist import testcells
from .prims import npn_array as na
from .prims.params import ParamError
from .tech import export


def build_t_npn_array(build=design.BUILD_DIR) -> dict:
    p = na.from_design(design.load("pa_output"))
    dsn, nets, sizes, _ = na.npn_array(p, "t_npn_array")
    (build / "netlist").mkdir(parents=True, exist_ok=True)
    (build / "layout").mkdir(parents=True, exist_ok=True)
    (build / "netlist" / "t_npn_array.spice").write_text(testcells.t_npn_array(p))
    export.write_gds(dsn, build / "gds" / "t_npn_array.gds")
    (build / "layout" / "t_npn_array.straps.json").write_text(
        json.dumps({"cell": "t_npn_array", "generator": "src/sg13pa/prims/npn_array_layout.py", "nets": nets},
                   indent=1))
    (build / "layout" / "t_npn_array.sizes.json").write_text(json.dumps(sizes, indent=1))
    return sizes


def main() -> int:
    try:
        sizes = build_t_npn_array()
    except ParamError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(f"t_npn_array: {sizes['width_um']:.1f} x {sizes['height_um']:.1f} um -> build/gds/t_npn_array.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
