# -----------------------------------------------------------------------------
# build.py  layouts, netlists and bench includes of the design
# -----------------------------------------------------------------------------
"""`make`: every netlist and layout of the default design into build/, then the hand-analysis summary."""
from __future__ import annotations

import json
import pathlib
import sys

from . import design
from .netlist import benches, testcells
from .netlist import pa_output as pa_netlist
from .netlist import wilson_bias as wilson_netlist
from .prims import cmim_array as ca
from .prims import mirror_cc as mc
from .prims import npn_array as na
from .prims import rppd as rp
from .prims import wilson_bias as wb
from .prims.params import ParamError
from .tech import export
from .tech.kit import KitError

# test cell -> whether the reference and output emitters are split (pa_output's topology)
NPN_ARRAY_CELLS = {"t_npn_array": False, "t_npn_array_split": True}
NPN_ARRAY_VARIANTS = ["t_npn_array_nx3"]     # generator test cells with their own design/<cell>.toml
# mirror_cc test cell -> its table in design/pa_output.toml
MIRROR_CC_CELLS = {"t_mirror_cc": "wilson.cmp_p", "t_mirror_cc_n": "wilson.cmp_n"}
# cmim_array test cell -> (its table in design/pa_output.toml, top-plate net, bottom-plate net)
# [cdec] equals [cb] and shares t_cmim_array
CMIM_ARRAY_CELLS = {"t_cmim_array": ("cb", "VB", "GND"), "t_cmim_array_cin": ("cin", "RFIN", "E"),
                    "t_cmim_array_cout": ("cout", "RFOUT", "C"), "t_cmim_array_c2f": ("c2f", "T", "GND")}


def cmim_array_params(dsg: dict, cell: str) -> ca.CmimArrayParams:
    table, top, bottom = CMIM_ARRAY_CELLS[cell]
    return ca.from_design(dsg, table, f"cmim_array_{table}", top, bottom)


def write_views(cell: str, netlist: str, write_gds, record: dict, build=design.BUILD_DIR) -> None:
    """A test cell's netlist, GDS (write_gds(path)) and layout record (build/layout/<cell>.sizes.json)."""
    (build / "netlist").mkdir(parents=True, exist_ok=True)
    (build / "layout").mkdir(parents=True, exist_ok=True)
    (build / "netlist" / f"{cell}.spice").write_text(netlist)
    write_gds(build / "gds" / f"{cell}.gds")
    (build / "layout" / f"{cell}.sizes.json").write_text(json.dumps(record, indent=1))


def write_npn_array_cell(p: na.ArrayParams, cell: str, block: str, build=design.BUILD_DIR) -> dict:
    """Netlist, GDS, strap network and sizes of one npn_array test cell into build/."""
    dsn, nets, sizes, _ = na.npn_array(p, cell)
    write_views(cell, testcells.npn_array_cell(p, cell, block=block), lambda path: export.write_gds(dsn, path),
                sizes, build)
    (build / "layout" / f"{cell}.straps.json").write_text(
        json.dumps({"cell": cell, "generator": "src/sg13pa/prims/npn_array_layout.py", "nets": nets}, indent=1))
    return sizes


def write_mirror_cc_cell(p: mc.MirrorParams, cell: str, block: str, build=design.BUILD_DIR) -> dict:
    """Netlist, GDS and sizes of one mirror_cc test cell into build/; drawn whole before anything is written."""
    dsn, sizes, _ = mc.mirror_cc(p, cell)
    write_views(cell, testcells.mirror_cc_cell(p, cell, block=block), lambda path: export.write_gds(dsn, path),
                {"cell": cell, "generator": "src/sg13pa/prims/mirror_cc_layout.py", **sizes}, build)
    return sizes


