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
