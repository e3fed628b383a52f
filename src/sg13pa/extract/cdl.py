"""The flattened schematic as the CDL that the kit's KLayout LVS deck reads.

The deck's reader knows kit devices only by element letter (Q npn13G2, C cap_cmim, R rppd, M MOS,
L inductor2), as the kit's xschem symbols write them for LVS; an X line would be read as an empty
subcircuit and the device lost. The reader drops the letter, so QX1_XQ2 is device X1_XQ2.
Shorted dummies (every terminal on one net) are left out for the kit's deck, which does not extract
them, and kept for kpex's copy of the deck, which does. The deck extracts each MOS finger as a
device (w / ng): a MOS of ng fingers is written as ng devices NAME__f1 .. NAME__f<ng>, which the
stitch joins again.
"""
from __future__ import annotations

from .schematic import Device, Flat, NetlistError, si

FINGER = "__f"                   # NAME__f<k>: finger k of the schematic's MOS NAME

LETTER = {"npn13G2": "Q", "cap_cmim": "C", "rppd": "R", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "inductor2": "L"}
CLASS = {"inductor2": "inductor"}     # the deck's class of the inductor2 PCell (its schematic symbol's name)


def shorted(d: Device) -> bool:
    return len(set(d.nets)) == 1


def _fingers(d: Device) -> list[tuple[str, dict[str, str]]]:
    if LETTER[d.model] != "M":
        return [(d.name, d.params)]
    p = {k.lower(): v for k, v in d.params.items()}
    ng = int(si(p.get("ng", "1"), d.name))
    if ng < 1 or "w" not in p or "l" not in p:
        raise NetlistError(f"{d.name}: MOS needs w, l and ng >= 1, got {d.params}")
    m = p.get("m", "1")
    if si(m, d.name) != 1:
        raise NetlistError(f"{d.name}: m = {m}; the extraction takes MOS with m = 1 only")
    if ng == 1:
        return [(d.name, {"w": p["w"], "l": p["l"]})]
    w = f"{si(p['w'], d.name) / ng * 1e6:.6g}u"
    return [(f"{d.name}{FINGER}{k}", {"w": w, "l": p["l"]}) for k in range(1, ng + 1)]


def render(flat: Flat, keep_shorted: bool = False, generator: str = "sg13pa.extract.cdl") -> str:
    lines = [f"* {flat.cell}: flattened schematic for the kit's KLayout LVS; written by {generator}",
             f".SUBCKT {flat.cell} {' '.join(flat.ports)}"]
    for d in flat.devices:
        if shorted(d) and not keep_shorted:
            continue
        for name, params in _fingers(d):
            ps = " ".join(f"{k}={v}" for k, v in params.items())
            lines.append(f"{LETTER[d.model]}{name} {' '.join(d.nets)} {CLASS.get(d.model, d.model)} {ps}".rstrip())
    lines += [f".ENDS {flat.cell}", ""]
    return "\n".join(lines)
