# -----------------------------------------------------------------------------
# npn_array.py  hand figures of the mirror array
# -----------------------------------------------------------------------------
"""npn_array hand analysis: the bench's ratio error, mismatch, strap drops and the reference budget.

Bench (benches/prims/npn_array.sp): I_ref into the diode-connected reference group (K_ref units),
the output (K_out units, groups out_a and out_b together) at the same VBE and VCE, M = emitters_out / emitters_ref. With
equal density every unit carries the same I_C and I_B = I_C / beta, and I_ref feeds all bases:
    I_ref = K_ref I_C + (K_ref + K_out) I_C / beta,   I_out = K_out I_C
    I_out / (M I_ref) - 1 = -(1 + M) / (beta + 1 + M)          (about -(1 + M) / beta)
Emitter strap drops V_E (unit tap above port E) shift each unit's VBE by -V_E; with the
reference group's sum of currents held by I_ref, to first order
    I_out / (M I_ref) - 1 ~ (mean V_E,ref - mean V_E,out) / (nf V_T)
positive when the reference emitters sit higher than the output emitters. Base strap drops
(base current I_C / beta through the B straps) enter the same way. Collector strap drops only
move VCE, through VEF = 189 V: left out.
Mismatch: each instance has an area factor of 10 % sigma (the kit's mismatch card), so
    sigma(I_out / (M I_ref)) = 10 % x sqrt(1/K_ref + 1/K_out).
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import sys
import tomllib

from .. import design as design_mod
from ..prims import npn_array as na
from ..tech import em as tech_em
from . import kit, straps, vbic

BLOCK = "pa_output"
CELL = "t_npn_array"
CELLS = {"t_npn_array": False, "t_npn_array_split": True}   # test cell -> split emitters
TEMPS_C = (-40.0, 27.0, 125.0)              # prims.toml npn_array_ratio_error `at`
TYP_TEMP_C = 27.0
RATIO_ERROR_LIMIT_PCT = 2.0                 # prims.toml npn_array_ratio_error, +-
SIGMA_LIMIT_PCT = 4.0                       # prims.toml npn_array_ratio_mismatch, max
SAMPLES = 30                                # prims.toml npn_array_ratio_mismatch samples
ITER = 20                                   # count bound of the I_C / beta fixed point
K_MAX = 1000                                # search bound for the smallest K_ref
EM_FULL = 1.0 + 1e-9                        # a strap sized exactly to the LEF density is within it

# Reference budget assumptions, each with its source. IQ is the design's [bias] iq_ma.
M_CHOICES = (1.5, 2.0, 3.0)
SUPPLY_RATIO_MIN = 3.0                      # architecture section 2: supply_current_ratio_p1db >= 3
I_P1DB_MA = (45.0, 50.0)                    # mean collector current at P1dB: architecture section 14 toy
                                            # probe (ideal VB, IQ 10 mA): ratio 4.9 at 30 ohm, about 49 mA
TURNAROUND_PER_IREF = 0.1                   # VCC current besides I_ref itself, per mA of I_ref: a sunk IREF
                                            # turned around by a 1:10 sg13_lv PMOS mirror costs IREF = I_ref/10
                                            # (assumption; the wilson_bias part sets the gain). DR-4's
                                            # 3 IREF was a 1:1 turnaround at IREF = I_ref, about 0.6 mA
TURNAROUND_1TO1 = 2.0                       # DR-4's 1:1 case, printed for contrast
BLEED_MA = 0.5                              # assumption: VB's standing bleed, well above the reversed base
                                            # current it must sink (DR-2 probe: -37 uA); not yet sized


@dataclasses.dataclass(frozen=True)
class Bench:
    i_ref_a: float
    m: float                    # emitters_out / emitters_ref
    k_ref: int
    k_out: int
    nx: int

    @property
    def a_per_emitter(self) -> float:
        return self.i_ref_a / (self.k_ref * self.nx)

    @property
    def iq_ma(self) -> float:
        """The output group's design current, M I_ref."""
        return self.m * self.i_ref_a * 1e3


def bench(design: dict) -> Bench:
    """The bench's I_ref and M from design/pa_output.toml, as build/bench/npn_array.inc has them;
    K_ref and K_out are counted in the pattern."""
    p = na.from_design(design)
    k_ref, k_out = na.unit_count(p, "ref"), na.unit_count(p, "out")
    m = na.mirror_ratio(p, design)
    return Bench(na.design_iq_ma(design) / m * 1e-3, m, k_ref, k_out, p.nx)


