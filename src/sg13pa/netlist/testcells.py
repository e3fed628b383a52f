"""Schematics of the primitive test cells: the primitive's subcircuit plus the test cell around it."""
from __future__ import annotations

from ..prims import mirror_cc as mc
from ..prims import npn_array as na
from . import mirror_cc as mn
from . import npn_array as nn


def npn_array_cell(p: na.ArrayParams, cell: str, block: str = "pa_output") -> str:
    """A test cell around an npn_array: ports are the array's nets and the substrate (ring) net."""
    ports = na.ports(p) + [p.sub]
    return (nn.render(p, block)
            + f"\n* {cell}: test cell of npn_array, sizes from design/{block}.toml\n"
            + f".subckt {cell} {' '.join(ports)}\n"
            + f"X1 {' '.join(ports)} {p.name}\n"
            + f".ends {cell}\n")


def mirror_cc_cell(p: mc.MirrorParams, cell: str, block: str = "pa_output") -> str:
    """A test cell around a mirror_cc: ports are the mirror's (gate, sources, drains, bulk)."""
    ports = mc.ports(p)
    return (mn.render(p, block)
            + f"\n* {cell}: test cell of mirror_cc, sizes from design/{block}.toml\n"
            + f".subckt {cell} {' '.join(ports)}\n"
            + f"X1 {' '.join(ports)} {p.name}\n"
            + f".ends {cell}\n")
