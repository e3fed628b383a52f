"""Schematics of the primitive test cells: the primitive's subcircuit plus the test cell around it."""
from __future__ import annotations

from ..prims import npn_array as na
from . import npn_array as nn


def t_npn_array(p: na.ArrayParams) -> str:
    """t_npn_array: the pa_output mirror array; ports C_REF C_OUT B E GND (GND: substrate ties)."""
    ports = na.ports(p) + [p.sub]
    return (nn.render(p, "pa_output")
            + "\n* t_npn_array: test cell of npn_array, sized as pa_output's mirror\n"
            + f".subckt t_npn_array {' '.join(ports)}\n"
            + f"X1 {' '.join(ports)} {p.name}\n"
            + ".ends t_npn_array\n")
