"""Case 2a: K and mu of a toy common-base stage against base inductance (0, 10, 20, 40 pH).

Writes one deck per (variant, L_b) from cb_stage_sp.sp.in, runs ngspice (one thread),
reads S-parameters, prints K and mu minima (k_mu below, scikit-rf for K as a cross-check).
"""
import os
import subprocess
import sys
import numpy as np
import skrf

HERE = os.path.dirname(os.path.abspath(__file__))
# run folder outside the repository (studies/review2/run.mk)
RUN = os.path.join(os.environ.get("RUN_ROOT") or sys.exit("RUN_ROOT not set: run through make"),
                   os.path.basename(HERE))

VARIANTS = {
    "A": ("bases to an ideal AC ground through L_b (VB an ideal source at bg)",
          "VB bg 0 {vb}"),
    "B": ("L_b in series with C_b = 2 pF to GND; VB from a 12-unit diode-connected reference fed 5 mA",
          "CB bg 0 2p\nXR bg bg 0 0 npn13G2 Nx=1 m=12\nVCC vcc 0 2.0\n"
          "IREF vcc bg 5m"),
    "C": ("bare device: bases to an ideal AC ground through L_b, emitter fed by an ideal 10 mA sink (no TL_E)",
          "VB bg 0 0.9"),
    "D": ("as C, stabilised at L_b = 0 by 200 ohm from collector to GND through 10 pF",
          "VB bg 0 0.9"),
}


def run(deck_name, text):
    """Write <deck_name> in the run folder, run it there; returns the log."""
    os.makedirs(RUN, exist_ok=True)
    with open(f"{RUN}/{deck_name}", "w") as f:
        f.write(text)
    subprocess.run([f"{HERE}/../run_ngspice.sh", f"{RUN}/{deck_name}"], check=True)
    return open(f"{RUN}/{deck_name[:-3]}.log").read()


def find_vb():
    """Bisection (bounded, 40 steps) on VB for I(VCCO) = 10 mA with L_b = 0, variant A."""
    lo, hi = 0.80, 0.95
    for _ in range(40):
        vb = 0.5 * (lo + hi)
        log = run("vb_search.sp", deck("A", 0, vb, "vb_search.dat").replace(
            "sp lin 399 1G 200G\nwrdata vb_search.dat S_1_1 S_1_2 S_2_1 S_2_2\n", ""))
        iq = -float(log.split("i(vcco) = ")[1].split()[0])
        if iq > 10e-3:
            hi = vb
        else:
            lo = vb
        if abs(iq - 10e-3) < 1e-6:
            break
    return vb, iq


def deck(variant, lb_ph, vb, out):
    text, ground = VARIANTS[variant]
    tmpl = open(f"{HERE}/cb_stage_sp.sp.in").read()
    if variant in ("C", "D"):
        tmpl = tmpl.replace("LTE e 0 60p", "IEE e 0 10m")
    if variant == "D":
        tmpl = tmpl.replace("COUT c p2 10p", "COUT c p2 10p\nCSTAB c cs 10p\nRSTAB cs 0 200")
    return tmpl.format(variant=variant, variant_text=text, lb_ph=lb_ph,
                       base_ground=ground.format(vb=f"{vb:.6f}"), out=out)


def k_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    return k, mu


def main():
    vb, iq = find_vb()
    print(f"VB (variant A) = {vb:.5f} V for I(VCCO) = {iq*1e3:.3f} mA at L_b = 0")
    for variant in ("D", "C", "A", "B"):
        print(f"variant {variant}: {VARIANTS[variant][0]}")
        for lb_ph in (0, 10, 20, 40):
            name = f"{variant}_lb{lb_ph}"
            log = run(f"{name}.sp", deck(variant, lb_ph, vb, f"{name}.dat"))
            iq = -float(log.split("i(vcco) = ")[1].split()[0])
            d = np.loadtxt(f"{RUN}/{name}.dat")
            f = d[:, 0]
            # wrdata: per vector a (scale, re, im) triple
            sc = [d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i] for i in range(4)]
            s = np.stack([np.stack([sc[0], sc[1]], -1), np.stack([sc[2], sc[3]], -1)], -2)
            k, mu = k_mu(s)
            k_skrf = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s).stability
            assert np.allclose(k, k_skrf, rtol=1e-9)
            s11max, s22max = abs(s[:, 0, 0]).max(), abs(s[:, 1, 1]).max()
            below = f[(k < 1) | (mu < 1)]
            band = f"{below.min()/1e9:.1f} to {below.max()/1e9:.1f} GHz" if below.size else "none"
            print(f"  L_b = {lb_ph:2d} pH: IQ = {iq*1e3:6.3f} mA, k_min = {k.min():7.3f} at "
                  f"{f[k.argmin()]/1e9:5.1f} GHz, mu_min = {mu.min():6.3f} at {f[mu.argmin()]/1e9:5.1f} GHz, "
                  f"K or mu < 1: {band}; max |S11| = {s11max:5.2f}, max |S22| = {s22max:5.2f}")


if __name__ == "__main__":
    main()
