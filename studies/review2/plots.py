"""Figures of the second-review probes: case1/thermal_step.png, case2/k_mu_vs_lb.png.
Reads the data files that thermal_step.sp and stability.py leave in the run folders."""
import os
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
# run folders outside the repository (run.mk)
RUN_ROOT = os.environ.get("RUN_ROOT") or sys.exit("RUN_ROOT not set: run through make")
sys.path.insert(0, f"{HERE}/case2")
import stability  # noqa: E402  (k_mu)

fig, ax = plt.subplots(figsize=(6.4, 3.6))
for nx, lab in ((8, "Nx = 8, Ie 5 -> 20 mA"), (1, "Nx = 1, Ie 0.417 -> 1.25 mA")):
    d = np.loadtxt(f"{RUN_ROOT}/case1/thermal_step_nx{nx}.dat")
    ax.plot((d[:, 0] - 1e-9) * 1e9, d[:, 1], label=lab)
ax.axvspan(0, 50 / 60e9 * 1e9, color="0.85", label="50 periods at 60 GHz")
ax.set_xlim(-1, 60)
ax.set_xlabel("time after the current step (ns)")
ax.set_ylabel("thermal node v(xq.t) (K rise)")
ax.set_title("npn13G2 self-heating, kit VBIC in ngspice, typ, VCE about 2.2 V")
ax.legend(fontsize=8)
ax.grid(True, alpha=0.3)
fig.tight_layout()
fig.savefig(f"{HERE}/case1/thermal_step.png", dpi=120)

fig, axs = plt.subplots(1, 2, figsize=(9, 3.6), sharex=True)
for lb in (0, 10, 20, 40):
    a = np.loadtxt(f"{RUN_ROOT}/case2/D_lb{lb}.dat")
    sc = [a[:, 1 + 3 * i] + 1j * a[:, 2 + 3 * i] for i in range(4)]
    s = np.stack([np.stack([sc[0], sc[1]], -1), np.stack([sc[2], sc[3]], -1)], -2)
    k, mu = stability.k_mu(s)
    axs[0].plot(a[:, 0] / 1e9, k, label=f"L_b = {lb} pH")
    axs[1].plot(a[:, 0] / 1e9, mu, label=f"L_b = {lb} pH")
for ax, name in zip(axs, ("K", "mu")):
    ax.axhline(1, color="k", lw=0.8)
    ax.set_ylim(-1.5, 4 if name == "K" else 1.6)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel(name)
    ax.grid(True, alpha=0.3)
axs[0].legend(fontsize=8)
fig.suptitle("toy CB stage, 24 x npn13G2 Nx = 1, 10 mA, 2.0 V, 200 ohm collector shunt (variant D)", fontsize=9)
fig.tight_layout()
fig.savefig(f"{HERE}/case2/k_mu_vs_lb.png", dpi=120)