@dataclasses.dataclass(frozen=True)
class BaseError:
    pct: float                  # I_out / (M I_ref) - 1, in %
    beta: float
    ic_unit_a: float
    tj_c: float
    vbe_v: float                # internal VBE of a unit


def base_current_error(b: Bench, temp_c: float = TYP_TEMP_C, corner: str = "hbt_typ",
                       card: vbic.Card | None = None) -> BaseError:
    """Ratio error of the bench from base currents alone: -(1 + M) / (beta + 1 + M)."""
    card = card or vbic.read_card(b.nx, corner)
    ic = b.i_ref_a / b.k_ref
    for _ in range(ITER):
        pt = vbic.at_collector_current(card, ic, temp_c)
        ic_new = b.i_ref_a / (b.k_ref + (b.k_ref + b.k_out) / pt.beta)
        if abs(ic_new - ic) < 1e-12 * ic:
            break
        ic = ic_new
    else:
        raise RuntimeError(f"I_C / beta did not settle in {ITER} steps")
    err = -(1 + b.m) / (pt.beta + 1 + b.m)
    return BaseError(100 * err, pt.beta, ic, pt.tj_c, pt.vbei_v)


def mismatch_sigma_pct(k_ref: int, k_out: int, area_sigma: float | None = None) -> float:
    """sigma of I_out / (M I_ref) in %, for K_ref and K_out unit instances."""
    for name, k in (("k_ref", k_ref), ("k_out", k_out)):
        if isinstance(k, bool) or not isinstance(k, int) or k < 1:
            raise ValueError(f"{name} = {k!r}: must be an integer >= 1")
    s = vbic.area_sigma() if area_sigma is None else area_sigma
    return 100.0 * s * math.sqrt(1.0 / k_ref + 1.0 / k_out)


def sample_margin(samples: int = SAMPLES) -> float:
    """One standard error of a sigma estimated from `samples` runs, relative: 1 / sqrt(2 (n - 1))."""
    return 1.0 / math.sqrt(2.0 * (samples - 1))


def smallest_k_ref(m: float, sigma_max_pct: float = SIGMA_LIMIT_PCT, margin: float = 0.0,
                   area_sigma: float | None = None) -> int:
    """Smallest K_ref with K_out = M K_ref a whole number and sigma x (1 + margin) <= sigma_max_pct."""
    s = vbic.area_sigma() if area_sigma is None else area_sigma
    for k in range(1, K_MAX + 1):
        k_out = m * k
        if abs(k_out - round(k_out)) < 1e-9 and round(k_out) >= 1:
            if mismatch_sigma_pct(k, round(k_out), s) * (1 + margin) <= sigma_max_pct:
                return k
    raise ValueError(f"no K_ref up to {K_MAX} meets {sigma_max_pct} % at M = {m}")


def supply_ratio(i_ref_ma: float, i_p1db_ma: float, iq_ma: float,
                 turnaround: float = TURNAROUND_PER_IREF, bleed_ma: float = BLEED_MA) -> float:
    """(I_P1dB + I_bias) / (IQ + I_bias), I_bias = I_ref (1 + turnaround) + bleed."""
    i_bias = i_ref_ma * (1 + turnaround) + bleed_ma
    return (i_p1db_ma + i_bias) / (iq_ma + i_bias)


def budget(iq_ma: float, ms=M_CHOICES) -> list[dict]:
    """Rows of the reference budget: I_ref, smallest K_ref (plain and with the 30-sample margin),
    density per emitter (Nx = 1) and the supply-current ratio at each assumed I_P1dB."""
    s = vbic.area_sigma()
    rows = []
    for m in ms:
        k = smallest_k_ref(m, area_sigma=s)
        k30 = smallest_k_ref(m, margin=sample_margin(), area_sigma=s)
        i_ref = iq_ma / m
        rows.append(dict(m=m, i_ref_ma=i_ref, k_ref=k, k_out=round(m * k),
                         sigma_pct=mismatch_sigma_pct(k, round(m * k), s), k_ref_30=k30,
                         ma_per_emitter=i_ref / k, ma_per_emitter_30=i_ref / k30,
                         i_bias_ma=i_ref * (1 + TURNAROUND_PER_IREF) + BLEED_MA,
                         ratio={p: supply_ratio(i_ref, p, iq_ma) for p in I_P1DB_MA}))
    return rows


