"""Case 2c (hand, no simulation): resistance of plausible VB straps and via stacks against the
2 ohm zbias row. Sheet and via resistances read at run time from the kit's Magic extraction rules
(ihp-sg13g2-extract.tech, first variant block = typical), in mohm/sq and mohm per cut."""
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT not set: the folder that holds ihp-sg13g2")
TECH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
text = open(TECH).read()
typ = text.split("\nvariants (),(lvs)\n")[1].split("\nvariants (hrhc)")[0]
sheet = {f"metal{n}": int(v) / 1e3 for n, v in re.findall(r"resist \(allm\d\)/metal(\d)\s+(\d+)", typ)}
via = {k: int(v) / 1e3 for k, v in re.findall(r"contact (via\d)\s+(\d+)", typ)}
names = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
         "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}
print("kit typ sheet resistance: " + ", ".join(f"{names[k]} {v * 1e3:.0f} mohm/sq" for k, v in sorted(sheet.items())))
print("kit typ per cut: " + ", ".join(f"{k} {v:.1f} ohm" for k, v in sorted(via.items())))


def strap(layer, length_um, width_um):
    return sheet[layer] * length_um / width_um


def stack(cuts):
    """Metal1 up to TopMetal1: Via1..Via4 and TopVia1 (via5), `cuts` in parallel at each level."""
    return sum(via[f"via{n}"] for n in range(1, 6)) / cuts


for what, r in (
    ("Metal3 strap 100 um x 2 um", strap("metal3", 100, 2)),
    ("Metal3 strap 50 um x 4 um", strap("metal3", 50, 4)),
    ("TopMetal1 strap 100 um x 5 um", strap("metal6", 100, 5)),
    ("via stack Metal1 to TopMetal1, 4 cuts per level", stack(4)),
    ("via stack Metal1 to TopMetal1, 16 cuts per level", stack(16)),
):
    print(f"{what:50s}: {r:5.2f} ohm = {100 * r / 2.0:4.0f} % of the 2 ohm zbias row")
