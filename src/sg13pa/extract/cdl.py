"""The flattened schematic as the CDL that the kit's KLayout LVS deck reads.

The deck's reader knows kit devices only by element letter (Q npn13G2, C cap_cmim, R rppd, M MOS,
L inductor2), as the kit's xschem symbols write them for LVS; an X line would be read as an empty
subcircuit and the device lost. The reader drops the letter, so QX1_XQ2 is device X1_XQ2.
Shorted dummies (every terminal on one net) are left out for the kit's deck, which does not extract
them, and kept for kpex's copy of the deck, which does.
"""
from __future__ import annotations

from .schematic import Device, Flat

LETTER = {"npn13G2": "Q", "cap_cmim": "C", "rppd": "R", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "inductor2": "L"}


def shorted(d: Device) -> bool:
    return len(set(d.nets)) == 1


def render(flat: Flat, keep_shorted: bool = False, generator: str = "sg13pa.extract.cdl") -> str:
    lines = [f"* {flat.cell}: flattened schematic for the kit's KLayout LVS; written by {generator}",
             f".SUBCKT {flat.cell} {' '.join(flat.ports)}"]
    for d in flat.devices:
        if shorted(d) and not keep_shorted:
            continue
        params = " ".join(f"{k}={v}" for k, v in d.params.items())
        lines.append(f"{LETTER[d.model]}{d.name} {' '.join(d.nets)} {d.model} {params}".rstrip())
    lines += [f".ENDS {flat.cell}", ""]
    return "\n".join(lines)
