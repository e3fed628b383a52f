# -----------------------------------------------------------------------------
# measure.py  load-pull figures: FFT power, P1dB, Psat, thermal balance
# -----------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import math
import pathlib

import numpy as np

RTH_NX1 = 3.26e3 * 4 ** 0.9          # K/W of the npn13G2 unit, Nx = 1 (the kit's rth formula)
BALANCE_K = 0.5
SS_AGREE_DB = 0.1
FLAT_DB = 0.1
FLAT_SLOPE = 0.05


class MeasureError(ValueError):
    pass


# ---- ngspice binary raw file ---------------------------------------------------

def read_raw(path: pathlib.Path) -> dict[str, np.ndarray]:
    """The real vectors of an ngspice binary raw file with one plot, by lower-case name."""
    data = pathlib.Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    head = data[:marker].decode("ascii", "replace").splitlines()
    fields, names, in_vars = {}, [], False
    for ln in head:
        if in_vars and ln.startswith(("\t", " ")):
            parts = ln.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: garbled variable line {ln!r}")
            names.append(parts[1].lower())
            continue
        in_vars = False
        key, _, value = ln.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_vars = True
    try:
        n_vars, n_points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, not a transient")
    if len(names) != n_vars:
        raise MeasureError(f"{path}: {len(names)} variables listed, {n_vars} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * n_vars * n_points:
        raise MeasureError(f"{path}: {len(body)} data bytes, {8 * n_vars * n_points} expected")
    arr = np.frombuffer(body, dtype="<f8").reshape(n_points, n_vars)
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{path}: a value that is not a number")
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


# ---- periodic waveforms -------------------------------------------------------------

def window(x: np.ndarray, periods: int, per_period: int) -> np.ndarray:
    """The last whole periods of a waveform sampled per_period times a period."""
    n = periods * per_period
    if periods < 1 or len(x) < n + 1:
        raise MeasureError(f"{len(x)} samples hold no {periods} whole periods")
    return x[-n:]


def phasor(x: np.ndarray, periods: int, k: int = 1) -> complex:
    """Peak phasor of harmonic k over a window of whole periods (the FFT's bin k x periods)."""
    if len(x) % periods:
        raise MeasureError("the window is not whole periods")
    return complex(np.fft.rfft(x)[k * periods] * 2.0 / len(x))


def power_w(v: np.ndarray, i: np.ndarray, periods: int, k: int = 1) -> float:
    """1/2 Re(V I*) at harmonic k, i flowing into the node whose voltage is v."""
    return 0.5 * (phasor(v, periods, k) * phasor(i, periods, k).conjugate()).real


def load_power_w(v: np.ndarray, r_ohm: float, periods: int, k: int = 1) -> float:
    """Power of harmonic k into a resistor r_ohm from the voltage across it."""
    if not (r_ohm > 0 and math.isfinite(r_ohm)):
        raise MeasureError(f"load of {r_ohm} ohm")
    if not np.all(np.isfinite(v)):
        raise MeasureError("a load voltage that is not a number")
    return abs(phasor(v, periods, k)) ** 2 / (2.0 * r_ohm)


def dbm(p_w: float) -> float:
    if not p_w > 0:
        raise MeasureError(f"power {p_w} W has no dBm")
    return 10.0 * math.log10(p_w / 1e-3)


# ---- thermal balance --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Balance:
    worst_k: float               # largest |node - rth x mean dissipation| over the instances
    worst_unit: str
    target: dict[str, float]     # rth x mean dissipation per instance: the next start

    @property
    def balanced(self) -> bool:
        return self.worst_k <= BALANCE_K


def balance(node_k: dict[str, float], power_w_mean: dict[str, float], rth: float = RTH_NX1) -> Balance:
    """Each instance's mean node rise against rth x its mean dissipation over the window."""
    if not node_k or set(node_k) != set(power_w_mean):
        raise MeasureError("thermal nodes and dissipations name different instances")
    worst, unit, target = -1.0, "", {}
    for name in sorted(node_k):
        t, p = node_k[name], power_w_mean[name]
        if not (math.isfinite(t) and math.isfinite(p)):
            raise MeasureError(f"{name}: thermal node {t} or dissipation {p} is not a number")
        target[name] = rth * p
        err = abs(t - target[name])
        if err > worst:
            worst, unit = err, name
    return Balance(worst, unit, target)


# ---- figures of a drive sweep ---------------------------------------------------------

def small_signal_gain(gain_db: list[float]) -> tuple[float, float]:
    """(G at the lowest drive, its difference to the next point): the value and its check."""
    if len(gain_db) < 2:
        raise MeasureError("a drive sweep needs two points for its small-signal gain")
    return gain_db[0], gain_db[1] - gain_db[0]


def p1db(p_out_dbm: list[float], gain_db: list[float]) -> tuple[float, float]:
    """(output P1dB, fractional index) interpolated where G first falls 1 dB under the first point.
    The fractional index k + u places it between points k and k + 1, for other figures."""
    if len(p_out_dbm) != len(gain_db) or len(gain_db) < 2:
        raise MeasureError("P1dB needs equal lists of two points or more")
    g_ss = gain_db[0]
    comp = [g_ss - g for g in gain_db]
    for k in range(1, len(comp)):
        if comp[k] >= 1.0:
            c0, c1 = comp[k - 1], comp[k]
            u = (1.0 - c0) / (c1 - c0)
            return p_out_dbm[k - 1] + u * (p_out_dbm[k] - p_out_dbm[k - 1]), k - 1 + u
    raise MeasureError(f"the sweep never compresses by 1 dB (largest {max(comp):.2f} dB)")


def at_index(values: list[float], index: float) -> float:
    k = int(math.floor(index))
    if k < 0 or k >= len(values) - 1 and index != len(values) - 1:
        raise MeasureError(f"index {index} outside the sweep")
    if k == len(values) - 1:
        return values[k]
    u = index - k
    return values[k] + u * (values[k + 1] - values[k])


@dataclasses.dataclass(frozen=True)
class Saturation:
    psat_dbm: float
    index: int                   # the Psat point
    flattened: bool
    last_slope: float            # dPout / dPav of the last step, dB/dB
    last_two_below_db: float     # how far the lower of the last two points lies under the maximum


def saturation(p_av_dbm: list[float], p_out_dbm: list[float]) -> Saturation:
    """Psat = largest fundamental output; flattened when the last two points lie within 0.1 dB of
    it and the last slope is under 0.05 dB/dB."""
    if len(p_av_dbm) != len(p_out_dbm) or len(p_out_dbm) < 3:
        raise MeasureError("Psat needs equal lists of three points or more")
    if any(b <= a for a, b in zip(p_av_dbm, p_av_dbm[1:])):
        raise MeasureError("the drive list does not rise")
    k = int(np.argmax(p_out_dbm))
    top = p_out_dbm[k]
    below = top - min(p_out_dbm[-2:])
    slope = (p_out_dbm[-1] - p_out_dbm[-2]) / (p_av_dbm[-1] - p_av_dbm[-2])
    return Saturation(top, k, below <= FLAT_DB and slope < FLAT_SLOPE, slope, below)


def at_p1db(points: list[dict], keys: list[str]) -> dict:
    """Each key's per-point value at the P1dB point, interpolated between points as P1dB is."""
    missing = [k for k in keys for p in points if not isinstance(p.get(k), (int, float))]
    if missing:
        raise MeasureError(f"points without {sorted(set(missing))}")
    if not all(isinstance(p.get("p_in_w"), (int, float)) and p["p_in_w"] > 0 for p in points):
        raise MeasureError("a point without input power")
    p_out = [dbm(p["p_load_w"]) for p in points]
    gain = [10 * math.log10(p["p_load_w"] / p["p_in_w"]) for p in points]
    _, idx = p1db(p_out, gain)
    return {k: at_index([p[k] for p in points], idx) for k in keys}


# ---- one load's figures --------------------------------------------------------------------

LIMITS = {                       # signoff/pa_output.limits.toml, the rows this study reads
    "gp_ss_db": (">=", 4.0),
    "icc_ratio_p1db": (">=", 3.0),
    "psat_minus_p1db_db": ("<=", 1.5),
    "vcb_peak_v": ("<=", 3.8),
    "veb_reverse_peak_v": ("<=", 1.0),
    "ic_per_emitter_p1db_ma": ("<=", 3.5),
}


def missed(fig: dict) -> list[str]:
    """The rows a load misses; a figure that is missing or not a number misses its row."""
    out = []
    for name, (op, limit) in LIMITS.items():
        v = fig.get(name)
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            out.append(name)
        elif (op == ">=" and not v >= limit) or (op == "<=" and not v <= limit):
            out.append(name)
    if not fig.get("flattened", False) and "psat_minus_p1db_db" not in out:
        out.append("psat_minus_p1db_db")
    return out


def load_figures(points: list[dict], quiescent_ma: float, temp_c: float) -> dict:
    """Figures of one drive sweep by the definitions of architecture section 2."""
    if not points:
        raise MeasureError("no drive points")
    if not quiescent_ma > 0:
        raise MeasureError(f"quiescent current {quiescent_ma} mA")
    bad = [p["p_av_dbm"] for p in points if not p.get("balanced")]
    if bad:
        raise MeasureError(f"points at {bad} dBm did not balance")
    p_av = [p["p_av_dbm"] for p in points]
    p_out = [dbm(p["p_load_w"]) for p in points]
    gain = [10 * math.log10(p["p_load_w"] / p["p_in_w"]) for p in points]
    g_ss, g_check = small_signal_gain(gain)
    fig: dict = {"gp_ss_db": g_ss, "gp_ss_check_db": g_check}
    sat = saturation(p_av, p_out)
    fig.update(psat_dbm=sat.psat_dbm, flattened=sat.flattened, last_slope=sat.last_slope,
               last_two_below_db=sat.last_two_below_db, p_av_max_dbm=p_av[-1])
    try:
        p1, idx = p1db(p_out, gain)
    except MeasureError:
        p1 = idx = None
    upto = points[:sat.index + 1]
    fig.update(vcb_peak_v=max(p["vcb_peak_v"] for p in upto),
               veb_reverse_peak_v=max(p["veb_reverse_peak_v"] for p in upto),
               tj_max_c=temp_c + max(p["t_out_k"] for p in upto),
               ic_peak_per_emitter_ma=max(p["ic_peak_per_emitter_ma"] for p in upto),
               runs_max=max(p["runs"] for p in points),
               worst_imbalance_k=max(p["worst_imbalance_k"] for p in points),
               dvb_max_mv=max(abs(p["dvb_mv"]) for p in points),
               settle_max_pct=max(p["settle_pct"] for p in points))
    if p1 is not None and idx <= sat.index:
        i_sup = [p["i_supply_ma"] for p in points]
        pae = [100 * (p["p_load_w"] - p["p_in_w"]) / p["p_dc_w"] for p in points]
        through_p1db = points[:math.ceil(idx) + 1]
        fig.update(p1db_dbm=p1, p1db_p_av_dbm=at_index(p_av, idx),
                   vcb_peak_p1db_v=max(p["vcb_peak_v"] for p in through_p1db),
                   veb_reverse_peak_p1db_v=max(p["veb_reverse_peak_v"] for p in through_p1db),
                   tj_p1db_c=temp_c + at_index([p["t_out_k"] for p in points], idx),
                   psat_minus_p1db_db=sat.psat_dbm - p1,
                   icc_ratio_p1db=at_index(i_sup, idx) / quiescent_ma,
                   ic_per_emitter_p1db_ma=at_index([p["ic_ma"] for p in points], idx) / 24,
                   pae_p1db_pct=at_index(pae, idx))
    else:
        fig.update(p1db_dbm=None, p1db_p_av_dbm=None, psat_minus_p1db_db=None, icc_ratio_p1db=None,
                   ic_per_emitter_p1db_ma=None, pae_p1db_pct=None, vcb_peak_p1db_v=None,
                   veb_reverse_peak_p1db_v=None, tj_p1db_c=None)
    fig["missed"] = missed(fig)
    return fig
