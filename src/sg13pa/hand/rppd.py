"""Hand analysis of rppd resistors: DC resistance of series or parallel units, and the mismatch
sigma of a ratio of two of them, from the kit's ngspice model card read at run time.

The kit's rppd subcircuit (resistors_mod.lib) hands r3_cmc the width w + dw_sub (its weff) and
a head resistance rzspec / w per end (rc, one contact each end); r3_cmc adds its own width
offset xw. At low bias and without self-heating (sw_et = 0) one unit is

    R_unit = rsh l / (w + dw_sub + xw) * (1 + tc1 dT + tc2 dT^2)  +  2 rzspec / w * (1 + tc1rc dT + tc2rc dT^2)

with dT = T - tnom and rsh the corner's sheet resistance (cornerRES.lib). The PCell technology
file holds the same numbers as rppdG2_rspec (260 ohm/sq), rppd_rzspec (35e-6 ohm m) and
rppdG2_lwd (0.006 um, the subcircuit's dw_sub); tests hold the card to them. A missing file,
block or value raises KitError: a hand figure is never made from a default.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import re

from ..tech.kit import MODELS, KitError, kit_file

MODEL_FILE = f"{MODELS}/resistors_mod.lib"
CORNER_FILE = f"{MODELS}/cornerRES.lib"
CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
TNOM_DEFAULT_C = 27.0          # r3_cmc's tnom when the card sets none


@dataclasses.dataclass(frozen=True)
class RppdCard:
    rsh_ohm: float             # sheet resistance of the corner, ohm/sq
    dw_sub_um: float           # width the kit's subcircuit adds (its weff = w + dw_sub)
    xw_um: float               # r3_cmc's own width offset
    rz_ohm_um: float           # head resistance per end times the drawn width, ohm um
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float
    tnom_c: float
    smm_rsh_pct_um: float      # local variation of rsh, % um
    smm_w_um: float            # local variation of w, um um^0.5
    smm_l_um: float            # local variation of l, um um^0.5
    corner: str

    @property
    def dw_um(self) -> float:
        return self.dw_sub_um + self.xw_um


_NUM = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def _value(text: str, key: str, where: str, default: float | None = None) -> float:
    m = re.search(rf"(?<![\w.]){re.escape(key)}\s*=\s*{_NUM}(?![\w.])", text)
    if not m:
        if default is not None:
            return default
        raise KitError(f"{where}: no numeric {key} =")
    return float(m.group(1))


def _block(text: str, start: str, end: str, where: str) -> str:
    m = re.search(rf"^{start}\b(.*?)^{end}\b", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{where}: no block from '{start}' to '{end}'")
    return re.sub(r";[^\n]*", "", m.group(1))          # drop trailing comments


def read_card(corner: str = "typ", models: pathlib.Path | None = None) -> RppdCard:
    """The rppd model card of one resistor corner ('typ', 'bcs', 'wcs')."""
    if corner not in CORNERS:
        raise KitError(f"rppd corner {corner!r}: the kit's cornerRES.lib has {sorted(CORNERS)}")
    model_path = (models / "resistors_mod.lib") if models else kit_file(MODEL_FILE)
    corner_path = (models / "cornerRES.lib") if models else kit_file(CORNER_FILE)
    for p in (model_path, corner_path):
        if not p.is_file():
            raise KitError(f"kit file missing: {p}")
    lib = CORNERS[corner]
    csec = _block(corner_path.read_text(), rf"\.LIB\s+{lib}", rf"\.ENDL\s+{lib}", str(corner_path))
    rsh = _value(csec, "rsh_rppd", f"{corner_path} {lib}")
    text = model_path.read_text()
    sub = _block(text, r"\.subckt\s+rppd", r"\.ends\s+rppd", str(model_path))
    where = f"{model_path} rppd"
    m = re.search(rf"weff\s*=\s*w\s*\+\s*{_NUM}", sub)
    if not m:
        raise KitError(f"{where}: weff is not 'w + offset': not the card this code reads")
    for form in (r"rz\s*=\s*rzspec\s*/\s*w\b", r"\bW\s*=\s*weff\b", r"\brc\s*=\s*rz\b", r"\bL\s*=\s*leff\b"):
        if not re.search(form, sub, re.I if form.startswith(r"\b") else 0):
            raise KitError(f"{where}: no '{form}': not the card this code reads")
    return RppdCard(
        rsh_ohm=rsh, dw_sub_um=float(m.group(1)) * 1e6, xw_um=_value(sub, "xw", where),
        rz_ohm_um=_value(sub, "rzspec", where) * 1e6,
        tc1=_value(sub, "tc1", where), tc2=_value(sub, "tc2", where),
        tc1rc=_value(sub, "tc1rc", where, 0.0), tc2rc=_value(sub, "tc2rc", where, 0.0),
        tnom_c=_value(sub, "tnom", where, TNOM_DEFAULT_C),
        smm_rsh_pct_um=_value(sub, "smm_rsh", where), smm_w_um=_value(sub, "smm_w", where),
        smm_l_um=_value(sub, "smm_l", where), corner=corner)


def _check(w_um: float, l_um: float, units: int, connection: str) -> None:
    if not (w_um > 0 and l_um > 0) or not math.isfinite(w_um + l_um):
        raise ValueError(f"rppd hand: w = {w_um}, l = {l_um} um must be positive")
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"rppd hand: units = {units!r} must be a positive integer")
    if connection not in ("series", "parallel"):
        raise ValueError(f"rppd hand: connection {connection!r} is 'series' or 'parallel'")


def unit_parts_ohm(card: RppdCard, w_um: float, l_um: float, temp_c: float | None = None) -> tuple[float, float]:
    """(body, both heads) of one unit in ohm at temp_c (tnom if None)."""
    dt = 0.0 if temp_c is None else temp_c - card.tnom_c
    body = card.rsh_ohm * l_um / (w_um + card.dw_um) * (1 + dt * (card.tc1 + dt * card.tc2))
    heads = 2 * card.rz_ohm_um / w_um * max(0.01, 1 + dt * (card.tc1rc + dt * card.tc2rc))
    return body, heads


def resistance_ohm(w_um: float, l_um: float, units: int, connection: str, temp_c: float | None = None,
                   card: RppdCard | None = None) -> float:
    """DC resistance of `units` equal rppd units in series or in parallel."""
    _check(w_um, l_um, units, connection)
    card = card or read_card()
    body, heads = unit_parts_ohm(card, w_um, l_um, temp_c)
    unit = body + heads
    return unit * units if connection == "series" else unit / units


def unit_sigma_rel(w_um: float, l_um: float, card: RppdCard | None = None) -> float:
    """Relative local sigma of one unit: r3_cmc's smm_rsh / sqrt(l w), smm_w / sqrt(l) on the width
    and smm_l / sqrt(w) on the length act on the body; the heads carry no mismatch in the card."""
    _check(w_um, l_um, 1, "series")
    card = card or read_card()
    weff, leff = w_um + card.dw_um, l_um
    body_rel = math.sqrt((card.smm_rsh_pct_um / 100 / math.sqrt(leff * weff)) ** 2
                         + (card.smm_w_um / math.sqrt(leff) / weff) ** 2
                         + (card.smm_l_um / math.sqrt(weff) / leff) ** 2)
    body, heads = unit_parts_ohm(card, w_um, l_um)
    return body_rel * body / (body + heads)


def ratio_sigma_pct(w_um: float, l_um: float, n_parallel: int, card: RppdCard | None = None) -> float:
    """Sigma in % of R_one / (n R_par) for one unit against n equal units in parallel."""
    s = unit_sigma_rel(w_um, l_um, card)
    return 100 * s * math.sqrt(1 + 1 / n_parallel)


def summary(dsn: dict) -> list[str]:
    """The hand figures of t_rppd and t_rppd_ratio, per resistor corner and temperature."""
    from ..prims import rppd as rp
    p = rp.from_design(dsn)
    r_s, _ = rp.ratio_from_design(dsn)
    lines = [f"rppd: t_rppd, {p.units} x {p.w_um:g} x {p.l_um:g} um in {p.connection} (hand, wiring not included)"]
    for corner in ("bcs", "typ", "wcs"):
        card = read_card(corner)
        rs = [resistance_ohm(p.w_um, p.l_um, p.units, p.connection, t, card) for t in (-40.0, 27.0, 125.0)]
        lines.append(f"  R at {corner}: " + ", ".join(f"{r:.4f} ohm at {t:g} degC" for r, t in zip(rs, (-40, 27, 125))))
    lines.append(f"rppd: t_rppd_ratio, R_r / ({r_s.units} R_s) sigma {ratio_sigma_pct(r_s.w_um, r_s.l_um, r_s.units):.3f} % "
                 f"(kit mismatch card, hand)")
    return lines


def main() -> int:
    """Print the summary; exit 1 on a design or kit file that cannot be read."""
    import sys
    from .. import design
    from ..prims.params import ParamError
    try:
        lines = summary(design.load("pa_output"))
    except (ParamError, KitError, ValueError, OSError) as err:
        print(f"error: rppd hand analysis: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
