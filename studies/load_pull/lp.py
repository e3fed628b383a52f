# -----------------------------------------------------------------------------
# lp.py  load-pull driver: drive sweeps with thermal balance
# -----------------------------------------------------------------------------
"""Load-pull of pa_output's device set at 60 GHz, one drive sweep per load, run folders in build/lp;
and drive sweeps of pa_output itself from 50 ohm into 50 ohm (subcommand pa)."""
from __future__ import annotations

import argparse
import concurrent.futures
import csv
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

import measure
import tuner

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "lp"
CELL_NETLIST = ROOT / "build" / "netlist" / "t_wilson_bias.spice"
STUB_MODEL = ROOT / "models" / "tm_stub.lib"
DECK = HERE / "lp_point.sp"
STAGE = HERE / "lp_stage.inc"
OP_DECK = HERE / "lp_op.sp"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

F0 = 60e9
PER_PERIOD = 64                  # the deck's step: 50 periods at 64 points, linearized
PERIODS = 50
WINDOW = 16                      # the last 16 periods; the electrical settle ends by period 20
RUNS_MAX = 4
RUN_TIMEOUT_S = 900              # a hung solver only; a run takes about 10 s
IREF_A = 5e-3 / 11
OUT_EMITTERS = 24
EXTEND_DB = 2.0                  # the drive list grows by this step while the output has not flattened
EXTEND_MAX = 2

# the corners of signoff/pa_output.limits.toml that this study runs
CORNERS = {
    "typ": dict(mos="tt", res="typ", cap="typ", hbt="typ", temp=27.0, vdd=2.0),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", temp=125.0, vdd=1.8),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", temp=-40.0, vdd=2.2),
}

# available power per point, dBm: coarse below compression (gain flat to about 14 dBm in the
# first sweeps), 1 dB steps through it
DRIVE_DBM = [-6.0, -3.0, 0.0, 4.0, 8.0, 11.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0, 20.0, 22.0]


class RunFailed(RuntimeError):
    pass


# ---- the deck's includes --------------------------------------------------------------

