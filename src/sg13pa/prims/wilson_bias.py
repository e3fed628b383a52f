# -----------------------------------------------------------------------------
# wilson_bias.py  parameters and net table of the bias core
# -----------------------------------------------------------------------------
"""wilson_bias: the bias core that holds VB for pa_output's npn_array.

The reference group's collector current I_ref is sensed across R_s (sense_units rppd units in
parallel) from VCC; IREF is taken in through R_r (one unit) and the diode M1 (cmp_p A), whose
gate G is the IREF pin. M2 (cmp_p B, source on C_REF) and M_e (cmp_p C, source on R) compare the
two drops; their currents meet at Y through the NMOS cascode mirror cmp_n / cmp_c, and Y drives
M_dn, which sinks from VB on demand against M_pu (cmp_p D), a standing source of IREF. In balance
V(C_REF) = V(R), so

    R_s (I_ref + IREF) = R_r 2 IREF   ->   I_ref = (2 sense_units - 1) IREF = 11 IREF,

and the reference's VCE sits sense_drop_v under VCC, which follows VCCO (design review DR-15).
R_d in series with the MOS capacitor C_d makes VB's impedance resistive near the loop's crossover.
While IREF flows, every sg13_lv terminal pair stays under 1.32 V at 2.2 V: no lv device stands
between VCC and VB except M_pu, whose drain-source voltage is VCC - sense_drop_v - VB.

`from_design` validates design/pa_output.toml [wilson.*]; the netlist template reads the result.
"""
from __future__ import annotations

import dataclasses

from . import mirror_cc as mc
from .params import ParamError

PRIM = "wilson_bias"
PORTS = ["VCC", "G", "VB", "C_REF", "GND"]      # G is the IREF pin
K_MIN = 10                       # IREF is a tenth of I_ref or less
DROP_RANGE_V = (0.1, 0.45)       # under 0.1 V the comparison's offset dominates; over 0.45 V M2 leaves saturation at 1.8 V
RPPD_W_RANGE_UM = (0.5, 50.0)
RPPD_L_RANGE_UM = (0.5, 50.0)
RPPD_MA_PER_UM = 1.2             # SG13G2 Process Specification: rppd DC current density
MOS_SECTIONS = {"casc_p": "pmos", "sink": "nmos"}
MIRRORS = {"cmp_p": "pmos", "cmp_n": "nmos", "cmp_c": "nmos"}
# Nets of each mirror group, as the circuit above needs them: (gate, bulk, {group: (d, s)})
MIRROR_NETS = {
    "cmp_p": ("G", "R", {"A": ("G", "R"), "B": ("ZC", "C_REF"), "C": ("SEC", "R"), "D": ("VB", "RPU")}),
    "cmp_n": ("Z", "GND", {"A": ("Z", "GND"), "B": ("YD", "GND")}),
    "cmp_c": ("ZC", "GND", {"A": ("ZC", "Z"), "B": ("Y", "YD")}),
}
TOP_KEYS = {"i_ref_over_iref", "sense_drop_v", "sense_units", "pullup_units", "runit", "comp"} | set(MOS_SECTIONS) | set(MIRRORS)
CB_KEYS = {"w_um", "l_um", "units"}
CMIM_SIDE_RANGE_UM = (1.14, 60.0)     # the cmim PCell's Wmin; 60 um keeps a unit's plate short for C_b's loop


@dataclasses.dataclass(frozen=True)
class Mos:
    w_um: float      # per finger
    l_um: float
    ng: int

    @property
    def w_total_um(self) -> float:
        return self.w_um * self.ng


@dataclasses.dataclass(frozen=True)
class WilsonParams:
    name: str
    k: int                       # I_ref / IREF
    drop_v: float
    sense_units: int
    pullup_units: int
    runit_w_um: float
    runit_l_um: float
    cmp_p: mc.MirrorParams
    cmp_n: mc.MirrorParams
    cmp_c: mc.MirrorParams
    casc_p: Mos
    sink: Mos
    rd_w_um: float
    rd_l_um: float
    cd: Mos
    cd_units: int


