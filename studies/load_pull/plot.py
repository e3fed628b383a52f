# -----------------------------------------------------------------------------
# plot.py  contours of the load-pull figures over R and X
# -----------------------------------------------------------------------------
"""python plot.py [lp_figures.csv] [load_pull.png]: one row of panels per corner, 2f0 short."""
from __future__ import annotations

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.tri as mtri  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CORNER_ORDER = ["typ", "slow", "fast"]
RECOMMENDED = (20.0, 10.0)       # the README's recommended load at f0, ohm
PANELS = [                        # column, title, limit line
    ("p1db_dbm", "output P1dB (dBm)", None),
    ("gp_ss_db", "G_P at the lowest drive (dB)", 4.0),
    ("icc_ratio_p1db", "supply-current ratio at P1dB", 3.0),
    ("psat_minus_p1db_db", "Psat - P1dB (dB), largest output if not flat", 1.5),
    ("ic_per_emitter_p1db_ma", "mean Ic per output emitter at P1dB (mA)", 3.5),
    ("vcb_peak_v", "peak VCB up to the largest output (V)", 3.8),
]


def read(path: pathlib.Path) -> list[dict]:
    with open(path) as f:
        rows = list(csv.DictReader(ln for ln in f if not ln.startswith("#")))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def value(row: dict, key: str) -> float:
    v = row.get(key, "")
    return float(v) if v not in ("", None) else float("nan")


def main(argv: list[str]) -> int:
    src = pathlib.Path(argv[0]) if argv else HERE / "lp_figures.csv"
    out = pathlib.Path(argv[1]) if len(argv) > 1 else HERE / "load_pull.png"
    rows = [r for r in read(src) if r["z2"] == "short"]
    corners = [c for c in CORNER_ORDER if any(r["corner"] == c for r in rows)]
    fig, axes = plt.subplots(len(corners), len(PANELS), figsize=(4.0 * len(PANELS), 3.4 * len(corners)),
                             squeeze=False)
    for i, corner in enumerate(corners):
        sel = [r for r in rows if r["corner"] == corner]
        r_ohm = np.array([value(r, "r_ohm") for r in sel])
        x_ohm = np.array([value(r, "x_ohm") for r in sel])
        ok = np.array([r["missed"] == "none" for r in sel])
        flat = np.array([r["flattened"] == "yes" for r in sel])
        head = f"{corner}, {sel[0]['temp_c']} degC, {sel[0]['vdd_v']} V"
        for j, (key, title, limit) in enumerate(PANELS):
            ax = axes[i][j]
            z = np.array([value(r, key) for r in sel])
            good = np.isfinite(z)
            if good.sum() >= 3 and len(set(r_ohm[good])) > 1 and len(set(x_ohm[good])) > 1:
                tri = mtri.Triangulation(r_ohm[good], x_ohm[good])
                cs = ax.tricontourf(tri, z[good], levels=12, cmap="viridis")
                fig.colorbar(cs, ax=ax)
                if limit is not None and z[good].min() < limit < z[good].max():
                    ax.tricontour(tri, z[good], levels=[limit], colors="red", linewidths=1.5)
            ax.scatter(r_ohm, x_ohm, c="white", edgecolors="black", s=18, zorder=3)
            for rr, xx, zz in zip(r_ohm, x_ohm, z):
                if np.isfinite(zz):
                    ax.annotate(f"{zz:.1f}", (rr, xx), fontsize=6, xytext=(3, 3), textcoords="offset points")
            if key == "psat_minus_p1db_db":
                ax.scatter(r_ohm[~flat], x_ohm[~flat], marker="x", c="red", s=24, zorder=4,
                           label="output not flattened")
                if (~flat).any():
                    ax.legend(fontsize=6, loc="upper left")
            ax.scatter(r_ohm[ok], x_ohm[ok], marker="*", c="yellow", edgecolors="black", s=90, zorder=5)
            ax.scatter([RECOMMENDED[0]], [RECOMMENDED[1]], marker="o", facecolors="none", edgecolors="magenta",
                       s=140, linewidths=2, zorder=6)
            ax.set_title(f"{head}\n{title}", fontsize=8)
            ax.set_xlabel("R at f0 (ohm)")
            ax.set_ylabel("X at f0 (ohm)")
    fig.suptitle("pa_output device set, load-pull at 60 GHz, 2f0 short (studies/load_pull, lp.py and plot.py); "
                 "red line: the row's limit; star: every row met; magenta ring: recommended load", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
