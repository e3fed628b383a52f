"""Bench parameter includes: the sizes a bench reads from design/<block>.toml, written into build/bench/."""
from __future__ import annotations

import pathlib

import jinja2

from .. import design
from ..prims import npn_array as na

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.netlist", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def npn_array_bench(design: dict, p: na.ArrayParams, block: str = "pa_output") -> str:
    """build/bench/npn_array.inc: i_ref (A) and m_ratio for benches/prims/npn_array.sp.

    I_ref = iq_ma / ratio_m sets the reference group at the output stage's emitter density;
    m_ratio is the drawn emitters_out / emitters_ref, which must equal [bias] ratio_m.
    """
    iq_ma = na.design_iq_ma(design)
    m_ratio = na.mirror_ratio(p, design)
    ratio_m = float(design["bias"]["ratio_m"])
    e_ref, e_out = na.emitters(p, "ref"), na.emitters(p, "out")
    i_ref_ma = iq_ma / ratio_m
    return _ENV.get_template("bench_npn_array.inc.j2").render(
        cell="t_npn_array", block=block, iq_ma=iq_ma, ratio_m=ratio_m, i_ref_ma=i_ref_ma,
        i_ref_a=i_ref_ma * 1e-3, m_ratio=m_ratio, emitters_ref=e_ref, emitters_out=e_out,
        ma_per_emitter=i_ref_ma / e_ref)


def write_npn_array_bench(p: na.ArrayParams, block: str = "pa_output") -> pathlib.Path:
    """Write build/bench/npn_array.inc from design/<block>.toml; return its path."""
    out = design.BUILD_DIR / "bench" / "npn_array.inc"
    text = npn_array_bench(design.load(block), p, block)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# Bench node of each net of the bias core inside t_wilson_bias instantiated as X1 (ports by name).
WILSON_PORT_NODES = {"VCC": "vcc", "G": "iref", "VB": "vb", "GND": "0", "C_REF": "cs"}


def wilson_node(net: str) -> str:
    return WILSON_PORT_NODES.get(net, f"x1.xbias.{net.lower()}")


def wilson_bench(dsn: dict, i_rev_ma: float, block: str = "pa_output") -> tuple[str, str]:
    """build/bench/wilson_bias.inc (IREF, the forced reversed base current) and wilson_lv.inc
    (lv_pair_max_v after the op) for benches/prims/wilson_*.sp."""
    from ..prims import wilson_bias as wb
    p = wb.from_design(dsn)
    i_ref_ma = na.design_i_ref_ma(dsn)
    devices = []
    for what, d, g, s, b in wb.lv_devices(p):
        nodes = [wilson_node(n) for n in (d, g, s, b)]
        nodes = ["0" if x == "0" else f"v({x})" for x in nodes]
        pairs = sorted({tuple(sorted((x, y))) for i, x in enumerate(nodes) for y in nodes[i + 1:] if x != y})
        devices.append((what, pairs))
    common = dict(cell="t_wilson_bias", block=block, k=p.k, i_ref_ma=i_ref_ma, drop=p.drop_v)
    params = _ENV.get_template("bench_wilson_bias.inc.j2").render(
        **common, iref_a=wb.iref_ma(p, i_ref_ma) * 1e-3, i_rev_ma=i_rev_ma, i_rev_a=i_rev_ma * 1e-3)
    lv = _ENV.get_template("bench_wilson_lv.inc.j2").render(**common, devices=devices)
    return params, lv


def write_wilson_bench(dsn: dict, i_rev_ma: float, block: str = "pa_output") -> list[pathlib.Path]:
    """Write build/bench/wilson_bias.inc and wilson_lv.inc; return their paths."""
    params, lv = wilson_bench(dsn, i_rev_ma, block)
    out = design.BUILD_DIR / "bench"
    out.mkdir(parents=True, exist_ok=True)
    paths = [out / "wilson_bias.inc", out / "wilson_lv.inc"]
    paths[0].write_text(params)
    paths[1].write_text(lv)
    return paths


def rppd_bench(dsn: dict, block: str = "pa_output") -> str:
    """build/bench/rppd.inc: t_rppd's test current and t_rppd_ratio's unit current and unit count."""
    from ..prims import rppd as rp
    damp = rp.from_design(dsn)
    r_s, r_r = rp.ratio_from_design(dsn)
    return _ENV.get_template("bench_rppd.inc.j2").render(
        cell="t_rppd", ratio_cell="t_rppd_ratio", block=block, i_damp_ma=damp.i_ma, i_unit_ma=r_r.unit_ma,
        sense_units=r_s.units)


def write_rppd_bench(dsn: dict, block: str = "pa_output") -> pathlib.Path:
    """Write build/bench/rppd.inc; return its path."""
    out = design.BUILD_DIR / "bench" / "rppd.inc"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(rppd_bench(dsn, block))
    return out
