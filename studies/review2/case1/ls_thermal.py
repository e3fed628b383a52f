"""Case 1: does the 58-period ls run see the hot stage? Toy common-base stage (ls_toy.sp.in).

cold:      the ls bench as planned: tran from the quiescent op, 58 periods, figures over the last 8.
balanced:  the same 58 periods, thermal nodes started at rth x mean dissipation, iterated (bounded).
long:      80 ns (4800 periods) from the quiescent op, figures over the last 8 periods: the reference.
Prints every figure with units; one ngspice thread per run.
"""
import os
import resource
import subprocess
import sys
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
# run folder outside the repository (studies/review2/run.mk)
RUN = os.path.join(os.environ.get("RUN_ROOT") or sys.exit("RUN_ROOT not set: run through make"),
                   os.path.basename(HERE))
F0 = 60e9
T0 = 1 / F0
RS = 50.0
RTH_NX1 = 11352.0          # K/W, ngspice's rth for Nx = 1 (showmod.sp, tau_table.out)
M_OUT, M_REF = 24, 12
COLS = ["rfout", "rfin", "src", "i_vcco", "i_vcc", "vc", "vb", "ve", "ic", "ib", "ie",
        "vbr", "ir", "t_out", "t_ref"]


def child_cpu_s():
    """CPU time (user + system) of the finished child processes, s."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(name, pav_dbm, periods, ic=None, keep=None):
    """keep: save only the last `keep` periods (long runs)."""
    tstop = periods * T0
    ic_line = "" if ic is None else f".ic v(xq.t)={ic[0]:.4f} v(xr.t)={ic[1]:.4f}"
    tmpl = open(f"{HERE}/ls_toy.sp.in").read()
    deck = tmpl.format(pav_dbm=pav_dbm, tstop=f"{tstop:.9e}", tstep=f"{T0/100:.9e}",
                       tstart=f"{(periods - keep) * T0 if keep else 0:.9e}", ic_line=ic_line, out=f"{name}.dat")
    os.makedirs(RUN, exist_ok=True)
    with open(f"{RUN}/{name}.sp", "w") as f:
        f.write(deck)
    t = child_cpu_s()
    subprocess.run([f"{HERE}/../run_ngspice.sh", f"{RUN}/{name}.sp"], check=True)
    cpu = child_cpu_s() - t
    a = np.loadtxt(f"{RUN}/{name}.dat")
    d = {"t": a[:, 0]}
    for i, c in enumerate(COLS):
        d[c] = a[:, 2 * i + 1]
    d["cpu_s"] = cpu
    return d


def window(d, n_end, n_len=8):
    """Index mask of periods (n_end - n_len, n_end] (1-based period count)."""
    t = d["t"]
    return (t > (n_end - n_len) * T0 - 1e-15) & (t <= n_end * T0 + 1e-15)


def fund(x, t):
    """Complex fundamental amplitude of x over an integer number of periods (uniform grid)."""
    return 2 * np.mean(x[:-1] * np.exp(-2j * np.pi * F0 * t[:-1]))


def figures(d, n_end, n_len=8):
    w = window(d, n_end, n_len)
    t = d["t"][w]
    vo = fund(d["rfout"][w], t)
    vi = fund(d["rfin"][w], t)
    ii = fund((d["src"][w] - d["rfin"][w]) / RS, t)
    p_out = abs(vo) ** 2 / (2 * 30.0)
    p_in = 0.5 * np.real(vi * np.conj(ii))
    p_dev = np.mean(d["vc"][w] * d["ic"][w] + d["vb"][w] * d["ib"][w] + d["ve"][w] * d["ie"][w])
    p_ref = np.mean(d["vbr"][w] * d["ir"][w])
    return {
        "pout_dbm": 10 * np.log10(p_out / 1e-3),
        "pin_dbm": 10 * np.log10(p_in / 1e-3),
        "gp_db": 10 * np.log10(p_out / p_in),
        "iq_vcco_ma": -np.mean(d["i_vcco"][w]) * 1e3,
        "i_vcc_ma": -np.mean(d["i_vcc"][w]) * 1e3,
        "p_unit_mw": p_dev / M_OUT * 1e3,
        "dt_out_k": np.mean(d["t_out"][w]),
        "dt_out_end_k": d["t_out"][w][-1],
        "dt_out_bal_k": RTH_NX1 * p_dev / M_OUT,
        "dt_ref_k": np.mean(d["t_ref"][w]),
        "dt_ref_bal_k": RTH_NX1 * p_ref / M_REF,
        "ic_peak_per_emitter_ma": np.max(d["ic"][w]) / M_OUT * 1e3,
    }


def show(tag, f, extra=""):
    print(f"  {tag:9s} Pout {f['pout_dbm']:6.2f} dBm, Pin {f['pin_dbm']:6.2f} dBm, G_P {f['gp_db']:5.2f} dB, "
          f"I(VCCO) {f['iq_vcco_ma']:6.2f} mA, dT_out {f['dt_out_k']:5.1f} K "
          f"(rth x P {f['dt_out_bal_k']:5.1f} K), dT_ref {f['dt_ref_k']:4.1f} K "
          f"(rth x P {f['dt_ref_bal_k']:4.1f} K), ic peak/emitter {f['ic_peak_per_emitter_ma']:5.2f} mA{extra}")


def balanced(name, pav, max_iter=8, tol_k=0.5):
    """Start the thermal nodes at rth x mean dissipation of the previous run; stop when the
    start value and rth x P agree within tol_k. Bounded by max_iter; returns figures, iterations, cpu."""
    d = run(f"{name}_it0", pav, 58)
    f = figures(d, 58)
    cpu = d["cpu_s"]
    for k in range(1, max_iter + 1):
        start = (f["dt_out_bal_k"], f["dt_ref_bal_k"])
        d = run(f"{name}_it{k}", pav, 58, ic=start)
        f = figures(d, 58)
        cpu += d["cpu_s"]
        f["dt_out_start_k"] = d["t_out"][0]
        if abs(start[0] - f["dt_out_bal_k"]) < tol_k and abs(start[1] - f["dt_ref_bal_k"]) < tol_k:
            return f, k, cpu, True
    return f, max_iter, cpu, False


def long_run(pav, periods=4800):
    d = run(f"long_p{pav:+.0f}", pav, periods, keep=10)
    f = figures(d, periods)
    show("long", f, f", {periods} periods ({periods * T0 * 1e9:.0f} ns), cpu {d['cpu_s']:.1f} s")
    os.remove(f"{RUN}/long_p{pav:+.0f}.dat")
    return f


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "long":
        for pav in [float(x) for x in sys.argv[2:]]:
            print(f"Pav = {pav:5.1f} dBm")
            long_run(pav)
        return
    pav_list = [-100.0, -10.0, -8.0, 0.0, 4.0, 8.0, 12.0, 14.0, 16.0, 17.0, 18.0, 19.0, 20.0, 21.0, 22.0]
    if len(sys.argv) > 1 and sys.argv[1] == "quick":
        pav_list = [8.0]
    rows = []
    for pav in pav_list:
        print(f"Pav = {pav:5.1f} dBm")
        d = run(f"cold_p{pav:+.0f}", pav, 58)
        fc = figures(d, 58)
        show("cold", fc, f", cpu {d['cpu_s']:.1f} s")
        # the '50-period settled' probe: fundamental Pout and mean I(VCCO) per period, period 50 vs 49
        p49, p50 = (figures(d, n, 1) for n in (49, 50))
        dp = 100 * (10 ** ((p50["pout_dbm"] - p49["pout_dbm"]) / 10) - 1)
        di = 100 * (p50["iq_vcco_ma"] / p49["iq_vcco_ma"] - 1)
        print(f"  settle probe: period 50 vs 49: Pout {dp:+.3f} %, I(VCCO) {di:+.3f} %; "
              f"thermal node {d['t_out'][window(d, 50, 1)][-1]:.2f} K of rth x P {fc['dt_out_bal_k']:.2f} K")
        fb, n_it, cpu, ok = balanced(f"bal_p{pav:+.0f}", pav)
        show("balanced", fb, f", {n_it} iterations, {'balanced' if ok else 'NOT balanced'}, cpu {cpu:.1f} s")
        rows.append((pav, fc, fb))
        for fn in os.listdir(RUN):
            if fn.endswith(".dat") and fn.startswith(("cold_", "bal_")):
                os.remove(f"{RUN}/{fn}")
    with open(f"{HERE}/ls_thermal_sweep.csv", "w") as f:
        f.write("pav_dbm,mode,pout_dbm,pin_dbm,gp_db,i_vcco_ma,i_vcc_ma,dt_out_k,dt_out_bal_k,ic_peak_per_emitter_ma\n")
        for pav, fc, fb in rows:
            for mode, x in (("cold", fc), ("balanced", fb)):
                f.write(f"{pav},{mode},{x['pout_dbm']:.3f},{x['pin_dbm']:.3f},{x['gp_db']:.3f},"
                        f"{x['iq_vcco_ma']:.3f},{x['i_vcc_ma']:.3f},{x['dt_out_k']:.2f},"
                        f"{x['dt_out_bal_k']:.2f},{x['ic_peak_per_emitter_ma']:.3f}\n")


if __name__ == "__main__":
    main()