@dataclasses.dataclass(frozen=True)
class CbParams:
    w_um: float
    l_um: float
    units: int


def _num(where: str, x, lo: float, hi: float) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not lo <= x <= hi:
        raise ParamError(PRIM, where, x, f"a number from {lo:g} to {hi:g}")
    return float(x)


def _int(where: str, x, lo: int, hi: int) -> int:
    if isinstance(x, bool) or not isinstance(x, int) or not lo <= x <= hi:
        raise ParamError(PRIM, where, x, f"an integer from {lo} to {hi}")
    return x


def _table(sec, where: str, keys: set[str]) -> dict:
    if not isinstance(sec, dict):
        raise ParamError(PRIM, f"[{where}]", sec, "a table of the design file")
    unknown = sorted(set(sec) - keys)
    if unknown:
        raise ParamError(PRIM, f"{where}.{unknown[0]}", sec[unknown[0]], f"no such key; [{where}] holds {', '.join(sorted(keys))}")
    missing = sorted(keys - set(sec))
    if missing:
        raise ParamError(PRIM, f"{where}.{missing[0]}", None, "a required key")
    return sec


def _mos(sec, where: str, device: str) -> Mos:
    t = _table(sec, where, {"w_um", "l_um", "ng"})
    lim = mc.kit_limits(device)
    return Mos(_num(f"{where}.w_um", t["w_um"], *lim["w"]), _num(f"{where}.l_um", t["l_um"], *lim["l"]),
               _int(f"{where}.ng", t["ng"], *lim["ng"]))


def _mirror(w: dict, key: str) -> mc.MirrorParams:
    p = mc.params_from_dict(w.get(key), f"mirror_cc_{key}", f"wilson.{key}")
    if p.device != MIRRORS[key]:
        raise ParamError(PRIM, f"wilson.{key}.device", p.device, MIRRORS[key])
    gate, bulk, groups = MIRROR_NETS[key]
    got = {g.name: (g.d, g.s) for g in p.groups}
    if p.gate != gate or p.bulk != bulk or got != groups:
        raise ParamError(PRIM, f"wilson.{key} nets", (p.gate, p.bulk, got),
                         f"gate {gate}, bulk {bulk}, groups {groups}: the bias core's circuit")
    return p


def from_design(design: dict, name: str = "wilson_bias") -> WilsonParams:
    """The bias core as design/pa_output.toml [wilson] sizes it; raise ParamError naming the first illegal key."""
    w = _table(design.get("wilson"), "wilson", TOP_KEYS)
    k = _int("wilson.i_ref_over_iref", w["i_ref_over_iref"], K_MIN, 41)
    if k % 2 != 1:
        raise ParamError(PRIM, "wilson.i_ref_over_iref", k, "an odd integer: R_s is (k + 1) / 2 units of R_r in parallel")
    n_s = _int("wilson.sense_units", w["sense_units"], 1, 21)
    if n_s != (k + 1) // 2:
        raise ParamError(PRIM, "wilson.sense_units", n_s, f"(i_ref_over_iref + 1) / 2 = {(k + 1) // 2}")
    drop = _num("wilson.sense_drop_v", w["sense_drop_v"], *DROP_RANGE_V)
    n_pu = _int("wilson.pullup_units", w["pullup_units"], 1, 8)
    ru = _table(w["runit"], "wilson.runit", {"w_um", "l_um"})
    ru_w = _num("wilson.runit.w_um", ru["w_um"], *RPPD_W_RANGE_UM)
    ru_l = _num("wilson.runit.l_um", ru["l_um"], *RPPD_L_RANGE_UM)
    cmp_p, cmp_n, cmp_c = (_mirror(w, key) for key in MIRRORS)
    n_a = mc.unit_count(cmp_p, "A")
    for letter in "BCD":
        if mc.unit_count(cmp_p, letter) != n_a:
            raise ParamError(PRIM, "wilson.cmp_p.pattern", cmp_p.pattern,
                             "as many units of B, C and D as of A: M2, M_e and M_pu carry IREF at M1's density")
    for key, p in (("cmp_n", cmp_n), ("cmp_c", cmp_c)):
        if mc.unit_count(p, "A") != mc.unit_count(p, "B"):
            raise ParamError(PRIM, f"wilson.{key}.pattern", p.pattern, "as many units of B as of A: a 1 : 1 mirror")
    if n_pu != 2:
        raise ParamError(PRIM, "wilson.pullup_units", n_pu, "2: R_pu carries IREF, half the unit's current, at the unit's drop")
    c = _table(w["comp"], "wilson.comp", {"rd_w_um", "rd_l_um", "cd_w_um", "cd_ng", "cd_l_um", "cd_units"})
    cd = _mos({"w_um": c["cd_w_um"], "l_um": c["cd_l_um"], "ng": c["cd_ng"]}, "wilson.comp.cd", "nmos")
    return WilsonParams(
        name=name, k=k, drop_v=drop, sense_units=n_s, pullup_units=n_pu, runit_w_um=ru_w, runit_l_um=ru_l,
        cmp_p=cmp_p, cmp_n=cmp_n, cmp_c=cmp_c,
        casc_p=_mos(w["casc_p"], "wilson.casc_p", "pmos"), sink=_mos(w["sink"], "wilson.sink", "nmos"),
        rd_w_um=_num("wilson.comp.rd_w_um", c["rd_w_um"], *RPPD_W_RANGE_UM),
        rd_l_um=_num("wilson.comp.rd_l_um", c["rd_l_um"], *RPPD_L_RANGE_UM),
        cd=cd, cd_units=_int("wilson.comp.cd_units", c["cd_units"], 1, 400))