def write_cmim_array_cell(p: ca.CmimArrayParams, cell: str, table: str, block: str = "pa_output",
                          build=design.BUILD_DIR) -> dict:
    """Netlist, GDS, sizes and the plates' geometry (build/layout/<cell>.plates.json) of one
    cmim_array test cell into build/; drawn whole before anything is written."""
    dsn, rec, _ = ca.cmim_array(p, cell)
    sizes = {"cell": cell, "generator": rec["generator"], "width_um": rec["width_um"], "height_um": rec["height_um"],
             "units": rec["units"], "c_hand_pf": rec["c_hand_pf"]}
    write_views(cell, testcells.cmim_array_cell(p, cell, table, block), lambda path: export.write_gds(dsn, path),
                sizes, build)
    (build / "layout" / f"{cell}.plates.json").write_text(json.dumps(rec, indent=1))
    return sizes


def write_wilson_cell(dsg: dict, cell: str = "t_wilson_bias", block: str = "pa_output", build=design.BUILD_DIR) -> dict:
    """Netlist, GDS and sizes of t_wilson_bias (bias core, npn_array, C_b) into build/; drawn whole first."""
    from .prims import wilson_bias_layout
    p, arr, cb = wb.from_design(dsg), na.from_design(dsg, split_emitters=True), wb.cb_from_design(dsg)
    ly, _, sizes = wilson_bias_layout.draw(p, arr, cb, dsg, cell)
    write_views(cell, wilson_netlist.testcell(p, arr, cb, cell, block), lambda path: export.write_layout(ly, path),
                {"cell": cell, "generator": "src/sg13pa/prims/wilson_bias_layout.py", **sizes}, build)
    return sizes


def write_guard_ring_cell(cell: str = "t_guard_ring", build=design.BUILD_DIR) -> dict:
    """Netlist, GDS and sizes of t_guard_ring (design/t_guard_ring.toml) into build/."""
    from .prims import guard_ring_layout as grl
    p = grl.from_design(design.load(cell))
    dsn, sizes = grl.draw(p, cell)
    write_views(cell, testcells.guard_ring_cell(p, cell), lambda path: export.write_gds(dsn, path),
                {"cell": cell, "generator": "src/sg13pa/prims/guard_ring_layout.py", **sizes}, build)
    return sizes


def write_rppd_cells(dsg: dict, build=design.BUILD_DIR) -> dict:
    """t_rppd (C_b's damping resistor, [cb.damp]) and t_rppd_ratio (the bias core's R_s and R_r,
    [wilson.runit]) into build/, each drawn whole before anything is written; returns their sizes."""
    from .prims import rppd_row_layout as rl
    damp = rp.from_design(dsg)
    r_s, r_r = rp.ratio_from_design(dsg)
    drawn = {"t_rppd": (rp.rppd(damp, "t_rppd"), testcells.rppd_cell(damp)),
             "t_rppd_ratio": (rl.draw(rp.row("t_rppd_ratio", [r_s, r_r], r_s.a)), testcells.rppd_ratio_cell(r_s, r_r))}
    out = {}
    for cell, ((dsn, _, sizes), netlist) in drawn.items():
        write_views(cell, netlist, lambda path, dsn=dsn: export.write_gds(dsn, path),
                    {"cell": cell, "generator": "src/sg13pa/prims/rppd.py", **sizes}, build)
        out[cell] = sizes
    return out


def write_tm_stub_cells(dsg: dict, build=design.BUILD_DIR) -> dict:
    """The stub test cells of tm_stub_layout.CELLS (t_tm_stub for TL_E, t_tm_stub_out, t_tm_stub_sh and
    t_tm_stub_2f for the output network) into build/; every size validated and drawn before anything is written."""
    from .prims import tm_stub as ts
    from .prims import tm_stub_layout as tsl
    drawn = {}
    for cell, table in tsl.CELLS.items():
        p = ts.from_design(dsg, table)
        drawn[cell] = (p, table, tsl.draw(p, cell))
    out = {}
    for cell, (p, table, (ly, _, sizes)) in drawn.items():
        netlist = testcells.tm_stub_cell(p, cell, f"design/pa_output.toml [{table}]")
        record = {"cell": cell, "generator": "src/sg13pa/prims/tm_stub_layout.py", **sizes}
        write_views(cell, netlist, lambda path, ly=ly: export.write_layout(ly, path), record, build)
        out[cell] = sizes
    return out