def max_bias_ma(i_p1db_ma: float, iq_ma: float, ratio: float = SUPPLY_RATIO_MIN) -> float:
    """The largest I_bias that leaves (I_P1dB + I_bias) / (IQ + I_bias) >= ratio."""
    return (i_p1db_ma - ratio * iq_ma) / (ratio - 1)


@dataclasses.dataclass(frozen=True)
class StrapFigures:
    r_eff_ohm: dict[str, dict[str, float]]      # net -> unit -> V_tap / I_unit
    spread_ohm: dict[str, dict[str, float]]     # net -> group -> max - min
    unit_spread_pct: dict[str, float]           # E and B nets: the largest spread as unit current, %
    emitter_error_pct: float                    # from the E nets
    base_error_pct: float                       # from the B nets at I_C / beta
    em_worst: dict[str, tuple[str, float]]      # net -> (element, I / I_max) at the strap currents

    @property
    def em_ok(self) -> bool:
        """Every C and E strap element within the LEF's DC current density."""
        return all(use <= EM_FULL for _, use in self.em_worst.values())


def strap_figures(p: na.ArrayParams, b: Bench, source, temp_c: float = TYP_TEMP_C) -> StrapFigures:
    """Per-unit strap resistance with every unit of a net carrying the bench's I_C (density x Nx),
    the spread within each group, the ratio error from the emitter and base drops, and the worst
    EM use with each unit at its group's strap_ma_per_emitter x Nx (C and E nets; B carries 1/beta
    of that). source: a straps.json path or parsed nets. Every group's C, B and E net must be in it,
    and groups ref and out (or out_a, out_b, counted as out) must both be there: a missing one is
    an error, never a dropped term. Spreads and drops are taken per counted name (ref, out)."""
    nets = source if isinstance(source, dict) else straps.load(source)
    names = {na.role(g.name) for g in p.groups}
    if not {"ref", "out"} <= names:
        raise straps.StrapError(f"groups {sorted(g.name for g in p.groups)}: the ratio needs groups ref and out")
    for g in p.groups:
        for kind in "CBE":
            name = getattr(g, kind.lower())
            if name not in nets:
                raise straps.StrapError(f"no {kind} net {name} (group {g.name}) in the strap network")
            if nets[name].kind != kind:
                raise straps.StrapError(f"net {name} is of kind {nets[name].kind}, group {g.name} has it as {kind}")
    em = tech_em.read_lef_current_density()
    active = [u for u in na.units(p) if not u.dummy]
    i_unit = b.a_per_emitter * b.nx
    card = vbic.read_card(b.nx)
    base = base_current_error(b, temp_c, card=card)
    nvt = card.p["nf"] * vbic.K_OVER_Q * (vbic.T0_K + base.tj_c)
    scale = {"E": 1.0, "B": 1.0 / base.beta}          # the B straps carry I_C / beta: the network is linear
    r_eff, spread, unit_spread, em_worst = {}, {}, {}, {}
    drops = {"E": {"ref": [], "out": []}, "B": {"ref": [], "out": []}}   # V_tap per unit, by group
    for name, net in nets.items():
        members = [u for u in active if getattr(u.group, net.kind.lower()) == name]
        if not members:
            raise straps.StrapError(f"net {name}: no unit of the array has its {net.kind} on it")
        extra = set(net.taps) - {u.name for u in members}
        if extra:
            raise straps.StrapError(f"net {name}: taps for units not on this net: {', '.join(sorted(extra))}")
        v = straps.solve(net, {u.name: i_unit for u in members})
        r_eff[name] = {u.name: v[net.taps[u.name]] / i_unit for u in members}
        spread[name] = {}
        for g in dict.fromkeys(na.role(g.name) for g in p.groups):
            rs = [r_eff[name][u.name] for u in members if na.role(u.group.name) == g]
            if rs:
                spread[name][g] = max(rs) - min(rs)
        if net.kind in drops:
            # split emitters (E_REF, E_OUT) count alike: their ports sit at the same 0 V
            for u in members:
                drops[net.kind].setdefault(na.role(u.group.name), []).append(v[net.taps[u.name]])
            unit_spread[name] = 100.0 * max(spread[name].values()) * i_unit * scale[net.kind] / nvt
        if net.kind in ("C", "E"):
            vs = straps.solve(net, {u.name: u.group.strap_ma_per_emitter * 1e-3 * p.nx for u in members})
            worst = ("", 0.0)
            for e, cur in straps.element_currents(net, vs):
                j = tech_em.current_density(e.layer, em)
                use = cur / (j.value * 1e-3 * (e.width_um if j.per == "um" else e.count))
                if use > worst[1]:
                    worst = (f"{e.layer} {e.a}-{e.b}", use)
            em_worst[name] = worst
    err = {}
    for kind, by_group in drops.items():
        mean = {g: sum(by_group[g]) / len(by_group[g]) for g in ("ref", "out")}
        err[kind] = 100.0 * scale[kind] * (mean["ref"] - mean["out"]) / nvt
    return StrapFigures(r_eff, spread, unit_spread, err["E"], err["B"], em_worst)


