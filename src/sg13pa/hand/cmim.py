"""Hand figures of a cap_cmim array: C, series R and Q from the kit's model, read at run time.

The kit's cap_cmim subcircuit is R1 (PLUS to an inner node) in series with cmim_core, an ngspice
semiconductor capacitor with CJ = cap_carea (F/um2, set per corner by the kit's capacitor corner
library) and CJSW (F/um of perimeter), w and l in um:
    C_unit = CJ w l + 2 CJSW (w + l),   times (1 + TC1 dT + TC2 dT^2) off TNOM.
The PCell technology file gives the same coefficients as cmim_caspec (F/m2) and cmim_cpspec (F/m);
its own C label also adds cmim_lwd to w and l, which the model does not: the model is used here,
and pcell_agrees() holds the two coefficient sets to each other. Corners move only CJ
(cap_bcs 0.9x, cap_wcs 1.1x); CJSW and R1 stay. The model carries no inductance.

A missing file, entry or a value that does not parse raises KitError: no figure from a default.
"""
from __future__ import annotations

import dataclasses
import functools
import json
import math
import pathlib
import re

from ..tech.kit import MODELS, PCELL_TECH_JSON, KitError, kit_file

CAP_MOD = f"{MODELS}/capacitors_mod.lib"
CAP_CORNERS = f"{MODELS}/cornerCAP.lib"
CORNERS = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}    # cap corner -> the kit's .LIB section
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
AGREE_REL = 1e-6            # model card against the PCell technology file


def si_number(text: str, what: str, where) -> float:
    """'55m' -> 0.055, '1.5E-15' -> 1.5e-15, '0.9*1.5E-15' -> 1.35e-15 (a product of numbers only)."""
    value = 1.0
    for part in str(text).strip().split("*"):
        m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", part, re.I)
        if not m:
            raise KitError(f"{where}: {what} = {text!r} is not a number this code reads")
        value *= float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)
    return value


@dataclasses.dataclass(frozen=True)
class CmimCard:
    cj_f_per_um2: dict          # cap corner (typ, bcs, wcs) -> CJ
    cjsw_f_per_um: float
    r1_ohm: float               # series R of one unit
    tc1: float
    tc2: float
    tnom_c: float
    source: str

    def cj(self, corner: str) -> float:
        if corner not in self.cj_f_per_um2:
            raise KitError(f"no cap corner {corner!r}; the kit's are {sorted(self.cj_f_per_um2)}")
        return self.cj_f_per_um2[corner]


def _model_params(text: str, path) -> dict[str, str]:
    m = re.search(r"^\s*\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.M | re.I)
    if not m:
        raise KitError(f"{path}: no '.model cmim_core C (...)' card")
    return {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1))}


def _r1(text: str, path) -> float:
    m = re.search(r"^\s*\.subckt\s+cap_cmim\b(.*?)^\s*\.ends\s+cap_cmim\b", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{path}: no '.subckt cap_cmim' ... '.ends cap_cmim'")
    r = re.search(r"^\s*R1\s+\S+\s+\S+\s+r\s*=\s*(\S+)", m.group(1), re.M | re.I)
    if not r:
        raise KitError(f"{path}: cap_cmim has no series resistor 'R1 PLUS 1 r=...'")
    return si_number(r.group(1), "cap_cmim R1", path)


def _corner_cj(text: str, path) -> dict[str, float]:
    out = {}
    for corner, lib in CORNERS.items():
        m = re.search(rf"^\s*\.LIB\s+{lib}\s*$(.*?)^\s*\.ENDL\s+{lib}\s*$", text, re.M | re.S | re.I)
        if not m:
            raise KitError(f"{path}: no section .LIB {lib}")
        p = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)", m.group(1), re.M | re.I)
        if not p:
            raise KitError(f"{path}: section {lib} sets no cap_carea")
        out[corner] = si_number(p.group(1), f"{lib} cap_carea", path)
    return out


def read_card(mod_path: pathlib.Path | None = None, corner_path: pathlib.Path | None = None) -> CmimCard:
    """cmim_core and cap_cmim from the kit's capacitor model file, CJ per corner from its corner file."""
    mod_path = pathlib.Path(mod_path) if mod_path else kit_file(CAP_MOD)
    corner_path = pathlib.Path(corner_path) if corner_path else kit_file(CAP_CORNERS)
    for p in (mod_path, corner_path):
        if not p.is_file():
            raise KitError(f"kit file missing: {p}")
    text = mod_path.read_text()
    par = _model_params(text, mod_path)
    if par.get("CJ", "").lower() != "cap_carea":
        raise KitError(f"{mod_path}: cmim_core CJ = {par.get('CJ')!r}, expected the corner parameter cap_carea")
    for key in ("CJSW", "TC1", "TC2", "TNOM"):
        if key not in par:
            raise KitError(f"{mod_path}: cmim_core has no {key}")
    return CmimCard(cj_f_per_um2=_corner_cj(corner_path.read_text(), corner_path),
                    cjsw_f_per_um=si_number(par["CJSW"], "cmim_core CJSW", mod_path),
                    r1_ohm=_r1(text, mod_path), tc1=si_number(par["TC1"], "TC1", mod_path),
                    tc2=si_number(par["TC2"], "TC2", mod_path), tnom_c=si_number(par["TNOM"], "TNOM", mod_path),
                    source=str(mod_path))


