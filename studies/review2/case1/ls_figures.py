"""Case 1: ls figures of the toy by section 2's definitions, cold (58 periods from the quiescent
op) against balanced (thermal nodes started at rth x mean dissipation). Reads ls_thermal_sweep.csv."""
import csv
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
rows = list(csv.DictReader(open(f"{HERE}/ls_thermal_sweep.csv")))
for mode in ("cold", "balanced"):
    r = [x for x in rows if x["mode"] == mode]
    q = [x for x in r if float(x["pav_dbm"]) < -50][0]           # RF at zero amplitude
    r = [x for x in r if float(x["pav_dbm"]) > -50]
    pout = np.array([float(x["pout_dbm"]) for x in r])
    gp = np.array([float(x["gp_db"]) for x in r])
    icc = np.array([float(x["i_vcco_ma"]) + float(x["i_vcc_ma"]) for x in r])
    dt = np.array([float(x["dt_out_k"]) for x in r])
    ic_pk = np.array([float(x["ic_peak_per_emitter_ma"]) for x in r])
    icc_q = float(q["i_vcco_ma"]) + float(q["i_vcc_ma"])
    comp = gp[0] - gp                                               # compression, dB
    k = int(np.argmax(comp >= 1.0))
    a = (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1])
    lerp = lambda v: v[k - 1] + a * (v[k] - v[k - 1])
    print(f"{mode:9s}: quiescent I(VCCO) {float(q['i_vcco_ma']):.2f} mA, Tj {27 + float(q['dt_out_k']):.1f} degC; "
          f"G_P(lowest drive) {gp[0]:.2f} dB; P1dB {lerp(pout):.2f} dBm; "
          f"icc_ratio_p1db {lerp(icc) / icc_q:.2f}; Tj at P1dB {27 + lerp(dt):.1f} degC; "
          f"ic peak per emitter at P1dB {lerp(ic_pk):.2f} mA; max Pout of the sweep {pout.max():.2f} dBm, "
          f"Tj there {27 + dt[pout.argmax()]:.1f} degC")