def hbt_sections(limits: pathlib.Path | None = None) -> dict[str, str]:
    """Corner name -> cornerHBT.lib section, from the locked limits file's [[corner]] hbt keys."""
    limits = limits or design_mod.ROOT / "signoff" / "prims.limits.toml"
    with open(limits, "rb") as f:
        corners = tomllib.load(f)["corner"]
    return {c["name"]: f"hbt_{c.get('hbt', 'typ')}" for c in corners}


def signed_pct(x: float) -> str:
    """+0.1234 %; a rounded -0 prints as +0."""
    return f"{x + 0.0:+.4f} %".replace("-0.0000", "+0.0000")


def _strap_lines(cell: str, p: na.ArrayParams, b: Bench, straps_path: pathlib.Path,
                 errors: list[str]) -> list[str]:
    """Printable strap figures of one test cell, from the strap network its layout recorded; a
    ratio over its limit or a strap element over the LEF density is appended to errors."""
    nets = straps.load(straps_path)
    f = strap_figures(p, b, nets)
    lines = [f"  {cell}:"]
    for net, r in f.r_eff_ohm.items():
        sp = ", ".join(f"{g} {v:.3g}" for g, v in f.spread_ohm[net].items())
        line = (f"    straps {net}: R_eff {min(r.values()):.3g} to {max(r.values()):.3g} ohm per unit"
                f" (all units at the bench current); spread within group (ohm): {sp}")
        if net in f.unit_spread_pct:
            line += f"; unit current spread up to {f.unit_spread_pct[net]:.2g} %"
        lines.append(line)
    typ = base_current_error(b).pct
    total = typ + f.emitter_error_pct + f.base_error_pct
    lines.append(f"    ratio error from strap drops, (mean V_ref - mean V_out) / (nf V_T): emitter "
                 f"{signed_pct(f.emitter_error_pct)}, base {signed_pct(f.base_error_pct)}; with base currents at typ 27 degC:"
                 f" {total:+.3f} % (limit +-{RATIO_ERROR_LIMIT_PCT:g} %)" + ("" if abs(total) <= RATIO_ERROR_LIMIT_PCT else "  OVER"))
    if abs(total) > RATIO_ERROR_LIMIT_PCT:
        errors.append(f"{cell}: ratio error with strap drops {total:+.3f} % is over +-{RATIO_ERROR_LIMIT_PCT:g} %")
    for net, (el, use) in f.em_worst.items():
        over = use > EM_FULL
        lines.append(f"    EM {net} at the strap currents: worst {el} at {100 * use:.0f} % of the LEF density"
                     + ("  OVER" if over else ""))
        if over:
            errors.append(f"{cell}: EM {net}: {el} at {100 * use:.1f} % of the LEF density")
    return lines