def cb_from_design(design: dict) -> CbParams:
    """pa_output's C_b network, design/pa_output.toml [cb]; its damping resistor [cb.damp] is
    sg13pa.prims.rppd's (not yet drawn in t_wilson_bias)."""
    sec = design.get("cb")
    t = _table({k: v for k, v in sec.items() if k != "damp"} if isinstance(sec, dict) else sec, "cb", CB_KEYS)
    return CbParams(_num("cb.w_um", t["w_um"], *CMIM_SIDE_RANGE_UM), _num("cb.l_um", t["l_um"], *CMIM_SIDE_RANGE_UM),
                    _int("cb.units", t["units"], 1, 64))


def iref_ma(p: WilsonParams, i_ref_ma: float) -> float:
    """The IREF the tile sinks for a reference current i_ref_ma."""
    return i_ref_ma / p.k


def runit_ma(p: WilsonParams, i_ref_ma: float) -> float:
    """Current of every rppd unit of R_s and R_r in balance: 2 IREF (R_pu's units carry IREF)."""
    return 2 * iref_ma(p, i_ref_ma)


def check_em(p: WilsonParams, i_ref_ma: float) -> None:
    """Refuse an rppd unit narrower than its current needs (rppd 1.2 mA/um)."""
    need = runit_ma(p, i_ref_ma) / RPPD_MA_PER_UM
    if p.runit_w_um + 1e-9 < need:
        raise ParamError(PRIM, "wilson.runit.w_um", p.runit_w_um,
                         f">= {need:.3f} um: {runit_ma(p, i_ref_ma):.3f} mA at {RPPD_MA_PER_UM} mA/um")


def lv_devices(p: WilsonParams) -> list[tuple[str, str, str, str, str]]:
    """Every sg13_lv device of the core as (what, d, g, s, b) on the core's nets, one row per
    distinct terminal set (dummies, all on their bulk, carry no voltage and are left out)."""
    out: list[tuple[str, str, str, str, str]] = []
    for key in MIRRORS:
        m = getattr(p, key)
        for g in m.groups:
            out.append((f"{key}.{g.name}", g.d, m.gate, g.s, m.bulk))
    out += [("casc_p", "Y", "Z", "SEC", "SEC"), ("sink", "VB", "Y", "GND", "GND"), ("cd", "GND", "VD", "GND", "GND")]
    return out
