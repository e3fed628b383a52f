"""Case 1: thermal time constant of npn13G2 from the kit's formulas and from what ngspice holds.

Kit (sg13g2_hbt_mod.lib, npn13G2): rth = selft x 3.26e3 x (4/Nx)^0.9 K/W, cth = 1.60e-12 x (Nx/4)^0.95 J/K.
ngspice (showmod.sp's log): VBIC setup raises cth below 1e-12 to 1e-12 when rth is given.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
# run folder outside the repository (studies/review2/run.mk)
RUN = os.path.join(os.environ.get("RUN_ROOT") or sys.exit("RUN_ROOT not set: run through make"),
                   os.path.basename(HERE))
log = open(f"{RUN}/showmod.log").read()
# showmod prints blocks: model names row, then rth row, then cth row
held = {}
for block in re.findall(r"model\s+(.*?)\n\s+rth\s+(.*?)\n\s+cth\s+(.*?)\n", log):
    names = [n.split(":")[0] for n in block[0].split()]
    for n, r, c in zip(names, block[1].split(), block[2].split()):
        held[int(n[2:])] = (float(r), float(c))
T_SETTLE = 50 / 60e9
print(f"50 periods at 60 GHz = {T_SETTLE * 1e9:.3f} ns")
for nx in (1, 2, 4, 8, 10):
    rth = 3.26e3 * (4 / nx) ** 0.9
    cth = 1.60e-12 * (nx / 4) ** 0.95
    r_ng, c_ng = held[nx]
    print(f"Nx = {nx:2d}: kit rth {rth:7.0f} K/W, cth {cth * 1e12:5.3f} pF, tau {rth * cth * 1e9:5.2f} ns; "
          f"ngspice rth {r_ng:7.0f} K/W, cth {c_ng * 1e12:5.3f} pF, tau {r_ng * c_ng * 1e9:5.2f} ns "
          f"= {r_ng * c_ng / T_SETTLE:4.1f} x the 50-period settle")