def summary(design: dict | None = None, layout_dir: pathlib.Path | None = None) -> tuple[list[str], list[str]]:
    """Printable lines of the hand figures of npn_array at the bench's point, and the errors: a
    figure past its limit. A missing or garbled input raises (StrapError, ParamError, KitError)."""
    design = design or design_mod.load(BLOCK)
    layout_dir = layout_dir or design_mod.BUILD_DIR / "layout"
    b = bench(design)
    errors: list[str] = []
    lines = [f"npn_array hand analysis ({CELL}, design/{BLOCK}.toml, kit read from $PDK_ROOT)",
             f"  bench: IQ {b.iq_ma:g} mA, I_ref {b.i_ref_a * 1e3:g} mA into K_ref {b.k_ref} units, K_out {b.k_out},"
             f" Nx {b.nx}, M {b.m:g}, {b.a_per_emitter * 1e3:.3f} mA per emitter, VCE = VBE",
             "  ratio error from base currents, -(1+M)/(beta+1+M), % (beta at the unit's I_C, VCB 0, self-heated):"]
    cards = {}
    for corner, section in hbt_sections().items():
        cards.setdefault(section, vbic.read_card(b.nx, section))
        cells = []
        for t in TEMPS_C:
            e = base_current_error(b, t, card=cards[section])
            cells.append(f"{t:+.0f} degC {e.pct:+.3f} (beta {e.beta:.0f})")
            if abs(e.pct) > RATIO_ERROR_LIMIT_PCT:
                errors.append(f"ratio error {e.pct:+.3f} % at {corner} {t:+.0f} degC is over +-{RATIO_ERROR_LIMIT_PCT:g} %")
        lines.append(f"    {corner:<20} {section:<8} " + ", ".join(cells))
    s = mismatch_sigma_pct(b.k_ref, b.k_out)
    lines.append(f"  mismatch: sigma = {100 * vbic.area_sigma():g} % x sqrt(1/{b.k_ref} + 1/{b.k_out})"
                 f" = {s:.2f} % (limit {SIGMA_LIMIT_PCT:g} %; one standard error of a {SAMPLES}-sample"
                 f" sigma is {100 * sample_margin():.1f} %)")
    if s > SIGMA_LIMIT_PCT:
        errors.append(f"mismatch sigma {s:.2f} % is over {SIGMA_LIMIT_PCT:g} %")
    for cell, split in CELLS.items():
        lines += _strap_lines(cell, na.from_design(design, split_emitters=split), b,
                              layout_dir / f"{cell}.straps.json", errors)
    iq = b.iq_ma
    lines.append(f"  reference budget, IQ {iq:g} mA, sigma <= {SIGMA_LIMIT_PCT:g} %, I_bias = (1 + {TURNAROUND_PER_IREF:g}) I_ref"
                 f" + {BLEED_MA:g} mA bleed:")
    lines.append("    M    I_ref  K_ref/K_out  sigma  mA/emitter  K_ref, mA/emitter with   I_bias  "
                 + "  ".join("ratio at I_P1dB" for _ in I_P1DB_MA))
    lines.append("         mA                   %                  30-sample margin        mA      "
                 + "  ".join(f"{p:>6g} mA{'':<7}" for p in I_P1DB_MA))
    for r in budget(iq):
        lines.append(f"    {r['m']:<4g} {r['i_ref_ma']:<6.2f} {r['k_ref']:>4}/{r['k_out']:<7} {r['sigma_pct']:<6.2f}"
                     f" {r['ma_per_emitter']:<11.3f} {r['k_ref_30']:>4}, {r['ma_per_emitter_30']:<18.3f}"
                     f" {r['i_bias_ma']:<7.2f} " + "  ".join(f"{r['ratio'][p]:>6.2f}{'':<9}" for p in I_P1DB_MA))
    lines.append(f"    design/{BLOCK}.toml: M {b.m:g}, K_ref {b.k_ref}, K_out {b.k_out},"
                 f" {b.a_per_emitter * 1e3:.3f} mA per emitter: sigma {s:.2f} %, ratio "
                 + " / ".join(f"{supply_ratio(b.i_ref_a * 1e3, p, iq):.2f}" for p in I_P1DB_MA)
                 + f" at I_P1dB {' / '.join(f'{p:g}' for p in I_P1DB_MA)} mA")
    lines.append(f"    with DR-4's 1:1 turnaround (I_bias = {1 + TURNAROUND_1TO1:g} I_ref + bleed) the design's ratio would be "
                 + " / ".join(f"{supply_ratio(b.i_ref_a * 1e3, p, iq, turnaround=TURNAROUND_1TO1):.2f}" for p in I_P1DB_MA)
                 + ": the bias core must turn IREF around with gain")
    lines.append(f"    ratio >= {SUPPLY_RATIO_MIN:g} needs " + "; ".join(
        f"I_bias <= {max_bias_ma(p, iq):.1f} mA, M >= {iq * (1 + TURNAROUND_PER_IREF) / (max_bias_ma(p, iq) - BLEED_MA):.2f}"
        f" at I_P1dB {p:g} mA" for p in I_P1DB_MA))
    return lines, errors


def main(argv: list[str] | None = None) -> int:
    """Print the summary; exit 1 on a figure past its limit or an input that cannot be read."""
    from ..prims.params import ParamError
    from ..tech.kit import KitError
    try:
        lines, errors = summary()
    except (straps.StrapError, ParamError, KitError, OSError) as err:
        print(f"error: npn_array hand analysis: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for e in errors:
        print(f"error: npn_array hand analysis: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    raise SystemExit(main())