def units(netlist: pathlib.Path = CELL_NETLIST) -> list[str]:
    """Every npn13G2 instance of the array, as ngspice names it under X1."""
    if not netlist.is_file():
        raise RunFailed(f"no {netlist}: run `make all` at the top first")
    text = netlist.read_text()
    m = re.search(r"^\.subckt npn_array_mirror .*?^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise RunFailed("the cell netlist holds no npn_array_mirror")
    names = [ln.split()[0].lower() for ln in m.group(0).splitlines() if ln.split() and "npn13g2" in ln.lower()
             and ln[0] in "xX"]
    if len(names) != 48:
        raise RunFailed(f"{len(names)} npn13G2 instances in the array, 48 expected")
    return [f"x1.xarr.{n}" for n in names]


def groups(netlist: pathlib.Path = CELL_NETLIST) -> dict[str, list[str]]:
    """Output (collector on C_OUT), reference (C_REF) and dummy units."""
    text = netlist.read_text()
    out = {"out": [], "ref": [], "dummy": []}
    for ln in text.splitlines():
        w = ln.split()
        if len(w) > 5 and w[5].lower() == "npn13g2":
            key = {"c_out": "out", "c_ref": "ref", "gnd": "dummy"}.get(w[1].lower())
            if key is None:
                raise RunFailed(f"unit {w[0]} has collector {w[1]}")
            out[key].append(f"x1.xarr.{w[0].lower()}")
    if (len(out["out"]), len(out["ref"])) != (OUT_EMITTERS, 12):
        raise RunFailed(f"{len(out['out'])} output and {len(out['ref'])} reference units, 24 and 12 expected")
    return out


def header_inc(corner: str) -> str:
    c = CORNERS[corner]
    m = KIT / "models"
    return (f"* {corner}: mos_{c['mos']} res_{c['res']} cap_{c['cap']} hbt_{c['hbt']}, {c['temp']:g} degC, {c['vdd']:g} V\n"
            f".lib {m}/cornerMOSlv.lib mos_{c['mos']}\n.lib {m}/cornerRES.lib res_{c['res']}\n"
            f".lib {m}/cornerCAP.lib cap_{c['cap']}\n.lib {m}/cornerHBT.lib hbt_{c['hbt']}\n"
            f".option seed=1\n.temp {c['temp']:g}\n.param vdd={c['vdd']:g} iref_a={IREF_A:.7g}\n")


def cell_inc(names: list[str]) -> str:
    s = [f".include {CELL_NETLIST}", f".include {STUB_MODEL}",
         ".save v(c) v(vb) v(eout) v(rfin) v(cq) v(rl) i(vsc) i(vsi) i(vse) i(vcc) i(vfeed) i(vjoin)"]
    s += [f".save v({u}.t) @q.{u}.qnpn13g2[p]" for u in names]
    return "\n".join(s) + "\n"


def drive_inc(p_av_dbm: float | None, start_k: dict[str, float]) -> str:
    amp = 0.0 if p_av_dbm is None else math.sqrt(8 * 50 * 1e-3 * 10 ** (p_av_dbm / 10))
    return f".param amp={amp:.9g}\n" + "".join(f".ic v({u}.t)={start_k[u]:.6f}\n" for u in sorted(start_k))


def spiceinit() -> str:
    o = KIT / "osdi"
    return "".join(f"osdi {o}/{f}\n" for f in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")) + \
        "set ng_nomodcheck\nset norefvalue\n"


def prepare(folder: pathlib.Path, corner: str, tune: tuner.Tuner | None) -> list[str]:
    folder.mkdir(parents=True, exist_ok=True)
    names = units()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.inc").write_text(header_inc(corner))
    (folder / "cell.inc").write_text(cell_inc(names))
    # the quiescent run has no load: a 50 ohm tuner, whose DC is the same
    (folder / "tuner.inc").write_text(tuner.netlist(tune or tuner.design(50.0, 0.0, "short", F0)))
    for f in (DECK, STAGE, OP_DECK):
        shutil.copy(f, folder / f.name)
    return names


# ---- one run and one balanced point -----------------------------------------------------

def run_once(folder: pathlib.Path, p_av_dbm: float | None, start_k: dict[str, float],
             deck: pathlib.Path = DECK) -> dict[str, np.ndarray]:
    (folder / "drive.inc").write_text(drive_inc(p_av_dbm, start_k))
    raw = folder / "lp.raw"
    raw.unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                           timeout=RUN_TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"{folder}: ngspice ran past {RUN_TIMEOUT_S} s") from None
    log = r.stdout + r.stderr
    (folder / "lp.log").write_text(log)
    # singular-matrix warnings and a failed gmin stepping that source stepping then resolves are
    # not failures (fast, -40 degC); an operating point that no stepping finds is
    bad = [ln for ln in log.splitlines() if re.search(r"\berror\b|could not be simulated|aborted|"
                                                      r"timestep too small|op failed|source stepping failed",
                                                      ln, re.I)]
    if r.returncode or bad or not raw.is_file():
        raise RunFailed(f"{folder}: ngspice failed: {(bad or [f'exit {r.returncode}'])[:3]}")
    return measure.read_raw(raw)


def _z(w: dict[str, np.ndarray], n: int, k: int) -> list[float]:
    """The impedance the collectors see at harmonic k, from the run: V(c) over the current into the tuner."""
    z = measure.phasor(w["v(c)"], n, k) / -measure.phasor(w["i(vsc)"], n, k)
    return [z.real, z.imag]


def _swing_figures(vc: np.ndarray, vb: np.ndarray, n: int, pp: int) -> dict:
    """The collectors' swing and harmonics and VB at the window's ends."""
    return {"vc_min_v": float(vc.min()), "vc_max_v": float(vc.max()),
            "vc_h2_v": abs(measure.phasor(vc, n, 2)), "vc_h3_v": abs(measure.phasor(vc, n, 3)),
            "vb_start_v": float(vb[:pp].mean()), "vb_end_v": float(vb[-pp:].mean())}


def _common_figures(out: dict, w: dict[str, np.ndarray], names: list[str], grp: dict[str, list[str]],
                    vdd: float) -> dict:
    """VB's drift, the thermal nodes and dissipations by group, the balance, the supply figures."""
    out["dvb_mv"] = 1e3 * (out["vb_end_v"] - out["vb_start_v"])
    nodes = {u: float(w[f"v({u}.t)"].mean()) for u in names}
    power = {u: float(w[f"@q.{u}.qnpn13g2[p]"].mean()) for u in names}
    out["t_out_k"] = float(np.mean([nodes[u] for u in grp["out"]]))
    out["t_ref_k"] = float(np.mean([nodes[u] for u in grp["ref"]]))
    out["p_out_unit_mw"] = 1e3 * float(np.mean([power[u] for u in grp["out"]]))
    out["p_ref_unit_mw"] = 1e3 * float(np.mean([power[u] for u in grp["ref"]]))
    out["balance"] = measure.balance(nodes, power)
    out["i_supply_ma"] = out["i_vcc_ma"] + out["i_vcco_ma"]
    out["p_dc_w"] = vdd * out["i_supply_ma"] * 1e-3
    return out


def point_figures(d: dict[str, np.ndarray], names: list[str], grp: dict[str, list[str]], vdd: float) -> dict:
    n, pp = WINDOW, PER_PERIOD
    if len(d["time"]) != PERIODS * pp + 1:
        raise RunFailed(f"{len(d['time'])} samples, {PERIODS * pp + 1} expected")
    w = {k: measure.window(v, n, pp) for k, v in d.items()}
    half = n // 2 * pp
    p_load_half = [abs(measure.phasor(w["v(rl)"][a:a + half], n // 2)) ** 2 for a in (0, half)]
    out = {
        "p_in_w": measure.power_w(w["v(rfin)"], w["i(vsi)"], n),
        "p_del_w": -measure.power_w(w["v(c)"], w["i(vsc)"], n),
        "v_rl_peak": abs(measure.phasor(w["v(rl)"], n)),
        "i_vcc_ma": -1e3 * w["i(vcc)"].mean(),
        "i_vcco_ma": -1e3 * w["i(vfeed)"].mean(),
        "ic_ma": 1e3 * w["i(vsc)"].mean(),
        "ie_ma": 1e3 * w["i(vse)"].mean(),
        "ic_peak_per_emitter_ma": 1e3 * w["i(vsc)"].max() / OUT_EMITTERS,
        "i_ref_ma": -1e3 * w["i(vjoin)"].mean(),
        "vcb_peak_v": float(max((w["v(c)"] - w["v(vb)"]).max(), (w["v(cq)"] - w["v(vb)"]).max())),
        "veb_reverse_peak_v": float((w["v(eout)"] - w["v(vb)"]).max()),
        **_swing_figures(w["v(c)"], w["v(vb)"], n, pp),
        "z_f0": _z(w, n, 1),
        "z_2f0": _z(w, n, 2),
        "settle_pct": 100 * abs(p_load_half[1] - p_load_half[0]) / max(p_load_half[1], 1e-30),
    }
    return _common_figures(out, w, names, grp, vdd)


def balanced_point(folder: pathlib.Path, p_av_dbm: float | None, start_k: dict[str, float],
                   names: list[str], grp: dict[str, list[str]], vdd: float, r_b: float,
                   deck: pathlib.Path = DECK, figures=point_figures) -> dict:
    est, tried = dict(start_k), []
    for run in range(1, RUNS_MAX + 1):
        t0 = time.monotonic()
        d = run_once(folder, p_av_dbm, est, deck)
        fig = figures(d, names, grp, vdd)
        bal = fig.pop("balance")
        tried.append({"run": run, "worst_k": bal.worst_k, "worst_unit": bal.worst_unit,
                      "seconds": time.monotonic() - t0})
        if bal.balanced:
            break
        est = bal.target
    if "p_load_w" not in fig:
        fig["p_load_w"] = fig.pop("v_rl_peak") ** 2 / (2 * r_b)
    fig.update(p_av_dbm=p_av_dbm, runs=len(tried), worst_imbalance_k=bal.worst_k, worst_unit=bal.worst_unit,
               balanced=bal.balanced, tries=tried, start_k=est, next_k=bal.target)
    return fig


# ---- a load's sweep -------------------------------------------------------------------------

def load_name(r: float, x: float, z2: str) -> str:
    return f"r{r:g}_x{x:+g}_{z2}"


def quiescent(corner: str) -> dict:
    folder = BUILD / corner / "quiescent"
    out = folder / "quiescent.json"
    if out.is_file():
        return json.loads(out.read_text())
    names = prepare(folder, corner, None)
    grp = groups()
    fig = balanced_point(folder, None, {u: 0.0 for u in names}, names, grp, CORNERS[corner]["vdd"], 50.0)
    if not fig["balanced"]:
        raise RunFailed(f"{corner}: the quiescent point does not balance ({fig['worst_imbalance_k']:.2f} K)")
    out.write_text(json.dumps(fig, indent=1))
    return fig


def sweep(corner: str, r: float, x: float, z2: str, drive: list[float] | None = None) -> dict:
    tune = tuner.design(r, x, z2, F0)
    folder = BUILD / corner / load_name(r, x, z2)
    result_file = folder / "sweep.json"
    if result_file.is_file():
        return json.loads(result_file.read_text())
    q = quiescent(corner)
    names = prepare(folder, corner, tune)
    grp = groups()
    vdd = CORNERS[corner]["vdd"]
    drive = list(drive or DRIVE_DBM)
    start, points, t0 = q["next_k"], [], time.monotonic()
    k = 0
    while k < len(drive):
        pt = balanced_point(folder, drive[k], start, names, grp, vdd, tune.r_b)
        points.append(pt)
        with open(folder / "progress.log", "a") as f:
            f.write(f"{drive[k]:g} dBm: {pt['runs']} runs, worst {pt['worst_imbalance_k']:.2f} K, "
                    f"P_load {1e3 * pt['p_load_w']:.3f} mW, {time.monotonic() - t0:.0f} s\n")
        if not pt["balanced"]:
            break                # the sweep ends at a point that does not balance
        start = pt["next_k"]
        k += 1
        if k == len(drive) and k >= 3 and len(drive) < len(DRIVE_DBM) + EXTEND_MAX:
            p_out = [measure.dbm(p["p_load_w"]) for p in points]
            if not measure.saturation(drive[:k], p_out).flattened:
                drive.append(drive[-1] + EXTEND_DB)
    for p in points:
        p.pop("next_k")
        p.pop("start_k")
    res = {"corner": corner, **CORNERS[corner], "r": r, "x": x, "z2": z2,
           "tuner": {"r_b": tune.r_b, "l_f": tune.l_f, "c_f": tune.c_f, "l_2": tune.l_2, "c_2": tune.c_2},
           "z_f0": str(tuner.impedance(tune, F0)), "z_2f0": str(tuner.impedance(tune, 2 * F0)),
           "z_3f0": str(tuner.impedance(tune, 3 * F0)),
           "quiescent_ma": q["i_supply_ma"], "quiescent_ic_ma": q["ic_ma"],
           "seconds": time.monotonic() - t0, "points": points}
    (folder / "lp.raw").unlink(missing_ok=True)
    result_file.write_text(json.dumps(res, indent=1))
    return res


def parse_grid(spec: str) -> list[tuple[float, float, str]]:
    """"R1,R2:X1,X2:Z2a,Z2b" -> every combination."""
    parts = spec.split(":")
    if len(parts) != 3 or not all(parts):
        raise ValueError(f"grid {spec!r} is not R list:X list:Z2 list")
    rs = [float(v) for v in parts[0].split(",")]
    xs = [float(v) for v in parts[1].split(",")]
    z2s = parts[2].split(",")
    for z in z2s:
        tuner.z2_reactance(z)
    return [(r, x, z) for z in z2s for r in rs for x in xs]


def grid(corner: str, specs: list[str], jobs: int) -> int:
    loads = [ld for s in specs for ld in parse_grid(s)]
    print(f"{corner}: {len(loads)} loads, {jobs} jobs, start {time.strftime('%Y-%m-%d %H:%M:%S')}", flush=True)
    quiescent(corner)
    fails = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(sweep, corner, *ld): ld for ld in loads}
        for f in concurrent.futures.as_completed(futs):
            ld = futs[f]
            try:
                res = f.result()
                print(f"{corner} {load_name(*ld)}: {len(res['points'])} points, {res['seconds']:.0f} s", flush=True)
            except (RunFailed, measure.MeasureError, ValueError) as e:
                fails += 1
                print(f"{corner} {load_name(*ld)}: FAILED {e}", flush=True)
    print(f"{corner}: end {time.strftime('%Y-%m-%d %H:%M:%S')}", flush=True)
    return 1 if fails else 0


# ---- the two checks: the tuner by ac, the balanced node against the operating point --------

def tuner_check(r: float, x: float, z2: str) -> str:
    """The ac run's impedance at f0, 2f0 and 3f0 beside tuner.impedance's, as a small table."""
    tune = tuner.design(r, x, z2, F0)
    folder = BUILD / "tunercheck" / load_name(r, x, z2)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tuner.inc").write_text(tuner.netlist(tune))
    shutil.copy(HERE / "tuner_ac.sp", folder / "tuner_ac.sp")
    r_ = subprocess.run(["ngspice", "-b", "tuner_ac.sp"], cwd=folder, capture_output=True, text=True,
                        timeout=RUN_TIMEOUT_S)
    rows = re.findall(r"^(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", r_.stdout, re.M)
    if r_.returncode or len(rows) != 3:
        raise RunFailed(f"tuner_ac.sp: exit {r_.returncode}, {len(rows)} rows of 3")
    x2 = tuner.z2_reactance(z2)
    intended = [complex(r, x), None if x2 is None else complex(0, x2), None]
    out = [f"tuner check: R {r:g} ohm, X {x:+g} ohm at f0, 2f0 {z2} (lp.py tunercheck; ngspice ac, 1 A into c)",
           f"{'f GHz':>6} {'intended':>18} {'formula (tuner.py)':>22} {'ac run (tuner_ac.sp)':>24}"]
    for k, (row, want) in enumerate(zip(rows, intended), start=1):
        z_ac = complex(float(row[2]), float(row[3]))
        z_py = tuner.impedance(tune, k * F0)
        w = "-" if want is None else f"{want.real:.3f}{want.imag:+.3f}j"
        out.append(f"{k * F0 / 1e9:6.0f} {w:>18} {z_py.real:10.3f}{z_py.imag:+10.3f}j "
                   f"{z_ac.real:12.3f}{z_ac.imag:+10.3f}j")
    return "\n".join(out) + "\n"


def op_check(corner: str) -> str:
    """The operating point's thermal nodes and rth x [p] beside the transient's balanced quiescent nodes."""
    q = quiescent(corner)
    folder = BUILD / corner / "quiescent"
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    r = subprocess.run(["ngspice", "-b", OP_DECK.name], cwd=folder, capture_output=True, text=True,
                       timeout=RUN_TIMEOUT_S, env=env)
    vals = dict(re.findall(r"^(\w+) = (\S+)\s*$", r.stdout, re.M))
    need = ("t_out_k", "t_ref_k", "p_out_w", "p_ref_w", "ic_ma")
    if r.returncode or any(k not in vals for k in need):
        raise RunFailed(f"{corner}: lp_op.sp printed {sorted(vals)}, exit {r.returncode}")
    v = {k: float(vals[k]) for k in need}
    return (f"{corner}: op node out {v['t_out_k']:.3f} K, rth x [p] {measure.RTH_NX1 * v['p_out_w']:.3f} K; "
            f"ref {v['t_ref_k']:.3f} K, rth x [p] {measure.RTH_NX1 * v['p_ref_w']:.3f} K; "
            f"transient balanced: out {q['t_out_k']:.3f} K, ref {q['t_ref_k']:.3f} K; "
            f"Ic op {v['ic_ma']:.3f} mA, transient {q['ic_ma']:.3f} mA\n")


# ---- pa_output on its schematic: 50 ohm source into RFIN, 50 ohm load at RFOUT --------------

PA_NETLIST = ROOT / "build" / "netlist" / "pa_output.spice"
PA_DECK = HERE / "lp_pa_point.sp"
PA_STAGE = HERE / "lp_pa_output.inc"
PA_BUILD = ROOT / "build" / "study_first_look" / "ls"
PA_LOAD_OHM = 50.0
PA_EXTEND_MAX = 4
PA_JOBS_MAX = 3
# the stubs whose series inductor L0 carries the branch current from LA to LB
PA_STUBS = {"feed": "xtlo", "trap": "xtl2", "shunt": "xtls", "tl_e": "xtle"}
PA_VECTORS = ["v(rfin)", "v(rfout)", "v(vb)", "v(x1.c)", "v(x1.e)", "v(x1.c_ref)", "i(vsi)", "i(vscc)",
              "i(vscco)"] + [f"i(l.x1.{x}.xl1.l0)" for x in PA_STUBS.values()]


def pa_cell_inc(names: list[str]) -> str:
    s = [f".include {PA_NETLIST}", f".include {STUB_MODEL}", ".save " + " ".join(PA_VECTORS)]
    s += [f".save v({u}.t) @q.{u}.qnpn13g2[p]" for u in names]
    return "\n".join(s) + "\n"


def pa_prepare(folder: pathlib.Path, corner: str) -> list[str]:
    folder.mkdir(parents=True, exist_ok=True)
    names = units(PA_NETLIST)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.inc").write_text(header_inc(corner))
    (folder / "cell.inc").write_text(pa_cell_inc(names))
    for f in (PA_DECK, PA_STAGE):
        shutil.copy(f, folder / f.name)
    return names


def pa_point_figures(d: dict[str, np.ndarray], names: list[str], grp: dict[str, list[str]], vdd: float) -> dict:
    """Figures of one drive point of pa_output, the device currents by KCL at its nets C and E."""
    need = ["time"] + PA_VECTORS + [f"v({u}.t)" for u in names] + [f"@q.{u}.qnpn13g2[p]" for u in names]
    lost = [k for k in need if k not in d]
    if lost:
        raise RunFailed(f"the run wrote no {lost[:3]}")
    n, pp = WINDOW, PER_PERIOD
    if len(d["time"]) != PERIODS * pp + 1:
        raise RunFailed(f"{len(d['time'])} samples, {PERIODS * pp + 1} expected")
    w = {k: measure.window(d[k], n, pp) for k in need}
    stub = {k: w[f"i(l.x1.{x}.xl1.l0)"] for k, x in PA_STUBS.items()}
    vb, vc, ve = w["v(vb)"], w["v(x1.c)"], w["v(x1.e)"]

    # the feed brings the collector current in; the trap and C_s (into the load and shunt stub) take some
    i_c = -stub["feed"] - stub["trap"] - (w["v(rfout)"] / PA_LOAD_OHM + stub["shunt"])
    i_e = stub["tl_e"] - w["i(vsi)"]

    half = n // 2 * pp
    p_load_half = [measure.load_power_w(w["v(rfout)"][a:a + half], PA_LOAD_OHM, n // 2) for a in (0, half)]
    z = {k: measure.phasor(vc, n, k) / -measure.phasor(i_c, n, k) for k in (1, 2)}
    out = {
        "p_in_w": measure.power_w(w["v(rfin)"], w["i(vsi)"], n),
        "p_load_w": measure.load_power_w(w["v(rfout)"], PA_LOAD_OHM, n),
        "p_del_w": -measure.power_w(vc, i_c, n),
        "i_vcc_ma": 1e3 * w["i(vscc)"].mean(),
        "i_vcco_ma": 1e3 * w["i(vscco)"].mean(),
        "ic_ma": 1e3 * i_c.mean(),
        "ie_ma": 1e3 * i_e.mean(),
        "ic_peak_per_emitter_ma": 1e3 * i_c.max() / OUT_EMITTERS,
        "vcb_peak_v": float(max((vc - vb).max(), (w["v(x1.c_ref)"] - vb).max())),
        "veb_reverse_peak_v": float(max((ve - vb).max(), (-vb).max())),
        **_swing_figures(vc, vb, n, pp),
        "z_f0": [z[1].real, z[1].imag],
        "z_2f0": [z[2].real, z[2].imag],
        "settle_pct": 100 * abs(p_load_half[1] - p_load_half[0]) / max(p_load_half[1], 1e-30),
    }
    out["ib_out_ma"] = out["ie_ma"] - out["ic_ma"]
    out["ic_per_emitter_ma"] = out["ic_ma"] / OUT_EMITTERS
    return _common_figures(out, w, names, grp, vdd)


def pa_quiescent(corner: str, root: pathlib.Path = PA_BUILD) -> dict:
    folder = root / corner / "quiescent"
    out = folder / "quiescent.json"
    if out.is_file():
        return json.loads(out.read_text())
    t0 = time.monotonic()
    names = pa_prepare(folder, corner)
    fig = balanced_point(folder, None, {u: 0.0 for u in names}, names, groups(PA_NETLIST), CORNERS[corner]["vdd"],
                         PA_LOAD_OHM, PA_DECK, pa_point_figures)
    if not fig["balanced"]:
        raise RunFailed(f"{corner}: the quiescent point does not balance ({fig['worst_imbalance_k']:.2f} K)")
    fig["seconds"] = time.monotonic() - t0
    (folder / "lp.raw").unlink(missing_ok=True)
    out.write_text(json.dumps(fig, indent=1))
    return fig


def pa_sweep(corner: str, root: pathlib.Path = PA_BUILD, drive: list[float] | None = None) -> dict:
    """The drive sweep of pa_output at one corner; the quiescent run first, in the same deck."""
    folder = root / corner / "sweep"
    result_file = folder / "sweep.json"
    if result_file.is_file():
        return json.loads(result_file.read_text())
    t0 = time.monotonic()
    q = pa_quiescent(corner, root)
    names = pa_prepare(folder, corner)
    grp = groups(PA_NETLIST)
    vdd = CORNERS[corner]["vdd"]
    drive = list(drive or DRIVE_DBM)
    length = len(drive)
    (folder / "progress.log").unlink(missing_ok=True)
    start, points, k, failed = q["next_k"], [], 0, None
    while k < len(drive):
        try:
            pt = balanced_point(folder, drive[k], start, names, grp, vdd, PA_LOAD_OHM, PA_DECK, pa_point_figures)
        except RunFailed as err:
            # a point of the fixed list must run; an extension past it that ngspice cannot run ends the sweep, recorded
            if k < length:
                raise
            failed = {"p_av_dbm": drive[k], "error": str(err)[:400]}
            with open(folder / "progress.log", "a") as f:
                f.write(f"{drive[k]:g} dBm: run failed, sweep ends: {failed['error']}\n")
            break
        points.append(pt)
        with open(folder / "progress.log", "a") as f:
            f.write(f"{drive[k]:g} dBm: {pt['runs']} runs, worst {pt['worst_imbalance_k']:.2f} K, "
                    f"P_load {1e3 * pt['p_load_w']:.3f} mW, {time.monotonic() - t0:.0f} s\n")
        if not pt["balanced"]:
            break
        start = pt["next_k"]
        k += 1
        if k == len(drive) and len(drive) < length + PA_EXTEND_MAX:
            p_out = [measure.dbm(p["p_load_w"]) for p in points]
            if not measure.saturation(drive[:k], p_out).flattened:
                drive.append(drive[-1] + EXTEND_DB)
    for p in points:
        p.pop("next_k")
        p.pop("start_k")
    res = {"corner": corner, **CORNERS[corner], "load_ohm": PA_LOAD_OHM, "netlist": str(PA_NETLIST),
           "quiescent_ma": q["i_supply_ma"], "quiescent_ic_ma": q["ic_ma"], "quiescent_seconds": q["seconds"],
           "quiescent_runs": q["runs"], "seconds": time.monotonic() - t0, "points": points, "failed_extension": failed}
    (folder / "lp.raw").unlink(missing_ok=True)
    result_file.write_text(json.dumps(res, indent=1))
    return res


def pa_sweeps(corners: list[str], jobs: int, root: pathlib.Path = PA_BUILD) -> int:
    if not 1 <= jobs <= PA_JOBS_MAX:
        raise SystemExit(f"at most {PA_JOBS_MAX} sweeps at once")
    print(f"pa_output: {' '.join(corners)}, {jobs} jobs, start {time.strftime('%Y-%m-%d %H:%M:%S')}", flush=True)
    fails, t0 = 0, time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(pa_sweep, c, root): c for c in corners}
        for f in concurrent.futures.as_completed(futs):
            c = futs[f]
            try:
                res = f.result()
                print(f"pa_output {c}: {len(res['points'])} points, {res['seconds']:.0f} s", flush=True)
            except (RunFailed, measure.MeasureError, ValueError) as e:
                fails += 1
                print(f"pa_output {c}: FAILED {e}", flush=True)
    print(f"pa_output: end {time.strftime('%Y-%m-%d %H:%M:%S')}, {time.monotonic() - t0:.0f} s", flush=True)
    return 1 if fails else 0


PA_FIG_COLUMNS = ["corner", "temp_c", "vdd_v", "gp_ss_db", "gp_ss_check_db", "p1db_dbm", "p1db_p_av_dbm", "psat_dbm",
                  "flattened", "psat_minus_p1db_db", "last_slope", "last_two_below_db", "p_av_max_dbm",
                  "quiescent_ma", "icc_ratio_p1db", "ic_per_emitter_p1db_ma", "ic_peak_per_emitter_p1db_ma",
                  "ib_out_p1db_ma", "vcb_peak_v", "veb_reverse_peak_v", "vcb_peak_p1db_v", "veb_reverse_peak_p1db_v",
                  "tj_max_c", "tj_p1db_c", "pae_p1db_pct", "points", "cut_at_dbm", "runs_max", "runs_total",
                  "worst_imbalance_k", "dvb_max_mv", "dvb_p1db_mv", "settle_max_pct", "quiescent_runs",
                  "quiescent_seconds", "seconds", "missed"]
PA_POINT_COLUMNS = ["corner", "p_av_dbm", "p_in_dbm", "p_load_dbm", "gain_db", "pae_pct", "i_supply_ma", "icc_ratio",
                    "ic_per_emitter_ma", "ic_peak_per_emitter_ma", "ib_out_ma", "vcb_peak_v", "veb_reverse_peak_v",
                    "vc_min_v", "vc_max_v", "vc_h2_v", "z_f0_re", "z_f0_im", "z_2f0_re", "z_2f0_im", "tj_c",
                    "t_ref_k", "runs", "worst_imbalance_k", "balanced", "dvb_mv", "settle_pct", "seconds"]


def pa_figures(res: dict) -> tuple[dict, list[dict]]:
    """One sweep's row and its points' rows."""
    points = res["points"]
    ok = [p for p in points if p["balanced"]]
    row = {"corner": res["corner"], "temp_c": res["temp"], "vdd_v": res["vdd"], "quiescent_ma": res["quiescent_ma"],
           "points": len(ok), "seconds": res["seconds"], "runs_total": sum(p["runs"] for p in points),
           "quiescent_runs": res["quiescent_runs"], "quiescent_seconds": res["quiescent_seconds"],
           "cut_at_dbm": None if len(ok) == len(points) else points[-1]["p_av_dbm"]}
    if res.get("failed_extension"):
        row["cut_at_dbm"] = res["failed_extension"]["p_av_dbm"]
    try:
        row.update(measure.load_figures(ok, res["quiescent_ma"], res["temp"]))
        if row["p1db_dbm"] is not None:
            at = measure.at_p1db(ok, ["ic_peak_per_emitter_ma", "ib_out_ma", "dvb_mv"])
            row.update(ic_peak_per_emitter_p1db_ma=at["ic_peak_per_emitter_ma"], ib_out_p1db_ma=at["ib_out_ma"],
                       dvb_p1db_mv=at["dvb_mv"])
    except measure.MeasureError as e:
        row["missed"] = f"error: {e}"
    if isinstance(row.get("missed"), list):
        row["missed"] = " ".join(row["missed"]) or "none"
    pts = []
    for p in points:
        pts.append({"corner": res["corner"], "p_av_dbm": p["p_av_dbm"], "p_in_dbm": measure.dbm(p["p_in_w"]),
                    "p_load_dbm": measure.dbm(p["p_load_w"]), "gain_db": 10 * math.log10(p["p_load_w"] / p["p_in_w"]),
                    "pae_pct": 100 * (p["p_load_w"] - p["p_in_w"]) / p["p_dc_w"], "i_supply_ma": p["i_supply_ma"],
                    "icc_ratio": p["i_supply_ma"] / res["quiescent_ma"], "ic_per_emitter_ma": p["ic_per_emitter_ma"],
                    "ic_peak_per_emitter_ma": p["ic_peak_per_emitter_ma"], "ib_out_ma": p["ib_out_ma"],
                    "vcb_peak_v": p["vcb_peak_v"], "veb_reverse_peak_v": p["veb_reverse_peak_v"],
                    "vc_min_v": p["vc_min_v"], "vc_max_v": p["vc_max_v"], "vc_h2_v": p["vc_h2_v"],
                    "z_f0_re": p["z_f0"][0], "z_f0_im": p["z_f0"][1], "z_2f0_re": p["z_2f0"][0],
                    "z_2f0_im": p["z_2f0"][1], "tj_c": res["temp"] + p["t_out_k"], "t_ref_k": p["t_ref_k"],
                    "runs": p["runs"], "worst_imbalance_k": p["worst_imbalance_k"], "balanced": p["balanced"],
                    "dvb_mv": p["dvb_mv"], "settle_pct": p["settle_pct"],
                    "seconds": sum(t["seconds"] for t in p["tries"])})
    return row, pts


def pa_tables(root: pathlib.Path, fig_csv: pathlib.Path, point_csv: pathlib.Path, by: str) -> int:
    rows, pts = [], []
    for corner in CORNERS:
        f = root / corner / "sweep" / "sweep.json"
        if not f.is_file():
            raise RunFailed(f"no {f}: the {corner} sweep has not run")
        row, p = pa_figures(json.loads(f.read_text()))
        rows.append(row)
        pts += p
    root = root.resolve()
    where = root.relative_to(ROOT) if root.is_relative_to(ROOT) else root
    for path, table, cols in ((fig_csv, rows, PA_FIG_COLUMNS), (point_csv, pts, PA_POINT_COLUMNS)):
        with open(path, "w", newline="") as f:
            f.write(f"# generated by {by} (studies/load_pull/lp.py patable) from {where}/*/sweep/sweep.json\n")
            wr = csv.writer(f)
            wr.writerow(cols)
            for r in table:
                wr.writerow([_fmt(r.get(c)) for c in cols])
    print(f"{len(rows)} sweeps, {len(pts)} points")
    return 0


# ---- the tables ------------------------------------------------------------------------------

FIG_COLUMNS = ["corner", "temp_c", "vdd_v", "r_ohm", "x_ohm", "z2", "gp_ss_db", "gp_ss_check_db", "p1db_dbm",
               "p1db_p_av_dbm", "psat_dbm", "psat_minus_p1db_db", "flattened", "last_slope", "last_two_below_db",
               "p_av_max_dbm", "icc_ratio_p1db", "ic_per_emitter_p1db_ma", "ic_peak_per_emitter_ma", "vcb_peak_v",
               "veb_reverse_peak_v", "tj_max_c", "vcb_peak_p1db_v", "veb_reverse_peak_p1db_v", "tj_p1db_c", "pae_p1db_pct", "points", "cut_at_dbm", "runs_max",
               "worst_imbalance_k", "dvb_max_mv", "settle_max_pct", "seconds", "missed"]
POINT_COLUMNS = ["corner", "r_ohm", "x_ohm", "z2", "p_av_dbm", "p_in_dbm", "p_load_dbm", "gain_db", "p_del_dbm",
                 "i_supply_ma", "ic_ma", "ib_out_ma", "vcb_peak_v", "veb_reverse_peak_v", "vc_min_v", "vc_h2_v",
                 "z_f0_re", "z_f0_im", "z_2f0_re", "z_2f0_im", "t_out_k", "t_ref_k", "runs", "worst_imbalance_k",
                 "balanced", "dvb_mv", "settle_pct", "seconds"]


def _fmt(v) -> str:
    if v is None:
        return ""
    if isinstance(v, bool):
        return "yes" if v else "no"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def tables(fig_csv: pathlib.Path, point_csv: pathlib.Path) -> int:
    files = sorted(BUILD.glob("*/*/sweep.json"))
    if not files:
        raise RunFailed(f"no sweep.json under {BUILD}")
    figs, pts = [], []
    for f in files:
        res = json.loads(f.read_text())
        points = res["points"]
        ok = [p for p in points if p["balanced"]]
        row = {"corner": res["corner"], "temp_c": res["temp"], "vdd_v": res["vdd"], "r_ohm": res["r"],
               "x_ohm": res["x"], "z2": res["z2"], "points": len(ok), "seconds": res["seconds"],
               "cut_at_dbm": None if len(ok) == len(points) else points[-1]["p_av_dbm"]}
        try:
            row.update(measure.load_figures(ok, res["quiescent_ma"], res["temp"]))
        except measure.MeasureError as e:
            row["missed"] = f"error: {e}"
        if isinstance(row.get("missed"), list):
            row["missed"] = " ".join(row["missed"]) or "none"
        figs.append(row)
        for p in points:
            pts.append({"corner": res["corner"], "r_ohm": res["r"], "x_ohm": res["x"], "z2": res["z2"],
                        "p_av_dbm": p["p_av_dbm"], "p_in_dbm": measure.dbm(p["p_in_w"]),
                        "p_load_dbm": measure.dbm(p["p_load_w"]),
                        "gain_db": 10 * math.log10(p["p_load_w"] / p["p_in_w"]),
                        "p_del_dbm": measure.dbm(p["p_del_w"]), "i_supply_ma": p["i_supply_ma"],
                        "ic_ma": p["ic_ma"], "ib_out_ma": p["ie_ma"] - p["ic_ma"],
                        "vcb_peak_v": p["vcb_peak_v"], "veb_reverse_peak_v": p["veb_reverse_peak_v"],
                        "vc_min_v": p["vc_min_v"], "vc_h2_v": p["vc_h2_v"],
                        "z_f0_re": p["z_f0"][0], "z_f0_im": p["z_f0"][1],
                        "z_2f0_re": p["z_2f0"][0], "z_2f0_im": p["z_2f0"][1], "t_out_k": p["t_out_k"],
                        "t_ref_k": p["t_ref_k"], "runs": p["runs"], "worst_imbalance_k": p["worst_imbalance_k"],
                        "balanced": p["balanced"], "dvb_mv": p["dvb_mv"], "settle_pct": p["settle_pct"],
                        "seconds": sum(t["seconds"] for t in p["tries"])})
    for path, rows, cols in ((fig_csv, figs, FIG_COLUMNS), (point_csv, pts, POINT_COLUMNS)):
        with open(path, "w", newline="") as f:
            f.write(f"# generated by lp.py table from {BUILD.relative_to(ROOT)}/*/*/sweep.json\n")
            wr = csv.writer(f)
            wr.writerow(cols)
            for r in rows:
                wr.writerow([_fmt(r.get(c)) for c in cols])
    print(f"{len(figs)} loads, {len(pts)} points")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="lp.py")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("sweep")
    a.add_argument("corner", choices=CORNERS)
    a.add_argument("r", type=float)
    a.add_argument("x", type=float)
    a.add_argument("z2")
    a = sub.add_parser("grid")
    a.add_argument("corner", choices=CORNERS)
    a.add_argument("spec", nargs="+")
    a.add_argument("-j", type=int, default=4)
    a = sub.add_parser("quiescent")
    a.add_argument("corner", choices=CORNERS)
    a = sub.add_parser("tunercheck")
    a.add_argument("r", type=float)
    a.add_argument("x", type=float)
    a.add_argument("z2")
    a = sub.add_parser("opcheck")
    a.add_argument("corner", choices=CORNERS)
    a = sub.add_parser("table")
    a.add_argument("--figures", default=str(HERE / "lp_figures.csv"))
    a.add_argument("--points", default=str(HERE / "lp_points.csv"))
    a = sub.add_parser("pa")
    a.add_argument("corner", nargs="+", choices=CORNERS)
    a.add_argument("-j", type=int, default=1)
    a.add_argument("--run", default=str(PA_BUILD))
    a = sub.add_parser("patable")
    a.add_argument("--run", default=str(PA_BUILD))
    a.add_argument("--figures", required=True)
    a.add_argument("--points", required=True)
    a.add_argument("--by", default="lp.py patable")
    args = ap.parse_args(argv)
    if args.cmd == "pa":
        return pa_sweeps(args.corner, args.j, pathlib.Path(args.run))
    if args.cmd == "patable":
        return pa_tables(pathlib.Path(args.run), pathlib.Path(args.figures), pathlib.Path(args.points), args.by)
    if args.cmd == "tunercheck":
        print(tuner_check(args.r, args.x, args.z2), end="")
    elif args.cmd == "opcheck":
        print(op_check(args.corner), end="")
    elif args.cmd == "table":
        return tables(pathlib.Path(args.figures), pathlib.Path(args.points))
    if args.cmd in ("tunercheck", "opcheck", "table"):
        pass
    elif args.cmd == "quiescent":
        print(json.dumps(quiescent(args.corner), indent=1))
    elif args.cmd == "sweep":
        res = sweep(args.corner, args.r, args.x, args.z2)
        print(f"{len(res['points'])} points, {res['seconds']:.0f} s")
    elif args.cmd == "grid":
        if not 1 <= args.j <= 4:
            raise SystemExit("at most 4 ngspice jobs at once")
        return grid(args.corner, args.spec, args.j)
    return 0


if __name__ == "__main__":
    sys.exit(main())