@functools.lru_cache(maxsize=1)
def card() -> CmimCard:
    return read_card()


def pcell_coefficients(path: pathlib.Path | None = None) -> tuple[float, float]:
    """(cmim_caspec in F/um2, cmim_cpspec in F/um) of the PCell technology file."""
    path = pathlib.Path(path) if path else kit_file(PCELL_TECH_JSON)
    try:
        tp = json.loads(path.read_text())["techParams"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise KitError(f"{path}: no techParams ({err})") from None
    for key in ("cmim_caspec", "cmim_cpspec"):
        if key not in tp:
            raise KitError(f"{path}: no {key}")
    return (si_number(tp["cmim_caspec"], "cmim_caspec", path) * 1e-12,
            si_number(tp["cmim_cpspec"], "cmim_cpspec", path) * 1e-6)


def pcell_agrees(c: CmimCard | None = None, pcell: tuple[float, float] | None = None) -> tuple[bool, str]:
    """Whether the PCell technology file's coefficients equal the model's at typ."""
    c = c or card()
    ca, cp = pcell or pcell_coefficients()
    ok = abs(ca / c.cj("typ") - 1) <= AGREE_REL and abs(cp / c.cjsw_f_per_um - 1) <= AGREE_REL
    return ok, (f"PCell caspec {ca * 1e15:g} fF/um2, cpspec {cp * 1e18:g} aF/um; model CJ (typ) "
                f"{c.cj('typ') * 1e15:g} fF/um2, CJSW {c.cjsw_f_per_um * 1e18:g} aF/um: {'agree' if ok else 'DIFFER'}")


def unit_c_f(w_um: float, l_um: float, corner: str = "typ", temp_c: float | None = None,
             c: CmimCard | None = None) -> float:
    """C of one cap_cmim unit as the model computes it (F)."""
    c = c or card()
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"cap_cmim w = {w_um}, l = {l_um} um: both must be above 0")
    base = c.cj(corner) * w_um * l_um + 2 * c.cjsw_f_per_um * (w_um + l_um)
    if temp_c is None:
        return base
    dt = temp_c - c.tnom_c
    return base * (1 + c.tc1 * dt + c.tc2 * dt * dt)


@dataclasses.dataclass(frozen=True)
class ArrayFigures:
    c_pf: float
    esr_ohm: float
    q: float                    # 1 / (w C R) at f_q_ghz
    f_q_ghz: float
    x_ohm: float                # 1 / (w C) at f_q_ghz


def array(w_um: float, l_um: float, units: int, corner: str = "typ", temp_c: float = 27.0,
          f_ghz: float = 60.0, c: CmimCard | None = None) -> ArrayFigures:
    """Units in parallel: C adds, the units' R1 divide. No plate or wiring R, no L (as the model)."""
    c = c or card()
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"units = {units!r}: a whole number of at least 1")
    cap = units * unit_c_f(w_um, l_um, corner, temp_c, c)
    r = c.r1_ohm / units
    x = 1 / (2 * math.pi * f_ghz * 1e9 * cap)
    return ArrayFigures(c_pf=cap * 1e12, esr_ohm=r, q=x / r, f_q_ghz=f_ghz, x_ohm=x)


def agrees(a: float, b: float, rel: float) -> bool:
    """|a / b - 1| <= rel, b not zero: the comparison of a hand figure with another."""
    if b == 0 or not (math.isfinite(a) and math.isfinite(b)):
        return False
    return abs(a / b - 1) <= rel


def main() -> int:
    """Hand figures of the design's cmim_array test cells (design/pa_output.toml [cb], [cin]), printed."""
    from .. import build, design
    dsn = design.load("pa_output")
    ok, line = pcell_agrees()
    print(f"cmim_array: {line}")
    for cell in build.CMIM_ARRAY_CELLS:
        p = build.cmim_array_params(dsn, cell)
        f = {k: array(p.w_um, p.l_um, p.units, k) for k in CORNERS}
        print(f"{cell}: {p.units} x {p.w_um:g} x {p.l_um:g} um, C {f['typ'].c_pf:.4f} pF at typ 27 degC"
              f" ({f['bcs'].c_pf:.4f} cap_bcs, {f['wcs'].c_pf:.4f} cap_wcs), ESR {1e3 * f['typ'].esr_ohm:.2f} mohm,"
              f" X {f['typ'].x_ohm:.3f} ohm and Q {f['typ'].q:.1f} at 60 GHz (no L in the model)")
        plates = design.BUILD_DIR / "layout" / f"{cell}.plates.json"
        if not plates.is_file():
            print(f"{cell}: error: {plates} missing: no ESL (run `make layout`)")
            ok = False
            continue
        from . import cmim_esl
        cmim_esl.main([str(plates)])
    return 0 if ok else 1