def write_wilson_bench_includes(dsn: dict) -> list:
    """The bias-core bench includes: IREF, the forced reversed base current (the hand avalanche
    figure with its margin), the lv terminal pairs."""
    from .hand import wilson_bias as hw
    arr = na.from_design(dsn, split_emitters=True)
    _, sink_ma = hw.sink_need_ma(na.unit_count(arr, "out"))
    return benches.write_wilson_bench(dsn, sink_ma)


def write_pa_output(text: str, build=design.BUILD_DIR) -> pathlib.Path:
    """build/netlist/pa_output.spice, the block's schematic netlist as pa_netlist.render gave it."""
    out = build / "netlist" / "pa_output.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main() -> int:
    try:
        # pa_output first: a missing or illegal table stops the build before anything is written
        pa_text = pa_netlist.render(design.load("pa_output"))
        cells = [(na.from_design(design.load("pa_output"), split_emitters=split), cell, "pa_output")
                 for cell, split in NPN_ARRAY_CELLS.items()]
        cells += [(na.params_from_toml(design.DESIGN_DIR / f"{cell}.toml"), cell, cell) for cell in NPN_ARRAY_VARIANTS]
        mirrors = [(mc.from_design(design.load("pa_output"), path, f"mirror_cc_{path.split('.')[-1]}"), cell)
                   for cell, path in MIRROR_CC_CELLS.items()]
        for p, cell, block in cells:
            sizes = write_npn_array_cell(p, cell, block)
            print(f"{cell}: {sizes['width_um']:.1f} x {sizes['height_um']:.1f} um -> build/gds/{cell}.gds")
        for p, cell in mirrors:
            sizes = write_mirror_cc_cell(p, cell, "pa_output")
            print(f"{cell}: {sizes['width_um']:.1f} x {sizes['height_um']:.1f} um -> build/gds/{cell}.gds")
        for cell, (table, _, _) in CMIM_ARRAY_CELLS.items():
            sizes = write_cmim_array_cell(cmim_array_params(design.load("pa_output"), cell), cell, table)
            print(f"{cell}: {sizes['units']} units, {sizes['c_hand_pf']:.4g} pF (hand), {sizes['width_um']:.1f} x"
                  f" {sizes['height_um']:.1f} um -> build/gds/{cell}.gds")
        sizes = write_guard_ring_cell()
        print(f"t_guard_ring: {sizes['width_um']:.1f} x {sizes['height_um']:.1f} um -> build/gds/t_guard_ring.gds")
        sizes = write_wilson_cell(design.load("pa_output"))
        print(f"t_wilson_bias: {sizes['width_um']:.1f} x {sizes['height_um']:.1f} um -> build/gds/t_wilson_bias.gds")
        for cell, sizes in write_rppd_cells(design.load("pa_output")).items():
            print(f"{cell}: {sizes['width_um']:.1f} x {sizes['height_um']:.1f} um -> build/gds/{cell}.gds")
        for cell, sizes in write_tm_stub_cells(design.load("pa_output")).items():
            print(f"{cell}: w {sizes['w_um']:g} s {sizes['s_um']:g} d {sizes['d_um']:g} um, {sizes['width_um']:.1f} x"
                  f" {sizes['height_um']:.1f} um -> build/gds/{cell}.gds")
        inc = benches.write_npn_array_bench(na.from_design(design.load("pa_output")))
        print(f"bench parameters -> {inc.relative_to(design.ROOT)}")
        for inc in write_wilson_bench_includes(design.load("pa_output")):
            print(f"t_wilson_bias -> {inc.relative_to(design.ROOT)}")
        inc = benches.write_rppd_bench(design.load("pa_output"))
        print(f"t_rppd, t_rppd_ratio -> {inc.relative_to(design.ROOT)}")
        print(f"pa_output: schematic netlist -> {write_pa_output(pa_text).relative_to(design.ROOT)}")
    except (ParamError, pa_netlist.NetlistRuleError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    except KitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
