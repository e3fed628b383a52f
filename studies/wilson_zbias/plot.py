# -----------------------------------------------------------------------------
# plot.py  |Z(VB)| plot of t_wilson_bias
# -----------------------------------------------------------------------------
"""|Z(VB)| of t_wilson_bias from 1 Hz to 20 GHz: doc/prims/plots/wilson_zbias.png.

Reads the quiescent curve that benches/prims/wilson_zbias.sp writes (zbias_curve.txt, wrdata of
frequency, Re and Im of v(vb)) in the run folders of one `signoff sim` (typ at three temperatures,
2.0 V and 1.8 V), and plots them with the 1.5 ohm limit to 100 MHz. Generated figure: re-run with
`make -C studies/wilson_zbias` after `make`.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

run = pathlib.Path(sys.argv[1])
out = pathlib.Path(sys.argv[2])
fig, ax = plt.subplots(figsize=(7, 4.2))
found = 0
for d in sorted(run.glob("*")):
    f = d / "zbias_curve.txt"
    if not f.is_file():
        continue
    a = np.loadtxt(f)
    ax.loglog(a[:, 0], np.hypot(a[:, 1], a[:, 2]), label=d.name.replace("_", " "))
    found += 1
if not found:
    sys.exit(f"no zbias_curve.txt under {run}")
ax.plot([1, 1e8], [1.5, 1.5], "k--", lw=1, label="row limit 1.5 ohm to 100 MHz")
ax.set_xlabel("frequency (Hz)")
ax.set_ylabel("|Z(VB)| (ohm)")
ax.set_title("t_wilson_bias, extracted, quiescent")
ax.grid(True, which="both", lw=0.3)
ax.legend(fontsize=7)
fig.tight_layout()
fig.savefig(out, dpi=110)
print(f"{found} curves -> {out}")
