"""Parameter errors shared by every primitive: each names the parameter and its legal range."""
from __future__ import annotations


class ParamError(ValueError):
    """An illegal primitive parameter. The message names the parameter and its legal range."""

    def __init__(self, prim: str, param: str, value, legal: str):
        self.prim, self.param, self.value, self.legal = prim, param, value, legal
        super().__init__(f"{prim}: parameter {param} = {value!r} is illegal; legal: {legal}")


def gds_cli(prog: str, argv, load, draw) -> int:
    """`python -m PROG PARAMS.toml OUT.gds` for a primitive: load(path) -> params, draw(params) ->
    (laygo2 design, sizes). An illegal parameter exits 2 and writes nothing."""
    import pathlib
    import sys
    from ..tech import export
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print(f"usage: python -m {prog} PARAMS.toml OUT.gds", file=sys.stderr)
        return 2
    try:
        p = load(args[0])
        dsn, sizes = draw(p)
    except ParamError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    export.write_gds(dsn, pathlib.Path(args[1]))
    print(f"{p.name}: {sizes['width_um']:.2f} x {sizes['height_um']:.2f} um -> {args[1]}")
    return 0
